* ============================================================================
* segrid_ota.spice            folded-cascode OTA with PMOS input pair
* ============================================================================

* Current sources are built from units shared with segrid_bias: an nmos unit
* is 2.875 um / 5 um at 5 uA, a pmos unit 11.55 um / 3 um at 10 uA.  The
* nmos cascode gates gatep and gaten are driven by two segrid_booster cells
* that hold foldp and foldn at VFOLD.

.subckt segrid_ota vdd vss inp inn outp outn cmfb vbp vbpc vbn foldp foldn gatep gaten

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
* Gain.  The x16 loop's feedback factor is about 1/38 (49 dB of loop gain
* from 80.7 dB of OTA gain at ss_cold before the boosters), and its gain
* error is -1/(beta*A).  Within 0.1 % with half left to the array and the
* ADC's hold, beta*A must exceed 2000, so A must exceed 98 dB.  Unboosted,
* the nmos side set A: gm*ro of 100 on a 170 kOhm fold gave 17 MOhm against
* the pmos side's 460 MOhm.  The boosters' 34 to 37 dB take the nmos side to
* about 1 GOhm, and pmos cascodes twice as long take the pmos side to
* 1.2 GOhm, so A = 0.41 to 0.55 mS times about 0.6 GOhm, 108 to 112 dB.
xncasp  outp   gatep foldp  vss   sg13_hv_nmos w=36u     l=1.0u ng=6   $ low vdsat for the 1.0 V output at 3.0 V, boosted
xncasn  outn   gaten foldn  vss   sg13_hv_nmos w=36u     l=1.0u ng=6   $ low vdsat for the 1.0 V output at 3.0 V, boosted
xpcasp  outp   vbpc  srcp   vdd   sg13_hv_pmos w=80u     l=1.6u ng=8   $ low vdsat for the 2.0 V output, long for 1 GOhm
xpcasn  outn   vbpc  srcn   vdd   sg13_hv_pmos w=80u     l=1.6u ng=8   $ low vdsat for the 2.0 V output, long for 1 GOhm
xsrcp   srcp   vbp   vdd    vdd   sg13_hv_pmos w=46.2u   l=3.0u ng=4   $ four pmos units, 40 uA
xsrcn   srcn   vbp   vdd    vdd   sg13_hv_pmos w=46.2u   l=3.0u ng=4   $ four pmos units, 40 uA

.ends segrid_ota
