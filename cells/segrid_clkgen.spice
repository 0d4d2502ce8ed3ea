* ============================================================================
* segrid_clkgen.spice         non-overlapping clocks, range flip-flops, ADC track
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
.subckt segrid_clkgen vdd vss clk gain p1 p1b p1d p1db p2 p2b x4 x4b track trackb

* ---------------------------------------------------------------- clock input
xclkb_n   clkb        clk         vss         vss  sg13_hv_nmos  w=1.0u  l=0.45u ng=1  $ fast, drives nor and flip-flop gates
xclkb_p   clkb        clk         vdd         vdd  sg13_hv_pmos  w=2.0u  l=0.40u ng=1  $ fast, drives nor and flip-flop gates

* Phase 2 is ended by a slow copy of CLK to make TRACK fall before P2.
xclkd_n   clkd        clkb        vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum logic
xclkd_p   clkd        clkb        vdd         vdd  sg13_hv_pmos  w=0.6u  l=8.0u  ng=1  $ long, holds P2 behind TRACK

* ---------------------------------------------------------------- non-overlap
* Each phase starts only after the other has ended, through a slow inverter
* on a MIM load.  The nmos of that inverter sets the non-overlap time.
xnor1_na  p1_nor      clkb        vss         vss  sg13_hv_nmos  w=1.0u  l=0.45u ng=1  $ fast phase 1 turn-off
xnor1_nb  p1_nor      p2_late     vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, never the first to act
xnor1_pa  p1_nor      p2_late     p1_stack    vdd  sg13_hv_pmos  w=2.0u  l=0.40u ng=1  $ series pair, clean P1 start
xnor1_pb  p1_stack    clkb        vdd         vdd  sg13_hv_pmos  w=2.0u  l=0.40u ng=1  $ series pair, clean P1 start
xp2dl_n   p2_late     p2b         vss         vss  sg13_hv_nmos  w=0.6u  l=10u   ng=1  $ long, sets the P2 to P1 non-overlap
xp2dl_p   p2_late     p2b         vdd         vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum logic
xp2dl_c   p2_late     vss                          cap_cmim      w=7.2u  l=7.2u        $ 79 fF, with the nmos sets the delay

xnor2_na  p2_nor      clkd        vss         vss  sg13_hv_nmos  w=1.0u  l=0.45u ng=1  $ fast phase 2 turn-off
xnor2_nb  p2_nor      p1d_late    vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum, never the first to act
xnor2_pa  p2_nor      p1d_late    p2_stack    vdd  sg13_hv_pmos  w=2.0u  l=0.40u ng=1  $ series pair, clean P2 start
xnor2_pb  p2_stack    clkd        vdd         vdd  sg13_hv_pmos  w=2.0u  l=0.40u ng=1  $ series pair, clean P2 start
xp1dl_n   p1d_late    p1db        vss         vss  sg13_hv_nmos  w=0.6u  l=10u   ng=1  $ long, sets the P1D to P2 non-overlap
xp1dl_p   p1d_late    p1db        vdd         vdd  sg13_hv_pmos  w=0.6u  l=0.40u ng=1  $ minimum logic
xp1dl_c   p1d_late    vss                          cap_cmim      w=5.0u  l=5.0u        $ 38 fF, with the nmos sets the delay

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
xp1dd_n   p1d_slow    p1_nor      vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ minimum logic
xp1dd_p   p1d_slow    p1_nor      vdd         vdd  sg13_hv_pmos  w=1.2u  l=6.0u  ng=1  $ long, P1D trails P1 by 2 ns or more
xp1dd_c   p1d_slow    vss                          cap_cmim      w=3.5u  l=3.5u        $ 19 fF, with the pmos sets the delay
xp1dr_n   p1d_fast    p1d_slow    vss         vss  sg13_hv_nmos  w=0.6u  l=0.45u ng=1  $ restores the slow edge
xp1dr_p   p1d_fast    p1d_slow    vdd         vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ restores the slow edge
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
* Each output waits for the other's nand, whose slow pull-down sets the gap.
xx4nd_na  x4_nand     range_b     x4_stack    vss  sg13_hv_nmos  w=0.6u  l=6.0u  ng=1  $ long, sets the gap
xx4nd_nb  x4_stack    x4b_nand    vss         vss  sg13_hv_nmos  w=0.6u  l=6.0u  ng=1  $ long, sets the gap
xx4nd_pa  x4_nand     range_b     vdd         vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ fast, opens the other switch first
xx4nd_pb  x4_nand     x4b_nand    vdd         vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ fast, opens the other switch first
xx4bnd_na x4b_nand    range       x4b_stack   vss  sg13_hv_nmos  w=0.6u  l=6.0u  ng=1  $ long, sets the gap
xx4bnd_nb x4b_stack   x4_nand     vss         vss  sg13_hv_nmos  w=0.6u  l=6.0u  ng=1  $ long, sets the gap
xx4bnd_pa x4b_nand    range       vdd         vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ fast, opens the other switch first
xx4bnd_pb x4b_nand    x4_nand     vdd         vdd  sg13_hv_pmos  w=1.2u  l=0.40u ng=1  $ fast, opens the other switch first
xx4_n     x4          x4_nand     vss         vss  sg13_hv_nmos  w=1.0u  l=0.45u ng=1  $ 0.1 pF, settles well inside phase 1
xx4_p     x4          x4_nand     vdd         vdd  sg13_hv_pmos  w=2.0u  l=0.40u ng=1  $ 0.1 pF, settles well inside phase 1
xx4b_n    x4b         x4b_nand    vss         vss  sg13_hv_nmos  w=1.0u  l=0.45u ng=1  $ 0.1 pF, settles well inside phase 1
xx4b_p    x4b         x4b_nand    vdd         vdd  sg13_hv_pmos  w=2.0u  l=0.40u ng=1  $ 0.1 pF, settles well inside phase 1

* ---------------------------------------------------------------- wire loads
xw_p1     p1          vss         cparasitic    c=50f
xw_p1b    p1b         vss         cparasitic    c=50f
xw_p1d    p1d         vss         cparasitic    c=50f
xw_p1db   p1db        vss         cparasitic    c=50f
xw_p2     p2          vss         cparasitic    c=50f
xw_p2b    p2b         vss         cparasitic    c=50f
xw_x4     x4          vss         cparasitic    c=50f
xw_x4b    x4b         vss         cparasitic    c=50f
xw_track  track       vss         cparasitic    c=50f
xw_trackb trackb      vss         cparasitic    c=50f

.ends segrid_clkgen
