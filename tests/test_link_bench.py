"""The link bench's guard against refining a centring that has no open eye."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location(
    "link_bench", Path(__file__).resolve().parent.parent / "benches" / "link.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_open_eye_at_the_figures_of_a_sound_and_a_broken_corner():
    # coarse reference centring on 8,192 symbols at tt: -13.49 sound, -0.58 with
    # the ladder's fourth tap resistor ten times too large
    assert bench.eye_open(-13.49)
    assert not bench.eye_open(-0.58)
    assert bench.eye_open(bench.NO_EYE_LOG10)
    assert not bench.eye_open(bench.NO_EYE_LOG10 / 2)
    assert bench.eye_open(-np.inf)


def test_open_eye_refuses_what_is_not_a_rate():
    for value in (np.nan, np.inf):
        with pytest.raises(bench.link.LinkError):
            bench.eye_open(value)
