* booster whose fold device drains into the diode, against the drawn wiring
.subckt segrid_booster vdd vss fold ref gate vbp
xtail   btail  vbp    vdd    vdd   sg13_hv_pmos w=11.55u l=3.0u ng=1
xsense  bload  ref    btail  vdd   sg13_hv_pmos w=2.5u   l=2.0u ng=1
xfold   bload  fold   btail  vdd   sg13_hv_pmos w=2.5u   l=2.0u ng=1
xdiode  bload  bload  vss    vss   sg13_hv_nmos w=2u     l=2.0u ng=1
xmirror gate   bload  vss    vss   sg13_hv_nmos w=2u     l=2.0u ng=1
xcc     gate   vss    cap_cmim w=5u l=5u
.ends segrid_booster
