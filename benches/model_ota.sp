* segrid OTA large-signal testbench for the real-number model
* ============================================================================
* model_ota.sp                OTA input error and output current, DC
* ============================================================================

* ---------------------------------------------------------------- supplies and reference
vvdd   vdd     0 {vdd}
vvref  vdd_ref 0 {vdd}
iref   vdd_ref iref 10u
rref   vdd_ref iref 10meg

* ---------------------------------------------------------------- blocks
xbias  vdd 0 iref vbp vbpc vbn vbnc vbcm vicm vocm vfold segrid_bias
xota   vdd 0 ota_inp ota_inn outp outn cmfb vbp vbpc vbn foldp foldn gatep gaten segrid_ota
xboostp vdd 0 foldp vfold gatep vbp segrid_booster
xboostn vdd 0 foldn vfold gaten vbp segrid_booster

* ---------------------------------------------------------------- servos
* The deck sets cm_offset, the output common mode in volts above VOCM.  In
* the first part the differential input is servoed so that the differential
* output follows vtarget, and the CMFB node so that the output common mode
* sits cm_offset above VOCM.  Each servo's own error is its output over
* 1000, far below what is read.  In the second part (vpart = 1) the outputs
* are held at that common mode through rhold, the CMFB node at vcmfb_fixed,
* and the input is swept by vsweep.
vpart  part    0 dc 0
vtarget target 0 dc 0
vsweep sweep   0 dc 0
vcmfb_fixed cmfb_fixed 0 dc 0
bvid   vid     0 v = (1 - v(part))*1000*(v(target) - (v(outp) - v(outn))) + v(part)*v(sweep)
bcm    cmfb    0 v = (1 - v(part))*min(max(v(vbcm) + 1000*((v(outp) + v(outn))/2 - v(vocm) - {cm_offset}), 0), {vdd}) + v(part)*v(cmfb_fixed)
binp   ota_inp 0 v = v(vicm) + v(vid)/2
binn   ota_inn 0 v = v(vicm) - v(vid)/2
rholdp outp    holdp 1e15
rholdn outn    holdn 1e15
vholdp holdp   vocm  dc {cm_offset}
vholdn holdn   vocm  dc {cm_offset}

.csparam cm_offset_v = {cm_offset}

.control
save v(outp) v(outn) v(vid) v(cmfb) v(vocm) i(vholdp) i(vholdn)

* ngspice goes on after a failed analysis with the last good vectors, so
* each analysis is followed by a test of sim_status that stops the run.

* ---------------------------------------------------------------- input error against output
* 4 mV steps over +-1.6 V of differential output, beyond the 2 V peak-to-peak
* full scale.
dc vtarget -1.6 1.6 4m
if $sim_status <> 0
  echo "Error: input error sweep failed"
  quit 1
end
let vod = v(outp) - v(outn)
let cm_err_mv = abs(1000*((v(outp) + v(outn))/2 - v(vocm) - cm_offset_v))
let cm_worst_mv = vecmax(cm_err_mv)
set cm_worst = "$&cm_worst_mv"
wrdata ota_error.txt vod v(vid)

* ---------------------------------------------------------------- output current
op
if $sim_status <> 0
  echo "Error: operating point at zero output failed"
  quit 1
end
let level = v(cmfb)
set cmfb_level = "$&level"
alter vcmfb_fixed dc = $cmfb_level
alter vpart dc = 1
alter rholdp = 1e-3
alter rholdn = 1e-3
dc vsweep -0.6 0.6 1m
if $sim_status <> 0
  echo "Error: output current sweep failed"
  quit 1
end
let iod = (i(vholdp) - i(vholdn))/2
wrdata ota_current.txt v(vid) iod

echo "ota_cm_worst_mv = $cm_worst"
echo "ota_cmfb_level_v = $cmfb_level"
.endc

.end
