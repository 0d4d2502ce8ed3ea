#!/usr/bin/env python3
# ============================================================================
# rule_margins.py             latch-up and wide-metal spacing margins
# ============================================================================
"""Print the margins of LU.b and of the wide-metal spacing rules on a GDS."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from layout import technology   # noqa: E402

DEFAULT_CELL = "segrid_array"

# ---------------------------------------------------------------- kit layers

LAYERS = {name: technology.GDS_LAYERS[name] for name in (
    "Activ", "nSD.block", "pSD", "NWell", "PWell.block",
    "DigiSub", "IND", "Metal1", "Metal2", "Metal3",
    "Metal4", "Metal5", "TopMetal2",
)}

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")

# ---------------------------------------------------------------- kit rules

LATCHUP_REACH = 20.0     # LU.b, um


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    space: float
    width: float
    run: float


#                       rule      layer        space  width   run
SPACING_RULES = (
    SpacingRule("M1.e",   "Metal1",     0.22,  0.30,   1.0),
    SpacingRule("M1.f",   "Metal1",     0.60, 10.00,  10.0),
    SpacingRule("M2.e",   "Metal2",     0.24,  0.39,   1.0),
    SpacingRule("M2.f",   "Metal2",     0.60, 10.00,  10.0),
    SpacingRule("M3.e",   "Metal3",     0.24,  0.39,   1.0),
    SpacingRule("M3.f",   "Metal3",     0.60, 10.00,  10.0),
    SpacingRule("M4.e",   "Metal4",     0.24,  0.39,   1.0),
    SpacingRule("M4.f",   "Metal4",     0.60, 10.00,  10.0),
    SpacingRule("M5.e",   "Metal5",     0.24,  0.39,   1.0),
    SpacingRule("M5.f",   "Metal5",     0.60, 10.00,  10.0),
    SpacingRule("TM2.bR", "TopMetal2",  5.00,  5.00,  50.0),
)

# Spacings are searched up to this multiple of the rule value. A line with no
# neighbour that close is reported as clear of the window.
SEARCH_WINDOW = 2.0


@dataclass
class Margin:
    rule: str
    layer: str
    kind: str
    limit: float
    value: float = None
    where: tuple = None
    note: str = ""
    violated: bool = False
    runs: bool = True

    def text(self):
        head = f"{self.rule:<7} {self.layer:<10}"
        if not self.runs:
            return f"{head} cannot run, {self.note}"
        if self.value is None and not self.violated:
            return f"{head} {self.note}"
        if self.value is None:
            return f"{head} {self.note}  violated"
        margin = self.limit - self.value if self.kind == "largest" else self.value - self.limit
        verdict = "violated" if self.violated else "ok"
        x, y = self.where
        return (f"{head} {self.kind:<8} {self.value:8.3f} um  limit {self.limit:7.3f} um  "
                f"margin {margin:8.3f} um  at ({x:.3f}, {y:.3f})  {verdict}")


class CannotRun(Exception):
    pass


# ---------------------------------------------------------------- input


def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise CannotRun(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise CannotRun(f"{path} cannot be read: {error}") from error
    cell = layout.cell(cell_name) if layout.has_cell(cell_name) else None
    if cell is None:
        raise CannotRun(f"{path} has no cell {cell_name}")
    return layout, cell


def flat_region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# ---------------------------------------------------------------- LU.b


def latchup_layers(layout, cell):
    """N+ active outside NWell and the substrate ties, derived as in the deck."""
    layer = {name: flat_region(layout, cell, name) for name in LAYERS}

    # N+ is Activ outside pSD and the nSD block, as in the deck, so the nSD
    # drawing plays no part. PWell is the cell extent outside NWell, the PWell
    # block and the DigiSub outline.
    chip = db.Region(cell.bbox())
    digisub_gap = layer["DigiSub"] - layer["DigiSub"].sized(-1)
    pwell = chip - layer["PWell.block"] - layer["NWell"] - digisub_gap
    nactiv = layer["Activ"] - (layer["pSD"] + layer["nSD.block"])
    pactiv = layer["Activ"] & layer["pSD"]
    return layer["Activ"], nactiv & pwell, pactiv & pwell


def disc(radius):
    # An inscribed polygon is used, so coverage is never overstated and the
    # distance found is an upper bound, within about a database unit.
    count = 32
    if radius > 1:
        count = max(count, math.ceil(math.pi / math.acos(1.0 - 1.0 / radius)))
    count = min(count, 4096)
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / count)),
                                round(radius * math.sin(2 * math.pi * k / count)))
                       for k in range(count)])


def grown(region, radius):
    """Every point within radius of region (Euclidean), as edge bands and discs."""
    out = db.Region()
    pen = disc(radius)
    for polygon in region.each_merged():
        out.insert(polygon)
        for edge in polygon.each_edge():
            dx, dy = edge.dx(), edge.dy()
            length = math.hypot(dx, dy)
            nx, ny = -dy / length * radius, dx / length * radius
            out.insert(db.Polygon([
                db.Point(round(edge.p1.x + nx), round(edge.p1.y + ny)),
                db.Point(round(edge.p2.x + nx), round(edge.p2.y + ny)),
                db.Point(round(edge.p2.x - nx), round(edge.p2.y - ny)),
                db.Point(round(edge.p1.x - nx), round(edge.p1.y - ny))]))
            out.insert(pen.moved(edge.p1.x, edge.p1.y))
    return out


def uncovered(active, ties, radius):
    near = ties.interacting(active.sized(radius))
    return active - grown(near, radius)


def largest_distance(active, ties, reach):
    """Largest distance in dbu from active to the nearest tie, and where it is.

    A bisection on coverage by the ties grown by a disc. Only the part left
    uncovered at the lower bound is carried on, which keeps later steps small.
    """
    low, high, rest = 0, reach, active
    while True:
        left = uncovered(rest, ties, high)
        if left.is_empty():
            break
        low, high, rest = high, 2 * high, left
    while high - low > 1:
        middle = (low + high) // 2
        left = uncovered(rest, ties, middle)
        if left.is_empty():
            high = middle
        else:
            low, rest = middle, left
    worst = next(iter(rest.each_merged())).bbox().center()
    return high, worst


def check_latchup(layout, cell):
    dbu = layout.dbu
    margin = Margin("LU.b", "Activ", "largest", LATCHUP_REACH)
    activ, nactive, ties = latchup_layers(layout, cell)
    if activ.is_empty():
        margin.runs = False
        margin.note = "no Activ drawn"
        return margin
    if nactive.is_empty():
        margin.note = "no N+ active outside NWell"
        return margin
    if ties.is_empty():
        margin.violated = True
        margin.note = "N+ active outside NWell and no substrate tie"
        return margin

    # Every point of N+ is held to the reach. The deck flags only an N+ shape
    # that lies wholly beyond it, so a pass here is a pass there.
    distance, worst = largest_distance(nactive, ties, round(LATCHUP_REACH / dbu))
    margin.value = distance * dbu
    margin.where = (worst.x * dbu, worst.y * dbu)
    margin.violated = distance > round(LATCHUP_REACH / dbu)
    return margin


# ---------------------------------------------------------------- wide-metal spacing


def check_spacing(layout, rule, metal, inductor):
    dbu = layout.dbu
    margin = Margin(rule.name, rule.layer, "least", rule.space)
    if metal.is_empty():
        margin.note = "not drawn"
        return margin

    # Wide parts as in the deck: an opening by half the width, so a line of
    # exactly the width is not wide. TM2.bR is not checked inside IND.
    half = round(rule.width / 2 / dbu)
    base = metal - inductor if rule.layer == "TopMetal2" else metal
    wide = base.sized(-half).sized(half)
    if wide.is_empty():
        margin.note = f"no line wider than {rule.width:.3f} um"
        return margin

    # Shielding is off because a wide line shields itself in klayout.db, so two
    # wide lines facing each other would go unseen. Pairs through a third shape
    # are farther apart than that shape's own pairs and never set the least.
    window = SEARCH_WINDOW * rule.space
    pairs = metal.separation_check(wide, round(window / dbu), False, db.Region.Euclidian,
                                   None, round((rule.run + 0.001) / dbu), None, False)
    if pairs.is_empty():
        margin.note = f"no neighbour closer than {window:.3f} um over a run above {rule.run:g} um"
        return margin
    closest = min(pairs.each(), key=lambda pair: pair.distance())
    center = closest.bbox().center()
    margin.value = closest.distance() * dbu
    margin.where = (center.x * dbu, center.y * dbu)
    margin.violated = closest.distance() < round(rule.space / dbu)
    return margin


def check_metals(layout, cell):
    metal = {name: flat_region(layout, cell, name) for name in METALS}
    if all(region.is_empty() for region in metal.values()):
        return [Margin("M*", "metal", "least", 0.0, runs=False,
                       note="none of " + ", ".join(METALS) + " drawn")]
    inductor = flat_region(layout, cell, "IND")
    return [check_spacing(layout, rule, metal[rule.layer], inductor)
            for rule in SPACING_RULES]


# ---------------------------------------------------------------- main


def measure(path, cell_name=DEFAULT_CELL):
    layout, cell = load(path, cell_name)
    return [check_latchup(layout, cell)] + check_metals(layout, cell)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=__doc__,
        epilog="Exit status 1 reports a violation, and 2 a check that could not run.")
    parser.add_argument("gds")
    parser.add_argument("--cell", default=DEFAULT_CELL)
    args = parser.parse_args(argv)

    try:
        margins = measure(args.gds, args.cell)
    except CannotRun as error:
        print(f"rule_margins: {error}", file=sys.stderr)
        return 2

    print(f"{args.cell} in {args.gds}")
    for margin in margins:
        print(margin.text())
    blocked = [m.rule for m in margins if not m.runs]
    violated = [m.rule for m in margins if m.violated]
    if blocked:
        print(f"rule_margins: cannot run {', '.join(blocked)}", file=sys.stderr)
        return 2
    if violated:
        print(f"rule_margins: {', '.join(violated)} violated", file=sys.stderr)
        return 1
    print("rule_margins: every rule met")
    return 0


if __name__ == "__main__":
    sys.exit(main())
