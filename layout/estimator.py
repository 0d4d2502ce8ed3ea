# ============================================================================
# estimator.py                routing capacitance of an array layout
# ============================================================================
"""Wire capacitance of every net to substrate and of every net pair.

The model follows Magic's extraction on the SG13G2 rules: area overlap to
the nearest conductor below, sidewall coupling to the nearest shape on the
same layer as cap * length / (space + offset), and edge fringe onto other
layers as coefficient * length * (2/pi) * (atan(m * far) - atan(m * near))
inside the side halo, where m is FRINGE_MULT times the area coefficient of
the layer pair. A shape on a layer between the two blocks the fringe where it
covers the path. A metal over the NWell couples to the well's net and not to
the substrate, as Magic has it. The layout is cut into a grid at every
rectangle edge, so areas and distances are exact for Manhattan geometry.
"""

from dataclasses import dataclass

import numpy as np

from . import technology as tech

# ---------------------------------------------------------------- errors


class ShortError(ValueError):
    """Two different nets touch or overlap on one layer."""


# ---------------------------------------------------------------- result


@dataclass
class Extraction:
    nets: list
    ground: np.ndarray        # aF to vss, including couplings to ground nets
    coupling: np.ndarray      # aF, symmetric, zero diagonal, ground nets removed

    def index(self, net):
        try:
            return self.nets.index(net)
        except ValueError:
            return None

    def to_ground(self, net):
        position = self.index(net)
        return 0.0 if position is None else float(self.ground[position])

    def between(self, first, second):
        if first == second:
            return 0.0
        a, b = self.index(first), self.index(second)
        if a is None or b is None:
            return 0.0
        return float(self.coupling[a, b])

    def total(self, net):
        position = self.index(net)
        if position is None:
            return 0.0
        return float(self.ground[position] + self.coupling[position].sum())

    def pairs(self, threshold=0.0):
        found = []
        for a in range(len(self.nets)):
            for b in range(a + 1, len(self.nets)):
                if self.coupling[a, b] > threshold:
                    found.append((self.nets[a], self.nets[b], float(self.coupling[a, b])))
        return found


# ---------------------------------------------------------------- grid


def _nanometres(value):
    return int(round(value * 1000.0))


class _Grid:
    def __init__(self, shapes):
        xs = sorted({_nanometres(v) for s in shapes for v in (s.x0, s.x1)})
        ys = sorted({_nanometres(v) for s in shapes for v in (s.y0, s.y1)})
        self.x = np.array(xs, dtype=float) / 1000.0
        self.y = np.array(ys, dtype=float) / 1000.0
        self.x_index = {v: i for i, v in enumerate(xs)}
        self.y_index = {v: j for j, v in enumerate(ys)}
        self.shape = (len(ys) - 1, len(xs) - 1)

    def span(self, shape):
        return (self.y_index[_nanometres(shape.y0)], self.y_index[_nanometres(shape.y1)],
                self.x_index[_nanometres(shape.x0)], self.x_index[_nanometres(shape.x1)])


def _paint(shapes, nets, grid):
    occupancy = {}
    for shape in shapes:
        plane = occupancy.setdefault(shape.layer, np.full(grid.shape, -1, dtype=np.int32))
        j0, j1, i0, i1 = grid.span(shape)
        block = plane[j0:j1, i0:i1]
        number = nets[shape.net]
        clash = (block >= 0) & (block != number)
        if clash.any():
            other = list(nets)[int(block[clash][0])]
            raise ShortError(f"{shape.net} overlaps {other} on {shape.layer} near "
                             f"({shape.x0:.3f}, {shape.y0:.3f})")
        block[...] = number
    return occupancy


# ---------------------------------------------------------------- area and overlap


def _area_terms(occupancy, area, ground, pairs):
    present = [name for name in tech.LAYERS if name in occupancy]
    for upper in present:
        if upper in tech.DEVICE_LAYERS:
            continue
        top = occupancy[upper]
        open_cells = top >= 0
        for lower in reversed(present[:present.index(upper)]):
            below = occupancy[lower]
            hit = open_cells & (below >= 0)
            if not hit.any():
                continue
            coefficient = tech.overlap_area(upper, lower)
            if coefficient is not None:
                a, b = top[hit], below[hit]
                differ = a != b
                np.add.at(pairs, (a[differ], b[differ]), coefficient * area[hit][differ])
            open_cells &= ~hit
        area_cap = tech.SUBSTRATE[upper][0]
        np.add.at(ground, top[open_cells], area_cap * area[open_cells])


# ---------------------------------------------------------------- edges


def _edge_terms(occupancy, position, length, ground, pairs, halo):
    """Edges facing increasing column index of the arrays in occupancy."""
    present = [name for name in tech.LAYERS if name in occupancy]
    rows, columns = next(iter(occupancy.values())).shape
    for layer in present:
        if layer in tech.DEVICE_LAYERS:
            continue
        plane = occupancy[layer]
        ahead = np.full_like(plane, -1)
        ahead[:, :-1] = plane[:, 1:]
        is_edge = (plane >= 0) & (ahead != plane)
        for other in tech.SAME_PLANE.get(layer, ()):
            if other in occupancy:
                beside = np.full_like(plane, -1)
                beside[:, :-1] = occupancy[other][:, 1:]
                is_edge &= beside < 0
        touching = is_edge & (ahead >= 0)
        if touching.any():
            j, i = np.argwhere(touching)[0]
            raise ShortError(f"two nets touch on {layer} at grid cell ({j}, {i})")
        rows_e, columns_e = np.nonzero(is_edge)
        if rows_e.size == 0:
            continue
        net = plane[rows_e, columns_e]
        edge_at = position[columns_e + 1]
        edge_length = length[rows_e]
        limit = np.full(net.size, halo)
        alive = np.ones(net.size, dtype=bool)
        blocked = np.zeros(net.size, dtype=bool)
        substrate_mult = tech.FRINGE_MULT * tech.SUBSTRATE[layer][0]
        substrate_keep = np.ones(net.size)
        side_cap, side_offset = tech.SIDEWALL[layer]
        others = [name for name in present if name != layer and tech.fringe(layer, name)]
        # Layers below, the nearest first. Only a visible one that takes fringe
        # from this layer draws it from the substrate: the MIM shields the plate
        # under it and takes none.
        lower_layers = [name for name in reversed(present)
                        if tech.LEVEL[name] < tech.LEVEL[layer]
                        and name not in tech.SAME_PLANE.get(layer, ())]

        step = 1
        while alive.any():
            cell = columns_e + step
            alive &= cell < columns
            cell = np.minimum(cell, columns - 1)
            near = position[cell] - edge_at
            alive &= near < limit
            if not alive.any():
                break

            # same-layer neighbour
            neighbour = plane[rows_e, cell]
            hit = alive & (neighbour >= 0)
            if hit.any():
                coupled = hit & (neighbour != net)
                np.add.at(pairs, (net[coupled], neighbour[coupled]),
                          0.5 * side_cap * edge_length[coupled]
                          / (near[coupled] + side_offset))
                limit[hit] = near[hit]
                blocked |= hit
                alive &= ~hit
            far = np.minimum(position[cell + 1] - edge_at, limit)

            # fringe onto other layers
            for other in others:
                target = occupancy[other][rows_e, cell]
                candidate = alive & (target >= 0) & (target != net)
                for between in tech.layers_between(layer, other):
                    if between in occupancy:
                        candidate &= occupancy[between][rows_e, cell] < 0
                if not candidate.any():
                    continue
                coefficient, mult = tech.fringe(layer, other)
                fraction = tech.FRINGE_SCALE * (np.arctan(mult * far[candidate])
                                                - np.arctan(mult * near[candidate]))
                np.add.at(pairs, (net[candidate], target[candidate]),
                          coefficient * edge_length[candidate] * fraction)

            # substrate fringe taken by shapes below
            covered = np.zeros(net.size, dtype=bool)
            shielded = np.zeros(net.size, dtype=bool)
            for lower in lower_layers:
                here = occupancy[lower][rows_e, cell] >= 0
                if tech.fringe(layer, lower):
                    covered |= here & ~shielded
                shielded |= here
            covered &= alive
            if covered.any():
                substrate_keep[covered] -= tech.FRINGE_SCALE * (
                    np.arctan(substrate_mult * far[covered])
                    - np.arctan(substrate_mult * near[covered]))
            step += 1

        substrate_keep[blocked] -= 1.0 - tech.FRINGE_SCALE * np.arctan(substrate_mult * limit[blocked])
        perimeter = tech.SUBSTRATE[layer][1]
        np.add.at(ground, net, perimeter * edge_length * np.clip(substrate_keep, 0.0, None))


# ---------------------------------------------------------------- extraction


def extract(shapes, halo=tech.SIDE_HALO):
    """Capacitance in aF of every net to ground and of every net pair."""
    shapes = list(shapes)
    if not shapes:
        raise ValueError("no shapes to extract")
    names = sorted({s.net for s in shapes})
    nets = {name: k for k, name in enumerate(names)}
    grid = _Grid(shapes)
    occupancy = _paint(shapes, nets, grid)
    for name in tech.LAYERS:
        occupancy.setdefault(name, np.full(grid.shape, -1, dtype=np.int32))

    count = len(names)
    ground = np.zeros(count)
    pairs = np.zeros((count, count))
    dx, dy = np.diff(grid.x), np.diff(grid.y)
    _area_terms(occupancy, np.outer(dy, dx), ground, pairs)

    # four edge directions: +x, -x, +y, -y
    views = [
        ({k: v for k, v in occupancy.items()}, grid.x, dy),
        ({k: v[:, ::-1] for k, v in occupancy.items()}, -grid.x[::-1], dy),
        ({k: v.T for k, v in occupancy.items()}, grid.y, dx),
        ({k: v.T[:, ::-1] for k, v in occupancy.items()}, -grid.y[::-1], dx),
    ]
    for planes, position, length in views:
        planes = {k: np.ascontiguousarray(v) for k, v in planes.items() if (v >= 0).any()}
        _edge_terms(planes, position, length, ground, pairs, halo)

    coupling = pairs + pairs.T
    np.fill_diagonal(coupling, 0.0)
    keep = [k for k, name in enumerate(names) if name not in tech.GROUND_NETS]
    grounded = [k for k, name in enumerate(names) if name in tech.GROUND_NETS]
    total_ground = ground + coupling[:, grounded].sum(axis=1)
    return Extraction(nets=[names[k] for k in keep],
                      ground=total_ground[keep],
                      coupling=coupling[np.ix_(keep, keep)])


# ---------------------------------------------------------------- effective capacitors


@dataclass
class SideResult:
    """Unit and effective capacitors of one side in fF, by range name."""

    side: str
    ranges: list              # range names, highest gain first
    cs: float
    cf: dict                  # unit feedback capacitance in each range
    cs_eff: dict
    cf_eff: dict
    wire_load: dict           # summing node and joined top plates to everything else

    def ratio(self, name):
        return self.cs_eff[name] / self.cf_eff[name]

    def ideal(self, name):
        return self.cs / self.cf[name]

    def error_pct(self, name):
        return 100.0 * (self.ratio(name) / self.ideal(name) - 1.0)


def _joined_nets(layout, side, name):
    """Top and bottom nets that act as a side's summing node and output in a range."""
    joined = layout.joined(side.name, name)
    return [side.summing] + [c.top for c in joined], [side.output] + [c.bottom for c in joined]


def effective(extraction, layout):
    """Effective CS and CF of each side in fF, with couplings from the extraction.

    In each range the summing node takes in the top plates of the range
    capacitors that join it and the output their bottom plates, while the
    parked plates sit on fixed levels. A coupling from the joined tops to
    the own side's outputs adds to CF and one to the other side's subtracts,
    and CS is found the same way from the sampling bottom plates.
    """
    if len(layout.sides) != 2:
        raise ValueError(f"expected two sides, found {len(layout.sides)}")
    if not layout.ranges:
        raise ValueError("the layout names no ranges")

    def c(first, second):
        return extraction.between(first, second) / 1000.0

    unit = layout.unit_capacitance
    results = []
    for side, other in (layout.sides, layout.sides[::-1]):
        sampling = layout.side_capacitor(side.name, "sampling")
        sampling_other = layout.side_capacitor(other.name, "sampling")
        feedback = layout.side_capacitor(side.name, "feedback")
        if feedback.bottom != side.output or feedback.top != side.summing:
            raise ValueError(f"{feedback.name} must sit between {side.summing} and {side.output}")

        names, cf, cs_eff, cf_eff, load = [], {}, {}, {}, {}
        for range_entry in layout.ranges:
            name = range_entry.name
            tops, outputs = _joined_nets(layout, side, name)
            _, outputs_other = _joined_nets(layout, other, name)
            units = feedback.units + sum(joined.units for joined in layout.joined(side.name, name))
            names.append(name)
            cf[name] = units * unit
            cf_eff[name] = cf[name] + sum(c(top, out) for top in tops for out in outputs) \
                - sum(c(top, out) for top in tops for out in outputs_other)
            cs_eff[name] = sampling.units * unit \
                + sum(c(top, sampling.bottom) - c(top, sampling_other.bottom) for top in tops)
            inner = sum(c(a, b) for k, a in enumerate(tops) for b in tops[k + 1:])
            load[name] = sum(extraction.total(top) for top in tops) / 1000.0 - 2.0 * inner
        results.append(SideResult(side.name, names, sampling.units * unit, cf, cs_eff, cf_eff,
                                  load))
    return results


def differential(results, name):
    """Ratio of a range for a differential drive, the sum of both sides' CS over their CF,
    and its error in % against the unit ratio."""
    ratio = sum(r.cs_eff[name] for r in results) / sum(r.cf_eff[name] for r in results)
    ideal = sum(r.cs for r in results) / sum(r.cf[name] for r in results)
    return ratio, 100.0 * (ratio / ideal - 1.0)


# ---------------------------------------------------------------- clocked lines


def summing_couplings(extraction, nets, summing):
    """Coupling in aF of each net onto the two summing nodes, as (net, first, second).

    A net that the extraction does not hold is an error rather than a zero.
    """
    if len(summing) != 2:
        raise ValueError(f"expected two summing nodes, got {len(summing)}")
    missing = [net for net in list(summing) + list(nets) if extraction.index(net) is None]
    if missing:
        raise ValueError(f"not in the extraction: {', '.join(missing)}")
    first, second = summing
    return [(net, extraction.between(net, first), extraction.between(net, second))
            for net in nets]


def unbalanced(couplings, limit):
    """The rows of summing_couplings whose two couplings differ by more than limit aF,
    worst first."""
    found = [row for row in couplings if abs(row[1] - row[2]) > limit]
    return sorted(found, key=lambda row: -abs(row[1] - row[2]))


# ---------------------------------------------------------------- report


def report(extraction, layout, results, threshold=0.01):
    lines = []
    lines.append("Net capacitance to vss (fF)")
    lines.append(f"  {'net':<12}{'to vss':>10}{'total':>10}")
    for net in extraction.nets:
        lines.append(f"  {net:<12}{extraction.to_ground(net) / 1000:>10.3f}"
                     f"{extraction.total(net) / 1000:>10.3f}")
    lines.append("")
    lines.append(f"Net pair coupling above {threshold * 1000:.0f} aF (aF)")
    for first, second, value in extraction.pairs(threshold * 1000):
        lines.append(f"  {first:<12}{second:<12}{value:>10.2f}")
    lines.append("")
    lines.append("Effective capacitors (fF) and ratios")
    lines.append(f"  {'side':<6}{'range':<7}{'CS_eff':>10}{'CF_eff':>10}{'ratio':>10}"
                 f"{'error %':>10}{'load':>9}")
    for r in results:
        for name in r.ranges:
            lines.append(f"  {r.side:<6}{name:<7}{r.cs_eff[name]:>10.4f}{r.cf_eff[name]:>10.4f}"
                         f"{r.ratio(name):>10.5f}{r.error_pct(name):>10.4f}"
                         f"{r.wire_load[name]:>9.2f}")
    return "\n".join(lines)


def unit_coupling(layout, owner):
    """Top-to-bottom coupling in aF of one unit cell's own wiring, drawn alone."""
    shapes = [s for s in layout.shapes if s.owner == owner]
    if not shapes:
        raise KeyError(f"no unit cell {owner}")
    top = next(s.net for s in shapes if s.layer == "MIM")
    bottom = next(s.net for s in shapes if s.layer == "Metal5" and s.kind == "plate")
    return extract(shapes).between(top, bottom)
