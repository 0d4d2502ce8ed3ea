* segrid settling testbench: 1 V differential output steps at x16
* ============================================================================
* settle.sp                   settling of a 1 V step to 1 mV at x16
* ============================================================================

.include cells/segrid.spice
.include benches/fixture.inc
.include benches/initial_state.inc

* ---------------------------------------------------------------- supplies
vvdd   vdd     0 {vdd}
vvref  vdd_ref 0 {vdd}

* ---------------------------------------------------------------- clock and range
vclk   clk_src  0 pulse({vdd} 0 999n 2n 2n 998n 2u)
vgain  gain_src 0 dc {vdd}

* ---------------------------------------------------------------- input
* 62.5 mV at x16 is a 1 V output step from the reset level, positive in
* period 1 and negative in period 2.
.param vcm_in = 0.02
.param d0 = 0 d1 = 0.0625 d2 = -0.0625
vinp   inp_src 0 pwl(0 {vcm_in+d0/2}
+   1.5u {vcm_in+d0/2} 1.52u {vcm_in+d1/2} 3.5u {vcm_in+d1/2} 3.52u {vcm_in+d2/2})
vinn   inn_src 0 pwl(0 {vcm_in-d0/2}
+   1.5u {vcm_in-d0/2} 1.52u {vcm_in-d1/2} 3.5u {vcm_in-d1/2} 3.52u {vcm_in-d2/2})

.tran 1n 6.01u 0 2n

.control
save v(outp) v(outn)
run

* ---------------------------------------------------------------- settling
* Each step is timed from the falling CLK edge that starts the amplify
* phase to the last time the output leaves a 1 mV band about its value
* 5 ns before the phase ends.
let vod = v(outp) - v(outn)
let t_worst = 0
let k = 1
while k < 3
  let t_start = 2e-6*k + 1e-6
  let t_final = 2e-6*(k+1) - 5e-9
  meas tran v_final find vod at=$&t_final
  let band = abs(vod - v_final)
  let t_leave = 1
  meas tran t_leave when band=1m cross=last from=$&t_start to=$&t_final
  let t_settle = (t_leave - t_start)*1e6
  echo "step $&k final $&v_final settle_us $&t_settle"
  if t_settle > t_worst
    let t_worst = t_settle
  end
  let k = k + 1
end
echo "t_settle_us = $&t_worst"
.endc
.end
