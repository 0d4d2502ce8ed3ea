# segrid

segrid is a fully differential switched-capacitor programmable-gain amplifier
for the coulomb-counting current-sense channel of a battery power-management
chip. It amplifies the voltage across a low-side shunt by 4, 8 or 16, selected
by the GAIN1 and GAIN0 pins, and drives the 1 pF sampling capacitor of the channel's ADC on
each output. It is built on the IHP SG13G2 sg13_hv devices and runs from
3.0 V to 3.6 V over -40 C to 85 C with a 500 kHz clock and a 10 uA reference
current.

The gain is a ratio of cap_cmim units: 16 sampling units per side against one
(x16), two (x8) or four (x4) feedback units. The units are placed by a declarative grid
template in a dispersed common-centroid pattern, and the routing capacitance of
every logical capacitor is estimated from the same template. The array is drawn
from that template, its Magic extraction agrees with the estimate on every
summing-node coupling, and every transistor testbench simulates the extracted
array. A folded-cascode OTA whose NMOS cascodes are gain-boosted has about 110
dB of DC gain, so that the untrimmed gain error of the charge that the ADC
holds stays within 0.07 % in every range at every sign-off corner (+0.141 %
at x8 at 85 C with fast transistors and best-case passives, which no sign-off
corner covers; Crossings of the ranges below). A real-number model
of the sampled stage takes its parameters from the same netlists and matches the transistors'
x16 gain within 0.14 % at every corner. A CHOP pin swaps the inputs of the two
sampling banks, so that a channel that demodulates pairs of samples removes the
stage's offset and its flicker noise. The datasheet is `doc/datasheet.rst`.

## 1 Block diagram

The blocks and their signals are shown below. The OTA box holds segrid_ota
and the two segrid_booster cells that drive its NMOS cascode gates.

```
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
```

## 2 Ports

The top cell segrid has the ports below. All logic levels are 0 V and VDD.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 3.0 V to 3.6 V, ground |
| INP, INN | input | shunt voltage, common mode 0 V (within 100 mV), full scale 125 mV (x16), 250 mV (x8) or 500 mV (x4) peak-to-peak differential |
| OUTP, OUTN | output | common mode VDD/2, 2 V peak-to-peak differential full scale, each loaded by the ADC's 1 pF through its sampling switch |
| CLK | input | 500 kHz, 50% duty, high is phase 1 (reset and sampling), low is phase 2 (amplification) |
| GAIN1, GAIN0 | input | range: 10 and 11 select x16, 01 selects x8, 00 selects x4. Both are taken at the falling CLK edge with 2 ns setup and 2 ns hold |
| CHOP | input | low: each sampling bank tracks its own input; high: each tracks the other input, so the held output changes sign. Taken at the falling CLK edge with 2 ns setup and 2 ns hold |
| IREF | input | 10 uA sunk by a diode-connected sg13_hv NMOS |
| TRACK, TRACKB | output | ADC sampling switch control and its complement, 0.15 pF each |

The ADC must track while TRACK is high and hold while it is low. TRACK rises
after the internal phase 1 has ended and falls at the rising CLK edge, before
the amplification phase ends, so the ADC holds a settled output and never meets
the shorted outputs of phase 1. A range change launched by a register on the
rising CLK edge is taken at the next falling edge and applies from the
following phase 1, so the sample judged at the next rising CLK edge still uses
the old range and every later sample the new one. GAIN1 and GAIN0 must come
from the same register edge, because a change from x16 (11) to x4 (00) whose
two pins straddle the capture edge gives one x8 sample. CHOP is taken the
same way and sets the sign of the same samples.

In the chopped mode the channel's digital filter multiplies each ADC result
by the sign of its sample and averages pairs of opposite sign, which removes
the stage's offset and its flicker noise. GAIN must then change only between
pairs, since the offset differs between the ranges.

## 3 Results

The table gives every row of the specification and the project's own rows.
Every transistor figure comes from the drawn array, OTA, boosters and CMFB
as Magic extracts them (capacitance only, the OTA's and boosters' fingers
joined), together with the schematic netlists of the bias generator and the
clock generator. Each figure is the worst over the corners tt, ss_cold,
ss_hot and ff_cold unless a corner is named, and was made by `signoff run
signoff/segrid.toml -j 8` in the CI run recorded in section 5 (the same
benches run alone with `signoff sim signoff/segrid.toml BENCH --corner
CORNER`). The rows of the array alone come from `signoff run
signoff/segrid_array.toml` at tt, ss_hot and ff_cold, and those of the drawn
OTA and CMFB from `signoff run signoff/segrid_ota.toml` and
`signoff/segrid_cmfb.toml` at tt, ss_cold, ss_hot and ff_cold. Every row was
run with CHOP held low except the chopped ones. The last column gives the
figure of the previous CI run, with two ranges and the drawn OTA, boosters
and CMFB, so that the cost of the third range can be seen.

| Row | Limit | Figure | Corner | Before |
|---|---|---|---|---|
| Sampled output error, three ranges and every range change, typical | at most 1 %FS | 0.049 %FS | tt | 0.120 %FS (two ranges) |
| Sampled output error, three ranges and every range change | at most 1 %FS | 0.068 %FS | ff_cold | 0.138 %FS (two ranges) |
| Start-up from a 10 us supply ramp to the first good sample | at most 50 us | 12 us | every corner | 12 us |
| Settling to 0.1% of a 1 V output step, x16 | at most 0.8 us | 0.679 us | ss_hot | 0.654 us |
| Phase margin, amplification loop, x16 | at least 60 deg | 90.3 deg | ff_cold | 90.3 deg |
| Phase margin, amplification loop, x4 | at least 60 deg | 90.1 deg | ff_cold | 90.2 deg |
| Phase margin, common-mode loop, x16 | at least 55 deg | 75.5 deg | ss_hot | 74.8 deg |
| Phase margin, common-mode loop, x4 | at least 55 deg | 85.3 deg | ss_hot | 85.0 deg |
| Untrimmed gain error, x16 | within 1 % | -0.060 % | ss_cold | +0.088 % |
| Untrimmed gain error, x4 | within 1 % | +0.047 % | ss_hot | +0.045 % |
| Gain error sigma from mismatch, x16, 30 samples | at most 0.167 % | 0.130 % | tt | 0.097 % |
| Sampled input-referred noise, x16, estimate | at most 150 uV rms | 125.5 uV rms | ss_hot | 124.2 uV rms |
| Supply current, reference excluded | at most 1.5 mA | 0.307 mA | tt, 3.3 V, 27 C | 0.307 mA |
| Model x16 gain against the transistors | within 0.2 % | -0.130 % | ss_hot | -0.131 % |
| THD at 2 V peak-to-peak, x16, model with noise (stretch) | at most -70 dBc | -91.6 dBc | ff_cold | -91.7 dBc |
| THD at 2 V peak-to-peak, x4, model with noise (stretch) | at most -70 dBc | -101.6 dBc | ff_cold | -101.6 dBc |
| Untrimmed x16 capacitor ratio of the array alone | within 1 % | -0.103 % | ss_hot | -0.031 % |
| Area of the drawn array (reported) | none | 30796 um2 |  | 22135 um2 |
| Untrimmed x8 gain error (own row) | within 1 % | +0.062 % | ss_hot | new |
| Untrimmed x8 gain error of the held charge (own row) | within 0.1 % | +0.062 % (from -0.018 % at ss_cold) | ss_hot | new |
| Phase margin, amplification loop, x8 (own row) | at least 60 deg | 90.2 deg | ff_cold | new |
| Phase margin, common-mode loop, x8 (own row) | at least 55 deg | 81.0 deg | ss_hot | new |
| Settling to 0.1% of a 1 V output step, x8 (own row) | at most 0.8 us | 0.407 us | ss_hot | new |
| Untrimmed x8 capacitor ratio of the array alone (own row) | within 1 % | -0.061 % | ss_hot | new |
| Range bank switches apart, connect against park (own row) | at least 0 ns | 0.77 ns | ff_cold | new |
| GAIN0 setup and hold to falling CLK (own row) | at most 2 ns | 0.25 ns or less | every corner | new |
| Plain input-referred offset, x8, no draws (stretch) | none | -0.096 mV to -0.040 mV | over the corners | new |
| DC gain of the drawn OTA with both boosters (own row) | at least 98 dB | 108.4 dB | ss_hot | 108.4 dB |
| Area of the drawn OTA and of one booster (reported) | none | 9000 um2 and 530 um2 |  | 9000 um2 and 530 um2 |
| Settled CMFB node against VBCM plus the output common mode's distance from VOCM (own row) | within 10 mV | 8.73 mV | ff_cold | 8.73 mV |
| Area of the drawn CMFB (reported) | none | 1781 um2 |  | 1781 um2 |
| Range edges inside phase 1, every range change (own row) | at least 0 ns | 0.474 ns | ff_cold | 0.466 ns (two ranges) |
| TRACK inside phase 2 (own row) | at least 0 ns | 2.07 ns | ff_cold | 2.07 ns |
| GAIN1 setup and hold to falling CLK (own row) | at most 2 ns | 0.25 ns or less | every corner | 0.25 ns |
| Settling with the CMFB node started at 0 V and at VDD (own row) | at most 0.8 us | 0.526 us | ss_cold | 0.506 us |
| Output common mode, every judged sample of 30 mismatch draws (own row) | within 50 mV of VDD/2 | 15.5 mV (draws from -14.1 to 15.5 mV) | tt | 19.6 mV |
| Clock generator beyond its rails (own row) | at most 400 mV | 201.7 mV | ss_cold | 161.3 mV |
| Sampled output error, CHOP toggling every sample, range changes between pairs (own row) | at most 1 %FS | 0.068 %FS | ff_cold | 0.144 %FS (two ranges) |
| Chopped residual offset, x16, input-referred (own row) | within 10 uV | 0.20 uV | ff_cold | 0.24 uV |
| Chopped residual offset, x16, 30 mismatch draws (own row) | within 10 uV | 0.16 uV (draws from 0.06 to 0.16 uV) | tt | 0.16 uV |
| 20 uV input read back through a chop pair (own row) | within 2 uV | 0.20 uV | ff_cold | 0.25 uV |
| CHOP setup and hold to falling CLK (own row) | at most 2 ns | 0.25 ns or less | every corner | 0.25 ns |
| Chop selector lines inside phase 1 (own row) | at least 0 ns | 0.440 ns | ff_cold | 0.439 ns |
| Chop selector halves apart (own row) | at least 0 ns | 3.98 ns | ff_cold | 3.99 ns |
| Untrimmed x16 gain error of the held charge (own row) | within 0.1 % | -0.060 % (to +0.015 % at ss_hot) | ss_cold | +0.088 % |
| Phase margin, booster loops (own row) | at least 60 deg | 79.9 deg | ff_cold | 79.9 deg |
| Booster crossover over the x4 loop crossover (own row) | at least 1 | 3.32 | ff_cold | 3.03 |
| Folding-node pole over the booster crossover (own row) | at least 1 | 4.80 | ff_cold | 4.80 |
| Tracked output 1 us into a 20 us phase 2 against its value at 20 us, x16 (own row) | within 0.01 % | 0.0020 % | ss_hot and ss_cold only | 0.0015 % |
| Plain input-referred offset sigma, x16, 30 draws (stretch) | none | 2.38 mV | tt | 1.96 mV |
| Plain input-referred offset sigma, x4, 30 draws (stretch) | none | 2.94 mV | tt | 2.40 mV |

The third range moves the x16 figures through the array. Its split banks
needed a 7 by 7 core (drawn array, below), whose x16 ratio reads -0.070 % in
Magic's extraction against +0.008 % before, so the x16 gain error moves by
about -0.075 % at every corner and the held x16 error is now -0.060 % to
+0.015 %. The whole-circuit error falls from 0.138 %FS to 0.068 %FS, with
the x16 gain error nearer zero and the clocked lines of the redrawn switch
row coupling equally onto both summing nodes (design notes, third range).
The nominal x16 offset at tt is -0.03 mV, against -0.06 mV before. The gain sigma from mismatch and the plain offset
sigmas read about a quarter higher than before. A sigma from 30 draws has a
standard error of about 13 %, and the redrawn array lists its devices in
another order, so each draw gives them other samples.

The noise figure is an estimate from .noise in the amplification phase plus
the sampled thermal noise 2kT(CS + CF + Cp)/CS^2, since ngspice has no
periodic noise analysis and its devices are silent in transient. The bench's
ADC samples on its bottom plate, as a switched-capacitor ADC input does: a kit
NMOS from each bottom plate to VSS opens at TRACK's falling edge and the
top-plate gate opens
four inverter delays later. Each sample is judged on the charge held on each
1 pF (top plate less bottom plate), read 40 ns after the rising CLK edge at
which TRACK falls, with both switches open, so the judged figure is what the
ADC converts. The output at the TRACK edge is printed beside it and not judged
(`edge_err_fs_pct`, `edge_err_x16_pct`, `edge_err_x4_pct`).

### Drawn array

The array below is drawn by `make gds` from the routing plan that the
estimator reads. Its 81 units (40 active, 41 dummies) sit in a 9 by 9 grid,
a 7 by 7 core inside a ring of dummies, with the channels between columns and
the header under them. The 64 switch and inverter devices stand in a row
below the header, inside a substrate-tie ring, placed from the `[row]` tables
of `layout/array_template.toml`, so a new switch is its device line and a
table entry. The chop selectors and their inverters sit at the left end of
the row, away from the summing-node switches. `signoff run
signoff/segrid_array.toml` ends in SIGNOFF PASS with no DRC violation, an LVS
match of 145 devices and 22 ports, and the planted layout fault caught by
LVS. The third range split the four feedback units of each side into CFA,
CFB and CFC, which the 5 by 9 core of the two-range array could not place
with exact centroids, so the array grew from 22135 um2 to 30796 um2, about
190 um x 162 um (design notes, third range).

![segrid_array layout](doc/segrid_array.png)

The estimate covers the capacitors, the routing and the switch row with its
devices' diffusion, gates, wells and taps. The table below compares it with
Magic 8.3.629's extraction of the drawn array (`signoff extract
signoff/segrid_array.toml segrid_array`, then `make compare`, which prints
every net and every pair above 0.01 fF). Every net's load to VSS agrees
within 0.26 % except VDD's (+2.04 %, since Magic gives a Metal1 strip
contacted to its tap about 1 aF/um less to the substrate), and every line
that moves during a conversion couples equally onto sp and sn within 2 aF,
which the switch row's tables require.

| Quantity | Estimate | Magic | Difference |
|---|---|---|---|
| sp to VSS | 111.58 fF | 111.30 fF | +0.28 fF |
| sn to VSS | 120.80 fF | 120.51 fF | +0.29 fF |
| sp to sn | 24.04 fF | 24.04 fF | 0.00 fF |
| sp to outp | 136.6 aF | 136.6 aF | 0.0 aF |
| sp to csp_bot | 1713.2 aF | 1713.2 aF | 0.0 aF |
| sp to csn_bot | 354.9 aF | 354.9 aF | 0.0 aF |
| P1B to sp, to sn | 12.0 aF, 12.0 aF | 12.0 aF, 12.0 aF | 0.0 aF |
| CF at x16, side p | 62.5927 fF | 62.5927 fF | 0.0000 fF |
| x16 ratio error, sides p and n | -0.0700 %, -0.0704 % | -0.0700 %, -0.0704 % | 0.0000 % |
| x8 ratio error, sides p and n | -0.0135 %, -0.0377 % | -0.0135 %, -0.0370 % | 0.0000 %, -0.0007 % |
| x4 ratio error, sides p and n | -0.0329 %, -0.0530 % | -0.0329 %, -0.0527 % | 0.0000 %, -0.0003 % |

The `ratio` bench drives the extracted array alone with its switches held and
reads the charge into the held summing nodes. Its ratio errors at x16, x8 and
x4 are -0.089 %, -0.044 % and -0.061 % at tt and -0.103 %, -0.061 % and
-0.076 % at ss_hot (`signoff run signoff/segrid_array.toml`). The x16 error
was -0.011 % at tt before the split, and the difference is the 128 aF that
CFA's cell and routing now add to CF against 81 aF before. `make rules` finds
LU.b (at most 20 um from N+ active to a substrate tie) met with 5.18 um of
margin and every wide-metal spacing met, the least margin being 0.40 um
beside the wide Metal5 shields (M5.f).

### Drawn OTA, boosters and CMFB

The OTA, its booster and the CMFB are each drawn by a short script with the
kit's PCells (`layout/draw_ota.py`, `layout/draw_booster.py` and
`layout/draw_cmfb.py`), which reads the block's device sizes from its
schematic. `signoff run signoff/segrid_ota.toml` (the OTA and the booster)
and `signoff run signoff/segrid_cmfb.toml` find no DRC violation and an LVS
match for each, and `make rules` finds LU.b met with at least 10.1 um of
margin and every wide-metal spacing met. The routes between the blocks are
not drawn and stay estimated in the top cell.

| Block | Size | Area | Own row | Figure |
|---|---|---|---|---|
| segrid_ota | 68.80 um x 130.82 um | 9000 um2 | DC gain with both boosters, at least 98 dB | 108.4 dB (ss_hot) to 112.5 dB (ff_cold) |
| segrid_booster, each | 22.24 um x 23.81 um | 530 um2 | (with the OTA) | |
| segrid_cmfb | 35.80 um x 49.75 um | 1781 um2 | settled cmfb against VBCM plus the common mode's distance from VOCM at 100 mV either side, at most 10 mV | 5.6 mV (ss_hot) to 8.7 mV (ff_cold) |

The OTA's input pair is a common centroid (A B B A with dummies at both
ends), its sinks, cascodes and PMOS sources are interdigitated pairs, and
every differential track runs between shield tracks, so that the extracted
fold nodes carry 95.3 fF and 94.7 fF and the inputs 22.6 fF and 23.0 fF
(`signoff extract signoff/segrid_ota.toml segrid_ota`). The CMFB's four
capacitors stand in a row A B B A with each bank's top plates joined without
crossing the other bank, since the top plates' parasitics set its sensing
gain (datasheet, layout).

Every bench of `signoff/segrid.toml` runs the extracted array, OTA, boosters
and CMFB. Magic writes each finger of a drawn device as a device of its own
(98 MOS devices in the OTA, 9 in a booster), so `make joined` writes the
OTA's and boosters' extractions with the parallel fingers joined
(`layout/merge_fingers.py`: widths, junction areas and perimeters summed, ng
the finger count, tied dummies dropped, parasitic capacitors unchanged), and
`signoff/segrid.toml` names those as their extracted netlists. The block
configurations simulate Magic's per-finger netlists. A joined device draws
one mismatch sample, as on the schematic, where its fingers would draw one
each.

![segrid_ota layout](doc/segrid_ota.png)

![segrid_booster layout](doc/segrid_booster.png)

![segrid_cmfb layout](doc/segrid_cmfb.png)

### Real-number model

`model/segrid_stage.sv` is a real-number SystemVerilog model of one sampled
stage, run in Icarus Verilog. Per sample it solves the charge balance with
the array's effective ratio and the OTA's input error against its output,
settles with slewing and the loop's crossover for the length of phase 2, and
adds a seeded Gaussian sample of the input-referred noise when its noise is
on. GAIN acts with the circuit's one-period latency. The model bench
(`model/bench.py`, a command bench of `signoff/segrid.toml`) takes every
parameter from the netlist of its corner: a DC sweep of the OTA, the loop
gain and crossover of both ranges, the noise of both ranges and the array's
ratios, with the OTA and the loop at the output common mode of the bench's own
transistor gain run. The model then takes that run's four input levels with
its noise off, and its x16 gain agrees with the transistors' within -0.034 %
to -0.133 % over the corners. The planted fault `track_from_p2_delay`, a TRACK
that falls a few nanoseconds into phase 2, is outside the model and fails the
agreement. A slip inside the OTA (`tests/faults/ota_cascode_on_vbn.patch`,
the NMOS cascode gates on VBN in place of their boosters, a recorded run on a
copy at tt and ss_hot with the OTA's schematic, before it was drawn) moves both gains by about 7 % and keeps the
agreement at -0.148 % at tt and -0.196 % at ss_hot. The
model has no chopped mode and no x8 range yet, so every model figure is at
x16 or x4 with CHOP low.
Section 12 of the datasheet, `doc/datasheet.rst`, gives the equations and
every figure by corner.

### Crossings of the ranges

The block benches also ran at the crossings of the specification's ranges,
where the sign-off corners leave a gap: fast devices hot at 3.0 V with
best-case passives (ff_hot_low), slow devices hot at 3.0 V with best-case
passives (ss_hot_bcs), fast devices cold at 3.6 V with worst-case passives
(ff_cold_wcs) and fast devices hot at 3.6 V with best-case passives
(ff_hot_high). Slow devices cold is the sign-off corner ss_cold. The figures
below are the worst of the four, from `make crossings CROSSING_JOBS=3` (each
bench runs as `signoff sim sweeps/crossings.toml BENCH --corner CORNER`) with
the extracted array, as in the sign-off, except start-up, which stopped at
ff_cold_wcs and ran again at all four as `signoff sim sweeps/crossings.toml
startup` after its bench was mended (design notes, OTA and bias). All 30
mismatch draws of `gain` ran at each of the four.

| Row | Limit | Figure | Corner |
|---|---|---|---|
| Start-up | at most 50 us | 12 us | all four |
| Phase margin, amplification loop, x16 | at least 60 deg | 90.5 deg | ff_cold_wcs |
| Phase margin, amplification loop, x4 | at least 60 deg | 90.6 deg | ff_hot_high |
| Phase margin, common-mode loop, x16 | at least 55 deg | 75.0 deg | ss_hot_bcs |
| Phase margin, common-mode loop, x4 | at least 55 deg | 84.8 deg | ss_hot_bcs |
| Untrimmed gain error, x16 | within 1 % | +0.177 % | ff_hot_low |
| Untrimmed gain error, x4 | within 1 % | +0.120 % | ff_hot_low |
| Gain error sigma from mismatch, x16, 30 samples | at most 0.167 % | 0.097 % | ff_cold_wcs |
| Sampled input-referred noise, x16, estimate | at most 150 uV rms | 140.8 uV rms | ss_hot_bcs |
| Model x16 gain against the transistors | within 0.2 % | **-0.204 %, missed** | ff_hot_low |
| THD at 2 V peak-to-peak, x16, model (stretch) | at most -70 dBc | -92.0 dBc | ff_cold_wcs |
| THD at 2 V peak-to-peak, x4, model (stretch) | at most -70 dBc | -102.3 dBc | ff_cold_wcs |
| Untrimmed x16 gain error of the held charge (own row) | within 0.1 % | **+0.177 %, missed** (+0.114 % at ss_hot_bcs, +0.126 % at ff_hot_high, +0.038 % at ff_cold_wcs) | ff_hot_low |
| Phase margin, booster loops (own row) | at least 60 deg | 79.8 deg | ff_hot_high |
| Booster crossover over the x4 loop crossover (own row) | at least 1 | 3.83 | ff_cold_wcs |
| Folding-node pole over the booster crossover (own row) | at least 1 | 5.15 | ff_hot_high |
| Tracked output 1 us into a 20 us phase 2 against its value at 20 us (own row) | within 0.01 % | 0.0009 % | ss_hot_bcs |
| Output common mode, every judged sample of 30 mismatch draws (own row) | within 50 mV of VDD/2 | 20.3 mV (draws from -20.3 to 15.3 mV over the four) | ff_cold_wcs |
| Range edges inside phase 1 (own row) | at least 0 ns | 0.466 ns | ff_cold_wcs |
| Chop selector lines inside phase 1 (own row) | at least 0 ns | 0.448 ns | ff_cold_wcs |
| Chop selector halves apart (own row) | at least 0 ns | 4.89 ns | ff_cold_wcs |
| TRACK inside phase 2 (own row) | at least 0 ns | 2.42 ns | ff_cold_wcs |
| Clock generator beyond its rails (own row) | at most 400 mV | 185.6 mV | ff_hot_high |
| GAIN and CHOP setup and hold to falling CLK (own rows) | at most 2 ns | 0.25 ns or less | all four |
| Plain input-referred offset sigma, x16 and x4, 30 draws (stretch) | none | 2.74 mV and 3.35 mV | ff_hot_low |

Two rows miss at the hot crossings, both for the same reason. The output
at the CLK edge is within 0.003 % of the ideal x16 gain at all four, but
the ADC's own switches move the held charge by +0.11 % to +0.18 % when hot,
against +0.09 % at ss_hot. At ff_hot_low, as TRACK falls with the outputs
near 1.1 V and 1.9 V, the bottom plates are kicked unequally, to -0.27 V and
-0.10 V, and the held difference then
grows by 1.2 mV within 4 ns and 0.3 mV more before it is read (a probe of
the gain bench, not kept). The model holds its output at the CLK edge, so
its agreement is short by the same amount, -0.204 % at ff_hot_low, on top
of its feedback factor (design review, finding 26). The crossings are
outside CI, and both misses are listed in `signoff/pending`.

The table above was made before the OTA, boosters and CMFB were drawn and
before the third range. With three ranges the x8 loop and settling benches
and the gain bench, which then held the x8 samples as well, ran at the four
crossings without draws (`signoff sim sweeps/crossings.toml loop_x8 settle_x8
gain --corner ff_hot_low,ss_hot_bcs,ff_cold_wcs,ff_hot_high --samples 0`,
extracted blocks, before the switch row's clocked lines were balanced). The
x8 phase margins are at least 90.4 deg and 81.2 deg and its settling at most
0.363 us. The held gain errors at ff_hot_low are +0.086 % at x16, +0.141 %
at x8 and +0.123 % at x4, so the held x16 error now meets 0.1 % at every
crossing, because the split banks moved the x16 ratio by -0.075 %, and the
held x8 error misses there for the reason above (`signoff/pending`). It is
+0.080 %, +0.002 % and +0.092 % at the other three crossings.

## 4 Use

segrid needs ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, the KLayout
binary (for the kit's PCells), Magic and Netgen, and the sign-off command
`signoff`, which runs every testbench at every corner and compares each figure
with the limits in `signoff/segrid.limits.toml` and
`signoff/segrid_array.limits.toml`. Only a last line of SIGNOFF PASS from it is
a sign-off. Icarus Verilog 13 runs the real-number model. Python 3.11 with
`venv` builds the array netlist and runs the tests, and `make` fetches numpy,
pytest, klayout and matplotlib from PyPI into `build/venv` on first use.

| Command | Action |
|---|---|
| `make whole` | builds the array netlist and runs the whole-circuit testbench at tt, printing every sample and its error |
| `make test` | builds the array netlist, runs `model-test` and then the pytest cases of the estimator, the template, the channel plan and its shielding rule, the assignment, the array netlist generator, the switch row's tables, the drawings of the array, the OTA, the booster and the CMFB, the shared netlist reader, the noise summation, the GAIN1, GAIN0 and CHOP capture judge, the range bench's edge, break-before-make and TRACK judges, the ratio bench, the plain offset fit for three ranges, the noise bench's low-frequency figures, the ngspice failure checks, the clock generator excursion measurement, the extraction comparison, the joining of extracted fingers, the layout rule margins, the model bench's measurements, the booster and long-phase bench measurements on known loops and plates, the device table of the bias bench, the datasheet curves and the characteristics table |
| `make model-test` | compiles the model and runs its self-checking Icarus testbench and the driver on good and garbled parameter and stimulus files |
| `make model-records` | runs the model bench at tt, then the model's gain error against input in both ranges and spectra of 2^21 samples with two noise seeds (outside CI) |
| `make bias-table` | runs the bias bench of `sweeps/datasheet.toml` at the four sign-off corners and writes the bias table of the datasheet, `doc/bias_table.rst` |
| `make curves` | runs `model-records` and the settle, loop and noise benches at tt, and draws the datasheet's curves |
| `make gds` | draws the GDS of the array, the OTA, the booster and the CMFB in `build/gds/` with the kit's PCells in the klayout binary |
| `make joined` | extracts the OTA and the booster with Magic and writes their netlists with the parallel fingers joined, which the benches of `signoff/segrid.toml` run |
| `make plot` | renders each drawn block to its PNG in `doc/` |
| `make compare` | compares the estimate with Magic's extraction in `build/extracted/segrid_array.spice`, net by net, pair by pair and in the effective ratios |
| `make rules` | prints the LU.b and wide-metal spacing margins of every drawn block's GDS |
| `make bench BENCH=settle CORNER=ss_hot` | runs one testbench at one corner |
| `make signoff` | runs the full sign-off |
| `make crossings` | runs the block benches at the crossings of the specification's ranges (outside CI), three benches at once, each on `CROSSING_JOBS` cores |
| `make chop-midpair` | runs the offset bench with a range change inside its chop pair, 30 draws at tt (outside CI) |
| `make chop-range` | runs the gain bench at ss_cold with each range at full scale plus the worst plain offset (outside CI) |
| `bash .ci/run` | what CI runs: netlist, tests, the open items, then `signoff run` on each configuration |

The array netlist `cells/segrid_array.spice` is generated by
`layout/make_array_netlist.py` from `layout/array_template.toml` and the
hand-written switches in `cells/segrid_array_switches.inc`. The sign-off checks
the committed copy against a rebuild.

The array layout is drawn by `layout/draw_array.py` from the same routing plan
that the estimator reads, so every plan rectangle reaches the GDS unchanged. The
script adds the vias, the ties of the dummies and shields to VSS, the switch row
under the header and the substrate-tie ring. The GDS is built and never
committed. Its picture, `doc/segrid_array.png`, is committed.

## 5 Continuous integration

`.ci/run` builds the array netlist, the GDS of every drawn block and the
OTA's and boosters' extractions with their fingers joined, runs the model's
Icarus testbench and the pytest cases (489 passed and 2 listed misses of the
estimator against Magic, each with its reason in
`tests/cases/magic_reference.toml`), prints the rule margins of every drawn
block and the array's comparison with the estimate, and then runs `signoff
run` on `signoff/segrid.toml`, `signoff/segrid_array.toml`,
`signoff/segrid_cmfb.toml` and `signoff/segrid_ota.toml`. On a clean clone of
commit dc6793c with an empty HOME and no other job on the 8-core machine it
took 39 min 25 s of wall time with `JOBS` unset (8 jobs), over the 30 minutes
that CI is held to (`signoff run signoff/segrid.toml` spent 1703 s on the
rows and 447 s on the four planted faults). It ended with SIGNOFF PASS for
all four configurations and exit status 0, and the lock check passed on both
locked limits files. The results of section 3 are that run's, and the
datasheet's characteristics table is written from it; its figures equal,
row by row, those of the runs on commits ea92783 and c43477f.

CI time is not met on this machine. Commit ea92783 took 29 min 19 s with
`JOBS=8`. Commit c43477f, which changed documents only, took 32 min 53 s and
37 min 18 s in two runs on the same idle machine on one day (rows 1399 s and
1641 s, faults 394 s in both). Between the second of them and the run on
dc6793c, the ngspice jobs of the rows other than start-up took 10 % longer in
all on the same decks (12,571 s against 11,387 s, summed over jobs, each timed
from its log's creation to its last write), from 14 % less for the range bench
to 31 % more for the offset bench's draws. Commit dc6793c stops the start-up
bench at 20 us once a sample is good, which cut its four runs from 1157 s to
402 s (design notes, continuous integration). The version with two ranges took
36 min 37 s on a machine that other simulations shared.

Rows and parts that are not finished are listed in `signoff/pending`, which CI
prints. Every row of the specification and every own row is met at every
sign-off corner. The list holds four items of the work beyond the
specification, none of which gates CI: the model's record of the
demodulated noise in both modes with its own row, the model's agreement at
the crossing ff_hot_low, the held x8 gain error within 0.1 % at the hot
crossing ff_hot_low, and the drawn array's VDD load in the estimate, 2.04 %
above Magic's where every other net agrees within 0.26 %.
