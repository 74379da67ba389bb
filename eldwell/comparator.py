"""Comparator figures from transient waveforms: decisions, thresholds, settling and aperture."""

import json
import math
from pathlib import Path

import numpy as np

from . import spice
from .waves import WaveError, checked, crossings

MeasureError = WaveError

# q counts as settled within this fraction of vdd of its final level
BAND = 0.1
# largest trim magnitude: sign and seven magnitude bits
TRIM_FULL = 127


def _finite(name, value):
    if not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
        raise MeasureError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def clock_cycles(t, clock, vdd, after=0.0):
    """(rise, fall) of every whole high phase of clock that starts after `after`.

    Each rise is a rising 50 % crossing and its fall the next falling one.
    """
    vdd = _finite("vdd", vdd)
    rises = crossings(t, clock, vdd / 2, rising=True)
    falls = crossings(t, clock, vdd / 2, rising=False)
    cycles = []
    for rise in rises[rises > after]:
        later = falls[falls > rise]
        if len(later) == 0:
            break
        cycles.append((float(rise), float(later[0])))
    return cycles


def level_at(t, v, when):
    t, v = checked(t, v)
    when = _finite("time", when)
    if when < t[0] or when > t[-1]:
        raise MeasureError(f"time {when:.4g} s outside the waveform")
    return float(np.interp(when, t, v))


def bit(t, q, when, vdd):
    """1 when q is above half of vdd at `when`."""
    return int(level_at(t, q, when) > _finite("vdd", vdd) / 2)


def settle_time(t, q, start, end, expected, vdd):
    """When q last entered the band of BAND * vdd around its expected level.

    Looks between start and end. q outside the band at end (a wrong or
    unfinished decision) gives end, and q inside the band throughout gives
    start.
    """
    t, q = checked(t, q)
    vdd = _finite("vdd", vdd)
    if expected not in (0, 1):
        raise MeasureError(f"expected level must be 0 or 1, not {expected!r}")
    if not t[0] <= start < end <= t[-1]:
        raise MeasureError("settling window outside the waveform")
    inside = (t > start) & (t < end)
    tw = np.concatenate([[start], t[inside], [end]])
    qw = np.interp(tw, t, q)
    edge = (1 - BAND) * vdd if expected else BAND * vdd
    if (qw[-1] >= edge) != bool(expected):
        return float(end)
    entries = crossings(tw, qw, edge, rising=bool(expected))
    return float(entries[-1]) if len(entries) else float(start)


def first_change(t, outputs, start, end, vdd):
    """Earliest time after start at which any output leaves its level at start by BAND * vdd.

    None when no output changes before end.
    """
    vdd = _finite("vdd", vdd)
    first = None
    for wave in outputs:
        tq, q = checked(t, wave)
        if not tq[0] <= start < end <= tq[-1]:
            raise MeasureError("window outside the waveform")
        inside = (tq >= start) & (tq <= end)
        high = level_at(tq, q, start) > vdd / 2
        level = (1 - BAND) * vdd if high else BAND * vdd
        found = crossings(tq[inside], q[inside], level, rising=not high)
        if len(found) and (first is None or found[0] < first):
            first = float(found[0])
    return first


def threshold(differences, bits, tolerance=0.0):
    """Bracket (below, above) of the input at which the decision turns from 0 to 1.

    differences are input less reference at each decision and bits the
    decisions. Every 1 must lie above every 0, except that a 0 may lie up to
    tolerance above a 1, and the bracket is then the band where they overlap.
    Beyond that the comparator is not monotonic there and no threshold is read.
    """
    differences = np.asarray(differences, dtype=float)
    bits = np.asarray(bits)
    if differences.ndim != 1 or differences.shape != bits.shape or differences.size == 0:
        raise MeasureError("differences and bits must be equal, non-empty 1-D lists")
    if not np.all(np.isfinite(differences)) or not np.all(np.isin(bits, (0, 1))):
        raise MeasureError("differences must be finite and bits 0 or 1")
    zeros, ones = differences[bits == 0], differences[bits == 1]
    below = float(zeros.max()) if zeros.size else None
    above = float(ones.min()) if ones.size else None
    if below is not None and above is not None and below >= above:
        if below - above > tolerance:
            raise MeasureError(f"decisions not monotonic: 0 at {below:.5g}, 1 at {above:.5g}")
        below, above = above, below
    return below, above


def aperture(offsets, bits, rising):
    """Step time, relative to the clock edge, at which the decision flips.

    A rising step (from below the threshold to above) that comes early gives 1
    and a late one 0; a falling step gives the opposite. Returns the bracket
    (latest early step, earliest late step).
    """
    offsets = np.asarray(offsets, dtype=float)
    bits = np.asarray(bits)
    if offsets.ndim != 1 or offsets.shape != bits.shape or offsets.size == 0:
        raise MeasureError("offsets and bits must be equal, non-empty 1-D lists")
    if not np.all(np.isfinite(offsets)) or not np.all(np.isin(bits, (0, 1))):
        raise MeasureError("offsets must be finite and bits 0 or 1")
    early = bits == (1 if rising else 0)
    before = float(offsets[early].max()) if early.any() else None
    after = float(offsets[~early].min()) if (~early).any() else None
    if before is not None and after is not None and before >= after:
        raise MeasureError(f"decisions not monotonic in step time: {before:.4g} and {after:.4g}")
    return before, after


def trim_figures(thresholds, full=TRIM_FULL):
    """Trim range and largest step from thresholds by code.

    thresholds maps a code ("+0", "-0", "+1", "-127", ...) to its threshold.
    Codes +0, -0 and both full codes must be there. The range is the smaller
    shift at the full codes from +0. The step is the largest difference
    between codes that are neighbours in the order -full ... -0, +0 ... +full,
    over the pairs present.
    """
    def rank(code):
        if not isinstance(code, str) or len(code) < 2 or code[0] not in "+-" or not code[1:].isdigit():
            raise MeasureError(f"trim code {code!r} is not a signed magnitude like +7 or -0")
        magnitude = int(code[1:])
        if magnitude > full:
            raise MeasureError(f"trim code {code} out of range")
        return magnitude if code[0] == "+" else -1 - magnitude

    ranked = {rank(code): _finite(f"threshold {code}", value) for code, value in thresholds.items()}
    for code in ("+0", "-0", f"+{full}", f"-{full}"):
        if rank(code) not in ranked:
            raise MeasureError(f"no threshold at code {code}")
    zero = ranked[rank("+0")]
    up, down = ranked[rank(f"+{full}")] - zero, zero - ranked[rank(f"-{full}")]
    if up <= 0 or down <= 0:
        raise MeasureError(f"trim moves the threshold the wrong way: {up:.4g} and {down:.4g}")
    steps = [abs(ranked[k + 1] - ranked[k]) for k in sorted(ranked) if k + 1 in ranked]
    if not steps:
        raise MeasureError("no pair of neighbouring codes")
    return min(up, down), max(steps)


def flop_figure(table, corner):
    """A flip-flop setup or hold time at a corner, or None.

    The flow's Liberty has no crossed corner, so a crossed corner takes the
    largest time of the Liberty corners, which shrinks both capture margins.
    """
    if not isinstance(table, dict):
        return None
    if corner in table:
        return table[corner]
    if corner not in spice.CORNERS or corner in spice.LOCKED or not table:
        return None
    values = list(table.values())
    if any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) for v in values):
        return None
    return max(values)


def capture_budget(path, corner):
    """Clock-tree window and the flip-flop's setup and hold at a corner, in ps."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"no capture budget {path}")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise MeasureError(f"capture budget {path} is not JSON: {err}") from None
    if not isinstance(table, dict):
        raise MeasureError(f"capture budget {path} is not a table")
    budget = {}
    for key in ("tree_min_ps", "tree_max_ps", "flop_setup_ps", "flop_hold_ps"):
        value = table.get(key)
        if key.startswith("flop"):
            value = flop_figure(value, corner)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"capture budget {path} has no number {key} at {corner}")
        budget[key] = float(value)
    if not 0 <= budget["tree_min_ps"] <= budget["tree_max_ps"]:
        raise MeasureError(f"capture budget {path}: tree delays out of order")
    return budget
