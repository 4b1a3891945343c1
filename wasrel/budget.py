"""Frequency error budget at one process corner, each source from its own short run.

Runs as a signoff command bench outside CI. Over 1.08 to 1.32 V and -40 to 105 C, against 1.2 V and 27 C:
the current the iref pin takes from the bench's sink, the mirror ratio at mid ramp, the loop delay from
a ramp crossing vref to the other ramp's switch closing, and the frequency at code 16. Half a trim step
comes from codes 15 and 17.
"""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from wasrel.trim import (PICK_TEMP, PICK_VDD, SUPPLIES, TEMPERATURES, Runner, TrimError, clock_frequency,
                         error_pct)
from wasrel.waves import WaveError, crossings, read_wrdata, signal

CODE = 16
MID_RAMP_V = 0.55        # switch node at mid ramp, 1.2 V, tt, as the mirror bench reads it
GRID = [(vdd, temp) for vdd in SUPPLIES for temp in TEMPERATURES]
PROBES = ("v(clk_raw)", "v(xdut.xcore.ramp_a)", "v(xdut.r)", "v(xdut.g_b)")
CYCLES = 3               # loop delays averaged at the end of each run


class BudgetError(Exception):
    """A run that failed or a waveform without the edges a figure needs."""


def loop_delay(time, ramp, comparator, gate, vdd, cycles=CYCLES):
    """Mean times from ramp a rising through vref (0.4 V) to its comparator's output r rising through half
    supply, and from there to g_b falling through half supply: (comparator, latch and phase gate)."""
    rises = crossings(time, ramp, 0.4, True)
    fired = crossings(time, comparator, vdd / 2, True)
    falls = crossings(time, gate, vdd / 2, False)
    delays = []
    for rise in rises[::-1]:
        output = fired[fired > rise]
        closed = falls[falls > rise]
        if output.size and closed.size and closed[0] > output[0]:
            delays.append((output[0] - rise, closed[0] - output[0]))
        if len(delays) == cycles:
            break
    if len(delays) < cycles:
        raise BudgetError(f"{len(delays)} ramp crossings followed by the comparator and a switch closing, {cycles} needed")
    comparator_delay, latch_delay = np.mean(delays, axis=0)
    return float(comparator_delay), float(latch_delay)


def spread_pct(values, reference):
    """Largest departure of any value from the reference, in percent of the reference."""
    if not values:
        raise BudgetError("no values to judge")
    return max(100.0 * abs(value / reference - 1.0) for value in values)


def dc_deck(header, netlist, root, vdd, temp):
    return f"""* budget: pin current and mirror ratio, {vdd} V, {temp} C
.include {header}
.include {netlist}
.include {root}/build/netlist/wasrel_mirror.spice
.temp {temp}
.option method=gear reltol=1e-4
vbench vdd_bench 0 {vdd}
iref_feed vdd_bench sink_gate 10u
xsink_diode sink_gate sink_gate 0 0 sg13_lv_nmos w=4u l=2u ng=2
xsink_out sink_drain sink_gate 0 0 sg13_lv_nmos w=4u l=2u ng=2
vsink iref sink_drain 0
rleak iref 0 10meg
vref vref 0 0.4
vdd vdd 0 {vdd}
vpd pd 0 0
xbias iref vg vbp vbpc pd pdb hold holdb vdd 0 wasrel_bias
xamp iref vref vg pd pdb vdd 0 wasrel_pinamp
vt4 t4 0 {vdd}
vt0 t0 0 0
xmirror vbp vbpc t0 t0 t0 t0 t4 out pd vdd 0 wasrel_mirror
vout out 0 {MID_RAMP_V}
.control
set num_threads=1
op
let sink = i(vsink)
let branch = i(vout)
echo "sink = $&sink"
echo "branch = $&branch"
.endc
.end
"""


def printed(text, name):
    for line in text.splitlines():
        key, _, value = line.partition("=")
        if key.strip() == name:
            try:
                return float(value)
            except ValueError:
                break
    raise BudgetError(f"no number printed for {name}")


def dc_point(work, header, netlist, root, vdd, temp):
    folder = Path(work, f"dc_{vdd:g}V_{temp:g}C")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(dc_deck(header, netlist, root, vdd, temp))
    spiceinit = Path(header).with_name(".spiceinit")
    if spiceinit.is_file():
        (folder / ".spiceinit").write_text(spiceinit.read_text())
    done = subprocess.run([os.environ.get("NGSPICE", "ngspice"), "-b", "run.sp"], cwd=folder,
                          capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BudgetError(f"ngspice failed in {folder} (exit {done.returncode})")
    sink, branch = printed(done.stdout, "sink"), printed(done.stdout, "branch")
    if not (sink > 0 and branch > 0):
        raise BudgetError(f"{folder}: sink {sink} A, branch {branch} A")
    return sink, branch


def main(argv=None):
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        work = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"error: {missing} is not set; the budget bench runs under signoff", file=sys.stderr)
        return 2
    root = os.getcwd()
    runner = Runner(work, header, netlist, root)

    def transient(point):
        vdd, temp = point
        waves = runner.waves(CODE, vdd, temp, PROBES)
        time = signal(waves, "time")
        return (clock_frequency(time, signal(waves, "v(clk_raw)"), vdd),
                loop_delay(time, signal(waves, "v(xdut.xcore.ramp_a)"), signal(waves, "v(xdut.r)"),
                           signal(waves, "v(xdut.g_b)"), vdd))

    try:
        with ThreadPoolExecutor(2) as pool:
            dc = dict(zip(GRID, pool.map(lambda point: dc_point(work, header, netlist, root, *point), GRID)))
            runs = dict(zip(GRID, pool.map(transient, GRID)))
            neighbours = list(pool.map(lambda code: runner.frequency(code, PICK_VDD, PICK_TEMP), (CODE - 1, CODE + 1)))
    except (TrimError, BudgetError, WaveError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    reference = (PICK_VDD, PICK_TEMP)
    f_ref, (comparator_ref, latch_ref) = runs[reference]
    sink_ref, branch_ref = dc[reference]
    half_period = 0.5 / f_ref
    step = max(abs(f / f_ref - 1.0) for f in neighbours)
    nominal_temp = [point for point in GRID if point[1] == PICK_TEMP]
    nominal_vdd = [point for point in GRID if point[0] == PICK_VDD]

    def delay_pct(points, part=None):
        """Largest move of the loop delay, or of one part of it, from the reference point, over a half period."""
        def delay(point):
            parts = runs[point][1]
            return sum(parts) if part is None else parts[part]
        return max(100.0 * abs(delay(point) - delay(reference)) / half_period for point in points)

    figures = {
        "quantisation_pct": 50.0 * step,
        "pin_pct": spread_pct([dc[p][0] for p in GRID], sink_ref),
        "mirror_pct": spread_pct([dc[p][1] / dc[p][0] for p in GRID], branch_ref / sink_ref),
        "delay_supply_pct": delay_pct(nominal_temp),
        "comparator_supply_pct": delay_pct(nominal_temp, 0),
        "latch_supply_pct": delay_pct(nominal_temp, 1),
        "delay_temperature_pct": delay_pct(nominal_vdd),
        "temperature_pct": spread_pct([runs[p][0] for p in nominal_vdd], f_ref),
        "supply_temperature_pct": spread_pct([runs[p][0] for p in GRID], f_ref),
        "loop_delay_ns": 1e9 * (comparator_ref + latch_ref),
        "comparator_delay_ns": 1e9 * comparator_ref,
        "code16_error_pct": error_pct(f_ref),
    }
    figures["worst_case_pct"] = figures["supply_temperature_pct"] + figures["quantisation_pct"]
    with (work / "budget.txt").open("w") as report:
        for point in GRID:
            f, (comparator, latch) = runs[point]
            sink, branch = dc[point]
            report.write(f"{point[0]:.2f} V {point[1]:6.1f} C: {f / 1e6:.4f} MHz, comparator {comparator * 1e12:.1f} ps, "
                         f"latch and phase gate {latch * 1e12:.1f} ps, sink {sink * 1e6:.4f} uA, "
                         f"branch {branch * 1e6:.4f} uA\n")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
