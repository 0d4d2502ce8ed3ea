* segrid GAIN and CHOP capture testbench: setup and hold window to falling CLK
* ============================================================================
* capture.sp                  least GAIN and CHOP windows around falling CLK
* ============================================================================
* GAIN and CHOP are taken at the falling CLK edge.  CHOP carries the same
* pulses as GAIN through its own source resistance and pin load, and is read
* on CROSS where GAIN is read on X4.  In period k GAIN sits at one level
* and carries a pulse of the other level from tf - w to tf + w around the
* falling edge tf = 1 + 2k us, so the pulse is captured only if GAIN meets
* setup w and hold w.  The pulse is high in even periods and low in odd ones,
* and each half width is used for both: 4, 3, 2, 1.5, 1, 0.75, 0.5, 0.25 ns.
* The block runs alone: the capture flip-flop sees only CLK, which comes
* through the fixture's source impedance and pin load.

* ---------------------------------------------------------------- supplies and pins
vvdd   vdd      0 {vdd}
rclk   clk_src  clk   100
rgain  gain_src gain  100
rchop  gain_src chop  100
xpclk  clk  0 cparasitic c=200f
xpgain gain 0 cparasitic c=200f
xpchop chop 0 cparasitic c=200f

* ---------------------------------------------------------------- clock
* CLK high is phase 1; its falling edge crosses VDD/2 at 1 + 2k us.
vclk   clk_src  0 pulse({vdd} 0 999n 2n 2n 998n 2u)

* ---------------------------------------------------------------- GAIN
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

* ---------------------------------------------------------------- block
* The array's switch gates load the phases in the product; here only the
* block's own wire loads do, which leaves the capture flip-flop unchanged.
xclk   vdd 0 clk gain chop p1 p1b p1d p1db p2 p2b x4 x4b direct cross track trackb
+      segrid_clkgen

.ic v(xclk.xcapture.master)={vdd} v(xclk.xcapture.slave)=0
.ic v(xclk.xrange.master)={vdd} v(xclk.xrange.slave)=0
.ic v(xclk.xcapchop.master)=0 v(xclk.xcapchop.slave)={vdd}
.ic v(xclk.xchop.master)=0 v(xclk.xchop.slave)={vdd}

* Guesses for the clock generator in phase 1 at x16, as in initial_state.inc:
* with its delay chains the operating point finds no solution from no guess.
.nodeset v(xclk.clkb)=0 v(xclk.p1_nor)={vdd} v(xclk.p2_nor)=0
.nodeset v(p1)={vdd} v(p1b)=0 v(p1d)={vdd} v(p1db)=0 v(p2)=0 v(p2b)={vdd}
.nodeset v(xclk.clkd_1)={vdd} v(xclk.clkd_2)=0 v(xclk.clkd)={vdd}
.nodeset v(xclk.p2_d1)=0 v(xclk.p2_d2)={vdd} v(xclk.p2_d3)=0
.nodeset v(xclk.p2_d4)={vdd} v(xclk.p2_late)=0
.nodeset v(xclk.p1d_d1)=0 v(xclk.p1d_d2)={vdd} v(xclk.p1d_d3)=0
.nodeset v(xclk.p1d_fast)={vdd}
.nodeset v(xclk.p1d_l1)={vdd} v(xclk.p1d_l2)=0 v(xclk.p1d_late)={vdd}
.nodeset v(x4)=0 v(x4b)={vdd} v(xclk.x4_nand)={vdd} v(xclk.x4b_nand)=0
.nodeset v(xclk.x4_d1)=0 v(xclk.x4_d2)={vdd} v(xclk.x4_d3)=0
.nodeset v(xclk.x4_late)={vdd}
.nodeset v(xclk.x4b_d1)={vdd} v(xclk.x4b_d2)=0 v(xclk.x4b_d3)={vdd}
.nodeset v(xclk.x4b_late)=0
.nodeset v(direct)={vdd} v(cross)=0
.nodeset v(xclk.direct_nand)=0 v(xclk.cross_nand)={vdd}
.nodeset v(xclk.direct_d1)={vdd} v(xclk.direct_d2)=0 v(xclk.direct_d3)={vdd}
.nodeset v(xclk.direct_late)=0
.nodeset v(xclk.cross_d1)=0 v(xclk.cross_d2)={vdd} v(xclk.cross_d3)=0
.nodeset v(xclk.cross_late)={vdd}

.csparam vhalf = {vdd/2}
.tran 0.5n 32.6u 0 0.5n

.control
save v(x4) v(cross) v(clk) v(gain)
run
if $sim_status <> 0
  echo "Error: transient failed"
  quit 1
end
set judge_line = x4
set judge_odd_high = 1
set judge_figure = window_ns
.endc
.include benches/capture_judge.inc

.control
set judge_line = cross
set judge_odd_high = 0
set judge_figure = chop_window_ns
.endc
.include benches/capture_judge.inc
.end
