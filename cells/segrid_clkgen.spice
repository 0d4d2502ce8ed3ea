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
.subckt segrid_clkgen vdd vss clk gain1 gain0 chop p1 p1b p1d p1db p2 p2b
+                     cfb_on cfb_park cfc_on cfc_park direct cross track trackb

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
* GAIN1 and GAIN0 are taken at falling CLK, half a period after a register on
* rising CLK launches them.  The range then changes at rising P1, while the
* summing nodes are reset and the outputs are shorted.
xcapture1 vdd  vss  gain1      clkb  clk   gain1_held  gain1_held_b  segrid_clkgen_flop
xcapture0 vdd  vss  gain0      clkb  clk   gain0_held  gain0_held_b  segrid_clkgen_flop

* The decode sits ahead of the range register, which holds one bit for each
* bank.  Both bits then load at the same P1 edge, so a change that flips both
* GAIN pins (x16 to x8) passes no state between, and no gate after the
* register can glitch a bank line.
*
* CFC parks unless both pins are low: a pull-up while GAIN1 is high, else
* GAIN0 through a transmission gate.  No NAND is used here, because its
* stack node floats and was kicked 0.44 V below VSS when both captured bits
* fell at one CLK edge (x4 to x16 as 11).
xdec_pu   cfc_park_next gain1_held_b vdd           vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum, half a period to settle
xdec_tn   gain0_held    gain1_held_b cfc_park_next vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, half a period to settle
xdec_tp   gain0_held    gain1_held   cfc_park_next vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum, half a period to settle

xrangecfb vdd  vss  gain1_held    p1    p1b   cfb_park_sel  cfb_on_sel  segrid_clkgen_flop
xrangecfc vdd  vss  cfc_park_next p1    p1b   cfc_park_sel  cfc_on_sel  segrid_clkgen_flop

* ---------------------------------------------------------------- CFB break-before-make
* Each output waits for the other's nand, delayed by three short inverters
* into MIM loads and a restoring inverter, which set the gap.
xbonnd_na cfb_on_nand cfb_park_late cfb_on_stack vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, on top: it turns off last
xbonnd_nb cfb_on_stack cfb_on_sel vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, below: it turns off first
xbonnd_pa cfb_on_nand cfb_on_sel  vdd         vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ fast, opens the other switch first
xbonnd_pb cfb_on_nand cfb_park_late vdd       vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ fast, opens the other switch first
xbpknd_na cfb_park_nand cfb_on_late cfb_park_stack vss sg13_hv_nmos w=0.6u l=0.45u ng=1  $ minimum, on top: it turns off last
xbpknd_nb cfb_park_stack cfb_park_sel vss     vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, below: it turns off first
xbpknd_pa cfb_park_nand cfb_park_sel vdd      vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ fast, opens the other switch first
xbpknd_pb cfb_park_nand cfb_on_late vdd       vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ fast, opens the other switch first
xbond1_n  cfb_on_d1   cfb_on_nand vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, weak into its MIM load
xbond1_p  cfb_on_d1   cfb_on_nand vdd         vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum, weak into its MIM load
xbond1_c  cfb_on_d1   vss                          cap_cmim      w=7.2u  l=7.2u        $ 79 fF with 3 stages, 1.8 ns gap at ff_cold
xbond2_n  cfb_on_d2   cfb_on_d1   vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, weak into its MIM load
xbond2_p  cfb_on_d2   cfb_on_d1   vdd         vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum, weak into its MIM load
xbond2_c  cfb_on_d2   vss                          cap_cmim      w=7.2u  l=7.2u        $ 79 fF with 3 stages, 1.8 ns gap at ff_cold
xbond3_n  cfb_on_d3   cfb_on_d2   vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, weak into its MIM load
xbond3_p  cfb_on_d3   cfb_on_d2   vdd         vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum, weak into its MIM load
xbond3_c  cfb_on_d3   vss                          cap_cmim      w=7.2u  l=7.2u        $ 79 fF with 3 stages, 1.8 ns gap at ff_cold
xbondr_n  cfb_on_late cfb_on_d3   vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ restores the slow edge
xbondr_p  cfb_on_late cfb_on_d3   vdd         vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ restores the slow edge
xbpkd1_n  cfb_park_d1 cfb_park_nand vss       vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, weak into its MIM load
xbpkd1_p  cfb_park_d1 cfb_park_nand vdd       vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum, weak into its MIM load
xbpkd1_c  cfb_park_d1 vss                          cap_cmim      w=7.2u  l=7.2u        $ 79 fF with 3 stages, 1.8 ns gap at ff_cold
xbpkd2_n  cfb_park_d2 cfb_park_d1 vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, weak into its MIM load
xbpkd2_p  cfb_park_d2 cfb_park_d1 vdd         vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum, weak into its MIM load
xbpkd2_c  cfb_park_d2 vss                          cap_cmim      w=7.2u  l=7.2u        $ 79 fF with 3 stages, 1.8 ns gap at ff_cold
xbpkd3_n  cfb_park_d3 cfb_park_d2 vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, weak into its MIM load
xbpkd3_p  cfb_park_d3 cfb_park_d2 vdd         vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum, weak into its MIM load
xbpkd3_c  cfb_park_d3 vss                          cap_cmim      w=7.2u  l=7.2u        $ 79 fF with 3 stages, 1.8 ns gap at ff_cold
xbpkdr_n  cfb_park_late cfb_park_d3 vss       vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ restores the slow edge
xbpkdr_p  cfb_park_late cfb_park_d3 vdd       vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ restores the slow edge
xcfbon_n  cfb_on      cfb_on_nand vss         vss  sg13_hv_nmos  w=1.0u  l=0.45u ng=1  $ 0.1 pF, settles well inside phase 1
xcfbon_p  cfb_on      cfb_on_nand vdd         vdd  sg13_hv_pmos  w=2.0u  l=0.40u ng=1  $ 0.1 pF, settles well inside phase 1
xcfbpk_n  cfb_park    cfb_park_nand vss       vss  sg13_hv_nmos  w=1.0u  l=0.45u ng=1  $ 0.1 pF, settles well inside phase 1
xcfbpk_p  cfb_park    cfb_park_nand vdd       vdd  sg13_hv_pmos  w=2.0u  l=0.40u ng=1  $ 0.1 pF, settles well inside phase 1

* ---------------------------------------------------------------- CFC break-before-make
* The same stage as for CFB, with its own gap.
xconnd_na cfc_on_nand cfc_park_late cfc_on_stack vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, on top: it turns off last
xconnd_nb cfc_on_stack cfc_on_sel vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, below: it turns off first
xconnd_pa cfc_on_nand cfc_on_sel  vdd         vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ fast, opens the other switch first
xconnd_pb cfc_on_nand cfc_park_late vdd       vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ fast, opens the other switch first
xcpknd_na cfc_park_nand cfc_on_late cfc_park_stack vss sg13_hv_nmos w=0.6u l=0.45u ng=1  $ minimum, on top: it turns off last
xcpknd_nb cfc_park_stack cfc_park_sel vss     vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, below: it turns off first
xcpknd_pa cfc_park_nand cfc_park_sel vdd      vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ fast, opens the other switch first
xcpknd_pb cfc_park_nand cfc_on_late vdd       vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ fast, opens the other switch first
xcond1_n  cfc_on_d1   cfc_on_nand vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, weak into its MIM load
xcond1_p  cfc_on_d1   cfc_on_nand vdd         vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum, weak into its MIM load
xcond1_c  cfc_on_d1   vss                          cap_cmim      w=7.2u  l=7.2u        $ 79 fF with 3 stages, 1.8 ns gap at ff_cold
xcond2_n  cfc_on_d2   cfc_on_d1   vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, weak into its MIM load
xcond2_p  cfc_on_d2   cfc_on_d1   vdd         vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum, weak into its MIM load
xcond2_c  cfc_on_d2   vss                          cap_cmim      w=7.2u  l=7.2u        $ 79 fF with 3 stages, 1.8 ns gap at ff_cold
xcond3_n  cfc_on_d3   cfc_on_d2   vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, weak into its MIM load
xcond3_p  cfc_on_d3   cfc_on_d2   vdd         vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum, weak into its MIM load
xcond3_c  cfc_on_d3   vss                          cap_cmim      w=7.2u  l=7.2u        $ 79 fF with 3 stages, 1.8 ns gap at ff_cold
xcondr_n  cfc_on_late cfc_on_d3   vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ restores the slow edge
xcondr_p  cfc_on_late cfc_on_d3   vdd         vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ restores the slow edge
xcpkd1_n  cfc_park_d1 cfc_park_nand vss       vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, weak into its MIM load
xcpkd1_p  cfc_park_d1 cfc_park_nand vdd       vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum, weak into its MIM load
xcpkd1_c  cfc_park_d1 vss                          cap_cmim      w=7.2u  l=7.2u        $ 79 fF with 3 stages, 1.8 ns gap at ff_cold
xcpkd2_n  cfc_park_d2 cfc_park_d1 vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, weak into its MIM load
xcpkd2_p  cfc_park_d2 cfc_park_d1 vdd         vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum, weak into its MIM load
xcpkd2_c  cfc_park_d2 vss                          cap_cmim      w=7.2u  l=7.2u        $ 79 fF with 3 stages, 1.8 ns gap at ff_cold
xcpkd3_n  cfc_park_d3 cfc_park_d2 vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, weak into its MIM load
xcpkd3_p  cfc_park_d3 cfc_park_d2 vdd         vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum, weak into its MIM load
xcpkd3_c  cfc_park_d3 vss                          cap_cmim      w=7.2u  l=7.2u        $ 79 fF with 3 stages, 1.8 ns gap at ff_cold
xcpkdr_n  cfc_park_late cfc_park_d3 vss       vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ restores the slow edge
xcpkdr_p  cfc_park_late cfc_park_d3 vdd       vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ restores the slow edge
xcfcon_n  cfc_on      cfc_on_nand vss         vss  sg13_hv_nmos  w=1.0u  l=0.45u ng=1  $ 0.1 pF, settles well inside phase 1
xcfcon_p  cfc_on      cfc_on_nand vdd         vdd  sg13_hv_pmos  w=2.0u  l=0.40u ng=1  $ 0.1 pF, settles well inside phase 1
xcfcpk_n  cfc_park    cfc_park_nand vss       vss  sg13_hv_nmos  w=1.0u  l=0.45u ng=1  $ 0.1 pF, settles well inside phase 1
xcfcpk_p  cfc_park    cfc_park_nand vdd       vdd  sg13_hv_pmos  w=2.0u  l=0.40u ng=1  $ 0.1 pF, settles well inside phase 1

* ---------------------------------------------------------------- chop flip-flops
* CHOP is taken like GAIN1 and GAIN0 and moves the selectors at rising P1
* with the range, so a chop level applies to the same sample as GAIN levels
* taken at the same edge.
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
xw_p1       p1          vss         cparasitic    c=50f
xw_p1b      p1b         vss         cparasitic    c=50f
xw_p1d      p1d         vss         cparasitic    c=50f
xw_p1db     p1db        vss         cparasitic    c=50f
xw_p2       p2          vss         cparasitic    c=50f
xw_p2b      p2b         vss         cparasitic    c=50f
xw_cfb_on   cfb_on      vss         cparasitic    c=50f
xw_cfb_park cfb_park    vss         cparasitic    c=50f
xw_cfc_on   cfc_on      vss         cparasitic    c=50f
xw_cfc_park cfc_park    vss         cparasitic    c=50f
xw_direct   direct      vss         cparasitic    c=50f
xw_cross    cross       vss         cparasitic    c=50f
xw_track    track       vss         cparasitic    c=50f
xw_trackb   trackb      vss         cparasitic    c=50f

.ends segrid_clkgen
