import numpy as np
import pytest

from conftest import square
from wasrel import budget


def ramps(delay, period=20.8e-9, count=8):
    """Ramp a crossing 0.4 V at the start of each period, g_b falling delay later."""
    time = np.linspace(0, count * period, 200001)
    phase = np.mod(time, period)
    ramp = 0.4 + (phase - 1e-9) * 4e7
    gate_edges = []
    for k in range(count):
        gate_edges += [k * period + 1e-9 + delay, k * period + 1e-9 + delay + period / 2]
    edge_time, edge_level = square(gate_edges, 1.2, stop=time[-1])
    return time, ramp, np.interp(time, edge_time, edge_level)


def test_loop_delay_known_answer():
    time, ramp, gate = ramps(1.1e-9)
    assert budget.loop_delay(time, ramp, gate, 1.2) == pytest.approx(1.1e-9, abs=2e-12)


def test_loop_delay_without_enough_edges_fails():
    time, ramp, gate = ramps(1.1e-9, count=2)
    with pytest.raises(budget.BudgetError):
        budget.loop_delay(time, ramp, gate, 1.2)


def test_spread_in_either_order():
    assert budget.spread_pct([47e6, 49e6], 48e6) == pytest.approx(100 / 48)
    assert budget.spread_pct([49e6, 47e6], 48e6) == pytest.approx(100 / 48)
    assert budget.spread_pct([46e6, 48.5e6], 48e6) == pytest.approx(200 / 48)
    assert budget.spread_pct([48.5e6, 46e6], 48e6) == pytest.approx(200 / 48)


def test_spread_of_nothing_fails():
    with pytest.raises(budget.BudgetError):
        budget.spread_pct([], 48e6)


def test_budget_without_signoff_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert budget.main([]) == 2
