* ============================================================================
* amplify.inc                 segrid loop circuit with switch gates held
* ============================================================================
* The deck sets gain_range (16, 8 or 4) and cm_offset, the output common mode that
* the CMFB search aims at, in volts above VOCM.  The switch gates start in
* phase 2.

* The default gmin of 1e-12 S kept the phase-1 operating point at ff_cold
* from converging, and ngspice's transient fallback then left the 1e12 H ties
* unsettled.
.option gmin=1e-15

* ---------------------------------------------------------------- supplies and reference
vvdd   vdd     0 {vdd}
vvref  vdd_ref 0 {vdd}
iref   vdd_ref iref 10u
rref   vdd_ref iref 10meg

* ---------------------------------------------------------------- inputs at common mode
vinp   inp_src 0 dc 0.02
vinn   inn_src 0 dc 0.02
rinp   inp_src inp 50
rinn   inn_src inn 50

* ---------------------------------------------------------------- switch gates
vp1    p1     0 dc 0
vp1b   p1b    0 dc {vdd}
vp1d   p1d    0 dc 0
vp1db  p1db   0 dc {vdd}
vp2    p2     0 dc {vdd}
vp2b   p2b    0 dc 0
vcfbon cfb_on   0 dc {gain_range < 16 ? vdd : 0}
vcfbpk cfb_park 0 dc {gain_range < 16 ? 0 : vdd}
vcfcon cfc_on   0 dc {gain_range < 8 ? vdd : 0}
vcfcpk cfc_park 0 dc {gain_range < 8 ? 0 : vdd}
vdirect direct 0 dc {vdd}
vcross  cross  0 dc 0
vtrack track  0 dc {vdd}
vtrackb trackb 0 dc 0

* ---------------------------------------------------------------- blocks
xbias  vdd 0 iref vbp vbpc vbn vbnc vbcm vicm vocm vfold segrid_bias
xarray vdd 0 inp inn sp sn outp outn vicm vocm p1 p1b p1d p1db p2 p2b
+      cfb_on cfb_park cfc_on cfc_park direct cross segrid_array
xota   vdd 0 sn sp ota_p ota_n cmfb vbp vbpc vbn foldp foldn gatep gaten segrid_ota
xboostp vdd 0 foldp vfold boostp vbp segrid_booster
xboostn vdd 0 foldn vfold boostn vbp segrid_booster
xcmfb  vdd 0 outp outn cmfb vocm vbcm p1 p1b p2 p2b segrid_cmfb
xw_sn    sn    0 cparasitic c=4f     $ routes between the blocks, as in the top cell
xw_sp    sp    0 cparasitic c=4f
xw_outp  outp  0 cparasitic c=15f
xw_outn  outn  0 cparasitic c=15f
xw_cmfb  cmfb  0 cparasitic c=5f
.include benches/adc_load.inc

* ---------------------------------------------------------------- operating point guesses
* Without them the boosted cascodes left gmin and source stepping to fail at
* ss_cold, and only the transient fallback found the operating point.
.nodeset v(foldp)=0.5 v(foldn)=0.5 v(gatep)=1.4 v(gaten)=1.4 v(boostp)=1.4 v(boostn)=1.4
.nodeset v(vfold)=0.5 v(vbn)=1.0 v(vbnc)=1.4 v(vbp)={vdd-1.1} v(vbpc)={vdd-1.5}

* ---------------------------------------------------------------- loop break
* Series voltage and shunt current injection at the OTA outputs, driver on
* ota_p and ota_n, load on outp and outn.
vzp    outp ota_p dc 0 ac 0
vzn    outn ota_n dc 0 ac 0
izp    0 outp dc 0 ac 0
izn    0 outn dc 0 ac 0

* The same at each booster output, driver on boostp and boostn, load on the
* cascode gates gatep and gaten.
vbkp   gatep boostp dc 0 ac 0
vbkn   gaten boostn dc 0 ac 0
ibkp   0 gatep dc 0 ac 0
ibkn   0 gaten dc 0 ac 0

* ---------------------------------------------------------------- summing-node probes
isp    0 sp dc 0 ac 0
isn    0 sn dc 0 ac 0

* ---------------------------------------------------------------- ties
* Nodes held only by capacitors are tied through 1e12 H.  A 1 TOhm resistor
* loses to the off switches' junction leakage (10 fA to 1 pA), so the operating
* point drifts, while the inductor is exact at DC, above 6 TOhm from 1 Hz and
* noiseless.
.param l_tie = 1e12
ltsp   sp   vicm     {l_tie}
ltsn   sn   vicm     {l_tie}
ltcm   cmfb cmfb_tie {l_tie}

* The CMFB tie level is searched at DC by a servo on the output common mode,
* which the inductor hides from every AC run.  vservo = 0 turns it into a
* fixed tie at VBCM for comparison.
vservo servo_on 0 dc 1
bservo cmfb_tie 0 v = min(max(v(vbcm) + v(servo_on)*1000*((v(outp) + v(outn))/2 - v(vocm) - {cm_offset}), 0), {vdd})
* The ADC top plates float only in phase 1, when their switch is open.  Each
* is tied to VOCM through 1e12 H in series with rtap or rtan, which phase 1
* sets to 1 Ohm and phase 2 leaves at 1 TOhm, since a tie that is exact at DC
* would pin the outputs to VOCM in phase 2.  With 1 TOhm alone the leakage of
* the off switches at ff and 85 C held the plates 0.57 V above VOCM, and the
* phase-1 operating point on these nearly floating nodes failed from most
* starts.
ltap   adcp     adcp_tie {l_tie}
ltan   adcn     adcn_tie {l_tie}
rtap   adcp_tie vocm     1e12 noisy=0
rtan   adcn_tie vocm     1e12 noisy=0
rtbp   adcp_bot 0        1e12 noisy=0
rtbn   adcn_bot 0        1e12 noisy=0

* ---------------------------------------------------------------- noise input
* .noise wants an input source.  Nothing is referred to it.
vnoise nsrc 0 dc 0 ac 1
rnoise nsrc 0 1k noisy=0

* ---------------------------------------------------------------- unit capacitor probe
* A lone unit gives the corner's unit capacitance for the noise estimate.
vcu    cu_probe 0 dc 0 ac 0
xcu    cu_probe 0 cap_cmim w=6.4u l=6.4u
