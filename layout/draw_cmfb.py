#!/usr/bin/env python3
# ============================================================================
# draw_cmfb.py                segrid_cmfb GDS, capacitors and switch groups
# ============================================================================
"""Draw the switched-capacitor CMFB with klayout.db and the kit's PCells.

Run inside the klayout binary, which holds the kit's PCells:
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \\
    klayout -zz -rd output=build/gds/segrid_cmfb.gds -r layout/draw_cmfb.py
Everything but draw() runs without KLayout.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from layout.drawing import (TM1_WIDTH, WIRE, Drawing, Placement, box, cut,  # noqa: E402
                            new_layout, read_devices, render, snap, stack, write)

CELL = "segrid_cmfb"
SCHEMATIC = ROOT / "cells" / "segrid_cmfb.spice"
OUTPUT = ROOT / "build" / "gds" / "segrid_cmfb.gds"
PORTS = ("vdd", "vss", "outp", "outn", "cmfb", "vocm", "vbcm", "p1", "p1b", "p2", "p2b")

# ---------------------------------------------------------------- floorplan

# Capacitor block, common centroid: bank a on the falling diagonal, bank b
# on the rising one, p side in the left column and n side in the right.
#                     column  row
SITES = {"xrefap": (-1, +1),
         "xrefbn": (+1, +1),
         "xrefbp": (-1, -1),
         "xrefan": (+1, -1)}

# Switch columns from left to right, the same in both banks, so that each
# source line runs straight through both groups to its port.
COLUMNS = ("outp", "ocp", "bcm", "cm", "ocn", "outn")
BANKS = ("b", "a")           # from the capacitors down

# TopMetal1 must keep 0.6 um from every MIM (MIM.e), so each top plate leaves
# its pad on TopMetal2 and comes down to TopMetal1 only in the plate gaps.
#                          um
PLATE_MARGIN = 0.60      # Metal5 bottom plate beyond the MIM (MIM.c)
PLATE_GAP = 2.20         # between bottom plates, room for a TopMetal1 line 0.6 off the MIMs
PAD = (2.40, 2.00)       # TopMetal1 pad on the MIM, under a TopVia2
PAD_OFFSET = 4.20        # pad centre from the block centre, in x and y
LANDING = 2.00           # TopMetal1 under a TopVia2 (TV2.a + 2 TV2.c)
TM2_WIDTH = 2.00
PLATE_WIRE = 1.00        # Metal5 bottom-plate wires

COLUMN_PITCH = 2.60
LINE_PITCH = 0.60
RING_WIDTH = 1.00
WELL_MARGIN = 1.00       # NWell beyond the ntap ring, and ptap ring off the NWell
GROUP_TOP = -12.00       # top-plate track of the upper group
GROUP_GAP = 2.00         # lower group's top-plate track below the upper group's clocks

# Vertical lines of one column from the device's left edge. Both gates are
# contacted under their actives and run down to the four clock tracks under
# the NMOS ring, so no clock runs above the PMOS where the drain lines rise to
# the plates. The PMOS gate line runs left of the drain line, except right of
# the cmfb line, where it moves to the far side of its own source line to
# keep the long PMOS gate lines off cmfb.
CLOCKS = ("p1", "p1b", "p2", "p2b")
#              role     PMOS gate line
GATE_P_X = {"outp":   -0.95,
            "ocp":    -0.95,
            "bcm":    -0.95,
            "cm":     -0.95,
            "ocn":     1.71,
            "outn":    1.71}
GATE_N_X = 0.25
SOURCE_LINE = (0.83, 1.13)


def ring_side(length):
    """Shortest side piece at least length long whose end contacts clear the corners.

    The tap PCells centre their contact rows along a piece, and the end row of
    some lengths comes within 0.09 um of the end. Next to the 0.08 um of the
    crossing piece that breaks Cnt.b, so the side is lengthened in 0.05 um
    steps until the end row sits 0.13 um in.
    """
    length = snap(length)
    while 0.08 + ((length + 0.02 + 1e-9) % 0.34) / 2.0 < 0.13:
        length = snap(length + 0.05)
    return length


def group_rows(top):
    """Track and row heights of one switch group from its top-plate track down."""
    rows = {"top_plate": top, "bottom_plate": top - 0.80}
    rows["ntap_top"] = top - 1.40
    rows["pmos_top"] = rows["ntap_top"] - RING_WIDTH - 1.00
    rows["ntap_bottom"] = rows["pmos_top"] - 1.20 - 1.20 - RING_WIDTH
    side = rows["ntap_top"] - rows["ntap_bottom"] - 2.0 * RING_WIDTH
    rows["ntap_bottom"] -= ring_side(side) - side
    rows["ptap_top"] = rows["ntap_bottom"] - 2.0 * WELL_MARGIN
    rows["nmos_top"] = rows["ptap_top"] - RING_WIDTH - 1.00
    rows["ptap_bottom"] = rows["nmos_top"] - 0.60 - 1.20 - RING_WIDTH
    side = rows["ptap_top"] - rows["ptap_bottom"] - 2.0 * RING_WIDTH
    rows["ptap_bottom"] -= ring_side(side) - side
    rows["clocks"] = tuple(rows["ptap_bottom"] - LINE_PITCH * (k + 1) for k in range(4))
    rows["bottom"] = rows["clocks"][-1]
    return rows


# ---------------------------------------------------------------- capacitors


def capacitor_block(capacitors):
    """Plates, MIMs, pads and the two top-plate nets of the 2 x 2 block."""
    rects, centres = [], {}
    for name, capacitor in capacitors.items():
        column, row = SITES[name]
        half = capacitor.width / 2.0 + PLATE_MARGIN
        pitch = 2.0 * half + PLATE_GAP
        x, y = column * pitch / 2.0, row * pitch / 2.0
        centres[name] = (x, y, half)
        pad_x, pad_y = -column * (pitch / 2.0 - PAD_OFFSET), -row * (pitch / 2.0 - PAD_OFFSET)
        px, py = x + pad_x, y + pad_y
        rects += [box("Metal5", capacitor.bottom, x - half, y - half, x + half, y + half),
                  box("MIM", capacitor.top, x - capacitor.width / 2.0, y - capacitor.length / 2.0,
                      x + capacitor.width / 2.0, y + capacitor.length / 2.0),
                  box("TopMetal1", capacitor.top, px - PAD[0] / 2, py - PAD[1] / 2,
                      px + PAD[0] / 2, py + PAD[1] / 2),
                  cut("Vmim", capacitor.top, px - 0.42, py),
                  cut("Vmim", capacitor.top, px + 0.42, py),
                  cut("TopVia2", capacitor.top, px, py)]
    return rects, centres


def top_plates(capacitors, centres, rows_a, rows_b):
    """Top-plate wiring: atop down the centre gap, btop over it on TopMetal2."""
    rects = []
    q = PAD_OFFSET
    half_tm2 = TM2_WIDTH / 2.0
    top = {c.top for c in capacitors.values()}
    atop, btop = sorted(top)
    exit_x = -q
    exit_y = min(y - half for _, y, half in centres.values()) - 2.0

    # atop: jumpers from the pads to a TopMetal1 spine in the vertical gap
    for y in (q, -q):
        x_pad = -q if y > 0 else q
        rects += [box("TopMetal2", atop, min(x_pad, 0) - half_tm2, y - half_tm2,
                      max(x_pad, 0) + half_tm2, y + half_tm2),
                  box("TopMetal1", atop, -LANDING / 2, y - LANDING / 2, LANDING / 2,
                      y + LANDING / 2),
                  cut("TopVia2", atop, 0.0, y)]
    rects.append(box("TopMetal1", atop, -TM1_WIDTH / 2, rows_a["top_plate"], TM1_WIDTH / 2,
                     q + LANDING / 2))
    rects += stack(atop, 0.0, rows_a["top_plate"], "Metal3", "TopMetal1")

    # btop: pads joined across the horizontal gap, over the atop spine, then down
    rects += [box("TopMetal2", btop, q - half_tm2, -half_tm2, q + half_tm2, q + half_tm2),
              box("TopMetal2", btop, -q - half_tm2, -half_tm2, q + half_tm2, half_tm2),
              box("TopMetal2", btop, exit_x - half_tm2, exit_y - half_tm2, exit_x + half_tm2,
                  half_tm2),
              box("TopMetal1", btop, exit_x - LANDING / 2, exit_y - LANDING / 2,
                  exit_x + LANDING / 2, exit_y + LANDING / 2),
              cut("TopVia2", btop, exit_x, exit_y),
              box("TopMetal1", btop, exit_x - TM1_WIDTH / 2, rows_b["top_plate"],
                  exit_x + TM1_WIDTH / 2, exit_y)]
    rects += stack(btop, exit_x, rows_b["top_plate"], "Metal3", "TopMetal1")
    return rects, {atop: 0.0, btop: exit_x}


def bottom_plates(capacitors, centres, rows):
    """Metal5 from each bottom plate to its bank's bottom-plate track.

    The caps next to their group drop straight down, the far ones run down
    the outer edges.
    """
    rects, drops = [], {}
    for name, capacitor in capacitors.items():
        x, y, half = centres[name]
        column, row = SITES[name]
        target = rows[capacitor.top]["bottom_plate"]
        if row < 0:
            drop = x + column * (half - 1.0)
            top = y - half
        else:
            drop = x + column * (half + PLATE_WIRE / 2.0 + 0.70)
            top = y + PLATE_WIRE / 2.0
            rects.append(box("Metal5", capacitor.bottom, x + column * half, y - PLATE_WIRE / 2.0,
                             drop + column * PLATE_WIRE / 2.0, top))
        rects.append(box("Metal5", capacitor.bottom, drop - PLATE_WIRE / 2.0, target - 0.31,
                         drop + PLATE_WIRE / 2.0, top))
        rects += stack(capacitor.bottom, drop, target, "Metal3", "Metal5")
        drops[capacitor.bottom] = drop
    return rects, drops


# ---------------------------------------------------------------- switch groups


def column_x(index):
    """Left edge of the actives of column index, placed symmetrically about x = 0."""
    return snap((index - (len(COLUMNS) - 1) / 2.0) * COLUMN_PITCH - 0.55)


def switch_group(devices, bank, rows):
    """One bank's transmission gates: PMOS row in an ntap ring over NMOS in a ptap ring."""
    rects, placements = [], []
    lines = {"drain": {}, "gate": {}}
    for index, role in enumerate(COLUMNS):
        x = column_x(index)
        nmos, pmos = devices[f"x{bank}{role}_n"], devices[f"x{bank}{role}_p"]
        y_n = rows["nmos_top"] - nmos.finger_width
        y_p = rows["pmos_top"] - pmos.finger_width
        placements += [Placement(nmos, x, snap(y_n)), Placement(pmos, x, snap(y_p))]

        # strip vias on the facing edges of the two actives
        via_n, via_p = rows["nmos_top"] - 0.18, y_p + 0.18
        for device, via_y in ((nmos, via_n), (pmos, via_p)):
            for offset, net in device.strips():
                rects += [box("Metal1", net, x + offset - 0.145, via_y - 0.18,
                              x + offset + 0.145, via_y + 0.18),
                          cut("Via1", net, x + offset, via_y)]

        # gate contacts under the actives
        for device, y, xv in ((pmos, y_p, x + GATE_P_X[role]), (nmos, y_n, x + GATE_N_X)):
            low, high = device.poly_span()
            xg = x + 0.5 * (low + high)
            yc = y - 0.37
            rects += [box("GatPoly", device.gate, x + low, y - 0.56, x + high, y - 0.18),
                      cut("Cont", device.gate, xg, yc),
                      box("Metal1", device.gate, min(xg - 0.18, xv - 0.145), yc - 0.145,
                          max(xg + 0.18, xv + 0.145), yc + 0.145),
                      cut("Via1", device.gate, xv, yc)]
            lines["gate"].setdefault(device.gate, []).append((xv, yc))

        # drain line up, source line between the strips and down
        drain = nmos.drain
        xd = x + nmos.strips()[0][0]
        lines["drain"].setdefault(drain, []).append(xd)
        track = rows["top_plate"] if drain.endswith("top") else rows["bottom_plate"]
        rects += [box("Metal2", drain, xd - WIRE / 2, via_n - 0.15, xd + WIRE / 2, track + 0.15),
                  cut("Via2", drain, xd, track)]
        source_n, source_p = (x + nmos.strips()[1][0], x + pmos.strips()[1][0])
        rects.append(box("Metal2", nmos.source, source_p - 0.15, via_n - 0.15,
                         source_n + 0.15, via_p + 0.15))

    # gate lines down to their clock tracks
    tracks = dict(zip(CLOCKS, rows["clocks"]))
    for net, ends in lines["gate"].items():
        y = tracks[net]
        for xv, yc in ends:
            rects += [box("Metal2", net, xv - WIRE / 2, y - 0.15, xv + WIRE / 2, yc + 0.15),
                      cut("Via2", net, xv, y)]
    return rects, placements, lines, tracks


def rings(rows, left, right):
    """ntap ring in its NWell around the PMOS, ptap ring around the NMOS."""
    # Side pieces abut the top and bottom pieces, which keeps the nBuLay
    # that every ntap1 draws in one piece (NBL.b).
    taps, rects = [], []
    width = snap(right - left)
    for cell, net, top, bottom in (("ntap1", "vdd", rows["ntap_top"], rows["ntap_bottom"]),
                                   ("ptap1", "vss", rows["ptap_top"], rows["ptap_bottom"])):
        side = snap(top - bottom - 2.0 * RING_WIDTH)
        taps += [(cell, {"w": f"{width:g}u", "l": f"{RING_WIDTH:g}u"}, snap(left),
                  snap(bottom)),
                 (cell, {"w": f"{width:g}u", "l": f"{RING_WIDTH:g}u"}, snap(left),
                  snap(top - RING_WIDTH)),
                 (cell, {"w": f"{RING_WIDTH:g}u", "l": f"{side:g}u"}, snap(left),
                  snap(bottom + RING_WIDTH)),
                 (cell, {"w": f"{RING_WIDTH:g}u", "l": f"{side:g}u"},
                  snap(right - RING_WIDTH), snap(bottom + RING_WIDTH))]
        for x in (left, right - RING_WIDTH):
            rects.append(box("Metal1", net, x + 0.08, bottom + 0.5, x + 0.92, top - 0.5))
    rects.append(box("NWell", "vdd", left - WELL_MARGIN, rows["ntap_bottom"] - WELL_MARGIN,
                     right + WELL_MARGIN, rows["ntap_top"] + WELL_MARGIN))
    return rects, taps


# ---------------------------------------------------------------- whole drawing


def check_placed(devices, capacitors):
    placed = {f"x{bank}{role}_{kind}" for bank in BANKS for role in COLUMNS for kind in "np"}
    if set(devices) != placed or set(capacitors) != set(SITES):
        missing = sorted((set(devices) | set(capacitors)) - placed - set(SITES))
        extra = sorted((placed | set(SITES)) - set(devices) - set(capacitors))
        raise ValueError(f"{CELL}: schematic devices not drawn {missing}, "
                         f"drawn devices not in the schematic {extra}")


def build(schematic=SCHEMATIC):
    devices, capacitors = read_devices(schematic, CELL)
    check_placed(devices, capacitors)

    # group heights, upper bank first
    rows, top = {}, GROUP_TOP
    for bank in BANKS:
        rows[bank] = group_rows(top)
        top = rows[bank]["bottom"] - GROUP_GAP
    by_top = {f"{bank}top": rows[bank] for bank in BANKS}

    rects, centres = capacitor_block(capacitors)
    plate_rects, stacks = top_plates(capacitors, centres, rows["a"], rows["b"])
    drop_rects, drops = bottom_plates(capacitors, centres, by_top)
    rects += plate_rects + drop_rects

    # switch groups and their rings
    ring_left = column_x(0) + GATE_P_X[COLUMNS[0]] - 0.145 - 0.60 - RING_WIDTH
    ring_right = -ring_left
    placements, taps, clock_tracks, drains = [], [], {}, {}
    for bank in BANKS:
        group_rects, group_placements, lines, tracks = switch_group(devices, bank, rows[bank])
        ring_rects, ring_taps = rings(rows[bank], ring_left, ring_right)
        rects += group_rects + ring_rects
        placements += group_placements
        taps += ring_taps
        clock_tracks[bank] = tracks
        drains[bank] = lines["drain"]

    # drain buses, out to the plate drops and the top-plate stacks
    for bank in BANKS:
        for net, xs in drains[bank].items():
            ends = xs + [drops.get(net, stacks.get(net))]
            y = rows[bank]["top_plate" if net.endswith("top") else "bottom_plate"]
            rects.append(box("Metal3", net, min(ends) - 0.15, y - 0.15, max(ends) + 0.15,
                             y + 0.15))

    # source lines through both groups down to the port row
    lowest = rows[BANKS[-1]]
    port_row = lowest["bottom"] - 1.20
    edge = port_row - 1.00
    labels = []
    first = BANKS[0]
    sources = {}
    for index, role in enumerate(COLUMNS):
        x = column_x(index)
        net = devices[f"x{first}{role}_n"].source
        for bank in BANKS:
            if devices[f"x{bank}{role}_n"].source != net:
                raise ValueError(f"column {role}: banks differ in their source net")
        pmos = devices[f"x{first}{role}_p"]
        top_via = rows[first]["pmos_top"] - pmos.finger_width + 0.18
        rects.append(box("Metal2", net, x + SOURCE_LINE[0], edge, x + SOURCE_LINE[1],
                         top_via + 0.15))
        sources.setdefault(net, []).append(x + 0.5 * sum(SOURCE_LINE))
    for net, xs in sources.items():
        if len(xs) > 1:
            rects.append(box("Metal3", net, min(xs) - 0.15, port_row - 0.15, max(xs) + 0.15,
                             port_row + 0.15))
            rects += [cut("Via2", net, x, port_row) for x in xs]
        labels.append(("Metal2", net, snap(xs[0]), snap(edge + 0.3)))

    # clock, vdd and vss joiners beside the rings
    left = ring_left - WELL_MARGIN - 0.45
    right = ring_right + WELL_MARGIN + 0.45
    joiners = {"p1": left - LINE_PITCH, "p1b": left, "p2": right + LINE_PITCH, "p2b": right}
    for net, x in joiners.items():
        ys = [clock_tracks[bank][net] for bank in BANKS]
        for bank in BANKS:
            y = clock_tracks[bank][net]
            xs = [x] + [xv for xv in _gate_xs(devices, bank, net)]
            rects += [box("Metal3", net, min(xs) - 0.15, y - 0.15, max(xs) + 0.15, y + 0.15),
                      cut("Via2", net, x, y)]
        rects.append(box("Metal2", net, x - WIRE / 2, edge, x + WIRE / 2, max(ys) + 0.15))
        labels.append(("Metal2", net, snap(x), snap(edge + 0.3)))
    for net, x, ring, low in (("vdd", ring_left + RING_WIDTH / 2, "ntap", "ntap_bottom"),
                              ("vss", ring_right - RING_WIDTH / 2, "ptap", "ptap_bottom")):
        ys = [rows[bank][f"{ring}_top"] - RING_WIDTH / 2 for bank in BANKS]
        ys += [rows[bank][low] + RING_WIDTH / 2 for bank in BANKS]
        rects.append(box("Metal2", net, x - WIRE / 2, edge, x + WIRE / 2, max(ys) + 0.15))
        rects += [cut("Via1", net, x, y) for y in ys]
        labels.append(("Metal2", net, snap(x), snap(edge + 0.3)))

    # thick oxide over both groups
    well_top = rows[BANKS[0]]["ntap_top"] + WELL_MARGIN
    rects.append(box("ThickGateOx", "", ring_left - WELL_MARGIN - 0.2, lowest["ptap_bottom"] - 1.0,
                     ring_right + WELL_MARGIN + 0.2, well_top + 0.2))

    metal = [r for r in rects if r.layer not in ("ThickGateOx", "NWell")]
    footprint = (snap(min(r.x0 for r in metal)), snap(edge),
                 snap(max(r.x1 for r in metal)), snap(max(r.y1 for r in metal)))
    return Drawing(rects, placements, taps, labels, footprint)


def _gate_xs(devices, bank, net):
    xs = []
    for index, role in enumerate(COLUMNS):
        x = column_x(index)
        if devices[f"x{bank}{role}_n"].gate == net:
            xs.append(x + GATE_N_X)
        if devices[f"x{bank}{role}_p"].gate == net:
            xs.append(x + GATE_P_X[role])
    return xs


# ---------------------------------------------------------------- KLayout


def draw(output):
    drawing = build()
    layout, top = new_layout(CELL)
    render(layout, top, drawing)
    write(layout, output, drawing)


if __name__ == "__main__":
    draw(globals().get("output", OUTPUT))
