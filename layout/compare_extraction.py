#!/usr/bin/env python3
# ============================================================================
# compare_extraction.py       array estimate against Magic's extraction
# ============================================================================
"""Compare the routing capacitance estimate with Magic's extracted array."""

import argparse
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from layout import estimator, routing, template as templates   # noqa: E402
from layout.geometry import Layout   # noqa: E402
from layout.make_array_netlist import PORTS   # noqa: E402
from layout.switch_row import RowTableError, load_table, read_switches   # noqa: E402

DEFAULT_TEMPLATE = ROOT / "layout" / "array_template.toml"
DEFAULT_SWITCHES = ROOT / "cells" / "segrid_array_switches.inc"
CELL = "segrid_array"
GROUND = "vss"
THRESHOLD = 10.0          # aF, pairs listed above this in either source
AGREEMENT = 2.0           # %, loads to vss beyond this are listed under the table

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?([a-z]*)$")
CARDS = (".subckt", ".ends", ".end", ".option", ".options", ".global")
ELEMENTS = "cmx"


class NetlistError(ValueError):
    """The extracted netlist is missing, unreadable or holds a line that does not parse."""


# ---------------------------------------------------------------- values


def spice_value(text, units=()):
    """A SPICE number with its scale factor; units lists the unit names allowed after it."""
    found = NUMBER.match(text.lower())
    if not found or (found.group(3) and found.group(3) not in units):
        raise ValueError(text)
    value = float(found.group(1))
    return value * SCALE[found.group(2)] if found.group(2) else value


# ---------------------------------------------------------------- netlist records


@dataclass
class Device:
    name: str
    model: str
    nodes: list
    parameters: dict
    line: int
    bare: set = field(default_factory=set)   # written without a scale factor

    def length(self, key, scale):
        """A geometric parameter in um."""
        if key not in self.parameters:
            raise NetlistError(f"line {self.line}: {self.model} {self.name} has no {key}")
        value = self.parameters[key]

        # Magic writes bare lengths in units of .option scale when its scale option is on.
        if key in self.bare and scale is not None:
            value *= scale
        return value * 1e6


@dataclass
class Capacitor:
    name: str
    first: str
    second: str
    farads: float
    line: int


@dataclass
class Netlist:
    path: str
    ports: list
    devices: list
    capacitors: list
    scale: float = None

    def nodes(self):
        found = set(self.ports)
        for device in self.devices:
            found.update(device.nodes)
        for capacitor in self.capacitors:
            found.update((capacitor.first, capacitor.second))
        return found


# ---------------------------------------------------------------- reader


def _logical_lines(text):
    """Lines joined over '+' continuations, comments dropped, with their first line number."""
    joined = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.sub(r"\s[$;].*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            joined[-1][1] += " " + line[1:].strip()
            continue
        joined.append([number, line])
    return joined


def _element(words, number):
    """Name, nodes, model and parameters of an X or M line."""
    tokens = [word.lower() for word in words]
    positional = [k for k, token in enumerate(tokens) if "=" not in token]
    model_at = positional[-1]
    if model_at < 2:
        raise NetlistError(f"line {number}: {words[0]} has no nodes and model")
    if any("=" in token for token in tokens[1:model_at]):
        raise NetlistError(f"line {number}: {words[0]} mixes parameters into its nodes")
    parameters, bare = {}, set()
    for word, token in zip(words[model_at + 1:], tokens[model_at + 1:]):
        key, _, text = token.partition("=")
        try:
            parameters[key] = spice_value(text, ("m",))
        except ValueError:
            raise NetlistError(f"line {number}: value {word!r} of {words[0]} does not parse") from None
        if NUMBER.match(text).group(2) is None:
            bare.add(key)
    return Device(words[0], tokens[model_at], tokens[1:model_at], parameters, number, bare)


def read_netlist(path, cell=CELL):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NetlistError(f"extracted netlist not found: {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read {path}: {error}") from None

    scale = None
    defined = {}
    current = None
    for number, line in _logical_lines(text):
        tokens = line.lower().split()
        word = tokens[0]

        # dot cards
        if word.startswith("."):
            if word not in CARDS:
                raise NetlistError(f"line {number}: unknown card {tokens[0]}")
            if word == ".subckt":
                if current is not None:
                    raise NetlistError(f"line {number}: .subckt inside .subckt {current}")
                if len(tokens) < 2:
                    raise NetlistError(f"line {number}: .subckt without a name")
                current = tokens[1]
                if current in defined:
                    raise NetlistError(f"line {number}: .subckt {current} is defined twice")
                ports = [t for t in tokens[2:] if "=" not in t]
                defined[current] = Netlist(str(path), ports, [], [])
            elif word == ".ends":
                if current is None:
                    raise NetlistError(f"line {number}: .ends without .subckt")
                current = None
            elif word.startswith(".option"):
                for token in tokens[1:]:
                    key, _, value = token.partition("=")
                    if key == "scale":
                        try:
                            scale = spice_value(value)
                        except ValueError:
                            raise NetlistError(f"line {number}: scale {value!r} does not parse") from None
            continue

        # elements
        if word[0] not in ELEMENTS:
            raise NetlistError(f"line {number}: unknown element letter {tokens[0][0]!r} "
                               f"in {line.split()[0]}")
        if current is None:
            raise NetlistError(f"line {number}: element {line.split()[0]} outside a .subckt")
        netlist = defined[current]
        if word[0] == "c":
            if len(tokens) < 4:
                raise NetlistError(f"line {number}: capacitor {line.split()[0]} needs two nodes "
                                   f"and a value")
            if len(tokens) > 4:
                raise NetlistError(f"line {number}: capacitor {line.split()[0]} has extra fields "
                                   f"{' '.join(line.split()[4:])!r}")
            try:
                farads = spice_value(tokens[3], ("f",))
            except ValueError:
                raise NetlistError(f"line {number}: value {line.split()[3]!r} of "
                                   f"{line.split()[0]} does not parse") from None
            if tokens[1] == tokens[2]:
                raise NetlistError(f"line {number}: capacitor {line.split()[0]} has both ends "
                                   f"on {tokens[1]}")
            netlist.capacitors.append(Capacitor(tokens[0], tokens[1], tokens[2], farads, number))
        else:
            netlist.devices.append(_element(line.split(), number))

    if current is not None:
        raise NetlistError(f".subckt {current} has no .ends")
    if cell not in defined:
        raise NetlistError(f"no .subckt {cell} in {path}")
    netlist = defined[cell]
    for device in netlist.devices:
        if device.model in defined:
            raise NetlistError(f"line {device.line}: {device.name} calls .subckt {device.model}, "
                               f"so the extraction is not flat")
    netlist.scale = scale
    return netlist


# ---------------------------------------------------------------- ground


def is_substrate(name):
    return name in ("vsubs", "sub") or name.endswith("!")


def tie_substrate(netlist):
    """Fold a substrate node that stands for vss into vss, and say how ground was taken.

    Magic prefers a global name such as sub! for a node, so a substrate tied to
    vss can take over the vss port. Such a node is renamed vss. A substrate
    node beside vss has no tie in a capacitance-only netlist and stays a net.
    """
    nodes = netlist.nodes()
    substrate = sorted(name for name in nodes if is_substrate(name))
    if not substrate:
        return "vss (the substrate has no node of its own)"
    position = PORTS.index(GROUND)
    port = netlist.ports[position] if position < len(netlist.ports) else None
    if port in substrate and GROUND not in nodes:
        rename = lambda name: GROUND if name == port else name
        netlist.ports = [rename(name) for name in netlist.ports]
        for device in netlist.devices:
            device.nodes = [rename(name) for name in device.nodes]
        for capacitor in netlist.capacitors:
            capacitor.first, capacitor.second = rename(capacitor.first), rename(capacitor.second)
        return f"vss, with substrate {port} tied to it (Magic wrote {port} as the vss port)"
    return f"vss only, substrate {', '.join(substrate)} is not tied to vss and is listed as a net"


def magic_extraction(netlist):
    """Magic's parasitic capacitors as an estimator.Extraction in aF."""
    names = sorted(netlist.nodes() - {GROUND})
    index = {name: k for k, name in enumerate(names)}
    to_ground = np.zeros(len(names))
    coupling = np.zeros((len(names), len(names)))
    for capacitor in netlist.capacitors:
        first, second = capacitor.first, capacitor.second
        value = capacitor.farads * 1e18
        if first == GROUND and second == GROUND:
            continue
        if GROUND in (first, second):
            to_ground[index[second if first == GROUND else first]] += value
        else:
            a, b = index[first], index[second]
            coupling[a, b] += value
            coupling[b, a] += value
    return estimator.Extraction(nets=names, ground=to_ground, coupling=coupling)


# ---------------------------------------------------------------- unit devices


@dataclass
class Units:
    counts: Counter           # (top, bottom) to units
    width: float              # um
    length: float             # um
    capacitance: float        # fF


def unit_devices(netlist, template):
    model = template.unit["device"]
    counts, sizes = Counter(), set()
    for device in netlist.devices:
        if device.model != model:
            continue
        if len(device.nodes) != 2:
            raise NetlistError(f"line {device.line}: {model} {device.name} has "
                               f"{len(device.nodes)} nodes, not 2")
        width = device.length("w", netlist.scale)
        length = device.length("l", netlist.scale)
        multiplier = device.parameters.get("m", 1.0)
        if multiplier < 1 or multiplier != int(multiplier):
            raise NetlistError(f"line {device.line}: {device.name} has m={multiplier:g}")
        sizes.add((round(width, 4), round(length, 4)))
        counts[tuple(device.nodes)] += int(multiplier)
    if not counts:
        raise NetlistError(f"no {model} devices in {netlist.path}")
    if len(sizes) > 1:
        shown = ", ".join(f"{w:g} um x {l:g} um" for w, l in sorted(sizes))
        raise NetlistError(f"{model} units differ in size ({shown})")
    width, length = sizes.pop()
    unit = template.unit
    capacitance = unit["area_cap"] * width * length + unit["edge_cap"] * 2.0 * (width + length)
    return Units(counts, width, length, capacitance)


def check_counts(units, template):
    expected = {(c.top, c.bottom): c for c in template.capacitors}
    wrong = []
    for pair, capacitor in expected.items():
        found = units.counts.get(pair, 0)
        if found != capacitor.units:
            wrong.append(f"{capacitor.name} ({pair[0]}, {pair[1]}) {found} found, "
                         f"{capacitor.units} in the template")
    for pair, found in sorted(units.counts.items()):
        if pair not in expected:
            wrong.append(f"({pair[0]}, {pair[1]}) {found} found, none in the template")
    if wrong:
        raise NetlistError(f"{template.unit['device']} counts differ: " + "; ".join(wrong))


# ---------------------------------------------------------------- comparison


@dataclass
class Comparison:
    netlist: Netlist
    template: object
    ground_note: str
    units: Units
    magic: estimator.Extraction
    magic_results: list
    estimate: estimator.Extraction
    estimate_results: list
    estimate_note: str
    clocked: tuple = ()       # nets judged against the summing nodes, none without a switch row
    balance: float = None     # aF


def estimate_of(template_path, switches_path=None):
    """The estimator's extraction of the drawn array, its plan and a note of what it covers.

    With a switch fragment it covers the whole drawing: the array, the switch
    row of the template's [row] tables with its devices, the dummy ties and
    the ring. Without one it covers the array and its header alone.
    """
    if switches_path is None:
        plan = routing.plan(templates.load(template_path))
        return (estimator.extract(plan.layout.shapes), plan,
                "array and header alone, no switch row")
    from layout import draw_array
    plan, drawing = draw_array.build(template_path, switches_path)
    return (estimator.extract(draw_array.extraction_shapes(drawing)), plan,
            f"array, switch row and ring, with {_shown(switches_path)}")


def compare(netlist_path, template_path=DEFAULT_TEMPLATE, switches_path=DEFAULT_SWITCHES):
    netlist = read_netlist(netlist_path)
    template = templates.load(template_path)
    note = tie_substrate(netlist)
    units = unit_devices(netlist, template)
    check_counts(units, template)
    magic = magic_extraction(netlist)
    layout = Layout(capacitors=list(template.capacitors), sides=list(template.sides),
                    ranges=list(template.ranges),
                    unit_capacitance=units.capacitance)
    magic_results = estimator.effective(magic, layout)

    estimate, plan, estimate_note = estimate_of(template_path, switches_path)
    estimate_results = estimator.effective(estimate, plan.layout)
    clocked, balance = (), None
    if switches_path is not None:
        table = load_table(template_path, read_switches(switches_path))
        clocked, balance = table.clocked, table.balance
    return Comparison(netlist, template, note, units, magic, magic_results,
                      estimate, estimate_results, estimate_note, clocked, balance)


def beyond(result, limit=AGREEMENT):
    """Nets whose estimated load to vss differs from Magic's by more than limit %,
    with the difference, worst first, and then the nets that only one side has."""
    found = []
    for net in sorted(set(result.estimate.nets) | set(result.magic.nets)):
        if net not in result.estimate.nets or net not in result.magic.nets:
            found.append((net, None))
            continue
        mine, theirs = result.estimate.to_ground(net), result.magic.to_ground(net)
        percent = 100.0 * (mine - theirs) / theirs if theirs else float("inf")
        if abs(percent) > limit:
            found.append((net, percent))
    return sorted(found, key=lambda item: (item[1] is None, -abs(item[1] or 0.0)))


def clocked_couplings(extraction, nets, summing):
    """(net, onto the first summing node, onto the second) in aF, None where a net is missing."""
    rows = []
    for net in nets:
        if all(extraction.index(name) is not None for name in (net, *summing)):
            rows.append(estimator.summing_couplings(extraction, [net], summing)[0])
        else:
            rows.append((net, None, None))
    return rows


def clocked_beyond(result):
    """Clocked nets whose couplings to the summing nodes in Magic's extraction differ by more
    than the balance, with the difference, worst first, and then the nets it lacks."""
    summing = [side.summing for side in result.template.sides]
    rows = clocked_couplings(result.magic, result.clocked, summing)
    found = [(net, first - second) for net, first, second in
             estimator.unbalanced([r for r in rows if r[1] is not None], result.balance)]
    return found + [(net, None) for net, first, _ in rows if first is None]


# ---------------------------------------------------------------- report


def _shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def _cell(value, width, digits):
    return f"{'-':>{width}}" if value is None else f"{value:>{width}.{digits}f}"


def _difference(estimate, magic):
    if estimate is None or magic is None:
        return None, None
    change = estimate - magic
    return change, (100.0 * change / magic if magic != 0.0 else None)


def report(result):
    netlist, template, magic, estimate = (result.netlist, result.template, result.magic,
                                          result.estimate)
    units = result.units
    lines = [f"Extraction  {_shown(netlist.path)}",
             f"Template    {_shown(template.path)}",
             f"Estimate    {result.estimate_note}",
             f"Ground      {result.ground_note}"]

    # ports and devices
    if netlist.ports == list(PORTS):
        lines.append("Ports       as in the schematic")
    else:
        missing = [p for p in PORTS if p not in netlist.ports]
        extra = [p for p in netlist.ports if p not in PORTS]
        lines.append("Ports       differ from the schematic: "
                     f"missing {' '.join(missing) or 'none'}, extra {' '.join(extra) or 'none'}"
                     + ("" if missing or extra else ", order differs"))
    models = Counter(d.model for d in netlist.devices)
    lines.append("Devices     " + ", ".join(f"{m} {n}" for m, n in sorted(models.items())))
    unit = template.unit
    same = (abs(units.width - unit["width"]) < 1e-3 and abs(units.length - unit["length"]) < 1e-3)
    lines.append(f"Unit        {units.width:g} um x {units.length:g} um, {units.capacitance:.3f} fF"
                 + ("" if same else f", template {unit['width']:g} um x {unit['length']:g} um"))
    lines.append("")

    # unit counts
    lines.append("Logical capacitors, units in the template and found")
    lines.append(f"  {'capacitor':<11}{'top':<10}{'bottom':<10}{'template':>9}{'found':>7}")
    for capacitor in template.capacitors:
        found = units.counts.get((capacitor.top, capacitor.bottom), 0)
        lines.append(f"  {capacitor.name:<11}{capacitor.top:<10}{capacitor.bottom:<10}"
                     f"{capacitor.units:>9}{found:>7}")
    lines.append("")

    # nets
    known = set(estimate.nets)
    nets = sorted(set(estimate.nets) | set(magic.nets))
    width = max([12] + [len(n) + 2 for n in nets])
    lines.append("Capacitance to vss (fF), difference is estimate less Magic")
    lines.append(f"  {'net':<{width}}{'estimate':>10}{'magic':>10}{'difference':>12}{'%':>9}")
    for net in nets:
        mine = estimate.to_ground(net) / 1000.0 if net in known else None
        theirs = magic.to_ground(net) / 1000.0 if net in magic.nets else None
        change, percent = _difference(mine, theirs)
        note = ("   not in the estimate" if mine is None
                else "   not in the extraction" if theirs is None else "")
        lines.append(f"  {net:<{width}}{_cell(mine, 10, 3)}{_cell(theirs, 10, 3)}"
                     f"{_cell(change, 12, 3)}{_cell(percent, 9, 2)}{note}")
    far = beyond(result)
    if far:
        lines.append(f"Loads to vss beyond {AGREEMENT:g} %: " + ", ".join(
            f"{net} ({'missing' if percent is None else f'{percent:+.2f} %'})"
            for net, percent in far))
    else:
        lines.append(f"Loads to vss beyond {AGREEMENT:g} %: none")
    lines.append("")

    # pairs
    pairs = sorted({tuple(sorted((a, b))) for a, b, _ in
                    estimate.pairs(THRESHOLD) + magic.pairs(THRESHOLD)})
    lines.append(f"Coupling above {THRESHOLD / 1000.0:g} fF in either (fF)")
    lines.append(f"  {'net':<{width}}{'net':<{width}}{'estimate':>10}{'magic':>10}"
                 f"{'difference':>12}{'%':>9}")
    for first, second in pairs:
        mine = (estimate.between(first, second) / 1000.0
                if first in known and second in known else None)
        theirs = (magic.between(first, second) / 1000.0
                  if first in magic.nets and second in magic.nets else None)
        change, percent = _difference(mine, theirs)
        lines.append(f"  {first:<{width}}{second:<{width}}{_cell(mine, 10, 4)}"
                     f"{_cell(theirs, 10, 4)}{_cell(change, 12, 4)}{_cell(percent, 9, 2)}")
    lines.append("")

    # clocked lines
    if result.clocked:
        first, second = (side.summing for side in template.sides)
        lines.append(f"Clocked lines onto {first} and {second} (aF), difference is {first} "
                     f"less {second}")
        lines.append(f"  {'net':<{width}}{'source':<12}{first:>10}{second:>10}{'difference':>12}")
        sources = [("estimate", clocked_couplings(estimate, result.clocked, (first, second))),
                   ("magic", clocked_couplings(magic, result.clocked, (first, second)))]
        for k, net in enumerate(result.clocked):
            for source, rows in sources:
                _, a, b = rows[k]
                change = None if a is None else a - b
                lines.append(f"  {net:<{width}}{source:<12}{_cell(a, 10, 2)}{_cell(b, 10, 2)}"
                             f"{_cell(change, 12, 2)}")
        far = clocked_beyond(result)
        lines.append(f"Clocked lines beyond {result.balance:g} aF in Magic's extraction: " + (
            ", ".join(f"{net} ({'missing' if change is None else f'{change:+.2f} aF'})"
                      for net, change in far) or "none"))
        lines.append("")

    # effective capacitors
    lines.append("Effective capacitors (fF) and ratios, error % against the unit ratio")
    lines.append(f"  {'side':<6}{'range':<7}{'source':<12}{'CS':>11}{'CF':>10}{'ratio':>11}"
                 f"{'error %':>9}")
    for mine, theirs in zip(result.estimate_results, result.magic_results):
        for name in mine.ranges:
            for source, side in (("estimate", mine), ("magic", theirs)):
                lines.append(f"  {side.side:<6}{name:<7}{source:<12}{side.cs_eff[name]:>11.4f}"
                             f"{side.cf_eff[name]:>10.4f}{side.ratio(name):>11.6f}"
                             f"{side.error_pct(name):>9.4f}")
            lines.append(f"  {mine.side:<6}{name:<7}{'difference':<12}"
                         f"{mine.cs_eff[name] - theirs.cs_eff[name]:>11.4f}"
                         f"{mine.cf_eff[name] - theirs.cf_eff[name]:>10.4f}"
                         f"{mine.ratio(name) - theirs.ratio(name):>11.6f}"
                         f"{mine.error_pct(name) - theirs.error_pct(name):>9.4f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help=f"Magic's flat extraction of {CELL}")
    parser.add_argument("--template", default=DEFAULT_TEMPLATE)
    parser.add_argument("--switches", default=DEFAULT_SWITCHES)
    parser.add_argument("--array-alone", action="store_true",
                        help="estimate the array and header without the switch row")
    args = parser.parse_args(argv)
    try:
        result = compare(args.netlist, args.template,
                         None if args.array_alone else args.switches)
    except (NetlistError, templates.TemplateError, RowTableError) as error:
        print(f"compare_extraction: {error}", file=sys.stderr)
        return 1
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
