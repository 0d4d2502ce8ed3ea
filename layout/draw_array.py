#!/usr/bin/env python3
# ============================================================================
# draw_array.py               segrid_array GDS from the routing plan
# ============================================================================
"""Draw the capacitor array, its switches and ties with klayout.db.

Run inside the klayout binary, which holds the kit's PCells:
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \\
    klayout -zz -rd output=build/gds/segrid_array.gds -r layout/draw_array.py
Everything but draw() runs without KLayout.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from layout import routing, template as templates  # noqa: E402
from layout.drawing import (CUT, GDS, TM1_WIDTH, WIRE, Device, Drawing,  # noqa: E402,F401
                            Placement, Rect, box, cut, new_layout, overlap, render, snap,
                            square, stack, write)
from layout.geometry import Layout, Shape            # noqa: E402
from layout.make_array_netlist import PORTS          # noqa: E402

TEMPLATE = ROOT / "layout" / "array_template.toml"
SWITCHES = ROOT / "cells" / "segrid_array_switches.inc"
OUTPUT = ROOT / "build" / "gds" / "segrid_array.gds"

# ---------------------------------------------------------------- switch row

# Columns from left to right. Each column holds one NMOS and the PMOS to its
# right, a row higher in the shared NWell. The bottom-plate switches carry
# the outputs and CFB bottom plates, so they sit well left of the summing-node
# switches, with the gate inverters and the link drops between the two. The
# chop selectors and their inverters take the far left end, so that their
# lines keep the same halo from the summing nodes as the outputs.
BOTTOM_COLUMNS = (("XIDI_N", "XIDI_P"), ("XICR_N", "XICR_P"),
                  ("XSXN_N", "XSXN_P"), ("XSDN_N", "XSDN_P"),
                  ("XSDP_N", "XSDP_P"), ("XSXP_N", "XSXP_P"),
                  ("XSCBN_N", "XSCBN_P"), ("XSBBN_N", "XSBBN_P"),
                  ("XSCPBN_N", "XSCPBN_P"), ("XSBPBN_N", "XSBPBN_P"), ("XSIN_N", "XSIN_P"),
                  ("XSB_N", "XSB_P"), ("XSIP_N", "XSIP_P"),
                  ("XSBPBP_N", "XSBPBP_P"), ("XSCPBP_N", "XSCPBP_P"),
                  ("XSBBP_N", "XSBBP_P"), ("XSCBP_N", "XSCBP_P"), ("XSO_N", "XSO_P"))
INVERTER_COLUMNS = (("XIBO_N", "XIBO_P"), ("XIBK_N", "XIBK_P"),
                    ("XICO_N", "XICO_P"), ("XICK_N", "XICK_P"))
TOP_COLUMNS = (("XSSP_N", "XSSP_P"), ("XSBTP_N", "XSBTP_P"), ("XSCTP_N", "XSCTP_P"),
               ("XSCTN_N", "XSCTN_P"), ("XSBTN_N", "XSBTN_P"), ("XSSN_N", "XSSN_P"),
               ("XSBPTP_N", "XSBPTP_P"), ("XSBPTN_N", "XSBPTN_P"),
               ("XSCPTP_N", "XSCPTP_P"), ("XSCPTN_N", "XSCPTN_P"))

# A chop line or a selected input that couples onto a summing node differs
# between the two chop states, so these nets keep the outputs' halo.
CHOP_NETS = ("direct", "cross", "direct_inv", "cross_inv", "selp", "seln")

# Vertical Metal2 drops for ports and for nets that are both a drain and a gate
LEFT_SLOTS = ("outp", "outn", "inp", "inn", "vocm", "p1d", "p1db", "p2", "p2b",
              "direct", "cross", "direct_inv", "cross_inv")
MIDDLE_SLOTS = ("vss", "vdd", "cfb_on_inv", "cfb_park_inv", "cfc_on_inv", "cfc_park_inv",
                "cfb_on", "cfb_park", "cfc_on", "cfc_park", "p1", "p1b")
RIGHT_SLOTS = ("vicm",)

#                          um
LINE_PITCH = 0.60        # Metal2 and Metal3 lines of the switch row, WIRE wide
TM1_PITCH = 3.28
COLUMN_GAP = 1.20        # between columns
PAIR_GAP = 1.00          # NMOS to PMOS inside a column
HALO = 8.50              # summing-node wires to output and CFB bottom-plate wires
SHIELD_REACH = 1.72      # zone shield beyond the rightmost top-plate exit
ROW_GAP = 2.00           # NWell edge to NMOS active
RING_CLEARANCE = 2.00    # array or switch row to the substrate-tie ring
RING_WIDTH = 1.00


def read_switches(path=SWITCHES):
    """MOS devices of the hand-written switch fragment, by instance name."""
    devices = {}
    pattern = re.compile(r"^(X\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\s+"
                         r"w=([\d.]+)u\s+l=([\d.]+)u\s+ng=(\d+)\s*$")
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        match = pattern.match(text)
        if not match:
            raise ValueError(f"{path}:{number}: not a switch device line: {text}")
        name, drain, gate, source, bulk, model, width, length, fingers = match.groups()
        cell = "nmosHV" if model == "sg13_hv_nmos" else "pmosHV"
        devices[name] = Device(name, drain, gate, source, bulk, cell, float(width),
                               float(length), int(fingers))
    if not devices:
        raise ValueError(f"{path}: no switch devices")
    return devices


# ---------------------------------------------------------------- vias of the plan


def plan_vias(plan):
    """Cuts that join the plan's nets across layers, with the Metal4 landings at the tabs."""
    shapes = plan.layout.shapes
    rects = []

    # Vmim under every unit pad
    for pad in (s for s in shapes if s.layer == "TopMetal1" and s.kind == "plate"):
        x, y = 0.5 * (pad.x0 + pad.x1), 0.5 * (pad.y0 + pad.y1)
        rects += [cut("Vmim", pad.net, x - 0.42, y), cut("Vmim", pad.net, x + 0.42, y)]

    # TopVia2 where a jumper or bus lands on a pad of its own net
    pads = [s for s in shapes if s.layer == "TopMetal1" and s.kind in ("plate", "pad")]
    upper = [s for s in shapes if s.layer == "TopMetal2"]
    seen = set()
    for pad in pads:
        for wire in upper:
            if wire.net != pad.net:
                continue
            region = overlap(pad, wire)
            if region is None or min(region[2] - region[0], region[3] - region[1]) < 1.9:
                continue
            key = (pad.net, snap(0.5 * (region[0] + region[2])),
                   snap(0.5 * (region[1] + region[3])))
            if key not in seen:
                seen.add(key)
                rects.append(cut("TopVia2", pad.net, key[1], key[2]))

    # tab end: Via4, Metal4 landing, Via3 into the stub
    stubs = {s.owner: s for s in shapes if s.layer == "Metal3" and s.kind == "stub" and s.owner}
    for tab in (s for s in shapes if s.kind == "tab"):
        stub = stubs[tab.owner]
        x = 0.5 * (stub.x0 + stub.x1)
        stub_y = 0.5 * (stub.y0 + stub.y1)
        tab_y = stub_y if tab.y0 <= stub.y0 and stub.y1 <= tab.y1 else 0.5 * (tab.y0 + tab.y1)
        rects += [cut("Via4", tab.net, x, tab_y), cut("Via3", tab.net, x, stub_y),
                  box("Metal4", tab.net, x - 0.15, min(tab_y, stub_y) - 0.15,
                      x + 0.15, max(min(tab_y, stub_y) + 0.35, max(tab_y, stub_y) + 0.15))]

    # Via3 where a stub or header bus meets a Metal4 wire of its own net
    lower = [s for s in shapes if s.layer == "Metal3" and not s.owner]
    fourth = [s for s in shapes if s.layer == "Metal4"]
    for wire in lower:
        for other in fourth:
            region = overlap(wire, other) if wire.net == other.net else None
            if region:
                rects.append(cut("Via3", wire.net, 0.5 * (region[0] + region[2]),
                                 0.5 * (region[1] + region[3])))

    # TopVia1 from every VSS rail into the Metal5 floor under it
    for rail in (s for s in shapes if s.layer == "TopMetal1" and s.kind == "shield"):
        x = 0.5 * (rail.x0 + rail.x1)
        count = max(2, int((rail.height - 2.0) // 6.0) + 1)
        step = (rail.height - 2.0) / (count - 1)
        rects += [cut("TopVia1", rail.net, x, rail.y0 + 1.0 + k * step) for k in range(count)]
    return rects


# ---------------------------------------------------------------- dummies to vss


def dummy_ties(plan):
    """Metal5 bridges between dummy plates, and a TopMetal2 net over their top plates.

    TopMetal1 must keep 0.6 um from every MIM (MIM.e), so a dummy's top plate
    cannot leave its MIM on TopMetal1. TopMetal2 straps run over the ring
    rows, the ring columns and every column of dummies, and land on the
    channel rails where the bottom ring row crosses them. A dummy off those
    lines is bridged on both plates to a dummy beside it across a plain gap.
    """
    template, grid = plan.template, plan.assignment.grid
    rows, columns = grid.shape
    ring = template.dummy_ring
    unit = template.unit
    half = unit["width"] / 2.0 + unit["plate_margin"]
    dummy = {(r, c) for r in range(rows) for c in range(columns)
             if template.capacitor(grid[r, c]).role == "dummy"}
    centre = plan.positions
    vss = routing.VSS
    rects = []
    parent = {site: site for site in dummy}

    def root(site):
        while parent[site] != site:
            site = parent[site]
        return site

    def join(first, second):
        parent[root(first)] = root(second)

    def plain_gap(c):
        return c + 1 - ring not in template.channels["gaps"]

    # bottom plates
    for (r, c) in sorted(dummy):
        x, y = centre[(r, c)]
        across = r in (0, rows - 1) or plain_gap(c)
        if (r, c + 1) in dummy and across:
            rects.append(box("Metal5", vss, x + half, y - half, centre[(r, c + 1)][0] - half,
                             y + half))
            join((r, c), (r, c + 1))
        if (r + 1, c) in dummy:
            rects.append(box("Metal5", vss, x - half, centre[(r + 1, c)][1] + half,
                             x + half, y - half))
            join((r, c), (r + 1, c))
    anchor = root((rows - 1, 0))
    loose = sorted(site for site in dummy if root(site) != anchor)
    if loose:
        raise ValueError(f"dummy bottom plates at {loose} reach no other dummy")

    # top plates
    pads = {s.owner: s for s in plan.layout.shapes
            if s.layer == "TopMetal1" and s.kind == "plate" and s.net == vss}
    for (r, c) in sorted(dummy):
        pad = pads[routing.site_name(r, c)]
        rects.append(cut("TopVia2", vss, 0.5 * (pad.x0 + pad.x1), 0.5 * (pad.y0 + pad.y1)))
    lines = []
    strapped = set()
    for r in (0, rows - 1):
        xs = [centre[(r, c)][0] for c in range(columns)]
        lines.append(box("TopMetal2", vss, min(xs) - 1.0, centre[(r, 0)][1] - 1.0,
                         max(xs) + 1.0, centre[(r, 0)][1] + 1.0))
        strapped |= {(r, c) for c in range(columns)}
    for c in sorted({c for r, c in dummy if all((k, c) in dummy for k in range(rows))}):
        x = centre[(0, c)][0]
        lines.append(box("TopMetal2", vss, x - 1.0, centre[(rows - 1, c)][1] - 1.0,
                         x + 1.0, centre[(0, c)][1] + 1.0))
        strapped |= {(k, c) for k in range(rows)}
    rects += lines
    for (r, c) in sorted(dummy - strapped):
        x, y = centre[(r, c)]
        beside = [k for k in (c - 1, c + 1) if (r, k) in strapped and plain_gap(min(c, k))]
        if not beside:
            raise ValueError(f"dummy top plate at {(r, c)} has no strapped dummy beside it")
        other = centre[(r, beside[0])][0]
        rects.append(box("TopMetal2", vss, min(x, other) - 1.0, y - 1.0, max(x, other) + 1.0,
                         y + 1.0))

    # landings on the channel rails, widened away from the tracks for TopVia2
    bottom_line = min(lines, key=lambda line: line.y0)
    y = 0.5 * (bottom_line.y0 + bottom_line.y1)
    for channel in plan.channels:
        for rail in (s for s in plan.layout.shapes if s.layer == "TopMetal1" and s.kind == "shield"
                     and channel.x_left < s.x0 < channel.x_right):
            if rail.x0 - channel.x_left < channel.x_right - rail.x1:
                rects += [box("TopMetal1", vss, rail.x1 - 2.0, y - 1.0, rail.x1, y + 1.0),
                          cut("TopVia2", vss, rail.x1 - 1.0, y)]
            else:
                rects += [box("TopMetal1", vss, rail.x0, y - 1.0, rail.x0 + 2.0, y + 1.0),
                          cut("TopVia2", vss, rail.x0 + 1.0, y)]
    return rects


# ---------------------------------------------------------------- switch row wiring


def _pack(intervals, order=lambda net: None):
    """Greedy track assignment of (net, low, high) intervals in their order.

    order(net) may give the track indices to try first, or None for top down.
    """
    tracks, placed = [], {}

    def free(index, low, high):
        while index >= len(tracks):
            tracks.append([])
        return all(high + LINE_PITCH <= a or b + LINE_PITCH <= low for a, b in tracks[index])

    for net, low, high in intervals:
        preferred = order(net)
        index = next((k for k in (preferred or []) if free(k, low, high)), None)
        if index is None:
            index = 0
            while not free(index, low, high):
                index += 1
        tracks[index].append((low, high))
        placed[net] = index
    return placed, max(placed.values()) + 1


def _column_width(devices, column):
    nmos, pmos = (devices[name] for name in column)
    return nmos.active_width + PAIR_GAP + pmos.active_width


def _place_columns(devices, columns, x_start):
    placed, x = [], x_start
    for column in columns:
        nmos = devices[column[0]]
        placed.append((column, x, x + nmos.active_width + PAIR_GAP))
        x += _column_width(devices, column) + COLUMN_GAP
    return placed, x - COLUMN_GAP


def switch_row(plan, devices):
    """Devices, wires, ties and port positions of the switch row below the header."""
    layout = plan.layout
    vss, vdd = routing.VSS, "vdd"
    exits_top = sorted((s for s in layout.shapes if s.kind == "exit" and s.layer == "TopMetal1"),
                       key=lambda s: -s.x0)
    exits_bottom = [s for s in layout.shapes if s.kind == "exit" and s.layer == "Metal4"]
    header_bottom = min(s.y0 for s in layout.shapes if s.kind == "exit")
    staircase = {s.net: k for k, s in enumerate(exits_top)}
    bottom_nets = {s.net for s in exits_bottom}
    rects, placements = [], []

    # columns along x
    shield_right = max(s.x1 for s in exits_top) + SHIELD_REACH
    top_start = shield_right + 2.0
    top, top_end = _place_columns(devices, TOP_COLUMNS, top_start)
    inverter_width = sum(_column_width(devices, c) + COLUMN_GAP for c in INVERTER_COLUMNS)
    inverter_start = top_start - 1.5 - inverter_width + COLUMN_GAP
    inverters, _ = _place_columns(devices, INVERTER_COLUMNS, inverter_start)
    middle_x = [inverter_start - 1.5 - k * LINE_PITCH for k in range(len(MIDDLE_SLOTS))]
    summing_left = min([x + offset for column, x_nmos, x_pmos in top
                        for name, x in zip(column, (x_nmos, x_pmos))
                        for offset, net in devices[name].strips() if net in ("sp", "sn")]
                       + [s.x0 for s in exits_top if s.net in ("sp", "sn")])
    bottom_width = sum(_column_width(devices, c) + COLUMN_GAP for c in BOTTOM_COLUMNS)
    bottom_end = min(middle_x[-1] - 1.5, summing_left - HALO)
    bottom, _ = _place_columns(devices, BOTTOM_COLUMNS, bottom_end - bottom_width + COLUMN_GAP)
    left_x = [bottom[0][1] - 1.5 - k * LINE_PITCH for k in range(len(LEFT_SLOTS))]
    right_x = [top_end + 1.5 + k * LINE_PITCH for k in range(len(RIGHT_SLOTS))]
    slot_x = dict(zip(LEFT_SLOTS, left_x)) | dict(zip(MIDDLE_SLOTS, middle_x)) \
        | dict(zip(RIGHT_SLOTS, right_x))
    tall, short = bottom, inverters + top
    columns = tall + short
    x_first = min(slot_x.values()) - 1.0
    x_last = max(max(slot_x.values()), top[-1][2] + devices[top[-1][0][1]].active_width) + 1.0

    # terminals: source and drain go up, gates go down
    up, down = [], []
    for column, x_nmos, x_pmos in columns:
        for name, x in zip(column, (x_nmos, x_pmos)):
            device = devices[name]
            for offset, net in device.strips():
                up.append((device, net, x + offset))
            low, high = device.poly_span()
            down.append((device, device.gate, x + 0.5 * (low + high)))

    # top-plate staircase on TopMetal1, a halo below the header's output buses
    forbidden = plan.template.rules["forbidden"]
    stair_top = min([header_bottom] + [s.y0 - HALO for s in layout.shapes
                                       if s.kind == "header" and s.net in forbidden])
    y_stair = {net: stair_top - k * TM1_PITCH - TM1_WIDTH / 2.0 for net, k in staircase.items()}
    stair_bottom = stair_top - (len(staircase) - 1) * TM1_PITCH - TM1_WIDTH

    # Metal3 tracks from just under the header down. A track that reaches the
    # summing-node switches keeps clear of the staircase stacks there.
    spans = {}
    for device, net, x in up:
        if net not in staircase:
            spans.setdefault(net, []).append(x)
    for exit_shape in exits_bottom:
        spans.setdefault(exit_shape.net, []).append(0.5 * (exit_shape.x0 + exit_shape.x1))
    for net in spans:
        if net in slot_x:
            spans[net].append(slot_x[net])
    y_tracks_top = header_bottom - LINE_PITCH
    track_y = lambda index: y_tracks_top - index * LINE_PITCH
    reaches = {net for net, xs in spans.items() if max(xs) > top_start - LINE_PITCH}
    lowest = int((y_tracks_top - stair_bottom - 0.15) / LINE_PITCH + 1e-9)
    clear = [k for k in range(lowest, -1, -1)
             if all(abs(track_y(k) - y) >= 0.7 for y in y_stair.values())]

    def preferred(net):
        return clear if net in reaches else None

    order = sorted(spans, key=lambda net: (net not in bottom_nets, net in reaches, net))
    track_of, _ = _pack([(net, min(spans[net]) - 0.3, max(spans[net]) + 0.3) for net in order],
                        preferred)
    if any(track_of[net] not in clear for net in reaches):
        raise ValueError("no track clear of the staircase stacks for "
                         + ", ".join(sorted(reaches)))
    y_upper = {net: track_y(track_of[net]) for net in spans}
    for net, xs in spans.items():
        rects.append(box("Metal3", net, min(xs) - 0.15, y_upper[net] - 0.15,
                         max(xs) + 0.15, y_upper[net] + 0.15))
    y_upper_bottom = min(y_upper.values()) - 0.15

    # bottom-plate exits down to their tracks
    for exit_shape in exits_bottom:
        x = 0.5 * (exit_shape.x0 + exit_shape.x1)
        y = y_upper[exit_shape.net]
        rects.append(box("Metal4", exit_shape.net, exit_shape.x0, y - 0.15, exit_shape.x1,
                         header_bottom))
        rects.append(cut("Via3", exit_shape.net, x, y))

    # top-plate exits down to their staircase lines, which run right
    ends = {}
    for device, net, x in up:
        if net in staircase:
            ends[net] = max(ends.get(net, x), x)
    for exit_shape in exits_top:
        net = exit_shape.net
        y = y_stair[net]
        rects.append(box("TopMetal1", net, exit_shape.x0, y - TM1_WIDTH / 2.0, exit_shape.x1,
                         header_bottom))
        rects.append(box("TopMetal1", net, exit_shape.x0, y - TM1_WIDTH / 2.0,
                         ends[net] + 0.85, y + TM1_WIDTH / 2.0))

    # zone shield between the top-plate and the bottom-plate wires near the exits,
    # narrow so that with the header shield it stays under the slit limit (Slt.c).
    # Below the bottom-plate tracks the staircase runs over bare substrate.
    shield_left = min(s.x0 for s in exits_top) - 1.0
    shield_bottom = min(y_upper[net] for net in bottom_nets) - 0.15 - LINE_PITCH
    rects.append(box("Metal5", vss, shield_left, shield_bottom, shield_right, header_bottom))

    # rows along y: one NWell tie on top, PMOS hung from it, NMOS under each group.
    # The short group holds the summing-node switches, so its risers stay short.
    ntap_top = min(y_upper_bottom, stair_bottom) - 1.2
    pmos_top = ntap_top - 1.0 - 1.2
    groups = []
    for group in (tall, short):
        pmos_height = max(devices[c[1]].finger_width for c, _, _ in group)
        nwell_bottom = pmos_top - pmos_height - 1.0
        nmos_top = nwell_bottom - ROW_GAP
        groups.append((group, nwell_bottom, nmos_top))
    gate_y = -0.37

    # devices, strip pads and gate contacts
    for group, nwell_bottom, nmos_top in groups:
        for column, x_nmos, x_pmos in group:
            for name, x, row_top in zip(column, (x_nmos, x_pmos), (nmos_top, pmos_top)):
                device = devices[name]
                y = row_top - device.finger_width
                placements.append(Placement(device, snap(x), snap(y)))
                for offset, net in device.strips():
                    via_y = (row_top - 0.18 if device.finger_width >= 0.36
                             else y + device.finger_width / 2)
                    rects += [box("Metal1", net, x + offset - 0.145, via_y - 0.18,
                                  x + offset + 0.145, via_y + 0.18),
                              cut("Via1", net, x + offset, via_y)]
                low, high = device.poly_span()
                xg = x + 0.5 * (low + high)
                rects += [box("GatPoly", device.gate, x + low, y - 0.56, x + high, y - 0.18),
                          cut("Cont", device.gate, xg, y + gate_y),
                          box("Metal1", device.gate, xg - 0.18, y + gate_y - 0.145, xg + 0.18,
                              y + gate_y + 0.145),
                          cut("Via1", device.gate, xg, y + gate_y)]
    nmos_bottom = min(p.y for p in placements)

    # lower buses for the gates
    gate_spans = {}
    for device, net, x in down:
        gate_spans.setdefault(net, []).append(x)
    for net in gate_spans:
        if net in slot_x:
            gate_spans[net].append(slot_x[net])
    gate_order = sorted(gate_spans)
    bus_of, bus_count = _pack([(net, min(gate_spans[net]) - 0.3, max(gate_spans[net]) + 0.3)
                               for net in gate_order])
    y_lower_top = nmos_bottom + gate_y - 1.5
    y_lower = {net: y_lower_top - bus_of[net] * LINE_PITCH for net in gate_spans}
    for net, xs in gate_spans.items():
        rects.append(box("Metal3", net, min(xs) - 0.15, y_lower[net] - 0.15,
                         max(xs) + 0.15, y_lower[net] + 0.15))
    y_lower_bottom = y_lower_top - (bus_count - 1) * LINE_PITCH - 0.15

    # drain and source wires up to their lines, gate wires down to their buses
    for placement in placements:
        device, x, y = placement.device, placement.x, placement.y
        top_y = y + device.finger_width
        for offset, net in device.strips():
            via_y = (top_y - 0.18 if device.finger_width >= 0.36
                     else y + device.finger_width / 2)
            if net in staircase:
                target = y_stair[net]
                rects += stack(net, x + offset, target, "Metal2", "TopMetal1")
            else:
                target = y_upper[net]
                rects.append(cut("Via2", net, x + offset, target))
            rects.append(box("Metal2", net, x + offset - WIRE / 2, via_y - 0.15,
                             x + offset + WIRE / 2, target + 0.15))
        low, high = device.poly_span()
        xg = x + 0.5 * (low + high)
        target = y_lower[device.gate]
        rects += [box("Metal2", device.gate, xg - WIRE / 2, target - 0.15, xg + WIRE / 2,
                      y + gate_y + 0.15),
                  cut("Via2", device.gate, xg, target)]

    # wells, thick oxide and the NWell tie
    tall_right = tall[-1][2] + devices[tall[-1][0][1]].active_width + 1.0
    row_left = columns[0][1] - 1.0
    row_right = short[-1][2] + devices[short[-1][0][1]].active_width + 1.0
    rects += [box("NWell", vdd, x_first, groups[1][1], x_last, ntap_top + 1.0),
              box("NWell", vdd, x_first, groups[0][1], tall_right, ntap_top + 1.0),
              box("ThickGateOx", "", row_left, nmos_bottom - 0.9, row_right, ntap_top + 1.0)]
    taps = [("ntap1", {"w": f"{snap(x_last - x_first - 2.0):g}u", "l": "1u"},
             snap(x_first + 1.0), snap(ntap_top - 1.0))]

    # slot drops for ports and links
    ring_bottom = y_lower_bottom - RING_CLEARANCE - RING_WIDTH
    edge = ring_bottom
    labels = []
    for net, x in slot_x.items():
        lines = [y for y in (y_upper.get(net), y_lower.get(net)) if y is not None]
        if not lines:
            raise ValueError(f"slot net {net} has no line to drop from")
        rects += [cut("Via2", net, x, y) for y in lines]
        low = min(lines) - 0.15 if net not in PORTS else edge
        rects.append(box("Metal2", net, x - WIRE / 2, low, x + WIRE / 2, max(lines) + 0.15))
        if net == vdd:
            rects.append(cut("Via1", net, x, ntap_top - 0.5))
        if net == vss:
            rects += [cut("Via1", net, x, ring_bottom + 0.5)]
        if net in PORTS:
            labels.append(("Metal2", net, x, edge + 0.3))
    for net in ("sp", "sn"):
        labels.append(("TopMetal1", net, ends[net], y_stair[net]))

    footprint = (x_first, ring_bottom, x_last, header_bottom)
    return rects, placements, taps, labels, footprint


# ---------------------------------------------------------------- ring and vss


def tie_ring(plan, row):
    """Substrate-tie ring around array and switch row, and its stacks to the Metal5 VSS."""
    x0, _, x1, y1 = plan.footprint
    x0, x1, bottom = min(x0, row[0]), max(x1, row[2]), row[1]
    left, right = x0 - RING_CLEARANCE - RING_WIDTH, x1 + RING_CLEARANCE + RING_WIDTH
    top = y1 + RING_CLEARANCE + RING_WIDTH
    vss = routing.VSS
    length = snap(right - left)
    side = snap(top - bottom - 2.0 * RING_WIDTH - 1.0)
    taps = [("ptap1", {"w": f"{length:g}u", "l": "1u"}, snap(left), snap(bottom)),
            ("ptap1", {"w": f"{length:g}u", "l": "1u"}, snap(left), snap(top - RING_WIDTH)),
            ("ptap1", {"w": "1u", "l": f"{side:g}u"}, snap(left), snap(bottom + RING_WIDTH + 0.5)),
            ("ptap1", {"w": "1u", "l": f"{side:g}u"}, snap(right - RING_WIDTH),
             snap(bottom + RING_WIDTH + 0.5))]
    rects = []
    for x in (left, right - RING_WIDTH):
        rects.append(box("Metal1", vss, x + 0.08, bottom + 0.5, x + 0.92, top - 0.5))

    # every piece of the Metal5 header shield down to the ring at both ends,
    # through an arm that keeps the stack clear of the header's wires
    for shield in plan.header_shields:
        y = 0.5 * (shield.y0 + shield.y1)
        for x, edge, arm in ((shield.x0 - 1.0, left + 0.5, shield.x0),
                             (shield.x1 + 1.0, right - 0.5, shield.x1)):
            rects += stack(vss, x, y, "Metal1", "Metal5")
            rects.append(box("Metal5", vss, x, y - 0.31, arm, y + 0.31))
            rects.append(box("Metal1", vss, edge, y - 0.5, x, y + 0.5))
    return rects, taps, (left, bottom, right, top)


# ---------------------------------------------------------------- whole drawing


def build(template_path=TEMPLATE, switches_path=SWITCHES):
    template = templates.load(template_path)
    plan = routing.plan(template)
    devices = read_switches(switches_path)
    rects = plan_vias(plan) + dummy_ties(plan)
    row_rects, placements, row_taps, labels, row_box = switch_row(plan, devices)
    ring_rects, ring_taps, footprint = tie_ring(plan, row_box)
    drawing = Drawing(rects + row_rects + ring_rects, placements, row_taps + ring_taps, labels,
                      footprint)
    check_summing_node_rule(plan, drawing)
    return plan, drawing


def route_shapes(plan, drawing):
    """Plan shapes and every added metal rectangle, device strips included, as Shapes."""
    metals = {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"}
    shapes = list(plan.layout.shapes)
    shapes += [Shape(r.layer, r.net, r.x0, r.y0, r.x1, r.y1) for r in drawing.rects
               if r.layer in metals]
    for placement in drawing.placements:
        device = placement.device
        for offset, net in device.strips():
            shapes.append(Shape("Metal1", net, placement.x + offset - 0.08, placement.y,
                                placement.x + offset + 0.08,
                                placement.y + device.finger_width))
    return shapes


def check_summing_node_rule(plan, drawing):
    """The plan's rule on the whole drawing, with the chop lines judged like the outputs."""
    layout = Layout(capacitors=plan.layout.capacitors, sides=plan.layout.sides,
                    ranges=plan.layout.ranges)
    layout.add(*route_shapes(plan, drawing))
    rules = dict(plan.template.rules)
    rules["forbidden"] = list(rules["forbidden"]) + list(CHOP_NETS)
    found = routing.violations(layout, rules)
    if found:
        lines = [f"{kind}: {w.net} on {w.layer} at ({w.x0:.2f}, {w.y0:.2f}) and {o.net} on "
                 f"{o.layer} at ({o.x0:.2f}, {o.y0:.2f})" for kind, w, o in found[:8]]
        raise routing.RoutingRuleError("switch row breaks the summing-node rule:\n  "
                                       + "\n  ".join(lines))


# ---------------------------------------------------------------- KLayout


def draw(output):
    plan, drawing = build()
    layout, top = new_layout(plan.template.cell)
    render(layout, top, drawing, extra=plan.layout.shapes)
    write(layout, output, drawing)


if __name__ == "__main__":
    draw(globals().get("output", OUTPUT))
