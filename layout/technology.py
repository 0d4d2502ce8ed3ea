# ============================================================================
# technology.py               SG13G2 metal stack and parasitic coefficients
# ============================================================================
"""Metal stack of IHP SG13G2 as seen by the array estimator.

The capacitance coefficients are the nominal set of the PDK's Magic
extraction rules (ihp-sg13g2-extract.tech, extract style ngspice, variant
"()"), typed in here so that the estimator runs without the PDK. Units are
aF/um2 for areas and aF/um for edges. Magic's own names are metal1 to metal7
with metal6 = TopMetal1 and metal7 = TopMetal2; the MIM top plate sits on the
cap1 plane between Metal5 and TopMetal1.
"""

from dataclasses import dataclass

# ---------------------------------------------------------------- layers

LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
          "MIM", "TopMetal1", "TopMetal2")

LEVEL = {name: index for index, name in enumerate(LAYERS)}

# The MIM top plate is a device layer: it shields the layers above it from
# Metal5 but carries no parasitic rules of its own.
DEVICE_LAYERS = frozenset({"MIM"})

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
    "Metal1":    (35.015, 39.585),
    "Metal2":    (18.180, 34.798),
    "Metal3":    (11.994, 31.352),
    "Metal4":    ( 8.948, 29.083),
    "Metal5":    ( 7.136, 27.527),
    "TopMetal1": ( 5.649, 37.383),
    "TopMetal2": ( 3.233, 31.175),
}

# ---------------------------------------------------------------- same-layer sidewall

#               cap      offset
SIDEWALL = {
    "Metal1":    ( 28.735, -0.057),
    "Metal2":    ( 40.981, -0.033),
    "Metal3":    ( 37.679, -0.045),
    "Metal4":    ( 49.526,  0.004),
    "Metal5":    ( 53.129,  0.021),
    "TopMetal1": (162.172,  0.343),
    "TopMetal2": (227.323,  1.893),
}

# ---------------------------------------------------------------- layer over layer

# (upper, lower): area overlap, fringe of the upper edge down onto the lower
# layer, fringe of the lower edge up onto the upper layer
#                               area    down    up
OVERLAP = {
    ("Metal2",    "Metal1"):  (67.225, 49.543, 31.073),
    ("Metal3",    "Metal1"):  (23.122, 37.009, 17.349),
    ("Metal3",    "Metal2"):  (67.225, 49.537, 36.907),
    ("Metal4",    "Metal1"):  (13.962, 32.162, 12.398),
    ("Metal4",    "Metal2"):  (23.122, 36.335, 22.327),
    ("Metal4",    "Metal3"):  (67.225, 49.537, 40.019),
    ("Metal5",    "Metal1"):  (10.000, 29.935,  9.725),
    ("Metal5",    "Metal2"):  (13.962, 32.116, 16.534),
    ("Metal5",    "Metal3"):  (23.122, 36.971, 24.785),
    ("Metal5",    "Metal4"):  (67.225, 49.517, 41.956),
    ("TopMetal1", "Metal1"):  ( 7.304, 39.678,  7.669),
    ("TopMetal1", "Metal2"):  ( 9.214, 42.268, 12.649),
    ("TopMetal1", "Metal3"):  (12.475, 46.611, 17.848),
    ("TopMetal1", "Metal4"):  (19.309, 52.657, 24.526),
    ("TopMetal1", "Metal5"):  (42.708, 65.859, 36.377),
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
