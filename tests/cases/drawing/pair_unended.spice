* two-device block with a capacitor, for the netlist reader
.subckt other a b
x1 a b a b sg13_hv_nmos w=1u l=1u ng=1
.ends other

.subckt pair vdd vss in out
xload  out  out  vdd  vdd  sg13_hv_pmos w=4u l=2.0u ng=2   $ load
xin    out  in   vss  vss  sg13_hv_nmos w=0.6u l=0.45u
xcap   out  vss  cap_cmim w=5u l=5u
