* segrid x8 gain testbench: gain error and offset from two input levels
* ============================================================================
* gain_x8.sp                  untrimmed gain error and offset at x8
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
* (2 us), a period before the first judged sample.
vgain1 gain1_src 0 dc 0
vgain0 gain0_src 0 dc {vdd}
vchop  chop_src 0 dc 0

* ---------------------------------------------------------------- input
* Periods 1 and 2 at x8, each at +-0.8 V of output.
.param vcm_in = 0.02
.param d0 = 0.020 d1 = 0.100 d2 = -0.100
vinp   inp_src 0 pwl(0 {vcm_in+d0/2}
+   1.5u {vcm_in+d0/2} 1.52u {vcm_in+d1/2} 3.5u {vcm_in+d1/2} 3.52u {vcm_in+d2/2})
vinn   inn_src 0 pwl(0 {vcm_in-d0/2}
+   1.5u {vcm_in-d0/2} 1.52u {vcm_in-d1/2} 3.5u {vcm_in-d1/2} 3.52u {vcm_in-d2/2})

.csparam vocm_ideal = {vdd/2}
.tran 2n 6.05u 0 10n

.control
save v(outp) v(outn) v(adcp) v(adcn) v(adcp_bot) v(adcn_bot) v(inp) v(inn)
run
if $sim_status <> 0
  echo "Error: transient failed"
  quit 1
end
let held_p = v(adcp) - v(adcp_bot)
let held_n = v(adcn) - v(adcn_bot)

* ---------------------------------------------------------------- samples
* Period k takes its input at 2k+0.9 us.  The ADC samples its output as
* TRACK falls just after the rising CLK edge at 2k+2 us, and the charge held
* on each 1 pF is read 40 ns later.  The output common mode is read at the
* CLK edge, and the one furthest from VDD/2 is kept with its sign.
let vin  = vector(3)
let vout = vector(3)
let vedge = vector(3)
let cm_err_mv = 0
let k = 1
while k < 3
  let t_in  = 2e-6*k + 0.9e-6
  let t_edge = 2e-6*(k+1)
  let t_held = 2e-6*(k+1) + 40e-9
  meas tran vi_p find v(inp)  at=$&t_in
  meas tran vi_n find v(inn)  at=$&t_in
  meas tran vo_p find v(outp) at=$&t_edge
  meas tran vo_n find v(outn) at=$&t_edge
  meas tran vh_p find held_p at=$&t_held
  meas tran vh_n find held_n at=$&t_held
  let vi_k = vi_p - vi_n
  let vh_k = vh_p - vh_n
  let vo_k = vo_p - vo_n
  let cm_k = 1000*((vo_p + vo_n)/2 - vocm_ideal)
  let vin[k]  = vi_k
  let vout[k] = vh_k
  let vedge[k] = vo_k
  echo "sample $&k input $&vi_k held $&vh_k output at the CLK edge $&vo_k common mode $&cm_k mV"
  if k = 1
    let cm_err_first_mv = cm_k
  end
  if abs(cm_k) > abs(cm_err_mv)
    let cm_err_mv = cm_k
  end
  let k = k + 1
end

* ---------------------------------------------------------------- gain error
let g8 = (vout[2] - vout[1])/(vin[2] - vin[1])
let err_x8 = 100*(g8/8 - 1)
let edge_x8 = 100*((vedge[2] - vedge[1])/(vin[2] - vin[1])/8 - 1)
echo "cm_err_first_mv = $&cm_err_first_mv"
echo "cm_err_mv = $&cm_err_mv"
echo "gain_x8 = $&g8"
echo "edge_err_x8_pct = $&edge_x8"
echo "err_x8_pct = $&err_x8"
compose range_gain values 8
.endc

.include benches/gain_offset.inc
.end
