"""Transmit-path measurements: pad crossings and levels, serialiser symbols."""

import numpy as np

from .waves import WaveError, checked, crossings, sample

SLICES = 15
MAIN_SLICES = 4

# Serialiser inputs in the order their windows open after the launching ck0 edge
WINDOW_ORDER = (2, 3, 0, 1)
WINDOW = {2: 250e-12, 3: 375e-12, 0: 500e-12, 1: 625e-12}

# Bench transmit phases: first ck0 edge, 20 ps edges behind 25 ohm
PHASES = ["ck0", "ck90", "ck180", "ck270"]
UI = 125e-12
CK_PERIOD = 500e-12
T0 = 400e-12
EDGE = 20e-12
RAMP = 200e-12

# Windows decoded once in tx_phases for the nine serialisers of a lane
CONTROLS = ["open0", "open1", "open2", "open3", "shut0", "shut1", "shut2", "shut3", "idle"]
SERIALISERS = 9


def prbs7(count, state=0x7F):
    """Bits of x^7 + x^6 + 1 from a non-zero 7-bit state, first bit first."""
    if not 0 < state < 128:
        raise ValueError("PRBS7 state must be 1 to 127")
    out = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out.append(bit)
    return out


def gray_symbols(bits):
    """PAM4 levels of bit pairs, first bit first (00 0, 01 1, 11 2, 10 3)."""
    if len(bits) % 2 or any(b not in (0, 1) for b in bits):
        raise ValueError("bits must be an even number of 0 and 1")
    return [[0, 1, 3, 2][2 * a + b] for a, b in zip(bits[0::2], bits[1::2])]


def serialiser_lines(symbols, fir=1, idle=2):
    """Inputs of the nine serialisers (m1 m2 m3 p1 p2 p3 q1 q2 q3) for every ck0 cycle.

    Each line holds 36 bits, bit 4s + i for serialiser s and input i. fir is
    the register setting: at 2 the p slices carry the inverted thermometer of
    the previous symbol and the q slices that of the symbol before it, at 1
    both carry the previous symbol, and at 0 both follow the main data. Idle
    lines carry level 0 on the main slices and its inverse on p and q. The
    symbols start at window 2 of line idle and run on whole words, so their
    count must be a multiple of 4.
    """
    symbols = _symbols(symbols)
    fir = _fir(fir)
    if len(symbols) % 4 or idle < 1:
        raise ValueError("symbols must fill whole ck0 cycles after at least one idle cycle")
    lines = [[0] * 12 + [1] * 24 for _ in range(idle)]
    previous = [0, 0]
    for start in range(0, len(symbols), 4):
        line = [0] * 4 * SERIALISERS
        for position, a in enumerate(symbols[start:start + 4]):
            i = WINDOW_ORDER[position]
            main = _thermometer(a)
            if fir == 0:
                post = main + main
            else:
                first = [1 - b for b in _thermometer(previous[0])]
                second = first if fir == 1 else [1 - b for b in _thermometer(previous[1])]
                post = first + second
            for s, bit in enumerate(main + post):
                line[4 * s + i] = bit
            previous = [a, previous[0]]
        lines.append(line)
    return ["".join(map(str, line)) for line in lines]


def slices_up(symbols, fir=1):
    """Driver slices pulling up for each symbol: four per main level, plus the post slices.

    At fir 1 the three post slices carry the inverted thermometer of the
    previous symbol, so symbol a after p has 4a + 3 - p slices up. At fir 2
    each post slice is a 900 ohm group (5/6 of a slice) on the previous
    symbol and a 4.5 kohm group (1/6) on the one before it, so a after p
    after r has 4a + 5(3 - p)/6 + (3 - r)/6. Symbols without enough history
    get None.
    """
    symbols = _symbols(symbols)
    fir = _fir(fir)
    if fir == 0:
        return [5 * a for a in symbols]
    if fir == 1:
        return [None] + [MAIN_SLICES * a + 3 - p for p, a in zip(symbols[:-1], symbols[1:])]
    return [None, None] + [MAIN_SLICES * a + 5 * (3 - p) / 6 + (3 - r) / 6
                           for r, p, a in zip(symbols[:-2], symbols[1:-1], symbols[2:])]


def ideal_levels(symbols, full_scale, fir=1):
    """Pad level of each symbol if every slice were an exact fifteenth of full_scale."""
    if not np.isfinite(full_scale) or full_scale <= 0:
        raise WaveError("full scale must be positive")
    return [None if n is None else full_scale * n / SLICES for n in slices_up(symbols, fir)]


def transitions(levels):
    """Symbol boundaries k where the level changes from symbol k - 1 to k, both known."""
    return [k for k in range(1, len(levels))
            if levels[k] is not None and levels[k - 1] is not None and levels[k] != levels[k - 1]]


def edge_crossings(t, v, edges, starts, ends, delay=None, ui=125e-12):
    """Crossing times of each transition's own midpoint level.

    Transition j starts at the clock edge edges[j] and moves the pad from
    starts[j] to ends[j]. Without delay the first crossing in the right
    direction within 1.2 UI after the edge is taken. With delay every
    crossing of the midpoint (either direction) within half a UI of
    edges[j] + delay is kept, so a pad that recrosses widens the spread
    rather than hiding. Returns one array of crossing times per transition.
    """
    t, v = checked(t, v)
    edges = np.asarray(edges, dtype=float)
    starts = np.asarray(starts, dtype=float)
    ends = np.asarray(ends, dtype=float)
    if not (edges.shape == starts.shape == ends.shape) or edges.size == 0:
        raise WaveError("edges, starts and ends must be equal and non-empty")
    if np.any(starts == ends):
        raise WaveError("a transition must change level")
    found = []
    for edge, start, end in zip(edges, starts, ends):
        middle = 0.5 * (start + end)
        if delay is None:
            low, high = edge, edge + 1.2 * ui
        else:
            low, high = edge + delay - 0.5 * ui, edge + delay + 0.5 * ui
        if low < t[0] or high > t[-1]:
            raise WaveError("transition window runs outside the waveform")
        inside = (t >= low) & (t <= high)
        tw, vw = t[inside], v[inside]
        if delay is None:
            times = crossings(tw, vw, middle, rising=end > start)[:1]
        else:
            times = np.sort(np.concatenate([crossings(tw, vw, middle, rising=True),
                                            crossings(tw, vw, middle, rising=False)]))
        if times.size == 0:
            raise WaveError(f"no crossing of {middle:.4g} V near {edge:.4g} s")
        found.append(times)
    return found


def crossing_spread(t, v, edges, starts, ends, ui=125e-12):
    """Clock-to-pad delay and the peak-to-peak spread of the midpoint crossings.

    The delay is the median of the first crossings after each edge; the
    spread then covers every crossing within half a UI of edge plus delay.
    """
    first = edge_crossings(t, v, edges, starts, ends, None, ui)
    delay = float(np.median([c[0] - e for c, e in zip(first, edges)]))
    around = edge_crossings(t, v, edges, starts, ends, delay, ui)
    offsets = np.concatenate([c - e for c, e in zip(around, edges)])
    return delay, float(offsets.max() - offsets.min()), offsets


def median_delay(t, v, edges, starts, ends, ui=125e-12):
    """Median delay from edge to the first midpoint crossing, over the transitions that cross.

    A wrong symbol can leave a transition without a crossing; it is skipped
    here, so that the symbols are still counted, but half of them must cross.
    """
    t, v = checked(t, v)
    delays = []
    for edge, start, end in zip(edges, starts, ends):
        try:
            delays.append(edge_crossings(t, v, [edge], [start], [end], None, ui)[0][0] - edge)
        except WaveError:
            continue
    if len(delays) == 0 or 2 * len(delays) < len(edges):
        raise WaveError(f"only {len(delays)} of {len(edges)} transitions crossed")
    return float(np.median(delays))


def level_errors(t, v, edges, ideal, delay, ui=125e-12):
    """Pad minus its ideal level, sampled at each symbol's edge plus delay plus half a UI."""
    edges = np.asarray(edges, dtype=float)
    ideal = np.asarray(ideal, dtype=float)
    if edges.shape != ideal.shape or edges.size == 0 or not np.all(np.isfinite(ideal)):
        raise WaveError("edges and ideal levels must be equal, finite and non-empty")
    if not np.isfinite(delay):
        raise WaveError("delay must be finite")
    return sample(t, v, edges + delay + 0.5 * ui) - ideal


def symbol_errors(t, v, edges, expected, delay, threshold, offsets=(-30e-12, 0.0, 30e-12), ui=125e-12):
    """Symbols whose samples disagree with the expected bits.

    Each symbol is sampled at its edge plus delay plus half a UI and at the
    offsets around that point; one wrong sample makes the symbol wrong.
    """
    edges = np.asarray(edges, dtype=float)
    expected = np.asarray(expected)
    if edges.shape != expected.shape or edges.size == 0:
        raise WaveError("edges and expected bits must be equal and non-empty")
    if not np.all(np.isin(expected, (0, 1))):
        raise WaveError("expected bits must be 0 or 1")
    wrong = np.zeros(edges.shape, dtype=bool)
    margin = np.inf
    for offset in offsets:
        values = sample(t, v, edges + delay + 0.5 * ui + offset)
        wrong |= (values > threshold).astype(int) != expected
        margin = min(margin, float(np.min(np.abs(values - threshold))))
    return int(np.sum(wrong)), margin


def _thermometer(level):
    return [int(level >= 1), int(level >= 2), int(level >= 3)]


def _fir(fir):
    if fir not in (0, 1, 2):
        raise ValueError("fir must be 0, 1 or 2")
    return int(fir)


def _symbols(symbols):
    symbols = [int(s) for s in symbols]
    if len(symbols) < 2 or any(s not in (0, 1, 2, 3) for s in symbols):
        raise WaveError("symbols must be two or more PAM4 levels 0 to 3")
    return symbols


def toggling_words(pattern, count):
    """Serialiser inputs d0..d3 of every word: zero before the first edge, then the pattern and its inverse in turn."""
    if len(pattern) != 4 or any(b not in (0, 1) for b in pattern) or count < 1:
        raise ValueError("a pattern is four bits and the count at least 1")
    return [(0, 0, 0, 0)] + [tuple(b ^ (w % 2) for b in pattern) for w in range(count)]


def expected_symbols(words):
    """Bit and window opening time of every serialiser symbol from d2 of word 1 on.

    Word w is launched on the ck0 edge at T0 + (w - 1) ck0 periods; word 0
    is the state before the first edge.
    """
    bits, opens = [], []
    for w, word in enumerate(words[1:], 1):
        launch = T0 + (w - 1) * CK_PERIOD
        for i in WINDOW_ORDER:
            bits.append(word[i])
            opens.append(launch + WINDOW[i])
    return bits, np.array(opens)


def idle_level(t, outputs, phases, vdd, settle=200e-12):
    """Highest |v| of any output once every phase has stayed below a tenth of vdd for settle."""
    t = np.asarray(t, dtype=float)
    for wave in list(outputs) + list(phases):
        checked(t, wave)
    highest = np.max(np.asarray(phases, dtype=float), axis=0)
    running = np.nonzero(highest > 0.1 * vdd)[0]
    if running.size == 0:
        raise WaveError("the phases never ran")
    quiet = t > t[running[-1]] + settle
    if np.count_nonzero(quiet) < 2:
        raise WaveError("the phases never stopped")
    return float(max(np.max(np.abs(np.asarray(v, dtype=float)[quiet])) for v in outputs))


def window_gaps(t, opens, shuts, vdd, start=0.0, near=60e-12):
    """How long each window's gates have passed half the supply before the next window's, in s.

    opens and shuts hold open_i and shut_i for windows 0 to 3. On the NMOS
    side open_i falls before open_(i+1) rises, and on the PMOS side shut_i
    rises before shut_(i+1) falls. A negative gap means two branches overlap.
    """
    gaps = []
    for side, leaving, coming in (("open", False, True), ("shut", True, False)):
        signals = opens if side == "open" else shuts
        if len(signals) != 4:
            raise WaveError(f"need four {side} waveforms")
        for i in range(4):
            ends = crossings(t, signals[i], vdd / 2, rising=leaving)
            starts = crossings(t, signals[(i + 1) % 4], vdd / 2, rising=coming)
            for end in ends[ends > start]:
                close = starts[np.abs(starts - end) < near]
                if close.size:
                    gaps.append(float(close[np.argmin(np.abs(close - end))] - end))
    if len(gaps) < 8:
        raise WaveError("too few window changes to time")
    return np.array(gaps)


def controls(serialiser=0):
    """Window nets of the placed serialisers of a window_decode deck, in order; the first gets CONTROLS."""
    if not 0 <= serialiser < SERIALISERS:
        raise ValueError(f"a lane has serialisers 0 to {SERIALISERS - 1}")
    return list(CONTROLS) if serialiser == 0 else [f"{name}_s{serialiser}" for name in CONTROLS]


def window_decode(supply, placed, phases=PHASES, taps=None):
    """tx_phases on the bench phases, with the gates of the serialisers a deck leaves out.

    The placed serialisers hang on the route taps that taps lists (0 nearest
    the decoder, 8 farthest; by default the farthest ones) and get the nets
    of controls(0), controls(1) and so on. Each missing serialiser is a 3-fin
    NMOS on open_i, a 4-fin PMOS on shut_i and a 1-fin NMOS on idle at its
    own tap. Half of them sit on a low q and branch and the other half on a
    high one, as the data would leave them on average.
    """
    taps = list(range(SERIALISERS - placed, SERIALISERS)) if taps is None else list(taps)
    if len(taps) != placed or len(set(taps)) != placed or not all(0 <= k < SERIALISERS for k in taps):
        raise ValueError(f"{placed} serialisers need as many different taps of 0 to {SERIALISERS - 1}")
    nets, lines, missing = [], [], 0
    for tap in range(SERIALISERS):
        if tap in taps:
            nets += controls(taps.index(tap))
            continue
        names = [f"{name}_t{tap}" for name in CONTROLS]
        nets += names
        side = "0" if missing % 2 == 0 else supply
        for i in range(4):
            lines.append(f"Nnopen{i}_t{tap} {side} {names[i]} {side} 0 nmos_slvt l=20n nfin=3")
            lines.append(f"Npshut{i}_t{tap} {side} {names[4 + i]} {side} {supply} pmos_slvt l=20n nfin=4")
        lines.append(f"Nnidle_t{tap} 0 {names[8]} 0 0 nmos_lvt l=20n nfin=1")
        missing += 1
    return [f"xphases {' '.join(phases)} {' '.join(nets)} {supply} 0 tx_phases"] + lines


def phase_sources(cycles=None):
    """2 GHz phases behind 25 ohm with 20 ps edges.

    ck180 and ck270 start high, so the serialisers sit in window 3 with their
    relaunch latches open at the operating point. With cycles the phases
    stop low after that many ck0 edges, each finishing its last high pulse.
    """
    lines = []
    for k, name in enumerate(PHASES):
        start = T0 + (k % 2) * CK_PERIOD / 4 - EDGE / 2
        low, high = ("0", "{vdd}") if k < 2 else ("{vdd}", "0")
        if cycles is None:
            wave = (f"pulse({low} {high} {start * 1e12:.3f}p {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p "
                    f"{(CK_PERIOD / 2 - EDGE) * 1e12:.0f}p {CK_PERIOD * 1e12:.0f}p)")
        else:
            # rising edges of this phase, the inverted ones half a cycle after their partner
            first = T0 + (k % 2) * CK_PERIOD / 4 + (CK_PERIOD / 2 if k >= 2 else 0.0)
            points = [(0.0, 1 if k >= 2 else 0)]
            if k >= 2:
                points += [(T0 + (k % 2) * CK_PERIOD / 4 - EDGE / 2, 1), (T0 + (k % 2) * CK_PERIOD / 4 + EDGE / 2, 0)]
            for n in range(cycles):
                rise = first + n * CK_PERIOD
                fall = rise + CK_PERIOD / 2
                points += [(rise - EDGE / 2, 0), (rise + EDGE / 2, 1), (fall - EDGE / 2, 1), (fall + EDGE / 2, 0)]
            wave = "pwl(" + " ".join(f"{t * 1e12:.3f}p " + ("{vdd}" if v else "0") for t, v in points) + ")"
        lines.append(f"v{name} {name}_src 0 {wave}")
        lines.append(f"r{name} {name}_src {name} 25")
    return lines


def pwl(changes, vdd):
    """PWL text of a logic input: (time, bit) pairs, the first from time 0."""
    points = [(0.0, changes[0][1])]
    for (t, bit), (_, previous) in zip(changes[1:], changes[:-1]):
        if bit != previous:
            points.append((t - EDGE / 2, previous))
            points.append((t + EDGE / 2, bit))
    return " ".join(f"{t * 1e12:.3f}p {b * vdd:.4g}" for t, b in points)


def linear_threshold(gate, current, drain):
    """Threshold of a device from a gate sweep at a small drain voltage, in V.

    gate and current are the gate-to-source voltage and drain current in
    magnitudes, drain the magnitude of the drain voltage. The tangent at the
    largest transconductance is extended to zero current, and half the drain
    voltage is taken off.
    """
    gate, current = np.asarray(gate, dtype=float), np.asarray(current, dtype=float)
    if not 0 < drain < 0.2:
        raise WaveError("drain voltage must be small and positive")
    if gate.ndim != 1 or gate.shape != current.shape:
        raise WaveError("gate and current must be equal 1-D arrays")
    order = np.argsort(gate)
    gate, current = checked(gate[order], current[order])
    slope = np.gradient(current, gate)
    k = int(np.argmax(slope))
    if slope[k] <= 0 or k in (0, gate.size - 1):
        raise WaveError("no transconductance peak inside the sweep")
    return float(gate[k] - current[k] / slope[k] - drain / 2)


GATE_PAIRS = [("n", "n"), ("n", "p"), ("p", "n"), ("p", "p")]


def conduction_gaps(t, opens, shuts, vdd, nmos_threshold, pmos_threshold, start=0.0, near=60e-12):
    """Time from a window's gate stopping to the next window's gate starting to conduct, in s.

    The NMOS of window i conducts while open_i is above nmos_threshold and its
    PMOS while shut_i is below vdd - pmos_threshold. Returns the gaps of each
    pair in GATE_PAIRS, keyed by (gate of window i, gate of window i + 1).
    Below zero both gates conduct and the two branches fight on q.
    """
    if len(opens) != 4 or len(shuts) != 4:
        raise WaveError("need four open and four shut waveforms")
    if not (0 < nmos_threshold < vdd and 0 < pmos_threshold < vdd):
        raise WaveError("thresholds must lie between 0 and the supply")
    level = {"n": nmos_threshold, "p": vdd - pmos_threshold}
    wave = {"n": opens, "p": shuts}
    # NMOS stops on a falling open, PMOS on a rising shut
    stops_rising = {"n": False, "p": True}
    gaps = {}
    for off, on in GATE_PAIRS:
        found = []
        for i in range(4):
            ends = crossings(t, wave[off][i], level[off], rising=stops_rising[off])
            starts = crossings(t, wave[on][(i + 1) % 4], level[on], rising=not stops_rising[on])
            for end in ends[ends > start]:
                close = starts[np.abs(starts - end) < near]
                if close.size:
                    found.append(float(close[np.argmin(np.abs(close - end))] - end))
        if len(found) < 4:
            raise WaveError(f"too few window changes to time on the {off}{on} pair")
        gaps[(off, on)] = np.array(found)
    return gaps
