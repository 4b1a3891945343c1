"""Supply-edge bench: the largest change of one clk_raw period while the supply steps by 100 mV in 1 ns and back."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from wasrel import model, trim
from wasrel.waves import WaveError, crossings, signal

CODE = 16
VDD_MIN, VDD_MAX = 1.08, 1.32
STEP_V = 0.1
EDGE_NS = 1
# Each supply level is held five time constants of the bias's slowest node, the mirror gate vbp (about
# 2.5 pF on a diode of about 90 uS, near 30 ns). This grows when the bias gains its filter.
HOLD_NS = 200
STEP_NS = 180           # the start and six whole periods at ss_cold, the slowest corner (43 MHz), one spare
# The ramps settle over the first three whole periods after the start (+1.1%, +0.14% and +0.02% at
# ss_cold), and the fourth on agree within 0.005%. The settled period is the mean of the two whole periods
# that end just before the first step (the fifth and sixth at ss_cold).
SETTLE_CYCLES = 3
REFERENCE_CYCLES = 2
RUN_NS = STEP_NS + 2 * (EDGE_NS + HOLD_NS)


class EdgeError(Exception):
    """A run that failed, or a clock too short or garbled to judge."""


def in_range(level):
    return VDD_MIN - 1e-9 <= level <= VDD_MAX + 1e-9


def step_size(vdd):
    """Supply step in V: up where the stepped level stays within the supply range, down otherwise."""
    if not in_range(vdd):
        raise EdgeError(f"corner supply {vdd} V outside {VDD_MIN} to {VDD_MAX} V")
    step = STEP_V if in_range(vdd + STEP_V) else -STEP_V
    if not in_range(vdd + step):
        raise EdgeError(f"a {STEP_V * 1e3:.0f} mV step from {vdd} V leaves {VDD_MIN} to {VDD_MAX} V either way")
    return step


def step_times():
    """Start of the first and of the second supply edge, in s."""
    return STEP_NS * 1e-9, (STEP_NS + EDGE_NS + HOLD_NS) * 1e-9


def supply_wave(vdd, step):
    """The vdd source's pwl: steady, one edge to vdd + step, held, one edge back, held."""
    stepped = round(vdd + step, 6)
    back = STEP_NS + EDGE_NS + HOLD_NS
    points = [(0, vdd), (STEP_NS, vdd), (STEP_NS + EDGE_NS, stepped), (back, stepped), (back + EDGE_NS, vdd)]
    return "pwl(" + " ".join(f"{time}n {level:g}" for time, level in points) + ")"


def rising_edges(time, clk_raw, vdd, stop):
    """Rising edges of clk_raw at half the corner's supply, from a run that reached stop (s)."""
    time, clk_raw = np.asarray(time, float), np.asarray(clk_raw, float)
    if time.size < 2 or time.shape != clk_raw.shape:
        raise EdgeError(f"{time.size} time points against {clk_raw.size} clk_raw samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(clk_raw))):
        raise EdgeError("non-finite samples on clk_raw")
    if time[-1] < stop * (1 - 1e-6):
        raise EdgeError(f"the run ends at {time[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    return crossings(time, clk_raw, vdd / 2, True)


def settled_period(rises, first_step):
    """Mean of the REFERENCE_CYCLES whole periods that end by the first step, after SETTLE_CYCLES from the start."""
    before = rises[rises <= first_step]
    needed = SETTLE_CYCLES + REFERENCE_CYCLES + 1
    if before.size < needed:
        raise EdgeError(f"{before.size} rising edges on clk_raw before the first step, {needed} needed")
    return float((before[-1] - before[-1 - REFERENCE_CYCLES]) / REFERENCE_CYCLES)


def period_changes(rises, first_step, second_step):
    """Settled period, and the change in percent of every whole period that ends after each step begins.

    Returns (settled, after the first step, after the second step). A period belongs to the last step
    begun before it ends.
    """
    rises = np.asarray(rises, float)
    if not (np.all(np.isfinite(rises)) and math.isfinite(first_step) and math.isfinite(second_step)):
        raise EdgeError("non-finite edge or step times")
    if np.any(np.diff(rises) <= 0):
        raise EdgeError("rising edges out of order")
    if not first_step < second_step:
        raise EdgeError(f"second step at {second_step:g} s is not after the first at {first_step:g} s")
    settled = settled_period(rises, first_step)
    ends = rises[1:]
    change = 100.0 * (np.diff(rises) / settled - 1.0)
    first = change[(ends > first_step) & (ends <= second_step)]
    second = change[ends > second_step]
    if first.size == 0 or second.size == 0:
        raise EdgeError(f"{first.size} whole periods after the first step and {second.size} after the second, "
                        "at least one each needed")
    return settled, first, second


def largest(changes):
    """The change of largest size, with its sign."""
    changes = np.asarray(changes, float)
    if changes.size == 0:
        raise EdgeError("no period changes to judge")
    return float(changes[np.argmax(np.abs(changes))])


def edge_figures(rises, first_step, second_step):
    """Settled period in s, the largest change after each step with its sign, and the largest size of all."""
    settled, first, second = period_changes(rises, first_step, second_step)
    return {"settled": settled, "first": largest(first), "second": largest(second),
            "worst": abs(largest(np.concatenate([first, second])))}


def write_report(path, rises, settled, step):
    with Path(path).open("w") as handle:
        handle.write(f"code {CODE}, supply step {step * 1e3:+.0f} mV at {STEP_NS} ns and back at "
                     f"{STEP_NS + EDGE_NS + HOLD_NS} ns, settled period {settled * 1e9:.4f} ns\n")
        for start, end in zip(rises, rises[1:]):
            period = end - start
            handle.write(f"{start * 1e9:9.3f} to {end * 1e9:9.3f} ns: {period * 1e9:8.4f} ns "
                         f"{100 * (period / settled - 1):+8.3f} %\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        header, netlist, work, _, vdd, temp = model.environment()
    except model.ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    try:
        step = step_size(vdd)
        runner = trim.Runner(work, header, netlist, os.getcwd())
        waves = runner.waves(CODE, vdd, temp, supply=supply_wave(vdd, step), run_ns=RUN_NS, bench="edge")
        rises = rising_edges(signal(waves, "time"), signal(waves, "v(clk_raw)"), vdd, RUN_NS * 1e-9)
        figures = edge_figures(rises, *step_times())
    except (EdgeError, trim.TrimError, WaveError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    write_report(work / "edge.txt", rises, figures["settled"], step)
    print(f"step_mv = {step * 1e3:.0f}")
    print(f"settled_period_ns = {figures['settled'] * 1e9:.4f}")
    print(f"first_step_change_pct = {figures['first']:.4g}")
    print(f"second_step_change_pct = {figures['second']:.4g}")
    print(f"edge_max_change_pct = {figures['worst']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
