#!/usr/bin/env python3
"""strongarm bench: settling at the ladder's end taps, aperture, fastest decision, trim range and step.

Run by signoff once per corner, or alone as `python benches/strongarm.py --corner ss`.
"""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from eldwell import comparator, spice, waves  # noqa: E402

CELLS = ["strongarm", "ref_ladder"]
FLOP = "DFFHQNx1_ASAP7_75t_R"
BUFFER = "BUFx4_ASAP7_75t_R"
CAPTURE = ROOT / "rtl" / "rx_capture.json"

PERIOD = 250e-12
EDGE = 20e-12
FIRST_EDGE = 100e-12
MAX_STEP = 2e-12
INPUT_EDGE = 10e-12

# The kit buffer stretches the high phase by 1 to 6 ps, so the source is high
# for 115 ps, which puts 116 to 121 ps at the comparator's clock pin.
SOURCE_HIGH = 115e-12

# Ladder codes that put T0 near 58 mV and T6 near 299 mV at 0.7 V
BASE = 2
SPAN = 2
LOW_TAP = 0
MID_TAP = 3
HIGH_TAP = 6

OVERDRIVE = 2e-3
OVERDRIVE_ABOVE = 0.3e-3
OVERDRIVE_BELOW = 0.6e-3
SETTLE_RUNS = 3
# q side of the SR latch inside the cell, ahead of the two inverters that drive q
LATCH = "latch"
# The kit's slow FinFETs carry less current cold than hot at this supply, so
# corner ss also settles at the cold end of the range.
COLD = 0.0
COLD_CORNER = "ss"
# At ss the end-tap thresholds at 0 C lay within 6 mV of those at 100 C (T6 at
# +127 moved most), and the halving pass resolves a window this wide at once.
COLD_WINDOW = 8e-3
# the taps settle under kickback for a few cycles after the start
SETTLE_WARM = 2
# large inputs span the ADC's whole range, 0 to 350 mV at 0.7 V
LARGE_LOW = 0.0
LARGE_HIGH = 0.5
STEP_AMPLITUDE = 10e-3
WARM_CYCLES = 1
LEVELS = 4
# Once every comparator in a run has its threshold bracketed, two inputs a pass
# reach the resolution in fewer decisions than four, and the decisions near the
# threshold are the slow ones to simulate.
NARROW_LEVELS = 2
SEARCH_PASSES = 10
# The first pass halves its way to the threshold: after each decision the
# input moves against q by a quarter, an eighth, ... of the window, so eight
# decisions narrow the widest window below RESOLUTION in one run.
HALVINGS = 8
GATE_RISE = 5e-12
GATE_FLAT = 10e-12
RESOLUTION = 0.4e-3
# decisions that disagree within this band count as the threshold's own width
TOLERANCE = 0.3e-3
APERTURE_RESOLUTION = 1e-12
CYCLES = 6

# Codes on the mid tap: both zeros, both ends, and every carry on the plus side. Both
# signs switch the same bank, so the minus side repeats the plus side's steps.
TRIM_CODES = ["+0", "-0", "+1", "+2", "+3", "+4", "+7", "+8", "+15", "+16", "+31", "+32", "+63", "+64",
              "+127", "-127"]
FULL = 127


class BenchError(RuntimeError):
    pass


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def trim_bits(code):
    magnitude = int(code[1:])
    return bits(magnitude, 7) + [1 if code[0] == "+" else 0]


def overdrive_corrections(overdrives, signs):
    """Input corrections that bring each cycle's overdrive to 2 mV, or None when all lie in the band.

    overdrives are input less threshold at each decision and signs the side
    each cycle was meant for (+1 or -1). The taps take a few cycles to settle
    under kickback, so the miss drifts from cycle to cycle and each cycle is
    corrected by its own.
    """
    overdrives = np.asarray(overdrives, dtype=float)
    signs = np.asarray(signs)
    if overdrives.ndim != 1 or overdrives.shape != signs.shape or overdrives.size == 0:
        raise BenchError("overdrives and signs must be equal, non-empty 1-D lists")
    if not np.all(np.isfinite(overdrives)) or not np.all(np.isin(signs, (-1, 1))):
        raise BenchError("overdrives must be finite and signs +1 or -1")
    excess = overdrives * signs - OVERDRIVE
    if excess.max() <= OVERDRIVE_ABOVE and excess.min() >= -OVERDRIVE_BELOW:
        return None
    return list(-excess * signs)


def beyond(window, under, growth):
    """Next search window when every decision fell on one side of window.

    The flip lies under the window when under is set (every decision came out
    high, or every step late) and above it otherwise. The new window joins the
    old one and is growth times as wide.
    """
    low, high = window
    width = high - low
    if not width > 0:
        raise BenchError(f"search window {window} is empty")
    return (low - growth * width, low) if under else (high, high + growth * width)


def cold_header(header, temperature=COLD):
    """The corner's header with the die at another temperature."""
    lines = header.splitlines()
    found = [k for k, line in enumerate(lines) if line.split()[:1] == [".temp"]]
    if len(found) != 1:
        raise BenchError(f"header has {len(found)} .temp lines, not one")
    lines[found[0]] = f".temp {temperature:g}"
    return "\n".join(lines) + "\n"


def pwl(points):
    return " ".join(f"{t * 1e12:.3f}p {v}" for t, v in points)


def stepped(times, values, edge=INPUT_EDGE):
    """PWL points holding values[k] from times[k] on."""
    points = [(0.0, values[0])]
    for at, previous, value in zip(times[1:], values[:-1], values[1:]):
        if value != previous:
            points += [(at - edge / 2, previous), (at + edge / 2, value)]
    return points


def staircase(low, high, count):
    """Inputs of one search pass: count levels from low to high, the ends first, and
    the first level repeated for the warm-up cycles."""
    levels = list(np.linspace(low, high, count))
    order = [levels[k] for k in (0, 3, 1, 2)] if count == 4 else levels
    return [order[0]] * WARM_CYCLES + order


def source_edge(phase, cycle):
    return FIRST_EDGE + (PERIOD / 2 if phase == "odd" else 0) + cycle * PERIOD + EDGE / 2


class Comparator:
    """One comparator under test: its tap, clock phase, trim code per cycle and
    input per cycle (volts from the tap's DC value). steps, when given, holds
    a second input level and its time after each source clock edge. halving,
    when given, holds the centre and width of a halving search, which then
    sets the input instead."""

    def __init__(self, name, tap, phase, codes, inputs, steps=None, cell="strongarm", halving=None):
        self.name, self.tap, self.phase = name, tap, phase
        self.codes, self.inputs, self.steps = codes, inputs, steps
        self.cell = cell
        self.halving = halving


def gate_points(phase, cycles):
    """Gate pulses after each measured decision but the last, pulse k 2**-(k + 2) V high.

    Each pulse ends just after the input change of the next cycle, when q of
    the decision before has long settled.
    """
    points = [(0.0, 0.0)]
    for k, cycle in enumerate(range(WARM_CYCLES, cycles - 1)):
        height = 2.0 ** -(k + 2)
        end = source_edge(phase, cycle + 1) - PERIOD / 4 + GATE_RISE
        start = end - 2 * GATE_RISE - GATE_FLAT
        points += [(start, 0.0), (start + GATE_RISE, height), (end - GATE_RISE, height), (end, 0.0)]
    return points


def deck(header, cells, kit, comparators, taps, cycles, saved):
    lines = ["* strongarm bench", header, kit, cells,
             "Vsupply vdd 0 {vdd}",
             "Vcomparators vcomp 0 {vdd}",
             "Vcal cal 0 0"]
    for phase in ("even", "odd"):
        delay = source_edge(phase, 0) - EDGE / 2
        width = SOURCE_HIGH - EDGE
        lines += [f"Vclock_{phase} clock_{phase} 0 pulse(0 {{vdd}} {delay * 1e12:.1f}p {EDGE * 1e12:.0f}p "
                  f"{EDGE * 1e12:.0f}p {width * 1e12:.1f}p {PERIOD * 1e12:.0f}p)",
                  f"Xbuffer_{phase} 0 vdd clock_{phase} clk_{phase} {BUFFER}",
                  f"Cwire_clk_{phase} clk_{phase} 0 {{cwire*cfactor}}"]
    lines += [f"Vbase{k} base{k} 0 {{{v}*vdd}}" for k, v in enumerate(bits(BASE, 4))]
    lines += [f"Vspan{k} span{k} 0 {{{v}*vdd}}" for k, v in enumerate(bits(SPAN, 4))]
    for phase in ("even", "odd"):
        if any(dut.halving and dut.phase == phase for dut in comparators):
            lines.append(f"Vgate_{phase} gate_{phase} 0 pwl({pwl(gate_points(phase, cycles))})")

    # a ladder of its own for each comparator, so that no other comparator's
    # decisions move its threshold between runs
    initial = []
    for j in range(len(comparators)):
        nodes = " ".join(f"l{j}t{k}" for k in range(7))
        lines.append(f"Xladder{j} {nodes} base0 base1 base2 base3 span0 span1 span2 span3 vdd 0 ref_ladder")
        lines += [f"Cwire_l{j}t{k} l{j}t{k} 0 {{cwire*cfactor}}" for k in range(7)]
        initial += [f"v(l{j}t{k})={v:.6f}" for k, v in enumerate(taps)]

    for index, dut in enumerate(comparators):
        n = dut.name
        dut.ref = f"l{index}t{dut.tap}"
        changes = [source_edge(dut.phase, k) - PERIOD / 4 for k in range(cycles)]
        levels = [taps[dut.tap] + x for x in dut.inputs]
        if dut.steps is None:
            points = stepped(changes, levels)
        else:
            points = [(0.0, levels[0])]
            for k, (level, (late, at)) in enumerate(zip(levels, dut.steps)):
                begin = changes[k]
                edge = source_edge(dut.phase, k) + at
                points += [(begin - INPUT_EDGE / 2, points[-1][1]), (begin + INPUT_EDGE / 2, level),
                           (edge - INPUT_EDGE / 2, level), (edge + INPUT_EDGE / 2, taps[dut.tap] + late)]
        if dut.halving is None:
            lines.append(f"Vin_{n} source_{n} 0 pwl({pwl(points)})")
        else:
            # a gate pulse of 1 V charges 1 pF by the window's width, against the sign of q
            centre, width = dut.halving
            lines += [f"Bstep_{n} 0 step_{n} i={1e-12 * width / (GATE_RISE + GATE_FLAT):.6g}"
                      f"*v(gate_{dut.phase})"
                      f"*tanh((2*v(q_{n})-v(vdd))/0.1)",
                      f"Cstep_{n} step_{n} 0 1p",
                      f"Rstep_{n} step_{n} 0 1g",
                      f"Bin_{n} source_{n} 0 v={taps[dut.tap] + centre:.6f}-v(step_{n})"]
        lines += [f"Rin_{n} source_{n} in_{n} 25",
                  f"Cpad_{n} in_{n} 0 200f"]
        for j in range(8):
            level = [trim_bits(code)[j] for code in dut.codes]
            points = stepped(changes, level)
            lines.append(f"Vtrim_{n}_{j} trim_{n}_{j} 0 pwl("
                         + " ".join(f"{t * 1e12:.3f}p {{{v}*vdd}}" for t, v in points) + ")")
        lines += [f"Vclk_{n} clk_{dut.phase} clk_{n} 0",
                  f"X{n} in_{n} {dut.ref} clk_{n} cal " + " ".join(f"trim_{n}_{j}" for j in range(8))
                  + f" q_{n} qb_{n} vcomp 0 {dut.cell}",
                  f"Xflop_{n} 0 vdd clk_{dut.phase} q_{n} qn_{n} {FLOP}",
                  f"Cwire_q_{n} q_{n} 0 {{cwire*cfactor}}",
                  f"Cwire_in_{n} in_{n} 0 {{cwire*cfactor}}"]
        saved += [f"v(in_{n})", f"v({dut.ref})", f"v(q_{n})", f"v(qb_{n})"]

    stop = source_edge("odd", cycles) + 60e-12
    saved = list(dict.fromkeys(["v(vdd)", "v(clk_even)", "v(clk_odd)"] + saved))
    lines += [".ic " + " ".join(initial),
              f".tran 1p {stop * 1e12:.0f}p 0 {MAX_STEP * 1e12:.0f}p uic",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "save " + " ".join(saved),
              "run",
              "wrdata waves.txt " + " ".join(saved),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", stop


class Bench:
    def __init__(self, header, cells, folder):
        self.header, self.cells, self.folder = header, cells, folder
        self.kit = spice.kit_cells([FLOP, BUFFER])
        self.runs = 0
        self.taps = self.ladder_taps()

    def ladder_taps(self):
        lines = ["* ladder taps", self.header, self.cells, "Vsupply vdd 0 {vdd}"]
        lines += [f"Vbase{k} base{k} 0 {{{v}*vdd}}" for k, v in enumerate(bits(BASE, 4))]
        lines += [f"Vspan{k} span{k} 0 {{{v}*vdd}}" for k, v in enumerate(bits(SPAN, 4))]
        lines += ["Xladder " + " ".join(f"t{k}" for k in range(7))
                  + " base0 base1 base2 base3 span0 span1 span2 span3 vdd 0 ref_ladder",
                  ".control", "op"]
        lines += [f"let tap{k} = v(t{k})" for k in range(7)] + [f"print tap{k}" for k in range(7)]
        lines += ["let supply = v(vdd)", "print supply", ".endc", ".end"]
        figures = spice.figures(spice.run("\n".join(lines) + "\n", self.folder / "ladder", "ladder"))
        taps = [figures.get(f"tap{k}") for k in range(7)]
        self.vdd = figures.get("supply")
        if self.vdd is None or not 0.5 < self.vdd < 1.0:
            raise BenchError(f"supply not read: {self.vdd}")
        if any(v is None for v in taps) or not all(0 < a < b for a, b in zip(taps[:-1], taps[1:])):
            raise BenchError(f"ladder taps not read in order: {taps}")
        return taps

    def simulate(self, name, comparators, cycles, saved=()):
        self.runs += 1
        text, stop = deck(self.header, self.cells, self.kit, comparators, self.taps, cycles, list(saved))
        folder = self.folder / f"{self.runs:02d}_{name}"
        spice.run(text, folder, name)
        result = waves.read_wrdata(folder / "waves.txt")
        if result["time"][-1] < stop - 1e-12:
            raise BenchError(f"{name}: simulation stopped at {result['time'][-1]:.4g} s")
        vdd = float(np.median(result["v(vdd)"]))
        clocks = {}
        for phase in ("even", "odd"):
            cycles_found = comparator.clock_cycles(result["time"], result[f"v(clk_{phase})"], vdd,
                                                   after=source_edge(phase, 0) - EDGE)
            if len(cycles_found) < cycles:
                raise BenchError(f"{name}: {len(cycles_found)} {phase} clock cycles of {cycles}")
            clocks[phase] = cycles_found[:cycles]
        return result, vdd, clocks

    def readings(self, result, vdd, clocks, dut):
        """Per cycle: rise, fall, input less reference at the rise, and the decision."""
        t = result["time"]
        out = []
        for rise, fall in clocks[dut.phase]:
            end = rise + 0.95 * PERIOD
            if end > t[-1]:
                raise BenchError(f"{dut.name}: waveform ends before the decision of {rise:.4g} s is read")
            difference = (comparator.level_at(t, result[f"v(in_{dut.name})"], rise)
                          - comparator.level_at(t, result[f"v({dut.ref})"], rise))
            shift = comparator.level_at(t, result[f"v({dut.ref})"], rise) - self.taps[dut.tap]
            out.append(dict(rise=rise, fall=fall, end=end, difference=difference, shift=shift,
                            bit=comparator.bit(t, result[f"v(q_{dut.name})"], end, vdd)))
        return out

    def thresholds(self, cases, windows, cells=None):
        """Thresholds (input less reference) of comparators with fixed codes, by staircase search.

        cases: list of (name, tap, phase, code); windows: name -> (low, high)
        in volts from the tap. The first pass halves its way through the
        window. Each later pass places LEVELS inputs across the window, or
        NARROW_LEVELS once every window left is a bracket, and narrows it to
        the bracket found so far.
        """
        seen = {name: ([], []) for name, *_ in cases}
        shift = {name: 0.0 for name, *_ in cases}
        found, bracketed = {}, set()
        for search in range(SEARCH_PASSES):
            if len(found) == len(cases):
                break
            active = [case for case in cases if case[0] not in found]
            if search == 0:
                count = HALVINGS
            elif all(name in bracketed for name, *_ in active):
                count = NARROW_LEVELS
            else:
                count = LEVELS
            comparators = []
            for name, tap, phase, code in active:
                low, high = windows[name]
                if search == 0:
                    inputs = [(low + high) / 2] * (WARM_CYCLES + count)
                    halving = ((low + high) / 2, high - low)
                else:
                    inputs, halving = staircase(low, high, count), None
                comparators.append(Comparator(name, tap, phase, [code] * len(inputs), inputs,
                                              cell=(cells or {}).get(name, "strongarm"),
                                              halving=halving))
            result, vdd, clocks = self.simulate(f"search{search}", comparators, WARM_CYCLES + count)
            for dut in comparators:
                read = self.readings(result, vdd, clocks, dut)[WARM_CYCLES:]
                seen[dut.name][0].extend(r["difference"] for r in read)
                seen[dut.name][1].extend(r["bit"] for r in read)
                shift[dut.name] = float(np.mean([r["shift"] for r in read]))
                below, above = comparator.threshold(*seen[dut.name], tolerance=TOLERANCE)
                if below is None or above is None:
                    windows[dut.name] = beyond(windows[dut.name], below is None, 2)
                elif above - below <= RESOLUTION:
                    found[dut.name] = ((below + above) / 2, above - below, shift[dut.name])
                else:
                    # inputs are set from the tap's DC value, which kickback moves by shift
                    bracketed.add(dut.name)
                    pitch = (above - below) / (NARROW_LEVELS + 1)
                    windows[dut.name] = (below + pitch + shift[dut.name], above - pitch + shift[dut.name])
        missing = [name for name, *_ in cases if name not in found]
        if missing:
            raise BenchError(f"no threshold within {SEARCH_PASSES} passes for {missing}")
        return found

    def settling(self, cases, found):
        """Worst margin from the latch settled to clock fall, with 2 mV either side of each threshold.

        The tap's kickback shift in this run differs a little from the search,
        so a run whose overdrive lies above 2 mV or too far below it is repeated
        with each cycle's input corrected by its miss. Less overdrive only slows
        the decision, so the band is lopsided. Also returns the latest settled q,
        which the capture flip-flop sees.
        """
        count = SETTLE_WARM + CYCLES
        correction = {name: [0.0] * count for name, *_ in cases}
        for attempt in range(SETTLE_RUNS):
            comparators = []
            for name, tap, phase, code in cases:
                centre, _, shift = found[name]
                inputs = [centre + shift + (OVERDRIVE if k % 2 else -OVERDRIVE) + correction[name][k]
                          for k in range(count)]
                comparators.append(Comparator(name, tap, phase, [code] * len(inputs), inputs))
            result, vdd, clocks = self.simulate(f"settle{attempt}", comparators, count,
                                                saved=[f"v(x{dut.name}.{LATCH})" for dut in comparators])
            missed = False
            readings = {}
            for dut in comparators:
                centre = found[dut.name][0]
                read = self.readings(result, vdd, clocks, dut)[SETTLE_WARM:]
                readings[dut.name] = read
                signs = [1 if (k + SETTLE_WARM) % 2 else -1 for k in range(len(read))]
                change = overdrive_corrections([r["difference"] - centre for r in read], signs)
                if change is not None:
                    for k, value in enumerate(change):
                        correction[dut.name][k + SETTLE_WARM] += value
                    missed = True
            if not missed:
                break
        else:
            raise BenchError(f"overdrive not within {OVERDRIVE_BELOW * 1e3:.1f} mV below and "
                             f"{OVERDRIVE_ABOVE * 1e3:.1f} mV above 2 mV after {SETTLE_RUNS} runs")

        t = result["time"]
        margins, latest = {}, 0.0
        self.overdrives = []
        for dut in comparators:
            centre = found[dut.name][0]
            for r in readings[dut.name]:
                self.overdrives.append(abs(r["difference"] - centre))
                expected = 1 if r["difference"] > centre else 0
                held = comparator.settle_time(t, result[f"v(x{dut.name}.{LATCH})"], r["rise"], r["end"],
                                              expected, vdd)
                settled = comparator.settle_time(t, result[f"v(q_{dut.name})"], r["rise"], r["end"],
                                                 expected, vdd)
                margins[dut.name] = min(margins.get(dut.name, np.inf), r["fall"] - held)
                latest = max(latest, settled - r["rise"])
        return margins, latest, result, vdd, clocks

    def fastest(self):
        """Earliest change of q or qb after the clock edge, with large inputs of both signs, trim 0."""
        comparators = []
        for tap, phase in ((LOW_TAP, "even"), (MID_TAP, "odd"), (HIGH_TAP, "even")):
            inputs = [(LARGE_HIGH * self.vdd if k % 2 else LARGE_LOW * self.vdd) - self.taps[tap]
                      for k in range(WARM_CYCLES + CYCLES)]
            comparators.append(Comparator(f"fast{tap}", tap, phase, ["+0"] * len(inputs), inputs))
        result, vdd, clocks = self.simulate("fastest", comparators, WARM_CYCLES + CYCLES,
                                            saved=["i(vcomparators)"] + [f"i(vclk_fast{LOW_TAP})"])
        return result, vdd, clocks, comparators

    def aperture(self, centre, shift):
        """Step time after the clock edge at which a step of +-10 mV through the threshold is sampled."""
        windows = {"rise": (-30e-12, 90e-12), "fall": (-30e-12, 90e-12)}
        seen = {key: ([], []) for key in windows}
        lag = {key: 0.0 for key in windows}
        found, bracketed = {}, set()
        for search in range(SEARCH_PASSES):
            active = [key for key in windows if key not in found]
            count = NARROW_LEVELS if all(key in bracketed for key in active) else LEVELS
            comparators = []
            for key, phase in (("rise", "even"), ("fall", "odd")):
                if key in found:
                    continue
                low, high = max(windows[key][0], -PERIOD / 5), min(windows[key][1], PERIOD * 0.45)
                if high <= low:
                    raise BenchError(f"aperture {key} outside the clock's high phase")
                offsets = staircase(low, high, count)
                sign = 1 if key == "rise" else -1
                before = centre + shift - sign * STEP_AMPLITUDE
                after = centre + shift + sign * STEP_AMPLITUDE
                dut = Comparator(f"aperture_{key}", MID_TAP, phase, ["+0"] * len(offsets),
                                 [before] * len(offsets), steps=[(after, at) for at in offsets])
                comparators.append(dut)
            if not comparators:
                break
            result, vdd, clocks = self.simulate(f"aperture{search}", comparators, WARM_CYCLES + count)
            t = result["time"]
            for dut in comparators:
                key = dut.name.split("_")[1]
                read = self.readings(result, vdd, clocks, dut)[WARM_CYCLES:]
                difference = (result[f"v(in_{dut.name})"] - result[f"v({dut.ref})"]) - centre
                steps = waves.crossings(t, difference, 0.0, rising=(key == "rise"))
                lags = []
                for r, (_, nominal) in zip(read, dut.steps[WARM_CYCLES:]):
                    inside = steps[(steps > r["rise"] - PERIOD / 4) & (steps < r["rise"] + PERIOD / 2)]
                    if len(inside) != 1:
                        raise BenchError(f"{dut.name}: {len(inside)} input steps near {r['rise']:.4g} s")
                    seen[key][0].append(inside[0] - r["rise"])
                    seen[key][1].append(r["bit"])
                    lags.append(inside[0] - r["rise"] - nominal)
                lag[key] = float(np.mean(lags))
                before, after = comparator.aperture(*seen[key], rising=(key == "rise"))
                if before is None or after is None:
                    windows[key] = beyond(windows[key], before is None, 1)
                elif after - before <= APERTURE_RESOLUTION:
                    found[key] = (before + after) / 2
                else:
                    # steps are placed from the source clock, which the kit buffer delays by lag
                    bracketed.add(key)
                    pitch = (after - before) / (NARROW_LEVELS + 1)
                    windows[key] = (before + pitch - lag[key], after - pitch - lag[key])
        if len(found) < 2:
            raise BenchError(f"no aperture within {SEARCH_PASSES} passes")
        return found


def case_name(tap, code):
    return f"t{tap}_{'plus' if code[0] == '+' else 'minus'}{code[1:]}"


def prior(code):
    """Search window for a code's threshold, from about 0.55 mV a code.

    The ss run of the wider prior read 0.5 to 0.9 mV a code and the end taps
    up to 17 mV from the mid tap at -127, inside this window. A threshold
    outside it widens the search by one pass.
    """
    signed = int(code[1:]) * (1 if code[0] == "+" else -1)
    spread = 8e-3 + abs(signed) * 0.175e-3
    return signed * 0.55e-3 - spread, signed * 0.55e-3 + spread


def aperture_delay(header, cells, folder):
    """Aperture delay at the corner of header, the mean of both clock phases, in s."""
    bench = Bench(header, cells, Path(folder))
    name = case_name(MID_TAP, "+0")
    found = bench.thresholds([(name, MID_TAP, "even", "+0")], {name: prior("+0")})
    centre, _, shift = found[name]
    apertures = bench.aperture(centre, shift)
    return (apertures["rise"] + apertures["fall"]) / 2


def end_cases():
    """Threshold cases at both end taps with the trim at both ends."""
    ends = []
    for tap in (LOW_TAP, HIGH_TAP):
        ends += [(case_name(tap, f"+{FULL}"), tap, "even", f"+{FULL}"),
                 (case_name(tap, f"-{FULL}"), tap, "odd", f"-{FULL}")]
    return ends


def cold_settling(cold, ends, found):
    """Settle margins at the end taps with the die cold.

    The thresholds move a few mV with temperature, so each search starts from
    a narrow window around the hot threshold.
    """
    windows = {name: (found[name][0] - COLD_WINDOW, found[name][0] + COLD_WINDOW) for name, *_ in ends}
    cold_found = cold.thresholds(ends, windows)
    margins, *_ = cold.settling(ends, cold_found)
    return margins


def measure(bench, capture, cold=None):
    figures = {}

    # thresholds at both end taps with the trim at both ends, and on the mid tap
    ends = end_cases()
    middle = [(case_name(MID_TAP, code), MID_TAP, ("even", "odd")[k % 2], code)
              for k, code in enumerate(TRIM_CODES)]
    cases = ends + middle
    found = bench.thresholds(cases, {name: prior(code) for name, _, _, code in cases})

    # settling at the end taps
    margins, latest, result, vdd, clocks = bench.settling(ends, found)
    for name, margin in margins.items():
        figures[f"settle_margin_{name}_ps"] = margin * 1e12
    figures["settle_margin_ps"] = min(margins.values()) * 1e12
    figures["settle_latest_ps"] = latest * 1e12
    figures["settle_overdrive_min_mv"] = min(bench.overdrives) * 1e3
    figures["settle_overdrive_max_mv"] = max(bench.overdrives) * 1e3
    figures["clock_high_ps"] = min(fall - rise for phase in clocks for rise, fall in clocks[phase]) * 1e12

    # settling at the end taps, cold
    if cold is not None:
        cold_margins = cold_settling(cold, ends, found)
        for name, margin in cold_margins.items():
            figures[f"settle_margin_cold_{name}_ps"] = margin * 1e12
        figures["settle_margin_cold_ps"] = min(cold_margins.values()) * 1e12

    # trim on the mid tap
    by_code = {code: found[case_name(MID_TAP, code)][0] for code in TRIM_CODES}
    trim_range, trim_step = comparator.trim_figures(by_code)
    figures["trim_range_mv"] = trim_range * 1e3
    figures["trim_step_max_mv"] = trim_step * 1e3
    figures["trim_plus_full_mv"] = (by_code[f"+{FULL}"] - by_code["+0"]) * 1e3
    figures["trim_minus_full_mv"] = (by_code[f"-{FULL}"] - by_code["+0"]) * 1e3
    for code in TRIM_CODES:
        if code[0] == "+" and code != "+0":
            figures[f"trim_{code[1:]}_mv"] = (by_code[code] - by_code["+0"]) * 1e3
    for tap in (LOW_TAP, HIGH_TAP):
        for code in (f"+{FULL}", f"-{FULL}"):
            figures[f"threshold_{case_name(tap, code)}_mv"] = found[case_name(tap, code)][0] * 1e3
    figures["threshold_resolution_mv"] = max(width for _, width, _ in found.values()) * 1e3

    # fastest decision, power and clock load
    result, vdd, clocks, comparators = bench.fastest()
    t = result["time"]
    fastest = earliest = None
    for dut in comparators:
        read = bench.readings(result, vdd, clocks, dut)
        for k in range(WARM_CYCLES, len(read)):
            r = read[k]
            expected = 1 if r["difference"] > 0 else 0
            if r["bit"] != expected:
                raise BenchError(f"{dut.name}: wrong decision with {r['difference'] * 1e3:.0f} mV")
            change = comparator.first_change(t, [result[f"v(q_{dut.name})"], result[f"v(qb_{dut.name})"]],
                                             r["rise"], r["end"], vdd)
            # the capture flip-flop's pin is on q alone
            captured = comparator.first_change(t, [result[f"v(q_{dut.name})"]], r["rise"], r["end"], vdd)
            if change is None or captured is None:
                raise BenchError(f"{dut.name}: no output change after {r['rise']:.4g} s")
            fastest = change - r["rise"] if fastest is None else min(fastest, change - r["rise"])
            earliest = captured - r["rise"] if earliest is None else min(earliest, captured - r["rise"])
    figures["fastest_decision_ps"] = fastest * 1e12
    figures["fastest_capture_ps"] = earliest * 1e12
    start = clocks["even"][WARM_CYCLES][0]
    stop = clocks["even"][-1][0]
    inside = (t >= start) & (t <= stop)
    current = np.trapezoid(result["i(vcomparators)"][inside], t[inside]) / (stop - start)
    figures["comparator_power_uw"] = -current * vdd / len(comparators) * 1e6
    rise = clocks["even"][WARM_CYCLES][0]
    edge = (t >= rise - PERIOD / 4) & (t <= rise + PERIOD / 4)
    charge = np.trapezoid(result[f"i(vclk_fast{LOW_TAP})"][edge], t[edge])
    figures["clock_load_ff"] = charge / vdd * 1e15

    # aperture on the mid tap at trim 0
    centre, _, shift = found[case_name(MID_TAP, "+0")]
    apertures = bench.aperture(centre, shift)
    figures["aperture_rise_ps"] = apertures["rise"] * 1e12
    figures["aperture_fall_ps"] = apertures["fall"] * 1e12
    figures["aperture_ps"] = (apertures["rise"] + apertures["fall"]) / 2 * 1e12

    # capture in rx_gearbox on the next edge
    figures["capture_hold_margin_ps"] = (figures["fastest_capture_ps"] - capture["tree_max_ps"]
                                         - capture["flop_hold_ps"])
    figures["capture_setup_margin_ps"] = (PERIOD * 1e12 + capture["tree_min_ps"] - capture["flop_setup_ps"]
                                          - figures["settle_latest_ps"])
    return figures


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"),
                    choices=sorted(spice.CORNERS))
    ap.add_argument("--out", default=None, help="run folder (default build/strongarm/CORNER)")
    ap.add_argument("--capture", default=str(CAPTURE), help="capture budget file")
    args = ap.parse_args(argv)

    if os.environ.get("SIGNOFF_HEADER"):
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        header = spice.header(args.corner) + f".param cwire={spice.CWIRE:.4g}\n"
        cells = spice.prepare("\n".join(spice.circuit(c) for c in CELLS))
        folder = Path(args.out or ROOT / "build" / "strongarm" / args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    try:
        capture = comparator.capture_budget(args.capture, args.corner)
        bench = Bench(header, cells, folder)
        cold = None
        if args.corner == COLD_CORNER:
            cold = Bench(cold_header(header), cells, folder / "cold")
        figures = measure(bench, capture, cold)
    except (spice.SimulationError, comparator.MeasureError, BenchError) as err:
        print(f"strongarm bench failed: {err}", file=sys.stderr)
        return 1
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    figures["simulations"] = bench.runs
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    spice.behind_lane()
    sys.exit(main())
