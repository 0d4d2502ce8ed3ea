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

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from layout import routing, switch_row, technology, template as templates  # noqa: E402
from layout.drawing import (CUT, Device, Drawing, Placement, Rect, box, cut,  # noqa: E402,F401
                            new_layout, overlap, render, snap, stack, tap_body, write)
from layout.geometry import Layout, Shape            # noqa: E402
from layout.make_array_netlist import PORTS          # noqa: E402
from layout.switch_row import read_switches          # noqa: E402,F401

TEMPLATE = ROOT / "layout" / "array_template.toml"
SWITCHES = ROOT / "cells" / "segrid_array_switches.inc"
OUTPUT = ROOT / "build" / "gds" / "segrid_array.gds"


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


# ---------------------------------------------------------------- ring and vss


def tie_ring(plan, row, spacing):
    """Substrate-tie ring around array and switch row, and its stacks to the Metal5 VSS."""
    x0, _, x1, y1 = plan.footprint
    x0, x1, bottom = min(x0, row[0]), max(x1, row[2]), row[1]
    clearance, width = spacing["ring_clearance"], spacing["ring_width"]
    left, right = x0 - clearance - width, x1 + clearance + width
    top = y1 + clearance + width
    vss = routing.VSS
    length = snap(right - left)
    side = snap(top - bottom - 2.0 * width - 1.0)
    taps = [("ptap1", {"w": f"{length:g}u", "l": "1u"}, snap(left), snap(bottom)),
            ("ptap1", {"w": f"{length:g}u", "l": "1u"}, snap(left), snap(top - width)),
            ("ptap1", {"w": "1u", "l": f"{side:g}u"}, snap(left), snap(bottom + width + 0.5)),
            ("ptap1", {"w": "1u", "l": f"{side:g}u"}, snap(right - width),
             snap(bottom + width + 0.5))]
    rects = []
    for x in (left, right - width):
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
    """The routing plan and the drawing: the plan's shapes and the switch row's, the
    cuts, the dummy ties and the ring."""
    template = templates.load(template_path)
    plan = routing.plan(template)
    devices = read_switches(switches_path)
    table = switch_row.load_table(template_path, devices)
    row = switch_row.plan_row(plan, devices, table, PORTS)
    ring_rects, ring_taps, footprint = tie_ring(plan, row.footprint, table.spacing)
    drawing = Drawing(plan_vias(plan) + dummy_ties(plan) + row.cuts + ring_rects,
                      row.placements, row.taps + ring_taps, row.labels, footprint,
                      list(plan.layout.shapes) + row.shapes)
    check_summing_node_rule(plan, drawing, table.like_outputs)
    return plan, drawing


def route_shapes(plan, drawing):
    """Every metal shape of the drawing, device strips included, as Shapes."""
    metals = {"Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"}
    shapes = [s for s in drawing.shapes if s.layer in metals]
    shapes += [Shape(r.layer, r.net, r.x0, r.y0, r.x1, r.y1) for r in drawing.rects
               if r.layer in metals]
    for placement in drawing.placements:
        device = placement.device
        for offset, net in device.strips():
            shapes.append(Shape("Metal1", net, placement.x + offset - 0.08, placement.y,
                                placement.x + offset + 0.08,
                                placement.y + device.finger_width))
    return shapes


def extraction_shapes(drawing):
    """Every conductor of the drawn array as the estimator takes it.

    The kit's devices and taps are added as the conductors that their PCells
    draw; contacts, vias and markers carry no capacitance of their own.
    """
    shapes = [s for s in drawing.shapes if s.layer in technology.LEVEL]
    rects = [r for r in drawing.rects if r.layer in technology.LEVEL and r.net]
    for placement in drawing.placements:
        if placement.mirrored:
            raise ValueError(f"{placement.device.name}: mirrored devices are not estimated")
        rects += placement.device.body(placement.x, placement.y)
    for cell, params, x, y in drawing.taps:
        rects += tap_body(cell, params, x, y, "vdd" if cell == "ntap1" else routing.VSS)
    return shapes + [Shape(r.layer, r.net, r.x0, r.y0, r.x1, r.y1) for r in rects]


def check_summing_node_rule(plan, drawing, like_outputs):
    """The plan's rule on the whole drawing, with like_outputs judged as the outputs are."""
    layout = Layout(capacitors=plan.layout.capacitors, sides=plan.layout.sides,
                    ranges=plan.layout.ranges)
    layout.add(*route_shapes(plan, drawing))
    rules = dict(plan.template.rules)
    rules["forbidden"] = list(rules["forbidden"]) + list(like_outputs)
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
    render(layout, top, drawing)
    write(layout, output, drawing)


if __name__ == "__main__":
    draw(globals().get("output", OUTPUT))
