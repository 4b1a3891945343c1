"""Clock figures of the whole-oscillator benches, from the waveforms their decks write."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from wasrel.waves import WaveError, average, crossings, edges, read_wrdata, signal

SETTLED_CYCLES = 4      # cycles averaged for the settled period, at the end of the run
WAKE_TOLERANCE = 0.03   # a cycle within 3% of the settled period counts as woken
WAKE_REFERENCE_CYCLES = 2   # the wake bench's settled period: its last whole cycles, 4 or more after the start


def settled_period(rises):
    """Mean period of the last SETTLED_CYCLES cycles between rising edges."""
    if rises.size < SETTLED_CYCLES + 1:
        raise WaveError(f"{rises.size} rising edges, {SETTLED_CYCLES + 1} needed for the settled period")
    return float((rises[-1] - rises[-1 - SETTLED_CYCLES]) / SETTLED_CYCLES)


def duty(time, values, level):
    """High time over period, in percent, over the last SETTLED_CYCLES whole cycles."""
    rises = crossings(time, values, level, True)
    falls = crossings(time, values, level, False)
    if rises.size < SETTLED_CYCLES + 1:
        raise WaveError(f"{rises.size} rising edges, {SETTLED_CYCLES + 1} needed for the duty cycle")
    start, stop = rises[-1 - SETTLED_CYCLES], rises[-1]
    high = 0.0
    for rise in rises[-1 - SETTLED_CYCLES:-1]:
        after = falls[falls > rise]
        if after.size == 0:
            raise WaveError("a rising edge has no falling edge after it")
        high += after[0] - rise
    return 100.0 * high / (stop - start)


def wake_time(rises, reference, period):
    """Time from reference to the end of the first cycle, begun after it, within WAKE_TOLERANCE of period."""
    rises = rises[rises >= reference]
    cycles = np.diff(rises)
    good = np.nonzero(np.abs(cycles / period - 1.0) <= WAKE_TOLERANCE)[0]
    if good.size == 0:
        raise WaveError("no cycle comes within tolerance of the settled period")
    return float(rises[good[0] + 1] - reference)


def narrowest_pulse(time, values, level, after):
    """Narrowest interval between successive edges after a time, high or low.

    The interval before the first edge and the one after the last are not pulses.
    """
    times, _ = edges(time, values, level)
    times = times[times > after]
    if times.size < 2:
        raise WaveError("fewer than two edges, no pulse to measure")
    return float(np.min(np.diff(times)))


CHARGE_WINDOW = 200e-12     # s after the switch's gate crosses half the supply
SLOPE_LOW, SLOPE_HIGH = 0.15, 0.25   # V, the straight part of the ramp that gives the DC current's slope
CHARGE_AFTER = 450e-9       # s; the osc bench takes each ramp's first closing after this


def charge_ratio(time, gate, ramp, vdd, after=0.0, closing=1):
    """Charge into a ramp in the 200 ps after its switch closes, over the DC current times 200 ps.

    The switch closes where its gate falls through half the supply, at the given closing after a time.
    The DC current is the ramp's slope between SLOPE_LOW and SLOPE_HIGH on the same charge, as the
    capacitance cancels. Values between time points are linear, on every point the run wrote.
    """
    falls = crossings(time, gate, vdd / 2, False)
    falls = falls[falls > after]
    if falls.size < closing:
        raise WaveError(f"{falls.size} switch closings after {after * 1e9:g} ns, {closing} needed")
    close = falls[closing - 1]
    if close + CHARGE_WINDOW > time[-1]:
        raise WaveError("the run ends inside the charge window")
    start, end = np.interp([close, close + CHARGE_WINDOW], time, ramp)
    low = crossings(time, ramp, SLOPE_LOW, True)
    high = crossings(time, ramp, SLOPE_HIGH, True)
    low, high = low[low > close], high[high > close]
    if low.size == 0 or high.size == 0:
        raise WaveError(f"the ramp does not rise through {SLOPE_LOW} and {SLOPE_HIGH} V after its switch closes")
    slope = (SLOPE_HIGH - SLOPE_LOW) / (high[0] - low[0])
    return float((end - start) / (slope * CHARGE_WINDOW))


def ramp_charges(waves, vdd, after=0.0, closing=1, prefix="xdut."):
    """charge_ratio of ramp a and ramp b, from g_a, g_b and both ramps in the wave."""
    time = signal(waves, "time")
    return [charge_ratio(time, signal(waves, f"v({prefix}g_{side})"), signal(waves, f"v({prefix}xcore.ramp_{side})"),
                         vdd, after, closing) for side in "ab"]


def supply_current(time, current, rises):
    """Average current drawn from a source over the settled whole cycles, positive when drawn."""
    return -average(time, current, rises[-1 - SETTLED_CYCLES], rises[-1])


def figures(waves, vdd, release):
    time = signal(waves, "time")
    clk = signal(waves, "v(clk)")
    clk_raw = signal(waves, "v(clk_raw)")
    level = vdd / 2

    rises = crossings(time, clk, level, True)
    period = settled_period(rises)
    raw_rises = crossings(time, clk_raw, level, True)
    raw_period = settled_period(raw_rises)
    pulse = min(narrowest_pulse(time, clk_raw, level, release), narrowest_pulse(time, clk, level, release))

    return {
        "freq_mhz": 1e-6 / period,
        "duty_pct": duty(time, clk, level),
        "idd_ua": 1e6 * supply_current(time, signal(waves, "i(vdd)"), raw_rises),
        "iref_ua": 1e6 * average(time, signal(waves, "i(viref)"), raw_rises[-1 - SETTLED_CYCLES], raw_rises[-1]),
        "wake_ns": 1e9 * wake_time(rises, release, period),
        "min_pulse_pct": 100.0 * pulse / raw_period,
        "charge_ratio": ramp_charges(waves, vdd, after=CHARGE_AFTER),
    }


def run_post(figure_function, default_wave, description, argv, extra_arguments=()):
    """Command-line wrapper shared by the post scripts: read a wave, print 'name = value' lines."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("wave", nargs="?", help=f"wrdata file (default: {default_wave} in $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=None, help="supply in V (default: $SIGNOFF_VDD)")
    for flag, options in extra_arguments:
        parser.add_argument(flag, **options)
    args = parser.parse_args(argv)
    try:
        wave = args.wave or Path(os.environ["SIGNOFF_DIR"]) / default_wave
        vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"error: {missing} is not set and was not given", file=sys.stderr)
        return 2
    try:
        results = figure_function(read_wrdata(wave), vdd, args)
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        for each in value if isinstance(value, list) else [value]:
            print(f"{name} = {each:.6g}")
    return 0


def wake_figures(waves, vdd, release, cycles=WAKE_REFERENCE_CYCLES):
    """Narrowest clk_raw pulse after release, over the mean period of the run's last whole cycles."""
    time = signal(waves, "time")
    clk_raw = signal(waves, "v(clk_raw)")
    rises = crossings(time, clk_raw, vdd / 2, True)
    if rises.size < cycles + 1:
        raise WaveError(f"{rises.size} rising edges on clk_raw, {cycles + 1} needed for the reference period")
    period = float((rises[-1] - rises[-1 - cycles]) / cycles)
    return {"min_pulse_pct": 100.0 * narrowest_pulse(time, clk_raw, vdd / 2, release) / period}


RELEASE = ("--release", dict(type=float, default=20.025e-9, help="power-down release time in s"))


def main(argv=None):
    return run_post(lambda waves, vdd, args: figures(waves, vdd, args.release),
                    "osc_wave.txt", "Clock figures of the osc bench.", argv, [RELEASE])


def core_main(argv=None):
    """The core bench: each ramp's third closing, on the core's own nets."""
    return run_post(lambda waves, vdd, args: {"charge_ratio": ramp_charges(waves, vdd, closing=3, prefix="")},
                    "core_wave.txt", "Charge figures of the core bench.", argv)


def wake_main(argv=None):
    return run_post(lambda waves, vdd, args: wake_figures(waves, vdd, args.release),
                    "wake_wave.txt", "First clk_raw pulses of the wake bench.", argv, [RELEASE])


if __name__ == "__main__":
    sys.exit(main())
