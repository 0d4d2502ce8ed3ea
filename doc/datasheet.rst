=========================================================
segrid: x4, x8 and x16 switched-capacitor PGA, SG13G2
=========================================================

1 Description
=============

segrid is a fully differential switched-capacitor programmable-gain amplifier
for the coulomb-counting current-sense channel of a battery power-management
chip. It amplifies the voltage across a low-side shunt by 4, 8 or 16, selected
by the GAIN1 and GAIN0 pins, and drives the 1 pF sampling capacitor of the channel's ADC on
each output. It is built on the IHP SG13G2 sg13_hv devices, runs from 3.0 V
to 3.6 V over -40 C to 85 C, and takes a 500 kHz clock and a 10 uA reference
current.

The gain is a ratio of cap_cmim units, 16 sampling units per side against one
(x16), two (x8) or four (x4) feedback units of 62.5 fF. With ranges a factor
of two apart, an auto-ranging channel keeps the ADC above half scale and
loses at most one bit when it changes range. The units sit in a dispersed
common-centroid array whose routing capacitance is estimated from the same
template that draws it, so the untrimmed ratios of the drawn and extracted
array are within 0.11 % of 16, 8 and 4 at every corner. Bottom-plate sampling, a
folded-cascode OTA with a PMOS input pair and gain-boosted NMOS cascodes,
and a switched-capacitor common-mode feedback keep the untrimmed gain error
within 0.07 % in every range and the sampled input noise at 126 uV rms at
x16 at the sign-off corners. Section 4 gives both at 85 C with best-case
passives, which no sign-off corner covers.

The CHOP pin swaps the inputs of the two sampling banks for a sample, which
changes the sign of the held output and not that of the offset. The channel
that demodulates pairs of samples of opposite sign removes the stage's offset
and its flicker noise, leaving a residual below 0.3 uV at the input.

Each 2 us clock period has two phases. While CLK is high (phase 1) the
bottom plates of the sampling capacitors track the inputs, their top plates
and the OTA inputs are held at VICM, the feedback capacitors are reset and
the outputs are shorted. While CLK is low (phase 2) the two sampling banks
are shorted at their bottom plates, the differential charge moves onto the
feedback capacitors, and the output settles to G times the sampled input
about VOCM = VDD/2. The ADC tracks the output while TRACK is high and holds it
when TRACK falls at the rising CLK edge.

2 Block diagram
===============

The blocks and their signals are shown below. The OTA box holds segrid_ota
and the two segrid_booster cells that drive its NMOS cascode gates.

.. code-block:: text

              CLK GAIN1/0 CHOP                  IREF
               |    |    |                       |
        +------v----v----v-+              +------v------+
        |  segrid_clkgen   |              | segrid_bias |--- VBP VBPC VBN VFOLD VBCM
        | phases, range and|              |  from IREF  |--- VICM VOCM
        | chop flip-flops  |              +------+------+
        +--+-----+---------+                     |
           |     | P1 P1D P2 CFB_ON/PARK CFC_ON/PARK DIRECT CROSS
           |  +--v-------------+  SP SN   +------v------+  OUTP --> ADC 1 pF
     TRACK |  |  segrid_array  |--------->| segrid_ota, |  OUTN --> ADC 1 pF
     <-----+  | CS CF, TG      |<---------+ boosters    |
              | sampling, range| OUTP OUTN|      ^ cmfb |
      INP --->| chop selectors |          +------+------+
      INN --->+----------------+          | segrid_cmfb |
                                          +-------------+

3 Pins
======

The top cell segrid has the pins below. Logic levels are 0 V and VDD.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 3.0 V to 3.6 V, ground
   * - INP, INN
     - input
     - shunt voltage, common mode 0 V within 100 mV, full scale 125 mV (x16),
       250 mV (x8) or 500 mV (x4) peak-to-peak differential
   * - OUTP, OUTN
     - output
     - common mode VDD/2, 2 V peak-to-peak differential full scale, each
       loaded by the ADC's 1 pF through its sampling switch
   * - CLK
     - input
     - 500 kHz, 50 % duty, high is phase 1 (reset and sampling)
   * - GAIN1, GAIN0
     - input
     - range select (table below), taken at the falling CLK edge
   * - CHOP
     - input
     - low: each sampling bank tracks its own input, high: each tracks the
       other input and the held output changes sign, taken at the falling
       CLK edge
   * - IREF
     - input
     - 10 uA sunk by a diode-connected sg13_hv NMOS
   * - TRACK, TRACKB
     - output
     - ADC sampling switch control and its complement, 0.15 pF each

The two GAIN pins select the range as below. Each range joins a set of
feedback units to the summing nodes, and the units that are not joined are
parked with their plates at VICM and VOCM.

.. list-table::
   :header-rows: 1
   :widths: 16 12 36 36

   * - GAIN1 GAIN0
     - Range
     - Feedback units a side
     - Full-scale input, peak-to-peak differential
   * - 1 0, 1 1
     - x16
     - CFA (1)
     - 125 mV
   * - 0 1
     - x8
     - CFA and CFB (2)
     - 250 mV
   * - 0 0
     - x4
     - CFA, CFB and CFC (4)
     - 500 mV

4 Operating conditions
======================

The figures of this datasheet are the worst over the sign-off corners named
below the table. At 85 C with best-case passives, which no sign-off corner
covers, the held gain error reaches +0.141 % (x8, fast transistors at
3.0 V, crossing ff_hot_low) and the sampled input noise 140.8 uV rms (x16,
slow transistors at 3.0 V, crossing ss_hot_bcs), both within the
specification. Both come from the extracted array in the README's section
Crossings of the ranges: the gain error from ``signoff sim
sweeps/crossings.toml loop_x8 settle_x8 gain --corner
ff_hot_low,ss_hot_bcs,ff_cold_wcs,ff_hot_high --samples 0`` with the drawn
blocks, before the switch row's clocked lines were balanced, and the noise from ``make crossings CROSSING_JOBS=3``, run while the
OTA, boosters and CMFB were still simulated from their schematics and
before the third range.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typ
     - Max
   * - Supply VDD
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - CLK frequency
     - 
     - 500 kHz
     - 
   * - IREF
     - 
     - 10 uA
     - 
   * - Input common mode
     - -0.1 V
     - 0 V
     - 0.1 V
   * - ADC load per output, behind its switch
     - 
     - 1 pF
     - 

The sign-off corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, worst-case
passives), ss_hot (3.0 V, 85 C, worst-case passives) and ff_cold (3.6 V,
-40 C, best-case passives). The testbenches drive CLK, GAIN1, GAIN0 and
CHOP through 100 ohm with 2 ns edges, INP and INN through 50 ohm each, and
IREF from a current source with 10 MOhm in parallel.

5 Electrical characteristics
============================

The table below gives every row of the specification and the project's own
rows with its limit, its least, typical and greatest figure over the sign-off
corners, and the corner of the figure nearest its limit. The figures come
from ``signoff run`` on ``signoff/segrid.toml``, ``segrid_array.toml``,
``segrid_ota.toml`` and ``segrid_cmfb.toml``, the runs that CI makes, as
named in the table's source line. Transistor figures simulate the drawn
array, OTA, boosters and CMFB as Magic extracts them (capacitance only, the
OTA's and boosters' fingers joined) with the schematic netlists of the bias
generator and the clock generator. The mismatch rows, the output
common-mode row and the offset rows with draws are over 30 fixed-seed draws
at tt, and the supply current is at tt only. The chopped rows run with CHOP toggling, every other row with
CHOP low.

.. include:: characteristics.rst

The noise figure is an estimate from .noise in the amplification phase plus
the sampled thermal noise 2kT(CS + CF + Cp)/CS^2, since ngspice has no
periodic noise analysis and its devices are silent in transient. In the noise
bench at ss_hot its parts are 114.2 uV of sampled noise and 51.1 uV from the
amplification phase.

The gain error is judged on the charge that the ADC holds, read 40 ns after
TRACK falls. The output itself at the rising CLK edge reads -0.079 % from
the ideal x16 gain at tt (``edge_err_x16_pct`` of the gain bench), nearly
all of it the drawn array's own x16 ratio (-0.070 % in Magic's extraction),
and the held charge 0.065 % above it, because the ADC's own switches move the
held charge as they open. The loop gain at low frequency is 77.9 dB to
81.0 dB over the corners (model bench), a finite-gain error below 0.013 %.
Before the boosters the loop gain was 48.4 dB to 49.1 dB and the x16 gain
error -0.29 % to -0.34 %. The ADC's part grows at the hot crossings of the
ranges outside the sign-off corners, and the held x8 gain error misses
0.1 % at ff_hot_low (README, crossings of the ranges).

The settling row bands the output about its value as TRACK falls, so it
cannot see a slow tail from the boosters' pole-zero doublet. The long-phase
bench stretches phase 2 to 20 us at ss_hot and ss_cold, and the voltage that
the ADC tracks 1 us into the phase is within 0.0018 % of its value at 20 us
(row ``settling_long_phase``).

6 Timing
========

CLK is buffered into two non-overlapping phases. P1 closes the summing-node
and output-short switches, and P1D, a delayed copy of P1, closes the input
switches, so the top plates open before the bottom plates. P2 shorts the
bottom plates. TRACK rises after P1 falls and falls at the rising CLK edge,
before P2 ends. The edges below are at mid-supply in the second period of
``signoff sim signoff/segrid.toml range --corner CORNER`` (schematic clock
generator).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Edge
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - P1 falls after CLK falls
     - 0.84 ns
     - 0.92 ns
     - 1.07 ns
     - 0.69 ns
   * - P1D falls after P1
     - 6.15 ns
     - 7.73 ns
     - 9.84 ns
     - 3.91 ns
   * - P2 rises after P1 falls (non-overlap)
     - 11.19 ns
     - 13.90 ns
     - 17.71 ns
     - 7.20 ns
   * - TRACK falls after CLK rises
     - 1.11 ns
     - 1.26 ns
     - 1.59 ns
     - 0.80 ns
   * - P2 falls after CLK rises
     - 4.31 ns
     - 5.35 ns
     - 6.71 ns
     - 2.83 ns
   * - P1 rises after P2 falls (non-overlap)
     - 10.50 ns
     - 13.10 ns
     - 16.64 ns
     - 6.74 ns

GAIN1 and GAIN0 are taken at the falling CLK edge by two capture flip-flops.
Their decode, one bit for each bank (CFB joined unless GAIN1 is high, CFC
joined only when both pins are low), is loaded into the range register at
the rising edge of P1, after the amplification phase has ended, so a change
that moves both pins passes through no other range. Each bank's connect and
parking lines move break-before-make inside phase 1, at least 0.47 ns
after P1 rises (row ``range_in_phase1``), and a bank's outgoing switches stop
conducting at least 0.77 ns before its incoming ones start (row
``range_break_before_make``), both at ff_cold over the six range changes. A
range change launched by a register on the rising CLK edge is taken at the
next falling edge and applies from the following phase 1, so the sample held
at the next rising CLK edge still uses the old range and every later sample
the new one. Each pin needs 2 ns of setup and 2 ns of hold about the falling
CLK edge, and the ``capture`` bench shows a pulse of 0.25 ns about the edge
is already taken on either pin at every corner.

CHOP is taken the same way by a capture flip-flop of its own and passed to
the chop flip-flop at the rising edge of P1, so a CHOP level sets the state
of the same sample as a range taken at the same edge. The chop
flip-flop drives the selector lines DIRECT and CROSS through a
break-before-make stage. The lines and the PMOS gates that the array's
inverters derive from them move at least 0.44 ns after P1 rises and long
before P1 falls (row ``chop_in_phase1``), and the outgoing half of each
selector stops conducting at least 4.0 ns before the other starts (row
``chop_break_before_make``), both at ff_cold. A CHOP pulse of 0.25 ns about
the falling CLK edge is taken at every corner.

7 Typical curves
================

Each curve below was made by ``make curves`` (``doc/plot_curves.py``), and
each names its run inside the figure. The transistor curves are at tt on the
extracted array, OTA, boosters and CMFB. The model curves are from ``model/records.py`` on the
parameters that the model bench took at tt.

.. figure:: curve_settling.png

   Settling of a 1 V differential output step at x16, with the 1 mV band.

.. figure:: curve_loop_gain.png

   Loop gain of the amplification phase at x16 and x4.

.. figure:: curve_noise.png

   Input-referred noise density of the amplification phase at x16.

.. figure:: curve_gain_error.png

   Gain error against differential input at x16 and x4, model, noise off.

.. figure:: curve_spectrum.png

   Output spectrum at 2 V peak-to-peak at x16 and x4, model with noise,
   2^21 samples.

8 Design
========

8.1 Sizing
----------

The sizes follow from the rows in the order below.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Quantity
     - Derivation
     - Value
   * - CS per side
     - The charge frozen on a summing node when P1 opens has variance
       kT(CS + CF + Cp), so the sampled input noise is
       sqrt(2kT(CS + CF + Cp))/CS. With 150 uV rms in all and room for the
       amplification phase, it must stay near 115 uV at 85 C.
     - 16 units, 1.0 pF, 110.7 uV at tt and 114.2 uV at ss_hot with Cp about
       0.4 pF
   * - Unit capacitor
     - 1.5 fF/um2 plus 0.04 fF/um of edge, and a mismatch sigma of
       1 %/sqrt(area). One unit's sigma of 0.16 % averages to 0.11 % in the
       differential x16 gain, inside the 0.167 % that 3 sigma of 0.5 %
       allows.
     - 6.4 um x 6.4 um cap_cmim, 62.5 fF
   * - OTA input transconductance
     - Settling to 0.1 % in about 0.5 us needs 6.9 time constants of at most
       70 ns, so a loop crossover of at least 2.3 MHz. With a capacitive
       feedback factor of 0.045 at x16 and about 1.3 pF of effective load,
       gm must be at least 2 pi x 2.3 MHz x 1.3 pF / 0.045 = 0.42 mS.
     - 72 um / 1.0 um PMOS at 60 uA, about 0.47 mS, x16 crossover 2.0 MHz to
       2.9 MHz. The pair is twice the length that gm alone needs, because
       the kit's length mismatch set most of the offset at 0.5 um.
   * - OTA DC gain
     - The x16 loop's feedback factor is about 1/38 with the input pair's
       Miller capacitance, and the finite-gain error is -1/(beta A). Within
       0.1 % with half of it left to the array and the ADC's hold, beta A
       must exceed 2000, so A must exceed 98 dB. Unboosted, the NMOS side
       of the folded cascode gave 17 MOhm and the OTA 80.7 dB.
     - NMOS cascodes gain-boosted, PMOS cascodes 1.6 um long. 108.4 dB at
       ss_hot to 112.5 dB at ff_cold, x16 loop gain 77.9 dB to 81.0 dB
   * - Booster
     - Each booster loop must cross above the x4 loop crossover (5.7 MHz to
       8.4 MHz) and below the folding-node pole, with at least 60 deg of
       margin. Its output sits only about 0.1 V below its pair's sources.
     - PMOS pair 2.5 um / 2 um with bulks at VDD, 10 uA, NMOS mirror
       2 um / 2 um, 5 um cap_cmim. 34 dB to 37 dB, crossover 22 MHz to
       32 MHz, margin 80 deg
   * - Summing-node switch
     - It must settle the top plates within the few nanoseconds between P1
       and P1D, and inject little charge. 5 kohm against 1.1 pF is 5.5 ns.
     - 0.6 um NMOS with a minimum PMOS
   * - Input switch
     - The input network must settle to far below 0.1 % during phase 1.
       1 kohm at 0 V against 1 pF is 1 ns against almost 1 us.
     - 2 um NMOS with a minimum PMOS, since the hv PMOS does not conduct
       below about 1.2 V
   * - Chop selector half
     - It is static from P1 rising to the ADC's hold, so only its
       resistance in series with the input switch counts.
     - 2 um NMOS with a minimum PMOS, 2 kohm in all with the input switch
   * - Bottom-plate short
     - Its pole with CS/2 must sit far above the loop crossover.
     - 4 um NMOS, 0.5 kohm, about 600 MHz
   * - Supply current
     - The OTA takes 120 uA in its tail and 80 uA in its output branches,
       the two boosters 20 uA, and the bias generator and the VOCM divider
       the rest.
     - 0.307 mA at tt against 1.5 mA

8.2 Bias table
--------------

Every device of the OTA, its boosters and the bias generator that is meant
to be saturated keeps at least 132 mV of vds - vdsat at every corner. The
least margins are on the folding sinks at ff_cold and ss_cold, whose drains
the boosters hold at VFOLD, 0.45 V to 0.61 V, and on the PMOS output sources
at tt and ss_hot. The boosters' own devices keep at least 241 mV.

.. include:: bias_table.rst

9 Layout
========

Every block of the signal path is drawn by a short script of its own with
the kit's PCells (``make gds``), and every transistor testbench simulates
Magic's extraction of the array, the OTA, both boosters and the CMFB
(capacitance only). Only the bias generator and the clock generator are
simulated from their schematics. The routes between the blocks are not drawn
and are estimated in the top cell (4 fF on each summing node, 15 fF on each
output, 5 fF on cmfb). The drawn blocks are listed below with their areas,
each from its configuration's ``signoff run``, which finds no DRC violation
and an LVS match for every one.

.. list-table::
   :header-rows: 1
   :widths: 22 22 16 40

   * - Block
     - Size
     - Area
     - Configuration
   * - segrid_array
     - 190 um x 162 um
     - 30796 um2
     - ``signoff/segrid_array.toml``
   * - segrid_ota
     - 68.80 um x 130.82 um
     - 9000 um2
     - ``signoff/segrid_ota.toml``
   * - segrid_booster, each
     - 22.24 um x 23.81 um
     - 530 um2
     - ``signoff/segrid_ota.toml``
   * - segrid_cmfb
     - 35.80 um x 49.75 um
     - 1781 um2
     - ``signoff/segrid_cmfb.toml``

9.1 Array
---------

The array is drawn by ``make gds`` from the routing plan that the estimator
reads. Its 81 units (40 active, 41 dummies) sit in a 9 by 9 grid, a 7 by 7
core inside a ring of dummies, with the channels between columns and the
header under them. The 64 switch and inverter devices stand in a row below
the header, inside a substrate-tie ring, placed from the tables of the
template. The chop selectors and their inverters sit at the left end of the
row, away from the summing-node switches. Its area is 30796 um2, about
190 um x 162 um. ``signoff run signoff/segrid_array.toml`` finds no DRC violation,
matches LVS with 145 devices and 22 ports, and catches the planted layout
fault.

.. figure:: segrid_array.png

   The drawn array, from ``make plot``.

The estimate covers the capacitors, the routing and the switch row with its
devices' diffusion, gates, wells and taps. The table below compares it with
Magic 8.3.629's extraction of the drawn array (``signoff extract
signoff/segrid_array.toml segrid_array``, then ``make compare``). Every
net's load to VSS agrees within 0.26 % except that of VDD, which reads 0.62 fF
(2.04 %) high, because Magic gives a Metal1 strip contacted to its tap about
1 aF/um less to the substrate.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Estimate
     - Magic
     - Difference
   * - sp to VSS
     - 111.58 fF
     - 111.30 fF
     - +0.28 fF
   * - sn to VSS
     - 120.80 fF
     - 120.51 fF
     - +0.29 fF
   * - sp to sn
     - 24.04 fF
     - 24.04 fF
     - 0.00 fF
   * - sp to outp
     - 136.6 aF
     - 136.6 aF
     - 0.0 aF
   * - P1B to sp and to sn
     - 12.0 aF, 12.0 aF
     - 12.0 aF, 12.0 aF
     - 0.0 aF
   * - CF at x16, side p
     - 62.5927 fF
     - 62.5927 fF
     - 0.0000 fF
   * - CS at x16, side p
     - 1000.782 fF
     - 1000.782 fF
     - 0.000 fF
   * - x16, x8 and x4 ratio error, side p
     - -0.0700 %, -0.0135 %, -0.0329 %
     - -0.0700 %, -0.0135 %, -0.0329 %
     - 0.0000 %

Every line that moves during a conversion couples equally onto sp and sn,
within 2 aF, which the switch row's tables require and the estimator checks.
A line that reaches one summing node alone puts its charge step on one side
only: 0.12 fF of P1B onto sp gave 0.4 mV of offset at the input.

9.2 OTA and boosters
--------------------

The OTA stands in five guard-ringed groups from VDD at the top to the tail
at the bottom: the PMOS sources above the PMOS cascodes, the NMOS cascodes
above the first row of folding sinks, the other two rows of sinks with the
CMFB devices at their ends, the input pair in its own NWell on the tail, and
the tail current source. The input pair is a common centroid, each device in
two pieces in the order A B B A with a dummy at each end, and the sinks, the
cascodes and the PMOS sources are interdigitated pairs in the same way. Every
differential track runs between shield tracks on a ring net, mirrored about
the block's centre line. In Magic's extraction (``signoff extract
signoff/segrid_ota.toml segrid_ota``) foldp and foldn carry 95.3 fF and
94.7 fF of wiring with 2.5 fF between them, outp and outn 28.2 fF and
28.3 fF, and inp and inn 22.6 fF and 23.0 fF, with no capacitance from an
input to an output. The booster holds its PMOS pair and its NMOS mirror as
mirror-symmetric rows with dummies at both ends, the tail beside the pair in
one ntap1 ring, and its 5 um capacitor beside the mirror.

The OTA's own row, its differential DC gain with both boosters extracted and
the bias generator's schematic (``signoff run signoff/segrid_ota.toml``,
bench ``ota_gain``), is 108.4 dB at ss_hot and 112.5 dB at ff_cold, against
at least 98 dB.

Magic writes each finger as a device of its own, 98 MOS devices in the OTA
and 9 in each booster. The benches of ``signoff/segrid.toml`` run these two
extractions with the parallel fingers joined by ``layout/merge_fingers.py``
(``make joined``): one device for each schematic device, with the summed
width, junction areas and perimeters, ng set to the finger count and the
tied dummies dropped, and every parasitic capacitor as Magic wrote it. A
joined device draws one mismatch sample, as on the schematic.

.. figure:: segrid_ota.png

   The drawn OTA, from ``make plot``, VDD at the top.

.. figure:: segrid_booster.png

   One drawn booster, from ``make plot``.

9.3 CMFB
--------

The four 7 um capacitors stand in a row A B B A, so that each bank's
centroid is the block's centre. Each bank's top plates join on TopMetal2
without crossing the other bank, and each bank's switches stand on its own
side of the row with the two top-plate switches at the centre. A top plate
that moves from VBCM to cmfb with no net charge senses the output common
mode's distance from VOCM times Cs/(Cs + Cp), where Cs is the 150 fF bank and
Cp the plate's capacitance to nodes that do not follow it, so the top plates'
wiring is kept to 7.6 fF (atop) and 5.4 fF (btop) in total, of which 2.3 fF
and 1.7 fF go to the bank's own bottom plates (``signoff extract
signoff/segrid_cmfb.toml segrid_cmfb``).

The CMFB's own row clocks the extracted block alone with its outputs 100 mV
above and then below VOCM and reads the settled cmfb node against VBCM plus
that distance (``signoff run signoff/segrid_cmfb.toml``, bench
``cmfb_sense``). It reads 5.6 mV (ss_hot) to 8.7 mV (ff_cold) against at
most 10 mV. About 5 mV to 7 mV of it is the switches' charge injection,
which the schematic shows alone. At ff_cold the reads at the end of P1 sit
2 mV to 3 mV above those at the end of P2, and the top plates still couple
about 0.08 fF to P1 and P2 against 0.17 fF to their complements.

.. figure:: segrid_cmfb.png

   The drawn CMFB, from ``make plot``.

10 ADC interface
================

The ADC must sample on its bottom plate and hold while TRACK is low. TRACK
rises 7.7 ns or more after P1 falls, so the ADC never meets the shorted
outputs of phase 1, and falls at least 2.0 ns before P2 ends (row
``adc_track_window``), so it holds a settled output. The testbenches model
the ADC input as a 1 pF cap_cmim on each output behind a kit transmission
gate driven by TRACK, with a kit NMOS from its bottom plate to VSS that opens
at TRACK's falling edge and a top-plate gate that opens four inverter delays
later. TRACK and TRACKB each drive up to 0.15 pF.

11 Chopped input
================

With CHOP low each sampling bank tracks its own input, and with CHOP high it
tracks the other one. The held output is then +G(INP - INN) + Vos or
-G(INP - INN) + Vos, where Vos is the output offset of the stage. The
channel's digital filter multiplies each ADC result by the sign of its sample
and averages pairs of opposite sign, which removes Vos, moves the OTA's
flicker noise to half the sample rate and cancels the input common mode that
CS mismatch converts. With CHOP held low the stage works as it does without
the selectors.

Each CS bottom plate keeps its one input switch, closed by P1D, and a
selector in front of it joins that switch to the bank's own input or to the
other input. DIRECT and CROSS are static from the rising edge of P1 to the
ADC's hold, so the only lines that move between the sampling instant and the
hold are P1D and P2, in both states, and no coupling of a selector line onto
the floating summing nodes can differ between the states.

11.1 Offset
-----------

The table below gives the stage's input-referred offset at x16 in both
modes. The plain offset is the intercept of the two x16 samples of the
``gain`` bench, and the chopped residual is (direct - cross)/2 of a pair of
the ``offset`` bench with 0 V at both inputs through 50 ohm, referred to the
input by 16. Both come from ``signoff run signoff/segrid.toml`` on the
extracted array, the draws at tt with fixed seeds.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Plain, x16
     - Plain, x4
     - Chopped, x16
   * - Sigma of 30 draws, tt
     - 2.57 mV
     - 3.14 mV
     - 0.03 uV
   * - Worst of 30 draws, tt
     - +5.73 mV
     - -6.88 mV
     - 0.17 uV
   * - Nominal, worst corner
     - 
     - 
     - 0.29 uV (ff_cold)

A 20 uV input reads back within 0.23 uV through a pair at every corner (row
``offset_known_input``). The plain offset is almost all the OTA's, referred
to the input by (CS + CF + Cp)/CS, and its largest contributors at tt are the
input pair (1.4 mV of sigma, of which the kit's length mismatch is 0.9 mV),
the OTA's cmfb devices (1.0 mV) and the folding sinks (0.7 mV), from shifts
of one kit sigma on each device in turn on the schematic array (design notes,
OTA and bias). The array, the CMFB, the bias generator and the switches'
charge injection together give less than 0.03 mV. The pair is 1 um long for
this reason (section 8.1).

11.2 Output range
-----------------

Chopping removes the offset from the result, not from the ADC's input. The
worst plain draw adds 92 mV at x16 and 28 mV at x4 to the differential
output, so the ADC must convert +-1.09 V of differential output at x16 and
+-1.03 V at x4 for full scale in both chop states. At ss_cold with each
range driven to full scale plus that offset (``make chop-range``, the ``gain`` bench with inputs of
+-68.3 mV at x16 and +-256.9 mV at x4), the gain error is +0.026 % at x16
and -0.024 % at x4, against +0.015 % and -0.033 % at +-0.8 V of output in
the sign-off, so the stage stays linear over that range. Each output then
swings from 0.95 V to 2.04 V at 3.0 V of supply. These figures were
recorded on the array of two ranges, before the third range was added, and
the x8 range has not been run this way.

11.3 Range changes
------------------

The offset depends on the range, since it scales with 1/beta over G, so a
pair whose samples use different ranges demodulates to half the difference
of the two offsets. While chopping, the range must change only at a pair
boundary, which the ``whole_chop`` bench does at every corner with every sample within
0.17 %FS of its signed ideal (row ``function_chopped``). A range change
inside a pair was recorded by ``make chop-midpair`` (the ``offset`` bench
with its second sample at x4, 30 draws at tt, extracted array): the
residual is 205 uV nominal, nearly half the nominal x4 offset of -0.42 mV,
and runs from -434 uV to +798 uV over the draws (sigma 284 uV).

11.4 Noise
----------

The noise bench gives the amplify-phase density referred to the input, which
chopping moves from the baseband to half the sample rate. The table below is
from ``signoff sim signoff/segrid.toml noise`` at each corner (schematic
OTA and boosters, extracted array). The white floor is the sum of the thermal sources at
1 Hz, and the corner is where the flicker part falls to it.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Density at 1 Hz, plain
     - 9.30 uV/rtHz
     - 7.95 uV/rtHz
     - 10.5 uV/rtHz
     - 7.90 uV/rtHz
   * - Flicker corner, plain
     - 89 kHz
     - 97 kHz
     - 86 kHz
     - 91 kHz
   * - White floor left by chopping
     - 26 nV/rtHz
     - 15 nV/rtHz
     - 30 nV/rtHz
     - 16 nV/rtHz

The white floor is an estimate from .noise of the amplification phase
alone. Every sample also carries the sampled thermal noise (110.7 uV rms at
tt), which spreads over the 250 kHz up to half the sample rate as about
220 nV/rtHz and is not changed by chopping. The model's record of the
demodulated density in both modes is not built yet.

12 Real-number model
====================

model/segrid_stage.sv is a real-number SystemVerilog model of one sampled
stage for Icarus Verilog. It has no chopped mode and no x8 range yet, so
every figure below is at x16 or x4 with CHOP low. At each falling CLK edge
it samples the input with the range in use and captures its one range bit
(x16 or x4), and at each rising CLK edge it holds the
output that phase 2 has settled to and moves the range flip-flop. The held
output solves the charge balance

    vout + e(vout)/beta = ratio x vin

where ratio is the array's effective CS/CF, beta the loop's feedback factor
and e(v) = c1 v + ... + c5 v^5 the OTA input that holds a differential output
v. The output settles from zero for the length of phase 2, slewing at
2 pi f_c v_linear/beta while the error exceeds v_linear/beta and then with the
time constant 1/(2 pi f_c) of the loop crossover f_c. With noise on, a seeded
Gaussian sample of ratio times the input-referred noise is added.

The model bench (``model``) takes every parameter from the netlist of the
corner: the OTA's input error against output from a DC sweep, its output
current at full overdrive, the loop gain at 100 Hz and the crossover of both
ranges, the noise of both ranges, and the array's ratios. beta is the loop gain
times c1, so it holds the input pair's Miller capacitance. The OTA and the
loop are simulated at the output common mode that the switched CMFB holds in
the bench's own transistor run. That run is the gain bench of the
transistors, and the model is fed its four input levels with the noise off.
The agreement and THD at each corner are given below, from ``signoff sim
signoff/segrid.toml model --corner CORNER``. THD is over harmonics 2 to 5 of a
2 V peak-to-peak sine of 131072 samples with the model's noise on, and the
noiseless THD of 4096 samples is printed beside it.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Transistor x16 gain
     - 16.0114
     - 16.0025
     - 16.0143
     - 16.0084
   * - Model x16 gain
     - 15.9967
     - 15.9971
     - 15.9929
     - 15.9980
   * - Agreement, x16 (limit 0.2 %)
     - -0.092 %
     - -0.034 %
     - -0.133 %
     - -0.065 %
   * - Agreement, x4
     - -0.085 %
     - -0.028 %
     - -0.127 %
     - -0.052 %
   * - THD, x16, noise on
     - -94.2 dBc
     - -95.8 dBc
     - -93.8 dBc
     - -91.2 dBc
   * - THD, x16, noiseless
     - -108.2 dBc
     - -112.8 dBc
     - -107.9 dBc
     - -94.2 dBc
   * - THD, x4, noise on
     - -104.2 dBc
     - -105.8 dBc
     - -103.7 dBc
     - -101.7 dBc

The model holds its output at the rising CLK edge and leaves out the ADC's
own switches, so its gain reads 0.03 % to 0.13 % below the charge that the
ADC holds. A TRACK that falls early is not in the model either, and the
planted fault that gates TRACK with the P2 delay chain gives the transistors a
gain of about 2.4 and fails the agreement row by over 500 % at tt.

A slip in a block that the model represents moves the model with the
circuit. With the NMOS cascode gates of the OTA tied to VBN in place of their
boosters' outputs (``tests/faults/ota_cascode_on_vbn.patch``, applied to a
copy and run with ``signoff sim signoff/segrid.toml model --corner
tt,ss_hot`` while the OTA was simulated from its schematic, before it was
drawn), the OTA gain falls to 50.6 dB at tt, the switched CMFB leaves
the output common mode 132 mV high, the x16 gain of the transistors falls to
14.949 and the model's to 14.927, an agreement of -0.148 % at tt and -0.196 %
at ss_hot. The model's THD moves from -94.2 dBc to -72.5 dBc at x16.

Records longer than CI allows come from ``make model-records`` on the
parameters at tt. Over inputs to 1.25 times full scale the model's gain
error runs from -0.023 % to -0.020 % at x16 and from -0.068 % to -0.067 % at
x4. Records of 2^21 samples give a THD of -102.1 dBc at x16 and -112.3 dBc at
x4. The two noise seeds differ by 2.2 dB and 2.3 dB, since at these levels
the harmonics lie close to the noise floor of the record.
