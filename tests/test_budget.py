import numpy as np
import pytest

from conftest import square
from wasrel import budget


def ramps(comparator, latch, period=20.8e-9, count=8):
    """Ramp a crossing 0.4 V at the start of each period, r rising comparator later and g_b falling latch
    after that."""
    time = np.linspace(0, count * period, 200001)
    phase = np.mod(time, period)
    ramp = 0.4 + (phase - 1e-9) * 4e7
    output_edges, gate_edges = [], []
    for k in range(count):
        start = k * period + 1e-9
        output_edges += [start + comparator, start + comparator + 2e-9]
        gate_edges += [start + comparator + latch, start + comparator + latch + period / 2]
    edge_time, output_level = square(output_edges, 0.0, stop=time[-1])
    output = np.interp(time, edge_time, output_level)
    edge_time, gate_level = square(gate_edges, 1.2, stop=time[-1])
    return time, ramp, output, np.interp(time, edge_time, gate_level)


def test_loop_delay_known_answer():
    time, ramp, output, gate = ramps(0.8e-9, 0.3e-9)
    comparator, latch = budget.loop_delay(time, ramp, output, gate, 1.2)
    assert comparator == pytest.approx(0.8e-9, abs=2e-12)
    assert latch == pytest.approx(0.3e-9, abs=2e-12)


def test_loop_delay_parts_in_both_orders():
    time, ramp, output, gate = ramps(0.3e-9, 0.8e-9)
    comparator, latch = budget.loop_delay(time, ramp, output, gate, 1.2)
    assert comparator == pytest.approx(0.3e-9, abs=2e-12)
    assert latch == pytest.approx(0.8e-9, abs=2e-12)


def test_loop_delay_without_enough_edges_fails():
    time, ramp, output, gate = ramps(0.8e-9, 0.3e-9, count=2)
    with pytest.raises(budget.BudgetError):
        budget.loop_delay(time, ramp, output, gate, 1.2)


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
