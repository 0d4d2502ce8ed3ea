# ============================================================================
# malformed_layer.toml        small template with an unknown metal
# ============================================================================
# Lengths in um, unit capacitance coefficients in fF.

[array]
cell       = "segrid_array"
rows       = 3
columns    = 5
dummy_ring = 1
seed       = 7

[unit]
device       = "cap_cmim"
width        = 6.4
length       = 6.4
area_cap     = 1.5        # fF/um2, cap_cmim at typical
edge_cap     = 0.04       # fF/um
plate_margin = 0.6        # Metal5 bottom plate beyond the MIM (MIM.c)
pad_width    = 2.4        # TopMetal1 pad over the MIM under the jumper band, small to keep
pad_height   = 2.0        # pad-to-pad coupling low (TopVia2 landing needs 1.9)
band_offset  = 1.0        # jumper band edge from the unit centre, bands 2.0 apart (TM2.b)
row_gap      = 1.0        # plate to plate
column_gap   = 1.0        # plate to plate where no channel runs
tab_length   = 0.9        # Metal5 tab out to the Via4, which must stay 0.81 from the MIM (MIM.i)
tab_width    = 0.6

# Channels run down the column gaps listed here (gap g lies left of core
# column g) and end in a header under the array.
[channels]
gaps             = [1, 4]
clearance        = 1.5    # bottom plate edge to the Metal5 shield
shield_margin    = 0.5    # shield beyond the outermost bottom-plate track
rails            = true   # TopMetal1 VSS rails along both sides of every channel
header_clearance = 1.5
bottom_order     = ["cfbp_bot", "outp", "csp_bot", "csn_bot", "outn", "cfbn_bot"]

# sp and sn take the outer tracks so that they never run side by side.
top_order        = ["sp", "cfbp_top", "cfbn_top", "sn"]

# Header buses from the top down.
header_order     = ["cfbp_top", "cfbn_top", "sp", "sn"]

[wires]
track  = { layer = "TopMetal3", width = 1.64, space = 1.64 }
jumper = { layer = "TopMetal2", width = 2.00, space = 2.00 }
bus    = { layer = "TopMetal2", width = 2.00, space = 2.00 }
pad    = { layer = "TopMetal1", width = 2.00, space = 1.64 }   # TopVia2 landing (TV2.a + 2 TV2.c)
rail   = { layer = "TopMetal1", width = 1.64, space = 1.64 }
bottom = { layer = "Metal4",    width = 0.30, space = 0.30 }
stub   = { layer = "Metal3",    width = 0.30, space = 0.30 }
shield = { layer = "Metal5",    width = 0.30, space = 0.60 }

# The range capacitors' top plates sit at VICM or on their summing node, so
# only the nets that move with the outputs are kept away from sp and sn.
[rules]
protected  = ["sp", "sn"]
forbidden  = ["outp", "outn", "cfbp_bot", "cfbn_bot"]
beside_gap = 8.0          # Magic's side halo
beside_run = 2.0

# Gains from the highest down. CFB joins CFA in the low range.
[[range]]
name = "x4"
gain = 4

[[range]]
name = "x2"
gain = 2

[[side]]
name    = "p"
summing = "sp"
output  = "outp"

[[side]]
name    = "n"
summing = "sn"
output  = "outn"

[[capacitor]]
name   = "CSP"
top    = "sp"
bottom = "csp_bot"
units  = 4
role   = "sampling"
side   = "p"
mirror = "CSN"

[[capacitor]]
name   = "CSN"
top    = "sn"
bottom = "csn_bot"
units  = 4
role   = "sampling"
side   = "n"
mirror = "CSP"

[[capacitor]]
name   = "CFAP"
top    = "sp"
bottom = "outp"
units  = 1
role   = "feedback"
side   = "p"
mirror = "CFAN"

[[capacitor]]
name   = "CFAN"
top    = "sn"
bottom = "outn"
units  = 1
role   = "feedback"
side   = "n"
mirror = "CFAP"

[[capacitor]]
name   = "CFBP"
top    = "cfbp_top"
bottom = "cfbp_bot"
units  = 1
role   = "range"
side   = "p"
mirror = "CFBN"
joins  = ["x2"]

[[capacitor]]
name   = "CFBN"
top    = "cfbn_top"
bottom = "cfbn_bot"
units  = 1
role   = "range"
side   = "n"
mirror = "CFBP"
joins  = ["x2"]

[[capacitor]]
name   = "DUMMY"
top    = "vss"
bottom = "vss"
units  = 23
role   = "dummy"
