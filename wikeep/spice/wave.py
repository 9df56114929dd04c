"""Measurements on sampled waveforms: crossings, peaks and integrals over a window."""

import numpy as np


def window(t, y, start, stop):
    """The samples of y between start and stop, with both ends interpolated."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if stop <= start:
        raise ValueError(f"empty window {start:g} to {stop:g}")
    if start < t[0] - 1e-15 or stop > t[-1] + 1e-15:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the waveform ({t[0]:g} to {t[-1]:g} s)")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return times, values


def crossing(t, y, level, edge, start, stop):
    """First time in the window at which y passes level upwards (rise) or downwards (fall), else None."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge {edge!r}")
    times, values = window(t, y, start, stop)
    above = values >= level
    if edge == "rise":
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    if not len(hits):
        return None
    k = hits[0]
    t0, t1, v0, v1 = times[k], times[k + 1], values[k], values[k + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(t, y, time):
    if time < t[0] - 1e-15 or time > t[-1] + 1e-15:
        raise ValueError(f"{time:g} s lies outside the waveform ({t[0]:g} to {t[-1]:g} s)")
    return float(np.interp(time, t, y))


def peak(t, y, start, stop):
    return float(np.max(window(t, y, start, stop)[1]))


def least(t, y, start, stop):
    return float(np.min(window(t, y, start, stop)[1]))


def integral(t, y, start, stop):
    times, values = window(t, y, start, stop)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2)


def positive_integral(t, y, start, stop):
    """Integral of max(y, 0), with each sign change placed by linear interpolation."""
    times, values = window(t, y, start, stop)
    v0, v1, dt = values[:-1], values[1:], np.diff(times)
    both = (v0 >= 0) & (v1 >= 0)
    total = np.sum(((v0 + v1) * dt / 2)[both])
    change = (v0 > 0) != (v1 > 0)
    change &= ~both
    share = np.zeros_like(dt)
    share[change] = np.maximum(v0, v1)[change] / np.abs(v1 - v0)[change]
    total += np.sum((np.maximum(v0, v1) * share * dt / 2)[change])
    return float(total)
