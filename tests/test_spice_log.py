"""ngspice log screening of eldwell.spice."""

from eldwell import spice

STEPPED = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Note: Starting dynamic gmin stepping
Warning: singular matrix:  check nodes xdriver.xprepost1.stage2 and vsupply#branch

Note: Dynamic gmin stepping completed
"""


def test_singular_matrix_inside_completed_stepping_is_no_problem():
    assert spice.log_problems(STEPPED) == []


def test_singular_matrix_outside_stepping_is_a_problem():
    log = "Warning: singular matrix:  check node n1\nDoing analysis at TEMP = 0\n"
    assert len(spice.log_problems(log)) == 1


def test_singular_matrix_in_failed_stepping_is_a_problem():
    log = ("Note: Starting dynamic gmin stepping\n"
           "Warning: singular matrix:  check node n1\n"
           "Warning: Dynamic gmin stepping failed\n"
           "Note: Starting source stepping\n"
           "Note: Source stepping completed\n")
    assert [line.strip() for line in spice.log_problems(log)] == ["Warning: singular matrix:  check node n1"]


def test_singular_matrix_in_stepping_that_never_ends_is_a_problem():
    log = "Note: Starting true gmin stepping\nWarning: singular matrix:  check node n2\n"
    assert len(spice.log_problems(log)) == 1


def test_other_errors_inside_stepping_still_count():
    log = "Note: Starting dynamic gmin stepping\nError: no such vector v(q)\nNote: Dynamic gmin stepping completed\n"
    assert len(spice.log_problems(log)) == 1


def test_timestep_too_small_counts_in_either_order():
    for log in ("doAnalyses: TRAN:  Timestep too small\nNote: Starting source stepping\n",
                "Note: Starting source stepping\nNote: Source stepping completed\ntran: Timestep too small\n"):
        assert len(spice.log_problems(log)) == 1
