* ============================================================================
* offset_pair.inc             one chop pair at x16, demodulated
* ============================================================================
* The deck sets vin_diff, the differential input, and includes this file.

.include cells/segrid.spice
.include benches/fixture.inc
.include benches/initial_state.inc

* The residual is the difference of two nearly equal held values, so the
* solver's tolerance is taken ten times tighter than the sign-off's.  A
* tenth of it again moved the residual by 0.02 uV.
.option reltol=1e-5

* ---------------------------------------------------------------- supplies
vvdd   vdd     0 {vdd}
vvref  vdd_ref 0 {vdd}

* ---------------------------------------------------------------- clock, range and chop
* The chop flip-flops start in the direct state.  CHOP is low at the falling
* CLK edge of period 0 and high at that of period 1, so period 1 samples in
* the direct state and period 2 in the cross state.  Both are x16, unless
* midpair is set, which moves period 2 to x4 and so changes the range
* inside the pair (a recorded run, outside the sign-off).
.param midpair = 0
.csparam gain_second = {16 - 12*midpair}
vclk   clk_src  0 pulse({vdd} 0 999n 2n 2n 998n 2u)
vgain1 gain1_src 0 pwl(0 {vdd} 2.01u {vdd} 2.012u {vdd*(1 - midpair)})
vgain0 gain0_src 0 pwl(0 {vdd} 2.01u {vdd} 2.012u {vdd*(1 - midpair)})
vchop  chop_src 0 pwl(0 0 2.01u 0 2.012u {vdd})

* ---------------------------------------------------------------- input
* Inputs at 0 V common mode through 50 ohm.
.csparam vin_applied = {vin_diff}
vinp   inp_src 0 dc {vin_diff/2}
vinn   inn_src 0 dc {-vin_diff/2}

.tran 2n 6.05u 0 10n

.control
save v(adcp) v(adcn) v(adcp_bot) v(adcn_bot) v(xdut.direct) v(xdut.cross)
run
if $sim_status <> 0
  echo "Error: transient failed"
  quit 1
end

* ---------------------------------------------------------------- pair
* Period k is held 40 ns after the rising CLK edge at 2k+2 us.  The held
* charge is read as one differential vector, because a measure keeps seven
* digits and those of each plate alone would leave 1 uV steps.  The pair is
* demodulated as (direct - cross)/2, each sample referred to the input by
* its own gain.
let held = v(adcp) - v(adcp_bot) - v(adcn) + v(adcn_bot)
meas tran direct_on find v(xdut.direct) at=3.5u
meas tran cross_on find v(xdut.cross) at=5.5u
meas tran held_direct find held at=4.04u
meas tran held_cross find held at=6.04u
echo "selectors $&direct_on V in period 1 and $&cross_on V in period 2"
let result_uv = 1e6*(held_direct/16 - held_cross/gain_second)/2
let error_uv = result_uv - 1e6*vin_applied
let plain_mv = 1e3*(held_direct/16 + held_cross/gain_second)/2
echo "offset_plain_mv = $&plain_mv"
echo "result_uv = $&result_uv"
echo "error_uv = $&error_uv"
.endc
