"""Lane characterisation and training at several mismatch seeds, and their table (doc/seeds_ss.md)."""

import argparse
import concurrent.futures
import importlib.util
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import spice

ROOT = spice.ROOT
SEEDS = range(1, 9)
SIDES = ("even", "odd")
COMPARATORS = 7
APERTURE_COMPARATORS = (1, 5)
LOG = "bench.log"


class SeedsError(RuntimeError):
    pass


# runs

def run_one(corner, seed, folder, workers):
    """The lane bench up to training, in this process, with `workers` ngspice runs at a time."""
    import model.characterise

    model.characterise.WORKERS = workers
    spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
    lane = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(lane)
    return lane.main(["--corner", corner, "--seed", str(seed), "--train-only", "--out", str(folder)])


def run_all(corner, seeds, folder, parallel, workers):
    """Each seed in its own process and folder, `parallel` of them at a time."""
    folder = Path(folder)

    def one(seed):
        out = folder / f"seed_{seed}"
        out.mkdir(parents=True, exist_ok=True)
        with open(out / LOG, "w") as log:
            done = subprocess.run([sys.executable, "-m", "eldwell.seeds", "one", "--corner", corner,
                                   "--seed", str(seed), "--workers", str(workers), "--out", str(out)],
                                  cwd=ROOT, stdout=log, stderr=subprocess.STDOUT,
                                  env=dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1"))
        print(f"seed {seed}: bench exited with {done.returncode}", flush=True)
        return done.returncode

    with concurrent.futures.ThreadPoolExecutor(max_workers=parallel) as pool:
        return list(pool.map(one, seeds))


# table

def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SeedsError(f"{what} is not a number: {value!r}")
    return float(value)


def read_seed(folder, seed):
    """One seed's row: status, words, trims, apertures (ps) and untrimmed offsets (mV).

    A seed whose bench stopped before training gets its status from the
    bench's failure line, and no other figure.
    """
    folder = Path(folder)
    log_path = folder / LOG
    if not log_path.is_file():
        raise SeedsError(f"seed {seed}: no {log_path}")
    log = log_path.read_text()
    row = {"seed": seed, "status": None, "done": False, "words": None, "trims": None,
           "apertures": None, "offsets": None}

    params_path = folder / "model" / "link_params.json"
    if params_path.is_file():
        try:
            sampler = json.loads(params_path.read_text())["sampler"]
            if sampler["seed"] != seed:
                raise SeedsError(f"seed {seed}: {params_path} was characterised at seed {sampler['seed']}")
            row["apertures"] = {side: [_number(sampler["apertures"][side][k], f"aperture {side} {k}") * 1e12
                                       for k in APERTURE_COMPARATORS] for side in SIDES}
            row["offsets"] = {side: [_number(v, f"offset {side}") * 1e3 for v in sampler["offsets"][side]]
                              for side in SIDES}
        except (json.JSONDecodeError, KeyError, TypeError, IndexError) as err:
            raise SeedsError(f"seed {seed}: {params_path} is not a characterised corner ({err!r})") from None
        if any(len(row["offsets"][side]) != COMPARATORS for side in SIDES):
            raise SeedsError(f"seed {seed}: {params_path} does not hold {COMPARATORS} offsets a side")

    trained_path = folder / "training" / "trained.json"
    if trained_path.is_file() and row["apertures"] is not None:
        try:
            result = json.loads(trained_path.read_text())
            text, done = result["text"], result["done"]
            words = int(_number(result["words"], "words"))
            trims = [int(_number(t, "trim")) for t in result["controls"]["trim"]]
        except (json.JSONDecodeError, KeyError, TypeError) as err:
            raise SeedsError(f"seed {seed}: {trained_path} is not a training result ({err!r})") from None
        if not isinstance(text, str) or not isinstance(done, bool) or done != (text == "done"):
            raise SeedsError(f"seed {seed}: {trained_path} status {text!r} against done {done!r}")
        if len(trims) != 2 * COMPARATORS:
            raise SeedsError(f"seed {seed}: {len(trims)} trims in {trained_path}")
        row.update(status=text, done=done, words=words,
                   trims={"even": trims[:COMPARATORS], "odd": trims[COMPARATORS:]})
    else:
        failed = re.findall(r"^lane bench failed: (.*)$", log, re.M)
        if not failed:
            raise SeedsError(f"seed {seed}: neither a training result nor a failure in {folder}")
        row["status"] = f"stopped: {failed[-1]}"
    return row


def read_all(folder, seeds):
    return [read_seed(Path(folder) / f"seed_{seed}", seed) for seed in seeds]


def _list(values, form):
    return " ".join(format(v, form) for v in values)


def markdown(rows, corner, commit, command):
    done = sum(row["done"] for row in rows)
    lines = [f"# Mismatch seeds at {corner}", "",
             f"Generated by `{command}` at commit {commit} (`eldwell/seeds.py`). Every figure comes from the "
             f"schematic characterisation (`model/characterise.py`) at {corner} and from the training of "
             f"`pam_core` in Icarus around its model. The lane's transistor transient was not run.", "",
             f"Each seed draws its own comparator mismatch (`eldwell/mismatch.py`), and training ended in "
             f"done at {done} of {len(rows)} seeds.", "",
             "## Training", "",
             "Trims are the signed codes of comparators T0 to T6 as training left them.", "",
             "| seed | status | words | trims even | trims odd |", "|---|---|---|---|---|"]
    for row in rows:
        if row["trims"] is None:
            lines.append(f"| {row['seed']} | {row['status']} | | | |")
        else:
            lines.append(f"| {row['seed']} | {row['status']} | {row['words']} | "
                         f"{_list(row['trims']['even'], 'd')} | {_list(row['trims']['odd'], 'd')} |")
    lines += ["", "## Comparators", "",
              "Apertures (ps from the clock pin) are measured on T1 and T5, and offsets (mV, untrimmed, "
              "T0 to T6) are against each comparator's own tap.", "",
              "| seed | aperture even T1, T5 | aperture odd T1, T5 | offsets even | offsets odd |",
              "|---|---|---|---|---|"]
    for row in rows:
        if row["apertures"] is None:
            lines.append(f"| {row['seed']} | not characterised | | | |")
            continue
        lines.append(f"| {row['seed']} | {_list(row['apertures']['even'], '.2f')} | "
                     f"{_list(row['apertures']['odd'], '.2f')} | {_list(row['offsets']['even'], '.1f')} | "
                     f"{_list(row['offsets']['odd'], '.1f')} |")
    return "\n".join(lines) + "\n"


def commit_of(folder):
    """The commit that every seed's run was made at, read from the run folder's record."""
    path = Path(folder) / "commit"
    if not path.is_file():
        raise SeedsError(f"no {path}; the runs were not made by 'eldwell.seeds run'")
    commit = path.read_text().strip()
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise SeedsError(f"{path} holds no commit: {commit!r}")
    return commit


def main(argv=None):
    ap = argparse.ArgumentParser()
    sub = ap.add_subparsers(dest="command", required=True)
    run = sub.add_parser("run")
    run.add_argument("--corner", default="ss", choices=sorted(spice.CORNERS))
    run.add_argument("--out", required=True)
    run.add_argument("--parallel", type=int, default=1, help="seeds at a time")
    run.add_argument("--workers", type=int, default=2, help="ngspice runs at a time within a seed, two or more")
    one = sub.add_parser("one")
    one.add_argument("--corner", required=True, choices=sorted(spice.CORNERS))
    one.add_argument("--seed", type=int, required=True)
    one.add_argument("--workers", type=int, required=True)
    one.add_argument("--out", required=True)
    doc = sub.add_parser("doc")
    doc.add_argument("--corner", default="ss", choices=sorted(spice.CORNERS))
    doc.add_argument("--folder", required=True)
    doc.add_argument("--out", required=True)
    doc.add_argument("--command", default="make seeds CORNER=ss")
    args = ap.parse_args(argv)

    if args.command == "one":
        return run_one(args.corner, args.seed, Path(args.out).resolve(), args.workers)
    try:
        if args.command == "run":
            folder = Path(args.out).resolve()
            folder.mkdir(parents=True, exist_ok=True)
            commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                    text=True, check=True).stdout.strip()
            dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                   capture_output=True, text=True, check=True).stdout.strip()
            (folder / "commit").write_text(commit + ("" if not dirty else "-modified") + "\n")
            codes = run_all(args.corner, SEEDS, folder, args.parallel, args.workers)
            return 0 if all(code == 0 for code in codes) else 1
        rows = read_all(args.folder, SEEDS)
        Path(args.out).write_text(markdown(rows, args.corner, commit_of(args.folder), args.command))
        print(f"{sum(r['done'] for r in rows)} of {len(rows)} seeds trained to done")
    except SeedsError as err:
        print(f"seeds: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
