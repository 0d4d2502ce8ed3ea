====================
segrid design review
====================

1 Scope
=======

The plan of segrid was reviewed against the specification before design work
started, by readers who had no part in the plan and who worked concrete cases
through it by hand. A second reading of the plan added two cases on the ADC
interface and the range input. The signed-off design was read again before
the work beyond the specification, together with the plan for that work, and
added findings 18 to 26. The third range was worked through the same way,
with its logic's sequences, its loads and its CI time, and added findings
27 to 30. Every finding below changed the plan, the circuit or the
testbenches. No limit of the specification was eased.

Since the OTA, its boosters and the CMFB were drawn, every transistor test
named below runs on Magic's extraction of the array, the OTA, both boosters
and the CMFB, with only the bias generator and the clock generator simulated
from their schematics.

2 Findings
==========

The table gives each failing case, its severity, the fix and the test or run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The range flip-flop took GAIN at the rising CLK edge while P2 was still
       high, so the parked CFB joined the feedback path at the end of the
       amplify phase and a held 1 V output fell to 0.25 V.
     - high
     - The output flip-flop of the range logic is clocked by the rising edge
       of P1, and X4 and X4B switch break-before-make.
     - ``whole`` changes GAIN at the start of phase 1, in mid phase 2 and
       50 ns before a rising CLK edge at every corner. ``range`` checks that
       X4 and X4B move only while P1 is high (row ``range_in_phase1``), and
       the planted fault that clocks the flip-flop from CLK fails it.
   * - 2
     - The switched CMFB sense node has no DC path, so the transient benches
       started near a rail and settle and gain were judged on a railed
       amplifier.
     - high
     - Every transient bench but ``startup`` starts from a stated state
       (outputs, summing nodes, CMFB plates, range flip-flops), starts in
       phase 1, judges nothing in its first period and prints the output
       common-mode error of its first judged sample.
     - ``benches/initial_state.inc`` in ``whole``, ``settle``, ``gain``,
       ``range`` and ``supply``. ``settle_forced`` starts the CMFB node at
       0 V and at VDD at ss_cold, and both must settle with final values
       within 1% (row ``settling_cmfb_forced``). The first run of it railed
       the outputs for up to 6 periods, and the CMFB was changed so that its
       node holds little charge against the refresh bank.
   * - 3
     - A fixed 1 TOhm tie on the CMFB node leaves the common-mode loop open at
       DC, so the AC benches ran at a railed operating point.
     - high
     - The loop and noise benches find the tie level with a DC servo on the
       output common mode, behind a 1e12 H tie that the AC runs do not see,
       and print the operating point's common mode. The bias table gives
       vds - vdsat of every device by its schematic name, on the extracted
       OTA, boosters and CMFB. A 1 TOhm resistor tie lost to the switches'
       junction leakage, and a bisection stalled 25 mV away.
     - ``loop_x16``, ``loop_x4`` and ``noise`` print the fixed-tie common mode
       (about 1 V off) beside the searched one (under 1 uV), in both phases,
       at every corner.
   * - 4
     - With the ADC switch open in phase 1 each output carries about 0.2 pF,
       and the common-mode loop lost its margin there.
     - high
     - The common-mode loop is budgeted at its lightest load, and the ADC is
       modelled as 1 pF behind a kit transmission gate that tracks in phase 2.
     - ``loop_x16`` and ``loop_x4`` solve both phases and report the lower
       common-mode margin as ``pm_cm_deg``.
   * - 5
     - A summing-node route over an output wire adds about 0.16 fF of coupling
       per crossing, which is the whole routing budget at x16, and coupling to
       the other output moves the ratio the opposite way.
     - high
     - Summing nodes run on TopMetal1 and never cross or run beside an output
       or CFB net without Metal5 tied to VSS between. The estimator computes
       every net pair on both sides and the effective CF and CS.
     - The estimator's pytest cases (a single crossing, a crossing to the other
       output). ``make compare`` on Magic's extraction of the drawn array, the
       ``ratio`` bench on the extracted array alone, and ``gain`` with the
       extracted array in the whole circuit.
   * - 6
     - The noise estimate used 2kT/CS for the sampled term and noisy bias ties,
       and referred the noise by a near-zero phase-2 gain.
     - medium
     - The sampled term is 2kT(CS + CF + Cp)/CS^2 from the corner's measured
       summing-node load, the ties are noiseless and the output noise is
       referred by CS/CF.
     - ``tests/test_noise_total.py`` (113.9 uV and 99.4 uV). ``noise`` prints
       each part at every corner and the output noise with 1e12 H and 1e15 H
       ties, which stand in for 1 TOhm and 1 POhm.
   * - 7
     - The first set of benches would have taken about 60 minutes of CI on
       two cores.
     - medium
     - Benches start from a stated state, set a maximum time step and save only
       the nodes they measure.
     - CI times on 8 cores and with ``-j 2`` are recorded in the README.
   * - 8
     - segrid_cmfb had no vdd port, so its switches could not be transmission
       gates and an NMOS switch at a 2.0 V output had too little drive.
     - low
     - vdd is the first port of segrid_cmfb.
     - LVS of the drawn CMFB matches its schematic, vdd port included
       (``signoff run signoff/segrid_cmfb.toml``). The sense switches at full
       swing are shown by ``whole`` at ss_cold.
   * - 9
     - The top cell had no phase-2 port, so an ADC closing its switch at the
       falling CLK edge, before P1 opens, put its previous sample on the
       shorted outputs and about 9% of it remained in the next output.
     - high
     - segrid_clkgen drives a TRACK output (and TRACKB) that rises with P2 and
       falls at the rising CLK edge, before P2 falls. It is the ADC switch's
       control.
     - Every transient bench drives its ADC switch from TRACK. ``range``
       checks that TRACK rises after P1 falls and falls before P2 does (row
       ``adc_track_window``).
   * - 10
     - GAIN launched by the rising CLK edge raced the P1 edge that took it, so
       the range could act in one period at the slow corner and the next at
       the fast corner.
     - high
     - GAIN is taken at the falling CLK edge and passed to the P1 flip-flop,
       so a change made at a rising CLK edge acts from the next period.
       Setup and hold are stated to the falling CLK edge.
     - ``whole`` judges every sample against that latency at every corner,
       with changes 10 ns after a rising CLK edge, in mid phase 2 and 50 ns
       before a rising CLK edge. ``capture`` moves GAIN pulses of shrinking
       width across the falling CLK edge at every corner and finds the
       narrowest window that is still taken (row ``gain_capture_window``, at
       most 2 ns).

3 Review of the first cut
=========================

The first cut, with every transistor row met on the schematic at every
corner, was reviewed the same way. Its findings are given in the table below,
each with the test or run that covers it. Findings 13 and 14 concern the
real-number model, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The clock generator made its delays with 6 um to 10 um devices driven
       by fast gates. Their channel charge kicked CLKD 0.5 V above VDD and a
       break-before-make stack node to 8.6 V, and 3 of 30 mismatch draws of
       ``gain`` at ff_cold_wcs stopped ngspice at a falling CLK edge.
     - high
     - Every delay is a chain of short inverters (0.6 um wide, 0.45 um NMOS,
       0.40 um PMOS) into ``cap_cmim`` loads with a restoring inverter at its
       end, and the break-before-make NANDs take the delayed input on their
       top device. No device of the block is longer than 0.45 um.
     - ``range`` prints the largest excursion of any net of the clock
       generator beyond the rails (row ``clkgen_excursion``, at most 400 mV
       at every corner). ``make crossings`` runs all 30 draws of ``gain`` at
       ff_cold_wcs; the run is recorded in the README (Crossings of the
       ranges).
   * - 12
     - The bench ADC opened on its top plate, so the value that it held was
       1.1 to 1.9 %FS off the output and the function row was judged at the
       TRACK instant rather than on what the ADC converts.
     - high
     - The bench ADC samples on its bottom plate. Its own inverters square
       TRACK, open a kit NMOS from each bottom plate to VSS and open the
       top-plate gate four inverter delays later. The charge held on each
       1 pF (top plate less bottom plate) is judged.
     - ``whole``, ``gain`` and ``settle`` judge the held value at every
       corner and print the value at the TRACK edge beside it
       (``edge_err_fs_pct``, ``edge_err_x16_pct``, ``edge_err_x4_pct``).
   * - 13
     - The model's seeded noise of about 2 mV rms at the output gives a gain
       sigma of 0.14% between two levels 2 V apart, so the seed would decide
       the 0.2% agreement row.
     - high
     - The agreement run has the model's noise switched off. The noise stays
       in the THD and noise records.
     - ``model`` prints ``gain_match_x16_pct`` with the noise off at every
       corner (-0.024 % to -0.105 %, row ``model_gain_x16``). Two seeds of the
       noisy record at 131072 samples gave THDs 1.3 dB apart at x16 and
       1.4 dB at x4 (tt), more than the 1 dB of the test, so the bench also
       prints a noiseless THD. ``make model-records`` ran both seeds at 2^21
       samples, and they agree within 0.1 dB in both ranges.
   * - 14
     - The model takes its ratio, gain curve and bandwidth from the same
       netlist as the transistor run, so a slip in the OTA or the array moves
       both and the agreement row cannot see it.
     - high
     - The planted fault aimed at the agreement row is a slip in a part that
       the model does not represent (TRACK falling before the output has
       settled). An OTA slip is kept as a recorded run.
     - The fault ``track_from_p2_delay`` gates TRACK with the P2 delay chain
       and fails ``model_gain_x16`` (+558 % at tt in a run of the patched copy;
       in ``signoff run signoff/segrid.toml`` its four figures ran from 407 %
       to 733 %, worst at ff_cold). The OTA slip
       ``tests/faults/ota_cascode_on_vbn.patch`` was run on a copy with
       ``signoff sim signoff/segrid.toml model``: the transistors' x16 gain
       fell to 15.258 and the model's to 15.236 (-0.139 % at tt, -0.166 % at
       ss_hot), and the model's x16 THD moved from -88.8 dBc to -75.0 dBc. Its
       first run missed by -0.310 % until the model's OTA runs took the common
       mode of the transistor run (design notes, real-number model).
   * - 15
     - Budgets of 30 and 35 degrees of non-dominant lag and 74 dB of OTA gain
       sit exactly at the phase-margin limits and just past the 0.4% finite
       gain budget.
     - medium
     - The budgets are 20 and 25 degrees of lag and 75 dB.
     - ``loop_x16``, ``loop_x4`` and ``gain`` at every corner (section 3 of
       the README).
   * - 16
     - On a grid with an even count along an axis, three units per side can
       never have their centroid on the centre.
     - medium
     - The core grid was 5 by 9 with dummies in its centre column, CS and
       CFB of each side with their centroid on the centre and CFA on a
       mirror pair about it. With the third range's single-unit CFB beside
       CFA on the centre row, two column pairs of that grid held an odd
       count of sampling units, and the core grid is now 7 by 7 with one
       spare dummy in each half.
     - The assignment's pytest cases check every capacitor's centroid against
       the template. ``tests/test_draw_array.py`` checks that every cut of the
       drawing sits in metal of its own net and that every stub lands on its
       own track, and LVS of the drawn array matches the schematic.
   * - 17
     - In 30 mismatch draws of ``gain`` at tt the output common mode sat
       between -62 mV and +56 mV of VDD/2 (sigma 24.7 mV), because the cmfb
       devices carried a tenth of the folding current against the bias
       mirrors' mismatch.
     - high
     - The cmfb devices carry a quarter of each fold at the unit's current
       density, so VBCM is still vbn. The bias copy that sets every PMOS
       current and its diode run on twice the units, and the VOCM divider's
       resistors are sized for matching.
     - ``gain`` prints the signed worst common-mode error of its judged
       samples (``cm_err_mv``), held within 50 mV in each of its 30 draws at
       tt (row ``output_common_mode``). ``settle_forced`` still holds at ss_cold.
   * - 18
     - The top plates reset to VICM, not to the OTA inputs, so the OTA offset
       reaches the output times 1/beta. In 30 draws of ``gain`` the x16
       input-referred offset had a sigma near 3 mV and reached about 7 mV,
       11 % of the x16 full scale, and no row or document showed it.
     - high
     - The chopped input (CHOP pin, selectors in front of the input
       switches, chop flip-flop at rising P1). ``gain`` prints the plain
       offset of each range in every draw. The largest contributor, the
       input pair's length mismatch, was reduced by a 1 um pair (design
       notes, OTA and bias).
     - ``offset`` holds the chopped residual within 10 uV, nominal at every
       corner (0.05 uV to 0.29 uV) and in each of 30 draws at tt (at most
       0.17 uV), rows ``offset_residual`` and ``offset_residual_mismatch``.
       ``offset_known`` reads a 20 uV input back within 0.23 uV (row
       ``offset_known_input``). The plain offset is printed as sigma by the
       stretch rows ``offset_x16`` (2.57 mV) and ``offset_x4`` (3.14 mV),
       extracted array, tt.
   * - 19
     - At ff, 3.6 V, 85 C with best-case passives (ff_hot_high)
       ``loop_x16``, ``noise`` and the model bench stopped in the phase-1
       operating point, and the decks printed phase 2's level as phase 1's.
     - high
     - ff_hot_high joins the crossings. The ADC top plates, which float in
       phase 1, are tied to VOCM through 1e12 H and 1 Ohm in that phase.
       Every analysis of the decks is followed by a test of sim_status that
       stops the run with an error, and the model bench refuses a log that
       reports a failed analysis.
     - ``make crossings`` with ff_hot_high, where every bench gives its
       figures (README, crossings). ``tests/test_ngspice_checks.py`` runs
       decks that fail in op, dc and tran and checks that each stops.
   * - 20
     - The amplify-phase noise at tt is about 10 uV/rtHz at 1 Hz against a
       white floor near 20 nV/rtHz, with its flicker corner near 100 kHz,
       and no document stated it, while a coulomb counter averages over
       seconds or hours.
     - medium
     - Chopping moves the flicker noise to half the sample rate. The noise
       bench prints the 1 Hz density, its white part and the corner, and the
       datasheet gives them with the floor that chopping leaves.
     - ``noise`` (``density_1hz_nv``, ``white_floor_nv``,
       ``flicker_corner_hz``) in every run. Pending: the model's record of
       the demodulated density in both modes, which needs the model's
       chopped mode.
   * - 21
     - With one P1D input gate per chop state, the gate in use still falls
       after P1 has opened the top plates, and 5.6 aF of difference between
       the two lines' coupling to a floating summing node is 10 uV at the
       input after demodulation.
     - high
     - Each bottom plate keeps its one P1D switch behind a static selector
       that the chop flip-flop sets at rising P1, so only P1D and P2 move
       between the sample and the hold in both states. The selector halves
       switch break-before-make.
     - ``offset`` on the extracted array (finding 18). ``range`` holds the
       selector lines and the selectors' PMOS gates inside phase 1 (row
       ``chop_in_phase1``, 0.42 ns at ff_cold) and the two halves of each
       selector apart (row ``chop_break_before_make``, 4.0 ns at ff_cold).
       The planted fault ``chop_flop_on_p2`` clocks the chop flip-flop from
       P2 and fails ``chop_in_phase1``.
   * - 22
     - 30 draws of the offset bench at every corner would take about 480
       periods, more than the rest of CI.
     - medium
     - The draws run at tt and the nominal runs at every corner. A pair is
       periods 1 and 2 of three from the stated start, and the 20 uV case
       is its own nominal bench.
     - CI's time on 8 cores in the README.
   * - 23
     - A gain-boost booster slower than the loop leaves a slow tail that the
       settle bench's 1 mV band cannot see while the held sample is short.
     - medium
     - The NMOS cascodes are boosted by one booster each, which crosses 3.7
       to 4.0 times above the x4 loop and 5.0 to 6.0 times below the
       folding pole. The x16 gain error on the held value has an own row
       of 0.1 % at every corner.
     - ``booster`` breaks each booster loop at its output beside the x4
       loop (rows ``booster_margin``, ``booster_above_loop`` and
       ``booster_below_fold``), ``settle_long`` stretches phase 2 to 20 us
       at ss_hot and ss_cold (row ``settling_long_phase``), and ``gain``
       carries ``gain_error_x16_held``. The planted fault ``booster_slow``
       hangs a 100 um capacitor on each booster output in the top cell, which
       makes the boosters about 46 times slower than the loop. It passes
       ``settling_x16`` (0.709 us at ss_hot) and fails
       ``settling_long_phase`` (+0.243 % at ss_hot), in a run on a patched
       copy with the OTA's schematic, and the sign-off's fault run fails it
       on the extracted blocks.
   * - 24
     - Chopping removes the offset from the result but not from the ADC's
       input, and the worst draw asks for more than the 1 V of differential
       output that full scale gives.
     - medium
     - The datasheet states the output range that full scale and the worst
       offset need, and the input pair was lengthened to reduce the offset
       (finding 18).
     - ``make chop-range`` runs ``gain`` at ss_cold with each range driven
       to full scale plus the worst offset of the 30 draws at tt (datasheet,
       chopped input).
   * - 25
     - The input-referred offset depends on the range, so a pair whose two
       samples use different ranges demodulates to a residual far above
       10 uV.
     - medium
     - While chopping, GAIN changes only between pairs, which the datasheet
       states.
     - ``whole_chop`` toggles CHOP every sample and changes the range only
       between pairs at every corner (row ``function_chopped``). ``make
       chop-midpair`` records a range change inside a pair over 30 draws at
       tt.
   * - 26
     - The model bench's feedback factor, the loop gain times the OTA
       sweep's first coefficient, is about half of CF over the summing
       node's capacitance, so the model's slew rate is too high.
     - low
     - Belongs to the model's chopped mode, which is not built yet.
     - Pending with the model's chopped mode.
   * - 27
     - GAIN1 and GAIN0 are captured by two flip-flops. A change from x16
       (11) to x4 (00) whose pins reach the capture edge a few nanoseconds
       apart is taken as 01 or 10, and an 01 gives one x8 sample between
       the two ranges.
     - medium
     - x16 is coded 1x, so a late GAIN0 on the way from x16 to x8 or from
       x4 to x16 is harmless. For the change between x16 and x4 the port
       table asks for both pins from the same register edge, with 2 ns
       setup and hold about the falling CLK edge.
     - ``capture`` judges each pin's window (rows ``gain_capture_window``
       and ``gain0_capture_window``), and ``whole`` moves both pins
       together from x4 to x16 and back, the second time 50 ns before a
       rising CLK edge, with every sample judged against its own range
       (rows ``function`` and ``function_typical``).
   * - 28
     - A two-bit range register decoded after its outputs sees a false x4
       for the flip-flops' skew when the range moves from 10 (x16) to 01
       (x8), and a pulse reaches CFC's connect switches.
     - medium
     - The decode sits ahead of the register, which holds one bit for each
       bank (CFB joined, CFC joined), and each bank's lines pass through
       their own break-before-make stage.
     - ``range`` makes each of the six range changes and judges every edge
       of both banks against P1 (row ``range_in_phase1``) and the gap
       between each bank's connect and parking lines (row
       ``range_break_before_make``).
   * - 29
     - The new connect switches hang their junctions on the summing nodes
       in every range, so beta at x16 falls and the x16 settling, noise and
       gain move.
     - low
     - The connect switches of CFB and CFC are sized for their own plates
       (one and two units), 4.2 um of NMOS on each summing node against
       4 um for the former three-unit CFB.
     - The x16 rows run on the drawn array with the split banks
       (``settling_x16``, ``noise_x16``, ``gain_error_x16``,
       ``gain_error_x16_held``).
   * - 30
     - Three ranges add a loop bench, a settling bench and two gain
       samples at every corner to every sign-off run, and the gain bench
       runs 30 draws at tt and again inside the model bench. With the x8
       samples in the gain bench the first sign-off with three ranges took
       31 min 24 s of CI on 8 cores.
     - low
     - The x8 gain error has a bench of its own at the four corners without
       draws, so the mismatch rows stay at x16 and at tt, and the start-up
       bench stops at 20 us once a sample is good, and never runs beyond
       the 50 us that its row allows.
     - The CI time in the README.
