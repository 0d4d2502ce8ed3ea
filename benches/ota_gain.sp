* segrid OTA DC gain testbench
* ============================================================================
* ota_gain.sp                 differential gain of the OTA with its boosters
* ============================================================================
* The bias generator is simulated from its schematic.  The outputs carry the
* loop's load in phase 2 and the inputs the summing-node capacitance.

.include cells/segrid_bias.spice

* ---------------------------------------------------------------- supplies and reference
vvdd   vdd     0 {vdd}
vvref  vdd_ref 0 {vdd}
iref   vdd_ref iref 10u
rref   vdd_ref iref 10meg

* ---------------------------------------------------------------- blocks
xbias   vdd 0 iref vbp vbpc vbn vbnc vbcm vicm vocm vfold segrid_bias
xota    vdd 0 inp inn outp outn cmfb vbp vbpc vbn foldp foldn gatep gaten segrid_ota
xboostp vdd 0 foldp vfold gatep vbp segrid_booster
xboostn vdd 0 foldn vfold gaten vbp segrid_booster

* ---------------------------------------------------------------- loads
* ADC sampling capacitor, CMFB bank and feedback capacitors on each output
cloadp  outp 0 2p
cloadn  outn 0 2p
csump   inp  0 1.1p
csumn   inn  0 1.1p

* ---------------------------------------------------------------- servos
* The differential servo holds the outputs together at DC and reaches the
* input through a 1e12 s low-pass, so that at 1 Hz its loop gain is below
* 1e-4 and the AC drive sees the open amplifier.  The common-mode servo
* stands in for the CMFB.
bservo  vraw    0 v = 1000*(v(outn) - v(outp))
rservo  vraw    vid 1e9
cservo  vid     0 1e3
bcm     cmfb    0 v = min(max(v(vbcm) + 1000*((v(outp) + v(outn))/2 - v(vocm)), 0), {vdd})
binp    inp_dc  0 v = v(vicm) + v(vid)/2
binn    inn_dc  0 v = v(vicm) - v(vid)/2
vacp    inp     inp_dc dc 0 ac 0.5
vacn    inn     inn_dc dc 0 ac 0.5 180

.control
save v(outp) v(outn) v(vid) v(vocm) v(cmfb)
op
if $sim_status <> 0
  echo "Error: operating point failed"
  quit 1
end
let level = 1e6*v(vid)
set offset = "$&level"
let level = 1000*((v(outp) + v(outn))/2 - v(vocm))
set cm_error = "$&level"

* ---------------------------------------------------------------- open-loop response
ac dec 10 1 1g
if $sim_status <> 0
  echo "Error: AC analysis failed"
  quit 1
end
let vod = v(outp) - v(outn)
let gain = vdb(vod)[0]
let unity = -1
meas ac unity when vdb(vod)=0 fall=1
if unity < 0
  echo "Error: no unity-gain crossing"
  quit 1
end
let unity_mhz = unity/1e6
echo "gain_db = $&gain"
echo "unity_gain_mhz = $&unity_mhz"
echo "input_offset_uv = $offset"
echo "output_cm_error_mv = $cm_error"
.endc

.end
