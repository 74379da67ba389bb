"""The model's eye on a given symbol stream and codes, measured as the transistor lane measures it."""

import math
from dataclasses import dataclass

import numpy as np

from eldwell import lane as measure

from . import ber, link, sampler, strobe, tx

# the lane's stream: idle from the start, preamble on ck_tx0 cycle 6, idle again after the data
IDLE = 24
TAIL = 12
SEARCH = (0.0, 0.7e-9)
ALIGN_SYMBOLS = 256
CODE_KEYS = ("pu", "pd", "base", "span", "trim_even", "trim_odd", "delay", "skew", "strobe_trim", "fir")


class EyeError(ValueError):
    pass


@dataclass
class PatternEye:
    """ADC input of every symbol at the aperture of the ADC that samples it.

    symbol, side, level and volts have one entry a sampled symbol in time
    order. received is the level that the comparators decide, each at its
    own aperture against its own threshold. eyes holds the three PAM4 eye
    heights of each ADC (V) over the symbols from first on, and phase each
    ADC's mean sampling instant in the symbol (UI), as the lane prints it.
    """
    symbol: np.ndarray
    side: np.ndarray
    level: np.ndarray
    volts: np.ndarray
    received: np.ndarray
    eyes: dict
    phase: dict
    lag: float
    first: int

    @property
    def eye_even_mv(self):
        return min(self.eyes["even"]) * 1e3

    @property
    def eye_odd_mv(self):
        return min(self.eyes["odd"]) * 1e3

    @property
    def eye_mv(self):
        return min(self.eye_even_mv, self.eye_odd_mv)


def _whole(value, name, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not low <= value < high:
        raise EyeError(f"{name} = {value!r} is not a whole number from {low} to {high - 1}")
    return int(value)


def check_codes(codes):
    """Codes as the lane takes them, with the trims as signed codes (even 0..6, odd 7..13)."""
    try:
        missing = [k for k in CODE_KEYS if k not in codes]
    except TypeError:
        raise EyeError(f"codes {codes!r} are not a dict") from None
    if missing:
        raise EyeError(f"codes {missing} missing")
    out = {}
    for key, width in (("pu", 5), ("pd", 5), ("base", 4), ("span", 4), ("delay", 7), ("skew", 3),
                       ("strobe_trim", 4), ("fir", 2)):
        out[key] = _whole(codes[key], f"code {key}", 0, 2 ** width)
    if out["fir"] not in tx.FIR_CODES:
        raise EyeError(f"fir code {out['fir']} is not one of {tx.FIR_CODES}")
    trims = []
    for side in sampler.SIDES:
        fields = codes[f"trim_{side}"]
        if not isinstance(fields, (list, tuple, np.ndarray)) or len(fields) != sampler.COMPARATORS:
            raise EyeError(f"trim_{side} needs {sampler.COMPARATORS} fields")
        trims += [sampler.trim_from_field(_whole(field, f"a trim_{side} field", 0, 256)) for field in fields]
    out["trims"] = trims
    return out


def _levels(values, name):
    values = np.asarray(values)
    if values.ndim != 1 or values.size == 0:
        raise EyeError(f"{name} must be a non-empty list of levels")
    if not np.issubdtype(values.dtype, np.integer) or np.any((values < 0) | (values > 3)):
        raise EyeError(f"{name} levels must be whole numbers 0 to 3")
    return values.astype(int)


def stream(symbols, neighbour, fir):
    """Driver states of the victim and of the neighbour over idle, the symbols and idle again."""
    symbols = _levels(symbols, "symbols")
    neighbour = _levels(neighbour, "neighbour")
    if len(neighbour) != len(symbols):
        raise EyeError(f"the neighbour needs one level a symbol, not {len(neighbour)} for {len(symbols)}")
    levels = np.concatenate([np.zeros(IDLE, int), symbols, np.zeros(TAIL, int)])

    # the neighbour holds its first level before the symbols and its last one after
    talk = np.concatenate([np.full(IDLE, neighbour[0]), neighbour, np.full(TAIL, neighbour[-1])])
    return symbols, levels, tx.states_of(levels, int(fir)), tx.states_of(talk, int(fir), talk[0])


def clock_edges(params, settings, start, count, edges=None):
    """Rising edges of each ADC clock in model time, from the strobe stage or as given."""
    if edges is None:
        # every strobe cycle from the start; instants outside the symbols are dropped later
        cycles = np.arange(int((start + 2 * count * tx.UI) // strobe.PERIOD))
        at = link.instants(params, cycles, settings["delay"], settings["skew"], settings["strobe_trim"])
        return {side: at[side][:, 0] - params["sampler"]["apertures"][side][0] for side in sampler.SIDES}
    out = {}
    for side in sampler.SIDES:
        try:
            times = np.asarray(edges[side], dtype=float)
        except (KeyError, IndexError, TypeError, ValueError):
            raise EyeError(f"no ck_{side} edges given") from None
        if times.ndim != 1 or times.size < 2 or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
            raise EyeError(f"ck_{side} edges must be a rising list of finite times")
        out[side] = start + times
    return out


def pattern_eye(params, symbols, neighbour, codes, first=0, skew_ps=0.0, aperture=None, edges=None):
    """ADC input at both apertures and the worst eye of each ADC, on a given stream.

    symbols are the levels sent from the first preamble symbol on, launched
    as the lane launches them (after 24 idle symbols, idle again after the
    last). neighbour[k] is the level that the neighbour's own driver launches
    with symbol k, crossing skew_ps (ps) after our driver would cross for the
    same transition. codes holds the keys that eldwell.training.lane_codes gives, trims as 6-bit
    fields. aperture (s) replaces the model's mean aperture of each ADC, as
    the lane uses the one it measures. edges, if given, holds the rising
    edges of ck_even and ck_odd (s after the nominal start of symbol 0, the
    lane's t_first) in place of the model's strobe path. The symbols are lined
    up with the input by the lane's own correlation, and eyes count symbols
    from first on.
    """
    settings = check_codes(codes)
    symbols, levels, states, talk = stream(symbols, neighbour, settings["fir"])
    first = _whole(first, "first symbol", 0, len(symbols))
    if isinstance(skew_ps, (bool, str)) or not isinstance(skew_ps, (int, float)) or not math.isfinite(skew_ps):
        raise EyeError(f"neighbour skew {skew_ps!r} is not a number of ps")
    if aperture is not None and (isinstance(aperture, (bool, str)) or not isinstance(aperture, (int, float))
                                 or not (math.isfinite(aperture) and 0 <= aperture < strobe.PERIOD)):
        raise EyeError(f"aperture {aperture!r} is not a time within a strobe period")

    driver = link.Driver(params, settings["pu"], settings["pd"])
    transmission = link.Transmission(params, states, settings["fir"], talk, driver, skew_ps * 1e-12)
    response = link.Response(params["channel"])

    # symbol windows by correlation, as benches/lane.py lines up its waveform
    start = tx.BOUNDARY + IDLE * tx.UI
    aligned = symbols[:ALIGN_SYMBOLS]
    grid = np.arange(start + SEARCH[0], start + SEARCH[1] + len(aligned) * tx.UI, 1e-12)
    try:
        lag, _ = measure.align(grid, link.adc_input(transmission, response, grid), aligned, start,
                               tx.UI, SEARCH)
    except measure.MeasureError as err:
        raise EyeError(f"symbols cannot be lined up with the model's input: {err}") from None
    origin = start + lag

    clocks = clock_edges(params, settings, start, len(levels), edges)
    rows, phase = {}, {}
    threshold = link.thresholds(params, settings["base"], settings["span"], settings["trims"])
    for side in sampler.SIDES:
        own = clocks[side][:, None] + np.asarray(params["sampler"]["apertures"][side])[None, :]
        instant = own.mean(axis=1) if aperture is None else clocks[side] + aperture
        index = np.floor((instant - origin) / tx.UI).astype(int)
        inside = (index >= 0) & (index < len(symbols))
        phase[side] = float(np.mean((instant[inside] - origin) / tx.UI - index[inside]))
        volts = link.adc_input(transmission, response, instant[inside])
        bits = link.adc_input(transmission, response, own[inside]) > threshold[side][None, :]
        got = ber.thermometer_code(bits.astype(int)) >> 1
        for n, value, level in zip(index[inside], volts, got):
            if n in rows:
                raise EyeError(f"symbol {n} is sampled twice")
            rows[int(n)] = (side, float(value), int(level))
    missing = [n for n in range(len(symbols)) if n not in rows]
    if missing:
        raise EyeError(f"symbols never sampled: {missing[:8]}")

    order = np.arange(len(symbols))
    side = np.array([rows[n][0] for n in order])
    volts = np.array([rows[n][1] for n in order])
    received = np.array([rows[n][2] for n in order])
    eyes = {}
    for name in sampler.SIDES:
        keep = (side == name) & (order >= first)
        try:
            eyes[name] = measure.eye_heights(volts[keep], symbols[keep])
        except measure.MeasureError as err:
            raise EyeError(f"{name} eye: {err}") from None
    return PatternEye(order, side, symbols, volts, received, eyes, phase, float(lag), first)


def eye_agreement(model_mv, lane_mv):
    """Disagreement of the model's worst eye with the transistor lane's, in percent of the lane's."""
    values = []
    for name, value in (("model", model_mv), ("lane", lane_mv)):
        if isinstance(value, (bool, str, bytes)) or value is None:
            raise EyeError(f"{name} eye {value!r} is not a number")
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise EyeError(f"{name} eye {value!r} is not a number") from None
        if not math.isfinite(value):
            raise EyeError(f"{name} eye is {value}")
        values.append(value)
    model, lane = values
    if lane <= 0:
        raise EyeError(f"the lane's eye is closed ({lane} mV), so there is nothing to agree with")
    return 100 * abs(model - lane) / lane
