"""Edge times, delay per code and the figures of the strobe sweep."""

import math

import numpy as np

from .waves import WaveError, checked, crossings  # noqa: F401

CODES = 128
FINE = 8


SweepError = WaveError
_samples = checked


def _edges(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise SweepError("edge times must be finite and increasing")
    return edges


def phase(reference, edge):
    """Time from the latest reference edge at or before edge."""
    reference = _edges(reference)
    before = reference[reference <= edge]
    if len(before) == 0:
        raise SweepError(f"no reference edge before {edge:.4g} s")
    return edge - before[-1]


def last_edge(edges, start, end):
    edges = _edges(edges)
    inside = edges[(edges >= start) & (edges < end)]
    if len(inside) == 0:
        raise SweepError(f"no edge between {start:.4g} s and {end:.4g} s")
    return inside[-1]


def insertion_delay(stages, edge):
    """Delay through a chain of stages, each shorter than the strobe period.

    stages holds the edge times at the chain's input, at each intermediate
    node and at the output. Starting from one output edge, each stage's share
    is the time back to the latest edge at its input, so a stage longer than
    a period would be read one period short.
    """
    if len(stages) < 2:
        raise SweepError("a chain needs an input and an output")
    total = 0.0
    for upstream in reversed(stages[:-1]):
        share = phase(upstream, edge)
        total += share
        edge -= share
    return total


def _wrap(value, period):
    return (value + period / 2) % period - period / 2


def code_delays(reference, clock, changes, end, period, first):
    """Delay of every code, each from the last clock edge before the next change.

    changes[k] is when code k was applied and end closes the last code. The
    delays are the clock's phase against the reference, unwrapped from first
    (the measured delay of the first code, good to a quarter period), so
    consecutive codes must differ by less than half a period.
    """
    changes = _edges(list(changes) + [end])
    if period <= 0 or not math.isfinite(period):
        raise SweepError("period must be positive")
    phases = [phase(reference, last_edge(clock, a, b)) for a, b in zip(changes[:-1], changes[1:])]
    delays = [phases[0] + period * round((first - phases[0]) / period)]
    if abs(delays[0] - first) > period / 4:
        raise SweepError(f"first code reads {phases[0]:.4g} s against {first:.4g} s")
    for previous, now in zip(phases[:-1], phases[1:]):
        delays.append(delays[-1] + _wrap(now - previous, period))
    return np.array(delays)


def periods(code, hold=1):
    """Strobe periods that a code is held in the sweep, hold for a fine step.

    A new coarse field has to travel through the select inverters and the
    whole tap tree, so it gets one more period than a fine step.
    """
    return hold + 1 if code % FINE == 0 else hold


def clean_edges(clock, changes, end, period, settle, hold=1):
    """Check that no code was read from an edge that may have seen the previous code.

    settle is the longest time from a fine code change to the clock, and a
    coarse change must leave one more period. The first code stands from the
    start, so only the later ones are checked.
    """
    changes = _edges(list(changes) + [end])
    for k in range(1, len(changes) - 1):
        edge = last_edge(clock, changes[k], changes[k + 1])
        needed = settle + (periods(k, hold) - hold) * period
        if edge - changes[k] < needed:
            raise SweepError(f"code {k}: clock edge {(edge - changes[k]) * 1e12:.0f} ps after "
                             f"its change, {needed * 1e12:.0f} ps needed")


def schedule(first_edge, samples, period, settle, codes=CODES, lag=0.0, hold=1):
    """Window starts of a sweep through every code.

    first_edge is a clock edge of the first code after the chain has settled,
    and samples maps a few codes to their delay, interpolated for the rest.
    A second clock that follows each edge by up to lag is read in the same
    window, and a fine step is held for hold periods. Each later code is
    applied in the middle of the gap between the second clock's edge of the
    code before and the last moment that lets the next edge settle, which
    leaves (hold * period - settle - lag) / 2 for errors of the estimate.
    """
    known = sorted(samples.items())
    if len(known) < 2 or known[0][0] != 0 or known[-1][0] != codes - 1:
        raise SweepError("delay samples must include the first and the last code")
    if not 0 < settle < period:
        raise SweepError("the settling time must be shorter than the strobe period")
    if hold < 1 or not 0 <= lag < hold * period - settle:
        raise SweepError("the second clock must follow within the hold less the settling time")
    estimate = np.interp(np.arange(codes), [k for k, _ in known], [d for _, d in known])
    gap = (hold * period - settle + lag) / 2
    times, edge = [first_edge - period / 2], first_edge
    for k in range(1, codes):
        times.append(edge + gap)
        edge += periods(k, hold) * period + estimate[k] - estimate[k - 1]
    return np.array(times)


def duty(rising, falling, start, end):
    """High share of the whole cycles between start and end, from rise to rise."""
    rising, falling = _edges(rising), _edges(falling)
    rises = rising[(rising >= start) & (rising < end)]
    if len(rises) < 2:
        raise SweepError("duty needs two rising edges in its window")
    shares = []
    for a, b in zip(rises[:-1], rises[1:]):
        falls = falling[(falling > a) & (falling < b)]
        if len(falls) != 1:
            raise SweepError(f"cycle at {a:.4g} s has {len(falls)} falling edges")
        shares.append((falls[0] - a) / (b - a))
    return float(np.mean(shares))


def figures(delays):
    """Range and steps of a full sweep, delays in seconds, figures in ps."""
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (CODES,) or not np.all(np.isfinite(delays)):
        raise SweepError(f"a sweep has {CODES} finite delays")
    steps = np.diff(delays) * 1e12
    boundary = (np.arange(CODES - 1) % FINE) == FINE - 1
    return {
        "range_ps": (delays[-1] - delays[0]) * 1e12,
        "max_step_ps": steps.max(),
        "min_step_ps": steps.min(),
        "fine_max_step_ps": steps[~boundary].max(),
        "fine_min_step_ps": steps[~boundary].min(),
        "boundary_max_step_ps": steps[boundary].max(),
        "boundary_min_step_ps": steps[boundary].min(),
    }


def worst(even, odd):
    """Figures of two sweeps taken together: the shorter range and the extreme steps."""
    if set(even) != set(odd):
        raise SweepError("both sweeps must give the same figures")
    lower = [name for name in even if name == "range_ps" or "min" in name.split("_")]
    return {name: (min if name in lower else max)(even[name], odd[name]) for name in even}


def spacing(first, second, start, end):
    """Mean share of each whole cycle of first from its rise to the next rise of second.

    With first the even clock's rising edges and second the odd clock's, 0.5
    puts the odd sampling edge exactly half a period after the even one.
    """
    first, second = _edges(first), _edges(second)
    rises = first[(first >= start) & (first < end)]
    if len(rises) < 2:
        raise SweepError("spacing needs two rising edges in its window")
    shares = []
    for a, b in zip(rises[:-1], rises[1:]):
        between = second[(second > a) & (second <= b)]
        if len(between) != 1:
            raise SweepError(f"cycle at {a:.4g} s holds {len(between)} edges of the second clock")
        shares.append((between[0] - a) / (b - a))
    return float(np.mean(shares))


def closest_to_half(shares):
    """Index of the share nearest 0.5, the lower index on a tie."""
    shares = np.asarray(shares, dtype=float)
    if shares.ndim != 1 or shares.size == 0 or not np.all(np.isfinite(shares)):
        raise SweepError("shares must be a non-empty list of finite values")
    return int(np.argmin(np.abs(shares - 0.5)))


def bracket(measure, start, last, slope, limit=16):
    """Code whose share is nearest 0.5, for a share that rises with the code.

    measure(code) gives the share at a code from 0 to last. The search starts
    at start, jumps by the share's distance from 0.5 over slope (share per
    code, then the secant of the last two codes), and stops once two
    neighbouring codes bracket 0.5 or an end code falls short of it. Returns
    the chosen code and every share measured.
    """
    if not 0 <= start <= last or not slope > 0:
        raise SweepError("start must lie in the code range and slope be positive")
    shares, code = {}, start
    for _ in range(limit):
        shares[code] = float(measure(code))
        if not np.isfinite(shares[code]):
            raise SweepError(f"code {code} gave no share")
        ordered = [shares[k] for k in sorted(shares)]
        if np.any(np.diff(ordered) <= 0):
            raise SweepError("the share does not rise with the code")
        below = [k for k, s in shares.items() if s <= 0.5]
        above = [k for k, s in shares.items() if s > 0.5]
        if below and above and min(above) - max(below) == 1:
            low, high = max(below), min(above)
            return (low if 0.5 - shares[low] <= shares[high] - 0.5 else high), shares
        if not above and max(below) == last:
            return last, shares
        if not below and min(above) == 0:
            return 0, shares
        known = sorted(shares)
        if len(known) > 1:
            near = sorted(known, key=lambda k: abs(k - code))[:2]
            rise = (shares[near[0]] - shares[near[1]]) / (near[0] - near[1])
            step = slope if rise <= 0 else rise
        else:
            step = slope
        jump = int(round((0.5 - shares[code]) / step))
        jump = max(jump, 1) if shares[code] <= 0.5 else min(jump, -1)
        low = max(below) + 1 if below else 0
        high = min(above) - 1 if above else last
        code = int(min(max(code + jump, low), high))
    raise SweepError(f"no bracket after {limit} codes")
