import json
import shutil
from pathlib import Path

import pytest

from eldwell import estimates

CASES = Path(__file__).resolve().parent / "cases" / "estimates"


def test_table_holds_each_corner_with_its_commit_and_command():
    text = estimates.table([CASES / "tt", CASES / "ff"], "make estimates")
    assert text.startswith("# Error-rate estimates at tt and ff\n")
    assert "`make estimates`" in text
    rows = [line for line in text.splitlines() if line.startswith("| tt") or line.startswith("| ff")]
    assert rows[0].split(" | ")[:5] == ["| tt", "0123abc", "-10.34", "-11.47", "+15.00"]
    assert rows[1].split(" | ")[:5] == ["| ff", "0123abc", "-10.12", "-12.25", "-2.50"]
    assert "- ff: `python benches/link.py --corner ff`" in text


def test_missing_or_garbled_runs_fail(tmp_path):
    with pytest.raises(estimates.EstimateTableError):
        estimates.table([CASES / "nan_ideal"], "make estimates")
    with pytest.raises(estimates.EstimateTableError):
        estimates.table([tmp_path], "make estimates")
    with pytest.raises(estimates.EstimateTableError):
        estimates.table([], "make estimates")
    # the same corner twice
    with pytest.raises(estimates.EstimateTableError):
        estimates.table([CASES / "tt", CASES / "tt"], "make estimates")
    # a run without its commit
    shutil.copytree(CASES / "tt", tmp_path / "tt")
    run = json.loads((tmp_path / "tt" / "link_figures.json").read_text())
    del run["commit"]
    (tmp_path / "tt" / "link_figures.json").write_text(json.dumps(run))
    with pytest.raises(estimates.EstimateTableError):
        estimates.table([tmp_path / "tt"], "make estimates")
    (tmp_path / "tt" / "link_figures.json").write_text("{")
    with pytest.raises(estimates.EstimateTableError):
        estimates.table([tmp_path / "tt"], "make estimates")
