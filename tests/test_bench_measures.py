# ============================================================================
# test_bench_measures.py      booster and long-phase measurements, known loops
# ============================================================================

import cmath
import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


# ---------------------------------------------------------------- helpers
def control_of(deck):
    lines = (ROOT / deck).read_text().splitlines()
    return "\n".join(lines[lines.index(".control"):lines.index(".endc") + 1])


def circuit(case, values):
    text = (CASES / case).read_text()
    for name, value in values.items():
        text, count = re.subn(r"(\.param\b.*?\b%s = )\S+" % name, r"\g<1>%s" % value, text)
        assert count == 1, name
    return text


def run_deck(tmp_path, case, deck, values):
    path = tmp_path / "run.sp"
    path.write_text(circuit(case, values) + "\n" + control_of(deck) + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True)
    log = result.stdout + result.stderr
    return result.returncode, log, {name: float(text) for name, text in FIGURE.findall(log)}


def loop(gain, poles, load=1e6 / (1e6 + 1e3)):
    return lambda f: gain * load / math.prod(1 + 1j * f / pole for pole in poles)


def solve(function, low, high):
    """Frequency where function changes sign, by bisection on a log scale."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (function(low) > 0) == (function(middle) > 0):
            low = middle
        else:
            high = middle
    return low


def crossover(t):
    return solve(lambda f: abs(t(f)) - 1, 1e3, 1e10)


def phase(t, f):
    return math.degrees(cmath.phase(t(f)))


def fold_pole(t):
    target = phase(t, 1e3) - 135
    return solve(lambda f: phase(t, f) - target, 1e3, 1e10)


# ---------------------------------------------------------------- booster bench
BOOSTERS = {"a_p": 100, "p1_p": 300e3, "p2_p": 200e6, "a_n": 100, "p1_n": 400e3, "p2_n": 150e6}


def expected(values):
    main = loop(1000, [10e3])
    booster_p = loop(values["a_p"], [values["p1_p"], values["p2_p"]])
    booster_n = loop(values["a_n"], [values["p1_n"], values["p2_n"]])
    loop_mhz = crossover(main) / 1e6
    cross = [crossover(t) / 1e6 for t in (booster_p, booster_n)]
    margin = [180 + phase(t, crossover(t)) for t in (booster_p, booster_n)]
    folds = [fold_pole(t) / 1e6 for t in (booster_p, booster_n)]
    return {
        "loop_x4_crossover_mhz": loop_mhz,
        "loop_x4_pm_deg": 180 + phase(main, crossover(main)),
        "booster_pm_deg": min(margin),
        "booster_crossover_mhz": min(cross),
        "fold_pole_mhz": min(folds),
        "booster_over_loop": min(cross) / loop_mhz,
        "fold_over_booster": min(folds) / max(cross),
    }


def swapped(values):
    return {"a_p": values["a_n"], "p1_p": values["p1_n"], "p2_p": values["p2_n"],
            "a_n": values["a_p"], "p1_n": values["p1_p"], "p2_n": values["p2_p"]}


@pytest.mark.parametrize("values", [BOOSTERS, swapped(BOOSTERS)], ids=["slow_p", "slow_n"])
def test_booster_figures_match_known_loops(tmp_path, values):
    code, log, figures = run_deck(tmp_path, "booster/loops.cir", "benches/booster.sp", values)
    assert code == 0, log
    for name, value in expected(values).items():
        tolerance = 0.5 if name.endswith("_deg") else 0.02 * value
        assert figures[name] == pytest.approx(value, abs=tolerance), name


def test_the_worst_booster_is_kept_whichever_side_it_is_on(tmp_path):
    first = run_deck(tmp_path, "booster/loops.cir", "benches/booster.sp", BOOSTERS)[2]
    second = run_deck(tmp_path, "booster/loops.cir", "benches/booster.sp", swapped(BOOSTERS))[2]
    assert first["booster_crossover_mhz"] < 35
    for name in ("booster_pm_deg", "booster_crossover_mhz", "fold_pole_mhz", "booster_over_loop", "fold_over_booster"):
        assert first[name] == pytest.approx(second[name], rel=1e-3), name


def test_a_booster_that_never_crosses_stops_the_run(tmp_path):
    values = dict(BOOSTERS, a_n=0.5)
    code, log, figures = run_deck(tmp_path, "booster/loops.cir", "benches/booster.sp", values)
    assert code == 1
    assert "Error: no crossover at point 2" in log
    assert "booster_pm_deg" not in figures


# ---------------------------------------------------------------- long-phase bench
PLATES = {"edge0": 1.0002, "final0": 1.0, "edge1": -1.0, "final1": -1.0001}


@pytest.mark.parametrize("values, drift", [
    (PLATES, 0.02),
    ({"edge0": 1.0, "final0": 1.0001, "edge1": -1.0002, "final1": -1.0}, -0.02),
    ({"edge0": 0.5, "final0": 0.5, "edge1": -0.5, "final1": -0.5}, 0.0),
])
def test_long_phase_drift_is_the_worst_step_with_its_sign(tmp_path, values, drift):
    code, log, figures = run_deck(tmp_path, "settle_long/plates.cir", "benches/settle_long.sp", values)
    assert code == 0, log
    assert figures["drift_pct"] == pytest.approx(drift, abs=2e-4)


def test_a_run_shorter_than_the_long_phase_stops(tmp_path):
    text = (CASES / "settle_long" / "plates.cir").read_text().replace(".tran 2n 44.0u 0 5n", ".tran 2n 30.0u 0 5n")
    path = tmp_path / "run.sp"
    path.write_text(text + "\n" + control_of("benches/settle_long.sp") + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 1
    assert "Error: no tracked value for step 1" in log
    assert not re.search(r"^drift_pct = ", log, re.M)
