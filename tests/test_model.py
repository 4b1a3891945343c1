import json
import math

import numpy as np
import pytest

from wasrel import model

VOLTAGE = [0.0, 0.1, 0.2, 0.3, 0.4, 0.45]


def constant(current=38e-6, capacitance=0.85e-12, trip=0.4, delays=None, codes=(0, 16, 31)):
    """Parameters of an oscillator with the same current at every code and ramp voltage."""
    names = ("start_a", "input_a", "comp_a", "latch_a", "start_b", "input_b", "comp_b", "latch_b")
    delays = delays or {name: 0.0 for name in names}
    currents = {str(code): [current] * len(VOLTAGE) for code in codes}
    return model.Parameters("tt", 1.2, 27.0, VOLTAGE, currents, dict(currents), trip, trip,
                            {str(code): dict(delays) for code in codes}, capacitance, capacitance, settle=50e-9)


def test_no_delay_and_no_offset_gives_current_over_twice_c_vref():
    parameters = constant()
    assert parameters.frequency(16) == pytest.approx(38e-6 / (2 * 0.85e-12 * 0.4), rel=1e-12)
    assert parameters.duty_error_pct(16) == pytest.approx(0.0, abs=1e-12)


def test_ramp_time_integrates_capacitance_over_current():
    voltage = np.linspace(0.0, 0.4, 41)
    current = 30e-6 * (1 + voltage)
    expected = 1e-12 * math.log(1.4) / 30e-6
    assert model.ramp_time(voltage, np.full(41, 1e-12), current, 0.4) == pytest.approx(expected, rel=1e-4)


def test_delays_add_to_each_half_period():
    terms = {"start_a": 0.1e-9, "input_a": 0.05e-9, "comp_a": 1.4e-9, "latch_a": 0.2e-9,
             "start_b": 0.0, "input_b": 0.0, "comp_b": 1.0e-9, "latch_b": 0.2e-9}
    parameters = constant(delays=terms)
    ramp = 0.85e-12 * 0.4 / 38e-6
    half_a, half_b = parameters.halves(16)
    assert half_a == pytest.approx(ramp + 1.75e-9)
    assert half_b == pytest.approx(ramp + 1.2e-9)
    assert parameters.duty_error_pct(16) == pytest.approx(100 * abs(half_a / (half_a + half_b) - 0.5))


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_unequal_halves_in_either_order_give_one_frequency_and_duty_error(order):
    short, long = 9e-9, 11e-9
    halves = {order[0]: short, order[1]: long}
    assert model.frequency(halves["a"], halves["b"]) == pytest.approx(50e6)
    assert model.duty_error_pct(halves["a"], halves["b"]) == pytest.approx(5.0)


@pytest.mark.parametrize("swap", [False, True])
def test_agreement_is_the_worst_code_whichever_it_is(swap):
    transistor = {0: 38e6, 16: 48e6, 31: 56e6}
    errors = [0.2, -0.9] if not swap else [-0.9, 0.2]
    modelled = {0: 38e6 * (1 + errors[0] / 100), 16: 48e6, 31: 56e6 * (1 + errors[1] / 100)}
    assert model.agreement_pct(modelled, transistor) == pytest.approx(0.9)


def test_agreement_needs_the_same_codes():
    with pytest.raises(model.ModelError):
        model.agreement_pct({0: 1.0, 16: 1.0}, {0: 1.0, 16: 1.0, 31: 1.0})


def test_delays_between_measured_codes_are_interpolated():
    parameters = constant()
    parameters.delays["0"]["comp_a"] = 2e-9
    parameters.delays["16"]["comp_a"] = 1e-9
    assert parameters.delay("a", 8) == pytest.approx(1.5e-9)


def test_a_code_without_current_fails():
    with pytest.raises(model.ModelError, match="code 5"):
        constant().ramp("a", 5)


def test_steps_are_relative_to_the_lower_code():
    assert model.steps_pct([100.0, 101.0, 100.0]) == pytest.approx([1.0, -100 / 101])


def test_white_jitter_grows_as_the_root_of_cycles():
    frequency = np.logspace(4, 11, 200)
    density = np.full(frequency.size, 1e-24)
    one = model.accumulated_jitter(1, 20e-9, 4e7, 38e-6, 1e-4, 1e-4, frequency, density)
    hundred = model.accumulated_jitter(100, 20e-9, 4e7, 38e-6, 1e-4, 1e-4, frequency, density)
    assert hundred / one == pytest.approx(10.0, rel=0.02)


def test_wake_time_counts_the_bias_the_first_half_and_the_cycles():
    assert model.wake_time(50e-9, 10e-9, 20e-9) == pytest.approx(50e-9 + 10e-9 + 9 * 20e-9)


# BLOCK RESULTS
def test_garbled_sweep_fails(cases):
    with pytest.raises(model.ModelError):
        model.waves(cases / "garbled_wave.txt", ["time", "v(clk_raw)"])


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no waveform file"):
        model.waves(tmp_path / "current_16.txt", ["v-sweep", "i(vsense_a)"])


def test_straight_part_gives_the_capacitance_at_the_sweep_current():
    voltage = np.linspace(0.0, 0.48, 49)
    current = 38e-6 * (1 + 0.1 * voltage)
    duration = 0.85e-12 * math.log(1.02 / 1.01) / (38e-6 * 0.1)
    assert model.straight_capacitance(voltage, current, duration) == pytest.approx(0.85e-12, rel=1e-5)


def test_loop_delays_of_a_synthetic_oscillation():
    """Ramps of 10 ns from 0 to 0.4 V, comparators 1 ns late, latch 0.2 ns, switches closing 0.1 ns
    before each ramp starts."""
    time = np.arange(0, 100e-9, 1e-12)
    half, ramp, comp, latch, lag = 11.3e-9, 10e-9, 1e-9, 0.2e-9, 0.1e-9
    phase = np.mod(time, 2 * half)
    in_b = phase < half
    local = np.where(in_b, phase, phase - half)
    rising = np.clip((local - lag) / ramp * 0.4, 0, None)
    ramp_b = np.where(in_b, rising, 0.0)
    ramp_a = np.where(~in_b, rising, 0.0)
    fired = (local > lag + ramp + comp) & (local < lag + ramp + comp + 0.1e-9)
    s = np.where(in_b & fired, 1.2, 0.0)
    r = np.where(~in_b & fired, 1.2, 0.0)
    g_a = np.where(in_b, 1.2, 0.0)    # switch a closes as half b ends
    g_b = np.where(in_b, 0.0, 1.2)
    terms = model.loop_delays(time, ramp_a, ramp_b, s, r, g_a, g_b, 0.4, 0.4, 1.2)
    assert terms["comp_a"] == pytest.approx(comp, abs=2e-12)
    assert terms["start_b"] == pytest.approx(lag, abs=2e-12)
    assert terms["straight_a"] == pytest.approx(ramp / 4, abs=2e-12)
    assert terms["top_b"] == pytest.approx(ramp / 2, abs=2e-12)


def test_ramp_between_a_level_and_the_trip_point():
    parameters = constant()
    assert parameters.ramp_between("a", 16, 0.2) == pytest.approx(0.85e-12 * 0.2 / 38e-6)


def test_too_short_loop_delay_run_fails():
    time = np.linspace(0, 10e-9, 100)
    flat = np.zeros(100)
    with pytest.raises(model.ModelError, match="too few"):
        model.loop_delays(time, flat, flat, flat, flat, flat, flat, 0.4, 0.4, 1.2)


def test_missing_echoed_figure_fails():
    with pytest.raises(model.ModelError, match="gain"):
        model.echoed("gain = nan\n", "gain")


def test_comparator_that_never_trips_fails():
    sweep = np.linspace(0.36, 0.44, 11)
    with pytest.raises(model.ModelError, match="0 times"):
        model.trip_point(sweep, np.zeros(11), 1.2)


def test_trip_point_is_where_the_output_crosses_mid_supply():
    sweep = np.linspace(0.36, 0.44, 9)
    output = np.where(sweep < 0.401, 0.0, 1.2)
    output[5] = 0.6 * 0.5     # 0.41 V, half way up
    assert 0.40 < model.trip_point(sweep, output, 1.2) < 0.42


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no model record"):
        model.load(tmp_path / "model.json")
    (tmp_path / "model.json").write_text("[{\"corner\": \"tt\"")
    with pytest.raises(model.ModelError, match="unreadable"):
        model.load(tmp_path / "model.json")


def test_record_round_trip(tmp_path):
    model.save([constant()], tmp_path / "model.json")
    again = model.load(tmp_path / "model.json")[0]
    assert again.frequency(16) == pytest.approx(constant().frequency(16))
    assert json.loads((tmp_path / "model.json").read_text())[0]["corner"] == "tt"
