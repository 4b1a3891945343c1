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


def test_period_jitter_known_answer():
    slope, current = 40e6, 40e-6
    # 3, 4 and 0 ps in a half period give 5 ps, and sqrt(2) x 5 ps a period.
    result = jitter.period_jitter(3e-12 * slope, slope, 4e-12 * current, current, 0.0)
    assert result == pytest.approx(math.sqrt(2) * 5e-12)
    assert jitter.period_jitter(0.0, slope, 0.0, current, 5e-12 * slope) == pytest.approx(math.sqrt(2) * 5e-12)


def test_zero_slope_fails():
    with pytest.raises(jitter.JitterError):
        jitter.period_jitter(1e-3, 0.0, 1e-15, 40e-6, 1e-4)


def test_negative_density_fails(cases):
    waves = read_wrdata(cases / "negative_noise.txt")
    with pytest.raises(jitter.JitterError):
        jitter.integrate(waves["frequency"], waves["onoise_spectrum"])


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


def test_probe_core_brings_ramp_a_out_and_knows_a_flat_core():
    text, flat = jitter.probe_core(CORE_FLAT)
    assert text.splitlines()[0] == ".subckt wasrel_core_probe vbp vbpc vdd vss ramp_a"
    assert text.splitlines()[-1] == ".ends"
    assert flat
    text, flat = jitter.probe_core(CORE_HIERARCHICAL)
    assert text.splitlines()[0].endswith(" ramp_a")
    assert "wasrel_comp inp" not in text
    assert not flat


@pytest.mark.parametrize("netlist", ["", CORE_FLAT + CORE_FLAT, CORE_FLAT.replace(".ends\n", ""),
                                     CORE_FLAT.replace("vbpc vdd vss\n", "vbpc\n+ vdd vss\n")])
def test_probe_core_refuses_a_missing_doubled_open_or_continued_core(netlist):
    with pytest.raises(jitter.JitterError):
        jitter.probe_core(netlist)
