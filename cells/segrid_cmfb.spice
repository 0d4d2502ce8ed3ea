* ============================================================================
* segrid_cmfb.spice           switched-capacitor common-mode feedback
* ============================================================================

* The two banks take turns as the sense capacitors, one joined between the
* outputs and cmfb while the other is refreshed to VOCM - VBCM, so cmfb holds
* charge only on its gate and wire load.  That memory is about 80 fF against
* a 150 fF bank, so each half period removes about two thirds of any error
* on cmfb.
* Every capacitor is 7 um square (75 fF), and each output carries one of
* them at a time.  Top plates face cmfb, which leaves the bottom-plate
* parasitic on the driven side.

.subckt segrid_cmfb vdd vss outp outn cmfb vocm vbcm p1 p1b p2 p2b

* ---------------------------------------------------------------- bank a, charged in phase 1
xrefap   atop   aoutp cap_cmim w=7u l=7u
xrefan   atop   aoutn cap_cmim w=7u l=7u

xaocp_n  aoutp  p1   vocm  vss  sg13_hv_nmos w=0.6u l=0.45u  $ minimum, 75 fF settles in about 3 ns
xaocp_p  aoutp  p1b  vocm  vdd  sg13_hv_pmos w=1.2u l=0.40u  $ twice nmos, conducts at the 2.3 V output
xaocn_n  aoutn  p1   vocm  vss  sg13_hv_nmos w=0.6u l=0.45u  $ minimum, 75 fF settles in about 3 ns
xaocn_p  aoutn  p1b  vocm  vdd  sg13_hv_pmos w=1.2u l=0.40u  $ twice nmos, conducts at the 2.3 V output
xabcm_n  atop   p1   vbcm  vss  sg13_hv_nmos w=0.6u l=0.45u  $ minimum, 75 fF settles in about 3 ns
xabcm_p  atop   p1b  vbcm  vdd  sg13_hv_pmos w=1.2u l=0.40u  $ twice nmos, opposes the nmos injection
xaoutp_n aoutp  p2   outp  vss  sg13_hv_nmos w=0.6u l=0.45u  $ minimum, 75 fF settles in about 3 ns
xaoutp_p aoutp  p2b  outp  vdd  sg13_hv_pmos w=1.2u l=0.40u  $ twice nmos, conducts at the 2.3 V output
xaoutn_n aoutn  p2   outn  vss  sg13_hv_nmos w=0.6u l=0.45u  $ minimum, 75 fF settles in about 3 ns
xaoutn_p aoutn  p2b  outn  vdd  sg13_hv_pmos w=1.2u l=0.40u  $ twice nmos, conducts at the 2.3 V output
xacm_n   atop   p2   cmfb  vss  sg13_hv_nmos w=0.6u l=0.45u  $ minimum, 75 fF settles in about 3 ns
xacm_p   atop   p2b  cmfb  vdd  sg13_hv_pmos w=1.2u l=0.40u  $ twice nmos, opposes the nmos injection

* ---------------------------------------------------------------- bank b, charged in phase 2
xrefbp   btop   boutp cap_cmim w=7u l=7u
xrefbn   btop   boutn cap_cmim w=7u l=7u

xbocp_n  boutp  p2   vocm  vss  sg13_hv_nmos w=0.6u l=0.45u  $ minimum, 75 fF settles in about 3 ns
xbocp_p  boutp  p2b  vocm  vdd  sg13_hv_pmos w=1.2u l=0.40u  $ twice nmos, conducts at the 2.3 V output
xbocn_n  boutn  p2   vocm  vss  sg13_hv_nmos w=0.6u l=0.45u  $ minimum, 75 fF settles in about 3 ns
xbocn_p  boutn  p2b  vocm  vdd  sg13_hv_pmos w=1.2u l=0.40u  $ twice nmos, conducts at the 2.3 V output
xbbcm_n  btop   p2   vbcm  vss  sg13_hv_nmos w=0.6u l=0.45u  $ minimum, 75 fF settles in about 3 ns
xbbcm_p  btop   p2b  vbcm  vdd  sg13_hv_pmos w=1.2u l=0.40u  $ twice nmos, opposes the nmos injection
xboutp_n boutp  p1   outp  vss  sg13_hv_nmos w=0.6u l=0.45u  $ minimum, 75 fF settles in about 3 ns
xboutp_p boutp  p1b  outp  vdd  sg13_hv_pmos w=1.2u l=0.40u  $ twice nmos, conducts at the 2.3 V output
xboutn_n boutn  p1   outn  vss  sg13_hv_nmos w=0.6u l=0.45u  $ minimum, 75 fF settles in about 3 ns
xboutn_p boutn  p1b  outn  vdd  sg13_hv_pmos w=1.2u l=0.40u  $ twice nmos, conducts at the 2.3 V output
xbcm_n   btop   p1   cmfb  vss  sg13_hv_nmos w=0.6u l=0.45u  $ minimum, 75 fF settles in about 3 ns
xbcm_p   btop   p1b  cmfb  vdd  sg13_hv_pmos w=1.2u l=0.40u  $ twice nmos, opposes the nmos injection

.ends segrid_cmfb
