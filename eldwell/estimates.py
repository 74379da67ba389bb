"""Table of the link bench's error-rate estimates at the corners that sign-off does not run it at."""

import argparse
import json
import math
import sys
from pathlib import Path

COLUMNS = [("ber_log10", "log10 BER, logic's codes", "{:.2f}"),
           ("ber_log10_ideal", "log10 BER, reference", "{:.2f}"),
           ("skew_ps", "Worst skew (ps)", "{:+.2f}"),
           ("eye_mv", "Eye (mV)", "{:.1f}"),
           ("centre_error_worst_mv", "Worst centring error (mV)", "{:.2f}"),
           ("pu_code", "Trained pu", "{:.0f}"),
           ("pd_code", "Trained pd", "{:.0f}"),
           ("characterised_pu_code", "Characterised pu", "{:.0f}"),
           ("characterised_pd_code", "Characterised pd", "{:.0f}")]


class EstimateTableError(RuntimeError):
    pass


def read_run(folder):
    """Corner, commit, command and figures of one link bench run folder."""
    path = Path(folder) / "link_figures.json"
    try:
        run = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as err:
        raise EstimateTableError(f"{path}: {err}") from None
    for key in ("corner", "commit", "command", "figures"):
        if key not in run:
            raise EstimateTableError(f"{path} has no {key}")
    for name, _, _ in COLUMNS:
        value = run["figures"].get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise EstimateTableError(f"{path}: {name} is {value!r}, not a number")
    return run


def table(folders, command):
    runs = [read_run(folder) for folder in folders]
    if not runs:
        raise EstimateTableError("no run folders given")
    corners = [run["corner"] for run in runs]
    if len(set(corners)) != len(corners):
        raise EstimateTableError(f"a corner appears twice: {corners}")
    lines = [f"# Error-rate estimates at {' and '.join(corners)}", "",
             "Sign-off runs the `link` bench at ss alone, where `model_ber` is judged. The estimates at "
             f"the other corners come from the same bench run outside CI by `{command}`. All figures are "
             "from the link model of each corner, characterised from the schematic in the same run, over "
             "131,072 symbols of PRBS31 with 2 mV rms noise, 1.5 ps rms jitter and the neighbouring DQ at "
             "its worst skew within the byte's ±15 ps. The reference is centred on the driver codes that "
             "the logic trained.", ""]
    lines += [f"| Corner | Commit | {' | '.join(title for _, title, _ in COLUMNS)} |",
              "|---|---|" + "---:|" * len(COLUMNS)]
    for run in runs:
        cells = [fmt.format(run["figures"][name]) for name, _, fmt in COLUMNS]
        lines.append(f"| {run['corner']} | {run['commit']} | {' | '.join(cells)} |")
    lines += ["", "Each corner's bench command was:", ""]
    lines += [f"- {run['corner']}: `python {run['command']}`" for run in runs]
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("folders", nargs="+", help="link bench run folders")
    ap.add_argument("--out", required=True)
    ap.add_argument("--command", default="make estimates")
    args = ap.parse_args(argv)
    try:
        text = table(args.folders, args.command)
    except EstimateTableError as err:
        print(f"no estimate table: {err}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"estimates written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
