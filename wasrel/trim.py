"""Trim bench: pick the code at 27 C and 1.2 V for the corner, then hold it over supply and temperature.

Runs as a signoff command bench. Each run is the whole oscillator, counter co-simulated, released from
power-down at 5 ns and measured on clk_raw over its last whole cycles.
"""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from wasrel.waves import WaveError, crossings, read_wrdata, signal

TARGET_HZ = 48e6
CODES = range(32)
NOMINAL_CODE = 16
PICK_VDD, PICK_TEMP = 1.2, 27.0
SUPPLIES = (1.08, 1.2, 1.32)
TEMPERATURES = (-40.0, 27.0, 105.0)
RUN_NS = 250            # long enough for the bias to settle at every corner
MEASURED_CYCLES = 4     # whole cycles at the end of each run


class TrimError(Exception):
    """A run that failed, or frequencies that no code can bracket."""


def pick_code(measure, target=TARGET_HZ):
    """Code whose frequency lies closest to target, by bisection on a frequency that rises with code.

    measure(code) returns the frequency in Hz. Returns (code, {code: frequency}).
    """
    seen = {}

    def frequency(code):
        if code not in seen:
            seen[code] = measure(code)
        return seen[code]

    low, high = CODES[0], CODES[-1]
    if frequency(NOMINAL_CODE) >= target:
        high = NOMINAL_CODE
    else:
        low = NOMINAL_CODE
    while high - low > 1:
        middle = (low + high) // 2
        if frequency(middle) >= target:
            high = middle
        else:
            low = middle
    candidates = [code for code in (low, high) if code in seen or code in (CODES[0], CODES[-1])]
    best = min(candidates, key=lambda code: abs(frequency(code) - target))
    ordered = sorted(seen)
    if any(seen[a] >= seen[b] for a, b in zip(ordered, ordered[1:])):
        raise TrimError(f"frequency does not rise with code: {seen}")
    return best, seen


def error_pct(frequency, target=TARGET_HZ):
    return 100.0 * abs(frequency / target - 1.0)


def worst_error_pct(frequencies, target=TARGET_HZ):
    """Largest error over a set of frequencies, in percent of target."""
    if not frequencies:
        raise TrimError("no frequencies to judge")
    return max(error_pct(value, target) for value in frequencies)


def clock_frequency(time, clk_raw, vdd, cycles=MEASURED_CYCLES):
    """Mean frequency over the last whole cycles between rising edges."""
    rises = crossings(time, clk_raw, vdd / 2, True)
    if rises.size < cycles + 1:
        raise WaveError(f"{rises.size} rising edges on clk_raw, {cycles + 1} needed")
    return cycles / float(rises[-1] - rises[-1 - cycles])


def trim_levels(code, vdd):
    return [vdd * ((code >> bit) & 1) for bit in range(5)]


COUNTER = "build/wakeup/wasrel_wakeup.vvp"
COUNTER_LINK = "counter.vvp"    # in each run folder; ngspice lower-cases the deck, and a root may hold capitals


def fixture(root):
    """The benches' fixture for a command run, the counter named by its link in the run folder.

    signoff fills in $ROOT for decks, not for commands. ngspice lower-cases the sim_args string, so an
    absolute path with capitals names no file, and the Icarus shim then hangs instead of failing.
    """
    text = Path(root, "benches/fixture.spice").read_text()
    counter = Path(root, COUNTER)
    if not counter.is_file():
        raise TrimError(f"no compiled counter {counter}; run make")
    text = text.replace(f"$ROOT/{COUNTER}", COUNTER_LINK)
    if "$ROOT" in text:
        raise TrimError("benches/fixture.spice names $ROOT for more than the counter")
    return text


def deck_text(header, netlist, root, code, vdd, temp):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return f"""* trim run: code {code}, {vdd} V, {temp} C
.include {header}
.include {netlist}
.temp {temp}
.param vdd={vdd}
.include {root}/spice/wasrel_core.spice
.include {root}/spice/wasrel.spice
.include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4
.param trim_code={code}
{fixture(root)}

vdd vdd_src 0 {vdd}
rdd vdd_src vdd 0.5
vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
rpd pd_src pd 1k
vpor por_src 0 0
rpor por_src por 1k

.control
set num_threads=1
save v(clk_raw)
tran 50p {RUN_NS}n
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk_raw)
.endc
.end
"""


class Runner:
    """Writes and runs one deck a folder, in a work folder of its own."""

    def __init__(self, work, header, netlist, root):
        self.work, self.header, self.netlist, self.root = Path(work), header, netlist, root
        self.ngspice = os.environ.get("NGSPICE", "ngspice")
        self.spiceinit = Path(header).with_name(".spiceinit")

    def frequency(self, code, vdd, temp):
        folder = self.work / f"code{code}_{vdd:g}V_{temp:g}C"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(deck_text(self.header, self.netlist, self.root, code, vdd, temp))
        link = folder / COUNTER_LINK
        if not link.is_symlink():
            link.symlink_to(Path(self.root, COUNTER).resolve())
        if self.spiceinit.is_file():
            (folder / ".spiceinit").write_text(self.spiceinit.read_text())
        with (folder / "run.log").open("w") as log:
            done = subprocess.run([self.ngspice, "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        if done.returncode != 0:
            raise TrimError(f"ngspice failed in {folder} (exit {done.returncode})")
        try:
            waves = read_wrdata(folder / "wave.txt")
            return clock_frequency(signal(waves, "time"), signal(waves, "v(clk_raw)"), vdd)
        except WaveError as error:
            raise TrimError(f"{folder}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once over supply and temperature")
    args = parser.parse_args(argv)
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        work = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"error: {missing} is not set; the trim bench runs under signoff", file=sys.stderr)
        return 2
    runner = Runner(work, header, netlist, os.getcwd())
    report = work / "trim.txt"
    try:
        code, searched = pick_code(lambda c: runner.frequency(c, PICK_VDD, PICK_TEMP))
        grid = [(vdd, temp) for vdd in SUPPLIES for temp in TEMPERATURES]
        with ThreadPoolExecutor(max(1, args.jobs)) as pool:
            trimmed = dict(zip(grid, pool.map(lambda point: runner.frequency(code, *point)
                                               if point != (PICK_VDD, PICK_TEMP) else searched[code], grid)))
    except TrimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with report.open("w") as handle:
        for c in sorted(searched):
            handle.write(f"search code {c:2d}: {searched[c] / 1e6:.4f} MHz\n")
        for (vdd, temp), value in trimmed.items():
            handle.write(f"code {code:2d} {vdd:.2f} V {temp:6.1f} C: {value / 1e6:.4f} MHz\n")
    print(f"trim_code = {code}")
    print(f"freq_error_pct = {worst_error_pct(trimmed.values()):.4g}")
    print(f"untrimmed_error_pct = {error_pct(searched[NOMINAL_CODE]):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
