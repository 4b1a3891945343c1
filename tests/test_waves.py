import numpy as np
import pytest

from wasrel.waves import WaveError, average, crossings, read_wrdata


def test_crossing_interpolates_between_samples():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 1.0, 0.0])
    assert crossings(time, values, 0.25, True) == pytest.approx([0.25])
    assert crossings(time, values, 0.25, False) == pytest.approx([1.75])


def test_average_of_a_ramp_is_its_midpoint():
    time = np.linspace(0, 1, 11)
    assert average(time, 3 * time, 0.2, 0.6) == pytest.approx(1.2)


def test_average_window_outside_the_wave_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(WaveError):
        average(time, time, 0.5, 2.0)


@pytest.mark.parametrize("name", ["garbled_wave.txt", "no_names_wave.txt", "backwards_wave.txt", "absent_wave.txt"])
def test_bad_wave_files_fail(cases, name):
    with pytest.raises(WaveError):
        read_wrdata(cases / name)
