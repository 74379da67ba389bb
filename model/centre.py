"""Codes found on the model by ideal centring, and the error-rate run that uses them.

This is the reference that the logic's training is judged against. A coarse
search on a short pattern takes the strobe delay, ck_odd skew and receiver
trim that open both eyes widest, ladder codes on the mean levels, offset
trims on the level comparators and eye-centre trims on the data comparators.
A refinement then moves the timing codes and data trims to the lowest
estimate over the whole pattern, and the FFE's outer taps are chosen last.
"""

import numpy as np
from scipy.special import ndtr

from . import ber, link, sampler, strobe, tx

DATA = (1, 3, 5)
TAP_RANGE = range(-ber.OUTER_BOUND, ber.OUTER_BOUND + 1)
SEARCH_SYMBOLS = 8192
# rms noise and jitter on every comparison, and the byte's neighbour skew budget
NOISE = 2e-3
JITTER = 1.5e-12
SKEW_BUDGET = 15e-12
# grid of the short skew search, on the coarse centring over SEARCH_SYMBOLS
SHORT_SKEW_STEP = 7.5e-12
# bounds of the refinement: rounds over the timing codes, moves a code may
# make in a round, and data trims tried either side of the eye centre's
TIMING_ROUNDS = 2
TIMING_STEPS = 8
# trim codes; eight codes of the fine trim reach as far as two coarse codes did
TRIM_REACH = 8
TIMING = (("delay", strobe.CODES), ("skew", strobe.SKEWS), ("strobe_trim", strobe.TRIMS))
# cycles kept clear at either end, so a walked delay stays inside the pattern
SPARE_CYCLES = 4


class Pattern:
    """PRBS31 levels on the victim and an independent PRBS31 on the neighbour."""

    def __init__(self, count, victim_state=0x1D2C3B4A, neighbour_state=0x2A5B3C1D):
        self.levels = ber.symbols_from_bits(ber.prbs31(2 * count, victim_state))
        self.neighbour = ber.symbols_from_bits(ber.prbs31(2 * count, neighbour_state))


def build(params, pattern, settings=None, neighbour_skew=0.0, extra_loss_db=0.0):
    """Victim and neighbour through the driver at the settings' codes and FIR setting.

    Codes that settings leaves out are the characterised ones, with the FIR on.
    """
    settings = settings or {}
    fir = int(settings.get("fir", tx.FIR_DEFAULT))
    groups = tx.groups_of(len(params["tx"]["levels"]))
    driver = link.Driver(params, settings.get("pu"), settings.get("pd"))
    states = tx.states_of(pattern.levels, fir, groups=groups)
    neighbour = tx.states_of(pattern.neighbour, fir, groups=groups)
    response = link.Response(params["channel"], extra_loss_db)
    transmission = link.Transmission(params, states, fir, neighbour, driver, neighbour_skew)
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
            trims.append(sampler.best_trim(params["sampler"], offsets[j], wanted, side, j))
    return trims


def comparisons(params, transmission, response, levels, settings, cycles):
    """Distance to threshold and slope of every comparison, one row a symbol in time order."""
    threshold = link.thresholds(params, settings["base"], settings["span"], settings["trims"])
    index, distances, slopes = [], [], []
    for side in sampler.SIDES:
        side_index, values, side_slopes = sample_side(params, transmission, response, cycles, settings, side)
        index.append(side_index)
        distances.append(values - threshold[side][None, :])
        slopes.append(side_slopes)
    index = np.concatenate(index)
    order = np.argsort(index, kind="stable")
    index = index[order]
    if np.any(np.diff(index) == 0):
        raise link.LinkError(f"symbol {index[np.nonzero(np.diff(index) == 0)[0][0]]} is sampled twice")
    if np.any(np.diff(index) != 1):
        raise link.LinkError("some symbols are never sampled")
    return (np.concatenate(distances)[order], np.concatenate(slopes)[order], np.asarray(levels)[index])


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


def shortened(pattern, count):
    short = Pattern.__new__(Pattern)
    short.levels = pattern.levels[:count]
    short.neighbour = pattern.neighbour[:count]
    return short


def train(params, pattern, noise, jitter, settings=None, neighbour_skew=0.0):
    """Every code by the coarse centring on a short pattern; settings may fix some beforehand."""
    settings = dict(settings or {})
    settings.setdefault("pu", params["tx"]["pu"])
    settings.setdefault("pd", params["tx"]["pd"])
    settings.setdefault("fir", tx.FIR_DEFAULT)
    settings.setdefault("base", params["sampler"]["base"])
    settings.setdefault("span", params["sampler"]["span"])
    settings.setdefault("delay", 64)
    settings.setdefault("skew", strobe.SKEW)
    settings.setdefault("strobe_trim", strobe.TRIM)
    short = shortened(pattern, SEARCH_SYMBOLS)
    transmission, response = build(params, short, settings, neighbour_skew)
    cycles = usable_cycles(params, response, SEARCH_SYMBOLS, settings)
    settings = centre_timing(params, transmission, response, short.levels, cycles, settings)
    cycles = usable_cycles(params, response, SEARCH_SYMBOLS, settings)
    (settings["base"], settings["span"]), settings["means"] = centre_levels(
        params, transmission, response, short.levels, cycles, settings)
    settings["trims"] = centre_trims(params, transmission, response, short.levels, cycles, settings)
    settings["taps"] = short_taps(params, short, settings, noise, jitter, neighbour_skew)
    return settings


def short_taps(params, short, settings, noise, jitter, neighbour_skew=0.0):
    transmission, response = build(params, short, settings, neighbour_skew)
    cycles = usable_cycles(params, response, len(short.levels), settings)
    distances, slopes, sent = comparisons(params, transmission, response, short.levels, settings,
                                          cycles)
    return best_taps(distances, slopes, sent, noise, jitter)[0]


# refinement on the whole pattern

def sample_side(params, transmission, response, cycles, settings, side, lines=("own", "talk")):
    """Symbol index, and input and slope at each comparator's own instant, of one side."""
    first = link.instants(params, [0], settings["delay"], settings["skew"], settings["strobe_trim"])[side][0]
    values, slopes = zip(*(link.periodic_input(transmission, response, cycles, instant, True, lines)
                           for instant in first))
    at = link.instants(params, cycles, settings["delay"], settings["skew"], settings["strobe_trim"])[side]
    index = link.symbol_index(params, response, at.mean(axis=1))
    return index, np.stack(values, axis=1), np.stack(slopes, axis=1)


def eye_centre(values, sent, j):
    """Middle of the eye that data comparator j splits, at its own instant."""
    low = (j - 1) // 2
    upper, lower = values[sent == low + 1, j], values[sent == low, j]
    if not upper.size or not lower.size:
        raise link.LinkError(f"levels {low} and {low + 1} are not both sent")
    return (upper.min() + lower.max()) / 2


def centre_errors(params, transmission, response, levels, settings, cycles):
    """Every data threshold minus the centre of its own eye (V), keyed as even1 ... odd5."""
    threshold = link.thresholds(params, settings["base"], settings["span"], settings["trims"])
    out = {}
    for side in sampler.SIDES:
        index, values, _ = sample_side(params, transmission, response, cycles, settings, side)
        sent = np.asarray(levels)[index]
        for j in DATA:
            out[f"{side}{j}"] = float(threshold[side][j] - eye_centre(values, sent, j))
    return out


class Side:
    """Samples of one side at one timing, and the data trims with its fewest expected errors."""

    def __init__(self, params, settings, side, index, values, slopes, levels, noise, jitter):
        self.side = side
        self.sent = np.asarray(levels)[index]
        s = sampler.SIDES.index(side)
        trims = list(settings["trims"])
        taps = sampler.taps(params["sampler"], settings["base"], settings["span"])
        offsets = params["sampler"]["offsets"][side]

        starts = {}
        for j in DATA:
            starts[j] = sampler.best_trim(params["sampler"], offsets[j],
                                          eye_centre(values, self.sent, j) - taps[j], side, j)
            trims[7 * s + j] = starts[j]

        # only one comparator's threshold moves at a time, so only its column is worked out again
        sigma = ber.spread(slopes, noise, jitter)
        distances = values - link.thresholds(params, settings["base"], settings["span"], trims)[side][None, :]
        above, flip = distances > 0, ndtr(-np.abs(distances) / sigma)
        for j in DATA:
            scores = {}
            for code in range(starts[j] - TRIM_REACH, starts[j] + TRIM_REACH + 1):
                if abs(code) > sampler.TRIM_MAX:
                    continue
                candidate = trims[:7 * s + j] + [code] + trims[7 * s + j + 1:]
                column = values[:, j] - link.thresholds(params, settings["base"], settings["span"],
                                                        candidate)[side][j]
                above[:, j], flip[:, j] = column > 0, ndtr(-np.abs(column) / sigma[:, j])
                scores[code] = ber.errors_from_flips(above, flip, self.sent)
            trims[7 * s + j] = min(scores, key=lambda c: (scores[c], abs(c - starts[j])))
            column = values[:, j] - link.thresholds(params, settings["base"], settings["span"],
                                                    trims)[side][j]
            above[:, j], flip[:, j] = column > 0, ndtr(-np.abs(column) / sigma[:, j])
        self.trims = trims[7 * s:7 * s + 7]
        self.errors = ber.errors_from_flips(above, flip, self.sent)


class Refinement:
    """Expected errors over the whole pattern for timing codes, each side judged once."""

    def __init__(self, params, pattern, settings, noise, jitter, neighbour_skew=0.0):
        self.params, self.noise, self.jitter = params, noise, jitter
        self.levels = pattern.levels
        self.transmission, self.response = build(params, pattern, settings, neighbour_skew)
        cycles = usable_cycles(params, self.response, len(pattern.levels), settings)
        self.cycles = cycles[SPARE_CYCLES:-SPARE_CYCLES]
        self.sides = {}
        self.count = 0

    def side(self, settings, side):
        # the data trims are chosen again, so only the level comparators' trims name a side
        levels = tuple(t for k, t in enumerate(settings["trims"]) if k % 7 not in DATA)
        key = (side, settings["delay"], settings["strobe_trim"], settings["skew"] if side == "odd" else None,
               settings["base"], settings["span"], levels)
        if key not in self.sides:
            index, values, slopes = sample_side(self.params, self.transmission, self.response, self.cycles,
                                                settings, side)
            self.sides[key] = Side(self.params, settings, side, index, values, slopes, self.levels,
                                   self.noise, self.jitter)
            self.count += 1
        return self.sides[key]

    def judge(self, settings):
        """Expected errors and the settings with both sides' best data trims."""
        even, odd = self.side(settings, "even"), self.side(settings, "odd")
        return even.errors + odd.errors, dict(settings, trims=even.trims + odd.trims)


def refine(params, pattern, settings, noise, jitter, neighbour_skew=0.0,
           rounds=TIMING_ROUNDS, steps=TIMING_STEPS):
    """Delay, skew, receiver trim and data trims moved to the lowest estimate over the whole pattern.

    Every ck_odd skew code is judged, because there are eight and they move
    only the odd ADC. Delay and receiver trim walk while the estimate falls,
    one code at a time or two where the next code is worse, at most steps
    moves a round. The data trims are chosen again at every timing. Returns
    the settings and the number of sides judged.
    """
    search = Refinement(params, pattern, settings, noise, jitter, neighbour_skew)
    best, settings = search.judge(dict(settings))
    for _ in range(rounds):
        moved = False
        for name, top in TIMING:
            if name == "skew":
                for code in range(top):
                    errors, candidate = search.judge(dict(settings, skew=code))
                    if errors < best:
                        best, settings, moved = errors, candidate, True
                continue
            for direction in (1, -1):
                for _ in range(steps):
                    step = None
                    for reach in (1, 2):
                        code = settings[name] + direction * reach
                        if 0 <= code < top:
                            errors, candidate = search.judge(dict(settings, **{name: code}))
                            if errors < best:
                                step = errors, candidate
                                break
                    if step is None:
                        break
                    (best, settings), moved = step, True
        if not moved:
            break
    settings["taps"] = short_taps(params, shortened(pattern, SEARCH_SYMBOLS), settings, noise, jitter,
                                  neighbour_skew)
    return settings, search.count


def reference(params, pattern, noise, jitter, neighbour_skew=0.0, settings=None):
    """The reference centring: the coarse search, then the refinement on the whole pattern."""
    coarse = train(params, pattern, noise, jitter, settings, neighbour_skew)
    return refine(params, pattern, coarse, noise, jitter, neighbour_skew)


# neighbour skew

def skew_sweep(params, pattern, settings, noise, jitter, skews):
    """Estimate at each neighbour skew (s) with the timing codes held and the data trims centred again.

    The victim's own part of the input does not move with the skew, so it is
    sampled once and only the neighbour's part is sampled at each skew.
    """
    transmission, response = build(params, pattern, settings, 0.0)
    cycles = usable_cycles(params, response, len(pattern.levels), settings)
    own = {side: sample_side(params, transmission, response, cycles, settings, side, ("own",))
           for side in sampler.SIDES}
    out = {}
    for skew in skews:
        moved = transmission.with_skew(skew)
        errors = 0.0
        for side in sampler.SIDES:
            index, values, slopes = own[side]
            _, talk, talk_slopes = sample_side(params, moved, response, cycles, settings, side, ("talk",))
            errors += Side(params, settings, side, index, values + talk, slopes + talk_slopes,
                           pattern.levels, noise, jitter).errors
        out[float(skew)] = errors / (2 * 2 * len(cycles))
    return out


def worst_skew(rates):
    """The skew of the highest estimate; of equal ones, the one nearest aligned."""
    if not rates:
        raise link.LinkError("no skew was judged")
    for skew, rate in rates.items():
        if not (np.isfinite(skew) and np.isfinite(rate)) or rate < 0:
            raise link.LinkError(f"estimate {rate} at skew {skew} is not a rate")
    return max(rates, key=lambda skew: (rates[skew], -abs(skew), skew))


def skew_grid(budget, step):
    """Skews from -budget to +budget (s) in equal steps, aligned among them."""
    count = int(round(budget / step)) if step > 0 else 0
    if count < 1 or abs(count * step - budget) > 1e-15:
        raise link.LinkError(f"a step of {step} s does not divide the skew budget of {budget} s")
    return [k * step for k in range(-count, count + 1)]


def search_skew(rates_at, grid):
    """Worst neighbour skew on a grid, then halfway to the grid's skews either side of it.

    rates_at takes a list of skews (s) and returns the estimate at each,
    keyed by skew. Returns the worst skew and every estimate judged.
    """
    def judged(skews):
        rates = rates_at(skews)
        missing = [s for s in skews if s not in rates]
        if missing:
            raise link.LinkError(f"no estimate at skew {missing[0]}")
        return {float(s): rates[s] for s in skews}

    ordered = sorted(float(s) for s in grid)
    if len(ordered) < 2 or len(set(ordered)) != len(ordered):
        raise link.LinkError(f"skew grid {grid} needs two or more distinct skews")
    rates = judged(ordered)
    worst = worst_skew(rates)
    k = ordered.index(worst)
    between = [(worst + ordered[j]) / 2 for j in (k - 1, k + 1) if 0 <= j < len(ordered)]
    rates.update(judged(between))
    return worst_skew(rates), rates


def short_skew_search(params, noise=NOISE, jitter=JITTER, budget=SKEW_BUDGET, step=SHORT_SKEW_STEP):
    """Worst neighbour skew within the budget at the coarse centring found aligned, on SEARCH_SYMBOLS."""
    pattern = Pattern(SEARCH_SYMBOLS)
    coarse = train(params, pattern, noise, jitter)
    return search_skew(lambda skews: skew_sweep(params, pattern, coarse, noise, jitter, skews),
                       skew_grid(budget, step))


def estimate(params, pattern, settings, noise, jitter, neighbour_skew=0.0):
    """Error-rate estimate, eyes and data-threshold distances over the whole pattern with the given codes."""
    transmission, response = build(params, pattern, settings, neighbour_skew)
    count = len(pattern.levels)
    cycles = usable_cycles(params, response, count, settings)
    distances, slopes, sent = comparisons(params, transmission, response, pattern.levels,
                                          settings, cycles)
    distances, slopes, sent = ber.check_inputs(distances, slopes, sent)
    taps = ber.check_taps(settings["taps"])
    wrong = int(np.count_nonzero(ber.ffe(ber.thermometer_code((distances > 0).astype(int)), taps) != sent))
    probabilities = ber.code_probabilities(distances, slopes, noise, jitter)
    rate, bit_errors = ber.estimate_from_codes(probabilities, sent, taps)
    plain, _ = ber.estimate_from_codes(probabilities, sent, (0, ber.C0, 0))
    eyes = {}
    samples = {}
    for side in sampler.SIDES:
        at, index, side_sent = side_samples(params, transmission, response, pattern.levels,
                                            settings, cycles, side)
        values = link.periodic_input(transmission, response, cycles, at[0] - cycles[0] * strobe.PERIOD)
        eyes[side] = link.eye_heights(values, side_sent)
        samples[side] = (index, side_sent, values)
    errors = centre_errors(params, transmission, response, pattern.levels, settings, cycles)
    return {"rate": rate, "rate_without_ffe": plain, "bit_errors": bit_errors, "wrong": wrong,
            "symbols": len(sent), "eyes": eyes, "samples": samples, "centre_errors": errors}


def quiet_eye(params, pattern, settings):
    """Worst eye with the neighbour held still, to tell its crosstalk from the rest."""
    samples = adc_samples(params, pattern.levels, np.zeros_like(pattern.neighbour), settings)
    return worst_eye(samples, first=link.MEMORY + 8)


def adc_samples(params, levels, neighbour, settings, neighbour_skew=0.0):
    """ADC input at both apertures for a given symbol stream, as the transistor lane sends it.

    levels and neighbour are symbol levels 0 to 3 from the first symbol on;
    settings holds pu, pd, fir, delay, skew and strobe_trim. Returns, for each
    side, the symbol index, its level and the input at the side's mean aperture.
    """
    pattern = Pattern.__new__(Pattern)
    pattern.levels = np.asarray(levels, dtype=int)
    pattern.neighbour = np.asarray(neighbour, dtype=int)
    transmission, response = build(params, pattern, settings, neighbour_skew)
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


def mean_levels(params, count=4096, phases=32, fir=tx.FIR_DEFAULT):
    """Mean ADC input of each level at the widest eye, before the strobe path is known.

    The sampling phase is swept across one UI from each symbol's arrival, so
    only the transmitter and the channel are needed.
    """
    pattern = Pattern(count)
    transmission, response = build(params, pattern, {"fir": fir})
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
