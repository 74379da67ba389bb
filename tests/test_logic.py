"""pam_core and the blocks below it: Icarus reset test and cocotb tests around the stand-in lane."""

import pytest

from eldwell import rtl

COCOTB_MODULES = {
    "ffe_tests": ("pam_ffe", 3),
    "lms_tests": ("pam_lms", 4),
    "align_tests": ("word_align", 2),
    "monitor_tests": ("train_monitor", 6),
    "training_tests": ("pam_core", 12),
}


def test_reset_leaves_no_output_unknown(tmp_path):
    assert rtl.reset_unknowns(tmp_path) == 0


def test_reset_test_counts_every_output_without_reset(tmp_path):
    assert rtl.reset_unknowns(tmp_path, no_reset=True) == 27


@pytest.mark.parametrize("module", sorted(COCOTB_MODULES))
def test_cocotb_module(module, tmp_path):
    top, count = COCOTB_MODULES[module]
    outcome = rtl.cocotb_run(top, module, tmp_path / "sim")
    assert len(outcome) == count
    assert [name for name, passed in outcome.items() if not passed] == []


def test_missing_cocotb_module_fails(tmp_path):
    with pytest.raises(rtl.RtlError):
        rtl.cocotb_run("pam_ffe", "no_such_tests", tmp_path / "sim")


# Reference FFE arithmetic that the cocotb tests and the model share

def test_ffe_reference_passes_codes_with_zero_taps():
    codes = [0, 1, 2, 3, 4, 5, 6, 7] * 2
    levels, _ = rtl.ffe_decide(codes, (0, 16, 0))
    assert levels == [code >> 1 for code in codes]


@pytest.mark.parametrize("taps", [(2, 16, 2), (2, 16, 0), (-2, 16, -2), (2, 15, -2), (31, 0, 31)])
def test_ffe_reference_never_moves_a_decision(taps):
    # Code 3 between codes 7 and code 4 between codes 0: the output is 16 * -1 + 7 * (c-1 + c1)
    # and 16 * 1 - 7 * (c-1 + c1), which crosses only past the joint bound
    for codes in ([7, 3, 7] + [0] * 13, [0, 4, 0] + [7] * 13):
        levels, _ = rtl.ffe_decide(codes, taps)
        assert levels[1] == codes[1] >> 1, f"taps {taps}, codes {codes[:3]}"


def test_ffe_reference_lms_signs():
    # Code 5 (level 2, above its level) has a positive error, so the post sum
    # counts +1 after a high symbol and -1 after a low one
    codes = [5] + [0] * 15
    _, (pre_high, post_high) = rtl.ffe_decide(codes, (0, 16, 0), earlier=7)
    _, (pre_low, post_low) = rtl.ffe_decide(codes, (0, 16, 0), earlier=0)
    assert post_high - post_low == 2
    assert pre_high == pre_low


def test_ffe_reference_refuses_bad_codes():
    with pytest.raises(ValueError):
        rtl.ffe_decide([8] + [0] * 15, (0, 16, 0))
    with pytest.raises(ValueError):
        rtl.ffe_decide([0] * 15, (0, 16, 0))


def test_groups_are_refused_before_any_build(tmp_path):
    with pytest.raises(ValueError):
        rtl.cocotb_groups("pam_core", "model_tests", tmp_path, {})
    too_many = {f"run{n}": ([f"case{n}"], {}) for n in range(rtl.MAX_RUNS + 1)}
    with pytest.raises(ValueError):
        rtl.cocotb_groups("pam_core", "model_tests", tmp_path, too_many)
    twice = {"first": (["case"], {}), "second": (["case"], {})}
    with pytest.raises(ValueError):
        rtl.cocotb_groups("pam_core", "model_tests", tmp_path, twice)
    assert not any(tmp_path.iterdir())


def test_groups_run_side_by_side_on_one_build(tmp_path):
    groups = {"first": (["alignment_at_every_offset"], {}),
              "second": (["no_alignment_without_marker"], {})}
    outcome = rtl.cocotb_groups("word_align", "align_tests", tmp_path / "sim", groups)
    assert outcome == {"alignment_at_every_offset": True, "no_alignment_without_marker": True}
    assert {path.name for path in (tmp_path / "sim").glob("*.xml")} == {"first.xml", "second.xml"}


def test_group_with_no_matching_test_fails(tmp_path):
    with pytest.raises(rtl.RtlError):
        rtl.cocotb_groups("word_align", "align_tests", tmp_path / "sim",
                          {"only": (["no_such_case"], {})})
