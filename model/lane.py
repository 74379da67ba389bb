"""The analog lane as pam_core sees it, one word of 16 symbols a call.

A word's slices set the driver state of each symbol (slices up), the model
gives the ADC input at each comparator's instant and the comparators answer.
Receive word i is sampled in strobe cycles that need no transmitted symbol
beyond word i, so it trails the transmit word by LAG words of cycles.
"""

import math
from pathlib import Path

import numpy as np

from . import link, sampler, strobe, tx
from . import corner as setup

SYMBOLS = 16
CYCLES = SYMBOLS // 2
QUIET_WORDS = 3
QUIET_STATE = tx.state(0, 0, tx.FIR_DEFAULT)
HISTORY = QUIET_WORDS * SYMBOLS
REFERENCE_OHMS = 250.0
REPLICA = 5
CONTROLS = ("zq_pu", "zq_pd", "trim", "cal", "delay", "skew", "strobe_trim", "ck_en",
            "base", "span", "fir", "zq_trim", "zq_sel")


class LaneError(ValueError):
    pass


def slice_states(slices):
    """Driver state (slices and legs up) of each of the 16 symbols of a word."""
    missing = [k for k in tx.SLICE_NAMES if k not in slices]
    if missing:
        raise LaneError(f"slices {missing} missing")
    states = []
    for k in range(SYMBOLS):
        main = sum((int(slices[f"m{s}"]) >> k) & 1 for s in (1, 2, 3))
        posts = [sum((int(slices[f"{group}{s}"]) >> k) & 1 for s in (1, 2, 3))
                 for group in tx.GROUP_NAMES[:tx.GROUPS]]
        states.append(tx.index(main, posts))
    return states


def signed_trims(value):
    """14 signed trims from a list, or from the 112-bit field of pam_core's trim port."""
    if isinstance(value, (list, tuple)):
        if len(value) != 14:
            raise LaneError("trim needs 14 values")
        return [int(v) for v in value]
    return [sampler.trim_from_field((int(value) >> (8 * c)) & 255) for c in range(14)]


def pack(symbols):
    """rx_symbols of a word: symbol k in [7k+6:7k], bit j from T_j."""
    word = 0
    for k, bits in enumerate(symbols):
        for j, bit in enumerate(bits):
            word |= int(bit) << (7 * k + j)
    return word


class AnalogLane:
    def __init__(self, params, seed=1, noise_mv=0.0, jitter_ps=0.0, zq=None, strobe=True,
                 extra_loss_db=0.0, zq_offset_mv=None, skew_ps=0.0):
        if isinstance(params, (str, Path)):
            params = setup.load(params)
        if zq not in (None, "open", "short"):
            raise LaneError(f"zq fault {zq!r} is not open, short or None")
        self.params = params
        self.rng = np.random.default_rng(seed)
        self.noise = noise_mv * 1e-3
        self.jitter = jitter_ps * 1e-12
        self.zq = zq
        self.strobe_present = bool(strobe)
        self.skew = float(skew_ps) * 1e-12
        if not math.isfinite(self.skew):
            raise LaneError(f"neighbour skew {skew_ps!r} is not a number")
        self.response = link.Response(params["channel"], extra_loss_db)
        self.vdd = params["tx"]["vdd"]
        offsets = params["sampler"]["offsets"]
        # The ZQ comparator is not designed yet; it stands in with the drawn
        # offset of the first ADC comparator and the ADC comparators' trim.
        self.zq_offset = offsets["even"][0] if zq_offset_mv is None else zq_offset_mv * 1e-3
        self.states = [QUIET_STATE] * HISTORY
        self.fir = [tx.FIR_DEFAULT] * HISTORY
        self.neighbour = [0] * HISTORY
        self.last = {side: [0] * sampler.COMPARATORS for side in sampler.SIDES}
        self.words = 0
        self.lag = self.framing_lag()
        self._drivers = {}
        self._thresholds = {}

    def framing_lag(self):
        """Words that a receive word trails its transmit word, from the latest instant."""
        s = self.params["strobe"]
        odd = max(strobe.odd_offset(s, skew, trim) for skew in range(strobe.SKEWS)
                  for trim in range(strobe.TRIMS))
        latest = (s["channel_delay"] + max(s["delays"]) + max(s["trim_even_shift"]) + odd
                  + max(max(a) for a in self.params["sampler"]["apertures"].values()))
        return max(0, math.ceil((latest - 125e-12) / (CYCLES * strobe.PERIOD)))

    def driver(self, pu, pd):
        key = (int(pu), int(pd))
        if key not in self._drivers:
            self._drivers[key] = link.Driver(self.params, *key)
        return self._drivers[key]

    def thresholds(self, base, span, trims):
        key = (int(base), int(span), tuple(trims))
        if key not in self._thresholds:
            self._thresholds[key] = link.thresholds(self.params, *key[:2], list(key[2]))
        return self._thresholds[key]

    def levels(self, pu, pd):
        return self.driver(pu, pd).levels

    def neighbour_states(self, start=0):
        """Driver states of the neighbour from symbol start on: another of our DQs, with our FIR setting."""
        before = max(start - tx.GROUPS, 0)
        levels = self.neighbour[before:]
        history = [levels[0]] * tx.GROUPS
        states = []
        for level, fir in zip(levels, self.fir[before:]):
            states.append(tx.state(level, history[0], fir, history[1:]))
            history = [level] + history[:-1]
        return np.asarray(states[start - before:], dtype=int)

    def _controls(self, controls):
        missing = [k for k in CONTROLS if k not in controls]
        if missing:
            raise LaneError(f"controls {missing} missing")
        return controls

    def word(self, slices, controls):
        controls = self._controls(controls)
        states = slice_states(slices)
        self.states += states
        self.fir += [int(controls["fir"])] * SYMBOLS
        self.neighbour += self.rng.integers(0, 4, SYMBOLS).tolist()
        index = self.words
        self.words += 1

        first = CYCLES * (index + QUIET_WORDS - self.lag)
        clocked = self.strobe_present and bool(controls["ck_en"]) and first >= CYCLES
        if not clocked:
            return pack([self.last[sampler.SIDES[k % 2]] for k in range(SYMBOLS)])

        trims = signed_trims(controls["trim"])
        threshold = self.thresholds(controls["base"], controls["span"], trims)
        if controls["cal"]:
            symbols = []
            for k in range(SYMBOLS):
                side = sampler.SIDES[k % 2]
                noise = self.rng.normal(0.0, self.noise, sampler.COMPARATORS) if self.noise else 0.0
                taps = sampler.taps(self.params["sampler"], controls["base"], controls["span"])
                bits = ((taps - threshold[side] + noise) > 0).astype(int).tolist()
                symbols.append(bits)
            self.last = {"even": symbols[-2], "odd": symbols[-1]}
            return pack(symbols)

        # transmitted symbols that the instants of this word can reach
        start = len(self.states) - SYMBOLS * (self.lag + 4) - link.MEMORY - 8
        start = max(0, start - start % SYMBOLS)
        transmission = link.Transmission(self.params, self.states[start:], self.fir[start:],
                                         self.neighbour_states(start),
                                         self.driver(controls["zq_pu"], controls["zq_pd"]), self.skew)
        cycles = np.arange(first, first + CYCLES)
        at = link.instants(self.params, cycles, controls["delay"], controls["skew"],
                           controls["strobe_trim"])
        symbols = [None] * SYMBOLS
        for s, side in enumerate(sampler.SIDES):
            times = at[side] - start * tx.UI
            if self.jitter:
                times = times + self.rng.normal(0.0, self.jitter, times.shape)
            values = link.adc_input(transmission, self.response, times)
            if self.noise:
                values = values + self.rng.normal(0.0, self.noise, values.shape)
            bits = (values > threshold[side][None, :]).astype(int)
            for c in range(CYCLES):
                symbols[2 * c + s] = bits[c].tolist()
        self.last = {"even": symbols[-2], "odd": symbols[-1]}
        return pack(symbols)

    def zq_up(self, controls):
        """ZQ comparator decision, from the driver's measured impedance per code.

        The replica is three slices (five times the whole driver's impedance)
        against the 250 ohm reference for the pull-up search, and the pull-down
        replica against the pull-up replica for the pull-down search.
        """
        for key in ("zq_pu", "zq_pd", "zq_trim", "zq_sel"):
            if key not in controls:
                raise LaneError(f"control {key} missing")
        shift = sampler.trim_shift(self.params["sampler"], sampler.zq_trim_code(controls["zq_trim"]))
        half = self.vdd / 2
        up = REPLICA * self.params["tx"]["pull_up"][int(controls["zq_pu"])]
        down = REPLICA * self.params["tx"]["pull_down"][int(controls["zq_pd"])]
        selection = int(controls["zq_sel"])
        if selection == 0:
            pin = half
        elif selection == 1:
            pin = self.vdd * REFERENCE_OHMS / (REFERENCE_OHMS + up)
        elif selection == 2:
            pin = self.vdd * down / (up + down)
        else:
            raise LaneError(f"zq_sel {selection} is not 0, 1 or 2")
        if selection and self.zq == "open":
            pin = self.vdd if selection == 1 else pin
        if selection and self.zq == "short":
            pin = 0.0
        noise = self.rng.normal(0.0, self.noise) if self.noise else 0.0
        return int(pin - half - self.zq_offset - shift + noise > 0)
