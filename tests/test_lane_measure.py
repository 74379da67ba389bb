import json

import numpy as np
import pytest

from eldwell import lane as m
from model import tx

UI = 125e-12


def ramp(t_rise=10e-12, period=250e-12, n=8, step=1e-12):
    t = np.arange(0, n * period, step)
    phase = np.mod(t, period)
    v = np.clip(phase / t_rise, 0, 1) * (phase < period / 2)
    return t, v


def test_crossings_rising_and_falling():
    t, v = ramp()
    rising = m.crossings(t, v, 0.5, rising=True)
    falling = m.crossings(t, v, 0.5, rising=False)
    assert np.allclose(rising[:3], [5e-12, 255e-12, 505e-12], atol=1e-13)
    assert np.allclose(falling[:2], [125e-12 - 0.5e-12, 375e-12 - 0.5e-12], atol=1e-12)


def test_sample_and_outside():
    t = np.linspace(0, 1e-9, 101)
    v = 2 * t / 1e-9
    assert m.sample(t, v, [0.5e-9]) == pytest.approx([1.0])
    with pytest.raises(m.MeasureError):
        m.sample(t, v, [1.5e-9])


def test_garbled_waveforms_fail():
    with pytest.raises(m.MeasureError):
        m.crossings([0, 1, 1], [0, 1, 0], 0.5)
    with pytest.raises(m.MeasureError):
        m.crossings([0, 1], [0, np.nan], 0.5)
    with pytest.raises(m.MeasureError):
        m.crossings([0, 1, 2], [0, 1], 0.5)


def symbol_wave(levels, t_first, lag, step=1e-12):
    t = np.arange(0, t_first + lag + (len(levels) + 20) * UI, step)
    ideal = m.level_waveform(t, levels, t_first + lag, UI)
    return t, np.nan_to_num(ideal, nan=0.0) * 0.1


def test_align_finds_the_delay():
    rng = np.random.default_rng(3)
    levels = list(rng.integers(0, 4, 64))
    t, v = symbol_wave(levels, 1e-9, 337e-12)
    lag, score = m.align(t, v, levels, 1e-9, UI, search=(0, 1e-9))
    assert lag == pytest.approx(337e-12, abs=1.5e-12)
    assert score > 0.99


@pytest.mark.parametrize("delay", [3e-12, 337e-12, 996e-12])
def test_align_gives_the_full_search_between_and_at_the_ends_of_its_coarse_steps(delay):
    rng = np.random.default_rng(5)
    levels = list(rng.integers(0, 4, 64))
    t, v = symbol_wave(levels, 1e-9, delay)
    v = np.convolve(v, np.ones(30) / 30, mode="same") + rng.normal(0.0, 0.01, v.size)
    lags = np.arange(0, 1e-9, 1e-12)
    grid = np.arange(1e-9, 2e-9 + len(levels) * UI, 1e-12)
    wave = np.interp(grid, t, v)
    scores = []
    for lag in lags:
        ideal = m.level_waveform(grid, levels, 1e-9 + lag, UI)
        keep = ~np.isnan(ideal)
        a, b = ideal[keep] - ideal[keep].mean(), wave[keep] - wave[keep].mean()
        scores.append(np.dot(a, b) / np.sqrt(np.dot(a, a) * np.dot(b, b)))
    lag, score = m.align(t, v, levels, 1e-9, UI, search=(0, 1e-9))
    assert lag == lags[int(np.argmax(scores))]
    assert score == pytest.approx(max(scores), rel=1e-12)


def test_align_refuses_an_unrelated_waveform():
    rng = np.random.default_rng(4)
    levels = list(rng.integers(0, 4, 64))
    other = list(rng.integers(0, 4, 64))
    t, v = symbol_wave(other, 1e-9, 200e-12)
    with pytest.raises(m.MeasureError):
        m.align(t, v, levels, 1e-9, UI, search=(0, 1e-9))


def test_eye_heights_known_and_both_orders():
    levels = [0, 1, 2, 3, 0, 1, 2, 3]
    values = [0.00, 0.10, 0.20, 0.30, 0.02, 0.08, 0.21, 0.33]
    assert m.eye_heights(values, levels) == pytest.approx([0.06, 0.10, 0.09])
    reversed_values = list(reversed(values))
    reversed_levels = list(reversed(levels))
    assert m.eye_heights(reversed_values, reversed_levels) == pytest.approx([0.06, 0.10, 0.09])


def test_eye_closed_is_negative():
    assert m.eye_heights([0.1, 0.05, 0.2, 0.3], [0, 1, 2, 3])[0] == pytest.approx(-0.05)


def test_eye_missing_level_fails():
    with pytest.raises(m.MeasureError):
        m.eye_heights([0.0, 0.1, 0.3], [0, 1, 3])


def test_average_power_sign_and_value():
    t = np.linspace(0, 1e-9, 1001)
    current = np.full_like(t, -2e-3)
    assert m.average_power(t, current, 0.7, (0.1e-9, 0.9e-9)) == pytest.approx(1.4e-3)
    half = np.where(t < 0.5e-9, -2e-3, 0.0)
    assert m.average_power(t, half, 0.7, (0.0, 1e-9)) == pytest.approx(0.7e-3, rel=1e-2)
    with pytest.raises(m.MeasureError):
        m.average_power(t, current, 0.7, (0.5e-9, 2e-9))


def prbs_levels(n=128, seed=3):
    return list(np.random.default_rng(seed).integers(0, 4, n))


def test_gray_bits_known_map():
    assert m.gray_bits([0, 1, 2, 3]).tolist() == [0, 0, 0, 1, 1, 1, 1, 0]
    with pytest.raises(m.MeasureError):
        m.gray_bits([4])
    with pytest.raises(m.MeasureError):
        m.gray_bits([])


def test_bit_errors_clean_and_shifted_capture():
    sent = prbs_levels()
    assert m.bit_errors(sent, sent) == (0, 0)
    # A capture that starts two symbols late is aligned, not miscounted
    errors, offset = m.bit_errors(sent, sent[2:] + [0, 0])
    assert offset == 2 and errors == 4


def test_bit_errors_slipped_symbol():
    sent = prbs_levels()
    received = sent[:60] + sent[61:] + [sent[-1]]
    errors, _ = m.bit_errors(sent, received)
    assert errors > 0


def test_bit_errors_level_one_step_low():
    sent = prbs_levels()
    received = list(sent)
    k = next(i for i, level in enumerate(sent) if level == 2)
    received[k] = 1
    assert m.bit_errors(sent, received) == (1, 0)
    received[k] = 3 if sent[k] == 2 else received[k]
    assert m.bit_errors(sent, received)[0] == 1


def test_thermometer_level_and_stuck_comparator():
    assert m.thermometer_level([0] * 7) == 0
    assert m.thermometer_level([1, 1, 1, 0, 0, 0, 0]) == 1
    assert m.thermometer_level([1, 1, 1, 1, 1, 0, 0]) == 2
    assert m.thermometer_level([1] * 7) == 3
    # A single bubble is removed
    assert m.thermometer_level([1, 1, 0, 1, 1, 0, 0]) == 2
    # Comparator on T3 stuck high turns every level 1 into 2
    sent = prbs_levels()
    words = {0: [0] * 7, 1: [1, 1, 1, 0, 0, 0, 0], 2: [1, 1, 1, 1, 1, 0, 0], 3: [1] * 7}
    stuck = []
    for level in sent:
        w = list(words[level])
        w[3] = 1
        stuck.append(m.thermometer_level(w))
    assert m.bit_errors(sent, stuck)[0] > 0
    with pytest.raises(m.MeasureError):
        m.thermometer_level([1, 0, 2, 0, 0, 0, 0])
    with pytest.raises(m.MeasureError):
        m.thermometer_level([1, 0, 0])


def test_disagreements_per_comparator_both_orders():
    taps = np.array([[0.1, 0.2]] * 4)
    inputs = np.array([0.05, 0.15, 0.25, 0.15])
    decisions = np.array([[0, 0], [1, 0], [1, 1], [1, 1]])
    assert m.disagreements(decisions, inputs, taps).tolist() == [0, 1]
    assert m.disagreements(decisions[:, ::-1], inputs, taps[:, ::-1]).tolist() == [1, 0]
    with pytest.raises(m.MeasureError):
        m.disagreements(decisions, inputs[:3], taps)


def test_source_power_of_a_clock_into_a_resistor():
    t = np.linspace(0, 1e-9, 4001)
    volts = 0.7 * (np.mod(t, 250e-12) < 125e-12)
    current = -volts / 100.0
    power = m.source_power(t, volts, current, (0, 1e-9))
    assert power == pytest.approx(0.7 ** 2 / 100 / 2, rel=0.01)
    with pytest.raises(m.MeasureError):
        m.source_power(t, volts, current, (0, 2e-9))


# Neighbour skew and the neighbour's edge

def stepped_line(steps, t_end=3e-9, rise=20e-12, step=0.5e-12):
    """Line that ramps linearly through each (mid time, level before, level after)."""
    t = np.arange(0, t_end, step)
    v = np.full(t.shape, steps[0][1])
    for centre, before, after in steps:
        fraction = np.clip((t - centre) / rise + 0.5, 0, 1)
        v = np.where(t >= centre - rise / 2, before + (after - before) * fraction, v)
    return t, v


VICTIM = [(0.5e-9, 0.0, 0.3), (1.0e-9, 0.3, 0.1), (1.5e-9, 0.1, 0.4)]
NEIGHBOUR = [(0.5e-9, 0.4, 0.1), (1.0e-9, 0.1, 0.35), (1.5e-9, 0.35, 0.05)]


def skew_case(delay):
    t, victim = stepped_line(VICTIM)
    _, neighbour = stepped_line([(c + delay, a, b) for c, a, b in NEIGHBOUR])
    edges = [(c, (a + b) / 2, b > a, (d + e) / 2, e > d) for (c, a, b), (_, d, e) in zip(VICTIM, NEIGHBOUR)]
    return t, victim, neighbour, edges


def test_edge_skew_known_delay_and_sign():
    for delay in (7e-12, -12e-12):
        t, victim, neighbour, edges = skew_case(delay)
        skew, count = m.edge_skew(t, victim, neighbour, edges, 60e-12)
        assert count == 3
        assert skew == pytest.approx(delay, abs=0.2e-12)


def test_edge_skew_swapped_direction_fails():
    t, victim, neighbour, edges = skew_case(5e-12)
    swapped = [(c, vm, vr, nm, not nr) for c, vm, vr, nm, nr in edges]
    with pytest.raises(m.MeasureError):
        m.edge_skew(t, victim, neighbour, swapped, 60e-12)


def test_edge_skew_missing_or_garbled_fails():
    t, victim, neighbour, edges = skew_case(5e-12)
    with pytest.raises(m.MeasureError):
        m.edge_skew(t, victim, np.zeros_like(neighbour), edges, 60e-12)
    with pytest.raises(m.MeasureError):
        m.edge_skew(t, victim, neighbour, [], 60e-12)
    with pytest.raises(m.MeasureError):
        m.edge_skew(t, victim, neighbour[:-1], edges, 60e-12)
    garbled = neighbour.copy()
    garbled[10] = np.nan
    with pytest.raises(m.MeasureError):
        m.edge_skew(t, victim, garbled, edges, 60e-12)


def test_edge_skew_outside_window_fails():
    t, victim, neighbour, edges = skew_case(90e-12)
    with pytest.raises(m.MeasureError):
        m.edge_skew(t, victim, neighbour, edges, 60e-12)


def test_knots_keep_corners_and_drop_straight_runs():
    x = np.linspace(0, 10, 101)
    y = np.interp(x, [0, 3, 7, 10], [0, 0, 1, 1])
    keep = m.simplified_knots(x, y, 1e-3)
    assert list(x[keep]) == pytest.approx([0, 3, 7, 10])
    curve = np.sin(x)
    rebuilt = np.interp(x, x[m.simplified_knots(x, curve, 0.01)], curve[m.simplified_knots(x, curve, 0.01)])
    assert np.max(np.abs(rebuilt - curve)) <= 0.01


def test_edge_sum_steps_and_directions():
    grid = np.array([-10e-12, 0.0, 10e-12])
    rise = np.array([0.0, 0.5, 1.0])
    fall = np.array([0.0, 0.25, 1.0])
    at = [100e-12, 300e-12]
    v = m.edge_sum([0, 100e-12, 200e-12, 300e-12, 400e-12], 0.1, [0.6, -0.4], at, grid, rise, fall)
    assert v == pytest.approx([0.1, 0.4, 0.7, 0.6, 0.3])


# Bench side: neighbour drive, chunks and the model's eye on the lane's pattern

def lane_bench():
    import importlib.util
    import sys
    from pathlib import Path

    benches = Path(__file__).resolve().parent.parent / "benches"
    sys.path.insert(0, str(benches))
    spec = importlib.util.spec_from_file_location("lane_bench", benches / "lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def drive_params():
    grid = np.linspace(-40e-12, 90e-12, 261)
    shape = np.clip((grid + 10e-12) / 20e-12, 0, 1)
    levels = [0.35 * s / 15 for s in tx.slices_up()]
    return {"tx": {"levels": levels, "ohms": [50.0] * tx.STATES, "load": 50.0, "delays": {"1,3,15": 40e-12},
                   "mean_delays": {f"{f},{d}": 50e-12 for f in (0, 1) for d in ("rise", "fall")},
                   "edge_time": grid.tolist(), "edge_rise": shape.tolist(), "edge_fall": shape.tolist()}}


def test_neighbour_drive_levels_and_crossings():
    bench = lane_bench()
    params = drive_params()
    knots, volts, states = bench.neighbour_drive(params, 1, [0, 3, 3, 0], 1e-9)
    emf = 2 * np.asarray(params["tx"]["levels"])
    low, high = tx.full(3), tx.full(15)
    assert states[:2] == [low, high]
    # held before the first symbol, and the measured delay of 3 to 15 sets the mid crossing
    assert volts([0.0])[0] == pytest.approx(emf[low])
    assert volts([1e-9 + UI + 40e-12])[0] == pytest.approx((emf[low] + emf[high]) / 2, abs=1e-9)
    assert volts([1e-9 + UI + 60e-12])[0] == pytest.approx(emf[high], abs=1e-9)
    # four state changes, each a ramp that needs its corners and the window's ends
    assert len(knots) == 4 * 4


@pytest.mark.parametrize("skew", [12e-12, -12e-12, 2.5e-12])
def test_neighbour_skew_moves_its_crossings_and_is_measured_back(skew):
    bench = lane_bench()
    params = drive_params()
    levels = [0, 3, 0, 3, 3, 0, 0, 3, 0]
    t_first = 1e-9
    _, aligned, _ = bench.neighbour_drive(params, True, levels, t_first)
    knots, moved, _ = bench.neighbour_drive(params, True, levels, t_first, skew)
    # every knot of the ramps moves with the skew
    plain, _, _ = bench.neighbour_drive(params, True, levels, t_first)
    assert knots == pytest.approx(plain + skew, abs=1e-16)
    t = np.arange(0.0, t_first + 12 * UI, 0.1e-12)
    assert moved(t) == pytest.approx(aligned(t - skew), abs=1e-9)

    # the expected times sit halfway, and our own driver's waveform against the moved one reads the skew
    edges = bench.skew_edges(params, True, levels, levels, t_first, skew)
    assert [e[0] for e in edges] == pytest.approx(
        [e[0] + skew / 2 for e in bench.skew_edges(params, True, levels, levels, t_first)], abs=1e-16)
    measured, count = m.edge_skew(t, aligned(t) / 2, moved(t) / 2, edges, bench.SKEW_WINDOW)
    assert count == len(edges) > 3
    assert measured == pytest.approx(skew, abs=0.1e-12)


def test_chunk_plan_shares_the_checked_symbols():
    bench = lane_bench()
    t_first = bench.T0 + 6 * bench.CK_PERIOD + 250e-12
    whole = bench.chunk_plan(144, t_first, 1)
    assert whole == [{"start": 0, "stop": t_first + 144 * UI + bench.TAIL, "first": 0}]
    parts = bench.chunk_plan(144, t_first, 2)
    assert [p["first"] for p in parts] == [0, 80]
    for part, settled in zip(parts, (bench.PREAMBLE, 80)):
        lead = t_first + settled * UI - bench.T0 - part["start"] * bench.CK_PERIOD
        assert bench.LEAD <= lead < bench.LEAD + bench.CK_PERIOD or (part["start"] == 0 and lead < bench.LEAD)
    assert parts[1]["start"] > 0
    assert parts[-1]["stop"] == whole[0]["stop"]
    with pytest.raises(m.MeasureError):
        bench.chunk_plan(144, t_first, 0)


def test_stitch_keeps_each_chunk_between_its_cuts():
    bench = lane_bench()
    first = {"time": np.array([0.0, 1.0, 2.0, 3.0]), "v(x)": np.array([1.0, 1.0, 1.0, 1.0])}
    second = {"time": np.array([1.5, 2.5, 3.5, 4.5]), "v(x)": np.array([2.0, 2.0, 2.0, 2.0])}
    wave = bench.stitch([first, second], [-np.inf, 2.2, np.inf])
    assert list(wave["time"]) == [0.0, 1.0, 2.0, 2.5, 3.5, 4.5]
    assert list(wave["v(x)"]) == [1.0, 1.0, 1.0, 2.0, 2.0, 2.0]


def test_agreement_hands_the_pattern_to_the_model(tmp_path, monkeypatch):
    bench = lane_bench()
    seen = {}

    class Eye:
        eye_even_mv, eye_odd_mv, eye_mv = 30.0, 28.0, 28.0

    def stand_in(params, symbols, neighbour, codes, first=0, skew_ps=None):
        seen.update(symbols=symbols, neighbour=neighbour, first=first, skew_ps=skew_ps)
        return Eye()

    monkeypatch.setattr(bench.eye, "pattern_eye", stand_in)
    first_ps = (bench.tx.BOUNDARY + bench.eye.IDLE * UI) * 1e12
    pattern = {"symbols": [0, 1, 2, 3], "neighbour": [3, 2, 1, 0], "first_ps": first_ps,
               "checked_from": 2, "neighbour_skew_ps": 0.0}
    (tmp_path / "pattern.json").write_text(json.dumps(pattern))
    result = bench.agreement({}, {}, {"eye_mv": 35.0}, tmp_path)
    assert seen == {"symbols": [0, 1, 2, 3], "neighbour": [3, 2, 1, 0], "first": 2, "skew_ps": 0.0}
    assert result["model_eye_mv"] == 28.0
    assert result["eye_agreement_pct"] == pytest.approx(bench.eye.eye_agreement(28.0, 35.0))

    # a neighbour of another length, or symbols off the model's grid, fail
    for change in ({"neighbour": [3, 2, 1]}, {"first_ps": first_ps + 125.0}):
        (tmp_path / "pattern.json").write_text(json.dumps(dict(pattern, **change)))
        with pytest.raises(m.MeasureError):
            bench.agreement({}, {}, {"eye_mv": 35.0}, tmp_path)


# Chunk handover: clocks, input and taps from the cut to the end of the earlier chunk

def chunk_wave(start, stop, even_shift=0.0, odd_shift=0.0, dq=0.2, taps=None, skip=None):
    """Clocks with rising edges every 250 ps (odd 125 ps after even), a flat input and flat taps."""
    t = np.arange(start, stop, 1e-12)
    wave = {"time": t}
    for name, shift in (("v(ck_even)", even_shift), ("v(ck_odd)", odd_shift + 125e-12)):
        knots, volts = [start], [0.0]
        for edge in np.arange(0, stop, 250e-12) + shift:
            if edge - 5e-12 <= start or (skip is not None and abs(edge - skip) < 1e-12):
                continue
            knots += [edge - 5e-12, edge + 5e-12, edge + 100e-12, edge + 110e-12]
            volts += [0.0, 0.7, 0.7, 0.0]
        wave[name] = np.interp(t, knots, volts)
    wave["v(dq_rx)"] = np.full(t.size, dq) if np.isscalar(dq) else dq(t)
    for k in range(7):
        level = 0.05 * (k + 1) if taps is None else taps(k, t)
        wave[f"v(xlane.t{k})"] = np.broadcast_to(level, t.shape).astype(float)
    return wave


CUT = 2062.5e-12


@pytest.mark.parametrize("sign", [1, -1])
def test_handover_reports_a_shift_at_its_size_whatever_its_sign(sign):
    bench = lane_bench()
    before = chunk_wave(0, 3e-9)
    after = chunk_wave(1e-9, 5e-9, odd_shift=sign * 0.3e-12, dq=0.2 + sign * 0.4e-3,
                       taps=lambda k, t: 0.05 * (k + 1) + (sign * 0.7e-3 if k == 4 else 0.0))
    shift, dq, tap = bench.handover(before, after, CUT, 0.7)
    assert shift == pytest.approx(0.3e-12, abs=0.02e-12)
    assert dq == pytest.approx(0.4e-3, rel=1e-6)
    assert tap == pytest.approx(0.7e-3, rel=1e-6)
    # the same with the chunks' roles swapped
    shift, dq, tap = bench.handover(chunk_wave(0, 3e-9, even_shift=sign * 0.8e-12), chunk_wave(1e-9, 5e-9), CUT, 0.7)
    assert shift == pytest.approx(0.8e-12, abs=0.02e-12)
    assert dq == 0.0 and tap == 0.0


def test_handover_ignores_differences_before_the_cut_and_counts_those_after():
    bench = lane_bench()
    before = chunk_wave(0, 3e-9)

    def settling(t):
        return 0.2 - 2e-3 * (t < CUT - 10e-12)

    early = chunk_wave(1e-9, 5e-9, dq=settling, even_shift=0.0)
    shift, dq, tap = bench.handover(before, early, CUT, 0.7)
    assert shift == 0.0 and dq == pytest.approx(0.0, abs=1e-12) and tap == 0.0

    def late(t):
        return 0.2 + 1e-3 * ((t > 2.5e-9) & (t < 2.6e-9))

    shift, dq, tap = bench.handover(before, chunk_wave(1e-9, 5e-9, dq=late), CUT, 0.7)
    assert dq == pytest.approx(1e-3, rel=1e-6)


def test_handover_edge_shift_before_the_cut_is_ignored():
    bench = lane_bench()
    before = chunk_wave(0, 3e-9)
    after = chunk_wave(1e-9, 5e-9)
    # the later chunk's even edge at 2.0 ns lies before the cut, 3 ps late
    after["v(ck_even)"] = np.interp(after["time"] - 3e-12 * (after["time"] < CUT), after["time"],
                                    after["v(ck_even)"])
    shift, _, _ = bench.handover(before, after, CUT, 0.7)
    assert shift == 0.0


@pytest.mark.parametrize("missing_in", ["before", "after"])
def test_handover_fails_on_an_edge_missing_from_one_chunk(missing_in):
    bench = lane_bench()
    waves = {"before": chunk_wave(0, 3e-9), "after": chunk_wave(1e-9, 5e-9)}
    waves[missing_in] = chunk_wave(*((0, 3e-9) if missing_in == "before" else (1e-9, 5e-9)), skip=2.5e-9)
    with pytest.raises(m.MeasureError):
        bench.handover(waves["before"], waves["after"], CUT, 0.7)


def test_handover_fails_without_an_overlap_past_the_cut():
    bench = lane_bench()
    with pytest.raises(m.MeasureError):
        bench.handover(chunk_wave(0, 2.1e-9), chunk_wave(1e-9, 5e-9), CUT, 0.7)
    with pytest.raises(m.MeasureError):
        bench.handover(chunk_wave(0, 3e-9), chunk_wave(2.2e-9, 5e-9), CUT, 0.7)


@pytest.mark.parametrize("order", [1, -1])
def test_handover_figures_take_the_worst_cut_and_hold_the_limits(order):
    bench = lane_bench()
    figures = bench.handover_figures([0.1e-12, 0.45e-12][::order], [0.2e-3, 0.4e-3][::order],
                                     [0.48e-3, 0.3e-3][::order], 0)
    assert figures == pytest.approx({"chunk_edge_shift_ps": 0.45, "chunk_input_shift_mv": 0.4,
                                     "chunk_tap_shift_mv": 0.48})
    for shifts, differences, taps in (([0.1e-12, 0.6e-12], [0.1e-3] * 2, [0.1e-3] * 2),
                                      ([0.1e-12] * 2, [0.1e-3, 0.6e-3], [0.1e-3] * 2),
                                      ([0.1e-12] * 2, [0.1e-3] * 2, [0.6e-3, 0.1e-3])):
        with pytest.raises(m.MeasureError):
            bench.handover_figures(shifts[::order], differences[::order], taps[::order], 0)
    with pytest.raises(m.MeasureError):
        bench.handover_figures([0.1e-12], [0.1e-3], [0.1e-3], 1)
