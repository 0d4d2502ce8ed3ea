* ============================================================================
* segrid_bias.spice           OTA biases, VICM and VOCM from IREF
* ============================================================================

.subckt segrid_bias vdd vss iref vbp vbpc vbn vbnc vbcm vicm vocm vfold

* ---------------------------------------------------------------- reference
xref     iref   iref   vss    vss  sg13_hv_nmos w=5.75u  l=5.0u ng=2  $ two nmos units take IREF
xrbn     iref   vbn    vss         rhigh        w=0.5u   l=20u        $ 60 kOhm, keeps sink kickback off the pin
xcbn     vbn    vss                cap_cmim     w=10u    l=10u        $ 0.15 pF

* ---------------------------------------------------------------- pmos bias
* The copy is cascoded so that its drain sits at the fold level, like the
* OTA sinks, and the pmos currents track the nmos currents.  Every pmos
* current of the OTA follows this copy and its diode, and the CMFB has to
* absorb their mismatch, so both run at twice the reference current.
xpcopy   pcopy  vbn    vss    vss  sg13_hv_nmos w=11.5u  l=5.0u ng=4  $ four nmos units, 20 uA
xpcopyc  vbp    vbnc   pcopy  vss  sg13_hv_nmos w=18u    l=1.0u ng=2  $ OTA cascode at a half
xpdiode  vbp    vbp    vdd    vdd  sg13_hv_pmos w=23.1u  l=3.0u ng=2  $ two pmos units

* vbnc is fed from this second diode rather than vbp, because vbp needs vbnc
* through xpcopyc and the two could otherwise rest at zero current.
xacopy   vbpa   vbn    vss    vss  sg13_hv_nmos w=5.75u  l=5.0u ng=2  $ two nmos units, 10 uA
xadiode  vbpa   vbpa   vdd    vdd  sg13_hv_pmos w=11.55u l=3.0u ng=1  $ one pmos unit

* ---------------------------------------------------------------- nmos cascode bias
xncfeed  vbnc   vbpa   vdd    vdd  sg13_hv_pmos w=11.55u l=3.0u ng=1  $ one pmos unit, 10 uA
xncrep   vbnc   vbnc   vfold  vss  sg13_hv_nmos w=9u     l=1.0u ng=1  $ OTA cascode at a quarter
xncset   vfold  vbnc   vss    vss  sg13_hv_nmos w=1u     l=3.0u ng=1  $ triode, VFOLD near 0.5 V for the boosters

* ---------------------------------------------------------------- pmos cascode bias
xpcfeed  vbpc   vbn    vss    vss  sg13_hv_nmos w=5.75u  l=5.0u ng=2  $ two nmos units, 10 uA
xpcrep   vbpc   vbpc   pfold  vdd  sg13_hv_pmos w=20u    l=1.6u ng=1  $ OTA cascode at a quarter
xpcset   pfold  vbpc   vdd    vdd  sg13_hv_pmos w=2u     l=2.0u ng=1  $ triode, about 0.45 V across the sources

* ---------------------------------------------------------------- input common mode
xicfeed  vicm   vbp    vdd    vdd  sg13_hv_pmos w=23.1u  l=3.0u ng=2  $ two pmos units, 20 uA
xicdiode vicm   vicm   vss    vss  sg13_hv_nmos w=5u     l=1.0u ng=1  $ 0.9 V at 20 uA, 7 kOhm
xcicm    vicm   vss                cap_cmim     w=36u    l=36u        $ 2 pF takes the reset charge

* ---------------------------------------------------------------- CMFB reference
* vbcm is vbn through an RC with no DC load, so the two are equal while the
* CMFB refresh kicks stay off the sink gates.
xrcm     vbn    vbcm   vss         rhigh        w=0.5u   l=20u        $ 60 kOhm
xccm     vbcm   vss                cap_cmim     w=18u    l=18u        $ 0.5 pF, 30 ns

* ---------------------------------------------------------------- output common mode
* The outputs follow VOCM one for one, so the divider is sized for its
* mismatch (about 2 mV sigma) rather than its resistance.
xrtop    vdd    vocm   vss         rhigh        w=2u     l=340u       $ 250 kOhm, 7 uA at 3.6 V
xrbot    vocm   vss    vss         rhigh        w=2u     l=340u       $ 250 kOhm, equal to xrtop
xcocm    vocm   vss                cap_cmim     w=36u    l=36u        $ 2 pF, 0.25 us

* ---------------------------------------------------------------- wire loads
* Bias routes to the OTA and CMFB, and the VICM and VOCM routes to the array.
xw_vbp   vbp   vss cparasitic c=10f
xw_vbpc  vbpc  vss cparasitic c=10f
xw_vbn   vbn   vss cparasitic c=10f
xw_vbnc  vbnc  vss cparasitic c=10f
xw_vbcm  vbcm  vss cparasitic c=10f
xw_vicm  vicm  vss cparasitic c=20f
xw_vocm  vocm  vss cparasitic c=20f

.ends segrid_bias
