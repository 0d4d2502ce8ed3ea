* ============================================================================
* segrid_clkgen.spice         non-overlapping clocks, range and chop flip-flops
* ============================================================================

* ---------------------------------------------------------------- flip-flop
* Static master-slave D flip-flop, loads d on the rising edge of ck.
.subckt segrid_clkgen_flop vdd vss d ck ckb q qb

* master, transparent while ck is low
xmin_n    d           ckb         master      vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum logic
xmin_p    d           ck          master      vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum logic
xmout_n   master_out  master      vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum logic
xmout_p   master_out  master      vdd         vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ twice nmos for mid threshold
xmfb_n    master_fb   master_out  vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum logic
xmfb_p    master_fb   master_out  vdd         vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ twice nmos for mid threshold
xmhold_n  master_fb   ck          master      vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum logic
xmhold_p  master_fb   ckb         master      vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum logic

* slave, transparent while ck is high
xsin_n    master_out  ck          slave       vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum logic
xsin_p    master_out  ckb         slave       vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum logic
xsout_n   q           slave       vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum logic
xsout_p   q           slave       vdd         vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ twice nmos for mid threshold
xsfb_n    qb          q           vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum logic
xsfb_p    qb          q           vdd         vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ twice nmos for mid threshold
xshold_n  qb          ckb         slave       vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum logic
xshold_p  qb          ck          slave       vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum logic

.ends segrid_clkgen_flop

* ---------------------------------------------------------------- clock generator
.subckt segrid_clkgen vdd vss clk gain chop p1 p1b p1d p1db p2 p2b x4 x4b direct cross
+                     track trackb

* ---------------------------------------------------------------- clock input
xclkb_n   clkb        clk         vss         vss  sg13_hv_nmos  w=1.0u  l=0.45u ng=1  $ fast, drives nor and flip-flop gates
xclkb_p   clkb        clk         vdd         vdd  sg13_hv_pmos  w=2.0u  l=0.40u ng=1  $ fast, drives nor and flip-flop gates

* Phase 2 is ended by a delayed copy of CLK to make TRACK fall before P2:
* two short inverters into MIM loads and a restoring inverter.
xclkd1_n  clkd_1      clkb        vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, weak into its MIM load
xclkd1_p  clkd_1      clkb        vdd         vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum, weak into its MIM load
xclkd1_c  clkd_1      vss                          cap_cmim      w=10u   l=10u         $ 152 fF with 2 stages, TRACK 2.0 ns before P2 at ff_cold
xclkd2_n  clkd_2      clkd_1      vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, weak into its MIM load
xclkd2_p  clkd_2      clkd_1      vdd         vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum, weak into its MIM load
xclkd2_c  clkd_2      vss                          cap_cmim      w=10u   l=10u         $ 152 fF with 2 stages, TRACK 2.0 ns before P2 at ff_cold
xclkdr_n  clkd        clkd_2      vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ restores the slow edge
xclkdr_p  clkd        clkd_2      vdd         vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ restores the slow edge

* ---------------------------------------------------------------- non-overlap
* Each phase starts only after the other has ended, through a chain of short
* inverters into MIM loads and a restoring inverter, so every edge runs rail
* to rail.  The chains set the non-overlap time.
xnor1_na  p1_nor      clkb        vss         vss  sg13_hv_nmos  w=1.0u  l=0.45u ng=1  $ fast phase 1 turn-off
xnor1_nb  p1_nor      p2_late     vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, never the first to act
xnor1_pa  p1_nor      p2_late     p1_stack    vdd  sg13_hv_pmos  w=2.0u  l=0.40u ng=1  $ series pair, clean P1 start
xnor1_pb  p1_stack    clkb        vdd         vdd  sg13_hv_pmos  w=2.0u  l=0.40u ng=1  $ series pair, clean P1 start
xp2d1_n   p2_d1       p2b         vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, weak into its MIM load
xp2d1_p   p2_d1       p2b         vdd         vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum, weak into its MIM load
xp2d1_c   p2_d1       vss                          cap_cmim      w=12u   l=12u         $ 218 fF with 4 stages, P2 to P1 6.7 ns at ff_cold
xp2d2_n   p2_d2       p2_d1       vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, weak into its MIM load
xp2d2_p   p2_d2       p2_d1       vdd         vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum, weak into its MIM load
xp2d2_c   p2_d2       vss                          cap_cmim      w=12u   l=12u         $ 218 fF with 4 stages, P2 to P1 6.7 ns at ff_cold
xp2d3_n   p2_d3       p2_d2       vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, weak into its MIM load
xp2d3_p   p2_d3       p2_d2       vdd         vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum, weak into its MIM load
xp2d3_c   p2_d3       vss                          cap_cmim      w=12u   l=12u         $ 218 fF with 4 stages, P2 to P1 6.7 ns at ff_cold
xp2d4_n   p2_d4       p2_d3       vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, weak into its MIM load
xp2d4_p   p2_d4       p2_d3       vdd         vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum, weak into its MIM load
xp2d4_c   p2_d4       vss                          cap_cmim      w=12u   l=12u         $ 218 fF with 4 stages, P2 to P1 6.7 ns at ff_cold
xp2dr_n   p2_late     p2_d4       vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ restores the slow edge
xp2dr_p   p2_late     p2_d4       vdd         vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ restores the slow edge

xnor2_na  p2_nor      clkd        vss         vss  sg13_hv_nmos  w=1.0u  l=0.45u ng=1  $ fast phase 2 turn-off
xnor2_nb  p2_nor      p1d_late    vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, never the first to act
xnor2_pa  p2_nor      p1d_late    p2_stack    vdd  sg13_hv_pmos  w=2.0u  l=0.40u ng=1  $ series pair, clean P2 start
xnor2_pb  p2_stack    clkd        vdd         vdd  sg13_hv_pmos  w=2.0u  l=0.40u ng=1  $ series pair, clean P2 start
xp1dl1_n  p1d_l1      p1db        vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, weak into its MIM load
xp1dl1_p  p1d_l1      p1db        vdd         vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum, weak into its MIM load
xp1dl1_c  p1d_l1      vss                          cap_cmim      w=12u   l=12u         $ 218 fF with 2 stages, P1 to P2 7.2 ns at ff_cold
xp1dl2_n  p1d_l2      p1d_l1      vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, weak into its MIM load
xp1dl2_p  p1d_l2      p1d_l1      vdd         vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum, weak into its MIM load
xp1dl2_c  p1d_l2      vss                          cap_cmim      w=12u   l=12u         $ 218 fF with 2 stages, P1 to P2 7.2 ns at ff_cold
xp1dlr_n  p1d_late    p1d_l2      vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ restores the slow edge
xp1dlr_p  p1d_late    p1d_l2      vdd         vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ restores the slow edge

* ---------------------------------------------------------------- P1 drivers
xp1i_n    p1_inv      p1_nor      vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ small, one stage of skew
xp1i_p    p1_inv      p1_nor      vdd         vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ small, one stage of skew
xp1t_n    p1_nor      vdd         p1_pass     vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ matches the inverter delay
xp1t_p    p1_nor      vss         p1_pass     vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ matches the inverter delay
xp1_n     p1          p1_inv      vss         vss  sg13_hv_nmos  w=3.0u  l=0.45u ng=2  $ 0.4 pF in about 1 ns
xp1_p     p1          p1_inv      vdd         vdd  sg13_hv_pmos  w=6.4u  l=0.40u ng=2  $ 0.4 pF in about 1 ns
xp1b_n    p1b         p1_pass     vss         vss  sg13_hv_nmos  w=3.0u  l=0.45u ng=2  $ 0.4 pF in about 1 ns
xp1b_p    p1b         p1_pass     vdd         vdd  sg13_hv_pmos  w=6.4u  l=0.40u ng=2  $ 0.4 pF in about 1 ns

* ---------------------------------------------------------------- P1D drivers
* P1 delayed, on both edges, by three short inverters into MIM loads and a
* restoring inverter.
xp1dd1_n  p1d_d1      p1_nor      vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, weak into its MIM load
xp1dd1_p  p1d_d1      p1_nor      vdd         vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum, weak into its MIM load
xp1dd1_c  p1d_d1      vss                          cap_cmim      w=10u   l=10u         $ 152 fF with 3 stages, P1D 3.9 ns after P1 at ff_cold
xp1dd2_n  p1d_d2      p1d_d1      vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, weak into its MIM load
xp1dd2_p  p1d_d2      p1d_d1      vdd         vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum, weak into its MIM load
xp1dd2_c  p1d_d2      vss                          cap_cmim      w=10u   l=10u         $ 152 fF with 3 stages, P1D 3.9 ns after P1 at ff_cold
xp1dd3_n  p1d_d3      p1d_d2      vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, weak into its MIM load
xp1dd3_p  p1d_d3      p1d_d2      vdd         vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum, weak into its MIM load
xp1dd3_c  p1d_d3      vss                          cap_cmim      w=10u   l=10u         $ 152 fF with 3 stages, P1D 3.9 ns after P1 at ff_cold
xp1dr_n   p1d_fast    p1d_d3      vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ restores the slow edge
xp1dr_p   p1d_fast    p1d_d3      vdd         vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ restores the slow edge
xp1di_n   p1d_inv     p1d_fast    vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ small, one stage of skew
xp1di_p   p1d_inv     p1d_fast    vdd         vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ small, one stage of skew
xp1dt_n   p1d_fast    vdd         p1d_pass    vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ matches the inverter delay
xp1dt_p   p1d_fast    vss         p1d_pass    vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ matches the inverter delay
xp1d_n    p1d         p1d_inv     vss         vss  sg13_hv_nmos  w=3.0u  l=0.45u ng=2  $ 0.4 pF in about 1 ns
xp1d_p    p1d         p1d_inv     vdd         vdd  sg13_hv_pmos  w=6.4u  l=0.40u ng=2  $ 0.4 pF in about 1 ns
xp1db_n   p1db        p1d_pass    vss         vss  sg13_hv_nmos  w=3.0u  l=0.45u ng=2  $ 0.4 pF in about 1 ns
xp1db_p   p1db        p1d_pass    vdd         vdd  sg13_hv_pmos  w=6.4u  l=0.40u ng=2  $ 0.4 pF in about 1 ns

* ---------------------------------------------------------------- P2 drivers
xp2i_n    p2_inv      p2_nor      vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ small, one stage of skew
xp2i_p    p2_inv      p2_nor      vdd         vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ small, one stage of skew
xp2t_n    p2_nor      vdd         p2_pass     vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ matches the inverter delay
xp2t_p    p2_nor      vss         p2_pass     vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ matches the inverter delay
xp2_n     p2          p2_inv      vss         vss  sg13_hv_nmos  w=3.0u  l=0.45u ng=2  $ 0.4 pF in about 1 ns
xp2_p     p2          p2_inv      vdd         vdd  sg13_hv_pmos  w=6.4u  l=0.40u ng=2  $ 0.4 pF in about 1 ns
xp2b_n    p2b         p2_pass     vss         vss  sg13_hv_nmos  w=3.0u  l=0.45u ng=2  $ 0.4 pF in about 1 ns
xp2b_p    p2b         p2_pass     vdd         vdd  sg13_hv_pmos  w=6.4u  l=0.40u ng=2  $ 0.4 pF in about 1 ns

* ---------------------------------------------------------------- TRACK drivers
xtrk_na   track_nand  p2          track_stack vss  sg13_hv_nmos  w=1.2u  l=0.45u ng=1  $ fast, TRACK must fall before P2
xtrk_nb   track_stack clkb        vss         vss  sg13_hv_nmos  w=1.2u  l=0.45u ng=1  $ fast, TRACK must fall before P2
xtrk_pa   track_nand  p2          vdd         vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ fast, TRACK must fall before P2
xtrk_pb   track_nand  clkb        vdd         vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ fast, TRACK must fall before P2
xtrki_n   track_inv   track_nand  vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ small, one stage of skew
xtrki_p   track_inv   track_nand  vdd         vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ small, one stage of skew
xtrkt_n   track_nand  vdd         track_pass  vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ matches the inverter delay
xtrkt_p   track_nand  vss         track_pass  vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ matches the inverter delay
xtrk_n    track       track_pass  vss         vss  sg13_hv_nmos  w=1.2u  l=0.45u ng=1  $ 0.15 pF in about 1 ns
xtrk_p    track       track_pass  vdd         vdd  sg13_hv_pmos  w=2.6u  l=0.40u ng=1  $ 0.15 pF in about 1 ns
xtrkb_n   trackb      track_inv   vss         vss  sg13_hv_nmos  w=1.2u  l=0.45u ng=1  $ 0.15 pF in about 1 ns
xtrkb_p   trackb      track_inv   vdd         vdd  sg13_hv_pmos  w=2.6u  l=0.40u ng=1  $ 0.15 pF in about 1 ns

* ---------------------------------------------------------------- range flip-flops
* GAIN is taken at falling CLK, half a period after a register on rising CLK
* launches it.  The range then changes at rising P1, while the summing nodes
* are reset and the outputs are shorted.
xcapture  vdd  vss  gain       clkb  clk   gain_held  gain_held_b  segrid_clkgen_flop
xrange    vdd  vss  gain_held  p1    p1b   range      range_b      segrid_clkgen_flop

* ---------------------------------------------------------------- break-before-make
* Each output waits for the other's nand, delayed by three short inverters
* into MIM loads and a restoring inverter, which set the gap.
xx4nd_na  x4_nand     x4b_late    x4_stack    vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, on top: it turns off last
xx4nd_nb  x4_stack    range_b     vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, below: it turns off first
xx4nd_pa  x4_nand     range_b     vdd         vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ fast, opens the other switch first
xx4nd_pb  x4_nand     x4b_late    vdd         vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ fast, opens the other switch first
xx4bnd_na x4b_nand    x4_late     x4b_stack   vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, on top: it turns off last
xx4bnd_nb x4b_stack   range       vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, below: it turns off first
xx4bnd_pa x4b_nand    range       vdd         vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ fast, opens the other switch first
xx4bnd_pb x4b_nand    x4_late     vdd         vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ fast, opens the other switch first
xx4d1_n   x4_d1       x4_nand     vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, weak into its MIM load
xx4d1_p   x4_d1       x4_nand     vdd         vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum, weak into its MIM load
xx4d1_c   x4_d1       vss                          cap_cmim      w=7.2u  l=7.2u        $ 79 fF with 3 stages, 1.8 ns gap at ff_cold
xx4d2_n   x4_d2       x4_d1       vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, weak into its MIM load
xx4d2_p   x4_d2       x4_d1       vdd         vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum, weak into its MIM load
xx4d2_c   x4_d2       vss                          cap_cmim      w=7.2u  l=7.2u        $ 79 fF with 3 stages, 1.8 ns gap at ff_cold
xx4d3_n   x4_d3       x4_d2       vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, weak into its MIM load
xx4d3_p   x4_d3       x4_d2       vdd         vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum, weak into its MIM load
xx4d3_c   x4_d3       vss                          cap_cmim      w=7.2u  l=7.2u        $ 79 fF with 3 stages, 1.8 ns gap at ff_cold
xx4dr_n   x4_late     x4_d3       vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ restores the slow edge
xx4dr_p   x4_late     x4_d3       vdd         vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ restores the slow edge
xx4bd1_n  x4b_d1      x4b_nand    vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, weak into its MIM load
xx4bd1_p  x4b_d1      x4b_nand    vdd         vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum, weak into its MIM load
xx4bd1_c  x4b_d1      vss                          cap_cmim      w=7.2u  l=7.2u        $ 79 fF with 3 stages, 1.8 ns gap at ff_cold
xx4bd2_n  x4b_d2      x4b_d1      vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, weak into its MIM load
xx4bd2_p  x4b_d2      x4b_d1      vdd         vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum, weak into its MIM load
xx4bd2_c  x4b_d2      vss                          cap_cmim      w=7.2u  l=7.2u        $ 79 fF with 3 stages, 1.8 ns gap at ff_cold
xx4bd3_n  x4b_d3      x4b_d2      vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, weak into its MIM load
xx4bd3_p  x4b_d3      x4b_d2      vdd         vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum, weak into its MIM load
xx4bd3_c  x4b_d3      vss                          cap_cmim      w=7.2u  l=7.2u        $ 79 fF with 3 stages, 1.8 ns gap at ff_cold
xx4bdr_n  x4b_late    x4b_d3      vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ restores the slow edge
xx4bdr_p  x4b_late    x4b_d3      vdd         vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ restores the slow edge
xx4_n     x4          x4_nand     vss         vss  sg13_hv_nmos  w=1.0u  l=0.45u ng=1  $ 0.1 pF, settles well inside phase 1
xx4_p     x4          x4_nand     vdd         vdd  sg13_hv_pmos  w=2.0u  l=0.40u ng=1  $ 0.1 pF, settles well inside phase 1
xx4b_n    x4b         x4b_nand    vss         vss  sg13_hv_nmos  w=1.0u  l=0.45u ng=1  $ 0.1 pF, settles well inside phase 1
xx4b_p    x4b         x4b_nand    vdd         vdd  sg13_hv_pmos  w=2.0u  l=0.40u ng=1  $ 0.1 pF, settles well inside phase 1

* ---------------------------------------------------------------- chop flip-flops
* CHOP is taken like GAIN and moves the selectors at rising P1 with the
* range, so a chop level applies to the same sample as a GAIN level taken at
* the same edge.
xcapchop  vdd  vss  chop       clkb  clk   chop_held  chop_held_b  segrid_clkgen_flop
xchop     vdd  vss  chop_held  p1    p1b   swap       swap_b       segrid_clkgen_flop

* ---------------------------------------------------------------- chop break-before-make
* As for the range, each selector line waits for the other's nand through a
* delay chain.  The chain is slower than the range's, because the gap must
* also cover the array's inverters that drive the selectors' PMOS gates.
xdrnd_na  direct_nand cross_late  direct_stack vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, on top: it turns off last
xdrnd_nb  direct_stack swap_b     vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, below: it turns off first
xdrnd_pa  direct_nand swap_b      vdd         vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ fast, opens the other half first
xdrnd_pb  direct_nand cross_late  vdd         vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ fast, opens the other half first
xcrnd_na  cross_nand  direct_late cross_stack vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, on top: it turns off last
xcrnd_nb  cross_stack swap        vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, below: it turns off first
xcrnd_pa  cross_nand  swap        vdd         vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ fast, opens the other half first
xcrnd_pb  cross_nand  direct_late vdd         vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ fast, opens the other half first
xdrd1_n   direct_d1   direct_nand vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, weak into its MIM load
xdrd1_p   direct_d1   direct_nand vdd         vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum, weak into its MIM load
xdrd1_c   direct_d1   vss                          cap_cmim      w=12u   l=12u         $ 218 fF with 3 stages, halves 4.0 ns apart at ff_cold
xdrd2_n   direct_d2   direct_d1   vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, weak into its MIM load
xdrd2_p   direct_d2   direct_d1   vdd         vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum, weak into its MIM load
xdrd2_c   direct_d2   vss                          cap_cmim      w=12u   l=12u         $ 218 fF with 3 stages, halves 4.0 ns apart at ff_cold
xdrd3_n   direct_d3   direct_d2   vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, weak into its MIM load
xdrd3_p   direct_d3   direct_d2   vdd         vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum, weak into its MIM load
xdrd3_c   direct_d3   vss                          cap_cmim      w=12u   l=12u         $ 218 fF with 3 stages, halves 4.0 ns apart at ff_cold
xdrdr_n   direct_late direct_d3   vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ restores the slow edge
xdrdr_p   direct_late direct_d3   vdd         vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ restores the slow edge
xcrd1_n   cross_d1    cross_nand  vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, weak into its MIM load
xcrd1_p   cross_d1    cross_nand  vdd         vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum, weak into its MIM load
xcrd1_c   cross_d1    vss                          cap_cmim      w=12u   l=12u         $ 218 fF with 3 stages, halves 4.0 ns apart at ff_cold
xcrd2_n   cross_d2    cross_d1    vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, weak into its MIM load
xcrd2_p   cross_d2    cross_d1    vdd         vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum, weak into its MIM load
xcrd2_c   cross_d2    vss                          cap_cmim      w=12u   l=12u         $ 218 fF with 3 stages, halves 4.0 ns apart at ff_cold
xcrd3_n   cross_d3    cross_d2    vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, weak into its MIM load
xcrd3_p   cross_d3    cross_d2    vdd         vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum, weak into its MIM load
xcrd3_c   cross_d3    vss                          cap_cmim      w=12u   l=12u         $ 218 fF with 3 stages, halves 4.0 ns apart at ff_cold
xcrdr_n   cross_late  cross_d3    vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ restores the slow edge
xcrdr_p   cross_late  cross_d3    vdd         vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ restores the slow edge
xdirect_n direct      direct_nand vss         vss  sg13_hv_nmos  w=1.0u  l=0.45u ng=1  $ two selector gates and an inverter
xdirect_p direct      direct_nand vdd         vdd  sg13_hv_pmos  w=2.0u  l=0.40u ng=1  $ two selector gates and an inverter
xcross_n  cross       cross_nand  vss         vss  sg13_hv_nmos  w=1.0u  l=0.45u ng=1  $ two selector gates and an inverter
xcross_p  cross       cross_nand  vdd         vdd  sg13_hv_pmos  w=2.0u  l=0.40u ng=1  $ two selector gates and an inverter

* ---------------------------------------------------------------- wire loads
xw_p1     p1          vss         cparasitic    c=50f
xw_p1b    p1b         vss         cparasitic    c=50f
xw_p1d    p1d         vss         cparasitic    c=50f
xw_p1db   p1db        vss         cparasitic    c=50f
xw_p2     p2          vss         cparasitic    c=50f
xw_p2b    p2b         vss         cparasitic    c=50f
xw_x4     x4          vss         cparasitic    c=50f
xw_x4b    x4b         vss         cparasitic    c=50f
xw_direct direct      vss         cparasitic    c=50f
xw_cross  cross       vss         cparasitic    c=50f
xw_track  track       vss         cparasitic    c=50f
xw_trackb trackb      vss         cparasitic    c=50f

.ends segrid_clkgen
