# ------------------------------------------------------------------------------
# waves.py  Waveform files written by ngspice wrdata
# ------------------------------------------------------------------------------
import sys

import numpy as np

LSB_VOLTS = 0.8 / 1024


class WaveError(Exception):
    pass


def load_wrdata(path, names):
    """Read a wrdata file whose columns are time/value pairs, one per name."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise WaveError(f"{path}: expected {2 * len(names)} columns of data, found shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: non-finite values")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time is not increasing")
    waves = {"time": time}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    return waves


def rising_edges(time, value, threshold):
    """Times where value crosses threshold upwards, linearly interpolated."""
    above = value > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, value, at):
    if at < time[0] or at > time[-1]:
        raise WaveError(f"time {at:g} outside the record {time[0]:g} to {time[-1]:g}")
    return float(np.interp(at, time, value))


def average(time, value, start, stop):
    """Mean of value over [start, stop] by the trapezoidal rule."""
    if not (time[0] <= start < stop <= time[-1]):
        raise WaveError(f"window {start:g} to {stop:g} outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([value_at(time, value, start)], value[inside], [value_at(time, value, stop)]))
    return float(np.trapezoid(v, t) / (stop - start))


def print_figures(figures):
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")


def command(name, figures, argv):
    """Print the figures of one wrdata file; non-zero exit on any failure."""
    if len(argv) != 1:
        print(f"usage: python3 -m redacmeas.{name} FILE", file=sys.stderr)
        return 2
    try:
        print_figures(figures(argv[0]))
    except (WaveError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0
