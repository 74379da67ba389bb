#!/usr/bin/env python3
"""Transmit bench: PRBS7 PAM4 with the split FIR through nine serialisers and the driver into the pad."""

import argparse
import concurrent.futures
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from eldwell import mismatch, spice, tx, waves  # noqa: E402
from eldwell.lane import average_power, source_power  # noqa: E402
from model import corner as setup  # noqa: E402
from model import tx as model_tx  # noqa: E402

ROOT = spice.ROOT
CELLS = ["tx_phases", "ser4to1", "sst_driver", "pad"]
FLOP = "DFFHQNx1_ASAP7_75t_R"
SLICES = ["m1", "m2", "m3", "p1", "p2", "p3", "q1", "q2", "q3"]
STATES = model_tx.STATES
FULL = STATES - 1
# product default: p on the previous symbol, q on the one before it
FIR = 2
POST_WEIGHTS = (2.5 / 15, 0.5 / 15)
PHASES = tx.PHASES
UI, CK_PERIOD, T0, EDGE = tx.UI, tx.CK_PERIOD, tx.T0, tx.EDGE

# One idle cycle is enough: the pad sits within 0.01 mV of its level by the
# first symbol. 120 symbols of PRBS7 hold 93 transitions, and the last one's
# crossing and level need 1.2 UI after its edge, which the tail covers.
IDLE_CYCLES = 1
SYMBOLS = 120
TAIL = 100e-12
TERMINATION = 50.0
# Each code and state is held 300 ps. A code step that turns off every low bit
# (15 to 16) left the pad 10 mV high 140 ps later at tt, so code 16 read
# stronger than 17. A state that drops every main segment at once (15 to 16,
# 31 to 32, 47 to 48) was still 0.47 mV off its operating point 140 ps after
# the step at ss.
DC_STEP = 300e-12
STATE_STEP = 300e-12
STEP = 2e-12

# mismatch seed of every run, None for nominal devices
SEED = None


def run(text, folder, name):
    if SEED is not None:
        text, _ = mismatch.apply(text, SEED, title=True)
    return spice.run(text, folder, name)


def code_lines(pu, pd, vdd):
    out = []
    for name, code in (("pu", pu), ("pd", pd)):
        for bit in range(5):
            out.append(f"v{name}{bit} {name}{bit} 0 {vdd if (code >> bit) & 1 else 0}")
    return out


def stepped(values, step, vdd):
    """PWL text of a logic input that takes values[k] from k * step on, with 10 ps edges."""
    changes = [(k * step, v) for k, v in enumerate(values)]
    points = [(0.0, values[0])]
    for (t, v), (_, previous) in zip(changes[1:], changes[:-1]):
        if v != previous:
            points += [(t - 5e-12, previous), (t + 5e-12, v)]
    return " ".join(f"{t * 1e12:.3f}p {v * vdd:.4g}" for t, v in points)


def driver_dc(header, cells, folder, vdd):
    """Pull-up and pull-down code nearest 50 ohm, then the static pad level and supply current of all 64 states.

    The codes and states are stepped in a transient rather than solved as
    operating points one by one, because every cold operating point of the
    driver needs gmin stepping and takes about a CPU second.
    """
    fixed = ["xdriver " + " ".join(SLICES) + " pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 pad vdrv 0 sst_driver",
             "xpad pad 0 pad", f"rload pad sense {TERMINATION:g}", "vdrv vdrv 0 {vdd}"]

    def stepped_run(name, inputs, codes, sense, count, hold=DC_STEP):
        lines = [f"* driver {name}", header, cells] + fixed
        lines += [f"v{s} {s} 0 pwl({stepped(inputs[s], hold, vdd)})" for s in SLICES]
        for pin in ("pu", "pd"):
            for bit in range(5):
                values = [(c >> bit) & 1 for c in codes[pin]]
                lines.append(f"v{pin}{bit} {pin}{bit} 0 pwl({stepped(values, hold, vdd)})")
        lines.append(f"vsense sense 0 pwl({stepped(sense, hold, vdd)})")
        stop = count * hold
        lines += [f".tran 1p {stop * 1e12:.0f}p 0 5p", ".control", "set wr_singlescale", "set wr_vecnames",
                  "run", f"wrdata {name}.dat v(pad) i(vdrv)", ".endc", ".end"]
        run("\n".join(lines) + "\n", folder, name)
        w = waves.read_wrdata(folder / f"{name}.dat", ["v(pad)", "i(vdrv)"])
        ends = (np.arange(count) + 1) * hold - 10e-12
        return waves.sample(w["time"], w["v(pad)"], ends), waves.sample(w["time"], w["i(vdrv)"], ends)

    # every slice up into 50 ohm to ground, then every slice down into 50 ohm to VDD
    codes = list(range(32))
    inputs = {s: [1] * 32 + [0] * 32 for s in SLICES}
    pad, _ = stepped_run("codes", inputs, {"pu": codes + [31] * 32, "pd": [31] * 32 + codes}, [0] * 32 + [1] * 32, 64)
    up_ohm = TERMINATION * (vdd / pad[:32] - 1)
    down_ohm = TERMINATION * pad[32:] / (vdd - pad[32:])
    pu = int(np.argmin(np.abs(up_ohm - TERMINATION)))
    pd = int(np.argmin(np.abs(down_ohm - TERMINATION)))

    # state 4 * main + p + 16 * q, each group a thermometer
    counts = [(main, *posts) for main, posts in (model_tx.parts(n) for n in range(STATES))]
    inputs = {s: [int(c[g] >= k) for c in counts] for g, group in enumerate((SLICES[:3], SLICES[3:6], SLICES[6:]))
              for s, k in zip(group, (1, 2, 3))}
    levels, currents = stepped_run("states", inputs, {"pu": [pu] * STATES, "pd": [pd] * STATES}, [0] * STATES,
                                   STATES, STATE_STEP)
    return pu, pd, up_ohm[pu], down_ohm[pd], levels, -currents * vdd


def gate_skews(header, cells, folder, vdd, pu, pd):
    """Mid-swing crossing of each post group's slice gate against the main one's, rising and falling, in s.

    Every input switches on one edge behind 300 ohm, m1, p1 and q1 one way
    and the other six the other.
    """
    groups = {"main": "gate1", "post": "gatepost1", "second": "gatesecond1"}
    lines = ["* slice gates", header, cells, "vdrv vdrv 0 {vdd}", "xpad pad 0 pad", f"rload pad 0 {TERMINATION:g}"]
    lines += code_lines(pu, pd, vdd)
    for s in SLICES:
        low, high = ("0", "{vdd}") if s.endswith("1") else ("{vdd}", "0")
        lines += [f"v{s} {s}_src 0 pulse({low} {high} 200p 20p 20p 480p 1000p)", f"r{s} {s}_src {s} 300"]
    lines.append("xdriver " + " ".join(SLICES) + " pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 pad vdrv 0 sst_driver")
    saved = [f"v(xdriver.{g})" for g in groups.values()]
    lines += [".tran 0.2p 1100p 0 0.5p", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata gates.dat " + " ".join(saved), ".endc", ".end"]
    run("\n".join(lines) + "\n", folder, "gates")
    w = waves.read_wrdata(folder / "gates.dat", saved)
    times = {}
    for name, net in groups.items():
        v = w[f"v(xdriver.{net})"]
        found = [waves.crossings(w["time"], v, vdd / 2, rising=r) for r in (True, False)]
        if any(f.size != 1 for f in found):
            raise waves.WaveError(f"{net} does not cross mid-swing once each way")
        times[name] = np.array([f[0] for f in found])
    return {name: times[name] - times["main"] for name in ("post", "second")}


def clock_to_output(header, cells, folder, vdd):
    """Rising and falling clock-to-QN delay of the kit flip-flop on ck0, loaded by a serialiser."""
    # supply ramps from zero, because the kit flip-flop has no operating point at ff
    lines = ["* gearbox flip-flop", header, spice.kit_cells([FLOP]), cells,
             f"vser vser 0 pwl(0 0 {tx.RAMP * 1e12:.0f}p {{vdd}})"]
    lines += tx.phase_sources()
    pattern = [1, 0, 1, 1, 0, 0, 1, 0]
    for i in range(4):
        values = [pattern[(j + i) % len(pattern)] for j in range(len(pattern))]
        changes = [(0.0, 1)] + [(T0 + (j - 0.5) * CK_PERIOD, 1 - b) for j, b in enumerate(values)]
        lines.append(f"vdata{i} data{i}_src 0 pwl({tx.pwl(changes, vdd)})")
        lines.append(f"rdata{i} data{i}_src data{i} 100")
        lines.append(f"xflop{i} 0 vser ck0 data{i} d{i} {FLOP}")
    lines += tx.window_decode("vser", 1)
    lines.append("xser d0 d1 d2 d3 " + " ".join(PHASES + tx.CONTROLS) + " q vser 0 ser4to1")
    lines.append("xload q gate vser 0 sst_predriver4")
    stop = T0 + len(pattern) * CK_PERIOD
    lines += [".ic " + " ".join(f"v(d{i})=0" for i in range(4)), f".tran 1p {stop * 1e12:.0f}p 0 2p uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata flop.dat v(ck0) v(d0) v(d1) v(d2) v(d3)", ".endc", ".end"]
    run("\n".join(lines) + "\n", folder, "flop")
    w = waves.read_wrdata(folder / "flop.dat", ["v(ck0)"] + [f"v(d{i})" for i in range(4)])
    clock = waves.crossings(w["time"], w["v(ck0)"], vdd / 2, rising=True)
    delays = {True: [], False: []}
    for i in range(4):
        for rising in (True, False):
            for t in waves.crossings(w["time"], w[f"v(d{i})"], vdd / 2, rising=rising):
                before = clock[clock < t]
                if before.size and t - before.max() < CK_PERIOD / 2:
                    edge = before.max()
                    delays[rising].append(t - edge)
    if len(delays[True]) < 4 or len(delays[False]) < 4:
        raise waves.WaveError("flip-flop outputs did not follow the clock")
    return float(np.mean(delays[True])), float(np.mean(delays[False]))


def transient(header, cells, folder, vdd, lines_in, symbols, pu, pd, rise, fall):
    # supplies ramp from zero, because the operating point of serialisers and driver together fails at ff
    lines = ["* transmit prbs7", header, cells]
    lines += [f"{name} {name} 0 pwl(0 0 {tx.RAMP * 1e12:.0f}p {{vdd}})" for name in ("vser", "vdrv")]
    lines += tx.phase_sources()
    lines += tx.window_decode("vser", len(SLICES))
    lines += code_lines(pu, pd, vdd)
    for s in range(len(SLICES)):
        for i in range(4):
            bits = [int(line[4 * s + i]) for line in lines_in]
            changes = [(0.0, bits[0])]
            for j, (previous, bit) in enumerate(zip(bits[:-1], bits[1:]), 1):
                if bit != previous:
                    changes.append((T0 + j * CK_PERIOD + (rise if bit else fall), bit))
            lines.append(f"vs{s}d{i} s{s}d{i}_src 0 pwl({tx.pwl(changes, vdd)})")
            lines.append(f"rs{s}d{i} s{s}d{i}_src s{s}d{i} 100")
        lines.append(f"xser_{SLICES[s]} s{s}d0 s{s}d1 s{s}d2 s{s}d3 " + " ".join(PHASES + tx.controls(s))
                     + f" {SLICES[s]} vser 0 ser4to1")
    lines += ["xdriver " + " ".join(SLICES) + " pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 pad vdrv 0 sst_driver",
              "xpad pad 0 pad", f"rload pad 0 {TERMINATION:g}"]
    first = T0 + IDLE_CYCLES * CK_PERIOD + tx.WINDOW[tx.WINDOW_ORDER[0]]
    stop = first + len(symbols) * UI + TAIL
    saved = ["v(pad)", "i(vser)", "i(vdrv)"] + [f"v({s})" for s in SLICES]
    saved += [f"v({p}_src)" for p in PHASES] + [f"i(v{p})" for p in PHASES]
    lines += [f".tran 1p {stop * 1e12:.0f}p 0 {STEP * 1e12:.0f}p uic", ".control", "set wr_singlescale",
              "set wr_vecnames", "save " + " ".join(saved), "run", "wrdata prbs.dat " + " ".join(saved), ".endc", ".end"]
    run("\n".join(lines) + "\n", folder, "prbs")
    w = waves.read_wrdata(folder / "prbs.dat", saved)
    if w["time"][-1] < stop - 2e-12:
        raise waves.WaveError(f"transient stopped at {w['time'][-1]:.4g} s, before {stop:.4g} s")
    return w, first


def weight_errors(levels):
    """Each post group's weight at DC against 2.5/15 and 0.5/15, in percent.

    A group's weight is the pad step from none to all three of its legs up,
    over the full swing, taken at every count of the main segments and of
    the other group. Returns (mean, worst) for each group.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (STATES,) or not np.all(np.isfinite(levels)):
        raise waves.WaveError(f"need a finite level for each of the {STATES} states")
    swing = levels[FULL] - levels[0]
    if swing <= 0:
        raise waves.WaveError("full swing is not positive")
    out = []
    for group, design in enumerate(POST_WEIGHTS):
        errors = []
        for main in range(4):
            for other in range(4):
                low, high = [other, other], [other, other]
                low[group], high[group] = 0, 3
                step = levels[model_tx.index(main, high)] - levels[model_tx.index(main, low)]
                errors.append(100 * (step / swing / design - 1))
        errors = np.array(errors)
        out.append((float(errors.mean()), float(errors[np.argmax(np.abs(errors))])))
    return out


def measure(w, first, lines_in, symbols, levels, static_power, vdd):
    t, pad = w["time"], w["v(pad)"]
    edges = first + UI * np.arange(len(symbols))
    states = model_tx.states_of(symbols, FIR)
    full_scale = levels[FULL]
    ideal = tx.ideal_levels(symbols, full_scale, fir=FIR)

    # PAM4 transitions, from the third symbol on so that both states are known
    moves = [k for k in range(2, len(symbols)) if symbols[k] != symbols[k - 1]]
    starts = [levels[states[k - 1]] for k in moves]
    ends = [levels[states[k]] for k in moves]
    delay, spread, offsets = tx.crossing_spread(t, pad, edges[moves], starts, ends, UI)

    # levels at clock to pad plus half a UI
    keep = list(range(2, len(symbols)))
    errors = tx.level_errors(t, pad, edges[keep], [ideal[k] for k in keep], delay, UI)
    settling = tx.level_errors(t, pad, edges[keep], [levels[states[k]] for k in keep], delay, UI)

    # serialiser outputs against their own windows
    serial_spread = 0.0
    serial_delays = []
    for s, name in enumerate(SLICES):
        bits = [int(line[4 * s + i]) for line in lines_in[IDLE_CYCLES:] for i in tx.WINDOW_ORDER]
        flips = [k for k in range(2, len(bits)) if bits[k] != bits[k - 1]]
        if len(flips) < 4:
            continue
        d, sp, _ = tx.crossing_spread(t, w[f"v({name})"], edges[flips],
                                      [vdd * bits[k - 1] for k in flips], [vdd * bits[k] for k in flips], UI)
        serial_spread = max(serial_spread, sp)
        serial_delays.append(d)

    window = (edges[2], edges[-1] + UI)
    figures = {
        "crossing_spread_ps": spread * 1e12,
        "clock_to_pad_ps": delay * 1e12,
        "crossing_earliest_ps": (offsets.min() - delay) * 1e12,
        "crossing_latest_ps": (offsets.max() - delay) * 1e12,
        "transitions": len(moves),
        "level_error_mv": float(np.max(np.abs(errors))) * 1e3,
        "settling_error_mv": float(np.max(np.abs(settling))) * 1e3,
        "full_scale_mv": full_scale * 1e3,
        "serialiser_spread_ps": serial_spread * 1e12,
        "serialiser_delay_min_ps": min(serial_delays) * 1e12,
        "serialiser_delay_max_ps": max(serial_delays) * 1e12,
    }
    serialiser = average_power(t, w["i(vser)"], vdd, window)
    driver = average_power(t, w["i(vdrv)"], vdd, window)
    # a phase pin is a capacitive load, so its power is what the source delivers
    phases = sum(source_power(t, w[f"v({p}_src)"], w[f"i(v{p})"], window) for p in PHASES)
    termination = float(np.mean(np.interp(np.linspace(*window, 20000), t, pad * pad / TERMINATION)))
    static = float(np.mean([static_power[states[k]] for k in keep]))
    figures.update({
        "power_serialiser_mw": serialiser * 1e3,
        "power_driver_mw": driver * 1e3,
        "power_predriver_estimate_mw": (driver - static) * 1e3,
        "power_phases_mw": phases * 1e3,
        "power_termination_mw": termination * 1e3,
        "power_mw": (serialiser + driver + phases) * 1e3,
    })
    return figures


def model_pad(t, edges, states, params):
    """Pad voltage that the model's transmitter gives for one driver state a UI, symbol n from edges[n].

    Each transition steps between the two states' DC levels along the
    characterised edge of its direction, centred on its crossing delay.
    """
    states = np.asarray(states, dtype=int)
    levels = np.asarray(params["levels"], dtype=float)
    if levels.shape != (STATES,) or len(edges) != len(states):
        raise waves.WaveError(f"the model needs {STATES} levels and one edge a state")
    grid = np.asarray(params["edge_time"], dtype=float)
    shapes = {True: np.asarray(params["edge_rise"], dtype=float), False: np.asarray(params["edge_fall"], dtype=float)}
    v = np.full(np.shape(t), levels[states[0]])
    for n in range(1, len(states)):
        a, b = states[n - 1], states[n]
        if a == b:
            continue
        cross = edges[n] + model_tx.delay(params, FIR, a, b)
        v += (levels[b] - levels[a]) * np.interp(t - cross, grid, shapes[bool(levels[b] > levels[a])],
                                                 left=0.0, right=1.0)
    return v


def model_difference(w, first, symbols, params, delay):
    """Transistor pad minus the model's at every UI centre from the third symbol on, in V."""
    t, pad = waves.checked(w["time"], w["v(pad)"])
    edges = first + UI * np.arange(len(symbols))
    states = model_tx.states_of(symbols, FIR)
    centres = edges[2:] + delay + 0.5 * UI
    return waves.sample(t, pad, centres) - waves.sample(t, model_pad(t, edges, states, params), centres)


def against_model(corner, folder, pu, pd, w, first, symbols, delay, levels):
    """The transmitter characterised at the bench's codes, and the pad that its model predicts."""
    run = setup.from_environment(corner, folder)
    dc = model_tx.driver(run, pu, pd)
    if (dc["pu"], dc["pd"]) != (pu, pd):
        raise waves.WaveError(f"characterisation ran at codes {dc['pu']} and {dc['pd']}, not {pu} and {pd}")
    # the second chunk of the pattern runs beside the first
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        params = model_tx.transitions(run, dc, pool=pool)
    difference = model_difference(w, first, symbols, params, delay)
    return {
        "model_level_difference_mv": float(np.max(np.abs(difference))) * 1e3,
        "model_level_difference_rms_mv": float(np.sqrt(np.mean(difference ** 2))) * 1e3,
        "model_dc_difference_mv": float(np.max(np.abs(np.asarray(params["levels"]) - levels))) * 1e3,
        "model_transitions": params["transitions"],
    }


def record(path, corner, figures):
    commit = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"],
                            capture_output=True, text=True).stdout.strip() or "unknown"
    rows = ["model_level_difference_mv", "model_level_difference_rms_mv", "model_dc_difference_mv",
            "level_error_mv", "crossing_spread_ps", "pu_code", "pd_code", "model_transitions", "symbols"]
    lines = [f"# Transmitter model against transistors at {corner}", "",
             f"Written by `make tx-model CORNER={corner}` on {commit} "
             "from the schematic's prepared netlists. The transistor run is the driver bench's PRBS7 pattern "
             "with fir 2 into 50 ohm and the pad, and the model's pad is built from the same corner "
             "characterised at the bench's codes (64 DC levels, crossing delays and edges of the basic "
             "transitions). Both are compared at the UI centres, clock to pad plus half a UI after each "
             "symbol's window opens, from the third symbol on.", "",
             "| Figure | Value |", "|---|---|"]
    lines += [f"| `{name}` | {figures[name]:.4g} |" for name in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(spice.CORNERS))
    ap.add_argument("--out", default=None, help="run folder (default build/transmit/driver/CORNER)")
    ap.add_argument("--symbols", type=int, default=SYMBOLS, help="PRBS7 symbols, a multiple of 4")
    ap.add_argument("--seed", type=int, default=None, help="mismatch seed (default: nominal devices)")
    ap.add_argument("--against-model", action="store_true",
                    help="characterise the transmitter too and compare its model's pad with the transistors'")
    ap.add_argument("--record", default=None, help="with --against-model, write the comparison to this file")
    args = ap.parse_args(argv)
    global SEED
    SEED = args.seed
    if args.against_model and args.seed is not None:
        ap.error("the characterisation has nominal devices, so --against-model takes no seed")

    corner, header, cells, folder, vdd = spice.bench_inputs(
        CELLS, args.corner, args.out or ROOT / "build" / "transmit" / "driver" / args.corner)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    try:
        symbols = tx.gray_symbols(tx.prbs7(2 * args.symbols))
        lines_in = tx.serialiser_lines(symbols, fir=FIR, idle=IDLE_CYCLES)
        pu, pd, up_ohm, down_ohm, levels, static_power = driver_dc(header, cells, folder / "dc", vdd)
        skews = gate_skews(header, cells, folder / "gates", vdd, pu, pd)
        rise, fall = clock_to_output(header, cells, folder / "flop", vdd)
        w, first = transient(header, cells, folder / "prbs", vdd, lines_in, symbols, pu, pd, rise, fall)
        figures = measure(w, first, lines_in, symbols, levels, static_power, vdd)
        for name, skew in skews.items():
            figures[f"gate_{name}_rise_ps"], figures[f"gate_{name}_fall_ps"] = skew * 1e12
        for k, (mean, worst) in enumerate(weight_errors(levels), 1):
            figures[f"post{k}_weight_error_pct"] = mean
            figures[f"post{k}_weight_error_worst_pct"] = worst
        if args.against_model:
            figures.update(against_model(corner, folder / "model", pu, pd, w, first, symbols,
                                         figures["clock_to_pad_ps"] * 1e-12, levels))
    except (spice.SimulationError, setup.CharacterisationError, mismatch.NetlistError, waves.WaveError,
            ValueError, KeyError, OSError) as err:
        print(f"driver bench failed: {err}", file=sys.stderr)
        return 1

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures.update({
        "pu_code": pu, "pd_code": pd, "pull_up_ohm": up_ohm, "pull_down_ohm": down_ohm,
        "flop_rise_ps": rise * 1e12, "flop_fall_ps": fall * 1e12, "symbols": len(symbols),
        "cpu_s": (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime),
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.against_model and args.record:
        record(args.record, corner, figures)
    return 0


if __name__ == "__main__":
    spice.behind_lane()
    sys.exit(main())
