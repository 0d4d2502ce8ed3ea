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
tt, ss_cold, ss_hot and ff_cold, on the extracted netlists of segrid_array,
segrid_booster, segrid_cmfb and segrid_ota and the schematics of the other
blocks.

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
     - 1.765
     - 1.441
     - 1.362
     - 2.176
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
   * - VFOLD
     - booster reference, fold level
     - 0.528
     - 0.470
     - 0.608
     - 0.452
   * - cmfb
     - CMFB device gate
     - 1.030
     - 1.092
     - 1.077
     - 0.983
   * - gatep
     - boosted nmos cascode gate, outp side
     - 1.406
     - 1.416
     - 1.528
     - 1.285
   * - gaten
     - boosted nmos cascode gate, outn side
     - 1.406
     - 1.416
     - 1.528
     - 1.285
   * - xota.tail
     - input pair sources
     - 1.761
     - 1.930
     - 1.804
     - 1.712
   * - foldp
     - fold, outp side
     - 0.522
     - 0.465
     - 0.601
     - 0.447
   * - foldn
     - fold, outn side
     - 0.522
     - 0.465
     - 0.601
     - 0.447
   * - xota.srcp
     - pmos cascode source, outp side
     - 2.842
     - 2.595
     - 2.485
     - 3.204
   * - xota.srcn
     - pmos cascode source, outn side
     - 2.842
     - 2.595
     - 2.485
     - 3.204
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
   * - xbias.pfold
     - pmos cascode replica source
     - 2.845
     - 2.597
     - 2.487
     - 3.207

8.2.2 Branch currents
~~~~~~~~~~~~~~~~~~~~~

Each branch current in microamperes is read at the first device named, from
``signoff sim sweeps/datasheet.toml bias --corner CORNER --out
build/bias-table/CORNER`` at tt, ss_cold, ss_hot and ff_cold, on the extracted
netlists of segrid_array, segrid_booster, segrid_cmfb and segrid_ota and the
schematics of the other blocks.  The reference branch carries IREF and the
bench's 10 MOhm in parallel with its source, and the supply total leaves it
out.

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
     - 75.9
   * - folding sink
     - xota.xsinkn
     - 75.9
     - 75.4
     - 75.8
     - 75.9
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
   * - booster, each
     - xboostp.xtail, xsense, xfold, xdiode, xmirror
     - 10.1
     - 10.0
     - 10.1
     - 10.1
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
     - OTA, boosters, bias and divider, IREF excluded
     - 300.9
     - 295.9
     - 298.9
     - 303.3

8.2.3 Saturation margins
~~~~~~~~~~~~~~~~~~~~~~~~

Every device that is meant to be saturated is listed with vds - vdsat in
millivolts and vgs - vth in parentheses, from ``signoff sim
sweeps/datasheet.toml bias --corner CORNER --out build/bias-table/CORNER`` at
tt, ss_cold, ss_hot and ff_cold, on the extracted netlists of segrid_array,
segrid_booster, segrid_cmfb and segrid_ota and the schematics of the other
blocks.  vdsat is PSP's vdss at the bias.  A device drawn as parallel pieces
shows its worst piece, and its current is the sum of its pieces
(benches/device_op.py).  The least margin of each corner is set in bold.
xbias.xncset and xbias.xpcset are triode by design, and segrid_cmfb holds only
switches, so neither carries a margin.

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
     - 1047 (195)
     - 1299 (185)
     - 986 (211)
     - 1102 (178)
   * - xota.xinn
     - input
     - 1047 (195)
     - 1299 (185)
     - 986 (211)
     - 1102 (178)
   * - xota.xpcasp
     - pmos cascode
     - 993 (204)
     - 923 (190)
     - 757 (225)
     - 1236 (183)
   * - xota.xpcasn
     - pmos cascode
     - 993 (204)
     - 923 (190)
     - 757 (225)
     - 1236 (183)
   * - xota.xsrcp
     - pmos source
     - **158 (400)**
     - 143 (363)
     - **177 (450)**
     - 139 (348)
   * - xota.xsrcn
     - pmos source
     - **158 (400)**
     - 143 (363)
     - **177 (450)**
     - 139 (348)
   * - xota.xsinkp
     - folding sink
     - 171 (460)
     - **139 (438)**
     - 209 (511)
     - **132 (418)**
   * - xota.xsinkn
     - folding sink
     - 171 (460)
     - **139 (438)**
     - 209 (511)
     - **132 (418)**
   * - xota.xcmfbp
     - CMFB device
     - 183 (440)
     - 153 (416)
     - 222 (489)
     - 143 (399)
   * - xota.xcmfbn
     - CMFB device
     - 183 (440)
     - 153 (416)
     - 222 (489)
     - 143 (399)
   * - xota.xncasp
     - nmos cascode
     - 961 (138)
     - 890 (138)
     - 709 (149)
     - 1212 (131)
   * - xota.xncasn
     - nmos cascode
     - 961 (138)
     - 890 (138)
     - 709 (149)
     - 1212 (131)
   * - xboostp.xtail
     - booster tail
     - 828 (400)
     - 638 (363)
     - 461 (450)
     - 1213 (348)
   * - xboostp.xsense
     - booster reference input
     - 864 (519)
     - 770 (468)
     - 820 (572)
     - 897 (465)
   * - xboostp.xfold
     - booster fold input
     - 373 (525)
     - 339 (473)
     - 241 (579)
     - 493 (470)
   * - xboostp.xdiode
     - booster mirror diode
     - 647 (330)
     - 741 (312)
     - 647 (367)
     - 644 (299)
   * - xboostp.xmirror
     - booster mirror output
     - 1133 (331)
     - 1169 (313)
     - 1221 (368)
     - 1045 (300)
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
     - 1413 (461)
     - 1115 (439)
     - 970 (512)
     - 1861 (419)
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
     - 878 (208)
     - 983 (194)
     - 895 (228)
     - 861 (187)
   * - xbias.xicfeed
     - VICM feed
     - 2105 (400)
     - 1773 (363)
     - 1732 (450)
     - 2482 (348)
   * - least margin
     - devices named
     - 158 at xota.xsrcp and xota.xsrcn
     - 139 at xota.xsinkp and xota.xsinkn
     - 177 at xota.xsrcp and xota.xsrcn
     - 132 at xota.xsinkp and xota.xsinkn
