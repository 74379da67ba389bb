"""Table of the seed runs, read from made-up run folders."""

from pathlib import Path

import pytest

from eldwell import seeds

CASES = Path(__file__).parent / "cases" / "seeds"


def test_rows_of_a_done_a_failed_and_a_stopped_seed():
    done, failed, stopped = seeds.read_all(CASES / "runs", (3, 4, 5))
    assert done["status"] == "done" and done["done"] and done["words"] == 15814
    assert done["trims"] == {"even": [-1, -4, 1, 1, 1, -4, -1], "odd": [0, -4, -2, -2, -2, 6, 0]}
    assert done["apertures"]["even"] == pytest.approx([15.8, 18.5])
    assert done["apertures"]["odd"] == pytest.approx([15.5, 21.4])
    assert done["offsets"]["odd"][5] == pytest.approx(-12.6)
    assert done["offsets"]["even"][1] == pytest.approx(9.1)
    assert failed["status"] == "FAIL in state 5" and not failed["done"] and failed["words"] == 30000
    assert stopped["status"].startswith("stopped: aperture, odd comparator 5")
    assert not stopped["done"] and stopped["trims"] is None and stopped["apertures"] is None


def test_table_lines_of_the_runs():
    rows = seeds.read_all(CASES / "runs", (3, 4, 5))
    text = seeds.markdown(rows, "ss", seeds.commit_of(CASES / "runs"), "make seeds CORNER=ss")
    assert "at commit 966d28b" in text and "done at 1 of 3 seeds" in text
    assert "| 3 | done | 15814 | -1 -4 1 1 1 -4 -1 | 0 -4 -2 -2 -2 6 0 |" in text
    assert "| 4 | FAIL in state 5 | 30000 |" in text
    assert "| 5 | stopped: aperture, odd comparator 5" in text
    assert ("| 3 | 15.80 18.50 | 15.50 21.40 | 5.6 9.1 -4.9 -11.4 -6.6 -0.1 7.4 | "
            "1.4 6.6 8.1 -0.9 10.4 -12.6 -1.1 |") in text
    assert "| 5 | not characterised |" in text


@pytest.mark.parametrize("case", ["garbled_words", "wrong_seed", "done_mismatch", "short_trims", "no_result",
                                  "nan_offset", "missing"])
def test_garbled_or_missing_runs_fail(case):
    with pytest.raises(seeds.SeedsError):
        seeds.read_all(CASES / case, (3,))


def test_doc_needs_the_commit_of_the_runs(tmp_path):
    with pytest.raises(seeds.SeedsError):
        seeds.commit_of(tmp_path)
    (tmp_path / "commit").write_text("966d28b-modified\n")
    with pytest.raises(seeds.SeedsError):
        seeds.commit_of(tmp_path)


def test_characterisation_refuses_one_run_slot():
    from model import characterise, corner

    with pytest.raises(corner.CharacterisationError, match="two or more"):
        characterise.characterise(None, workers=1)
