#!/usr/bin/env python3
# ============================================================================
# bias_table.py               phase-2 bias table for the datasheet
# ============================================================================

import argparse
import math
import re
import sys
import textwrap
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
BENCH   = "bias"
CONFIG  = "sweeps/datasheet.toml"
RUNS    = "build/bias-table"
OUTPUT  = "doc/bias_table.rst"

FIGURE     = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$")
ERROR_LINE = re.compile(r"^\s*error\b", re.I)
LEAST_LINE = re.compile(r"^least margin at (\S+)\s*$")
RUN_HEADER = re.compile(r"^\* run at (\w+), (\S+) V, (\S+) C(, .*)?$")
EXTRACTED  = re.compile(r"^\* (\w+), extracted by (?:Magic|the project)\s*$", re.M)
LOGS       = ("run.log", "post.log")

# ---------------------------------------------------------------- rows
NODES = (
    ("v_vbp",         "VBP",         "pmos source gate"),
    ("v_vbpc",        "VBPC",        "pmos cascode gate"),
    ("v_vbn",         "VBN",         "nmos sink gate"),
    ("v_vbnc",        "VBNC",        "nmos cascode gate"),
    ("v_vbcm",        "VBCM",        "CMFB reference"),
    ("v_vicm",        "VICM",        "input common mode"),
    ("v_vocm",        "VOCM",        "output common mode"),
    ("v_vfold",       "VFOLD",       "booster reference, fold level"),
    ("v_cmfb",        "cmfb",        "CMFB device gate"),
    ("v_gatep",       "gatep",       "boosted nmos cascode gate, outp side"),
    ("v_gaten",       "gaten",       "boosted nmos cascode gate, outn side"),
    ("v_xota_tail",   "xota.tail",   "input pair sources"),
    ("v_foldp",       "foldp",       "fold, outp side"),
    ("v_foldn",       "foldn",       "fold, outn side"),
    ("v_xota_srcp",   "xota.srcp",   "pmos cascode source, outp side"),
    ("v_xota_srcn",   "xota.srcn",   "pmos cascode source, outn side"),
    ("v_outp",        "outp",        "output"),
    ("v_outn",        "outn",        "output"),
    ("v_xbias_pcopy", "xbias.pcopy", "VBP copy drain"),
    ("v_xbias_vbpa",  "xbias.vbpa",  "VBNC feed gate"),
    ("v_xbias_pfold", "xbias.pfold", "pmos cascode replica source"),
)

BRANCHES = (
    ("i_xota_xtail_ua",    "OTA tail",                  "xota.xtail"),
    ("i_xota_xinp_ua",     "input device",              "xota.xinp"),
    ("i_xota_xinn_ua",     "input device",              "xota.xinn"),
    ("i_xota_xsinkp_ua",   "folding sink",              "xota.xsinkp"),
    ("i_xota_xsinkn_ua",   "folding sink",              "xota.xsinkn"),
    ("i_xota_xcmfbp_ua",   "CMFB device",               "xota.xcmfbp"),
    ("i_xota_xcmfbn_ua",   "CMFB device",               "xota.xcmfbn"),
    ("i_xota_xsrcp_ua",    "output branch, outp",       "xota.xsrcp, xpcasp, xncasp"),
    ("i_xota_xsrcn_ua",    "output branch, outn",       "xota.xsrcn, xpcasn, xncasn"),
    ("i_xboostp_xtail_ua", "booster, each",             "xboostp.xtail, xsense, xfold, xdiode, xmirror"),
    ("i_xbias_xref_ua",    "reference",                 "xbias.xref"),
    ("i_xbias_xpdiode_ua", "VBP",                       "xbias.xpdiode, xpcopyc, xpcopy"),
    ("i_xbias_xadiode_ua", "VBNC feed gate",            "xbias.xadiode, xacopy"),
    ("i_xbias_xncfeed_ua", "VBNC",                      "xbias.xncfeed, xncrep, xncset"),
    ("i_xbias_xpcfeed_ua", "VBPC",                      "xbias.xpcset, xpcrep, xpcfeed"),
    ("i_xbias_xicfeed_ua", "VICM",                      "xbias.xicfeed, xicdiode"),
    ("i_xbias_xrtop_ua",   "VOCM divider",              "xbias.xrtop, xrbot"),
    ("i_supply_ua",        "total from VDD",            "OTA, boosters, bias and divider, IREF excluded"),
)

DEVICES = (
    ("xota.xtail",     "tail source"),
    ("xota.xinp",      "input"),
    ("xota.xinn",      "input"),
    ("xota.xpcasp",    "pmos cascode"),
    ("xota.xpcasn",    "pmos cascode"),
    ("xota.xsrcp",     "pmos source"),
    ("xota.xsrcn",     "pmos source"),
    ("xota.xsinkp",    "folding sink"),
    ("xota.xsinkn",    "folding sink"),
    ("xota.xcmfbp",    "CMFB device"),
    ("xota.xcmfbn",    "CMFB device"),
    ("xota.xncasp",    "nmos cascode"),
    ("xota.xncasn",    "nmos cascode"),
    ("xboostp.xtail",  "booster tail"),
    ("xboostp.xsense", "booster reference input"),
    ("xboostp.xfold",  "booster fold input"),
    ("xboostp.xdiode", "booster mirror diode"),
    ("xboostp.xmirror", "booster mirror output"),
    ("xbias.xref",     "IREF diode"),
    ("xbias.xpcopy",   "VBP copy"),
    ("xbias.xpcopyc",  "VBP copy cascode"),
    ("xbias.xacopy",   "VBNC feed copy"),
    ("xbias.xncrep",   "nmos cascode replica"),
    ("xbias.xpcfeed",  "VBPC feed"),
    ("xbias.xicdiode", "VICM diode"),
    ("xbias.xpdiode",  "VBP diode"),
    ("xbias.xadiode",  "VBNC feed diode"),
    ("xbias.xncfeed",  "VBNC feed"),
    ("xbias.xpcrep",   "pmos cascode replica"),
    ("xbias.xicfeed",  "VICM feed"),
)


def margin_name(device):
    return "margin_%s_mv" % device.replace(".", "_")


def overdrive_name(device):
    return "overdrive_%s_mv" % device.replace(".", "_")


LEAST = "margin_least_mv"
EXPECTED = ([name for name, _, _ in NODES] + [name for name, _, _ in BRANCHES]
            + [margin_name(device) for device, _ in DEVICES]
            + [overdrive_name(device) for device, _ in DEVICES] + [LEAST])


class BiasTableError(ValueError):
    pass


# ---------------------------------------------------------------- reading
def need_file(path):
    if not path.is_file():
        raise BiasTableError("%s is missing" % path)
    return path


def log_lines(folder):
    """(path, line number, line) of the deck's log and then the device script's."""
    for name in LOGS:
        path = need_file(folder / name)
        for number, line in enumerate(path.read_text().splitlines(), start=1):
            yield path, number, line


def read_figures(folder):
    """Every 'name = number' line of a run's logs, each name exactly once."""
    figures = {}
    least_device = None
    for path, number, line in log_lines(folder):
        # A failed let leaves its vector as it was, so the echo after it
        # prints the previous figure's value.
        if ERROR_LINE.match(line):
            raise BiasTableError("%s line %d: %s" % (path, number, line.strip()))
        least = LEAST_LINE.match(line)
        if least:
            if least_device is not None:
                raise BiasTableError("%s line %d names the least margin again" % (path, number))
            least_device = least.group(1)
            continue
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.group(1), match.group(2).strip()
        if name not in EXPECTED:
            raise BiasTableError("%s line %d prints %s, which has no row" % (path, number, name))
        if name in figures:
            raise BiasTableError("%s line %d prints %s twice" % (path, number, name))
        try:
            value = float(text)
        except ValueError:
            raise BiasTableError("%s line %d: %r is not a number" % (path, number, text)) from None
        if not math.isfinite(value):
            raise BiasTableError("%s line %d: %s is not finite" % (path, number, name))
        figures[name] = value
    missing = [name for name in EXPECTED if name not in figures]
    if missing:
        raise BiasTableError("%s has no %s" % (folder, ", ".join(missing)))
    if least_device is None:
        raise BiasTableError("%s does not name the device of the least margin" % folder)
    return figures, least_device


def read_conditions(path, corner):
    lines = need_file(path).read_text().splitlines()
    match = RUN_HEADER.match(lines[0]) if lines else None
    if not match:
        raise BiasTableError("%s does not open with the run's corner" % path)
    if match.group(1) != corner.split("_")[0]:
        raise BiasTableError("%s is a run on %s devices, not at %s" % (path, match.group(1), corner))
    try:
        return float(match.group(2)), float(match.group(3))
    except ValueError:
        raise BiasTableError("%s has an unreadable supply or temperature" % path) from None


def read_netlist(path):
    text = need_file(path).read_text()
    if not text.startswith("* The cells of bench %s" % BENCH):
        raise BiasTableError("%s is not the cell list of bench %s" % (path, BENCH))
    return tuple(sorted(EXTRACTED.findall(text)))


def least_margin(figures, least_device, path):
    """The least margin and every device at it, checked against the deck's own."""
    margins = [(figures[margin_name(device)], device) for device, _ in DEVICES]
    value = min(margin for margin, _ in margins)
    devices = [device for margin, device in margins if margin == value]
    if not math.isclose(value, figures[LEAST], rel_tol=1e-6, abs_tol=1e-6):
        raise BiasTableError("%s gives %s = %g, its margins %g" % (path, LEAST, figures[LEAST], value))
    if least_device not in devices:
        raise BiasTableError("%s names %s for the least margin, its margins %s"
                             % (path, least_device, ", ".join(devices)))
    return value, devices


def read_runs(runs):
    runs = Path(runs)
    found = {}
    for corner in CORNERS:
        folder = runs / corner / "spec" / BENCH / corner
        if not folder.is_dir():
            raise BiasTableError("no run folder %s" % folder)
        figures, least_device = read_figures(folder)
        found[corner] = {
            "figures":    figures,
            "conditions": read_conditions(folder / "run.sp", corner),
            "netlist":    read_netlist(folder / "cells.spice"),
            "least":      least_margin(figures, least_device, folder),
        }
    netlists = {run["netlist"] for run in found.values()}
    if len(netlists) != 1:
        raise BiasTableError("the corners ran on different extracted blocks")
    return found


# ---------------------------------------------------------------- tables
def node_rows(found):
    return [[label, role] + ["%.3f" % found[corner]["figures"][name] for corner in CORNERS]
            for name, label, role in NODES]


def current_rows(found):
    return [[branch, devices] + ["%.1f" % found[corner]["figures"][name] for corner in CORNERS]
            for name, branch, devices in BRANCHES]


def margin_rows(found):
    rows = []
    for device, role in DEVICES:
        cells = []
        for corner in CORNERS:
            figures = found[corner]["figures"]
            cell = "%.0f (%.0f)" % (figures[margin_name(device)], figures[overdrive_name(device)])
            if device in found[corner]["least"][1]:
                cell = "**%s**" % cell
            cells.append(cell)
        rows.append([device, role] + cells)
    least = []
    for corner in CORNERS:
        value, devices = found[corner]["least"]
        least.append("%.0f at %s" % (value, " and ".join(devices)))
    rows.append(["least margin", "devices named"] + least)
    return rows


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: %s" % " ".join(map(str, widths)), ""]
    for row in [header] + rows:
        lines.append("   * - %s" % row[0])
        lines.extend("     - %s" % cell for cell in row[1:])
    return lines + [""]


# ---------------------------------------------------------------- document
def corner_header(found, corner):
    vdd, temp = found[corner]["conditions"]
    return "%s, %.1f V, %g C" % (corner, vdd, temp)


def paragraph(text):
    return textwrap.wrap(text, width=78, break_long_words=False, break_on_hyphens=False) + [""]


def render(found, runs=RUNS, config=CONFIG):
    command = "signoff sim %s %s --corner CORNER --out %s/CORNER" % (config, BENCH, runs)
    corners = ", ".join(CORNERS[:-1]) + " and " + CORNERS[-1]
    extracted = next(iter(found.values()))["netlist"]
    if extracted:
        names = ", ".join(extracted[:-1]) + " and " + extracted[-1] if len(extracted) > 1 else extracted[0]
        run = ("``%s`` at %s, on the extracted netlists of %s and the schematics of the other blocks"
               % (command, corners, names))
    else:
        run = "``%s`` at %s, on the schematics of every block" % (command, corners)
    headers = [corner_header(found, corner) for corner in CORNERS]
    widths = [14, 24] + [16] * len(CORNERS)

    lines = [
        ".. Written by doc/bias_table.py from the runs of make bias-table, which",
        ".. runs %s" % command,
        ".. at each corner in turn.  Edit the script or the bench, not this file.",
        "",
    ]
    lines += paragraph(
        "The operating point is that of the amplify phase (P2 high) at x16 with the "
        "switch gates held.  IREF is 10 uA from its own supply, and a DC servo sets "
        "the CMFB node so that the output common mode equals VOCM.  The summing "
        "nodes are tied to VICM at DC, which is therefore also the level of the OTA "
        "inputs.")

    lines += ["8.2.1 Node levels", "~~~~~~~~~~~~~~~~~", ""]
    lines += paragraph("The node levels in volts are listed below, from %s." % run)
    lines += list_table(["Node", "Function"] + headers, node_rows(found), widths)

    lines += ["8.2.2 Branch currents", "~~~~~~~~~~~~~~~~~~~~~", ""]
    lines += paragraph(
        "Each branch current in microamperes is read at the first device named, from %s.  "
        "The reference branch carries IREF and the bench's 10 MOhm in parallel with its "
        "source, and the supply total leaves it out." % run)
    lines += list_table(["Branch", "Devices"] + headers, current_rows(found), widths)

    lines += ["8.2.3 Saturation margins", "~~~~~~~~~~~~~~~~~~~~~~~~", ""]
    lines += paragraph(
        "Every device that is meant to be saturated is listed with vds - vdsat in "
        "millivolts and vgs - vth in parentheses, from %s.  vdsat is PSP's vdss at the "
        "bias.  A device drawn as parallel pieces shows its worst piece, and its "
        "current is the sum of its pieces (benches/device_op.py).  The least margin of "
        "each corner is set in bold.  xbias.xncset and "
        "xbias.xpcset are triode by design, and segrid_cmfb holds only switches, so "
        "neither carries a margin." % run)
    lines += list_table(["Device", "Function"] + headers, margin_rows(found), widths)
    return "\n".join(lines).rstrip("\n") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase-2 bias table from the bias bench's runs")
    parser.add_argument("runs", nargs="?", default=RUNS, help="folder with one signoff sim --out folder per corner")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--output", default=OUTPUT)
    args = parser.parse_args(argv)
    try:
        text = render(read_runs(args.runs), args.runs, args.config)
    except BiasTableError as error:
        sys.exit("bias_table: %s" % error)
    Path(args.output).write_text(text)
    print("bias_table: wrote %s" % args.output)


if __name__ == "__main__":
    main()
