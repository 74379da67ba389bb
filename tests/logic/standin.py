"""Stand-in for the analog lane in the logic's unit tests.

It is a test fixture, not the link model: levels, thresholds, sampling
windows and the ZQ comparator are simple rules with known answers, so that
each search of the sequencer has one right result.
"""

import bisect
import random

LEVELS_MV = (60.0, 140.0, 220.0, 300.0)
TRIM_STEP_MV = 0.5
SYMBOLS = 16
REPEAT = sum(1 << (7 * k) for k in range(SYMBOLS))


def trim_steps(code):
    """Threshold shift of a signed ADC trim in steps of TRIM_STEP_MV.

    Like the capacitive trim, it is 19/16 of a step a code below zero, and
    14/16 past 24 codes either way, so that the sequencer must centre on the
    thresholds rather than on the codes.
    """
    size = abs(code)
    low, mid, high = min(size, 24), min(max(size - 24, 0), 24), max(size - 48, 0)
    if code < 0:
        return -(19 * low + 16 * mid + 14 * high) / 16
    return (16 * low + 14 * mid + 14 * high) / 16


def signed_zq_trim(code):
    """Signed value of the 6-bit ZQ trim; bit 5 set raises the threshold and counts positive."""
    magnitude = code & 31
    return magnitude if code & 32 else -magnitude


class StandInLane:
    """Answers word() and zq_up() as model.lane.AnalogLane does.

    offsets are the comparator offsets in trim steps, zq_offset the ZQ
    comparator's in its own steps. A positive offset or
    trim raises the threshold, so the right trim is minus the offset. The even ADC samples cleanly
    for delay codes within even_window, the odd ADC for delay codes plus
    (skew - 4) * skew_codes within odd_window. A window is a (low, high) pair, or
    a list of them for an eye every unit interval. The strobe trim adds
    (strobe_trim - 8) times trim_even_codes and trim_odd_codes to the two.
    symbol_shift delays the stream by that many symbols, as rx_gearbox would
    at another start.
    """

    def __init__(self, seed=1, offsets=None, zq_offset=-5.4, pu_match=13.4, pd_match=18.6,
                 zq=None, strobe=True, even_window=(40, 71), odd_window=(52, 83),
                 skew_codes=3.0, trim_even_codes=0.0, trim_odd_codes=0.0, symbol_shift=5,
                 noise_mv=8.0, flips=()):
        self.random = random.Random(seed)
        self.offsets = list(offsets) if offsets is not None else [
            4 * self.random.uniform(-8.0, 8.0) for _ in range(14)]
        if len(self.offsets) != 14:
            raise ValueError("offsets needs 14 values")
        self.zq_offset = zq_offset
        self.pu_match = pu_match
        self.pd_match = pd_match
        self.zq = zq
        self.strobe = strobe
        self.even_window = even_window
        self.odd_window = odd_window
        self.skew_codes = skew_codes
        self.trim_codes = (trim_even_codes, trim_odd_codes)
        self.noise_mv = noise_mv
        self.flips = set(flips)      # words (counted from the first) whose symbol 3 is wrong
        self.stream = [0] * symbol_shift
        self.held = 0
        self.words = 0

    # Ladder taps: T0 near 60 mV and 40 mV a tap at base 10 to 11, span 12
    @staticmethod
    def taps(base, span):
        spacing = 64.0 - 2.0 * span
        first = 20.0 + 5.0 * base - span
        return [first + j * spacing for j in range(7)]

    def sampled(self, odd, controls):
        code = controls["delay"] + (controls["strobe_trim"] - 8) * self.trim_codes[odd]
        if odd:
            code += (controls["skew"] - 4) * self.skew_codes
        windows = self.odd_window if odd else self.even_window
        if not isinstance(windows[0], (list, tuple)):
            windows = [windows]
        return any(low <= code <= high for low, high in windows)

    def word(self, slices, controls):
        levels = [((slices["m1"] >> k) & 1) + ((slices["m2"] >> k) & 1) + ((slices["m3"] >> k) & 1)
                  for k in range(SYMBOLS)]
        self.stream.extend(levels)
        received, self.stream = self.stream[:SYMBOLS], self.stream[SYMBOLS:]
        flipped = self.words in self.flips
        self.words += 1

        # Without a strobe every symbol repeats the held decisions
        if not (self.strobe and controls["ck_en"]):
            return self.held * REPEAT

        taps = self.taps(controls["base"], controls["span"])
        trims = controls["trim"]
        thresholds = [[taps[j] + (self.offsets[7 * odd + j] + trim_steps(trims[7 * odd + j])) * TRIM_STEP_MV
                       for j in range(7)] for odd in (0, 1)]
        clean = [self.sampled(odd, controls) for odd in (0, 1)]

        # Thresholds sorted with the decision bits up to each, so one bisect
        # per symbol gives its decisions
        ladders = []
        for row in thresholds:
            order = sorted(range(7), key=row.__getitem__)
            below = [0]
            for j in order:
                below.append(below[-1] | 1 << j)
            ladders.append(([row[j] for j in order], below))
        cal = controls["cal"]
        if cal:
            calibrated = [sum(int(tap > threshold) << j
                              for j, (tap, threshold) in enumerate(zip(taps, row)))
                          for row in thresholds]

        # Every symbol draws its noise as uniform() would, since the random
        # sequence fixes the known answers
        draw, choice = self.random.random, self.random.choice
        low = -self.noise_mv
        width = self.noise_mv - low
        result = 0
        for k, level in enumerate(received):
            odd = k & 1
            voltage = LEVELS_MV[level] + (low + width * draw())
            if not clean[odd]:
                voltage += choice((-100.0, 100.0))
            if flipped and k == 3:
                voltage += 80.0 if level < 3 else -80.0
            if cal:
                self.held = calibrated[odd]
            else:
                rising, below = ladders[odd]
                self.held = below[bisect.bisect_left(rising, voltage)]
            result |= self.held << (7 * k)
        return result

    def zq_up(self, controls):
        comparator = self.zq_offset + signed_zq_trim(controls["zq_trim"])
        if controls["zq_sel"] == 0:
            return int(comparator < 0)
        if self.zq == "open":
            return 1
        if self.zq == "short":
            return 0
        if controls["zq_sel"] == 1:
            return int(controls["zq_pu"] - self.pu_match - 0.05 * comparator > 0)
        return int(self.pd_match - controls["zq_pd"] - 0.05 * comparator > 0)
