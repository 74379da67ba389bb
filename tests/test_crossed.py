import json

import pytest

from eldwell import comparator, crossed, spice
from eldwell.crossed import CrossedError

LOG = """\
strongarm slow_cold: settle_margin_ps=12.5, trim_range_mv=35.1
row comparator_settle, met: 12.5 ps (at least 0) at slow_cold
row comparator_trim_range, missed: 35.1 mV (at least 36.5) at slow_cold
row comparator_trim_step, met: 2.6 mV (at most 4) at slow_cold
row channel_loss, met: 7.27 dB (at least 7, at most 7.5) at slow_cold; 2 values from 7.27 to 7.27
row comparator_capture_hold, not measured: 1 of 1 runs gave no value: at slow_cold, no line 'capture_hold_margin_ps = number' was printed
Not a sign-off. Configured netlists; runs in build/crossed/runs/strongarm.slow_cold/spec
"""

EXPECTED = [("comparator_settle", False), ("comparator_trim_range", False),
            ("comparator_trim_step", False), ("comparator_capture_hold", False)]


# verdicts printed by signoff sim

def test_parse_rows_reads_each_verdict():
    rows = crossed.parse_rows(LOG)
    assert rows["comparator_settle"]["status"] == "met"
    assert rows["comparator_settle"]["value"] == 12.5
    assert rows["comparator_settle"]["unit"] == "ps"
    assert rows["comparator_trim_range"]["status"] == "missed"
    assert rows["comparator_trim_range"]["value"] == 35.1
    assert rows["comparator_trim_range"]["limit"] == "at least 36.5"
    assert rows["comparator_trim_step"]["limit"] == "at most 4"
    assert rows["channel_loss"]["limit"] == "at least 7, at most 7.5"
    assert rows["channel_loss"]["corner"] == "slow_cold"
    assert rows["comparator_capture_hold"]["status"] == "not measured"
    assert rows["comparator_capture_hold"]["value"] is None


def test_parse_rows_keeps_a_negative_margin_and_no_unit():
    rows = crossed.parse_rows("row a, missed: -6.36 ps (at least 0) at ss\n"
                              "row b, met: -9.4 (at most -9) at ss\n")
    assert rows["a"]["value"] == -6.36
    assert rows["b"]["value"] == -9.4 and rows["b"]["unit"] == ""


@pytest.mark.parametrize("line", [
    "row comparator_settle, passed: 12.5 ps (at least 0) at tt",
    "row comparator_settle, met: twelve ps (at least 0) at tt",
    "row comparator_settle, met: 12.5 ps at tt",
    "row comparator_settle met: 12.5 ps (at least 0) at tt",
])
def test_parse_rows_refuses_a_garbled_verdict(line):
    with pytest.raises(CrossedError):
        crossed.parse_rows(line + "\n")


def test_parse_rows_refuses_a_row_judged_twice():
    line = "row a, met: 1 ps (at least 0) at tt\n"
    with pytest.raises(CrossedError):
        crossed.parse_rows(line + line)


def test_judged_gives_every_expected_row_an_entry():
    entries = crossed.judged("strongarm", "slow_cold", EXPECTED + [("comparator_capture_setup", False)], LOG)
    by_row = {e["row"]: e for e in entries}
    assert [e["row"] for e in entries] == [r for r, _ in EXPECTED] + ["comparator_capture_setup"]
    assert by_row["comparator_trim_range"]["status"] == "missed"
    assert by_row["comparator_capture_setup"]["status"] == "not measured"
    assert "no verdict" in by_row["comparator_capture_setup"]["detail"]


def test_judged_without_a_log_or_with_a_garbled_one_measures_nothing():
    for log in (None, "row comparator_settle, met: ? ps (at least 0) at slow_cold\n"):
        entries = crossed.judged("strongarm", "slow_cold", EXPECTED, log)
        assert {e["status"] for e in entries} == {"not measured"}


def test_judged_refuses_a_verdict_from_another_corner():
    log = "row comparator_settle, met: 12.5 ps (at least 0) at ss\n"
    entry = crossed.judged("strongarm", "slow_cold", EXPECTED[:1], log)[0]
    assert entry["status"] == "not measured"


# table files

def entries_of(log=LOG, corner="slow_cold"):
    return crossed.judged("strongarm", corner, EXPECTED, log.replace("slow_cold", corner))


def test_table_round_trip(tmp_path):
    entries = entries_of() + entries_of(corner="fast_hot_low")
    crossed.write_table(entries, tmp_path / "crossed.csv")
    back = crossed.read_table(tmp_path / "crossed.csv")
    assert back == [dict(e, value=e["value"]) for e in entries]
    assert back[1]["value"] == 35.1


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("bench,row", "block,row"),
    lambda t: t.replace(",missed,", ",failed,"),
    lambda t: t.replace(",35.1,", ",x35,"),
    lambda t: t.replace(",at least 36.5,", ",36.5,"),
    lambda t: t + t.splitlines()[1] + "\n",
    lambda t: t + "strongarm,comparator_settle\n",
    lambda t: t.splitlines()[0] + "\n",
])
def test_read_table_refuses_garbled_files(tmp_path, edit):
    path = tmp_path / "crossed.csv"
    crossed.write_table(entries_of(), path)
    path.write_text(edit(path.read_text()))
    with pytest.raises(CrossedError):
        crossed.read_table(path)


def test_read_table_missing_file_fails(tmp_path):
    with pytest.raises(CrossedError):
        crossed.read_table(tmp_path / "crossed.csv")


def test_markdown_marks_misses_and_needs_every_corner():
    entries = entries_of() + entries_of(corner="fast_hot_low")
    text = crossed.markdown(entries, ["slow_cold", "fast_hot_low"])
    line = next(l for l in text.splitlines() if "comparator_trim_range" in l)
    assert line.count("**35.1 mV**, missed") == 2
    assert "at least 36.5" in line
    with pytest.raises(CrossedError):
        crossed.markdown(entries_of(), ["slow_cold", "fast_hot_low"])


def test_gating_leaves_stretch_misses_out_and_keeps_unmeasured():
    entries = entries_of()
    open_rows = {e["row"] for e in crossed.gating(entries)}
    assert open_rows == {"comparator_trim_range", "comparator_capture_hold"}
    stretched = [dict(e, stretch=True) if e["row"] == "comparator_trim_range" else e for e in entries]
    assert {e["row"] for e in crossed.gating(stretched)} == {"comparator_capture_hold"}


# document

NOTES = """
[[miss]]
rows = ["comparator_trim_range"]
corners = ["slow_cold"]
cause = "The trim capacitors are too small."
mend = "Double them."

[[miss]]
rows = ["comparator_capture_hold"]
corners = ["slow_cold"]
cause = "The bench printed no hold margin."
mend = "Find out why."
"""

RECORD = {"wall_s": 3600, "cores": 2, "corners": ["slow_cold", "fast_hot_low", "slow_fast_rc", "fast_slow_rc"],
          "sources": {"circuits/strongarm.sp": "ab" * 32, "benches/strongarm.py": "cd" * 32},
          "changed": [], "late": {}, "commit": "0123abc", "clean": True}


def all_corners():
    out = []
    for corner in RECORD["corners"]:
        log = LOG if corner == "slow_cold" else LOG.replace("missed: 35.1", "met: 37.1").replace(
            "row comparator_capture_hold, not measured: 1 of 1 runs gave no value: at slow_cold, "
            "no line 'capture_hold_margin_ps = number' was printed",
            "row comparator_capture_hold, met: 3 ps (at least 0) at slow_cold")
        out += entries_of(log, corner)
    return out


def test_document_names_the_command_the_schematic_and_each_miss(tmp_path):
    (tmp_path / "notes.toml").write_text(NOTES)
    text = crossed.document(all_corners(), RECORD, *crossed.load_notes(tmp_path / "notes.toml"))
    assert "make crossed" in text and "python -m eldwell.crossed doc" in text
    assert "schematic" in text
    assert "### `comparator_trim_range` at `slow_cold`" in text
    assert "Double them." in text
    assert "60 minutes" in text
    assert "14 met" in text and "1 missed" in text and "1 were not measured" in text


def test_document_refuses_a_miss_without_a_note(tmp_path):
    (tmp_path / "notes.toml").write_text(NOTES.split("[[miss]]")[0] + "[[miss]]" + NOTES.split("[[miss]]")[1])
    with pytest.raises(CrossedError):
        crossed.document(all_corners(), RECORD, *crossed.load_notes(tmp_path / "notes.toml"))


def test_document_refuses_a_note_on_a_met_row(tmp_path):
    extra = NOTES + '\n[[miss]]\nrows = ["comparator_settle"]\ncorners = ["slow_cold"]\ncause = "c"\nmend = "m"\n'
    (tmp_path / "notes.toml").write_text(extra)
    with pytest.raises(CrossedError):
        crossed.document(all_corners(), RECORD, *crossed.load_notes(tmp_path / "notes.toml"))


@pytest.mark.parametrize("text", [
    '[[miss]]\nrows = ["a"]\ncorners = ["tt"]\ncause = "c"\n',
    '[[miss]]\nrows = ["a"]\ncorners = ["tt"]\ncause = "c"\nmend = "m"\n' * 2,
    '[[miss]]\nrows = []\ncorners = ["tt"]\ncause = "c"\nmend = "m"\n',
    '[[remark]]\ntext = "t"\n',
    '[[other]]\ntext = "t"\n',
    "[[miss]\n",
])
def test_load_notes_refuses_garbled_notes(tmp_path, text):
    (tmp_path / "notes.toml").write_text(text)
    with pytest.raises(CrossedError):
        crossed.load_notes(tmp_path / "notes.toml")


# configuration and corners

def test_crossed_corners_of_the_project():
    corners = spice.load_corners(crossed.CONFIG)
    assert list(corners) == ["slow_cold", "fast_hot_low", "slow_fast_rc", "fast_slow_rc"]
    assert corners["slow_cold"] == dict(process="SS", vdd=0.665, temp=0, rfactor=1.2, cfactor=1.2)
    assert corners["fast_hot_low"] == dict(process="FF", vdd=0.665, temp=100, rfactor=0.8, cfactor=0.8)
    assert corners["slow_fast_rc"] == dict(process="SS", vdd=0.665, temp=100, rfactor=0.8, cfactor=0.8)
    assert corners["fast_slow_rc"] == dict(process="FF", vdd=0.735, temp=0, rfactor=1.2, cfactor=1.2)
    assert crossed.corner_names(crossed.CONFIG) == list(corners)


def test_crossed_corners_leave_the_locked_ones_alone():
    extra = spice.extra_corners("corners/crossed.toml", spice.LOCKED)
    assert not set(extra) & set(spice.LOCKED)
    assert set(spice.LOCKED) == {"tt", "ss", "ff"}


def test_extra_corners_refuse_a_locked_name_and_a_missing_file(tmp_path):
    path = tmp_path / "clash.toml"
    path.write_text('[[corner]]\nname = "ss"\nprocess = "ss"\nvdd = 0.6\ntemp = 0\n'
                    "params = { rfactor = 1.0, cfactor = 1.0 }\n")
    with pytest.raises(spice.SimulationError):
        spice.extra_corners(str(path), spice.LOCKED)
    with pytest.raises(spice.SimulationError):
        spice.extra_corners(str(tmp_path / "none.toml"), spice.LOCKED)
    assert spice.extra_corners("", spice.LOCKED) == {}


def test_bench_rows_follow_the_includes():
    tables = crossed.load_config(crossed.CONFIG)
    assert crossed.bench_rows(tables, "impedance")[-1] == ("return_loss_stretch", True)
    assert [r for r, _ in crossed.bench_rows(tables, "strobe")] == ["delay_range", "delay_step", "delay_monotonic"]
    with pytest.raises(CrossedError):
        crossed.bench_rows(tables, "nothing")


def test_bench_rows_at_a_corner_skip_rows_of_other_corners():
    tables = [{"spec": [{"name": "settle", "figure": "strongarm.settle_margin_ps"},
                        {"name": "settle_cold", "figure": "strongarm.settle_margin_cold_ps", "corners": ["ss"]}]}]
    assert crossed.bench_rows(tables, "strongarm") == [("settle", False), ("settle_cold", False)]
    assert crossed.bench_rows(tables, "strongarm", "ss") == [("settle", False), ("settle_cold", False)]
    assert crossed.bench_rows(tables, "strongarm", "slow_cold") == [("settle", False)]
    real = crossed.load_config(crossed.CONFIG)
    assert "comparator_settle_cold" not in [r for r, _ in crossed.bench_rows(real, "strongarm", "slow_cold")]


# capture budget at a crossed corner

@pytest.fixture
def crossed_corner(monkeypatch):
    monkeypatch.setitem(spice.CORNERS, "slow_cold", dict(spice.LOCKED["ss"], temp=0))
    return "slow_cold"


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_capture_budget_at_a_crossed_corner_takes_the_largest_flop_times(tmp_path, crossed_corner, order):
    setup = {"tt": 13.0, "ss": 21.5}
    hold = {"tt": 16.0, "ss": 11.0}
    path = tmp_path / "rx_capture.json"
    path.write_text(json.dumps({"tree_min_ps": 0, "tree_max_ps": 5,
                                "flop_setup_ps": {c: setup[c] for c in order},
                                "flop_hold_ps": {c: hold[c] for c in order}}))
    budget = comparator.capture_budget(path, crossed_corner)
    assert budget["flop_setup_ps"] == 21.5
    assert budget["flop_hold_ps"] == 16.0
    assert comparator.capture_budget(path, "tt")["flop_hold_ps"] == 16.0


def test_capture_budget_refuses_unknown_corners_and_garbled_times(tmp_path, crossed_corner):
    path = tmp_path / "rx_capture.json"
    path.write_text(json.dumps({"tree_min_ps": 0, "tree_max_ps": 5,
                                "flop_setup_ps": {"tt": 13, "ss": "21"}, "flop_hold_ps": {"tt": 15}}))
    with pytest.raises(comparator.MeasureError):
        comparator.capture_budget(path, crossed_corner)
    with pytest.raises(comparator.MeasureError):
        comparator.capture_budget(path, "ff")
    with pytest.raises(comparator.MeasureError):
        comparator.capture_budget(path, "cold")


# core limit

class Job:
    def __init__(self, polls):
        self.polls, self.returncode = polls, None

    def poll(self):
        self.polls -= 1
        if self.polls <= 0:
            self.returncode = 0
        return self.returncode


def test_schedule_never_exceeds_its_cores():
    jobs = [("a", 1), ("duty", 2), ("b", 1), ("c", 1), ("d", 2)]
    need = dict(jobs)
    live, peak = [], [0]

    def start(name):
        live[:] = [(n, j) for n, j in live if j.returncode is None]
        job = Job(3)
        live.append((name, job))
        peak[0] = max(peak[0], sum(need[n] for n, _ in live))
        return job

    done = crossed.schedule(jobs, 2, start, poll=0)
    assert set(done) == set(need)
    assert peak[0] == 2
    with pytest.raises(CrossedError):
        crossed.schedule([("wide", 3)], 2, start, poll=0)


def test_document_refuses_a_run_of_other_corners(tmp_path):
    (tmp_path / "notes.toml").write_text(NOTES)
    record = dict(RECORD, corners=RECORD["corners"][:3])
    with pytest.raises(CrossedError):
        crossed.document(all_corners(), record, *crossed.load_notes(tmp_path / "notes.toml"))


def test_sources_follow_the_imports_of_each_bench():
    tables = crossed.load_config(crossed.CONFIG)
    names = {str(p.relative_to(crossed.ROOT)) for p in crossed.sources(tables, ["strongarm"])}
    assert {"benches/strongarm.py", "eldwell/comparator.py", "eldwell/spice.py", "eldwell/waves.py",
            "circuits/strongarm.sp", "rtl/rx_capture.json"} <= names
    assert "benches/duty.py" not in names and "eldwell/tx.py" not in names
    driver = {str(p.relative_to(crossed.ROOT)) for p in crossed.sources(tables, ["driver"])}
    assert "eldwell/lane.py" in driver


def test_document_gives_a_shared_note_one_section_and_prints_remarks(tmp_path):
    shared = ('[[miss]]\nrows = ["comparator_trim_range", "comparator_capture_hold"]\ncorners = ["slow_cold"]\n'
              'cause = "One cause."\nmend = "One mend."\n'
              '[[remark]]\ntitle = "Code table"\ntext = "Code 16 reads low."\n')
    (tmp_path / "notes.toml").write_text(shared)
    text = crossed.document(all_corners(), RECORD, *crossed.load_notes(tmp_path / "notes.toml"))
    assert text.count("One cause.") == 1
    assert "### `comparator_trim_range`, `comparator_capture_hold` at `slow_cold`" in text
    assert "## Other findings" in text and "Code 16 reads low." in text


def test_reflow_joins_lines_and_keeps_paragraphs():
    assert crossed.reflow("\nOne\nline.\n\n  Two\n lines.\n") == "One line.\n\nTwo lines."


def test_document_names_runs_that_started_after_a_change(tmp_path):
    (tmp_path / "notes.toml").write_text(NOTES)
    record = dict(RECORD, changed=["benches/strongarm.py", "circuits/odt.sp"],
                  late={"strongarm.fast_slow_rc": ["benches/strongarm.py"]})
    text = crossed.document(all_corners(), record, *crossed.load_notes(tmp_path / "notes.toml"))
    assert "`benches/strongarm.py` changed before `strongarm` at `fast_slow_rc` started." in text
    assert "after every bench that may read them had started: `circuits/odt.sp`." in text
    quiet = crossed.document(all_corners(), RECORD, *crossed.load_notes(tmp_path / "notes.toml"))
    assert "changed during the run" not in quiet and "started after a file" not in quiet
    assert "`circuits/strongarm.sp` abababababab" in quiet and "`benches/strongarm.py` cdcdcdcdcdcd" in quiet


def test_differences_in_both_directions():
    assert crossed.differences({"a": "1", "b": "2"}, {"a": "1", "b": "3", "c": "4"}) == ["b", "c"]
    assert crossed.differences({"a": "1", "b": "2"}, {"a": "1"}) == ["b"]


def test_changed_since_sees_an_edit_a_new_file_and_a_removed_one(tmp_path):
    kept, edited, removed = (tmp_path / n for n in ("kept.sp", "edited.sp", "removed.sp"))
    for path in (kept, edited, removed):
        path.write_text(path.name)
    hashes = crossed.source_hashes([kept, edited, removed], tmp_path)
    assert crossed.changed_since(hashes, [kept, edited, removed], tmp_path) == []
    edited.write_text("other")
    removed.unlink()
    added = tmp_path / "added.sp"
    added.write_text("new")
    assert crossed.changed_since(hashes, [kept, edited, removed, added], tmp_path) == \
        ["added.sp", "edited.sp", "removed.sp"]
    assert crossed.changed_since(hashes, [kept], tmp_path) == []


def test_late_runs_name_whole_benches_and_single_corners():
    corners = ["slow_cold", "fast_hot_low"]
    jobs = ["duty.slow_cold", "duty.fast_hot_low", "strongarm.fast_hot_low"]
    assert crossed.late_runs(jobs, corners) == "`duty` at every corner and `strongarm` at `fast_hot_low`"
    assert crossed.late_runs(["duty.fast_hot_low"], corners) == "`duty` at `fast_hot_low`"


def test_document_names_the_commit_of_the_run(tmp_path):
    (tmp_path / "notes.toml").write_text(NOTES)
    notes = crossed.load_notes(tmp_path / "notes.toml")
    assert "its run on commit 0123abc." in crossed.document(all_corners(), RECORD, *notes)
    dirty = dict(RECORD, clean=False)
    assert "commit 0123abc with uncommitted changes" in crossed.document(all_corners(), dirty, *notes)


@pytest.mark.parametrize("change", [{"commit": None}, {"commit": "main"}, {"clean": "yes"}])
def test_document_refuses_a_run_that_names_no_commit(tmp_path, change):
    (tmp_path / "notes.toml").write_text(NOTES)
    record = {k: v for k, v in dict(RECORD, **change).items() if v is not None}
    with pytest.raises(CrossedError):
        crossed.document(all_corners(), record, *crossed.load_notes(tmp_path / "notes.toml"))


def test_commit_of_this_checkout_and_outside_one(tmp_path):
    head, clean = crossed.commit_of()
    assert len(head) == 7 and isinstance(clean, bool)
    with pytest.raises(CrossedError):
        crossed.commit_of(tmp_path)
