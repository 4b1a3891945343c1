import numpy as np
import pytest

from conftest import square
from wasrel import trim


def model(scale):
    """Frequency rising with code, as the mirror legs make it: f = scale (60 + code) / 76 MHz."""
    return lambda code: scale * (60 + code) / 76 * 1e6


@pytest.mark.parametrize("scale, expected", [(48.0, 16), (53.0, 9), (43.5, 24), (60.0, 1), (63.0, 0), (35.0, 31)])
def test_pick_code_known_answer(scale, expected):
    code, seen = trim.pick_code(model(scale))
    best = min(range(32), key=lambda c: abs(model(scale)(c) - 48e6))
    assert code == best == expected
    assert len(seen) <= 6


def test_pick_code_refuses_a_frequency_that_falls_with_code():
    with pytest.raises(trim.TrimError):
        trim.pick_code(lambda code: (100 - code) * 1e6)


def test_worst_error_in_either_order():
    low_first = [47e6, 48e6, 49.5e6]
    assert trim.worst_error_pct(low_first) == pytest.approx(3.125)
    assert trim.worst_error_pct(low_first[::-1]) == pytest.approx(3.125)
    assert trim.worst_error_pct([46.2e6, 48.5e6]) == pytest.approx(3.75)
    assert trim.worst_error_pct([48.5e6, 46.2e6]) == pytest.approx(3.75)


def test_worst_error_of_nothing_fails():
    with pytest.raises(trim.TrimError):
        trim.worst_error_pct([])


def test_clock_frequency_known_answer():
    edges = []
    for k in range(12):
        edges += [10e-9 + k * 20.8e-9, 20e-9 + k * 20.8e-9]
    time, values = square(edges, 0.0)
    assert trim.clock_frequency(time, values, 1.2) == pytest.approx(1 / 20.8e-9, rel=1e-6)


def test_trim_levels_are_binary_weighted():
    assert trim.trim_levels(16, 1.2) == [0, 0, 0, 0, 1.2]
    assert trim.trim_levels(5, 1.0) == [1.0, 0, 1.0, 0, 0]


def test_trim_without_signoff_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main([]) == 2


def test_fixture_names_the_counter_by_its_link_and_needs_it(tmp_path):
    root = tmp_path / "Root.AbC"    # capitals, which ngspice would lower-case in an absolute path
    (root / "benches").mkdir(parents=True)
    (root / "benches/fixture.spice").write_text('sim_args=["$ROOT/build/wakeup/wasrel_wakeup.vvp"]\n')
    with pytest.raises(trim.TrimError):
        trim.fixture(root)
    (root / "build/wakeup").mkdir(parents=True)
    (root / "build/wakeup/wasrel_wakeup.vvp").write_text("")
    text = trim.fixture(root)
    assert text == 'sim_args=["counter.vvp"]\n'
    assert text == text.lower()


def test_fixture_with_another_root_path_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "build/wakeup").mkdir(parents=True)
    (tmp_path / "build/wakeup/wasrel_wakeup.vvp").write_text("")
    (tmp_path / "benches/fixture.spice").write_text(
        'sim_args=["$ROOT/build/wakeup/wasrel_wakeup.vvp"]\n.include $ROOT/other.spice\n')
    with pytest.raises(trim.TrimError):
        trim.fixture(tmp_path)


def delayed(scale, delay=1.5e-9):
    """Frequency with a fixed loop delay, the ramp time scaling with 1 / (60 + code)."""
    return lambda code: 1 / (2 * (scale * 76 / (60 + code) + delay))


@pytest.mark.parametrize("ramp, expected", [(8.92e-9, 16), (7.9e-9, 7), (10.3e-9, 28)])
def test_first_guess_lands_on_the_code_with_the_same_delay(ramp, expected):
    measure = delayed(ramp)
    assert min(range(32), key=lambda c: abs(measure(c) - 48e6)) == expected
    assert trim.first_guess(measure(16)) == expected
    code, seen = trim.pick_code(measure)
    assert code == expected
    assert len(seen) <= 3


def test_first_guess_is_clamped_to_the_range():
    assert trim.first_guess(30e6) == 31
    assert trim.first_guess(80e6) == 0


def test_first_guess_without_ramp_time_fails():
    with pytest.raises(trim.TrimError):
        trim.first_guess(400e6)


# An ASCII raw file as ngspice's write gives it after a short transient: two points of a branch
# current, three node voltages and a model's internal node.
SEED_RAW = """Title: * a short operating-point run, written for the nodeset reader
Date: Sat Dec 26 00:17:06  2026
Plotname: Transient Analysis
Flags: real
No. Variables: 6
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\ti(vdd)\tcurrent
\t2\tv(clk_raw)\tvoltage
\t3\tv(n.xdut.x1.nsg13_lv_nmos#gp)\tvoltage
\t4\tv(xdut.xbias.tin)\tvoltage
\t5\tv(xdut.vbp)\tvoltage
Values:
 0\t0.000000000000000e+00
\t-3.1e-04
\t1.2e-09
\t2.1e-01
\t3.5e-01
\t7.157e-01
 1\t1.0e-12
\t-3.1e-04
\t1.3e-09
\t2.1e-01
\t3.5e-01
\t7.157e-01
"""


def test_nodeset_lines_keep_node_voltages_of_the_first_point(tmp_path):
    raw = tmp_path / "seed.raw"
    raw.write_text(SEED_RAW)
    text = trim.nodeset_lines(raw)
    assert text == ".nodeset v(clk_raw)=1.2e-09 v(xdut.xbias.tin)=0.35 v(xdut.vbp)=0.7157\n"


def test_nodeset_lines_refuse_a_truncated_file(tmp_path):
    raw = tmp_path / "seed.raw"
    raw.write_text("".join(SEED_RAW.splitlines(keepends=True)[:5]))
    with pytest.raises(trim.TrimError):
        trim.nodeset_lines(raw)


def test_nodeset_lines_refuse_a_missing_file(tmp_path):
    with pytest.raises(trim.TrimError):
        trim.nodeset_lines(tmp_path / "seed.raw")
