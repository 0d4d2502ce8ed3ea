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

* ---- CFB top plate to summing node, CFB_ON ----
* In series with CFB in the x8 and x4 loops: 2.3 kohm against its 62.5 fF
* puts the pole near 1.1 GHz.
XSBTP_N sp   cfb_on     cfbp_top vss sg13_hv_nmos w=1.4u l=0.45u ng=1
XSBTP_P sp   cfb_on_inv cfbp_top vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
XSBTN_N sn   cfb_on     cfbn_top vss sg13_hv_nmos w=1.4u l=0.45u ng=1
XSBTN_P sn   cfb_on_inv cfbn_top vdd sg13_hv_pmos w=0.3u l=0.4u ng=1

* ---- CFB bottom plate to output, CFB_ON ----
* Outputs swing 1.0 V to 2.3 V, NMOS at the low end and PMOS at the high
* end.  A third of the width that three units took, at most 3.2 kohm over
* the swing at ss_hot, so the pole stays near 0.8 GHz.
XSBBP_N outp cfb_on     cfbp_bot vss sg13_hv_nmos w=1.4u l=0.45u ng=1
XSBBP_P outp cfb_on_inv cfbp_bot vdd sg13_hv_pmos w=3.4u l=0.4u ng=1
XSBBN_N outn cfb_on     cfbn_bot vss sg13_hv_nmos w=1.4u l=0.45u ng=1
XSBBN_P outn cfb_on_inv cfbn_bot vdd sg13_hv_pmos w=3.4u l=0.4u ng=1

* ---- CFC top plate to summing node, CFC_ON ----
* In series with CFC in the x4 loop: 1.1 kohm against its 125 fF puts the
* pole near 1.1 GHz.  The summing node takes the shared drain of the two
* fingers.
XSCTP_N sp   cfc_on     cfcp_top vss sg13_hv_nmos w=2.8u l=0.45u ng=2
XSCTP_P sp   cfc_on_inv cfcp_top vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
XSCTN_N sn   cfc_on     cfcn_top vss sg13_hv_nmos w=2.8u l=0.45u ng=2
XSCTN_P sn   cfc_on_inv cfcn_top vdd sg13_hv_pmos w=0.3u l=0.4u ng=1

* ---- CFC bottom plate to output, CFC_ON ----
* Two thirds of the width that three units took, at most 1.6 kohm over the
* output swing at ss_hot, the same pole as CFB's.
XSCBP_N outp cfc_on     cfcp_bot vss sg13_hv_nmos w=2.8u l=0.45u ng=2
XSCBP_P outp cfc_on_inv cfcp_bot vdd sg13_hv_pmos w=6.8u l=0.4u ng=2
XSCBN_N outn cfc_on     cfcn_bot vss sg13_hv_nmos w=2.8u l=0.45u ng=2
XSCBN_P outn cfc_on_inv cfcn_bot vdd sg13_hv_pmos w=6.8u l=0.4u ng=2

* ---- CFB and CFC parking, CFB_PARK and CFC_PARK ----
* Only hold the parked plates and settle them within phase 1 after a range
* change (5 kohm against 125 fF is 0.7 ns), so minimum devices keep the load
* on the summing node low while the capacitor is joined.
XSBPTP_N vicm cfb_park     cfbp_top vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XSBPTP_P vicm cfb_park_inv cfbp_top vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
XSBPTN_N vicm cfb_park     cfbn_top vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XSBPTN_P vicm cfb_park_inv cfbn_top vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
XSBPBP_N vocm cfb_park     cfbp_bot vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XSBPBP_P vocm cfb_park_inv cfbp_bot vdd sg13_hv_pmos w=1u l=0.4u ng=1
XSBPBN_N vocm cfb_park     cfbn_bot vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XSBPBN_P vocm cfb_park_inv cfbn_bot vdd sg13_hv_pmos w=1u l=0.4u ng=1
XSCPTP_N vicm cfc_park     cfcp_top vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XSCPTP_P vicm cfc_park_inv cfcp_top vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
XSCPTN_N vicm cfc_park     cfcn_top vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XSCPTN_P vicm cfc_park_inv cfcn_top vdd sg13_hv_pmos w=0.3u l=0.4u ng=1
XSCPBP_N vocm cfc_park     cfcp_bot vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XSCPBP_P vocm cfc_park_inv cfcp_bot vdd sg13_hv_pmos w=1u l=0.4u ng=1
XSCPBN_N vocm cfc_park     cfcn_bot vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XSCPBN_P vocm cfc_park_inv cfcn_bot vdd sg13_hv_pmos w=1u l=0.4u ng=1

* ---- PMOS gate drives for the range lines ----
* The range lines are static during a conversion, so small inverters
* suffice for the PMOS gates (at most 14.2 um on cfc_on_inv).
XIBO_N  cfb_on_inv   cfb_on   vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XIBO_P  cfb_on_inv   cfb_on   vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1
XIBK_N  cfb_park_inv cfb_park vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XIBK_P  cfb_park_inv cfb_park vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1
XICO_N  cfc_on_inv   cfc_on   vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XICO_P  cfc_on_inv   cfc_on   vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1
XICK_N  cfc_park_inv cfc_park vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XICK_P  cfc_park_inv cfc_park vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1

* ---- PMOS gate drives for DIRECT and CROSS ----
XIDI_N  direct_inv direct vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XIDI_P  direct_inv direct vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1
XICR_N  cross_inv  cross  vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XICR_P  cross_inv  cross  vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1
