"""Measurements on transient waveforms of the lane."""

import numpy as np

from .waves import WaveError, checked, crossings, sample  # noqa: F401


MeasureError = WaveError
_check = checked

# lag steps between the first scores of an alignment
COARSE = 10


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

    def score(lag):
        ideal = level_waveform(grid, levels, t_first + lag, ui)
        keep = ~np.isnan(ideal)
        a = ideal[keep] - ideal[keep].mean()
        b = wave[keep] - wave[keep].mean()
        return float(np.dot(a, b) / np.sqrt(np.dot(a, a) * np.dot(b, b)))

    # Every COARSE-th lag first, then every lag within COARSE of the best of them.
    # The correlation's main lobe is about a UI wide, far wider than the coarse
    # steps, so this finds the lag of the full search at about an eighth of its cost.
    lags = np.arange(search[0], search[1], step)
    coarse = max(range(0, len(lags), COARSE), key=lambda k: (score(lags[k]), -k))
    best, best_lag = -np.inf, None
    for lag in lags[max(0, coarse - COARSE):coarse + COARSE + 1]:
        value = score(lag)
        if value > best:
            best, best_lag = value, lag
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


def gray_bits(levels):
    """The two bits of each PAM4 level, first bit first, as pam_map sends them."""
    levels = np.asarray(levels)
    if levels.ndim != 1 or levels.size == 0 or np.any((levels < 0) | (levels > 3)):
        raise MeasureError("levels must be a non-empty list of 0 to 3")
    first = levels >> 1
    second = first ^ (levels & 1)
    return np.stack([first, second], axis=1).reshape(-1)


def bit_errors(sent, received, slip=8):
    """Bit errors of the received levels against the sent ones, after alignment.

    received[k] is taken as sent[k + offset] for the one offset within
    +-slip that gives the fewest errors, as word alignment would lock once.
    A sent symbol with no received symbol at that offset counts as two
    errors, so a short or shifted capture never reads as clean.
    Returns (errors, offset).
    """
    sent_bits = gray_bits(sent).reshape(-1, 2)
    received = np.asarray(received)
    if received.ndim != 1 or received.size == 0:
        raise MeasureError("no received levels")
    received_bits = gray_bits(received).reshape(-1, 2)
    best = None
    for offset in range(-slip, slip + 1):
        errors = 0
        for k in range(len(sent_bits)):
            j = k - offset
            if 0 <= j < len(received_bits):
                errors += int(np.sum(sent_bits[k] != received_bits[j]))
            else:
                errors += 2
        if best is None or errors < best[0]:
            best = (errors, offset)
    return best


def thermometer_level(bits):
    """PAM4 level of one comparator word as therm_decode reads it.

    Each bit is the majority of itself and its neighbours (below T0 counts
    as above, above T6 as below), the code is the count of ones and the
    level its upper two bits.
    """
    bits = [int(b) for b in bits]
    if len(bits) != 7 or any(b not in (0, 1) for b in bits):
        raise MeasureError(f"a comparator word has 7 bits of 0 or 1, not {bits}")
    padded = [1] + bits + [0]
    code = sum(1 for j in range(7) if padded[j] + padded[j + 1] + padded[j + 2] >= 2)
    return code >> 1


def disagreements(decisions, inputs, taps):
    """Decisions that differ from the input against the comparator's own tap.

    decisions: (instants, comparators) of 0 or 1 (1 when the input is above
    the tap); inputs: (instants,) volts at each instant; taps: (instants,
    comparators) volts. Returns the count for each comparator.
    """
    decisions = np.asarray(decisions)
    inputs = np.asarray(inputs, dtype=float)
    taps = np.asarray(taps, dtype=float)
    if decisions.ndim != 2 or taps.shape != decisions.shape or inputs.shape != decisions.shape[:1]:
        raise MeasureError("decisions, inputs and taps do not line up")
    expected = (inputs[:, None] > taps).astype(int)
    return np.sum(expected != decisions, axis=0)


def source_power(t, volts, current, window):
    """Mean power delivered by a source whose voltage varies (a clock phase)."""
    t, volts = _check(t, volts)
    _, current = _check(t, current)
    start, stop = window
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError("power window outside the waveform")
    grid = np.linspace(start, stop, max(2, int((stop - start) / 0.25e-12)))
    p = np.interp(grid, t, volts) * np.interp(grid, t, current)
    return float(-np.trapezoid(p, grid) / (stop - start))


def edge_skew(t, victim, neighbour, edges, window):
    """Mean time by which the neighbour's mid-crossings follow the victim's on paired edges.

    edges holds (expected, victim_mid, victim_rising, neighbour_mid,
    neighbour_rising) for every symbol at which both lines step. On each
    line the crossing of its own mid level in its own direction nearest the
    expected time, within window, is taken. Returns (mean, count).
    """
    t, victim = _check(t, victim)
    _, neighbour = _check(t, neighbour)
    if len(edges) == 0:
        raise MeasureError("no paired edges to measure the skew on")
    if not (np.isfinite(window) and window > 0):
        raise MeasureError(f"window must be a positive time, not {window}")

    def nearest(v, level, rising, expected):
        found = crossings(t, v, level, rising)
        found = found[np.abs(found - expected) <= window]
        if found.size == 0:
            raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V "
                               f"within {window * 1e12:.0f} ps of {expected * 1e12:.1f} ps")
        return found[np.argmin(np.abs(found - expected))]

    shifts = []
    for expected, victim_mid, victim_rising, neighbour_mid, neighbour_rising in edges:
        shifts.append(nearest(neighbour, neighbour_mid, neighbour_rising, expected)
                      - nearest(victim, victim_mid, victim_rising, expected))
    return float(np.mean(shifts)), len(shifts)


def simplified_knots(x, y, tolerance):
    """Indices of a piecewise-linear subset of (x, y) that stays within tolerance of every point."""
    x, y = _check(x, y)
    keep, start = [0], 0
    while start < len(x) - 1:
        end = start + 1
        while end + 1 < len(x):
            candidate = end + 1
            line = np.interp(x[start:candidate + 1], [x[start], x[candidate]], [y[start], y[candidate]])
            if np.max(np.abs(line - y[start:candidate + 1])) > tolerance:
                break
            end = candidate
        keep.append(end)
        start = end
    return keep


def edge_sum(times, start, steps, at, grid, rise, fall):
    """Open-circuit voltage of a driver from its start level and steps, each shaped by its own edge.

    steps[k] is taken at at[k] (the mid crossing, 0 on grid) with the rising
    shape for a positive step and the falling shape otherwise.
    """
    times = np.asarray(times, dtype=float)
    out = np.full(times.shape, float(start))
    for step, centre in zip(steps, at):
        shape = rise if step > 0 else fall
        out += step * np.interp(times - centre, grid, shape, left=0.0, right=1.0)
    return out
