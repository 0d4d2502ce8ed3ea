#!/usr/bin/env python3
# ============================================================================
# clkgen_nodes.py             clock generator nets in testbench names
# ============================================================================
"""Type out benches/clkgen_nodes.inc, the nets of segrid_clkgen as a bench sees them.

The cell netlists are flattened from the testbench's instance of segrid down
to segrid_clkgen: an inner net of a subcircuit instance X becomes X.NET, and a
port takes the name of the net that it is wired to one level up.  Nets that
land on a supply of the bench (vdd and ground) are left out, since the
excursion is measured against them.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = sorted((ROOT / "cells").glob("*.spice"))
FIXTURE = ROOT / "benches" / "fixture.inc"
OUTPUT = ROOT / "benches" / "clkgen_nodes.inc"
TOP = "segrid"
BLOCK = "segrid_clkgen"
RAILS = ("0", "vdd")

# ngspice reads these bare names as constants inside v(), not as nodes.
CONSTANTS = {"boltz", "c", "e", "echarge", "false", "i", "kelvin", "no",
             "pi", "planck", "true", "yes"}

BANNER = """\
* ============================================================================
* clkgen_nodes.inc            clock generator nets in testbench names
* ============================================================================
* Typed out by benches/clkgen_nodes.py from the cell netlists and
* benches/fixture.inc (make netlist).  Edit those, not this file.
"""


class NetlistError(ValueError):
    pass


# ---------------------------------------------------------------- parsing
def logical_lines(text):
    """Lines with continuations joined and comments removed, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("continuation with nothing to continue: %r" % raw)
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def instance_nodes(fields):
    """Nodes and subcircuit name of an X line, parameters dropped."""
    words = [word for word in fields[1:] if "=" not in word]
    if len(words) < 2:
        raise NetlistError("instance without nodes: %s" % " ".join(fields))
    return words[:-1], words[-1]


def read_subcircuits(texts):
    """{name: (ports, [(instance, nodes, subcircuit)])} over several netlists."""
    subcircuits = {}
    for text in texts:
        current = None
        for line in logical_lines(text):
            fields = line.split()
            keyword = fields[0]
            if keyword == ".subckt":
                if current is not None:
                    raise NetlistError("nested .subckt %s" % fields[1])
                if len(fields) < 2:
                    raise NetlistError("unnamed .subckt")
                name = fields[1]
                ports = [word for word in fields[2:] if "=" not in word]
                if name in subcircuits:
                    raise NetlistError("subcircuit %s defined twice" % name)
                current = (name, ports, [])
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(".ends outside a subcircuit")
                subcircuits[current[0]] = (current[1], current[2])
                current = None
            elif current is not None and keyword.startswith("x"):
                nodes, model = instance_nodes(fields)
                current[2].append((keyword, nodes, model))
        if current is not None:
            raise NetlistError("subcircuit %s has no .ends" % current[0])
    return subcircuits


def top_instance(text, name):
    """Instance name and nodes of the single top-level instance of a subcircuit."""
    found = []
    depth = 0
    for line in logical_lines(text):
        fields = line.split()
        if fields[0] == ".subckt":
            depth += 1
        elif fields[0] == ".ends":
            depth -= 1
        elif depth == 0 and fields[0].startswith("x"):
            nodes, model = instance_nodes(fields)
            if model == name:
                found.append((fields[0], nodes))
    if len(found) != 1:
        raise NetlistError("expected one instance of %s at the top, found %d" % (name, len(found)))
    return found[0]


# ---------------------------------------------------------------- flattening
def nets_of(subcircuits, name):
    """Every net of a subcircuit, ports first, in the order met."""
    ports, instances = subcircuits[name]
    nets = list(ports)
    for _, nodes, _ in instances:
        nets.extend(node for node in nodes if node not in nets)
    return nets


def bind(subcircuits, model, nodes, outer, prefix):
    """Map from a subcircuit's nets to bench names, for one instance."""
    ports, _ = subcircuits[model]
    if len(ports) != len(nodes):
        raise NetlistError("%s takes %d ports, instance %s gives %d"
                           % (model, len(ports), prefix.rstrip("."), len(nodes)))
    names = {}
    for net in nets_of(subcircuits, model):
        if net in ports:
            names[net] = outer(nodes[ports.index(net)])
        else:
            names[net] = prefix + net
    return names


def flat_nets(subcircuits, name, names, prefix):
    """Bench names of every net of a subcircuit and of its own subcircuits below."""
    flat = [names[net] for net in nets_of(subcircuits, name)]
    for instance, nodes, model in subcircuits[name][1]:
        if model not in subcircuits:
            continue
        inner_prefix = prefix + instance + "."
        inner = bind(subcircuits, model, nodes, lambda net: names[net], inner_prefix)
        flat.extend(flat_nets(subcircuits, model, inner, inner_prefix))
    return flat


def block_nodes(cell_texts, fixture_text, top=TOP, block=BLOCK):
    """Bench names of the block's nets, rails left out, each once."""
    subcircuits = read_subcircuits(cell_texts)
    for needed in (top, block):
        if needed not in subcircuits:
            raise NetlistError("no subcircuit %s in the cell netlists" % needed)
    dut, dut_nodes = top_instance(fixture_text, top)
    top_names = bind(subcircuits, top, dut_nodes, lambda net: net, dut + ".")
    blocks = [(instance, nodes) for instance, nodes, model in subcircuits[top][1] if model == block]
    if len(blocks) != 1:
        raise NetlistError("expected one %s in %s, found %d" % (block, top, len(blocks)))
    instance, nodes = blocks[0]
    prefix = dut + "." + instance + "."
    names = bind(subcircuits, block, nodes, lambda net: top_names[net], prefix)
    result = []
    for net in flat_nets(subcircuits, block, names, prefix):
        if net in RAILS or net in result:
            continue
        if net in CONSTANTS:
            raise NetlistError("net %s reads as an ngspice constant" % net)
        result.append(net)
    return result


def include_text(nodes):
    lines = [BANNER, ".control", "set clkgen_nodes = ("]
    lines.extend("+ " + node for node in nodes)
    lines.append("+ )")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args(argv)
    nodes = block_nodes([path.read_text() for path in CELLS], FIXTURE.read_text())
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(include_text(nodes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
