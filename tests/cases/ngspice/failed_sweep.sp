* DC sweep past the last solution, stopped by its own check
* ============================================================================
* failed_sweep.sp             DC sweep that fails on purpose
* ============================================================================
* i1 can be balanced only up to about 0.49 mA, where the exponential source
* overtakes r1.

r1 x 0 1k
bx 0 x i = 1e-9*exp(20*v(x))
i1 0 x dc 0

.control
dc i1 0 1m 10u
if $sim_status <> 0
  echo "Error: sweep failed"
  quit 1
end
let top = vecmax(v(x))
echo "top = $&top"
.endc
.end
