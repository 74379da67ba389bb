#!/usr/bin/env python3
"""offset bench: both ADCs of seeds 1 to 8 characterised at the corner, the logic's offset trims on them, then each comparator's offset with its trim in transistors.

Run by signoff at ss, or alone as `python benches/offset.py --corner ss`.
"""

import argparse
import concurrent.futures
import json
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from eldwell import offset, rtl, spice  # noqa: E402
from model import corner as setup  # noqa: E402
from model import sampler  # noqa: E402

SEEDS = tuple(range(1, 9))
WORKERS = 2

# The offset state runs on the ladder's reset codes (BASE_START and SPAN_START
# in pam_train); OffsetLane refuses a calibration word on other codes.
BASE, SPAN = 9, 9

# untrimmed thresholds to 0.25 mV over +-64 mV, trim shifts to 0.27 mV or
# finer, trimmed thresholds to 0.25 mV over +-32 mV. The ranges stay as they
# are although they are wide: a comparator's threshold depends a little on the
# inputs that came before, and a trimmed search over +-16 mV in 7 decisions
# moved residuals by up to 0.5 mV at the same resolution.
OFFSET_RANGE, OFFSET_DECISIONS = 0.064, 9
TRIM_DECISIONS = 9
RESIDUAL_RANGE, RESIDUAL_DECISIONS = 0.032, 8


class BenchError(RuntimeError):
    pass


def characterise(run, cells, ladder, seed, folder, step=offset.MAX_STEP):
    """Offsets and trim curve of one seed's comparators, as the link model's sampler holds them."""
    taps = sampler.taps({"ladder": ladder}, BASE, SPAN)
    phases = [offset.offset_phase(taps, OFFSET_RANGE, OFFSET_DECISIONS),
              offset.trim_phase(sampler.TRIM_CODES, TRIM_DECISIONS)]
    deck, stop = offset.adc_deck(run.header, cells, seed, taps, (BASE, SPAN), phases,
                                 run.corner.vdd, step)
    log = offset.run(deck, folder, "characterise", stops=len(offset.read_times(phases)) - 1)
    found = offset.intervals(log, phases, stop)
    points = offset.trim_points(found, sampler.TRIM_CODES)
    return {"ladder": ladder, "base": BASE, "span": SPAN, "seed": seed,
            "taps": [float(t) for t in taps],
            "offsets": offset.offsets(offset.thresholds(found[0]), taps),
            "trim_curve": sampler.trim_curve(points), "trim_points": points}


def residuals(run, cells, comparators, trims, seed, folder, step=offset.MAX_STEP):
    """Offset of every comparator with its trim applied."""
    taps = comparators["taps"]
    phases = [offset.residual_phase(taps, trims, RESIDUAL_RANGE, RESIDUAL_DECISIONS)]
    deck, stop = offset.adc_deck(run.header, cells, seed, taps, (BASE, SPAN), phases,
                                 run.corner.vdd, step)
    log = offset.run(deck, folder, "trimmed", stops=len(offset.read_times(phases)) - 1)
    return offset.offsets(offset.thresholds(offset.intervals(log, phases, stop)[0]), taps)


def model_residuals(comparators, trims):
    """What the model expects after the trims: offset plus the curve's shift."""
    return {side: [comparators["offsets"][side][k]
                   + sampler.trim_shift(comparators, trims[sampler.COMPARATORS * s + k])
                   for k in range(sampler.COMPARATORS)]
            for s, side in enumerate(sampler.SIDES)}


def one_seed(run, cells, ladder, seed, log, step=offset.MAX_STEP):
    folder = run.folder / f"seed{seed}"
    comparators = characterise(run, cells, ladder, seed, folder, step)
    log(f"seed {seed}: comparators characterised")
    logic, outcome = offset.logic_trims(comparators, run.corner.vdd, seed, folder / "logic")
    log(f"seed {seed}: offset state ended in {logic['text']}, trims {logic['trims']}")
    trimmed = residuals(run, cells, comparators, logic["trims"], seed, folder, step)
    log(f"seed {seed}: trimmed offsets measured")
    return {"seed": seed, "comparators": comparators, "logic": logic,
            "logic_passed": all(outcome.values()), "residuals": trimmed,
            "model_residuals": model_residuals(comparators, logic["trims"])}


def finished(result):
    """(side, comparator) pairs whose trim the offset state finished."""
    count = result["logic"]["finished"]
    return [(side, k) for s, side in enumerate(sampler.SIDES) for k in range(sampler.COMPARATORS)
            if sampler.COMPARATORS * s + k < count]


def summary(results):
    """The bench's figures from every seed's results."""
    if not results:
        raise BenchError("no seed was measured")
    trimmed, expected, untrimmed, seeds = {}, {}, {}, {}
    for result in results:
        seed = result["seed"]
        for side in sampler.SIDES:
            for k, value in enumerate(result["comparators"]["offsets"][side]):
                untrimmed[f"seed {seed} {side} {k}"] = value
        mine = {}
        for side, k in finished(result):
            label = f"seed {seed} {side} {k}"
            mine[label] = result["residuals"][side][k]
            expected[label] = result["model_residuals"][side][k]
        trimmed.update(mine)
        if mine:
            seeds[f"worst_seed{seed}_mv"] = abs(offset.worst(mine)[1]) * 1e3
    if not trimmed:
        raise BenchError("the offset state finished no comparator")
    where, worst = offset.worst(trimmed)
    print(f"worst residual offset {worst * 1e3:+.2f} mV at {where}")
    return {
        "comparators": len(trimmed),
        "worst_mv": abs(worst) * 1e3,
        "worst_signed_mv": worst * 1e3,
        "residual_sigma_mv": float(np.std(list(trimmed.values()), ddof=1)) * 1e3,
        "model_worst_mv": abs(offset.worst(expected)[1]) * 1e3,
        "untrimmed_sigma_mv": float(np.std(list(untrimmed.values()), ddof=1)) * 1e3,
        "untrimmed_worst_mv": abs(offset.worst(untrimmed)[1]) * 1e3,
        "trim_at_end": sum(1 for r in results for t in r["logic"]["trims"]
                           if abs(t) == sampler.TRIM_MAX),
        "offset_state_fails": sum(1 for r in results if r["logic"]["status"] & 0x80),
        "seeds": len(results),
        **seeds,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--out", default=None, help="run folder outside signoff (default build/offset/CORNER)")
    parser.add_argument("--seeds", default=None, help="seeds to run, e.g. 1,2 (default 1 to 8)")
    parser.add_argument("--step", type=float, default=offset.MAX_STEP * 1e12,
                        help="maximum time step in ps (default %(default)g)")
    args = parser.parse_args(argv)
    began = time.time()
    seeds = SEEDS if args.seeds is None else tuple(int(s) for s in args.seeds.split(","))

    def log(text):
        print(f"[{time.time() - began:6.0f} s] {text}", file=sys.stderr, flush=True)

    run = setup.from_environment(args.corner, args.out or ROOT / "build" / "offset" / args.corner)
    run.folder.mkdir(parents=True, exist_ok=True)
    ladder = sampler.ladder_characterise(run)
    cells = sampler.cells_for_mismatch(run)
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda seed: one_seed(run, cells, ladder, seed, log, args.step * 1e-12),
                                seeds))

    (run.folder / "offset_results.json").write_text(json.dumps(results, indent=1, default=float))
    figures = summary(results)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = cpu.ru_utime + cpu.ru_stime + resource.getrusage(resource.RUSAGE_SELF).ru_utime
    figures["runtime_s"] = time.time() - began
    print(f"corner {run.corner.name}, seeds {seeds[0]} to {seeds[-1]}, ladder codes {BASE} and {SPAN}, "
          f"maximum step {args.step:g} ps")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    spice.behind_lane()
    try:
        sys.exit(main())
    except (offset.OffsetError, setup.CharacterisationError, rtl.RtlError, BenchError,
            ValueError, OSError) as err:
        print(f"offset bench failed: {err}", file=sys.stderr)
        sys.exit(1)
