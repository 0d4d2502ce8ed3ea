#!/usr/bin/env python3
# ============================================================================
# merge_fingers.py            extracted MOS fingers joined into devices
# ============================================================================
"""Join the parallel fingers of Magic's extracted netlist into one device each.

Magic extracts every finger of a multi-finger PCell as a device of its own,
so the drawn OTA simulates as 98 MOS devices where its schematic has 13, and
a transient costs about the same for each device. Fingers whose gate, bulk,
length, model and pair of channel nets agree are written as one device with
the summed width, junction areas and perimeters and ng set to their count;
a finger listed with drain and source the other way round has its areas and
perimeters swapped first. A device whose four terminals are one net (a tied
dummy) carries no current and is dropped. Every other line, the parasitic
capacitors included, is copied unchanged.

The joined device draws one mismatch sample where the fingers drew one each,
as on the schematic, which overstates the length and width mismatch of a
drawn device by up to the square root of its finger count.
"""

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\s+(.*)$", re.I)
PARAMETER = re.compile(r"(\w+)=(\S+)")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class MergeError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)([munpf]?)", text)
    if not match:
        raise MergeError("%r is not a number" % text)
    return float(match.group(1)) * SCALE[match.group(2)]


def parameters(text, line_number):
    found = dict(PARAMETER.findall(text))
    if "w" not in found or "l" not in found:
        raise MergeError("line %d: a MOS device without w and l" % line_number)
    if found.get("ng", "1") != "1" or found.get("m", "1") != "1":
        raise MergeError("line %d: a device with ng or m, which Magic does not write"
                         % line_number)
    return found


def merge(text):
    """The netlist text with parallel fingers joined, and (fingers, devices) read and written."""
    out, groups, order = [], {}, []
    fingers = 0
    for line_number, line in enumerate(text.splitlines(), 1):
        match = MOS.match(line.strip())
        if not match:
            if line.strip().lower().startswith(".ends"):
                out += [render(groups[key]) for key in order]
                groups, order = {}, []
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        fingers += 1
        if drain == gate == source == bulk:
            continue
        values = parameters(rest, line_number)
        length = number(values["l"])
        key = (model.lower(), gate, bulk, round(length * 1e9), frozenset((drain, source)))
        finger = {quantity: number(values.get(quantity, "0")) for quantity in SUMMED}
        if key in groups:
            group = groups[key]
            if (drain, source) != (group["drain"], group["source"]):
                finger = {SWAPPED.get(q, q): value for q, value in finger.items()}
            for quantity in SUMMED:
                group[quantity] += finger[quantity]
            group["ng"] += 1
        else:
            groups[key] = dict(finger, name=name, drain=drain, gate=gate, source=source,
                               bulk=bulk, model=model, l=values["l"], ng=1,
                               extra=[(k, v) for k, v in values.items()
                                      if k not in SUMMED + ("l", "ng", "m")])
            order.append(key)
    if order:
        raise MergeError("a device outside a subcircuit, or a subcircuit without .ends")
    devices = sum(1 for line in out if MOS.match(line.strip()))
    return "\n".join(out) + "\n", fingers, devices


def render(group):
    fields = [group["name"], group["drain"], group["gate"], group["source"], group["bulk"],
              group["model"],
              "ad=%.6gp" % (group["ad"] * 1e12), "pd=%.6gu" % (group["pd"] * 1e6),
              "as=%.6gp" % (group["as"] * 1e12), "ps=%.6gu" % (group["ps"] * 1e6),
              "w=%.6gu" % (group["w"] * 1e6), "l=%s" % group["l"], "ng=%d" % group["ng"]]
    fields += ["%s=%s" % item for item in group["extra"]]
    return " ".join(fields)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path, help="Magic's netlist from signoff extract")
    parser.add_argument("--output", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        text, fingers, devices = merge(args.netlist.read_text())
    except (OSError, MergeError) as error:
        sys.exit("merge_fingers: %s: %s" % (args.netlist, error))
    args.output.write_text(text)
    print("merge_fingers: %s: %d MOS fingers written as %d devices"
          % (args.output, fingers, devices))


if __name__ == "__main__":
    main()
