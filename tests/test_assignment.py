# ============================================================================
# test_assignment.py          common-centroid placement and its figures
# ============================================================================

import numpy as np
import pytest

from layout import assignment


def _core(plan):
    template = plan.template
    ring = template.dummy_ring
    return plan.assignment.grid[ring:ring + template.rows, ring:ring + template.columns]


@pytest.mark.parametrize("plan_name", ["real_plan", "small_plan"])
def test_counts_are_right(plan_name, request):
    plan = request.getfixturevalue(plan_name)
    counts = plan.assignment.counts()
    for capacitor in plan.template.capacitors:
        assert counts[capacitor.name] == capacitor.units
    assert sum(counts.values()) == plan.template.site_count


@pytest.mark.parametrize("plan_name", ["real_plan", "small_plan"])
def test_centroids_on_the_centre(plan_name, request):
    plan = request.getfixturevalue(plan_name)
    errors = assignment.centroid_errors(plan.assignment, plan.positions)
    assert set(errors) == {c.name for c in plan.template.active}
    assert max(errors.values()) < 1e-6


@pytest.mark.parametrize("plan_name", ["real_plan", "small_plan"])
def test_mirror_swaps_the_sides(plan_name, request):
    plan = request.getfixturevalue(plan_name)
    core = _core(plan)
    template = plan.template
    for row in range(template.rows):
        for column in range(template.columns):
            name = core[row, column]
            mirrored = core[row, template.columns - 1 - column]
            if name == template.dummy.name:
                assert mirrored == name
            else:
                assert mirrored == template.mirror(name)


def test_centre_column_holds_dummies(real_plan):
    core = _core(real_plan)
    assert set(core[:, real_plan.template.columns // 2]) == {"DUMMY"}
    assert set(real_plan.assignment.grid[0]) == {"DUMMY"}
    assert set(real_plan.assignment.grid[-1]) == {"DUMMY"}


@pytest.mark.parametrize("name", ["CFAP", "CFBP"])
def test_single_units_pair_on_the_centre_row(real_plan, name):
    ring = real_plan.template.dummy_ring
    (row_p, column_p), = real_plan.assignment.sites(name)
    (row_n, column_n), = real_plan.assignment.sites(real_plan.template.mirror(name))
    assert row_p == row_n == ring + real_plan.template.rows // 2
    centre = ring + real_plan.template.columns // 2
    assert column_p - centre == centre - column_n


def test_two_unit_bank_spans_the_centre(real_plan):
    # CFC's two units lie a row pitch apart on either side of the centre row
    # and on opposite halves, so each side's pair has its centroid on the centre.
    ring = real_plan.template.dummy_ring
    centre_row = ring + real_plan.template.rows // 2
    centre_column = ring + real_plan.template.columns // 2
    for name in ("CFCP", "CFCN"):
        (row_a, column_a), (row_b, column_b) = real_plan.assignment.sites(name)
        assert row_a - centre_row == centre_row - row_b != 0
        assert column_a - centre_column == centre_column - column_b != 0


def test_units_are_dispersed(real_plan):
    spread, neighbours = assignment.dispersion(real_plan.assignment, real_plan.positions)
    assert spread["CSP"] == pytest.approx(1.0, abs=0.1)
    assert spread["CSN"] == pytest.approx(1.0, abs=0.1)
    assert min(spread.values()) > 0.5
    assert neighbours <= 4


def test_every_quadrant_holds_sampling_units(real_plan):
    core = _core(real_plan)
    rows, columns = core.shape
    for name in ("CSP", "CSN"):
        quadrants = [core[:rows // 2, :columns // 2], core[:rows // 2, columns // 2 + 1:],
                     core[rows // 2 + 1:, :columns // 2], core[rows // 2 + 1:, columns // 2 + 1:]]
        assert all((q == name).sum() >= 2 for q in quadrants)


def test_assignment_is_reproducible(small_template):
    first = assignment.assign(small_template)
    second = assignment.assign(small_template)
    assert np.array_equal(first.grid, second.grid)


def test_worst_picks_the_largest_in_either_order():
    assert assignment.worst({"CSP": 0.1, "CFBP": 0.7}) == ("CFBP", 0.7)
    assert assignment.worst({"CFBP": 0.7, "CSP": 0.1}) == ("CFBP", 0.7)


def test_centroid_error_of_a_moved_unit(real_plan):
    # Moving one CSP unit by one site pitch shifts its centroid by pitch / 16.
    grid = real_plan.assignment
    sites = grid.sites("CSP")
    target = next(s for s in grid.sites("DUMMY") if s[0] == sites[0][0] and s[1] > sites[0][1])
    moved = grid.swapped(sites[0], target)
    errors = assignment.centroid_errors(moved, real_plan.positions)
    shift = abs(real_plan.positions[target][0] - real_plan.positions[sites[0]][0]) / 16.0
    assert errors["CSP"] == pytest.approx(shift, rel=1e-9)
    assert errors["CSN"] < 1e-6


def test_impossible_grid_fails(small_template):
    # Three CS units per side cannot balance: the mirror needs the P and N
    # units of every column pair to cancel, which an odd count never does.
    data = __import__("tomllib").loads(open(small_template.path).read())
    data["range"] = [{"name": "x3", "gain": 3}]
    data["capacitor"] = [entry for entry in data["capacitor"] if entry["role"] != "range"]
    for entry in data["capacitor"]:
        if entry["name"] in ("CSP", "CSN"):
            entry["units"] = 3
        if entry["name"] == "DUMMY":
            entry["units"] = 27
    edited = __import__("layout.template", fromlist=["parse"]).parse(data, "edited")
    with pytest.raises(assignment.AssignmentError):
        assignment.assign(edited, steps=300, attempts=2)
