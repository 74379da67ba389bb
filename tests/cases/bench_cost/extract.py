#!/usr/bin/env python3
"""Old and new figures of a bench side by side, from two runs' outputs."""

import argparse
import csv
import json
import re
import sys
from pathlib import Path


def printed(path):
    """Every 'name = number' line of a bench's command.log."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        found = re.fullmatch(r"\s*(\w+) = ([-+0-9.eE]+)\s*", line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures


def figures(old, new, names, bounds, out):
    old, new = printed(old), printed(new)
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(["figure", "old", "new", "bound"])
    for name, bound in zip(names, bounds):
        writer.writerow([name, old[name], new[name], bound])


def comparators(old, new, out):
    """Trim, untrimmed offset and residual of every comparator of every seed, in mV."""
    old = {r["seed"]: r for r in json.loads(Path(old).read_text())}
    new = {r["seed"]: r for r in json.loads(Path(new).read_text())}
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(["seed", "side", "comparator", "old_trim", "new_trim", "old_offset_mv", "new_offset_mv",
                     "old_residual_mv", "new_residual_mv"])
    for seed in sorted(old):
        for s, side in enumerate(("even", "odd")):
            for k in range(7):
                row = [seed, side, k]
                row += [run[seed]["logic"]["trims"][7 * s + k] for run in (old, new)]
                row += [round(run[seed]["comparators"]["offsets"][side][k] * 1e3, 4) for run in (old, new)]
                row += [round(run[seed]["residuals"][side][k] * 1e3, 4) for run in (old, new)]
                writer.writerow(row)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("old")
    parser.add_argument("new")
    parser.add_argument("--figures", nargs="*", default=None, help="name=bound pairs of command.log figures")
    args = parser.parse_args(argv)
    if args.figures is None:
        comparators(args.old, args.new, sys.stdout)
    else:
        names, bounds = zip(*(pair.split("=") for pair in args.figures))
        figures(args.old, args.new, names, [float(b) for b in bounds], sys.stdout)


if __name__ == "__main__":
    main()
