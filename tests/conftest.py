import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

CASES = Path(__file__).resolve().parent / "cases"


def square(edges, start_level, step=1e-12, stop=None):
    """Piecewise-constant 0/1.2 V wave that toggles at each time in edges, sampled with finite edges."""
    stop = stop if stop is not None else edges[-1] + 5e-9
    time = [0.0]
    value = [start_level]
    level = start_level
    for edge in edges:
        time += [edge - step, edge + step]
        value += [level, 1.2 - level]
        level = 1.2 - level
    time.append(stop)
    value.append(level)
    return np.array(time), np.array(value)


@pytest.fixture
def cases():
    return CASES
