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

from layout.drawing import (WIRE, Drawing, Placement, box, cut,  # noqa: E402
                            draw_block, read_devices, snap, stack)

CELL = "segrid_cmfb"
SCHEMATIC = ROOT / "cells" / "segrid_cmfb.spice"
OUTPUT = ROOT / "build" / "gds" / "segrid_cmfb.gds"
PORTS = ("vdd", "vss", "outp", "outn", "cmfb", "vocm", "vbcm", "p1", "p1b", "p2", "p2b")

# ---------------------------------------------------------------- floorplan

# Capacitors in one row A B B A, p side left. Bank b sits in the middle, so
# its plates join across the centre gap; bank a takes the ends and joins
# over its own bottom-plate shields. Bank a's switch group is drawn above
# the row as the mirror image of bank b's group below it.
#                    half pitches
SITES = {"xrefap":  -3,
         "xrefbp":  -1,
         "xrefbn":  +1,
         "xrefan":  +3}
FACING = {"a": +1, "b": -1}     # side of the row that holds each bank's group

# Switch columns from left to right, the same in both banks.
COLUMNS = ("outp", "ocp", "bcm", "cm", "ocn", "outn")
BANKS = ("b", "a")

# TopMetal1 must keep 0.6 um from every MIM (MIM.e), so each top plate
# leaves its pad on TopMetal2 and lands on TopMetal1 clear of the MIMs.
#                          um
PLATE_MARGIN = 0.60      # Metal5 bottom plate beyond the MIM (MIM.c)
PLATE_GAP = 1.00         # between bottom plates
PAD = (2.40, 2.00)       # TopMetal1 pad on the MIM, under a TopVia2
PAD_INSET = 0.10         # pad edge inside the MIM edge
LANDING = 2.00           # TopMetal1 under a TopVia2 (TV2.a + 2 TV2.c)
TM2_WIDTH = 2.00
# Top-plate landing and track of each bank, from the row's centre line. Bank
# a's TopMetal2 keeps more than the 8 um side halo of the extraction from
# bank b's, which it would otherwise face across the row.
TRACK = {"a": 7.70, "b": 6.10}
DROP_X = 5.00            # bottom-plate drops, from the block's centre line

# Each bank's top-plate wires between the row and its group run over Metal5
# strips of its own bottom plates, so that below them lies their own bank's
# bottom plate rather than a well or the other bank's plate. Magic still
# charges most of a TopMetal2 edge to the substrate, so these wires are kept
# short as well.
SHIELD_BEYOND = 2.50     # far edge of the strips beyond the track
SHIELD_SPACE = 0.30      # from the other bank's plates (M5.e)
SHIELD_END = 0.90        # strip ends either side of the centre line

COLUMN_PITCH = 2.60
LINE_PITCH = 0.60
RING_WIDTH = 1.00
WELL_MARGIN = 0.65       # NWell beyond the ntap ring, and ptap ring off the NWell

# Vertical lines of one column from the device's left edge. Both gates are
# contacted under their actives and run down to the four clock tracks under
# the NMOS ring. The PMOS gate line runs left of the drain line, except right
# of the cmfb line, where it moves to the far side of its own source line to
# keep the long PMOS gate lines off cmfb. The cm NMOS gate line moves left of
# the drain for the same reason, which leaves cmfb with about the same
# coupling to each clock as to its complement.
CLOCKS = ("p1", "p1b", "p2", "p2b")
#              role     PMOS gate line
GATE_P_X = {"outp":   -0.95,
            "ocp":    -0.95,
            "bcm":    -0.95,
            "cm":     -0.95,
            "ocn":     1.71,
            "outn":    1.71}
#              role     NMOS gate line
GATE_N_X = {"outp":    0.25,
            "ocp":     0.25,
            "bcm":     0.25,
            "cm":     -0.30,
            "ocn":     0.25,
            "outn":    0.25}
SOURCE_LINE = (0.83, 1.13)

# Metal2 lines beside the groups that join the two banks, from the block's
# centre line outwards. cmfb and vbcm take the outer lines, next to a supply.
#                   left    right
CHANNELS = (("p1b",  "p2b"),
            ("p1",   "p2"),
            ("outp", "outn"),
            ("vocm", "vss"),
            ("vdd",  "cmfb"),
            ("vbcm", None))
CHANNEL_X = 12.80        # innermost channel line

# Source buses under the clock tracks, two nets sharing a row where they
# leave on opposite sides.
BUS_ROWS = (("outp", "outn"), ("vocm",), ("vbcm", "cmfb"))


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
    rows["ntap_top"] = top - 1.60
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
    rows["buses"] = tuple(rows["clocks"][-1] - LINE_PITCH * (k + 1)
                          for k in range(len(BUS_ROWS)))
    rows["bottom"] = rows["buses"][-1]
    return rows


# ---------------------------------------------------------------- mirroring


def flip_rect(rect):
    return box(rect.layer, rect.net, rect.x0, -rect.y1, rect.x1, -rect.y0)


def flip_tap(tap):
    cell, params, x, y = tap
    return cell, params, x, snap(-y - float(params["l"].rstrip("u")))


def flip_placement(placement):
    return Placement(placement.device, placement.x, snap(-placement.y), mirrored=True)


# ---------------------------------------------------------------- capacitors


def plate_half(capacitor):
    return capacitor.width / 2.0 + PLATE_MARGIN


def site_x(capacitor, name):
    return SITES[name] * (plate_half(capacitor) + PLATE_GAP / 2.0)


def capacitor_row(capacitors):
    """Plates, MIMs and pads of the row, and each pad's centre."""
    rects, pads = [], {}
    for name, capacitor in capacitors.items():
        x = site_x(capacitor, name)
        half = plate_half(capacitor)
        bank = capacitor.top[0]
        inward = -1.0 if x > 0 else 1.0
        px = x + inward * (capacitor.width / 2.0 - PAD_INSET - PAD[0] / 2.0)
        py = FACING[bank] * (capacitor.length / 2.0 - PAD_INSET - PAD[1] / 2.0)
        pads[name] = (px, py)
        rects += [box("Metal5", capacitor.bottom, x - half, -half, x + half, half),
                  box("MIM", capacitor.top, x - capacitor.width / 2.0, -capacitor.length / 2.0,
                      x + capacitor.width / 2.0, capacitor.length / 2.0),
                  box("TopMetal1", capacitor.top, px - PAD[0] / 2, py - PAD[1] / 2,
                      px + PAD[0] / 2, py + PAD[1] / 2),
                  cut("Vmim", capacitor.top, px - 0.42, py),
                  cut("Vmim", capacitor.top, px + 0.42, py),
                  cut("TopVia2", capacitor.top, px, py)]
    return rects, pads


def landing(net, y):
    """TopVia2 onto TopMetal1 and the stack down to the Metal4 track at the centre line."""
    return [box("TopMetal1", net, -LANDING / 2, y - LANDING / 2, LANDING / 2, y + LANDING / 2),
            cut("TopVia2", net, 0.0, y)] + stack(net, 0.0, y, "Metal4", "TopMetal1")


def top_plates(capacitors, pads):
    """TopMetal2 from the pads to each bank's landing on the centre line."""
    rects = []
    half = TM2_WIDTH / 2.0
    for bank in BANKS:
        net = f"{bank}top"
        facing = FACING[bank]
        ends = [pads[name] for name, c in capacitors.items() if c.top == net]
        reach = max(abs(px) for px, _ in ends) + half
        y_track = facing * TRACK[bank]
        if bank == "b":
            # across the centre gap at the pads, then straight to the landing
            py = ends[0][1]
            rects += [box("TopMetal2", net, -reach, py - half, reach, py + half),
                      box("TopMetal2", net, -half, py, half, y_track + facing * half)]
        else:
            for px, py in ends:
                rects.append(box("TopMetal2", net, px - half, py - facing * half, px + half,
                                 y_track))
            rects.append(box("TopMetal2", net, -reach, y_track - half, reach, y_track + half))
        rects += landing(net, y_track)
    return rects


def shields(capacitors):
    """Metal5 strips of each bottom plate towards its group, out to the centre line."""
    rects = []
    clear = max(plate_half(c) for c in capacitors.values()) + SHIELD_SPACE
    for name, capacitor in capacitors.items():
        facing = FACING[capacitor.top[0]]
        x, half = site_x(capacitor, name), plate_half(capacitor)
        left, right = x - half, x + half
        reach = facing * (TRACK[capacitor.top[0]] + SHIELD_BEYOND)
        rects.append(box("Metal5", capacitor.bottom, max(left, SHIELD_END) if x > 0 else left,
                         facing * half, min(right, -SHIELD_END) if x < 0 else right, reach))

        # past the other bank's plates, kept clear of them
        near, end = (right, -SHIELD_END) if x < 0 else (left, SHIELD_END)
        if abs(end) < abs(near):
            rects.append(box("Metal5", capacitor.bottom, near, facing * clear, end, reach))
    return rects


def bottom_plates(capacitors, rows):
    """Metal5 from each bottom plate to its bank's bottom-plate track.

    The strips already reach over the track, so only the stack is added.
    """
    rects, drops = [], {}
    for name, capacitor in capacitors.items():
        bank = capacitor.top[0]
        drop = -DROP_X if site_x(capacitor, name) < 0 else DROP_X
        y = FACING[bank] * -rows[bank]["bottom_plate"]
        rects += stack(capacitor.bottom, drop, y, "Metal3", "Metal5")
        drops[capacitor.bottom] = drop
    return rects, drops


# ---------------------------------------------------------------- switch groups


def column_x(index):
    """Left edge of the actives of column index, placed symmetrically about x = 0."""
    return snap((index - (len(COLUMNS) - 1) / 2.0) * COLUMN_PITCH - 0.55)


def switch_group(devices, bank, rows):
    """One bank's transmission gates: PMOS row in an ntap ring over NMOS in a ptap ring.

    Drawn with the capacitors above, as bank b sits.
    """
    rects, placements = [], []
    lines = {"drain": {}, "gate": {}, "source": {}}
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
        for device, y, xv in ((pmos, y_p, x + GATE_P_X[role]), (nmos, y_n, x + GATE_N_X[role])):
            low, high = device.poly_span()
            xg = x + 0.5 * (low + high)
            yc = y - 0.37
            rects += [box("GatPoly", device.gate, x + low, y - 0.56, x + high, y - 0.18),
                      cut("Cont", device.gate, xg, yc),
                      box("Metal1", device.gate, min(xg - 0.18, xv - 0.145), yc - 0.145,
                          max(xg + 0.18, xv + 0.145), yc + 0.145),
                      cut("Via1", device.gate, xv, yc)]
            lines["gate"].setdefault(device.gate, []).append((xv, yc))

        # A top-plate drain rises on Metal4, clear of the Metal2 source and
        # gate lines beside it; a bottom-plate drain on Metal2.
        drain = nmos.drain
        xd = x + nmos.strips()[0][0]
        lines["drain"].setdefault(drain, []).append(xd)
        if drain.endswith("top"):
            rects.append(box("Metal4", drain, xd - WIRE / 2, via_n - 0.15, xd + WIRE / 2,
                             rows["top_plate"] + 0.15))
            for via_y in (via_n, via_p):
                rects += stack(drain, xd, via_y, "Metal2", "Metal4")
        else:
            track = rows["bottom_plate"]
            rects += [box("Metal2", drain, xd - WIRE / 2, via_n - 0.15, xd + WIRE / 2,
                          track + 0.15),
                      cut("Via2", drain, xd, track)]

        # source line between the strips, down to its bus
        source = nmos.source
        if pmos.source != source:
            raise ValueError(f"column {role} of bank {bank}: NMOS and PMOS sources differ")
        xs = x + 0.5 * sum(SOURCE_LINE)
        bus = rows["buses"][_bus_row(source)]
        rects.append(box("Metal2", source, x + SOURCE_LINE[0], bus - 0.15, x + SOURCE_LINE[1],
                         via_p + 0.15))
        lines["source"].setdefault(source, []).append(xs)

    # gate lines down to their clock tracks
    tracks = dict(zip(CLOCKS, rows["clocks"]))
    for net, ends in lines["gate"].items():
        y = tracks[net]
        for xv, yc in ends:
            rects += [box("Metal2", net, xv - WIRE / 2, y - 0.15, xv + WIRE / 2, yc + 0.15),
                      cut("Via2", net, xv, y)]
    return rects, placements, lines


def _bus_row(net):
    for index, nets in enumerate(BUS_ROWS):
        if net in nets:
            return index
    raise ValueError(f"source net {net} has no bus row")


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


def channel_x(net):
    for index, pair in enumerate(CHANNELS):
        if net in pair:
            side = -1.0 if pair.index(net) == 0 else 1.0
            return snap(side * (CHANNEL_X + LINE_PITCH * index))
    raise ValueError(f"{net} has no channel line")


def group_half(devices, bank, rows, ring_left, ring_right):
    """Switch group, rings, tracks and their ties to the channel lines, as bank b sits."""
    rects, placements, lines = switch_group(devices, bank, rows)
    ring_rects, taps = rings(rows, ring_left, ring_right)
    rects += ring_rects

    # top-plate track to the landing on the centre line
    net = f"{bank}top"
    xs = lines["drain"][net] + [0.0]
    y = rows["top_plate"]
    rects.append(box("Metal4", net, min(xs) - WIRE / 2, y - WIRE / 2, max(xs) + WIRE / 2,
                     y + WIRE / 2))

    # clock tracks out to their channel lines
    for net, y in zip(CLOCKS, rows["clocks"]):
        xs = [xv for xv, _ in lines["gate"].get(net, [])] + [channel_x(net)]
        rects += [box("Metal3", net, min(xs) - 0.15, y - 0.15, max(xs) + 0.15, y + 0.15),
                  cut("Via2", net, channel_x(net), y)]

    # source buses out to their channel lines
    for net, xs in lines["source"].items():
        y = rows["buses"][_bus_row(net)]
        ends = xs + [channel_x(net)]
        rects += [box("Metal3", net, min(ends) - 0.15, y - 0.15, max(ends) + 0.15, y + 0.15)]
        rects += [cut("Via2", net, x, y) for x in ends]

    # ring sides out to the supply lines
    for net, x, ring in (("vdd", ring_left + RING_WIDTH / 2, "ntap"),
                         ("vss", ring_right - RING_WIDTH / 2, "ptap")):
        y = 0.5 * (rows[f"{ring}_top"] + rows[f"{ring}_bottom"])
        xc = channel_x(net)
        rects += [cut("Via1", net, x, y), box("Metal2", net, x - WIRE / 2, y - 0.25,
                                              x + WIRE / 2, y + 0.25),
                  cut("Via2", net, x, y), cut("Via2", net, xc, y),
                  box("Metal3", net, min(x, xc) - 0.15, y - 0.15, max(x, xc) + 0.15, y + 0.15)]

    # thick oxide over the group
    rects.append(box("ThickGateOx", "", ring_left - WELL_MARGIN - 0.2, rows["ptap_bottom"] - 1.0,
                     ring_right + WELL_MARGIN + 0.2, rows["ntap_top"] + WELL_MARGIN + 0.2))
    return rects, placements, taps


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
    rows = {bank: group_rows(-TRACK[bank]) for bank in BANKS}

    # capacitor row, top plates and bottom plates
    rects, pads = capacitor_row(capacitors)
    rects += top_plates(capacitors, pads)
    rects += shields(capacitors)
    drop_rects, drops = bottom_plates(capacitors, rows)
    rects += drop_rects

    # switch groups, bank a mirrored above the row
    ring_left = column_x(0) + GATE_P_X[COLUMNS[0]] - 0.145 - 0.60 - RING_WIDTH
    ring_right = -ring_left
    placements, taps = [], []
    for bank in BANKS:
        group_rects, group_placements, group_taps = group_half(devices, bank, rows[bank],
                                                               ring_left, ring_right)
        for net, x in drops.items():
            if net.startswith(bank):
                group_rects += _bottom_track(devices, bank, net, x, rows[bank])
        if FACING[bank] > 0:
            group_rects = [flip_rect(r) for r in group_rects]
            group_placements = [flip_placement(p) for p in group_placements]
            group_taps = [flip_tap(t) for t in group_taps]
        rects += group_rects
        placements += group_placements
        taps += group_taps

    # channel lines joining the banks, with the port labels at their lower ends
    edge = rows["b"]["bottom"] - 1.00
    labels = []
    for net in PORTS:
        x = channel_x(net)
        top = -min(_channel_ends(net, rows["a"]))
        rects.append(box("Metal2", net, x - WIRE / 2, edge, x + WIRE / 2, top + 0.15))
        labels.append(("Metal2", net, x, snap(edge + 0.3)))

    metal = [r for r in rects if r.layer not in ("ThickGateOx", "NWell")]
    footprint = (snap(min(r.x0 for r in metal)), snap(edge),
                 snap(max(r.x1 for r in metal)), snap(max(r.y1 for r in metal)))
    return Drawing(rects, placements, taps, labels, footprint)


def _bottom_track(devices, bank, net, drop, rows):
    xs = [column_x(index) + devices[f"x{bank}{role}_n"].strips()[0][0]
          for index, role in enumerate(COLUMNS) if devices[f"x{bank}{role}_n"].drain == net]
    y = rows["bottom_plate"]
    ends = xs + [drop]
    return [box("Metal3", net, min(ends) - 0.15, y - 0.15, max(ends) + 0.15, y + 0.15)]


def _channel_ends(net, rows):
    if net in CLOCKS:
        return [rows["clocks"][CLOCKS.index(net)]]
    if net in ("vdd", "vss"):
        ring = "ntap" if net == "vdd" else "ptap"
        return [0.5 * (rows[f"{ring}_top"] + rows[f"{ring}_bottom"])]
    return [rows["buses"][_bus_row(net)]]


# ---------------------------------------------------------------- KLayout


def draw(output):
    draw_block(CELL, build(), output)


if __name__ == "__main__":
    draw(globals().get("output", OUTPUT))
