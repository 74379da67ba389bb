"""Comparator thresholds by successive approximation within one transient, and their offsets after trim."""

import json
import re
import subprocess
from pathlib import Path
from typing import NamedTuple

import numpy as np

from model import corner as setup
from model import sampler
from model.lane import QUIET_STATE, HISTORY, SYMBOLS, AnalogLane, LaneError, pack

from . import mismatch, rtl, spice

SIDES = sampler.SIDES
COMPARATORS = sampler.COMPARATORS
PERIOD = sampler.PERIOD
FIRST = sampler.FIRST

# A decision is read once the clock has fallen and the SR latch holds it. The
# input moves at the same instant, 75 ps (twelve pad time constants at ss)
# ahead of the next edge.
READ = 175e-12
# A comparator left out of a phase sits this far above its last threshold,
# so that it decides the same way every cycle and kicks its tap the same way.
PARK = 0.020
RUN_TIMEOUT = 3600
# The comparator characterisation steps at 4 ps at most. Against 2 ps the 112
# untrimmed offsets of seeds 1 to 8 at ss moved by 0.25 mV at most (0.09 mV
# rms) and the trimmed ones by 0.5 mV at most, for a third less CPU time.
# A run at 8 ps, with the untrimmed search over +-32 mV in 8 decisions, moved
# them by up to 1.5 mV and the logic chose six other trims, so the step stays
# at 4 ps. At 16 ps the planned stops fail.
MAX_STEP = 4e-12

# logic run: the model's comparator noise, as in the logic bench
MODULE = "offset_tests"
NOISE_MV = 2.0
ZQ_MATCH = 16


class OffsetError(RuntimeError):
    pass


class Search(NamedTuple):
    """One comparator's search: its trim, and the input range in volts.

    A relative range is taken about the threshold that the comparator's
    latest search found.
    """
    trim: int
    low: float
    high: float
    relative: bool = False


class Phase(NamedTuple):
    decisions: int
    jobs: dict          # side -> seven Search, or None for a parked comparator


def name(side, k):
    return f"{side[0]}{k}"


def number(value):
    return format(float(value), ".9g")


def check_phases(phases):
    if not phases:
        raise OffsetError("a search needs one phase or more")
    for p, phase in enumerate(phases):
        if int(phase.decisions) < 1:
            raise OffsetError(f"phase {p} takes {phase.decisions} decisions")
        for side in SIDES:
            jobs = phase.jobs.get(side)
            if jobs is None or len(jobs) != COMPARATORS:
                raise OffsetError(f"phase {p} needs seven jobs on the {side} side")
            for k, job in enumerate(jobs):
                if job is None:
                    if p == 0:
                        raise OffsetError("every comparator takes part in the first phase")
                    continue
                if not job.high > job.low:
                    raise OffsetError(f"phase {p}, {side} {k}: range {job.low} to {job.high} is empty")
                if p == 0 and job.relative:
                    raise OffsetError("the first phase has no threshold to be relative to")
                if abs(int(job.trim)) > sampler.TRIM_MAX:
                    raise OffsetError(f"trim {job.trim} is outside +-{sampler.TRIM_MAX}")


def read_times(phases):
    """(time, side, cycle) of every decision; cycle 0 is a warm-up from the initial condition."""
    total = sum(phase.decisions for phase in phases)
    times = [(FIRST + n * PERIOD + s * PERIOD / 2 + READ, side, n)
             for n in range(1, total + 1) for s, side in enumerate(SIDES)]
    return sorted(times)


def _phase_of(phases, cycle):
    start = 1
    for p, phase in enumerate(phases):
        if cycle < start + phase.decisions:
            return p, cycle == start + phase.decisions - 1
        start += phase.decisions
    raise OffsetError(f"cycle {cycle} lies beyond the search")


def trim_levels(code, vdd):
    """Source voltages of a signed trim's eight bits, bit 0 first."""
    field = sampler.trim_field(code)
    return [vdd if (field >> b) & 1 else 0.0 for b in range(8)]


def control(phases, vdd):
    """The .control block of a search, its stop time and the sources' starting values."""
    check_phases(phases)
    half = vdd / 2
    inputs, trims, lines = {}, {}, []
    for side in SIDES:
        for k, job in enumerate(phases[0].jobs[side]):
            c = name(side, k)
            inputs[c] = (job.low + job.high) / 2
            trims[c] = int(job.trim)
            lines += [f"let lo0{c} = {number(job.low)}", f"let hi0{c} = {number(job.high)}"]

    latest = {name(side, k): 0 for side in SIDES for k in range(COMPARATORS)}
    current = dict(trims)
    times = read_times(phases)
    for index, (at, side, cycle) in enumerate(times):
        if index == 0:
            lines += [f"stop when time > {number(at)}", "run"]
        elif index < len(times) - 1:
            lines += ["delete all", f"stop when time > {number(at)}", "resume"]
        else:
            lines += ["delete all", "resume"]
        lines.append("let last = length(time) - 1")
        p, ends = _phase_of(phases, cycle)
        for k in range(COMPARATORS):
            c = name(side, k)
            job = phases[p].jobs[side][k]
            if job is not None:
                lo, hi = f"lo{p}{c}", f"hi{p}{c}"
                lines += [f"if v(q{c})[last] > {number(half)}",
                          f"  let {hi} = ({lo} + {hi}) / 2",
                          "else",
                          f"  let {lo} = ({lo} + {hi}) / 2",
                          "end"]
                latest[c] = p
            if not ends or p + 1 == len(phases):
                if job is not None:
                    lines += [f"let target = (lo{p}{c} + hi{p}{c}) / 2",
                              f"alter vin{c} dc = $&target"]
                continue

            # next phase: new range, trim and input
            following = phases[p + 1].jobs[side][k]
            q = latest[c]
            found = f"(lo{q}{c} + hi{q}{c}) / 2"
            if following is None:
                lines += [f"let target = {found} + {number(PARK)}", f"alter vin{c} dc = $&target"]
                continue
            lo, hi = f"lo{p + 1}{c}", f"hi{p + 1}{c}"
            if following.relative:
                lines += [f"let {lo} = {found} + ({number(following.low)})",
                          f"let {hi} = {found} + ({number(following.high)})"]
            else:
                lines += [f"let {lo} = {number(following.low)}", f"let {hi} = {number(following.high)}"]
            if int(following.trim) != current[c]:
                before = trim_levels(current[c], vdd)
                for b, level in enumerate(trim_levels(following.trim, vdd)):
                    if level != before[b]:
                        lines.append(f"alter vt{c}_{b} dc = {number(level)}")
                current[c] = int(following.trim)
            lines += [f"let target = ({lo} + {hi}) / 2", f"alter vin{c} dc = $&target"]

    # enough digits that a 9-halving interval of a few tens of microvolts reads back exactly
    lines.append("set numdgt=12")
    for p, phase in enumerate(phases):
        for side in SIDES:
            for k, job in enumerate(phase.jobs[side]):
                if job is not None:
                    lines.append(f"print lo{p}{name(side, k)} hi{p}{name(side, k)}")
    lines += ["let finish = time[length(time) - 1]", "print finish"]
    return "\n".join(lines), times[-1][0], inputs, trims


def source_lines(inputs, trims, vdd):
    """Input sources behind the pad's resistance and capacitance, and one source a trim bit."""
    sources, bits = [], []
    for c, volts in inputs.items():
        sources += [f"Vin{c} src{c} 0 dc {number(volts)}",
                    f"Rin{c} src{c} in{c} {sampler.INPUT_OHMS:g}",
                    f"Cin{c} in{c} 0 {{{sampler.PAD:.4g}*cfactor}}"]
    for c, code in trims.items():
        for b, level in enumerate(trim_levels(code, vdd)):
            bits.append(f"Vt{c}_{b} t{c}_{b} 0 dc {number(level)}")
    return "\n".join(sources), "\n".join(bits)


def adc_deck(header, cells, seed, tap_volts, ladder, phases, vdd, step=MAX_STEP):
    """The whole search deck, flattened with every FinFET's drawn delvtrand."""
    search, stop, inputs, trims = control(phases, vdd)
    sources, bits = source_lines(inputs, trims, vdd)

    def trim_nodes(side):
        nodes = [f"t{name(side, k)}_{b}" for k in range(COMPARATORS) for b in range(8)]
        return "\n".join("+ " + " ".join(nodes[i:i + 16]) for i in range(0, len(nodes), 16))

    loads = [f"Cq{name(side, k)} q{name(side, k)} 0 {sampler.FLOP_D + spice.CWIRE:.4g}"
             for side in SIDES for k in range(COMPARATORS)]
    ladder_lines = [f"V{part}{b} {part}{b} 0 {{{bit}*vdd}}"
                    for part, code in (("base", ladder[0]), ("span", ladder[1]))
                    for b, bit in enumerate(setup.bits(code, 4))]
    text = setup.fill(
        setup.template("char_offset"), header=header, cells=cells,
        ladder="\n".join(ladder_lines), first=f"{FIRST * 1e12 - 10:.1f}p",
        first_odd=f"{(FIRST + PERIOD / 2) * 1e12 - 10:.1f}p", inputs=sources, trims=bits,
        trim_even=trim_nodes("even"), trim_odd=trim_nodes("odd"), loads="\n".join(loads),
        initial=" ".join(f"v(t{k})={v:.6f}" for k, v in enumerate(tap_volts)),
        stop=f"{stop * 1e12 + 1:.0f}p", step=f"{step * 1e12:g}p", search=search)
    flat, table = mismatch.apply(text, seed, title=True, external=(sampler.BUFFER,))
    paths = {path.rsplit(".", 1)[0] for path, _ in table}
    for side in SIDES:
        for k in range(COMPARATORS):
            if f"xadc_{side}.x{k}" not in paths:
                raise OffsetError(f"no mismatch drawn under xadc_{side}.x{k}")
    kit = spice.kit_cells([sampler.BUFFER])
    at = flat.lower().rfind("\n.end")
    return flat[:at] + "\n" + kit + flat[at:], stop


def run(deck, folder, name="search", stops=None, timeout=RUN_TIMEOUT):
    """Run a search deck and return its log.

    ngspice reports every planned stop as an interrupted simulation, so the
    run is refused unless the interruptions are exactly the planned stops.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    at = deck.lower().rfind(".endc")
    if at < 0:
        raise OffsetError("deck has no .control block")
    deck = deck[:at] + f"echo {spice.END_MARK}\n" + deck[at:]
    (folder / ".spiceinit").write_text(spice.spiceinit())
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise OffsetError(f"ngspice run {path} took more than {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    check_log(log, done.returncode, stops, path)
    return log


def check_log(log, returncode, stops, path="run"):
    lines = log.splitlines()
    # planned stops read as interruptions, so they are counted below instead
    problems = [l for l in spice.log_problems(log) if not re.search(r"interrupted", l, re.I)]
    interrupted = sum(1 for l in lines if re.search(r"interrupted", l, re.I))
    met = sum(1 for l in lines if "condition met: stop" in l)
    if stops is not None and (met != stops or interrupted != stops):
        problems.append(f"{met} stops met and {interrupted} interruptions, {stops} planned")
    if returncode != 0 or problems or spice.END_MARK not in log:
        tail = "\n".join((problems or lines)[-12:])
        raise OffsetError(f"ngspice run {path} failed:\n{tail}")


def intervals(log, phases, stop):
    """Final (low, high) of every search, by phase, side and comparator.

    A search whose interval still touches an end of its starting range found
    no threshold inside it, and is refused.
    """
    check_phases(phases)
    found = spice.figures(log)
    if "finish" not in found or found["finish"] < stop - 1e-12:
        raise OffsetError(f"search stopped at {found.get('finish')} s, before {stop:.4g} s")
    out = []
    for p, phase in enumerate(phases):
        out.append({})
        for side in SIDES:
            out[p][side] = []
            for k, job in enumerate(phase.jobs[side]):
                if job is None:
                    out[p][side].append(None)
                    continue
                c = name(side, k)
                try:
                    low, high = found[f"lo{p}{c}"], found[f"hi{p}{c}"]
                except KeyError:
                    raise OffsetError(f"search printed no interval for phase {p}, {side} {k}") from None
                width = (job.high - job.low) / 2 ** phase.decisions
                if not (np.isfinite(low) and np.isfinite(high)) or abs(high - low - width) > 1e-3 * width:
                    raise OffsetError(f"phase {p}, {side} {k}: interval {low} to {high} is not "
                                      f"{phase.decisions} halvings of its range")
                out[p][side].append((low, high))
    for p, phase in enumerate(phases):
        for side in SIDES:
            for k, job in enumerate(phase.jobs[side]):
                if job is None:
                    continue
                low, high = out[p][side][k]
                base = 0.0
                if job.relative:
                    q = max(r for r in range(p) if out[r][side][k] is not None)
                    base = float(np.mean(out[q][side][k]))
                width = high - low
                if low - base <= job.low + width / 2 or high - base >= job.high - width / 2:
                    raise OffsetError(f"phase {p}, {side} comparator {k}: the threshold lies outside "
                                      f"{job.low * 1e3:.1f} to {job.high * 1e3:.1f} mV")
    return out


def thresholds(found):
    """Midpoints of one phase's intervals, side by side."""
    return {side: [None if i is None else float(np.mean(i)) for i in found[side]] for side in SIDES}


def offsets(levels, taps):
    """Threshold less tap, comparator by comparator; a positive offset is a threshold above its tap."""
    taps = [float(t) for t in taps]
    if len(taps) != COMPARATORS:
        raise OffsetError(f"{len(taps)} taps, {COMPARATORS} expected")
    out = {}
    for side in SIDES:
        values = levels.get(side)
        if values is None or len(values) != COMPARATORS:
            raise OffsetError(f"the {side} side needs seven thresholds")
        if any(v is None or not np.isfinite(v) for v in values):
            raise OffsetError(f"the {side} side has a threshold missing")
        out[side] = [float(v) - t for v, t in zip(values, taps)]
    return out


def worst(values):
    """(label, value) of the largest magnitude among labelled values, sign kept."""
    if not values:
        raise OffsetError("no values to take the worst of")
    best = None
    for label, value in values.items():
        if value is None or not np.isfinite(value):
            raise OffsetError(f"{label} has no value")
        if best is None or abs(value) > abs(best[1]):
            best = (label, float(value))
    return best


# the characterised comparators and the logic's trims

def offset_phase(tap_volts, span, decisions):
    return Phase(decisions, {side: [Search(0, t - span, t + span) for t in tap_volts]
                             for side in SIDES})


def trim_window(code):
    """Where the threshold shift of a trim code is looked for: 0.075 to 1 mV a code, 10 mV either side."""
    low, high = 0.075e-3 * abs(code) - 0.010, 1.0e-3 * abs(code) + 0.010
    return (low, high) if code > 0 else (-high, -low)


def trim_phase(codes, decisions):
    jobs = {}
    for side in SIDES:
        jobs[side] = [None] * COMPARATORS
        for k, code in codes[side].items():
            jobs[side][k] = Search(code, *trim_window(code), relative=True)
    return Phase(decisions, jobs)


def residual_phase(tap_volts, trims, span, decisions):
    """Searches about each tap with the logic's trims (even 0..6, odd 7..13)."""
    if len(trims) != 2 * COMPARATORS:
        raise OffsetError(f"{len(trims)} trims, 14 expected")
    return Phase(decisions, {side: [Search(int(trims[COMPARATORS * s + k]), t - span, t + span)
                                    for k, t in enumerate(tap_volts)]
                             for s, side in enumerate(SIDES)})


def trim_points(found, codes):
    """(code, shift) of every trim phase search against the same comparator's offset search."""
    untrimmed, trimmed = thresholds(found[0]), thresholds(found[1])
    return [(code, trimmed[side][k] - untrimmed[side][k])
            for side in SIDES for k, code in codes[side].items()]


class OffsetLane(AnalogLane):
    """The link model's lane as training sees it until its offset state ends.

    The comparators in calibration answer as in AnalogLane, from their
    characterised offsets and trim curve. Nothing else of the corner is
    characterised, so outside calibration the comparators hold their last
    decision, the ZQ comparator has no offset and each replica meets its
    match at code 16. Training reads none of that in its offset state.
    """

    def __init__(self, sampler_params, vdd, seed=1, noise_mv=NOISE_MV):
        # The ladder table comes as nested lists from JSON. Held as one array,
        # it is not converted again for every symbol of a calibration word,
        # which took four fifths of the offset state's run time.
        sampler_params = {**sampler_params, "ladder": np.asarray(sampler_params["ladder"], dtype=float)}
        self.params = {"sampler": sampler_params, "tx": {"vdd": float(vdd)}}
        self.rng = np.random.default_rng(seed)
        self.noise = noise_mv * 1e-3
        self.jitter = 0.0
        self.zq = None
        self.strobe_present = True
        self.vdd = float(vdd)
        self.zq_offset = 0.0
        self.states = [QUIET_STATE] * HISTORY
        self.fir = [True] * HISTORY
        self.neighbour = [0.0] * HISTORY
        self.last = {side: [0] * COMPARATORS for side in SIDES}
        self.words = 0
        self.lag = 0
        self._levels = {}
        self._thresholds = {}
        self.codes = (int(sampler_params["base"]), int(sampler_params["span"]))
        self.calibration_words = 0

    def word(self, slices, controls):
        if not controls["cal"]:
            return pack([self.last[SIDES[k % 2]] for k in range(SYMBOLS)])
        if (int(controls["base"]), int(controls["span"])) != self.codes:
            raise LaneError(f"calibration on ladder codes {controls['base']} and {controls['span']}, "
                            f"the comparators were characterised on {self.codes}")
        self.calibration_words += 1
        return super().word(slices, controls)

    def zq_up(self, controls):
        selection = int(controls["zq_sel"])
        if selection == 0:
            code = sampler.zq_trim_code(controls["zq_trim"])
            return int(-sampler.trim_shift(self.params["sampler"], code) > 0)
        if selection == 1:
            return int(int(controls["zq_pu"]) >= ZQ_MATCH)
        if selection == 2:
            return int(int(controls["zq_pd"]) < ZQ_MATCH)
        raise LaneError(f"zq_sel {selection} is not 0, 1 or 2")


def logic_trims(sampler_params, vdd, seed, folder, noise_mv=NOISE_MV):
    """Trims that pam_core's offset state finds in Icarus on these comparators."""
    # cocotb runs in tests/logic, where a relative folder would put its results
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    setting = folder / "setting.json"
    setting.write_text(json.dumps({"sampler": sampler_params, "vdd": vdd, "seed": seed,
                                   "noise_mv": noise_mv}))
    result = folder / "trims.json"
    result.unlink(missing_ok=True)
    outcome = rtl.cocotb_run("pam_core", MODULE, folder / "sim", extra_env={
        "OFFSET_SETTING": str(setting.resolve()), "OFFSET_RESULT": str(result.resolve())})
    return read_trims(result), outcome


def read_trims(path):
    """The offset state's result: status, trims (signed, even 0..6 then odd) and comparators it finished."""
    path = Path(path)
    if not path.is_file():
        raise OffsetError(f"the offset state wrote no result at {path}")
    try:
        result = json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise OffsetError(f"{path}: {err}") from None
    if not isinstance(result, dict):
        raise OffsetError(f"{path} holds no result")
    try:
        trims = [int(t) for t in result["trims"]]
        status, finished = int(result["status"]), int(result["finished"])
    except (KeyError, TypeError, ValueError) as err:
        raise OffsetError(f"{path}: {err!r}") from None
    if len(trims) != 2 * COMPARATORS or any(abs(t) > sampler.TRIM_MAX for t in trims):
        raise OffsetError(f"{path}: trims {trims} are not 14 codes within +-{sampler.TRIM_MAX}")
    if not 0 <= finished <= 2 * COMPARATORS:
        raise OffsetError(f"{path}: {finished} comparators finished")
    return {**result, "trims": trims, "status": status, "finished": finished}
