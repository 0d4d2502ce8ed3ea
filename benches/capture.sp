* segrid GAIN1, GAIN0 and CHOP capture testbench: setup and hold to falling CLK
* ============================================================================
* capture.sp                  least GAIN1, GAIN0 and CHOP windows at falling CLK
* ============================================================================
* GAIN1, GAIN0 and CHOP are taken at the falling CLK edge.  Each carries the
* same pulses through its own source resistance and pin load: GAIN1 is read
* on CFB_ON and CHOP on CROSS of one clock generator, whose GAIN0 is held
* low, and GAIN0 on CFC_ON of a second one, whose GAIN1 is held low, so that
* every pin is read on a line that follows it alone.  In period k each pin
* sits at one level and carries a pulse of the other level from tf - w to
* tf + w around the falling edge tf = 1 + 2k us, so the pulse is captured
* only if the pin meets setup w and hold w.  The pulse is high in even
* periods and low in odd ones, and each half width is used for both: 4, 3,
* 2, 1.5, 1, 0.75, 0.5, 0.25 ns.  The blocks run alone: the capture
* flip-flops see only CLK, which comes through the fixture's source
* impedance and pin load.

* ---------------------------------------------------------------- supplies and pins
vvdd   vdd      0 {vdd}
rclk   clk_src  clk     100
rclk0  clk_src  clk0    100
rgain1 gain_src gain1   100
rgain0 gain_src gain0   100
rchop  gain_src chop    100
rlow   0        low     100
rlow0  0        low0    100
xpclk   clk   0 cparasitic c=200f
xpclk0  clk0  0 cparasitic c=200f
xpgain1 gain1 0 cparasitic c=200f
xpgain0 gain0 0 cparasitic c=200f
xpchop  chop  0 cparasitic c=200f
xplow   low   0 cparasitic c=200f
xplow0  low0  0 cparasitic c=400f

* ---------------------------------------------------------------- clock
* CLK high is phase 1; its falling edge crosses VDD/2 at 1 + 2k us.
vclk   clk_src  0 pulse({vdd} 0 999n 2n 2n 998n 2u)

* ---------------------------------------------------------------- pulses
* Level changes in mid phase 1 (tf - 500 ns); pulse edges take 0.2 ns.
vgain  gain_src 0 pwl(
+ 0n 0 995.9n 0 996.1n {vdd} 1003.9n {vdd} 1004.1n 0 2499.9n 0
+ 2500.1n {vdd} 2995.9n {vdd} 2996.1n 0 3003.9n 0 3004.1n {vdd}
+ 4499.9n {vdd} 4500.1n 0 4996.9n 0 4997.1n {vdd} 5002.9n {vdd} 5003.1n 0
+ 6499.9n 0 6500.1n {vdd} 6996.9n {vdd} 6997.1n 0 7002.9n 0 7003.1n {vdd}
+ 8499.9n {vdd} 8500.1n 0 8997.9n 0 8998.1n {vdd} 9001.9n {vdd} 9002.1n 0
+ 10499.9n 0 10500.1n {vdd} 10997.9n {vdd} 10998.1n 0 11001.9n 0
+ 11002.1n {vdd} 12499.9n {vdd} 12500.1n 0 12998.4n 0 12998.6n {vdd}
+ 13001.4n {vdd} 13001.6n 0 14499.9n 0 14500.1n {vdd} 14998.4n {vdd}
+ 14998.6n 0 15001.4n 0 15001.6n {vdd} 16499.9n {vdd} 16500.1n 0 16998.9n 0
+ 16999.1n {vdd} 17000.9n {vdd} 17001.1n 0 18499.9n 0 18500.1n {vdd}
+ 18998.9n {vdd} 18999.1n 0 19000.9n 0 19001.1n {vdd} 20499.9n {vdd}
+ 20500.1n 0 20999.15n 0 20999.35n {vdd} 21000.65n {vdd} 21000.85n 0
+ 22499.9n 0 22500.1n {vdd} 22999.15n {vdd} 22999.35n 0 23000.65n 0
+ 23000.85n {vdd} 24499.9n {vdd} 24500.1n 0 24999.4n 0 24999.6n {vdd}
+ 25000.4n {vdd} 25000.6n 0 26499.9n 0 26500.1n {vdd} 26999.4n {vdd}
+ 26999.6n 0 27000.4n 0 27000.6n {vdd} 28499.9n {vdd} 28500.1n 0
+ 28999.65n 0 28999.85n {vdd} 29000.15n {vdd} 29000.35n 0 30499.9n 0
+ 30500.1n {vdd} 30999.65n {vdd} 30999.85n 0 31000.15n 0 31000.35n {vdd}
+ )

* ---------------------------------------------------------------- blocks
* The array's switch gates load the phases in the product; here only the
* block's own wire loads do, which leaves the capture flip-flops unchanged.
* The second block holds GAIN1 and CHOP low on one net, whose pin load
* counts both pins.
xclk   vdd 0 clk gain1 low chop p1 p1b p1d p1db p2 p2b
+      cfb_on cfb_park cfc_on cfc_park direct cross track trackb segrid_clkgen
xclk0  vdd 0 clk0 low0 gain0 low0 p1_0 p1b_0 p1d_0 p1db_0 p2_0 p2b_0
+      cfb_on_0 cfb_park_0 cfc_on_0 cfc_park_0 direct_0 cross_0 track_0 trackb_0 segrid_clkgen

* The first block starts at x16 (GAIN1 high, GAIN0 low), the second at x8
* (GAIN1 low, GAIN0 high), each as the pulse of period 0 sets it.
.ic v(xclk.xcapture1.master)={vdd} v(xclk.xcapture1.slave)=0
.ic v(xclk.xcapture0.master)=0 v(xclk.xcapture0.slave)={vdd}
.ic v(xclk.xrangecfb.master)={vdd} v(xclk.xrangecfb.slave)=0
.ic v(xclk.xrangecfc.master)={vdd} v(xclk.xrangecfc.slave)=0
.ic v(xclk.xcapchop.master)=0 v(xclk.xcapchop.slave)={vdd}
.ic v(xclk.xchop.master)=0 v(xclk.xchop.slave)={vdd}
.ic v(xclk0.xcapture1.master)=0 v(xclk0.xcapture1.slave)={vdd}
.ic v(xclk0.xcapture0.master)={vdd} v(xclk0.xcapture0.slave)=0
.ic v(xclk0.xrangecfb.master)=0 v(xclk0.xrangecfb.slave)={vdd}
.ic v(xclk0.xrangecfc.master)={vdd} v(xclk0.xrangecfc.slave)=0
.ic v(xclk0.xcapchop.master)=0 v(xclk0.xcapchop.slave)={vdd}
.ic v(xclk0.xchop.master)=0 v(xclk0.xchop.slave)={vdd}

* Guesses for the clock generators in phase 1, as in initial_state.inc:
* with their delay chains the operating point finds no solution from no
* guess.
.nodeset v(xclk.clkb)=0 v(xclk.p1_nor)={vdd} v(xclk.p2_nor)=0
.nodeset v(p1)={vdd} v(p1b)=0 v(p1d)={vdd} v(p1db)=0
.nodeset v(p2)=0 v(p2b)={vdd}
.nodeset v(xclk.clkd_1)={vdd} v(xclk.clkd_2)=0 v(xclk.clkd)={vdd}
.nodeset v(xclk.p2_d1)=0 v(xclk.p2_d2)={vdd} v(xclk.p2_d3)=0
.nodeset v(xclk.p2_d4)={vdd} v(xclk.p2_late)=0
.nodeset v(xclk.p1d_d1)=0 v(xclk.p1d_d2)={vdd} v(xclk.p1d_d3)=0
.nodeset v(xclk.p1d_fast)={vdd}
.nodeset v(xclk.p1d_l1)={vdd} v(xclk.p1d_l2)=0 v(xclk.p1d_late)={vdd}
.nodeset v(xclk.cfc_park_next)={vdd}
.nodeset v(cfb_on)=0 v(cfb_park)={vdd} v(xclk.cfb_on_nand)={vdd} v(xclk.cfb_park_nand)=0
.nodeset v(xclk.cfb_on_d1)=0 v(xclk.cfb_on_d2)={vdd} v(xclk.cfb_on_d3)=0
.nodeset v(xclk.cfb_on_late)={vdd}
.nodeset v(xclk.cfb_park_d1)={vdd} v(xclk.cfb_park_d2)=0 v(xclk.cfb_park_d3)={vdd}
.nodeset v(xclk.cfb_park_late)=0
.nodeset v(cfc_on)=0 v(cfc_park)={vdd} v(xclk.cfc_on_nand)={vdd} v(xclk.cfc_park_nand)=0
.nodeset v(xclk.cfc_on_d1)=0 v(xclk.cfc_on_d2)={vdd} v(xclk.cfc_on_d3)=0
.nodeset v(xclk.cfc_on_late)={vdd}
.nodeset v(xclk.cfc_park_d1)={vdd} v(xclk.cfc_park_d2)=0 v(xclk.cfc_park_d3)={vdd}
.nodeset v(xclk.cfc_park_late)=0
.nodeset v(direct)={vdd} v(cross)=0
.nodeset v(xclk.direct_nand)=0 v(xclk.cross_nand)={vdd}
.nodeset v(xclk.direct_d1)={vdd} v(xclk.direct_d2)=0 v(xclk.direct_d3)={vdd}
.nodeset v(xclk.direct_late)=0
.nodeset v(xclk.cross_d1)=0 v(xclk.cross_d2)={vdd} v(xclk.cross_d3)=0
.nodeset v(xclk.cross_late)={vdd}

.nodeset v(xclk0.clkb)=0 v(xclk0.p1_nor)={vdd} v(xclk0.p2_nor)=0
.nodeset v(p1_0)={vdd} v(p1b_0)=0 v(p1d_0)={vdd} v(p1db_0)=0
.nodeset v(p2_0)=0 v(p2b_0)={vdd}
.nodeset v(xclk0.clkd_1)={vdd} v(xclk0.clkd_2)=0 v(xclk0.clkd)={vdd}
.nodeset v(xclk0.p2_d1)=0 v(xclk0.p2_d2)={vdd} v(xclk0.p2_d3)=0
.nodeset v(xclk0.p2_d4)={vdd} v(xclk0.p2_late)=0
.nodeset v(xclk0.p1d_d1)=0 v(xclk0.p1d_d2)={vdd} v(xclk0.p1d_d3)=0
.nodeset v(xclk0.p1d_fast)={vdd}
.nodeset v(xclk0.p1d_l1)={vdd} v(xclk0.p1d_l2)=0 v(xclk0.p1d_late)={vdd}
.nodeset v(xclk0.cfc_park_next)={vdd}
.nodeset v(cfb_on_0)={vdd} v(cfb_park_0)=0 v(xclk0.cfb_on_nand)=0 v(xclk0.cfb_park_nand)={vdd}
.nodeset v(xclk0.cfb_on_d1)={vdd} v(xclk0.cfb_on_d2)=0 v(xclk0.cfb_on_d3)={vdd}
.nodeset v(xclk0.cfb_on_late)=0
.nodeset v(xclk0.cfb_park_d1)=0 v(xclk0.cfb_park_d2)={vdd} v(xclk0.cfb_park_d3)=0
.nodeset v(xclk0.cfb_park_late)={vdd}
.nodeset v(cfc_on_0)=0 v(cfc_park_0)={vdd} v(xclk0.cfc_on_nand)={vdd} v(xclk0.cfc_park_nand)=0
.nodeset v(xclk0.cfc_on_d1)=0 v(xclk0.cfc_on_d2)={vdd} v(xclk0.cfc_on_d3)=0
.nodeset v(xclk0.cfc_on_late)={vdd}
.nodeset v(xclk0.cfc_park_d1)={vdd} v(xclk0.cfc_park_d2)=0 v(xclk0.cfc_park_d3)={vdd}
.nodeset v(xclk0.cfc_park_late)=0
.nodeset v(direct_0)={vdd} v(cross_0)=0
.nodeset v(xclk0.direct_nand)=0 v(xclk0.cross_nand)={vdd}
.nodeset v(xclk0.direct_d1)={vdd} v(xclk0.direct_d2)=0 v(xclk0.direct_d3)={vdd}
.nodeset v(xclk0.direct_late)=0
.nodeset v(xclk0.cross_d1)=0 v(xclk0.cross_d2)={vdd} v(xclk0.cross_d3)=0
.nodeset v(xclk0.cross_late)={vdd}

.csparam vhalf = {vdd/2}
* Every pulse edge is a breakpoint of its source, and a 4 ns step limit gave
* the same windows as 0.5 ns at every sign-off corner in well under half the
* time.
.tran 1n 32.6u 0 4n

.control
save v(cfb_on) v(cfc_on_0) v(cross) v(clk) v(gain1)
run
if $sim_status <> 0
  echo "Error: transient failed"
  quit 1
end
set judge_line = cfb_on
set judge_odd_high = 1
set judge_figure = gain1_window_ns
.endc
.include benches/capture_judge.inc

.control
set judge_line = cfc_on_0
set judge_odd_high = 1
set judge_figure = gain0_window_ns
.endc
.include benches/capture_judge.inc

.control
set judge_line = cross
set judge_odd_high = 0
set judge_figure = chop_window_ns
.endc
.include benches/capture_judge.inc
.end
