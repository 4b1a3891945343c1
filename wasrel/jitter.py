"""Period jitter estimate from .noise: comparator, current-source and reset noise over the ramp slope.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is
an estimate. Each half period has three terms: the comparator's input noise at the crossing, the mirror
current's noise integrated over the ramp, and the kT/C left on the ramp when its reset opens. The part of
the current's noise that comes from the shared reference path moves both halves alike and adds linearly
over a period, and the rest adds in quadrature.
"""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from wasrel.waves import WaveError, read_wrdata, signal

HALF_PERIOD = 1 / 96e6
F_LOW, F_HIGH = 1e4, 1e11     # a 100 us record up to well past every pole
POINTS_PER_DECADE = 40
CELLS = ["wasrel_bias", "wasrel_pinamp", "wasrel_core", "wasrel_latch", "wasrel_outbuf"]
PIN_LOAD = "0.2p"             # the most SoC wiring on iref that the datasheet allows
COMMON_TOLERANCE = 1e-6       # of the single branch's charge variance, far above the printed digits


class JitterError(Exception):
    """A noise run that failed or gave no usable spectrum."""


def integrate(frequency, density):
    """Integral of a power spectral density (unit^2/Hz) over frequency, trapezoidal."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise JitterError("frequency points must rise")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise JitterError("a noise density is negative or not finite")
    return float(np.trapezoid(density, frequency))


def charge_variance(frequency, current_density, interval=HALF_PERIOD):
    """Variance of the charge that a noise current delivers over one interval (C^2).

    The interval integral weights the current's density by (sin(pi f T) / (pi f))^2, which gives
    S T / 2 for white noise of one-sided density S.
    """
    frequency = np.asarray(frequency, float)
    weight = (np.sin(np.pi * frequency * interval) / (np.pi * frequency)) ** 2
    return integrate(frequency, np.asarray(current_density, float) * weight)


def split_charge(single, difference):
    """Branch-own and common charge variance (C^2) of one branch, from the single branch's variance and
    that of the difference of the two branch currents.

    With i_a = c + n_a and i_b = c + n_b, where n_a and n_b are independent and alike, the difference
    carries 2 var(n) and the single branch var(c) + var(n), so own = difference / 2 and
    common = single - own. A common part below zero means the branches do not match, so it fails unless
    it is within COMMON_TOLERANCE.

    Split the variances, not the densities. Above about 300 MHz the two branches' noise is slightly
    anticorrelated, so the common density dips below zero there, worth about 0.1% of the variance at tt.
    """
    for name, value in (("single branch", single), ("difference", difference)):
        if not (math.isfinite(value) and value >= 0):
            raise JitterError(f"{name} charge variance is {value}")
    own = difference / 2
    common = single - own
    if common < -COMMON_TOLERANCE * single:
        raise JitterError(f"the common part of the current's noise is negative ({common:.4g} C^2 against "
                          f"{single:.4g} C^2 for one branch); the branches do not match")
    return own, max(common, 0.0)


def period_jitter(comparator_v, slope, own_c, common_c, current, reset_v):
    """Period jitter in s from rms figures of one half period: comparator and reset noise in V, branch-own
    and common charge noise in C, ramp slope in V/s and ramp current in A.

    The comparator, reset and branch-own terms of the two halves are independent. The common term moves
    both halves the same way, so it doubles over a period, which is exact below 1/T and a bound above it.
    """
    for name, value in (("slope", slope), ("current", current)):
        if not value > 0:
            raise JitterError(f"{name} must be positive, got {value}")
    half = (comparator_v / slope) ** 2 + (own_c / current) ** 2 + (reset_v / slope) ** 2
    return math.sqrt(2 * half + (2 * common_c / current) ** 2)


# DECKS
def common(header, netlist, probe):
    return f".include {header}\n.include {netlist}\n.include {probe}\n"


def probe_core(netlist_text, nets=("ramp_a", "ramp_b")):
    """A copy of wasrel_core, named wasrel_core_probe, with inner nets (the ramps) brought out as last ports.

    The ramps are labelled in the drawn core, so the extracted netlist keeps their names. The decks drive
    or hold them from outside. Returns (subcircuit text, whether the core is flat).
    """
    lines = netlist_text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "wasrel_core"]]
    if len(starts) != 1:
        raise JitterError(f"{len(starts)} definitions of wasrel_core in the netlist, one needed")
    first = starts[0]
    last = next((i for i in range(first, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if last is None:
        raise JitterError("wasrel_core has no .ends")
    body = lines[first:last + 1]
    if len(body) > 1 and body[1].startswith("+"):
        raise JitterError("a continued .subckt line for wasrel_core is not handled")
    body[0] = body[0].replace("wasrel_core", "wasrel_core_probe", 1) + "".join(f" {net}" for net in nets)
    text = "\n".join(body) + "\n"
    flat = any(line.split()[:1] and "xcomp_a_d1" in line.split() for line in body)
    return text, flat


def difference_node(flat):
    return "v(xcore.xcomp_a_d1, xcore.xcomp_a_d2)" if flat else "v(xcore.xcomp_a.d1, xcore.xcomp_a.d2)"


# INSTANCES
# Every deck places the bias, the pin amplifier and the core through these lines alone.
MACRO = """xbias iref vg vbp vbpc pd pdb hold holdb vdd 0 wasrel_bias
xpinamp iref vref vg pd pdb vdd 0 wasrel_pinamp
xcore vbp vbpc t0 t0 t0 t0 t4 vref g_a r_a g_b r_b gab gbb s r pd holdb vdd 0 ramp_a ramp_b wasrel_core_probe
"""

BENCH = f"""
vbench vdd_bench 0 {{vdd}}
iref_feed vdd_bench sink_gate 10u
xsink_diode sink_gate sink_gate 0 0 sg13_lv_nmos w=4u l=2u ng=2
xsink_out iref sink_gate 0 0 sg13_lv_nmos w=4u l=2u ng=2
rleak iref 0 10meg
cpin iref 0 {PIN_LOAD}
vdd vdd 0 {{vdd}}
vpd pd 0 0
vvref vref_src 0 0.4
rvref vref_src vref 1k
xcvref vref 0 cap_cmim w=26u l=26u
vt4 t4 0 {{vdd}}
vt0 t0 0 0
xlatch_load_r 0 r 0 0 sg13_lv_nmos w=1.5u l=0.13u
xlatch_load_s 0 s 0 0 sg13_lv_nmos w=1.5u l=0.13u
"""

# ramp b parked and in reset in the comparator and current decks
PARK_B = "vgb g_b 0 {vdd}\nvrb r_b 0 {vdd}\nvgbb gbb 0 0\n"


def comparator_deck(head, flat):
    node = difference_node(flat)
    return f"""* jitter: comparator noise at the trip point, ramp a held at vref with its switch open
{head}{BENCH}{PARK_B}vga g_a 0 {{vdd}}
vra r_a 0 0
vgab gab 0 0
vinp ramp_a 0 dc 0.4 ac 1
{MACRO}.control
set num_threads=1
ac dec 10 1e4 1e5
let gain = mag({node})
let gain0 = gain[0]
echo "gain = $&gain0"
noise {node} vinp dec {POINTS_PER_DECADE} {F_LOW} {F_HIGH}
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata comparator_noise.txt onoise_spectrum
.endc
.end
"""


def current_deck(head):
    return f"""* jitter: noise of the current that charges ramp a, code 16, ramp held at mid ramp
{head}{BENCH}{PARK_B}vga g_a 0 0
vra r_a 0 0
vgab gab 0 {{vdd}}
vsense ramp_a held 0
vhold held 0 dc 0.2 ac 1
hsense sensed 0 vsense 1
rsensed sensed 0 1meg
{MACRO}.control
set num_threads=1
op
let current = i(vsense)
echo "current = $&current"
noise v(sensed) vhold dec {POINTS_PER_DECADE} {F_LOW} {F_HIGH}
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata current_noise.txt onoise_spectrum
.endc
.end
"""


def difference_deck(head):
    return f"""* jitter: noise of the difference of the two branch currents, code 16, both ramps held at mid ramp
{head}{BENCH}vga g_a 0 0
vra r_a 0 0
vgab gab 0 {{vdd}}
vgb g_b 0 0
vrb r_b 0 0
vgbb gbb 0 {{vdd}}
vsense_a ramp_a held 0
vsense_b ramp_b held 0
vhold held 0 dc 0.2 ac 1
hsense_a sensed_a 0 vsense_a 1
hsense_b sensed_b 0 vsense_b 1
rsensed_a sensed_a 0 1meg
rsensed_b sensed_b 0 1meg
{MACRO}.control
set num_threads=1
op
let current_a = i(vsense_a)
let current_b = i(vsense_b)
echo "current_a = $&current_a"
echo "current_b = $&current_b"
noise v(sensed_a, sensed_b) vhold dec {POINTS_PER_DECADE} {F_LOW} {F_HIGH}
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata difference_noise.txt onoise_spectrum
.endc
.end
"""


def ramp_deck(head):
    return f"""* jitter: ramp slope, and reset noise on ramp b with its reset switch closed
{head}{BENCH}vga g_a 0 pwl(0 {{vdd}} 1n {{vdd}} 1.05n 0)
vgab gab 0 pwl(0 0 1n 0 1.05n {{vdd}})
vra r_a 0 pwl(0 {{vdd}} 0.9n {{vdd}} 0.95n 0)
vgb g_b 0 {{vdd}}
vgbb gbb 0 0
vrb r_b 0 dc {{vdd}} ac 1
{MACRO}.control
set num_threads=1
tran 10p 10n
meas tran low when v(ramp_a)=0.15 rise=1
meas tran high when v(ramp_a)=0.25 rise=1
let slope = 0.1 / (high - low)
echo "slope = $&slope"
noise v(ramp_b) vrb dec {POINTS_PER_DECADE} {F_LOW} {F_HIGH}
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata reset_noise.txt onoise_spectrum
.endc
.end
"""


# RUNS
def run_deck(folder, name, text, spiceinit):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    if spiceinit.is_file():
        (folder / ".spiceinit").write_text(spiceinit.read_text())
    with (folder / f"{name}.log").open("w") as log:
        done = subprocess.run([os.environ.get("NGSPICE", "ngspice"), "-b", f"{name}.sp"], cwd=folder,
                              stdout=log, stderr=subprocess.STDOUT)
    output = (folder / f"{name}.log").read_text()
    if done.returncode != 0:
        raise JitterError(f"ngspice failed on {folder / name}.sp (exit {done.returncode})")
    return output


def printed(output, name):
    """Value of an 'name = number' line that a deck echoed; a missing or unparsed one fails."""
    for line in output.splitlines():
        key, _, value = line.partition("=")
        if key.strip() == name:
            try:
                number = float(value)
            except ValueError:
                break
            if math.isfinite(number):
                return number
            break
    raise JitterError(f"no number printed for {name}")


def spectrum(path):
    try:
        waves = read_wrdata(path)
        frequency, amplitude = signal(waves, "frequency"), signal(waves, "onoise_spectrum")
    except WaveError as error:
        raise JitterError(str(error)) from None
    if np.any(amplitude < 0):
        raise JitterError(f"{path}: a negative noise amplitude")
    return frequency, amplitude ** 2


def current_spectra(folder):
    """Frequencies and the densities (A^2/Hz) of one branch's current and of the two branches' difference."""
    frequency, single = spectrum(folder / "current_noise.txt")
    difference_frequency, difference = spectrum(folder / "difference_noise.txt")
    if not np.array_equal(frequency, difference_frequency):
        raise JitterError("the current and difference spectra are not on the same frequencies")
    return frequency, single, difference


def noise_terms(folder, header, netlist, spiceinit):
    """The .noise runs of one netlist: comparator and reset noise (V rms), the ramp current's spectrum
    (Hz, A^2/Hz), the spectrum of the difference of the two branch currents on the same frequencies
    (A^2/Hz), the ramp slope (V/s) and the ramp current (A)."""
    folder.mkdir(parents=True, exist_ok=True)
    probe, flat = probe_core(Path(netlist).read_text())
    probe_path = folder / "core_probe.spice"
    probe_path.write_text(probe)
    head = common(header, netlist, probe_path)
    comparator = run_deck(folder, "comparator", comparator_deck(head, flat), spiceinit)
    current = run_deck(folder, "current", current_deck(head), spiceinit)
    difference = run_deck(folder, "difference", difference_deck(head), spiceinit)
    ramp = run_deck(folder, "ramp", ramp_deck(head), spiceinit)

    gain = printed(comparator, "gain")
    if not gain > 0:
        raise JitterError(f"comparator first-stage gain is {gain}")
    for branch in ("current_a", "current_b"):
        if not printed(difference, branch) > 0:
            raise JitterError(f"{branch} in the difference run is not positive")
    frequency, current_density, difference_density = current_spectra(folder)
    return {
        "comparator_v": math.sqrt(integrate(*spectrum(folder / "comparator_noise.txt"))) / gain,
        "reset_v": math.sqrt(integrate(*spectrum(folder / "reset_noise.txt"))),
        "frequency": frequency,
        "current_density": current_density,
        "difference_density": difference_density,
        "slope": printed(ramp, "slope"),
        "current": printed(current, "current"),
    }


def estimate(folder, header, netlist, spiceinit):
    """Components and total of the period jitter for one netlist, in s."""
    terms = noise_terms(folder, header, netlist, spiceinit)
    comparator_v, reset_v, slope = terms["comparator_v"], terms["reset_v"], terms["slope"]
    single = charge_variance(terms["frequency"], terms["current_density"])
    own, common = split_charge(single, charge_variance(terms["frequency"], terms["difference_density"]))
    own_c, common_c = math.sqrt(own), math.sqrt(common)
    ramp_current = terms["current"]
    return {
        "comparator": comparator_v / slope,
        "current": math.sqrt(single) / ramp_current,
        "current_own": own_c / ramp_current,
        "current_common": common_c / ramp_current,
        "reset": reset_v / slope,
        "period": period_jitter(comparator_v, slope, own_c, common_c, ramp_current, reset_v),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic-dir", default="build/netlist", help="folder of the schematic netlists")
    args = parser.parse_args(argv)
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        configured = Path(os.environ["SIGNOFF_NETLIST"])
        work = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"error: {missing} is not set; the jitter bench runs under signoff", file=sys.stderr)
        return 2
    spiceinit = header.with_name(".spiceinit")
    schematic = work / "schematic.spice"
    try:
        parts = [Path(args.schematic_dir, f"{cell}.spice") for cell in CELLS]
        missing = [str(part) for part in parts if not part.is_file()]
        if missing:
            raise JitterError(f"no schematic netlist {', '.join(missing)}; run make")
        schematic.write_text("".join(part.read_text() for part in parts))
        results = {"": estimate(work / "configured", header, configured, spiceinit),
                   "_schematic": estimate(work / "schematic", header, schematic, spiceinit)}
    except JitterError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for suffix, figures in results.items():
        for part in ("comparator", "current", "current_own", "current_common", "reset"):
            print(f"{part}{suffix}_ps = {figures[part] * 1e12:.4g}")
        print(f"period_jitter{suffix}_ps = {figures['period'] * 1e12:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
