# ============================================================================
# routing.py                  floorplan, channel plan and summing-node rule
# ============================================================================
"""Unit cells, channels and header of the array as rectangles.

A channel holds the top-plate tracks on TopMetal1 between two VSS rails,
over a VSS Metal5 shield, with the bottom-plate tracks on Metal4 under it.
The rails are needed because Magic takes the fringe of a TopMetal1 edge
onto any Metal5 plate within its 8 um halo, and only a shape on the same
layer stops it; a Metal5 shield beside the plate does not. Unit jumpers on
TopMetal2 pass over the rails and over the tracks that they do not land on.
"""

from dataclasses import dataclass, field

from . import assignment as placement
from . import technology as tech
from .geometry import Layout, Shape

VSS = "vss"
MIM_CONTACT_LAYER = "TopMetal1"


def site_name(row, column):
    return f"s{row:02d}{column:02d}"


class RoutingRuleError(RuntimeError):
    """A summing-node wire crosses or runs beside an unshielded output or bottom-plate net."""


# ---------------------------------------------------------------- plan records


@dataclass
class Track:
    net: str
    layer: str
    x: float
    width: float
    y_top: float = None
    y_bottom: float = None


@dataclass
class Bus:
    net: str
    layer: str
    y: float
    width: float


@dataclass
class Channel:
    gap: int
    x_left: float
    x_right: float
    top_nets: list
    bottom_nets: list
    need_top: float
    need_bottom: float
    tracks: list = field(default_factory=list)
    bottom_tracks: list = field(default_factory=list)

    @property
    def width(self):
        return self.x_right - self.x_left

    @property
    def centre(self):
        return 0.5 * (self.x_left + self.x_right)


@dataclass
class Plan:
    template: object
    assignment: object
    layout: Layout
    channels: list
    positions: dict
    header_tracks: dict
    footprint: tuple
    header_shields: list = field(default_factory=list)

    def channel(self, gap):
        return next(c for c in self.channels if c.gap == gap)

    @property
    def width(self):
        return self.footprint[2] - self.footprint[0]

    @property
    def height(self):
        return self.footprint[3] - self.footprint[1]


# ---------------------------------------------------------------- helpers


def _centred(count, pitch):
    return [(k - 0.5 * (count - 1)) * pitch for k in range(count)]


def _ordered(nets, order):
    return [net for net in order if net in nets]


def _net_mirror(template):
    """Net of the other side for every net of a mirrored capacitor pair."""
    mirror = {}
    for capacitor in template.active:
        partner = template.capacitor(template.mirror(capacitor.name))
        mirror[capacitor.top] = partner.top
        mirror[capacitor.bottom] = partner.bottom
    return mirror


def _order_choices(order, mirror):
    """The template order and its reverse, where each keeps a channel pair symmetric.

    An order suits both channels of a mirror pair when reversing it and
    exchanging the sides gives it back, as for sp cfbp_top cfcp_top cfcn_top cfbn_top sn.
    """
    def symmetric(candidate):
        return [mirror.get(net, net) for net in reversed(candidate)] == candidate

    choices = [list(order), list(reversed(order))]
    return [c for c in choices if symmetric(c)] or [list(order)]


def _crossings(units, order):
    """Tracks that the jumpers of a channel's units have to pass over."""
    nets = _ordered({c.top for _, c, _, _ in units}, order)
    count = 0
    for _, capacitor, left_of_channel, _ in units:
        k = nets.index(capacitor.top)
        count += k if left_of_channel else len(nets) - 1 - k
    return count


def _top_pitch(wires):
    return max(wires["track"].width, wires["pad"].width) + wires["track"].space


def _top_need(template, count):
    wires, channels = template.wires, template.channels
    track = max(wires["track"].width, wires["pad"].width)
    need = 2.0 * channels["clearance"] + (count - 1) * _top_pitch(wires) + track
    if channels["rails"]:
        need += 2.0 * (wires["rail"].width + wires["rail"].space)
    else:
        need += 2.0 * wires["track"].space
    return need


def _bottom_need(template, count):
    wires, channels = template.wires, template.channels
    return (2.0 * channels["clearance"] + 2.0 * channels["shield_margin"]
            + (count - 1) * wires["bottom"].pitch + wires["bottom"].width)


def _square(layer, net, x, y, size, kind="pad"):
    return Shape(layer, net, x - size / 2.0, y - size / 2.0, x + size / 2.0, y + size / 2.0, "", kind)


# ---------------------------------------------------------------- plan


def plan(template, assignment=None):
    if assignment is None:
        assignment = placement.assign(template)
    wires, options, unit = template.wires, template.channels, template.unit
    track_wire, jumper, bus, pad = wires["track"], wires["jumper"], wires["bus"], wires["pad"]
    stub, bottom_wire, shield = wires["stub"], wires["bottom"], wires["shield"]
    drop = track_wire if track_wire.layer != bus.layer else jumper
    margin = options["shield_margin"]
    ring, rows, columns = template.dummy_ring, template.rows, template.columns
    full_rows, full_columns = rows + 2 * ring, columns + 2 * ring
    plate = unit["width"] + 2.0 * unit["plate_margin"]
    plate_height = unit["length"] + 2.0 * unit["plate_margin"]
    centre_column = columns // 2
    by_name = {c.name: c for c in template.capacitors}

    # attachments
    attached = {}
    for (row, column), name in sorted(_core_sites(assignment)):
        capacitor = by_name[name]
        if capacitor.role == "dummy":
            continue
        gap = placement.channel_of(template, column - ring)
        if gap is None:
            raise RoutingRuleError(f"site ({row}, {column}) holds {name} but borders no channel")
        left_of_channel = column - ring < gap
        outer = left_of_channel if gap <= centre_column else not left_of_channel
        attached.setdefault(gap, []).append(((row, column), capacitor, left_of_channel, outer))

    # track order of each channel pair, then widths equal across the pair
    orders = {}
    mirror = _net_mirror(template)
    for gap in options["gaps"]:
        if gap <= centre_column:
            units = attached.get(gap, [])
            orders[gap] = min(_order_choices(options["top_order"], mirror),
                              key=lambda order: _crossings(units, order))
            orders[columns - gap] = orders[gap]
    needs = {}
    for gap in options["gaps"]:
        units = attached.get(gap, [])
        tops = _ordered({c.top for _, c, _, _ in units}, orders[gap])
        bottoms = _ordered({c.bottom for _, c, _, _ in units}, options["bottom_order"])
        needs[gap] = (tops, bottoms, _top_need(template, max(len(tops), 1)),
                      _bottom_need(template, max(len(bottoms), 1)))
    widths = {}
    for gap, (_, _, top_need, bottom_need) in needs.items():
        mirror = needs[columns - gap]
        widths[gap] = max(top_need, bottom_need, mirror[2], mirror[3])

    # column and row centres
    x_centre = [0.0]
    for full in range(1, full_columns):
        spacing = widths.get(full - ring, unit["column_gap"])
        x_centre.append(x_centre[-1] + plate + spacing)
    shift = x_centre[ring + centre_column]
    x_centre = [x - shift for x in x_centre]
    pitch_y = plate_height + unit["row_gap"]
    y_centre = [((full_rows - 1) / 2.0 - full) * pitch_y for full in range(full_rows)]
    positions = {(r, c): (x_centre[c], y_centre[r])
                 for r in range(full_rows) for c in range(full_columns)}

    layout = Layout(capacitors=list(template.capacitors), sides=list(template.sides),
                    ranges=list(template.ranges),
                    unit_capacitance=template.unit_capacitance)

    # unit sites
    half_mim_x, half_mim_y = unit["width"] / 2.0, unit["length"] / 2.0
    half_plate_x, half_plate_y = plate / 2.0, plate_height / 2.0
    pad_x, pad_y = unit["pad_width"] / 2.0, unit["pad_height"] / 2.0
    band_centre = unit["band_offset"] + jumper.width / 2.0
    outer_site = {site: outer for units in attached.values() for site, _, _, outer in units}
    for (row, column), name in _all_sites(assignment):
        capacitor = by_name[name]
        xc, yc = positions[(row, column)]
        owner = site_name(row, column)
        if (row, column) in outer_site:
            pad_centre = yc + (band_centre if outer_site[(row, column)] else -band_centre)
        else:
            pad_centre = yc
        layout.add(
            Shape("Metal5", capacitor.bottom, xc - half_plate_x, yc - half_plate_y,
                  xc + half_plate_x, yc + half_plate_y, owner, "plate"),
            Shape("MIM", capacitor.top, xc - half_mim_x, yc - half_mim_y,
                  xc + half_mim_x, yc + half_mim_y, owner, "plate"),
            Shape(MIM_CONTACT_LAYER, capacitor.top, xc - pad_x, pad_centre - pad_y,
                  xc + pad_x, pad_centre + pad_y, owner, "plate"))

    # channels: shield floor, rails and track positions
    core_top = y_centre[ring] + half_plate_y
    header_top = y_centre[full_rows - 1] - half_plate_y - options["header_clearance"]
    channels = []
    top_pitch = _top_pitch(wires)
    for gap in options["gaps"]:
        tops, bottoms, top_need, bottom_need = needs[gap]
        left_full = gap - 1 + ring
        x_left = x_centre[left_full] + half_plate_x
        x_right = x_centre[left_full + 1] - half_plate_x
        channel = Channel(gap, x_left, x_right, tops, bottoms, top_need, bottom_need)
        for net, offset in zip(tops, _centred(len(tops), top_pitch)):
            channel.tracks.append(Track(net, track_wire.layer, channel.centre + offset,
                                        track_wire.width))
        for net, offset in zip(bottoms, _centred(len(bottoms), bottom_wire.pitch)):
            channel.bottom_tracks.append(Track(net, bottom_wire.layer, channel.centre + offset,
                                               bottom_wire.width))
        floor_left = x_left + options["clearance"]
        floor_right = x_right - options["clearance"]
        layout.add(Shape(shield.layer, VSS, floor_left, header_top, floor_right, core_top,
                         "", "shield"))
        if options["rails"]:
            rail = wires["rail"]
            layout.add(Shape(rail.layer, VSS, floor_left, header_top, floor_left + rail.width,
                             core_top, "", "shield"),
                       Shape(rail.layer, VSS, floor_right - rail.width, header_top, floor_right,
                             core_top, "", "shield"))
        channels.append(channel)

    # stubs from every attached unit to its tracks
    for channel in channels:
        top_track = {t.net: t for t in channel.tracks}
        bottom_track = {t.net: t for t in channel.bottom_tracks}
        for (row, column), capacitor, left_of_channel, outer in attached.get(channel.gap, []):
            xc, yc = positions[(row, column)]
            owner = site_name(row, column)
            direction = 1.0 if left_of_channel else -1.0
            cell_edge = xc + direction * (half_plate_x + unit["tab_length"])

            # top plate: jumper from the pad to the track, two bands so that jumpers never meet
            centre = yc + (band_centre if outer else -band_centre)
            band = (centre - jumper.width / 2.0, centre + jumper.width / 2.0)
            track = top_track[capacitor.top]
            start = xc + direction * (pad_x - jumper.width)
            end = track.x + direction * max(track.width, pad.width) / 2.0
            layout.add(_bar(jumper.layer, capacitor.top, start, cell_edge, band, owner, "stub"),
                       _bar(jumper.layer, capacitor.top, cell_edge, end, band, "", "stub"),
                       _square(pad.layer, capacitor.top, track.x, 0.5 * (band[0] + band[1]),
                               pad.width))
            track.y_top = band[1] if track.y_top is None else max(track.y_top, band[1])

            # bottom plate: Metal5 tab, then a stub under the bottom-plate tracks
            tab = (yc - half_plate_y, yc - half_plate_y + unit["tab_width"])
            layout.add(_bar("Metal5", capacitor.bottom, xc + direction * half_plate_x,
                            cell_edge, tab, owner, "tab"))
            low = yc - half_plate_y + (stub.pitch if outer else 0.0)
            stub_band = (low, low + stub.width)
            target = bottom_track[capacitor.bottom]
            via = cell_edge - direction * stub.width
            end = target.x + direction * target.width / 2.0
            layout.add(_bar(stub.layer, capacitor.bottom, via, cell_edge, stub_band, owner, "stub"),
                       _bar(stub.layer, capacitor.bottom, cell_edge, end, stub_band, "", "stub"))
            target.y_top = (stub_band[1] if target.y_top is None
                            else max(target.y_top, stub_band[1]))

    # header: top-plate buses, then bottom-plate buses below them
    tops_used = _ordered({t.net for c in channels for t in c.tracks}, options["header_order"])
    bottoms_used = _ordered({t.net for c in channels for t in c.bottom_tracks},
                            options["bottom_order"])
    drop_pitch = max(drop.width, pad.width) + drop.space
    exits_top = dict(zip(tops_used, _centred(len(tops_used), drop_pitch)))
    exits_bottom = dict(zip(bottoms_used, _centred(len(bottoms_used), bottom_wire.pitch)))
    header = {}
    y = header_top - bus.space - bus.width / 2.0
    for net in tops_used:
        xs = [t.x for c in channels for t in c.tracks if t.net == net] + [exits_top[net]]
        header[net] = Bus(net, bus.layer, y, bus.width)
        reach = max(drop.width, pad.width) / 2.0
        layout.add(Shape(bus.layer, net, min(xs) - reach, y - bus.width / 2.0,
                         max(xs) + reach, y + bus.width / 2.0, "", "header"))
        y -= bus.pitch
    y += bus.pitch - bus.width / 2.0 - bus.space - margin - stub.width / 2.0
    for net in bottoms_used:
        xs = [t.x for c in channels for t in c.bottom_tracks if t.net == net] + [exits_bottom[net]]
        header[net] = Bus(net, stub.layer, y, stub.width)
        layout.add(Shape(stub.layer, net, min(xs) - stub.width / 2.0, y - stub.width / 2.0,
                         max(xs) + stub.width / 2.0, y + stub.width / 2.0, "", "header"))
        y -= stub.pitch
    header_bottom = y + stub.pitch - stub.width / 2.0 - margin - bus.space

    # channel tracks down to their header bus
    for channel in channels:
        for track in channel.tracks:
            y = header[track.net].y
            if drop.layer == track.layer:
                track.y_bottom = y - max(track.width, pad.width) / 2.0
            else:
                track.y_bottom = header_top
                layout.add(Shape(drop.layer, track.net, track.x - drop.width / 2.0,
                                 y - drop.width / 2.0, track.x + drop.width / 2.0,
                                 header_top + drop.width, "", "track"))
            layout.add(Shape(track.layer, track.net, track.x - track.width / 2.0, track.y_bottom,
                             track.x + track.width / 2.0, track.y_top, "", "track"),
                       _square(pad.layer, track.net, track.x, y, pad.width))
        for track in channel.bottom_tracks:
            y = header[track.net].y
            track.y_bottom = y - track.width / 2.0
            layout.add(Shape(track.layer, track.net, track.x - track.width / 2.0, track.y_bottom,
                             track.x + track.width / 2.0, track.y_top, "", "track"))

    # exits leave downwards near the centre line
    for net, x in exits_top.items():
        y = header[net].y
        layout.add(Shape(drop.layer, net, x - drop.width / 2.0, header_bottom,
                         x + drop.width / 2.0, y + drop.width / 2.0, "", "exit"),
                   _square(pad.layer, net, x, y, pad.width))
    # A bottom-plate exit runs across its whole bus, so that a Via3 fits the overlap.
    for net, x in exits_bottom.items():
        layout.add(Shape(bottom_wire.layer, net, x - bottom_wire.width / 2.0, header_bottom,
                         x + bottom_wire.width / 2.0, header[net].y + stub.width / 2.0,
                         "", "exit"))

    # header shield under every bus and exit
    routed = [s for s in layout.shapes if s.kind in ("header", "exit", "track")]
    left, right = min(s.x0 for s in routed) - margin, max(s.x1 for s in routed) + margin
    pieces = [(header_bottom, header_top)]

    # A shield taller than the slit rule allows is cut in two between two
    # top-plate buses that are not summing nodes, so that no output or range
    # bottom plate runs beside a summing node over the cut.
    if header_top - header_bottom > tech.SLIT_FREE_WIDTH:
        gap = 2.0 * tech.WIDE_SPACE
        protected = template.rules["protected"]
        cuts = [0.5 * (header[upper].y + header[lower].y)
                for upper, lower in zip(tops_used, tops_used[1:])
                if upper not in protected and lower not in protected]
        if not cuts:
            raise RoutingRuleError("the header shield needs a cut, and no two top-plate "
                                   "buses without a summing node lie side by side")
        cut = min(cuts, key=lambda y: max(header_top - y, y - header_bottom))
        if max(header_top - cut, cut - header_bottom) - gap / 2.0 > tech.SLIT_FREE_WIDTH:
            raise RoutingRuleError(f"the header shield is {header_top - header_bottom:.1f} um "
                                   f"tall, too tall for one cut under the slit limit")
        pieces = [(header_bottom, cut - gap / 2.0), (cut + gap / 2.0, header_top)]
    header_shields = [Shape(shield.layer, VSS, left, low, right, high, "", "shield")
                      for low, high in pieces]
    layout.add(*header_shields)

    plan_record = Plan(template, assignment, layout, channels, positions, header,
                       layout.bounding_box(), header_shields)
    check_summing_node_rule(plan_record)
    return plan_record


def _bar(layer, net, x_start, x_end, band, owner, kind):
    return Shape(layer, net, min(x_start, x_end), band[0], max(x_start, x_end), band[1], owner, kind)


def _core_sites(assignment):
    ring, template = assignment.ring, assignment.template
    for r in range(ring, ring + template.rows):
        for c in range(ring, ring + template.columns):
            yield (r, c), assignment.grid[r, c]


def _all_sites(assignment):
    rows, columns = assignment.grid.shape
    for r in range(rows):
        for c in range(columns):
            yield (r, c), assignment.grid[r, c]


# ---------------------------------------------------------------- summing-node rule


def _covered(region, shields):
    """True when the union of shield rectangles covers the region completely."""
    x0, y0, x1, y1 = region
    if x1 <= x0 or y1 <= y0:
        return True
    clipped = [(max(s.x0, x0), max(s.y0, y0), min(s.x1, x1), min(s.y1, y1)) for s in shields]
    clipped = [c for c in clipped if c[2] > c[0] and c[3] > c[1]]
    xs = sorted({x0, x1, *[c[0] for c in clipped], *[c[2] for c in clipped]})
    ys = sorted({y0, y1, *[c[1] for c in clipped], *[c[3] for c in clipped]})
    for a, b in zip(xs, xs[1:]):
        for c, d in zip(ys, ys[1:]):
            mx, my = 0.5 * (a + b), 0.5 * (c + d)
            if not any(s[0] <= mx <= s[2] and s[1] <= my <= s[3] for s in clipped):
                return False
    return True


def _facing(first, second):
    """Axis of separation, gap, common run and the region between two rectangles, or None."""
    run_y = min(first.y1, second.y1) - max(first.y0, second.y0)
    run_x = min(first.x1, second.x1) - max(first.x0, second.x0)
    if run_y > 0 and run_x <= 0:
        low, high = (first, second) if first.x1 <= second.x0 else (second, first)
        return ("x", high.x0 - low.x1, run_y,
                (low.x1, max(first.y0, second.y0), high.x0, min(first.y1, second.y1)))
    if run_x > 0 and run_y <= 0:
        low, high = (first, second) if first.y1 <= second.y0 else (second, first)
        return ("y", high.y0 - low.y1, run_x,
                (max(first.x0, second.x0), low.y1, min(first.x1, second.x1), high.y0))
    return None


def violations(layout, rules):
    """Summing-node wires that cross or run beside a forbidden net without a shield.

    Only wires outside the unit cells are judged. A crossing is shielded when
    VSS shapes on layers between the two cover the whole overlap. A parallel
    run longer than beside_run at a gap below beside_gap is shielded when a
    VSS shape on the wire's own layer fills the gap along the whole run, or
    when VSS shapes on a layer between the two cover the other net's shape
    over that run.
    """
    protected = [s for s in layout.shapes if s.net in rules["protected"] and s.is_route]
    forbidden = [s for s in layout.shapes if s.net in rules["forbidden"]]
    shields = {}
    for s in layout.shapes:
        if s.net == VSS:
            shields.setdefault(s.layer, []).append(s)
    found = []
    for wire in protected:
        for other in forbidden:
            between = tech.layers_between(wire.layer, other.layer)
            cover = [s for layer in between for s in shields.get(layer, [])]
            overlap = (max(wire.x0, other.x0), max(wire.y0, other.y0),
                       min(wire.x1, other.x1), min(wire.y1, other.y1))
            if overlap[2] > overlap[0] and overlap[3] > overlap[1]:
                if wire.layer == other.layer or not _covered(overlap, cover):
                    found.append(("crosses", wire, other))
                continue
            facing = _facing(wire, other)
            if facing is None:
                continue
            axis, gap, run, region = facing
            if gap >= rules["beside_gap"] or run <= rules["beside_run"]:
                continue
            guard = shields.get(wire.layer, [])
            if _unshielded_run(axis, wire, other, region, guard, cover) > rules["beside_run"]:
                found.append(("runs beside", wire, other))
    return found


def _intervals_cover(low, high, intervals):
    reach = low
    for start, end in sorted(intervals):
        if start > reach + 1e-9:
            return False
        reach = max(reach, end)
        if reach >= high - 1e-9:
            return True
    return reach >= high - 1e-9


def _unshielded_run(axis, wire, other, region, guards, cover):
    """Length of the run where neither a guard fills the gap nor a shield spans both shapes.

    For axis "x" the two shapes sit side by side in x and the run is along y.
    A shield must reach across the wire, the gap and the other shape, because
    Magic takes the fringe of each edge onto whatever part of the other
    shape is left uncovered.
    """
    x0, y0, x1, y1 = region
    if axis == "x":
        start, stop, across = y0, y1, (x0, x1)
        span = lambda s: (s.y0, s.y1)
        width = lambda s: (s.x0, s.x1)
    else:
        start, stop, across = x0, x1, (y0, y1)
        span = lambda s: (s.x0, s.x1)
        width = lambda s: (s.y0, s.y1)
    both = (min(width(wire)[0], width(other)[0]), max(width(wire)[1], width(other)[1]))
    cuts = {start, stop}
    for s in list(guards) + list(cover):
        for value in span(s):
            if start < value < stop:
                cuts.add(value)
    cuts = sorted(cuts)
    open_length = 0.0
    for a, b in zip(cuts, cuts[1:]):
        middle = 0.5 * (a + b)
        here = lambda s: span(s)[0] <= middle <= span(s)[1]
        guarded = any(here(g) and width(g)[1] > across[0] and width(g)[0] < across[1]
                      for g in guards)
        shielded = bool(cover) and _intervals_cover(
            both[0], both[1], [width(c) for c in cover if here(c)])
        if not (guarded or shielded):
            open_length += b - a
    return open_length


def check_summing_node_rule(plan_record):
    found = violations(plan_record.layout, plan_record.template.rules)
    if found:
        lines = [f"{kind}: {w.net} on {w.layer} at ({w.x0:.2f}, {w.y0:.2f})-({w.x1:.2f}, "
                 f"{w.y1:.2f}) and {o.net} on {o.layer} at ({o.x0:.2f}, {o.y0:.2f})-"
                 f"({o.x1:.2f}, {o.y1:.2f})" for kind, w, o in found[:8]]
        more = f" and {len(found) - 8} more" if len(found) > 8 else ""
        raise RoutingRuleError("summing-node rule broken:\n  " + "\n  ".join(lines) + more)
