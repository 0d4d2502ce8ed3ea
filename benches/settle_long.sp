* segrid long-phase testbench: slow settling tails at x16
* ============================================================================
* settle_long.sp              x16 steps with phase 2 stretched to 20 us
* ============================================================================

.include cells/segrid.spice
.include benches/fixture.inc
.include benches/initial_state.inc

* ---------------------------------------------------------------- supplies
vvdd   vdd     0 {vdd}
vvref  vdd_ref 0 {vdd}

* ---------------------------------------------------------------- clock and range
* One ordinary period from reset, then two periods whose phase 2 lasts 20 us,
* each starting at a falling CLK edge at 3 us and 24 us.
vclk   clk_src  0 pwl(0 {vdd} 0.999u {vdd} 1.001u 0 1.999u 0 2.001u {vdd}
+   2.999u {vdd} 3.001u 0 22.999u 0 23.001u {vdd}
+   23.999u {vdd} 24.001u 0 43.999u 0 44.001u {vdd})
vgain1 gain1_src 0 dc {vdd}
vgain0 gain0_src 0 dc {vdd}
vchop  chop_src 0 dc 0

* ---------------------------------------------------------------- input
* 62.5 mV at x16 is a 1 V output step, positive in the first long period and
* negative in the second.
.param vcm_in = 0.02
.param d1 = 0.0625 d2 = -0.0625
vinp   inp_src 0 pwl(0 {vcm_in} 1.5u {vcm_in} 1.52u {vcm_in+d1/2}
+   22.5u {vcm_in+d1/2} 22.52u {vcm_in+d2/2})
vinn   inn_src 0 pwl(0 {vcm_in} 1.5u {vcm_in} 1.52u {vcm_in-d1/2}
+   22.5u {vcm_in-d1/2} 22.52u {vcm_in-d2/2})

* The default reltol of 1e-4 is 100 uV on the 1 V step, the size of the
* 0.01 % being judged.
.option reltol=1e-5
.tran 2n 44.0u 0 5n

.control
save v(outp) v(outn) v(adcp) v(adcn) v(adcp_bot) v(adcn_bot)
run
if $sim_status <> 0
  echo "Error: transient failed"
  quit 1
end

* ---------------------------------------------------------------- drift
* The voltage that the ADC tracks is read 1 us into each long phase 2, where
* TRACK falls at the 500 kHz clock, and again 20 ns before the long phase
* ends.  The worst difference, with its sign, is kept in percent of the later
* value.
let across = (v(adcp) - v(adcp_bot)) - (v(adcn) - v(adcn_bot))
let drift_worst = 0
let k = 0
while k < 2
  let t_start = 3.001e-6 + 21e-6*k
  let t_edge = t_start + 1e-6
  let t_final = t_start + 20e-6 - 20e-9
  let v_edge = 1e30
  let v_final = 1e30
  meas tran v_edge find across at=$&t_edge
  meas tran v_final find across at=$&t_final
  if v_edge > 1e29 | v_final > 1e29
    echo "Error: no tracked value for step $&k"
    quit 1
  end
  let drift = 100*(v_edge - v_final)/abs(v_final)
  echo "step $&k at 1 us $&v_edge V, at 20 us $&v_final V, difference $&drift %"
  if abs(drift) > abs(drift_worst)
    let drift_worst = drift
  end
  let k = k + 1
end
echo "drift_pct = $&drift_worst"
.endc
.end
