* ============================================================================
* segrid_array_switches.inc   sampling and range switches of the array
* ============================================================================
* Hand-written. layout/make_array_netlist.py inserts it verbatim into
* segrid_array, so it holds no .subckt line. On-resistance for 1 um of width
* at ss_hot is 3.2 kohm (NMOS at 0.9 V), 2.0 kohm (NMOS at 0 V) and 9 kohm
* (PMOS at 2.3 V). The hv PMOS does not conduct below about 1.2 V, so its
* half stays at minimum width where a switch sits near 0 V or VICM.

* ---- summing node to VICM, P1 (opens first) ----
* 0.6 um keeps the injected charge and the junction on the summing node small
* while 5 kohm against 1.1 pF still settles in 8 ns; the charge cancels
* between the two sides because both gates share p1.
XSSP_N  sp   p1   vicm vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XSSP_P  sp   p1b  vicm vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
XSSN_N  sn   p1   vicm vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XSSN_P  sn   p1b  vicm vdd sg13_hv_pmos w=0.3u l=0.4u ng=1

* ---- chop selectors, DIRECT and CROSS ----
* Each bank's P1D switch takes its own input while DIRECT is high and the
* other input while CROSS is high.  The lines are static from P1 rising to
* the ADC's hold, so nothing but P1D and P2 moves near the sample in either
* state.  In series with the P1D switch, 2 um adds 1 kohm at 0 V and the
* input network still settles to far below 0.1 % in the phase.
XSDP_N  inp  direct     selp vss sg13_hv_nmos w=2u l=0.45u ng=1
XSDP_P  inp  direct_inv selp vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
XSXP_N  inn  cross      selp vss sg13_hv_nmos w=2u l=0.45u ng=1
XSXP_P  inn  cross_inv  selp vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
XSDN_N  inn  direct     seln vss sg13_hv_nmos w=2u l=0.45u ng=1
XSDN_P  inn  direct_inv seln vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
XSXN_N  inp  cross      seln vss sg13_hv_nmos w=2u l=0.45u ng=1
XSXN_P  inp  cross_inv  seln vdd sg13_hv_pmos w=0.3u l=0.4u ng=1

* ---- selected input to CS bottom plate, P1D (opens second) ----
* 2 um gives 1 kohm at 0 V, so the input network settles to far below 0.1 %
* in the phase; its charge lands after the summing node is open and only
* moves the common mode of the bottom plates.
XSIP_N  selp p1d  csp_bot vss sg13_hv_nmos w=2u l=0.45u ng=1
XSIP_P  selp p1db csp_bot vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
XSIN_N  seln p1d  csn_bot vss sg13_hv_nmos w=2u l=0.45u ng=1
XSIN_P  seln p1db csn_bot vdd sg13_hv_pmos w=0.3u l=0.4u ng=1

* ---- CS bottom plates P to N, P2 (shared) ----
* 4 um gives 0.5 kohm in series with CS/2, a pole near 600 MHz, far above
* the loop crossover.
XSB_N   csp_bot p2  csn_bot vss sg13_hv_nmos w=4u l=0.45u ng=2
XSB_P   csp_bot p2b csn_bot vdd sg13_hv_pmos w=0.3u l=0.4u ng=1

* ---- OUTP to OUTN, P1 (shared) ----
* Outputs sit near VOCM here, where both halves conduct, 2.5 kohm at ss_hot.
XSO_N   outp p1   outn vss sg13_hv_nmos w=2u l=0.45u ng=1
XSO_P   outp p1b  outn vdd sg13_hv_pmos w=4u l=0.4u ng=2

* ---- CFB top plate to summing node, X4 ----
* In series with CFB in the x4 loop: 0.8 kohm puts its pole near 1 GHz.
* The summing node takes the shared drain of the two fingers.
XSXTP_N sp   x4     cfbp_top vss sg13_hv_nmos w=4u l=0.45u ng=2
XSXTP_P sp   x4_inv cfbp_top vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
XSXTN_N sn   x4     cfbn_top vss sg13_hv_nmos w=4u l=0.45u ng=2
XSXTN_P sn   x4_inv cfbn_top vdd sg13_hv_pmos w=0.3u l=0.4u ng=1

* ---- CFB bottom plate to output, X4 ----
* Outputs swing 1.0 V to 2.3 V, NMOS at the low end and PMOS at the high
* end; at most 1.1 kohm over the swing at ss_hot.
XSXBP_N outp x4     cfbp_bot vss sg13_hv_nmos w=4u l=0.45u ng=2
XSXBP_P outp x4_inv cfbp_bot vdd sg13_hv_pmos w=10u l=0.4u ng=2
XSXBN_N outn x4     cfbn_bot vss sg13_hv_nmos w=4u l=0.45u ng=2
XSXBN_P outn x4_inv cfbn_bot vdd sg13_hv_pmos w=10u l=0.4u ng=2

* ---- CFB parking at x16, X4B ----
* Only holds the parked plates and settles them within phase 1 after a
* range change, so minimum devices keep the load on the summing node low
* in the x4 range.
XSPTP_N vicm x4b     cfbp_top vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XSPTP_P vicm x4b_inv cfbp_top vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
XSPTN_N vicm x4b     cfbn_top vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XSPTN_P vicm x4b_inv cfbn_top vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
XSPBP_N vocm x4b     cfbp_bot vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XSPBP_P vocm x4b_inv cfbp_bot vdd sg13_hv_pmos w=1u l=0.4u ng=1
XSPBN_N vocm x4b     cfbn_bot vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XSPBN_P vocm x4b_inv cfbn_bot vdd sg13_hv_pmos w=1u l=0.4u ng=1

* ---- PMOS gate drives for X4 and X4B ----
* The range enables are static during a conversion, so small inverters
* suffice for the 21 um of PMOS gate on x4_inv.
XIX4_N  x4_inv  x4  vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XIX4_P  x4_inv  x4  vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1
XIX4B_N x4b_inv x4b vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XIX4B_P x4b_inv x4b vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1

* ---- PMOS gate drives for DIRECT and CROSS ----
XIDI_N  direct_inv direct vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XIDI_P  direct_inv direct vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1
XICR_N  cross_inv  cross  vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XICR_P  cross_inv  cross  vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1
