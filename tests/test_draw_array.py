# ============================================================================
# test_draw_array.py          vias, ties and switch row of the drawn array
# ============================================================================

from dataclasses import replace

import pytest

from conftest import CASES, ROOT
from layout import draw_array, routing, switch_row

SWITCHES = ROOT / "cells" / "segrid_array_switches.inc"
TEMPLATE = ROOT / "layout" / "array_template.toml"

#            cut          lower        upper
JOINS = {"Vmim":    ("MIM",       "TopMetal1"),
         "Via2":    ("Metal2",    "Metal3"),
         "Via3":    ("Metal3",    "Metal4"),
         "Via4":    ("Metal4",    "Metal5"),
         "TopVia1": ("Metal5",    "TopMetal1"),
         "TopVia2": ("TopMetal1", "TopMetal2")}


@pytest.fixture(scope="module")
def built():
    return draw_array.build()


@pytest.fixture(scope="module")
def table():
    return switch_row.load_table(TEMPLATE, draw_array.read_switches(SWITCHES))


def _inside(cut, shape):
    return (shape.x0 <= cut.x0 and cut.x1 <= shape.x1
            and shape.y0 <= cut.y0 and cut.y1 <= shape.y1)


# ---------------------------------------------------------------- switch fragment


def test_fragment_gives_every_switch_device(table):
    devices = draw_array.read_switches(SWITCHES)
    assert len(devices) == 64
    assert devices["XSCTP_N"] == draw_array.Device("XSCTP_N", "sp", "cfc_on", "cfcp_top", "vss",
                                                   "nmosHV", 2.8, 0.45, 2)
    assert devices["XSBPTN_P"] == draw_array.Device("XSBPTN_P", "vicm", "cfb_park_inv",
                                                    "cfbn_top", "vdd", "pmosHV", 0.3, 0.4, 1)
    assert devices["XSXN_P"] == draw_array.Device("XSXN_P", "inp", "cross_inv", "seln", "vdd",
                                                  "pmosHV", 0.3, 0.4, 1)
    assert devices["XIDI_N"].drain == "direct_inv" and devices["XIDI_N"].gate == "direct"
    placed = {name for group in table.columns.values() for column in group for name in column}
    assert placed == set(devices)


def test_garbled_fragment_fails():
    with pytest.raises(ValueError, match="malformed_switches.inc:5"):
        draw_array.read_switches(CASES / "malformed_switches.inc")


def test_missing_fragment_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        draw_array.read_switches(tmp_path / "nokit_switches.inc")


def test_two_fingers_put_the_drain_on_the_middle_strip():
    device = draw_array.Device("X", "d", "g", "s", "b", "nmosHV", 4.0, 0.45, 2)
    strips = device.strips()
    assert [net for _, net in strips] == ["s", "d", "s"]
    assert [offset for offset, _ in strips] == pytest.approx([0.15, 0.98, 1.81])
    single = draw_array.Device("X", "d", "g", "s", "b", "pmosHV", 0.3, 0.4, 1)
    assert single.strips() == [(0.15, "d"), (pytest.approx(0.93), "s")]
    assert single.active_width == pytest.approx(1.08)


# ---------------------------------------------------------------- cuts


def test_every_cut_sits_in_metal_of_its_own_net(built):
    plan, drawing = built
    metal = drawing.shapes + [r for r in drawing.rects if r.layer not in draw_array.CUT]
    for cut in (r for r in drawing.rects if r.layer in JOINS):
        for layer in JOINS[cut.layer]:
            assert any(s.layer == layer and s.net == cut.net and _inside(cut, s)
                       for s in metal), f"{cut} has no {layer} of its net around it"


def test_each_unit_gets_its_top_and_bottom_plate_cuts(built):
    plan, drawing = built
    pads = [s for s in plan.layout.shapes if s.layer == "TopMetal1" and s.kind == "plate"]
    vmim = [r for r in drawing.rects if r.layer == "Vmim"]
    assert len(pads) == 81
    for pad in pads:
        assert sum(_inside(c, pad) for c in vmim) == 2
    for tab in (s for s in plan.layout.shapes if s.kind == "tab"):
        assert sum(r.layer == "Via4" and _inside(r, tab) for r in drawing.rects) == 1


def test_each_stub_lands_on_exactly_its_own_track(built):
    plan, drawing = built
    tracks = [s for s in plan.layout.shapes if s.layer == "Metal4" and s.kind == "track"]
    stubs = [s for s in plan.layout.shapes if s.layer == "Metal3" and s.kind == "stub"
             and not s.owner]
    vias = [r for r in drawing.rects if r.layer == "Via3"]
    assert len(stubs) == 40
    for stub in stubs:
        landed = [t for t in tracks for v in vias if _inside(v, stub) and _inside(v, t)]
        assert [t.net for t in landed] == [stub.net]


def test_no_two_nets_overlap_on_one_layer(built):
    plan, drawing = built
    shapes = draw_array.route_shapes(plan, drawing)
    by_layer = {}
    for shape in shapes:
        by_layer.setdefault(shape.layer, []).append(shape)
    for group in by_layer.values():
        group.sort(key=lambda s: s.x0)
        for k, first in enumerate(group):
            for second in group[k + 1:]:
                if second.x0 >= first.x1:
                    break
                if first.net != second.net:
                    assert draw_array.overlap(first, second) is None, (first, second)


# ---------------------------------------------------------------- dummies and shields


def _touching(first, second, slack=1e-6):
    return (first.x0 <= second.x1 + slack and second.x0 <= first.x1 + slack
            and first.y0 <= second.y1 + slack and second.y0 <= first.y1 + slack)


def _reached(shapes, seed):
    """Shapes joined to the seed, on one layer by touching and across a cut by lying round it."""
    reached, front = [seed], [seed]
    while front:
        shape = front.pop()
        for other in shapes:
            if other in reached:
                continue
            if shape.layer == other.layer:
                joined = _touching(shape, other)
            elif shape.layer in JOINS and other.layer in JOINS[shape.layer]:
                joined = _inside(shape, other)
            elif other.layer in JOINS and shape.layer in JOINS[other.layer]:
                joined = _inside(other, shape)
            else:
                joined = False
            if joined:
                reached.append(other)
                front.append(other)
    return reached


@pytest.mark.parametrize("layer, layers", [
    ("Metal5", ("Metal5",)),
    ("TopMetal1", ("TopMetal1", "TopVia2", "TopMetal2")),
])
def test_every_dummy_reaches_the_ring_on_both_plates(built, layer, layers):
    # The bottom plates join the bottom ring row's on Metal5, and the top
    # plates' pads reach the TopMetal2 strap over that row through TopVia2.
    plan, drawing = built
    shapes = [s for s in plan.layout.shapes + drawing.rects
              if s.net == "vss" and s.layer in layers]
    rows = plan.assignment.grid.shape[0]
    corner = routing.site_name(rows - 1, 0)
    seed = next(s for s in plan.layout.shapes
                if s.layer == layer and s.owner == corner and s.kind == "plate")
    reached = _reached(shapes, seed)
    for site in plan.assignment.sites("DUMMY"):
        name = routing.site_name(*site)
        plate = next(s for s in plan.layout.shapes
                     if s.layer == layer and s.owner == name and s.kind == "plate")
        assert plate in reached, site


def test_lone_dummy_without_a_neighbour_fails(built):
    plan, _ = built
    grid = plan.assignment.grid.copy()
    (row, column), = [s for s in plan.assignment.sites("DUMMY")
                      if s[0] not in (0, grid.shape[0] - 1) and s[1] not in (0, grid.shape[1] - 1)
                      and s[1] != grid.shape[1] // 2 and s[1] < grid.shape[1] // 2]
    grid[row, column - 1] = "DUMMY"
    grid[row, column] = plan.assignment.grid[row, column - 1]
    moved = routing.plan(plan.template, plan.assignment.__class__(plan.template, grid))
    with pytest.raises(ValueError, match="has no strapped dummy beside it|reach no other dummy"):
        draw_array.dummy_ties(moved)


def test_each_header_shield_is_tied_to_the_ring_at_both_ends(built):
    plan, drawing = built
    for shield in plan.header_shields:
        y = 0.5 * (shield.y0 + shield.y1)
        arms = [r for r in drawing.rects if r.layer == "Metal5" and r.net == "vss"
                and r.y0 < y < r.y1 and (r.x1 == pytest.approx(shield.x0)
                                         or r.x0 == pytest.approx(shield.x1))]
        assert len(arms) == 2, shield
        for arm in arms:
            x = arm.x0 if arm.x1 == pytest.approx(shield.x0) else arm.x1
            assert any(r.layer == "Via4" and r.x0 < x < r.x1 and r.y0 < y < r.y1
                       for r in drawing.rects)


# ---------------------------------------------------------------- summing-node rule


def test_switch_row_keeps_the_summing_node_rule(built, table):
    plan, drawing = built
    draw_array.check_summing_node_rule(plan, drawing, table.like_outputs)


def with_stray(drawing, rect):
    """The drawing with one more rectangle."""
    return replace(drawing, rects=drawing.rects + [rect])


def _risers(drawing, net):
    return [s for s in drawing.shapes if s.layer == "Metal2" and s.net == net
            and s.kind == "riser"]


def test_output_wire_beside_a_summing_riser_is_caught(built, table):
    plan, drawing = built
    riser = max(_risers(drawing, "sp"), key=lambda r: r.y1 - r.y0)
    stray = draw_array.Rect("Metal2", "outp", riser.x1 + 1.0, riser.y0, riser.x1 + 1.3, riser.y1)
    with pytest.raises(routing.RoutingRuleError, match="runs beside: sp on Metal2"):
        draw_array.check_summing_node_rule(plan, with_stray(drawing, stray), table.like_outputs)


def test_chop_line_beside_a_summing_riser_is_caught(built, table):
    plan, drawing = built
    riser = max(_risers(drawing, "sn"), key=lambda r: r.y1 - r.y0)
    stray = draw_array.Rect("Metal3", "cross_inv", riser.x0 - 2.3, riser.y0, riser.x0 - 2.0,
                            riser.y1)
    with pytest.raises(routing.RoutingRuleError, match="cross_inv on Metal3"):
        draw_array.check_summing_node_rule(plan, with_stray(drawing, stray), table.like_outputs)
    draw_array.check_summing_node_rule(plan, with_stray(drawing, stray), ())


def test_chop_lines_keep_the_halo_from_the_summing_nodes(built, table):
    plan, drawing = built
    shapes = draw_array.route_shapes(plan, drawing)
    summing = [s for s in shapes if s.net in ("sp", "sn") and s.is_route]
    chop = [s for s in shapes if s.net in table.like_outputs]
    assert {s.net for s in chop} == set(table.like_outputs)
    gap = min(max(a.x0 - b.x1, b.x0 - a.x1, a.y0 - b.y1, b.y0 - a.y1)
              for a in summing for b in chop)
    assert gap >= plan.template.rules["beside_gap"]


# ---------------------------------------------------------------- ports


def test_every_port_is_labelled_once(built):
    _, drawing = built
    assert sorted(net for _, net, _, _ in drawing.labels) == sorted(draw_array.PORTS)


def test_labels_are_the_ports_of_the_schematic(built):
    _, drawing = built
    netlist = (ROOT / "cells" / "segrid_array.spice").read_text().splitlines()
    subckt = [line.split() for line in netlist if line.lower().startswith(".subckt")]
    assert len(subckt) == 1
    assert sorted(net for _, net, _, _ in drawing.labels) == sorted(subckt[0][2:])
    assert {"direct", "cross"} <= set(subckt[0][2:])
