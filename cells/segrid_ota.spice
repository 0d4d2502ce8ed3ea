* ============================================================================
* segrid_ota.spice            folded-cascode OTA with PMOS input pair
* ============================================================================

* Current sources are built from units shared with segrid_bias: an nmos unit
* is 2.875 um / 5 um at 5 uA, a pmos unit 11.55 um / 3 um at 10 uA.

.subckt segrid_ota vdd vss inp inn outp outn cmfb vbp vbpc vbn vbnc

* ---------------------------------------------------------------- input pair
xtail   tail   vbp   vdd    vdd   sg13_hv_pmos w=138.6u  l=3.0u ng=12  $ twelve pmos units, 120 uA
* The pair is 1 um long because the kit draws a 3 nm length mismatch per
* device whatever its area, which at 0.5 um gave more offset than the
* threshold mismatch did.
xinp    foldn  inp   tail   tail  sg13_hv_pmos w=72u     l=1.0u ng=8   $ 0.47 mS, 0.25 pF, length against offset
xinn    foldp  inn   tail   tail  sg13_hv_pmos w=72u     l=1.0u ng=8   $ 0.47 mS, 0.25 pF, length against offset

* ---------------------------------------------------------------- folding sinks
* The cmfb devices take a quarter of each fold's 100 uA at the unit's current
* density, so the outputs sit near VOCM when cmfb equals vbn, which is also
* vbcm.  The share is set by mismatch, because the CMFB must absorb the
* current error of the bias copies with their transconductance.  They stay
* 2 um long, since their gates are the memory of the switched CMFB and are
* held against its 150 fF refresh bank.
xsinkp  foldp  vbn   vss    vss   sg13_hv_nmos w=43.125u l=5.0u ng=15  $ fifteen nmos units, long for low flicker
xsinkn  foldn  vbn   vss    vss   sg13_hv_nmos w=43.125u l=5.0u ng=15  $ fifteen nmos units, long for low flicker
xcmfbp  foldp  cmfb  vss    vss   sg13_hv_nmos w=5.75u   l=2.0u ng=1   $ 25 uA, a quarter of the fold, 34 fF of gate
xcmfbn  foldn  cmfb  vss    vss   sg13_hv_nmos w=5.75u   l=2.0u ng=1   $ 25 uA, a quarter of the fold, 34 fF of gate

* ---------------------------------------------------------------- output branches
xncasp  outp   vbnc  foldp  vss   sg13_hv_nmos w=36u     l=1.0u ng=6   $ low vdsat for the 1.0 V output at 3.0 V
xncasn  outn   vbnc  foldn  vss   sg13_hv_nmos w=36u     l=1.0u ng=6   $ low vdsat for the 1.0 V output at 3.0 V
xpcasp  outp   vbpc  srcp   vdd   sg13_hv_pmos w=40u     l=0.8u ng=4   $ low vdsat for the 2.0 V output at 3.0 V
xpcasn  outn   vbpc  srcn   vdd   sg13_hv_pmos w=40u     l=0.8u ng=4   $ low vdsat for the 2.0 V output at 3.0 V
xsrcp   srcp   vbp   vdd    vdd   sg13_hv_pmos w=46.2u   l=3.0u ng=4   $ four pmos units, 40 uA
xsrcn   srcn   vbp   vdd    vdd   sg13_hv_pmos w=46.2u   l=3.0u ng=4   $ four pmos units, 40 uA

* ---------------------------------------------------------------- wire loads
* Routes to the array, the CMFB and the output pins, estimated from the
* floorplan with the OTA beside the array.
xw_inp   inp   vss cparasitic c=4f
xw_inn   inn   vss cparasitic c=4f
xw_outp  outp  vss cparasitic c=15f
xw_outn  outn  vss cparasitic c=15f
xw_cmfb  cmfb  vss cparasitic c=5f

.ends segrid_ota
