# ============================================================================
# test_routing.py             channel plan and the summing-node shielding rule
# ============================================================================

import tomllib

import pytest

from conftest import CASES
from layout import routing, template
from layout.geometry import Layout, Shape

RULES = {"protected": ("sp", "sn"), "forbidden": ("outp", "outn", "cfbp_bot", "cfbn_bot"),
         "beside_gap": 8.0, "beside_run": 2.0}


def _layout(*shapes):
    layout = Layout()
    layout.add(*shapes)
    return layout


# ---------------------------------------------------------------- channels


def test_channels_carry_their_units_nets(real_plan):
    for channel in real_plan.channels:
        assert [t.net for t in channel.tracks] == channel.top_nets
        assert [t.net for t in channel.bottom_tracks] == channel.bottom_nets
        assert {"sp", "sn"} <= set(channel.top_nets)
    every = {net for c in real_plan.channels for net in c.bottom_nets}
    assert every == {"outp", "outn", "csp_bot", "csn_bot", "cfbp_bot", "cfbn_bot",
                     "cfcp_bot", "cfcn_bot"}
    tops = {net for c in real_plan.channels for net in c.top_nets}
    assert tops == {"sp", "sn", "cfbp_top", "cfbn_top", "cfcp_top", "cfcn_top"}


def test_channel_is_as_wide_as_the_top_tracks(real_plan):
    for channel in real_plan.channels:
        assert channel.need_top > channel.need_bottom
        assert channel.width == pytest.approx(channel.need_top, abs=1e-9)


def test_channel_is_as_wide_as_the_bottom_tracks():
    data = tomllib.loads((CASES / "small_template.toml").read_text())
    data["wires"]["bottom"] = {"layer": "Metal4", "width": 3.0, "space": 3.0}
    plan = routing.plan(template.parse(data, "edited"))
    for channel in plan.channels:
        assert channel.need_bottom > channel.need_top
        assert channel.width == pytest.approx(channel.need_bottom, abs=1e-9)


def test_mirror_channels_match(real_plan):
    columns = real_plan.template.columns
    for channel in real_plan.channels:
        mirror = real_plan.channel(columns - channel.gap)
        assert channel.width == pytest.approx(mirror.width)
        assert channel.centre == pytest.approx(-mirror.centre)


def test_tracks_sit_between_rails_over_the_shield(real_plan):
    layout = real_plan.layout
    for channel in real_plan.channels:
        floor = [s for s in layout.shapes if s.net == "vss" and s.layer == "Metal5"
                 and s.x0 >= channel.x_left and s.x1 <= channel.x_right]
        rails = [s for s in layout.shapes if s.net == "vss" and s.layer == "TopMetal1"
                 and s.x0 >= channel.x_left and s.x1 <= channel.x_right]
        assert len(floor) == 1 and len(rails) == 2
        for track in channel.tracks + channel.bottom_tracks:
            assert floor[0].x0 < track.x - track.width / 2 < track.x + track.width / 2 < floor[0].x1
        for track in channel.tracks:
            assert min(r.x1 for r in rails) < track.x < max(r.x0 for r in rails)


def test_tall_header_shield_is_cut_between_range_buses(real_plan):
    # Six top-plate buses and eight bottom-plate buses make the header taller
    # than the 30 um that Slt.c allows a Metal5 plate without slits.
    pieces = real_plan.header_shields
    assert len(pieces) == 2
    low, high = sorted(pieces, key=lambda s: s.y0)
    assert high.y0 - low.y1 >= 0.6
    for piece in pieces:
        assert piece.height < 30.0
    cut = 0.5 * (low.y1 + high.y0)
    above = min((b for b in real_plan.header_tracks.values() if b.y > cut), key=lambda b: b.y)
    below = max((b for b in real_plan.header_tracks.values() if b.y < cut), key=lambda b: b.y)
    assert {above.net, below.net}.isdisjoint({"sp", "sn"})


def test_short_header_keeps_one_shield(small_plan):
    assert len(small_plan.header_shields) == 1


def test_header_too_tall_for_one_cut_fails(real_template):
    data = tomllib.loads(open(real_template.path).read())
    data["wires"]["bus"] = {"layer": "TopMetal2", "width": 6.0, "space": 6.0}
    with pytest.raises(routing.RoutingRuleError, match="too tall for one cut"):
        routing.plan(template.parse(data, "edited"))


def test_footprint_is_reported(real_plan):
    assert 100.0 < real_plan.width < 250.0
    assert 50.0 < real_plan.height < 150.0


# ---------------------------------------------------------------- summing-node rule


def test_real_plan_obeys_the_rule(real_plan):
    assert routing.violations(real_plan.layout, real_plan.template.rules) == []


def test_unshielded_crossing_is_found():
    layout = _layout(Shape("TopMetal1", "sp", 0, 0, 20, 1.64),
                     Shape("Metal4", "outp", 9.9, -10, 10.1, 11.64))
    found = routing.violations(layout, RULES)
    assert [kind for kind, _, _ in found] == ["crosses"]


def test_shielded_crossing_passes():
    layout = _layout(Shape("TopMetal1", "sp", 0, 0, 20, 1.64),
                     Shape("Metal4", "outp", 9.9, -10, 10.1, 11.64),
                     Shape("Metal5", "vss", 8, -2, 12, 4))
    assert routing.violations(layout, RULES) == []


def test_partly_shielded_crossing_is_found():
    layout = _layout(Shape("TopMetal1", "sp", 0, 0, 20, 1.64),
                     Shape("Metal4", "outp", 9.9, -10, 10.1, 11.64),
                     Shape("Metal5", "vss", 8, -2, 12, 1.0))
    assert len(routing.violations(layout, RULES)) == 1


def test_crossing_a_sampling_plate_is_allowed():
    layout = _layout(Shape("TopMetal1", "sp", 0, 0, 20, 1.64),
                     Shape("Metal4", "csn_bot", 9.9, -10, 10.1, 11.64))
    assert routing.violations(layout, RULES) == []


def test_parallel_run_is_found_and_shielded():
    wire = Shape("TopMetal1", "sp", 0, 0, 20, 1.64)
    output = Shape("Metal4", "outn", 0, 3.64, 20, 3.94)
    assert [k for k, _, _ in routing.violations(_layout(wire, output), RULES)] == ["runs beside"]
    under_output = Shape("Metal5", "vss", -1, 3.0, 21, 5.0)
    assert len(routing.violations(_layout(wire, output, under_output), RULES)) == 1
    floor = Shape("Metal5", "vss", -1, -1.0, 21, 5.0)
    assert routing.violations(_layout(wire, output, floor), RULES) == []
    guard = Shape("TopMetal1", "vss", 0, 2.0, 20, 3.0)
    assert routing.violations(_layout(wire, Shape("Metal5", "outn", 0, 3.64, 20, 3.94),
                                      guard), RULES) == []


def test_short_or_distant_runs_pass():
    wire = Shape("TopMetal1", "sp", 0, 0, 20, 1.64)
    short = Shape("Metal4", "outp", 0, 3.64, 1.5, 3.94)
    far = Shape("Metal4", "outp", 0, 9.7, 20, 10.0)
    assert routing.violations(_layout(wire, short), RULES) == []
    assert routing.violations(_layout(wire, far), RULES) == []


def test_unit_internal_wiring_is_not_judged():
    own = Shape("TopMetal2", "sp", 0, 0, 5, 2, owner="s0101", kind="stub")
    plate = Shape("Metal5", "outp", -3.8, -3.8, 3.8, 3.8, owner="s0101", kind="plate")
    assert routing.violations(_layout(own, plate), RULES) == []


def test_plan_raises_on_a_violation(small_plan):
    layout = small_plan.layout
    track = next(s for s in layout.shapes if s.net == "outp" and s.layer == "Metal4")
    bad = Shape("TopMetal2", "sp", track.x0 - 5, track.y1 + 30, track.x1 + 5, track.y1 + 32)
    probe = Shape("Metal3", "outp", track.x0, track.y1 + 29, track.x1, track.y1 + 33)
    broken = routing.Plan(small_plan.template, small_plan.assignment,
                          _layout(*layout.shapes, bad, probe), small_plan.channels,
                          small_plan.positions, small_plan.header_tracks, small_plan.footprint)
    with pytest.raises(routing.RoutingRuleError, match="crosses: sp"):
        routing.check_summing_node_rule(broken)
