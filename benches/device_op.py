#!/usr/bin/env python3
# ============================================================================
# device_op.py                device currents and margins by schematic name
# ============================================================================
"""Branch currents and saturation margins of the bias bench's devices.

The deck prints `show all : ids vds vdss vgs vth` after its operating
point. An extracted block's devices are renumbered and a matched device may
be drawn as several parallel pieces, so each simulated device is named by
the schematic device with the same gate, bulk, length and pair of channel
nets. A piece's current adds to its device's, and a device's margin is its
worst piece's. PSP reports a device whose drain and source are listed the
other way round in its own orientation, so the order of the channel nets
does not matter. A piece whose channel nets are one net is a dummy.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
QUANTITIES = ("ids", "vds", "vdss", "vgs", "vth")

# ---------------------------------------------------------------- judged devices
# Devices in saturation by design, and the ones that stand for each branch
# current.  xncset and xpcset of the bias are triode by design.
#            block      type    saturated                                       branches
GROUPS = (("xota",    "pmos", ("xtail", "xinp", "xinn", "xpcasp", "xpcasn",
                                "xsrcp", "xsrcn"),                             ("xtail", "xinp", "xinn", "xsrcp", "xsrcn")),
          ("xota",    "nmos", ("xsinkp", "xsinkn", "xcmfbp", "xcmfbn",
                                "xncasp", "xncasn"),                           ("xsinkp", "xsinkn", "xcmfbp", "xcmfbn")),
          ("xbias",   "nmos", ("xref", "xpcopy", "xpcopyc", "xacopy", "xncrep",
                                "xpcfeed", "xicdiode"),                        ("xref", "xpcfeed")),
          ("xbias",   "pmos", ("xpdiode", "xadiode", "xncfeed", "xpcrep",
                                "xicfeed"),                                    ("xpdiode", "xadiode", "xncfeed", "xicfeed")),
          ("xboostp", "pmos", ("xtail", "xsense", "xfold"),                   ("xtail",)),
          ("xboostp", "nmos", ("xdiode", "xmirror"),                          ()))

MOS = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_hv_([np]mos)\b(.*)$", re.I)
LENGTH = re.compile(r"\bl=([\d.eE+-]+)(u?)", re.I)
SHOWN = re.compile(r"^n\.(\w+\.\w+)\.n")


class DeviceOpError(ValueError):
    pass


# ---------------------------------------------------------------- netlists
def logical_lines(text):
    """Lines of a SPICE text with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """MOS devices of every subcircuit: {subckt: {name: (drain, gate, source, bulk, type, l)}}."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            current = found.setdefault(words[1], {})
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            match = MOS.match(line)
            if match:
                name, drain, gate, source, bulk, kind, rest = match.groups()
                length = LENGTH.search(rest)
                if not length:
                    raise DeviceOpError("no length on %s" % line)
                value = float(length.group(1)) * (1.0 if length.group(2) else 1e6)
                current[name.lower()] = (drain.lower(), gate.lower(), source.lower(),
                                         bulk.lower(), kind.lower(), round(value, 4))
    return found


def top_instances(text):
    """Top-level subcircuit instances of a deck: {instance: subckt}."""
    instances, depth = {}, 0
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            depth += 1
        elif words[0] == ".ends":
            depth -= 1
        elif depth == 0 and words[0].startswith("x"):
            params = [w for w in words[1:] if "=" not in w]
            instances[words[0]] = params[-1]
    return instances


def schematic_name(name, piece, schematic, block):
    """The schematic device that a simulated piece belongs to, or None for a dummy."""
    if schematic.get(name) == piece:
        return name
    drain, gate, source, bulk, kind, length = piece
    if drain == source:
        return None
    matches = [name for name, (d, g, s, b, k, l) in schematic.items()
               if g == gate and b == bulk and k == kind and math.isclose(l, length)
               and {d, s} == {drain, source}]
    if len(matches) != 1:
        raise DeviceOpError("%s: %d schematic devices match %s"
                            % (block, len(matches), " ".join(map(str, piece))))
    return matches[0]


# ---------------------------------------------------------------- show tables
def read_show(text, blocks):
    """{block.device: {quantity: value}} from the tables of ngspice's show.

    show cuts every name to 21 characters, which leaves the block and device
    of a top-level block whole; a cut device name is refused.
    """
    raw, names = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            names = None
            continue
        if words[0] == "device":
            names = words[1:]
            continue
        if names is None or words[0] not in QUANTITIES:
            continue
        if len(words) != len(names) + 1:
            raise DeviceOpError("run.log line %d: %d values for %d devices"
                                % (number, len(words) - 1, len(names)))
        for name, text_value in zip(names, words[1:]):
            match = SHOWN.match(name)
            if not match:
                if any(name.startswith("n.%s." % block) for block in blocks):
                    raise DeviceOpError("run.log line %d: device name %s is cut short"
                                        % (number, name))
                continue
            raw.setdefault(match.group(1), {})[words[0]] = (number, text_value)

    # Resistors and other devices without these quantities show question marks.
    table = {}
    for device, values in raw.items():
        if all(set(text_value) == {"?"} for _, text_value in values.values()):
            continue
        for quantity, (number, text_value) in values.items():
            try:
                table.setdefault(device, {})[quantity] = float(text_value)
            except ValueError:
                raise DeviceOpError("run.log line %d: %r is not a number"
                                    % (number, text_value)) from None
    if not table:
        raise DeviceOpError("run.log holds no MOS operating point")
    return table


# ---------------------------------------------------------------- figures
def device_figures(folder, schematic_dir, groups=GROUPS):
    """{(block, device): [pieces' quantities]} for every judged device."""
    folder = Path(folder)
    for name in ("run.log", "run.sp", "cells.spice"):
        if not (folder / name).is_file():
            raise DeviceOpError("%s is missing" % (folder / name))
    blocks = sorted({group[0] for group in groups})
    shown = read_show((folder / "run.log").read_text(), blocks)
    simulated = subcircuits((folder / "cells.spice").read_text())
    instances = top_instances((folder / "run.sp").read_text())

    pieces = {}
    for block in blocks:
        cell = instances.get(block)
        if cell is None or cell not in simulated:
            raise DeviceOpError("the bench has no block %s among its cells" % block)
        path = Path(schematic_dir) / ("%s.spice" % cell)
        if not path.is_file():
            raise DeviceOpError("%s is missing" % path)
        schematic = subcircuits(path.read_text()).get(cell)
        if not schematic:
            raise DeviceOpError("%s holds no MOS device of %s" % (path, cell))
        for name, piece in simulated[cell].items():
            device = schematic_name(name, piece, schematic, block)
            if device is None:
                continue
            values = shown.get("%s.%s" % (block, name))
            if values is None or any(q not in values for q in QUANTITIES):
                raise DeviceOpError("run.log has no operating point of %s.%s" % (block, name))
            pieces.setdefault((block, device), []).append(values)
    return pieces


def report(pieces, groups=GROUPS):
    """The lines that the bias table reads, in the groups' order."""
    lines, least, least_at = [], math.inf, None
    for block, kind, saturated, branches in groups:
        for device in branches:
            if (block, device) not in pieces:
                raise DeviceOpError("no operating point of %s.%s" % (block, device))
            current = 1e6 * sum(p["ids"] for p in pieces[(block, device)])
            lines.append("i_%s_%s_ua = %.6g" % (block, device, current))
        for device in saturated:
            if (block, device) not in pieces:
                raise DeviceOpError("no operating point of %s.%s" % (block, device))
            worst = min(pieces[(block, device)], key=lambda p: p["vds"] - p["vdss"])
            margin = 1000 * (worst["vds"] - worst["vdss"])
            lines.append("margin_%s_%s_mv = %.6g" % (block, device, margin))
            lines.append("overdrive_%s_%s_mv = %.6g"
                         % (block, device, 1000 * (worst["vgs"] - worst["vth"])))
            if margin < least:
                least, least_at = margin, "%s.%s" % (block, device)
    lines.append("margin_least_mv = %.6g" % least)
    lines.append("least margin at %s" % least_at)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--cells", default=str(ROOT / "cells"),
                        help="folder of the schematic subcircuits")
    args = parser.parse_args(argv)
    if not args.folder:
        sys.exit("device_op: give the run folder or set SIGNOFF_DIR")
    try:
        lines = report(device_figures(args.folder, args.cells))
    except DeviceOpError as error:
        sys.exit("device_op: %s" % error)
    print("\n".join(lines))


if __name__ == "__main__":
    main()
