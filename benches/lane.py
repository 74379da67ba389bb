#!/usr/bin/env python3
"""Transistor lane bench: PRBS7 PAM4 from the RTL through serialisers, driver, pads and channel into both ADCs."""

import argparse
import json
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from eldwell import lane as measure  # noqa: E402
from eldwell import rtl, spice  # noqa: E402

ROOT = spice.ROOT
CELLS = ["ser4to1", "sst_driver", "odt", "pad", "channel", "ref_ladder", "strongarm",
         "strobe_rx", "delay_line", "clock_buffers"]
PARENTS = ["adc", "lane"]
BEHAVIOURAL = ROOT / "benches" / "behavioural" / "blocks.sp"
FLOP = "DFFHQNx1_ASAP7_75t_R"

UI = 125e-12
CK_PERIOD = 500e-12
STROBE_PERIOD = 250e-12
T0 = 400e-12
RAMP = 200e-12
EDGE = 20e-12
PREAMBLE = 16
WORDS = 9
IDLE_CYCLES = 6
TAIL = 2e-9

# Serialiser output window of each input, after the ck0 edge that launched it
WINDOW = {2: 250e-12, 3: 375e-12, 0: 500e-12, 1: 625e-12}

SUPPLIES = {"serialiser": "vser", "driver": "vdrv", "receiver": "vrx", "strobe": "vstb"}


def drop_subckts(text, names):
    out, skip = [], False
    for line in spice.join_continuations(text):
        fields = line.split()
        low = line.strip().lower()
        if low.startswith(".subckt") and fields[1].lower() in names:
            skip = True
            continue
        if skip:
            if low.startswith(".ends"):
                skip = False
            continue
        out.append(line)
    return "\n".join(out) + "\n"


def pwl(times, values, edge=EDGE):
    """PWL text for a stepped waveform: value k holds from times[k] on."""
    points = [(0.0, values[0])]
    for t, previous, value in zip(times[1:], values[:-1], values[1:]):
        if value != previous:
            points.append((t - edge / 2, previous))
            points.append((t + edge / 2, value))
    return " ".join(f"{t * 1e12:.3f}p {v:.4g}" for t, v in points)


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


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


def ladder_taps(header_text, cells_text, codes, folder):
    """Settled tap voltages of the ladder alone, at the corner and codes of the lane."""
    n = code_nodes(codes)
    lines = ["* ladder taps", header_text, f".param cwire={spice.CWIRE:.4g}",
             spice.prepare(drop_subckts(cells_text, set(CELLS) - {"ref_ladder"})),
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


def deck(cells_text, corner_header, codes, tx_lines, neighbour, t_stop, behavioural, taps=None):
    n = code_nodes(codes)
    hi = "vdd_bench"
    parts = ["* eldwell-pam lane", corner_header, f".param cwire={spice.CWIRE:.4g}",
             spice.kit_cells([FLOP])]
    blocks = cells_text + "\n".join(spice.circuit(p) for p in PARENTS if p not in behavioural)
    if behavioural:
        blocks = drop_subckts(blocks, behavioural)
    parts.append(spice.prepare(blocks))
    if behavioural:
        parts.append(drop_subckts(BEHAVIOURAL.read_text(), set(CELLS + PARENTS) - set(behavioural)))
        parts.append(f".param bdelay={20 + 1.5 * codes['delay']:.1f}p")

    # Supplies ramp up from zero, because the operating point of the whole lane
    # does not converge (the transient starts with uic instead)
    b = ["* supplies"]
    b += [f"{src} {net} 0 pwl(0 0 {RAMP * 1e12:.0f}p {{vdd}})" for src, net in
          [("vser", "vdd_ser"), ("vdrv", "vdd_drv"), ("vrx", "vdd_rx"), ("vstb", "vdd_stb"),
           ("vbench", "vdd_bench")]]

    b.append("* transmit clocks behind 25 ohm")
    for k, name in enumerate(["ck0", "ck90", "ck180", "ck270"]):
        delay = T0 + k * CK_PERIOD / 4 - EDGE / 2
        b.append(f"v{name} {name}_src 0 pulse(0 {{vdd}} {delay * 1e12:.3f}p {EDGE * 1e12:.0f}p "
                 f"{EDGE * 1e12:.0f}p {(CK_PERIOD / 2 - EDGE) * 1e12:.0f}p {CK_PERIOD * 1e12:.0f}p)")
        b.append(f"r{name} {name}_src {name} 25")

    b.append("* gearbox flip-flops on ck0, fed inverted because they have QN only")
    times = [T0 + (i - 0.5) * CK_PERIOD for i in range(len(tx_lines))]
    times[0] = 0.0
    for s in range(6):
        for i in range(4):
            values = [0.0 if line[4 * s + i] == "1" else 1.0 for line in tx_lines]
            b.append(f"vtx{s}_{i} txw{s}_{i} 0 pwl({pwl(times, [v * codes['vdd'] for v in values])})")
            b.append(f"rtx{s}_{i} txw{s}_{i} txd{s}_{i} 100")
            b.append(f"xtx{s}_{i} 0 vdd_bench ck0 txd{s}_{i} s{s}d{i} {FLOP}")

    b.append("* lane")
    ports = (["ck0", "ck90", "ck180", "ck270"] + [f"s{s}d{i}" for s in range(6) for i in range(4)]
             + ["dq_tx", "dq_rx", "dqs_rx", "iref"] + n["pu"] + n["pd"] + [hi]
             + n["base"] + n["span"] + ["0"] + n["even"] + n["odd"] + n["code"] + n["skew"]
             + n["strim"] + [hi] + [f"qe{k}" for k in range(7)] + [f"qo{k}" for k in range(7)]
             + ["ck_even", "ck_odd", "vdd_ser", "vdd_drv", "vdd_rx", "vdd_stb", "0"])
    b.append("xlane " + " ".join(ports) + " lane")

    b.append("* data channel with the neighbour launched on the victim's clock")
    b.append("xch_dq dq_tx dq_rx nb_in nb_out 0 channel")
    nb_times, nb_levels = neighbour
    b.append(f"vnb nb_src 0 pwl({pwl(nb_times, [codes['vdd'] * l / 3 for l in nb_levels])})")
    b.append("rnb nb_src nb_in 50")
    b.append("rnb_end nb_out 0 50")

    b.append("* forwarded strobe through its own channel copy")
    start = T0 - EDGE / 2
    b.append(f"vdqs dqs_src 0 pulse(0 {{vdd}} {start * 1e12:.3f}p {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p "
             f"{(STROBE_PERIOD / 2 - EDGE) * 1e12:.0f}p {STROBE_PERIOD * 1e12:.0f}p)")
    b.append("rdqs dqs_src dqs_tx 50")
    b.append("xpad_dqs_tx dqs_tx 0 pad")
    b.append("xch_dqs dqs_tx dqs_rx sb_in sb_out 0 channel")
    b.append("rsb_in sb_in 0 50")
    b.append("rsb_out sb_out 0 50")
    b.append(f"iref iref 0 {codes['iref_sink_ua']}u" if codes["iref_sink_ua"] > 0
             else f"iref vdd_bench iref {-codes['iref_sink_ua']}u")

    b.append("* capture flip-flops on each comparator's own clock")
    for k in range(7):
        b.append(f"xce{k} 0 vdd_bench ck_even qe{k} cqe{k} {FLOP}")
        b.append(f"xco{k} 0 vdd_bench ck_odd qo{k} cqo{k} {FLOP}")

    saved = (["v(dq_rx)", "v(dq_tx)", "v(ck_even)", "v(ck_odd)", "v(dqs_rx)"]
             + [f"v(cqe{k})" for k in range(7)] + [f"v(cqo{k})" for k in range(7)]
             + [f"i({s})" for s in SUPPLIES.values()])
    if taps:
        # The taps start settled: from zero their decoupling would take tens of
        # nanoseconds through the ladder, which silicon spends long before training
        b.append(".ic " + " ".join(f"v(xlane.t{k})={v:.5f}" for k, v in enumerate(taps)))
    b.append(".option klu")
    b.append(f".tran 1p {t_stop * 1e12:.0f}p uic")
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


def read_waves(path, saved):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(saved) + 1:
        raise measure.MeasureError(f"{path}: expected {len(saved) + 1} columns")
    waves = {name: data[:, k + 1] for k, name in enumerate(saved)}
    waves["time"] = data[:, 0]
    if len(names) != len(saved) + 1:
        raise measure.MeasureError(f"{path}: header does not name every column")
    return waves


def decisions(waves, clock, flops, vdd):
    """Comparator decisions at each rising edge of clock, read one period later from the capture flops."""
    t = waves["time"]
    edges = measure.crossings(t, waves[clock], vdd / 2, rising=True)
    edges = edges[edges > T0]
    reads = edges[1:] + 0.75 * STROBE_PERIOD
    keep = reads < t[-1]
    sample_at, reads = edges[:-1][keep], reads[keep]
    bits_by_flop = [measure.sample(t, waves[f], reads) < vdd / 2 for f in flops]
    return sample_at, np.array(bits_by_flop, dtype=int).T


def run_lane(corner, header_text, cells_text, folder, codes, behavioural, reuse=False):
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
    nb_times = [0.0] + [nb_start + j * UI for j in range(1, n_neighbour)]
    nb_levels = list(rng.integers(0, 4, n_neighbour))

    taps = None if "ref_ladder" in behavioural else ladder_taps(header_text, cells_text, codes,
                                                                folder / "ladder")
    text, saved = deck(cells_text, header_text, codes, tx_lines, (nb_times, nb_levels), t_stop,
                       behavioural, taps)
    cpu = wall = float("nan")
    if not reuse:
        start_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        start_wall = time.time()
        spice.run(text, folder, "lane")
        end_cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (end_cpu.ru_utime - start_cpu.ru_utime) + (end_cpu.ru_stime - start_cpu.ru_stime)
        wall = time.time() - start_wall

    waves = read_waves(folder / "lane.dat", saved)
    t = waves["time"]
    if t[-1] < t_stop - 2e-12:
        raise measure.MeasureError(f"simulation stopped at {t[-1]:.3e} s, before {t_stop:.3e} s")

    # Symbol windows at the ADC input
    lag, score = measure.align(t, waves["v(dq_rx)"], symbols, t_first, UI, search=(0, 1.5e-9))
    t_rx = t_first + lag

    even_t, even_bits = decisions(waves, "v(ck_even)", [f"v(cqe{k})" for k in range(7)], vdd)
    odd_t, odd_bits = decisions(waves, "v(ck_odd)", [f"v(cqo{k})" for k in range(7)], vdd)
    instants = sorted([(ts, "even", row) for ts, row in zip(even_t, even_bits)]
                      + [(ts, "odd", row) for ts, row in zip(odd_t, odd_bits)], key=lambda x: x[0])
    by_symbol = {}
    for ts, side, row in instants:
        j = int(measure.symbol_of(ts, t_rx, UI))
        if 0 <= j < n_symbols:
            if j in by_symbol:
                raise measure.MeasureError(f"symbol {j} sampled twice")
            by_symbol[j] = (ts, side, row)
    missing = [j for j in range(n_symbols) if j not in by_symbol]
    if missing:
        raise measure.MeasureError(f"symbols never sampled: {missing[:8]}")

    rx_lines = []
    for j in range(0, n_symbols - 1, 2):
        rx_lines.append("".join(str(b) for b in by_symbol[j][2]) + "".join(str(b) for b in by_symbol[j + 1][2]))
    errors, bits_checked, _codes = rtl.rx_check(rx_lines, workdir=folder / "rtl_rx", words=WORDS)

    # Every sent bit that the checker did not compare counts as an error, so a
    # checker that never locks cannot read as an error-free lane
    expected = 2 * (n_symbols - PREAMBLE)
    if bits_checked > expected:
        raise measure.MeasureError(f"checker compared {bits_checked} bits of {expected} sent")
    figures = {"errors": errors + expected - bits_checked, "bits": bits_checked,
               "errors_counted": errors, "bits_sent": expected}

    # Eyes at both sampling instants, checked symbols only
    checked = range(PREAMBLE, n_symbols)
    eyes = {}
    phases = {}
    for side in ("even", "odd"):
        js = [j for j in checked if by_symbol[j][1] == side]
        times = np.array([by_symbol[j][0] for j in js])
        values = measure.sample(t, waves["v(dq_rx)"], times)
        eyes[side] = min(measure.eye_heights(values, [symbols[j] for j in js]))
        phases[side] = float(np.mean((times - t_rx) / UI - np.array(js)))
        scan = []
        for shift in np.arange(-60e-12, 61e-12, 2e-12):
            v = measure.sample(t, waves["v(dq_rx)"], times + shift)
            scan.append((min(measure.eye_heights(v, [symbols[j] for j in js])), shift))
        best_eye, best_shift = max(scan)
        figures[f"eye_{side}_mv"] = eyes[side] * 1e3
        figures[f"phase_{side}_ui"] = phases[side]
        figures[f"best_shift_{side}_ps"] = best_shift * 1e12
        figures[f"best_eye_{side}_mv"] = best_eye * 1e3
    figures["eye_mv"] = min(eyes.values()) * 1e3

    # Supply power over the checked symbols
    window = (t_first + PREAMBLE * UI, t_first + n_symbols * UI)
    total = 0.0
    for group, source in SUPPLIES.items():
        power = measure.average_power(t, waves[f"i({source})"], vdd, window)
        figures[f"power_{group}_mw"] = power * 1e3
        total += power
    figures["power_mw"] = total * 1e3
    figures["energy_pj_per_bit"] = total / 16e9 * 1e12

    figures["cpu_s"] = cpu
    figures["wall_s"] = wall
    figures["cpu_s_per_bit"] = cpu / max(1, 2 * n_symbols)
    figures["symbols_simulated"] = n_symbols
    figures["delay_code"] = codes["delay"]
    for k, v in enumerate(taps or []):
        figures[f"tap{k}_mv"] = v * 1e3
    figures["align_lag_ps"] = lag * 1e12
    figures["align_score"] = score
    (folder / "figures.json").write_text(json.dumps(figures, indent=1))
    return figures


def expand(names):
    """Blocks named for stand-ins; the ADC's stand-in replaces its comparators too."""
    out = [b for b in names.split(",") if b]
    if "adc" in out:
        out.append("strongarm")
    unknown = set(out) - set(CELLS + PARENTS)
    if unknown or "lane" in out:
        raise SystemExit(f"no stand-in for {sorted(unknown) or ['lane']}")
    return out


def load_codes(corner):
    table = json.loads((ROOT / "benches" / "lane_codes.json").read_text())
    if corner not in table:
        raise KeyError(f"no lane codes for corner {corner}")
    return table[corner]


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default=None)
    ap.add_argument("--out", default=None)
    ap.add_argument("--behavioural", default="", help="blocks to replace by stand-ins (development only)")
    ap.add_argument("--delay", type=int, default=None, help="override the strobe delay code")
    ap.add_argument("--reuse", action="store_true", help="measure the waveforms of the last run again")
    args = ap.parse_args(argv)

    if os.environ.get("SIGNOFF_HEADER"):
        corner = os.environ["SIGNOFF_CORNER"]
        header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        corner = args.corner or "tt"
        header_text = spice.header(corner)
        cells_text = "\n".join(spice.circuit(c) for c in CELLS if c not in expand(args.behavioural))
        folder = Path(args.out or ROOT / "build" / "lane" / corner)
    behavioural = expand(args.behavioural)
    if behavioural and os.environ.get("SIGNOFF_HEADER"):
        print("behavioural blocks are never signed off", file=sys.stderr)
        return 2

    codes = load_codes(corner)
    if args.delay is not None:
        codes = dict(codes, delay=args.delay)
    try:
        figures = run_lane(corner, header_text, cells_text, folder, codes, behavioural, args.reuse)
    except (spice.SimulationError, measure.MeasureError, rtl.RtlError) as err:
        print(f"lane bench failed: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
