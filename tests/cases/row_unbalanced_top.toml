# ============================================================================
# row_unbalanced_top.toml     switch row top group with unequal clock coupling
# ============================================================================
# Takes the place of [row.columns] top in a copy of the array template. The
# summing-node switches sit in a mirrored order, which the unmirrored devices
# do not follow: the column right of XSSP brings sp up beside the p1b gate
# riser of XSSP_P, while the column right of XSSN brings vicm.
[row.columns]
top = [
    ["XSSP_N",   "XSSP_P"],
    ["XSBTP_N",  "XSBTP_P"],
    ["XSCTP_N",  "XSCTP_P"],
    ["XSCTN_N",  "XSCTN_P"],
    ["XSBTN_N",  "XSBTN_P"],
    ["XSSN_N",   "XSSN_P"],
    ["XSBPTP_N", "XSBPTP_P"],
    ["XSBPTN_N", "XSBPTN_P"],
    ["XSCPTP_N", "XSCPTP_P"],
    ["XSCPTN_N", "XSCPTN_P"],
]
