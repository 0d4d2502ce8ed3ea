* ============================================================================
* amp.spice                   two-device amplifier for the device table
* ============================================================================

.subckt amp vdd vss in out bias
xload  out  bias  vdd  vdd  sg13_hv_pmos w=4u l=2.0u ng=2   $ load
xin    out  in    vss  vss  sg13_hv_nmos w=2u l=1.0u ng=2   $ input
.ends amp
