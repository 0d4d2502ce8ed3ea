# ============================================================================
# test_drawing.py             schematic reader and device splitting
# ============================================================================

from pathlib import Path

import pytest

from layout.drawing import Capacitor, Device, read_devices, split, tap_body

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


# ---------------------------------------------------------------- device bodies


def _boxes(rects, layer):
    return sorted((r.net, r.x0, r.y0, r.x1, r.y1) for r in rects if r.layer == layer)


def test_two_finger_body_is_the_pcell_read_back():
    # nmosHV w=2.8u l=0.45u ng=2 as KLayout draws it: active 1.96 um by
    # 1.4 um, poly fingers at 0.34 and 1.17 reaching 0.18 um past the active,
    # Metal1 strips 0.16 um wide at 0.07, 0.90 and 1.73.
    device = Device("x", "d", "g", "s", "vss", "nmosHV", 2.8, 0.45, 2)
    body = device.body(10.0, 20.0)
    assert _boxes(body, "Activ") == [("d", 10.79, 20.0, 11.17, 21.4),
                                     ("s", 10.0, 20.0, 10.34, 21.4),
                                     ("s", 11.62, 20.0, 11.96, 21.4)]
    assert _boxes(body, "GatPoly") == [("g", 10.34, 19.82, 10.79, 21.58),
                                       ("g", 11.17, 19.82, 11.62, 21.58)]
    assert _boxes(body, "Metal1") == [("d", 10.9, 20.0, 11.06, 21.4),
                                      ("s", 10.07, 20.0, 10.23, 21.4),
                                      ("s", 11.73, 20.0, 11.89, 21.4)]
    assert _boxes(body, "NWell") == []


def test_pmos_body_carries_its_well():
    # pmosHV w=0.3u l=0.4u ng=1: NWell from (-0.62, -0.62) to (1.70, 0.92)
    device = Device("x", "d", "g", "s", "vdd", "pmosHV", 0.3, 0.4, 1)
    assert _boxes(device.body(0.0, 0.0), "NWell") == [("vdd", -0.62, -0.62, 1.7, 0.92)]
    assert _boxes(device.body(0.0, 0.0), "Activ") == [("d", 0.0, 0.0, 0.34, 0.3),
                                                      ("s", 0.74, 0.0, 1.08, 0.3)]


def test_tap_bodies():
    ntap = tap_body("ntap1", {"w": "10u", "l": "1u"}, 1.0, 2.0, "vdd")
    assert _boxes(ntap, "Activ") == [("vdd", 1.0, 2.0, 11.0, 3.0)]
    assert _boxes(ntap, "Metal1") == [("vdd", 1.16, 2.03, 10.84, 2.97)]
    assert _boxes(ntap, "NWell") == [("vdd", 0.76, 1.76, 11.24, 3.24)]
    ptap = tap_body("ptap1", {"w": "1u", "l": "5u"}, 0.0, 0.0, "vss")
    assert _boxes(ptap, "NWell") == [] and len(ptap) == 2
    with pytest.raises(ValueError, match="no body for tap cell nokit_tap"):
        tap_body("nokit_tap", {"w": "1u", "l": "1u"}, 0.0, 0.0, "vss")
