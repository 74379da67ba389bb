import numpy as np
import pytest

from eldwell import lane as m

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
