* ============================================================================
* extracted_count.spice       small array with one CSP unit short
* ============================================================================
.subckt segrid_array vdd vss inp inn sp sn outp outn vicm vocm p1 p1b p1d p1db p2 p2b cfb_on cfb_park cfc_on cfc_park direct cross
X0 sp csp_bot cap_cmim l=6.4u w=6.4u
X1 sp csp_bot cap_cmim w=6.4e-6 l=6.4e-6
X2 sp csp_bot cap_cmim l=6.4u w=6.4u
X3 sn csn_bot cap_cmim w=6.4e-6 l=6.4e-6
X4 sn csn_bot cap_cmim l=6.4u w=6.4u
X5 sn csn_bot cap_cmim w=6.4e-6 l=6.4e-6
X6 sn csn_bot cap_cmim l=6.4u w=6.4u
X7 sp outp cap_cmim l=6.4u w=6.4u
X8 sn outn cap_cmim l=6.4u w=6.4u
X9 cfbp_top cfbp_bot cap_cmim l=6.4u w=6.4u
X10 cfbn_top cfbn_bot cap_cmim l=6.4u w=6.4u
X11 vss vss cap_cmim l=6.4u w=6.4u
X12 vss vss cap_cmim l=6.4u w=6.4u
X13 vss vss cap_cmim l=6.4u w=6.4u
X14 vss vss cap_cmim l=6.4u w=6.4u
X15 vss vss cap_cmim l=6.4u w=6.4u
X16 vss vss cap_cmim l=6.4u w=6.4u
X17 vss vss cap_cmim l=6.4u w=6.4u
X18 vss vss cap_cmim l=6.4u w=6.4u
X19 vss vss cap_cmim l=6.4u w=6.4u
X20 vss vss cap_cmim l=6.4u w=6.4u
X21 vss vss cap_cmim l=6.4u w=6.4u
X22 vss vss cap_cmim l=6.4u w=6.4u
X23 vss vss cap_cmim l=6.4u w=6.4u
X24 vss vss cap_cmim l=6.4u w=6.4u
X25 vss vss cap_cmim l=6.4u w=6.4u
X26 vss vss cap_cmim l=6.4u w=6.4u
X27 vss vss cap_cmim l=6.4u w=6.4u
X28 vss vss cap_cmim l=6.4u w=6.4u
X29 vss vss cap_cmim l=6.4u w=6.4u
X30 vss vss cap_cmim l=6.4u w=6.4u
X31 vss vss cap_cmim l=6.4u w=6.4u
X32 vss vss cap_cmim l=6.4u w=6.4u
X33 vss vss cap_cmim l=6.4u w=6.4u
X34 sp p1 vicm vss sg13_hv_nmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=0.45u
X35 inp p1d csp_bot vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p
+ ps=4.68u w=2u l=0.45u
C0 sp vss 1.5f
C1 sp csp_bot 0.2e-15
C2 csp_bot sp 350a
C3 sp outp 120a
.ends
