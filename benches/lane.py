#!/usr/bin/env python3
"""Transistor lane bench: PRBS7 PAM4 from the RTL through serialisers, driver, pads and channel into both ADCs."""

import argparse
import concurrent.futures
import dataclasses
import json
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from eldwell import lane as measure  # noqa: E402
from eldwell import comparator, mismatch, rtl, spice, training, waves  # noqa: E402
from eldwell import tx as transmit  # noqa: E402
from model import corner as setup  # noqa: E402
from model import ber, centre, eye, link, tx  # noqa: E402
from model.characterise import characterise  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import strongarm  # noqa: E402

ROOT = spice.ROOT
CELLS = ["tx_phases", "ser4to1", "sst_driver", "odt", "pad", "channel", "ref_ladder", "strongarm",
         "strobe_rx", "delay_line", "clock_buffers"]
PARENTS = ["adc", "lane"]
FLOP = "DFFHQNx1_ASAP7_75t_R"
CAPTURE = ROOT / "rtl" / "rx_capture.json"
PARAMS = "link_params.json"

UI = 125e-12
CK_PERIOD = 500e-12
STROBE_PERIOD = 250e-12
T0 = 400e-12
RAMP = 200e-12
EDGE = 20e-12
PREAMBLE = 16
WORDS = 9
IDLE_CYCLES = 6
TAIL = 0.8e-9
MAX_STEP = 2e-12
# The transient runs as one chunk. With more, each gets LEAD of real symbols before its first own
# one, and a later chunk starts with its ladder taps about 8 mV low at ss, pulled by the supply ramp
# and back with a time constant of about 5 ns. Its clocks and input settle within about 4.5 ns, but
# the taps need 9 ns to hold the handover within 0.5 mV, which costs half as much CPU time again as
# one chunk.
CHUNKS = 1
LEAD = 9e-9
# Neighbouring chunks must agree this closely from their cut on
EDGE_AGREEMENT = 0.5e-12
LEVEL_AGREEMENT = 0.5e-3
NEIGHBOUR_SEED = 7
KNOT_TOLERANCE = 0.02
SKEW_WINDOW = 60e-12
# The comparators carry the draws that the characterisation used, so their
# trained trims meet the same offsets; the other blocks stay nominal as in the model
MISMATCH_SEED = 1
ADCS = ("xadc_even", "xadc_odd")

# Serialiser output window of each input, after the ck0 edge that launched it
WINDOW = {2: 250e-12, 3: 375e-12, 0: 500e-12, 1: 625e-12}

SUPPLIES = {"serialiser": "vser", "driver": "vdrv", "receiver": "vrx", "strobe": "vstb"}
PHASES = ["ck0", "ck90", "ck180", "ck270"]


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def pwl(points):
    return " ".join(f"{t * 1e12:.3f}p {v:.4g}" for t, v in points)


def code_nodes(codes):
    hi, lo = "vdd_bench", "0"

    def nodes(value, width):
        return [hi if b else lo for b in bits(value, width)]

    out = {}
    out["pu"] = nodes(codes["pu"], 5)
    out["pd"] = nodes(codes["pd"], 5)
    out["base"] = nodes(codes["base"], 4)
    out["span"] = nodes(codes["span"], 4)
    out["even"] = sum((nodes(c, 8) for c in codes["trim_even"]), [])
    out["odd"] = sum((nodes(c, 8) for c in codes["trim_odd"]), [])
    out["code"] = nodes(codes["delay"], 7)
    out["skew"] = nodes(codes["skew"], 3)
    out["strim"] = nodes(codes["strobe_trim"], 4)
    return out


def clock_source(name, delay, period):
    high = period / 2 - EDGE
    return (f"v{name} {name}_src 0 pulse(0 {{vdd}} {delay * 1e12:.3f}p {EDGE * 1e12:.0f}p "
            f"{EDGE * 1e12:.0f}p {high * 1e12:.0f}p {period * 1e12:.0f}p)")


def flop_timing(header, cells, folder):
    """Clock-to-output delay of the gearbox flip-flop, its D pin capacitance and its clock-pin load.

    The flip-flop is clocked as ck0 is in the lane and drives a serialiser
    input. A second flip-flop takes a D step through 100 ohm while its clock
    is low, and the charge drawn over the step gives its pin capacitance. A
    third hangs on the clock source through its own 25 ohm, and the model's
    strobe stage reads its clock-pin load in the same way.
    """
    from model import strobe as strobe_stage

    pin_circuit, pin_control = strobe_stage.clock_pin_lines("ck_src")
    # The deck starts from uic with the supply ramping up, because the operating
    # point of the flip-flop with a serialiser behind it fails at ff
    lines = ["* gearbox flip-flop timing", header, cells, spice.kit_cells([FLOP]),
             f"vsup vdd 0 pwl(0 0 {RAMP * 1e12:.0f}p {{vdd}})",
             clock_source("ck", 400e-12, CK_PERIOD), "rck ck_src ck 25",
             f"vd d 0 pulse(0 {{vdd}} 600p {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p "
             f"{(CK_PERIOD - EDGE) * 1e12:.0f}p {2 * CK_PERIOD * 1e12:.0f}p)",
             f"xlaunch 0 vdd ck d qn {FLOP}",
             *transmit.window_decode("vdd", 1, phases=["ck"] * 4),
             "xser 0 0 qn 0 ck ck ck ck " + " ".join(transmit.CONTROLS) + " q vdd 0 ser4to1",
             f"vpin pin_src 0 pwl(0 0 2250p 0 {2250 + EDGE * 1e12:.0f}p {{vdd}})",
             "rpin pin_src pin 100",
             "vmeter pin pin_dut 0",
             f"xload 0 vdd ck pin_dut pin_q {FLOP}", *pin_circuit,
             ".control", f"tran 0.5p 2500p 0 {MAX_STEP * 1e12:.0f}p uic",
             "meas tran supply find v(vdd) at=300p", "let half = supply / 2",
             "meas tran fall trig v(ck) val=$&half rise=2 targ v(qn) val=$&half td=800p fall=1",
             "meas tran rise trig v(ck) val=$&half rise=3 targ v(qn) val=$&half td=1300p rise=1",
             "meas tran charge integ i(vmeter) from=2200p to=2380p",
             "let cpin = charge / supply",
             "echo tcq_fall = $&fall", "echo tcq_rise = $&rise", "echo cpin = $&cpin", *pin_control,
             ".endc", ".end"]
    figures = spice.figures(spice.run("\n".join(lines) + "\n", folder, "flop"))
    out = {k: figures.get(k) for k in ("tcq_fall", "tcq_rise", "cpin")}
    if None in out.values() or not (5e-12 < out["tcq_rise"] < 100e-12 and 5e-12 < out["tcq_fall"] < 100e-12
                                    and 0.05e-15 < out["cpin"] < 5e-15):
        raise measure.MeasureError(f"flip-flop timing out of range: {out}")
    out["clock_pin"] = strobe_stage.clock_pin(figures)
    return out


def ladder_taps(header, cells, codes, folder):
    """Settled tap voltages of the ladder alone, at the corner and codes of the lane."""
    n = code_nodes(codes)
    lines = ["* ladder taps", header, cells,
             "vbench vdd_bench 0 {vdd}",
             "xladder " + " ".join(f"t{k}" for k in range(7)) + " " + " ".join(n["base"] + n["span"])
             + " vdd_bench 0 ref_ladder",
             ".control", "op"]
    lines += [f"echo tap{k} = $&v(t{k})" for k in range(7)]
    lines += [".endc", ".end"]
    figures = spice.figures(spice.run("\n".join(lines) + "\n", folder, "ladder"))
    taps = [figures.get(f"tap{k}") for k in range(7)]
    if None in taps or not all(0 < a < b for a, b in zip(taps, taps[1:])):
        raise measure.MeasureError(f"ladder taps not settled in order: {taps}")
    return taps


def deck(header, cells, codes, tx_lines, neighbour, t_stop, flop, taps, output="lane"):
    n = code_nodes(codes)
    hi = "vdd_bench"
    vdd = codes["vdd"]
    parts = ["* eldwell-pam lane", header, cells]

    # Supplies ramp up from zero, because the operating point of the whole lane
    # does not converge (the transient starts with uic instead)
    b = ["* supplies"]
    b += [f"{src} {net} 0 pwl(0 0 {RAMP * 1e12:.0f}p {{vdd}})" for src, net in
          [("vser", "vdd_ser"), ("vdrv", "vdd_drv"), ("vrx", "vdd_rx"), ("vstb", "vdd_stb"),
           ("vbench", "vdd_bench")]]

    b.append("* transmit clocks behind 25 ohm")
    for k, name in enumerate(PHASES):
        b.append(clock_source(name, T0 + k * CK_PERIOD / 4 - EDGE / 2, CK_PERIOD))
        b.append(f"r{name} {name}_src {name} 25")

    # The gearbox flip-flops stand as sources behind 100 ohm, each edge at the
    # flip-flop's own clock-to-output delay after the ck0 edge that launched it
    b.append("* gearbox outputs")
    edges = [T0 + i * CK_PERIOD for i in range(len(tx_lines))]
    for s in range(len(tx.SLICE_NAMES)):
        for i in range(4):
            values = [int(line[4 * s + i]) for line in tx_lines]
            points = [(0.0, values[0] * vdd)]
            for t, previous, value in zip(edges[1:], values[:-1], values[1:]):
                if value != previous:
                    at = t + (flop["tcq_rise"] if value else flop["tcq_fall"])
                    points += [(at - EDGE / 2, previous * vdd), (at + EDGE / 2, value * vdd)]
            b.append(f"vtx{s}_{i} txw{s}_{i} 0 pwl({pwl(points)})")
            b.append(f"rtx{s}_{i} txw{s}_{i} s{s}d{i} 100")

    b.append("* lane")
    ports = (PHASES + [f"s{s}d{i}" for s in range(len(tx.SLICE_NAMES)) for i in range(4)]
             + ["dq_tx", "dq_rx", "dqs_rx", "iref"] + n["pu"] + n["pd"] + [hi]
             + n["base"] + n["span"] + ["0"] + n["even"] + n["odd"] + n["code"] + n["skew"]
             + n["strim"] + [hi] + [f"qe{k}" for k in range(7)] + [f"qo{k}" for k in range(7)]
             + ["ck_even", "ck_odd", "vdd_ser", "vdd_drv", "vdd_rx", "vdd_stb", "0"])
    b.append("xlane " + " ".join(ports) + " lane")

    b.append("* data channel and the neighbour DQ, its driver as open-circuit levels behind its mean impedance")
    b.append("xch_dq dq_tx dq_rx nb_in nb_out 0 channel")
    # A behavioural source sets no breakpoints: as a PWL voltage source the neighbour's
    # knots added a quarter to the time points, and one chunk stopped at a knot with a
    # time step too small
    pairs = [f"{t * 1e12:.3f}p, {v:.5g}" for t, v in neighbour["points"]]
    b.append("bnb nb_emf 0 v = pwl(time,")
    b += ["+ " + ", ".join(pairs[k:k + 6]) + ("," if k + 6 < len(pairs) else ")")
          for k in range(0, len(pairs), 6)]
    b.append(f"rnb nb_emf nb_in {neighbour['source_ohms']:.4f}")
    b.append("xpad_nb_in nb_in 0 pad")
    b.append("xpad_nb_out nb_out 0 pad")
    b.append(f"rnb_end nb_out 0 {neighbour['odt_ohms']:.4f}")

    b.append("* forwarded strobe through its own channel copy")
    b.append(clock_source("dqs", T0 - EDGE / 2, STROBE_PERIOD))
    b.append("rdqs dqs_src dqs_tx 50")
    b.append("xpad_dqs_tx dqs_tx 0 pad")
    b.append("xch_dqs dqs_tx dqs_rx sb_in sb_out 0 channel")
    b.append("rsb_in sb_in 0 50")
    b.append("rsb_out sb_out 0 50")
    b.append(f"iref iref 0 {codes['iref_sink_ua']}u" if codes["iref_sink_ua"] > 0
             else f"iref vdd_bench iref {-codes['iref_sink_ua']}u")

    b.append("* capture flip-flop D pins on every SR output")
    for k in range(7):
        b.append(f"cqe{k} qe{k} 0 {flop['cpin']:.4g}")
        b.append(f"cqo{k} qo{k} 0 {flop['cpin']:.4g}")

    b.append("* capture flip-flop clock pins, seven on each ADC clock beside its comparators")
    b.append(f"cflops_even ck_even 0 {7 * flop['clock_pin']:.4g}")
    b.append(f"cflops_odd ck_odd 0 {7 * flop['clock_pin']:.4g}")

    saved = (["v(dq_rx)", "v(dq_tx)", "v(nb_in)", "v(ck_even)", "v(ck_odd)", "v(dqs_rx)"]
             + [f"v(qe{k})" for k in range(7)] + [f"v(qo{k})" for k in range(7)]
             + [f"v(xlane.t{k})" for k in range(7)]
             + [f"i({s})" for s in SUPPLIES.values()]
             + [f"v({p}_src)" for p in PHASES] + [f"i(v{p})" for p in PHASES])
    # The taps start settled: from zero their decoupling would take tens of
    # nanoseconds through the ladder, which silicon spends long before training
    b.append(".ic " + " ".join(f"v(xlane.t{k})={v:.5f}" for k, v in enumerate(taps)))
    b.append(".option klu")
    b.append(f".tran 1p {t_stop * 1e12:.0f}p 0 {MAX_STEP * 1e12:.0f}p uic")
    b.append(".control")
    b.append("set wr_singlescale")
    b.append("set wr_vecnames")
    b.append("save " + " ".join(saved))
    b.append("run")
    b.append("rusage all")
    b.append(f"wrdata {output}.dat " + " ".join(saved))
    b.append(".endc")
    b.append(".end")
    parts.append("\n".join(b))
    return "\n".join(parts) + "\n", saved


def decisions(t, wave, clock, flops, vdd, capture):
    """Comparator decisions at each rising edge of clock, read as rx_gearbox captures them.

    The decision of an edge is captured on the next edge of the same clock
    after the clock tree, so each SR output is read at both ends of the
    capture window: tree_min less setup and tree_max plus hold.
    """
    edges = waves.crossings(t, wave[clock], vdd / 2, rising=True)
    edges = edges[edges > T0]
    early = edges[1:] + (capture["tree_min_ps"] - capture["flop_setup_ps"]) * 1e-12
    late = edges[1:] + (capture["tree_max_ps"] + capture["flop_hold_ps"]) * 1e-12
    keep = late < t[-1]
    reads = []
    for at in (early[keep], late[keep]):
        reads.append(np.array([waves.sample(t, wave[f], at) > vdd / 2 for f in flops], dtype=int).T)
    return edges[:-1][keep], reads[0], reads[1]


def netlists(signoff_netlist=None):
    """Leaf cells and parents as prepared by make, from signoff's netlist or the default build."""
    if signoff_netlist:
        text = Path(signoff_netlist).read_text()
        folder = spice.included_folder(text)
    else:
        folder = ROOT / "build" / "netlist" / "single"
        text = "".join(f'.include "{folder / c}.sp"\n' for c in CELLS)
    parents = "".join(f'.include "{folder / p}.sp"\n' for p in PARENTS)
    for name in CELLS + PARENTS:
        if not (folder / f"{name}.sp").is_file():
            raise spice.SimulationError(f"no prepared netlist {folder / name}.sp (make netlists)")
    text = text.rstrip("\n") + "\n"
    return spice.resolve_includes(text), spice.resolve_includes(text + parents)


def neighbour_drive(params, fir, levels, t_first, skew=0.0):
    """Open-circuit voltage of the neighbour DQ as a function of lane time.

    The neighbour holds its first level before its first symbol and its last
    after. Each change of driver state is shaped by the measured edge and
    crosses its mid level skew (s) after our own driver would cross for the
    same transition after that symbol's boundary.
    """
    drive = params["tx"]
    emf = tx.emf(drive)
    held = list(levels) + [levels[-1]] * 2
    states = tx.states_of(held, fir, previous=held[0])
    before = [tx.state(held[0], held[0], fir)] + states[:-1]
    steps, centres = [], []
    for n, (a, b) in enumerate(zip(before, states)):
        if a != b:
            steps.append(emf[b] - emf[a])
            centres.append(t_first + n * UI + tx.delay(drive, fir, a, b) + skew)
    grid = np.asarray(drive["edge_time"], dtype=float)
    rise = np.asarray(drive["edge_rise"], dtype=float)
    fall = np.asarray(drive["edge_fall"], dtype=float)

    # Knots only where the edge bends, to keep the source short
    offsets = {direction: grid[measure.simplified_knots(grid, shape, KNOT_TOLERANCE)]
               for direction, shape in ((True, rise), (False, fall))}
    knots = np.unique(np.round(np.concatenate(
        [centre + offsets[step > 0] for step, centre in zip(steps, centres)]), 16))

    def volts(times):
        return measure.edge_sum(times, emf[before[0]], steps, centres, grid, rise, fall)

    return knots, volts, states


def neighbour_points(knots, volts, start, stop):
    """PWL points of the neighbour for a chunk that starts at lane time start."""
    inside = knots[(knots > start + 0.5e-12) & (knots < stop)]
    times = np.concatenate([[start], inside, [stop]])
    return list(zip(times - start, volts(times)))


def skew_edges(params, fir, symbols, neighbour, t_first, skew=0.0):
    """Symbols at which both DQs step by two levels or more, with each line's mid level and direction.

    The expected time lies halfway between our driver's crossing and the
    neighbour's, skew (s) later, so both crossings sit well inside the window.
    """
    drive = params["tx"]
    levels = drive["levels"]
    victim = tx.states_of(symbols, fir, previous=0)
    victim_before = [tx.state(0, 0, fir)] + victim[:-1]
    other = tx.states_of(neighbour, fir, previous=neighbour[0])
    other_before = [tx.state(neighbour[0], neighbour[0], fir)] + other[:-1]
    edges = []
    for n in range(1, len(symbols)):
        if abs(symbols[n] - symbols[n - 1]) < 2 or abs(neighbour[n] - neighbour[n - 1]) < 2:
            continue
        a, b = victim_before[n], victim[n]
        c, d = other_before[n], other[n]
        expected = t_first + n * UI + tx.delay(drive, fir, a, b) + skew / 2
        edges.append((expected, (levels[a] + levels[b]) / 2, levels[b] > levels[a],
                      (levels[c] + levels[d]) / 2, levels[d] > levels[c]))
    return edges


def chunk_plan(n_symbols, t_first, count):
    """Start cycle, stop time and first owned symbol of every chunk, in lane time.

    One chunk is the whole lane from the first idle cycle. With more, the
    checked symbols are shared out and each chunk starts whole clock cycles
    early enough to have LEAD of settling before its first own symbol, the
    first chunk's own symbols starting with the preamble.
    """
    if count < 1 or count > (n_symbols - PREAMBLE) // 16:
        raise measure.MeasureError(f"cannot share {n_symbols - PREAMBLE} checked symbols among {count} chunks")
    owned = [PREAMBLE + round(k * (n_symbols - PREAMBLE) / count) for k in range(count)] + [n_symbols]
    owned[0] = 0
    plan = []
    for k in range(count):
        if count == 1:
            start = 0
        else:
            settle_from = PREAMBLE if k == 0 else owned[k]
            start = max(0, int(np.floor((t_first + settle_from * UI - LEAD - T0) / CK_PERIOD)))
        plan.append({"start": start, "stop": t_first + owned[k + 1] * UI + TAIL, "first": owned[k]})
    return plan


def chunk_edges(t, wave, clock, vdd, low, high):
    edges = waves.crossings(t, wave[clock], vdd / 2, rising=True)
    return edges[(edges > low) & (edges < high)]


def stitch(chunks, cuts):
    """One waveform from the chunks, each kept from its own cut to the next."""
    out = {}
    for name in chunks[0]:
        pieces = []
        for k, wave in enumerate(chunks):
            t = wave["time"]
            keep = (t >= cuts[k]) & (t < cuts[k + 1])
            pieces.append(wave[name][keep])
        out[name] = np.concatenate(pieces)
    return out


def handover(before, after, cut, vdd):
    """Largest clock-edge shift (s) and input and tap differences (V) of two chunks,
    from their cut to the end of the earlier one."""
    end = before["time"][-1]
    reach = STROBE_PERIOD / 4
    if not (after["time"][0] < cut < end - reach):
        raise measure.MeasureError(f"the chunks do not overlap past the cut at {cut * 1e12:.0f} ps")

    # Every edge of either chunk needs one of the other within a quarter cycle
    shift = 0.0
    for clock in ("v(ck_even)", "v(ck_odd)"):
        first = waves.crossings(before["time"], before[clock], vdd / 2, rising=True)
        second = waves.crossings(after["time"], after[clock], vdd / 2, rising=True)
        own = [edges[(edges > cut) & (edges < end - reach)] for edges in (first, second)]
        if own[0].size == 0 or own[1].size == 0:
            raise measure.MeasureError(f"no {clock} edges in one chunk from the cut at {cut * 1e12:.0f} ps")
        for edges, other in ((own[0], second), (own[1], first)):
            apart = np.abs(other[np.argmin(np.abs(other[None, :] - edges[:, None]), axis=1)] - edges)
            if np.any(apart > reach):
                at = edges[np.argmax(apart)]
                raise measure.MeasureError(f"a {clock} edge at {at * 1e12:.0f} ps is missing from one chunk")
            shift = max(shift, float(np.max(apart)))

    # Input and taps on the time points of both chunks
    grid = np.union1d(before["time"], after["time"])
    grid = grid[(grid >= cut) & (grid <= end)]

    def apart(name):
        return float(np.max(np.abs(np.interp(grid, before["time"], before[name])
                                   - np.interp(grid, after["time"], after[name]))))

    return shift, apart("v(dq_rx)"), max(apart(f"v(xlane.t{k})") for k in range(7))


def handover_words(before, after, cut, vdd, capture):
    """Comparator words that two chunks decide differently over three strobe cycles before their cut and one after."""
    low, high = cut - 3 * STROBE_PERIOD, cut + STROBE_PERIOD
    words = 0
    for clock, prefix in (("v(ck_even)", "qe"), ("v(ck_odd)", "qo")):
        names = [f"v({prefix}{k})" for k in range(7)]
        edges_a, early_a, late_a = decisions(before["time"], before, clock, names, vdd, capture)
        edges_b, early_b, late_b = decisions(after["time"], after, clock, names, vdd, capture)
        for k, at in enumerate(edges_a):
            if not (low < at < high):
                continue
            j = int(np.argmin(np.abs(edges_b - at)))
            if abs(edges_b[j] - at) > STROBE_PERIOD / 4:
                raise measure.MeasureError(f"no edge of the next chunk near {at * 1e12:.0f} ps")
            words += int(np.any(early_a[k] != early_b[j]) or np.any(late_a[k] != late_b[j]))
    return words


def handover_figures(shifts, differences, taps_apart, words):
    """Worst clock shift (ps), input and tap differences (mV) over every cut, which must agree."""
    figures = {"chunk_edge_shift_ps": max(shifts) * 1e12, "chunk_input_shift_mv": max(differences) * 1e3,
               "chunk_tap_shift_mv": max(taps_apart) * 1e3}
    apart = ", ".join(f"{name} = {value:.3f}" for name, value in figures.items())
    if words:
        raise measure.MeasureError(f"{words} comparator words differ between neighbouring chunks "
                                   f"where they overlap, so a chunk did not start settled ({apart})")
    if max(shifts) > EDGE_AGREEMENT or max(differences + taps_apart) > LEVEL_AGREEMENT:
        raise measure.MeasureError(f"the chunks differ from the cut on ({apart}), against "
                                   f"{EDGE_AGREEMENT * 1e12:.1f} ps and {LEVEL_AGREEMENT * 1e3:.1f} mV")
    return figures


def run_stats(log):
    """Time points, rejected points and Newton iterations of a run, from its rusage."""
    found = {}
    for key, pattern in (("timepoints", r"Transient timepoints\s*=\s*(\d+)"),
                         ("rejected", r"Rejected timepoints\s*=\s*(\d+)"),
                         ("iterations", r"Transient iterations\s*=\s*(\d+)")):
        match = re.search(pattern, log)
        if not match:
            raise measure.MeasureError(f"no {key} in the run's statistics")
        found[key] = int(match.group(1))
    return found


def run_lane(corner, header, folder, codes, cells, full, aperture_ps, capture, reuse=False,
             seed=MISMATCH_SEED, params=None, chunks=CHUNKS, jobs=None, neighbour_skew=0.0):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.CORNERS[corner]["vdd"]
    codes = dict(codes, vdd=vdd)
    fir = int(codes["fir"])

    stream = rtl.tx_stream(IDLE_CYCLES, words=WORDS, fir=fir, workdir=folder / "rtl_tx")
    tx_lines, symbols = stream.lines, list(stream.levels)
    cycle0, input0 = stream.preamble.line, stream.preamble.input
    t_first = T0 + cycle0 * CK_PERIOD + WINDOW[input0]
    n_symbols = len(symbols)
    t_stop = t_first + n_symbols * UI + TAIL

    # Neighbour DQ on the same clock, one symbol for each of ours
    rng = np.random.default_rng(NEIGHBOUR_SEED)
    neighbour = [int(level) for level in rng.integers(0, 4, n_symbols)]
    knots, emf_at, _ = neighbour_drive(params, fir, neighbour, t_first, neighbour_skew)
    network = {"source_ohms": tx.source_ohms(params["tx"]), "odt_ohms": params["channel"]["odt_ohms"]}

    flop = flop_timing(header, cells, folder / "flop")
    taps = ladder_taps(header, cells, codes, folder / "ladder")
    plan = chunk_plan(n_symbols, t_first, chunks)
    texts, saved = [], None
    for k, part in enumerate(plan):
        offset = part["start"] * CK_PERIOD
        nb = dict(network, points=neighbour_points(knots, emf_at, offset, part["stop"]))
        text, saved = deck(header, full, codes, tx_lines[part["start"]:], nb, part["stop"] - offset,
                           flop, taps, output=f"lane{k}")
        text, _ = mismatch.apply(text, seed, title=True, root="xlane", only=ADCS)
        texts.append(text)

    cpu = wall = float("nan")
    logs = [None] * len(plan)
    if not reuse:
        start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        start_wall = time.time()
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs or len(plan)) as pool:
            runs = [pool.submit(spice.run, text, folder / f"chunk{k}", f"lane{k}") for k, text in enumerate(texts)]
            logs = [run.result() for run in runs]
        end_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (end_cpu.ru_utime - start_cpu.ru_utime) + (end_cpu.ru_stime - start_cpu.ru_stime)
        wall = time.time() - start_wall
    else:
        logs = [(folder / f"chunk{k}" / f"lane{k}.log").read_text() for k in range(len(plan))]

    # Each chunk back on lane time
    parts = []
    for k, part in enumerate(plan):
        wave = waves.read_wrdata(folder / f"chunk{k}" / f"lane{k}.dat", saved)
        end = part["stop"] - part["start"] * CK_PERIOD
        if wave["time"][-1] < end - 2e-12:
            raise measure.MeasureError(f"chunk {k} stopped at {wave['time'][-1]:.3e} s, before {end:.3e} s")
        wave["time"] = wave["time"] + part["start"] * CK_PERIOD
        parts.append(wave)

    # Cut between chunks midway from a ck_even edge to the next ck_odd edge, where no clock moves.
    # The cut comes before the first own symbol of the later chunk reaches the ADCs, so the earlier
    # chunk still runs TAIL past it.
    figures = {}
    cuts, shifts, differences, taps_apart, words = [-np.inf], [], [], [], 0
    for k in range(1, len(plan)):
        before = parts[k - 1]
        due = t_first + plan[k]["first"] * UI
        even = chunk_edges(before["time"], before, "v(ck_even)", vdd, due, due + 2 * STROBE_PERIOD)
        odd = chunk_edges(before["time"], before, "v(ck_odd)", vdd, due, due + 3 * STROBE_PERIOD)
        if even.size == 0 or not np.any(odd > even[0]):
            raise measure.MeasureError(f"no clock edges to cut chunk {k - 1} from chunk {k}")
        cut = (even[0] + odd[odd > even[0]][0]) / 2
        shift, difference, tap_difference = handover(before, parts[k], cut, vdd)
        shifts.append(shift)
        differences.append(difference)
        taps_apart.append(tap_difference)
        words += handover_words(before, parts[k], cut, vdd, capture)
        cuts.append(cut)
    cuts.append(np.inf)
    figures["chunks"] = len(plan)
    if shifts:
        figures.update(handover_figures(shifts, differences, taps_apart, words))
    wave = stitch(parts, cuts)
    t = wave["time"]
    if t[-1] < t_stop - 2e-12:
        raise measure.MeasureError(f"simulation stopped at {t[-1]:.3e} s, before {t_stop:.3e} s")
    simulated = sum(part["stop"] - part["start"] * CK_PERIOD for part in plan)
    stats = [run_stats(log) for log in logs]
    for key in ("timepoints", "rejected", "iterations"):
        figures[key] = sum(s[key] for s in stats)

    # Neighbour against our own driver at the near end
    skew, pairs = measure.edge_skew(t, wave["v(dq_tx)"], wave["v(nb_in)"],
                                    skew_edges(params, fir, symbols, neighbour, t_first, neighbour_skew),
                                    SKEW_WINDOW)
    figures["neighbour_skew_target_ps"] = neighbour_skew * 1e12
    figures["neighbour_skew_ps"] = skew * 1e12
    figures["neighbour_skew_edges"] = pairs

    # Symbol windows at the ADC input
    lag, score = measure.align(t, wave["v(dq_rx)"], symbols, t_first, UI, search=(0, 0.7e-9))
    t_rx = t_first + lag

    aperture = aperture_ps * 1e-12
    sides = {}
    for side, prefix in (("even", "qe"), ("odd", "qo")):
        clock = "v(ck_even)" if side == "even" else "v(ck_odd)"
        edges, early, late = decisions(t, wave, clock, [f"v({prefix}{k})" for k in range(7)], vdd, capture)
        sides[side] = (edges, early, late)

    instants = []
    for side, (edges, early, late) in sides.items():
        for k, at in enumerate(edges):
            instants.append((at, side, early[k], late[k]))
    instants.sort(key=lambda x: x[0])
    by_symbol = {}
    for at, side, early, late in instants:
        j = int(measure.symbol_of(at + aperture, t_rx, UI))
        if 0 <= j < n_symbols:
            if j in by_symbol:
                raise measure.MeasureError(f"symbol {j} sampled twice")
            by_symbol[j] = (at, side, early, late)
    missing = [j for j in range(n_symbols) if j not in by_symbol]
    if missing:
        raise measure.MeasureError(f"symbols never sampled: {missing[:8]}")

    checked = range(PREAMBLE, n_symbols)

    # Bits against those sent, at both ends of the capture window
    expected = 2 * (n_symbols - PREAMBLE)
    errors = []
    for read in (2, 3):
        received = [measure.thermometer_level(by_symbol[j][read]) for j in checked]
        count, offset = measure.bit_errors([symbols[j] for j in checked], received)
        errors.append(count)
        figures[f"errors_{'early' if read == 2 else 'late'}"] = count
        figures[f"offset_{'early' if read == 2 else 'late'}"] = offset
    figures["errors"] = max(errors)
    figures["bits"] = expected
    figures["capture_mismatches"] = int(sum(np.sum(by_symbol[j][2] != by_symbol[j][3]) for j in checked))

    # The RTL's own checker on the early read, printed beside the count
    rx_lines = []
    for j in range(0, n_symbols - 1, 2):
        rx_lines.append("".join(str(b) for b in by_symbol[j][2]) + "".join(str(b) for b in by_symbol[j + 1][2]))
    checker_errors, checker_bits, _ = rtl.rx_check(rx_lines, workdir=folder / "rtl_rx", words=WORDS)
    figures["checker_errors"] = checker_errors
    figures["checker_bits"] = checker_bits

    # Each comparator's decisions against the input at its aperture
    for side, (edges, early, late) in sides.items():
        js = [j for j in checked if by_symbol[j][1] == side]
        at = np.array([by_symbol[j][0] for j in js]) + aperture
        inputs = waves.sample(t, wave["v(dq_rx)"], at)
        taps_now = np.array([waves.sample(t, wave[f"v(xlane.t{k})"], at) for k in range(7)]).T
        counts = measure.disagreements(np.array([by_symbol[j][2] for j in js]), inputs, taps_now)
        for k, c in enumerate(counts):
            figures[f"disagree_{side}{k}"] = int(c)

        # Eye at the aperture, and the shift of the best eye from it
        levels = [symbols[j] for j in js]
        figures[f"eye_{side}_mv"] = min(measure.eye_heights(inputs, levels)) * 1e3
        figures[f"phase_{side}_ui"] = float(np.mean((at - t_rx) / UI - np.array(js)))
        scan = []
        for shift in np.arange(-60e-12, 61e-12, 2e-12):
            v = waves.sample(t, wave["v(dq_rx)"], at + shift)
            scan.append((min(measure.eye_heights(v, levels)), shift))
        best_eye, best_shift = max(scan)
        figures[f"best_shift_{side}_ps"] = best_shift * 1e12
        figures[f"best_eye_{side}_mv"] = best_eye * 1e3
    figures["eye_mv"] = min(figures["eye_even_mv"], figures["eye_odd_mv"])

    # Every checked decision and its input, to set one run beside another
    record = []
    for j in checked:
        at, side, early, late = by_symbol[j]
        record.append({"symbol": j, "side": side, "early": "".join(str(b) for b in early),
                       "late": "".join(str(b) for b in late),
                       "input_mv": float(waves.sample(t, wave["v(dq_rx)"], [at + aperture])[0] * 1e3)})
    (folder / "decisions.json").write_text(json.dumps(record, indent=0))
    figures["disagreements"] = sum(v for k, v in figures.items() if k.startswith("disagree_"))

    # Supply power over the checked symbols, transmit phases included
    window = (t_first + PREAMBLE * UI, t_first + n_symbols * UI)
    total = 0.0
    for group, source in SUPPLIES.items():
        power = measure.average_power(t, wave[f"i({source})"], vdd, window)
        figures[f"power_{group}_mw"] = power * 1e3
        total += power
    phases = sum(measure.source_power(t, wave[f"v({p}_src)"], wave[f"i(v{p})"], window) for p in PHASES)
    figures["power_phases_mw"] = phases * 1e3
    total += phases
    figures["power_mw"] = total * 1e3
    figures["energy_pj_per_bit"] = total / 16e9 * 1e12

    figures["cpu_s"] = cpu
    figures["wall_s"] = wall
    figures["simulated_ns"] = simulated * 1e9
    figures["cpu_s_per_bit"] = cpu / (2 * simulated / UI)
    figures["symbols_simulated"] = n_symbols
    figures["delay_code"] = codes["delay"]
    figures["aperture_ps"] = aperture_ps
    figures["tcq_rise_ps"] = flop["tcq_rise"] * 1e12
    figures["tcq_fall_ps"] = flop["tcq_fall"] * 1e12
    figures["flop_pin_ff"] = flop["cpin"] * 1e15
    for k, v in enumerate(taps):
        figures[f"tap{k}_mv"] = v * 1e3
    figures["align_lag_ps"] = lag * 1e12
    figures["align_score"] = score
    figures["mismatch_seed"] = seed
    sent = {"symbols": symbols, "neighbour": neighbour, "first_ps": (t_first - T0) * 1e12,
            "checked_from": PREAMBLE, "neighbour_skew_ps": neighbour_skew * 1e12}
    (folder / "pattern.json").write_text(json.dumps(sent))
    return figures


def agreement(params, codes, figures, folder):
    """Worst eye of the model on the lane's own symbols, codes and neighbour, against the lane's."""
    sent = json.loads((Path(folder) / "pattern.json").read_text())
    idle = (sent["first_ps"] * 1e-12 - tx.BOUNDARY) / UI
    if abs(idle - eye.IDLE) > 1e-6 or len(sent["neighbour"]) != len(sent["symbols"]):
        raise measure.MeasureError(f"lane symbols are not on the model's grid ({idle} idle symbols)")
    model = eye.pattern_eye(params, sent["symbols"], sent["neighbour"], codes,
                            first=sent["checked_from"], skew_ps=float(sent["neighbour_skew_ps"]))
    return {"model_eye_even_mv": model.eye_even_mv, "model_eye_odd_mv": model.eye_odd_mv,
            "model_eye_mv": model.eye_mv,
            "eye_agreement_pct": eye.eye_agreement(model.eye_mv, figures["eye_mv"])}


def worst_neighbour_skew(params, log=print):
    """The neighbour's worst skew within the byte's budget, by the short search on the corner's model."""
    began = time.process_time()
    skew, rates = centre.short_skew_search(params)
    seconds = time.process_time() - began
    log("model estimate against neighbour skew: " + ", ".join(
        f"{s * 1e12:+.2f} ps {ber.log10_rate(r):.2f}" for s, r in sorted(rates.items())))
    return skew, seconds


def trained_codes(corner, folder, params_path=None, seed=MISMATCH_SEED, workers=None):
    """Characterise the corner (or read params_path), train pam_core on its model at the neighbour's worst skew.

    Returns the model's parameters, the training result, the skew (s) and
    the CPU seconds of the skew search.
    """
    run = setup.from_environment(corner, folder / "model")
    run = dataclasses.replace(run, folder=folder / "model")
    run.folder.mkdir(parents=True, exist_ok=True)
    if params_path is None:
        params = characterise(run, log=lambda text: print(text, file=sys.stderr), workers=workers, seed=seed)
    else:
        params = setup.load(params_path)
        if params.get("seed") != seed:
            raise setup.CharacterisationError(f"{params_path} was characterised at mismatch seed "
                                              f"{params.get('seed')}, not {seed}")
    params_path = setup.save(params, run.folder / PARAMS)
    skew, seconds = worst_neighbour_skew(params)
    print(f"worst neighbour skew within the budget: {skew * 1e12:+.2f} ps")
    result = training.train(params_path, folder / "training", skew_ps=skew * 1e12)
    return params, result, skew, seconds


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    ap.add_argument("--out", default=None)
    ap.add_argument("--params", default=None, help="a characterised corner to reuse instead of simulating the blocks")
    ap.add_argument("--delay", type=int, default=None, help="override the trained strobe delay code")
    ap.add_argument("--aperture", type=float, default=None, help="comparator aperture in ps")
    ap.add_argument("--capture", default=str(CAPTURE), help="capture budget file")
    ap.add_argument("--reuse", action="store_true",
                    help="measure the last run again, with its characterised corner and codes")
    ap.add_argument("--chunks", type=int, default=CHUNKS,
                    help="time chunks of the transient; 1 runs the whole lane from the first idle cycle")
    ap.add_argument("--jobs", type=int, default=None, help="chunks run at once (default all)")
    ap.add_argument("--seed", type=int, default=MISMATCH_SEED, help="mismatch seed of the comparators")
    ap.add_argument("--train-only", action="store_true", help="stop after training")
    ap.add_argument("--workers", type=int, default=None,
                    help="ngspice runs at a time in the characterisation (default that of model/characterise.py)")
    args = ap.parse_args(argv)
    started = time.time()

    if os.environ.get("SIGNOFF_HEADER"):
        corner = os.environ["SIGNOFF_CORNER"]
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        signoff_netlist = os.environ["SIGNOFF_NETLIST"]
    else:
        corner = args.corner
        header = spice.header(corner)
        folder = Path(args.out or ROOT / "build" / "lane" / corner).resolve()
        signoff_netlist = None
    folder.mkdir(parents=True, exist_ok=True)

    try:
        search_seconds = 0.0
        if args.reuse:
            params = setup.load(folder / "model" / PARAMS)
            codes = json.loads((folder / "codes.json").read_text())
            skew = float(json.loads((folder / "pattern.json").read_text())["neighbour_skew_ps"]) * 1e-12
            print("characterisation, training, the neighbour's skew and the lane's run of the last time are reused")
        else:
            params, result, skew, search_seconds = trained_codes(corner, folder, args.params, args.seed, args.workers)
            print(f"training_done = {int(result['done'])}")
            print(f"training_words = {result['words']}")
            if not result["done"]:
                # Without trained codes the lane has nothing to run, so its rows fail for want of figures
                print(f"training at {corner} ended in {result['text']}, so the lane was not run")
                return 0
            codes = training.lane_codes(result)
            if args.train_only:
                return 0
        if args.delay is not None:
            codes = dict(codes, delay=args.delay)
        (folder / "codes.json").write_text(json.dumps(codes, indent=1))
        print("codes from the logic: " + ", ".join(f"{k} {v}" for k, v in codes.items()))

        cells, full = netlists(signoff_netlist)
        capture = comparator.capture_budget(args.capture, corner)
        if args.aperture is None:
            aperture = strongarm.aperture_delay(header, cells, folder / "aperture") * 1e12
        else:
            aperture = args.aperture
        figures = run_lane(corner, header, folder, codes, cells, full, aperture, capture, args.reuse,
                           seed=args.seed, params=params, chunks=args.chunks, jobs=args.jobs,
                           neighbour_skew=skew)
        figures["skew_search_cpu_s"] = search_seconds
    except (spice.SimulationError, measure.MeasureError, comparator.MeasureError, rtl.RtlError,
            strongarm.BenchError, setup.CharacterisationError, training.TrainingError,
            link.LinkError, ber.EstimateError, eye.EyeError, KeyError) as err:
        print(f"lane bench failed: {err}", file=sys.stderr)
        return 1

    # Without the model's eye only the agreement row goes unmeasured, so the lane's own
    # figures are printed and the bench still ends well
    failed = None
    try:
        figures.update(agreement(params, codes, figures, folder))
    except (measure.MeasureError, link.LinkError, eye.EyeError, KeyError, TypeError) as err:
        failed = err
    figures["bench_wall_s"] = time.time() - started
    (folder / "figures.json").write_text(json.dumps(figures, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if failed is not None:
        print(f"no eye agreement, the model's pattern eye failed: {failed}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
