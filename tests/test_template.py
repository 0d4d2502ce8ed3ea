# ============================================================================
# test_template.py            grid template loader and its error messages
# ============================================================================

import pytest

from conftest import CASES, ROOT
from layout import template


def test_real_template_loads(real_template):
    assert (real_template.rows, real_template.columns, real_template.dummy_ring) == (7, 7, 1)
    counts = {c.name: c.units for c in real_template.capacitors}
    assert counts == {"CSP": 16, "CSN": 16, "CFAP": 1, "CFAN": 1, "CFBP": 1, "CFBN": 1,
                      "CFCP": 2, "CFCN": 2, "DUMMY": 41}
    assert real_template.unit_capacitance == pytest.approx(62.464, rel=1e-9)


def test_real_template_ranges(real_template):
    assert [(r.name, r.gain) for r in real_template.ranges] == [("x16", 16), ("x8", 8), ("x4", 4)]
    joins = {c.name: c.joins for c in real_template.capacitors if c.role == "range"}
    assert joins == {"CFBP": ("x8", "x4"), "CFBN": ("x8", "x4"), "CFCP": ("x4",),
                     "CFCN": ("x4",)}


@pytest.mark.parametrize("name, message", [
    ("malformed_even_rows.toml", "rows must be odd"),
    ("malformed_dummy_count.toml", "dummy units must be 23"),
    ("malformed_mirror.toml", "CSP and CSN must have equal units"),
    ("malformed_layer.toml", "unknown layer 'TopMetal3'"),
    ("malformed_gap.toml", "gap 1 has no mirror gap 4"),
    ("malformed_feedback.toml", "CFAP must run from sp to outp"),
    ("malformed_garbled.toml", "not valid TOML"),
    ("malformed_missing_unit.toml", r"missing \[unit\] table"),
    ("malformed_gain.toml", "range x2 gives side p 4 sampling units over 2 feedback units, "
                            "not gain 3"),
])
def test_malformed_template_fails_clearly(name, message):
    with pytest.raises(template.TemplateError, match=message) as caught:
        template.load(CASES / name)
    assert name in str(caught.value)


def test_missing_template_fails(tmp_path):
    with pytest.raises(template.TemplateError, match="not found"):
        template.load(tmp_path / "nokit_array.toml")


def test_wire_below_the_kit_minimum_fails():
    text = (ROOT / "layout" / "array_template.toml").read_text()
    data = __import__("tomllib").loads(text)
    data["wires"]["track"]["width"] = 1.0
    with pytest.raises(template.TemplateError, match="below the TopMetal1 minimum"):
        template.parse(data, "edited")


def test_units_beyond_the_grid_fail():
    data = __import__("tomllib").loads((CASES / "small_template.toml").read_text())
    for entry in data["capacitor"]:
        if entry["name"] in ("CSP", "CSN"):
            entry["units"] = 8
    with pytest.raises(template.TemplateError, match="do not fit"):
        template.parse(data, "edited")


def _small_data():
    return __import__("tomllib").loads((CASES / "small_template.toml").read_text())


def _capacitor(data, name):
    return next(entry for entry in data["capacitor"] if entry["name"] == name)


def test_range_capacitor_without_joins_fails():
    data = _small_data()
    del _capacitor(data, "CFBP")["joins"]
    with pytest.raises(template.TemplateError, match="CFBP\\] joins must name ranges"):
        template.parse(data, "edited")


def test_joins_of_an_unknown_range_fail():
    data = _small_data()
    _capacitor(data, "CFBN")["joins"] = ["x3"]
    with pytest.raises(template.TemplateError, match="joins must name ranges among x4, x2"):
        template.parse(data, "edited")


def test_mirrors_that_join_different_ranges_fail():
    data = _small_data()
    data["range"].append({"name": "x1", "gain": 1})
    _capacitor(data, "CFBN")["joins"] = ["x2", "x1"]
    with pytest.raises(template.TemplateError, match="must join the same ranges"):
        template.parse(data, "edited")


def test_joins_outside_a_range_capacitor_fail():
    data = _small_data()
    _capacitor(data, "CFAP")["joins"] = ["x2"]
    with pytest.raises(template.TemplateError, match="only a range capacitor joins ranges"):
        template.parse(data, "edited")


def test_template_without_ranges_fails():
    data = _small_data()
    del data["range"]
    with pytest.raises(template.TemplateError, match="no \\[\\[range\\]\\] tables"):
        template.parse(data, "edited")


def test_a_second_range_capacitor_on_a_side_is_accepted():
    # Three ranges from four sampling units: x4, x2 with CFB, x1 with CFB and
    # two units of CFC, on a grid with room for them.
    data = _small_data()
    data["array"]["columns"] = 7
    data["channels"]["gaps"] = [1, 2, 5, 6]
    data["range"].append({"name": "x1", "gain": 1})
    for side, mirror in (("p", "n"), ("n", "p")):
        data["capacitor"].insert(-1, {"name": f"CFC{side.upper()}", "top": f"cfc{side}_top",
                                      "bottom": f"cfc{side}_bot", "units": 2, "role": "range",
                                      "side": side, "mirror": f"CFC{mirror.upper()}",
                                      "joins": ["x1"]})
        _capacitor(data, f"CFB{side.upper()}")["joins"] = ["x2", "x1"]
    data["capacitor"][-1]["units"] = 45 - 16
    for key in ("top_order", "header_order"):
        data["channels"][key] = ["sp", "cfbp_top", "cfcp_top", "cfcn_top", "cfbn_top", "sn"]
    data["channels"]["bottom_order"] += ["cfcp_bot", "cfcn_bot"]
    loaded = template.parse(data, "edited")
    assert [c.name for c in loaded.capacitors if c.role == "range" and c.side == "p"] == [
        "CFBP", "CFCP"]
