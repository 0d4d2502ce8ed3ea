# segrid

segrid is a fully differential switched-capacitor programmable-gain amplifier
for the coulomb-counting current-sense channel of a battery power-management
chip. It amplifies the voltage across a low-side shunt by 4 or 16, selected by
the GAIN pin, and drives the 1 pF sampling capacitor of the channel's ADC on
each output. It is built on the IHP SG13G2 sg13_hv devices and runs from
3.0 V to 3.6 V over -40 C to 85 C with a 500 kHz clock and a 10 uA reference
current.

The gain is a ratio of cap_cmim units: 16 sampling units per side against one
(x16) or four (x4) feedback units. The units are placed by a declarative grid
template in a dispersed common-centroid pattern, and the routing capacitance of
every logical capacitor is estimated from the same template and carried into
the array's netlist as its wire load.

## 1 Block diagram

The five blocks and their signals are shown below.

```
           CLK  GAIN                         IREF
            |    |                            |
     +------v----v------+              +------v------+
     |  segrid_clkgen   |              | segrid_bias |--- VBP VBPC VBN VBNC VBCM
     | phases, range FF |              |  from IREF  |--- VICM VOCM
     +--+-----+---------+              +------+------+
        |     | P1 P1D P2 X4 X4B and complements
        |  +--v-------------+  SP SN   +------v------+  OUTP --> ADC 1 pF
  TRACK |  |  segrid_array  |--------->| segrid_ota  |  OUTN --> ADC 1 pF
  <-----+  | CS CF, TG      |<---------+      ^      |
           | sampling, range|  OUTP OUTN      | CMFB |
   INP --->|                |          +------+------+
   INN --->+----------------+          | segrid_cmfb |
                                       +-------------+
```

## 2 Ports

The top cell segrid has the ports below. All logic levels are 0 V and VDD.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 3.0 V to 3.6 V, ground |
| INP, INN | input | shunt voltage, common mode 0 V (within 100 mV), full scale 125 mV (x16) or 500 mV (x4) peak-to-peak differential |
| OUTP, OUTN | output | common mode VDD/2, 2 V peak-to-peak differential full scale, each loaded by the ADC's 1 pF through its sampling switch |
| CLK | input | 500 kHz, 50% duty, high is phase 1 (reset and sampling), low is phase 2 (amplification) |
| GAIN | input | high selects x16, low selects x4, taken at the falling CLK edge with 2 ns setup and 2 ns hold |
| IREF | input | 10 uA sunk by a diode-connected sg13_hv NMOS |
| TRACK, TRACKB | output | ADC sampling switch control and its complement, 0.15 pF each |

The ADC must track while TRACK is high and hold while it is low. TRACK rises
after the internal phase 1 has ended and falls at the rising CLK edge, before
the amplification phase ends, so the ADC holds a settled output and never meets
the shorted outputs of phase 1. A GAIN change launched by a register on the
rising CLK edge is taken at the next falling edge and applies from the
following phase 1, so the sample judged at the next rising CLK edge still uses
the old range and every later sample the new one.

## 3 Results

The table gives every row of the specification and the project's own rows on
the schematic netlist, with the array's estimated routing capacitance as its
wire load. Each figure is the worst over the corners tt, ss_cold, ss_hot and
ff_cold unless a corner is named, and was made by `signoff run
signoff/segrid.toml -j 8` in the CI run recorded below (the same benches
run alone with `signoff sim signoff/segrid.toml BENCH --corner CORNER`).

| Row | Limit | Figure | Corner |
|---|---|---|---|
| Sampled output error, both ranges and range changes, typical | at most 1 %FS | 0.124 %FS | tt |
| Sampled output error, both ranges and range changes | at most 1 %FS | 0.149 %FS | ss_cold |
| Start-up from a 10 us supply ramp to the first good sample | at most 50 us | 12 us | every corner |
| Settling to 0.1% of a 1 V output step, x16 | at most 0.8 us | 0.436 us | ss_hot |
| Phase margin, amplification loop, x16 | at least 60 deg | 91.2 deg | ff_cold |
| Phase margin, amplification loop, x4 | at least 60 deg | 91.7 deg | ff_cold |
| Phase margin, common-mode loop, x16 | at least 55 deg | 73.9 deg | ss_hot |
| Phase margin, common-mode loop, x4 | at least 55 deg | 85.4 deg | ss_cold |
| Untrimmed gain error, x16 | within 1 % | -0.315 % | ss_cold |
| Untrimmed gain error, x4 | within 1 % | -0.133 % | ss_cold |
| Gain error sigma from mismatch, x16, 30 samples | at most 0.167 % | 0.110 % | tt |
| Sampled input-referred noise, x16, estimate | at most 150 uV rms | 121.7 uV rms | ss_hot |
| Supply current, reference excluded | at most 1.5 mA | 0.287 mA | tt, 3.3 V, 27 C |
| Model x16 gain against the transistors | within 0.2 % | not built | |
| THD at 2 V peak-to-peak, x16 and x4, model (stretch) | at most -70 dBc | not built | |
| Area of the drawn array (reported) | none | not drawn | |
| Range edges inside phase 1 (own row) | at least 0 ns | 0.37 ns | ff_cold |
| TRACK inside phase 2 (own row) | at least 0 ns | 2.00 ns | ff_cold |
| GAIN setup and hold to falling CLK (own row) | at most 2 ns | 0.25 ns or less | every corner |
| Settling with the CMFB node started at 0 V and at VDD (own row) | at most 0.8 us | 0.347 us | ss_cold |
| Output common mode, every judged sample of 30 mismatch draws (own row) | within 50 mV of VDD/2 | 14.1 mV (draws from -12.7 to 14.1 mV) | tt |
| Clock generator beyond its rails (own row) | at most 400 mV | 161.2 mV | ff_cold |

The noise figure is an estimate from .noise in the amplification phase plus
the sampled thermal noise 2kT(CS + CF + Cp)/CS^2, since ngspice has no
periodic noise analysis and its devices are silent in transient. The settling
and gain-error rows ask for the extracted array, which is not drawn yet, so
their figures stand on the estimated wire loads. The bench's ADC samples on its
bottom plate, as a switched-capacitor ADC input does: a kit NMOS from each
bottom plate to VSS opens at TRACK's falling edge and the top-plate gate opens
four inverter delays later. Each sample is judged on the charge held on each
1 pF (top plate less bottom plate), read 40 ns after the rising CLK edge at
which TRACK falls, with both switches open, so the judged figure is what the
ADC converts. The output at the TRACK edge is printed beside it and not judged
(`edge_err_fs_pct`, `edge_err_x16_pct`, `edge_err_x4_pct`).

### Crossings of the ranges

The block benches also ran at the crossings of the specification's ranges,
where the sign-off corners leave a gap: fast devices hot at 3.0 V with
best-case passives (ff_hot_low), slow devices hot at 3.0 V with best-case
passives (ss_hot_bcs) and fast devices cold at 3.6 V with worst-case passives
(ff_cold_wcs). Slow devices cold is the sign-off corner ss_cold. The figures
below are the worst of the three, from `make crossings` (each bench runs as
`signoff sim sweeps/crossings.toml BENCH --corner CORNER`) on the schematic
netlist. All 30 mismatch draws of `gain` ran at each of the three.

| Row | Limit | Figure | Corner |
|---|---|---|---|
| Start-up | at most 50 us | 12 us | all three |
| Phase margin, amplification loop, x16 | at least 60 deg | 91.3 deg | ff_cold_wcs |
| Phase margin, amplification loop, x4 | at least 60 deg | 92.1 deg | ff_cold_wcs |
| Phase margin, common-mode loop, x16 | at least 55 deg | 73.7 deg | ss_hot_bcs |
| Phase margin, common-mode loop, x4 | at least 55 deg | 84.8 deg | ss_hot_bcs |
| Untrimmed gain error, x16 | within 1 % | -0.282 % | ss_hot_bcs |
| Untrimmed gain error, x4 | within 1 % | -0.106 % | ff_cold_wcs |
| Gain error sigma from mismatch, x16, 30 samples | at most 0.167 % | 0.110 % | ff_hot_low |
| Output common mode, every judged sample of 30 mismatch draws (own row) | within 50 mV of VDD/2 | 17.4 mV (draws from -14.9 to 17.4 mV over the three) | ff_hot_low |
| Range edges inside phase 1 (own row) | at least 0 ns | 0.401 ns | ff_cold_wcs |
| TRACK inside phase 2 (own row) | at least 0 ns | 2.39 ns | ff_cold_wcs |
| Clock generator beyond its rails (own row) | at most 400 mV | 156.6 mV | ff_hot_low |
| GAIN setup and hold to falling CLK (own row) | at most 2 ns | 0.25 ns or less | all three |

## 4 Use

segrid needs ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT` and the
sign-off command `signoff`, which runs every testbench at every corner and
compares each figure with the limits in `signoff/segrid.limits.toml`. Only a
last line of SIGNOFF PASS from it is a sign-off. Python 3.11 with `venv` builds
the array netlist and runs the tests, and `make` fetches numpy, pytest and
klayout from PyPI into `build/venv` on first use.

| Command | Action |
|---|---|
| `make whole` | builds the array netlist and runs the whole-circuit testbench at tt, printing every sample and its error |
| `make test` | builds the array netlist and runs the pytest cases of the estimator, the template, the channel plan and its shielding rule, the assignment, the array netlist generator, the array drawing, the noise summation, the GAIN capture judge, the clock generator excursion measurement, the extraction comparison and the layout rule margins |
| `make gds` | draws `build/gds/segrid_array.gds` with the kit's PCells in the klayout binary |
| `make plot` | renders the drawn array to `doc/segrid_array.png` |
| `make compare` | compares the estimate with Magic's extraction in `build/extracted/segrid_array.spice`, net by net, pair by pair and in the effective ratios |
| `make rules` | prints the LU.b and wide-metal spacing margins of `build/gds/segrid_array.gds` |
| `make bench BENCH=settle CORNER=ss_hot` | runs one testbench at one corner |
| `make signoff` | runs the full sign-off |
| `make crossings` | runs the block benches at the crossings of the specification's ranges (outside CI) |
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

`.ci/run` on a clean clone with an empty HOME took 5 min 51 s of wall time
with `JOBS=8` on the 8-core machine (`signoff run` spent 309 s on the rows
and 28 s on the planted fault), and 19 min 20 s with `JOBS=2` on the same
machine (1088 s on the rows and 54 s on the planted fault). Both ended with
SIGNOFF OPEN and exit status 0, with every figure the same in the two runs:
every row is met but the model's, which is not built, and the lock check
passed on both locked limits files.

Rows and parts that are not finished are listed in `signoff/pending`, which CI
prints. It holds the real-number model with its row, its command bench and its
planted fault, the drawn array with its extraction, its layout rule script
and its planted layout fault, and the datasheet.
