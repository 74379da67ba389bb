"""Strobe path: sampling instants of both ADC clocks for every delay, skew and trim code.

The strobe leaves with the ck0 edges of the transmitter (rising at k * PERIOD
in model time) and reaches dqs_rx through the channel copy, DELAY later. The
even clock rises delay[code] after each rising mean crossing at dqs_rx and
the odd clock follows it by odd_offset[skew]; the receiver trim moves both.
Delay codes are measured on every coarse tap and every fine step, and a code
is the sum of its coarse and fine parts, checked on two further codes. Each
clock carries the lane's loads, seven comparators and seven capture flip-flop
clock pins, whose load is measured at the corner first.
"""

import math

import numpy as np

from eldwell import spice
from eldwell import strobe as sweep
from eldwell import waves

from . import corner as setup

PERIOD = 250e-12
CODES = 128
FINE = 8
SKEWS = 8
TRIMS = 16
SKEW = 4
TRIM = 8
EDGE = 20e-12
SETTLE = 1.5e-9
CODE_PERIODS = 2
RC_OHMS = 25.0
PAD = 200e-15
TRIM_POINTS = (4, 12)
# the channel leaves the fifth harmonic of the strobe at about a millivolt
HARMONICS = 5
CHECKS = (127, 63)
FLOP = "DFFHQNx1_ASAP7_75t_R"
FLOPS = 7
COMPARATORS = 7
# a comparator as the ADC leaves it with a quiet input: input above its tap, cal and trim low
COMPARATOR_LOAD = ["vclockpin_in clockpin_in 0 {0.26*vdd}", "vclockpin_ref clockpin_ref 0 {0.24*vdd}",
                   "xclockpin clockpin_in clockpin_ref clockpin 0 0 0 0 0 0 0 0 0 clockpin_q clockpin_qb "
                   "vdd 0 strongarm"]
# the clock-pin deck clocks as ck0 does in the lane, and reads its third rising edge
PIN_CLOCK = "pulse(0 {vdd} 400p 20p 20p 230p 500p)"
PIN_EDGE = 1400e-12
PIN_WINDOW = (-10e-12, 100e-12)


class StrobeError(setup.CharacterisationError):
    pass


def pad_waveform(channel_params, vdd, step=1e-12):
    """One period of the strobe at dqs_rx in steady state, and its channel delay.

    The strobe is a square wave of vdd behind the driver's impedance, rising
    at 0. The delay is that of the rising mean crossing, taken in the period
    where the channel's step response crosses half.
    """
    time = np.asarray(channel_params["time"])
    response = np.asarray(channel_params["strobe"])
    if time.shape != response.shape or time.size < 2:
        raise StrobeError("channel params hold no strobe response")
    grid = np.arange(int(round(PERIOD / step))) * step
    wave = np.zeros_like(grid)
    for k in range(int((time[-1] - time[0]) / PERIOD) + 2):
        for shift, sign in ((-k * PERIOD, 1.0), (-k * PERIOD + PERIOD / 2, -1.0)):
            wave += sign * np.interp(grid - shift, time, response, left=0.0, right=response[-1])
    wave *= vdd * channel_params["gain"]
    mean = float(wave.mean())
    cross = waves.crossings(np.append(grid, PERIOD), np.append(wave, wave[0]), mean, True)
    if cross.size != 1:
        raise StrobeError(f"strobe at the pad crosses its mean {cross.size} times rising")
    half = float(time[np.argmax(response >= 0.5)])
    delay = cross[0] + PERIOD * round((half - cross[0]) / PERIOD)
    return grid, wave, mean, delay


def harmonics(grid, wave, cfactor, count=HARMONICS):
    """Mean and the first harmonics (amplitude, phase in degrees) of the pad's waveform,
    taken back through the 25 ohm and the pad capacitance to the source."""
    spectrum = np.fft.rfft(wave) / len(wave)
    out = []
    for k in range(1, count + 1):
        frequency = k / PERIOD
        value = 2 * spectrum[k] * (1 + 2j * np.pi * frequency * RC_OHMS * PAD * cfactor)
        # sin(w t + phase) has the spectrum -j exp(j phase) / 2
        out.append((float(abs(value)), float(np.degrees(np.angle(value * 1j)))))
    return float(spectrum[0].real), out


def sources(mean, parts):
    """Series sine sources, one a harmonic, from strobe_source down to ground."""
    lines, top = [], "strobe_source"
    for k, (amplitude, phase) in enumerate(parts, 1):
        bottom = "0" if k == len(parts) else f"strobe_h{k}"
        offset = mean if k == 1 else 0.0
        lines.append(f"Vstrobe{k} {top} {bottom} sin({offset:.5f} {amplitude:.5f} "
                     f"{k / PERIOD:.6g} 0 0 {phase:.3f})")
        top = bottom
    return "\n".join(lines)


def schedule():
    """Settings held in turn: (code, skew, trim, periods).

    A delay code is read on the second even edge after it changes. Where the
    coarse part falls, the first edge at the new code can land inside the
    high phase of the last one at the old code and merge with it, so such a
    code is held a period longer.
    """
    steps = [(0, SKEW, TRIM, int(SETTLE / PERIOD) + 4)]
    for code in [FINE * c for c in range(1, CODES // FINE)] + list(range(1, FINE)) + list(CHECKS):
        falls = code // FINE < steps[-1][0] // FINE
        steps.append((code, SKEW, TRIM, CODE_PERIODS + int(falls)))
    steps += [(0, s, TRIM, 2) for s in range(SKEWS)]
    steps += [(0, SKEW, t, 12) for t in TRIM_POINTS]
    return steps


def code_sources(steps, start):
    """PWL sources for the code, skew and trim bits, each change at a window start."""
    lines = []
    for field, width, index in (("code", 7, 0), ("skew", 3, 1), ("trim", 4, 2)):
        for bit in range(width):
            level = setup.bits(steps[0][index], width)[bit]
            points = [f"0 {{{level}*vdd}}"]
            for at, step in zip(start[1:], steps[1:]):
                new = setup.bits(step[index], width)[bit]
                if new != level:
                    points.append(f"{(at - EDGE / 2) * 1e12:.1f}p {{{level}*vdd}}")
                    points.append(f"{(at + EDGE / 2) * 1e12:.1f}p {{{new}*vdd}}")
                    level = new
            lines.append(f"V{field}{bit} {field}{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def clock_pin_lines(source, edge=PIN_EDGE, load=None):
    """A capture flip-flop hung on the clock at source through 25 ohm and a meter,
    and the control lines that echo its clock-pin load as clock_pin.

    The load is the charge drawn into the pin from the start of the rising edge
    at edge until the pin crosses half the supply, over half the supply. We
    stop at the crossing because the pin's own inverter switches after it and
    draws more charge then, which does not slow the crossing. A capacitor of
    the whole edge's charge over vdd (0.47 fF at tt) put ck_even 0.8 ps later
    than seven kit flip-flops did in a transistor run of the strobe path.
    """
    start, end = (edge + x for x in PIN_WINDOW)
    circuit = [f"rclockpin {source} clockpin_drive 25",
               "vclockpin clockpin_drive clockpin 0"]
    circuit += load or [f"xclockpin 0 vdd clockpin 0 clockpin_qn {FLOP}"]
    control = [f"meas tran clockpin_supply find v(vdd) at={edge * 1e12:.0f}p",
               "let clockpin_half = clockpin_supply / 2",
               f"meas tran clockpin_middle when v(clockpin)=$&clockpin_half rise=1 "
               f"from={start * 1e12:.0f}p to={end * 1e12:.0f}p",
               f"meas tran clockpin_charge integ i(vclockpin) from={start * 1e12:.0f}p to=$&clockpin_middle",
               "let clock_pin = clockpin_charge / clockpin_half",
               "echo clock_pin = $&clock_pin"]
    return circuit, control


def clock_pin_deck(header, cells, edge=PIN_EDGE, load=None):
    circuit, control = clock_pin_lines("clock", edge, load)
    # the supply ramps from zero, as in the lane's flip-flop deck
    lines = ["* capture flip-flop clock pin", header, cells,
             "vsupply vdd 0 pwl(0 0 200p {vdd})",
             f"vclock clock 0 {PIN_CLOCK}"] + circuit
    lines += [".control", f"tran 0.5p {(edge + 200e-12) * 1e12:.0f}p 0 2p uic"] + control
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def clock_pin(figures):
    """The clock-pin load that a run echoed, in farads."""
    value = figures.get("clock_pin")
    if value is None or not math.isfinite(value) or not 0.05e-15 < value < 5e-15:
        raise StrobeError(f"capture flip-flop clock pin reads {value}")
    return value


def flop_clock_pin(run):
    deck_text = clock_pin_deck(f".include {run.header}", spice.kit_cells([FLOP]))
    return clock_pin(spice.figures(setup.run(deck_text, run.folder / "strobe", "clock_pin")))


def comparator_clock_pin(run):
    """A strongarm's clock-pin load, read as the flip-flop's is."""
    deck_text = clock_pin_deck(f".include {run.header}", f".include {run.netlist}", load=COMPARATOR_LOAD)
    return clock_pin(spice.figures(setup.run(deck_text, run.folder / "strobe", "comparator_pin")))


def deck(run, channel_params, vdd, cfactor, flop_pin, comparator_pin, steps=None):
    grid, wave, mean, _ = pad_waveform(channel_params, vdd)
    steps, start = windows(steps)
    # one period past the last window, so that its last even edge has an odd one after it
    stop = start[-1] + PERIOD
    average, parts = harmonics(grid, wave, cfactor)
    text = setup.fill(setup.template("char_strobe"), header=run.header, netlist=run.netlist,
                      mean=f"{mean:.5f}", codes=code_sources(steps, start),
                      strobe=sources(average, parts), stop=f"{stop * 1e12:.0f}p",
                      clock_pins=f"{FLOPS * flop_pin + COMPARATORS * comparator_pin:.4g}",
                      wire=f"{spice.CWIRE:.4g}")
    return text, steps, start


def parts():
    """The schedule cut into two runs that go side by side, each from its own settling window:
    the delay codes, then the skew and trim codes."""
    steps = schedule()
    end = len(steps) - SKEWS - len(TRIM_POINTS)
    return [steps[:end], steps[:1] + steps[end:]]


def characterise(run, channel_params, vdd, cfactor, pool=None):
    """The strobe path in two runs; pool, an executor, takes the second beside the first."""
    flop_pin = flop_clock_pin(run)
    comparator_pin = comparator_clock_pin(run)

    def play(index, steps):
        text, steps, start = deck(run, channel_params, vdd, cfactor, flop_pin, comparator_pin, steps)
        folder = run.folder / "strobe" / f"part_{index}"
        setup.run(text, folder, "char_strobe")
        data = waves.read_wrdata(folder / "strobe.txt", ["v(dqs_rx)", "v(strobe)", "v(strobe_late)",
                                                         "v(ck_even)", "v(ck_odd)"])
        return data, steps, start

    first, second = parts()
    later = pool.submit(play, 1, second) if pool else None
    played = [play(0, first), later.result() if later else play(1, second)]
    _, _, _, delay = pad_waveform(channel_params, vdd)
    return dict(measure_runs(played, vdd, delay), flop_clock_pin=flop_pin,
                comparator_clock_pin=comparator_pin)


def read_run(data, steps, start, vdd):
    """Crossings of one run, and the even phase and odd offset that each window ends with."""
    t = data["time"]
    half = vdd / 2
    # the pad's mean over whole periods of the first window, on an even grid
    grid = np.arange(start[1] - 4 * PERIOD, start[1], 0.25e-12)
    mean = float(np.mean(np.interp(grid, t, data["v(dqs_rx)"])))
    edges = {"pad": waves.crossings(t, data["v(dqs_rx)"], mean, True),
             "even": waves.crossings(t, data["v(ck_even)"], half, True),
             "even_fall": waves.crossings(t, data["v(ck_even)"], half, False),
             "odd": waves.crossings(t, data["v(ck_odd)"], half, True),
             "odd_fall": waves.crossings(t, data["v(ck_odd)"], half, False)}
    readings = []
    for k, step in enumerate(steps):
        edge = sweep.last_edge(edges["even"], start[k], start[k + 1] - 10e-12)
        readings.append((sweep.phase(edges["pad"], edge),
                         odd_after(edges["even"], edges["odd"], start[k], start[k + 1], k)))
    return edges, readings


def measure(data, steps, start, vdd, channel_delay):
    return measure_runs([(data, steps, start)], vdd, channel_delay)


def measure_runs(runs, vdd, channel_delay):
    """As measure, over runs (data, steps, start) that each begin with the settling
    window and together hold the schedule in order.

    The first run gives the insertion delay and duty cycle. A trim shift is
    taken against the settling window of its own run.
    """
    if not runs:
        raise StrobeError("no strobe run to measure")
    steps, readings, own_start = [], [], []
    for index, (data, run_steps, start) in enumerate(runs):
        if run_steps[0] != runs[0][1][0]:
            raise StrobeError(f"strobe run {index} does not begin with the settling window")
        edges, run_readings = read_run(data, run_steps, start, vdd)
        if index == 0:
            first, first_data, first_start = edges, data, start
        skip = 1 if index else 0
        steps += run_steps[skip:]
        readings += run_readings[skip:]
        own_start += [run_readings[0][0]] * (len(run_steps) - skip)
    if steps != schedule():
        raise StrobeError("strobe runs do not hold the whole schedule")
    pad, even, odd = first["pad"], first["even"], first["odd"]
    start = first_start

    phases = np.array([r[0] for r in readings])
    chain = [pad] + [waves.crossings(first_data["time"], first_data[f"v({node})"], vdd / 2, True)
                     for node in ("strobe", "strobe_late")] + [even]
    insertion = sweep.insertion_delay(chain, sweep.last_edge(even, start[0], start[1] - 10e-12))
    if abs(insertion - phases[0]) % PERIOD > 1e-12 and abs(abs(insertion - phases[0]) - PERIOD) > 1e-12:
        raise StrobeError("insertion delay and phase of the first code disagree")
    delays = {0: insertion}
    sweep_end = len(steps) - SKEWS - len(TRIM_POINTS)
    for k, (code, skew, trim, _) in enumerate(steps[1:sweep_end], 1):
        coarse, fine = divmod(code, FINE)
        if coarse and fine:
            guess = delays[FINE * coarse] + delays[fine] - delays[0]
        elif coarse:
            guess = delays[FINE * (coarse - 1)]
        else:
            guess = delays[0]
        delays[code] = phases[k] + PERIOD * round((guess - phases[k]) / PERIOD)

    coarse = np.array([delays[FINE * c] for c in range(CODES // FINE)])
    fine = np.array([delays[f] - delays[0] for f in range(FINE)])
    table = (coarse[:, None] + fine[None, :]).ravel()
    check = max(abs(table[c] - delays[c]) for c in CHECKS)

    skews = [readings[k][1] for k, s in enumerate(steps) if s[2] == TRIM and s[0] == 0
             and k >= len(steps) - SKEWS - len(TRIM_POINTS)]
    if len(skews) != SKEWS:
        raise StrobeError("skew windows not found")
    trims = {TRIM: (0.0, readings[0][1])}
    for k, s in enumerate(steps):
        if s[2] != TRIM:
            trims[s[2]] = (wrapped(phases[k] - own_start[k]), readings[k][1])
    window = (start[0] + SETTLE, start[1])
    return {
        "delays": table.tolist(),
        "additivity_error": float(check),
        "insertion": float(insertion),
        "channel_delay": float(channel_delay),
        "odd_offset": [float(x) for x in skews],
        "trim_codes": sorted(trims),
        "trim_even_shift": [float(trims[k][0]) for k in sorted(trims)],
        "trim_odd_offset": [float(trims[k][1]) for k in sorted(trims)],
        "duty_even": sweep.duty(even, first["even_fall"], *window),
        "duty_odd": sweep.duty(odd, first["odd_fall"], *window),
    }


def odd_after(even, odd, start, end, window):
    """ck_odd after ck_even, from the last pair of the window that ends before the window does.

    The pair of the window's last even edge can end after the next window's
    codes have arrived, which at ff read the next skew code.
    """
    for edge in even[(even >= start) & (even < end - 10e-12)][::-1]:
        later = odd[odd > edge]
        if later.size and later[0] < end - 10e-12:
            return float(later[0] - edge)
    raise StrobeError(f"no ck_even and ck_odd pair inside window {window}")


def wrapped(shift):
    """A time shift brought within half a period of zero."""
    return float((shift + PERIOD / 2) % PERIOD - PERIOD / 2)


def windows(steps=None):
    """Settings of a characterisation run (the whole schedule by default) and the start
    of each one's window."""
    steps = schedule() if steps is None else steps
    start = np.concatenate([[0.0], np.cumsum([s[3] for s in steps]) * PERIOD])
    # changes land a quarter period after a rising source crossing, well clear of the edges read
    start[1:] += PERIOD / 4
    return steps, start


def trim_effect(codes, values, trim):
    """Piecewise linear in the trim code, extended along the end segments."""
    if not 0 <= int(trim) < TRIMS:
        raise StrobeError(f"strobe trim {trim} outside 0 to {TRIMS - 1}")
    codes, values = np.asarray(codes, dtype=float), np.asarray(values, dtype=float)
    k = int(np.clip(np.searchsorted(codes, trim) - 1, 0, len(codes) - 2))
    slope = (values[k + 1] - values[k]) / (codes[k + 1] - codes[k])
    return float(values[k] + slope * (trim - codes[k]))


def even_time(params, cycle, code, trim=TRIM):
    """Rising ck_even of strobe cycle `cycle`, in model time."""
    if not 0 <= int(code) < CODES:
        raise StrobeError(f"delay code {code} outside 0 to {CODES - 1}")
    shift = trim_effect(params["trim_codes"], params["trim_even_shift"], trim)
    return cycle * PERIOD + params["channel_delay"] + params["delays"][int(code)] + shift


def odd_offset(params, skew, trim=TRIM):
    if not 0 <= int(skew) < SKEWS:
        raise StrobeError(f"skew {skew} outside 0 to {SKEWS - 1}")
    base = trim_effect(params["trim_codes"], params["trim_odd_offset"], trim)
    nominal = trim_effect(params["trim_codes"], params["trim_odd_offset"], TRIM)
    return float(params["odd_offset"][int(skew)] + base - nominal)
