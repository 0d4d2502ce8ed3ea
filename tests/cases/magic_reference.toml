# ============================================================================
# magic_reference.toml        small geometries with Magic's extracted values
# ============================================================================
# Values in aF from Magic 8.3.629 with the SG13G2 technology files of the
# PDK, extract style ngspice(), "extract do coupling", "ext2spice cthresh 0".
# A case holds its tolerance, 1 % unless given, and a case that the
# estimator does not meet names the reason in miss.
# Net vss stands for a shape tied to ground; Magic reported its coupling to
# the other nets separately, so vss values here are the sum of both.

# TopMetal1 over a Metal5 shield 1 um wider on each side, beside a Metal5
# plate 0.6 um beyond the shield
[[case]]
name   = "shielded track beside a plate"
shapes = [
    ["TopMetal1", "sp",   0.0,  0.0,  20.0,  1.64],
    ["Metal5",    "vss",  0.0, -1.0,  20.0,  2.64],
    ["Metal5",    "outp", 0.0,  3.24, 20.0, 10.84],
]
coupling = [["sp", "outp", 407.84]]
ground   = [["sp", 3832.48], ["outp", 3797.40]]

# the same with the plate 4 um from the track edge
[[case]]
name   = "shielded track, plate 4 um away"
shapes = [
    ["TopMetal1", "sp",   0.0,  0.0,  20.0,  1.64],
    ["Metal5",    "vss",  0.0, -1.0,  20.0,  2.64],
    ["Metal5",    "outp", 0.0,  5.64, 20.0, 13.24],
]
coupling = [["sp", "outp", 116.91]]
ground   = [["sp", 3949.38], ["outp", 2547.25]]

# two TopMetal1 wires at minimum space
[[case]]
name   = "parallel TopMetal1 wires"
shapes = [
    ["TopMetal1", "a", 0.0, 0.0,  20.0, 1.64],
    ["TopMetal1", "b", 0.0, 3.28, 20.0, 4.92],
]
coupling = [["a", "b", 1638.10]]
ground   = [["a", 1142.76], ["b", 1142.76]]

# Metal4 under a wide Metal5 plate tied to ground
[[case]]
name   = "Metal4 under a Metal5 shield"
shapes = [
    ["Metal4", "a",   0.0,  0.0, 20.0, 0.3],
    ["Metal5", "vss", -5.0, -5.0, 25.0, 5.3],
]
coupling = []
ground   = [["a", 3181.04]]

# Magic 8.3.629 cuts the sidewall offset of the rules to 0.01 um: two Metal3
# lines 50 um long at minimum pitch
[[case]]
name   = "parallel Metal3 lines at minimum pitch"
shapes = [
    ["Metal3", "a", 0.0, 0.0, 50.0, 0.3],
    ["Metal3", "b", 0.0, 0.6, 50.0, 0.9],
]
coupling = [["a", "b", 7245.96]]
ground   = [["a", 1838.01], ["b", 1838.01]]
tolerance = 0.001

[[case]]
name   = "parallel Metal1 lines 0.22 um apart"
shapes = [
    ["Metal1", "a", 0.0, 0.0,  50.0, 0.3],
    ["Metal1", "b", 0.0, 0.52, 50.0, 0.82],
]
coupling = [["a", "b", 8451.47]]
ground   = [["a", 2720.83], ["b", 2720.83]]
tolerance = 0.001

[[case]]
name   = "parallel Metal5 lines 0.21 um apart"
shapes = [
    ["Metal5", "a", 0.0, 0.0,  50.0, 0.3],
    ["Metal5", "b", 0.0, 0.51, 50.0, 0.81],
]
coupling = [["a", "b", 11549.80]]
ground   = [["a", 1526.16], ["b", 1526.16]]
tolerance = 0.001

[[case]]
name   = "parallel TopMetal1 lines 50 um long"
shapes = [
    ["TopMetal1", "a", 0.0, 0.0,  50.0, 1.64],
    ["TopMetal1", "b", 0.0, 3.28, 50.0, 4.92],
]
coupling = [["a", "b", 4095.25]]
ground   = [["a", 2672.99], ["b", 2672.99]]
tolerance = 0.001

# A unit's TopMetal1 pad over its MIM: the MIM keeps the pad's area from the
# substrate and shields the bottom plate, but the pad's fringe still reaches
# the substrate. Vmim cuts in the pad carry no capacitance of their own.
[[case]]
name   = "pad on a MIM near its edge"
shapes = [
    ["Metal5",    "bot", 0.0, 0.0, 7.6, 7.6],
    ["MIM",       "top", 0.6, 0.6, 7.0, 7.0],
    ["TopMetal1", "top", 2.6, 4.8, 5.0, 6.8],
]
coupling = [["top", "bot", 64.44]]
ground   = [["top", 315.99], ["bot", 1249.00]]
tolerance = 0.001

[[case]]
name   = "pad in the middle of a MIM"
shapes = [
    ["Metal5",    "bot", 0.0, 0.0, 7.6, 7.6],
    ["MIM",       "top", 0.6, 0.6, 7.0, 7.0],
    ["TopMetal1", "top", 3.0, 3.0, 5.0, 5.0],
]
coupling = [["top", "bot", 31.57]]
ground   = [["top", 287.12], ["bot", 1249.00]]
tolerance = 0.001

[[case]]
name   = "pad in the middle of a large MIM"
shapes = [
    ["Metal5",    "bot", 0.0, 0.0, 17.6, 17.6],
    ["MIM",       "top", 0.6, 0.6, 17.0, 17.0],
    ["TopMetal1", "top", 8.0, 8.0, 10.0, 10.0],
]
coupling = [["top", "bot", 4.10]]
ground   = [["top", 291.55], ["bot", 4148.35]]
tolerance = 0.001

[[case]]
name   = "TopMetal1 over most of a MIM"
shapes = [
    ["Metal5",    "bot", 0.0, 0.0, 7.6, 7.6],
    ["MIM",       "top", 0.6, 0.6, 7.0, 7.0],
    ["TopMetal1", "top", 0.8, 0.8, 6.8, 6.8],
]
coupling = [["top", "bot", 432.93]]
ground   = [["top", 858.61], ["bot", 1249.00]]
tolerance = 0.001

# Kit devices as the switch row draws them, from the PCells' shapes read
# back from KLayout, with the gate link and its Metal1 pad under the active.
# The gate over the channel counts as poly to the substrate, and a poly edge
# against diffusion has no fringe.
[[case]]
name   = "nmosHV w=2u l=0.45u ng=1"
shapes = [
    ["Activ",     "d",      0.000,   0.000,   0.340,   2.000],
    ["Activ",     "s",      0.790,   0.000,   1.130,   2.000],
    ["GatPoly",   "g",      0.340,  -0.180,   0.790,   2.180],
    ["Metal1",    "d",      0.070,   0.000,   0.230,   2.000],
    ["Metal1",    "s",      0.900,   0.000,   1.060,   2.000],
    ["GatPoly",   "g",      0.340,  -0.560,   0.790,  -0.180],
    ["Metal1",    "g",      0.385,  -0.515,   0.745,  -0.225],
]
coupling = [["g", "s", 34.63], ["g", "d", 34.63], ["s", "d", 102.38]]
ground   = [["g", 255.13], ["s", 89.37], ["d", 89.37]]
tolerance = 0.001

[[case]]
name   = "nmosHV w=4u l=0.45u ng=2"
shapes = [
    ["Activ",     "s",      0.000,   0.000,   0.340,   2.000],
    ["Activ",     "d",      0.790,   0.000,   1.170,   2.000],
    ["Activ",     "s",      1.620,   0.000,   1.960,   2.000],
    ["GatPoly",   "g",      0.340,  -0.180,   0.790,   2.180],
    ["GatPoly",   "g",      1.170,  -0.180,   1.620,   2.180],
    ["Metal1",    "s",      0.070,   0.000,   0.230,   2.000],
    ["Metal1",    "d",      0.900,   0.000,   1.060,   2.000],
    ["Metal1",    "s",      1.730,   0.000,   1.890,   2.000],
    ["GatPoly",   "g",      0.340,  -0.560,   1.620,  -0.180],
    ["Metal1",    "g",      0.800,  -0.515,   1.160,  -0.225],
]
coupling = [["g", "s", 69.26], ["g", "d", 103.67], ["s", "d", 204.76]]
ground   = [["g", 456.51], ["s", 178.74], ["d", 6.84]]
tolerance = 0.001

[[case]]
name   = "pmosHV w=6.8u l=0.4u ng=2, away from its well"
shapes = [
    ["Activ",     "s",      0.000,   0.000,   0.340,   3.400],
    ["Activ",     "d",      0.740,   0.000,   1.120,   3.400],
    ["Activ",     "s",      1.520,   0.000,   1.860,   3.400],
    ["GatPoly",   "g",      0.340,  -0.180,   0.740,   3.580],
    ["GatPoly",   "g",      1.120,  -0.180,   1.520,   3.580],
    ["Metal1",    "s",      0.070,   0.000,   0.230,   3.400],
    ["Metal1",    "d",      0.850,   0.000,   1.010,   3.400],
    ["Metal1",    "s",      1.630,   0.000,   1.790,   3.400],
    ["NWell",     "w",     -0.620,  -0.620,   2.480,   4.020],
    ["GatPoly",   "g",      0.340,  -0.560,   1.520,  -0.180],
    ["Metal1",    "g",      0.750,  -0.515,   1.110,  -0.225],
]
coupling = [["g", "s", 107.90], ["g", "d", 143.35], ["s", "d", 377.54]]
ground   = [["g", 120.82], ["s", 210.78], ["d", 4.68]]
tolerance = 0.001

# Magic couples a PMOS's source and drain more strongly to its own well than
# the estimator does; only the gate comes within 3 %.
[[case]]
name   = "pmosHV w=6.8u l=0.4u ng=2, to its well"
shapes = [
    ["Activ",     "s",      0.000,   0.000,   0.340,   3.400],
    ["Activ",     "d",      0.740,   0.000,   1.120,   3.400],
    ["Activ",     "s",      1.520,   0.000,   1.860,   3.400],
    ["GatPoly",   "g",      0.340,  -0.180,   0.740,   3.580],
    ["GatPoly",   "g",      1.120,  -0.180,   1.520,   3.580],
    ["Metal1",    "s",      0.070,   0.000,   0.230,   3.400],
    ["Metal1",    "d",      0.850,   0.000,   1.010,   3.400],
    ["Metal1",    "s",      1.630,   0.000,   1.790,   3.400],
    ["NWell",     "w",     -0.620,  -0.620,   2.480,   4.020],
    ["GatPoly",   "g",      0.340,  -0.560,   1.520,  -0.180],
    ["Metal1",    "g",      0.750,  -0.515,   1.110,  -0.225],
]
coupling = [["g", "w", 400.24], ["s", "w", 112.32], ["d", "w", 35.19]]
ground   = []
miss     = "the estimator gives 37.7 aF from the sources and 2.2 aF from the drain to the well"

# A tap strip of Metal1 over its diffusion in a well. Without contacts the
# tap and the well form their own node.
[[case]]
name   = "uncontacted tap strip in a well"
shapes = [
    ["NWell",  "w",   0.0, 0.0,  20.0, 2.56],
    ["Activ",  "w",   0.0, 0.56, 20.0, 1.56],
    ["Metal1", "vdd", 0.0, 0.59, 20.0, 1.53],
]
coupling = [["vdd", "w", 1624.55]]
ground   = [["vdd", 1145.41]]

# With one contact the strip, the tap and the well are one node, and Magic
# takes 1.06 aF/um less to the substrate along the strip.
[[case]]
name   = "contacted tap strip in a well"
shapes = [
    ["NWell",  "vdd", 0.0, 0.0,  20.0, 2.56],
    ["Activ",  "vdd", 0.0, 0.56, 20.0, 1.56],
    ["Metal1", "vdd", 0.0, 0.59, 20.0, 1.53],
]
coupling = []
ground   = [["vdd", 1124.23]]
tolerance = 0.001
miss     = "the estimator gives 1145.41 aF with or without the contact"
