* segrid start-up testbench: 10 us supply ramp from zero
* ============================================================================
* startup.sp                  time to the first good sample after power-up
* ============================================================================

.include cells/segrid.spice
.include benches/fixture.inc

* ---------------------------------------------------------------- supplies
* Every node starts at 0 V.  The reference current's source ramps with VDD.
vvdd   vdd     0 pwl(0 0 10u {vdd})
vvref  vdd_ref 0 pwl(0 0 10u {vdd})

* ---------------------------------------------------------------- clock and range
* The clock swings with the ramping supply, as from on-chip logic, and GAIN1
* and GAIN0 are tied to that supply (x16).  It comes from a source through
* the fixture's 100 ohm: with the third range, an inverter of kit devices on
* the ramp stopped the run at tt and ff_cold with the time step at 1e-20 s
* on its output near 2.0 us (VDD about 0.66 V), with 2 ns or 20 ns input
* edges and with 50 fF on its output.
vclkid clk_ideal 0 pulse(0 1 999n 2n 2n 998n 2u)
bclk   clk_src  0 v = (1 - v(clk_ideal))*v(vdd)
vgain1 gain1_src vdd dc 0
vgain0 gain0_src vdd dc 0
vchop  chop_src 0 dc 0

* ---------------------------------------------------------------- input
* 40 mV at x16, 0.64 V of output.
vinp   inp_src  0 dc 0.040
vinn   inn_src  0 dc 0.000

.csparam vocm_ideal = {vdd/2}
* From 0 V every device is deep in subthreshold and each node hangs on
* junction leakage, so the matrix is near singular along the ramp: at ff_cold
* the time step fell to 1e-20 s at 2.385 us (VDD 0.86 V) while every node
* moved smoothly.  A shunt from each node to ground conditions it.  With the
* chop flip-flops 1 Tohm no longer did (1e-20 s at 2.52 us, tt), and with
* the boosters 100 Gohm no longer did at the crossing ff_cold_wcs (2.41 us).
* 10 Gohm (100 pA at 1 V, 100 uV in a microsecond on 1 pF) does, far below
* the 1 % of full scale that the bench judges.
.option rshunt=1e10

.control
save v(outp) v(outn) v(inp) v(inn)

* ---------------------------------------------------------------- first good sample
* Period k's output is taken at the rising CLK edge at 2k+2 us, where the
* ADC samples it.  It is good within 1% of full scale with the output common
* mode within 50 mV.  The run first stops at 20 us, four periods after the
* first good sample at every sign-off corner, and only if no sample was good
* by then does it run again from 0 V to the 50 us that the row allows: the
* time after 20 us is over half the cost of a 50 us run and judges nothing.
set t_ready = 0
foreach t_stop 20.05u 50.05u
  if $t_ready = 0
    tran 5n $t_stop 0 10n uic
    if $sim_status <> 0
      echo "Error: transient failed"
      quit 1
    end
    let k_end = floor($t_stop/2u)
    let k = 1
    while k < k_end
      let t_in  = 2e-6*k + 0.9e-6
      let t_out = 2e-6*(k+1)
      meas tran vi_p find v(inp)  at=$&t_in
      meas tran vi_n find v(inn)  at=$&t_in
      meas tran vo_p find v(outp) at=$&t_out
      meas tran vo_n find v(outn) at=$&t_out
      let err = 100*abs((vo_p - vo_n) - 16*(vi_p - vi_n))/2.0
      let cm  = 1000*abs((vo_p + vo_n)/2 - vocm_ideal)
      if $t_ready = 0
        if err < 1
          if cm < 50
            let ready = 2*(k+1)
            set t_ready = "$&ready"
            echo "first good sample $&k err_pct $&err cm_mv $&cm"
          end
        end
      end
      let k = k + 1
    end
  end
end

* No good sample within the run is reported beyond the run's end.
if $t_ready = 0
  echo "no good sample within 50 us"
  set t_ready = 1000
end
echo "t_ready_us = $t_ready"
.endc
.end
