"""Start-up figures of the powerup bench: settling on clk_raw, and the counter's hold on clk."""

import sys

import numpy as np

from wasrel.osc import run_post, settled_period, wake_time
from wasrel.waves import WaveError, crossings, signal

SUPPLY_GOOD = 1.08   # start-up is counted from vdd reaching the bottom of its range


def figures(waves, vdd, ramp, por_release, vref_on=None):
    """Start-up figures; start_ns counts from vdd reaching SUPPLY_GOOD, or from vref_on where vref is late."""
    time = signal(waves, "time")
    clk_raw = signal(waves, "v(clk_raw)")
    clk = signal(waves, "v(clk)")
    level = vdd / 2

    if vdd < SUPPLY_GOOD:
        raise WaveError(f"the supply ramps to {vdd} V and never reaches {SUPPLY_GOOD} V")
    reference = ramp * SUPPLY_GOOD / vdd if vref_on is None else max(vref_on, ramp * SUPPLY_GOOD / vdd)
    raw_rises = crossings(time, clk_raw, level, True)
    period = settled_period(raw_rises)

    clk_rises = crossings(time, clk, level, True)
    if clk_rises.size == 0:
        raise WaveError("clk never rises")
    # clk's first edge follows the clk_raw edge that it passes by a gate delay, so that edge is not held.
    held = np.count_nonzero((raw_rises > por_release) & (raw_rises < clk_rises[0] - period / 2))

    return {
        "start_ns": 1e9 * wake_time(raw_rises, reference, period),
        "held_cycles": float(held),
        "early_clk_edges": float(np.count_nonzero(clk_rises < por_release)),
        "ready_high": float(signal(waves, "v(ready)")[-1] > level),
    }


def main(argv=None):
    arguments = [
        ("--ramp", dict(type=float, default=1e-6, help="supply ramp time from 0 V to vdd, in s")),
        ("--por-release", dict(type=float, default=1.020025e-6, help="power-on reset release time in s")),
        ("--vref-on", dict(type=float, default=None, help="time vref arrives, where it comes after the supply, in s")),
    ]
    return run_post(lambda waves, vdd, args: figures(waves, vdd, args.ramp, args.por_release, args.vref_on),
                    "powerup_wave.txt", "Start-up figures of the powerup bench.", argv, arguments)


if __name__ == "__main__":
    sys.exit(main())
