"""Transient waveforms: reading ngspice's wrdata files, crossings and samples."""

import numpy as np


class WaveError(ValueError):
    pass


def checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise WaveError("time and value must be equal 1-D arrays of two points or more")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise WaveError("waveform holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise WaveError("time is not strictly increasing")
    return t, v


def crossings(t, v, level, rising=True):
    """Times at which v crosses level, by linear interpolation."""
    t, v = checked(t, v)
    if not np.isfinite(level):
        raise WaveError("level must be finite")
    reached = v >= level
    if rising:
        idx = np.nonzero(~reached[:-1] & reached[1:])[0]
    else:
        idx = np.nonzero(reached[:-1] & ~reached[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(t, v, times):
    """Values of v at the given times; every time must lie inside the waveform."""
    t, v = checked(t, v)
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise WaveError("sampling time outside the waveform")
    return np.interp(times, t, v)


def read_wrdata(path, expected=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name.

    The time column is returned as "time". With expected, every name in it
    must be present.
    """
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if not names or data.shape[1] != len(names):
        raise WaveError(f"{path}: {len(names)} names for {data.shape[1]} columns")
    waves = {name: data[:, k] for k, name in enumerate(names)}
    waves["time"] = data[:, 0]
    missing = [n for n in (expected or []) if n not in waves]
    if missing:
        raise WaveError(f"{path}: no column for {missing}")
    return waves
