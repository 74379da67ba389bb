import math

import numpy as np
import pytest

from model import eye, tx
from test_model_lane import VDD, ideal_corner

STEP = VDD / 2 / 3


def codes(**changes):
    out = {"pu": 16, "pd": 16, "base": 8, "span": 8, "trim_even": [0] * 7, "trim_odd": [0] * 7,
           "delay": 78, "skew": 4, "strobe_trim": 8, "fir": 0}
    out.update(changes)
    return out


def stream(count=400, seed=2):
    rng = np.random.default_rng(seed)
    return rng.integers(0, 4, count), np.zeros(count, dtype=int)


def test_ideal_lane_eye_is_one_level_step_on_both_adcs():
    symbols, neighbour = stream()
    result = eye.pattern_eye(ideal_corner(), symbols, neighbour, codes(), first=16)
    assert result.symbol.tolist() == list(range(len(symbols)))
    assert np.array_equal(result.level, symbols)
    assert np.allclose(result.volts, STEP * symbols, atol=1e-6)
    assert np.array_equal(result.received, symbols)
    # the even ADC takes every other symbol
    assert set(result.side[0::2]) != set(result.side[1::2])
    assert result.eye_even_mv == pytest.approx(STEP * 1e3, rel=0.01)
    assert result.eye_odd_mv == pytest.approx(STEP * 1e3, rel=0.01)
    # ramp midpoints 350 ps after each boundary; clocks 537 ps after a strobe edge, so mid-symbol
    assert result.lag == pytest.approx(350e-12, abs=1.5e-12)
    assert result.phase["even"] == pytest.approx(0.496, abs=0.015)
    assert result.phase["odd"] == pytest.approx(0.496, abs=0.015)


def test_an_aperture_one_symbol_later_swaps_the_adcs():
    params = ideal_corner()
    symbols, neighbour = stream(200)
    own = eye.pattern_eye(params, symbols, neighbour, codes())
    later = eye.pattern_eye(params, symbols, neighbour, codes(), aperture=20e-12 + tx.UI)
    same = eye.pattern_eye(params, symbols, neighbour, codes(), aperture=20e-12)
    assert np.array_equal(same.volts, own.volts)
    assert np.all(later.side != own.side)
    assert np.allclose(later.volts, own.volts, atol=1e-6)


def test_neighbour_step_lands_on_its_own_symbol_and_skew_moves_it():
    params = ideal_corner()
    # crosstalk of +0.01 a volt of neighbour step, for one symbol time from 310 ps after its crossing
    time = np.asarray(params["channel"]["time"])
    pulse = np.where((time >= 310e-12) & (time < 435e-12), 0.01, 0.0).tolist()
    params["channel"]["neighbour_rise"] = params["channel"]["neighbour_fall"] = pulse
    symbols = np.tile([0, 1, 2, 3, 3, 2, 1, 0], 15)
    neighbour = np.zeros(len(symbols), dtype=int)
    neighbour[60:] = 3
    quiet = eye.pattern_eye(params, symbols, np.zeros_like(neighbour), codes())
    for skew_ps, moved_to in ((0.0, 60), (125.0, 61), (-125.0, 59), (250.0, 62)):
        result = eye.pattern_eye(params, symbols, neighbour, codes(), skew_ps=skew_ps)
        moved = np.nonzero(np.abs(result.volts - quiet.volts) > 1e-6)[0]
        assert moved.tolist() == [moved_to]
        # the neighbour's open-circuit step is twice its 350 mV into 50 ohm
        assert result.volts[moved_to] - quiet.volts[moved_to] == pytest.approx(0.01 * VDD, rel=1e-6)


def test_worst_eye_is_the_smaller_adc_in_both_orders():
    def made(even, odd):
        empty = np.zeros(0)
        return eye.PatternEye(empty, empty, empty, empty, empty, {"even": even, "odd": odd},
                              {"even": 0.5, "odd": 0.5}, 0.0, 0)

    assert made([0.03, 0.02, 0.04], [0.05, 0.05, 0.05]).eye_mv == pytest.approx(20)
    assert made([0.05, 0.05, 0.05], [0.03, 0.02, 0.04]).eye_mv == pytest.approx(20)
    assert made([0.05, -0.01, 0.05], [0.03, 0.02, 0.04]).eye_mv == pytest.approx(-10)


@pytest.mark.parametrize("change", [
    {"delay": 128}, {"pu": -1}, {"fir": True}, {"trim_even": [0] * 6}, {"trim_odd": [0] * 6 + [256]},
    {"skew": 2.5}])
def test_garbled_codes_fail(change):
    symbols, neighbour = stream(64)
    with pytest.raises(eye.EyeError):
        eye.pattern_eye(ideal_corner(), symbols, neighbour, codes(**change))


def test_missing_code_fails():
    symbols, neighbour = stream(64)
    partial = codes()
    del partial["strobe_trim"]
    with pytest.raises(eye.EyeError):
        eye.pattern_eye(ideal_corner(), symbols, neighbour, partial)


@pytest.mark.parametrize("bad", ["level", "float", "empty", "short", "long", "first", "aperture"])
def test_garbled_stream_fails(bad):
    symbols, neighbour = stream(64)
    kwargs = {}
    if bad == "level":
        symbols[5] = 4
    elif bad == "float":
        symbols = symbols.astype(float)
    elif bad == "empty":
        symbols = []
    elif bad == "short":
        neighbour = neighbour[:60]
    elif bad == "long":
        neighbour = np.zeros(65, dtype=int)
    elif bad == "first":
        kwargs["first"] = 64
    else:
        kwargs["aperture"] = math.nan
    with pytest.raises(eye.EyeError):
        eye.pattern_eye(ideal_corner(), symbols, neighbour, codes(), **kwargs)


def test_agreement_known_answer_in_both_orders():
    assert eye.eye_agreement(30.0, 40.0) == pytest.approx(25.0)
    assert eye.eye_agreement(50.0, 40.0) == pytest.approx(25.0)
    assert eye.eye_agreement(37.6, 37.6) == 0.0
    # a closed model eye against an open lane eye is a large disagreement, not an error
    assert eye.eye_agreement(-10.0, 40.0) == pytest.approx(125.0)
    assert eye.eye_agreement(15.0, 37.6) == pytest.approx(60.1, abs=0.1)


@pytest.mark.parametrize("lane", [0.0, -5.0])
def test_agreement_with_a_closed_lane_eye_fails(lane):
    with pytest.raises(eye.EyeError):
        eye.eye_agreement(30.0, lane)


@pytest.mark.parametrize("model, lane", [(None, 38.0), ("31", 38.0), (31.0, math.nan), (math.inf, 38.0),
                                         (True, 38.0), (31.0, [38.0])])
def test_agreement_garbled_input_fails(model, lane):
    with pytest.raises(eye.EyeError):
        eye.eye_agreement(model, lane)


def test_given_clock_edges_stand_in_for_the_strobe_stage():
    params = ideal_corner()
    symbols, neighbour = stream(200)
    own = eye.pattern_eye(params, symbols, neighbour, codes())
    start = tx.BOUNDARY + eye.IDLE * tx.UI
    edges = eye.clock_edges(params, eye.check_codes(codes()), start, len(symbols) + eye.IDLE + eye.TAIL)
    given = {side: times - start for side, times in edges.items()}
    same = eye.pattern_eye(params, symbols, neighbour, codes(), edges=given)
    assert np.array_equal(same.volts, own.volts)
    assert same.side.tolist() == own.side.tolist()
    # the even clock one symbol later takes the odd ADC's symbols
    later = eye.pattern_eye(params, symbols, neighbour, codes(),
                            edges={"even": given["even"] + tx.UI, "odd": given["odd"] + tx.UI})
    assert np.all(later.side != own.side)


@pytest.mark.parametrize("bad", ["missing", "falling", "nan", "text", "list"])
def test_garbled_clock_edges_fail(bad):
    symbols, neighbour = stream(64)
    edges = {"even": np.arange(40) * 250e-12, "odd": np.arange(40) * 250e-12 + 125e-12}
    if bad == "missing":
        del edges["odd"]
    elif bad == "falling":
        edges["even"] = edges["even"][::-1]
    elif bad == "nan":
        edges["odd"][3] = math.nan
    elif bad == "text":
        edges["even"] = "early"
    else:
        edges = [edges["even"], edges["odd"]]
    with pytest.raises(eye.EyeError):
        eye.pattern_eye(ideal_corner(), symbols, neighbour, codes(), edges=edges)


@pytest.mark.parametrize("bad", ["none", "text", "list", "skew", "skew_nan", "first"])
def test_codes_and_counts_of_the_wrong_type_fail(bad):
    symbols, neighbour = stream(64)
    change, kwargs = {}, {}
    if bad == "none":
        change = {"pd": None}
    elif bad == "text":
        change = {"delay": "29"}
    elif bad == "list":
        change = {"trim_even": 0}
    elif bad == "skew":
        kwargs["skew_ps"] = "12.5"
    elif bad == "skew_nan":
        kwargs["skew_ps"] = math.nan
    else:
        kwargs["first"] = "16"
    with pytest.raises(eye.EyeError):
        eye.pattern_eye(ideal_corner(), symbols, neighbour, codes(**change), **kwargs)
    with pytest.raises(eye.EyeError):
        eye.check_codes([("pu", 16)])
