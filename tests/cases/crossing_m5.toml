# ============================================================================
# crossing_m5.toml            one summing-node crossing over a minimum Metal5 wire
# ============================================================================
# A 20 um TopMetal1 wire of minimum width (1.64 um) crosses a minimum
# Metal5 wire (0.2 um) that runs 10 um beyond it on both sides.

[unit]
width    = 6.4
length   = 6.4
area_cap = 1.5
edge_cap = 0.04

[[side]]
name    = "p"
summing = "sp"
output  = "outp"

[[side]]
name    = "n"
summing = "sn"
output  = "outn"

[[capacitor]]
name   = "CFAP"
top    = "sp"
bottom = "outp"
units  = 1
role   = "feedback"
side   = "p"

[[shape]]
layer = "TopMetal1"
net   = "sp"
x0    = 0.0
y0    = 0.0
x1    = 20.0
y1    = 1.64

[[shape]]
layer = "Metal5"
net   = "outp"
x0    = 9.9
y0    = -10.0
x1    = 10.1
y1    = 11.64
