* segrid offset testbench: residual offset after demodulating a chop pair
* ============================================================================
* offset.sp                   chopped x16 offset, zero and 20 uV input
* ============================================================================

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
vgain  gain_src 0 pwl(0 {vdd} 2.01u {vdd} 2.012u {vdd*(1 - midpair)})
vchop  chop_src 0 pwl(0 0 2.01u 0 2.012u {vdd})

* ---------------------------------------------------------------- input
* Both inputs at 0 V through 50 ohm; the second trial adds vin_known.
.param vin_diff = 0
.csparam vin_known = 20e-6
vinp   inp_src 0 dc {vin_diff/2}
vinn   inn_src 0 dc {-vin_diff/2}

.tran 2n 6.05u 0 10n

.control
save v(adcp) v(adcn) v(adcp_bot) v(adcn_bot) v(xdut.direct) v(xdut.cross)

* ---------------------------------------------------------------- pair
* Period k is held 40 ns after the rising CLK edge at 2k+2 us.  The held
* charge is read as one differential vector, because a measure keeps seven
* digits and those of each plate alone would leave 1 uV steps.  The pair is
* demodulated as (direct - cross)/2, each sample referred to the input by
* its own gain.  Each trial runs in a plot of its own, so its result is
* carried as a variable.
let trial = 0
while trial < 2
  if trial = 1
    alterparam vin_diff = $&vin_known
    reset
  end
  set trial_text = "$&trial"
  run
  if $sim_status <> 0
    echo "Error: transient of trial $trial_text failed"
    quit 1
  end
  let held = v(adcp) - v(adcp_bot) - v(adcn) + v(adcn_bot)
  meas tran direct_on find v(xdut.direct) at=3.5u
  meas tran cross_on find v(xdut.cross) at=5.5u
  meas tran held_direct find held at=4.04u
  meas tran held_cross find held at=6.04u
  let result = 1e6*(held_direct/16 - held_cross/gain_second)/2
  let plain = 1e3*(held_direct/16 + held_cross/gain_second)/2
  echo "trial $trial_text: selectors $&direct_on $&cross_on V, held direct $&held_direct V, cross $&held_cross V"
  if $trial_text = 0
    set residual_text = "$&result"
    set plain_text = "$&plain"
  else
    set known_text = "$&result"
  end
  let trial = $trial_text + 1
end

let known_error = $known_text - 1e6*vin_known
echo "offset_plain_mv = $plain_text"
echo "known_uv = $known_text"
echo "known_err_uv = $&known_error"
echo "residual_uv = $residual_text"
.endc
.end
