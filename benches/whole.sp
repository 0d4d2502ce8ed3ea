* segrid whole-circuit testbench: three ranges and every range change
* ============================================================================
* whole.sp                    every ADC sample against G times the input
* ============================================================================

.include cells/segrid.spice
.include benches/fixture.inc
.include benches/initial_state.inc

* ---------------------------------------------------------------- supplies
vvdd   vdd     0 {vdd}
vvref  vdd_ref 0 {vdd}

* ---------------------------------------------------------------- clock
* CLK starts high (phase 1) and rises at every multiple of 2 us.
vclk   clk_src 0 pulse({vdd} 0 999n 2n 2n 998n 2u)

* ---------------------------------------------------------------- range
* The range walks x16, x8, x4, x16, x4, x8, x16, two periods each, so every
* change is made once.  Both pins move together from x4 to x16 (12.01 us)
* and back (15.95 us), which must pass through no x8 sample.  The pin edges
* fall at the start of phase 1 (4.01 us), in mid phase 2 (7.5 us, 23.5 us)
* and 50 ns before a rising CLK edge (15.95 us).
vgain1 gain1_src 0 pwl(0 {vdd} 4.01u {vdd} 4.012u 0 12.01u 0 12.012u {vdd}
+                      15.95u {vdd} 15.952u 0 23.5u 0 23.502u {vdd})
vgain0 gain0_src 0 pwl(0 {vdd} 7.5u {vdd} 7.502u 0 12.01u 0 12.012u {vdd}
+                      15.95u {vdd} 15.952u 0 20.01u 0 20.012u {vdd})
vchop  chop_src 0 dc 0

* ---------------------------------------------------------------- input
* One differential level a period, changed in mid phase 2 of the period
* before, common mode 20 mV.
.param vcm_in = 0.02
.param d0  =  0.040  d1  =  0.060  d2  = -0.060  d3  =  0.120
.param d4  = -0.100  d5  =  0.240  d6  = -0.200  d7  =  0.050
.param d8  = -0.055  d9  = -0.245  d10 =  0.150  d11 =  0.110
.param d12 = -0.120  d13 =  0.045  d14 = -0.030  d15 =  0.055
vinp   inp_src 0 pwl(0 {vcm_in+d0/2}
+   1.5u {vcm_in+d0/2}   1.52u {vcm_in+d1/2}   3.5u {vcm_in+d1/2}   3.52u {vcm_in+d2/2}
+   5.5u {vcm_in+d2/2}   5.52u {vcm_in+d3/2}   7.5u {vcm_in+d3/2}   7.52u {vcm_in+d4/2}
+   9.5u {vcm_in+d4/2}   9.52u {vcm_in+d5/2}  11.5u {vcm_in+d5/2}  11.52u {vcm_in+d6/2}
+  13.5u {vcm_in+d6/2}  13.52u {vcm_in+d7/2}  15.5u {vcm_in+d7/2}  15.52u {vcm_in+d8/2}
+  17.5u {vcm_in+d8/2}  17.52u {vcm_in+d9/2}  19.5u {vcm_in+d9/2}  19.52u {vcm_in+d10/2}
+  21.5u {vcm_in+d10/2} 21.52u {vcm_in+d11/2} 23.5u {vcm_in+d11/2} 23.52u {vcm_in+d12/2}
+  25.5u {vcm_in+d12/2} 25.52u {vcm_in+d13/2} 27.5u {vcm_in+d13/2} 27.52u {vcm_in+d14/2}
+  29.5u {vcm_in+d14/2} 29.52u {vcm_in+d15/2})
vinn   inn_src 0 pwl(0 {vcm_in-d0/2}
+   1.5u {vcm_in-d0/2}   1.52u {vcm_in-d1/2}   3.5u {vcm_in-d1/2}   3.52u {vcm_in-d2/2}
+   5.5u {vcm_in-d2/2}   5.52u {vcm_in-d3/2}   7.5u {vcm_in-d3/2}   7.52u {vcm_in-d4/2}
+   9.5u {vcm_in-d4/2}   9.52u {vcm_in-d5/2}  11.5u {vcm_in-d5/2}  11.52u {vcm_in-d6/2}
+  13.5u {vcm_in-d6/2}  13.52u {vcm_in-d7/2}  15.5u {vcm_in-d7/2}  15.52u {vcm_in-d8/2}
+  17.5u {vcm_in-d8/2}  17.52u {vcm_in-d9/2}  19.5u {vcm_in-d9/2}  19.52u {vcm_in-d10/2}
+  21.5u {vcm_in-d10/2} 21.52u {vcm_in-d11/2} 23.5u {vcm_in-d11/2} 23.52u {vcm_in-d12/2}
+  25.5u {vcm_in-d12/2} 25.52u {vcm_in-d13/2} 27.5u {vcm_in-d13/2} 27.52u {vcm_in-d14/2}
+  29.5u {vcm_in-d14/2} 29.52u {vcm_in-d15/2})

.csparam vocm_ideal = {vdd/2}
.tran 2n 32.05u 0 10n

.control
save v(outp) v(outn) v(adcp) v(adcn) v(adcp_bot) v(adcn_bot) v(inp) v(inn)
run
if $sim_status <> 0
  echo "Error: transient failed"
  quit 1
end
let held_p = v(adcp) - v(adcp_bot)
let held_n = v(adcn) - v(adcn_bot)

* ---------------------------------------------------------------- judge samples
* The range of the amplify phase of period k is GAIN1 and GAIN0 at the
* falling CLK edge of period k-1.  Period k takes its input at 2k+0.9 us, and
* the ADC samples its output as TRACK falls just after the rising CLK edge at
* 2k+2 us.  The charge held on each 1 pF is read 40 ns later, with both of
* the ADC's switches open, and judged; the output at the CLK edge is printed
* beside it.  Period 0 is not judged.
compose expected_gain values 16 16 16 8 8 4 4 16 16 4 4 8 8 16 16 16
let k = 1
let err_worst = 0
let k_worst = 0
let gain_k = 0
let err = 0
let err_edge = 0
let edge_worst = 0
let cm_err_first_mv = 0
while k < 16
  let t_in  = 2e-6*k + 0.9e-6
  let t_edge = 2e-6*(k+1)
  let t_held = 2e-6*(k+1) + 40e-9
  meas tran vi_p find v(inp)  at=$&t_in
  meas tran vi_n find v(inn)  at=$&t_in
  meas tran vo_p find v(outp) at=$&t_edge
  meas tran vo_n find v(outn) at=$&t_edge
  meas tran vh_p find held_p at=$&t_held
  meas tran vh_n find held_n at=$&t_held
  let gain_k = expected_gain[k]
  let ideal = gain_k*(vi_p - vi_n)
  let held = vh_p - vh_n
  let err = 100*abs(held - ideal)/2.0
  let err_edge = 100*abs((vo_p - vo_n) - ideal)/2.0
  echo "sample $&k x$&gain_k input $&vi_p $&vi_n ideal $&ideal held $&held error $&err %FS, output at the CLK edge off by $&err_edge %FS"
  if err_edge > edge_worst
    let edge_worst = err_edge
  end
  if k = 1
    let cm_err_first_mv = 1000*((vo_p + vo_n)/2 - vocm_ideal)
  end
  if err > err_worst
    let err_worst = err
    let k_worst = k
  end
  let k = k + 1
end

echo "cm_err_first_mv = $&cm_err_first_mv"
echo "worst_sample = $&k_worst"
echo "edge_err_fs_pct = $&edge_worst"
echo "err_fs_pct = $&err_worst"
.endc
.end
