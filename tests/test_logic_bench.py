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


def _project(tmp_path):
    """A small project tree with one circuit, one deck, the limits and a model module."""
    for name, text in {"circuits/a.sp": "* a\n", "benches/char_a.sp": "* deck\n",
                       "signoff/eldwell-pam.limits.toml": "kind = 'models'\n",
                       "model/__init__.py": "", "model/characterise.py": "X = 1\n",
                       "eldwell/__init__.py": "", "eldwell/offset.py": "",
                       "eldwell/netlist.py": ""}.items():
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return tmp_path


def test_source_files_hold_circuits_decks_limits_and_imported_modules(tmp_path):
    root = _project(tmp_path)
    (root / "benches" / "other.sp").write_text("* not a characterisation deck\n")
    files = bench.source_files(root)
    assert files == sorted(["circuits/a.sp", "benches/char_a.sp", "signoff/eldwell-pam.limits.toml",
                            "model/__init__.py", "model/characterise.py", "eldwell/__init__.py",
                            "eldwell/offset.py", "eldwell/netlist.py"])


def test_real_sources_include_the_characterisation_chain():
    files = bench.source_files()
    for name in ("model/characterise.py", "model/tx.py", "model/sampler.py", "eldwell/offset.py",
                 "circuits/sst_driver.sp", "benches/char_tx.sp"):
        assert name in files
    assert not [name for name in files if name.startswith("tests/")]


def test_fixture_refused_when_a_source_changes(tmp_path):
    root = _project(tmp_path)
    path = root / "fixture.json"
    path.write_text(json.dumps({"sources": bench.source_digests(root), "params": {"a": 1}}))
    assert bench.read_fixture(path, root) == {"a": 1}
    (root / "circuits" / "a.sp").write_text("* a, changed\n")
    with pytest.raises(bench.BenchError, match="circuits/a.sp"):
        bench.read_fixture(path, root)
    # a new circuit that the fixture never saw is a change too
    (root / "circuits" / "a.sp").write_text("* a\n")
    assert bench.read_fixture(path, root) == {"a": 1}
    (root / "circuits" / "b.sp").write_text("* b\n")
    with pytest.raises(bench.BenchError, match="circuits/b.sp"):
        bench.read_fixture(path, root)


def test_fixture_missing_or_garbled_fails(tmp_path):
    root = _project(tmp_path)
    with pytest.raises(bench.BenchError):
        bench.read_fixture(root / "none.json", root)
    garbled = root / "garbled.json"
    garbled.write_text("{not json")
    with pytest.raises(bench.BenchError):
        bench.read_fixture(garbled, root)
    bare = root / "bare.json"
    bare.write_text(json.dumps({"params": {"a": 1}}))
    with pytest.raises(bench.BenchError, match="no source digests"):
        bench.read_fixture(bare, root)
    no_params = root / "no_params.json"
    no_params.write_text(json.dumps({"sources": bench.source_digests(root)}))
    with pytest.raises(bench.BenchError):
        bench.read_fixture(no_params, root)


def test_committed_fixture_is_current():
    """The committed typical corner was made from today's sources (make logic-params)."""
    params = bench.read_fixture()
    for key in ("corner", "tx", "sampler", "strobe"):
        assert key in params
    # the channel's responses are waveforms, which the bench simulates again
    assert "channel" not in params
    assert params["corner"]["name"] == "tt"


def _kit(root):
    """Stand-ins for the kit's model cards, OSDI model and cell netlists."""
    kit = {}
    for name in ("models/ngspice/7nm_TT.pm", "models/osdi/bsimcmg.osdi", "netlist/cells.sp"):
        path = root / "kit" / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"* {name}\n")
        kit[f"kit/{name}"] = path
    return kit


def test_fixture_refused_for_another_wire_variant(tmp_path):
    root = _project(tmp_path)
    kit = _kit(root)
    path = root / "fixture.json"
    path.write_text(json.dumps({"sources": bench.source_digests(root, "single", kit), "params": {"a": 1}}))
    assert bench.read_fixture(path, root, "single", kit) == {"a": 1}
    with pytest.raises(bench.BenchError, match="wires"):
        bench.read_fixture(path, root, "double", kit)
    with pytest.raises(bench.BenchError):
        bench.source_digests(root, "triple", kit)


def test_fixture_refused_when_a_kit_file_changes_or_goes(tmp_path):
    root = _project(tmp_path)
    kit = _kit(root)
    path = root / "fixture.json"
    path.write_text(json.dumps({"sources": bench.source_digests(root, "single", kit), "params": {"a": 1}}))
    kit["kit/models/ngspice/7nm_TT.pm"].write_text("* other model cards\n")
    with pytest.raises(bench.BenchError, match="7nm_TT.pm"):
        bench.read_fixture(path, root, "single", kit)
    kit["kit/models/ngspice/7nm_TT.pm"].write_text("* models/ngspice/7nm_TT.pm\n")
    assert bench.read_fixture(path, root, "single", kit) == {"a": 1}
    kit["kit/models/osdi/bsimcmg.osdi"].unlink()
    with pytest.raises(bench.BenchError, match="bsimcmg.osdi"):
        bench.read_fixture(path, root, "single", kit)


def test_wire_variant_from_signoff_netlist(tmp_path):
    assert bench.wire_variant({}) == "single"
    for wires in ("single", "double"):
        netlist = tmp_path / f"{wires}.sp"
        netlist.write_text("".join(f'.include "/x/build/netlist/{wires}/{c}.sp"\n' for c in ("odt", "pad")))
        assert bench.wire_variant({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": str(netlist)}) == wires
    odd = tmp_path / "odd.sp"
    odd.write_text('.include "/x/build/netlist/triple/odt.sp"\n')
    with pytest.raises(bench.BenchError):
        bench.wire_variant({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": str(odd)})
    with pytest.raises(bench.BenchError):
        bench.wire_variant({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": str(tmp_path / "none.sp")})


def test_real_kit_files_are_the_corners():
    kit = bench.kit_files()
    assert set(kit) == {"kit/models/ngspice/7nm_TT.pm", "kit/models/osdi/bsimcmg.osdi",
                        "kit/netlist/asap7sc7p5t_28_R.sp"}
    assert "kit/models/ngspice/7nm_SS.pm" in bench.kit_files("ss")
