# ============================================================================
# test_range_judge.py         known answers for the range bench's judges
# ============================================================================

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PAIR_JUDGE = ROOT / "benches" / "pair_judge.inc"
TRACK_JUDGE = ROOT / "benches" / "track_judge.inc"
VDD = 3.3
EDGE = 0.2e-9
PERIOD = 2e-6


# ---------------------------------------------------------------- waveforms
def pwl(start, steps):
    """PWL points from a start level and (time, level) steps of EDGE each."""
    points = [(0.0, start)]
    level = start
    for time, new_level in sorted(steps):
        if new_level == level:
            continue
        points.append((time, level))
        points.append((time + EDGE, new_level))
        level = new_level
    return " ".join(f"{time:.6e} {value:g}" for time, value in points)


def p1_steps(periods, rise=10e-9, fall=1000e-9):
    """P1 high from rise to fall after the start of every period but the first."""
    steps = []
    for k in range(1, periods):
        steps.append((k * PERIOD + rise, VDD))
        steps.append((k * PERIOD + fall, 0.0))
    return steps


def pair_sources(states, moves=None, extra=None, raw=None):
    """Sources of the four lines of a pair that walks through states.

    moves[k] gives the start times, from the start of period k, of the
    outgoing line, the outgoing gate, the incoming line and the incoming
    gate; a period missing from it takes the default.  extra adds steps,
    and raw replaces a line's points.
    """
    moves = moves or {}
    extra = extra or {}
    high, high_gate, low, low_gate = [], [], [], []
    for k in range(1, len(states)):
        if states[k] == states[k - 1]:
            continue
        base = k * PERIOD
        out_line, out_gate, in_line, in_gate = moves.get(k, (12e-9, 12.5e-9, 15e-9, 15.5e-9))
        if states[k] == 1:
            low.append((base + out_line, 0.0))
            low_gate.append((base + out_gate, VDD))
            high.append((base + in_line, VDD))
            high_gate.append((base + in_gate, 0.0))
        else:
            high.append((base + out_line, 0.0))
            high_gate.append((base + out_gate, VDD))
            low.append((base + in_line, VDD))
            low_gate.append((base + in_gate, 0.0))
    first = states[0]
    lines = {
        "xdut.on": (VDD * first, high),
        "xdut.xarray.on_inv": (VDD * (1 - first), high_gate),
        "xdut.park": (VDD * (1 - first), low),
        "xdut.xarray.park_inv": (VDD * first, low_gate),
    }
    raw = raw or {}
    text = ""
    for index, (node, (start, steps)) in enumerate(lines.items()):
        points = raw.get(node) or pwl(start, steps + extra.get(node, []))
        text += f"vline{index} {node} 0 pwl({points})\nrline{index} {node} 0 1meg\n"
    return text


def run_deck(tmp_path, body, control):
    deck = tmp_path / "judge.sp"
    deck.write_text("* range judge on known lines\n" + body +
                    f".csparam vhalf = {VDD / 2}\n"
                    f".csparam vlow = {VDD / 10}\n"
                    f".csparam vhigh = {0.9 * VDD}\n"
                    ".tran 0.1n 8.1u 0 1n\n"
                    ".control\nrun\n.endc\n" + control + ".end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    return result.stdout + result.stderr


def figure(output, name):
    lines = [line for line in output.splitlines() if line.startswith(name + " =")]
    assert len(lines) <= 1, output
    return float(lines[0].split("=")[1]) if lines else None


# ---------------------------------------------------------------- pair judge
def run_pair(tmp_path, states, moves=None, extra=None, judged=None, p1=None, node="xdut.on",
             raw=None):
    judged = states if judged is None else judged
    body = (f"vp1 xdut.p1 0 pwl({pwl(0.0, p1 or p1_steps(len(states)))})\nrp1 xdut.p1 0 1meg\n"
            + pair_sources(states, moves, extra, raw))
    control = (".control\n"
               f"compose walk values {' '.join(str(state) for state in judged)}\n"
               "let worst_margin = 1e3\nlet worst_gap = 1e3\n"
               f"set pair_name = test\nset pair_high = {node}\n"
               "set pair_high_gate = xdut.xarray.on_inv\nset pair_low = xdut.park\n"
               "set pair_low_gate = xdut.xarray.park_inv\nset pair_state = walk\n"
               "set pair_margin = worst_margin\nset pair_gap = worst_gap\n"
               ".endc\n"
               f".include {PAIR_JUDGE}\n"
               ".control\necho \"margin_ns = $&worst_margin\"\necho \"gap_ns = $&worst_gap\"\n.endc\n")
    output = run_deck(tmp_path, body, control)
    return figure(output, "margin_ns"), figure(output, "gap_ns"), output


def test_known_margin_and_gap(tmp_path):
    # first edge 12.1 ns, P1 rises at 10.1 ns; the incoming NMOS gate passes
    # VDD/10 at 15.02 ns and the outgoing PMOS gate 0.9 VDD at 12.68 ns
    margin, gap, output = run_pair(tmp_path, [0, 1, 1, 0])
    assert margin == pytest.approx(2.0, abs=1e-3), output
    assert gap == pytest.approx(2.34, abs=1e-3), output


def test_tail_to_p1_falling(tmp_path):
    # a change whose last edge is 3 ns before P1 falls
    late = (990e-9, 991e-9, 996e-9, 997e-9)
    margin, gap, output = run_pair(tmp_path, [0, 1], moves={1: late})
    assert margin == pytest.approx(1000.1 - 997.1, abs=1e-3), output
    assert gap == pytest.approx(996.02 - 991.18, abs=1e-3), output


@pytest.mark.parametrize("slow", [1, 2])
def test_least_margin_in_either_change(tmp_path, slow):
    moves = {slow: (11e-9, 11.5e-9, 15e-9, 15.5e-9)}
    margin, _, output = run_pair(tmp_path, [0, 1, 0], moves=moves)
    assert margin == pytest.approx(1.0, abs=1e-3), output


@pytest.mark.parametrize("tight", [1, 2])
def test_least_gap_in_either_change(tmp_path, tight):
    moves = {tight: (12e-9, 12.5e-9, 13e-9, 13.5e-9)}
    _, gap, output = run_pair(tmp_path, [0, 1, 0], moves=moves)
    assert gap == pytest.approx(13.02 - 12.68, abs=1e-3), output


def test_edge_in_amplify_phase_is_negative(tmp_path):
    # the outgoing line falls 20 ns before P1 rises
    moves = {2: (-10e-9, -9.5e-9, 15e-9, 15.5e-9)}
    margin, _, output = run_pair(tmp_path, [0, 1, 0], moves=moves)
    assert margin == pytest.approx(-20.0, abs=1e-3), output


def test_overlap_is_a_negative_gap(tmp_path):
    # the incoming half starts 2 ns before the outgoing one stops
    moves = {1: (14e-9, 14.5e-9, 12.5e-9, 13e-9)}
    _, gap, output = run_pair(tmp_path, [0, 1, 1], moves=moves)
    assert gap == pytest.approx(12.52 - 14.68, abs=1e-3), output


def test_last_edge_read_to_seven_digits(tmp_path):
    # The incoming gate crosses VDD/2 at 2.01560044 us, which a measure keeps
    # as 2.015600 us, and a time point 0.3 ps before the crossing still sits
    # 5 mV above VDD/2.  The level window must not start on that point.
    crossing = 2.01560044e-6
    slope = VDD / EDGE
    points = [(0.0, VDD), (crossing - EDGE / 2, VDD),
              (crossing - 0.3e-12, VDD / 2 + slope * 0.3e-12), (crossing + EDGE / 2, 0.0)]
    gate = " ".join(f"{time:.10e} {value:.6g}" for time, value in points)
    margin, gap, output = run_pair(tmp_path, [0, 1], raw={"xdut.xarray.on_inv": gate})
    assert "leaves its level" not in output
    assert margin == pytest.approx(2.0, abs=1e-3), output
    assert gap == pytest.approx(2.34, abs=1e-3), output


def test_held_pair_that_glitches_fails(tmp_path):
    glitch = {"xdut.park": [(4e-6 + 20e-9, VDD), (4e-6 + 30e-9, 0.0)]}
    margin, gap, output = run_pair(tmp_path, [0, 1, 1, 0], extra=glitch)
    assert margin == -1000 and gap == -1000, output
    assert "xdut.park leaves its level" in output


def test_change_without_edges_fails(tmp_path):
    # the lines hold while the walk asks for a change
    margin, gap, output = run_pair(tmp_path, [0, 0, 0], judged=[0, 1, 1])
    assert margin == -1000 and gap == -1000, output


def test_line_that_moves_back_fails(tmp_path):
    back = {"xdut.on": [(2e-6 + 500e-9, 0.0)]}
    margin, gap, output = run_pair(tmp_path, [0, 1, 1], extra=back)
    assert margin == -1000 and gap == -1000, output


def test_swapped_lines_fail(tmp_path):
    # the bench wired the other way round reads every change as missing
    margin, gap, output = run_pair(tmp_path, [0, 1, 0], judged=[1, 0, 1])
    assert margin == -1000 and gap == -1000, output


def test_missing_line_fails(tmp_path):
    margin, gap, output = run_pair(tmp_path, [0, 1, 0], node="xdut.absent")
    assert "Error" in output
    assert margin is None or margin <= -1000, output


def test_missing_p1_fails(tmp_path):
    margin, gap, output = run_pair(tmp_path, [0, 1, 0], p1=[(100e-6, VDD)])
    assert margin == -1000 and gap == -1000, output


# ---------------------------------------------------------------- track judge
def run_track(tmp_path, opens, closes, periods=4, track_last=2, node="track"):
    """TRACK rises opens[k] after P1 falls and falls closes[k] before P2 does."""
    p1 = p1_steps(periods)
    p2, track = [], []
    for k in range(1, periods):
        base = k * PERIOD
        p2.append((base + 1012e-9, VDD))
        p2.append((base + PERIOD + 4e-9, 0.0))
        track.append((base + 1000e-9 + opens.get(k, 13e-9), VDD))
        track.append((base + PERIOD + 4e-9 - closes.get(k, 3e-9), 0.0))
    body = (f"vp1 xdut.p1 0 pwl({pwl(0.0, p1)})\nrp1 xdut.p1 0 1meg\n"
            f"vp2 xdut.p2 0 pwl({pwl(0.0, p2)})\nrp2 xdut.p2 0 1meg\n"
            f"vtrack {node} 0 pwl({pwl(0.0, track)})\nrtrack {node} 0 1meg\n")
    control = f".control\nlet track_last = {track_last}\n.endc\n.include {TRACK_JUDGE}\n"
    output = run_deck(tmp_path, body, control)
    return figure(output, "track_margin_ns"), output


def test_track_known_window(tmp_path):
    margin, output = run_track(tmp_path, {}, {})
    assert margin == pytest.approx(3.0, abs=1e-3), output


@pytest.mark.parametrize("period", [1, 2])
def test_track_least_of_either_period(tmp_path, period):
    margin, output = run_track(tmp_path, {period: 1.5e-9}, {})
    assert margin == pytest.approx(1.5, abs=1e-3), output


def test_track_rising_before_p1_falls_is_negative(tmp_path):
    margin, output = run_track(tmp_path, {2: -4e-9}, {})
    assert margin == pytest.approx(-4.0, abs=1e-3), output


def test_track_falling_after_p2_is_negative(tmp_path):
    margin, output = run_track(tmp_path, {}, {1: -2e-9})
    assert margin == pytest.approx(-2.0, abs=1e-3), output


def test_track_missing_period_fails(tmp_path):
    # the third period's edges lie beyond the run
    margin, output = run_track(tmp_path, {}, {}, periods=3, track_last=3)
    assert margin == -1000, output


def test_track_missing_node_fails(tmp_path):
    margin, output = run_track(tmp_path, {}, {}, node="track_elsewhere")
    assert "Error" in output
    assert margin is None or margin <= -1000, output
