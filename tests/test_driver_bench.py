import importlib.util
from pathlib import Path

import numpy as np
import pytest

from eldwell.waves import WaveError
from model import tx as model_tx

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("driver_bench", ROOT / "benches" / "driver_prbs.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

SWING = 0.35
UI = bench.UI


def linear_levels(post=2.5 / 15, second=0.5 / 15, bow=0.0):
    """Levels of a driver whose post groups carry the given weights, optionally bowed by the main count."""
    levels = []
    for s in range(bench.STATES):
        main, (p, q) = model_tx.parts(s)
        level = SWING * (4 * main / 15 + post * p / 3 + second * q / 3)
        levels.append(level * (1 + bow * (main - 1.5)))
    return np.array(levels)


# weights at DC

def test_exact_weights_give_no_error():
    (post_mean, post_worst), (second_mean, second_worst) = bench.weight_errors(linear_levels())
    assert [post_mean, post_worst, second_mean, second_worst] == pytest.approx([0, 0, 0, 0], abs=1e-9)


def test_each_group_is_judged_on_its_own_weight():
    # a weight is taken over the full swing, which the groups themselves change
    for post, second in ((1.25 / 15, 0.55 / 15), (2.75 / 15, 0.25 / 15)):
        swing = 12 / 15 + post + second
        (post_mean, post_worst), (second_mean, _) = bench.weight_errors(linear_levels(post, second))
        assert post_mean == pytest.approx(100 * (post / swing / (2.5 / 15) - 1))
        assert second_mean == pytest.approx(100 * (second / swing / (0.5 / 15) - 1))
        assert post_worst == pytest.approx(post_mean)
    # 10 % more on the second group alone, then half the first group's weight
    (post_mean, _), (second_mean, _) = bench.weight_errors(linear_levels(2.5 / 15, 0.55 / 15))
    assert abs(post_mean) < 0.5 and 9 < second_mean < 10
    (post_mean, _), (second_mean, _) = bench.weight_errors(linear_levels(1.25 / 15, 0.5 / 15))
    assert -47 < post_mean < -44 and 8 < second_mean < 10


def test_worst_weight_keeps_its_sign_whichever_way_the_driver_bows():
    # A bow that grows with the main count leaves the steps at main 3 in
    # proportion to the swing and those at main 0 short of it by 3 bows.
    for bow in (0.02, -0.02):
        (mean, worst), _ = bench.weight_errors(linear_levels(bow=bow))
        assert worst == pytest.approx(100 * ((1 - 1.5 * bow) / (1 + 1.5 * bow) - 1))
        assert mean == pytest.approx(100 * (1 / (1 + 1.5 * bow) - 1))
        assert np.sign(worst) == -np.sign(bow)


def test_weights_need_every_state_and_a_swing():
    with pytest.raises(WaveError):
        bench.weight_errors(linear_levels()[:63])
    broken = linear_levels()
    broken[20] = np.nan
    with pytest.raises(WaveError):
        bench.weight_errors(broken)
    with pytest.raises(WaveError):
        bench.weight_errors(-linear_levels())


# the model's pad waveform

def model_params(levels):
    grid = np.arange(-40e-12, 91e-12, 1e-12)
    return {
        "levels": list(levels),
        "edge_time": grid.tolist(),
        # rise a 20 ps ramp through its crossing, fall a step at it
        "edge_rise": np.clip(0.5 + grid / 20e-12, 0, 1).tolist(),
        "edge_fall": (grid >= 0).astype(float).tolist(),
        "delays": {},
        "mean_delays": {"1,rise": 30e-12, "1,fall": 20e-12},
    }


def test_model_pad_steps_between_levels_at_each_crossing():
    levels = linear_levels()
    params = model_params(levels)
    symbols = [0, 0, 3, 3, 1]
    states = model_tx.states_of(symbols, bench.FIR)
    edges = 1e-9 + UI * np.arange(len(symbols))
    t = np.arange(0.5e-9, edges[-1] + 2 * UI, 1e-12)
    v = bench.model_pad(t, edges, states, params)

    def at(time):
        return float(np.interp(time, t, v))

    # rise 30 ps after edge 2, through the middle of its two levels
    low, high = levels[states[1]], levels[states[2]]
    assert at(edges[2] + 30e-12) == pytest.approx((low + high) / 2, abs=1e-6)
    assert at(edges[2] + 25e-12) == pytest.approx(low + 0.25 * (high - low), abs=1e-6)
    assert at(edges[2] + 80e-12) == pytest.approx(high, abs=1e-9)
    # a fall keeps its start level until 20 ps, then the step
    assert at(edges[4] + 19e-12) == pytest.approx(levels[states[3]], abs=1e-9)
    assert at(edges[4] + 21e-12) == pytest.approx(levels[states[4]], abs=1e-9)
    # states 2 and 3 differ only in the 4.5 kohm group, a small fall at edge 3
    assert states[3] != states[2]
    assert at(edges[3] + 60e-12) == pytest.approx(levels[states[3]], abs=1e-9)


def test_model_difference_reads_the_offset_at_every_centre():
    levels = linear_levels()
    params = model_params(levels)
    symbols = [0, 2, 3, 1, 0, 2, 2, 1]
    states = model_tx.states_of(symbols, bench.FIR)
    first = 1e-9
    edges = first + UI * np.arange(len(symbols))
    t = np.arange(0.5e-9, edges[-1] + 2 * UI, 1e-12)
    pad = bench.model_pad(t, edges, states, params)
    pad[t > edges[5]] += 3e-3
    difference = bench.model_difference({"time": t, "v(pad)": pad}, first, symbols, params, 25e-12)
    assert len(difference) == len(symbols) - 2
    assert difference[:3] == pytest.approx([0, 0, 0], abs=1e-9)
    assert difference[3:] == pytest.approx([3e-3] * 3, abs=1e-9)


def test_model_pad_needs_every_level():
    params = model_params(linear_levels()[:16])
    with pytest.raises(WaveError):
        bench.model_pad(np.arange(0, 1e-9, 1e-12), [0.0, UI], [0, 5], params)


# levels judged against the split FIR

def played(symbols, levels, delay=80e-12, offsets=None, vdd=0.7):
    """Waveforms of a driver that steps to each state's level with a 20 ps ramp, delay after each edge."""
    first = 1e-9
    edges = first + UI * np.arange(len(symbols))
    t = np.arange(0.0, edges[-1] + 2 * UI, 1e-12)
    states = model_tx.states_of(symbols, bench.FIR)
    targets = np.array([levels[s] for s in states]) + (0 if offsets is None else np.asarray(offsets))

    def stepped(values, start):
        v = np.full(t.shape, float(start))
        for k in range(len(values)):
            before = values[k - 1] if k else start
            v += (values[k] - before) * np.clip((t - edges[k] - delay) / 20e-12 + 0.5, 0, 1)
        return v

    w = {"time": t, "v(pad)": stepped(targets, levels[model_tx.states_of([0], bench.FIR)[0]]),
         "i(vser)": np.zeros_like(t), "i(vdrv)": np.zeros_like(t)}
    lines = bench.tx.serialiser_lines(symbols, fir=bench.FIR, idle=bench.IDLE_CYCLES)
    for s, name in enumerate(bench.SLICES):
        bits = [int(line[4 * s + i]) for line in lines[bench.IDLE_CYCLES:] for i in bench.tx.WINDOW_ORDER]
        w[f"v({name})"] = stepped([vdd * b for b in bits], vdd * int(lines[0][4 * s]))
    for phase in bench.PHASES:
        w[f"v({phase}_src)"] = np.zeros_like(t)
        w[f"i(v{phase})"] = np.zeros_like(t)
    return w, first, lines


SYMBOLS = [0, 3, 1, 2, 2, 0, 3, 3, 1, 0, 2, 1, 3, 0, 0, 2, 1, 3, 2, 0, 1, 1, 3, 2]


def test_level_error_is_zero_for_exact_weights_and_reads_an_offset():
    levels = linear_levels()
    w, first, lines = played(SYMBOLS, levels)
    figures = bench.measure(w, first, lines, SYMBOLS, levels, np.zeros(bench.STATES), 0.7)
    assert figures["level_error_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["clock_to_pad_ps"] == pytest.approx(80, abs=0.5)
    offsets = np.zeros(len(SYMBOLS))
    offsets[9] = 4e-3
    w, first, lines = played(SYMBOLS, levels, offsets=offsets)
    figures = bench.measure(w, first, lines, SYMBOLS, levels, np.zeros(bench.STATES), 0.7)
    assert figures["level_error_mv"] == pytest.approx(4, abs=1e-6)


def test_level_error_sees_post_groups_swapped():
    # 2.5/15 on the symbol before last and 0.5/15 on the last one
    swapped = linear_levels(post=0.5 / 15, second=2.5 / 15)
    w, first, lines = played(SYMBOLS, swapped)
    figures = bench.measure(w, first, lines, SYMBOLS, swapped, np.zeros(bench.STATES), 0.7)
    assert figures["level_error_mv"] > 30
