#!/usr/bin/env python3
"""Transistor lane bench: PRBS7 PAM4 from the RTL through serialisers, driver, pads and channel into both ADCs."""

import argparse
import dataclasses
import json
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from eldwell import lane as measure  # noqa: E402
from eldwell import comparator, mismatch, rtl, spice, training, waves  # noqa: E402
from model import corner as setup  # noqa: E402
from model import eye, link, tx  # noqa: E402
from model.characterise import characterise  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import strongarm  # noqa: E402

ROOT = spice.ROOT
CELLS = ["ser4to1", "sst_driver", "odt", "pad", "channel", "ref_ladder", "strongarm",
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


def stepped(times, values, edge=EDGE):
    """PWL points of a stepped waveform whose value k is centred on times[k]."""
    points = [(0.0, values[0])]
    for t, previous, value in zip(times[1:], values[:-1], values[1:]):
        if value != previous:
            points.append((t - edge / 2, previous))
            points.append((t + edge / 2, value))
    return points


def code_nodes(codes):
    hi, lo = "vdd_bench", "0"

    def nodes(value, width):
        return [hi if b else lo for b in bits(value, width)]

    out = {}
    out["pu"] = nodes(codes["pu"], 5)
    out["pd"] = nodes(codes["pd"], 5)
    out["base"] = nodes(codes["base"], 4)
    out["span"] = nodes(codes["span"], 4)
    out["even"] = sum((nodes(c, 6) for c in codes["trim_even"]), [])
    out["odd"] = sum((nodes(c, 6) for c in codes["trim_odd"]), [])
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
             "xser 0 0 qn 0 ck ck ck ck q vdd 0 ser4to1",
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


def deck(header, cells, codes, tx_lines, neighbour, t_stop, flop, taps):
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
    for s in range(6):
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
    ports = (PHASES + [f"s{s}d{i}" for s in range(6) for i in range(4)]
             + ["dq_tx", "dq_rx", "dqs_rx", "iref"] + n["pu"] + n["pd"] + [hi]
             + n["base"] + n["span"] + ["0"] + n["even"] + n["odd"] + n["code"] + n["skew"]
             + n["strim"] + [hi] + [f"qe{k}" for k in range(7)] + [f"qo{k}" for k in range(7)]
             + ["ck_even", "ck_odd", "vdd_ser", "vdd_drv", "vdd_rx", "vdd_stb", "0"])
    b.append("xlane " + " ".join(ports) + " lane")

    b.append("* data channel with the neighbour launched on the victim's clock")
    b.append("xch_dq dq_tx dq_rx nb_in nb_out 0 channel")
    nb_times, nb_levels = neighbour
    b.append(f"vnb nb_src 0 pwl({pwl(stepped(nb_times, [vdd * l / 3 for l in nb_levels]))})")
    b.append("rnb nb_src nb_in 50")
    b.append("rnb_end nb_out 0 50")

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

    saved = (["v(dq_rx)", "v(dq_tx)", "v(ck_even)", "v(ck_odd)", "v(dqs_rx)"]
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
    b.append("wrdata lane.dat " + " ".join(saved))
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


def run_lane(corner, header, folder, codes, cells, full, aperture_ps, capture, reuse=False,
             seed=MISMATCH_SEED):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.CORNERS[corner]["vdd"]
    codes = dict(codes, vdd=vdd)

    tx = rtl.tx_stream(IDLE_CYCLES, words=WORDS, fir=bool(codes["fir"]), workdir=folder / "rtl_tx")
    tx_lines, symbols = tx.lines, list(tx.levels)
    cycle0, input0 = tx.preamble.line, tx.preamble.input
    t_first = T0 + cycle0 * CK_PERIOD + WINDOW[input0]
    n_symbols = len(symbols)
    t_stop = t_first + n_symbols * UI + TAIL

    rng = np.random.default_rng(7)
    n_neighbour = int((t_stop - t_first) / UI) + PREAMBLE + 40
    nb_start = t_first - (PREAMBLE + 24) * UI
    nb_levels = list(rng.integers(0, 4, n_neighbour))
    nb_times = [0.0] + [nb_start + j * UI for j in range(1, n_neighbour)]
    nb_sent = [int(level) for level in nb_levels[1:]]
    kept = [j for j, at in enumerate(nb_times) if j == 0 or at > EDGE]
    nb_times, nb_levels = [nb_times[j] for j in kept], [nb_levels[j] for j in kept]

    flop = flop_timing(header, cells, folder / "flop")
    taps = ladder_taps(header, cells, codes, folder / "ladder")
    text, saved = deck(header, full, codes, tx_lines, (nb_times, nb_levels), t_stop, flop, taps)
    text, _ = mismatch.apply(text, seed, title=True, root="xlane", only=ADCS)
    cpu = wall = float("nan")
    if not reuse:
        start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        start_wall = time.time()
        spice.run(text, folder, "lane")
        end_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (end_cpu.ru_utime - start_cpu.ru_utime) + (end_cpu.ru_stime - start_cpu.ru_stime)
        wall = time.time() - start_wall

    wave = waves.read_wrdata(folder / "lane.dat", saved)
    t = wave["time"]
    if t[-1] < t_stop - 2e-12:
        raise measure.MeasureError(f"simulation stopped at {t[-1]:.3e} s, before {t_stop:.3e} s")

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
    figures = {}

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
    figures["cpu_s_per_bit"] = cpu / (2 * t_stop / UI)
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
    sent = {"symbols": symbols, "first_ps": (t_first - T0) * 1e12, "neighbour": nb_sent,
            "neighbour_first_ps": (nb_start + UI - T0) * 1e12, "checked_from": PREAMBLE}
    (folder / "pattern.json").write_text(json.dumps(sent))
    return figures


def agreement(params, codes, figures, folder):
    """Worst eye of the model on the lane's own symbols, codes and neighbour, against the lane's."""
    sent = json.loads((Path(folder) / "pattern.json").read_text())
    idle = (sent["first_ps"] * 1e-12 - tx.BOUNDARY) / UI
    lead = (sent["first_ps"] - sent["neighbour_first_ps"]) * 1e-12 / UI
    if abs(idle - eye.IDLE) > 1e-6 or abs(lead - round(lead)) > 1e-6:
        raise measure.MeasureError(f"lane symbols are not on the model's grid ({idle}, {lead})")
    model = eye.pattern_eye(params, sent["symbols"], sent["neighbour"], codes,
                            first=sent["checked_from"], lead=round(lead))
    return {"model_eye_even_mv": model.eye_even_mv, "model_eye_odd_mv": model.eye_odd_mv,
            "model_eye_mv": model.eye_mv,
            "eye_agreement_pct": eye.eye_agreement(model.eye_mv, figures["eye_mv"])}


def trained_codes(corner, folder, params_path=None):
    """Characterise the corner (or read params_path), train pam_core on its model, and hand over the codes."""
    run = setup.from_environment(corner, folder / "model")
    run = dataclasses.replace(run, folder=folder / "model")
    run.folder.mkdir(parents=True, exist_ok=True)
    if params_path is None:
        params = characterise(run, log=lambda text: print(text, file=sys.stderr))
    else:
        params = setup.load(params_path)
    params_path = setup.save(params, run.folder / PARAMS)
    result = training.train(params_path, folder / "training")
    return params, result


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
    args = ap.parse_args(argv)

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
        if args.reuse:
            params = setup.load(folder / "model" / PARAMS)
            codes = json.loads((folder / "codes.json").read_text())
            print("characterisation, training and the lane's run of the last time are reused")
        else:
            params, result = trained_codes(corner, folder, args.params)
            print(f"training_done = {int(result['done'])}")
            print(f"training_words = {result['words']}")
            if not result["done"]:
                # Without trained codes the lane has nothing to run, so its rows fail for want of figures
                print(f"training at {corner} ended in {result['text']}, so the lane was not run")
                return 0
            codes = training.lane_codes(result)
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
        figures = run_lane(corner, header, folder, codes, cells, full, aperture, capture, args.reuse)
        figures.update(agreement(params, codes, figures, folder))
    except (spice.SimulationError, measure.MeasureError, comparator.MeasureError, rtl.RtlError,
            strongarm.BenchError, setup.CharacterisationError, training.TrainingError,
            link.LinkError, eye.EyeError, KeyError) as err:
        print(f"lane bench failed: {err}", file=sys.stderr)
        return 1
    (folder / "figures.json").write_text(json.dumps(figures, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
