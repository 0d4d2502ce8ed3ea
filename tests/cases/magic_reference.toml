# ============================================================================
# magic_reference.toml        small geometries with Magic's extracted values
# ============================================================================
# Values in aF from Magic 8.3.629 with the SG13G2 technology files of the
# PDK, extract style ngspice(), "extract do coupling", "ext2spice cthresh 0".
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
