import numpy as np
import pytest

from conftest import square
from wasrel import edge, trim

SETTLED = 20.8e-9
START = 30e-9


def clock(after_first, after_second, duties=None):
    """Rising edges and a 0/1.2 V clk_raw with the given period changes (fractions) after each step.

    The start settles over SETTLE_CYCLES long periods, then REFERENCE_CYCLES settled ones end just before
    the first step. Returns (rises, time, values, first step, second step).
    """
    periods = [1.3 * SETTLED] * edge.SETTLE_CYCLES + [SETTLED] * edge.REFERENCE_CYCLES
    first_count = len(periods)
    periods += [SETTLED * (1 + change) for change in after_first]
    second_count = len(periods)
    periods += [SETTLED * (1 + change) for change in after_second]
    periods += [SETTLED] * 2
    rises = START + np.concatenate([[0.0], np.cumsum(periods)])
    first_step = rises[first_count] + 5e-9
    second_step = rises[second_count] + 5e-9
    duties = duties or {}
    edges = []
    for k, period in enumerate(periods):
        edges += [rises[k], rises[k] + duties.get(k, 0.5) * period]
    edges.append(rises[-1])
    time, values = square(edges, 0.0)
    return rises, time, values, first_step, second_step


def test_known_answer_from_the_waveform():
    # one short period at 30% duty, so falling edges would give other periods
    shortened = edge.SETTLE_CYCLES + edge.REFERENCE_CYCLES
    rises, time, values, first_step, second_step = clock([-0.05, 0.01, -0.003], [0.03, -0.01, 0.002],
                                                         {shortened: 0.3})
    found = edge.rising_edges(time, values, 1.2, time[-1])
    assert found == pytest.approx(rises, abs=1e-15)
    figures = edge.edge_figures(found, first_step, second_step)
    assert figures["settled"] == pytest.approx(SETTLED, rel=1e-9)
    assert figures["first"] == pytest.approx(-5.0, rel=1e-6)
    assert figures["second"] == pytest.approx(3.0, rel=1e-6)
    assert figures["worst"] == pytest.approx(5.0, rel=1e-6)


def test_periods_are_grouped_by_the_last_step_before_they_end():
    rises, _, _, first_step, second_step = clock([0.02, 0.01], [-0.04, 0.005])
    settled, first, second = edge.period_changes(rises, first_step, second_step)
    assert settled == pytest.approx(SETTLED, rel=1e-9)
    assert first == pytest.approx([2.0, 1.0], rel=1e-6)
    assert second == pytest.approx([-4.0, 0.5, 0.0, 0.0], abs=1e-6)


def test_settled_period_is_the_mean_of_the_periods_just_before_the_step():
    rises, _, _, first_step, second_step = clock([0.0], [0.0])
    count = edge.SETTLE_CYCLES + edge.REFERENCE_CYCLES
    rises[count - 1] += 0.2e-9     # the two reference periods 20.6 and 21.0 ns, mean 20.8 ns
    assert edge.settled_period(rises, first_step) == pytest.approx(SETTLED, rel=1e-9)


@pytest.mark.parametrize("changes, expected", [([3.0, -4.0], -4.0), ([-4.0, 3.0], -4.0),
                                               ([4.0, -3.0], 4.0), ([-3.0, 4.0], 4.0), ([0.5], 0.5)])
def test_largest_keeps_the_sign_in_either_order(changes, expected):
    assert edge.largest(changes) == expected


@pytest.mark.parametrize("after_first, after_second, first, second", [
    ([-0.05, 0.01], [0.03], -5.0, 3.0),
    ([0.01, -0.03], [0.05, -0.01], -3.0, 5.0),
    ([0.05, -0.01], [-0.01, -0.03], 5.0, -3.0),
    ([-0.03], [0.01, -0.05], -3.0, -5.0),
])
def test_worst_of_both_steps_in_either_order(after_first, after_second, first, second):
    rises, _, _, first_step, second_step = clock(after_first, after_second)
    figures = edge.edge_figures(rises, first_step, second_step)
    assert figures["first"] == pytest.approx(first, rel=1e-6)
    assert figures["second"] == pytest.approx(second, rel=1e-6)
    assert figures["worst"] == pytest.approx(5.0, rel=1e-6)


def test_largest_of_nothing_fails():
    with pytest.raises(edge.EdgeError):
        edge.largest([])


def test_too_few_edges_before_the_step_fail():
    rises, _, _, first_step, second_step = clock([0.01], [0.01])
    with pytest.raises(edge.EdgeError):
        edge.period_changes(rises[1:], first_step, second_step)


def test_no_edge_before_the_step_fails():
    rises, _, _, _, second_step = clock([0.01], [0.01])
    with pytest.raises(edge.EdgeError):
        edge.period_changes(rises, rises[0] - 1e-9, second_step)


def test_no_period_after_a_step_fails():
    rises, _, _, first_step, second_step = clock([0.01], [0.01])
    with pytest.raises(edge.EdgeError):
        edge.period_changes(rises, first_step, rises[-1] + 1e-9)
    with pytest.raises(edge.EdgeError):
        edge.period_changes(rises[:edge.SETTLE_CYCLES + edge.REFERENCE_CYCLES + 1], first_step, second_step)


def test_steps_out_of_order_fail():
    rises, _, _, first_step, second_step = clock([0.01], [0.01])
    with pytest.raises(edge.EdgeError):
        edge.period_changes(rises, second_step, first_step)


def test_garbled_edges_fail():
    rises, _, _, first_step, second_step = clock([0.01], [0.01])
    for garbled in (np.where(np.arange(rises.size) == 3, np.nan, rises), rises[::-1]):
        with pytest.raises(edge.EdgeError):
            edge.period_changes(garbled, first_step, second_step)
    with pytest.raises(edge.EdgeError):
        edge.period_changes(rises, float("inf"), second_step)


def test_garbled_waveform_fails():
    _, time, values, _, _ = clock([0.01], [0.01])
    with pytest.raises(edge.EdgeError):
        edge.rising_edges(time, np.where(np.arange(values.size) == values.size // 2, np.nan, values), 1.2, time[-1])
    with pytest.raises(edge.EdgeError):
        edge.rising_edges(time, values[:-1], 1.2, time[-1])
    with pytest.raises(edge.EdgeError):
        edge.rising_edges(time, values, 1.2, time[-1] + 1e-9)


@pytest.mark.parametrize("vdd, step", [(1.08, 0.1), (1.2, 0.1), (1.22, 0.1), (1.23, -0.1), (1.32, -0.1)])
def test_step_stays_within_the_supply_range(vdd, step):
    assert edge.step_size(vdd) == step


def test_supply_outside_the_range_fails():
    with pytest.raises(edge.EdgeError):
        edge.step_size(1.4)


def test_supply_wave_holds_each_level():
    wave = edge.supply_wave(1.32, -0.1)
    assert wave == "pwl(0n 1.32 180n 1.32 181n 1.22 381n 1.22 382n 1.32)"
    words = wave[len("pwl("):-1].split()
    times = [float(word.rstrip("n")) for word in words[0::2]] + [edge.RUN_NS]
    levels = [float(word) for word in words[1::2]]
    assert min(levels) >= edge.VDD_MIN and max(levels) <= edge.VDD_MAX
    assert np.diff(times)[[0, 2, 4]] == pytest.approx([edge.STEP_NS, edge.HOLD_NS, edge.HOLD_NS])
    assert np.diff(times)[[1, 3]] == pytest.approx([edge.EDGE_NS, edge.EDGE_NS])
    assert edge.step_times() == pytest.approx((times[1] * 1e-9, times[3] * 1e-9))


def test_supply_outside_the_range_fails_before_any_run(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    monkeypatch.setenv("SIGNOFF_VDD", "1.5")
    assert edge.main([]) == 1
    assert list(tmp_path.iterdir()) == []


def test_edge_without_signoff_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert edge.main([]) == 2
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_DIR", ".")
    assert edge.main([]) == 2


def test_edge_deck_differs_from_the_trim_deck_only_in_title_supply_and_length(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "build/wakeup").mkdir(parents=True)
    (tmp_path / "build/wakeup/wasrel_wakeup.vvp").write_text("")
    (tmp_path / "benches/fixture.spice").write_text('sim_args=["$ROOT/build/wakeup/wasrel_wakeup.vvp"]\n')
    arguments = ("header.spice", "cells.spice", tmp_path, 16, 1.08, -40.0)
    plain = trim.deck_text(*arguments).splitlines()
    stepped = trim.deck_text(*arguments, supply=edge.supply_wave(1.08, 0.1), run_ns=edge.RUN_NS,
                             bench="edge").splitlines()
    changed = [(a, b) for a, b in zip(plain, stepped) if a != b]
    assert len(plain) == len(stepped)
    assert changed == [("* trim run: code 16, 1.08 V, -40.0 C", "* edge run: code 16, 1.08 V, -40.0 C"),
                       ("vdd vdd_src 0 1.08", "vdd vdd_src 0 pwl(0n 1.08 180n 1.08 181n 1.18 381n 1.18 382n 1.08)"),
                       ("tran 50p 160n 0 200p", "tran 50p 582n 0 200p")]
