# ============================================================================
# geometry.py                 rectangles, nets and capacitors of an array layout
# ============================================================================

from dataclasses import dataclass, field

from . import technology


@dataclass(frozen=True)
class Shape:
    """One rectangle in um. owner names the unit site for unit-internal shapes."""

    layer: str
    net: str
    x0: float
    y0: float
    x1: float
    y1: float
    owner: str = ""
    kind: str = "wire"

    def __post_init__(self):
        technology.check_layer(self.layer)
        if not (self.x1 > self.x0 and self.y1 > self.y0):
            raise ValueError(f"empty rectangle on {self.layer} for net {self.net}: "
                             f"({self.x0}, {self.y0}) to ({self.x1}, {self.y1})")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def is_route(self):
        return self.owner == ""


@dataclass(frozen=True)
class Capacitor:
    """A logical capacitor: units of the array wired between two nets.

    A range capacitor joins the loop in the ranges that joins names.
    """

    name: str
    top: str
    bottom: str
    units: int
    role: str
    side: str = ""
    joins: tuple = ()


@dataclass(frozen=True)
class Range:
    name: str
    gain: int


@dataclass(frozen=True)
class Side:
    name: str
    summing: str
    output: str


@dataclass
class Layout:
    shapes: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    sides: list = field(default_factory=list)
    ranges: list = field(default_factory=list)
    unit_capacitance: float = 0.0    # fF

    def add(self, *shapes):
        self.shapes.extend(shapes)

    def nets(self):
        return sorted({shape.net for shape in self.shapes})

    def capacitor(self, name):
        for capacitor in self.capacitors:
            if capacitor.name == name:
                return capacitor
        raise KeyError(f"no capacitor named {name}")

    def side_capacitor(self, side, role):
        found = [c for c in self.capacitors if c.side == side and c.role == role]
        if len(found) != 1:
            raise KeyError(f"side {side} has {len(found)} capacitors of role {role}, expected 1")
        return found[0]

    def joined(self, side, range_name):
        """Range capacitors of a side that join the loop in a range."""
        return [c for c in self.capacitors
                if c.side == side and c.role == "range" and range_name in c.joins]

    def bounding_box(self):
        return (min(s.x0 for s in self.shapes), min(s.y0 for s in self.shapes),
                max(s.x1 for s in self.shapes), max(s.y1 for s in self.shapes))


# ---------------------------------------------------------------- hand-drawn layouts


class LayoutFileError(ValueError):
    """A layout file is missing, unreadable or incomplete."""


def load_layout(path):
    """Read a hand-drawn layout: sides, capacitors, unit sites and shapes.

    Every [[site]] becomes a square Metal5 bottom plate on its capacitor's
    bottom net, so that swapping the capacitors of two sites moves their
    plates' nets as the array assignment would.
    """
    import tomllib
    from pathlib import Path

    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise LayoutFileError(f"layout file not found: {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise LayoutFileError(f"{path}: not valid TOML ({error})") from None

    def need(table, key, where):
        if key not in table:
            raise LayoutFileError(f"{path}: {where} has no {key}")
        return table[key]

    unit = need(data, "unit", "the file")
    width, length = float(need(unit, "width", "[unit]")), float(need(unit, "length", "[unit]"))
    plate = float(unit.get("plate", width + 1.2))
    capacitance = (float(need(unit, "area_cap", "[unit]")) * width * length
                   + float(need(unit, "edge_cap", "[unit]")) * 2.0 * (width + length))
    layout = Layout(unit_capacitance=capacitance)
    for entry in need(data, "side", "the file"):
        layout.sides.append(Side(need(entry, "name", "[[side]]"), need(entry, "summing", "[[side]]"),
                                 need(entry, "output", "[[side]]")))
    for entry in data.get("range", []):
        layout.ranges.append(Range(need(entry, "name", "[[range]]"),
                                   int(need(entry, "gain", "[[range]]"))))
    for entry in need(data, "capacitor", "the file"):
        layout.capacitors.append(Capacitor(need(entry, "name", "[[capacitor]]"),
                                           need(entry, "top", "[[capacitor]]"),
                                           need(entry, "bottom", "[[capacitor]]"),
                                           int(need(entry, "units", "[[capacitor]]")),
                                           need(entry, "role", "[[capacitor]]"),
                                           entry.get("side", ""),
                                           tuple(entry.get("joins", ()))))
    names = {c.name: c for c in layout.capacitors}
    for entry in data.get("site", []):
        name = need(entry, "capacitor", "[[site]]")
        if name not in names:
            raise LayoutFileError(f"{path}: site {entry.get('name')} names unknown capacitor {name}")
        x, y = float(need(entry, "x", "[[site]]")), float(need(entry, "y", "[[site]]"))
        layout.add(Shape("Metal5", names[name].bottom, x, y, x + plate, y + plate,
                         need(entry, "name", "[[site]]"), "plate"))
    for entry in data.get("shape", []):
        try:
            layout.add(Shape(entry["layer"], entry["net"], float(entry["x0"]), float(entry["y0"]),
                             float(entry["x1"]), float(entry["y1"]), entry.get("owner", ""),
                             entry.get("kind", "wire")))
        except KeyError as missing:
            raise LayoutFileError(f"{path}: a [[shape]] has no {missing}") from None
        except ValueError as error:
            raise LayoutFileError(f"{path}: {error}") from None
    if not layout.shapes:
        raise LayoutFileError(f"{path}: no sites or shapes")
    return layout


def swap_sites(path_or_layout, first, second):
    """The same layout with the capacitors of two sites exchanged."""
    layout = path_or_layout if isinstance(path_or_layout, Layout) else load_layout(path_or_layout)
    plates = {s.owner: s for s in layout.shapes if s.kind == "plate" and s.owner}
    if first not in plates or second not in plates:
        raise KeyError(f"no sites {first} and {second}")
    a, b = plates[first], plates[second]
    swapped = Layout(capacitors=list(layout.capacitors), sides=list(layout.sides),
                     ranges=list(layout.ranges), unit_capacitance=layout.unit_capacitance)
    for shape in layout.shapes:
        if shape is a:
            shape = Shape(a.layer, b.net, a.x0, a.y0, a.x1, a.y1, a.owner, a.kind)
        elif shape is b:
            shape = Shape(b.layer, a.net, b.x0, b.y0, b.x1, b.y1, b.owner, b.kind)
        swapped.add(shape)
    return swapped
