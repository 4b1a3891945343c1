"""Trim bench: pick the code at 27 C and 1.2 V for the corner, then hold it over supply and temperature.

Runs as a signoff command bench. Each run is the whole oscillator, counter co-simulated, started from
its operating point with the bias settled and the start hold over, and measured on clk_raw over its
last whole cycles.
"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from wasrel import jitter
from wasrel.waves import WaveError, crossings, read_wrdata, signal

TARGET_HZ = 48e6
CODES = range(32)
NOMINAL_CODE = 16
BASE_UNITS = 60          # mirror units always on; the code adds legs of 1 to 16 units
LOOP_DELAY_GUESS = 1.5e-9   # the drawn core's loop delay at tt, a starting point for the search
PICK_VDD, PICK_TEMP = 1.2, 27.0
SUPPLIES = (1.08, 1.2, 1.32)
TEMPERATURES = (-40.0, 27.0, 105.0)
RUN_NS = 160            # the start and five cycles at 40 MHz: four to settle and one to measure
MEASURED_CYCLES = 1     # whole cycles at the end of each run


class TrimError(Exception):
    """A run that failed, or frequencies that no code can bracket."""


def first_guess(nominal, target=TARGET_HZ, delay=LOOP_DELAY_GUESS):
    """Code expected to hit target, from the frequency at the nominal code.

    The ramp time scales with 1 / current, and the current with the base units plus the code; the loop
    delay is taken as fixed. The search walks on from here, so a rough delay costs a run or two.
    """
    ramp_now = 0.5 / nominal - delay
    ramp_wanted = 0.5 / target - delay
    if not (ramp_now > 0 and ramp_wanted > 0):
        raise TrimError(f"no ramp time left at {nominal / 1e6:.3f} MHz with {delay * 1e9:.2f} ns of loop delay")
    code = round((BASE_UNITS + NOMINAL_CODE) * ramp_now / ramp_wanted - BASE_UNITS)
    return min(max(code, CODES[0]), CODES[-1])


def pick_code(measure, target=TARGET_HZ):
    """Code whose frequency lies closest to target, on a frequency that rises with code.

    Starts at the first guess from the nominal code and walks one code at a time until two neighbours
    bracket target or the range ends. measure(code) returns the frequency in Hz. Returns
    (code, {code: frequency}).
    """
    seen = {}

    def frequency(code):
        if code not in seen:
            seen[code] = measure(code)
        return seen[code]

    code = first_guess(frequency(NOMINAL_CODE), target)
    while True:
        below = frequency(code) < target
        step = 1 if below else -1
        following = code + step
        if following not in CODES or (frequency(following) < target) != below:
            break
        code = following
    ordered = sorted(seen)
    if any(seen[a] >= seen[b] for a, b in zip(ordered, ordered[1:])):
        raise TrimError(f"frequency does not rise with code: {seen}")
    best = min(seen, key=lambda c: abs(seen[c] - target))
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


SHUNT = "1e12"          # ohm from every node to ground in the measured run
SEED_SHUNT = "1e9"      # ohm in the run that seeds its operating point


def deck_text(header, netlist, root, code, vdd, temp, probes=("v(clk_raw)",), nodeset="", seed=False,
              supply=None, run_ns=RUN_NS, bench="trim"):
    """One whole-oscillator deck from its operating point.

    seed=True gives the short run that solves the operating point with 1 GOhm shunts and writes it to
    seed.raw; nodeset holds its node voltages as .nodeset lines for the measured run. supply replaces the
    steady vdd source's value (a pwl that starts at vdd), and bench names the deck in its title line.
    """
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    saved = " ".join(probes)
    if seed:
        analysis = "set filetype=ascii\ntran 50p 10p\nwrite seed.raw\n"
    else:
        analysis = (f"save {saved}\n"
                    "* Steps of at most 200 ps: the ramps are straight between the edges, where the error control\n"
                    "* sets the step.\n"
                    f"tran 50p {run_ns}n 0 200p\n"
                    f"set wr_singlescale\nset wr_vecnames\nwrdata wave.txt {saved}\n")
    return f"""* {bench} run: code {code}, {vdd} V, {temp} C{', operating point seed' if seed else ''}
.include {header}
.include {netlist}
.temp {temp}
.param vdd={vdd}
.include {root}/spice/wasrel.spice
.include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4
* OPERATING POINT
* A path to ground at every node. With none, the operating point met a singular matrix at the middle
* nodes of the comparators' series load resistors under mismatch; with 1 TOhm alone it failed at
* ss_cold at 1.08 V, -40 C and at 1.32 V, 105 C, and under two of four mismatch samples there. 1 GOhm
* always converges but moves the frequency by 1.4% at tt: it draws nanoamperes from the mirror's
* half-microampere units and the bias. So a short run with 1 GOhm solves the operating point first, and
* the measured run, at 1 TOhm (0.002% at tt), starts from its node voltages as .nodeset
* (doc/failures/trim-start.rst).
.option rshunt={SEED_SHUNT if seed else SHUNT}
{nodeset}.param trim_code={code}
{fixture(root)}

vdd vdd_src 0 {vdd if supply is None else supply}
rdd vdd_src vdd 0.5
vpd pd_src 0 0
rpd pd_src pd 1k
vpor por_src 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
rpor por_src por 1k

* START
* The operating point is solved with the start hold's capacitor at 0.35 V, below its inverter's threshold
* at every corner, so the bias is on and settled while the ramps sit in reset. The capacitor then charges
* past the threshold within about 30 ns and the loop starts; the first cycles settle the ramps and are
* not measured.
.ic v(xdut.xbias.tin)=0.35

.control
set num_threads=1
{analysis}.endc
.end
"""


def nodeset_lines(raw):
    """.nodeset lines from the first point of an ASCII raw file: every node voltage of the circuit.

    Branch currents and the models' internal nodes (names with '#') are left out.
    """
    try:
        lines = Path(raw).read_text().splitlines()
        count = next(int(line.split(":")[1]) for line in lines if line.startswith("No. Variables:"))
        first = lines.index("Variables:") + 1
        names = [lines[first + k].split()[1] for k in range(count)]
        start = lines.index("Values:") + 1
        values = [float(lines[start].split()[1])] + [float(lines[start + k].strip()) for k in range(1, count)]
    except (OSError, StopIteration, ValueError, IndexError) as error:
        raise TrimError(f"{raw}: no operating point to read ({error})") from None
    kept = [f"{name}={value:.9g}" for name, value in zip(names, values)
            if name.startswith("v(") and "#" not in name]
    if not kept:
        raise TrimError(f"{raw}: no node voltages")
    return "".join(f".nodeset {' '.join(kept[k:k + 8])}\n" for k in range(0, len(kept), 8))


class Runner:
    """Writes and runs one deck a folder, in a work folder of its own."""

    def __init__(self, work, header, netlist, root):
        self.work, self.header, self.netlist, self.root = Path(work), header, netlist, root
        self.spiceinit = Path(header).with_name(".spiceinit")

    def waves(self, code, vdd, temp, probes=("v(clk_raw)",), supply=None, run_ns=RUN_NS, bench="trim"):
        """The waveforms of one whole-oscillator run, with clk_raw and any other probes."""
        options = dict(supply=supply, run_ns=run_ns, bench=bench)
        folder = self.work / f"code{code}_{vdd:g}V_{temp:g}C"
        folder.mkdir(parents=True, exist_ok=True)
        link = folder / COUNTER_LINK
        if not link.is_symlink():
            link.symlink_to(Path(self.root, COUNTER).resolve())
        self.ngspice_run(folder, "seed", deck_text(self.header, self.netlist, self.root, code, vdd, temp, seed=True,
                                                   **options))
        nodeset = nodeset_lines(folder / "seed.raw")
        (folder / "seed.raw").unlink()     # 3.5 MB of every vector; its node voltages are in run.sp
        self.ngspice_run(folder, "run", deck_text(self.header, self.netlist, self.root, code, vdd, temp, probes,
                                                  nodeset=nodeset, **options))
        try:
            return read_wrdata(folder / "wave.txt")
        except WaveError as error:
            raise TrimError(f"{folder}: {error}") from None

    def ngspice_run(self, folder, name, text):
        """One deck in the run's folder, with the configuration's .spiceinit beside it."""
        try:
            jitter.run_deck(folder, name, text, self.spiceinit)
        except jitter.JitterError as error:
            raise TrimError(str(error)) from None

    def frequency(self, code, vdd, temp):
        waves = self.waves(code, vdd, temp)
        try:
            return clock_frequency(signal(waves, "time"), signal(waves, "v(clk_raw)"), vdd)
        except WaveError as error:
            raise TrimError(f"code {code}, {vdd} V, {temp} C: {error}") from None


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
