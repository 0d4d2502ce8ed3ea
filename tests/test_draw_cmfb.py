# ============================================================================
# test_draw_cmfb.py           devices, labels, symmetry and top plates of the CMFB
# ============================================================================

from collections import Counter

import pytest

from conftest import ROOT
from layout import draw_cmfb
from layout.drawing import overlap, read_devices

SCHEMATIC = ROOT / "cells" / "segrid_cmfb.spice"


@pytest.fixture(scope="module")
def drawing():
    return draw_cmfb.build()


@pytest.fixture(scope="module")
def schematic():
    return read_devices(SCHEMATIC, draw_cmfb.CELL)


def _centre(rect):
    return (0.5 * (rect.x0 + rect.x1), 0.5 * (rect.y0 + rect.y1))


def test_devices_match_the_schematic(drawing, schematic):
    devices, _ = schematic
    drawn = {}
    for placement in drawing.placements:
        device = placement.device
        width, length, fingers, _ = drawn.get(device.name, (0.0, None, 0, None))
        drawn[device.name] = (width + device.width, device.length, fingers + device.fingers,
                              (device.drain, device.gate, device.source, device.bulk,
                               device.cell))
    assert set(drawn) == set(devices)
    for name, device in devices.items():
        width, length, fingers, terminals = drawn[name]
        assert width == pytest.approx(device.width)
        assert length == pytest.approx(device.length)
        assert fingers == device.fingers
        assert terminals == (device.drain, device.gate, device.source, device.bulk, device.cell)


def test_capacitors_match_the_schematic(drawing, schematic):
    _, capacitors = schematic
    mims = [r for r in drawing.rects if r.layer == "MIM"]
    assert Counter(r.net for r in mims) == Counter(c.top for c in capacitors.values())
    for rect in mims:
        assert (rect.x1 - rect.x0, rect.y1 - rect.y0) == pytest.approx((7.0, 7.0))


def test_each_bank_is_centred_on_the_block(drawing):
    mims = [r for r in drawing.rects if r.layer == "MIM"]
    block = (0.5 * (min(r.x0 for r in mims) + max(r.x1 for r in mims)),
             0.5 * (min(r.y0 for r in mims) + max(r.y1 for r in mims)))
    for net in ("atop", "btop"):
        centres = [_centre(r) for r in mims if r.net == net]
        assert len(centres) == 2
        mean = (sum(x for x, _ in centres) / 2.0, sum(y for _, y in centres) / 2.0)
        assert mean == pytest.approx(block)


def test_p_and_n_switches_mirror(drawing):
    centre = {p.device.name: p.x + p.device.active_width / 2.0 for p in drawing.placements}
    for bank in draw_cmfb.BANKS:
        for left, right in (("outp", "outn"), ("ocp", "ocn")):
            for kind in "np":
                assert centre[f"x{bank}{left}_{kind}"] == pytest.approx(
                    -centre[f"x{bank}{right}_{kind}"], abs=0.06)


def test_every_port_has_one_label(drawing):
    nets = Counter(net for _, net, _, _ in drawing.labels)
    assert nets == Counter(draw_cmfb.PORTS)


def test_unplaced_schematic_device_fails(tmp_path):
    text = SCHEMATIC.read_text().replace(
        ".ends segrid_cmfb",
        "xextra_n cmfb p1 vbcm vss sg13_hv_nmos w=0.6u l=0.45u\n.ends segrid_cmfb")
    schematic = tmp_path / "segrid_cmfb.spice"
    schematic.write_text(text)
    with pytest.raises(ValueError, match="xextra_n"):
        draw_cmfb.build(schematic)


def test_top_plates_keep_off_the_other_bank(drawing, schematic):
    _, capacitors = schematic
    bottoms = {c.top: set() for c in capacitors.values()}
    for capacitor in capacitors.values():
        bottoms[capacitor.top].add(capacitor.bottom)
    for net, other in (("atop", "btop"), ("btop", "atop")):
        wires = [r for r in drawing.rects if r.net == net]
        plates = [r for r in drawing.rects
                  if (r.layer == "MIM" and r.net == other)
                  or (r.layer == "Metal5" and r.net in bottoms[other])]
        assert not [(w, p) for w in wires for p in plates if overlap(w, p)]


def test_top_plate_metal2_faces_beyond_the_side_halo(drawing):
    # Magic couples parallel TopMetal2 edges that face each other within its 8 um side halo.
    first, second = ([r for r in drawing.rects if r.layer == "TopMetal2" and r.net == net]
                     for net in ("atop", "btop"))
    for a in first:
        for b in second:
            if min(a.x1, b.x1) > max(a.x0, b.x0):
                assert max(a.y0 - b.y1, b.y0 - a.y1) > 8.0
            if min(a.y1, b.y1) > max(a.y0, b.y0):
                assert max(a.x0 - b.x1, b.x0 - a.x1) > 8.0
