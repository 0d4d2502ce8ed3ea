* ============================================================================
* malformed_switches.inc      switch fragment with a garbled device line
* ============================================================================
XSSP_N  sp   p1   vicm vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XSSP_P  sp   p1b  vicm vdd sg13_hv_pmos w=0.3u l=0.4u
