#!/usr/bin/env python3
"""duty bench: clock duty after strobe trim and ck_odd skew, over mismatch seeds.

Run by signoff once per corner, or alone after `make netlists` as
`python benches/duty.py --corner ss`.
"""

import argparse
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from eldwell import mismatch, spice, strobe, waves  # noqa: E402

CELLS = ["strobe_rx", "clock_buffers"]
FLOP = "DFFHQNx1_ASAP7_75t_R"
FLOPS = 7
COMPARATOR_CLOCK = 2e-15
PERIOD = 250e-12
EDGE = 20e-12
SEEDS = range(1, 9)
JOBS = 2
SKEW = 4
TRIMS = 16
SKEWS = 8

# Every run starts with the receiver's mean at its settled value for the run's
# trim code, because a trim step takes 2 ns to settle through the mean's RC.
# The rest of the chain settles within 1 ns. Skew steps settle at once.
SETTLE = 1.0e-9
WINDOW = 0.55e-9
MEASURED = 2
GUARD = 50e-12

# Duty per trim code that the search takes for its first jump
TRIM_SLOPE = 0.02

# The pad stands for the channel copy, its 50 ohm source and the odt: a 4 GHz
# sine of 80 mV around 175 mV (2 mV/ps at the crossing) behind 25 ohm.
STROBE_MEAN = 0.175
STROBE_AMPLITUDE = 0.0806


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def stepped_bits(name, width, values, changes):
    """PWL sources for a code that takes values[k] from changes[k], 20 ps edges."""
    lines = []
    for bit in range(width):
        level = bits(values[0], width)[bit]
        points = [f"0 {{{level}*vdd}}"]
        for value, at in zip(values[1:], changes[1:]):
            new = bits(value, width)[bit]
            if new != level:
                points.append(f"{(at - EDGE / 2) * 1e12:.3f}p {{{level}*vdd}}")
                points.append(f"{(at + EDGE / 2) * 1e12:.3f}p {{{new}*vdd}}")
                level = new
        lines.append(f"V{name}{bit} {name}{bit} 0 pwl({' '.join(points)})")
    return lines


def mean_start(cells, trim, vdd):
    """Settled receiver mean at a trim code, from the resistors of strobe_rx (bits at 0 pull up)."""
    body = re.search(r"^\.subckt\s+strobe_rx\b(.*?)^\.ends", cells, re.M | re.S | re.I)
    if not body:
        raise ValueError("no strobe_rx in the netlist")
    values = {name.lower(): float(value) for name, value in
              re.findall(r"^R(\w+)\s+\S+\s+\S+\s+\{([0-9.eE+-]+)\*rfactor\}", body.group(1), re.M)}
    try:
        pad = 1 / values["mean"]
        centre = 1 / values["centre"]
        up = sum(1 / values[f"trim{k}"] for k, b in enumerate(bits(trim, 4)) if b == 0)
    except KeyError as missing:
        raise ValueError(f"strobe_rx has no resistor R{missing.args[0]}") from None
    return (STROBE_MEAN * pad + vdd * up) / (pad + up + centre)


def windows(count):
    """Start of each code window and the stop time; the first window also settles the chain."""
    return [0.0] + [SETTLE + WINDOW * k for k in range(1, count)], SETTLE + WINDOW * count


def deck(header, cells, trims, skews, changes, stop, flops, seed, vdd):
    b = ["* duty seed", header, cells if flops else spice.kit_cells([FLOP]) + "\n" + cells,
         "Vsupply vdd 0 {vdd}",
         f"Vstrobe strobe_source 0 sin({STROBE_MEAN} {STROBE_AMPLITUDE} {1 / PERIOD:.6g} 0 0 -90)",
         "Rstrobe strobe_source dqs_rx 25",
         "Cpad dqs_rx 0 {200e-15*cfactor}",
         "Iref iref 0 20u",
         "Venable enable 0 {vdd}"]
    b += stepped_bits("trim", 4, trims, changes)
    b += stepped_bits("skew", 3, skews, changes)
    # strobe_rx drives the clock buffers directly. The delay line, left out to
    # keep the bench short, is swept with its own duty in the strobe bench.
    b += ["xstrobe_rx dqs_rx iref trim0 trim1 trim2 trim3 strobe vdd 0 strobe_rx",
          "xclocks strobe enable skew0 skew1 skew2 ck_even ck_odd vdd 0 clock_buffers",
          "* 7 comparator clocks (2 fF assumed each) and 7 gearbox flip-flops on each clock",
          f"Ccomparators_even ck_even 0 {FLOPS * COMPARATOR_CLOCK:.4g}",
          f"Ccomparators_odd ck_odd 0 {FLOPS * COMPARATOR_CLOCK:.4g}"]
    for phase in ("even", "odd"):
        if flops:
            b.append(f"Cflops_{phase} ck_{phase} 0 {flops[phase]:.4g}")
        else:
            b.append(f"Vflops_{phase} ck_{phase} flops_{phase} 0")
            b += [f"xflop_{phase}{k} 0 vdd flops_{phase} vdd q_{phase}{k} {FLOP}" for k in range(FLOPS)]
    saved = ["v(ck_even)", "v(ck_odd)"] + ([] if flops else ["i(vflops_even)", "i(vflops_odd)"])
    # uic skips an operating point that the latches make hard, and the mean
    # starts where the first trim code holds it. A 2 ps maximum step moved the
    # odd edge by at most 0.03 % of the period against 1 ps, in half the time.
    b += [f".ic v(xstrobe_rx.mean)={mean_start(cells, trims[0], vdd):.4f}",
          f".tran 1p {stop * 1e12:.0f}p 0 2p uic",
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


def simulate(header, cells, trims, skews, folder, seed, vdd, flops):
    changes, stop = windows(len(trims))
    spice.run(deck(header, cells, trims, skews, changes, stop, flops, seed, vdd), folder, "duty")
    data = waves.read_wrdata(folder / "waves.txt", ["v(ck_even)", "v(ck_odd)"])
    half = vdd / 2
    t = data["time"]
    edges = {phase: (waves.crossings(t, data[f"v(ck_{phase})"], half),
                     waves.crossings(t, data[f"v(ck_{phase})"], half, rising=False))
             for phase in ("even", "odd")}
    ends = changes[1:] + [stop]
    duty, spacing = [], []
    for change, end in zip(changes, ends):
        start = max(change + GUARD, end - (MEASURED + 0.5) * PERIOD)
        duty.append(strobe.duty(*edges["even"], start, end))
        spacing.append(strobe.spacing(edges["even"][0], edges["odd"][0], start, end))
    return duty, spacing, data, edges


def flop_load(header, cells, folder, vdd):
    """Clock charge of the kit flip-flops, as a capacitance to stand in for them."""
    _, _, data, edges = simulate(header, cells, [8], [SKEW], folder, None, vdd, None)
    t, loads = data["time"], {}
    for phase in ("even", "odd"):
        at = strobe.last_edge(edges[phase][0], SETTLE - 2 * PERIOD, SETTLE + WINDOW)
        inside = (t >= at - PERIOD / 4) & (t <= at + PERIOD / 4)
        charge = np.trapezoid(data[f"i(vflops_{phase})"][inside], t[inside])
        if not charge > 0:
            raise strobe.SweepError(f"no clock charge into the {phase} flip-flops")
        loads[phase] = charge / vdd
    return loads


def train(header, cells, folder, seed, vdd, flops):
    """Trim for the even clock's duty, then skew for the odd clock's edge, as training does."""
    def even_duty(trim):
        duty, _, _, _ = simulate(header, cells, [trim], [SKEW], folder / f"trim{trim}", seed, vdd,
                                 flops)
        return duty[0]

    trim, duty = strobe.bracket(even_duty, 8, TRIMS - 1, TRIM_SLOPE)
    even, spacing, _, _ = simulate(header, cells, [trim] * SKEWS, list(range(SKEWS)),
                                   folder / "skew", seed, vdd, flops)
    skew = strobe.closest_to_half(spacing)
    return {"seed": seed, "trim": trim, "skew": skew, "tried": duty,
            "duty_even": even[skew], "spacing": spacing[skew]}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"),
                    choices=sorted(spice.CORNERS))
    ap.add_argument("--out", default=None, help="run folder (default build/duty/CORNER)")
    ap.add_argument("--seeds", default=None, help="comma-separated seeds (default 1 to 8)")
    args = ap.parse_args(argv)
    seeds = [int(s) for s in args.seeds.split(",")] if args.seeds else list(SEEDS)

    corner, header, cells, folder, vdd = spice.bench_inputs(
        CELLS, args.corner, args.out or ROOT / "build" / "duty" / args.corner)
    began = time.time()

    try:
        flops = flop_load(header, cells, folder / "flops", vdd)
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            results = list(pool.map(
                lambda s: train(header, cells, folder / f"seed{s}", s, vdd, flops), seeds))
    except (spice.SimulationError, mismatch.NetlistError, ValueError, OSError) as err:
        print(f"duty: {err}", file=sys.stderr)
        return 1

    with open(folder / "seeds.csv", "w") as f:
        f.write("seed,trim,skew,duty_even_pct,odd_edge_pct,trim_codes_tried\n")
        for r in results:
            tried = " ".join(f"{k}:{d * 100:.2f}" for k, d in sorted(r["tried"].items()))
            f.write(f"{r['seed']},{r['trim']},{r['skew']},{r['duty_even'] * 100:.3f},"
                    f"{r['spacing'] * 100:.3f},{tried}\n")
    for r in results:
        print(f"seed {r['seed']}: trim {r['trim']}, skew {r['skew']}, even duty "
              f"{r['duty_even'] * 100:.2f} %, odd edge at {r['spacing'] * 100:.2f} % of the period")

    untrimmed = [r["tried"][8] for r in results]
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {
        "duty_error_pct": max(abs(r["spacing"] - 0.5) for r in results) * 100,
        "duty_even_error_pct": max(abs(r["duty_even"] - 0.5) for r in results) * 100,
        "duty_untrimmed_worst_pct": max(abs(d - 0.5) for d in untrimmed) * 100,
        "trim_lowest": min(r["trim"] for r in results),
        "trim_highest": max(r["trim"] for r in results),
        "skew_lowest": min(r["skew"] for r in results),
        "skew_highest": max(r["skew"] for r in results),
        "cpu_s": children.ru_utime + children.ru_stime,
        "runtime_s": time.time() - began,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    spice.behind_lane()
    sys.exit(main())
