# ============================================================================
# test_ngspice_checks.py      failed analyses stop the decks and the model
# ============================================================================

import re
import subprocess
from pathlib import Path

import pytest

from model import bench, measure

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ngspice"
CHECKED_DECKS = ["benches/amplify_runs.inc", "benches/model_ota.sp", "benches/booster.sp"]
ANALYSIS = re.compile(r"^\s*(op|ac|dc|noise|tran)\b")


def run_case(name, tmp_path):
    deck = (CASES / name).read_text()
    return bench.run_ngspice(tmp_path / name, name, deck, ["level"])


# ---------------------------------------------------------------- log reader
@pytest.mark.parametrize("line", [
    "Error: Transient op failed, timestep too small",
    "Error: The operating point could not be simulated successfully.",
    'doAnalyses: TRAN:  Timestep too small; time = 1.08834e-09, timestep = 1.25e-24: trouble with node "x"',
    "op simulation(s) aborted",
    "AC operating point failed -",
    "DC solution failed -",
    "no simulations run!",
    "ERROR: fatal error in ngspice, exit(1)",
])
def test_each_failure_line_is_found(line):
    log = "Note: Starting dynamic gmin stepping\n%s\npm_dm_deg = 91.9\n" % line
    assert measure.run_failure(log) == line


def test_a_clean_log_has_no_failure():
    log = "\n".join([
        "Note: Starting dynamic gmin stepping",
        "Warning: Dynamic gmin stepping failed",
        "Note: Dynamic gmin stepping completed",
        "cm_err_mv = 3.2",
        "phase 1 searched tie 0.967546 V: output common mode error 0.0047 mV",
    ])
    assert measure.run_failure(log) is None


def test_the_first_failure_is_reported():
    log = "op simulation(s) aborted\nError: sweep failed\n"
    assert measure.run_failure(log) == "op simulation(s) aborted"
    log = "Error: sweep failed\nop simulation(s) aborted\n"
    assert measure.run_failure(log) == "Error: sweep failed"


# ---------------------------------------------------------------- decks under ngspice
def test_a_clean_run_gives_its_figure(tmp_path):
    _, figures = run_case("divider.sp", tmp_path)
    assert figures["level"] == pytest.approx(0.25, rel=1e-6)


@pytest.mark.parametrize("name", ["no_operating_point.sp", "failed_sweep.sp"])
def test_the_check_stops_a_failed_analysis(name):
    result = subprocess.run(["ngspice", "-b", str(CASES / name)], capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 1
    assert "Error: operating point failed" in log or "Error: sweep failed" in log
    assert not re.search(r"^(level|top) = ", log, re.MULTILINE)


@pytest.mark.parametrize("name", ["no_operating_point.sp", "failed_sweep.sp", "failed_transient.sp"])
def test_the_model_bench_refuses_a_failed_run(name, tmp_path):
    with pytest.raises(bench.BenchError):
        run_case(name, tmp_path)


def test_a_failed_transient_prints_a_stale_figure_without_a_check(tmp_path):
    result = subprocess.run(["ngspice", "-b", str(CASES / "failed_transient.sp")], capture_output=True, text=True)
    assert re.search(r"^peak = ", result.stdout, re.MULTILINE)
    assert measure.run_failure(result.stdout + result.stderr) is not None


# ---------------------------------------------------------------- bench decks
@pytest.mark.parametrize("path", CHECKED_DECKS)
def test_every_analysis_is_followed_by_a_check(path):
    lines = [line.strip() for line in (ROOT / path).read_text().splitlines()]
    control = lines[lines.index(".control"):lines.index(".endc")]
    analyses = [index for index, line in enumerate(control) if ANALYSIS.match(line)]
    assert analyses
    for index in analyses:
        assert control[index + 1] == "if $sim_status <> 0", control[index]
        assert "quit 1" in control[index + 2:index + 5], control[index]
