# ============================================================================
# test_draw_booster.py        devices, ports and wiring of the drawn booster
# ============================================================================

from collections import defaultdict

import pytest

from conftest import CASES, ROOT
from layout import draw_booster
from layout.drawing import read_devices

SCHEMATIC = ROOT / "cells" / "segrid_booster.spice"
BOOSTER_CASES = CASES / "draw_booster"

CONDUCTORS = ("GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "MIM",
              "TopMetal1", "TopMetal2", "Cont", "Via1", "Via2", "Via3", "Via4",
              "TopVia1", "Vmim", "TopVia2")


@pytest.fixture(scope="module")
def drawing():
    return draw_booster.build()


def touch(first, second):
    return not (first.x1 < second.x0 or second.x1 < first.x0
                or first.y1 < second.y0 or second.y1 < first.y0)


# ---------------------------------------------------------------- devices


def test_devices_sum_to_the_schematic(drawing):
    devices, capacitors = read_devices(SCHEMATIC, draw_booster.CELL)
    totals = defaultdict(lambda: [0.0, set(), 0])
    for placement in drawing.placements:
        device = placement.device
        if device.name in devices:
            totals[device.name][0] += device.width
            totals[device.name][1].add(device.length)
            totals[device.name][2] += device.fingers
    assert set(totals) == set(devices)
    for name, device in devices.items():
        width, lengths, fingers = totals[name]
        assert width == pytest.approx(device.width)
        assert lengths == {device.length}
        assert fingers == device.fingers

    mim = [r for r in drawing.rects if r.layer == "MIM"]
    assert len(mim) == 1 == len(capacitors)
    cap = capacitors["xcc"]
    assert mim[0].net == cap.top
    assert mim[0].x1 - mim[0].x0 == pytest.approx(cap.width)
    assert mim[0].y1 - mim[0].y0 == pytest.approx(cap.length)


def test_matched_rows_are_symmetric_with_tied_dummies(drawing):
    placed = {p.device.name: p for p in drawing.placements}
    for row, partners in (("pair", ("xsense", "xfold")), ("mirror", ("xdiode", "xmirror"))):
        names = [f"xdummy_{row}_left", *partners, f"xdummy_{row}_right"]
        xs = [placed[name].x for name in names]
        assert xs == sorted(xs)
        assert len({placed[name].y for name in names}) == 1
        width = placed[partners[0]].device.active_width
        centre = (xs[0] + xs[-1] + width) / 2
        for left, right in ((0, 3), (1, 2)):
            assert centre - xs[left] == pytest.approx(xs[right] + width - centre)
        for name in (names[0], names[-1]):
            device = placed[name].device
            assert len({device.drain, device.gate, device.source, device.bulk}) == 1
            size = (device.cell, device.width, device.length, device.fingers)
            partner = placed[partners[0]].device
            assert size == (partner.cell, partner.width, partner.length, partner.fingers)


# ---------------------------------------------------------------- ports and wiring


def test_every_port_has_exactly_one_label(drawing):
    nets = [net for _, net, _, _ in drawing.labels]
    assert sorted(nets) == sorted(draw_booster.PORTS)
    left, _, right, _ = drawing.footprint
    sides = {net: x for _, net, x, _ in drawing.labels}
    assert sides["fold"] > (left + right) / 2 and sides["gate"] > (left + right) / 2
    assert sides["ref"] < (left + right) / 2 and sides["vbp"] < (left + right) / 2


def test_no_two_nets_touch_on_one_layer(drawing):
    by_layer = defaultdict(list)
    for rect in drawing.rects:
        if rect.layer in CONDUCTORS and rect.net:
            by_layer[rect.layer].append(rect)
    for layer, rects in by_layer.items():
        for k, first in enumerate(rects):
            for second in rects[k + 1:]:
                if first.net != second.net:
                    assert not touch(first, second), (layer, first, second)


# ---------------------------------------------------------------- schematic checks


@pytest.mark.parametrize("case, reason", [
    ("extra_device.spice", "the drawing places"),
    ("miswired.spice", "fold drain on the mirror drain"),
    ("unmatched.spice", "matched pair"),
    ("large_capacitor.spice", "does not fit"),
])
def test_refuses_a_schematic_it_does_not_draw(case, reason):
    with pytest.raises(ValueError, match=reason):
        draw_booster.build(BOOSTER_CASES / case)
