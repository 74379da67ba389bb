#!/usr/bin/env python3
"""strobe bench: every delay code through strobe_rx, delay_line and clock_buffers.

Run by signoff once per corner, or alone after `make netlists` as
`python benches/strobe.py --corner tt`.
"""

import argparse
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from eldwell import mismatch, spice, strobe, waves  # noqa: E402

CELLS = ["strobe_rx", "delay_line", "clock_buffers"]
FLOP = "DFFHQNx1_ASAP7_75t_R"
FLOPS = 7
COMPARATOR_CLOCK = 2e-15
PERIOD = 250e-12
SETTLE = 1.0e-9
EDGE = 20e-12
# Against a 1 ps step a 2 ps maximum step moved single delay steps by up to
# 0.17 ps at ss, 0.30 ps at tt and 0.38 ps at ff, the largest and smallest
# step by up to 0.23 ps and the range by up to 0.9 ps (tests/cases/strobe),
# and takes half to two thirds of the time.
MAX_STEP = 2e-12
SAMPLED = [0, 42, 85, 127]
# Each code is read on both clocks. ck_odd follows ck_even by half a period,
# and with the settling time after a change (the tail from the mux to the
# clocks plus 25 ps) that is more than one period, so a fine step is held for two.
HOLD = 2
TRIM = 8
SKEW = 4
SEED = 1

# The pad stands for the channel copy, its 50 ohm source and the odt: a 4 GHz
# sine of 80 mV around 175 mV (2 mV/ps at the crossing) behind 25 ohm.
STROBE_MEAN = 0.175
STROBE_AMPLITUDE = 0.0806


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def code_sources(codes, changes):
    """PWL sources that step through the listed codes at the given times."""
    lines = []
    for bit in range(7):
        level = bits(codes[0], 7)[bit]
        points = [f"0 {{{level}*vdd}}"]
        for code, at in zip(codes[1:], changes[1:]):
            new = bits(code, 7)[bit]
            if new != level:
                points.append(f"{(at - EDGE / 2) * 1e12:.3f}p {{{level}*vdd}}")
                points.append(f"{(at + EDGE / 2) * 1e12:.3f}p {{{new}*vdd}}")
                level = new
        lines.append(f"Vcode{bit} code{bit} 0 pwl({' '.join(points)})")
    return lines


def deck(header, cells, codes, flops, stop, saved, seed):
    """The chain with its loads. flops is None for kit flip-flops on both clocks,
    or the capacitance that stands in for their clock pins."""
    b = ["* strobe sweep", header, spice.kit_cells([FLOP]) if flops is None else "", cells]
    b += ["Vsupply vdd 0 {vdd}",
          "* strobe at the pad",
          f"Vstrobe strobe_source 0 sin({STROBE_MEAN} {STROBE_AMPLITUDE} {1 / PERIOD:.6g} 0 0 -90)",
          "Rstrobe strobe_source dqs_rx 25",
          "Cpad dqs_rx 0 {200e-15*cfactor}",
          "Iref iref 0 20u"]
    b += [f"Vtrim{k} trim{k} 0 {{{v}*vdd}}" for k, v in enumerate(bits(TRIM, 4))]
    b += [f"Vskew{k} skew{k} 0 {{{v}*vdd}}" for k, v in enumerate(bits(SKEW, 3))]
    b += ["Venable enable 0 {vdd}"]
    b += codes
    b += ["xstrobe_rx dqs_rx iref trim0 trim1 trim2 trim3 strobe vdd 0 strobe_rx",
          "xdelay strobe strobe_late code0 code1 code2 code3 code4 code5 code6 vdd 0 delay_line",
          "xclocks strobe_late enable skew0 skew1 skew2 ck_even ck_odd vdd 0 clock_buffers",
          "* 7 comparator clocks (2 fF assumed each) and 7 gearbox flip-flops on each clock",
          f"Ccomparators_even ck_even 0 {FLOPS * COMPARATOR_CLOCK:.4g}",
          f"Ccomparators_odd ck_odd 0 {FLOPS * COMPARATOR_CLOCK:.4g}"]
    for phase in ("even", "odd"):
        if flops is None:
            b.append(f"Vflops_{phase} ck_{phase} flops_{phase} 0")
            b += [f"xflop_{phase}{k} 0 vdd flops_{phase} vdd q_{phase}{k} {FLOP}" for k in range(FLOPS)]
        else:
            b.append(f"Cflops_{phase} ck_{phase} 0 {flops[phase]:.4g}")
    # uic skips an operating point that the latches and flip-flops make hard,
    # and the mean starts where the strobe will hold it
    b += [f".ic v(xstrobe_rx.mean)={STROBE_MEAN}",
          f".tran 1p {stop * 1e12:.0f}p 0 {MAX_STEP * 1e12:.0f}p uic",
          ".control",
          "set wr_singlescale",
          "set wr_vecnames",
          "save " + " ".join(saved),
          "run",
          "wrdata waves.txt " + " ".join(saved),
          ".endc",
          ".end"]
    text = "\n".join(b) + "\n"
    if seed is not None:
        text, _ = mismatch.apply(text, seed, title=True)
    return text


def read_waves(path):
    return waves.read_wrdata(path)


def edges(waves, node, level, rising=True):
    return strobe.crossings(waves["time"], waves[f"v({node})"], level, rising)


def pad_level(waves, start, end):
    t, v = waves["time"], waves["v(dqs_rx)"]
    inside = (t >= start) & (t <= end)
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def loaded_run(header, cells, folder, seed):
    """Kit flip-flops on the clocks, code 0 and a few sampled codes.

    This run gives the insertion delay of both clocks and the duty cycle with
    the real loads, the flip-flops' clock charge for the sweep, the settling
    time after a code change, how far ck_odd's edge follows ck_even's, and the
    delays that schedule the sweep.
    """
    changes = [0.0] + [SETTLE + 2 * PERIOD * (k + 1) for k in range(len(SAMPLED) - 1)]
    stop = SETTLE + 2 * PERIOD * len(SAMPLED)
    saved = ["v(dqs_rx)", "v(strobe)", "v(xdelay.tree)", "v(ck_even)", "v(ck_odd)", "v(vdd)",
             "i(vflops_even)", "i(vflops_odd)"]
    run_dir = folder / "loaded"
    spice.run(deck(header, cells, code_sources(SAMPLED, changes), None, stop, saved, seed),
              run_dir, "loaded")
    waves = read_waves(run_dir / "waves.txt")

    half = float(np.median(waves["v(vdd)"])) / 2
    window = (SETTLE, changes[1])
    level = pad_level(waves, *window)
    starts = [SETTLE] + changes[1:]
    clocks = {}
    # ck_even rises on the strobe's rising edge and ck_odd on its falling edge
    for phase, rising in (("even", True), ("odd", False)):
        pad = edges(waves, "dqs_rx", level, rising)
        rises = edges(waves, f"ck_{phase}", half)
        edge = strobe.last_edge(rises, *window)
        insertion = strobe.insertion_delay([pad, edges(waves, "strobe", half, rising), rises], edge)
        clocks[phase] = {
            "rises": rises,
            "edge": edge,
            "insertion": insertion,
            "tail": strobe.phase(edges(waves, "xdelay.tree", half, rising), edge),
            "samples": dict(zip(SAMPLED, strobe.code_delays(pad, rises, starts, stop, PERIOD,
                                                              insertion))),
        }

    # time from each sampled code's even edge to the odd edge after it
    bounds = starts + [stop]
    lag = max((strobe.last_edge(clocks["odd"]["rises"], a, b)
               - strobe.last_edge(clocks["even"]["rises"], a, b)) % PERIOD
              for a, b in zip(bounds[:-1], bounds[1:]))

    # clock charge of the flip-flops over one rising edge
    t = waves["time"]
    flops = {}
    for phase in ("even", "odd"):
        at = clocks[phase]["edge"]
        inside = (t >= at - PERIOD / 4) & (t <= at + PERIOD / 4)
        charge = np.trapezoid(waves[f"i(vflops_{phase})"][inside], t[inside])
        if not charge > 0:
            raise strobe.SweepError(f"no clock charge into the {phase} flip-flops")
        flops[phase] = charge / (2 * half)

    return {
        "insertion": {phase: clocks[phase]["insertion"] for phase in clocks},
        "duty": strobe.duty(clocks["even"]["rises"], edges(waves, "ck_even", half, rising=False),
                            SETTLE, changes[1]),
        "tail": max(clocks[phase]["tail"] for phase in clocks),
        "lag": lag,
        "flops": flops,
        "samples": {phase: clocks[phase]["samples"] for phase in clocks},
        "first_edge": clocks["even"]["edge"],
    }


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"),
                    choices=sorted(spice.CORNERS))
    ap.add_argument("--out", default=None, help="run folder (default build/strobe/CORNER)")
    ap.add_argument("--seed", default=str(SEED), help="mismatch seed, or none for the nominal circuit")
    args = ap.parse_args(argv)
    seed = None if args.seed.lower() == "none" else int(args.seed)

    if os.environ.get("SIGNOFF_HEADER"):
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        header = spice.header(args.corner)
        netlist = "\n".join(f".include {ROOT}/build/netlist/single/{c}.sp" for c in CELLS)
        folder = Path(args.out or ROOT / "build" / "strobe" / args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.spiceinit())
    began = time.time()

    try:
        # the prepared netlists already carry junctions and wire loads
        cells = spice.resolve_includes(netlist)
        loaded = loaded_run(header, cells, folder, seed)
        settle = loaded["tail"] + 25e-12
        first = loaded["first_edge"]
        while first - PERIOD / 2 < SETTLE:
            first += PERIOD
        changes = strobe.schedule(first, loaded["samples"]["even"], PERIOD, settle,
                                  lag=loaded["lag"], hold=HOLD)
        end = changes[-1] + strobe.periods(strobe.CODES - 1, HOLD) * PERIOD
        saved = ["v(dqs_rx)", "v(ck_even)", "v(ck_odd)", "v(vdd)"]
        sweep_dir = folder / "sweep"
        spice.run(deck(header, cells, code_sources(list(range(strobe.CODES)), changes),
                       loaded["flops"], end + EDGE, saved, seed), sweep_dir, "sweep")
        waves = read_waves(sweep_dir / "waves.txt")
        half = float(np.median(waves["v(vdd)"])) / 2
        level = pad_level(waves, SETTLE, SETTLE + 2 * PERIOD)
        delays, figures = {}, {}
        for phase, rising in (("even", True), ("odd", False)):
            rises = edges(waves, f"ck_{phase}", half)
            strobe.clean_edges(rises, changes, end, PERIOD, settle, HOLD)
            delays[phase] = strobe.code_delays(edges(waves, "dqs_rx", level, rising), rises,
                                               changes, end, PERIOD, loaded["insertion"][phase])
            figures[phase] = strobe.figures(delays[phase])
        result = strobe.worst(figures["even"], figures["odd"])
    except (spice.SimulationError, ValueError, OSError) as err:
        print(f"strobe: {err}", file=sys.stderr)
        return 1

    with open(folder / "delays.csv", "w") as f:
        f.write("code,even_ps,odd_ps\n")
        for code in range(strobe.CODES):
            f.write(f"{code},{delays['even'][code] * 1e12:.3f},{delays['odd'][code] * 1e12:.3f}\n")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    model_error = max(abs(delays[phase][k] - d)
                      for phase in delays for k, d in loaded["samples"][phase].items())
    for phase in ("even", "odd"):
        for name in ("range_ps", "max_step_ps", "min_step_ps"):
            result[f"{name[:-3]}_{phase}_ps"] = figures[phase][name]
    result.update({
        "insertion_delay_ps": loaded["insertion"]["even"] * 1e12,
        "insertion_delay_odd_ps": loaded["insertion"]["odd"] * 1e12,
        "odd_lag_ps": loaded["lag"] * 1e12,
        "duty_even_pct": loaded["duty"] * 100,
        "duty_error_pct": abs(loaded["duty"] - 0.5) * 100,
        "flop_load_error_ps": model_error * 1e12,
        "cpu_s": children.ru_utime + children.ru_stime,
        "runtime_s": time.time() - began,
    })
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    spice.behind_lane()
    sys.exit(main())
