# ============================================================================
# switch_row.py               switch row under the array header
# ============================================================================
"""Devices, wires, drops and ties of the switch row, from its table.

The [row] tables of the array template place the devices in three column
groups and name the nets that drop to the ring edge. The wires follow from the devices' nets: drains
and sources rise to Metal3 tracks under the header, top plates to a
TopMetal1 staircase, and gates fall to Metal3 buses under the devices.
Everything here runs without KLayout, and the drawing renders the row's
shapes as it renders the array's.
"""

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import routing
from .drawing import TM1_WIDTH, WIRE, Device, Placement, box, cut, snap, stack
from .geometry import Shape

GROUPS = ("top", "inverters", "bottom")
SLOT_GROUPS = ("left", "middle", "right")
SPACING = ("line_pitch", "stair_pitch", "column_gap", "pair_gap", "halo", "shield_reach",
           "row_gap", "ring_clearance", "ring_width")
CONDUCTORS = frozenset({"NWell", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
                        "TopMetal1", "TopMetal2"})
GATE_Y = -0.37           # gate contact below the active


class RowTableError(ValueError):
    """The switch fragment or the row table is missing, unreadable or inconsistent."""


# ---------------------------------------------------------------- switch fragment


def read_switches(path):
    """MOS devices of the hand-written switch fragment, by instance name."""
    devices = {}
    pattern = re.compile(r"^(X\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\s+"
                         r"w=([\d.]+)u\s+l=([\d.]+)u\s+ng=(\d+)\s*$")
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        match = pattern.match(text)
        if not match:
            raise ValueError(f"{path}:{number}: not a switch device line: {text}")
        name, drain, gate, source, bulk, model, width, length, fingers = match.groups()
        cell = "nmosHV" if model == "sg13_hv_nmos" else "pmosHV"
        devices[name] = Device(name, drain, gate, source, bulk, cell, float(width),
                               float(length), int(fingers))
    if not devices:
        raise ValueError(f"{path}: no switch devices")
    return devices


# ---------------------------------------------------------------- row table


@dataclass(frozen=True)
class Table:
    path: str
    spacing: dict
    like_outputs: tuple
    columns: dict        # group name to a tuple of (NMOS, PMOS) name pairs
    slots: dict          # slot group to a tuple of nets
    clocked: tuple       # nets that switch during a conversion
    balance: float       # aF, the most by which their couplings to the summing nodes differ


def load_table(path, devices):
    """Read the [row] tables of the array template and check them against the switches."""
    path = Path(path)

    def fail(message):
        raise RowTableError(f"{path}: {message}")

    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise RowTableError(f"template file not found: {path}") from None
    except tomllib.TOMLDecodeError as error:
        fail(f"not valid TOML ({error})")
    if not isinstance(data.get("row"), dict):
        fail("missing [row] tables of the switch row")
    data = data["row"]

    def table(name):
        value = data.get(name)
        if not isinstance(value, dict):
            fail(f"missing [row.{name}] table")
        return value

    def names(where, key, value):
        if not isinstance(value, list) or not all(isinstance(v, str) for v in value):
            fail(f"[row.{where}] {key} must be a list of names")
        return tuple(value)

    spacing = {}
    for key in SPACING:
        value = table("spacing").get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            fail(f"[row.spacing] {key} must be a positive length, got {value!r}")
        spacing[key] = float(value)
    rules = table("rules")
    like_outputs = names("rules", "like_outputs", rules.get("like_outputs"))
    clocked = names("rules", "clocked", rules.get("clocked"))
    if not clocked:
        fail("[row.rules] clocked must name at least one net")
    balance = rules.get("balance")
    if isinstance(balance, bool) or not isinstance(balance, (int, float)) or balance <= 0:
        fail(f"[row.rules] balance must be a positive capacitance in aF, got {balance!r}")
    gates = {device.gate for device in devices.values()}
    for net in clocked:
        if net not in gates:
            fail(f"[row.rules] clocked net {net} drives no gate of the switch fragment")

    columns, placed = {}, []
    for group in GROUPS:
        entries = table("columns").get(group)
        if not isinstance(entries, list) or not entries:
            fail(f"[row.columns] {group} must list at least one column")
        pairs = []
        for entry in entries:
            pair = names("columns", group, entry)
            if len(pair) != 2:
                fail(f"[row.columns] {group}: a column is an NMOS and a PMOS, got {list(pair)}")
            for name, cell in zip(pair, ("nmosHV", "pmosHV")):
                if name not in devices:
                    fail(f"[row.columns] {group}: {name} is not a device of the switch fragment")
                if devices[name].cell != cell:
                    fail(f"[row.columns] {group}: {name} stands where the column's "
                         f"{cell[:4].upper()} goes")
            pairs.append(pair)
            placed += pair
        columns[group] = tuple(pairs)
    twice = sorted({name for name in placed if placed.count(name) > 1})
    if twice:
        fail(f"placed more than once: {', '.join(twice)}")
    missing = sorted(set(devices) - set(placed))
    if missing:
        fail(f"no place for {', '.join(missing)}")

    slots = {group: names("slots", group, table("slots").get(group)) for group in SLOT_GROUPS}
    every = [net for group in SLOT_GROUPS for net in slots[group]]
    if len(set(every)) != len(every):
        fail("[row.slots] a net drops twice")
    return Table(str(path), spacing, like_outputs, columns, slots, clocked, float(balance))


# ---------------------------------------------------------------- result


@dataclass
class Row:
    shapes: list         # conductors: wires, pads, gate links, wells (Shape)
    cuts: list           # contacts, vias and the thick-oxide marker (Rect)
    placements: list
    taps: list           # (cell, params, x, y)
    labels: list         # (layer, net, x, y)
    footprint: tuple


def _pack(intervals, pitch, order=lambda net: None):
    """Greedy track assignment of (net, low, high) intervals in their order.

    order(net) may give the track indices to try first, or None for top down.
    """
    tracks, placed = [], {}

    def free(index, low, high):
        while index >= len(tracks):
            tracks.append([])
        return all(high + pitch <= a or b + pitch <= low for a, b in tracks[index])

    for net, low, high in intervals:
        preferred = order(net)
        index = next((k for k in (preferred or []) if free(k, low, high)), None)
        if index is None:
            index = 0
            while not free(index, low, high):
                index += 1
        tracks[index].append((low, high))
        placed[net] = index
    return placed, max(placed.values()) + 1


# ---------------------------------------------------------------- plan


def plan_row(plan, devices, table, ports):
    """The row below the header of a routing plan, with port labels for ports."""
    gap = table.spacing
    pitch = gap["line_pitch"]
    layout = plan.layout
    vss, vdd = routing.VSS, "vdd"
    exits_top = sorted((s for s in layout.shapes if s.kind == "exit" and s.layer == "TopMetal1"),
                       key=lambda s: -s.x0)
    exits_bottom = [s for s in layout.shapes if s.kind == "exit" and s.layer == "Metal4"]
    header_bottom = min(s.y0 for s in layout.shapes if s.kind == "exit")
    staircase = {s.net: k for k, s in enumerate(exits_top)}
    bottom_nets = {s.net for s in exits_bottom}
    summing = {side.summing for side in plan.template.sides}
    shapes, cuts, placements = [], [], []

    def wire(layer, net, x0, y0, x1, y1, kind="wire"):
        rect = box(layer, net, x0, y0, x1, y1)
        shapes.append(Shape(rect.layer, rect.net, rect.x0, rect.y0, rect.x1, rect.y1, "", kind))

    def add(rects):
        for rect in rects:
            if rect.layer in CONDUCTORS:
                shapes.append(Shape(rect.layer, rect.net, rect.x0, rect.y0, rect.x1, rect.y1))
            else:
                cuts.append(rect)

    def width(column):
        nmos, pmos = (devices[name] for name in column)
        return nmos.active_width + gap["pair_gap"] + pmos.active_width

    def place(columns, x_start):
        placed, x = [], x_start
        for column in columns:
            placed.append((column, x, x + devices[column[0]].active_width + gap["pair_gap"]))
            x += width(column) + gap["column_gap"]
        return placed, x - gap["column_gap"]

    def span(columns):
        return sum(width(c) + gap["column_gap"] for c in columns)

    # columns along x
    shield_right = max(s.x1 for s in exits_top) + gap["shield_reach"]
    top_start = shield_right + 2.0
    top, top_end = place(table.columns["top"], top_start)
    inverter_start = top_start - 1.5 - span(table.columns["inverters"]) + gap["column_gap"]
    inverters, _ = place(table.columns["inverters"], inverter_start)
    middle_x = [inverter_start - 1.5 - k * pitch for k in range(len(table.slots["middle"]))]
    summing_left = min([x + offset for column, x_nmos, x_pmos in top
                        for name, x in zip(column, (x_nmos, x_pmos))
                        for offset, net in devices[name].strips() if net in summing]
                       + [s.x0 for s in exits_top if s.net in summing])
    bottom_end = min(middle_x[-1] - 1.5, summing_left - gap["halo"])
    bottom, _ = place(table.columns["bottom"],
                      bottom_end - span(table.columns["bottom"]) + gap["column_gap"])
    left_x = [bottom[0][1] - 1.5 - k * pitch for k in range(len(table.slots["left"]))]
    right_x = [top_end + 1.5 + k * pitch for k in range(len(table.slots["right"]))]
    slot_x = dict(zip(table.slots["left"], left_x)) | dict(zip(table.slots["middle"], middle_x)) \
        | dict(zip(table.slots["right"], right_x))
    tall, short = bottom, inverters + top
    columns = tall + short
    x_first = min(slot_x.values()) - 1.0
    x_last = max(max(slot_x.values()), top[-1][2] + devices[top[-1][0][1]].active_width) + 1.0

    # terminals: source and drain go up, gates go down
    up, down = [], []
    for column, x_nmos, x_pmos in columns:
        for name, x in zip(column, (x_nmos, x_pmos)):
            device = devices[name]
            for offset, net in device.strips():
                up.append((device, net, x + offset))
            low, high = device.poly_span()
            down.append((device, device.gate, x + 0.5 * (low + high)))

    # top-plate staircase on TopMetal1, a halo below the header's output buses
    forbidden = plan.template.rules["forbidden"]
    stair_top = min([header_bottom] + [s.y0 - gap["halo"] for s in layout.shapes
                                       if s.kind == "header" and s.net in forbidden])
    y_stair = {net: stair_top - k * gap["stair_pitch"] - TM1_WIDTH / 2.0
               for net, k in staircase.items()}
    stair_bottom = stair_top - (len(staircase) - 1) * gap["stair_pitch"] - TM1_WIDTH

    # Metal3 tracks from just under the header down. A track that reaches the
    # summing-node switches keeps clear of the staircase stacks there.
    spans = {}
    for device, net, x in up:
        if net not in staircase:
            spans.setdefault(net, []).append(x)
    for exit_shape in exits_bottom:
        spans.setdefault(exit_shape.net, []).append(0.5 * (exit_shape.x0 + exit_shape.x1))
    for net in spans:
        if net in slot_x:
            spans[net].append(slot_x[net])
    y_tracks_top = header_bottom - pitch
    track_y = lambda index: y_tracks_top - index * pitch
    reaches = {net for net, xs in spans.items() if max(xs) > top_start - pitch}
    lowest = int((y_tracks_top - stair_bottom - 0.15) / pitch + 1e-9)
    clear = [k for k in range(lowest, -1, -1)
             if all(abs(track_y(k) - y) >= 0.7 for y in y_stair.values())]

    def preferred(net):
        return clear if net in reaches else None

    order = sorted(spans, key=lambda net: (net not in bottom_nets, net in reaches, net))
    track_of, _ = _pack([(net, min(spans[net]) - 0.3, max(spans[net]) + 0.3) for net in order],
                        pitch, preferred)
    if any(track_of[net] not in clear for net in reaches):
        raise ValueError("no track clear of the staircase stacks for "
                         + ", ".join(sorted(reaches)))
    y_upper = {net: track_y(track_of[net]) for net in spans}
    for net, xs in spans.items():
        wire("Metal3", net, min(xs) - 0.15, y_upper[net] - 0.15, max(xs) + 0.15,
             y_upper[net] + 0.15, "track")
    y_upper_bottom = min(y_upper.values()) - 0.15

    # bottom-plate exits down to their tracks
    for exit_shape in exits_bottom:
        x = 0.5 * (exit_shape.x0 + exit_shape.x1)
        y = y_upper[exit_shape.net]
        wire("Metal4", exit_shape.net, exit_shape.x0, y - 0.15, exit_shape.x1, header_bottom,
             "exit")
        cuts.append(cut("Via3", exit_shape.net, x, y))

    # top-plate exits down to their staircase lines, which run right
    ends = {}
    for device, net, x in up:
        if net in staircase:
            ends[net] = max(ends.get(net, x), x)
    for exit_shape in exits_top:
        net = exit_shape.net
        y = y_stair[net]
        wire("TopMetal1", net, exit_shape.x0, y - TM1_WIDTH / 2.0, exit_shape.x1, header_bottom,
             "exit")
        wire("TopMetal1", net, exit_shape.x0, y - TM1_WIDTH / 2.0, ends[net] + 0.85,
             y + TM1_WIDTH / 2.0, "track")

    # zone shield between the top-plate and the bottom-plate wires near the exits,
    # narrow so that with the header shield it stays under the slit limit (Slt.c).
    # Below the bottom-plate tracks the staircase runs over bare substrate.
    shield_left = min(s.x0 for s in exits_top) - 1.0
    shield_bottom = min(y_upper[net] for net in bottom_nets) - 0.15 - pitch
    wire("Metal5", vss, shield_left, shield_bottom, shield_right, header_bottom, "shield")

    # rows along y: one NWell tie on top, PMOS hung from it, NMOS under each group.
    # The short group holds the summing-node switches, so its risers stay short.
    ntap_top = min(y_upper_bottom, stair_bottom) - 1.2
    pmos_top = ntap_top - 1.0 - 1.2
    groups = []
    for group in (tall, short):
        pmos_height = max(devices[c[1]].finger_width for c, _, _ in group)
        nwell_bottom = pmos_top - pmos_height - 1.0
        groups.append((group, nwell_bottom, nwell_bottom - gap["row_gap"]))

    # devices, strip pads and gate contacts
    for group, nwell_bottom, nmos_top in groups:
        for column, x_nmos, x_pmos in group:
            for name, x, row_top in zip(column, (x_nmos, x_pmos), (nmos_top, pmos_top)):
                device = devices[name]
                y = row_top - device.finger_width
                placements.append(Placement(device, snap(x), snap(y)))
                for offset, net in device.strips():
                    via_y = (row_top - 0.18 if device.finger_width >= 0.36
                             else y + device.finger_width / 2)
                    wire("Metal1", net, x + offset - 0.145, via_y - 0.18, x + offset + 0.145,
                         via_y + 0.18, "pad")
                    cuts.append(cut("Via1", net, x + offset, via_y))
                low, high = device.poly_span()
                xg = x + 0.5 * (low + high)
                wire("GatPoly", device.gate, x + low, y - 0.56, x + high, y - 0.18, "gate")
                wire("Metal1", device.gate, xg - 0.18, y + GATE_Y - 0.145, xg + 0.18,
                     y + GATE_Y + 0.145, "pad")
                cuts += [cut("Cont", device.gate, xg, y + GATE_Y),
                         cut("Via1", device.gate, xg, y + GATE_Y)]
    nmos_bottom = min(p.y for p in placements)

    # lower buses for the gates
    gate_spans = {}
    for device, net, x in down:
        gate_spans.setdefault(net, []).append(x)
    for net in gate_spans:
        if net in slot_x:
            gate_spans[net].append(slot_x[net])
    bus_of, bus_count = _pack([(net, min(gate_spans[net]) - 0.3, max(gate_spans[net]) + 0.3)
                               for net in sorted(gate_spans)], pitch)
    y_lower_top = nmos_bottom + GATE_Y - 1.5
    y_lower = {net: y_lower_top - bus_of[net] * pitch for net in gate_spans}
    for net, xs in gate_spans.items():
        wire("Metal3", net, min(xs) - 0.15, y_lower[net] - 0.15, max(xs) + 0.15,
             y_lower[net] + 0.15, "bus")
    y_lower_bottom = y_lower_top - (bus_count - 1) * pitch - 0.15

    # drain and source wires up to their lines, gate wires down to their buses
    for placement in placements:
        device, x, y = placement.device, placement.x, placement.y
        top_y = y + device.finger_width
        for offset, net in device.strips():
            via_y = (top_y - 0.18 if device.finger_width >= 0.36
                     else y + device.finger_width / 2)
            if net in staircase:
                target = y_stair[net]
                add(stack(net, x + offset, target, "Metal2", "TopMetal1"))
            else:
                target = y_upper[net]
                cuts.append(cut("Via2", net, x + offset, target))
            wire("Metal2", net, x + offset - WIRE / 2, via_y - 0.15, x + offset + WIRE / 2,
                 target + 0.15, "riser")
        low, high = device.poly_span()
        xg = x + 0.5 * (low + high)
        target = y_lower[device.gate]
        wire("Metal2", device.gate, xg - WIRE / 2, target - 0.15, xg + WIRE / 2,
             y + GATE_Y + 0.15, "riser")
        cuts.append(cut("Via2", device.gate, xg, target))

    # wells, thick oxide and the NWell tie
    tall_right = tall[-1][2] + devices[tall[-1][0][1]].active_width + 1.0
    row_left = columns[0][1] - 1.0
    row_right = short[-1][2] + devices[short[-1][0][1]].active_width + 1.0
    wire("NWell", vdd, x_first, groups[1][1], x_last, ntap_top + 1.0, "well")
    wire("NWell", vdd, x_first, groups[0][1], tall_right, ntap_top + 1.0, "well")
    cuts.append(box("ThickGateOx", "", row_left, nmos_bottom - 0.9, row_right, ntap_top + 1.0))
    taps = [("ntap1", {"w": f"{snap(x_last - x_first - 2.0):g}u", "l": "1u"},
             snap(x_first + 1.0), snap(ntap_top - 1.0))]

    # slot drops for ports and links
    ring_bottom = y_lower_bottom - gap["ring_clearance"] - gap["ring_width"]
    labels = []
    for net, x in slot_x.items():
        lines = [y for y in (y_upper.get(net), y_lower.get(net)) if y is not None]
        if not lines:
            raise ValueError(f"slot net {net} has no line to drop from")
        cuts += [cut("Via2", net, x, y) for y in lines]
        low = min(lines) - 0.15 if net not in ports else ring_bottom
        wire("Metal2", net, x - WIRE / 2, low, x + WIRE / 2, max(lines) + 0.15, "drop")
        if net == vdd:
            cuts.append(cut("Via1", net, x, ntap_top - 0.5))
        if net == vss:
            cuts.append(cut("Via1", net, x, ring_bottom + 0.5))
        if net in ports:
            labels.append(("Metal2", net, x, ring_bottom + 0.3))
    for net in sorted(summing):
        labels.append(("TopMetal1", net, ends[net], y_stair[net]))

    return Row(shapes, cuts, placements, taps, labels,
               (x_first, ring_bottom, x_last, header_bottom))
