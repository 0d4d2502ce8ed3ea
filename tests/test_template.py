# ============================================================================
# test_template.py            grid template loader and its error messages
# ============================================================================

import pytest

from conftest import CASES, ROOT
from layout import template


def test_real_template_loads(real_template):
    assert (real_template.rows, real_template.columns, real_template.dummy_ring) == (5, 9, 1)
    counts = {c.name: c.units for c in real_template.capacitors}
    assert counts == {"CSP": 16, "CSN": 16, "CFAP": 1, "CFAN": 1, "CFBP": 3, "CFBN": 3,
                      "DUMMY": 37}
    assert real_template.unit_capacitance == pytest.approx(62.464, rel=1e-9)


@pytest.mark.parametrize("name, message", [
    ("malformed_even_rows.toml", "rows must be odd"),
    ("malformed_dummy_count.toml", "dummy units must be 23"),
    ("malformed_mirror.toml", "CSP and CSN must have equal units"),
    ("malformed_layer.toml", "unknown layer 'TopMetal3'"),
    ("malformed_gap.toml", "gap 1 has no mirror gap 4"),
    ("malformed_feedback.toml", "CFAP must run from sp to outp"),
    ("malformed_garbled.toml", "not valid TOML"),
    ("malformed_missing_unit.toml", r"missing \[unit\] table"),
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
