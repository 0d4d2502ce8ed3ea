# ============================================================================
# test_switch_row.py          switch row table and the row it places
# ============================================================================

import tomllib

import pytest

from conftest import ROOT
from layout import draw_array, switch_row

TEMPLATE = ROOT / "layout" / "array_template.toml"
SWITCHES = ROOT / "cells" / "segrid_array_switches.inc"


@pytest.fixture(scope="module")
def devices():
    return switch_row.read_switches(SWITCHES)


@pytest.fixture(scope="module")
def built():
    return draw_array.build()


def _edited(tmp_path, edit):
    """A copy of the template whose TOML text has been edited."""
    path = tmp_path / "nokit_template.toml"
    path.write_text(edit(TEMPLATE.read_text()))
    return path


# ---------------------------------------------------------------- table


def test_table_places_every_switch_once(devices):
    table = switch_row.load_table(TEMPLATE, devices)
    placed = [name for group in table.columns.values() for column in group for name in column]
    assert sorted(placed) == sorted(devices)
    assert [len(table.columns[g]) for g in switch_row.GROUPS] == [10, 4, 18]
    assert table.columns["top"][0] == ("XSSN_N", "XSSN_P")
    assert table.slots["right"] == ("vicm",)
    assert table.spacing["halo"] == 8.5
    assert "selp" in table.like_outputs
    assert table.clocked == ("p1", "p1b", "p1d", "p1db", "p2", "p2b")
    assert table.balance == 2.0


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace('["XSO_N",    "XSO_P"],\n', ""), "no place for XSO_N, XSO_P"),
    (lambda t: t.replace('["XSO_N",    "XSO_P"],', '["XSO_N",    "XSO_P"], ["XSB_N", "XSB_P"],'),
     "placed more than once: XSB_N, XSB_P"),
    (lambda t: t.replace('["XSSP_N",   "XSSP_P"]', '["XSSP_P",   "XSSP_N"]'),
     "XSSP_P stands where the column's NMOS goes"),
    (lambda t: t.replace('["XSSP_N",   "XSSP_P"]', '["XSSP_N",   "XSNOKIT_P"]'),
     "XSNOKIT_P is not a device of the switch fragment"),
    (lambda t: t.replace('["XSSP_N",   "XSSP_P"]', '["XSSP_N"]'),
     "a column is an NMOS and a PMOS"),
    (lambda t: t.replace('right  = ["vicm"]', 'right  = ["vicm", "vocm"]'), "a net drops twice"),
    (lambda t: t.replace("halo           = 8.50", "halo           = -8.5"),
     r"\[row.spacing\] halo must be a positive length"),
    (lambda t: t.replace("[row.slots]", "[row.drops]"), r"missing \[row.slots\] table"),
    (lambda t: t.replace("balance = 2.0", "balance = -2.0"),
     r"\[row.rules\] balance must be a positive capacitance in aF, got -2.0"),
    (lambda t: t.replace('clocked = ["p1",', 'clocked = ["p9", "p1",'),
     "clocked net p9 drives no gate of the switch fragment"),
    (lambda t: t.replace('clocked = ["p1", "p1b", "p1d", "p1db", "p2", "p2b"]', "clocked = []"),
     "clocked must name at least one net"),
    (lambda t: t[:t.index("# ---------------------------------------------------------------- "
                          "switch row")], r"missing \[row\] tables"),
    (lambda t: t.replace("[row.columns]", "[row.columns"), "not valid TOML"),
])
def test_broken_table_fails_clearly(tmp_path, devices, edit, message):
    path = _edited(tmp_path, edit)
    with pytest.raises(switch_row.RowTableError, match=message) as caught:
        switch_row.load_table(path, devices)
    assert "nokit_template.toml" in str(caught.value)


def test_missing_template_fails(tmp_path, devices):
    with pytest.raises(switch_row.RowTableError, match="not found"):
        switch_row.load_table(tmp_path / "absent.toml", devices)


# ---------------------------------------------------------------- the row


def test_row_sits_under_the_header(built):
    plan, drawing = built
    header_bottom = min(s.y0 for s in plan.layout.shapes if s.kind == "exit")
    row = [p for p in drawing.placements]
    assert max(p.y + p.device.finger_width for p in row) < header_bottom
    assert len(row) == 64


def test_every_strip_rises_to_its_line_and_every_gate_falls_to_its_bus(built):
    plan, drawing = built
    risers = [s for s in drawing.shapes if s.kind == "riser"]
    for placement in drawing.placements:
        device = placement.device
        for offset, net in device.strips():
            x = placement.x + offset
            top = placement.y + device.finger_width - 0.2
            assert any(s.net == net and s.x0 < x < s.x1 and s.y0 < top < s.y1
                       for s in risers), (device.name, net)
        low, high = device.poly_span()
        x = placement.x + 0.5 * (low + high)
        assert any(s.net == device.gate and s.x0 < x < s.x1 and s.y1 <= placement.y
                   for s in risers), (device.name, device.gate)
    for net in {s.net for s in risers}:
        lines = [s for s in drawing.shapes if s.net == net and s.kind in ("track", "bus")]
        assert lines, net


def test_a_new_switch_is_a_table_entry(tmp_path):
    # One more summing-node switch: its device lines in the fragment and its
    # column in the table. The row places it and wires it, and the extraction
    # sees its devices.
    switches = tmp_path / "switches.inc"
    switches.write_text(SWITCHES.read_text() + "\n".join([
        "XSNEW_N sp p1  vicm vss sg13_hv_nmos w=0.6u l=0.45u ng=1",
        "XSNEW_P sp p1b vicm vdd sg13_hv_pmos w=0.3u l=0.4u ng=1", ""]))
    template = _edited(tmp_path, lambda t: t.replace(
        '    ["XSCPTP_N", "XSCPTP_P"],\n]', '    ["XSCPTP_N", "XSCPTP_P"],\n'
        '    ["XSNEW_N",  "XSNEW_P"],\n]'))
    plan, drawing = draw_array.build(template, switches)
    new = {p.device.name: p for p in drawing.placements if p.device.name.startswith("XSNEW")}
    assert set(new) == {"XSNEW_N", "XSNEW_P"}
    last = max(p.x for p in drawing.placements if p.device.name != "XSNEW_P")
    assert new["XSNEW_N"].x > last - 1e-9
    stair = [s for s in drawing.shapes if s.layer == "TopMetal1" and s.net == "sp"
             and s.kind == "track"]
    assert max(s.x1 for s in stair) > new["XSNEW_N"].x
    shapes = draw_array.extraction_shapes(drawing)
    x = new["XSNEW_N"].x
    assert any(s.layer == "GatPoly" and s.net == "p1" and s.x0 > x for s in shapes)


def test_extraction_sees_every_net_of_the_schematic(built):
    _, drawing = built
    nets = {s.net for s in draw_array.extraction_shapes(drawing)}
    netlist = (ROOT / "cells" / "segrid_array.spice").read_text()
    schematic = set()
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            model = next(k for k, word in enumerate(words) if word.startswith(("cap_", "sg13_")))
            schematic.update(words[1:model])
    assert schematic <= nets
    assert {"vdd", "vss"} <= nets


def test_mirrored_devices_are_refused(built):
    _, drawing = built
    placement = drawing.placements[0]
    flipped = draw_array.Drawing(drawing.rects, [draw_array.Placement(
        placement.device, placement.x, placement.y, True)], [], [], drawing.footprint)
    with pytest.raises(ValueError, match="mirrored devices are not estimated"):
        draw_array.extraction_shapes(flipped)


def test_pmos_wells_and_the_tap_belong_to_vdd(built):
    _, drawing = built
    shapes = draw_array.extraction_shapes(drawing)
    assert {s.net for s in shapes if s.layer == "NWell"} == {"vdd"}
    assert {s.net for s in shapes if s.layer == "Activ" and s.width > 100.0} == {"vdd", "vss"}


def test_row_table_lives_in_the_template():
    data = tomllib.loads(TEMPLATE.read_text())
    assert set(data["row"]) == {"spacing", "rules", "columns", "slots"}
