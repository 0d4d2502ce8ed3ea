# ============================================================================
# assignment.py               dispersed common-centroid placement of unit capacitors
# ============================================================================
"""Assign every core site of the array to a logical capacitor.

The array is mirror-symmetric about its centre column with the two sides
exchanged, so a unit of CSP at column +k has a CSN unit at column -k in the
same row. Every capacitor's centroid lies on the array centre in both axes,
and the units are spread by an annealing search that penalises neighbours
of the same capacitor. A single-unit capacitor has no centroid of its own on
the centre; it is placed on the centre row so that it forms a mirror pair
about the centre with its partner.

Column positions depend on the channel widths, which follow from the
assignment. The x centroid is therefore made exact for any channel widths:
each column's position is written as counts of plates, plain gaps and each
channel it lies beyond, and these counts must cancel.
"""

from dataclasses import dataclass

import numpy as np

# ---------------------------------------------------------------- errors


class AssignmentError(RuntimeError):
    """No placement meets the centroid rules."""


# ---------------------------------------------------------------- result


@dataclass
class Assignment:
    template: object
    grid: np.ndarray          # names over the full array, ring included

    @property
    def ring(self):
        return self.template.dummy_ring

    def sites(self, name):
        rows, columns = np.nonzero(self.grid == name)
        return list(zip(rows.tolist(), columns.tolist()))

    def counts(self):
        names, counts = np.unique(self.grid, return_counts=True)
        return dict(zip(names.tolist(), counts.tolist()))

    def swapped(self, first, second):
        grid = self.grid.copy()
        grid[first], grid[second] = grid[second], grid[first]
        return Assignment(self.template, grid)

    def text(self):
        width = max(len(name) for name in self.grid.ravel())
        return "\n".join(" ".join(f"{name:<{width}}" for name in row) for row in self.grid)


# ---------------------------------------------------------------- column features


def _column_features(template):
    """Integer features of every right-half column position relative to the centre column."""
    centre = template.columns // 2
    gaps = [g for g in template.channels["gaps"] if g > centre]
    features = {}
    for column in range(centre + 1, template.columns):
        crossed = range(centre + 1, column + 1)
        plain = sum(1 for g in crossed if g not in gaps)
        features[column] = [column - centre, plain] + [1 if g in crossed else 0 for g in gaps]
    return features


def channel_of(template, column):
    """Channel gap that a core site attaches to, or None for the centre column."""
    gaps = template.channels["gaps"]
    centre = template.columns // 2
    if column == centre:
        return None
    left, right = column in gaps, column + 1 in gaps

    # both sides free: take the channel nearer the centre, which the mirror agrees with
    if left and right:
        return column + 1 if column < centre else column
    if left:
        return column
    if right:
        return column + 1
    return None


# ---------------------------------------------------------------- search


class _Problem:
    def __init__(self, template):
        self.template = template
        self.rows, self.columns = template.rows, template.columns
        self.centre_row, self.centre_column = self.rows // 2, self.columns // 2
        first_side = template.sides[0].name
        self.pairs = []
        for capacitor in template.active:
            if capacitor.side == first_side:
                self.pairs.append((capacitor, template.capacitor(template.mirror(capacitor.name))))
        self.cells = [(r, c) for r in range(self.rows)
                      for c in range(self.centre_column + 1, self.columns)]
        features = _column_features(template)
        self.features = np.array([features[c] for _, c in self.cells], dtype=np.int64)
        self.row_offset = np.array([r - self.centre_row for r, _ in self.cells], dtype=np.int64)
        self.on_centre_row = np.array([r == self.centre_row for r, _ in self.cells])
        self.right_index = np.array([r * self.columns + c for r, c in self.cells])
        self.left_index = np.array([r * self.columns + 2 * self.centre_column - c
                                    for r, c in self.cells])
        self.single = [k for k, (p, _) in enumerate(self.pairs) if p.units == 1]
        labels = []
        for k, (p, _) in enumerate(self.pairs):
            labels += [k] * p.units
        spare = len(self.cells) - len(labels)
        if spare < 0:
            raise AssignmentError(f"{2 * len(labels)} units need more than the "
                                  f"{2 * len(self.cells)} sites off the centre column")
        self.label_pool = labels + [-1] * spare
        centre_cells = int(self.on_centre_row.sum())
        if len(self.single) > centre_cells:
            raise AssignmentError(f"{len(self.single)} single-unit capacitors need the centre "
                                  f"row, which has {centre_cells} sites per half")

        # codes: 2k is the first side's capacitor of pair k, 2k + 1 its mirror
        self.names = [name for p, n in self.pairs for name in (p.name, n.name)]
        tops = list(dict.fromkeys(c.top for p, n in self.pairs for c in (p, n)))
        self.top_of_code = np.array([tops.index(c.top) for p, n in self.pairs for c in (p, n)])
        self.top_count = len(tops)
        channels = [channel_of(template, c) for _, c in self.cells]
        self.channel = np.array([-1 if g is None else g for g in channels])

        # label -1 (spare site) picks the last row of the one-hot table
        self.onehot = np.vstack([np.eye(len(self.pairs), dtype=np.int64),
                                 np.zeros((1, len(self.pairs)), dtype=np.int64)])
        self.multi = np.array([p.units > 1 for p, _ in self.pairs], dtype=np.int64)

        # neighbour pairs of the core: edges weigh 1, diagonals 0.5
        first, second, weight = [], [], []
        for r in range(self.rows):
            for c in range(self.columns):
                for dr, dc, w in ((0, 1, 1.0), (1, 0, 1.0), (1, 1, 0.5), (1, -1, 0.5)):
                    if 0 <= r + dr < self.rows and 0 <= c + dc < self.columns:
                        first.append(r * self.columns + c)
                        second.append((r + dr) * self.columns + c + dc)
                        weight.append(w)
        self.neighbour_first = np.array(first)
        self.neighbour_second = np.array(second)
        self.neighbour_weight = np.array(weight)

    def codes(self, labels, bits):
        used = labels >= 0
        flip = bits < 0
        right = 2 * labels + flip
        left = 2 * labels + ~flip
        right[~used] = -1
        left[~used] = -1
        return right, left, used

    def core_codes(self, labels, bits, codes=None):
        right, left, _ = codes or self.codes(labels, bits)
        core = np.full(self.rows * self.columns, -1, dtype=np.int64)
        core[self.right_index] = right
        core[self.left_index] = left
        return core.reshape(self.rows, self.columns)

    def grid(self, labels, bits):
        core = np.full((self.rows, self.columns), self.template.dummy.name, dtype=object)
        codes = self.core_codes(labels, bits)
        for (r, c), code in np.ndenumerate(codes):
            if code >= 0:
                core[r, c] = self.names[code]
        return core

    def violation(self, labels, bits):
        onehot = self.onehot[labels]
        rows = np.abs(onehot.T @ self.row_offset)
        features = np.abs(onehot.T @ (bits[:, None] * self.features)).sum(axis=1)
        total = int(((rows + features) * self.multi).sum())
        for k in self.single:
            total += 10 * int((~self.on_centre_row[labels == k]).sum())
        return total

    def dispersion(self, core):
        flat = core.ravel()
        first, second = flat[self.neighbour_first], flat[self.neighbour_second]
        return float(self.neighbour_weight @ ((first == second) & (first >= 0)))

    def tracks(self, labels, bits, codes=None):
        right, left, used = codes or self.codes(labels, bits)
        attached = used & (self.channel >= 0)
        keys = np.concatenate([
            self.channel[attached] * self.top_count + self.top_of_code[right[attached]],
            (self.columns - self.channel[attached]) * self.top_count
            + self.top_of_code[left[attached]]])
        seen = np.zeros((self.columns + 1) * self.top_count, dtype=bool)
        seen[keys] = True
        return int(seen.sum())

    def cost(self, labels, bits):
        codes = self.codes(labels, bits)
        return (1000.0 * self.violation(labels, bits)
                + self.dispersion(self.core_codes(labels, bits, codes))
                + 0.5 * self.tracks(labels, bits, codes))

    def start(self, generator):
        labels = np.array(self.label_pool)
        order = np.argsort(~self.on_centre_row, kind="stable")
        singles = [k for k in labels if k in self.single]
        rest = [k for k in labels if k not in self.single]
        placed = np.empty(len(labels), dtype=np.int64)
        placed[order[:len(singles)]] = singles
        placed[order[len(singles):]] = generator.permutation(np.array(rest, dtype=np.int64))
        bits = generator.choice(np.array([-1, 1]), size=len(labels))
        return placed, bits

    def allowed(self, labels):
        for k in self.single:
            if not self.on_centre_row[labels == k].all():
                return False
        return True

    def anneal(self, generator, steps):
        labels, bits = self.start(generator)
        cost = self.cost(labels, bits)
        best = (cost, labels.copy(), bits.copy())
        size = len(labels)
        for temperature in np.geomspace(4.0, 0.02, steps):
            trial_labels, trial_bits = labels.copy(), bits.copy()
            if generator.random() < 0.3:
                k = generator.integers(size)
                trial_bits[k] = -trial_bits[k]
            else:
                i, j = generator.choice(size, 2, replace=False)
                trial_labels[[i, j]] = trial_labels[[j, i]]
                trial_bits[[i, j]] = trial_bits[[j, i]]
                if not self.allowed(trial_labels):
                    continue
            trial = self.cost(trial_labels, trial_bits)
            if trial <= cost or generator.random() < np.exp((cost - trial) / temperature):
                labels, bits, cost = trial_labels, trial_bits, trial
                if cost < best[0]:
                    best = (cost, labels.copy(), bits.copy())
        return best


def assign(template, steps=5000, restarts=3, attempts=24):
    """Deterministic placement for a template; the template's seed fixes the search."""
    problem = _Problem(template)
    generator = np.random.default_rng(template.seed)
    feasible = []
    for _ in range(attempts):
        cost, labels, bits = problem.anneal(generator, steps)
        if problem.violation(labels, bits) == 0:
            feasible.append((cost, labels, bits))
            if len(feasible) == restarts:
                break
    if not feasible:
        raise AssignmentError(f"no placement puts every centroid on the centre of the "
                              f"{template.rows} x {template.columns} grid")
    cost, labels, bits = min(feasible, key=lambda item: item[0])

    ring = template.dummy_ring
    full = np.full((template.rows + 2 * ring, template.columns + 2 * ring),
                   template.dummy.name, dtype=object)
    full[ring:ring + template.rows, ring:ring + template.columns] = problem.grid(labels, bits)
    return Assignment(template, full)


# ---------------------------------------------------------------- figures of merit


def centroid_errors(assignment, positions):
    """Distance in um of each capacitor's centroid from the array centre.

    positions maps a full-array site (row, column) to its (x, y) centre. A
    single-unit capacitor is judged as the mirror pair with its partner.
    """
    template = assignment.template
    centre = np.mean([positions[s] for s in _core_sites(assignment)], axis=0)
    errors = {}
    for capacitor in template.active:
        sites = assignment.sites(capacitor.name)
        if capacitor.units == 1:
            sites = sites + assignment.sites(template.mirror(capacitor.name))
        centroid = np.mean([positions[s] for s in sites], axis=0)
        errors[capacitor.name] = float(np.hypot(*(centroid - centre)))
    return errors


def worst(errors):
    name = max(errors, key=lambda key: errors[key])
    return name, errors[name]


def _core_sites(assignment):
    ring, template = assignment.ring, assignment.template
    return [(r, c) for r in range(ring, ring + template.rows)
            for c in range(ring, ring + template.columns)]


def dispersion(assignment, positions):
    """Spread of each capacitor and the count of same-capacitor edge neighbours.

    The spread is the radius of gyration of a capacitor's units about the
    array centre divided by that of all active sites, so 1.0 means the units
    cover the array as evenly as the whole set does.
    """
    template = assignment.template
    active_names = {c.name for c in template.active}
    active_sites = [s for s in _core_sites(assignment) if assignment.grid[s] in active_names]
    centre = np.mean([positions[s] for s in _core_sites(assignment)], axis=0)

    def gyration(sites):
        points = np.array([positions[s] for s in sites]) - centre
        return float(np.sqrt((points ** 2).sum(axis=1).mean()))

    reference = gyration(active_sites)
    spread = {c.name: gyration(assignment.sites(c.name)) / reference
              for c in template.active if c.units > 1}
    grid = assignment.grid.astype(str)
    active = np.isin(grid, list(active_names))
    neighbours = int(((grid[:, 1:] == grid[:, :-1]) & active[:, 1:]).sum()
                     + ((grid[1:, :] == grid[:-1, :]) & active[1:, :]).sum())
    return spread, neighbours
