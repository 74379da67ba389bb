from pathlib import Path

import numpy as np
import pytest

from eldwell import strobe
from eldwell.strobe import SweepError

PERIOD = 250e-12
PS = 1e-12


def square(time, edges_up, high):
    """0/1 wave that is high for `high` after each rising edge."""
    wave = np.zeros_like(time)
    for up in edges_up:
        wave[(time >= up) & (time < up + high)] = 1.0
    return wave


# crossings

def test_crossings_of_a_sine():
    t = np.linspace(0, 0.95e-9, 19001)
    v = np.sin(2 * np.pi * 4e9 * t)
    rising = strobe.crossings(t, v, 0.0)
    falling = strobe.crossings(t, v, 0.0, rising=False)
    assert np.allclose(rising, [250e-12, 500e-12, 750e-12], atol=0.01 * PS)
    assert np.allclose(falling, [125e-12, 375e-12, 625e-12, 875e-12], atol=0.01 * PS)


def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 10.0, 20.0]) * PS
    v = np.array([0.0, 0.2, 1.0])
    assert strobe.crossings(t, v, 0.6)[0] == pytest.approx(15 * PS)


@pytest.mark.parametrize("time, wave", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0], [0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([[0.0, 1.0]], [[0.0, 1.0]]),
])
def test_crossings_reject_garbled_waves(time, wave):
    with pytest.raises(SweepError):
        strobe.crossings(time, wave, 0.5)


# phases and insertion delay

def test_phase_is_taken_from_the_latest_reference_edge():
    reference = np.array([0, 250, 500]) * PS
    assert strobe.phase(reference, 620 * PS) == pytest.approx(120 * PS)
    assert strobe.phase(reference, 500 * PS) == pytest.approx(0.0)


def test_phase_without_an_earlier_reference_edge_raises():
    with pytest.raises(SweepError):
        strobe.phase(np.array([100, 350]) * PS, 50 * PS)


def test_insertion_delay_adds_stages_beyond_one_period():
    pad = np.arange(10) * PERIOD
    receiver = pad + 80 * PS
    clock = receiver + 190 * PS
    total = strobe.insertion_delay([pad, receiver, clock], clock[5])
    assert total == pytest.approx(270 * PS)


def test_insertion_delay_needs_two_stages():
    with pytest.raises(SweepError):
        strobe.insertion_delay([np.arange(3) * PERIOD], 0.0)


# delay per code

def sweep_edges(delays, windows_start, settle=150 * PS):
    """Reference edges every period and one clock edge per code window."""
    reference = np.arange(400) * PERIOD
    clock, changes = [], []
    t = windows_start
    for code, delay in enumerate(delays):
        changes.append(t)
        n = int(np.ceil((t + settle - delay) / PERIOD))
        clock.append(n * PERIOD + delay)
        t = clock[-1] + (PERIOD - settle) / 2
    return reference, np.array(clock), changes, t


def test_code_delays_unwrap_beyond_one_period():
    truth = (100 + 2.5 * np.arange(128)) * PS
    reference, clock, changes, end = sweep_edges(truth, 1e-9)
    delays = strobe.code_delays(reference, clock, changes, end, PERIOD, 101 * PS)
    assert np.allclose(delays, truth, atol=1e-3 * PS)
    assert delays[-1] > PERIOD


def test_code_delays_follow_a_falling_delay():
    truth = (400 - 2.0 * np.arange(20)) * PS
    reference, clock, changes, end = sweep_edges(truth, 1e-9)
    delays = strobe.code_delays(reference, clock, changes, end, PERIOD, 400 * PS)
    assert np.allclose(delays, truth, atol=1e-3 * PS)


def test_code_delays_reject_a_first_delay_that_disagrees():
    truth = (100 + 2.5 * np.arange(8)) * PS
    reference, clock, changes, end = sweep_edges(truth, 1e-9)
    with pytest.raises(SweepError):
        strobe.code_delays(reference, clock, changes, end, PERIOD, 200 * PS)


def test_code_delays_raise_on_a_window_without_an_edge():
    truth = (100 + 2.5 * np.arange(8)) * PS
    reference, clock, changes, end = sweep_edges(truth, 1e-9)
    with pytest.raises(SweepError):
        strobe.code_delays(reference, np.delete(clock, 3), changes, end, PERIOD, 100 * PS)


# schedule and clean edges

def test_schedule_puts_each_change_midway_in_the_gap():
    settle = 150 * PS
    samples = {0: 100 * PS, 127: 100 * PS + 127 * 2 * PS}
    times = strobe.schedule(2e-9, samples, PERIOD, settle)
    assert len(times) == strobe.CODES
    assert times[0] == pytest.approx(2e-9 - PERIOD / 2)
    gap = (PERIOD - settle) / 2
    assert times[1] == pytest.approx(2e-9 + gap)
    # code 1 is held one period, code 8 two, and each step adds 2 ps
    assert times[2] - times[1] == pytest.approx(PERIOD + 2 * PS)
    assert times[9] - times[8] == pytest.approx(2 * PERIOD + 2 * PS)


@pytest.mark.parametrize("samples, settle", [
    ({0: 0.0}, 150 * PS),
    ({0: 0.0, 64: 1e-10}, 150 * PS),
    ({0: 0.0, 127: 3e-10}, 250 * PS),
    ({0: 0.0, 127: 3e-10}, 0.0),
])
def test_schedule_rejects_bad_inputs(samples, settle):
    with pytest.raises(SweepError):
        strobe.schedule(1e-9, samples, PERIOD, settle)


def periodic_clock(changes, end, delays):
    """Clock edges every period, each window delayed by its own code."""
    bounds = list(changes) + [end]
    edges = []
    for (a, b), delay in zip(zip(bounds[:-1], bounds[1:]), delays):
        n = np.arange(np.ceil((a - delay) / PERIOD), np.ceil((b - delay) / PERIOD))
        edges.extend(n * PERIOD + delay)
    return np.array(edges)


def test_clean_edges_accept_a_scheduled_sweep_and_catch_a_late_change():
    settle = 150 * PS
    truth = (100 + 2.5 * np.arange(128)) * PS
    first = 8 * PERIOD + truth[0]
    changes = strobe.schedule(first, {0: truth[0], 127: truth[-1]}, PERIOD, settle)
    end = changes[-1] + PERIOD
    strobe.clean_edges(periodic_clock(changes, end, truth), changes, end, PERIOD, settle)
    late = changes.copy()
    late[5] += 60 * PS
    with pytest.raises(SweepError):
        strobe.clean_edges(periodic_clock(late, end, truth), late, end, PERIOD, settle)


def test_periods_give_coarse_changes_one_more():
    assert [strobe.periods(k) for k in (1, 7, 8, 9, 16, 127)] == [1, 1, 2, 1, 2, 1]
    assert [strobe.periods(k, 2) for k in (1, 8, 127)] == [2, 3, 2]


def test_schedule_with_a_second_clock_waits_for_its_edge():
    settle, lag = 150 * PS, 125 * PS
    samples = {0: 100 * PS, 127: 100 * PS + 127 * 2 * PS}
    times = strobe.schedule(2e-9, samples, PERIOD, settle, lag=lag, hold=2)
    gap = (2 * PERIOD - settle + lag) / 2
    assert times[1] == pytest.approx(2e-9 + gap)
    assert times[1] - 2e-9 > lag
    assert times[2] - times[1] == pytest.approx(2 * PERIOD + 2 * PS)
    assert times[9] - times[8] == pytest.approx(3 * PERIOD + 2 * PS)


@pytest.mark.parametrize("lag, hold", [(125 * PS, 1), (-1 * PS, 2), (360 * PS, 2), (0.0, 0)])
def test_schedule_rejects_a_second_clock_that_does_not_fit(lag, hold):
    samples = {0: 0.0, 127: 3e-10}
    with pytest.raises(SweepError):
        strobe.schedule(1e-9, samples, PERIOD, 150 * PS, lag=lag, hold=hold)


def test_clean_edges_hold_both_clocks_of_a_two_clock_sweep():
    settle, lag = 150 * PS, 125 * PS
    truth = (100 + 2.5 * np.arange(128)) * PS
    first = 8 * PERIOD + truth[0]
    changes = strobe.schedule(first, {0: truth[0], 127: truth[-1]}, PERIOD, settle, lag=lag, hold=2)
    end = changes[-1] + 2 * PERIOD
    for shift in (0.0, lag):
        strobe.clean_edges(periodic_clock(changes, end, truth + shift), changes, end, PERIOD,
                           settle, hold=2)

    # the one-clock schedule reads the second clock too soon after each change
    single = strobe.schedule(first, {0: truth[0], 127: truth[-1]}, PERIOD, settle)
    end = single[-1] + PERIOD
    strobe.clean_edges(periodic_clock(single, end, truth), single, end, PERIOD, settle)
    with pytest.raises(SweepError):
        strobe.clean_edges(periodic_clock(single, end, truth + lag), single, end, PERIOD, settle)


# duty cycle

def test_duty_of_a_40_percent_clock_and_its_complement():
    t = np.linspace(0, 2e-9, 40001)
    ups = np.arange(8) * PERIOD + 10 * PS
    v = square(t, ups, 0.4 * PERIOD)
    rising = strobe.crossings(t, v, 0.5)
    falling = strobe.crossings(t, v, 0.5, rising=False)
    assert strobe.duty(rising, falling, 0.0, 2e-9) == pytest.approx(0.4, abs=1e-3)
    assert strobe.duty(falling, rising, 0.0, 2e-9) == pytest.approx(0.6, abs=1e-3)


def test_duty_rejects_a_runt_and_a_short_window():
    rising = np.array([0, 250, 500]) * PS
    falling = np.array([100, 120, 350]) * PS
    with pytest.raises(SweepError):
        strobe.duty(rising, falling, 0.0, 600 * PS)
    with pytest.raises(SweepError):
        strobe.duty(rising, np.array([100, 350]) * PS, 0.0, 200 * PS)


# figures

def ramp(steps):
    return np.concatenate([[150.0], 150.0 + np.cumsum(steps)]) * PS


def test_figures_of_a_known_sweep():
    steps = np.full(127, 1.5)
    steps[7::8] = 2.5
    result = strobe.figures(ramp(steps))
    assert result["range_ps"] == pytest.approx(112 * 1.5 + 15 * 2.5)
    assert result["max_step_ps"] == pytest.approx(2.5)
    assert result["min_step_ps"] == pytest.approx(1.5)
    assert result["boundary_max_step_ps"] == pytest.approx(2.5)
    assert result["fine_max_step_ps"] == pytest.approx(1.5)


@pytest.mark.parametrize("at", [3, 120])
def test_figures_find_the_worst_step_anywhere(at):
    steps = np.full(127, 1.5)
    steps[at] = 3.75
    steps[127 - at] = 0.25
    result = strobe.figures(ramp(steps))
    assert result["max_step_ps"] == pytest.approx(3.75)
    assert result["min_step_ps"] == pytest.approx(0.25)


def test_figures_give_a_negative_step_when_not_monotonic():
    steps = np.full(127, 1.5)
    steps[63] = -0.8
    result = strobe.figures(ramp(steps))
    assert result["min_step_ps"] == pytest.approx(-0.8)
    assert result["boundary_min_step_ps"] == pytest.approx(-0.8)
    assert result["fine_min_step_ps"] == pytest.approx(1.5)


@pytest.mark.parametrize("delays", [
    np.arange(127) * PS,
    np.arange(129) * PS,
    np.where(np.arange(128) == 40, np.nan, np.arange(128) * PS),
])
def test_figures_reject_a_short_long_or_broken_sweep(delays):
    with pytest.raises(SweepError):
        strobe.figures(delays)


def test_worst_of_two_sweeps_takes_the_shorter_range_and_the_extreme_steps():
    even = strobe.figures(ramp(np.full(127, 1.5)))
    steps = np.full(127, 1.5)
    steps[63], steps[70] = 4.4, 0.2
    odd = strobe.figures(ramp(steps))
    for first, second in ((even, odd), (odd, even)):
        result = strobe.worst(first, second)
        assert result["range_ps"] == pytest.approx(127 * 1.5)
        assert result["max_step_ps"] == pytest.approx(4.4)
        assert result["min_step_ps"] == pytest.approx(0.2)
        assert result["boundary_max_step_ps"] == pytest.approx(4.4)
        assert result["fine_min_step_ps"] == pytest.approx(0.2)
        assert result["fine_max_step_ps"] == pytest.approx(1.5)
    longer = strobe.figures(ramp(np.full(127, 1.6)))
    assert strobe.worst(longer, even)["range_ps"] == pytest.approx(127 * 1.5)


def test_worst_rejects_sweeps_with_different_figures():
    even = strobe.figures(ramp(np.full(127, 1.5)))
    odd = dict(even)
    odd.pop("min_step_ps")
    with pytest.raises(SweepError):
        strobe.worst(even, odd)


# odd edge spacing

def test_spacing_of_an_odd_clock_at_45_percent_and_the_reverse():
    even = np.arange(8) * PERIOD + 10 * PS
    odd = even + 0.45 * PERIOD
    assert strobe.spacing(even, odd, 0.0, 2e-9) == pytest.approx(0.45, abs=1e-9)
    assert strobe.spacing(odd, even, 0.0, 2e-9) == pytest.approx(0.55, abs=1e-9)


def test_spacing_rejects_a_missing_or_doubled_odd_edge():
    even = np.arange(4) * PERIOD
    odd = even + 0.5 * PERIOD
    with pytest.raises(SweepError):
        strobe.spacing(even, np.delete(odd, 1), 0.0, 1e-9)
    with pytest.raises(SweepError):
        strobe.spacing(even, np.sort(np.append(odd, 0.3 * PERIOD)), 0.0, 1e-9)
    with pytest.raises(SweepError):
        strobe.spacing(even, odd, 0.0, 0.5 * PERIOD)


# choosing a code

@pytest.mark.parametrize("shares, best", [
    ([0.44, 0.48, 0.53, 0.57], 1),
    ([0.57, 0.53, 0.48, 0.44], 2),
    ([0.40, 0.495, 0.51, 0.60], 1),
    ([0.40, 0.49, 0.505, 0.60], 2),
    ([0.30, 0.35], 1),
])
def test_closest_to_half_in_both_orders(shares, best):
    assert strobe.closest_to_half(shares) == best


@pytest.mark.parametrize("shares", [[], [0.5, np.nan], [[0.5, 0.4]]])
def test_closest_to_half_rejects_garbled_shares(shares):
    with pytest.raises(SweepError):
        strobe.closest_to_half(shares)


def linear(offset, slope=0.02):
    return lambda code: offset + slope * code


@pytest.mark.parametrize("offset, best", [
    (0.50 - 0.02 * 10.3, 10),
    (0.50 - 0.02 * 10.7, 11),
    (0.50 - 0.02 * 2.2, 2),
    (0.50 - 0.02 * 13.9, 14),
    (0.50 + 0.01, 0),
    (0.50 - 0.02 * 20, 15),
])
def test_bracket_finds_the_code_nearest_half(offset, best):
    measure = linear(offset)
    code, shares = strobe.bracket(measure, 8, 15, 0.02)
    assert code == best
    exhaustive = strobe.closest_to_half([measure(k) for k in range(16)])
    assert code == exhaustive
    assert len(shares) <= 5


def test_bracket_with_a_wrong_slope_still_converges():
    measure = linear(0.50 - 0.005 * 12.2, 0.005)
    code, shares = strobe.bracket(measure, 8, 15, 0.05)
    assert code == 12
    assert set(shares) >= {12, 13}


def test_bracket_counts_measurements_and_fails_on_a_falling_share():
    calls = []

    def falling(code):
        calls.append(code)
        return 0.7 - 0.03 * code

    with pytest.raises(SweepError):
        strobe.bracket(falling, 8, 15, 0.02)
    assert len(calls) <= 16


@pytest.mark.parametrize("start, slope", [(-1, 0.02), (16, 0.02), (8, 0.0)])
def test_bracket_rejects_bad_arguments(start, slope):
    with pytest.raises(SweepError):
        strobe.bracket(linear(0.3), start, 15, slope)


def test_bracket_rejects_a_share_that_is_not_a_number():
    with pytest.raises(SweepError):
        strobe.bracket(lambda code: float("nan"), 8, 15, 0.02)


# maximum step of the sweep

CASES = Path(__file__).parent / "cases" / "strobe"


def step_case(corner):
    table = np.loadtxt(CASES / f"{corner}_step.csv", delimiter=",", skiprows=3)
    assert table.shape == (strobe.CODES, 3)
    return table[:, 1] * PS, table[:, 2] * PS


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_two_picosecond_step_keeps_the_figures(corner):
    fine, coarse = step_case(corner)
    old, new = strobe.figures(fine), strobe.figures(coarse)
    assert new["range_ps"] == pytest.approx(old["range_ps"], abs=1.0)
    assert new["max_step_ps"] == pytest.approx(old["max_step_ps"], abs=0.3)
    assert new["min_step_ps"] == pytest.approx(old["min_step_ps"], abs=0.3)


@pytest.mark.parametrize("corner", [
    "tt",
    "ss",
    pytest.param("ff", marks=pytest.mark.xfail(
        strict=True, reason="at ff three single steps move 0.31 to 0.38 ps")),
])
def test_two_picosecond_step_keeps_every_delay_step(corner):
    fine, coarse = step_case(corner)
    assert np.abs(np.diff(coarse) - np.diff(fine)).max() < 0.3 * PS
