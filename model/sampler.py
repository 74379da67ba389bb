"""Sampler: ladder taps, comparator thresholds with their own mismatch, trim and aperture.

Comparator j of either ADC decides 1 when its input, at its aperture after
its clock edge, lies above tap j + offset + trim shift.
"""

import concurrent.futures
import threading

import numpy as np

from eldwell import mismatch, spice, waves

from . import corner as setup

COMPARATORS = 7
SIDES = ("even", "odd")
PERIOD = 250e-12
FIRST = 100e-12
CYCLES = 7
# cycles before the trials, which start from an initial condition rather than a decision
WARMUP = 1
INPUT_OHMS = 25.0
PAD = 200e-15
FLOP_D = 0.6e-15
BUFFER = "BUFx4_ASAP7_75t_R"
# a strongarm's clock pin as the strobe run measures it at tt (0.38 fF at ss, 0.54 fF at ff)
CLOCK_PIN = 0.45e-15
TRIM_MAX = 127
# The ZQ comparator keeps a 6-bit field on the upper trim bits, so its code
# counts four of the ADC's codes.
ZQ_TRIM_STEP = 4
OFFSET_RANGE = 0.064

# The step search finds the aperture of the comparators on T1 and T5 of each
# side, three runs over this window about the tie. Two runs leave a 1 ps
# interval, and a tie near its edge then reads up to 1 ps apart from one
# deck to the next, so a third run brings it to 0.125 ps.
# The window counts from the source edge. The kit buffer puts the clock pin
# 23 ps after that edge at ff and 36.5 ps at ss, and the ties of seeds 1 and 5
# lie 27 to 58 ps after it. The window sits on the 8 ps grid that the first
# run had before it moved, so the later runs keep their trial points.
APERTURE_COMPARATORS = (1, 5)
APERTURE_WINDOW = (8e-12, 72e-12)
APERTURE_ROUNDS = 3
# The input steps straddle the tap by this much, so that they cross the
# threshold whatever the offset found beside them.
APERTURE_AMPLITUDE = 0.026
# Codes of magnitude under 8 are left out: their shift is about the 1 mV by
# which the taps' kickback moves a threshold from one pass to the next. The
# offset bench reads these codes too.
TRIM_CODES = {"even": {0: 8, 2: -16, 3: 64, 4: -127, 6: 32}, "odd": {0: -8, 2: 16, 3: -64, 4: 127, 6: -32}}
TRIM_SPAN_MIN = 0.010

# The data comparators get their own trim curve, measured two codes either
# side of the offset-cancelling codes (within a few codes of zero) and out to
# the +-48 that centring moves them by. The others share the pooled curve.
OWN_COMPARATORS = (1, 3, 5)
OWN_CODES = (-24, -48, 24, 48)
POOLED_CODES = ({"even": {0: 8, 2: -16, 4: -127, 6: 32}, "odd": {0: -8, 2: 16, 4: 127, 6: -32}},
                {"even": {0: 64}, "odd": {0: -64}})
# Decisions a phase: offsets to 0.25 mV over +-64 mV, then each trim phase to
# about 0.5 mV over the window of its code step (0.075 to 1 mV a code, 10 mV
# either side).
OFFSET_DECISIONS = 9
TRIM_DECISIONS = (8, 7, 8, 7)


class SamplerError(setup.CharacterisationError):
    pass


# ladder

def ladder_characterise(run):
    log = setup.run(setup.fill(setup.template("char_ladder"), header=run.header,
                               netlist=run.netlist), run.folder / "ladder", "char_ladder")
    return ladder_table(log)


def ladder_table(log):
    taps = np.full((16, 16, COMPARATORS), np.nan)
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 10 and fields[0] == "taps":
            try:
                base, span = int(fields[1]), int(fields[2])
                taps[base, span] = [float(x) for x in fields[3:]]
            except ValueError:
                raise SamplerError(f"ladder line not understood: {line}") from None
    if np.isnan(taps).any():
        raise SamplerError("ladder run did not give every base and span code")
    if np.any(np.diff(taps, axis=2) <= 0):
        raise SamplerError("ladder taps do not rise from T0 to T6 at every code")
    return taps.tolist()


def taps(params, base, span):
    return np.asarray(params["ladder"])[int(base), int(span)]


def ladder_codes(params, levels):
    """Base and span that put T0, T2, T4 and T6 nearest the four mean levels."""
    table = np.asarray(params["ladder"])
    levels = np.asarray(levels, dtype=float)
    error = ((table[:, :, [0, 2, 4, 6]] - levels) ** 2).sum(axis=2)
    base, span = np.unravel_index(int(np.argmin(error)), error.shape)
    return int(base), int(span)


# trim

def _pooled_shift(params, code):
    curve = params["trim_curve"]
    side = "plus" if code >= 0 else "minus"
    return float(np.interp(abs(code), curve["magnitude"], curve[side]))


def own_curve(params, side, k):
    """A comparator's own curve, or None when it uses the pooled one."""
    if side not in SIDES or not 0 <= int(k) < COMPARATORS:
        raise SamplerError(f"no comparator {side} {k}")
    curve = params.get("trim_curves", {}).get(side, {}).get(str(int(k)))
    if curve is None:
        return None
    try:
        codes = np.asarray(curve["codes"], dtype=float)
        shifts = np.asarray(curve["shifts"], dtype=float)
    except (KeyError, TypeError, ValueError):
        raise SamplerError(f"trim curve of {side} {k} is not codes and shifts") from None
    if codes.ndim != 1 or codes.shape != shifts.shape or codes.size < 3:
        raise SamplerError(f"trim curve of {side} {k} needs as many shifts as codes, three or more")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(shifts))):
        raise SamplerError(f"trim curve of {side} {k} holds a value that is not a number")
    if np.any(np.diff(codes) <= 0) or np.any(np.diff(shifts) <= 0):
        raise SamplerError(f"trim curve of {side} {k} does not rise with the code")
    if 0 not in codes or shifts[list(codes).index(0)] != 0.0 or abs(codes).max() > TRIM_MAX:
        raise SamplerError(f"trim curve of {side} {k} must hold code 0 at no shift, within +-{TRIM_MAX}")
    return codes, shifts


def trim_shift(params, code, side=None, k=None):
    """Threshold shift of a signed trim code; positive codes set bit 7 and raise it.

    A comparator with its own curve (side and k given) interpolates it, and
    beyond its last measured code follows the pooled curve from there.
    """
    code = int(code)
    if abs(code) > TRIM_MAX:
        raise SamplerError(f"trim {code} is outside +-{TRIM_MAX}")
    own = None if side is None and k is None else own_curve(params, side, k)
    if own is None:
        return _pooled_shift(params, code)
    codes, shifts = own
    end = codes[0] if code < codes[0] else codes[-1] if code > codes[-1] else None
    if end is None:
        return float(np.interp(code, codes, shifts))
    return float(np.interp(end, codes, shifts) + _pooled_shift(params, code)
                 - _pooled_shift(params, int(end)))


def trim_field(code):
    """The 8-bit sign-magnitude field of a signed trim."""
    code = int(code)
    return (abs(code) & 127) | (128 if code > 0 else 0)


def trim_from_field(field):
    field = int(field)
    if not 0 <= field < 256:
        raise SamplerError(f"trim field {field} is not 8 bits")
    return (field & 127) * (1 if field & 128 else -1)


def zq_trim_code(field):
    """The ADC trim code that the ZQ comparator's 6-bit field sets."""
    field = int(field)
    if not 0 <= field < 64:
        raise SamplerError(f"ZQ trim field {field} is not 6 bits")
    return ZQ_TRIM_STEP * (field & 31) * (1 if field & 32 else -1)


def trim_curve(points):
    """Piecewise-linear shift over the magnitude for each sign, from (code, shift) pairs.

    A point that falls back against a smaller code is raised (or lowered) to
    it, because a threshold is read only to the kickback's millivolt; a trim
    whose full codes do not move the threshold both ways is refused.
    """
    plus = {0: 0.0}
    minus = {0: 0.0}
    for code, shift in points:
        (plus if code > 0 else minus)[abs(int(code))] = float(shift)
    if len(plus) < 3 or len(minus) < 3:
        raise SamplerError("trim curve needs two codes or more of each sign")
    grid = sorted(set(plus) | set(minus))
    up = np.interp(grid, sorted(plus), [plus[k] for k in sorted(plus)])
    down = np.interp(grid, sorted(minus), [minus[k] for k in sorted(minus)])
    if up[-1] < TRIM_SPAN_MIN or down[-1] > -TRIM_SPAN_MIN:
        raise SamplerError(f"trim moves the threshold by only {up[-1] * 1e3:.1f} and "
                           f"{down[-1] * 1e3:.1f} mV at its full codes")
    return {"magnitude": grid,
            "plus": np.maximum.accumulate(up).tolist(),
            "minus": np.minimum.accumulate(down).tolist()}


def best_trim(params, offset, wanted=0.0, side=None, k=None):
    """The code whose shift brings offset nearest to wanted, on the comparator's own curve if it has one."""
    shifts = {c: trim_shift(params, c, side, k) for c in range(-TRIM_MAX, TRIM_MAX + 1)}
    return min(shifts, key=lambda c: (abs(offset + shifts[c] - wanted), abs(c)))


def own_trim_curve(points):
    """Own curve from (code, shift) pairs, code 0 at no shift added."""
    table = {0: 0.0}
    for code, shift in points:
        if int(code) == 0 or abs(int(code)) > TRIM_MAX:
            raise SamplerError(f"own trim point at code {code}")
        table[int(code)] = float(shift)
    codes = sorted(table)
    curve = {"codes": codes, "shifts": [table[c] for c in codes]}
    own_curve({"trim_curves": {"even": {"0": curve}}}, "even", 0)
    return curve


# comparator runs

def _paths(side, k):
    return f"xadc_{side}.x{k}"


def cells_for_mismatch(run):
    return setup.inline_includes(run.netlist_text, run.netlist.parent)


def comparator_deck(run, cells, seed, tap_volts, ladder, trims, inputs, stop, present=None):
    """One run: trims[side][k] signed codes, inputs[side][k] PWL points (time, volts).

    Only the comparators in present (every one if not given) are placed, on
    both sides. Their paths are those of the ADC, so they draw the same mismatch.
    """
    present = sorted(range(COMPARATORS) if present is None else set(present))
    if not present or not all(0 <= k < COMPARATORS for k in present):
        raise SamplerError(f"comparators {present} are not a choice of 0 to {COMPARATORS - 1}")

    def trim_nodes(side):
        nodes = []
        for k in range(COMPARATORS):
            field = trim_field(trims[side][k]) if k in present else 0
            nodes += ["vddrx" if (field >> b) & 1 else "0" for b in range(8)]
        return "\n".join("+ " + " ".join(nodes[i:i + 16]) for i in range(0, len(nodes), 16))

    sources, loads, saved = [], [], []
    for side in SIDES:
        letter = side[0]
        for k in present:
            points = " ".join(f"{t * 1e12:.2f}p {v:.6f}" for t, v in inputs[side][k])
            sources.append(f"Vin{letter}{k} src{letter}{k} 0 pwl({points})")
            sources.append(f"Rin{letter}{k} src{letter}{k} in{letter}{k} {INPUT_OHMS:g}")
            sources.append(f"Cin{letter}{k} in{letter}{k} 0 {{{PAD:.4g}*cfactor}}")
            loads.append(f"Cq{letter}{k} q{letter}{k} 0 {FLOP_D + spice.CWIRE:.4g}")
            saved += [f"v(q{letter}{k})", f"v(in{letter}{k})"]
    ladder_lines = []
    for name, code in (("base", ladder[0]), ("span", ladder[1])):
        for b, bit in enumerate(setup.bits(code, 4)):
            ladder_lines.append(f"V{name}{b} {name}{b} 0 {{{bit}*vdd}}")
    comparators = "\n".join(f"x{k} in{k} t{k} clk cal {' '.join(f'tr{k}_{b}' for b in range(8))} "
                            f"q{k} qb{k} vdd vss strongarm" for k in present)
    text = setup.fill(
        setup.template("char_comparator"), header=run.header, cells=cells, comparators=comparators,
        clock_load="\n".join(f"Cclock_{side} ck_{side} 0 {(COMPARATORS - len(present)) * CLOCK_PIN:.4g}"
                              for side in SIDES if len(present) < COMPARATORS),
        ladder="\n".join(ladder_lines), first=f"{FIRST * 1e12 - 10:.1f}p",
        first_odd=f"{(FIRST + PERIOD / 2) * 1e12 - 10:.1f}p", inputs="\n".join(sources),
        trim_even=trim_nodes("even"), trim_odd=trim_nodes("odd"), loads="\n".join(loads),
        initial=" ".join(f"v(t{k})={v:.6f}" for k, v in enumerate(tap_volts)),
        stop=f"{stop * 1e12:.0f}p", saved=" ".join(saved))
    flat, table = mismatch.apply(text, seed, title=True, external=(BUFFER,))
    paths = {p.rsplit(".", 1)[0] for p, _ in table}
    for side in SIDES:
        for k in present:
            if _paths(side, k) not in paths:
                raise SamplerError(f"no mismatch drawn under {_paths(side, k)}")
    kit = spice.kit_cells([BUFFER])
    at = flat.lower().rfind("\n.end")
    return flat[:at] + "\n" + kit + flat[at:]


def edge(side, j):
    """Source edge of trial j of a side's clock, after the warm-up cycles."""
    return FIRST + (j + WARMUP) * PERIOD + (PERIOD / 2 if side == "odd" else 0.0)


def step_inputs(side, threshold, steps, amplitude):
    """Input stepping from below to above threshold at edge + steps[j] in trial j."""
    low, high = threshold - amplitude, threshold + amplitude
    points = [(0.0, low)]
    for j, s in enumerate(steps):
        at = edge(side, j) + s
        back = edge(side, j) + 150e-12
        points += [(at - 1e-12, low), (at + 1e-12, high), (back - 1e-12, high), (back + 1e-12, low)]
    return points


def decisions(data, side, vdd, present=None):
    """Decision of every comparator of a side (those in present) after each of the cycles."""
    t = data["time"]
    letter = side[0]
    clock = waves.crossings(t, data[f"v(ck_{side})"], vdd / 2, rising=True)
    if clock.size < CYCLES:
        raise SamplerError(f"ck_{side} has {clock.size} rising edges")
    edges = [clock[np.argmin(np.abs(clock - edge(side, j) - 15e-12))] for j in range(CYCLES)]
    if any(abs(e - edge(side, j) - 15e-12) > 60e-12 for j, e in enumerate(edges)):
        raise SamplerError(f"ck_{side} edges are missing")
    read = [e + PERIOD - 10e-12 for e in edges]
    out = np.zeros((COMPARATORS, CYCLES), dtype=int)
    for k in range(COMPARATORS) if present is None else present:
        out[k] = waves.sample(t, data[f"v(q{letter}{k})"], read) > vdd / 2
    return out, np.array(edges)


def narrow(low, high, answers, rising=True):
    """Interval after one run of CYCLES trial points splitting (low, high) into
    CYCLES + 1 parts; answers rise with the trial (rising) or fall with it.

    A single answer against the others is taken as the comparator's memory of
    its last decision near its threshold; the step that disagrees least wins.
    """
    points = trial_points(low, high)
    answers = np.asarray(answers, dtype=int)
    if not rising:
        answers = 1 - answers
    misses = [int(np.count_nonzero(answers != np.array([0] * k + [1] * (CYCLES - k))))
              for k in range(CYCLES + 1)]
    below = int(np.argmin(misses))
    if misses[below] > 1:
        raise SamplerError(f"decisions are not monotonic over the trial points: {answers.tolist()}")
    edges = np.concatenate([[low], points, [high]])
    return edges[below], edges[below + 1]


def trial_points(low, high):
    return low + (high - low) * np.arange(1, CYCLES + 1) / (CYCLES + 1)


def search(run, cells, seed, tap_volts, ladder, vdd, jobs, name, rounds=APERTURE_ROUNDS, pool=None,
           asked=None):
    """Apertures of the comparators, runs of seven trials each.

    jobs[side][k] is ("aperture", centre, low, high, amplitude) for a search
    with steps of amplitude either side of centre, ("park", volts) for a
    comparator held at a level that it decides the same way every cycle, or
    ("absent",) for one left out of the deck.
    pool, an executor, takes the runs, and asked (an event) is set once the
    first run has asked it for a slot.
    """
    intervals = {side: [list(job[2:4]) if job[0] == "aperture" else None for job in jobs[side]]
                 for side in SIDES}
    present = [k for k in range(COMPARATORS) if any(jobs[side][k][0] != "absent" for side in SIDES)]
    stop = edge("odd", CYCLES) + 100e-12
    final = None
    trials_used = {}
    unresolved = []
    for round_ in range(rounds):
        trims, inputs = {}, {}
        for side in SIDES:
            trims[side], inputs[side] = [], []
            for k, job in enumerate(jobs[side]):
                if job[0] != "aperture":
                    trims[side].append(0)
                    inputs[side].append([(0.0, job[1] if job[0] == "park" else 0.0)])
                    continue
                low, high = intervals[side][k]
                trials = trial_points(low, high)
                trials_used[(side, k)] = trials
                trims[side].append(0)
                inputs[side].append(step_inputs(side, job[1], trials, job[4]))
        text = comparator_deck(run, cells, seed, tap_volts, ladder, trims, inputs, stop, present)
        folder = run.folder / "comparator" / f"{name}_{round_}"
        if pool is None:
            setup.run(text, folder, "char_comparator")
        else:
            running = pool.submit(setup.run, text, folder, "char_comparator")
            if asked is not None:
                asked.set()
            running.result()
        data = waves.read_wrdata(folder / "comparator.txt")
        final = (data, {}, dict(trials_used))
        for side in SIDES:
            answers, edges = decisions(data, side, vdd, present)
            final[1][side] = edges
            for k, job in enumerate(jobs[side]):
                if job[0] != "aperture":
                    continue
                low, high = intervals[side][k]
                try:
                    intervals[side][k] = list(narrow(low, high, answers[k], rising=False))
                except SamplerError as err:
                    # Below about a millivolt the kickback of the other comparators on the
                    # shared taps moves the threshold from cycle to cycle, so a later run
                    # that cannot order its answers keeps the interval it had.
                    if round_ == 0:
                        raise SamplerError(f"{name} run {round_}, {side} comparator {k}: {err}") from None
                    unresolved.append(f"{name} {side} {k}")
    for side in SIDES:
        for k, job in enumerate(jobs[side]):
            if job[0] != "aperture":
                continue
            if intervals[side][k][0] <= job[2] or intervals[side][k][1] >= job[3]:
                raise SamplerError(f"{name}, {side} comparator {k}: the value lies outside "
                                   f"{job[2]:.4g} to {job[3]:.4g}")
    return intervals, final, unresolved


def threshold_phases(tap_volts):
    """Successive-approximation phases of the threshold run: offsets, then trim codes.

    A trim search is placed about the comparator's threshold in its latest
    phase, so its window is that of the code step from there.
    """
    from eldwell import offset

    phases = [offset.offset_phase(tap_volts, OFFSET_RANGE, OFFSET_DECISIONS)]
    latest = {side: [0] * COMPARATORS for side in SIDES}
    for p, decisions in enumerate(TRIM_DECISIONS):
        jobs = {}
        for side in SIDES:
            plan = dict(POOLED_CODES[p].get(side, {})) if p < len(POOLED_CODES) else {}
            plan.update({k: OWN_CODES[p] for k in OWN_COMPARATORS})
            jobs[side] = [None] * COMPARATORS
            for k, code in plan.items():
                jobs[side][k] = offset.Search(code, *offset.trim_window(code - latest[side][k]),
                                              relative=True)
                latest[side][k] = code
        phases.append(offset.Phase(decisions, jobs))
    return phases


def threshold_run(run, cells, seed, tap_volts, ladder, vdd):
    """Offsets, pooled trim points and each data comparator's own points, in one transient."""
    from eldwell import offset

    phases = threshold_phases(tap_volts)
    try:
        deck, stop = offset.adc_deck(run.header, cells, seed, tap_volts, ladder, phases, vdd)
        log = offset.run(deck, run.folder / "comparator" / "thresholds", "char_offset",
                         stops=len(offset.read_times(phases)) - 1)
        found = offset.intervals(log, phases, stop)
    except offset.OffsetError as err:
        raise SamplerError(str(err)) from None
    return threshold_results(found, phases, tap_volts)


def threshold_results(found, phases, tap_volts):
    """Offsets, pooled points and own curves from the intervals of every phase."""
    untrimmed = {side: [float(np.mean(i)) for i in found[0][side]] for side in SIDES}
    offsets = {side: [untrimmed[side][k] - float(tap_volts[k]) for k in range(COMPARATORS)]
               for side in SIDES}
    pooled, own = [], {side: {k: [] for k in OWN_COMPARATORS} for side in SIDES}
    for p in range(1, len(phases)):
        for side in SIDES:
            for k, job in enumerate(phases[p].jobs[side]):
                if job is None:
                    continue
                point = (int(job.trim), float(np.mean(found[p][side][k])) - untrimmed[side][k])
                (own[side][k] if k in OWN_COMPARATORS else pooled).append(point)
    curve = trim_curve(pooled)
    curves = {side: {str(k): own_trim_curve(own[side][k]) for k in OWN_COMPARATORS} for side in SIDES}
    params = {"trim_curve": curve, "trim_curves": curves}
    for side in SIDES:
        for k in OWN_COMPARATORS:
            centred = best_trim(params, offsets[side][k], 0.0, side, k)
            codes = curves[side][str(k)]["codes"]
            if sum(c < centred for c in codes) < 2 or sum(c > centred for c in codes) < 2:
                raise SamplerError(f"{side} comparator {k} cancels its offset at code {centred}, "
                                   f"outside its measured codes {codes}")
    return offsets, pooled, curve, curves


def characterise(run, ladder_table_, base, span, seed, vdd, pool=None, threshold_pool=None):
    """Every comparator at the corner: the threshold run and the aperture runs.

    pool, an executor, takes the aperture runs and threshold_pool (pool if
    not given) the threshold run, side by side; without them they run in turn.
    """
    threshold_pool = threshold_pool or pool
    params = {"ladder": ladder_table_}
    tap_volts = taps(params, base, span)
    cells = cells_for_mismatch(run)
    # Only the measured comparators are placed. T1 and T5 keep both of their
    # own comparators, and the other taps lose a few femtofarads of gate
    # against their 100 fF of decoupling.
    jobs = {side: [("aperture", tap_volts[k], *APERTURE_WINDOW, APERTURE_AMPLITUDE)
                   if k in APERTURE_COMPARATORS else ("absent",)
                   for k in range(COMPARATORS)] for side in SIDES}
    # Each aperture round takes its own slot. The threshold run asks for one
    # only after the first round has, so the short round goes first.
    asked = threading.Event()
    rounds = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    with rounds:
        searching = rounds.submit(search, run, cells, seed, tap_volts, (base, span), vdd, jobs,
                                  "aperture", APERTURE_ROUNDS, pool, asked)
        while pool is not None and not (asked.is_set() or searching.done()):
            asked.wait(0.5)
        arguments = (run, cells, seed, tap_volts, (base, span), vdd)
        found = (threshold_pool.submit(threshold_run, *arguments).result() if threshold_pool
                 else threshold_run(*arguments))
        offsets, points, curve, curves = found
        intervals, (data, edges, trials), unresolved = searching.result()

    apertures = {}
    for side in SIDES:
        measured = {}
        for k in APERTURE_COMPARATORS:
            threshold = tap_volts[k] + offsets[side][k]
            measured[k] = aperture_time(data, side, k, threshold, float(np.mean(intervals[side][k])),
                                        trials[(side, k)], edges[side])
        # the others follow the two measured ones along the taps
        low, high = APERTURE_COMPARATORS
        slope = (measured[high] - measured[low]) / (tap_volts[high] - tap_volts[low])
        apertures[side] = [measured.get(k, measured[low] + slope * (tap_volts[k] - tap_volts[low]))
                           for k in range(COMPARATORS)]
    return {
        "ladder": ladder_table_,
        "base": base, "span": span, "seed": seed,
        "taps": tap_volts.tolist(),
        "offsets": offsets,
        "trim_curve": curve,
        "trim_points": points,
        "trim_curves": curves,
        "apertures": apertures,
        "aperture_measured": list(APERTURE_COMPARATORS),
        "unresolved": unresolved,
    }


def aperture_time(data, side, k, threshold, tie, trials, edges):
    """Time from the clock pin's mid crossing to the input pin's threshold crossing
    for a source step at the tie.

    The pin lags the source step through the pad's RC; that lag is read from
    the last run, whose steps all lie near the tie.
    """
    t = data["time"]
    letter = side[0]
    lags = []
    for j in range(CYCLES):
        at = edge(side, j) + trials[j]
        window = (t > at - 20e-12) & (t < at + 60e-12)
        cross = waves.crossings(t[window], data[f"v(in{letter}{k})"][window], threshold, True)
        if cross.size:
            lags.append(cross[0] - at)
    if len(lags) < CYCLES // 2:
        raise SamplerError(f"{side} comparator {k}: input steps do not cross its threshold")
    clock = float(np.mean([edges[j] - edge(side, j) for j in range(CYCLES)]))
    return tie + float(np.median(lags)) - clock
