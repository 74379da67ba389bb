"""Figures of the logic bench from its cocotb results."""

import importlib.util
import json
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "logic_bench", Path(__file__).resolve().parent.parent / "benches" / "logic.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_failures_count_missing_tests():
    outcome = {name: True for name in bench.TESTS}
    assert bench.failures(outcome) == 0
    outcome[bench.TESTS[2]] = False
    assert bench.failures(outcome) == 1
    del outcome[bench.TESTS[0]]
    assert bench.failures(outcome) == 2
    assert bench.failures({}) == len(bench.TESTS)


def test_unknown_test_is_refused():
    with pytest.raises(bench.BenchError):
        bench.failures({"something_else": True})


def test_case_figures():
    summary = {"done": {"status": 0x4C, "words": 1234, "ck_en_violations": 0},
               "zq_open": {"status": 0x82}, "lossy": {"status": 0x4C},
               "four_sigma": {"status": 0x89, "threshold_moved_mv": None}}
    figures = dict(bench.case_figures(summary))
    assert figures == {"training_done": 1, "training_words": 1234, "ck_en_violations": 0,
                       "fail_state_zq_open": 2, "fail_state_lossy": -1, "four_sigma_done": 0}


def test_summary_missing_or_garbled(tmp_path):
    assert bench.read_summary(tmp_path / "none.json") == {}
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{not json")
    with pytest.raises(bench.BenchError):
        bench.read_summary(garbled)
    listed = tmp_path / "list.json"
    listed.write_text(json.dumps([1, 2]))
    with pytest.raises(bench.BenchError):
        bench.read_summary(listed)


def test_groups_hold_every_case_once():
    grouped = [name for tests in bench.GROUPS.values() for name in tests]
    assert sorted(grouped) == sorted(bench.TESTS)
    assert len(bench.GROUPS) <= bench.rtl.MAX_RUNS
    # the four-sigma case reads the nominal case's codes in its own simulator
    together = [tests for tests in bench.GROUPS.values() if "training_ends_in_done" in tests]
    assert "data_comparators_at_four_sigma_still_centre" in together[0]


def test_summaries_merge_and_refuse_a_repeated_case(tmp_path):
    first, second = tmp_path / "first.json", tmp_path / "second.json"
    first.write_text(json.dumps({"done": {"status": 0x4C}}))
    second.write_text(json.dumps({"lossy": {"status": 0x85}}))
    merged = bench.merge_summaries([first, second, tmp_path / "none.json"])
    assert merged == {"done": {"status": 0x4C}, "lossy": {"status": 0x85}}
    second.write_text(json.dumps({"done": {"status": 0x4C}}))
    with pytest.raises(bench.BenchError):
        bench.merge_summaries([first, second])
