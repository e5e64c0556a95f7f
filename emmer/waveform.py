"""Edges and sampled values of transient waveforms."""

import numpy as np


class WaveformError(ValueError):
    pass


def crossings(time, signal, level, edge):
    """Times where signal crosses level, rising or falling, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise WaveformError(f"unknown edge {edge!r}")
    above = signal > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    y0 = signal[index]
    y1 = signal[index + 1]
    fraction = (level - y0) / (y1 - y0)
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, signal, at):
    at = np.asarray(at, dtype=float)
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise WaveformError("sample time outside the waveform")
    return np.interp(at, time, signal)


def mean_between(time, signal, start, stop):
    """Time average of signal over [start, stop], trapezoidal."""
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError("averaging window outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([value_at(time, signal, start)], signal[inside], [value_at(time, signal, stop)]))
    return np.trapezoid(y, t) / (stop - start)
