#!/usr/bin/env python3
"""logic bench: Icarus reset test of pam_core, then training around the link model in cocotb.

The typical corner is characterised as the link bench does it, unless --params
names a characterised corner to reuse. Run by signoff once (no corners), or
alone as `python benches/logic.py`.
"""

import argparse
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from eldwell import rtl  # noqa: E402

CORNER = "tt"
MODULE = "model_tests"
TESTS = ("training_ends_in_done", "open_zq_fails_in_zq_pu", "shorted_zq_fails_in_zq_pu",
         "no_strobe_fails_in_offset", "lossy_channel_fails_in_sweep",
         "data_comparators_at_four_sigma_still_centre")
FAIL_CASES = ("zq_open", "zq_short", "no_strobe", "lossy")

# Two simulators side by side. The four-sigma case compares its thresholds
# with those of the nominal case, so both must run in the same simulator.
GROUPS = {
    "trained": ("training_ends_in_done", "data_comparators_at_four_sigma_still_centre"),
    "failing": ("lossy_channel_fails_in_sweep", "open_zq_fails_in_zq_pu",
                "shorted_zq_fails_in_zq_pu", "no_strobe_fails_in_offset"),
}


class BenchError(RuntimeError):
    pass


def failures(outcome):
    """Failed tests; a test that did not report counts as failed."""
    unknown = sorted(set(outcome) - set(TESTS))
    if unknown:
        raise BenchError(f"tests {unknown} are not cases of the bench")
    return sum(1 for name in TESTS if not outcome.get(name, False))


def case_figures(summary):
    """Figures of the training cases from the cocotb summary."""
    figures = []
    done = summary.get("done")
    if done is not None:
        figures.append(("training_done", int(done["status"] == 0x4C)))
        figures.append(("training_words", int(done["words"])))
        figures.append(("ck_en_violations", int(done["ck_en_violations"])))
    for case in FAIL_CASES:
        if case in summary:
            status = int(summary[case]["status"])
            figures.append((f"fail_state_{case}", status & 0x1F if status & 0x80 else -1))
    four_sigma = summary.get("four_sigma")
    if four_sigma is not None:
        figures.append(("four_sigma_done", int(four_sigma["status"] == 0x4C)))
        if four_sigma.get("threshold_moved_mv") is not None:
            figures.append(("four_sigma_moved_mv", round(float(four_sigma["threshold_moved_mv"]), 2)))
    return figures


def read_summary(path):
    path = Path(path)
    if not path.is_file():
        return {}
    try:
        summary = json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise BenchError(f"{path}: {err}") from None
    if not isinstance(summary, dict):
        raise BenchError(f"{path} holds no cases")
    return summary


def merge_summaries(paths):
    merged = {}
    for path in paths:
        summary = read_summary(path)
        repeated = sorted(set(summary) & set(merged))
        if repeated:
            raise BenchError(f"{path} repeats cases {repeated}")
        merged.update(summary)
    return merged


def characterise(folder):
    """The typical corner's blocks, as the link bench characterises them, saved as JSON."""
    from model import corner as setup
    from model import characterise as characterisation

    run = setup.from_environment(CORNER, folder)
    run.folder.mkdir(parents=True, exist_ok=True)
    params = characterisation.characterise(run, log=lambda text: print(text, file=sys.stderr))
    return setup.save(params, run.folder / f"corner_{CORNER}.json")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=None,
                        help="a characterised corner (JSON) to reuse instead of simulating the blocks")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    print(f"unknown_outputs = {rtl.reset_unknowns(folder / 'reset')}", flush=True)

    if not (ROOT / "model" / "lane.py").is_file():
        print("the link model (model/lane.py) is not there, so training was not run", file=sys.stderr)
        return 1
    params = Path(args.params) if args.params else characterise(folder / "corner")
    if not params.is_file():
        print(f"no characterised corner at {params}, so training was not run", file=sys.stderr)
        return 1

    summaries = {name: folder / f"summary_{name}.json" for name in GROUPS}
    for path in summaries.values():
        path.unlink(missing_ok=True)
    groups = {name: (tests, {"LOGIC_SUMMARY": str(summaries[name])})
              for name, tests in GROUPS.items()}
    outcome = rtl.cocotb_groups("pam_core", MODULE, folder / "training", groups,
                                extra_env={"LOGIC_LANE_PARAMS": str(params.resolve())})
    print(f"tests = {len(TESTS)}")
    print(f"failures = {failures(outcome)}")
    for name, value in case_figures(merge_summaries(summaries.values())):
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (rtl.RtlError, BenchError, RuntimeError, ValueError, OSError) as err:
        print(f"logic bench: {err}", file=sys.stderr)
        sys.exit(1)
