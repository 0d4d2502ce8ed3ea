#!/usr/bin/env python3
# ============================================================================
# draw_booster.py             segrid_booster GDS from its schematic
# ============================================================================
"""Draw one gain booster with klayout.db and the kit's PCells.

Run inside the klayout binary, which holds the kit's PCells:
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \\
    klayout -zz -rd output=build/gds/segrid_booster.gds -r layout/draw_booster.py
Everything but draw() runs without KLayout.

The tail stands at the left of the NWell, with the pair row to its right.
The mirror row lies under the pair row, strip under strip, so that the pair
drains drop straight onto the mirror drains. The capacitor sits under the
tail, beside the mirror. The fold and gate ports leave on the right edge,
ref and vbp on the left.
"""

import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from layout.drawing import (WIRE, Drawing, Placement, box, cut,  # noqa: E402
                            draw_block, read_devices, snap, square, stack)

CELL = "segrid_booster"
SCHEMATIC = ROOT / "cells" / "segrid_booster.spice"
OUTPUT = ROOT / "build" / "gds" / "segrid_booster.gds"

PORTS = ("vdd", "vss", "fold", "ref", "gate", "vbp")
VDD, VSS = "vdd", "vss"

# ---------------------------------------------------------------- spacing

#                           um
RING = 1.00               # tap ring width (NBL.a for the ntap1)
EDGE = 0.30               # cell edge to the ptap1 ring, inside the thick oxide (TGO.a)
NWELL_MARGIN = 0.62       # NWell beyond the ntap1 ring (NW.e1)
WELL_GAP = 0.62           # ptap1 ring to NWell (NW.f1)
PMOS_CLEARANCE = 0.90     # ntap1 to PMOS active, the ring's nBuLay reaching 0.24 (NBL.f)
NMOS_CLEARANCE = 0.70     # ptap1 to NMOS active, below the row
NMOS_SIDE = 0.60          # ptap1 to NMOS active, at the row ends
PLATE_MARGIN = 0.60       # Metal5 plate beyond the MIM (MIM.c)
CONTACT_CLEARANCE = 0.90  # tap to active on the gate-contact side
DEVICE_GAP = 0.60         # active to active inside a matched row
TAIL_GAP = 1.00           # tail active to the pair row
TAIL_RISE = 0.70          # tail above the pair, so that the vbp and ref lines pass apart
GATE_Y = 0.37             # gate contact centre from the active edge
LINE_GAP = 0.60           # btail line above the pair row
LANDING = 2.00            # TopMetal1 pad under a TopVia2 (TV2.c)
TM2_WIDTH = 2.00          # TM2.a
TM1_SPACE = 1.64          # TM1.b
VIA4_REACH = 0.81         # Via4 to MIM

# ---------------------------------------------------------------- schematic


def read(path=SCHEMATIC):
    """Devices by role, checked against the topology the drawing wires."""
    devices, capacitors = read_devices(path, CELL)
    expected = {"xtail", "xsense", "xfold", "xdiode", "xmirror"}
    if set(devices) != expected or set(capacitors) != {"xcc"}:
        raise ValueError(f"{path}: {CELL} holds {sorted(devices) + sorted(capacitors)}, "
                         f"the drawing places {sorted(expected) + ['xcc']}")
    tail, sense, fold = devices["xtail"], devices["xsense"], devices["xfold"]
    diode, mirror = devices["xdiode"], devices["xmirror"]
    cap = capacitors["xcc"]
    joins = {
        "tail source and bulk on vdd": tail.source == tail.bulk == VDD,
        "pair sources on the tail drain": sense.source == fold.source == tail.drain,
        "pair bulks on vdd": sense.bulk == fold.bulk == VDD,
        "sense drain on the diode": sense.drain == diode.drain == diode.gate == mirror.gate,
        "fold drain on the mirror drain and cap": fold.drain == mirror.drain == cap.top,
        "mirror sources, bulks and cap on vss":
            diode.source == mirror.source == diode.bulk == mirror.bulk == cap.bottom == VSS,
        "matched pair": (sense.cell, sense.width, sense.length, sense.fingers)
            == (fold.cell, fold.width, fold.length, fold.fingers),
        "matched mirror": (diode.cell, diode.width, diode.length, diode.fingers)
            == (mirror.cell, mirror.width, mirror.length, mirror.fingers),
        "single fingers": all(d.fingers == 1 for d in devices.values()),
    }
    broken = [name for name, held in joins.items() if not held]
    if broken:
        raise ValueError(f"{path}: the drawing's wiring does not hold: {', '.join(broken)}")
    return devices, cap


def dummy(device, net, name):
    return replace(device, name=name, drain=net, gate=net, source=net, bulk=net)


def strips(device, mirrored=False):
    """Strip offsets and nets, drain and source swapped on a mirrored device.

    A one-finger device is symmetric, so the wiring alone decides which strip
    is the drain.
    """
    pairs = device.strips()
    if not mirrored:
        return pairs
    nets = [net for _, net in pairs][::-1]
    return [(offset, net) for (offset, _), net in zip(pairs, nets)]


# ---------------------------------------------------------------- pieces


def gate_contact(device, x, y, above):
    """Poly tab, contact and Metal1 pad at the middle of the gate, above or below."""
    low, high = device.poly_span()
    xg = x + 0.5 * (low + high)
    if above:
        edge = y + device.finger_width
        yg = edge + GATE_Y
        poly = box("GatPoly", device.gate, x + low, edge + 0.18, x + high, edge + 0.56)
    else:
        yg = y - GATE_Y
        poly = box("GatPoly", device.gate, x + low, y - 0.56, x + high, y - 0.18)
    rects = [poly, cut("Cont", device.gate, xg, yg),
             box("Metal1", device.gate, xg - 0.18, yg - 0.145, xg + 0.18, yg + 0.145)]
    return rects, xg, yg


def strip_via(net, x, y):
    return [box("Metal1", net, x - 0.145, y - 0.18, x + 0.145, y + 0.18), cut("Via1", net, x, y)]


def gate_stack(net, x, y):
    """Metal1 pad up to Metal3 at a gate contact."""
    return stack(net, x, y, "Metal1", "Metal3")


def tied_dummy(device, x, y, tap_edge, above):
    """Strips and gate of a dummy joined on Metal1 and run to the tap ring."""
    net = device.gate
    rects, xg, yg = gate_contact(device, x, y, above)
    top = y + device.finger_width
    first, last = (x + offset for offset, _ in device.strips())
    rects.append(box("Metal1", net, first - 0.08, yg - 0.145, last + 0.08, yg + 0.145))
    for xs in (first, last):
        if above:
            rects += [box("Metal1", net, xs - 0.08, top - 0.1, xs + 0.08, yg),
                      box("Metal1", net, xs - 0.08, tap_edge, xs + 0.08, y + 0.1)]
        else:
            rects.append(box("Metal1", net, xs - 0.08, tap_edge, xs + 0.08, y + 0.1))
    return rects


def ring(cell, net, x0, y0, x1, y1):
    """Tap ring of four abutting PCells, with a Metal1 frame over it."""
    width = snap(x1 - x0)
    side = snap(y1 - y0 - 2 * RING)
    taps = [(cell, {"w": f"{width:g}u", "l": f"{RING:g}u"}, snap(x0), snap(y0)),
            (cell, {"w": f"{width:g}u", "l": f"{RING:g}u"}, snap(x0), snap(y1 - RING)),
            (cell, {"w": f"{RING:g}u", "l": f"{side:g}u"}, snap(x0), snap(y0 + RING)),
            (cell, {"w": f"{RING:g}u", "l": f"{side:g}u"}, snap(x1 - RING), snap(y0 + RING))]
    inset = {"ntap1": 0.03, "ptap1": 0.08}[cell]
    rects = [box("Metal1", net, x0 + inset, y0 + inset, x1 - inset, y0 + RING - inset),
             box("Metal1", net, x0 + inset, y1 - RING + inset, x1 - inset, y1 - inset),
             box("Metal1", net, x0 + inset, y0 + inset, x0 + RING - inset, y1 - inset),
             box("Metal1", net, x1 - RING + inset, y0 + inset, x1 - inset, y1 - inset)]
    return taps, rects


def capacitor(cap, x, y):
    """MIM with its Metal5 plate, Vmim grid and TopMetal1 top plate, as the kit draws it."""
    rects = [box("MIM", cap.top, x, y, x + cap.width, y + cap.length),
             box("Metal5", cap.bottom, x - PLATE_MARGIN, y - PLATE_MARGIN,
                 x + cap.width + PLATE_MARGIN, y + cap.length + PLATE_MARGIN),
             box("TopMetal1", cap.top, x, y, x + cap.width, y + cap.length)]

    # Vmim kept 0.42 inside the top plate (TV1.d)
    edge = 0.42 + 0.21
    count_x = max(1, int((cap.width - 2 * edge) // 1.26) + 1)
    count_y = max(1, int((cap.length - 2 * edge) // 1.26) + 1)
    step_x = (cap.width - 2 * edge) / max(1, count_x - 1)
    step_y = (cap.length - 2 * edge) / max(1, count_y - 1)
    for i in range(count_x):
        for j in range(count_y):
            rects.append(cut("Vmim", cap.top, x + edge + i * step_x, y + edge + j * step_y))
    return rects


# ---------------------------------------------------------------- whole drawing


def build(path=SCHEMATIC):
    devices, cap = read(path)
    tail, sense, fold = devices["xtail"], devices["xsense"], devices["xfold"]
    diode, mirror = devices["xdiode"], devices["xmirror"]
    rects, placements, taps, labels = [], [], [], []

    # columns
    ntap_left = NWELL_MARGIN
    x_tail = ntap_left + RING + PMOS_CLEARANCE
    x_row = x_tail + tail.active_width + TAIL_GAP
    pitch = sense.active_width + DEVICE_GAP
    row_x = [x_row + k * pitch for k in range(4)]
    row_end = row_x[-1] + sense.active_width
    ntap_right = row_end + PMOS_CLEARANCE + RING
    ptap_left = x_row - NMOS_SIDE - RING
    ptap_right = row_end + NMOS_SIDE + RING
    right = ntap_right + NWELL_MARGIN

    # rows
    y_mirror = EDGE + RING + NMOS_CLEARANCE
    ptap_top = y_mirror + diode.finger_width + CONTACT_CLEARANCE + RING
    nwell_bottom = ptap_top + WELL_GAP
    ntap_bottom = nwell_bottom + NWELL_MARGIN
    y_pair = ntap_bottom + RING + PMOS_CLEARANCE
    y_tail = y_pair + TAIL_RISE
    ntap_top = y_tail + tail.finger_width + PMOS_CLEARANCE + RING
    top = ntap_top + NWELL_MARGIN

    # guard rings, NWell and thick oxide
    ring_taps, ring_rects = ring("ntap1", VDD, ntap_left, ntap_bottom, ntap_right, ntap_top)
    taps += ring_taps
    rects += ring_rects
    ring_taps, ring_rects = ring("ptap1", VSS, ptap_left, EDGE, ptap_right, ptap_top)
    taps += ring_taps
    rects += ring_rects
    rects += [box("NWell", VDD, 0.0, nwell_bottom, right, top),
              box("ThickGateOx", "", 0.0, 0.0, right, top)]

    # pair row: dummy, sense, fold (mirrored), dummy. One pSD covers the row
    # because the devices' own pSD leave gaps under pSD.b between them.
    pair_top = y_pair + sense.finger_width
    rects.append(box("pSD", "", x_row - 0.18, y_pair - 0.4, row_end + 0.18, pair_top + 0.4))
    strip_y = pair_top - 0.18
    ntap_edge = ntap_bottom + RING - 0.2
    row = [(dummy(sense, VDD, "xdummy_pair_left"), False), (sense, False), (fold, True),
           (dummy(sense, VDD, "xdummy_pair_right"), False)]
    gate_ys = {}
    pins = {}
    for (device, mirrored), x in zip(row, row_x):
        placements.append(Placement(device, snap(x), snap(y_pair)))
        if device.gate == VDD:
            rects += tied_dummy(device, x, y_pair, ntap_edge, above=False)
            continue
        contact, xg, yg = gate_contact(device, x, y_pair, above=False)
        rects += contact + gate_stack(device.gate, xg, yg)
        gate_ys[device.gate] = yg
        pins[device.gate] = xg
        for offset, net in strips(device, mirrored):
            rects += strip_via(net, x + offset, strip_y)
            pins.setdefault(("pair", net), x + offset)

    # tail, drain on its right strip next to the pair
    placements.append(Placement(tail, snap(x_tail), snap(y_tail)))
    (left_offset, _), (right_offset, _) = tail.strips()
    contact, x_vbp, y_vbp = gate_contact(tail, x_tail, y_tail, above=False)
    rects += contact + gate_stack(tail.gate, x_vbp, y_vbp)
    tail_source = x_tail + left_offset
    rects.append(box("Metal1", VDD, ntap_left + 0.5, y_tail + 0.3, tail_source + 0.08,
                     y_tail + tail.finger_width - 0.3))

    # btail line over the pair, down to the tail drain
    y_btail = pair_top + LINE_GAP
    tail_drain = x_tail + right_offset
    sources = [x_row + pitch + strips(sense)[1][0], x_row + 2 * pitch + strips(fold, True)[0][0]]
    rects += strip_via(tail.drain, tail_drain, y_btail)
    rects.append(box("Metal2", tail.drain, tail_drain - WIRE / 2, y_btail - WIRE / 2,
                     sources[-1] + WIRE / 2, y_btail + WIRE / 2))
    for xs in sources:
        rects.append(box("Metal2", tail.drain, xs - WIRE / 2, strip_y - 0.15, xs + WIRE / 2,
                         y_btail + WIRE / 2))

    # mirror row: dummy, diode, mirror (mirrored), dummy, gates on top
    mirror_top = y_mirror + diode.finger_width
    mirror_strip_y = mirror_top - 0.18
    ptap_edge = EDGE + RING - 0.2
    row = [(dummy(diode, VSS, "xdummy_mirror_left"), False), (diode, False), (mirror, True),
           (dummy(diode, VSS, "xdummy_mirror_right"), False)]
    bar = []
    for (device, mirrored), x in zip(row, row_x):
        placements.append(Placement(device, snap(x), snap(y_mirror)))
        if device.gate == VSS:
            rects += tied_dummy(device, x, y_mirror, ptap_edge, above=True)
            continue
        contact, xg, yg = gate_contact(device, x, y_mirror, above=True)
        rects += contact
        bar += [xg - 0.18, xg + 0.18]
        for offset, net in strips(device, mirrored):
            xs = x + offset
            if net == VSS:
                rects.append(box("Metal1", net, xs - 0.08, ptap_edge, xs + 0.08, y_mirror + 0.1))
            else:
                rects += strip_via(net, xs, mirror_strip_y)
            if net == diode.gate:
                bar.append(xs - 0.08)
                rects.append(box("Metal1", net, xs - 0.08, mirror_top - 0.1, xs + 0.08,
                                 mirror_top + GATE_Y))
            pins[("mirror", net)] = xs
    y_bar = mirror_top + GATE_Y
    rects.append(box("Metal1", diode.gate, min(bar), y_bar - 0.145, max(bar), y_bar + 0.145))

    # drains of pair and mirror joined strip over strip
    load, output = diode.drain, mirror.drain
    x_load, x_output = pins[("mirror", load)], pins[("mirror", output)]
    if (x_load, x_output) != (pins[("pair", load)], pins[("pair", output)]):
        raise ValueError("pair and mirror drains are not aligned")
    y_gate_line = y_mirror - 0.4
    rects += [box("Metal2", load, x_load - WIRE / 2, mirror_strip_y - 0.15, x_load + WIRE / 2,
                  strip_y + 0.15),
              box("Metal2", output, x_output - WIRE / 2, y_gate_line - 0.15, x_output + WIRE / 2,
                  strip_y + 0.15)]

    # capacitor under the tail, bottom plate tabbed out to the ptap1 ring
    x_cap, y_cap = PLATE_MARGIN, PLATE_MARGIN
    if x_cap + cap.width > ptap_left + 1e-6 or y_cap + cap.length + PLATE_MARGIN > nwell_bottom + 1e-6:
        raise ValueError(f"xcc of {cap.width:g} um x {cap.length:g} um does not fit beside the "
                         "mirror and under the NWell")
    rects += capacitor(cap, x_cap, y_cap)
    tab_x = x_cap + cap.width + VIA4_REACH + 0.3
    rects += [box("Metal5", VSS, x_cap + cap.width, EDGE, tab_x + 0.35, EDGE + RING)]
    rects += stack(VSS, tab_x, EDGE + RING / 2, "Metal1", "Metal5")

    # top plate out on TopMetal2 to a landing, then down to Metal3 and the mirror drain
    centre_x, centre_y = x_cap + cap.width / 2, y_cap + cap.length / 2
    landing_x = x_cap + cap.width + TM1_SPACE + LANDING / 2 + 0.05
    rects += [cut("TopVia2", output, centre_x, centre_y),
              cut("TopVia2", output, landing_x, centre_y),
              box("TopMetal2", output, centre_x - TM2_WIDTH / 2, centre_y - TM2_WIDTH / 2,
                  landing_x + TM2_WIDTH / 2, centre_y + TM2_WIDTH / 2),
              square("TopMetal1", output, landing_x, centre_y, LANDING)]
    rects += stack(output, landing_x, centre_y, "Metal3", "TopMetal1")
    rects += [box("Metal3", output, landing_x - WIRE / 2, y_gate_line - WIRE / 2,
                  landing_x + WIRE / 2, centre_y + 0.25),
              box("Metal3", output, landing_x - WIRE / 2, y_gate_line - WIRE / 2,
                  x_output + WIRE / 2, y_gate_line + WIRE / 2),
              cut("Via2", output, x_output, y_gate_line)]

    # ports: fold and gate on the right, ref and vbp on the left
    y_gate_port = ptap_top + WELL_GAP / 2
    ports = [(sense.gate, pins[sense.gate], gate_ys[sense.gate], 0.0),
             (tail.gate, x_vbp, y_vbp, 0.0),
             (fold.gate, pins[fold.gate], gate_ys[fold.gate], right),
             (output, x_output, y_gate_port, right)]
    rects.append(cut("Via2", output, x_output, y_gate_port))
    for net, x, y, edge in ports:
        away = 1.0 if edge == 0.0 else -1.0
        rects.append(box("Metal3", net, x + away * WIRE / 2, y - WIRE / 2, edge, y + WIRE / 2))
        labels.append(("Metal3", net, snap(edge + away * 0.3), snap(y)))
    labels += [("Metal1", VDD, ntap_left + RING / 2, snap((ntap_bottom + ntap_top) / 2)),
               ("Metal1", VSS, (ptap_left + ptap_right) / 2, EDGE + RING / 2)]

    footprint = (0.0, 0.0, snap(right), snap(top))
    return Drawing(rects, placements, taps, labels, footprint)


# ---------------------------------------------------------------- KLayout


def draw(output):
    draw_block(CELL, build(), output)


if __name__ == "__main__":
    draw(globals().get("output", OUTPUT))
