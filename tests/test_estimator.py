# ============================================================================
# test_estimator.py           routing capacitance estimator against known answers
# ============================================================================

import math
import re
import tomllib
from dataclasses import replace

import numpy as np
import pytest

from conftest import CASES, ROOT
from layout import draw_array, estimator, geometry, routing, switch_row
from layout.geometry import Shape

UNIT = 1.5 * 6.4 * 6.4 + 0.04 * 4 * 6.4      # fF, 62.464


def effective_of(layout):
    results = estimator.effective(estimator.extract(layout.shapes), layout)
    return {r.side: r for r in results}


# ---------------------------------------------------------------- (a) small array by hand


def test_small_array_by_hand():
    # The sp wire (1.64 um wide) crosses the whole 7.6 um plate of site p_a
    # (CSP), reaching 10 um beyond it on either side. Magic's fringe fraction
    # is (2/pi) atan(m d) with m = 0.02 * 42.708 = 0.85416 per um.
    #   overlap           1.64 * 7.6 * 42.708                       = 532.31 aF
    #   wire edges down   2 * 7.6 * 65.859 * (2/pi) atan(m * 2.98)   = 762.47 aF
    #                     (the plate reaches 2.98 um past each edge, fraction 0.76166)
    #   plate edges up    2 * 1.64 * 36.377 * (2/pi) atan(m * 8)     = 108.28 aF
    #                     (cut at the 8 um halo, fraction 0.90746)
    #   C(sp, csp_bot)                                              = 1403.06 aF
    # CS_eff = 2 * 62.464 + 1.40306 = 126.331 fF, CF_eff = 62.464 fF, so the
    # high range's ratio CS/CFA is 2.02246 (+1.123 % from 2). In range x1 the
    # CFB unit joins CFA: 126.331 / 124.928 = 1.01123. Magic 8.3.629 gives
    # 1403.06 aF for the same crossing.
    layout = geometry.load_layout(CASES / "hand_array.toml")
    extraction = estimator.extract(layout.shapes)
    assert extraction.between("sp", "csp_bot") == pytest.approx(1403.06, rel=2e-3)
    assert extraction.between("sp", "outp") == 0.0
    sides = effective_of(layout)
    for side in ("p", "n"):
        assert sides[side].cs_eff["x2"] == pytest.approx(126.331, rel=1e-4)
        assert sides[side].cf_eff["x2"] == pytest.approx(62.464, rel=1e-6)
        assert sides[side].ratio("x2") == pytest.approx(2.02246, rel=1e-4)
        assert sides[side].error_pct("x2") == pytest.approx(1.123, abs=0.005)
        assert sides[side].ratio("x1") == pytest.approx(1.01123, rel=1e-4)
        assert sides[side].error_pct("x1") == pytest.approx(1.123, abs=0.005)


def test_unit_capacitance_from_area_and_edge():
    layout = geometry.load_layout(CASES / "hand_array.toml")
    assert layout.unit_capacitance == pytest.approx(UNIT, rel=1e-12)


# ---------------------------------------------------------------- (b) swapped assignment


def test_swapped_sites_move_the_ratio_down():
    # Swapping CSP at p_a with CFAP at p_c moves the 1403 aF crossing from
    # CS to CF: 124.928 / (62.464 + 1.40306) = 1.95606, below 2.02246.
    before = effective_of(geometry.load_layout(CASES / "hand_array.toml"))["p"]
    after = effective_of(geometry.swap_sites(CASES / "hand_array.toml", "p_a", "p_c"))["p"]
    assert after.ratio("x2") < before.ratio("x2")
    assert after.ratio("x2") == pytest.approx(1.95606, rel=1e-4)
    assert after.cf_eff["x2"] == pytest.approx(63.867, rel=1e-4)


def test_swapping_back_restores_the_ratio():
    path = CASES / "hand_array.toml"
    twice = geometry.swap_sites(geometry.swap_sites(path, "p_a", "p_c"), "p_a", "p_c")
    assert effective_of(twice)["p"].ratio("x2") == pytest.approx(
        effective_of(geometry.load_layout(path))["p"].ratio("x2"), rel=1e-12)


def test_swap_leaves_the_other_side_alone():
    after = effective_of(geometry.swap_sites(CASES / "hand_array.toml", "p_a", "p_c"))
    assert after["n"].ratio("x2") == pytest.approx(2.02246, rel=1e-4)


# ---------------------------------------------------------------- (c) malformed inputs


def test_garbled_layout_file_fails(tmp_path):
    broken = tmp_path / "broken.toml"
    broken.write_text("[unit\nwidth = 6.4\n")
    with pytest.raises(geometry.LayoutFileError, match="not valid TOML"):
        geometry.load_layout(broken)


def test_missing_layout_file_fails(tmp_path):
    with pytest.raises(geometry.LayoutFileError, match="not found"):
        geometry.load_layout(tmp_path / "absent.toml")


def test_shape_without_a_net_fails(tmp_path):
    text = (CASES / "crossing_m5.toml").read_text().replace('net   = "outp"\n', "", 1)
    case = tmp_path / "no_net.toml"
    case.write_text(text)
    with pytest.raises(geometry.LayoutFileError, match="net"):
        geometry.load_layout(case)


def test_overlapping_nets_on_one_layer_fail():
    shapes = [Shape("Metal4", "a", 0, 0, 10, 1), Shape("Metal4", "b", 5, 0, 15, 1)]
    with pytest.raises(estimator.ShortError):
        estimator.extract(shapes)


def test_touching_nets_on_one_layer_fail():
    shapes = [Shape("Metal4", "a", 0, 0, 10, 1), Shape("Metal4", "b", 10, 0, 15, 1)]
    with pytest.raises(estimator.ShortError):
        estimator.extract(shapes)


def test_empty_layout_fails():
    with pytest.raises(ValueError):
        estimator.extract([])


# ---------------------------------------------------------------- (d) one crossing


def test_one_crossing_over_minimum_metal5():
    # TopMetal1 1.64 um over Metal5 0.2 um, Magic's SG13G2 coefficients:
    #   overlap          1.64 * 0.2 * 42.708               =  14.01 aF
    #   TopMetal1 edges  2 * 0.2 * 65.859  = 26.34 aF
    #   Metal5 edges     2 * 1.64 * 36.377 = 119.32 aF
    # With the fringe taken in full this is 159.7 aF, the "about 0.16 fF" of
    # the budget. Magic cuts the fringe at its 8 um halo, where the fraction
    # is (2/pi) atan(0.85416 * 8) = 0.90746, so 14.01 + 145.66 * 0.90746 =
    # 146.19 aF, which Magic 8.3.629 reports for this geometry.
    layout = geometry.load_layout(CASES / "crossing_m5.toml")
    coupling = estimator.extract(layout.shapes).between("sp", "outp")
    fraction = 0.6366 * math.atan(0.02 * 42.708 * 8.0)
    by_hand = 1.64 * 0.2 * 42.708 + (2 * 0.2 * 65.859 + 2 * 1.64 * 36.377) * fraction
    assert by_hand == pytest.approx(146.19, abs=0.05)
    assert coupling == pytest.approx(by_hand, rel=1e-3)
    assert 140.0 < coupling < 160.0


def test_crossing_is_0_26_percent_of_cfa():
    layout = geometry.load_layout(CASES / "crossing_m5.toml")
    coupling = estimator.extract(layout.shapes).between("sp", "outp") / 1000.0
    assert 100.0 * coupling / UNIT == pytest.approx(0.234, abs=0.005)


def test_shield_between_removes_the_crossing():
    layout = geometry.load_layout(CASES / "crossing_m5.toml")
    over_metal4 = [Shape("Metal4", s.net, s.x0, s.y0, s.x1, s.y1) if s.layer == "Metal5" else s
                   for s in layout.shapes]
    bare = estimator.extract(over_metal4).between("sp", "outp")
    shield = Shape("Metal5", "vss", -12.0, -12.0, 32.0, 14.0)
    shielded = estimator.extract(over_metal4 + [shield]).between("sp", "outp")
    assert bare > 50.0
    assert shielded == 0.0


# ---------------------------------------------------------------- (e) crossing to the other output


def _with_crossing(net):
    """The hand array plus a second sp wire, clear of everything, crossed as in crossing_m5."""
    layout = geometry.load_layout(CASES / "hand_array.toml")
    layout.add(Shape("TopMetal1", "sp", 100.0, 40.0, 120.0, 41.64),
               Shape("Metal5", net, 109.9, 30.0, 110.1, 51.64))
    return layout


def _plain_with_wire():
    layout = geometry.load_layout(CASES / "hand_array.toml")
    layout.add(Shape("TopMetal1", "sp", 100.0, 40.0, 120.0, 41.64))
    return layout


def test_crossing_own_output_lowers_the_ratio():
    # One 146.19 aF crossing onto outp adds to CF_eff of side p:
    # 126.331 / (62.464 + 0.14619) = 2.01774, down from 2.02246.
    base = effective_of(_plain_with_wire())["p"]
    own = effective_of(_with_crossing("outp"))["p"]
    assert own.cf_eff["x2"] - base.cf_eff["x2"] == pytest.approx(0.14619, rel=2e-3)
    assert own.ratio("x2") == pytest.approx(2.01774, rel=1e-4)
    assert own.ratio("x2") < base.ratio("x2")


def test_crossing_other_output_raises_the_ratio():
    # The same crossing onto outn comes off CF_eff of side p:
    # 126.331 / (62.464 - 0.14619) = 2.02720.
    base = effective_of(_plain_with_wire())["p"]
    own = effective_of(_with_crossing("outp"))["p"]
    other = effective_of(_with_crossing("outn"))["p"]
    assert other.cf_eff["x2"] - base.cf_eff["x2"] == pytest.approx(-0.14619, rel=2e-3)
    assert other.ratio("x2") == pytest.approx(2.02720, rel=1e-4)
    assert other.ratio("x2") > base.ratio("x2") > own.ratio("x2")


def test_crossing_other_sampling_plate_lowers_cs():
    base = effective_of(_plain_with_wire())["p"]
    other = effective_of(_with_crossing("csn_bot"))["p"]
    assert other.cs_eff["x2"] - base.cs_eff["x2"] == pytest.approx(-0.14619, rel=2e-3)
    assert other.ratio("x2") < base.ratio("x2")


def test_range_bottom_plate_counts_only_where_it_joins():
    base = effective_of(_plain_with_wire())["p"]
    crossed = effective_of(_with_crossing("cfbp_bot"))["p"]
    assert crossed.cf_eff["x2"] == pytest.approx(base.cf_eff["x2"], rel=1e-9)
    assert crossed.cf_eff["x1"] - base.cf_eff["x1"] == pytest.approx(0.14619, rel=2e-3)


def _three_ranges(*extra):
    """The hand array with a one-unit CFC on each side that joins a third range only.

    CS is two units, so the ranges are CS over CFA (x2), over CFA and CFB
    (x1) and over all three (low, 2/3). CFC's plates sit 40 um from
    everything else.
    """
    layout = geometry.load_layout(CASES / "hand_array.toml")
    layout.ranges.append(geometry.Range("low", 0))
    layout.capacitors = [replace(c, joins=("x1", "low")) if c.role == "range" else c
                         for c in layout.capacitors]
    for side, x in (("p", 200.0), ("n", 260.0)):
        layout.capacitors.append(geometry.Capacitor(f"CFC{side.upper()}", f"cfc{side}_top",
                                                    f"cfc{side}_bot", 1, "range", side, ("low",)))
        layout.add(Shape("Metal5", f"cfc{side}_bot", x, 0.0, x + 7.6, 7.6, f"{side}_f", "plate"))
    layout.add(Shape("TopMetal1", "sp", 100.0, 40.0, 120.0, 41.64), *extra)
    return layout


def test_third_range_joins_its_own_capacitor_only():
    base = effective_of(_three_ranges())["p"]
    assert base.ranges == ["x2", "x1", "low"]
    assert base.cf["low"] == pytest.approx(3 * UNIT, rel=1e-12)
    assert base.ideal("low") == pytest.approx(2.0 / 3.0, rel=1e-12)

    # sp crossing cfcp_bot: part of the output only where CFC joins
    crossed = effective_of(_three_ranges(Shape("Metal5", "cfcp_bot", 109.9, 30.0, 110.1,
                                               51.64)))["p"]
    assert crossed.cf_eff["x2"] == pytest.approx(base.cf_eff["x2"], rel=1e-12)
    assert crossed.cf_eff["x1"] == pytest.approx(base.cf_eff["x1"], rel=1e-12)
    assert crossed.cf_eff["low"] - base.cf_eff["low"] == pytest.approx(0.14619, rel=2e-3)


def test_joined_top_plate_crossing_the_other_output_lowers_cf():
    # cfcp_top is part of sp in range low only, so its crossing onto outn
    # comes off CF there, and the same crossing from cfcn_top does on side n
    wire = Shape("TopMetal1", "cfcp_top", 300.0, 40.0, 320.0, 41.64)
    output = Shape("Metal5", "outn", 309.9, 30.0, 310.1, 51.64)
    base = effective_of(_three_ranges())
    crossed = effective_of(_three_ranges(wire, output))
    assert crossed["p"].cf_eff["low"] - base["p"].cf_eff["low"] == pytest.approx(-0.14619,
                                                                                rel=2e-3)
    assert crossed["p"].cf_eff["x1"] == pytest.approx(base["p"].cf_eff["x1"], rel=1e-12)
    assert crossed["n"].cf_eff["low"] == pytest.approx(base["n"].cf_eff["low"], rel=1e-12)
    assert crossed["p"].wire_load["low"] > base["p"].wire_load["low"]
    assert crossed["p"].wire_load["x1"] == pytest.approx(base["p"].wire_load["x1"], rel=1e-12)


def test_layout_without_ranges_is_refused():
    layout = geometry.load_layout(CASES / "crossing_m5.toml")
    with pytest.raises(ValueError, match="no ranges"):
        estimator.effective(estimator.extract(layout.shapes), layout)


# ---------------------------------------------------------------- against Magic


def _magic_cases():
    data = tomllib.loads((CASES / "magic_reference.toml").read_text())
    return [pytest.param(case, id=case["name"],
                         marks=[pytest.mark.xfail(reason=case["miss"], strict=True)]
                         if "miss" in case else [])
            for case in data["case"]]


@pytest.mark.parametrize("case", _magic_cases())
def test_matches_magic(case):
    shapes = [Shape(layer, net, x0, y0, x1, y1) for layer, net, x0, y0, x1, y1 in case["shapes"]]
    extraction = estimator.extract(shapes)
    tolerance = case.get("tolerance", 0.01)
    for first, second, value in case["coupling"]:
        assert extraction.between(first, second) == pytest.approx(value, rel=tolerance), \
            (first, second)
    for net, value in case["ground"]:
        assert extraction.to_ground(net) == pytest.approx(value, rel=tolerance), net


# ---------------------------------------------------------------- real array


def test_real_array_is_symmetric(real_extraction):
    # Couplings that set the ratios mirror within 8 aF, 0.013 % of CFA. Under
    # the cut in the header shield the bottom-plate tracks see the buses on
    # either side of it, which belong to one side's range capacitors, and
    # couplings among the top plates differ because their buses lie at
    # different depths.
    pairs = [(("sp", "outp"), ("sn", "outn")), (("sp", "outn"), ("sn", "outp")),
             (("sp", "csp_bot"), ("sn", "csn_bot")), (("sp", "csn_bot"), ("sn", "csp_bot")),
             (("sp", "cfbp_bot"), ("sn", "cfbn_bot")), (("sp", "cfbn_bot"), ("sn", "cfbp_bot")),
             (("sp", "cfcp_bot"), ("sn", "cfcn_bot")), (("sp", "cfcn_bot"), ("sn", "cfcp_bot")),
             (("cfbp_top", "cfbp_bot"), ("cfbn_top", "cfbn_bot")),
             (("cfcp_top", "cfcp_bot"), ("cfcn_top", "cfcn_bot")),
             (("cfbp_top", "outp"), ("cfbn_top", "outn")),
             (("cfcp_top", "outn"), ("cfcn_top", "outp"))]
    for (a, b), (c, d) in pairs:
        assert real_extraction.between(a, b) == pytest.approx(real_extraction.between(c, d),
                                                              abs=8.0), (a, b)


def test_real_array_common_mode_loads_match(real_extraction):
    # A common-mode step on the summing nodes turns into a differential
    # output through any difference of their loads, so keep it below 1 fF.
    mutual = real_extraction.between("sp", "sn")
    load_p = real_extraction.total("sp") - mutual
    load_n = real_extraction.total("sn") - mutual
    assert abs(load_p - load_n) < 1000.0


@pytest.mark.parametrize("name, joined", [("x16", ()), ("x8", ("cfb",)), ("x4", ("cfb", "cfc"))])
def test_drawn_common_mode_loads_match_in_every_range(drawn, name, joined):
    # With the switch row, the loads of the two summing nodes and the top
    # plates that join them stay within 0.4 fF for each feedback unit.
    _, _, extraction = drawn
    units = {"x16": 1, "x8": 2, "x4": 4}[name]

    def load(tops):
        inner = sum(extraction.between(a, b) for k, a in enumerate(tops) for b in tops[k + 1:])
        return sum(extraction.total(t) for t in tops) - 2.0 * inner

    p = ["sp"] + [f"{bank}p_top" for bank in joined]
    n = ["sn"] + [f"{bank}n_top" for bank in joined]
    assert abs(load(p) - load(n)) < 400.0 * units


def test_drawn_ratios_within_budget(drawn):
    plan, _, extraction = drawn
    for name in ("x16", "x8", "x4"):
        _, error = estimator.differential(estimator.effective(extraction, plan.layout), name)
        assert abs(error) < 0.25, name


def test_real_array_ratio_within_budget(real_plan, real_extraction):
    for result in estimator.effective(real_extraction, real_plan.layout):
        assert result.ranges == ["x16", "x8", "x4"]
        for name in result.ranges:
            assert abs(result.error_pct(name)) < 0.25, name


def test_real_array_net_coupling_within_budget(real_plan, real_extraction):
    own = sum(estimator.unit_coupling(real_plan.layout, routing.site_name(r, c))
              for r, c in real_plan.assignment.sites("CFAP"))
    net = (real_extraction.between("sp", "outp") - own - real_extraction.between("sp", "outn"))
    assert abs(net) < 156.0


# ---------------------------------------------------------------- clocked lines


TEMPLATE = ROOT / "layout" / "array_template.toml"
SWITCHES = ROOT / "cells" / "segrid_array_switches.inc"


@pytest.mark.parametrize("order", [0, 1], ids=["heavy_sp", "heavy_sn"])
def test_unequal_clocked_lines_are_listed_worst_first(coupled, order):
    # p1b 120.8 against 9.9 aF differs by 110.9, p1 16.4 against 13.8 by 2.6,
    # and p2 1.0 against 2.9 by 1.9, which stays within 2 aF.
    sides = ("sp", "sn")[::1 - 2 * order]
    values = {}
    for net, pair in {"p1": (16.4, 13.8), "p1b": (120.8, 9.9), "p2": (1.0, 2.9)}.items():
        values.update({(net, side): value for side, value in zip(sides, pair)})
    values[("vicm", "sp")] = 50.0
    rows = estimator.summing_couplings(coupled(values), ["p1", "p1b", "p2"], ("sp", "sn"))
    assert rows[1] == ("p1b", *(pytest.approx(v) for v in (120.8, 9.9)[::1 - 2 * order]))
    found = estimator.unbalanced(rows, 2.0)
    sign = 1.0 - 2.0 * order
    assert [net for net, _, _ in found] == ["p1b", "p1"]
    assert [a - b for _, a, b in found] == pytest.approx([110.9 * sign, 2.6 * sign])


def test_clocked_net_missing_from_the_extraction_fails(coupled):
    extraction = coupled({("p1", "sp"): 16.4, ("p1", "sn"): 16.4})
    with pytest.raises(ValueError, match="not in the extraction: p1d"):
        estimator.summing_couplings(extraction, ["p1", "p1d"], ("sp", "sn"))
    with pytest.raises(ValueError, match="expected two summing nodes"):
        estimator.summing_couplings(extraction, ["p1"], ("sp",))


def _unbalanced(template_path, plan, extraction):
    """Clocked nets of the template's row rules that couple unequally onto sp and sn."""
    table = switch_row.load_table(template_path, switch_row.read_switches(SWITCHES))
    summing = [side.summing for side in plan.layout.sides]
    rows = estimator.summing_couplings(extraction, table.clocked, summing)
    return estimator.unbalanced(rows, table.balance)


def test_drawn_clocked_lines_couple_alike_onto_the_summing_nodes(drawn):
    # The estimate meets Magic's extraction of the drawn array on these
    # couplings within 0.01 aF, so the balance is judged on the estimate.
    plan, _, extraction = drawn
    assert _unbalanced(TEMPLATE, plan, extraction) == []


def test_mirrored_top_columns_are_caught(tmp_path):
    # About 121 aF of p1b on sp against 10 aF on sn, and 2.6 aF more of p1 on sp
    case = tomllib.loads((CASES / "row_unbalanced_top.toml").read_text())
    lines = "".join(f'    ["{n}", "{p}"],\n' for n, p in case["row"]["columns"]["top"])
    text = TEMPLATE.read_text()
    block = re.search(r"^top = \[\n.*?^\]\n", text, re.MULTILINE | re.DOTALL)
    assert block is not None
    path = tmp_path / "nokit_template.toml"
    path.write_text(text[:block.start()] + "top = [\n" + lines + "]\n" + text[block.end():])
    plan, drawing = draw_array.build(path, SWITCHES)
    found = _unbalanced(path, plan, estimator.extract(draw_array.extraction_shapes(drawing)))
    assert [net for net, _, _ in found] == ["p1b", "p1"]
    assert found[0][1] - found[0][2] > 100.0


def test_extraction_lists_ground_folded():
    shapes = [Shape("Metal4", "a", 0, 0, 20, 0.3), Shape("Metal5", "vss", -5, -5, 25, 5.3)]
    extraction = estimator.extract(shapes)
    assert extraction.nets == ["a"]
    assert extraction.total("a") == extraction.to_ground("a")


# ---------------------------------------------------------------- differential ratio


def _side(name, cs_eff, cf_eff):
    return estimator.SideResult(name, ["x16"], 1000.0, {"x16": 62.5}, {"x16": cs_eff},
                                {"x16": cf_eff}, {"x16": 0.0})


@pytest.mark.parametrize("order", [0, 1], ids=["heavy_p", "heavy_n"])
def test_differential_ratio_sums_both_sides(order):
    # (1001 + 999) / (62.6 + 62.4) = 16.0 exactly, while the sides read
    # 15.990 and 16.010; then 2001 / 125.1 = 15.99520 is -0.03 %.
    sides = [_side("p", 1001.0, 62.6), _side("n", 999.0, 62.4)]
    if order:
        sides.reverse()
    assert estimator.differential(sides, "x16") == pytest.approx((16.0, 0.0), abs=1e-9)
    sides = [_side("p", 1001.0, 62.6), _side("n", 1000.0, 62.5)][::1 - 2 * order]
    ratio, error = estimator.differential(sides, "x16")
    assert ratio == pytest.approx(2001.0 / 125.1, rel=1e-12)
    assert error == pytest.approx(100.0 * (2001.0 / 125.1 / 16.0 - 1.0), rel=1e-9)
    assert error < 0
