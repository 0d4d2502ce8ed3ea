# ============================================================================
# test_draw_ota.py            devices, ports and symmetry of the drawn OTA
# ============================================================================

import re

import pytest

from conftest import CASES, ROOT
from layout import draw_ota
from layout.drawing import read_devices

SCHEMATIC = ROOT / "cells" / "segrid_ota.spice"


@pytest.fixture(scope="module")
def drawing():
    return draw_ota.build()


def _is_dummy(device):
    return device.drain == device.gate == device.source == device.bulk


# ---------------------------------------------------------------- devices


def test_devices_merge_back_to_the_schematic(drawing):
    devices, _ = read_devices(SCHEMATIC, "segrid_ota")
    merged = {}
    for placement in drawing.placements:
        device = placement.device
        if _is_dummy(device):
            continue
        name = re.sub(r"_\d+$", "", device.name)
        width, fingers, lengths = merged.get(name, (0.0, 0, set()))
        merged[name] = (width + device.width, fingers + device.fingers,
                        lengths | {device.length})
    assert set(merged) == set(devices)
    for name, device in devices.items():
        width, fingers, lengths = merged[name]
        assert width == pytest.approx(device.width)
        assert fingers == device.fingers
        assert lengths == {device.length}


def test_pair_is_common_centroid_between_dummies(drawing):
    row = sorted((p for p in drawing.placements
                  if p.device.name.startswith(("xinp", "xinn", "dummy"))),
                 key=lambda p: p.x)
    names = [re.sub(r"_\d+$", "", p.device.name) for p in row]
    assert names == ["dummy_left", "xinp", "xinn", "xinn", "xinp", "dummy_right"]
    pair = row[1]
    for end in (row[0], row[-1]):
        assert _is_dummy(end.device) and end.device.bulk == "tail"
        assert end.device.finger_width == pytest.approx(pair.device.finger_width)
        assert end.device.length == pair.device.length
    assert len({p.y for p in row}) == 1


def test_placements_mirror_about_the_centre_line(drawing):
    seen = {(p.device.cell, p.device.fingers, p.device.length, p.device.finger_width,
             round(p.x, 3), round(p.y, 3)) for p in drawing.placements}
    for p in drawing.placements:
        mirrored = round(-p.x - p.device.active_width, 3)
        assert (p.device.cell, p.device.fingers, p.device.length, p.device.finger_width,
                mirrored, round(p.y, 3)) in seen, p.device.name


def test_thick_oxide_covers_every_device(drawing):
    oxide = [r for r in drawing.rects if r.layer == "ThickGateOx"]
    for p in drawing.placements:
        assert any(r.x0 < p.x and p.x + p.device.active_width < r.x1 and r.y0 < p.y
                   and p.y + p.device.finger_width < r.y1 for r in oxide), p.device.name


def test_device_missing_from_the_drawing_fails():
    with pytest.raises(ValueError, match="xspare"):
        draw_ota.build(CASES / "draw_ota" / "extra_device.spice")


# ---------------------------------------------------------------- ports


def test_every_port_has_one_label_on_metal(drawing):
    nets = [net for _, net, _, _ in drawing.labels]
    assert sorted(nets) == sorted(draw_ota.PORTS)
    assert all(layer.startswith("Metal") for layer, _, _, _ in drawing.labels)


def test_ports_sit_on_their_edges(drawing):
    left, bottom, right, top = drawing.footprint
    where = {net: (x, y) for _, net, x, y in drawing.labels}
    for net in ("outp", "outn", "cmfb", "vbp", "vbpc", "vbn"):
        assert where[net][1] > top - 1.0
    for net in ("inp", "inn"):
        assert where[net][1] < bottom + 1.0
    for net in ("foldp", "gatep"):
        assert where[net][0] < left + 1.0
    for net in ("foldn", "gaten"):
        assert where[net][0] > right - 1.0
    assert where["inp"][0] == pytest.approx(-where["inn"][0])
    assert where["outp"][0] == pytest.approx(-where["outn"][0])


# ---------------------------------------------------------------- wiring


@pytest.mark.parametrize("positive, negative", [("foldp", "foldn"), ("outp", "outn"),
                                                ("srcp", "srcn"), ("gatep", "gaten"),
                                                ("inp", "inn")])
def test_differential_tracks_match(drawing, positive, negative):
    def tracks(net):
        return sorted(round(r.x1 - r.x0, 3) for r in drawing.rects
                      if r.net == net and r.layer == "Metal3")
    assert tracks(positive) == tracks(negative)
