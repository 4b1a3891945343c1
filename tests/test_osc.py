import numpy as np
import pytest

from conftest import square
from wasrel import osc, powerup
from wasrel.waves import WaveError

NS = 1e-9


def clock_edges(first_rise, periods, duty):
    """Alternating rise and fall times for the given cycle lengths and duty cycle."""
    edges, rise = [], first_rise
    for period in periods:
        edges += [rise, rise + duty * period]
        rise += period
    return edges


def ramp_wave(closings, ratio, slope=50e6, vdd=1.2, hold=8 * NS, stop=520 * NS):
    """A switch gate and its ramp, on points at every corner: at each closing the gate falls through
    half the supply in 10 ps and the ramp charges at ratio times its slope for the first 200 ps, then
    at the slope; the gate rises hold later and the ramp is reset. Returns (time, gate, ramp)."""
    points = [(0.0, vdd, 0.0)]
    for close in closings:
        early = ratio * slope * 200e-12
        points += [(close - 5e-12, vdd, 0.0), (close, vdd / 2, 0.0), (close + 5e-12, 0.0, ratio * slope * 5e-12),
                   (close + 200e-12, 0.0, early),
                   (close + hold, 0.0, early + slope * (hold - 200e-12)),
                   (close + hold + 10e-12, vdd, 0.0)]
    points.append((stop, vdd, 0.0))
    time, gate, ramp = (np.array(column) for column in zip(*points))
    return time, gate, ramp


def charge_waves(closings_a, closings_b, ratio_a, ratio_b, prefix="xdut."):
    time_a, gate_a, ramp_a = ramp_wave(closings_a, ratio_a)
    time_b, gate_b, ramp_b = ramp_wave(closings_b, ratio_b)
    time = np.union1d(time_a, time_b)
    return {
        "time": time,
        f"v({prefix}g_a)": np.interp(time, time_a, gate_a),
        f"v({prefix}xcore.ramp_a)": np.interp(time, time_a, ramp_a),
        f"v({prefix}g_b)": np.interp(time, time_b, gate_b),
        f"v({prefix}xcore.ramp_b)": np.interp(time, time_b, ramp_b),
    }


def waves_for(raw_edges, clk_edges, current=-200e-6):
    time_raw, raw = square(raw_edges, 0.0)
    time_clk, clk = square(clk_edges, 0.0)
    charges = charge_waves([440 * NS, 470 * NS], [455 * NS, 485 * NS], 0.9, 1.1)
    time = np.union1d(np.union1d(time_raw, time_clk), charges["time"])
    waves = {name: np.interp(time, charges["time"], values) for name, values in charges.items()}
    waves.update({
        "time": time,
        "v(clk_raw)": np.interp(time, time_raw, raw),
        "v(clk)": np.interp(time, time_clk, clk),
        "i(vdd)": np.full(time.size, current),
        "i(viref)": np.full(time.size, 10e-6),
    })
    return waves


def test_settled_clock_known_answer():
    periods = [30 * NS, 24 * NS, 20.4 * NS] + [20 * NS] * 12
    edges = clock_edges(60 * NS, periods, 0.4)
    figures = osc.figures(waves_for(edges, edges), 1.2, 20 * NS)
    assert figures["freq_mhz"] == pytest.approx(50.0, rel=1e-6)
    assert figures["duty_pct"] == pytest.approx(40.0, rel=1e-4)
    assert figures["idd_ua"] == pytest.approx(200.0)
    assert figures["iref_ua"] == pytest.approx(10.0)
    # ramp a's closing at 440 ns is before the window's start; its next, at 470 ns, reads 0.9
    assert figures["charge_ratio"] == pytest.approx([0.9, 1.1], rel=1e-6)
    # The 20.4 ns cycle is the first within 3 %; it ends at 60 + 30 + 24 + 20.4 ns.
    assert figures["wake_ns"] == pytest.approx(60 + 30 + 24 + 20.4 - 20, rel=1e-6)
    # The narrowest pulse is a settled 8 ns high time.
    assert figures["min_pulse_pct"] == pytest.approx(40.0, rel=1e-3)


def test_duty_tells_rising_from_falling_edges():
    edges = clock_edges(60 * NS, [20 * NS] * 12, 0.4)
    inverted = [60 * NS - 12 * NS] + edges
    high = osc.figures(waves_for(edges, edges), 1.2, 20 * NS)["duty_pct"]
    low = osc.figures(waves_for(edges, inverted), 1.2, 20 * NS)["duty_pct"]
    assert high == pytest.approx(40.0, rel=1e-4)
    assert low == pytest.approx(60.0, rel=1e-4)


@pytest.mark.parametrize("runt_on", ["v(clk_raw)", "v(clk)"])
def test_narrowest_pulse_found_on_either_output(runt_on):
    edges = clock_edges(60 * NS, [20 * NS] * 12, 0.5)
    runt = edges[:4] + [edges[4], edges[4] + 3 * NS] + edges[6:]
    raw, clk = (runt, edges) if runt_on == "v(clk_raw)" else (edges, runt)
    figures = osc.figures(waves_for(raw, clk), 1.2, 20 * NS)
    assert figures["min_pulse_pct"] == pytest.approx(15.0, rel=1e-3)


def test_no_settled_cycle_fails():
    periods = [16 * NS, 24 * NS] * 6
    edges = clock_edges(60 * NS, periods, 0.5)
    with pytest.raises(WaveError):
        osc.figures(waves_for(edges, edges), 1.2, 20 * NS)


def test_too_few_edges_fail():
    edges = clock_edges(60 * NS, [20 * NS] * 4, 0.5)
    with pytest.raises(WaveError):
        osc.figures(waves_for(edges, edges), 1.2, 20 * NS)


def test_post_script_fails_on_a_garbled_file(cases, capsys):
    assert osc.main([str(cases / "garbled_wave.txt"), "--vdd", "1.2"]) == 1
    assert "error" in capsys.readouterr().err


def test_powerup_counts_from_supply_good_and_the_held_cycles():
    ramp, vdd = 1000 * NS, 1.2
    reference = ramp * 1.08 / vdd
    raw = clock_edges(700 * NS, [22 * NS] * 10 + [20 * NS] * 30, 0.5)
    por_release = 1020 * NS
    raw_rises = [edge for edge in raw[::2] if edge > por_release]
    first_clk = raw_rises[8]
    clk = [edge for edge in raw if edge >= first_clk - 1e-15]
    waves = waves_for(raw, clk)
    waves["v(ready)"] = np.where(waves["time"] > first_clk - 10 * NS, 1.2, 0.0)
    figures = powerup.figures(waves, vdd, ramp, por_release)
    settled = [edge for edge in raw[::2] if edge >= reference]
    cycles = np.diff(settled)
    first = next(k for k, cycle in enumerate(cycles) if abs(cycle / (20 * NS) - 1) <= 0.03)
    assert figures["start_ns"] == pytest.approx((settled[first + 1] - reference) / NS, rel=1e-6)
    assert figures["held_cycles"] == 8
    assert figures["early_clk_edges"] == 0
    assert figures["ready_high"] == 1


def test_powerup_with_vref_late_counts_from_vref():
    # The oscillator starts only after vref arrives at 1500 ns: 20 ns cycles from 1510 ns.
    ramp, vdd, vref_on = 1000 * NS, 1.2, 1500 * NS
    raw = clock_edges(1510 * NS, [24 * NS] + [20 * NS] * 30, 0.5)
    clk = [edge for edge in raw if edge >= raw[2 * 9] - 1e-15]
    waves = waves_for(raw, clk)
    waves["v(ready)"] = np.full(waves["time"].size, 1.2)
    figures = powerup.figures(waves, vdd, ramp, 1020 * NS, vref_on)
    # The first cycle within 3% of 20 ns runs from 1534 to 1554 ns.
    assert figures["start_ns"] == pytest.approx(54.0, rel=1e-6)
    # Without vref_on the count would start at the supply, 600 ns earlier.
    assert powerup.figures(waves, vdd, ramp, 1020 * NS)["start_ns"] == pytest.approx(654.0, rel=1e-6)


def test_powerup_below_supply_good_fails():
    edges = clock_edges(60 * NS, [20 * NS] * 12, 0.5)
    waves = waves_for(edges, edges)
    waves["v(ready)"] = np.zeros(waves["time"].size)
    with pytest.raises(WaveError):
        powerup.figures(waves, 1.0, 1000 * NS, 1020 * NS)


def test_wake_pulse_against_the_last_cycles():
    # A short first high pulse (9 ns of a 20 ns period) after release, then settled 50% cycles.
    edges = [60 * NS, 69 * NS] + clock_edges(80 * NS, [20 * NS] * 6, 0.5)
    figures = osc.wake_figures(waves_for(edges, edges), 1.2, 20 * NS)
    assert figures["min_pulse_pct"] == pytest.approx(45.0, rel=1e-3)


def test_wake_reference_is_the_last_cycles_not_the_first():
    # Long first cycles and a short settled period: a reference taken from the start would read low.
    edges = clock_edges(60 * NS, [40 * NS, 30 * NS, 20 * NS, 20 * NS, 20 * NS], 0.5)
    figures = osc.wake_figures(waves_for(edges, edges), 1.2, 20 * NS)
    assert figures["min_pulse_pct"] == pytest.approx(50.0, rel=1e-3)


def test_wake_needs_enough_cycles():
    edges = clock_edges(60 * NS, [20 * NS] * 2, 0.5)
    with pytest.raises(WaveError):
        osc.wake_figures(waves_for(edges[:3], edges[:3]), 1.2, 20 * NS)


def test_charge_ratio_at_a_given_closing():
    waves = charge_waves([100 * NS, 130 * NS, 160 * NS], [115 * NS, 145 * NS, 175 * NS], 0.8, 1.25, prefix="")
    assert osc.ramp_charges(waves, 1.2, closing=3, prefix="") == pytest.approx([0.8, 1.25], rel=1e-6)


def test_charge_ratio_does_not_depend_on_the_points_between_corners():
    time, gate, ramp = ramp_wave([460 * NS], 0.75)
    fine = np.union1d(time, np.linspace(0, time[-1], 20001))
    ratio = osc.charge_ratio(fine, np.interp(fine, time, gate), np.interp(fine, time, ramp), 1.2, after=450 * NS)
    assert ratio == pytest.approx(0.75, rel=1e-6)


def test_charge_ratio_needs_a_closing_after_the_start():
    time, gate, ramp = ramp_wave([300 * NS], 0.9)
    with pytest.raises(WaveError):
        osc.charge_ratio(time, gate, ramp, 1.2, after=450 * NS)


def test_charge_ratio_needs_the_whole_window():
    time, gate, ramp = ramp_wave([460 * NS], 0.9, stop=460.1 * NS)
    keep = time <= 460.1 * NS
    with pytest.raises(WaveError):
        osc.charge_ratio(time[keep], gate[keep], ramp[keep], 1.2, after=450 * NS)


def test_post_script_prints_one_charge_ratio_for_each_ramp(tmp_path, capsys):
    waves = charge_waves([100 * NS, 130 * NS, 160 * NS], [115 * NS, 145 * NS, 175 * NS], 0.8, 1.25, prefix="")
    names = list(waves)
    table = np.column_stack([waves[name] for name in names])
    path = tmp_path / "core_wave.txt"
    np.savetxt(path, table, header=" ".join(names), comments="")
    assert osc.core_main([str(path), "--vdd", "1.2"]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("charge_ratio = ")]
    assert [float(line.split("=")[1]) for line in lines] == pytest.approx([0.8, 1.25], rel=1e-5)
