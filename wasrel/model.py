"""Model of the oscillator: frequency, duty, jitter and wake-up from block runs at one corner.

Each half period is one ramp charged from 0 V to its comparator's trip point, then the loop delay:

    T_half,x = C_x (V_ref + V_os,x) / I_x(code, T, V) + t_d,x(T, V),   x = a, b
    t_d,x    = t_start,x + t_in,x + t_comp,x + t_latch,x
    f        = 1 / (T_half,a + T_half,b)

I moves a little along the ramp, so the ramp term is taken as the integral of C / I(v) from 0 to the trip
point V_ref + V_os, which is C (V_ref + V_os) / I for the ramp's effective current. I(v) is the DC current
into the ramp held at v, and V_os the comparator's DC trip point less V_ref. C is the charge per volt that
the ramp takes on its straight part (0.1 to 0.2 V) in the loop-delay runs, at the current that I(v) gives
there, because a small-signal capacitance at 1 MHz includes Miller charge of the comparator's input pair that
a ramp of a few nanoseconds does not see (780 fF at 0.2 V against 772 fF at 30 MHz, ff_hot). t_start is the
lag from the switch gate's edge to the ramp's start, extrapolated back along its straight part. t_in is the
time that the ramp loses between 0.2 V and the trip point, where the comparator's input pair starts to
conduct and takes charge of its own, over what C and I give there (60 ps at code 0 and 20 ps at code 31,
ff_hot). t_comp runs from the trip point to the comparator's output edge, and t_latch from there to the
other switch's gate edge.
"""

import argparse
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from wasrel import jitter, trim
from wasrel.waves import WaveError, crossings, read_wrdata, signal

CODES = tuple(range(32))
MEASURED_CODES = (0, 16, 31)     # codes of the transient block runs and of the whole-oscillator check
COUNTED_CYCLES = 8               # the counter's CYCLES
WAKE_EDGES = COUNTED_CYCLES + 1  # clk_raw periods from its first rising edge to the end of clk's first cycle
SETTLE_FRACTION = 0.9            # the start hold must not end before the mirror current reaches this fraction
SWEEP_STEP = 0.01                # V, ramp voltages of the current sweep
SWEEP_TOP = 0.48
TRIP_FROM, TRIP_TO, TRIP_STEP = 0.36, 0.44, 0.0002
EDGE_LOW, EDGE_HIGH = 0.1, 0.2   # straight part of the ramp, for its start and its capacitance
GRID_SUPPLIES = (1.08, 1.2, 1.32)
GRID_TEMPERATURES = (-40.0, 27.0, 105.0)
JITTER_CYCLES = (1, 2, 5, 10, 20, 50, 100, 200, 500, 1000)


class ModelError(Exception):
    """A block run that failed, a result that is missing or garbled, or parameters the model can't use."""


# EQUATIONS
def ramp_time(voltage, capacitance, current, swing):
    """Time for a ramp to rise from the first voltage to swing (s), the integral of C(v) / I(v) over v.

    voltage in V, capacitance in F and current in A, sampled on the same rising voltages.
    """
    voltage = np.asarray(voltage, float)
    capacitance = np.asarray(capacitance, float)
    current = np.asarray(current, float)
    if voltage.size < 2 or voltage.shape != capacitance.shape or voltage.shape != current.shape:
        raise ModelError("ramp time needs capacitance and current on the same two or more voltages")
    if np.any(np.diff(voltage) <= 0):
        raise ModelError("ramp voltages must rise")
    if not np.all(capacitance > 0) or not np.all(current > 0):
        raise ModelError("ramp capacitance and current must be positive")
    if not voltage[0] < swing <= voltage[-1]:
        raise ModelError(f"swing {swing:g} V lies outside the sampled {voltage[0]:g} to {voltage[-1]:g} V")
    grid = np.concatenate([voltage[voltage < swing], [swing]])
    return float(np.trapezoid(np.interp(grid, voltage, capacitance / current), grid))


def loop_delay(start, comparator_input, comparator, latch):
    """t_d of one half period (s)."""
    return start + comparator_input + comparator + latch


def half_period(ramp, delay):
    return ramp + delay


def frequency(half_a, half_b):
    """Oscillation frequency (Hz) from both half periods (s)."""
    if not (half_a > 0 and half_b > 0):
        raise ModelError(f"half periods must be positive, got {half_a:g} and {half_b:g} s")
    return 1.0 / (half_a + half_b)


def duty_error_pct(half_a, half_b):
    """Distance of the duty cycle from 50%, in percent of the period."""
    return 100.0 * abs(half_a / (half_a + half_b) - 0.5)


def agreement_pct(model, transistor):
    """Worst of |f_model / f_transistor - 1| over the codes of both, in percent."""
    if not model or set(model) != set(transistor):
        raise ModelError(f"model codes {sorted(model)} and transistor codes {sorted(transistor)} differ")
    if not all(value > 0 for value in transistor.values()):
        raise ModelError("a transistor frequency is not positive")
    return max(100.0 * abs(model[code] / transistor[code] - 1.0) for code in model)


def steps_pct(frequencies):
    """Frequency step from each code to the next, in percent of the lower code's frequency."""
    values = np.asarray(frequencies, float)
    return 100.0 * (values[1:] / values[:-1] - 1.0)


def accumulated_jitter(cycles, period, slope, current, comparator_v, reset_v, noise_frequency, current_density):
    """Rms timing error of an edge counted cycles after a reference edge (s).

    Every half period adds its own comparator and reset noise over the ramp slope (V/s), so those
    terms grow as the square root of the cycles. The mirror current's noise (A^2/Hz) is integrated over
    the whole interval, so its flicker part grows faster.
    """
    if not (period > 0 and slope > 0 and current > 0 and cycles >= 1):
        raise ModelError("jitter needs a positive period, slope, current and cycle count")
    white = 2 * cycles * ((comparator_v / slope) ** 2 + (reset_v / slope) ** 2)
    charge = jitter.charge_variance(noise_frequency, current_density, cycles * period)
    return math.sqrt(white + charge / current ** 2)


def wake_time(settle, half_b, period, edges=WAKE_EDGES):
    """Time from power-down release to the end of clk's first whole cycle (s).

    The bias turns on and the start hold ends (settle), ramp b charges first and its comparator gives
    clk_raw's first rising edge; the counter then lets clk through after COUNTED_CYCLES rising edges, on
    the next falling edge.
    """
    return settle + half_b + edges * period


# PARAMETERS
@dataclass
class Parameters:
    """Fitted parameters at one supply and temperature of one process corner, SI units."""

    corner: str
    vdd: float
    temp: float
    voltage: list                  # ramp voltages of the current sweep
    current_a: dict                # code: mirror current into ramp a at each voltage
    current_b: dict
    trip_a: float                  # V_ref + V_os of each comparator
    trip_b: float
    delays: dict                   # code: {start_a, comp_a, latch_a, start_b, comp_b, latch_b, straight_a, ...}
    capacitance_a: float = math.nan
    capacitance_b: float = math.nan
    settle: float = math.nan       # start hold over, from power-down release
    noise: dict = field(default_factory=dict)

    def ramp_terms(self, side, code):
        """Current against ramp voltage at code, capacitance and trip point of ramp side."""
        current = self.current_a if side == "a" else self.current_b
        if str(code) not in current:
            raise ModelError(f"no mirror current for code {code} at {self.corner}")
        return (np.asarray(current[str(code)], float), self.capacitance_a if side == "a" else self.capacitance_b,
                self.trip_a if side == "a" else self.trip_b)

    def ramp(self, side, code):
        current, capacitance, trip = self.ramp_terms(side, code)
        voltage = np.asarray(self.voltage, float)
        return ramp_time(voltage, np.full(voltage.size, capacitance), current, trip)

    def ramp_between(self, side, code, low):
        """Ramp time from low to the trip point (s), from C and I alone."""
        current, capacitance, trip = self.ramp_terms(side, code)
        grid = np.linspace(low, trip, 81)
        return float(capacitance * np.trapezoid(np.interp(grid, np.asarray(self.voltage, float), 1.0 / current), grid))

    def delay(self, side, code):
        """t_d of the half period in which ramp side charges, interpolated over the measured codes."""
        measured = sorted(int(c) for c in self.delays)
        if not measured:
            raise ModelError(f"no loop delays at {self.corner}")

        def term(name):
            return float(np.interp(code, measured, [self.delays[str(c)][name] for c in measured]))

        # ramp x's half: its own start, its comparator's input charge and delay, then the latch
        return loop_delay(term(f"start_{side}"), term(f"input_{side}"), term(f"comp_{side}"), term(f"latch_{side}"))

    def halves(self, code):
        return (half_period(self.ramp("a", code), self.delay("a", code)),
                half_period(self.ramp("b", code), self.delay("b", code)))

    def frequency(self, code):
        return frequency(*self.halves(code))

    def duty_error_pct(self, code):
        return duty_error_pct(*self.halves(code))

    def wake(self, code):
        half_a, half_b = self.halves(code)
        if not math.isfinite(self.settle):
            raise ModelError(f"no bias settling time at {self.corner}")
        return wake_time(self.settle, half_b, half_a + half_b)

    def slope(self, code):
        """Mean ramp slope (V/s) of both ramps at code."""
        return 0.5 * (self.trip_a / self.ramp("a", code) + self.trip_b / self.ramp("b", code))

    def jitter(self, code, cycles):
        if not self.noise:
            raise ModelError(f"no noise densities at {self.corner}")
        noise = self.noise
        half_a, half_b = self.halves(code)
        return accumulated_jitter(cycles, half_a + half_b, self.slope(code), noise["current"],
                                  noise["comparator_v"], noise["reset_v"],
                                  np.asarray(noise["frequency"]), np.asarray(noise["current_density"]))


def save(parameters, path):
    Path(path).write_text(json.dumps([asdict(p) for p in parameters], indent=1) + "\n")


def load(path):
    """Parameters from a JSON record; a missing file or entry fails."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no model record {path}")
    try:
        entries = json.loads(path.read_text())
        return [Parameters(**entry) for entry in entries]
    except (json.JSONDecodeError, TypeError) as error:
        raise ModelError(f"{path}: unreadable model record ({error})") from None


# BLOCK RUNS
def trim_sources(code, vdd):
    return "".join(f"vt{bit} t{bit} 0 {vdd * ((code >> bit) & 1):g}\n" for bit in range(5))


def bias_fixture(vdd, temp):
    """Supply, reference, iref sink and bias cells as every bench has them, at one supply and temperature."""
    return f""".temp {temp:g}
.param vdd={vdd:g}
vdd vdd 0 {vdd:g}
vbench vdd_bench 0 {vdd:g}
iref_feed vdd_bench sink_gate 10u
xsink_diode sink_gate sink_gate 0 0 sg13_lv_nmos w=4u l=2u ng=2
xsink_out iref sink_gate 0 0 sg13_lv_nmos w=4u l=2u ng=2
rleak iref 0 10meg
vvref vref_src 0 0.4
rvref vref_src vref 1k
xcvref vref 0 cap_cmim w=26u l=26u
xbias iref vg vbp vbpc pd pdb hold holdb vdd 0 wasrel_bias
xpinamp iref vref vg pd pdb vdd 0 wasrel_pinamp
"""


HELD_CORE = "xcore vbp vbpc t0 t1 t2 t3 t4 vref g_a r_a g_b r_b gab gbb s r pd holdb vdd 0 ramp_a ramp_b wasrel_core_probe\n"
FREE_CORE = "xcore vbp vbpc t0 t1 t2 t3 t4 vref g_a r_a g_b r_b gab gbb s r pd holdb vdd 0 wasrel_core\n"

# both switches closed and both resets open, each ramp held through its own sense source
HELD_RAMPS = """vga g_a 0 0
vgb g_b 0 0
vra r_a 0 0
vrb r_b 0 0
vgab gab 0 {vdd}
vgbb gbb 0 {vdd}
vsense_a ramp_a held 0
vsense_b ramp_b held 0
xload_r 0 r 0 0 sg13_lv_nmos w=1.5u l=0.13u
xload_s 0 s 0 0 sg13_lv_nmos w=1.5u l=0.13u
"""

WRITE = "set wr_singlescale\nset wr_vecnames\n"


def statics_deck(head, vdd, temp, codes):
    """Mirror currents against ramp voltage at each code, and the comparators' trip points."""
    lines = [f"* model: mirror current and trip points, {vdd:g} V, {temp:g} C",
             head, bias_fixture(vdd, temp), "vpd pd 0 0", trim_sources(codes[0], vdd),
             HELD_RAMPS.replace("{vdd}", f"{vdd:g}"), "vhold held 0 0.2", HELD_CORE,
             ".control", "set num_threads=1", WRITE.strip()]
    for code in codes:
        lines += [f"alter vt{bit} dc {vdd * ((code >> bit) & 1):g}" for bit in range(5)]
        lines += [f"dc vhold 0 {SWEEP_TOP} {SWEEP_STEP}", f"wrdata current_{code}.txt i(vsense_a) i(vsense_b)"]
    lines += [f"alter vt{bit} dc {vdd * ((16 >> bit) & 1):g}" for bit in range(5)]
    lines += [f"dc vhold {TRIP_FROM} {TRIP_TO} {TRIP_STEP}", "wrdata trip.txt v(r) v(s)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def edges_deck(head, vdd, temp, code, stop):
    """Core, latch and output buffer oscillating from the bias's operating point, for the loop delays.

    The latch alone is held in power-down for the first 2 ns, so the operating point has it at reset
    while the bias and comparators are already on.
    """
    return f"""* model: loop delays, code {code}, {vdd:g} V, {temp:g} C
{head}{bias_fixture(vdd, temp)}vpd pd 0 0
vpd_latch pd_latch 0 pwl(0 {vdd:g} 2n {vdd:g} 2.05n 0)
{trim_sources(code, vdd)}ven en 0 0
cclk clk 0 50f
{FREE_CORE}xlatch s r pd_latch q g_a r_a g_b r_b gab gbb vdd 0 wasrel_latch
xoutbuf q en clk_raw clk vdd 0 wasrel_outbuf
.control
set num_threads=1
save v(xcore.ramp_a) v(xcore.ramp_b) v(s) v(r) v(g_a) v(g_b)
tran 25p {stop * 1e9:.3f}n
{WRITE}wrdata edges.txt v(xcore.ramp_a) v(xcore.ramp_b) v(s) v(r) v(g_a) v(g_b)
.endc
.end
"""


def settle_deck(head, vdd, temp):
    """Mirror current into held ramp a and the start hold after power-down release at 5 ns."""
    return f"""* model: bias settling from power-down release, code 16, {vdd:g} V, {temp:g} C
{head}{bias_fixture(vdd, temp)}vpd pd 0 pwl(0 {vdd:g} 5n {vdd:g} 5.05n 0)
{trim_sources(16, vdd)}{HELD_RAMPS.replace("{vdd}", f"{vdd:g}")}vhold held 0 0.2
{HELD_CORE}.control
set num_threads=1
save i(vsense_a) v(hold)
tran 50p 250n
{WRITE}wrdata settle.txt i(vsense_a) v(hold)
.endc
.end
"""


def run_deck(folder, name, text, spiceinit):
    try:
        return jitter.run_deck(folder, name, text, spiceinit)
    except jitter.JitterError as error:
        raise ModelError(str(error)) from None


def waves(path, names):
    try:
        data = read_wrdata(path)
        return [signal(data, name) for name in names]
    except WaveError as error:
        raise ModelError(str(error)) from None


def echoed(output, name):
    try:
        return jitter.printed(output, name)
    except jitter.JitterError as error:
        raise ModelError(str(error)) from None


def trip_point(sweep, output, vdd):
    """Ramp voltage at which a comparator output crosses half the supply, rising."""
    times = crossings(sweep, output, vdd / 2, True)
    if times.size != 1:
        raise ModelError(f"comparator output crosses mid supply {times.size} times in the trip sweep, once needed")
    return float(times[0])


def straight_part(time, ramp, after):
    """The ramp's straight part after a time: where the line through EDGE_LOW and EDGE_HIGH meets 0 V, and
    the time from EDGE_LOW to EDGE_HIGH."""
    low = crossings(time, ramp, EDGE_LOW, True)
    high = crossings(time, ramp, EDGE_HIGH, True)
    low, high = low[low > after], high[high > after]
    if low.size == 0 or high.size == 0 or high[0] <= low[0]:
        return None
    duration = high[0] - low[0]
    return low[0] - EDGE_LOW * duration / (EDGE_HIGH - EDGE_LOW), duration


def straight_capacitance(voltage, current, duration):
    """Charge per volt (F) of a ramp that took duration to rise from EDGE_LOW to EDGE_HIGH at current(v)."""
    voltage = np.asarray(voltage, float)
    grid = np.linspace(EDGE_LOW, EDGE_HIGH, 41)
    inverse = np.interp(grid, voltage, 1.0 / np.asarray(current, float))
    if not (duration > 0 and np.all(inverse > 0)):
        raise ModelError("the straight part needs a positive duration and current")
    return duration / float(np.trapezoid(inverse, grid))


def loop_delays(time, ramp_a, ramp_b, s, r, g_a, g_b, trip_a, trip_b, vdd):
    """Mean delay terms over the half periods after the first, from one oscillating run."""
    half = vdd / 2
    terms = {name: [] for name in ("start_a", "comp_a", "latch_a", "start_b", "comp_b", "latch_b",
                                   "straight_a", "straight_b", "top_a", "top_b")}
    # ramp b fires s, which closes switch a; ramp a fires r, which closes switch b
    for side, ramp, trip, fired, other_gate, other_ramp, other, other_trip in (
            ("b", ramp_b, trip_b, s, g_a, ramp_a, "a", trip_a), ("a", ramp_a, trip_a, r, g_b, ramp_b, "b", trip_b)):
        fires = crossings(time, fired, half, True)
        trips = crossings(time, ramp, trip, True)
        closes = crossings(time, other_gate, half, False)
        for index, fire in enumerate(fires):
            if side == "b" and index == 0:
                continue            # the first half period starts from power-down
            before = trips[trips < fire]
            after = closes[closes > fire]
            if before.size == 0 or after.size == 0:
                continue
            straight = straight_part(time, other_ramp, after[0])
            if straight is None:
                continue
            start, duration = straight
            terms[f"comp_{side}"].append(fire - before[-1])
            terms[f"latch_{side}"].append(after[0] - fire)
            terms[f"start_{other}"].append(start - after[0])
            terms[f"straight_{other}"].append(duration)
            high = crossings(time, other_ramp, EDGE_HIGH, True)
            top = crossings(time, other_ramp, other_trip, True)
            high, top = high[high > after[0]], top[top > after[0]]
            if high.size and top.size and top[0] > high[0]:
                terms[f"top_{other}"].append(top[0] - high[0])
    counts = {name: len(values) for name, values in terms.items()}
    if min(counts.values()) < 1:
        raise ModelError(f"too few whole half periods in the loop-delay run: {counts}")
    return {name: float(np.mean(values)) for name, values in terms.items()}


class Blocks:
    """The model's block runs at one supply and temperature, each deck in its own folder."""

    def __init__(self, work, header, netlist, corner):
        self.work, self.corner = Path(work), corner
        self.spiceinit = Path(header).with_name(".spiceinit")
        self.work.mkdir(parents=True, exist_ok=True)
        try:
            probe, _ = jitter.probe_core(Path(netlist).read_text(), nets=("ramp_a", "ramp_b"))
        except (OSError, jitter.JitterError) as error:
            raise ModelError(f"no core to probe in {netlist}: {error}") from None
        probe_path = self.work / "core_probe.spice"
        probe_path.write_text(probe)
        self.head = f".include {header}\n.include {netlist}\n.include {probe_path}\n"

    def fit(self, vdd, temp, codes=MEASURED_CODES, settle=True):
        folder = self.work / f"{vdd:g}V_{temp:g}C"
        run_deck(folder, "statics", statics_deck(self.head, vdd, temp, list(codes)), self.spiceinit)
        voltage = None
        current_a, current_b = {}, {}
        for code in codes:
            sweep, into_a, into_b = waves(folder / f"current_{code}.txt", ["v-sweep", "i(vsense_a)", "i(vsense_b)"])
            voltage = sweep if voltage is None else voltage
            if sweep.shape != voltage.shape or voltage[0] > 1e-9:
                raise ModelError(f"{folder}: current sweep of code {code} does not start at 0 V")
            current_a[str(code)], current_b[str(code)] = into_a.tolist(), into_b.tolist()
        sweep, out_r, out_s = waves(folder / "trip.txt", ["v-sweep", "v(r)", "v(s)"])
        parameters = Parameters(self.corner, vdd, temp, voltage.tolist(), current_a, current_b,
                                trip_point(sweep, out_r, vdd), trip_point(sweep, out_s, vdd), {})

        for code in MEASURED_CODES:
            # a first estimate of the period, 0.85 pF a ramp, sets the run's length
            estimate = 0.85e-12 * parameters.trip_a * (1 / current_a[str(code)][0] + 1 / current_b[str(code)][0]) + 4e-9
            name = f"edges_{code}"
            sub = folder / name
            run_deck(sub, "edges", edges_deck(self.head, vdd, temp, code, 2e-9 + 2.6 * estimate), self.spiceinit)
            names = ["time", "v(xcore.ramp_a)", "v(xcore.ramp_b)", "v(s)", "v(r)", "v(g_a)", "v(g_b)"]
            terms = loop_delays(*waves(sub / "edges.txt", names), parameters.trip_a, parameters.trip_b, vdd)
            for side, current in (("a", current_a), ("b", current_b)):
                terms[f"capacitance_{side}"] = straight_capacitance(voltage, current[str(code)],
                                                                    terms[f"straight_{side}"])
            parameters.delays[str(code)] = terms
        parameters.capacitance_a = float(np.mean([d["capacitance_a"] for d in parameters.delays.values()]))
        parameters.capacitance_b = float(np.mean([d["capacitance_b"] for d in parameters.delays.values()]))
        for code, terms in parameters.delays.items():
            for side in "ab":
                terms[f"input_{side}"] = terms[f"top_{side}"] - parameters.ramp_between(side, code, EDGE_HIGH)
        if settle:
            run_deck(folder, "settle", settle_deck(self.head, vdd, temp), self.spiceinit)
            time, current, hold = waves(folder / "settle.txt", ["time", "i(vsense_a)", "v(hold)"])
            final = float(np.mean(current[time > time[-1] - 10e-9]))
            reached = crossings(time, current, SETTLE_FRACTION * final, True)
            if not final > 0 or reached.size == 0:
                raise ModelError(f"{folder}: the mirror current never reaches {SETTLE_FRACTION:.0%} of {final:g} A")
            released = crossings(time, hold, vdd / 2, False)
            if released.size == 0:
                raise ModelError(f"{folder}: the start hold never ends")
            if released[0] < reached[0]:
                raise ModelError(f"{folder}: the start hold ends at {released[0] * 1e9:.1f} ns, before the mirror "
                                 f"current reaches {SETTLE_FRACTION:.0%} at {reached[0] * 1e9:.1f} ns")
            parameters.settle = float(released[0] - 5e-9)
        return parameters


# COMMANDS
def environment():
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]),
                os.environ.get("SIGNOFF_CORNER", "corner"),
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        raise ModelError(f"{missing} is not set; the model's benches run under signoff") from None


def bench(args):
    """The model against the whole oscillator at the corner's own supply and temperature."""
    header, netlist, work, corner, vdd, temp = environment()
    parameters = Blocks(work / "blocks", header, netlist, corner).fit(vdd, temp)
    runner = trim.Runner(work / "whole", header, netlist, os.getcwd())
    try:
        with ThreadPoolExecutor(max(1, args.jobs)) as pool:
            measured = dict(zip(MEASURED_CODES, pool.map(lambda c: runner.frequency(c, vdd, temp), MEASURED_CODES)))
    except trim.TrimError as error:
        raise ModelError(str(error)) from None
    save([parameters], work / "model.json")
    model = {code: parameters.frequency(code) for code in MEASURED_CODES}
    for code in MEASURED_CODES:
        print(f"model_mhz_code{code} = {model[code] / 1e6:.5g}")
        print(f"transistor_mhz_code{code} = {measured[code] / 1e6:.5g}")
    print(f"duty_error_pct = {parameters.duty_error_pct(16):.4g}")
    print(f"wake_ns = {parameters.wake(16) * 1e9:.4g}")
    print(f"freq_error_pct = {agreement_pct(model, measured):.4g}")


def steps(args):
    """The model's trim steps at the corner, from the mirror current at every code."""
    header, netlist, work, corner, vdd, temp = environment()
    parameters = Blocks(work / "blocks", header, netlist, corner).fit(vdd, temp, codes=CODES, settle=False)
    values = steps_pct([parameters.frequency(code) for code in CODES])
    (work / "steps.txt").write_text("".join(f"code {c:2d} to {c + 1:2d}: {v:+.3f} %\n" for c, v in enumerate(values)))
    print(f"largest_step_pct = {values.max():.4g}")
    print(f"smallest_step_pct = {values.min():.4g}")


def grid(args):
    """Parameters over the whole supply and temperature grid, and the noise at the corner's own point."""
    header, netlist, work, corner, vdd, temp = environment()
    blocks = Blocks(work / "blocks", header, netlist, corner)
    points = [(v, t) for v in GRID_SUPPLIES for t in GRID_TEMPERATURES]
    with ThreadPoolExecutor(max(1, args.jobs)) as pool:
        fitted = list(pool.map(lambda point: blocks.fit(*point, codes=CODES), points))
    own = min(fitted, key=lambda p: abs(p.vdd - vdd) + abs(p.temp - temp))
    own.noise = noise(work / "noise", header, netlist)
    save(fitted, work / "model.json")
    print(f"grid_points = {len(fitted)}")


def noise(folder, header, netlist):
    """Comparator, reset and current noise at the corner, as the jitter bench takes them from .noise."""
    try:
        terms = jitter.noise_terms(folder, header, netlist, Path(header).with_name(".spiceinit"))
    except (jitter.JitterError, OSError) as error:
        raise ModelError(f"noise runs: {error}") from None
    return {"comparator_v": terms["comparator_v"], "reset_v": terms["reset_v"], "current": terms["current"],
            "frequency": terms["frequency"].tolist(), "current_density": terms["current_density"].tolist()}


# RECORDS
def own_point(fitted):
    """The grid point that carries the noise: the corner's own supply and temperature."""
    with_noise = [p for p in fitted if p.noise]
    if len(with_noise) != 1:
        raise ModelError(f"{len(with_noise)} grid points of {fitted[0].corner} carry noise densities, one needed")
    return with_noise[0]


def nominal_point(fitted):
    """The grid point at 1.2 V and 27 C, where the code is picked."""
    return next(p for p in fitted if (p.vdd, p.temp) == (1.2, 27.0))


def picked_code(parameters, target=trim.TARGET_HZ):
    return min(CODES, key=lambda code: abs(parameters.frequency(code) - target))


def clocks(corners):
    """clk_raw at each corner's own point for the counter's bench: codes 0, 16 and 31."""
    entries = []
    for fitted in corners:
        own = own_point(fitted)
        for code in MEASURED_CODES:
            half_a, half_b = own.halves(code)
            entries.append({"corner": own.corner, "code": code,
                            "start_ns": round((own.settle + half_b) * 1e9, 3),
                            "period_ns": round((half_a + half_b) * 1e9, 4),
                            "jitter_ps": round(own.jitter(code, 1) * 1e12, 3)})
    return entries


def report_lines(fitted):
    """The model's figures at one corner over the grid, as text."""
    own = own_point(fitted)
    corner = own.corner
    nominal = nominal_point(fitted)
    code = picked_code(nominal)
    lines = [f"corner {corner}: the code picked at 1.2 V and 27 C is {code}",
             "frequency against code (MHz), each supply and temperature:",
             "  V      C     " + " ".join(f"{c:6d}" for c in CODES)]
    trimmed = []
    for p in fitted:
        values = [p.frequency(c) for c in CODES]
        trimmed.append(values[code])
        lines.append(f"  {p.vdd:.2f} {p.temp:6.1f} " + " ".join(f"{v / 1e6:6.2f}" for v in values))
    worst = max(100 * abs(f / trim.TARGET_HZ - 1) for f in trimmed)
    low, high = nominal.frequency(CODES[0]), nominal.frequency(CODES[-1])
    values = steps_pct([nominal.frequency(c) for c in CODES])
    lines += [f"frequency error after trim over the grid: {worst:.2f} %",
              f"trim reach at 1.2 V and 27 C: {low / 1e6:.2f} to {high / 1e6:.2f} MHz "
              f"({100 * (low / trim.TARGET_HZ - 1):+.1f} to {100 * (high / trim.TARGET_HZ - 1):+.1f} % of 48 MHz), "
              f"steps {values.min():.2f} to {values.max():.2f} %",
              f"fastest clk_raw over the grid: {max(p.frequency(CODES[-1]) for p in fitted) / 1e6:.2f} MHz at code 31",
              f"duty error at code {code}, {own.vdd:.2f} V and {own.temp:.0f} C: {own.duty_error_pct(code):.3f} %",
              f"wake-up at code {code}, {own.vdd:.2f} V and {own.temp:.0f} C: {own.wake(code) * 1e9:.1f} ns "
              f"(start hold over after {own.settle * 1e9:.1f} ns)",
              f"accumulated jitter at code {code}, {own.vdd:.2f} V and {own.temp:.0f} C (ps rms, estimate from .noise):",
              "  " + "  ".join(f"{n}: {own.jitter(code, n) * 1e12:.1f}" for n in JITTER_CYCLES)]
    return lines


def summary(fitted):
    """The model's figures at one corner, for the datasheet's plots."""
    own = own_point(fitted)
    code = picked_code(nominal_point(fitted))
    return {"vdd": own.vdd, "temp": own.temp, "code": code,
            "grid": [{"vdd": p.vdd, "temp": p.temp, "mhz": [round(p.frequency(c) / 1e6, 4) for c in CODES]}
                     for p in fitted],
            "jitter_ps": {str(n): round(own.jitter(code, n) * 1e12, 3) for n in JITTER_CYCLES},
            "duty_error_pct": round(own.duty_error_pct(code), 4),
            "wake_ns": round(own.wake(code) * 1e9, 2)}


def report(args):
    """runs/model.txt, its figures for the plots and the counter's clocks, from the grid runs of each corner."""
    corners = []
    for path in args.records:
        fitted = load(path)
        if len(fitted) != len(GRID_SUPPLIES) * len(GRID_TEMPERATURES):
            raise ModelError(f"{path}: {len(fitted)} grid points, {len(GRID_SUPPLIES) * len(GRID_TEMPERATURES)} needed")
        corners.append(fitted)
    lines = [f"Generated by make model-record: python -m wasrel.model report over the model_grid runs of "
             f"benches/records.toml. Every figure here is a model figure."]
    for fitted in corners:
        lines += [""] + report_lines(fitted)
    Path(args.text).write_text("\n".join(lines) + "\n")
    record = {"generated_by": "make model-record: python -m wasrel.model report, clk_raw at each corner's own "
                              "supply and temperature (model figures)",
              "clocks": clocks(corners)}
    Path(args.clocks).write_text(json.dumps(record, indent=1) + "\n")
    figures = {"generated_by": "make model-record: python -m wasrel.model report (model figures)",
               "corners": {fitted[0].corner: summary(fitted) for fitted in corners}}
    Path(args.figures).write_text(json.dumps(figures, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("command", choices=["bench", "steps", "grid", "report"])
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    parser.add_argument("--records", nargs="*", default=[], help="report: the grid runs' model.json, one a corner")
    parser.add_argument("--text", default="runs/model.txt", help="report: the figures")
    parser.add_argument("--clocks", default="runs/model_clocks.json", help="report: clk_raw for the counter's bench")
    parser.add_argument("--figures", default="runs/model_figures.json", help="report: figures for the plots")
    args = parser.parse_args(argv)
    try:
        {"bench": bench, "steps": steps, "grid": grid, "report": report}[args.command](args)
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
