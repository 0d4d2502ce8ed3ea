# ============================================================================
# technology.py               SG13G2 layer stack and parasitic coefficients
# ============================================================================
"""Wells, diffusion, gate poly and metal stack of IHP SG13G2 as seen by the
array estimator.

The capacitance coefficients are the nominal set of the PDK's Magic
extraction rules (ihp-sg13g2-extract.tech, extract style ngspice, variant
"()"), typed in here so that the estimator runs without the PDK. Units are
aF/um2 for areas and aF/um for edges. Magic's own names are metal1 to metal7
with metal6 = TopMetal1 and metal7 = TopMetal2; the MIM top plate sits on the
cap1 plane between Metal5 and TopMetal1.
"""

from dataclasses import dataclass

# ---------------------------------------------------------------- layers

LAYERS = ("NWell", "Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
          "MIM", "TopMetal1", "TopMetal2")

LEVEL = {name: index for index, name in enumerate(LAYERS)}

# The MIM top plate is a device layer: it shields the layers above it from
# Metal5 but carries no parasitic rules of its own. The NWell and the
# diffusion are taken as conductors that the layers above couple to, with no
# capacitance of their own, since their junctions belong to the devices.
DEVICE_LAYERS = frozenset({"MIM", "NWell", "Activ"})

# Gate poly and diffusion lie on one plane in Magic, so a poly edge against
# diffusion is a transistor's edge and has no fringe. The gate over the
# channel is poly with its area capacitance to what lies below.
SAME_PLANE = {"GatPoly": ("Activ",)}

GROUND_NETS = frozenset({"vss"})


@dataclass(frozen=True)
class DesignRule:
    width: float
    space: float


#                          width  space   rule
RULES = {
    "Metal3":    DesignRule(0.20,  0.21),   # M3.a, M3.b
    "Metal4":    DesignRule(0.20,  0.21),   # M4.a, M4.b
    "Metal5":    DesignRule(0.20,  0.21),   # M5.a, M5.b
    "MIM":       DesignRule(1.14,  0.60),   # MIM.a, MIM.b
    "TopMetal1": DesignRule(1.64,  1.64),   # TM1.a, TM1.b
    "TopMetal2": DesignRule(2.00,  2.00),   # TM2.a, TM2.b
}

SLIT_FREE_WIDTH = 30.0   # widest Metal1 to TopMetal2 without a slit, Slt.c
WIDE_SPACE = 0.60        # beside a line wider than 10 um over a 10 um run, Mn.f

# ---------------------------------------------------------------- GDS layers

# Layer numbers of the kit's layer map and KLayout deck (layers_def.drc)
#                  layer  datatype
GDS_LAYERS = {
    "Activ":        (1,   0),
    "GatPoly":      (5,   0),
    "Cont":         (6,   0),
    "nSD.block":    (7,   21),
    "Metal1":       (8,   0),
    "Metal2":       (10,  0),
    "pSD":          (14,  0),
    "Via1":         (19,  0),
    "IND":          (27,  0),
    "Via2":         (29,  0),
    "Metal3":       (30,  0),
    "NWell":        (31,  0),
    "MIM":          (36,  0),
    "ThickGateOx":  (44,  0),
    "PWell.block":  (46,  21),
    "Via3":         (49,  0),
    "Metal4":       (50,  0),
    "DigiSub":      (60,  0),
    "Via4":         (66,  0),
    "Metal5":       (67,  0),
    "TopVia1":      (125, 0),
    "TopMetal1":    (126, 0),
    "Vmim":         (129, 0),
    "TopVia2":      (133, 0),
    "TopMetal2":    (134, 0),
}

# ---------------------------------------------------------------- Magic extraction constants

SIDE_HALO = 8.0          # sidehalo, um
FRINGE_MULT = 0.02       # Magic's fringe decay factor per unit of area capacitance
FRINGE_SCALE = 0.6366    # 2 / pi, as used by Magic's fringe fraction

# ---------------------------------------------------------------- to substrate

#               area    perimeter
SUBSTRATE = {
    "GatPoly":   (87.433, 44.537),
    "Metal1":    (35.015, 39.585),
    "Metal2":    (18.180, 34.798),
    "Metal3":    (11.994, 31.352),
    "Metal4":    ( 8.948, 29.083),
    "Metal5":    ( 7.136, 27.527),
    "TopMetal1": ( 5.649, 37.383),
    "TopMetal2": ( 3.233, 31.175),
}

# ---------------------------------------------------------------- same-layer sidewall

# Magic 8.3.629 applies the offset cut to 0.01 um towards zero, so these are
# the offsets that it uses: the rules file gives -0.023, -0.057, -0.033,
# -0.045, 0.004, 0.021, 0.343 and 1.893 um.
#               cap      offset
SIDEWALL = {
    "GatPoly":   ( 11.722, -0.02),
    "Metal1":    ( 28.735, -0.05),
    "Metal2":    ( 40.981, -0.03),
    "Metal3":    ( 37.679, -0.04),
    "Metal4":    ( 49.526,  0.00),
    "Metal5":    ( 53.129,  0.02),
    "TopMetal1": (162.172,  0.34),
    "TopMetal2": (227.323,  1.89),
}

# ---------------------------------------------------------------- layer over layer

# (upper, lower): area overlap, fringe of the upper edge down onto the lower
# layer, fringe of the lower edge up onto the upper layer
#                               area    down    up
OVERLAP = {
    ("GatPoly",   "NWell"):   (87.433, 44.537,  0.000),
    ("Metal1",    "NWell"):   (35.015, 39.585,  0.000),
    ("Metal1",    "Activ"):   (57.702, 45.041,  0.000),
    ("Metal1",    "GatPoly"): (78.653, 49.378, 23.229),
    ("Metal2",    "NWell"):   (18.180, 34.798,  0.000),
    ("Metal2",    "Activ"):   (22.844, 36.919,  0.000),
    ("Metal2",    "GatPoly"): (25.537, 37.616, 10.801),
    ("Metal2",    "Metal1"):  (67.225, 49.543, 31.073),
    ("Metal3",    "NWell"):   (11.994, 31.352,  0.000),
    ("Metal3",    "Activ"):   (13.860, 32.495,  0.000),
    ("Metal3",    "GatPoly"): (14.808, 32.795,  7.068),
    ("Metal3",    "Metal1"):  (23.122, 37.009, 17.349),
    ("Metal3",    "Metal2"):  (67.225, 49.537, 36.907),
    ("Metal4",    "NWell"):   ( 8.948, 29.083,  0.000),
    ("Metal4",    "Activ"):   ( 9.948, 29.942,  0.000),
    ("Metal4",    "GatPoly"): (10.427, 30.101,  5.240),
    ("Metal4",    "Metal1"):  (13.962, 32.162, 12.398),
    ("Metal4",    "Metal2"):  (23.122, 36.335, 22.327),
    ("Metal4",    "Metal3"):  (67.225, 49.537, 40.019),
    ("Metal5",    "NWell"):   ( 7.136, 27.527,  0.000),
    ("Metal5",    "Activ"):   ( 7.758, 28.221,  0.000),
    ("Metal5",    "GatPoly"): ( 8.046, 28.414,  4.178),
    ("Metal5",    "Metal1"):  (10.000, 29.935,  9.725),
    ("Metal5",    "Metal2"):  (13.962, 32.116, 16.534),
    ("Metal5",    "Metal3"):  (23.122, 36.971, 24.785),
    ("Metal5",    "Metal4"):  (67.225, 49.517, 41.956),
    ("TopMetal1", "NWell"):   ( 5.649, 37.383,  0.000),
    ("TopMetal1", "Activ"):   ( 6.031, 38.085,  0.000),
    ("TopMetal1", "GatPoly"): ( 6.204, 38.376,  3.316),
    ("TopMetal1", "Metal1"):  ( 7.304, 39.678,  7.669),
    ("TopMetal1", "Metal2"):  ( 9.214, 42.268, 12.649),
    ("TopMetal1", "Metal3"):  (12.475, 46.611, 17.848),
    ("TopMetal1", "Metal4"):  (19.309, 52.657, 24.526),
    ("TopMetal1", "Metal5"):  (42.708, 65.859, 36.377),
    ("TopMetal2", "NWell"):   ( 3.233, 31.175,  0.000),
    ("TopMetal2", "Activ"):   ( 3.355, 30.835,  0.000),
    ("TopMetal2", "GatPoly"): ( 3.408, 30.971,  1.909),
    ("TopMetal2", "Metal1"):  ( 3.716, 32.318,  4.344),
    ("TopMetal2", "Metal2"):  ( 4.154, 33.245,  6.975),
    ("TopMetal2", "Metal3"):  ( 4.708, 34.339,  9.381),
    ("TopMetal2", "Metal4"):  ( 5.434, 35.630, 11.825),
    ("TopMetal2", "Metal5"):  ( 6.425, 37.206, 14.415),
    ("TopMetal2", "TopMetal1"): (12.965, 44.735, 33.071),
}


def check_layer(name):
    if name not in LEVEL:
        raise ValueError(f"unknown layer {name!r}; known layers are {', '.join(LAYERS)}")
    return name


def overlap_area(upper, lower):
    return OVERLAP[(upper, lower)][0] if (upper, lower) in OVERLAP else None


def fringe(edge_layer, other_layer):
    """Fringe coefficient from an edge on edge_layer onto other_layer and its decay factor."""
    if LEVEL[edge_layer] > LEVEL[other_layer]:
        entry = OVERLAP.get((edge_layer, other_layer))
        return (entry[1], FRINGE_MULT * entry[0]) if entry else None
    entry = OVERLAP.get((other_layer, edge_layer))
    return (entry[2], FRINGE_MULT * entry[0]) if entry else None


def layers_between(first, second):
    low, high = sorted((LEVEL[first], LEVEL[second]))
    return LAYERS[low + 1:high]
