* amp, a made-up block in the form of Magic's netlist: a PMOS load of two
* fingers (the second listed with drain and source the other way round),
* an NMOS input of three fingers, a tied dummy, a single device and a
* parasitic capacitor
.subckt amp vdd vss in out bias
X0 out bias vdd vdd sg13_hv_pmos ad=1p pd=6u as=2p ps=12u w=4u l=2u pre_layout=0
X1 vdd bias out vdd sg13_hv_pmos ad=2p pd=12u as=1p ps=6u w=4u l=2u pre_layout=0
X2 out in vss vss sg13_hv_nmos ad=0.5p pd=3u as=0.7p ps=4u w=1u l=1u pre_layout=0
X3 out in vss vss sg13_hv_nmos ad=0.5p pd=3u as=0.7p ps=4u w=1u l=1u pre_layout=0
X4 out in vss vss sg13_hv_nmos ad=0.5p pd=3u as=0.7p ps=4u w=1u l=1u pre_layout=0
X5 vss vss vss vss sg13_hv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=1u pre_layout=0
X6 out in vss vss sg13_hv_nmos ad=0.5p pd=3u as=0.7p ps=4u w=1u l=2u pre_layout=0
C0 out vss 12.5f
.ends
