"""Impedance and return loss from DC sweeps and AC runs, and the ZQ replica's tables."""

import math

import numpy as np

from .waves import WaveError

ImpedanceError = WaveError

Z0 = 50.0


def _arrays(*values):
    out = []
    for value in values:
        array = np.asarray(value)
        if array.ndim != 1 or array.size < 2:
            raise ImpedanceError("every sweep must be a 1-D list of two points or more")
        if not np.all(np.isfinite(array)):
            raise ImpedanceError("sweep holds a non-finite value")
        out.append(array)
    if len({a.size for a in out}) != 1:
        raise ImpedanceError("sweeps of unequal length")
    return out


def slope_impedance(voltage, current):
    """dV/dI between neighbouring points of a sweep, with the current flowing into the port.

    The voltage must rise strictly through the sweep, and every slope must be
    a finite, positive resistance.
    """
    voltage, current = _arrays(voltage, current)
    voltage, current = voltage.astype(float), current.astype(float)
    dv, di = np.diff(voltage), np.diff(current)
    if np.any(dv <= 0):
        raise ImpedanceError("port voltage does not rise through the sweep")
    if np.any(di <= 0):
        raise ImpedanceError("current into the port does not rise with its voltage")
    return dv / di


def central_impedance(voltage, current):
    """dV/dI across a sweep around its middle point (the port's operating point)."""
    voltage, current = _arrays(voltage, current)
    if voltage.size % 2 == 0:
        raise ImpedanceError("a central slope needs an odd number of points")
    slope_impedance(voltage, current)
    return float((voltage[-1] - voltage[0]) / (current[-1] - current[0]))


def reflection(pad, source=1.0):
    """Reflection coefficient at a port driven by `source` behind Z0, from the port's phasor."""
    pad = np.asarray(pad, dtype=complex)
    if pad.ndim != 1 or pad.size == 0 or not np.all(np.isfinite(pad)):
        raise ImpedanceError("port phasors must be a finite, non-empty 1-D list")
    if not (isinstance(source, (int, float)) and math.isfinite(source) and source > 0):
        raise ImpedanceError(f"source amplitude must be positive, not {source!r}")
    return 2.0 * pad / source - 1.0


def reflection_of(impedance, z0=Z0):
    impedance = np.asarray(impedance, dtype=complex)
    return (impedance - z0) / (impedance + z0)


def return_loss(frequency, gamma, low=100e6, high=4e9):
    """Worst (lowest) return loss in dB from low to high, and the frequency where it falls.

    The frequencies must rise strictly and cover the whole band.
    """
    frequency = np.asarray(frequency, dtype=float)
    gamma = np.asarray(gamma, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gamma.shape or frequency.size < 2:
        raise ImpedanceError("frequency and reflection must be equal 1-D lists of two points or more")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(gamma)):
        raise ImpedanceError("frequency or reflection holds a non-finite value")
    if np.any(np.diff(frequency) <= 0):
        raise ImpedanceError("frequency does not rise strictly")
    tolerance = 1e-6
    if frequency[0] > low * (1 + tolerance) or frequency[-1] < high * (1 - tolerance):
        raise ImpedanceError(f"sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover "
                             f"{low:.4g} to {high:.4g} Hz")
    inside = (frequency >= low * (1 - tolerance)) & (frequency <= high * (1 + tolerance))
    magnitude = np.abs(gamma[inside])
    if np.any(magnitude >= 1):
        raise ImpedanceError("reflection of 1 or more: the port is not passive")
    loss = -20 * np.log10(np.maximum(magnitude, 1e-12))
    worst = int(np.argmin(loss))
    return float(loss[worst]), float(frequency[inside][worst])


def extremes(values):
    """(name, value) of the lowest and of the highest of a table of figures."""
    if not isinstance(values, dict) or not values:
        raise ImpedanceError("no figures to compare")
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
                or not math.isfinite(value):
            raise ImpedanceError(f"figure {name} is not a finite number: {value!r}")
    low = min(values, key=lambda name: values[name])
    high = max(values, key=lambda name: values[name])
    return (low, float(values[low])), (high, float(values[high]))


def decisions(t, output, rises, vdd, read_at):
    """Comparator decision of each clock cycle: output above half of vdd `read_at` after each rise."""
    t = np.asarray(t, dtype=float)
    output = np.asarray(output, dtype=float)
    if t.ndim != 1 or t.shape != output.shape or t.size < 2 or not np.all(np.isfinite(output)):
        raise ImpedanceError("comparator output must be a finite waveform")
    times = np.asarray(rises, dtype=float) + read_at
    if times.size == 0 or times.min() < t[0] or times.max() > t[-1]:
        raise ImpedanceError("a decision is read outside the waveform")
    return [int(v > vdd / 2) for v in np.interp(times, t, output)]


def bracket(levels, decisions):
    """Levels (below, above) either side of the turn from 0 to 1, and the width of any overlap.

    Near its threshold a simulated comparator can flip a decision or two
    (the simulator's own tolerance is a fraction of a millivolt), so the
    turn is placed where it contradicts the fewest decisions, and the
    bracket spans every such place. below is None when every decision is 1
    and above is None when every decision is 0. The overlap is how far the
    highest 0 lies above the lowest 1, and 0 for a clean step.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.shape != decisions.shape or levels.size == 0:
        raise ImpedanceError("levels and decisions must be equal, non-empty 1-D lists")
    if not np.all(np.isfinite(levels)) or not np.all(np.isin(decisions, (0, 1))):
        raise ImpedanceError("levels must be finite and decisions 0 or 1")
    zeros, ones = levels[decisions == 0], levels[decisions == 1]
    if ones.size == 0:
        return float(zeros.max()), None, 0.0
    if zeros.size == 0:
        return None, float(ones.min()), 0.0
    overlap = max(0.0, float(zeros.max() - ones.min()))
    steps = np.unique(levels)
    # a cut after steps[k] calls every level up to steps[k] a 0
    wrong = [int(np.sum(ones <= cut) + np.sum(zeros > cut)) for cut in steps[:-1]]
    best = [k for k, count in enumerate(wrong) if count == min(wrong)]
    return float(steps[best[0]]), float(steps[best[-1] + 1]), overlap


def trim_value(code):
    """Signed trim of a 6-bit sign-magnitude code; bit 5 set raises the threshold."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < 64:
        raise ImpedanceError(f"trim code {code!r} is not 0 to 63")
    magnitude = int(code) & 31
    return magnitude if code & 32 else -magnitude


def node_table(volts):
    """Node voltage per code in microvolts, 32 codes, as the ZQ testbench reads it."""
    volts = list(volts)
    if len(volts) != 32:
        raise ImpedanceError(f"{len(volts)} node voltages, 32 codes expected")
    for code, value in enumerate(volts):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) \
                or not math.isfinite(value) or not 0 <= value < 2.0:
            raise ImpedanceError(f"node voltage at code {code} out of range: {value!r}")
    return "".join(f"{round(v * 1e6)}\n" for v in volts)


def decision_table(bits):
    """Comparator decision per trim code 0 to 63, as the ZQ testbench reads it."""
    bits = list(bits)
    if len(bits) != 64 or any(b not in (0, 1) or isinstance(b, bool) for b in bits):
        raise ImpedanceError("the trim table needs 64 decisions of 0 or 1")
    return "".join(f"{b}\n" for b in bits)
