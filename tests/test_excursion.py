# ============================================================================
# test_excursion.py           clock generator node names and excursion
# ============================================================================

import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))

import clkgen_nodes   # noqa: E402
import excursion      # noqa: E402

CELLS = (CASES / "nodes_cells.spice").read_text()
FIXTURE = (CASES / "nodes_fixture.inc").read_text()
SMALL_NODES = ["clk", "xdut.phase", "track", "xdut.xclk.delay", "xdut.xclk.xl.inner"]


def log(supply, nodes):
    lines = ["clkgen_vdd %s %s" % supply]
    lines += ["clkgen_node %s %s %s" % (name, low, high) for name, (low, high) in nodes.items()]
    return "\n".join(lines)


# ---------------------------------------------------------------- node names
def test_small_hierarchy_names():
    assert clkgen_nodes.block_nodes([CELLS], FIXTURE) == SMALL_NODES


def test_committed_list_matches_cells():
    cells = [path.read_text() for path in clkgen_nodes.CELLS]
    nodes = clkgen_nodes.block_nodes(cells, clkgen_nodes.FIXTURE.read_text())
    assert (ROOT / "benches" / "clkgen_nodes.inc").read_text() == clkgen_nodes.include_text(nodes)
    assert "xdut.p1" in nodes and "vdd" not in nodes and "0" not in nodes


def test_port_count_mismatch_fails():
    wrong = CELLS.replace("xl  vdd vss delay p1 latch", "xl  vdd vss delay latch")
    with pytest.raises(clkgen_nodes.NetlistError):
        clkgen_nodes.block_nodes([wrong], FIXTURE)


def test_missing_ends_fails():
    with pytest.raises(clkgen_nodes.NetlistError):
        clkgen_nodes.block_nodes([CELLS.replace(".ends segrid\n", "")], FIXTURE)


def test_missing_instance_fails():
    with pytest.raises(clkgen_nodes.NetlistError):
        clkgen_nodes.block_nodes([CELLS], FIXTURE.replace("xdut", "* xdut"))


# ---------------------------------------------------------------- excursion
def test_overshoot_and_undershoot_in_both_orders():
    nets = ["a", "b"]
    first = {"a": (0.0, 3.6), "b": (-0.5, 3.3)}
    second = {"a": (-0.5, 3.3), "b": (0.0, 3.6)}
    value, net, side = excursion.worst_excursion(*excursion.read_extremes(log((3.3, 3.3), first)), nets)
    assert value == pytest.approx(500.0) and net == "b" and side == "below VSS"
    value, net, side = excursion.worst_excursion(*excursion.read_extremes(log((3.3, 3.3), second)), nets)
    assert value == pytest.approx(500.0) and net == "a" and side == "below VSS"


def test_overshoot_against_vdd_not_ground():
    nets = ["a", "b"]
    nodes = {"a": (0.0, 3.5), "b": (-0.1, 3.3)}
    value, net, side = excursion.worst_excursion(*excursion.read_extremes(log((3.3, 3.3), nodes)), nets)
    assert value == pytest.approx(200.0) and net == "a" and side == "above VDD"


def test_inside_rails_is_zero():
    nodes = {"a": (0.2, 3.0)}
    value, _, _ = excursion.worst_excursion(*excursion.read_extremes(log((3.3, 3.3), nodes)), ["a"])
    assert value == 0.0


def test_missing_net_fails():
    nodes = {"a": (0.0, 3.3)}
    with pytest.raises(excursion.ExcursionError):
        excursion.worst_excursion(*excursion.read_extremes(log((3.3, 3.3), nodes)), ["a", "b"])


def test_unknown_net_fails():
    nodes = {"a": (0.0, 3.3), "z": (0.0, 3.3)}
    with pytest.raises(excursion.ExcursionError):
        excursion.worst_excursion(*excursion.read_extremes(log((3.3, 3.3), nodes)), ["a"])


def test_garbled_lines_fail():
    with pytest.raises(excursion.ExcursionError):
        excursion.read_extremes("clkgen_vdd 3.3 3.3\nclkgen_node a  ")
    with pytest.raises(excursion.ExcursionError):
        excursion.read_extremes("clkgen_vdd 3.3 3.3\nclkgen_node a 0.1 nan")
    with pytest.raises(excursion.ExcursionError):
        excursion.read_extremes("clkgen_node a 0 3.3")


def test_moving_supply_fails():
    with pytest.raises(excursion.ExcursionError):
        excursion.worst_excursion((3.0, 3.3), {"a": (0.0, 3.3)}, ["a"])


# ---------------------------------------------------------------- in ngspice
DECK = """\
* excursion of known waveforms
.control
set clkgen_nodes = ( {nodes} )
.endc
vvdd vdd 0 3.3
vup  xdut.up   0 pwl(0 0 1u 3.6 2u 3.3)
vdn  xdut.down 0 pwl(0 3.3 1u -0.45 2u 0)
.tran 10n 2u
.control
save v(vdd) v(xdut.up) v(xdut.down)
run
.include {include}
.endc
.end
"""


def run_deck(tmp_path, nodes):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = tmp_path / "known.sp"
    deck.write_text(DECK.format(nodes=" ".join(nodes), include=ROOT / "benches" / "excursion.inc"))
    result = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True, timeout=120)
    return result.stdout


def test_known_waveforms_in_ngspice(tmp_path):
    nets = ["xdut.up", "xdut.down"]
    value, net, side = excursion.worst_excursion(*excursion.read_extremes(run_deck(tmp_path, nets)), nets)
    assert value == pytest.approx(450.0, abs=1.0) and net == "xdut.down" and side == "below VSS"


def test_unsaved_net_in_ngspice_fails(tmp_path):
    nets = ["xdut.up", "xdut.down", "xdut.absent"]
    with pytest.raises(excursion.ExcursionError):
        excursion.worst_excursion(*excursion.read_extremes(run_deck(tmp_path, nets)), nets)
