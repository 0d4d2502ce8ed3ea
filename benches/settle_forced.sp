* segrid settling testbench with the CMFB node started at each rail
* ============================================================================
* settle_forced.sp            1 V steps at x16, CMFB node from 0 V and VDD
* ============================================================================
* The stated start of the other benches puts the CMFB node at VBCM.  Here the
* node and the refresh plate joined to it start at 0 V and then at VDD, and
* the steps of settle must still settle in the first judged period, to the
* same final value.

.include cells/segrid.spice
.include benches/fixture.inc
.include benches/initial_state.inc

* ---------------------------------------------------------------- supplies
vvdd   vdd     0 {vdd}
vvref  vdd_ref 0 {vdd}

* ---------------------------------------------------------------- clock and range
vclk   clk_src  0 pulse({vdd} 0 999n 2n 2n 998n 2u)
vgain1 gain1_src 0 dc {vdd}
vgain0 gain0_src 0 dc {vdd}
vchop  chop_src 0 dc 0

* ---------------------------------------------------------------- input
* 62.5 mV at x16 is a 1 V output step from the reset level, positive in
* period 1 and negative in period 2.
.param vcm_in = 0.02
.param d0 = 0 d1 = 0.0625 d2 = -0.0625
vinp   inp_src 0 pwl(0 {vcm_in+d0/2}
+   1.5u {vcm_in+d0/2} 1.52u {vcm_in+d1/2} 3.5u {vcm_in+d1/2} 3.52u {vcm_in+d2/2})
vinn   inn_src 0 pwl(0 {vcm_in-d0/2}
+   1.5u {vcm_in-d0/2} 1.52u {vcm_in-d1/2} 3.5u {vcm_in-d1/2} 3.52u {vcm_in-d2/2})

.csparam vdd_level = {vdd}
.tran 1n 6.01u 0 2n

.control
save v(outp) v(outn)

* ---------------------------------------------------------------- both rails
* A step counts as settled only if its final value is within 1% of the
* ideal 1 V, so an output held at a rail is never read as settled.
* Each run makes a new plot, so the worst figures are kept in variables.
set t_worst = 0
set cm_worst_mv = 0
foreach level 0 $&vdd_level
  alterparam cmfb_start = $level
  reset
  run
if $sim_status <> 0
  echo "Error: transient failed"
  quit 1
end
  let vod = v(outp) - v(outn)
  let vcm = (v(outp) + v(outn))/2
  let t_start = 3e-6 - 5e-9
  meas tran cm_first find vcm at=$&t_start
  let cm_err_mv = 1000*abs(cm_first - vdd_level/2)
  echo "CMFB from $level V: output common mode at the first judged sample off by $&cm_err_mv mV"
  if cm_err_mv gt $cm_worst_mv
    set cm_worst_mv = "$&cm_err_mv"
  end
  let k = 1
  while k < 3
    let t_start = 2e-6*k + 1e-6
    let t_final = 2e-6*(k+1) - 5e-9
    let v_ideal = 16*(0.0625 - 0.125*(k - 1))
    meas tran v_final find vod at=$&t_final
    let band = abs(vod - v_final)
    let t_leave = 1
    meas tran t_leave when band=1m cross=last from=$&t_start to=$&t_final
    let t_settle = (t_leave - t_start)*1e6
    if abs(v_final - v_ideal) gt 0.01
      let t_settle = 1000
    end
    echo "CMFB from $level V: step $&k final $&v_final settle_us $&t_settle"
    if t_settle gt $t_worst
      set t_worst = "$&t_settle"
    end
    let k = k + 1
  end
end
echo "cm_err_first_mv = $cm_worst_mv"
echo "t_settle_us = $t_worst"
.endc
.end
