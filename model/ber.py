"""Error-rate estimate: distance of every comparison to its threshold, through the FFE.

Each comparator flips on its own with the Gaussian tail probability of its
distance over the rms of voltage noise and of jitter times the waveform's
slope. The probability of each of the eight codes of a symbol sums every
pattern of flips through the bubble-correcting decode, because the level
comparators sit on the mean levels and flip half the time. The FFE's
decision then takes every combination of the codes of a symbol and its two
neighbours, and each wrong decision adds its probability times the bits
that the wrong Gray symbol carries.
"""

import math

import numpy as np
from scipy.special import ndtr

COMPARATORS = 7
LEVELS = 4
CODE_CENTRE = 7
C0 = 16
TAP_MIN, TAP_MAX = -32, 31
# bounds that rtl/pam_ffe.sv applies to the taps it is given
OUTER_BOUND = 2
JOINT_BOUND = 2
MAIN_LEAST = 15

# Gray map of pam_map: symbol level to (first, second) bit
GRAY = {0: (0, 0), 1: (0, 1), 2: (1, 1), 3: (1, 0)}
BIT_ERRORS = np.array([[sum(a != b for a, b in zip(GRAY[i], GRAY[j])) for j in range(LEVELS)]
                       for i in range(LEVELS)])


class EstimateError(ValueError):
    pass


def prbs31(count, state=0x7FFFFFFF):
    """Bits of x^31 + x^28 + 1, first in time first."""
    if not 0 < state < 2 ** 31:
        raise EstimateError("a PRBS31 state must be a non-zero 31-bit value")
    bits = np.zeros(count + 31, dtype=np.uint8)
    bits[:31] = [(state >> k) & 1 for k in range(31)]
    n = 31
    while n < count + 31:
        size = min(28, count + 31 - n)
        bits[n:n + size] = bits[n - 31:n - 31 + size] ^ bits[n - 28:n - 28 + size]
        n += size
    return bits[31:]


def symbols_from_bits(bits):
    """Gray PAM4 levels of bit pairs, the first bit of a pair first in time."""
    bits = np.asarray(bits, dtype=int)
    if bits.size % 2:
        raise EstimateError("an odd number of bits makes no whole symbol")
    first, second = bits[0::2], bits[1::2]
    return np.where(first == 0, second, 3 - second)


def thermometer_code(bits):
    """Code of seven comparator bits (columns T0..T6), as rtl/therm_decode.sv makes it.

    Each bit becomes the majority of itself and its neighbours, with a one
    below T0 and a zero above T6, and the code is the count of ones.
    """
    bits = np.asarray(bits, dtype=int)
    if bits.ndim != 2 or bits.shape[1] != COMPARATORS:
        raise EstimateError("thermometer bits need seven columns")
    padded = np.concatenate([np.ones((len(bits), 1), int), bits,
                             np.zeros((len(bits), 1), int)], axis=1)
    votes = padded[:, :-2] + padded[:, 1:-1] + padded[:, 2:]
    return (votes >= 2).sum(axis=1)


CODE_OF_BITS = thermometer_code([[(value >> j) & 1 for j in range(COMPARATORS)]
                                 for value in range(2 ** COMPARATORS)])


def check_taps(taps):
    """Taps (c_minus1, c0, c1) as signed 6-bit values, bounded as the RTL bounds them."""
    pre, main, post = (int(t) for t in taps)
    for tap in (pre, main, post):
        if not TAP_MIN <= tap <= TAP_MAX:
            raise EstimateError(f"tap {tap} is not a signed 6-bit value")
    clip = lambda tap, low, high: min(max(tap, low), high)  # noqa: E731
    pre, post = clip(pre, -OUTER_BOUND, OUTER_BOUND), clip(post, -OUTER_BOUND, OUTER_BOUND)
    if abs(pre) + abs(post) > JOINT_BOUND:
        pre, post = clip(pre, -1, 1), clip(post, -1, 1)
    return pre, clip(main, MAIN_LEAST, TAP_MAX), post


def centred(codes):
    return 2 * np.asarray(codes, dtype=int) - CODE_CENTRE


def ffe_sum(codes, taps):
    """The FFE's output of every symbol; the symbol before the first and after the
    last count as code 0, the reset value of rtl/pam_ffe.sv's held code."""
    pre, main, post = check_taps(taps)
    x = centred(codes)
    following = np.append(x[1:], -CODE_CENTRE)
    previous = np.insert(x[:-1], 0, -CODE_CENTRE)
    return pre * following + main * x + post * previous


def decide(codes, total, main):
    """Symbol of each code from its FFE output, as rtl/pam_ffe.sv decides it.

    A code's upper bits give its level, and only a strict crossing of the data
    threshold on the side that its lowest bit leans to moves it one level.
    """
    codes = np.asarray(codes, dtype=int)
    total = np.asarray(total)
    level = codes >> 1
    up = (codes & 1).astype(bool) & (level != 3) & (total > main * (4 * level - 4))
    down = ~(codes & 1).astype(bool) & (level != 0) & (total < main * (4 * level - 8))
    return level + up.astype(int) - down.astype(int)


def ffe(codes, taps):
    """Symbol decisions of the 3-tap FFE on 3-bit codes; mirrors rtl/pam_ffe.sv."""
    return decide(codes, ffe_sum(codes, taps), check_taps(taps)[1])


def spread(slopes, noise, jitter):
    """rms of noise (V) and of jitter (s) through each slope (V/s), in quadrature."""
    sigma = np.sqrt(noise ** 2 + (np.asarray(slopes) * jitter) ** 2)
    if np.any(sigma <= 0):
        raise EstimateError("noise and jitter are both zero")
    return sigma


def flip_probability(distance, slope, noise, jitter):
    """Gaussian tail beyond |distance| for noise (V rms) and jitter (s rms) through slope (V/s)."""
    return ndtr(-np.abs(np.asarray(distance)) / spread(slope, noise, jitter))


def code_probabilities(distances, slopes, noise, jitter):
    """Probability of each code 0..7 of every symbol, from independent comparator flips."""
    distances = np.asarray(distances, dtype=float)
    return codes_from_flips(distances > 0, flip_probability(distances, slopes, noise, jitter))


def codes_from_flips(above, flip, chunk=8192):
    """Probability of each code of every symbol from its noiseless bits and each bit's flip probability."""
    keep = 1 - flip
    bits = (np.asarray(above, dtype=int) << np.arange(COMPARATORS)).sum(axis=1)
    out = np.zeros((len(bits), 8))
    for start in range(0, len(bits), chunk):
        rows = slice(start, start + chunk)
        # probability of every flip pattern, bit j of the pattern for comparator j
        pattern = np.ones((len(bits[rows]), 1))
        for j in range(COMPARATORS):
            pattern = np.concatenate([pattern * keep[rows, j:j + 1], pattern * flip[rows, j:j + 1]], axis=1)
        codes = CODE_OF_BITS[bits[rows, None] ^ np.arange(2 ** COMPARATORS)[None, :]]
        for code in range(8):
            out[rows, code] = np.where(codes == code, pattern, 0.0).sum(axis=1)
    return out


def check_inputs(distances, slopes, levels):
    distances = np.asarray(distances, dtype=float)
    slopes = np.asarray(slopes, dtype=float)
    levels = np.asarray(levels, dtype=int)
    count = len(levels)
    if distances.shape != (count, COMPARATORS) or slopes.shape != distances.shape:
        raise EstimateError("distances and slopes need one row of seven a symbol")
    if count < 3 or not np.all(np.isfinite(distances)) or not np.all(np.isfinite(slopes)):
        raise EstimateError("too few or non-finite comparisons")
    if np.any((levels < 0) | (levels >= LEVELS)):
        raise EstimateError("levels must be 0 to 3")
    return distances, slopes, levels


def estimate(distances, slopes, levels, taps=(0, C0, 0), noise=2e-3, jitter=1.5e-12):
    """Bit error rate of a run of symbols.

    distances[n, j] is the input minus the threshold of comparator j at its
    own sampling instant of symbol n, slopes[n, j] the input's slope there, and
    levels[n] the symbol sent. Returns the rate, the expected bit errors and
    the symbols whose noiseless decision is already wrong.
    """
    distances, slopes, levels = check_inputs(distances, slopes, levels)
    codes = thermometer_code((distances > 0).astype(int))
    wrong = int(np.count_nonzero(ffe(codes, taps) != levels))
    return estimate_from_codes(code_probabilities(distances, slopes, noise, jitter), levels, taps) + (wrong,)


def estimate_from_codes(probabilities, levels, taps):
    """Rate and expected bit errors from the code probabilities of every symbol."""
    pre, main, post = check_taps(taps)
    probabilities = np.asarray(probabilities, dtype=float)
    levels = np.asarray(levels, dtype=int)
    count = len(levels)
    x = centred(np.arange(8))
    outside = np.zeros((1, 8))
    outside[0, 0] = 1.0
    following = np.concatenate([probabilities[1:], outside])
    previous = np.concatenate([outside, probabilities[:-1]])
    expected = np.zeros(count)
    for a in range(8) if pre else [0]:
        weight_a = following[:, a] if pre else 1.0
        for c in range(8) if post else [0]:
            weight_c = previous[:, c] if post else 1.0
            for b in range(8):
                symbol = int(decide(b, main * x[b] + pre * x[a] + post * x[c], main))
                expected += probabilities[:, b] * weight_a * weight_c * BIT_ERRORS[levels, symbol]
    bit_errors = float(expected.sum())
    return bit_errors / (2 * count), bit_errors


def log10_rate(rate, floor=1e-300):
    return math.log10(max(rate, floor))


def plain_errors(distances, slopes, levels, noise, jitter, share=1e-4):
    """Expected bit errors without the FFE's outer taps, to within share of their sum."""
    distances, slopes, levels = check_inputs(distances, slopes, levels)
    return errors_from_flips(distances > 0, flip_probability(distances, slopes, noise, jitter), levels,
                             share)


def errors_from_flips(above, flip, levels, share=1e-4, first=256):
    """Expected bit errors without outer taps from noiseless bits and flip probabilities.

    Without outer taps every symbol is decided on its own code. A symbol whose
    comparators other than the one on its own level all sit on their noiseless
    side is decided right whichever way that one falls, so it is wrong only if
    another flips, and at most two bits. Symbols are summed exactly in order
    of that bound until the bound of those left is below share of the sum.
    """
    column = np.arange(COMPARATORS)[None, :]
    own = column == 2 * levels[:, None]
    expected = column < 2 * levels[:, None]
    clean = np.all((above == expected) | own, axis=1)
    bound = np.where(clean, 2 * np.where(own, 0.0, flip).sum(axis=1), 2.0)
    order = np.argsort(-bound)
    left = np.concatenate([np.cumsum(bound[order][::-1])[::-1], [0.0]])
    size = min(first, len(order))
    while True:
        chosen = order[:size]
        probabilities = codes_from_flips(above[chosen], flip[chosen])
        _, errors = estimate_from_codes(probabilities, levels[chosen], (0, C0, 0))
        if size == len(order) or left[size] <= share * errors:
            return errors
        size = min(4 * size, len(order))
