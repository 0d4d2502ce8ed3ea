* The cells of bench bias
* amp, extracted by Magic
.subckt amp vdd vss in out bias
X0 out bias vdd vdd sg13_hv_pmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=2u
X1 vdd bias out vdd sg13_hv_pmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=2u
X2 out in vss vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u
+ w=2u l=1u
X3 vss vss vss vss sg13_hv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=1u l=1u
X4 out vss cap_cmim l=5u w=5u
.ends amp
