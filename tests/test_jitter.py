import math

import numpy as np
import pytest

from wasrel import jitter
from wasrel.waves import read_wrdata

FREQUENCY = np.logspace(2, 13, 4000)


def test_single_pole_integral_known_answer():
    density, pole = 1e-16, 1e8
    total = jitter.integrate(FREQUENCY, density / (1 + (FREQUENCY / pole) ** 2))
    assert total == pytest.approx(density * pole * math.pi / 2, rel=1e-3)


def test_white_current_gives_s_t_over_2():
    density, interval = 4e-24, 10e-9
    variance = jitter.charge_variance(FREQUENCY, np.full(FREQUENCY.size, density), interval)
    assert variance == pytest.approx(density * interval / 2, rel=1e-2)


def test_charge_variance_grows_with_interval():
    white = np.full(FREQUENCY.size, 1e-24)
    assert jitter.charge_variance(FREQUENCY, white, 20e-9) == pytest.approx(
        2 * jitter.charge_variance(FREQUENCY, white, 10e-9), rel=2e-2)


SLOPE, CURRENT = 40e6, 40e-6


def period_ps(comparator_ps=0.0, own_ps=0.0, common_ps=0.0, reset_ps=0.0):
    seconds = jitter.period_jitter(comparator_ps * 1e-12 * SLOPE, SLOPE, own_ps * 1e-12 * CURRENT,
                                   common_ps * 1e-12 * CURRENT, CURRENT, reset_ps * 1e-12 * SLOPE)
    return seconds * 1e12


def test_independent_terms_add_in_quadrature_over_two_halves():
    # 3 and 4 ps in a half period give 5 ps, and sqrt(2) x 5 ps a period
    assert period_ps(comparator_ps=3, own_ps=4) == pytest.approx(math.sqrt(2) * 5)
    assert period_ps(reset_ps=5) == pytest.approx(math.sqrt(2) * 5)


def test_common_current_noise_doubles_over_a_period():
    assert period_ps(common_ps=5) == pytest.approx(10)
    assert period_ps(own_ps=5) == pytest.approx(math.sqrt(2) * 5)


def test_mixed_current_noise_lies_between_the_bounds():
    # 5 ps of current noise a half period, 3 ps own and 4 ps common: sqrt(2 x 9 + 4 x 16)
    assert period_ps(own_ps=3, common_ps=4) == pytest.approx(math.sqrt(82))
    assert period_ps(comparator_ps=1, own_ps=2, common_ps=3, reset_ps=2) == pytest.approx(math.sqrt(54))


def test_zero_slope_or_current_fails():
    with pytest.raises(jitter.JitterError):
        jitter.period_jitter(1e-3, 0.0, 1e-15, 1e-15, 40e-6, 1e-4)
    with pytest.raises(jitter.JitterError):
        jitter.period_jitter(1e-3, 40e6, 1e-15, 1e-15, 0.0, 1e-4)


def test_difference_gives_twice_the_own_density():
    # per branch: white own noise, and common noise with a flicker corner at 1 MHz
    own = np.full(FREQUENCY.size, 1e-24)
    common = 3e-24 * (1 + 1e6 / FREQUENCY)
    single = jitter.charge_variance(FREQUENCY, common + own)
    difference = jitter.charge_variance(FREQUENCY, 2 * own)
    own_variance, common_variance = jitter.split_charge(single, difference)
    assert own_variance == pytest.approx(1e-24 * jitter.HALF_PERIOD / 2, rel=1e-2)
    assert common_variance == pytest.approx(jitter.charge_variance(FREQUENCY, common), rel=1e-9)


def test_fully_own_and_fully_common_split():
    assert jitter.split_charge(4e-30, 8e-30) == pytest.approx((4e-30, 0.0))
    assert jitter.split_charge(4e-30, 0.0) == pytest.approx((0.0, 4e-30))


def test_negative_common_part_fails_beyond_rounding():
    assert jitter.split_charge(1.0, 2 * (1 + 1e-9)) == (1 + 1e-9, 0.0)
    with pytest.raises(jitter.JitterError, match="negative"):
        jitter.split_charge(1.0, 2.1)


@pytest.mark.parametrize("single, difference", [(-1.0, 1.0), (1.0, -1.0), (math.nan, 1.0), (1.0, math.inf)])
def test_bad_charge_variance_fails(single, difference):
    with pytest.raises(jitter.JitterError):
        jitter.split_charge(single, difference)


def test_negative_density_fails(cases):
    waves = read_wrdata(cases / "negative_noise.txt")
    with pytest.raises(jitter.JitterError):
        jitter.integrate(waves["frequency"], waves["onoise_spectrum"])
    with pytest.raises(jitter.JitterError):
        jitter.spectrum(cases / "negative_noise.txt")


def write_spectrum(path, frequency, amplitude):
    path.write_text("frequency onoise_spectrum\n" + "".join(f"{f} {a}\n" for f, a in zip(frequency, amplitude)))


def test_current_spectra_read_both_runs(tmp_path):
    write_spectrum(tmp_path / "current_noise.txt", [1e4, 1e5], [2e-12, 1e-12])
    write_spectrum(tmp_path / "difference_noise.txt", [1e4, 1e5], [1e-12, 1e-12])
    frequency, single, difference = jitter.current_spectra(tmp_path)
    assert list(frequency) == [1e4, 1e5]
    assert single == pytest.approx([4e-24, 1e-24])
    assert difference == pytest.approx([1e-24, 1e-24])


@pytest.mark.parametrize("difference", [None, "frequency onoise_spectrum\n1e4 1e-12\n1e5 garbled\n",
                                        "frequency onoise_spectrum\n1e4 1e-12\n2e5 1e-12\n",
                                        "frequency onoise_spectrum\n1e4 1e-12\n1e5 nan\n"])
def test_missing_garbled_or_misaligned_difference_fails(tmp_path, difference):
    write_spectrum(tmp_path / "current_noise.txt", [1e4, 1e5], [2e-12, 1e-12])
    if difference is not None:
        (tmp_path / "difference_noise.txt").write_text(difference)
    with pytest.raises(jitter.JitterError):
        jitter.current_spectra(tmp_path)


def test_printed_value_must_be_a_number():
    assert jitter.printed("gain = 6.4\nslope = 4.5e7\n", "slope") == pytest.approx(4.5e7)
    with pytest.raises(jitter.JitterError):
        jitter.printed("gain = nan\n", "gain")
    with pytest.raises(jitter.JitterError):
        jitter.printed("slope = \n", "slope")
    with pytest.raises(jitter.JitterError):
        jitter.printed("", "gain")


CORE_FLAT = """* extracted
.subckt wasrel_core vbp vbpc vdd vss
X0 xcomp_a_d1 ramp_a xcomp_a_net1 xcomp_a_net1 sg13_lv_pmos w=1u l=0.25u
.ends
"""

CORE_HIERARCHICAL = """.subckt wasrel_core vbp vbpc vdd vss
xcomp_a ramp_a vref r vbp pd pdb vdd vss wasrel_comp
.ends wasrel_core
.subckt wasrel_comp inp inm out vbp pd pdb vdd vss
.ends
"""


def test_probe_core_brings_the_ramps_out_and_knows_a_flat_core():
    text, flat = jitter.probe_core(CORE_FLAT)
    assert text.splitlines()[0] == ".subckt wasrel_core_probe vbp vbpc vdd vss ramp_a ramp_b"
    assert text.splitlines()[-1] == ".ends"
    assert flat
    text, flat = jitter.probe_core(CORE_HIERARCHICAL)
    assert text.splitlines()[0].endswith(" ramp_a ramp_b")
    assert "wasrel_comp inp" not in text
    assert not flat


@pytest.mark.parametrize("netlist", ["", CORE_FLAT + CORE_FLAT, CORE_FLAT.replace(".ends\n", ""),
                                     CORE_FLAT.replace("vbpc vdd vss\n", "vbpc\n+ vdd vss\n")])
def test_probe_core_refuses_a_missing_doubled_open_or_continued_core(netlist):
    with pytest.raises(jitter.JitterError):
        jitter.probe_core(netlist)
