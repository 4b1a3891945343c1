"""Reading ngspice wrdata files and finding threshold crossings."""

import math
from pathlib import Path

import numpy as np


class WaveError(Exception):
    """A waveform file that is missing, garbled or lacks a signal."""


def read_wrdata(path):
    """Return {name: array} from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"no waveform file {path}")
    with path.open() as handle:
        header = handle.readline().split()
        if len(header) < 2:
            raise WaveError(f"{path}: no vector names on the first line")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise WaveError(f"{path}: unreadable row ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise WaveError(f"{path}: {data.shape[1] if data.size else 0} columns under {len(header)} names, "
                        f"{data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: non-finite samples")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def signal(waves, name):
    """One signal by its ngspice name, case-insensitive."""
    try:
        return waves[name.lower()]
    except KeyError:
        raise WaveError(f"no signal {name} among {sorted(waves)}") from None


def crossings(time, values, level, rising):
    """Times where values cross level upwards (rising) or downwards, by linear interpolation."""
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edges(time, values, level):
    """Rising and falling crossings of level, in time order, as (times, is_rising)."""
    rise = crossings(time, values, level, True)
    fall = crossings(time, values, level, False)
    times = np.concatenate([rise, fall])
    kinds = np.concatenate([np.ones(rise.size, bool), np.zeros(fall.size, bool)])
    order = np.argsort(times, kind="stable")
    return times[order], kinds[order]


def average(time, values, start, stop):
    """Time average of values over [start, stop], trapezoidal."""
    if not (time[0] <= start < stop <= time[-1]):
        raise WaveError(f"average window {start:g} to {stop:g} s lies outside {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    points = np.interp(grid, time, values)
    return float(np.trapezoid(points, grid) / (stop - start))


def finite(value, name):
    if value is None or not math.isfinite(value):
        raise WaveError(f"{name} could not be measured")
    return value
