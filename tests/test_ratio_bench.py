# ============================================================================
# test_ratio_bench.py         ratio bench on an array of known capacitors
# ============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "ratio" / "array.cir"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
NAMES = ("ratio_x16", "ratio_x8", "ratio_x4", "err_x16_pct", "err_x8_pct", "err_x4_pct")


def run(tmp_path, values=None, edit=None):
    """The bench deck on the ideal array with some of its values replaced."""
    text = CASE.read_text()
    for name, value in (values or {}).items():
        text, count = re.subn(r"(\.param\b.*?\b%s = )\S+" % name, r"\g<1>%s" % value, text)
        assert count == 1, name
    deck = (ROOT / "benches" / "ratio.sp").read_text().split("\n", 1)[1]
    if edit:
        deck = edit(deck)
    (tmp_path / "run.sp").write_text(text + "\n" + deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    log = result.stdout + result.stderr
    return result.returncode, log, {name: float(value) for name, value in FIGURE.findall(log)}


def test_unit_ratios_read_exactly(tmp_path):
    code, log, figures = run(tmp_path, {"cross_p": "0"})
    assert code == 0, log
    for name, gain in (("x16", 16), ("x8", 8), ("x4", 4)):
        assert figures[f"ratio_{name}"] == pytest.approx(gain, rel=1e-5)
        assert figures[f"err_{name}_pct"] == pytest.approx(0.0, abs=1e-3)


def test_doubled_cfb_moves_only_the_ranges_it_joins(tmp_path):
    # CFB of 0.2 pF: x8 is 3.2 / 0.6 = 5.3333 (-33.33 %), x4 is 3.2 / 1.0 = 3.2
    # (-20 %), and x16 stays 16.
    code, log, figures = run(tmp_path, {"cross_p": "0", "cfb_p": "0.2p", "cfb_n": "0.2p"})
    assert code == 0, log
    assert figures["ratio_x16"] == pytest.approx(16.0, rel=1e-5)
    assert figures["ratio_x8"] == pytest.approx(16.0 / 3.0, rel=1e-5)
    assert figures["err_x8_pct"] == pytest.approx(-100.0 / 3.0, abs=1e-3)
    assert figures["ratio_x4"] == pytest.approx(3.2, rel=1e-5)
    assert figures["err_x4_pct"] == pytest.approx(-20.0, abs=1e-3)


def test_coupling_to_the_other_output_raises_every_ratio(tmp_path):
    # 1 fF from sp to outn comes off CF: x16 is 3.2 / 0.199 = 16.0804 (+0.5025 %),
    # x8 3.2 / 0.399 = 8.0201 (+0.2506 %), x4 3.2 / 0.799 = 4.0050 (+0.1252 %).
    code, log, figures = run(tmp_path, {"cross_p": "1f"})
    assert code == 0, log
    assert figures["err_x16_pct"] == pytest.approx(100.0 * (0.2 / 0.199 - 1.0), abs=2e-3)
    assert figures["err_x8_pct"] == pytest.approx(100.0 * (0.4 / 0.399 - 1.0), abs=2e-3)
    assert figures["err_x4_pct"] == pytest.approx(100.0 * (0.8 / 0.799 - 1.0), abs=2e-3)


@pytest.mark.parametrize("values", [
    {"cfc_p": "0.25p", "cfc_n": "0.2p", "cross_p": "0"},
    {"cfc_p": "0.2p", "cfc_n": "0.25p", "cross_p": "0"},
], ids=["heavy_p", "heavy_n"])
def test_unequal_sides_give_the_differential_ratio_in_either_order(tmp_path, values):
    # x4 is (1.6 + 1.6) / (0.4 + 0.45) = 3.7647 whichever side is heavier
    code, log, figures = run(tmp_path, values)
    assert code == 0, log
    assert figures["ratio_x4"] == pytest.approx(3.2 / 0.85, rel=1e-5)
    assert figures["ratio_x8"] == pytest.approx(8.0, rel=1e-5)


@pytest.mark.parametrize("old, new, message", [
    ("vsn      sn       vicm dc 0 ac 0\n", "rsn      sn       vicm 1g\n",
     "Error: no x16 ratio from the charges"),
    ("vsp      sp       vicm dc 0 ac 0\n", "vsp      sp       vicm dc 0 ac 0\nvloop sp 0 0\n",
     "Error: operating point failed"),
], ids=["missing_summing_node_hold", "failed_operating_point"])
def test_broken_deck_stops_the_run(tmp_path, old, new, message):
    code, log, figures = run(tmp_path, edit=lambda deck: deck.replace(old, new))
    assert code == 1
    assert message in log
    assert not set(NAMES) & set(figures)
