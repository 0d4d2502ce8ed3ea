# ============================================================================
# test_compare_extraction.py  estimate against a hand-written extraction
# ============================================================================

import subprocess
import sys
from dataclasses import replace

import numpy as np
import pytest

from conftest import CASES, ROOT
from layout import compare_extraction as compare
from layout import estimator

SMALL = CASES / "extracted_small.spice"
SMALL_TEMPLATE = CASES / "small_template.toml"
UNIT = 1.5 * 6.4 * 6.4 + 0.04 * 2 * (6.4 + 6.4)      # fF, 62.464


def small_compare(path):
    """The comparison on the small template, whose estimate has no switch row."""
    return compare.compare(path, SMALL_TEMPLATE, None)


@pytest.fixture(scope="module")
def small():
    return small_compare(SMALL)


def sides(results):
    return {r.side: r for r in results}


def failure(path, capsys, template=SMALL_TEMPLATE):
    code = compare.main([str(path), "--template", str(template), "--array-alone"])
    captured = capsys.readouterr()
    return code, captured.out, captured.err.strip()


# ---------------------------------------------------------------- values


@pytest.mark.parametrize("text, farads", [
    ("1.5f", 1.5e-15), ("0.2e-15", 0.2e-15), ("350a", 350e-18), ("2.5E-15", 2.5e-15),
    ("1.5fF", 1.5e-15), ("4meg", 4e6), ("6.4u", 6.4e-6),
])
def test_spice_values(text, farads):
    assert compare.spice_value(text, ("f",)) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", ["1.5q", "f", "1.5fx", "", "--1", "1e"])
def test_garbled_values_do_not_parse(text):
    with pytest.raises(ValueError):
        compare.spice_value(text, ("f",))


# ---------------------------------------------------------------- hand-worked case


def test_per_net_sums_to_vss(small):
    # sp: C0 1.5f. sn: C12 0.7f plus C13 300a written vss first, 1.0 fF.
    # csp_bot: C18 on VSS in capitals, 3.1 fF. outp 2.5E-15, inp 1.2f.
    magic = small.magic
    expected = {"sp": 1.5, "sn": 1.0, "csp_bot": 3.1, "outp": 2.5, "inp": 1.2,
                "a_120_340#": 0.2, "csn_bot": 0.0, "cfbp_top": 0.0}
    for net, value in expected.items():
        assert magic.to_ground(net) / 1000.0 == pytest.approx(value, abs=1e-9), net
    assert "vss" not in magic.nets


def test_pair_in_both_orders_adds(small):
    # C1 sp csp_bot 0.2e-15 and C2 csp_bot sp 350a: 0.55 fF either way round
    assert small.magic.between("sp", "csp_bot") == pytest.approx(550.0, abs=1e-9)
    assert small.magic.between("csp_bot", "sp") == pytest.approx(550.0, abs=1e-9)


def test_pair_values(small):
    expected = {("sp", "outp"): 120.0, ("sp", "outn"): 40.0, ("sp", "csn_bot"): 90.0,
                ("sn", "outn"): 150.0, ("sn", "outp"): 30.0, ("sn", "csp_bot"): 70.0,
                ("cfbp_top", "cfbp_bot"): 300.0, ("cfbp_top", "outn"): 60.0,
                ("inp", "csp_bot"): 4000.0, ("p1", "sp"): 8.0, ("sn", "sp"): 0.0}
    for (first, second), value in expected.items():
        assert small.magic.between(first, second) == pytest.approx(value, abs=1e-9)


def test_total_of_the_summing_node(small):
    # 1.5 to vss, couplings 0.55 + 0.12 + 0.04 + 0.09 + 0.025 + 0.008 + 0.015
    assert small.magic.total("sp") / 1000.0 == pytest.approx(2.348, abs=1e-9)


def test_unit_from_width_and_length(small):
    assert (small.units.width, small.units.length) == (6.4, 6.4)
    assert small.units.capacitance == pytest.approx(UNIT, rel=1e-12)


def test_unit_of_another_size_is_used():
    # 6.0 um x 6.4 um: 1.5 * 38.4 + 0.04 * 24.8 = 58.592 fF. Side p in range x4 is
    # (4 * 58.592 + 0.46) / (58.592 + 0.08) = 234.828 / 58.672 = 4.002386.
    result = small_compare(CASES / "extracted_resized.spice")
    assert result.units.capacitance == pytest.approx(58.592, rel=1e-12)
    p = sides(result.magic_results)["p"]
    assert p.cs_eff["x4"] == pytest.approx(234.828, abs=1e-9)
    assert p.ratio("x4") == pytest.approx(4.0023861, rel=1e-7)
    assert " ".join(row(compare.report(result), "Unit")).endswith("template 6.4 um x 6.4 um")


def test_lengths_in_units_of_scale():
    result = small_compare(CASES / "extracted_scaled.spice")
    assert (result.units.width, result.units.length) == (6.4, 6.4)
    assert result.units.capacitance == pytest.approx(UNIT, rel=1e-12)


def test_merged_units_count_their_multiplier():
    result = small_compare(CASES / "extracted_merged.spice")
    assert result.units.counts[("sp", "csp_bot")] == 4
    assert sides(result.magic_results)["p"].ratio("x4") == pytest.approx(4.0022384, rel=1e-7)


def test_effective_capacitors_by_hand(small):
    # Side p in range x4 (CS over CFA):
    #   CF = 62.464 + C(sp, outp) 0.12 - C(sp, outn) 0.04             = 62.544
    #   CS = 4 * 62.464 + C(sp, csp_bot) 0.55 - C(sp, csn_bot) 0.09    = 250.316
    #   ratio 4.002238, against 4.012503 with the output couplings swapped
    # Side p in range x2, with cfbp_top joined to sp:
    #   CF = 2 * 62.464 + (0.12 + 0.025 - 0.04) + (0.3 - 0.06)        = 125.273
    #   CS = 249.856 + 0.46 + C(cfbp_top, csp_bot) 0.08                = 250.396
    # Side n: CF = 62.464 + 0.15 - 0.03 = 62.584 and CS = 249.856 + 0.45 - 0.07
    #   = 250.236 in range x4, CF = 124.928 + 0.12 = 125.048 and CS = 250.236
    #   in range x2.
    p, n = sides(small.magic_results)["p"], sides(small.magic_results)["n"]
    assert p.cf_eff["x4"] == pytest.approx(62.544, abs=1e-9)
    assert p.cs_eff["x4"] == pytest.approx(250.316, abs=1e-9)
    assert p.ratio("x4") == pytest.approx(4.0022384, rel=1e-7)
    assert p.error_pct("x4") == pytest.approx(0.0559606, abs=1e-6)
    assert p.cf_eff["x2"] == pytest.approx(125.273, abs=1e-9)
    assert p.cs_eff["x2"] == pytest.approx(250.396, abs=1e-9)
    assert p.ratio("x2") == pytest.approx(1.9988026, rel=1e-7)
    assert n.cf_eff["x4"] == pytest.approx(62.584, abs=1e-9)
    assert n.cs_eff["x4"] == pytest.approx(250.236, abs=1e-9)
    assert n.ratio("x4") == pytest.approx(3.9984021, rel=1e-7)
    assert n.cf_eff["x2"] == pytest.approx(125.048, abs=1e-9)
    assert n.ratio("x2") == pytest.approx(2.0011196, rel=1e-7)


def test_estimate_is_the_estimator_on_the_plan(small):
    plan = compare.routing.plan(small.template)
    extraction = estimator.extract(plan.layout.shapes)
    mine = sides(estimator.effective(extraction, plan.layout))
    for side, result in sides(small.estimate_results).items():
        assert result.ratio("x4") == pytest.approx(mine[side].ratio("x4"), rel=1e-12)
    assert small.estimate.to_ground("sp") == pytest.approx(extraction.to_ground("sp"), rel=1e-12)


# ---------------------------------------------------------------- report


def row(text, *words):
    found = [line.split() for line in text.splitlines() if line.split()[:len(words)] == list(words)]
    assert len(found) == 1, words
    return found[0]


def test_report_rows(small):
    text = compare.report(small)
    assert row(text, "sp")[2] == "1.500"
    assert float(row(text, "sp")[3]) == pytest.approx(small.estimate.to_ground("sp") / 1000 - 1.5,
                                                      abs=1e-3)
    assert row(text, "inp")[1:3] == ["-", "1.200"]
    assert "not in the estimate" in " ".join(row(text, "inp"))
    assert row(text, "a_120_340#", "sp")[2:4] == ["-", "0.0150"]
    assert row(text, "csp_bot", "sp")[3] == "0.5500"
    assert row(text, "cfbp_top", "outn")[3] == "0.0600"
    assert not [line for line in text.splitlines() if line.split()[:2] == ["p1", "sp"]]
    assert row(text, "p", "x4", "magic")[3:6] == ["250.3160", "62.5440", "4.002238"]
    assert row(text, "n", "x2", "magic")[5] == "2.001120"
    assert row(text, "p", "x4", "difference")[5] == "{:.6f}".format(
        small.estimate_results[0].ratio("x4") - 4.002238)
    assert " ".join(row(text, "Ground")[1:]) == "vss (the substrate has no node of its own)"


def test_report_says_what_the_estimate_covers(small):
    text = compare.report(small)
    assert " ".join(row(text, "Estimate")[1:]) == "array and header alone, no switch row"


def _with_loads(estimate, magic):
    """A comparison that holds only the two extractions' loads to vss, in aF."""
    def extraction(loads):
        nets = sorted(loads)
        return estimator.Extraction(nets, np.array([loads[n] for n in nets], dtype=float),
                                    np.zeros((len(nets), len(nets))))
    return compare.Comparison(None, None, "", None, extraction(magic), [],
                              extraction(estimate), [], "")


def test_loads_beyond_the_agreement_are_listed_worst_first():
    # a: +1.99 % stays, b: -2.5 %, c: +3.0 %, d: only in Magic
    result = _with_loads({"a": 1019.9, "b": 975.0, "c": 1030.0},
                         {"a": 1000.0, "b": 1000.0, "c": 1000.0, "d": 5.0})
    found = compare.beyond(result)
    assert [net for net, _ in found] == ["c", "b", "d"]
    assert found[0][1] == pytest.approx(3.0, abs=1e-9)
    assert found[1][1] == pytest.approx(-2.5, abs=1e-9)
    assert found[2][1] is None


def test_loads_beyond_the_agreement_in_either_order():
    first = compare.beyond(_with_loads({"a": 1030.0, "b": 970.0}, {"a": 1000.0, "b": 1000.0}))
    second = compare.beyond(_with_loads({"a": 970.0, "b": 1030.0}, {"a": 1000.0, "b": 1000.0}))
    assert [percent for _, percent in first] == pytest.approx([3.0, -3.0])
    assert [percent for _, percent in second] == pytest.approx([-3.0, 3.0])
    assert compare.beyond(_with_loads({"a": 1019.0}, {"a": 1000.0})) == []


def test_report_lists_the_loads_beyond_the_agreement(small):
    # The small estimate has no switch row, so its switch nets are missing
    line = " ".join(row(compare.report(small), "Loads", "to", "vss", "beyond"))
    assert line.startswith("Loads to vss beyond 2 %:")
    assert "inp (missing)" in line and "p1 (missing)" in line


def test_report_lists_the_clocked_lines(small):
    # Magic's C7 puts 8 aF of p1 on sp and none on sn. The estimate of the
    # array alone holds no clock line, and no extraction holds p9.
    text = compare.report(replace(small, clocked=("p1", "p1b", "p9"), balance=2.0))
    assert row(text, "p1", "magic")[2:] == ["8.00", "0.00", "8.00"]
    assert row(text, "p1b", "magic")[2:] == ["0.00", "0.00", "0.00"]
    assert row(text, "p1", "estimate")[2:] == ["-", "-", "-"]
    assert row(text, "p9", "magic")[2:] == ["-", "-", "-"]
    assert " ".join(row(text, "Clocked", "lines", "beyond")) == (
        "Clocked lines beyond 2 aF in Magic's extraction: p1 (+8.00 aF), p9 (missing)")


@pytest.mark.parametrize("order", [0, 1], ids=["heavy_sp", "heavy_sn"])
def test_clocked_lines_beyond_the_balance_worst_first(small, coupled, order):
    sides = ("sp", "sn")[::1 - 2 * order]
    values = {}
    for net, pair in {"p1": (16.4, 13.8), "p1b": (120.8, 9.9), "p2": (1.0, 2.9)}.items():
        values.update({(net, side): value for side, value in zip(sides, pair)})
    result = replace(small, magic=coupled(values), clocked=("p1", "p1b", "p2"), balance=2.0)
    sign = 1 - 2 * order
    assert compare.clocked_beyond(result) == [("p1b", pytest.approx(110.9 * sign)),
                                              ("p1", pytest.approx(2.6 * sign))]
    line = " ".join(row(compare.report(result), "Clocked", "lines", "beyond"))
    assert line.endswith(f"p1b ({'+-'[order]}110.90 aF), p1 ({'+-'[order]}2.60 aF)")


def test_array_alone_reports_no_clocked_lines(small):
    assert small.clocked == ()
    assert "Clocked lines" not in compare.report(small)


def test_report_of_the_schematic_against_the_real_template(capsys):
    # The schematic holds the same units and no parasitics, so Magic's side
    # of the report gives the unit ratios exactly.
    code = compare.main([str(ROOT / "cells" / "segrid_array.spice")])
    text = capsys.readouterr().out
    assert code == 0
    assert row(text, "Ports")[1:] == ["as", "in", "the", "schematic"]
    for side in ("p", "n"):
        for name in ("x16", "x8", "x4"):
            assert row(text, side, name, "magic")[5] == f"{int(name[1:]):.6f}"
    assert row(text, "CSP")[3:] == ["16", "16"]
    assert row(text, "CFCN")[3:] == ["2", "2"]
    assert row(text, "DUMMY")[3:] == ["41", "41"]


@pytest.mark.parametrize("old, new, expected", [
    (" cfc_park direct cross\n", " cfc_park\n", "missing direct cross, extra none"),
    (" cfb_on cfb_park cfc_on cfc_park ", " x4 x4b ",
     "missing cfb_on cfb_park cfc_on cfc_park, extra x4 x4b"),
], ids=["without_chop_lines", "two_range_array"])
def test_ports_that_differ_are_reported(tmp_path, old, new, expected):
    text = SMALL.read_text().replace(old, new)
    assert text != SMALL.read_text()
    older = tmp_path / "extracted_small.spice"
    older.write_text(text)
    ports = row(compare.report(small_compare(older)), "Ports")
    assert " ".join(ports[1:]) == "differ from the schematic: " + expected


# ---------------------------------------------------------------- substrate


def test_untied_substrate_is_a_net():
    result = small_compare(CASES / "extracted_substrate.spice")
    assert "not tied" in result.ground_note
    assert result.magic.to_ground("sp") / 1000.0 == pytest.approx(1.5, abs=1e-9)
    assert result.magic.between("sp", "vsubs") / 1000.0 == pytest.approx(0.9, abs=1e-9)
    assert result.magic.to_ground("vsubs") / 1000.0 == pytest.approx(5.0, abs=1e-9)


def test_substrate_in_the_vss_port_is_ground():
    result = small_compare(CASES / "extracted_substrate_tied.spice")
    assert "tied" in result.ground_note and "not tied" not in result.ground_note
    assert result.netlist.ports == list(compare.PORTS)
    assert result.magic.to_ground("sp") / 1000.0 == pytest.approx(2.4, abs=1e-9)
    assert result.magic.to_ground("sn") / 1000.0 == pytest.approx(1.0, abs=1e-9)
    assert "sub!" not in result.magic.nets


# ---------------------------------------------------------------- failures


def test_missing_file_fails(capsys):
    code, out, err = failure(CASES / "extracted_absent.spice", capsys)
    assert code == 1 and out == ""
    assert err == f"compare_extraction: extracted netlist not found: {CASES / 'extracted_absent.spice'}"


@pytest.mark.parametrize("name, reason", [
    ("extracted_truncated.spice", "line 48: capacitor C5 needs two nodes and a value"),
    ("extracted_letter.spice", "line 7: unknown element letter 'l'"),
    ("extracted_value.spice", "line 7: value '1.5q' of C1 does not parse"),
    ("extracted_one_node.spice", "line 7: capacitor C1 needs two nodes and a value"),
    ("extracted_width.spice", "line 7: value 'w=6.4x' of X1 does not parse"),
    ("extracted_other_cell.spice", "no .subckt segrid_array"),
    ("extracted_mixed.spice", "cap_cmim units differ in size (6 um x 6.4 um, 6.4 um x 6.4 um)"),
])
def test_garbled_file_fails(name, reason, capsys):
    code, out, err = failure(CASES / name, capsys)
    assert code == 1 and out == ""
    assert len(err.splitlines()) == 1
    assert reason in err


@pytest.mark.parametrize("name, reason", [
    ("extracted_count.spice", "CSP (sp, csp_bot) 3 found, 4 in the template"),
    ("extracted_miswired.spice", "CSN (sn, csn_bot) 3 found, 4 in the template; "
                                 "(sn, csp_bot) 1 found, none in the template"),
])
def test_count_mismatch_fails(name, reason, capsys):
    code, out, err = failure(CASES / name, capsys)
    assert code == 1 and out == ""
    assert len(err.splitlines()) == 1
    assert reason in err


def test_missing_template_fails(capsys):
    code, out, err = failure(SMALL, capsys, template=CASES / "absent_template.toml")
    assert code == 1 and "template file not found" in err


def test_command_line(tmp_path):
    script = ROOT / "layout" / "compare_extraction.py"
    run = subprocess.run([sys.executable, str(script), str(tmp_path / "none.spice")],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 1 and run.stdout == ""
    assert run.stderr.startswith("compare_extraction: extracted netlist not found")
    run = subprocess.run([sys.executable, str(script), str(SMALL), "--template",
                          str(SMALL_TEMPLATE), "--array-alone"], capture_output=True, text=True,
                         timeout=60)
    assert run.returncode == 0, run.stderr
    assert "Effective capacitors" in run.stdout
