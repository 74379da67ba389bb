"""Crossed corners: each block bench once at each corner of corners/crossed.toml, and doc/corners.md."""

import argparse
import csv
import hashlib
import io
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from . import spice

ROOT = spice.ROOT
CONFIG = ROOT / "corners" / "crossed.toml"
NOTES = ROOT / "corners" / "crossed_notes.toml"
RUN_FOLDER = ROOT / "build" / "crossed"

# Cores a bench occupies; duty runs two seeds at once (benches/duty.py JOBS)
CORES = {"strongarm": 1, "driver": 1, "ser4to1": 1, "duty": 2, "strobe": 1, "impedance": 1}

# Longest first, so the short benches fill the second core at the end
ORDER = ["strobe", "strongarm", "driver", "impedance", "duty", "ser4to1"]

STATUSES = ("met", "missed", "not measured")
COLUMNS = ["bench", "row", "corner", "status", "value", "unit", "limit", "stretch", "detail"]


class CrossedError(RuntimeError):
    pass


# configuration

def load_config(path, seen=None):
    """The tables of a configuration and every file that it includes, in reading order."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        raise CrossedError(f"{path} includes itself")
    seen.add(path.resolve())
    if not path.is_file():
        raise CrossedError(f"configuration {path} is missing")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise CrossedError(f"{path}: {err}") from None
    includes = table.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    tables = []
    for name in includes:
        tables += load_config(ROOT / name, seen)
    return tables + [table]


def bench_rows(tables, bench, corner=None):
    """Rows whose figure the bench prints, as (name, stretch) in configuration order.

    With a corner, a row whose corners list leaves that corner out is skipped
    (comparator_settle_cold is judged at ss alone).
    """
    rows = []
    for table in tables:
        for row in table.get("spec", []):
            if corner is not None and "corners" in row and corner not in row["corners"]:
                continue
            if row.get("figure", "").split(".")[0] == bench:
                rows.append((row["name"], bool(row.get("stretch", False))))
    if not rows:
        raise CrossedError(f"no row of the configuration reads bench {bench}")
    return rows


def corner_names(path):
    """Corners that the crossed file itself defines, in its order."""
    table = load_config(path)[-1]
    names = [c["name"] for c in table.get("corner", [])]
    if not names:
        raise CrossedError(f"{path} defines no corner")
    return names


# signoff's printed verdicts

_ROW = re.compile(r"^row (\w+), (met|missed|not measured): (.*)$")
_JUDGED = re.compile(r"^(?P<value>[-+0-9.eE]+|inf|-inf|nan)(?: (?P<unit>[^()]*?))? "
                     r"\((?P<limit>at (?:least|most) [^)]*)\) at (?P<corner>[\w.-]+)(?:; .*)?$")


def parse_rows(log):
    """Row verdicts that signoff sim printed, keyed by row name.

    A line that starts like a verdict but cannot be read raises, so it never
    passes for a missing row.
    """
    rows = {}
    for line in log.splitlines():
        if not line.startswith("row "):
            continue
        m = _ROW.match(line)
        if not m:
            raise CrossedError(f"unread verdict line: {line}")
        name, status, rest = m.groups()
        if name in rows:
            raise CrossedError(f"row {name} judged twice")
        if status == "not measured":
            rows[name] = dict(status=status, value=None, unit="", limit="", corner="", detail=rest)
            continue
        j = _JUDGED.match(rest)
        if not j:
            raise CrossedError(f"unread verdict line: {line}")
        rows[name] = dict(status=status, value=float(j["value"]), unit=j["unit"] or "",
                          limit=j["limit"], corner=j["corner"], detail="")
    return rows


def judged(bench, corner, expected, log):
    """Table entries of one bench at one corner; every expected row gets one."""
    try:
        rows = parse_rows(log) if log is not None else None
        problem = "no log" if rows is None else ""
    except CrossedError as err:
        rows, problem = None, str(err)
    entries = []
    for name, stretch in expected:
        found = (rows or {}).get(name)
        if found is None:
            found = dict(status="not measured", value=None, unit="", limit="", corner=corner,
                         detail=problem or "signoff printed no verdict for this row")
        elif found["status"] != "not measured" and found["corner"] != corner:
            found = dict(found, status="not measured", value=None,
                         detail=f"judged at {found['corner']}, not {corner}")
        entries.append(dict(bench=bench, row=name, corner=corner, status=found["status"],
                            value=found["value"], unit=found["unit"], limit=found["limit"],
                            stretch=stretch, detail=found["detail"]))
    return entries


# table files

def write_table(entries, path):
    with open(path, "w", newline="") as handle:
        out = csv.DictWriter(handle, COLUMNS, lineterminator="\n")
        out.writeheader()
        for e in entries:
            out.writerow(dict(e, value="" if e["value"] is None else repr(e["value"]),
                              stretch="yes" if e["stretch"] else "no"))


def read_table(path):
    """The crossed table, checked line by line."""
    path = Path(path)
    if not path.is_file():
        raise CrossedError(f"table {path} is missing (make crossed)")
    reader = csv.DictReader(io.StringIO(path.read_text()))
    if reader.fieldnames != COLUMNS:
        raise CrossedError(f"{path}: columns {reader.fieldnames}, expected {COLUMNS}")
    entries = []
    for number, line in enumerate(reader, start=2):
        if None in line or any(v is None for v in line.values()):
            raise CrossedError(f"{path}:{number}: wrong number of fields")
        if line["status"] not in STATUSES or line["stretch"] not in ("yes", "no"):
            raise CrossedError(f"{path}:{number}: unknown status or stretch")
        if not line["bench"] or not line["row"] or not line["corner"]:
            raise CrossedError(f"{path}:{number}: empty bench, row or corner")
        value = None
        if line["status"] != "not measured":
            try:
                value = float(line["value"])
            except ValueError:
                raise CrossedError(f"{path}:{number}: value {line['value']!r}") from None
            if not line["limit"].startswith("at "):
                raise CrossedError(f"{path}:{number}: limit {line['limit']!r}")
        entries.append(dict(line, value=value, stretch=line["stretch"] == "yes"))
    if not entries:
        raise CrossedError(f"{path}: no entries")
    keys = [(e["row"], e["corner"]) for e in entries]
    if len(set(keys)) != len(keys):
        raise CrossedError(f"{path}: a row appears twice at one corner")
    return entries


def figure(entry):
    if entry["status"] == "not measured":
        return "not measured"
    text = f"{entry['value']:.4g} {entry['unit']}".strip()
    return text if entry["status"] == "met" else f"**{text}**, missed"


def markdown(entries, corners):
    """Rows down, corners across."""
    rows, limits = {}, {}
    for e in entries:
        rows.setdefault((e["bench"], e["row"], e["stretch"]), {})[e["corner"]] = e
        if e["limit"]:
            limits[e["row"]] = f"{e['limit']} {e['unit']}".strip()
    lines = ["| row | bench | limit | " + " | ".join(f"`{c}`" for c in corners) + " |",
             "|---|---|---|" + "---|" * len(corners)]
    for (bench, row, stretch), by_corner in rows.items():
        missing = [c for c in corners if c not in by_corner]
        if missing:
            raise CrossedError(f"row {row} has no entry at {', '.join(missing)}")
        name = f"`{row}` (stretch)" if stretch else f"`{row}`"
        cells = [figure(by_corner[c]) for c in corners]
        lines.append(f"| {name} | `{bench}` | {limits.get(row, '')} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def gating(entries):
    """Entries that keep the corners open: misses of binding rows and every unmeasured one."""
    return [e for e in entries
            if e["status"] == "not measured" or (e["status"] == "missed" and not e["stretch"])]


# running

def imported_modules(path, seen=None):
    """Modules of this package that a script reads, directly or through each other."""
    seen = set() if seen is None else seen
    text = Path(path).read_text()
    names = re.findall(r"^from eldwell import ([\w, ]+)", text, re.M)
    names += re.findall(r"^from eldwell\.(\w+) import", text, re.M)
    if Path(path).parent == ROOT / "eldwell":
        names += re.findall(r"^from \. import ([\w, ]+)", text, re.M)
        names += re.findall(r"^from \.(\w+) import", text, re.M)
    for name in (n.strip() for group in names for n in group.split(",")):
        module = ROOT / "eldwell" / f"{name}.py"
        if name and module not in seen and module.is_file():
            seen.add(module)
            imported_modules(module, seen)
    return seen


def sources(tables, benches):
    """Files that the runs read, besides the kit: cells, netlists, scripts, the modules they import, RTL."""
    scripts = [ROOT / word for table in tables for bench in table.get("bench", [])
               if bench.get("name") in benches
               for word in bench.get("command", "").split() if word.endswith(".py")]
    modules = set()
    for script in scripts:
        imported_modules(script, modules)
    return sorted(set(ROOT.glob("circuits/*.sp")) | set(ROOT.glob("build/netlist/single/*.sp"))
                  | set(scripts) | modules | set(ROOT.glob("rtl/**/*.sv")) | {ROOT / "rtl" / "rx_capture.json"})


def source_hashes(paths, root=ROOT):
    return {str(p.relative_to(root)): hashlib.sha256(p.read_bytes()).hexdigest() for p in paths if p.is_file()}


def differences(before, after):
    return sorted(p for p in set(before) | set(after) if before.get(p) != after.get(p))


def changed_since(hashes, paths, root=ROOT):
    """Files among paths whose content differs from the hashes taken before, or that came or went."""
    names = {str(p.relative_to(root)) for p in paths}
    return differences({p: h for p, h in hashes.items() if p in names}, source_hashes(paths, root))


def schedule(jobs, cores, start, poll=1.0):
    """Run jobs of (name, cores needed) in their order, with at most `cores` busy.

    start(name) returns a Popen. A job that needs more cores than there are
    is refused rather than run over the limit.
    """
    for name, need in jobs:
        if need > cores:
            raise CrossedError(f"{name} needs {need} cores, {cores} allowed")
    waiting, running, done = list(jobs), {}, {}
    while waiting or running:
        busy = sum(need for _, need, _ in running.values())
        for job in list(waiting):
            name, need = job
            if busy + need <= cores:
                running[name] = (time.time(), need, start(name))
                waiting.remove(job)
                busy += need
        time.sleep(poll)
        for name, (began, need, proc) in list(running.items()):
            if proc.poll() is not None:
                done[name] = (proc.returncode, time.time() - began)
                del running[name]
    return done


def commit_of(root=ROOT):
    """Short hash of the checked-out commit, and whether the tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as err:
        raise CrossedError(f"no commit to name the run by: {err}") from None
    if not re.fullmatch(r"[0-9a-f]{7,40}", head):
        raise CrossedError(f"git named the commit {head!r}")
    return head, not status.strip()


def run(benches, cores, folder, config=CONFIG):
    folder = Path(folder)
    commit, clean = commit_of()
    runs = folder / "runs"
    runs.mkdir(parents=True, exist_ok=True)
    tables = load_config(config)
    corners = corner_names(config)
    for bench in benches:
        if bench not in CORES:
            raise CrossedError(f"no core count for bench {bench}")
    env = dict(os.environ, ELDWELL_CORNERS=str(Path(config).relative_to(ROOT)))
    bench_paths = {bench: sources(tables, [bench]) + [Path(config)] for bench in benches}
    paths = sorted(set().union(*bench_paths.values()))
    hashes = source_hashes(paths)
    late = {}

    jobs = [(f"{bench}.{corner}", CORES[bench])
            for bench in sorted(benches, key=lambda b: ORDER.index(b) if b in ORDER else len(ORDER))
            for corner in corners]

    def start(name):
        bench, corner = name.split(".")
        print(f"start {bench} at {corner}", flush=True)
        moved = changed_since(hashes, bench_paths[bench])
        if moved:
            late[name] = moved
        with open(runs / f"{name}.log", "w") as log:
            return subprocess.Popen(
                ["signoff", "sim", str(Path(config).relative_to(ROOT)), bench, "--corner", corner,
                 "-j", "1", "--out", str(runs / name)],
                cwd=ROOT, env=env, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)

    began = time.time()
    done = schedule(jobs, cores, start)
    wall = time.time() - began

    entries, timing = [], {}
    for bench in benches:
        for corner in corners:
            expected = bench_rows(tables, bench, corner)
            name = f"{bench}.{corner}"
            log_path = runs / f"{name}.log"
            log = log_path.read_text() if log_path.is_file() else None
            entries += judged(bench, corner, expected, log)
            code, seconds = done[name]
            timing[name] = dict(exit=code, wall_s=round(seconds, 1))
            print(f"{bench} at {corner}: exit {code}, {seconds:.0f} s", flush=True)

    # Another designer may change a circuit meanwhile, so the run is kept and the change recorded
    changed = differences(hashes, source_hashes(paths))
    for path in changed:
        print(f"warning: {path} changed during the run", flush=True)
    for name, moved in late.items():
        print(f"warning: {name} started after {', '.join(moved)} changed", flush=True)
    write_table(entries, folder / "crossed.csv")
    (folder / "crossed.md").write_text(markdown(entries, corners))
    (folder / "run.json").write_text(json.dumps(
        dict(wall_s=round(wall, 1), cores=cores, corners=corners, benches=list(benches),
             commit=commit, clean=clean, jobs=timing, sources=hashes, changed=changed, late=late),
        indent=1) + "\n")
    return entries, wall


# document

def load_notes(path):
    """Cause and mend of each miss, keyed by (row, corner), and the remarks."""
    path = Path(path)
    if not path.is_file():
        raise CrossedError(f"notes {path} are missing")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise CrossedError(f"{path}: {err}") from None
    if set(table) - {"miss", "remark"}:
        raise CrossedError(f"{path}: only [[miss]] and [[remark]] tables belong here")
    notes = {}
    for note in table.get("miss", []):
        if set(note) != {"rows", "corners", "cause", "mend"} or not note["rows"] or not note["corners"]:
            raise CrossedError(f"{path}: a miss needs rows, corners, cause and mend")
        for row in note["rows"]:
            for corner in note["corners"]:
                if (row, corner) in notes:
                    raise CrossedError(f"{path}: {row} at {corner} noted twice")
                notes[(row, corner)] = note
    remarks = []
    for remark in table.get("remark", []):
        if set(remark) != {"title", "text"}:
            raise CrossedError(f"{path}: a remark needs a title and a text")
        remarks.append(remark)
    return notes, remarks


def late_runs(jobs, corners):
    """Runs named by bench, with "every corner" where all of a bench's runs are there."""
    benches = {}
    for job in jobs:
        bench, corner = job.split(".")
        benches.setdefault(bench, []).append(corner)
    parts = []
    for bench, seen in sorted(benches.items()):
        if set(seen) == set(corners):
            parts.append(f"`{bench}` at every corner")
        else:
            parts.append(f"`{bench}` at " + ", ".join(f"`{c}`" for c in corners if c in seen))
    return parts[0] if len(parts) == 1 else ", ".join(parts[:-1]) + " and " + parts[-1]


def reflow(text):
    """Paragraphs of a note on one line each."""
    return "\n\n".join(" ".join(p.split()) for p in re.split(r"\n\s*\n", text.strip()) if p.strip())


def corner_table(config):
    table = load_config(config)[-1]
    lines = ["| corner | process | supply | temperature | rfactor, cfactor |", "|---|---|---|---|---|"]
    for c in table["corner"]:
        params = c.get("params", {})
        lines.append(f"| `{c['name']}` | {c['process']} | {c['vdd']:.3f} V | {c['temp']} °C | "
                     f"{params['rfactor']}, {params['cfactor']} |")
    return "\n".join(lines) + "\n"


def document(entries, run_record, notes, remarks=(), config=CONFIG):
    corners = run_record["corners"]
    if corners != corner_names(config):
        raise CrossedError(f"the run had corners {corners}, {config} has {corner_names(config)}")
    commit, clean = run_record.get("commit"), run_record.get("clean")
    if not isinstance(commit, str) or not re.fullmatch(r"[0-9a-f]{7,40}", commit) or not isinstance(clean, bool):
        raise CrossedError("the run record names no commit")
    tree = f"commit {commit}" if clean else f"commit {commit} with uncommitted changes"
    open_entries = [e for e in entries if e["status"] != "met"]
    for e in open_entries:
        if (e["row"], e["corner"]) not in notes:
            raise CrossedError(f"{e['row']} at {e['corner']} is {e['status']} and has no note")
    stale = set(notes) - {(e["row"], e["corner"]) for e in open_entries}
    if stale:
        raise CrossedError("notes for rows that were met: "
                           + ", ".join(f"{r} at {c}" for r, c in sorted(stale)))
    met = sum(e["status"] == "met" for e in entries)
    missed = sum(e["status"] == "missed" for e in entries)
    unmeasured = sum(e["status"] == "not measured" for e in entries)
    minutes = run_record["wall_s"] / 60
    circuit = run_record["sources"].get("circuits/strongarm.sp", "")[:12]
    bench = run_record["sources"].get("benches/strongarm.py", "")[:12]
    budget = json.loads((ROOT / "rtl" / "rx_capture.json").read_text())
    flop_setup, flop_hold = max(budget["flop_setup_ps"].values()), max(budget["flop_hold_ps"].values())

    text = [
        "# Crossed corners",
        "",
        "The locked corners move process, supply, temperature and passives together. At ss the "
        "FinFETs are slow, the supply is low, the die is hot and the resistors and capacitors are 20 % "
        "high, and ff is the opposite in every respect. The specification allows any mix of process, "
        "0.665 to 0.735 V, 0 to 100 °C and passives from 0.8 to 1.2, and we run four mixes that ss and "
        "ff do not cover. Two cross the process with temperature and supply (slow and cold, fast and "
        "hot at the low supply). In the other two the resistors and capacitors move against the "
        "FinFETs, which matters wherever a FinFET and a resistor share a current (driver and "
        "termination legs, ZQ replica) or a capacitor and a FinFET set a time constant.",
        "",
        corner_table(config).rstrip(),
        "",
        "Each block's own bench runs once at each of these corners, outside CI. The corners live in "
        "`corners/crossed.toml` and not in `signoff/`, so the sign-off run and the locked tt, ss and ff "
        "are not touched. The channel is passive and its model is not spread, so it has no crossed "
        "corner.",
        "",
        "## How the figures were made",
        "",
        "`make crossed` runs `signoff sim corners/crossed.toml BENCH --corner C` for every bench and "
        f"corner, {run_record['cores']} cores at a time, in `build/crossed/`. The figures below come from "
        f"its run on {tree}. `corners/crossed.toml` includes the project's "
        "configuration and adds the four corners, so every row is judged by `signoff` against the "
        "limit it has in sign-off. The benches learn the new corner names through `ELDWELL_CORNERS`, "
        "which `eldwell/spice.py` reads and which may never redefine tt, ss or ff. "
        "Every figure comes from the schematic (the prepared netlists of `make netlists`, 0.15 fF on "
        "every local net, no layout), with each bench's own seeds: `strobe` and `impedance` draw "
        "mismatch with seed 1, `duty` with seeds 1 to 8, and the other benches use nominal devices.",
        "",
        "The flow's Liberty has no crossed corner, so the `strongarm` bench takes the flip-flop setup "
        "and hold of its capture budget (`rtl/rx_capture.json`) at the largest of the Liberty corners "
        f"({flop_setup:g} ps setup and {flop_hold:g} ps hold). Both capture margins shrink with it.",
        "",
        f"This file is written by `python -m eldwell.crossed doc` from `build/crossed/crossed.csv`, "
        f"which the same `make crossed` leaves. The causes below come from "
        f"`corners/crossed_notes.toml`, and a miss without a note stops the script. `make crossed` "
        f"exits with an error while any binding row is missed or not measured. The run took "
        f"{minutes:.0f} minutes of wall time on {run_record['cores']} cores. Its sources are named in the run's "
        f"`run.json` by their sha256 at the start, for example `circuits/strongarm.sp` {circuit} "
        f"and `benches/strongarm.py` {bench}.",
        "",
    ]
    late = run_record["late"]
    if late:
        by_file = {}
        for job, moved in late.items():
            for path in moved:
                by_file.setdefault(path, []).append(job)
        text += ["Some runs started after a source of the run had changed. The runner watches every "
                 "circuit, prepared netlist and RTL file for every bench, so a run named here need not "
                 "read the file named with it."]
        for path, jobs in sorted(by_file.items()):
            text[-1] += f" `{path}` changed before {late_runs(jobs, corners)} started."
        text.append("")
    quiet = [p for p in run_record["changed"] if not any(p in moved for moved in late.values())]
    if quiet:
        text += ["These files changed during the run, after every bench that may read them had started: "
                 + ", ".join(f"`{p}`" for p in quiet) + ".", ""]
    text += [
        "## Results",
        "",
        f"Of {len(entries)} figures, {met} met their row, {missed} missed it and {unmeasured} "
        "were not measured. A missed figure is in bold. A stretch row gates nothing.",
        "",
        markdown(entries, corners).rstrip(),
        "",
    ]
    if open_entries:
        text += ["## Misses", ""]
        done = []
        for e in open_entries:
            note = notes[(e["row"], e["corner"])]
            if any(note is seen for seen in done):
                continue
            done.append(note)
            rows = ", ".join(f"`{r}`" for r in note["rows"])
            where = ", ".join(f"`{c}`" for c in note["corners"])
            text += [f"### {rows} at {where}", "", reflow(note["cause"]), "", reflow(note["mend"]), ""]
    else:
        text += ["Every row was met at every crossed corner.", ""]
    if remarks:
        text += ["## Other findings", ""]
        for remark in remarks:
            text += [f"### {remark['title']}", "", reflow(remark["text"]), ""]
    return "\n".join(text)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="command", required=True)
    run_ap = sub.add_parser("run", help="run the benches and write the table")
    run_ap.add_argument("--benches", required=True, help="bench names, space or comma separated")
    run_ap.add_argument("--cores", type=int, default=2)
    run_ap.add_argument("--out", default=str(RUN_FOLDER))
    doc_ap = sub.add_parser("doc", help="write doc/corners.md from the table")
    doc_ap.add_argument("--folder", default=str(RUN_FOLDER))
    doc_ap.add_argument("--notes", default=str(NOTES))
    doc_ap.add_argument("--out", default=str(ROOT / "doc" / "corners.md"))
    args = ap.parse_args(argv)

    try:
        if args.command == "run":
            benches = [b for b in re.split(r"[\s,]+", args.benches) if b]
            entries, wall = run(benches, args.cores, args.out)
            print(f"crossed: {len(entries)} figures, {len(gating(entries))} open, {wall:.0f} s")
            return 0
        folder = Path(args.folder)
        entries = read_table(folder / "crossed.csv")
        record_path = folder / "run.json"
        if not record_path.is_file():
            raise CrossedError(f"{record_path} is missing (make crossed)")
        record = json.loads(record_path.read_text())
        notes, remarks = load_notes(args.notes)
        Path(args.out).write_text(document(entries, record, notes, remarks))
        still = gating(entries)
        print(f"{args.out}: {len(entries)} figures, {len(still)} open")
        return 1 if still else 0
    except (CrossedError, OSError, json.JSONDecodeError, KeyError) as err:
        print(f"crossed: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
