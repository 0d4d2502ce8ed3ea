# ============================================================================
# conftest.py                 shared fixtures for the array layout tests
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from layout import assignment, estimator, routing, template   # noqa: E402


@pytest.fixture(scope="session")
def real_template():
    return template.load(ROOT / "layout" / "array_template.toml")


@pytest.fixture(scope="session")
def real_plan(real_template):
    return routing.plan(real_template, assignment.assign(real_template))


@pytest.fixture(scope="session")
def real_extraction(real_plan):
    return estimator.extract(real_plan.layout.shapes)


@pytest.fixture(scope="session")
def small_template():
    return template.load(CASES / "small_template.toml")


@pytest.fixture(scope="session")
def small_plan(small_template):
    return routing.plan(small_template, assignment.assign(small_template))


@pytest.fixture(scope="session")
def drawn():
    """Plan, drawing and the estimator's extraction of the whole drawn array."""
    from layout import draw_array
    plan, drawing = draw_array.build()
    return plan, drawing, estimator.extract(draw_array.extraction_shapes(drawing))


def coupled_extraction(values):
    """An extraction that holds only the given couplings, in aF."""
    nets = sorted({net for pair in values for net in pair})
    coupling = np.zeros((len(nets), len(nets)))
    for (a, b), value in values.items():
        coupling[nets.index(a), nets.index(b)] = coupling[nets.index(b), nets.index(a)] = value
    return estimator.Extraction(nets, np.zeros(len(nets)), coupling)


@pytest.fixture
def coupled():
    return coupled_extraction
