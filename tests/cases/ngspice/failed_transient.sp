* transient that runs away, with no check of its own
* ============================================================================
* failed_transient.sp         transient that fails on purpose
* ============================================================================
* The 10 mA pulse lifts x past the point where the exponential source
* outruns r1, and the step falls below the minimum near 1.09 ns.

c1 x 0 1p
r1 x 0 1k
bx 0 x i = 1e-9*exp(20*v(x))
i1 0 x pulse(0 10m 1n 10p 10p 1n 10n)

.control
tran 1p 5n
let peak = vecmax(v(x))
echo "peak = $&peak"
.endc
.end
