* node with no operating point, stopped by its own check
* ============================================================================
* no_operating_point.sp       operating point that fails on purpose
* ============================================================================
* The current into c1 grows with the square of its voltage, so there is no
* DC solution and the transient fallback runs away within 2 ns.

c1 x 0 1p
bx 0 x i = 1m + 1m*v(x)*v(x)

.control
op
if $sim_status <> 0
  echo "Error: operating point failed"
  quit 1
end
echo "level = 1"
.endc
.end
