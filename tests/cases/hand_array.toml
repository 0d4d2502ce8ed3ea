# ============================================================================
# hand_array.toml             six-site array with one summing-node crossing
# ============================================================================
# Each side has CS = 2 units, CFA = 1 and CFB = 1. Sites and wires stand
# more than the 8 um side halo apart, so the only coupling between two
# different nets is where a TopMetal1 summing-node wire crosses a bottom
# plate. Site p_a holds CSP and sits under the sp wire; site p_c holds CFAP
# and sits clear of it.

[unit]
width    = 6.4
length   = 6.4
area_cap = 1.5
edge_cap = 0.04
plate    = 7.6

# CS over CFA, then CS over CFA and CFB
[[range]]
name = "x2"
gain = 2

[[range]]
name = "x1"
gain = 1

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
units  = 2
role   = "sampling"
side   = "p"

[[capacitor]]
name   = "CSN"
top    = "sn"
bottom = "csn_bot"
units  = 2
role   = "sampling"
side   = "n"

[[capacitor]]
name   = "CFAP"
top    = "sp"
bottom = "outp"
units  = 1
role   = "feedback"
side   = "p"

[[capacitor]]
name   = "CFAN"
top    = "sn"
bottom = "outn"
units  = 1
role   = "feedback"
side   = "n"

[[capacitor]]
name   = "CFBP"
top    = "cfbp_top"
bottom = "cfbp_bot"
units  = 1
role   = "range"
side   = "p"
joins  = ["x1"]

[[capacitor]]
name   = "CFBN"
top    = "cfbn_top"
bottom = "cfbn_bot"
units  = 1
role   = "range"
side   = "n"
joins  = ["x1"]

# sites: plates 7.6 um square, 40 um apart
[[site]]
name      = "p_a"
capacitor = "CSP"
x         = 0.0
y         = 0.0

[[site]]
name      = "p_c"
capacitor = "CFAP"
x         = 40.0
y         = 0.0

[[site]]
name      = "n_a"
capacitor = "CSN"
x         = 0.0
y         = 80.0

[[site]]
name      = "n_c"
capacitor = "CFAN"
x         = 40.0
y         = 80.0

# TopMetal1 summing-node wires, 1.64 um wide, across the a sites with 10 um
# to spare beyond each plate edge
[[shape]]
layer = "TopMetal1"
net   = "sp"
x0    = -10.0
y0    = 2.98
x1    = 17.6
y1    = 4.62

[[shape]]
layer = "TopMetal1"
net   = "sn"
x0    = -10.0
y0    = 82.98
x1    = 17.6
y1    = 84.62
