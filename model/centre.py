"""Codes found on the model by ideal centring, and the error-rate run that uses them.

This stands in for the training of the logic: the strobe delay, ck_odd skew
and receiver trim that open both eyes widest, ladder codes on the mean
levels, offset trims on the level comparators and eye-centre trims on the
data comparators, and the FFE's outer taps that give the lowest estimate.
"""

import numpy as np

from . import ber, link, sampler, strobe, tx

DATA = (1, 3, 5)
TAP_RANGE = range(-ber.OUTER_BOUND, ber.OUTER_BOUND + 1)
SEARCH_SYMBOLS = 8192


class Pattern:
    """PRBS31 levels on the victim and an independent PRBS31 on the neighbour."""

    def __init__(self, count, victim_state=0x1D2C3B4A, neighbour_state=0x2A5B3C1D):
        self.levels = ber.symbols_from_bits(ber.prbs31(2 * count, victim_state))
        self.neighbour = ber.symbols_from_bits(ber.prbs31(2 * count, neighbour_state))


def build(params, pattern, pd=None, extra_loss_db=0.0, fir=True):
    vdd = params["tx"]["vdd"]
    states = tx.states_of(pattern.levels, fir)
    response = link.Response(params["channel"], extra_loss_db)
    transmission = link.Transmission(params, states, fir, vdd * pattern.neighbour / 3, pd=pd)
    return transmission, response


def usable_cycles(params, response, count, settings, margin=link.MEMORY + 8):
    """Strobe cycles whose every instant samples symbols inside the run."""
    cycles = np.arange(0, count // 2)
    at = link.instants(params, cycles, settings["delay"], settings["skew"], settings["strobe_trim"])
    first = link.symbol_index(params, response, at["even"].min(axis=1))
    last = link.symbol_index(params, response, at["odd"].max(axis=1))
    return cycles[(first >= margin) & (last < count - 8)]


def side_samples(params, transmission, response, levels, settings, cycles, side, per_comparator=False):
    """Input and sent level at a side's instants, the mean aperture or each comparator's own."""
    at = link.instants(params, cycles, settings["delay"], settings["skew"], settings["strobe_trim"])[side]
    if not per_comparator:
        at = at.mean(axis=1)
    index = link.symbol_index(params, response, at if at.ndim == 1 else at.mean(axis=1))
    return at, index, np.asarray(levels)[index]


def eye(params, transmission, response, levels, settings, cycles, side):
    at, _, sent = side_samples(params, transmission, response, levels, settings, cycles, side)
    return min(link.eye_heights(link.adc_input(transmission, response, at), sent))


def centre_timing(params, transmission, response, levels, cycles, settings):
    """Delay code for the widest even eye, then skew and receiver trim for both eyes.

    Every fourth delay code first and then its neighbours, skew and trim one at
    a time, and the whole once more. At tt this found the codes of the full
    grid in a quarter of the time.
    """
    settings = dict(settings)

    def even(code):
        return _safe(lambda: eye(params, transmission, response, levels, dict(settings, delay=code),
                                 cycles, "even"))

    def both(skew, trim):
        candidate = dict(settings, skew=skew, strobe_trim=trim)
        return _safe(lambda: min(eye(params, transmission, response, levels, candidate, cycles, side)
                                 for side in sampler.SIDES))

    for _ in range(2):
        coarse = max(range(0, strobe.CODES, 4), key=even)
        settings["delay"] = max(range(max(0, coarse - 3), min(strobe.CODES, coarse + 4)), key=even)
        settings["skew"] = max(range(strobe.SKEWS), key=lambda s: both(s, settings["strobe_trim"]))
        settings["strobe_trim"] = max(range(strobe.TRIMS), key=lambda t: both(settings["skew"], t))
        settings["skew"] = max(range(strobe.SKEWS), key=lambda s: both(s, settings["strobe_trim"]))
    return settings


def _safe(function):
    try:
        return function()
    except link.LinkError:
        return -np.inf


def centre_levels(params, transmission, response, levels, cycles, settings):
    """Ladder codes on the mean levels seen at both apertures."""
    values, sent = [], []
    for side in sampler.SIDES:
        at, _, side_sent = side_samples(params, transmission, response, levels, settings, cycles, side)
        values.append(link.adc_input(transmission, response, at))
        sent.append(side_sent)
    values, sent = np.concatenate(values), np.concatenate(sent)
    means = [float(values[sent == level].mean()) for level in range(4)]
    return sampler.ladder_codes(params["sampler"], means), means


def centre_trims(params, transmission, response, levels, cycles, settings):
    """Level comparators trimmed to their taps, data comparators to their own eye's centre."""
    taps = sampler.taps(params["sampler"], settings["base"], settings["span"])
    trims = []
    for side in sampler.SIDES:
        at, _, sent = side_samples(params, transmission, response, levels, settings, cycles, side,
                                   per_comparator=True)
        offsets = params["sampler"]["offsets"][side]
        for j in range(sampler.COMPARATORS):
            wanted = 0.0
            if j in DATA:
                values = link.adc_input(transmission, response, at[:, j])
                low = (j - 1) // 2
                centre = (values[sent == low + 1].min() + values[sent == low].max()) / 2
                wanted = centre - taps[j]
            trims.append(sampler.best_trim(params["sampler"], offsets[j], wanted))
    return trims


def comparisons(params, transmission, response, levels, settings, cycles):
    """Distance to threshold and slope of every comparison, one row a symbol in time order."""
    threshold = link.thresholds(params, settings["base"], settings["span"], settings["trims"])
    rows = {}
    for side in sampler.SIDES:
        at, index, _ = side_samples(params, transmission, response, levels, settings, cycles, side,
                                    per_comparator=True)
        values = link.adc_input(transmission, response, at)
        slopes = link.slope(transmission, response, at)
        for n, value, slope in zip(index, values - threshold[side][None, :], slopes):
            if n in rows:
                raise link.LinkError(f"symbol {n} is sampled twice")
            rows[n] = (value, slope)
    order = sorted(rows)
    if order != list(range(order[0], order[-1] + 1)):
        raise link.LinkError("some symbols are never sampled")
    distances = np.array([rows[n][0] for n in order])
    slopes = np.array([rows[n][1] for n in order])
    return distances, slopes, np.asarray(levels)[order]


def best_taps(distances, slopes, sent, noise, jitter):
    """Outer taps with the lowest estimate; (0, 0) is among them, so the FFE never makes it worse."""
    probabilities = ber.code_probabilities(distances, slopes, noise, jitter)
    results = {}
    for pre in TAP_RANGE:
        for post in TAP_RANGE:
            results[(pre, post)] = ber.estimate_from_codes(probabilities, sent, (pre, ber.C0, post))[0]
    # taps whose estimates differ only by rounding count as equal, and the smaller wins
    lowest = min(results.values())
    tied = [k for k, rate in results.items() if rate <= lowest * (1 + 1e-6)]
    best = min(tied, key=lambda k: (abs(k[0]) + abs(k[1]), k))
    return (best[0], ber.C0, best[1]), results


def train(params, pattern, noise, jitter, settings=None):
    """Every code by ideal centring; settings may fix some of them beforehand."""
    settings = dict(settings or {})
    settings.setdefault("pu", params["tx"]["pu"])
    settings.setdefault("pd", params["tx"]["pd"])
    settings.setdefault("base", params["sampler"]["base"])
    settings.setdefault("span", params["sampler"]["span"])
    settings.setdefault("delay", 64)
    settings.setdefault("skew", strobe.SKEW)
    settings.setdefault("strobe_trim", strobe.TRIM)
    short = Pattern.__new__(Pattern)
    short.levels = pattern.levels[:SEARCH_SYMBOLS]
    short.neighbour = pattern.neighbour[:SEARCH_SYMBOLS]
    transmission, response = build(params, short, settings["pd"])
    cycles = usable_cycles(params, response, SEARCH_SYMBOLS, settings)
    settings = centre_timing(params, transmission, response, short.levels, cycles, settings)
    cycles = usable_cycles(params, response, SEARCH_SYMBOLS, settings)
    (settings["base"], settings["span"]), settings["means"] = centre_levels(
        params, transmission, response, short.levels, cycles, settings)
    settings["trims"] = centre_trims(params, transmission, response, short.levels, cycles, settings)
    distances, slopes, sent = comparisons(params, transmission, response, short.levels, settings,
                                          cycles)
    settings["taps"], _ = best_taps(distances, slopes, sent, noise, jitter)
    return settings


def estimate(params, pattern, settings, noise, jitter, fir=True):
    """Error-rate estimate and eyes over the whole pattern with the given codes."""
    transmission, response = build(params, pattern, settings["pd"], fir=fir)
    count = len(pattern.levels)
    cycles = usable_cycles(params, response, count, settings)
    distances, slopes, sent = comparisons(params, transmission, response, pattern.levels,
                                          settings, cycles)
    rate, bit_errors, wrong = ber.estimate(distances, slopes, sent, settings["taps"], noise, jitter)
    plain, _, _ = ber.estimate(distances, slopes, sent, (0, ber.C0, 0), noise, jitter)
    eyes = {}
    samples = {}
    for side in sampler.SIDES:
        at, index, side_sent = side_samples(params, transmission, response, pattern.levels,
                                            settings, cycles, side)
        values = link.adc_input(transmission, response, at)
        eyes[side] = link.eye_heights(values, side_sent)
        samples[side] = (index, side_sent, values)
    return {"rate": rate, "rate_without_ffe": plain, "bit_errors": bit_errors, "wrong": wrong,
            "symbols": len(sent), "eyes": eyes, "samples": samples}


def quiet_eye(params, pattern, settings, fir=True):
    """Worst eye with the neighbour held still, to tell its crosstalk from the rest."""
    samples = adc_samples(params, pattern.levels, np.zeros_like(pattern.neighbour), settings, fir)
    return worst_eye(samples, first=link.MEMORY + 8)


def adc_samples(params, levels, neighbour, settings, fir=True):
    """ADC input at both apertures for a given symbol stream, as the transistor lane sends it.

    levels and neighbour are symbol levels 0 to 3 from the first symbol on;
    settings holds pd, delay, skew and strobe_trim. Returns, for each side,
    the symbol index, its level and the input at the side's mean aperture.
    """
    pattern = Pattern.__new__(Pattern)
    pattern.levels = np.asarray(levels, dtype=int)
    pattern.neighbour = np.asarray(neighbour, dtype=int)
    transmission, response = build(params, pattern, settings.get("pd"), fir=fir)
    cycles = usable_cycles(params, response, len(pattern.levels), settings, margin=2)
    out = {}
    for side in sampler.SIDES:
        at, index, sent = side_samples(params, transmission, response, pattern.levels, settings,
                                       cycles, side)
        out[side] = (index, sent, link.adc_input(transmission, response, at))
    return out


def worst_eye(samples, first=0):
    """Worst PAM4 eye over both sides, symbols from index first on."""
    eyes = []
    for index, sent, values in samples.values():
        keep = index >= first
        eyes += link.eye_heights(values[keep], sent[keep])
    return min(eyes)


def write_samples(path, samples, script="benches/link.py"):
    """ADC input of every sampled symbol, one line each."""
    rows = sorted((int(n), side, int(level), float(v)) for side, (index, sent, values)
                  in samples.items() for n, level, v in zip(index, sent, values))
    with open(path, "w") as handle:
        handle.write(f"# ADC input at the apertures, from the link model, written by {script}\n")
        handle.write("symbol,side,level,volts\n")
        for n, side, level, volts in rows:
            handle.write(f"{n},{side},{level},{volts:.6f}\n")


def mean_levels(params, count=4096, phases=32, fir=True):
    """Mean ADC input of each level at the widest eye, before the strobe path is known.

    The sampling phase is swept across one UI from each symbol's arrival, so
    only the transmitter and the channel are needed.
    """
    pattern = Pattern(count)
    transmission, response = build(params, pattern, params["channel"]["pd"], fir=fir)
    index = np.arange(link.MEMORY + 8, count - 8)
    start = link.arrival(params, response) + index * link.UI
    best = None
    for phase in np.arange(phases) / phases:
        values = link.adc_input(transmission, response, start + phase * link.UI)
        opening = min(link.eye_heights(values, pattern.levels[index]))
        if best is None or opening > best[0]:
            best = (opening, values)
    values = best[1]
    return [float(values[pattern.levels[index] == level].mean()) for level in range(4)]
