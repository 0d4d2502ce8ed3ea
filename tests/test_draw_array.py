# ============================================================================
# test_draw_array.py          vias, ties and switch row of the drawn array
# ============================================================================

import pytest

from conftest import CASES, ROOT
from layout import draw_array, routing

SWITCHES = ROOT / "cells" / "segrid_array_switches.inc"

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


def _inside(cut, shape):
    return (shape.x0 <= cut.x0 and cut.x1 <= shape.x1
            and shape.y0 <= cut.y0 and cut.y1 <= shape.y1)


# ---------------------------------------------------------------- switch fragment


def test_fragment_gives_every_switch_device():
    devices = draw_array.read_switches(SWITCHES)
    assert len(devices) == 44
    assert devices["XSXTP_N"] == draw_array.Device("XSXTP_N", "sp", "x4", "cfbp_top", "vss",
                                                   "nmosHV", 4.0, 0.45, 2)
    assert devices["XSXN_P"] == draw_array.Device("XSXN_P", "inp", "cross_inv", "seln", "vdd",
                                                  "pmosHV", 0.3, 0.4, 1)
    assert devices["XIDI_N"].drain == "direct_inv" and devices["XIDI_N"].gate == "direct"
    placed = {name for group in (draw_array.BOTTOM_COLUMNS, draw_array.INVERTER_COLUMNS,
                                 draw_array.TOP_COLUMNS) for column in group for name in column}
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
    metal = plan.layout.shapes + [r for r in drawing.rects if r.layer not in draw_array.CUT]
    for cut in (r for r in drawing.rects if r.layer in JOINS):
        for layer in JOINS[cut.layer]:
            assert any(s.layer == layer and s.net == cut.net and _inside(cut, s)
                       for s in metal), f"{cut} has no {layer} of its net around it"


def test_each_unit_gets_its_top_and_bottom_plate_cuts(built):
    plan, drawing = built
    pads = [s for s in plan.layout.shapes if s.layer == "TopMetal1" and s.kind == "plate"]
    vmim = [r for r in drawing.rects if r.layer == "Vmim"]
    assert len(pads) == 77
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


# ---------------------------------------------------------------- summing-node rule


def test_switch_row_keeps_the_summing_node_rule(built):
    plan, drawing = built
    draw_array.check_summing_node_rule(plan, drawing)


def with_stray(drawing, rect):
    """The drawing with one more rectangle."""
    return draw_array.Drawing(drawing.rects + [rect], drawing.placements, drawing.taps,
                              drawing.labels, drawing.footprint)


def test_output_wire_beside_a_summing_riser_is_caught(built):
    plan, drawing = built
    riser = max((r for r in drawing.rects if r.layer == "Metal2" and r.net == "sp"),
                key=lambda r: r.y1 - r.y0)
    stray = draw_array.Rect("Metal2", "outp", riser.x1 + 1.0, riser.y0, riser.x1 + 1.3, riser.y1)
    with pytest.raises(routing.RoutingRuleError, match="runs beside: sp on Metal2"):
        draw_array.check_summing_node_rule(plan, with_stray(drawing, stray))


def test_chop_line_beside_a_summing_riser_is_caught(built):
    plan, drawing = built
    riser = max((r for r in drawing.rects if r.layer == "Metal2" and r.net == "sn"),
                key=lambda r: r.y1 - r.y0)
    stray = draw_array.Rect("Metal3", "cross_inv", riser.x0 - 2.3, riser.y0, riser.x0 - 2.0,
                            riser.y1)
    with pytest.raises(routing.RoutingRuleError, match="cross_inv on Metal3"):
        draw_array.check_summing_node_rule(plan, with_stray(drawing, stray))


def test_chop_lines_keep_the_halo_from_the_summing_nodes(built):
    plan, drawing = built
    shapes = draw_array.route_shapes(plan, drawing)
    summing = [s for s in shapes if s.net in ("sp", "sn") and s.is_route]
    chop = [s for s in shapes if s.net in draw_array.CHOP_NETS]
    assert {s.net for s in chop} == set(draw_array.CHOP_NETS)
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
