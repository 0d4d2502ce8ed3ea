===================
segrid design notes
===================

1 Design failures
=================

Each failure met while the blocks were brought up is kept here with its cause
and its fix. Block figures come from the block's own testbench at the corner
named, on the schematic netlist.

1.1 OTA and bias
----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - DC gain 75.2 dB at ss_hot at the low end of the output swing, 1.2 dB
       over the 74 dB target.
     - The NMOS cascode had only 0.34 V across it with the output at 1.0 V.
     - Cascode widened from 24 um to 36 um for a lower vdsat, 78.2 dB.
   * - Flicker noise 32.9 uV from 1 Hz at ss_hot against the 30 uV budget.
     - A 60 um / 0.5 um input pair with short sinks and sources.
     - 72 um pair, sinks from 4 um to 5 um and PMOS sources from 2 um to 3 um
       long, 28.6 uV. Each OTA input is now 0.135 pF.
   * - In the loop benches the operating point left SP near 2.0 V and railed
       the outputs, and repeated operating points gave different levels.
     - Junction leakage of the off switches (10 fA to 1 pA) outweighs a
       1 TOhm tie, and ngspice accepts an unconverged operating point on such
       nodes.
     - Capacitor-only nodes are tied through 1e12 H, exact at DC, above
       6 TOhm from 1 Hz and noiseless. The ADC plates keep 1 TOhm resistors,
       since an inductor there pinned the outputs to VOCM in phase 2.
   * - A bisection of the CMFB tie level stalled 25 mV away from VOCM.
     - The outputs have a common-mode gain of some thousands from the CMFB
       node, which is more than the operating point's tolerances resolve.
     - A DC servo on the output common mode drives the tie, hidden from the
       AC runs by the inductor. The error is now below 1 uV.
   * - .noise rose as 1/f^2 below about 100 Hz and added 58 uV at ss_hot.
     - Junction shot noise of the switches integrates on the summing nodes
       and CS bottom plates, which a stationary .noise holds only by
       capacitors while the circuit resets them every period.
     - The noise bench sums the spectra source by source and prints the
       junction shot part apart.
   * - A transient ignored its .ic lines and gmin stepping failed.
     - The clocks started with P1 and P2 both low, so every switch was open at
       the operating point.
     - Benches start in phase 1 with the ADC plates also set.
   * - With the CMFB node started at 0 V or at VDD, ``settle_forced`` at
       ss_cold railed the outputs for 2 and 6 periods, and no step of the
       first two judged periods settled.
     - The cmfb gates (two 14.4 um / 5 um devices, about 0.57 pF) and a
       permanent 50 fF sense pair held the node's charge, and each half
       period a 50 fF refresh bank removed only a tenth of the error.
     - The permanent sense pair is gone, so the two banks take turns as the
       sense capacitors, now 75 fF each. The cmfb devices are 2.3 um / 2 um at
       a tenth of the sink current, and the sinks grew from 15 to 18 units.
       The cmfb node now holds about 40 fF against a 150 fF bank, and both
       starts settle in 0.346 us at ss_cold, against 0.346 us from the stated
       start (``signoff sim signoff/segrid.toml settle_forced --corner
       ss_cold``, schematic).
   * - After that change the operating point of the fixed CMFB tie in phase 1
       did not converge at ss_hot in ``loop_x16``, ``loop_x4`` and ``noise``.
     - With the outputs shorted and the tie fixed, the outputs rail, and
       ngspice's gmin and source stepping both failed.
     - The fixed tie, which is printed for comparison only, is solved in
       phase 2 alone.
   * - The searched phase-1 operating point of ``loop_x16`` and ``noise`` at
       ff_cold came from ngspice's transient fallback, with the CMFB tie at
       0 V, the 1e12 H tie carrying 0.98 V and the outputs 0.84 V low, and
       its common-mode margin of 83.6 deg was read there.
     - Newton failed with the default gmin of 1e-12 S, and the transient
       fallback cannot settle a 1e12 H tie.
     - The loop benches set gmin to 1e-15 S. The operating point converges
       at every corner in both phases, and the margin is 84.3 deg.
   * - Sample 4 of the mismatch run of ``gain`` stopped at its first time
       point with the reference node at -2e14 V.
     - The operating point of the stated start ran away on vbn, the
       reference node behind a 60 kOhm resistor.
     - The stated start gives node guesses (.nodeset) for the bias nodes.
   * - In the 30 mismatch draws of ``gain`` at tt the output common mode
       lay between -62.0 mV and +56.4 mV of VDD/2 (cm_err_mv, sigma
       24.6 mV) and stayed there in every period (``signoff sim
       signoff/segrid.toml gain --corner tt -j 3``, schematic).
     - The switched CMFB holds the outputs at VOCM plus the difference
       between the cmfb level that the fold currents need and VBCM. The cmfb
       devices carried a tenth of each fold (10 uA), so a current error in
       the bias copies needed tens of millivolts on cmfb. An operating point
       with the servo of the loop benches, each device's threshold moved by
       its own sigma in turn (one-off ngspice decks, not kept, schematic,
       tt), put 13.1 mV on the NMOS copy that sets every PMOS current and
       7.4 mV on its PMOS diode. In 100 draws of that operating point cmfb
       sat 16.8 mV sigma away from VBCM, and the VOCM divider of two
       0.5 um x 85 um rhigh added 10.1 mV sigma of its own.
     - The cmfb devices carry a quarter of each fold (5.75 um / 2 um at
       25 uA, 34 fF of gate each), and the sinks fall from 18 to 15 units.
       They keep the unit's current density, so VBCM is still vbn. The NMOS
       copy and its diode run at 20 uA on twice the units, and the divider
       resistors are 2 um x 340 um. The same 100 draws give 4.7 mV and
       2.3 mV sigma. The 30 draws of ``gain`` now lie between -12.8 mV
       and +13.3 mV (sigma 5.9 mV, same command), with gain errors of
       -0.50% to -0.12% at x16 (sigma 0.097%) and -0.26% to +0.03% at x4.
       The cmfb node holds about 80 fF against the 150 fF bank.
       ``settle_forced`` at ss_cold stays at 0.344 us, the lowest
       common-mode margin of ``loop_x16`` falls from 83.8 to 73.9 deg (both
       at ss_hot), and the supply current at tt rises from 0.273 mA to
       0.284 mA.

   * - At ff, 3.6 V, 85 C with best-case passives (ff_hot_high) the phase-1
       operating point of the loop benches stopped with "timestep too
       small, trouble with node inp" from most starts, and in every run of
       the model bench. The deck then printed phase 2's level as phase 1's.
     - The ADC top plates float in phase 1 and were held only by 1 TOhm to
       VOCM. The leakage of the off switches held them 0.57 V above VOCM,
       and gmin stepping, source stepping and the transient fallback all
       failed on these nearly floating nodes.
     - Each top plate is tied to VOCM through 1e12 H in series with a
       resistor of 1 Ohm in phase 1 and 1 TOhm in phase 2, where the closed
       switch must not pin the outputs. Every analysis of the loop, OTA and
       transient decks is followed by a test of sim_status that stops the
       run with an error, and the model bench refuses any log that reports
       a failed analysis. At ff_hot_high the margins are 91.6 deg
       (pm_dm_x16) and 74.8 deg (pm_cm_x16) and the input noise at x16 is
       126.1 uV (``signoff sim sweeps/crossings.toml loop_x16 noise
       --corner ff_hot_high``, schematic array). The figures at the four
       sign-off corners did not move.
   * - The plain input-referred offset had a sigma of 2.68 mV at x16 and
       3.28 mV at x4 in the 30 draws of ``gain`` at tt (schematic array),
       and the worst x16 draw was -6.83 mV, 109 mV at the output.
     - The kit draws a 3 nm length mismatch for each device whatever its
       area. On the 0.5 um input pair it gave 1.80 mV, more than the pair's
       threshold mismatch (1.31 mV). The OTA's cmfb devices (0.70 mV) and
       the folding sinks (0.48 mV) came next, and the array, CMFB, bias
       generator and ADC load together gave under 0.03 mV. Each device was
       shifted by one kit sigma of threshold, current factor and length in
       turn, and the rest were run together with mm_ok=0 on the OTA.
     - The input pair is 1 um long at the same 72 um. The same 30 draws
       give 2.15 mV at x16 and 2.56 mV at x4, and the worst x16 output
       offset is 82 mV. Settling at ss_hot rose from 0.384 us to 0.545 us
       and the noise from 115.6 uV to 120.0 uV (schematic array). The
       largest term left is the cmfb device pair, about 1.0 mV, whose gates
       are the memory of the switched CMFB, so more area there would slow
       the common-mode refresh.

   * - The untrimmed x16 gain error ran from -0.294 % to -0.336 % over the
       corners, with the output at the CLK edge 0.35 % to 0.39 % short
       (``signoff sim signoff/segrid.toml gain --corner ss_cold,ss_hot
       --samples 0``, extracted array). The x16 loop gain was 49.1 dB at
       ss_cold.
     - An OTA gain of 80.7 dB at ss_cold against a feedback factor of about
       1/38. An operating point of the OTA with its bias and a DC servo on
       each input (one-off ngspice deck, not kept, schematic) put the NMOS
       side at 17 MOhm (cascode gm*ro of 100 on a 172 kOhm fold) against
       456 MOhm on the PMOS side.
     - First, longer devices alone in the same deck. NMOS cascodes 3 um,
       PMOS cascodes 2.4 um and cmfb devices 5 um long gave 91.6 dB at
       ss_cold and 90.8 dB at ss_hot, and a fold level raised to 0.61 V
       gave 93.4 dB and 92.6 dB, but 91.4 dB at ss_hot over the +-0.8 V
       swing, where the fold sat at 0.79 V. The 98 dB that 0.1 % needs was
       out of reach, and the 5 um cmfb gates would have put about 0.4 pF on
       the CMFB node against its 150 fF bank. The NMOS cascodes were then
       gain-boosted (next rows).
   * - The first booster, a PMOS pair of 2 um / 4 um with its bulks on its
       sources and an NMOS mirror, gave only 31 dB, and its output device had
       107 mV of vds - vdsat at ss_cold (same one-off deck).
     - The booster's output sits a cascode gate-source voltage above the
       fold, which is only about 0.1 V below the pair's sources when the
       pair's threshold equals the cascode's.
     - The pair's bulks go to VDD, which raises their threshold, and the
       pair is 5 um / 4 um. The margin is 340 mV at ss_cold and the OTA
       gain 114.5 dB.
   * - The booster loop's margin was 58.7 deg at tt, with the phase 135 deg
       down at 45.5 MHz (``signoff sim signoff/segrid.toml booster --corner
       tt``, extracted array).
     - The 4 um pair and mirror put their own poles near the folding pole.
     - Mirror 2 um / 2 um and pair 2.5 um / 2 um, with a 5 um cap_cmim on
       the booster output. The margin is 79.6 deg to 81.5 deg over the
       corners, the crossover 22 MHz to 32 MHz (3.7 to 4.0 times the x4
       loop's) and the folding pole 134 MHz to 162 MHz (``signoff sim
       signoff/segrid.toml booster``, every corner). In the one-off deck the
       OTA gain is 108.4 dB to 112.5 dB.
   * - With the boosters the operating points of the loop benches at
       ss_cold failed dynamic gmin, true gmin and source stepping, and came
       from ngspice's transient fallback. With a 6 um booster capacitor the
       fallback failed too ("timestep too small").
     - The boosters' high gain around the cascodes leaves Newton without a
       start near the solution.
     - The loop circuit and the stated start of the transient benches give
       node guesses for VFOLD, the fold nodes and the cascode gates, and
       every operating point converges by dynamic gmin stepping.
   * - With the boosters, ``startup`` stopped at the crossing ff_cold_wcs
       with the time step at 1.25e-20 s at 2.41 us ("trouble with node
       clk_src", ``make crossings``), where VDD is 0.87 V on its ramp.
     - Every node is deep in subthreshold on the ramp, and the 100 GOhm
       shunt that had conditioned the matrix no longer did with the boosters'
       nodes.
     - The bench's shunt is 10 GOhm, 100 pA at 1 V. Start-up is 12 us at the
       four sign-off corners and the four crossings (``signoff sim
       signoff/segrid.toml startup`` and ``signoff sim sweeps/crossings.toml
       startup`` at each).
   * - With the boosters, ``gain_error_x16_held`` missed its 0.1 % at three
       crossings (``make crossings``): +0.177 % at ff_hot_low, +0.126 % at
       ff_hot_high and +0.114 % at ss_hot_bcs, against at most +0.089 % at
       the sign-off corners.
     - The output at the CLK edge is within 0.003 % of the ideal gain
       there. The ADC's own switches move the held charge by the rest: in a
       probe of the gain bench at ff_hot_low (not kept) the bottom plates
       were kicked to -0.27 V and -0.10 V as TRACK fell, and the held
       difference grew by 1.2 mV within 4 ns and 0.3 mV more before the
       read. Before the boosters the OTA's -0.3 % hid this part.
     - Not mended. The crossings are outside CI, and the miss is listed in
       ``signoff/pending`` with its figures.

1.2 Clock generator
-------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - P1B fell in 3.1 ns with 0.29 ns of skew at tt.
     - Weak series PMOS in the non-overlap NOR fed a slow ramp into the
       complement split.
     - Strong NOR gates, with the delay moved into the feedback path as a slow
       inverter on a MIM load.
   * - TRACK fell only 0.55 ns before P2 at tt.
     - Both came from the same CLK edge through the same depth of logic.
     - Phase 2 is ended by a slow copy of CLK (PMOS 8 um long), 2.06 ns at
       ff_cold.
   * - P1D and P1DB made through matched slow inverters skewed by 0.72 ns.
     - The turn-off edge of each half was set by a different device type.
     - One delay path, sharpened, then the split matched by a transmission
       gate, at most 0.06 ns.
   * - Non-overlap 4.8 ns and P1D delay 1.82 ns at ff_cold, under the 5 ns
       and 2 ns limits.
     - The delay loads were sized at tt.
     - Larger MIM loads, 19 fF more on the P1D delay node and longer devices
       in the break-before-make stage.
   * - 4 of the 30 mismatch draws of ``gain`` at the crossing corner
       ff_cold_wcs stopped at a falling CLK edge with "timestep too small" on
       the CLK inverter output (``make crossings``, schematic), 3 of 30 with
       the phase guesses of ``benches/initial_state.inc``. Open.
     - The 8 um PMOS of the slow CLK copy is driven by that inverter. Its gate
       charge kicks the small CLKD node 0.5 V above VDD as CLK falls. The
       extremes of every node of the block, run alone with 0.35 pF on each
       phase (a one-off ngspice deck, not kept, schematic, tt), also put the
       node between the two 6 um NMOS of the break-before-make NAND at
       8.6 V: long-channel devices driven by fast gates move a channel charge
       that is large against the small nodes around them.
     - Three attempts, each reverted; the clock generator is the first one
       and the item stays in ``signoff/pending``. (1) Every slow edge an RC
       of rhigh and cap_cmim behind a minimum switch: nodes within 0.36 V of
       the rails, but the operating point of ``range`` and ``capture`` at
       ff_cold failed, gmin and source stepping ending in NaN after the
       kit's resistor model warned of a terminal voltage past its vmax.
       (2) Every slow edge a starved inverter into cap_cmim, the long
       device's gate at a rail: nodes within 0.2 V of the rails and all 30
       draws run, but ``startup`` stopped at tt in CI. (3) The same with the
       CLK copy a 4 um PMOS driven from CLKB into 10 fF: the first 3 us of
       the ramp at ff_cold_wcs stopped ngspice in 13 of 48 runs whose clock
       driver was widened in 0.01 um steps (8 of 48 with the first NANDs, 9
       with the first delays, 6 with the first CLK copy), each time while
       the range flip-flop resolved from its power-up state at 0.83 V. The
       first clock generator stopped in none of the 48. Closed by the chains
       of short inverters two rows below.
   * - One of 144 mismatch draws at tt failed its operating point with
       attempt (2) above: gmin and source stepping ended in NaN after the
       kit's resistor model warned of a terminal voltage past its vmax.
     - Newton steps from no guess for the clock generator.
     - ``benches/initial_state.inc`` states the phases at the start (CLK
       high) as node guesses. With them the operating point of draws 1 to 144
       at tt converged with that clock generator (a one-off ngspice loop over
       seeds, not kept).
   * - The first cut's long-channel delays (8 um PMOS of the CLK copy, 10 um
       NMOS of P2 and P1D late, 6 um PMOS of P1D, 6 um NMOS stacks of the
       break-before-make NANDs) took x4_stack 5.3 V above VDD and CLKD
       0.59 V above VDD in ``range`` at tt, and stopped ngspice in 3 of 30
       draws of ``gain`` at ff_cold_wcs.
     - A long device driven by a fast gate moves a channel charge that is
       large against the small nodes around it, and a floating stack node
       keeps what it is given.
     - Every delay is a chain of short inverters (0.6 um wide, 0.45 um and
       0.40 um long) into cap_cmim loads, then a restoring inverter: CLK copy
       2 x 152 fF, P2 to P1 4 x 218 fF, P1D 3 x 152 fF, P1D to P2
       2 x 218 fF, break-before-make 3 x 79 fF a side. No device of the
       block is longer than 0.45 um. ``range.clkgen_excursion_mv`` is at
       most 161.2 mV over the four corners (ff_cold, ``signoff run
       signoff/segrid.toml -j 8`` in CI, schematic) and 156.6 mV over the
       three crossings (ff_hot_low, ``make crossings``, schematic), where all
       30 draws of ``gain`` at ff_cold_wcs ran.
   * - First sizing of the chains (P2 to P1 4 x 152 fF, P1D 3 x 110 fF, P1D
       to P2 2 x 152 fF, CLK copy 2 x 79 fF, break-before-make 1 x 152 fF):
       P2 to P1 non-overlap 4.86 ns at ff_cold, under the 5 ns limit, with
       P1 to P2 at 5.35 ns, TRACK 0.99 ns before P2 and a 0.8 ns
       break-before-make gap there.
     - The loads were sized from a stage delay of about 1 ns at tt; a stage
       is 2.4 times faster at ff_cold than at ss_hot.
     - 218 fF in the P2 to P1 and P1D to P2 chains, 152 fF in the P1D chain
       and the CLK copy, three 79 fF stages in the break-before-make stage:
       6.72 ns and 7.17 ns at ff_cold, at most 17.6 ns at ss_hot, TRACK
       2.0 ns before P2 and a 1.75 ns gap at ff_cold.
   * - With the delayed input at the bottom of each break-before-make NAND
       stack, x4_stack went 279 mV below VSS at tt.
     - The bottom device turned off last, with the top one already off, so
       the stack node floated while its channel charge was shared onto it.
     - The delayed input drives the top device and the range the bottom one,
       which turns off first while the top still ties the node to the output:
       75 mV below VSS at ff_cold.
   * - The operating point of ``capture``, which runs the block alone with no
       node guesses, failed at tt: gmin stepping, source stepping and the
       transient operating point all stopped.
     - The delay chains lengthen the loop through both non-overlap NORs,
       which is positive feedback, to 16 gates, and only CLKD, three stages
       from CLKB, breaks it at DC. The continuation loses the solution.
     - ``capture.sp`` states the phase-1 level of every node of the block as a
       guess (.nodeset), as ``benches/initial_state.inc`` does for the whole
       circuit. The operating point then converges at the first Newton step,
       and the window is 0.25 ns at every corner and crossing.

1.3 Capacitor array
-------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - The x16 ratio error reached -0.36% with the Metal5 shield cut to strips
       under the Metal4 tracks.
     - Fringe from the Metal4 edges reached the unshielded TopMetal1 track,
       162 aF to OUTP.
     - A full Metal5 floor. The rule check now needs the shield to span both
       wires and catches the strip version.
   * - Differential summing-node parasitic of 181 fF, 41 fF of it from SP to
       SN.
     - 5.8 um pads, and SP beside SN in every channel.
     - 2.4 um by 2.0 um pads, SP and SN on the outer tracks.
   * - 5.1 mV output offset with an ideal amplifier.
     - The header bus order left SN 9.3 fF heavier than SP, so a common-mode
       step became differential.
     - Bus order cfbp_top, cfbn_top, sp, sn, 0.2 fF apart.
   * - The sg13_hv PMOS does not conduct below about 1.2 V.
     - The device's threshold.
     - PMOS halves at minimum width where a switch sits at 0 V or VICM, and
       the output-side CFB switch sized on its PMOS.
   * - The first drawing had no Via3 between each bottom-plate exit and its
       header bus.
     - The plan ended each Metal4 exit on its bus's centre line, an overlap
       of 0.15 um, which is smaller than a cut with its enclosure.
     - Each exit runs across the whole bus in the plan, so the estimator sees
       the wire that is drawn.
   * - A dummy's top plate could not leave its MIM on TopMetal1.
     - The kit's DRC deck keeps TopMetal1 0.6 um from a MIM, and the
       neighbouring units are 1.0 um apart.
     - The dummies' top plates are tied on TopMetal2 over the ring rows, the
       ring columns and the centre column, and join the VSS rails of the
       channels.

1.4 Whole circuit
-----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - Every sample in ``whole`` and both gains in ``gain`` read about 3% high
       at tt.
     - The samples were read from the ADC's 1 pF after its switch opened. The
       kit transmission gate of the ADC model injects charge that follows the
       output level, 3.4% of a 0.88 V output, and kicks the OTA output by
       10%.
     - The output is judged at the instant TRACK opens the ADC switch. The
       held value is printed beside it, since its error belongs to the ADC.
   * - A planted range flip-flop clocked from CLK left every output sample
       and the output hold until P1 unchanged.
     - With TRACK the ADC has sampled before the range moves, and the x4 units
       join in the non-overlap gap, so the slip shows only as range edges
       outside phase 1.
     - ``range`` checks that X4 and X4B move only while P1 is high.
   * - The first run of ``capture`` missed every GAIN pulse at tt, even at
       4 ns of setup and hold.
     - In the ngspice control language ``>`` in a ``let`` line redirects
       output to a file, so the comparison wrote a file and every capture was
       judged wrong. The flip-flop itself had taken every pulse.
     - The comparison uses ``gt``. The window is 0.25 ns or less at tt
       (``signoff sim signoff/segrid.toml capture --corner tt``, schematic).
   * - With the ADC model sampling on its bottom plate and the bottom switch
       driven straight from TRACK, ``gain`` read the held x16 gain 1.21% high
       (``signoff sim signoff/segrid.toml gain --corner tt``, schematic).
     - TRACK ramps slowly into its 0.15 pF load, so the bottom NMOS and the
       top-plate gate opened together and the top gate's channel charge still
       reached the capacitor.
     - The ADC model squares TRACK in its own inverters. The bottom switch
       opens from the second inverter and the top gate four inverter delays
       later, and the benches judge the charge held (top plate less bottom
       plate) rather than the output at the TRACK edge.
   * - The held value of a 1 V step in ``settle`` stood about 1 mV above the
       output at the CLK edge at tt (schematic).
     - The top gate's channel charge kicks the floating bottom-plate island
       (the n side to -0.38 V). About 0.8 mV comes through the bottom
       switch's junction capacitance and 0.2 mV from its subthreshold leakage
       in the 40 ns before the value is read.
     - The top gate was cut to a 2 um NMOS and a 4 um PMOS. The remaining
       0.1% belongs to the ADC model and is printed as ``edge_err_fs_pct``
       beside the held figure.
   * - In CI's ``signoff run`` (schematic) ``startup`` at ff_cold stopped
       ngspice at 2.385 us, VDD 0.86 V, with "timestep too small" at the
       bench's clock driver output. Every node was moving smoothly, by at
       most 0.4 mV a step, and the same deck ran through with a 5 ns or a
       20 ns largest step.
     - Along the ramp every device is deep in subthreshold and each node
       hangs on junction leakage, so the matrix is near singular and a
       chance step sequence fails to converge.
     - ``startup`` puts a 1 Tohm shunt from each node to ground (``.option
       rshunt=1e12``, 1 pA at 1 V). The first good sample at ff_cold is
       sample 5, 12 us, 0.116 %FS, as with the 5 ns step
       (``signoff sim signoff/segrid.toml startup --corner ff_cold``).
   * - With the chop flip-flops added, ``startup`` stopped again with
       "timestep too small" at the clock driver output, at 2.014 us at
       ff_cold (VDD 0.73 V) and, with a 100 Gohm shunt alone, at 2.55 us
       at tt. More Newton iterations per step (itl4=100) did not help.
     - The bench's clock inverter, on the ramping supply, took a 3.3 V
       pulse at its input, so each falling edge kicked its 0.7 V output
       through the gate overlap, and the extra flip-flop gates on CLK left
       less margin on that node.
     - The inverter's input swings with the ramping supply, as it would from
       on-chip logic, and the shunt is 100 Gohm (10 pA at 1 V, 10 uV in a
       microsecond on 1 pF). The first good sample is sample 5, 12 us, at
       every corner (``signoff sim signoff/segrid.toml startup --corner
       tt,ss_cold,ss_hot,ff_cold``, extracted array).

1.5 Real-number model
---------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - The first run of ``segrid_stage_tb`` failed ``no_unknown`` at one
       rising CLK edge in 16440, the first after a reset, while every output
       printed at that instant was 0 or 1 and every real was finite.
     - In Icarus Verilog 13 ``$isunknown`` of a concatenation of three or
       more one-bit variables can return 1 with every bit known: a three-bit
       test returns 1 for 111 and for 000, a two-bit test 0.
     - The testbench, the driver and the model compare each bit with
       ``=== 1'b0`` and ``=== 1'b1`` and never call ``$isunknown`` on a
       concatenation (``make model-test``).
   * - With the NMOS cascode gates of the OTA tied to VBN, the model's x16
       gain read 15.210 against the transistors' 15.258, an agreement of
       -0.310 % at tt, outside the 0.2 % that a slip in a modelled block
       should keep.
     - The slipped OTA costs the switched CMFB its loop gain, and the output
       common mode sits 133 mV above VOCM in the transient, where the OTA's
       gain is 0.3 dB higher. The OTA sweep and the loop benches held the
       common mode at VOCM.
     - The model bench runs the transistor gain bench first and simulates
       the OTA and the loop at the mean output common mode of its samples:
       -0.139 % at tt and -0.166 % at ss_hot with the slip, and -0.080 % at
       tt without it (``signoff sim signoff/segrid.toml model --corner tt``,
       extracted array).
   * - The THD of the noisy model record moved between two noise seeds by
       1.3 dB at x16 and 1.4 dB at x4 with 131072 samples, and by 2.5 dB at
       x16 with 262144 samples (tt).
     - The model's noise in a harmonic bin is a quarter of the x16 third
       harmonic, and it adds to the harmonic as an amplitude with a random
       phase, so it moves the sum either way.
     - The bench prints both seeds and a noiseless THD beside them. ``make
       model-records`` runs records of 2^21 samples, where the two seeds
       agree within 0.1 dB.
   * - At the crossing ff_hot_low the model's x16 gain agreed with the
       transistors' within -0.2017 %, 0.002 % outside its 0.2 %, after the
       input pair was lengthened (``make crossings``, extracted array). The
       sign-off corners give -0.032 % to -0.130 %.
     - The model's feedback factor is the loop gain times the OTA sweep's
       first coefficient, about half of CF over the summing node's
       capacitance, so its slew rate is too high and the agreement drifts
       with the OTA's bandwidth.
     - Not mended yet. The feedback factor is to be taken from the loop and
       the array with the model's chopped mode, and the miss is listed in
       signoff/pending until then.

1.6 Chopped input
-----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - The first offset bench read its two held samples to 1 uV steps, so
       the 20 uV case read back as 19.9375 uV at tt.
     - A measure keeps seven digits, and each plate of the ADC sits near
       1.65 V, so the difference of four measured plates was quantized to
       1 uV at the output.
     - The held charge is formed as one differential vector before it is
       measured, which resolves far below 1 nV. The known case then reads
       back 20.07 uV at tt (``signoff sim signoff/segrid.toml offset_known
       --corner tt``, extracted array).
   * - In the first chopped whole run every sample was judged against an
       ideal of zero or of the wrong sign.
     - ngspice's ``compose ... values 1 1 -1`` reads ``1 -1`` as an
       expression, so the sign vector came out as 1, 0, 1 and so on.
     - The deck composes the cross state as 0 and 1 and forms the sign as
       1 - 2 x cross. Every sample of ``whole_chop`` at tt is within
       0.14 %FS of its signed ideal.
   * - The planted fault that clocks the chop flip-flop from P2 failed its
       row only because the measures found no edge.
     - The selector lines then move at the rising edge of P2, half a period
       before the window that the range bench searched from P1 rising.
     - The chop edges are searched from the amplify phase before, so such a
       line gives a margin of about -1000 ns at tt and a design whose lines
       stay inside phase 1 still gives 0.61 ns (``signoff sim
       signoff/segrid.toml range --corner tt``).


1.7 Drawn OTA, boosters and CMFB
--------------------------------

Each failure below was met while drawing the block, and its check is the
block's configuration (``signoff run signoff/segrid_ota.toml`` or
``signoff/segrid_cmfb.toml``) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - 24 NW.e1 errors around the OTA's ntap1 rings.
     - The NWell enclosed each N+ tie by 0.24 um, and a tie inside
       ThickGateOx needs 0.62 um.
     - 0.62 um of NWell beyond every ntap1 ring, and 2.6 um between NWells
       of different nets (the pair's well on tail and the VDD wells), which
       also keeps NBL.c and NBL.d.
   * - 12 NBL.b errors at the corners of the OTA's ntap1 rings.
     - The side pieces stopped 0.5 um from the top and bottom pieces, so
       their nBuLay left a 0.02 um notch at each corner.
     - 0.3 um between the pieces, so that the nBuLay regions overlap.
   * - The first drawn OTA passed DRC and LVS, but its extraction gave foldp
       81 fF and foldn 65 fF, with 40 fF between them.
     - Adjacent p and n tracks had different neighbours.
     - A shield track on a ring net on both sides of every differential
       track, and equal spans for each pair: foldp 95.3 fF, foldn 94.7 fF,
       2.6 fF between them (``signoff extract signoff/segrid_ota.toml
       segrid_ota``).
   * - LU.b missed in the OTA, 21.8 um against 20 um (``make rules``).
     - The NMOS group grew taller with the shield tracks.
     - The NMOS in two ptap1 rings.
   * - LVS refused the OTA's second VSS ring, which reached the rest of its
       net only through the substrate.
     - The split left the two rings apart.
     - Metal1 across the 0.6 um between the rings.
   * - TGO.a at the booster's ptap1 ring.
     - The ring sat on the cell edge, where the thick oxide ended.
     - The ring 0.3 um inside the edge.
   * - pSD.b in the booster's pair row.
     - pmosHV PCells 0.6 um apart leave 0.24 um gaps in their pSD.
     - One pSD box over the whole row.
   * - M3.c1 at the booster's gate port and M1.b at its ring corners.
     - A Via2 at the very end of a Metal3 line, and a Metal1 frame inset
       0.16 um against the PCell's own Metal1 (0.08 um).
     - Every port line runs 0.15 um past its via, and the frame follows each
       tap PCell's inset (ptap1 0.08 um, ntap1 0.03 um).
   * - 24 Cnt.b errors at the CMFB's ntap1 ring corners.
     - The tap PCell centres its contacts along a side, so for some lengths
       (3.4 um) the end contact sits 0.09 um from the end, within 0.18 um of
       the corner piece's contacts.
     - Each side is lengthened in 0.05 um steps until its end contact sits
       0.13 um in, and the pieces abut.
   * - The first drawn CMFB read 8.8 mV to 13.2 mV in its own row
       (``cmfb_sense_error``, at most 10 mV), against 4.2 mV to 7.0 mV on
       its schematic.
     - A top plate moves from VBCM to cmfb with no net charge, so the sensed
       level is the output common mode's distance from VOCM times
       Cs/(Cs + Cp), with Cs the 150 fF bank. The first drawing crossed the
       two top plates and ran them over the switch rows, about 13 fF of Cp
       on atop, so the ratio was 0.91.
     - The capacitors in a row A B B A, each bank's two plates joined on
       TopMetal2 without crossing the other bank, and each bank's switch
       group on its own side of the row with the top-plate switches at the
       centre. Cp fell to about 5 fF on atop and 4 fF on btop, and the row
       reads 5.6 mV to 8.7 mV (ff_cold). A first try of that order, with the
       TopMetal2 bars 6.3 um apart, still coupled the two top plates by
       0.22 fF within Magic's 8 um side halo, and read 9.2 mV at ff_cold.
   * - LVS split btop in two in the redrawn CMFB, and NW.e1 and TM1.b failed.
     - A TopMetal2 drop stopped short of its landing, the well margin was
       0.60 um against 0.62 um, and bank b's landing sat 1.64 um from its pads.
     - The drop runs past its landing, the well margin is 0.65 um, and bank
       b's track moved to 6.1 um from the row's centre line.
   * - The planted slow booster (a 100 um capacitor in place of 5 um) drew a
       capacitor over the whole booster.
     - The booster's drawing places its capacitor in a fixed slot beside the
       mirror.
     - The drawing refuses a capacitor that does not fit the slot, and the
       planted fault hangs its capacitor on the booster outputs in the top
       cell. It still passes ``settling_x16`` (0.709 us) and fails
       ``settling_long_phase`` (+0.243 %) at ss_hot (``signoff sim
       signoff/segrid.toml settle_long settle --corner ss_hot`` on a patched
       copy, schematic OTA).
   * - The device margins of the bias bench stopped with the OTA extracted.
     - The bench probed each device by its schematic name, and an extracted
       block's devices are renumbered and drawn in parallel pieces.
     - The bench prints ngspice's ``show`` table and ``benches/device_op.py``
       names each piece by the schematic device with its gate, bulk, length
       and channel nets. ``show`` cuts names to 21 characters, which keeps
       a top-level block and its device whole, and a cut device name stops
       the script.
   * - With the drawn OTA in every bench, the sign-off's spec stage took
       1209 s against 899 s, and ``startup`` stopped at about 2.0 us at tt
       and ff_cold with "Timestep too small" at the clock source's node
       (CI run on the per-finger netlists).
     - Magic writes each finger as a device of its own: 98 MOS devices in
       the OTA where the schematic has 13, and 9 in each booster where it has
       5. A transient costs about the same for each device, and the larger
       matrix took a step the smaller one did not.
     - ``layout/merge_fingers.py`` joins the fingers that share gate, bulk,
       length and channel nets into one device with the summed width,
       junction areas and perimeters and ng set to their count, drops the
       tied dummies and copies every parasitic capacitor, and
       ``signoff/segrid.toml`` names the joined netlists as the OTA's and
       boosters' extraction. The gain bench at tt runs in 46 s against
       73 s, and ``startup`` passes at tt and ff_cold in 12 us
       (``signoff sim signoff/segrid.toml startup --corner tt`` and
       ``--corner ff_cold``, extracted). The failing step was not traced
       further than the matrix. The per-finger netlist is still the one
       that ``signoff/segrid_ota.toml`` simulates. A joined device draws
       one mismatch sample where its fingers drew one each, as on the
       schematic: the offset sigma of 30 draws at tt is 1.96 mV at x16 and
       2.40 mV at x4 on the joined netlist against 1.87 mV and 2.28 mV on
       the per-finger one (``signoff sim signoff/segrid.toml gain --corner
       tt``).

1.8 Third range
---------------

Each failure below was met while building the x8 range. The array's checks
are ``signoff run signoff/segrid_array.toml``, ``make rules`` and ``make
compare`` unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - The assignment found no placement of the split banks on the 5 by 9
       core.
     - With the single units of CFA and CFB both on the centre row, two of
       the four column pairs held an odd count of sampling units, which no
       placement with exact centroids on four channels can absorb.
     - A 7 by 7 core with the channels at gaps 1, 2, 5 and 6 and one spare
       dummy in each half. The array and its header grow from 14.0k um2 to
       17.3k um2, where a 5 by 9 core would have needed six channels of
       equal width (about 21k um2).
   * - Slt.c.M5 in the header, a Metal5 shield wider than 30 um without a
       slit.
     - Six top-plate and eight bottom-plate buses under one shield.
     - The shield is cut in two between two range buses, and each piece is
       tied to the ring at both ends.
   * - The summing-node rule of the drawing failed at the first cut.
     - The cut lay under the buses and let sp and sn run beside the
       bottom-plate buses.
     - The cut moved between two buses that are not summing nodes.
   * - The comparison found dummies on a net of no name, while LVS passed.
     - The upper shield piece, the channel floors and the rails floated, and
       LVS drops the tied dummies and ignores a floating net without
       devices.
     - Each shield piece is tied to the ring at both ends.
   * - LVS mismatch and a singular operating point in the ratio bench.
     - The spare core dummies were not connected.
     - They are bridged on Metal5 and TopMetal2 to the centre column.
   * - A TopVia2 outside its strap, found by a pytest case of the drawing
       and not by DRC.
     - The first strap was too short.
     - The strap reaches past the via.
   * - The estimate read about 2 % low on the summing nodes and up to 5 %
       off on the gate lines once it covered the switch row.
     - Magic rounds sidewall distances to 0.01 um, counts the gate over the
       channel as capacitance to the substrate, puts no fringe on a poly
       edge against diffusion, and lets the MIM shield fringe.
     - The estimator follows all four, checked against new reference cases
       extracted by Magic. Every net's load to VSS is within 0.26 % of
       Magic except vdd (+2.03 %, a contacted tap strip reads 1.06 aF/um
       less in Magic).
   * - The ratio bench's own test circuit showed no range change.
     - ngspice's ``sw`` switches stayed open in .ac after ``alter``.
     - Conductance switches in the test case.
   * - The clock generator went 0.44 V below VSS in the range bench at tt
       (``clkgen_excursion`` 437 mV against 400 mV), at the stack node of a
       NAND that decoded CFC's bit.
     - Both captured bits fell within about 80 ps at one CLK edge (x4 as 00
       to x16 as 11), and the NAND's series node floats on a few
       femtofarads. 5 fF on both nodes still left 352 mV.
     - CFC's bit is a pull-up while GAIN1 is high and GAIN0 through a
       transmission gate otherwise, which has no stack node. The excursion
       is 168 mV at tt.
   * - ``range_in_phase1`` read -1000 ns at ff_hot_high, on a line whose
       waveform stayed within 0.12 mV of its level.
     - A measure keeps seven digits, about 10 ps at 12 us, and the window
       that checks a line's level after its last edge started on a time
       point just short of the crossing.
     - The window opens 0.1 ns after the last edge, with a test case of a
       crossing read to seven digits.
   * - The whole-circuit bench read 0.31 %FS in every x16 sample at tt
       (0.10 %FS before the split banks), and the gain bench's x16 offset
       moved from -0.06 mV to -0.39 mV.
     - P1B coupled 121 aF onto sp and 10 aF onto sn. The switch row's top
       columns were listed in mirrored order while the devices are not
       mirrored, so the sp drain riser of CFB's top switch ran 4 um beside
       the P1B gate riser of sp's reset switch. P1B's 3.3 V step then put
       0.4 fC on sp alone, 0.4 mV at the input.
     - A column order that puts a CFC top-plate switch right of each
       summing-node reset switch, found by a search on the estimator that
       also keeps the summing nodes' common-mode loads balanced. Every
       clocked line (P1, P1B, P1D, P1DB, P2, P2B) now couples equally onto
       sp and sn in Magic's extraction, the row's tables carry that as a
       rule of at most 2 aF that the estimator checks, and the x16 offset is
       -0.03 mV and the whole-circuit error 0.049 %FS at tt (``signoff sim
       signoff/segrid.toml gain whole --corner tt``, extracted array).
   * - Two halves of the row drawn as copies of each other balanced the
       clocked lines but left sn's common-mode load 2 fF to 5.5 fF above
       sp's at x8 and x4.
     - The sn side's staircase lines ran about 20 um longer.
     - Set aside for the searched order above.
   * - The first sign-off with three ranges took 31 min 24 s of CI on 8
       cores, over the 30 minutes that CI is held to.
     - The x8 periods made every run of the gain bench 40 % longer, and the
       bench runs 30 mismatch draws at tt besides the four corners, so they
       cost about 730 CPU seconds, and the model bench repeats the gain
       bench at every corner and under a planted fault.
     - The x8 gain error has its own bench, ``gain_x8``, at the four
       corners without draws, and the gain bench is back to x16 and x4. The
       x8 offset is printed without draws. The start-up bench stops at the
       50 us that its row allows, where it ran to 60 us, and the capture
       bench, which runs two clock generators, takes a 4 ns step limit in
       place of 0.5 ns, with the same windows at every sign-off corner.
   * - ``startup`` stopped at tt and ff_cold near 2.0 us with the time step
       at 1e-20 s on the clock driver's output, in the CI run with three
       ranges. It had passed at tt on the same blocks an hour before, with
       the array's earlier switch-row order.
     - The bench drove CLK from an inverter of kit devices on the ramping
       supply, whose output is nearly undefined at 0.66 V of supply. The
       matrix took a step it could not recover from, as with the per-finger
       OTA. 50 fF on the driver's output and 20 ns input edges each left
       ff_cold failing.
     - CLK comes from a source that follows the supply, through the
       fixture's 100 ohm and pin load. ``startup`` gives 12 us at every
       corner (``signoff sim signoff/segrid.toml startup --corner
       tt,ff_cold`` and ``ss_cold,ss_hot`` on a copy, extracted blocks).

1.9 Continuous integration
--------------------------

The times below are those of ``.ci/run`` on a clean clone with an empty
HOME, 8 jobs, on the 8-core machine with no other job, and of single runs
of ``signoff sim signoff/segrid.toml BENCH --corner tt`` on copies, with the
extracted blocks.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Symptom
     - Cause
     - Fix
   * - CI took 32 min 53 s and 37 min 18 s on commit c43477f, which changed
       documents only after the 29 min 19 s run of ea92783, over the 30
       minutes that CI is held to, with every figure unchanged.
     - The machine ran the same decks slower from run to run (rows 1399 s
       and 1641 s). The start-up bench ran on to 50 us after its first
       good sample at 12 us, and the 30 us after 20 us cost about two
       thirds of it: 98 s to 20 us at tt beside one other run, against
       275 s to 302 s to 50 us in CI.
     - ``startup`` stops at 20 us once a sample is good and runs again to
       50 us only if none is; with the first stop at 6 us on a copy it ran
       on and gave the same 12 us at tt. Its four runs fell from 1157 s to
       402 s, but CI on dc6793c took 39 min 25 s, because the other jobs
       ran 10 % longer again, so CI time stays unmet (README, continuous
       integration). Two other cuts were tried at tt and set aside: the
       offset pair at reltol 1e-4 took about 45 s beside two other runs,
       against 60 s to 94 s for the offset runs in CI, and moved the
       residual of two mismatch draws by 0.16 uV and 0.19 uV; ``capture``
       with no step limit took 385 s, against 313 s with 4 ns at tt in CI.
