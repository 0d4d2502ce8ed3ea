* segrid CMFB testbench: sensed common mode of the block alone
* ============================================================================
* cmfb_sense.sp               settled CMFB node against its ideal level
* ============================================================================
* The outputs are ideal sources 1 V apart, with their common mode 100 mV
* above VOCM for 20 periods and 100 mV below for 20 more.  CMFB drives the
* gates of the OTA's two CMFB devices, drawn here as in the OTA.  Settled,
* the node should sit at VBCM plus the common mode's distance from VOCM.

.include cells/segrid_bias.spice

.param period = 2u
.param edge = 5n
.param gap = 20n
.param half = {period/2}

* ---------------------------------------------------------------- supplies and reference
vvdd   vdd     0 {vdd}
vvref  vdd_ref 0 {vdd}
iref   vdd_ref iref 10u
rref   vdd_ref iref 10meg
xbias  vdd 0 iref vbp vbpc vbn vbnc vbcm vicm vocm vfold segrid_bias

* ---------------------------------------------------------------- phases
* P1 high in one half of each period and P2 in the other, with 20 ns between
* them.  The run starts in the middle of P1, where every node but CMFB has
* a path to a source, so that the operating point is found directly.
vp1    p1   0 pulse({vdd} 0 {half/2 - edge} {edge} {edge} {half + gap} {period})
vp1b   p1b  0 pulse(0 {vdd} {half/2 - edge} {edge} {edge} {half + gap} {period})
vp2    p2   0 pulse(0 {vdd} {half/2 + gap} {edge} {edge} {half - gap - 2*edge} {period})
vp2b   p2b  0 pulse({vdd} 0 {half/2 + gap} {edge} {edge} {half - gap - 2*edge} {period})

* ---------------------------------------------------------------- outputs
vstep  step 0 pwl(0 0.1 {20*period} 0.1 {20*period + 10n} -0.1)
boutp  outp 0 v = v(vocm) + v(step) + 0.5
boutn  outn 0 v = v(vocm) + v(step) - 0.5

* ---------------------------------------------------------------- block and its load
xcmfb  vdd 0 outp outn cmfb vocm vbcm p1 p1b p2 p2b segrid_cmfb
xgatep fold cmfb 0 0 sg13_hv_nmos w=5.75u l=2.0u ng=1
xgaten fold cmfb 0 0 sg13_hv_nmos w=5.75u l=2.0u ng=1
vfold  fold 0 0.6

.ic v(cmfb)=0.9
.tran 2n {40*period}

.control
save v(cmfb) v(vbcm) v(vocm) v(step) v(p1) v(p2)
run
if $sim_status <> 0
  echo "Error: transient failed"
  quit 1
end

* ---------------------------------------------------------------- settled error
* Each step is read 20 ns before the end of both phases of its last
* period, P1 falling at 0.495 us and P2 at 1.495 us into each period.
let ideal = v(vbcm) + v(step)
let error = 1000*(v(cmfb) - ideal)
let worst = 0
foreach t_read 38.475e-6 39.475e-6 78.475e-6 79.475e-6
  let value = 1e30
  meas tran value find error at=$t_read
  if value > 1e29
    echo "Error: no settled value at $t_read s"
    quit 1
  end
  echo "read at $t_read s: $&value mV"
  if abs(value) > abs(worst)
    let worst = value
  end
end
echo "error_mv = $&worst"
.endc

.end
