"""Transmitter: levels, source impedance and edge timing of every driver state.

Symbol n of the stream leaves in serialiser window ORDER[n % 4], and its
nominal boundary is BOUNDARY + n * UI after a ck0 edge of the source. The pad
crosses the middle of two states' levels tau(a, b) later, which holds the
data-dependent jitter of the serialisers and predrivers.

A driver state is the number of main slices up (four a segment) and, for
each group of the post slices, the number of its legs up. State index
4 * main + g1 + 16 * g2 (+ 64 * g3) keeps the main slices and the first
group in its low four bits, the basic state, whose transitions the pattern
times. The smaller groups enter as level terms: their levels come from the
driver at DC, and a transition crosses when its basic state's would.
"""

import numpy as np

from eldwell import waves

from . import corner as setup

UI = 125e-12
CYCLE = 500e-12
T0 = 200e-12
BOUNDARY = 250e-12
ORDER = (2, 3, 0, 1)
LAUNCH = 40e-12
EDGE = 20e-12
LOAD = 50.0
BASIC = 16
# post slice leg groups: 900 ohm on the previous symbol, 4.5 kohm on the one before
GROUP_OHMS = (900.0, 4500.0)
SLICE_OHMS = 750.0
GROUPS = len(GROUP_OHMS)
STATES = 4 ** (1 + GROUPS)
# fir register: 0 off, 1 every group on the previous symbol (3/15), 2 split
FIR_CODES = (0, 1, 2)
FIR_DEFAULT = 2
PREAMBLE = 8
TAIL = 4
CHUNKS = 2

# edge shape window around the mid-level crossing
SHAPE_BEFORE = 40e-12
SHAPE_AFTER = 90e-12
SHAPE_MIN_STEP = 0.25


class TxError(setup.CharacterisationError):
    pass


def thermometer(level):
    return [int(level > j) for j in range(3)]


def groups_of(states_count):
    """Post groups of a driver with states_count states."""
    groups = int(round(np.log(states_count) / np.log(4))) - 1
    if groups < 1 or 4 ** (1 + groups) != states_count:
        raise TxError(f"{states_count} driver states are no whole number of post groups")
    return groups


def index(main, posts):
    """State index of main slices up and the legs up of each post group."""
    out = 4 * main + posts[0]
    for k, count in enumerate(posts[1:], 2):
        out += count * 4 ** k
    return out


def parts(state, groups=GROUPS):
    """Main slices up and the legs up of each group, from a state index."""
    state = int(state)
    posts = [state % 4]
    for k in range(2, groups + 1):
        posts.append((state // 4 ** k) % 4)
    return (state // 4) % 4, posts


def basic(state):
    """State of the main slices and the first post group, which the pattern times."""
    return np.asarray(state) % BASIC


def weights(groups=GROUPS, group_ohms=None):
    """Share of a whole slice that each post group carries."""
    if group_ohms is None and groups == 1:
        # a driver of whole post slices
        group_ohms = (SLICE_OHMS,)
    ohms = GROUP_OHMS if group_ohms is None else group_ohms
    if len(ohms) != groups:
        raise TxError(f"{groups} post groups need {groups} leg resistances, not {len(ohms)}")
    return [SLICE_OHMS / r for r in ohms]


def slices_up(groups=GROUPS, group_ohms=None):
    """Whole slices up, fractional for the smaller groups, of every state."""
    share = weights(groups, group_ohms)
    out = []
    for s in range(4 ** (1 + groups)):
        main, posts = parts(s, groups)
        out.append(4 * main + sum(w * p for w, p in zip(share, posts)))
    return np.array(out)


def state(level, previous, fir, before=None, groups=GROUPS):
    """Driver state of a symbol after previous (and before, the symbols ahead of it, latest first)."""
    history = [previous] + list(before if before is not None else [previous] * (groups - 1))
    if not 0 <= level <= 3 or any(not 0 <= x <= 3 for x in history[:groups]):
        raise TxError(f"levels must be 0 to 3, not {level}, {history[:groups]}")
    fir = int(fir)
    if fir == 0:
        posts = [level] * groups
    elif fir == 1:
        posts = [3 - previous] * groups
    elif fir == 2:
        posts = [3 - history[k] for k in range(groups)]
    else:
        raise TxError(f"fir code {fir} is not one of {FIR_CODES}")
    return index(level, posts)


def states_of(levels, fir, previous=0, groups=GROUPS):
    """Driver state of every symbol; the line held previous before the first."""
    out, history = [], [previous] * groups
    for level in levels:
        out.append(state(level, history[0], fir, history[1:], groups))
        history = [level] + history[:-1]
    return out


def de_bruijn(alphabet, order):
    """Cyclic sequence holding every word of the given order once."""
    a = [0] * alphabet * order
    sequence = []

    def grow(t, p):
        if t > order:
            if order % p == 0:
                sequence.extend(a[1:p + 1])
        else:
            a[t] = a[t - p]
            grow(t + 1, p)
            for j in range(a[t - p] + 1, alphabet):
                a[t] = j
                grow(t + 1, t)

    grow(1, 1)
    return sequence


def pattern():
    """Symbols and FIR flags that make every transition between driver states once.

    A de Bruijn sequence of words of three symbols with fir 1, so every post
    group follows the previous symbol and the basic states are timed (a pair
    of states spans three symbols). Each transition is taken in one
    serialiser window, which keeps the run short.
    """
    cycle = de_bruijn(4, 3)
    body = cycle + cycle[:2] + [1] * TAIL
    return [1] * PREAMBLE + body, [1] * (PREAMBLE + len(body))


def chunks(count=CHUNKS):
    """The pattern cut into count runs that can go side by side.

    Each run starts with the preamble and repeats the two symbols before its
    cut, so that every word of three symbols is still played. Cuts fall on a
    multiple of four symbols, so every symbol keeps its serialiser window.
    """
    levels, fir = pattern()
    body = len(levels) - PREAMBLE
    if count < 1 or body < 4 * count:
        raise TxError(f"the pattern cannot be cut into {count} runs")
    cuts = [PREAMBLE] + [PREAMBLE + 2 + 4 * round(body * i / count / 4) for i in range(1, count)]
    cuts.append(len(levels))
    out = []
    for i in range(count):
        start = cuts[i] - (2 if i else PREAMBLE)
        out.append(([1] * (PREAMBLE if i else 0) + levels[start:cuts[i + 1]],
                    [1] * (PREAMBLE if i else 0) + fir[start:cuts[i + 1]]))
    return out


GROUP_NAMES = ("p", "q", "r")
SLICE_NAMES = ["m1", "m2", "m3"] + [f"{g}{k}" for g in GROUP_NAMES[:GROUPS] for k in (1, 2, 3)]


def slices(levels, fir):
    """Bits of m1..m3 and of each post group's three slices for every symbol."""
    out, history = [], [0] * GROUPS
    for level, code in zip(levels, fir):
        bits = thermometer(level)
        for k in range(GROUPS):
            if int(code) == 0:
                bits += thermometer(level)
            else:
                source = history[0] if int(code) == 1 else history[k]
                bits += [1 - b for b in thermometer(source)]
        out.append(bits)
        history = [level] + history[:-1]
    return out


def boundary(n):
    return T0 + BOUNDARY + n * UI


def data_sources(levels, fir):
    bits = slices(levels, fir)
    names = SLICE_NAMES
    cycles = (len(levels) + 3) // 4
    lines = []
    for s, name in enumerate(names):
        for i in range(4):
            position = ORDER.index(i)
            values = []
            for k in range(cycles):
                n = 4 * k + position
                values.append(bits[n][s] if n < len(bits) else bits[-1][s])
            points = [(0.0, values[0])]
            for k in range(1, cycles):
                if values[k] != values[k - 1]:
                    t = T0 + k * CYCLE + LAUNCH
                    points += [(t - EDGE / 2, values[k - 1]), (t + EDGE / 2, values[k])]
            text = " ".join(f"{t * 1e12:.1f}p {{{v}*vdd}}" for t, v in points)
            lines.append(f"Vdata_{name}_{i} data_{name}_{i} 0 pwl({text})")
            lines.append(f"Rdata_{name}_{i} data_{name}_{i} {name}_d{i} 100")
    return "\n".join(lines)


def driver_deck(run, pu=None, pd=None):
    """The driver alone at DC; without codes it calibrates them itself to 50 ohm."""
    search = pu is None or pd is None
    return setup.fill(setup.template("char_driver"), header=run.header, netlist=run.netlist,
                      search=int(search), pu=0 if search else int(pu), pd=0 if search else int(pd))


def deck(run, pu, pd, levels=None, fir=None):
    """Serialisers and driver playing a pattern (the whole one by default) at the given codes."""
    if levels is None:
        levels, fir = pattern()
    stop = boundary(len(levels)) + 100e-12
    return setup.fill(setup.template("char_tx"), header=run.header, netlist=run.netlist,
                      data=data_sources(levels, fir), stop=f"{stop * 1e12:.0f}p",
                      pu=int(pu), pd=int(pd)), levels, fir


def strengths(log):
    """Pull-up and pull-down impedance of the whole driver for every code."""
    table = {"pull_up": {}, "pull_down": {}}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] in table:
            try:
                table[fields[0]][int(fields[1])] = float(fields[2])
            except ValueError:
                raise TxError(f"strength line not understood: {line}") from None
    out = {}
    for name, values in table.items():
        if sorted(values) != list(range(32)):
            raise TxError(f"{name} impedance missing for some codes")
        ohms = np.array([values[k] for k in range(32)])
        if not np.all(np.isfinite(ohms)) or np.any(ohms <= 0) or np.any(np.diff(ohms) >= 0):
            raise TxError(f"{name} impedance does not fall with the code: {ohms.round(1)}")
        out[name] = ohms.tolist()
    return out


def driver(run, pu=None, pd=None):
    """Codes, strength of every code, and level and impedance of every state, at DC."""
    names = ([f"state_mv_{s}" for s in range(STATES)] + [f"state_ohm_{s}" for s in range(STATES)]
             + ["pucode", "pdcode", "vdd_volts"])
    log = setup.run(driver_deck(run, pu, pd), run.folder / "driver", "char_driver")
    found = setup.figures(log, names)
    out = strengths(log)
    out.update(pu=int(found["pucode"]), pd=int(found["pdcode"]), vdd=found["vdd_volts"],
               levels=[found[f"state_mv_{s}"] * 1e-3 for s in range(STATES)],
               ohms=[found[f"state_ohm_{s}"] for s in range(STATES)])
    return out


def transitions(run, dc, pool=None):
    """The pattern run in chunks at the codes of dc, measured against its static levels.

    The first chunk runs here and pool, an executor, takes the others beside
    it; without one they run in turn.
    """
    def play(index, levels, fir):
        text = deck(run, dc["pu"], dc["pd"], levels, fir)[0]
        folder = run.folder / "tx" / f"chunk_{index}"
        setup.run(text, folder, "char_tx")
        data = waves.read_wrdata(folder / "tx.txt", ["v(pad)"])
        return data["time"], data["v(pad)"], levels, fir

    parts = chunks()
    others = [pool.submit(play, i, *part) for i, part in enumerate(parts[1:], 1)] if pool else []
    played = [play(0, *parts[0])]
    played += [f.result() for f in others] if pool else [play(i, *p) for i, p in enumerate(parts[1:], 1)]
    params = measure_runs(played, dc["levels"], dc["ohms"], dc["pu"], dc["pd"])
    params.update({k: dc[k] for k in ("pull_up", "pull_down", "vdd")})
    return params


def characterise(run, pu=None, pd=None):
    return transitions(run, driver(run, pu, pd))


def measure(t, v, levels, fir, state_volts, state_ohms, pu=None, pd=None):
    """Crossing delays and edge shapes of a pattern run.

    state_volts are the driver's levels into LOAD and state_ohms its source
    impedance, state by state.
    """
    return measure_runs([(t, v, levels, fir)], state_volts, state_ohms, pu, pd)


def measure_runs(runs, state_volts, state_ohms, pu=None, pd=None):
    """As measure, over several runs (time, volts, levels, fir) pooled."""
    if not runs:
        raise TxError("no pattern run to measure")
    state_volts = np.asarray(state_volts, dtype=float)
    state_ohms = np.asarray(state_ohms, dtype=float)
    if state_volts.shape != (STATES,) or state_ohms.shape != (STATES,):
        raise TxError(f"need a level and an impedance for each of the {STATES} states")
    if not np.all(np.isfinite(state_ohms)) or np.any(state_ohms <= 0):
        raise TxError(f"driver impedance not positive: {state_ohms}")
    if np.any(np.diff(state_volts[[state(level, level, 0) for level in range(4)]]) <= 0):
        raise TxError("driver levels with the FIR off do not rise with the symbol")

    delays, windows, rises, falls = {}, {}, [], []
    grid = np.arange(-SHAPE_BEFORE, SHAPE_AFTER + 0.5e-12, 1e-12)
    for t, v, levels, fir in runs:
        _crossings(t, v, levels, fir, state_volts, grid, delays, windows, rises, falls)
    if not rises or not falls:
        raise TxError("pattern gave no large rising or falling edge")
    return _table(delays, windows, rises, falls, grid, state_volts, state_ohms, pu, pd)


def _crossings(t, v, levels, fir, state_volts, grid, delays, windows, rises, falls):
    """Crossing delays and edge shapes of one run, added to the lists given."""
    t, v = waves.checked(t, v)
    states = [state(levels[n], levels[n - 1] if n else levels[0], fir[n])
              for n in range(len(levels))]
    for n in range(2, len(levels)):
        a, b = states[n - 1], states[n]
        if a == b or fir[n] != fir[n - 1]:
            continue
        middle = (state_volts[a] + state_volts[b]) / 2
        rising = state_volts[b] > state_volts[a]
        inside = (t >= boundary(n) - 30e-12) & (t <= boundary(n) + 160e-12)
        if np.count_nonzero(inside) < 2:
            raise TxError(f"symbol {n} lies outside the waveform")
        found = waves.crossings(t[inside], v[inside], middle, rising)
        if found.size == 0:
            raise TxError(f"symbol {n}: pad never crosses {middle * 1e3:.1f} mV "
                          f"from state {a} to {b}")
        cross = found[0]
        key = f"{int(fir[n] != 0)},{basic(a)},{basic(b)}"
        delays.setdefault(key, []).append(cross - boundary(n))
        windows.setdefault(f"{int(fir[n] != 0)},{ORDER[n % 4]},{'rise' if rising else 'fall'}",
                           []).append(cross - boundary(n))
        step = state_volts[b] - state_volts[a]
        if abs(step) >= SHAPE_MIN_STEP * (state_volts[15] - state_volts[0]) \
                and grid[0] + cross >= t[0] and grid[-1] + cross <= t[-1]:
            shape = (np.interp(cross + grid, t, v) - state_volts[a]) / step
            (rises if rising else falls).append(shape)


def _table(delays, windows, rises, falls, grid, state_volts, state_ohms, pu, pd):
    table = {key: float(np.mean(values)) for key, values in delays.items()}
    mean = {}
    for key, value in table.items():
        on, a, b = (int(x) for x in key.split(","))
        direction = "rise" if state_volts[full(b)] > state_volts[full(a)] else "fall"
        mean.setdefault(f"{on},{direction}", []).append(value)
    return {
        "pu": pu, "pd": pd,
        "levels": state_volts.tolist(),
        "ohms": state_ohms.tolist(),
        "load": LOAD,
        "delays": table,
        "mean_delays": {k: float(np.mean(x)) for k, x in mean.items()},
        "window_delays": {k: float(np.mean(x)) for k, x in windows.items()},
        "edge_time": grid.tolist(),
        "edge_rise": _normalised(np.mean(rises, axis=0)).tolist(),
        "edge_fall": _normalised(np.mean(falls, axis=0)).tolist(),
        "transitions": len(table),
    }


def _normalised(shape):
    shape = (shape - shape[0]) / (shape[-1] - shape[0])
    return np.clip(shape, -0.5, 1.5)


def emf(params):
    """Open-circuit level of every state: the level into LOAD scaled by the divider."""
    levels = np.asarray(params["levels"])
    ohms = np.asarray(params["ohms"])
    return levels * (ohms + params["load"]) / params["load"]


def full(basic_state, groups=GROUPS):
    """State index of a basic state with every post group as the first."""
    return index(basic_state // 4, [basic_state % 4] * groups)


def delay(params, fir, a, b):
    """Crossing delay of one transition between states a and b, or the mean of its direction.

    A transition times as its basic states do, and one that moves the
    smaller groups alone takes the mean of its direction.
    """
    on = int(int(fir) != 0)
    key = f"{on},{basic(a)},{basic(b)}"
    if key in params["delays"]:
        return params["delays"][key]
    levels = params["levels"]
    direction = "rise" if levels[b] > levels[a] else "fall"
    fallback = params["mean_delays"].get(f"{on},{direction}")
    if fallback is None:
        fallback = params["mean_delays"][f"{1 - on},{direction}"]
    return fallback


def source_ohms(params, states=None):
    """Mean source impedance over the states used."""
    ohms = np.asarray(params["ohms"])
    return float(np.mean(ohms if states is None else ohms[list(states)]))
