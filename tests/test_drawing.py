# ============================================================================
# test_drawing.py             schematic reader and device splitting
# ============================================================================

from pathlib import Path

import pytest

from layout.drawing import Capacitor, Device, read_devices, split

CASES = Path(__file__).parent / "cases" / "drawing"


def test_reads_devices_of_one_subcircuit():
    devices, capacitors = read_devices(CASES / "pair.spice", "pair")
    assert devices == {
        "xload": Device("xload", "out", "out", "vdd", "vdd", "pmosHV", 4.0, 2.0, 2),
        "xin": Device("xin", "out", "in", "vss", "vss", "nmosHV", 0.6, 0.45, 1),
    }
    assert capacitors == {"xcap": Capacitor("xcap", "out", "vss", 5.0, 5.0)}
    other, _ = read_devices(CASES / "pair.spice", "other")
    assert list(other) == ["x1"]


@pytest.mark.parametrize("case, subckt", [
    ("pair_garbled.spice", "pair"),       # width without its unit
    ("pair_unended.spice", "pair"),       # no .ends
    ("pair.spice", "nokit_block"),        # no such subcircuit
    ("missing.spice", "pair"),            # no file
])
def test_refuses_what_it_cannot_read(case, subckt):
    with pytest.raises((ValueError, FileNotFoundError)):
        read_devices(CASES / case, subckt)


def test_split_keeps_total_width_and_fingers():
    device = Device("xin", "d", "g", "s", "b", "pmosHV", 72.0, 1.0, 8)
    parts = split(device, 4)
    assert [p.name for p in parts] == ["xin_0", "xin_1", "xin_2", "xin_3"]
    assert sum(p.width for p in parts) == pytest.approx(72.0)
    assert {(p.fingers, p.finger_width) for p in parts} == {(2, 9.0)}
    with pytest.raises(ValueError):
        split(device, 3)
