* segrid supply testbench: mean VDD current over two periods
* ============================================================================
* supply.sp                   average supply current, IREF excluded
* ============================================================================

.include cells/segrid.spice
.include benches/fixture.inc
.include benches/initial_state.inc

* ---------------------------------------------------------------- supplies
* IREF is fed from its own source, so vvdd carries the chip's current alone.
vvdd   vdd     0 {vdd}
vvref  vdd_ref 0 {vdd}

* ---------------------------------------------------------------- clock, range, input
vclk   clk_src  0 pulse({vdd} 0 999n 2n 2n 998n 2u)
vgain1 gain1_src 0 dc {vdd}
vgain0 gain0_src 0 dc {vdd}
vchop  chop_src 0 dc 0
vinp   inp_src  0 dc 0.035
vinn   inn_src  0 dc 0.005

.tran 2n 6.01u 0 10n

.control
save i(vvdd)
run
if $sim_status <> 0
  echo "Error: transient failed"
  quit 1
end
meas tran i_mean avg i(vvdd) from=2u to=6u
let idd = -1000*i_mean
echo "idd_ma = $&idd"
.endc
.end
