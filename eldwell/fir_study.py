"""Reference estimate of post-cursor FIR splits on one characterised corner.

The corner's driver was characterised with whole post slices (its 16 states
in link_params.json), so a split's states are built from them with level
terms: each state keeps its basic state's level and timing and is moved by
the difference that the model of 15 slices gives between its fractional
slices up and its basic state's. Every split runs the link bench's reference
centring at the worst neighbour skew within the byte's budget.
"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from model import ber, centre, link, tx
from model import corner as setup

# name: fir code, leg resistances of a post slice's groups (ohm)
SPLITS = {
    "3/15": (1, (750.0,)),
    "2.5/15 0.5/15": (2, (900.0, 4500.0)),
    "2.25/15 0.5/15 0.25/15": (2, (1000.0, 4500.0, 9000.0)),
}
SKEW_STEP = 2.5e-12


class StudyError(ValueError):
    pass


def split_driver(tx_params, group_ohms):
    """Driver table of every state of a split, from a driver of whole post slices."""
    measured = len(tx_params["levels"])
    if measured != tx.BASIC:
        raise StudyError(f"the corner's driver has {measured} states, not the {tx.BASIC} of whole post slices")
    if abs(sum(tx.SLICE_OHMS / r for r in group_ohms) - 1.0) > 1e-9:
        raise StudyError(f"leg groups {group_ohms} do not make a {tx.SLICE_OHMS:g} ohm slice")
    groups = len(group_ohms)
    vdd, load = tx_params["vdd"], tx_params["load"]
    up = np.asarray(tx_params["pull_up"])[tx_params["pu"]]
    down = np.asarray(tx_params["pull_down"])[tx_params["pd"]]

    def slices(n):
        pulled_up, pulled_down = n / up, (15 - n) / down
        ohms = 15 / (pulled_up + pulled_down)
        return vdd * pulled_up / (pulled_up + pulled_down) * load / (load + ohms), ohms

    whole = tx.slices_up(1, (tx.SLICE_OHMS,))
    split = tx.slices_up(groups, group_ohms)
    basic = tx.basic(np.arange(len(split)))
    new_levels, new_ohms = slices(split)
    old_levels, old_ohms = slices(whole[basic])
    out = dict(tx_params)
    out["levels"] = (np.asarray(tx_params["levels"])[basic] + new_levels - old_levels).tolist()
    out["ohms"] = (np.asarray(tx_params["ohms"])[basic] * new_ohms / old_ohms).tolist()
    out["group_ohms"] = list(group_ohms)
    return out


def reference_at_worst_skew(params, fir, symbols, log=print):
    """The link bench's reference centring, at the worst skew within the budget."""
    pattern = centre.Pattern(symbols)
    aligned, _ = centre.reference(params, pattern, centre.NOISE, centre.JITTER, settings={"fir": fir})
    worst, rates = centre.search_skew(
        lambda skews: centre.skew_sweep(params, pattern, aligned, centre.NOISE, centre.JITTER, skews),
        centre.skew_grid(centre.SKEW_BUDGET, SKEW_STEP))
    log("  against skew: " + ", ".join(f"{s * 1e12:+.2f} ps {ber.log10_rate(r):.2f}"
                                       for s, r in sorted(rates.items())))
    settings, _ = centre.reference(params, pattern, centre.NOISE, centre.JITTER, worst,
                                   {"fir": fir, "pu": aligned["pu"], "pd": aligned["pd"]})
    result = centre.estimate(params, pattern, settings, centre.NOISE, centre.JITTER, worst)
    return {"skew_ps": worst * 1e12, "ber_log10": ber.log10_rate(result["rate"]),
            "eye_mv": min(min(e) for e in result["eyes"].values()) * 1e3}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("params", help="link_params.json of a characterised corner")
    ap.add_argument("--symbols", type=int, default=131072)
    ap.add_argument("--out", default=None, help="JSON of the figures")
    args = ap.parse_args(argv)
    try:
        params = setup.load(Path(args.params))
        base = dict(params["tx"], group_ohms=[tx.SLICE_OHMS])
        figures = {}
        for name, (fir, group_ohms) in SPLITS.items():
            print(f"{name}:")
            study = dict(params, tx=base if len(group_ohms) == 1 else split_driver(base, group_ohms))
            figures[name] = reference_at_worst_skew(study, fir, args.symbols)
            print("  " + ", ".join(f"{k} {v:.2f}" for k, v in figures[name].items()))
    except (setup.CharacterisationError, link.LinkError, ber.EstimateError, StudyError, OSError) as err:
        print(f"FIR study failed: {err}", file=sys.stderr)
        return 1
    if args.out:
        Path(args.out).write_text(json.dumps(figures, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
