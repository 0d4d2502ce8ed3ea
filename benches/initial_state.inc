* ============================================================================
* initial_state.inc           stated start: phase 1, x16, CMFB at balance
* ============================================================================
* The switched CMFB has no DC path, so its sense node and the refresh plate
* joined to it in phase 1 start at the bias's VBCM (cmfb_start).  Outputs and
* the ADC's top plates start at VOCM, its bottom plates at VSS, summing nodes
* at VICM (vicm_start), the capture and range flip-flops hold x16 (GAIN1
* high, GAIN0 low) and both chop flip-flops hold the direct state.  Plates
* that a phase-1 switch ties to VBCM, VOCM or an output are left to the
* operating point, since forcing them pulls the bias.

.param cmfb_start = 1.0
.param vicm_start = 0.9
.csparam vocm_start = {vdd/2}

.ic v(outp)={vdd/2} v(outn)={vdd/2} v(adcp)={vdd/2} v(adcn)={vdd/2}
.ic v(adcp_bot)=0 v(adcn_bot)=0
.ic v(xdut.sp)={vicm_start} v(xdut.sn)={vicm_start}
.ic v(xdut.cmfb)={cmfb_start} v(xdut.xcmfb.btop)={cmfb_start}
.ic v(xdut.xclk.xcapture1.master)={vdd} v(xdut.xclk.xcapture1.slave)=0
.ic v(xdut.xclk.xcapture0.master)=0 v(xdut.xclk.xcapture0.slave)={vdd}
.ic v(xdut.xclk.xrangecfb.master)={vdd} v(xdut.xclk.xrangecfb.slave)=0
.ic v(xdut.xclk.xrangecfc.master)={vdd} v(xdut.xclk.xrangecfc.slave)=0
.ic v(xdut.xclk.xcapchop.master)=0 v(xdut.xclk.xcapchop.slave)={vdd}
.ic v(xdut.xclk.xchop.master)=0 v(xdut.xclk.xchop.slave)={vdd}

* Guesses for the bias nodes and the boosted cascodes, since with some
* mismatch draws the operating point of the start ran away on the reference
* node.
.nodeset v(xdut.vbn)=1.0 v(xdut.vbcm)=1.0 v(xdut.vbnc)=1.4 v(xdut.vicm)=0.9
.nodeset v(xdut.vbp)={vdd-1.1} v(xdut.vbpc)={vdd-1.5} v(xdut.vocm)={vdd/2}
.nodeset v(xdut.vfold)=0.5 v(xdut.foldp)=0.5 v(xdut.foldn)=0.5
.nodeset v(xdut.gatep)=1.4 v(xdut.gaten)=1.4

* Guesses for the phases at the start, CLK high, and for every node of the
* clock generator's delay chains and break-before-make stages at x16 and in
* the direct state, so that the operating point lands in phase 1.  With a
* clock generator of starved inverters, tried and set aside (design notes,
* clock generator), the operating point of one mismatch draw failed without
* them.
.nodeset v(xdut.xclk.clkb)=0 v(xdut.xclk.p1_nor)={vdd} v(xdut.xclk.p2_nor)=0
.nodeset v(xdut.p1)={vdd} v(xdut.p1b)=0 v(xdut.p1d)={vdd} v(xdut.p1db)=0
.nodeset v(xdut.p2)=0 v(xdut.p2b)={vdd}
.nodeset v(xdut.xclk.clkd_1)={vdd} v(xdut.xclk.clkd_2)=0 v(xdut.xclk.clkd)={vdd}
.nodeset v(xdut.xclk.p2_d1)=0 v(xdut.xclk.p2_d2)={vdd} v(xdut.xclk.p2_d3)=0
.nodeset v(xdut.xclk.p2_d4)={vdd} v(xdut.xclk.p2_late)=0
.nodeset v(xdut.xclk.p1d_d1)=0 v(xdut.xclk.p1d_d2)={vdd} v(xdut.xclk.p1d_d3)=0
.nodeset v(xdut.xclk.p1d_fast)={vdd}
.nodeset v(xdut.xclk.p1d_l1)={vdd} v(xdut.xclk.p1d_l2)=0 v(xdut.xclk.p1d_late)={vdd}
.nodeset v(xdut.xclk.cfc_park_next)={vdd}
.nodeset v(xdut.cfb_on)=0 v(xdut.cfb_park)={vdd} v(xdut.xclk.cfb_on_nand)={vdd} v(xdut.xclk.cfb_park_nand)=0
.nodeset v(xdut.xclk.cfb_on_d1)=0 v(xdut.xclk.cfb_on_d2)={vdd} v(xdut.xclk.cfb_on_d3)=0
.nodeset v(xdut.xclk.cfb_on_late)={vdd}
.nodeset v(xdut.xclk.cfb_park_d1)={vdd} v(xdut.xclk.cfb_park_d2)=0 v(xdut.xclk.cfb_park_d3)={vdd}
.nodeset v(xdut.xclk.cfb_park_late)=0
.nodeset v(xdut.cfc_on)=0 v(xdut.cfc_park)={vdd} v(xdut.xclk.cfc_on_nand)={vdd} v(xdut.xclk.cfc_park_nand)=0
.nodeset v(xdut.xclk.cfc_on_d1)=0 v(xdut.xclk.cfc_on_d2)={vdd} v(xdut.xclk.cfc_on_d3)=0
.nodeset v(xdut.xclk.cfc_on_late)={vdd}
.nodeset v(xdut.xclk.cfc_park_d1)={vdd} v(xdut.xclk.cfc_park_d2)=0 v(xdut.xclk.cfc_park_d3)={vdd}
.nodeset v(xdut.xclk.cfc_park_late)=0
.nodeset v(xdut.direct)={vdd} v(xdut.cross)=0
.nodeset v(xdut.xclk.direct_nand)=0 v(xdut.xclk.cross_nand)={vdd}
.nodeset v(xdut.xclk.direct_d1)={vdd} v(xdut.xclk.direct_d2)=0 v(xdut.xclk.direct_d3)={vdd}
.nodeset v(xdut.xclk.direct_late)=0
.nodeset v(xdut.xclk.cross_d1)=0 v(xdut.xclk.cross_d2)={vdd} v(xdut.xclk.cross_d3)=0
.nodeset v(xdut.xclk.cross_late)={vdd}

* ---------------------------------------------------------------- balance levels
* A one-step transient from the stated state gives the corner's VBCM and
* VICM, and the run proper starts the CMFB and summing nodes there.
.control
tran 1n 1n
let vbcm_found = v(xdut.vbcm)[0]
let vicm_found = v(xdut.vicm)[0]
alterparam cmfb_start = $&vbcm_found
alterparam vicm_start = $&vicm_found
reset
echo "start levels: cmfb $&vbcm_found V, summing nodes $&vicm_found V"
.endc
