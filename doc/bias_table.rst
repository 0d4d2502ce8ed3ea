.. Written by doc/bias_table.py from the runs of make bias-table, which
.. runs signoff sim sweeps/datasheet.toml bias --corner CORNER --out build/bias-table/CORNER
.. at each corner in turn.  Edit the script or the bench, not this file.

The operating point is that of the amplify phase (P2 high) at x16 with the
switch gates held.  IREF is 10 uA from its own supply, and a DC servo sets the
CMFB node so that the output common mode equals VOCM.  The summing nodes are
tied to VICM at DC, which is therefore also the level of the OTA inputs.

8.2.1 Node levels
~~~~~~~~~~~~~~~~~

The node levels in volts are listed below, from ``signoff sim
sweeps/datasheet.toml bias --corner CORNER --out build/bias-table/CORNER`` at
tt, ss_cold, ss_hot and ff_cold, on Magic's extraction of segrid_array and the
schematics of the other blocks.

.. list-table::
   :header-rows: 1
   :widths: 14 24 16 16 16 16

   * - Node
     - Function
     - tt, 3.3 V, 27 C
     - ss_cold, 3.0 V, -40 C
     - ss_hot, 3.0 V, 85 C
     - ff_cold, 3.6 V, -40 C
   * - VBP
     - pmos source gate
     - 2.212
     - 1.837
     - 1.874
     - 2.555
   * - VBPC
     - pmos cascode gate
     - 1.771
     - 1.445
     - 1.367
     - 2.182
   * - VBN
     - nmos sink gate
     - 1.029
     - 1.096
     - 1.076
     - 0.984
   * - VBNC
     - nmos cascode gate
     - 1.420
     - 1.427
     - 1.540
     - 1.301
   * - VBCM
     - CMFB reference
     - 1.029
     - 1.096
     - 1.076
     - 0.984
   * - VICM
     - input common mode
     - 0.896
     - 0.964
     - 0.929
     - 0.861
   * - VOCM
     - output common mode
     - 1.650
     - 1.500
     - 1.500
     - 1.800
   * - cmfb
     - CMFB device gate
     - 1.029
     - 1.091
     - 1.077
     - 0.983
   * - xota.tail
     - input pair sources
     - 1.761
     - 1.930
     - 1.804
     - 1.712
   * - xota.foldp
     - fold, outp side
     - 0.534
     - 0.474
     - 0.610
     - 0.460
   * - xota.foldn
     - fold, outn side
     - 0.534
     - 0.474
     - 0.610
     - 0.460
   * - xota.srcp
     - pmos cascode source, outp side
     - 2.828
     - 2.583
     - 2.472
     - 3.189
   * - xota.srcn
     - pmos cascode source, outn side
     - 2.828
     - 2.583
     - 2.472
     - 3.189
   * - outp
     - output
     - 1.650
     - 1.500
     - 1.500
     - 1.800
   * - outn
     - output
     - 1.650
     - 1.500
     - 1.500
     - 1.800
   * - xbias.pcopy
     - VBP copy drain
     - 0.536
     - 0.474
     - 0.612
     - 0.463
   * - xbias.vbpa
     - VBNC feed gate
     - 2.207
     - 1.833
     - 1.870
     - 2.549
   * - xbias.nfold
     - nmos cascode replica source
     - 0.528
     - 0.470
     - 0.608
     - 0.452
   * - xbias.pfold
     - pmos cascode replica source
     - 2.831
     - 2.585
     - 2.474
     - 3.192

8.2.2 Branch currents
~~~~~~~~~~~~~~~~~~~~~

Each branch current in microamperes is read at the first device named, from
``signoff sim sweeps/datasheet.toml bias --corner CORNER --out
build/bias-table/CORNER`` at tt, ss_cold, ss_hot and ff_cold, on Magic's
extraction of segrid_array and the schematics of the other blocks.  The
reference branch carries IREF and the bench's 10 MOhm in parallel with its
source, and the supply total leaves it out.

.. list-table::
   :header-rows: 1
   :widths: 14 24 16 16 16 16

   * - Branch
     - Devices
     - tt, 3.3 V, 27 C
     - ss_cold, 3.0 V, -40 C
     - ss_hot, 3.0 V, 85 C
     - ff_cold, 3.6 V, -40 C
   * - OTA tail
     - xota.xtail
     - 121.7
     - 120.6
     - 121.3
     - 121.9
   * - input device
     - xota.xinp
     - 60.8
     - 60.3
     - 60.7
     - 61.0
   * - input device
     - xota.xinn
     - 60.8
     - 60.3
     - 60.7
     - 61.0
   * - folding sink
     - xota.xsinkp
     - 75.9
     - 75.4
     - 75.8
     - 76.0
   * - folding sink
     - xota.xsinkn
     - 75.9
     - 75.4
     - 75.8
     - 76.0
   * - CMFB device
     - xota.xcmfbp
     - 25.2
     - 24.9
     - 25.1
     - 25.3
   * - CMFB device
     - xota.xcmfbn
     - 25.2
     - 24.9
     - 25.1
     - 25.3
   * - output branch, outp
     - xota.xsrcp, xpcasp, xncasp
     - 40.3
     - 40.0
     - 40.2
     - 40.3
   * - output branch, outn
     - xota.xsrcn, xpcasn, xncasn
     - 40.3
     - 40.0
     - 40.2
     - 40.3
   * - reference
     - xbias.xref
     - 10.2
     - 10.2
     - 10.2
     - 10.3
   * - VBP
     - xbias.xpdiode, xpcopyc, xpcopy
     - 20.2
     - 20.1
     - 20.2
     - 20.3
   * - VBNC feed gate
     - xbias.xadiode, xacopy
     - 10.3
     - 10.3
     - 10.3
     - 10.4
   * - VBNC
     - xbias.xncfeed, xncrep, xncset
     - 10.4
     - 10.3
     - 10.3
     - 10.5
   * - VBPC
     - xbias.xpcset, xpcrep, xpcfeed
     - 10.3
     - 10.2
     - 10.2
     - 10.4
   * - VICM
     - xbias.xicfeed, xicdiode
     - 20.3
     - 20.2
     - 20.3
     - 20.4
   * - VOCM divider
     - xbias.xrtop, xrbot
     - 6.8
     - 4.3
     - 5.7
     - 8.6
   * - total from VDD
     - OTA, bias and divider, IREF excluded
     - 280.7
     - 275.9
     - 278.8
     - 283.0

8.2.3 Saturation margins
~~~~~~~~~~~~~~~~~~~~~~~~

Every device that is meant to be saturated is listed with vds - vdsat in
millivolts and vgs - vth in parentheses, from ``signoff sim
sweeps/datasheet.toml bias --corner CORNER --out build/bias-table/CORNER`` at
tt, ss_cold, ss_hot and ff_cold, on Magic's extraction of segrid_array and the
schematics of the other blocks.  vdsat is PSP's vdss at the bias.  The least
margin of each corner is set in bold.  xbias.xncset and xbias.xpcset are
triode by design, and segrid_cmfb holds only switches, so neither carries a
margin.

.. list-table::
   :header-rows: 1
   :widths: 14 24 16 16 16 16

   * - Device
     - Function
     - tt, 3.3 V, 27 C
     - ss_cold, 3.0 V, -40 C
     - ss_hot, 3.0 V, 85 C
     - ff_cold, 3.6 V, -40 C
   * - xota.xtail
     - tail source
     - 1239 (400)
     - 808 (363)
     - 857 (450)
     - 1631 (348)
   * - xota.xinp
     - input
     - 1035 (195)
     - 1289 (185)
     - 976 (211)
     - 1089 (178)
   * - xota.xinn
     - input
     - 1035 (195)
     - 1289 (185)
     - 976 (211)
     - 1089 (178)
   * - xota.xpcasp
     - pmos cascode
     - 982 (199)
     - 912 (190)
     - 749 (216)
     - 1221 (182)
   * - xota.xpcasn
     - pmos cascode
     - 982 (199)
     - 912 (190)
     - 749 (216)
     - 1221 (182)
   * - xota.xsrcp
     - pmos source
     - **172 (400)**
     - 155 (363)
     - **189 (450)**
     - 154 (348)
   * - xota.xsrcn
     - pmos source
     - **172 (400)**
     - 155 (363)
     - **189 (450)**
     - 154 (348)
   * - xota.xsinkp
     - folding sink
     - 182 (460)
     - **149 (438)**
     - 218 (511)
     - **145 (418)**
   * - xota.xsinkn
     - folding sink
     - 182 (460)
     - **149 (438)**
     - 218 (511)
     - **145 (418)**
   * - xota.xcmfbp
     - CMFB device
     - 194 (440)
     - 162 (416)
     - 232 (489)
     - 157 (399)
   * - xota.xcmfbn
     - CMFB device
     - 194 (440)
     - 162 (416)
     - 232 (489)
     - 157 (399)
   * - xota.xncasp
     - nmos cascode
     - 950 (139)
     - 881 (138)
     - 699 (150)
     - 1199 (131)
   * - xota.xncasn
     - nmos cascode
     - 950 (139)
     - 881 (138)
     - 699 (150)
     - 1199 (131)
   * - xbias.xref
     - IREF diode
     - 677 (461)
     - 771 (438)
     - 684 (512)
     - 669 (418)
   * - xbias.xpcopy
     - VBP copy
     - 184 (460)
     - 149 (438)
     - 220 (511)
     - 148 (418)
   * - xbias.xpcopyc
     - VBP copy cascode
     - 1509 (139)
     - 1216 (140)
     - 1072 (150)
     - 1949 (132)
   * - xbias.xacopy
     - VBNC feed copy
     - 1855 (461)
     - 1507 (439)
     - 1478 (512)
     - 2234 (419)
   * - xbias.xncrep
     - nmos cascode replica
     - 723 (143)
     - 809 (143)
     - 741 (153)
     - 704 (138)
   * - xbias.xpcfeed
     - VBPC feed
     - 1419 (461)
     - 1120 (439)
     - 975 (512)
     - 1866 (419)
   * - xbias.xicdiode
     - VICM diode
     - 653 (280)
     - 745 (266)
     - 656 (309)
     - 647 (256)
   * - xbias.xpdiode
     - VBP diode
     - 789 (400)
     - 900 (363)
     - 787 (450)
     - 788 (348)
   * - xbias.xadiode
     - VBNC feed diode
     - 791 (405)
     - 902 (367)
     - 789 (454)
     - 791 (354)
   * - xbias.xncfeed
     - VBNC feed
     - 1578 (405)
     - 1308 (367)
     - 1119 (454)
     - 2038 (354)
   * - xbias.xpcrep
     - pmos cascode replica
     - 862 (202)
     - 967 (193)
     - 882 (218)
     - 840 (186)
   * - xbias.xicfeed
     - VICM feed
     - 2105 (400)
     - 1773 (363)
     - 1732 (450)
     - 2482 (348)
   * - least margin
     - devices named
     - 172 at xota.xsrcp and xota.xsrcn
     - 149 at xota.xsinkp and xota.xsinkn
     - 189 at xota.xsrcp and xota.xsrcn
     - 145 at xota.xsinkp and xota.xsinkn
