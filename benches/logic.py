#!/usr/bin/env python3
"""logic bench: Icarus reset test of pam_core, then training around the link model in cocotb.

The bench tests the logic, so it trains around one fixed model: the typical
corner characterised as the link bench does it. Its block figures are
committed in tests/cases/logic/corner_tt.json together with a SHA-256 digest
of every file the characterisation reads, the kit's model cards, OSDI model
and cell netlists among them, and the wire variant of the netlists. The
channel's responses, which are waveforms, are simulated again by the bench
(ODT and channel, seconds). The bench refuses the fixture when any of those
files or the wire variant has changed since, and `python benches/logic.py
--characterise` (make logic-params) writes it again. The link and lane
benches characterise their corners afresh in every run and train the same
logic around them. --params names another characterised corner instead.
Run by signoff once (no corners), or alone as `python benches/logic.py`.
"""

import argparse
import hashlib
import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from eldwell import rtl, spice  # noqa: E402
from eldwell.netlist import WIRE_LOADS  # noqa: E402

CORNER = "tt"
# fir register of every training case, the split FIR that reset sets
FIR = 2
FIXTURE = ROOT / "tests" / "cases" / "logic" / "corner_tt.json"
# the characterisation's own modules, imported in a fresh interpreter to list
# every project file that they load (eldwell.offset is imported inside a function)
CHARACTERISATION_MODULES = ("model.characterise", "eldwell.offset", "eldwell.netlist")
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


def source_files(root=ROOT):
    """Every file the characterisation reads, relative to root, sorted.

    The circuits, the characterisation decks, the locked corners and the
    project's Python modules that the characterisation imports.
    """
    root = Path(root)
    code = ("import sys\n"
            f"import {', '.join(CHARACTERISATION_MODULES)}\n"
            "for m in list(sys.modules.values()):\n"
            "    f = getattr(m, '__file__', None)\n"
            "    if f: print(f)\n")
    found = subprocess.run([sys.executable, "-c", code], cwd=root, capture_output=True, text=True,
                           env={**os.environ, "PYTHONPATH": str(root)})
    if found.returncode != 0:
        raise BenchError(f"the characterisation's modules do not import: {found.stderr.strip()}")
    modules = set()
    for line in found.stdout.splitlines():
        path = Path(line).resolve()
        if path.is_relative_to(root.resolve()) and ".venv" not in path.parts:
            modules.add(path.relative_to(root.resolve()).as_posix())
    if not any(name.startswith("model/") for name in modules):
        raise BenchError("no model module found among the characterisation's imports")
    files = ([p.relative_to(root).as_posix() for p in sorted((root / "circuits").glob("*.sp"))]
             + [p.relative_to(root).as_posix() for p in sorted((root / "benches").glob("char_*.sp"))]
             + ["signoff/eldwell-pam.limits.toml"])
    return sorted(set(files) | modules)


def kit_files(corner=CORNER):
    """Kit files that the characterisation's decks load, by their path in the kit."""
    process = spice.CORNERS[corner]["process"].upper()
    paths = [spice.PDK / "models" / "ngspice" / f"7nm_{process}.pm", spice.OSDI, spice.KIT_CELLS]
    return {f"kit/{path.relative_to(spice.PDK).as_posix()}": path for path in paths}


def wire_variant(environ=None):
    """Wire load variant of the netlists: the folder that signoff's netlist includes from, single outside signoff."""
    environ = os.environ if environ is None else environ
    if not environ.get("SIGNOFF_HEADER"):
        return "single"
    netlist = Path(environ.get("SIGNOFF_NETLIST", ""))
    if not netlist.is_file():
        raise BenchError(f"no netlist at {netlist}")
    try:
        folder = spice.included_folder(netlist.read_text())
    except spice.SimulationError as err:
        raise BenchError(f"{netlist}: {err}") from None
    if folder.name not in WIRE_LOADS:
        raise BenchError(f"{netlist} includes from {folder}, which is no wire variant")
    return folder.name


def source_digests(root=ROOT, wires=None, kit=None):
    """SHA-256 of every file the characterisation reads, and the wire variant."""
    root = Path(root)
    files = {name: root / name for name in source_files(root)}
    files.update(kit_files() if kit is None else kit)
    digests = {}
    for name, path in files.items():
        if not Path(path).is_file():
            raise BenchError(f"{name} is not there")
        digests[name] = hashlib.sha256(Path(path).read_bytes()).hexdigest()
    digests["wires"] = wire_variant() if wires is None else wires
    if digests["wires"] not in WIRE_LOADS:
        raise BenchError(f"no wire variant {digests['wires']}")
    return digests


def stale_sources(fixture, digests):
    """Files whose digest differs from the fixture's, or that only one side lists."""
    recorded = fixture.get("sources")
    if not isinstance(recorded, dict) or not recorded:
        raise BenchError("the fixture records no source digests")
    return sorted(name for name in set(recorded) | set(digests)
                  if recorded.get(name) != digests.get(name))


def read_fixture(path=FIXTURE, root=ROOT, wires=None, kit=None):
    """The committed typical corner, refused if a file it was made from has changed."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no characterised corner at {path}; run make logic-params")
    try:
        fixture = json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise BenchError(f"{path}: {err}") from None
    if not isinstance(fixture, dict) or "params" not in fixture:
        raise BenchError(f"{path} holds no characterised corner")
    stale = stale_sources(fixture, source_digests(root, wires, kit))
    if stale:
        raise BenchError(f"{path} was made before changes to {', '.join(stale)}; "
                         "run make logic-params")
    return fixture["params"]


def characterise(folder):
    """The typical corner's blocks, as the link bench characterises them, saved as JSON."""
    from model import corner as setup
    from model import characterise as characterisation

    run = setup.from_environment(CORNER, folder)
    run.folder.mkdir(parents=True, exist_ok=True)
    params = characterisation.characterise(run, log=lambda text: print(text, file=sys.stderr))
    return setup.save(params, run.folder / f"corner_{CORNER}.json")


def with_channel(params, folder):
    """The fixture's block figures with the channel's responses simulated at the corner."""
    from model import channel
    from model import corner as setup

    if "channel" in params:
        raise BenchError("the fixture holds channel responses, which the bench simulates")
    run = setup.from_environment(CORNER, folder)
    run.folder.mkdir(parents=True, exist_ok=True)
    odt = channel.odt_characterise(run)
    return {**params, "channel": channel.characterise(run, params["tx"], odt, params["tx"]["pd"])}


def write_fixture(path=FIXTURE, folder=None):
    """Characterise the typical corner locally and write its block figures with their digests."""
    digests = source_digests()
    saved = characterise(Path(folder or ROOT / "build" / "logic" / "fixture"))
    if source_digests() != digests:
        raise BenchError("a source changed while the corner was characterised")
    params = json.loads(Path(saved).read_text())
    params.pop("channel")
    fixture = {"made_by": "benches/logic.py --characterise (make logic-params)",
               "about": "block figures of the typical corner from model/characterise.py, schematic, "
                        "seed 1, without the channel's responses; generated, do not edit",
               "sources": digests,
               "params": params}
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(fixture, indent=1, sort_keys=True) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=None,
                        help="a characterised corner (JSON) to use instead of the committed one")
    parser.add_argument("--characterise", action="store_true",
                        help=f"characterise the typical corner and write {FIXTURE.relative_to(ROOT)}")
    args = parser.parse_args(argv)
    if args.characterise:
        print(f"wrote {write_fixture()}")
        return 0
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    print(f"unknown_outputs = {rtl.reset_unknowns(folder / 'reset')}", flush=True)

    if not (ROOT / "model" / "lane.py").is_file():
        print("the link model (model/lane.py) is not there, so training was not run", file=sys.stderr)
        return 1
    if args.params:
        params = Path(args.params)
        if not params.is_file():
            print(f"no characterised corner at {params}, so training was not run", file=sys.stderr)
            return 1
    else:
        params = folder / f"corner_{CORNER}.json"
        params.write_text(json.dumps(with_channel(read_fixture(), folder / "corner")))

    summaries = {name: folder / f"summary_{name}.json" for name in GROUPS}
    for path in summaries.values():
        path.unlink(missing_ok=True)
    groups = {name: (tests, {"LOGIC_SUMMARY": str(summaries[name])})
              for name, tests in GROUPS.items()}
    outcome = rtl.cocotb_groups("pam_core", MODULE, folder / "training", groups,
                                extra_env={"LOGIC_LANE_PARAMS": str(params.resolve()), "LOGIC_FIR": str(FIR)})
    print(f"tests = {len(TESTS)}")
    print(f"failures = {failures(outcome)}")
    for name, value in case_figures(merge_summaries(summaries.values())):
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    spice.behind_lane()
    try:
        sys.exit(main())
    except (rtl.RtlError, BenchError, RuntimeError, ValueError, OSError) as err:
        print(f"logic bench: {err}", file=sys.stderr)
        sys.exit(1)
