* ============================================================================
* segrid_booster.spice        gain booster for an OTA nmos cascode
* ============================================================================

* The booster holds its fold node at ref by driving the cascode gate, which
* multiplies the cascode's output resistance by its own gain.  Its output sits
* a cascode gate-source voltage above the fold, only about 0.1 V below the
* pair's sources, so the pair's bulks are taken to VDD to raise their
* threshold.  The loop must cross above the x4 amplification loop's crossover,
* so that its pole-zero doublet settles within the phase, and below the
* folding-node pole (Bult and Geelen, A fast-settling CMOS op amp for SC
* circuits with 90-dB DC gain, IEEE Journal of Solid-State Circuits, 1990).

.subckt segrid_booster vdd vss fold ref gate vbp

* ---------------------------------------------------------------- pair
xtail   btail  vbp    vdd    vdd   sg13_hv_pmos w=11.55u l=3.0u ng=1  $ one pmos unit, 10 uA
xsense  bload  ref    btail  vdd   sg13_hv_pmos w=2.5u   l=2.0u ng=1  $ bulk at VDD keeps the output saturated
xfold   gate   fold   btail  vdd   sg13_hv_pmos w=2.5u   l=2.0u ng=1  $ 16 to 21 uS, short to keep the fold light

* ---------------------------------------------------------------- load
* With the pair and mirror 4 um long their poles joined the folding pole and
* the loop's margin fell to 59 degrees at tt.
xdiode  bload  bload  vss    vss   sg13_hv_nmos w=2u     l=2.0u ng=1  $ mirror pole well above the loop
xmirror gate   bload  vss    vss   sg13_hv_nmos w=2u     l=2.0u ng=1  $ mirror pole well above the loop

* ---------------------------------------------------------------- compensation
xcc     gate   vss    cap_cmim w=5u l=5u                             $ crossover 22 to 32 MHz, four times the x4 loop
.ends segrid_booster
