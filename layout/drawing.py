# ============================================================================
# drawing.py                  rectangles, kit devices and GDS output
# ============================================================================
"""Shared drawing primitives of the segrid layouts.

Each block's script builds a Drawing of plain rectangles, kit PCell
placements, taps and port labels in um, and render() writes it to a GDS
cell. Only render() needs the klayout binary, which holds the kit's PCells:
KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r SCRIPT
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from layout import technology

GRID = 0.005

# ---------------------------------------------------------------- layers

GDS = {name: technology.GDS_LAYERS[name] for name in (
    "Activ", "GatPoly", "Cont", "Metal1", "Metal2", "pSD",
    "Via1", "Via2", "Metal3", "NWell", "MIM", "ThickGateOx",
    "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1",
    "Vmim", "TopVia2", "TopMetal2",
)}
PIN_DATATYPE = 2

#               cut size
CUT = {
    "Cont":    0.16,
    "Via1":    0.19,
    "Via2":    0.19,
    "Via3":    0.19,
    "Via4":    0.19,
    "TopVia1": 0.42,
    "Vmim":    0.42,
    "TopVia2": 0.90,
}

#                          um
WIRE = 0.30              # Metal2 to Metal4 lines and their via pads
TM1_WIDTH = 1.64         # TopMetal1 lines and pads (TM1.a)


@dataclass(frozen=True)
class Rect:
    layer: str
    net: str
    x0: float
    y0: float
    x1: float
    y1: float


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    cell: str
    width: float
    length: float
    fingers: int

    @property
    def finger_width(self):
        return self.width / self.fingers

    @property
    def pitch(self):
        return 0.38 + self.length

    @property
    def active_width(self):
        return self.fingers * self.pitch + 0.30

    def strips(self):
        """Source and drain strip centres from the active's left edge, with their nets.

        The PCell puts the drain on the first strip for one finger and on the
        shared middle strip for two.
        """
        first, second = ((self.drain, self.source) if self.fingers % 2
                         else (self.source, self.drain))
        return [(0.15 + k * self.pitch, first if k % 2 == 0 else second)
                for k in range(self.fingers + 1)]

    def poly_span(self):
        return (0.34, 0.34 + (self.fingers - 1) * self.pitch + self.length)

    def params(self):
        return {"w": f"{self.width:g}u", "l": f"{self.length:g}u", "ng": str(self.fingers)}

    def body(self, x, y):
        """The PCell's conductors at (x, y) as the extraction sees them.

        Source and drain diffusion lie between the gates, each gate is poly
        0.18 um beyond the active at both ends, and each strip is Metal1 over
        the full finger. A PMOS carries its own NWell 0.62 um beyond the
        active.
        """
        height = self.finger_width
        gates = [(0.34 + k * self.pitch, 0.34 + k * self.pitch + self.length)
                 for k in range(self.fingers)]
        edges = [0.0] + [edge for gate in gates for edge in gate] + [self.active_width]
        rects = [box("Activ", net, x + edges[2 * k], y, x + edges[2 * k + 1], y + height)
                 for k, (_, net) in enumerate(self.strips())]
        rects += [box("GatPoly", self.gate, x + low, y - 0.18, x + high, y + height + 0.18)
                  for low, high in gates]
        rects += [box("Metal1", net, x + offset - 0.08, y, x + offset + 0.08, y + height)
                  for offset, net in self.strips()]
        if self.cell == "pmosHV":
            rects.append(box("NWell", self.bulk, x - 0.62, y - 0.62, x + self.active_width + 0.62,
                             y + height + 0.62))
        return rects


@dataclass(frozen=True)
class Placement:
    """A device at (x, y); mirrored about the x axis, its origin is the top of its active."""

    device: Device
    x: float
    y: float
    mirrored: bool = False


@dataclass
class Drawing:
    rects: list
    placements: list
    taps: list          # (cell, params, x, y)
    labels: list        # (layer, net, x, y)
    footprint: tuple
    shapes: list = field(default_factory=list)   # planned shapes drawn with the rects


def tap_body(cell, params, x, y, net):
    """An ntap1 or ptap1 PCell's conductors: its active, its Metal1 and an ntap's NWell."""
    width, length = (float(params[key].rstrip("u")) for key in ("w", "l"))
    rects = [box("Activ", net, x, y, x + width, y + length),
             box("Metal1", net, x + 0.16, y + 0.03, x + width - 0.16, y + length - 0.03)]
    if cell == "ntap1":
        rects.append(box("NWell", net, x - 0.24, y - 0.24, x + width + 0.24, y + length + 0.24))
    elif cell != "ptap1":
        raise ValueError(f"no body for tap cell {cell}")
    return rects


# ---------------------------------------------------------------- helpers


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def box(layer, net, x0, y0, x1, y1):
    return Rect(layer, net, snap(min(x0, x1)), snap(min(y0, y1)),
                snap(max(x0, x1)), snap(max(y0, y1)))


def square(layer, net, x, y, size):
    return box(layer, net, x - size / 2.0, y - size / 2.0, x + size / 2.0, y + size / 2.0)


def cut(layer, net, x, y):
    return square(layer, net, x, y, CUT[layer])


def overlap(first, second):
    x0, y0 = max(first.x0, second.x0), max(first.y0, second.y0)
    x1, y1 = min(first.x1, second.x1), min(first.y1, second.y1)
    return (x0, y0, x1, y1) if x1 > x0 and y1 > y0 else None


def stack(net, x, y, low, high):
    """Cuts and pads from metal `low` up to metal `high` at one point.

    The Metal2 to Metal4 pads are 0.5 um tall to meet the minimum area (Mn.d).
    """
    order = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
    vias = ("Via1", "Via2", "Via3", "Via4", "TopVia1")
    #                 width  height
    pads = {"Metal1":    (0.36, 0.29),
            "Metal2":    (WIRE, 0.50),
            "Metal3":    (WIRE, 0.50),
            "Metal4":    (WIRE, 0.50),
            "Metal5":    (0.62, 0.62),
            "TopMetal1": (TM1_WIDTH, TM1_WIDTH)}
    first, last = order.index(low), order.index(high)
    rects = []
    for layer in order[first:last + 1]:
        width, height = pads[layer]
        rects.append(box(layer, net, x - width / 2, y - height / 2, x + width / 2, y + height / 2))
    rects += [cut(vias[k], net, x, y) for k in range(first, last)]
    return rects




# ---------------------------------------------------------------- schematic devices


@dataclass(frozen=True)
class Capacitor:
    name: str
    top: str
    bottom: str
    width: float
    length: float


MOS_LINE = re.compile(r"^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\s+"
                      r"w=([\d.]+)u\s+l=([\d.]+)u(?:\s+ng=(\d+))?$", re.IGNORECASE)
CAP_LINE = re.compile(r"^(x\w+)\s+(\S+)\s+(\S+)\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u$",
                      re.IGNORECASE)


def read_devices(path, subckt):
    """MOS devices and MIM capacitors of one subcircuit, by instance name.

    Every line of the body must be a device of the two forms above (with an
    optional $ comment), a comment or blank, so that a device the drawing
    would miss stops the build.
    """
    devices, capacitors, inside, found = {}, {}, False, False
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("$", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        words = text.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == subckt:
            inside = found = True
            continue
        if not inside:
            continue
        if words[0] == ".ends":
            inside = False
            continue
        mos, cap = MOS_LINE.match(text), CAP_LINE.match(text)
        if mos:
            name, drain, gate, source, bulk, model, width, length, fingers = mos.groups()
            cell = "nmosHV" if model.lower() == "sg13_hv_nmos" else "pmosHV"
            devices[name] = Device(name, drain, gate, source, bulk, cell, float(width),
                                   float(length), int(fingers or 1))
        elif cap:
            name, top, bottom, width, length = cap.groups()
            capacitors[name] = Capacitor(name, top, bottom, float(width), float(length))
        else:
            raise ValueError(f"{path}:{number}: not a device line of {subckt}: {text}")
        if name in devices and name in capacitors:
            raise ValueError(f"{path}:{number}: {name} defined twice")
    if not found:
        raise ValueError(f"{path}: no subcircuit {subckt}")
    if inside:
        raise ValueError(f"{path}: {subckt} has no .ends")
    if not devices and not capacitors:
        raise ValueError(f"{path}: {subckt} has no devices")
    return devices, capacitors


def split(device, parts, suffix="_{}"):
    """A device cut into parts of equal fingers, the parallel pieces LVS merges back."""
    if device.fingers % parts:
        raise ValueError(f"{device.name}: {device.fingers} fingers do not split into {parts}")
    fingers = device.fingers // parts
    return [Device(device.name + suffix.format(k), device.drain, device.gate, device.source,
                   device.bulk, device.cell, device.finger_width * fingers, device.length,
                   fingers) for k in range(parts)]


# ---------------------------------------------------------------- KLayout


def render(layout, top, drawing, extra=()):
    """Rectangles, PCells, taps and port labels of a Drawing into the cell top.

    extra holds more objects with layer, x0, y0, x1 and y1 (a plan's shapes).
    """
    import klayout.db as db

    index = {name: layout.layer(*number) for name, number in GDS.items()}

    def um(value):
        return int(round(value * 1000))

    for rect in list(extra) + list(drawing.shapes) + list(drawing.rects):
        top.shapes(index[rect.layer]).insert(
            db.Box(um(snap(rect.x0)), um(snap(rect.y0)), um(snap(rect.x1)), um(snap(rect.y1))))

    # kit PCells, one call for each set of parameters
    cells = {}
    for placement in drawing.placements:
        device = placement.device
        key = (device.cell, tuple(sorted(device.params().items())))
        if key not in cells:
            cells[key] = layout.create_cell(device.cell, "SG13_dev", device.params())
            if cells[key] is None:
                raise RuntimeError(f"PCell {device.cell} of SG13_dev not found; "
                                   "is KLAYOUT_PATH set?")
        check_strips(cells[key], device, index["Metal1"])
        check_body(cells[key], device, index)
        top.insert(db.CellInstArray(cells[key].cell_index(),
                                    db.Trans(0, placement.mirrored, um(placement.x),
                                             um(placement.y))))
    for cell, params, x, y in drawing.taps:
        instance = layout.create_cell(cell, "SG13_dev", params)
        if instance is None:
            raise RuntimeError(f"PCell {cell} of SG13_dev not found")
        top.insert(db.CellInstArray(instance.cell_index(), db.Trans(um(x), um(y))))

    # port labels on the pin purpose that Magic reads as ports
    for layer, net, x, y in drawing.labels:
        number = GDS[layer][0]
        pin = layout.layer(number, PIN_DATATYPE)
        half = 150 if layer != "TopMetal1" else 820
        top.shapes(pin).insert(db.Box(um(x) - half, um(y) - half, um(x) + half, um(y) + half))
        top.shapes(pin).insert(db.Text(net, db.Trans(um(x), um(y))))


def new_layout(cell_name):
    """A KLayout layout of the kit's technology with one top cell."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout, layout.create_cell(cell_name)


def draw_block(cell_name, drawing, output):
    """A block's Drawing as the only top cell of a new GDS."""
    layout, top = new_layout(cell_name)
    render(layout, top, drawing)
    write(layout, output, drawing)


def write(layout, output, drawing):
    """Write the GDS and print its footprint and device count."""
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    width = drawing.footprint[2] - drawing.footprint[0]
    height = drawing.footprint[3] - drawing.footprint[1]
    print(f"{output}: {width:.2f} um x {height:.2f} um = {width * height:.0f} um2, "
          f"{len(drawing.placements)} devices")


def check_body(cell, device, index):
    """The PCell's active and gate poly must be where Device.body puts them."""
    import klayout.db as db

    def region(rects):
        return db.Region([db.Box(*(int(round(v * 1000)) for v in (r.x0, r.y0, r.x1, r.y1)))
                          for r in rects])

    body = device.body(0.0, 0.0)
    poly = region(r for r in body if r.layer == "GatPoly")
    channel = poly & region([box("Activ", "", 0.0, 0.0, device.active_width,
                                 device.finger_width)])
    for layer, expected in (("Activ", region(r for r in body if r.layer == "Activ") + channel),
                            ("GatPoly", poly)):
        drawn = db.Region(cell.begin_shapes_rec(index[layer]))
        if not (drawn.merged() ^ expected.merged()).is_empty():
            raise RuntimeError(f"{device.name}: the PCell's {layer} differs from the body "
                               f"that the extraction estimate takes")


def check_strips(cell, device, metal1):
    """The PCell's source and drain strips must be where the wiring expects them."""
    strips = set()
    iterator = cell.begin_shapes_rec(metal1)
    while not iterator.at_end():
        area = iterator.shape().bbox().transformed(iterator.trans())
        strips.add(round((area.left + area.right) / 2000.0, 3))
        iterator.next()
    expected = sorted(round(offset, 3) for offset, _ in device.strips())
    if sorted(strips) != expected:
        raise RuntimeError(f"{device.name}: PCell strips at {sorted(strips)}, "
                           f"wiring expects {expected}")
