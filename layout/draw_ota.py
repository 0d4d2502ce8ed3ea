#!/usr/bin/env python3
# ============================================================================
# draw_ota.py                 segrid_ota GDS from its schematic
# ============================================================================
"""Draw the folded-cascode OTA with klayout.db and the kit's PCells.

Run inside the klayout binary, which holds the kit's PCells:
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \\
    klayout -zz -rd output=build/gds/segrid_ota.gds -r layout/draw_ota.py
Everything but draw() runs without KLayout.
"""

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from layout.drawing import (WIRE, Device, Drawing, Placement, box, cut,  # noqa: E402
                            draw_block, read_devices, snap, split)

CELL = "segrid_ota"
SCHEMATIC = ROOT / "cells" / "segrid_ota.spice"
OUTPUT = ROOT / "build" / "gds" / "segrid_ota.gds"
PORTS = ("vdd", "vss", "inp", "inn", "outp", "outn", "cmfb", "vbp", "vbpc", "vbn",
         "foldp", "foldn", "gatep", "gaten")

#                          um
PIECE_GAP = 0.80         # active to active inside a row
TRACK_PITCH = 0.60       # Metal3 tracks, WIRE wide
ROW_MARGIN = 0.90        # active edge to the nearest track, clears the gate bus
RING_MARGIN = 0.30       # ring inner edge to the nearest track
RING_WIDTH = 1.00
RING_CLEARANCE = 1.20    # device active to ring active
TAP_WELL = 0.62          # NWell beyond an ntap1 (NW.e1)
SUBSTRATE_GAP = 1.00     # NWell to ptap ring (NW.f1, NBL.f)
WELL_GAP = 2.60          # NWells of different nets (NBL.c, NBL.d)
TIE_GAP = 0.60           # between two ptap rings
EDGE = 0.50              # ring or well to the block's edge

# Tracks in a zone run top down in this order, p before n
NET_ORDER = ("vbp", "vdd", "srcp", "srcn", "vbpc", "outp", "outn", "gatep", "gaten",
             "vbn", "cmfb", "vss", "foldp", "foldn", "inp", "inn", "tail")

# Metal4 trunks: x and the edge that holds the port, if any. A trunk joins
# every track of its net that it crosses. The bias lines leave together at
# the top right, the outputs and cmfb at the top, the inputs at the bottom.
#                x       edge
TRUNKS = {
    "outp":   (-3.0,   "top"),
    "outn":   (3.0,    "top"),
    "cmfb":   (0.0,    "top"),
    "srcp":   (-6.0,   None),
    "srcn":   (6.0,    None),
    "foldp":  (-4.5,   None),
    "foldn":  (4.5,    None),
    "inp":    (-1.5,   "bottom"),
    "inn":    (1.5,    "bottom"),
    "tail":   (0.0,    None),
}
BIAS_TRUNKS = {"vbpc": 4.0, "vbn": 3.0, "vbp": 2.0}   # left of the right ring side
SIDE_PORTS = {"gatep": "left", "foldp": "left", "gaten": "right", "foldn": "right"}
PARTNERS = {"srcp": "srcn", "outp": "outn", "gatep": "gaten", "foldp": "foldn",
            "inp": "inn"}
PARTNERS.update({n: p for p, n in PARTNERS.items()})

#                        layer       space
SPACING = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21}


# ---------------------------------------------------------------- rows


@dataclass
class Row:
    name: str
    pieces: list
    gate: str                     # side of the gate bus, "up" or "down"
    up: tuple                     # strip nets wired upwards, the rest go down
    xs: list = field(default_factory=list)
    bottom: float = 0.0

    @property
    def height(self):
        return max(piece.finger_width for piece in self.pieces)

    @property
    def top(self):
        return self.bottom + self.height

    def nets(self, side):
        found = set()
        for piece in self.pieces:
            for _, net in piece.strips():
                if (net in self.up) == (side == "up"):
                    found.add(net)
            if self.gate == side:
                found.add(piece.gate)
        return sorted(found, key=NET_ORDER.index)


@dataclass
class Group:
    net: str
    tap: str
    rows: list
    top: float = 0.0
    bottom: float = 0.0


def dummy(device, name):
    net = device.bulk
    return Device(name, net, net, net, net, device.cell, device.finger_width,
                  device.length, 1)


def interleave(first, second, pattern):
    pieces = {"A": list(first), "B": list(second)}
    return [pieces[letter].pop(0) for letter in pattern]


def groups(devices):
    """Device groups top down, each in its own ring.

    The NMOS take two rings, so that no sink is more than 20 um from a
    substrate tie (LU.b).
    """
    src = Row("src", interleave(split(devices["xsrcp"], 2), split(devices["xsrcn"], 2), "ABBA"),
              "up", ())
    pcas = Row("pcas", interleave(split(devices["xpcasp"], 2), split(devices["xpcasn"], 2),
                                  "ABBA"), "down", ("srcp", "srcn"))
    ncas = Row("ncas", interleave(split(devices["xncasp"], 3), split(devices["xncasn"], 3),
                                  "ABBAAB"), "down", ("outp", "outn"))
    sinkp, sinkn = split(devices["xsinkp"], 3), split(devices["xsinkn"], 3)
    sinks = [Row("sink1", [sinkp[0], sinkn[0]], "down", ("foldp", "foldn")),
             Row("sink2", [devices["xcmfbp"], sinkn[1], sinkp[1], devices["xcmfbn"]], "down",
                 ("foldp", "foldn")),
             Row("sink3", [sinkp[2], sinkn[2]], "down", ("foldp", "foldn"))]
    pair = interleave(split(devices["xinp"], 2), split(devices["xinn"], 2), "ABBA")
    pair = [dummy(devices["xinp"], "dummy_left")] + pair + [dummy(devices["xinp"], "dummy_right")]
    return [Group("vdd", "ntap1", [src, pcas]),
            Group("vss", "ptap1", [ncas, sinks[0]]),
            Group("vss", "ptap1", sinks[1:]),
            Group("tail", "ntap1", [Row("pair", pair, "down", ("foldp", "foldn"))]),
            Group("vdd", "ntap1", [Row("tail", split(devices["xtail"], 2), "down", ("tail",))])]


def check_placed(devices, placed):
    """Every schematic device must be drawn, whole, and nothing else but dummies."""
    totals = {}
    for device in placed:
        if device.drain == device.gate == device.source == device.bulk:
            continue
        name = re.sub(r"_\d+$", "", device.name)
        if name not in devices:
            raise ValueError(f"{device.name} is not in the schematic")
        width, fingers = totals.get(name, (0.0, 0))
        totals[name] = (width + device.width, fingers + device.fingers)
    for name, device in devices.items():
        width, fingers = totals.get(name, (0.0, 0))
        if abs(width - device.width) > 1e-6 or fingers != device.fingers:
            raise ValueError(f"{name}: drawn {width:g} um in {fingers} fingers, "
                             f"schematic {device.width:g} um in {device.fingers}")


# ---------------------------------------------------------------- floorplan


def zone_height(count, upper_row, lower_row):
    upper = ROW_MARGIN if upper_row else RING_MARGIN
    lower = ROW_MARGIN if lower_row else RING_MARGIN
    need = upper + lower + WIRE + (count - 1) * TRACK_PITCH if count else 0.0
    return max(need, 2 * ROW_MARGIN if upper_row and lower_row else RING_CLEARANCE)


def group_gap(upper, lower):
    if upper.tap == lower.tap == "ntap1":
        return 2 * TAP_WELL + WELL_GAP
    if upper.tap == lower.tap == "ptap1":
        return TIE_GAP
    return TAP_WELL + SUBSTRATE_GAP


def shielded(entries, shield):
    """Zone tracks with a ring-net shield on both sides of every differential track.

    Without it each track of a pair sees other neighbours than its partner
    and the partner itself, which the extraction showed as up to 16 fF of
    imbalance on the fold nodes. A track of the ring's own net stands in for
    a shield where it already sits next to one.
    """
    result = []
    for net, owner in entries:
        if net in PARTNERS:
            if not result or result[-1][0] != shield:
                result.append((shield, None))
            result += [(net, owner), (shield, None)]
        elif net == shield and result and result[-1] == (shield, None):
            result[-1] = (net, owner)
        else:
            result.append((net, owner))
    return result


def floorplan(plan):
    """Row positions and Metal3 track heights, top down from y = 0.

    A zone between two rows holds the upper row's downward nets above the
    lower row's upward nets, so that no stub crosses a track of another net
    that a stub from the other side lands on.
    """
    tracks = []                   # (net, y, owner row name or None, group)
    y = 0.0
    for index, group in enumerate(plan):
        if index:
            y -= group_gap(plan[index - 1], group)
        group.top = y
        y -= RING_WIDTH
        rows = [None] + group.rows + [None]
        for upper, lower in zip(rows, rows[1:]):
            if upper is not None:
                upper.bottom = y - upper.height
                y = upper.bottom
            down = upper.nets("down") if upper else []
            up = lower.nets("up") if lower else []
            entries = shielded([(n, upper) for n in down] + [(n, lower) for n in up],
                               group.net)
            height = zone_height(len(entries), upper is not None, lower is not None)
            first = y - (ROW_MARGIN if upper else RING_MARGIN) - WIRE / 2
            for k, (net, owner) in enumerate(entries):
                tracks.append((net, snap(first - k * TRACK_PITCH),
                               owner.name if owner else None, group))
            y -= height
        y -= RING_WIDTH
        group.bottom = y
    for group in plan:
        for row in group.rows:
            row.bottom = snap(row.bottom)
    return tracks


def place_rows(plan):
    for group in plan:
        for row in group.rows:
            total = sum(p.active_width for p in row.pieces) + PIECE_GAP * (len(row.pieces) - 1)
            x = -total / 2.0
            row.xs = []
            for piece in row.pieces:
                row.xs.append(snap(x))
                x += piece.active_width + PIECE_GAP


# ---------------------------------------------------------------- devices and stubs


def wire_row(row, track_y, spans):
    """Placements, strip and gate stubs of one row, with the x reach of each track."""
    rects, placements = [], []
    for piece, x in zip(row.pieces, row.xs):
        height = piece.finger_width
        y = row.bottom if row.gate == "down" else snap(row.top - height)
        placements.append(Placement(piece, x, y))

        # strips up or down to their tracks
        for offset, net in piece.strips():
            sx = x + offset
            side = "up" if net in row.up else "down"
            via_y = y + height - 0.18 if side == "up" else y + 0.18
            target = track_y[(net, row.name, side)]
            rects += [box("Metal1", net, sx - 0.145, via_y - 0.18, sx + 0.145, via_y + 0.18),
                      cut("Via1", net, sx, via_y),
                      box("Metal2", net, sx - WIRE / 2, via_y + (-0.15 if side == "up" else 0.15),
                          sx + WIRE / 2, target + (0.15 if side == "up" else -0.15)),
                      cut("Via2", net, sx, target)]
            spans.setdefault((net, target), []).append(sx)

        # gate bus with a contact on every finger, one stub from the middle finger
        low, high = piece.poly_span()
        centres = [x + 0.34 + k * piece.pitch + piece.length / 2 for k in range(piece.fingers)]
        sign = -1.0 if row.gate == "down" else 1.0
        edge = y if row.gate == "down" else y + height
        bus_y = edge + sign * 0.37
        gate = piece.gate
        rects += [box("GatPoly", gate, x + low, edge + sign * 0.18, x + high, edge + sign * 0.56),
                  box("Metal1", gate, centres[0] - 0.18, bus_y - 0.145, centres[-1] + 0.18,
                      bus_y + 0.145)]
        rects += [cut("Cont", gate, cx, bus_y) for cx in centres]
        gx = centres[(piece.fingers - 1) // 2]
        target = track_y[(gate, row.name, row.gate)]
        rects += [cut("Via1", gate, gx, bus_y),
                  box("Metal2", gate, gx - WIRE / 2, bus_y - sign * 0.15, gx + WIRE / 2,
                      target + sign * 0.15),
                  cut("Via2", gate, gx, target)]
        spans.setdefault((gate, target), []).append(gx)
    return rects, placements


# ---------------------------------------------------------------- rings and wells


def ring(group, half):
    """Tap ring of a group, its Metal1 sides and, for an NWell group, the well."""
    top, bottom = group.top, group.bottom
    # The nBuLay of an ntap1 side must overlap that of the top and bottom
    # taps, or the corner leaves a notch under NBL.b.
    gap = 0.30 if group.tap == "ntap1" else 0.50
    width = f"{snap(2 * half):g}u"
    side = f"{snap(top - bottom - 2 * RING_WIDTH - 2 * gap):g}u"
    taps = [(group.tap, {"w": width, "l": "1u"}, snap(-half), snap(bottom)),
            (group.tap, {"w": width, "l": "1u"}, snap(-half), snap(top - RING_WIDTH)),
            (group.tap, {"w": "1u", "l": side}, snap(-half), snap(bottom + RING_WIDTH + gap)),
            (group.tap, {"w": "1u", "l": side}, snap(half - RING_WIDTH),
             snap(bottom + RING_WIDTH + gap))]
    rects = [box("Metal1", group.net, x + 0.08, bottom + 0.5, x + 0.92, top - 0.5)
             for x in (-half, half - RING_WIDTH)]
    if group.tap == "ntap1":
        rects.append(box("NWell", group.net, -half - TAP_WELL, bottom - TAP_WELL,
                         half + TAP_WELL, top + TAP_WELL))
    return rects, taps


def drop(net, x, y, high):
    """Cuts from a ring's Metal1 up to a track or trunk, pads along x."""
    order = ("Metal1", "Metal2", "Metal3", "Metal4")
    rects = [box("Metal1", net, x - 0.25, y - 0.145, x + 0.25, y + 0.145)]
    for k in range(1, order.index(high) + 1):
        rects.append(cut(("Via1", "Via2", "Via3")[k - 1], net, x, y))
        if order[k] != high:
            rects.append(box(order[k], net, x - 0.25, y - 0.15, x + 0.25, y + 0.15))
    return rects


# ---------------------------------------------------------------- checks


def check_spacing(rects):
    """Metal of different nets must neither touch nor come closer than its space."""
    for layer, space in SPACING.items():
        shapes = sorted((r for r in rects if r.layer == layer), key=lambda r: r.x0)
        for i, first in enumerate(shapes):
            for second in shapes[i + 1:]:
                if second.x0 >= first.x1 + space:
                    break
                if first.net == second.net:
                    continue
                if second.y0 < first.y1 + space and first.y0 < second.y1 + space:
                    raise ValueError(f"{layer}: {first.net} at ({first.x0:.3f}, {first.y0:.3f}) "
                                     f"and {second.net} at ({second.x0:.3f}, {second.y0:.3f}) "
                                     f"closer than {space} um")


# ---------------------------------------------------------------- whole drawing


def build(schematic=SCHEMATIC):
    devices, _ = read_devices(schematic, CELL)
    plan = groups(devices)
    check_placed(devices, [p for g in plan for row in g.rows for p in row.pieces])
    place_rows(plan)
    tracks = floorplan(plan)
    track_y = {}
    for net, y, owner, group in tracks:
        if owner is None:
            continue
        row = next(r for g in plan for r in g.rows if r.name == owner)
        side = "down" if y < row.bottom else "up"
        track_y[(net, owner, side)] = y

    widest = max(row.xs[-1] + row.pieces[-1].active_width for g in plan for row in g.rows)
    half = snap(widest + RING_CLEARANCE + RING_WIDTH)
    side_x = half - RING_WIDTH / 2
    top = plan[0].top + TAP_WELL + EDGE
    bottom = plan[-1].bottom - TAP_WELL - EDGE
    left, right = -half - TAP_WELL - EDGE, half + TAP_WELL + EDGE

    rects, placements, taps, labels = [], [], [], []
    spans = {}
    for group in plan:
        for row in group.rows:
            row_rects, row_placements = wire_row(row, track_y, spans)
            rects += row_rects
            placements += row_placements
        ring_rects, ring_taps = ring(group, half)
        rects += ring_rects
        taps += ring_taps

    # Metal1 across the gap between two rings of one net
    for upper, lower in zip(plan, plan[1:]):
        if upper.net == lower.net and upper.tap == lower.tap:
            rects += [box("Metal1", upper.net, x + 0.08, lower.top - 0.5, x + 0.92,
                          upper.bottom + 0.5) for x in (-half, half - RING_WIDTH)]

    # supply tracks down onto their own ring's sides
    for net, y, owner, group in tracks:
        if net == group.net:
            for x in (-side_x, side_x):
                spans.setdefault((net, y), []).append(x)
                rects += drop(net, x, y, "Metal3")

    # trunks on Metal4
    trunks = dict(TRUNKS)
    trunks.update({net: (snap(half - RING_WIDTH - offset), "top")
                   for net, offset in BIAS_TRUNKS.items()})
    for net, (x, edge) in trunks.items():
        ys = [y for n, y, owner, _ in tracks if n == net and owner]
        high = top if edge == "top" else max(ys) + WIRE / 2
        low = bottom if edge == "bottom" else min(ys) - WIRE / 2
        rects.append(box("Metal4", net, x - WIRE / 2, low, x + WIRE / 2, high))
        for y in ys:
            spans[(net, y)].append(x)
            rects.append(cut("Via3", net, x, y))
        if edge:
            labels.append(("Metal4", net, x, top - 0.3 if edge == "top" else bottom + 0.3))

    # vdd trunks from the load ring down to the tail ring
    vdd_top = plan[0].top - RING_WIDTH / 2
    vdd_bottom = plan[-1].bottom + RING_WIDTH / 2
    for x in (-side_x, side_x):
        rects += drop("vdd", x, vdd_top, "Metal4") + drop("vdd", x, vdd_bottom, "Metal4")
        rects.append(box("Metal4", "vdd", x - WIRE / 2, vdd_bottom - 0.15, x + WIRE / 2,
                         vdd_top + 0.15))

    # The two tracks of a differential pair in a zone get the same span, so
    # that their nodes see the same wire.
    for (net, owner, side), y in track_y.items():
        partner = PARTNERS.get(net)
        if partner and (partner, owner, side) in track_y:
            other = spans[(partner, track_y[(partner, owner, side)])]
            reach = max(abs(x) for x in spans[(net, y)] + other)
            spans[(net, y)] += [-reach, reach]

    # ports on the sides, on the tracks nearest the nmos cascodes
    for net, where in SIDE_PORTS.items():
        y = next(y for n, y, owner, _ in tracks if n == net and owner == "ncas")
        x = left if where == "left" else right
        spans[(net, y)].append(x + (0.15 if where == "left" else -0.15))
        labels.append(("Metal3", net, x + (0.3 if where == "left" else -0.3), y))
    labels.append(("Metal1", "vdd", 0.0, plan[0].top - RING_WIDTH / 2))
    labels.append(("Metal1", "vss", 0.0, plan[1].top - RING_WIDTH / 2))

    # tracks over the reach of their stubs, drops, trunks and ports
    for (net, y), xs in spans.items():
        rects.append(box("Metal3", net, min(xs) - WIRE / 2, y - WIRE / 2, max(xs) + WIRE / 2,
                         y + WIRE / 2))

    rects.append(box("ThickGateOx", "", left, bottom, right, top))
    check_spacing(rects + strip_rects(placements) + ring_metal(plan, half))
    return Drawing(rects, placements, taps, labels, (left, bottom, right, top))


def strip_rects(placements):
    rects = []
    for placement in placements:
        device = placement.device
        for offset, net in device.strips():
            rects.append(box("Metal1", net, placement.x + offset - 0.08, placement.y,
                             placement.x + offset + 0.08, placement.y + device.finger_width))
    return rects


def ring_metal(plan, half):
    return [box("Metal1", group.net, -half + 0.16, y, half - 0.16, y + RING_WIDTH)
            for group in plan for y in (group.bottom, group.top - RING_WIDTH)]


# ---------------------------------------------------------------- KLayout


def draw(output):
    draw_block(CELL, build(), output)


if __name__ == "__main__":
    draw(globals().get("output", OUTPUT))
