#!/usr/bin/env python3
"""Gearbox handoff bench: kit flip-flops on ck0 launch every serialiser input together, every input toggling."""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from eldwell import spice, tx, waves  # noqa: E402

ROOT = spice.ROOT
CELLS = ["tx_phases", "ser4to1", "sst_driver", "pad"]
FLOP = "DFFHQNx1_ASAP7_75t_R"
WORDS = 12
IDLE_CYCLES = 2
IDLE_STOP = 4e-9

# Every serialiser of the decoder is placed, in the lane's order along the
# routes (m1 nearest, q3 farthest), each with its own four flip-flops and into
# its own driver input. Their inputs toggle every cycle, in turn one pattern
# that toggles q on most symbols and one that toggles it in pairs. The word
# before the first edge is zero.
PATTERNS = {"a": (1, 0, 1, 0), "b": (1, 1, 0, 0)}
SERIALISERS = ["m1", "m2", "m3", "p1", "p2", "p3", "q1", "q2", "q3"]
PATTERN = {name: "ab"[j % 2] for j, name in enumerate(SERIALISERS)}

# Gate sweep at a small drain voltage for the thresholds of the transmission gates
DRAIN = 0.05


def handoff_deck(header, cells, vdd, stop):
    # supplies ramp from zero, because the kit flip-flop has no operating point at ff
    lines = ["* gearbox handoff", header, spice.kit_cells([FLOP]), cells]
    lines += [f"{name} {name} 0 pwl(0 0 {tx.RAMP * 1e12:.0f}p {{vdd}})" for name in ("vser", "vdrv", "vbench")]
    lines += tx.phase_sources()
    lines += tx.window_decode("vser", len(SERIALISERS), taps=range(len(SERIALISERS)))

    # flip-flops have QN only, so each D carries the inverse of its word from half a cycle before the edge
    flops = []
    for j, name in enumerate(SERIALISERS):
        word_list = tx.toggling_words(PATTERNS[PATTERN[name]], WORDS)
        for i in range(4):
            changes = [(0.0, 1)] + [(tx.T0 + (w - 1.5) * tx.CK_PERIOD, 1 - word[i])
                                    for w, word in enumerate(word_list[1:], 1)]
            lines.append(f"vdata_{name}_{i} data_{name}_{i}_src 0 pwl({tx.pwl(changes, vdd)})")
            lines.append(f"rdata_{name}_{i} data_{name}_{i}_src data_{name}_{i} 100")
            lines.append(f"xflop_{name}_{i} 0 vbench ck0 data_{name}_{i} d_{name}_{i} {FLOP}")
            flops.append(f"d_{name}_{i}")
        lines.append(f"xser_{name} " + " ".join(f"d_{name}_{i}" for i in range(4)) + " "
                     + " ".join(tx.PHASES + tx.controls(j)) + f" q_{name} vser 0 ser4to1")

    # every serialiser into its own driver input, codes at mid range
    lines += ["xdriver " + " ".join(f"q_{name}" for name in SERIALISERS)
              + " vbench vbench vbench vbench 0 vbench vbench vbench vbench 0 pad vdrv 0 sst_driver",
              "xpad pad 0 pad", "rload pad 0 50"]
    saved = [f"v(q_{name})" for name in SERIALISERS] + ["v(ck0)", "v(ck180)"] + [f"v({f})" for f in flops]
    saved += [f"v({c})" for j in range(len(SERIALISERS)) for c in tx.controls(j)[:8]]
    lines += [".ic " + " ".join(f"v({f})=0" for f in flops), f".tran 1p {stop * 1e12:.0f}p 0 2p uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(saved), "run",
              "wrdata handoff.dat " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n", saved, flops


def idle_deck(header, cells):
    """Phases stopped low after two cycles, one serialiser with all inputs low and one with all high."""
    # the supply ramps from zero as in the handoff deck: at ss and 0 degC ngspice
    # finds no operating point for these inputs
    lines = ["* serialiser idle", header, cells, f"vser vser 0 pwl(0 0 {tx.RAMP * 1e12:.0f}p {{vdd}})"]
    lines += tx.phase_sources(cycles=IDLE_CYCLES)
    lines += tx.window_decode("vser", 2)
    lines += ["xser_low 0 0 0 0 " + " ".join(tx.PHASES + tx.CONTROLS) + " q_low vser 0 ser4to1",
              "xser_high vser vser vser vser " + " ".join(tx.PHASES + tx.controls(1)) + " q_high vser 0 ser4to1",
              "xload_low q_low gate_low vser 0 sst_predriver4",
              "xload_high q_high gate_high vser 0 sst_predriver4",
              f".tran 1p {IDLE_STOP * 1e12:.0f}p 0 5p uic", ".control", "set wr_singlescale", "set wr_vecnames",
              "run", "wrdata idle.dat v(q_low) v(q_high) v(ck0) v(ck90) v(ck180) v(ck270)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def threshold_deck(header, vdd):
    """Gate sweeps of the serialiser's transmission-gate devices at DRAIN volts."""
    lines = ["* gate thresholds", header, "vgate gate 0 0", f"vndrain ndrain 0 {DRAIN}",
             f"vpdrain pdrain 0 {vdd - DRAIN:.4g}", "vpsource psource 0 {vdd}",
             "Nngate ndrain gate 0 0 nmos_slvt l=20n nfin=3",
             "Npgate pdrain gate psource psource pmos_slvt l=20n nfin=4",
             ".control", f"dc vgate 0 {vdd:.4g} 0.002", "set wr_singlescale", "set wr_vecnames",
             "wrdata threshold.dat i(vndrain) i(vpdrain)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def thresholds(w, vdd):
    """NMOS and PMOS threshold magnitudes from the gate sweeps, in V."""
    gate = w["time"]
    nmos = tx.linear_threshold(gate, np.abs(w["i(vndrain)"]), DRAIN)
    pmos = tx.linear_threshold(vdd - gate, np.abs(w["i(vpdrain)"]), DRAIN)
    return nmos, pmos


def measure(w, vdd, flops, gate_threshold):
    t = w["time"]
    figures = {"handoff_errors": 0, "symbols_checked": 0}
    delays, spreads, margins = [], [], []
    for name in SERIALISERS:
        bits, opens = tx.expected_symbols(tx.toggling_words(PATTERNS[PATTERN[name]], WORDS))
        # the last word's d0 and d1 need one more cycle than the run holds
        keep = opens + tx.UI < t[-1] - 50e-12
        bits, opens = list(np.array(bits)[keep]), opens[keep]
        moves = [k for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
        starts, ends = [vdd * bits[k - 1] for k in moves], [vdd * bits[k] for k in moves]
        delay = tx.median_delay(t, w[f"v(q_{name})"], opens[moves], starts, ends)
        errors, margin = tx.symbol_errors(t, w[f"v(q_{name})"], opens, bits, delay, vdd / 2)
        # the spread only means something on a clean run
        spread = tx.crossing_spread(t, w[f"v(q_{name})"], opens[moves], starts, ends)[1] if errors == 0 else np.nan
        figures["handoff_errors"] += errors
        figures["symbols_checked"] += len(bits)
        delays.append(delay)
        spreads.append(spread)
        margins.append(margin)

    # each window shuts before the next opens, like gates at half the supply, every gate pair at the thresholds
    half, gate_gaps = [], {pair: [] for pair in tx.GATE_PAIRS}
    for j in range(len(SERIALISERS)):
        nets = tx.controls(j)
        opens, shuts = [w[f"v({c})"] for c in nets[:4]], [w[f"v({c})"] for c in nets[4:8]]
        half.append(tx.window_gaps(t, opens, shuts, vdd, start=tx.T0))
        for pair, found in tx.conduction_gaps(t, opens, shuts, vdd, *gate_threshold, start=tx.T0).items():
            gate_gaps[pair].append(found)
    half = np.concatenate(half)
    gate_gaps = {pair: np.concatenate(found) for pair, found in gate_gaps.items()}
    cross = np.concatenate([gate_gaps[("n", "p")], gate_gaps[("p", "n")]])
    every = np.concatenate(list(gate_gaps.values()))

    # gearbox clock to output, which is the relaunch latches' hold margin
    clock = waves.crossings(t, w["v(ck0)"], vdd / 2, rising=True)
    outputs = []
    for f in flops:
        for rising in (True, False):
            for change in waves.crossings(t, w[f"v({f})"], vdd / 2, rising=rising):
                before = clock[clock < change]
                if before.size:
                    outputs.append(change - before.max())
    if not outputs:
        raise waves.WaveError("no flip-flop output followed the clock")
    figures.update({
        "q_delay_min_ps": min(delays) * 1e12,
        "q_delay_max_ps": max(delays) * 1e12,
        "q_level_margin_mv": min(margins) * 1e3,
        "flop_clock_to_output_min_ps": min(outputs) * 1e12,
        "flop_clock_to_output_max_ps": max(outputs) * 1e12,
        "window_gap_min_ps": every.min() * 1e12,
        "window_gap_cross_min_ps": cross.min() * 1e12,
        "window_gap_half_min_ps": half.min() * 1e12,
        "window_gap_half_max_ps": half.max() * 1e12,
        "nmos_threshold_mv": gate_threshold[0] * 1e3,
        "pmos_threshold_mv": gate_threshold[1] * 1e3,
    })
    if all(np.isfinite(spreads)):
        figures["q_spread_ps"] = float(np.max(spreads)) * 1e12
    return figures


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(spice.CORNERS))
    ap.add_argument("--out", default=None, help="run folder (default build/transmit/handoff/CORNER)")
    args = ap.parse_args(argv)

    corner, header, cells, folder, vdd = spice.bench_inputs(
        CELLS, args.corner, args.out or ROOT / "build" / "transmit" / "handoff" / args.corner)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    try:
        stop = tx.T0 + (WORDS + 0.5) * tx.CK_PERIOD
        deck, saved, flops = handoff_deck(header, cells, vdd, stop)
        spice.run(deck, folder / "handoff", "handoff")
        w = waves.read_wrdata(folder / "handoff" / "handoff.dat", saved)
        if w["time"][-1] < stop - 2e-12:
            raise waves.WaveError(f"transient stopped at {w['time'][-1]:.4g} s, before {stop:.4g} s")
        spice.run(threshold_deck(header, vdd), folder / "threshold", "threshold")
        sweep = waves.read_wrdata(folder / "threshold" / "threshold.dat", ["i(vndrain)", "i(vpdrain)"])
        figures = measure(w, vdd, flops, thresholds(sweep, vdd))
        spice.run(idle_deck(header, cells), folder / "idle", "idle")
        phases = [f"v({p})" for p in tx.PHASES]
        idle = waves.read_wrdata(folder / "idle" / "idle.dat", ["v(q_low)", "v(q_high)"] + phases)
        level = tx.idle_level(idle["time"], [idle["v(q_low)"], idle["v(q_high)"]], [idle[p] for p in phases], vdd)
        figures["idle_q_mv"] = level * 1e3
    except (spice.SimulationError, waves.WaveError, ValueError, KeyError, OSError) as err:
        print(f"handoff bench failed: {err}", file=sys.stderr)
        return 1

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    spice.behind_lane()
    sys.exit(main())
