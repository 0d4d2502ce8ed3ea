# ============================================================================
# template.py                 load and check the array grid template
# ============================================================================

import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import technology
from .geometry import Capacitor, Range, Side

ROLES = ("sampling", "feedback", "range", "dummy")
WIRE_USES = ("track", "jumper", "bus", "pad", "rail", "bottom", "stub", "shield")
TOP_LAYERS = ("TopMetal1", "TopMetal2")


class TemplateError(ValueError):
    """The template file is missing, unreadable or inconsistent."""


@dataclass(frozen=True)
class Wire:
    layer: str
    width: float
    space: float

    @property
    def pitch(self):
        return self.width + self.space


@dataclass(frozen=True)
class Template:
    path: str
    cell: str
    rows: int
    columns: int
    dummy_ring: int
    seed: int
    unit: dict
    channels: dict
    wires: dict
    rules: dict
    sides: tuple
    ranges: tuple
    capacitors: tuple
    mirrors: dict

    @property
    def active(self):
        return tuple(c for c in self.capacitors if c.role != "dummy")

    @property
    def dummy(self):
        return next(c for c in self.capacitors if c.role == "dummy")

    @property
    def unit_capacitance(self):
        """cap_cmim value of one unit in fF."""
        w, l = self.unit["width"], self.unit["length"]
        return self.unit["area_cap"] * w * l + self.unit["edge_cap"] * 2.0 * (w + l)

    @property
    def site_count(self):
        ring = self.dummy_ring
        return (self.rows + 2 * ring) * (self.columns + 2 * ring)

    def capacitor(self, name):
        return next(c for c in self.capacitors if c.name == name)

    def mirror(self, name):
        return self.mirrors[name]


# ---------------------------------------------------------------- field checks


class _Reader:
    def __init__(self, path, data):
        self.path = path
        self.data = data

    def fail(self, message):
        raise TemplateError(f"{self.path}: {message}")

    def table(self, name, parent=None, where=None):
        source = self.data if parent is None else parent
        if name not in source:
            self.fail(f"missing [{where or name}] table")
        value = source[name]
        if not isinstance(value, dict):
            self.fail(f"[{where or name}] must be a table")
        return value

    def value(self, table, where, key, kind, minimum=None):
        if key not in table:
            self.fail(f"[{where}] has no {key}")
        value = table[key]
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        if not isinstance(value, kind) or isinstance(value, bool) and kind is not bool:
            self.fail(f"[{where}] {key} must be {kind.__name__}, got {value!r}")
        if minimum is not None and value < minimum:
            self.fail(f"[{where}] {key} must be at least {minimum}, got {value!r}")
        return value

    def names(self, table, where, key):
        value = table.get(key)
        if not isinstance(value, list) or not all(isinstance(v, str) for v in value):
            self.fail(f"[{where}] {key} must be a list of net names")
        return tuple(value)


# ---------------------------------------------------------------- loader


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TemplateError(f"template file not found: {path}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: not valid TOML ({error})") from None
    return parse(data, str(path))


def parse(data, path="template"):
    read = _Reader(path, data)

    # grid
    array = read.table("array")
    rows = read.value(array, "array", "rows", int, 1)
    columns = read.value(array, "array", "columns", int, 1)
    for key, value in (("rows", rows), ("columns", columns)):
        if value < 3 or value % 2 == 0:
            read.fail(f"[array] {key} must be odd and at least 3, got {value}, because every "
                      f"capacitor's centroid has to land on a unit site")
    ring = read.value(array, "array", "dummy_ring", int, 0)
    seed = read.value(array, "array", "seed", int, 0)
    cell = read.value(array, "array", "cell", str)

    # unit
    unit_table = read.table("unit")
    unit = {"device": read.value(unit_table, "unit", "device", str)}
    for key in ("width", "length", "area_cap", "edge_cap", "plate_margin", "pad_width",
                "pad_height", "band_offset", "row_gap", "column_gap", "tab_length", "tab_width"):
        unit[key] = read.value(unit_table, "unit", key, float, 0.0)
    for key in ("width", "length", "area_cap"):
        if unit[key] <= 0.0:
            read.fail(f"[unit] {key} must be positive, got {unit[key]}")
    if unit["pad_width"] > unit["width"]:
        read.fail("[unit] the TopMetal1 pad must fit inside the MIM")

    # channels
    table = read.table("channels")
    gaps = table.get("gaps")
    if not isinstance(gaps, list) or not gaps or not all(
            isinstance(g, int) and not isinstance(g, bool) for g in gaps):
        read.fail("[channels] gaps must be a non-empty list of column-gap indices")
    for gap in gaps:
        if not 0 <= gap <= columns:
            read.fail(f"[channels] gap {gap} is outside 0 to {columns}")
        if columns - gap not in gaps:
            read.fail(f"[channels] gap {gap} has no mirror gap {columns - gap}")
    centre = columns // 2
    for column in range(columns):
        if column != centre and column not in gaps and column + 1 not in gaps:
            read.fail(f"[channels] column {column} borders no channel")
    channels = {"gaps": tuple(sorted(set(gaps)))}
    for key in ("clearance", "shield_margin", "header_clearance"):
        channels[key] = read.value(table, "channels", key, float, 0.0)
    channels["rails"] = read.value(table, "channels", "rails", bool)
    channels["top_order"] = read.names(table, "channels", "top_order")
    channels["header_order"] = read.names(table, "channels", "header_order")
    channels["bottom_order"] = read.names(table, "channels", "bottom_order")

    # wires
    table = read.table("wires")
    wires = {}
    for use in WIRE_USES:
        entry = read.table(use, table, f"wires.{use}")
        layer = read.value(entry, f"wires.{use}", "layer", str)
        if layer not in technology.LEVEL:
            read.fail(f"[wires.{use}] unknown layer {layer!r}")
        width = read.value(entry, f"wires.{use}", "width", float, 0.0)
        space = read.value(entry, f"wires.{use}", "space", float, 0.0)
        rule = technology.RULES.get(layer)
        if rule and (width < rule.width - 1e-9 or space < rule.space - 1e-9):
            read.fail(f"[wires.{use}] {width} um width or {space} um space is below the "
                      f"{layer} minimum of {rule.width} and {rule.space}")
        wires[use] = Wire(layer, width, space)
    for use in ("track", "jumper", "bus"):
        if wires[use].layer not in TOP_LAYERS:
            read.fail(f"[wires.{use}] must be on {' or '.join(TOP_LAYERS)}")
    if wires["track"].layer == wires["jumper"].layer:
        read.fail("[wires] the jumper must be on the other top metal than the track")
    if wires["rail"].layer != wires["track"].layer:
        read.fail("[wires] the rails must share the track layer")
    if wires["pad"].layer != "TopMetal1":
        read.fail("[wires.pad] landing pads are TopMetal1")
    if not (technology.LEVEL[wires["stub"].layer] < technology.LEVEL[wires["bottom"].layer]
            < technology.LEVEL[wires["shield"].layer] < technology.LEVEL["MIM"]):
        read.fail("[wires] layers must stack as stub < bottom < shield, all below the MIM")

    reach = unit["band_offset"] + 0.5 * (wires["jumper"].width + unit["pad_height"])
    if reach > unit["length"] / 2.0:
        read.fail(f"[unit] a pad on a jumper band reaches {reach:.2f} from the unit centre, "
                  f"outside the MIM")
    if 2.0 * unit["band_offset"] < wires["jumper"].space:
        read.fail("[unit] band_offset must keep the two jumper bands a jumper space apart")

    # rules
    table = read.table("rules")
    rules = {"protected": read.names(table, "rules", "protected"),
             "forbidden": read.names(table, "rules", "forbidden"),
             "beside_gap": read.value(table, "rules", "beside_gap", float, 0.0),
             "beside_run": read.value(table, "rules", "beside_run", float, 0.0)}

    # sides
    side_list = data.get("side")
    if not isinstance(side_list, list) or len(side_list) != 2:
        read.fail("exactly two [[side]] tables are needed")
    sides = []
    for entry in side_list:
        sides.append(Side(read.value(entry, "side", "name", str),
                          read.value(entry, "side", "summing", str),
                          read.value(entry, "side", "output", str)))
    side_names = [s.name for s in sides]
    if len(set(side_names)) != 2:
        read.fail("the two [[side]] tables need different names")

    # ranges
    range_list = data.get("range")
    if not isinstance(range_list, list) or not range_list:
        read.fail("no [[range]] tables")
    ranges = []
    for entry in range_list:
        if not isinstance(entry, dict):
            read.fail("every [[range]] must be a table")
        name = read.value(entry, "range", "name", str)
        ranges.append(Range(name, read.value(entry, f"range {name}", "gain", int, 1)))
    range_names = [r.name for r in ranges]
    if len(set(range_names)) != len(range_names):
        read.fail("range names must be unique")

    # capacitors
    entries = data.get("capacitor")
    if not isinstance(entries, list) or not entries:
        read.fail("no [[capacitor]] tables")
    capacitors, mirrors = [], {}
    for entry in entries:
        if not isinstance(entry, dict):
            read.fail("every [[capacitor]] must be a table")
        name = read.value(entry, "capacitor", "name", str)
        where = f"capacitor {name}"
        role = read.value(entry, where, "role", str)
        if role not in ROLES:
            read.fail(f"[{where}] role must be one of {', '.join(ROLES)}, got {role!r}")
        units = read.value(entry, where, "units", int, 1)
        top = read.value(entry, where, "top", str)
        bottom = read.value(entry, where, "bottom", str)
        side, joins = "", ()
        if role != "dummy":
            side = read.value(entry, where, "side", str)
            if side not in side_names:
                read.fail(f"[{where}] side {side!r} is not a [[side]] name")
            mirrors[name] = read.value(entry, where, "mirror", str)
        elif top != "vss" or bottom != "vss":
            read.fail(f"[{where}] a dummy must have both plates on vss")
        if role == "range":
            joins = entry.get("joins")
            if not isinstance(joins, list) or not all(isinstance(r, str) for r in joins):
                joins = []
            joins = tuple(joins)
            unknown = [r for r in joins if r not in range_names]
            if not joins or unknown:
                read.fail(f"[{where}] joins must name ranges among {', '.join(range_names)}")
        elif "joins" in entry:
            read.fail(f"[{where}] only a range capacitor joins ranges")
        capacitors.append(Capacitor(name, top, bottom, units, role, side, joins))
    names = [c.name for c in capacitors]
    if len(set(names)) != len(names):
        read.fail("capacitor names must be unique")
    by_name = {c.name: c for c in capacitors}
    dummies = [c for c in capacitors if c.role == "dummy"]
    if len(dummies) != 1:
        read.fail(f"exactly one dummy capacitor is needed, found {len(dummies)}")

    for name, partner in mirrors.items():
        if partner not in by_name or partner == name:
            read.fail(f"capacitor {name} names mirror {partner!r}, which is not another capacitor")
        first, second = by_name[name], by_name[partner]
        if mirrors.get(partner) != name:
            read.fail(f"capacitors {name} and {partner} must name each other as mirror")
        if first.units != second.units or first.role != second.role or first.side == second.side:
            read.fail(f"capacitors {name} and {partner} must have equal units and role "
                      f"on opposite sides")
        if set(first.joins) != set(second.joins):
            read.fail(f"capacitors {name} and {partner} must join the same ranges")

    for side in sides:
        for role in ("sampling", "feedback"):
            found = [c for c in capacitors if c.side == side.name and c.role == role]
            if len(found) != 1:
                read.fail(f"side {side.name} needs exactly one {role} capacitor, found {len(found)}")
        feedback = next(c for c in capacitors if c.side == side.name and c.role == "feedback")
        if (feedback.top, feedback.bottom) != (side.summing, side.output):
            read.fail(f"capacitor {feedback.name} must run from {side.summing} to {side.output}")
        sampling = next(c for c in capacitors if c.side == side.name and c.role == "sampling")
        if sampling.top != side.summing:
            read.fail(f"capacitor {sampling.name} must have its top plate on {side.summing}")

    # unit counts against the grid
    active = [c for c in capacitors if c.role != "dummy"]
    per_side = sum(c.units for c in active) // 2
    half_sites = rows * (columns // 2)
    if per_side > half_sites:
        read.fail(f"{2 * per_side} active units do not fit on {2 * half_sites} sites off the "
                  f"centre column")
    total_sites = (rows + 2 * ring) * (columns + 2 * ring)
    expected = total_sites - 2 * per_side
    if dummies[0].units != expected:
        read.fail(f"dummy units must be {expected} ({total_sites} sites less "
                  f"{2 * per_side} active), got {dummies[0].units}")

    # track order covers every routed net
    tops = {c.top for c in active}
    bottoms = {c.bottom for c in active}
    for key, nets in (("top_order", tops), ("header_order", tops), ("bottom_order", bottoms)):
        order = channels[key]
        missing = nets - set(order)
        if missing:
            read.fail(f"[channels] {key} lacks {', '.join(sorted(missing))}")
        if len(set(order)) != len(order):
            read.fail(f"[channels] {key} repeats a net")

    # every range's gain is its unit ratio
    for side in sides:
        sampling, feedback = (next(c for c in active if c.side == side.name and c.role == role)
                              for role in ("sampling", "feedback"))
        for gain_range in ranges:
            feedback_units = feedback.units + sum(
                c.units for c in active
                if c.side == side.name and c.role == "range" and gain_range.name in c.joins)
            if sampling.units != gain_range.gain * feedback_units:
                read.fail(f"range {gain_range.name} gives side {side.name} {sampling.units} "
                          f"sampling units over {feedback_units} feedback units, not gain "
                          f"{gain_range.gain}")

    return Template(path, cell, rows, columns, ring, seed, unit, channels, wires, rules,
                    tuple(sides), tuple(ranges), tuple(capacitors), mirrors)
