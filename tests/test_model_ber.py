import math

import numpy as np
import pytest

from model import ber

Q2 = 0.5 * math.erfc(2 / math.sqrt(2))


def clean(levels, far=0.05):
    """Distances of a noiseless eye: every comparator far from the input."""
    levels = np.asarray(levels)
    rows = []
    for level in levels:
        # comparators 0..2*level sit below the input, the rest above
        rows.append([far if j <= 2 * level else -far for j in range(7)])
    return np.array(rows, dtype=float)


def test_prbs31_recurrence_and_balance():
    bits = ber.prbs31(4000, 0x1234567)
    assert all(bits[n] == bits[n - 31] ^ bits[n - 28] for n in range(31, 4000))
    assert abs(bits.mean() - 0.5) < 0.03
    with pytest.raises(ber.EstimateError):
        ber.prbs31(10, 0)


def test_gray_symbols_as_pam_map():
    assert ber.symbols_from_bits([0, 0, 0, 1, 1, 1, 1, 0]).tolist() == [0, 1, 2, 3]
    with pytest.raises(ber.EstimateError):
        ber.symbols_from_bits([1, 0, 1])


def test_thermometer_majority_removes_a_bubble():
    codes = ber.thermometer_code([[1, 1, 1, 0, 0, 0, 0], [1, 0, 1, 0, 0, 0, 0],
                                  [0, 0, 0, 0, 0, 0, 0], [1, 1, 1, 1, 1, 1, 1]])
    assert codes.tolist() == [3, 2, 0, 7]
    with pytest.raises(ber.EstimateError):
        ber.thermometer_code([[1, 0, 1]])


def test_ffe_decides_as_pam_ffe_and_taps_act_on_the_right_neighbour():
    assert ber.ffe(list(range(8)), (0, 16, 0)).tolist() == [0, 0, 1, 1, 2, 2, 3, 3]
    # code 4 between code 0 before and 7 after: c-1 weighs the later symbol
    assert ber.ffe_sum([0, 4, 7], (2, 16, 0)).tolist()[1] == 16 + 14
    assert ber.ffe_sum([0, 4, 7], (0, 16, 2)).tolist()[1] == 16 - 14
    assert ber.ffe_sum([0, 4, 7], (2, 16, 2)).tolist()[1] == 16
    # the joint bound keeps every decision on its own code
    assert ber.ffe([7, 3, 7], (2, 16, 2)).tolist()[1] == 1
    assert ber.ffe([0, 4, 0], (2, 15, 2)).tolist()[1] == 2
    # taps beyond the RTL's bounds are held to them
    assert ber.check_taps((-9, 3, 0)) == (-2, 15, 0)
    assert ber.check_taps((-9, 3, 31)) == (-1, 15, 1)
    assert ber.check_taps((2, 20, -1)) == (1, 20, -1)
    with pytest.raises(ber.EstimateError):
        ber.ffe([1, 2], (0, 40, 0))


def test_flip_probability_noise_and_jitter_add_in_quadrature():
    assert ber.flip_probability(4e-3, 0.0, 2e-3, 1.5e-12) == pytest.approx(Q2, rel=1e-9)
    # 1 mV/ps through 1.5 ps is 1.5 mV, with 2 mV gives 2.5 mV rms
    assert ber.flip_probability(-5e-3, 1e9, 2e-3, 1.5e-12) == pytest.approx(Q2, rel=1e-9)
    with pytest.raises(ber.EstimateError):
        ber.flip_probability(1e-3, 0.0, 0.0, 0.0)


def test_estimate_one_marginal_data_comparator_known_answer():
    levels = np.ones(1000, dtype=int)
    distances = clean(levels)
    distances[:, 3] = -4e-3
    rate, bit_errors, wrong = ber.estimate(distances, np.zeros_like(distances), levels)
    # symbol 1 read as 2 is one bit of two
    assert wrong == 0
    assert rate == pytest.approx(Q2 / 2, rel=1e-6)
    assert bit_errors == pytest.approx(1000 * Q2, rel=1e-6)


def test_estimate_level_comparator_flips_cost_nothing_and_wrong_side_counts():
    levels = np.full(100, 2)
    distances = clean(levels)
    distances[:, 4] = 1e-4
    assert ber.estimate(distances, np.zeros_like(distances), levels)[0] < 1e-30
    distances = clean(levels)
    distances[:, 5] = 1e-3
    rate, _, wrong = ber.estimate(distances, np.zeros_like(distances), levels)
    # read as 3, and right again only when T5 flips back (0.5 sigma)
    assert wrong == 100
    assert rate == pytest.approx(0.5 * (1 - 0.5 * math.erfc(0.5 / math.sqrt(2))), rel=1e-6)


def test_level_comparator_on_its_level_halves_a_data_flip():
    levels = np.ones(1000, dtype=int)
    distances = clean(levels)
    distances[:, 2] = 0.0
    distances[:, 3] = -4e-3
    rate = ber.estimate(distances, np.zeros_like(distances), levels)[0]
    # T3 alone above T2's zero is a bubble and decodes back to symbol 1
    assert rate == pytest.approx(0.5 * Q2 / 2, rel=1e-6)


def monte_carlo(distances, levels, taps, noise, draws, rng):
    errors = 0
    for _ in range(draws):
        noisy = distances + rng.normal(0, noise, distances.shape)
        decided = ber.ffe(ber.thermometer_code((noisy > 0).astype(int)), taps)
        errors += ber.BIT_ERRORS[levels, decided].sum()
    return errors / draws


@pytest.mark.parametrize("taps", [(-2, 16, 2), (2, 15, -1), (0, 16, 0)])
def test_estimate_matches_monte_carlo_in_both_tap_orders(taps):
    rng = np.random.default_rng(3)
    levels = rng.integers(0, 4, 40)
    distances = clean(levels, far=0.006) + rng.normal(0, 0.003, (40, 7))
    _, bit_errors, _ = ber.estimate(distances, np.zeros_like(distances), levels, taps, 5e-3, 0.0)
    assert bit_errors == pytest.approx(monte_carlo(distances, levels, taps, 5e-3, 3000, rng), rel=0.04)


@pytest.mark.parametrize("bad", ["shape", "nan", "level"])
def test_estimate_garbled_input_fails(bad):
    levels = np.ones(10, dtype=int)
    distances = clean(levels)
    slopes = np.zeros_like(distances)
    if bad == "shape":
        distances = distances[:, :6]
    elif bad == "nan":
        distances[3, 2] = np.nan
    else:
        levels[0] = 4
    with pytest.raises(ber.EstimateError):
        ber.estimate(distances, slopes, levels)


def test_log10_rate():
    assert ber.log10_rate(1e-12) == pytest.approx(-12)
    assert ber.log10_rate(0.0) == -300


def test_plain_errors_match_the_whole_estimate_without_outer_taps():
    rng = np.random.default_rng(6)
    levels = rng.integers(0, 4, 3000)
    distances = clean(levels, far=0.014) + rng.normal(0, 0.002, (3000, 7))
    # level comparators on their own level, and a few symbols already wrong
    own = np.arange(7)[None, :] == 2 * levels[:, None]
    distances = np.where(own, rng.normal(0, 1e-3, distances.shape), distances)
    # symbol 0 is decided one level high before any noise
    distances[0, 2 * levels[0] + 1] = 0.004 if levels[0] < 3 else distances[0, 5]
    if levels[0] == 3:
        distances[0, 5] = -0.004
    slopes = rng.normal(0, 1e9, distances.shape)
    whole = ber.estimate(distances, slopes, levels, (0, 16, 0), 2e-3, 1.5e-12)[1]
    assert ber.plain_errors(distances, slopes, levels, 2e-3, 1.5e-12) == pytest.approx(whole, rel=1e-4)
    # one data comparator 1 mV from its threshold dominates and is never left out
    near = distances.copy()
    row = 1 + int(np.nonzero(levels[1:] == 1)[0][0])
    near[row, 3] = -1e-3
    lifted = ber.estimate(near, slopes, levels, (0, 16, 0), 2e-3, 1.5e-12)[1]
    assert lifted > whole + 0.2
    assert ber.plain_errors(near, slopes, levels, 2e-3, 1.5e-12) == pytest.approx(lifted, rel=1e-4)


def test_plain_errors_garbled_input_fails():
    levels = np.ones(10, dtype=int)
    distances = clean(levels)
    with pytest.raises(ber.EstimateError):
        ber.plain_errors(distances[:, :6], np.zeros((10, 6)), levels, 2e-3, 0.0)
    with pytest.raises(ber.EstimateError):
        ber.plain_errors(distances, np.zeros_like(distances), levels, 0.0, 0.0)
