"""Measurements on transient waveforms of the lane."""

import numpy as np

from .waves import WaveError, checked, crossings, sample  # noqa: F401


MeasureError = WaveError
_check = checked


def level_waveform(times, levels, t_first, ui):
    """Ideal stepped waveform of symbol levels starting at t_first."""
    index = np.floor((np.asarray(times) - t_first) / ui).astype(int)
    out = np.full(index.shape, np.nan)
    inside = (index >= 0) & (index < len(levels))
    out[inside] = np.asarray(levels, dtype=float)[index[inside]]
    return out


def align(t, v, levels, t_first, ui, search, step=1e-12):
    """Delay from the transmitted symbols to the waveform, by best correlation.

    The symbols start at t_first at the transmitter; the lag that best lines
    up their stepped waveform with v within search (low, high) is returned.
    """
    t, v = _check(t, v)
    if len(levels) < 8 or len(set(levels)) < 2:
        raise MeasureError("too few or constant symbols to align on")
    grid = np.arange(t_first + search[0], t_first + search[1] + len(levels) * ui, step)
    if grid[0] < t[0] or grid[-1] > t[-1]:
        raise MeasureError("search window runs outside the waveform")
    wave = np.interp(grid, t, v)
    best, best_lag = -np.inf, None
    for lag in np.arange(search[0], search[1], step):
        ideal = level_waveform(grid, levels, t_first + lag, ui)
        keep = ~np.isnan(ideal)
        a = ideal[keep] - ideal[keep].mean()
        b = wave[keep] - wave[keep].mean()
        score = float(np.dot(a, b) / np.sqrt(np.dot(a, a) * np.dot(b, b)))
        if score > best:
            best, best_lag = score, lag
    if best < 0.5:
        raise MeasureError(f"waveform does not follow the symbols (correlation {best:.2f})")
    return best_lag, best


def symbol_of(times, t_first, ui):
    """Index of the symbol window that each sampling time falls in."""
    return np.floor((np.asarray(times) - t_first) / ui).astype(int)


def eye_heights(values, levels):
    """Vertical opening of the three PAM4 eyes: lowest of the upper level minus highest of the lower."""
    values = np.asarray(values, dtype=float)
    levels = np.asarray(levels)
    if values.shape != levels.shape or values.size == 0:
        raise MeasureError("values and levels must be equal and non-empty")
    eyes = []
    for low in range(3):
        below, above = values[levels == low], values[levels == low + 1]
        if below.size == 0 or above.size == 0:
            raise MeasureError(f"no samples of level {low} or {low + 1}")
        eyes.append(float(above.min() - below.max()))
    return eyes


def average_power(t, current, volts, window):
    """Mean power drawn from a supply source over window (start, stop).

    The current is the source's branch current, negative while the source
    delivers power, as ngspice reports it.
    """
    t, current = _check(t, current)
    start, stop = window
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError("power window outside the waveform")
    grid = np.linspace(start, stop, max(2, int((stop - start) / 0.25e-12)))
    i = np.interp(grid, t, current)
    return float(-volts * np.trapezoid(i, grid) / (stop - start))
