* ============================================================================
* clkgen_nodes.inc            clock generator nets in testbench names
* ============================================================================
* Typed out by benches/clkgen_nodes.py from the cell netlists and
* benches/fixture.inc (make netlist).  Edit those, not this file.

.control
set clkgen_nodes = (
+ clk
+ gain1
+ gain0
+ chop
+ xdut.p1
+ xdut.p1b
+ xdut.p1d
+ xdut.p1db
+ xdut.p2
+ xdut.p2b
+ xdut.cfb_on
+ xdut.cfb_park
+ xdut.cfc_on
+ xdut.cfc_park
+ xdut.direct
+ xdut.cross
+ track
+ trackb
+ xdut.xclk.clkb
+ xdut.xclk.clkd_1
+ xdut.xclk.clkd_2
+ xdut.xclk.clkd
+ xdut.xclk.p1_nor
+ xdut.xclk.p2_late
+ xdut.xclk.p1_stack
+ xdut.xclk.p2_d1
+ xdut.xclk.p2_d2
+ xdut.xclk.p2_d3
+ xdut.xclk.p2_d4
+ xdut.xclk.p2_nor
+ xdut.xclk.p1d_late
+ xdut.xclk.p2_stack
+ xdut.xclk.p1d_l1
+ xdut.xclk.p1d_l2
+ xdut.xclk.p1_inv
+ xdut.xclk.p1_pass
+ xdut.xclk.p1d_d1
+ xdut.xclk.p1d_d2
+ xdut.xclk.p1d_d3
+ xdut.xclk.p1d_fast
+ xdut.xclk.p1d_inv
+ xdut.xclk.p1d_pass
+ xdut.xclk.p2_inv
+ xdut.xclk.p2_pass
+ xdut.xclk.track_nand
+ xdut.xclk.track_stack
+ xdut.xclk.track_inv
+ xdut.xclk.track_pass
+ xdut.xclk.gain1_held
+ xdut.xclk.gain1_held_b
+ xdut.xclk.gain0_held
+ xdut.xclk.gain0_held_b
+ xdut.xclk.cfc_park_next
+ xdut.xclk.cfb_park_sel
+ xdut.xclk.cfb_on_sel
+ xdut.xclk.cfc_park_sel
+ xdut.xclk.cfc_on_sel
+ xdut.xclk.cfb_on_nand
+ xdut.xclk.cfb_park_late
+ xdut.xclk.cfb_on_stack
+ xdut.xclk.cfb_park_nand
+ xdut.xclk.cfb_on_late
+ xdut.xclk.cfb_park_stack
+ xdut.xclk.cfb_on_d1
+ xdut.xclk.cfb_on_d2
+ xdut.xclk.cfb_on_d3
+ xdut.xclk.cfb_park_d1
+ xdut.xclk.cfb_park_d2
+ xdut.xclk.cfb_park_d3
+ xdut.xclk.cfc_on_nand
+ xdut.xclk.cfc_park_late
+ xdut.xclk.cfc_on_stack
+ xdut.xclk.cfc_park_nand
+ xdut.xclk.cfc_on_late
+ xdut.xclk.cfc_park_stack
+ xdut.xclk.cfc_on_d1
+ xdut.xclk.cfc_on_d2
+ xdut.xclk.cfc_on_d3
+ xdut.xclk.cfc_park_d1
+ xdut.xclk.cfc_park_d2
+ xdut.xclk.cfc_park_d3
+ xdut.xclk.chop_held
+ xdut.xclk.chop_held_b
+ xdut.xclk.swap
+ xdut.xclk.swap_b
+ xdut.xclk.direct_nand
+ xdut.xclk.cross_late
+ xdut.xclk.direct_stack
+ xdut.xclk.cross_nand
+ xdut.xclk.direct_late
+ xdut.xclk.cross_stack
+ xdut.xclk.direct_d1
+ xdut.xclk.direct_d2
+ xdut.xclk.direct_d3
+ xdut.xclk.cross_d1
+ xdut.xclk.cross_d2
+ xdut.xclk.cross_d3
+ xdut.xclk.xcapture1.master
+ xdut.xclk.xcapture1.master_out
+ xdut.xclk.xcapture1.master_fb
+ xdut.xclk.xcapture1.slave
+ xdut.xclk.xcapture0.master
+ xdut.xclk.xcapture0.master_out
+ xdut.xclk.xcapture0.master_fb
+ xdut.xclk.xcapture0.slave
+ xdut.xclk.xrangecfb.master
+ xdut.xclk.xrangecfb.master_out
+ xdut.xclk.xrangecfb.master_fb
+ xdut.xclk.xrangecfb.slave
+ xdut.xclk.xrangecfc.master
+ xdut.xclk.xrangecfc.master_out
+ xdut.xclk.xrangecfc.master_fb
+ xdut.xclk.xrangecfc.slave
+ xdut.xclk.xcapchop.master
+ xdut.xclk.xcapchop.master_out
+ xdut.xclk.xcapchop.master_fb
+ xdut.xclk.xcapchop.slave
+ xdut.xclk.xchop.master
+ xdut.xclk.xchop.master_out
+ xdut.xclk.xchop.master_fb
+ xdut.xclk.xchop.slave
+ )
.endc
