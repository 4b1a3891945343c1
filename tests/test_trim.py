import numpy as np
import pytest

from conftest import CASES, square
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


def test_nodeset_lines_keep_node_voltages_of_the_first_point():
    text = trim.nodeset_lines(CASES / "seed_op.raw")
    assert text == ".nodeset v(clk_raw)=1.2e-09 v(xdut.xbias.tin)=0.35 v(xdut.vbp)=0.7157\n"


def test_nodeset_lines_refuse_a_truncated_file():
    with pytest.raises(trim.TrimError):
        trim.nodeset_lines(CASES / "seed_op_truncated.raw")


def test_nodeset_lines_refuse_a_missing_file(tmp_path):
    with pytest.raises(trim.TrimError):
        trim.nodeset_lines(tmp_path / "seed.raw")
