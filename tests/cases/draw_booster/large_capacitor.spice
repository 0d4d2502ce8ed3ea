* booster whose compensation capacitor has no room beside the mirror
.subckt segrid_booster vdd vss fold ref gate vbp
xtail   btail  vbp    vdd    vdd   sg13_hv_pmos w=11.55u l=3.0u ng=1
xsense  bload  ref    btail  vdd   sg13_hv_pmos w=2.5u   l=2.0u ng=1
xfold   gate   fold   btail  vdd   sg13_hv_pmos w=2.5u   l=2.0u ng=1
xdiode  bload  bload  vss    vss   sg13_hv_nmos w=2u     l=2.0u ng=1
xmirror gate   bload  vss    vss   sg13_hv_nmos w=2u     l=2.0u ng=1
xcc     gate   vss    cap_cmim w=100u l=100u
.ends segrid_booster
