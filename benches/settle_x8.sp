* segrid settling testbench: 1 V differential output steps at x8
* ============================================================================
* settle_x8.sp                settling of a 1 V step to 1 mV at x8
* ============================================================================

.include cells/segrid.spice
.include benches/fixture.inc
.include benches/initial_state.inc

* ---------------------------------------------------------------- supplies
vvdd   vdd     0 {vdd}
vvref  vdd_ref 0 {vdd}

* ---------------------------------------------------------------- clock and range
vclk   clk_src  0 pulse({vdd} 0 999n 2n 2n 998n 2u)
* The range flip-flops start at x16 and take x8 at the first rising P1
* (2 us), a period before the first step.
vgain1 gain1_src 0 dc 0
vgain0 gain0_src 0 dc {vdd}
vchop  chop_src 0 dc 0

* ---------------------------------------------------------------- input
* 125 mV at x8 is a 1 V output step from the reset level, positive in
* period 1 and negative in period 2.
.param vcm_in = 0.02
.param d0 = 0 d1 = 0.125 d2 = -0.125
vinp   inp_src 0 pwl(0 {vcm_in+d0/2}
+   1.5u {vcm_in+d0/2} 1.52u {vcm_in+d1/2} 3.5u {vcm_in+d1/2} 3.52u {vcm_in+d2/2})
vinn   inn_src 0 pwl(0 {vcm_in-d0/2}
+   1.5u {vcm_in-d0/2} 1.52u {vcm_in-d1/2} 3.5u {vcm_in-d1/2} 3.52u {vcm_in-d2/2})

.csparam vhalf = {vdd/2}
.tran 1n 6.05u 0 2n

.control
save v(outp) v(outn) v(adcp) v(adcn) v(adcp_bot) v(adcn_bot) v(track)
run
if $sim_status <> 0
  echo "Error: transient failed"
  quit 1
end

* ---------------------------------------------------------------- settling
* Each step is timed from the falling CLK edge that starts the amplify phase
* to the last time the voltage across the ADC's capacitors leaves a 1 mV band
* about its value as TRACK falls, when the bottom-plate switches fix the
* charge.  The charge held 40 ns later, with both switches open, is printed
* beside it with the output's own settling; the difference is the kick of
* the ADC's top-plate gate on its floating plates.
let across = (v(adcp) - v(adcp_bot)) - (v(adcn) - v(adcn_bot))
let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata settle_wave.dat vod across v(track)
let t_worst = 0
let k = 1
while k < 3
  let t_start = 2e-6*k + 1e-6
  let t_edge = 2e-6*(k+1)
  let t_held = 2e-6*(k+1) + 40e-9
  meas tran t_sample when v(track)=vhalf fall=1 from=$&t_start to=$&t_held
  meas tran v_sample find across at=$&t_sample
  meas tran v_held find across at=$&t_held
  let band = abs(across - v_sample)
  let t_leave = 1
  meas tran t_leave when band=1m cross=last from=$&t_start to=$&t_sample
  let t_settle = (t_leave - t_start)*1e6
  meas tran v_edge find vod at=$&t_edge
  let band_out = abs(vod - v_edge)
  let t_out = 1
  meas tran t_out when band_out=1m cross=last from=$&t_start to=$&t_edge
  let t_settle_out = (t_out - t_start)*1e6
  echo "step $&k sampled $&v_sample settle_us $&t_settle, held $&v_held, output $&v_edge at the CLK edge settles in $&t_settle_out us"
  if t_settle > t_worst
    let t_worst = t_settle
  end
  let k = k + 1
end
echo "t_settle_us = $&t_worst"
.endc
.end
