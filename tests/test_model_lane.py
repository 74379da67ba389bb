import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import ber, centre, channel, corner, lane, link, sampler, strobe, tx

VDD = 0.7
FLIGHT = 300e-12


def ideal_corner():
    """A lane with no loss and no offsets: levels of 15 equal slices, a 20 ps ramp
    300 ps after every transmitter crossing, 50 ps transmitter delay. With the
    FIR off the levels are 0, 117, 233 and 350 mV and the taps lie on them and
    midway."""
    time = np.arange(-100e-12, 7.9e-9, 1e-12)
    ramp = np.clip((time - FLIGHT) / 20e-12 + 0.5, 0, 1)
    odt = channel.odt_table([(channel.ODT_VOLTS / 50.0 + 1e-9 * channel.ODT_VOLTS).tolist()] * 32)
    levels = [VDD / 2 * s / 15 for s in tx.slices_up()]
    taps = [VDD / 2 * 2.5 * k / 15 + 1e-6 for k in range(7)]
    ladder = [[[t + 1e-3 * (b - 8) + 1e-4 * (s - 8) * k for k, t in enumerate(taps)]
               for s in range(16)] for b in range(16)]
    return {
        "corner": {"name": "ideal"},
        "tx": {"levels": levels, "ohms": [50.0] * tx.STATES, "load": 50.0, "vdd": VDD, "pu": 16, "pd": 16,
               "delays": {}, "mean_delays": {f"{f},{d}": 50e-12 for f in (0, 1) for d in ("rise", "fall")},
               "pull_up": [50.0 * 2 ** ((16 - c) / 16) for c in range(32)],
               "pull_down": [50.0 * 2 ** ((16 - c) / 16) for c in range(32)]},
        "channel": {"time": time.tolist(), "rise": ramp.tolist(), "fall": ramp.tolist(),
                    "neighbour": [0.0] * len(time), "neighbour_rise": [0.0] * len(time),
                    "neighbour_fall": [0.0] * len(time), "strobe": ramp.tolist(), "gain": 0.5,
                    "series_ohms": 0.0, "pd": 16, "odt": odt, "delay": FLIGHT},
        "sampler": {"ladder": ladder, "base": 8, "span": 8,
                    "offsets": {"even": [0.0] * 7, "odd": [0.0] * 7},
                    "trim_curve": {"magnitude": [0, 31], "plus": [0.0, 0.062], "minus": [0.0, -0.062]},
                    "apertures": {"even": [20e-12] * 7, "odd": [20e-12] * 7}},
        "strobe": {"delays": [100e-12 + 1.5e-12 * c for c in range(128)], "channel_delay": FLIGHT,
                   "odd_offset": [125e-12 + 1e-12 * (s - 4) for s in range(8)],
                   "trim_codes": [4, 8, 12], "trim_even_shift": [0.0, 0.0, 0.0],
                   "trim_odd_offset": [125e-12] * 3, "duty_even": 0.5, "duty_odd": 0.5},
    }


def controls(**changes):
    base = {"zq_pu": 16, "zq_pd": 16, "trim": [0] * 14, "cal": 0, "delay": 78, "skew": 4,
            "strobe_trim": 8, "ck_en": 1, "base": 8, "span": 8, "fir": 0, "zq_trim": 0, "zq_sel": 1}
    base.update(changes)
    return base


def word_slices(levels, previous, fir=0, earlier=None):
    """Slices of a word for fir 0, 1 or 2; previous and earlier are the two symbols before it."""
    earlier = previous if earlier is None else earlier
    history = [earlier, previous] + list(levels)
    out = {k: 0 for k in tx.SLICE_NAMES}
    for k, level in enumerate(levels):
        before, again = history[k + 1], history[k]
        for s in range(3):
            out[f"m{s + 1}"] |= int(level > s) << k
            first = (not before > s) if fir else level > s
            second = (not again > s) if fir == 2 else first
            out[f"p{s + 1}"] |= int(first) << k
            out[f"q{s + 1}"] |= int(second) << k
    return out


def decode(word):
    bits = [[(word >> (7 * k + j)) & 1 for j in range(7)] for k in range(16)]
    return (ber.thermometer_code(np.array(bits)) >> 1).tolist()


def run_words(model, sent, **change):
    received, previous = [], 0
    for i in range(0, len(sent), 16):
        received += decode(model.word(word_slices(sent[i:i + 16], previous), controls(**change)))
        previous = sent[i + 15]
    return received


def test_ideal_lane_returns_what_was_sent_in_order():
    rng = np.random.default_rng(5)
    sent = rng.integers(0, 4, 16 * 12).tolist()
    model = lane.AnalogLane(ideal_corner())
    received = run_words(model, sent)
    # the receive stream trails by a whole number of symbols
    shift = next(s for s in range(0, 64) if received[s:s + 96] == sent[:96])
    assert received[shift:] == sent[:len(received) - shift]
    # even symbols of the receive word come from the even ADC
    assert shift % 2 == 1


def test_slices_pack_and_trims():
    slices = word_slices([3, 0, 2] + [1] * 13, 1, fir=1)
    states = lane.slice_states(slices)
    assert states[:3] == [12 + 2 + 16 * 2, 0 + 0, 8 + 3 + 16 * 3]
    # split FIR: p on the symbol before, q on the one before that
    split = lane.slice_states(word_slices([3, 0, 2] + [1] * 13, 1, fir=2, earlier=2))
    assert split[:3] == [12 + 2 + 16 * 1, 0 + 0 + 16 * 2, 8 + 3 + 16 * 0]
    assert split[:3] == [tx.state(3, 1, 2, [2]), tx.state(0, 3, 2, [1]), tx.state(2, 0, 2, [3])]
    assert lane.pack([[1, 0, 0, 0, 0, 0, 1]] + [[0] * 7] * 15) == 0b1000001
    assert lane.pack([[0] * 7, [1] + [0] * 6] + [[0] * 7] * 14) == 1 << 7
    assert lane.signed_trims((133 << 8) | 5) == [-5, 5] + [-0] * 12
    assert lane.signed_trims(255 << 104) == [0] * 13 + [127]
    with pytest.raises(lane.LaneError):
        lane.slice_states({"m1": 0})
    with pytest.raises(lane.LaneError):
        lane.signed_trims([0] * 13)


def test_unclocked_comparators_hold_their_bits():
    model = lane.AnalogLane(ideal_corner())
    sent = [3] * 64
    run_words(model, sent)
    held = model.word(word_slices([0] * 16, 3), controls(ck_en=0))
    assert decode(held) == [3] * 16
    model = lane.AnalogLane(ideal_corner(), strobe=False)
    assert run_words(model, [3] * 64) == [0] * 64


def test_cal_reads_offset_sign_and_trim():
    params = ideal_corner()
    params["sampler"]["offsets"]["even"][2] = 5e-3
    model = lane.AnalogLane(params)
    word = model.word(word_slices([0] * 16, 0), controls(cal=1))
    assert (word >> 2) & 1 == 0 and (word >> 3) & 1 == 0
    trims = [0] * 14
    trims[2] = -4
    word = model.word(word_slices([0] * 16, 0), controls(cal=1, trim=trims))
    assert (word >> 2) & 1 == 1


def test_zq_comparator_follows_the_codes_and_faults():
    model = lane.AnalogLane(ideal_corner(), zq_offset_mv=0.0)
    # replica five times the driver's 50 * 2**((16 - code)/16) ohm against 250 ohm
    assert model.zq_up(controls(zq_pu=20, zq_sel=1)) == 1
    assert model.zq_up(controls(zq_pu=12, zq_sel=1)) == 0
    assert model.zq_up(controls(zq_pu=16, zq_pd=20, zq_sel=2)) == 0
    assert model.zq_up(controls(zq_pu=16, zq_pd=12, zq_sel=2)) == 1
    assert model.zq_up(controls(zq_sel=0, zq_trim=32 | 3)) == 0
    assert model.zq_up(controls(zq_sel=0, zq_trim=3)) == 1
    assert lane.AnalogLane(ideal_corner(), zq="open").zq_up(controls(zq_pu=0, zq_sel=1)) == 1
    assert lane.AnalogLane(ideal_corner(), zq="short").zq_up(controls(zq_pu=31, zq_sel=1)) == 0
    with pytest.raises(lane.LaneError):
        lane.AnalogLane(ideal_corner(), zq="loose")
    with pytest.raises(lane.LaneError):
        model.zq_up({"zq_pu": 1})


def test_extra_loss_closes_the_eye():
    params = ideal_corner()
    pattern = centre.Pattern(2048)
    settings = {"pd": 16, "delay": 78, "skew": 4, "strobe_trim": 8}
    eyes = []
    for loss in (0.0, 12.0):
        transmission, response = centre.build(params, pattern, {"fir": 0}, extra_loss_db=loss)
        cycles = centre.usable_cycles(params, response, 2048, settings)
        eyes.append(centre.eye(params, transmission, response, pattern.levels, settings, cycles, "even"))
    assert eyes[0] == pytest.approx(VDD / 2 / 3, rel=0.02)
    assert eyes[1] < 0.5 * eyes[0]


def test_ideal_corner_estimate_is_clean_and_noise_sets_it():
    params = ideal_corner()
    pattern = centre.Pattern(4096)
    settings = {"pd": 16, "fir": 0, "delay": 78, "skew": 4, "strobe_trim": 8, "base": 8, "span": 8,
                "trims": [0] * 14, "taps": (0, 16, 0)}
    # data thresholds 58 mV from each level; 30 mV rms gives Q(1.94) a crossing
    result = centre.estimate(params, pattern, settings, 30e-3, 0.0)
    assert result["wrong"] == 0
    q = 0.5 * math.erfc(VDD / 2 / 15 * 2.5 / 30e-3 / math.sqrt(2))
    # levels 1 and 2 have a data threshold on each side, 0 and 3 one: 1.5 crossings
    # a symbol on average, each one wrong bit of two, and each counts only when the
    # level comparator on the symbol's own level (a coin toss) agrees with it
    assert result["rate"] == pytest.approx(q * 1.5 * 0.5 / 2, rel=0.05)
    assert min(result["eyes"]["even"]) == pytest.approx(VDD / 2 / 3, rel=0.02)


def test_adc_samples_of_a_given_stream_and_their_file(tmp_path):
    params = ideal_corner()
    rng = np.random.default_rng(2)
    levels = rng.integers(0, 4, 400)
    samples = centre.adc_samples(params, levels, np.zeros(400, int),
                                 {"pd": 16, "fir": 0, "delay": 78, "skew": 4, "strobe_trim": 8})
    assert set(samples) == {"even", "odd"}
    index, sent, values = samples["even"]
    assert np.array_equal(sent, levels[index])
    assert np.allclose(values, VDD / 2 * sent / 3, atol=1e-6)
    assert centre.worst_eye(samples) == pytest.approx(VDD / 2 / 3, rel=1e-6)
    path = tmp_path / "adc.csv"
    centre.write_samples(path, samples)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# ADC input") and "benches/link.py" in lines[0]
    assert lines[1] == "symbol,side,level,volts"
    assert len(lines) == 2 + len(samples["even"][0]) + len(samples["odd"][0])


def test_worst_eye_takes_the_smaller_side_in_both_orders():
    levels = np.array([0, 1, 2, 3] * 10)
    index = np.arange(40)
    wide = 0.1 * levels
    narrow = 0.1 * levels + np.where(levels == 2, 0.04, 0.0)
    for even, odd, expected in ((wide, narrow, 0.06), (narrow, wide, 0.06), (wide, wide, 0.1)):
        samples = {"even": (index, levels, even), "odd": (index, levels, odd)}
        assert centre.worst_eye(samples) == pytest.approx(expected)
    with pytest.raises(link.LinkError):
        centre.worst_eye({"even": (index, levels, wide)}, first=40)


def test_mean_levels_at_the_widest_eye():
    means = centre.mean_levels(ideal_corner(), count=2048, fir=0)
    assert means == pytest.approx([VDD / 2 * level / 3 for level in range(4)], abs=1e-6)
    # with the FIR on and no loss the widest eye lies on the edge, where the
    # de-emphasis meets the ramp, so the outer levels draw in
    means = centre.mean_levels(ideal_corner(), count=2048)
    assert means[0] > VDD / 2 * 1.5 / 15 and means[3] < VDD / 2 * 13.5 / 15


def test_best_taps_prefer_none_when_they_cannot_help():
    rng = np.random.default_rng(4)
    levels = rng.integers(0, 4, 300)
    distances = np.array([[0.02 if j <= 2 * level else -0.02 for j in range(7)] for level in levels])
    distances[:, 3] += rng.normal(0, 0.003, 300)
    taps, results = centre.best_taps(distances, np.zeros_like(distances), levels, 2e-3, 0.0)
    assert taps == (0, 16, 0)
    assert set(results) == {(a, b) for a in range(-2, 3) for b in range(-2, 3)}


# the driver at the trained codes

def test_estimate_builds_its_driver_at_the_trained_codes(tmp_path):
    path = corner.save(ideal_corner(), tmp_path / "link_params.json")
    params = corner.load(path)
    pattern = centre.Pattern(512)
    trained = {"pu": 22, "pd": 11, "fir": 0}
    transmission, _ = centre.build(params, pattern, trained)
    at_trained = lane.AnalogLane(params).levels(22, 11)
    at_characterised = lane.AnalogLane(params).levels(16, 16)
    assert np.array_equal(transmission.levels, at_trained)
    assert np.abs(at_trained - at_characterised).max() > 5e-3
    # the FIR setting reaches the states: off, every slice follows the main segment
    assert transmission.states.tolist() == [21 * level for level in pattern.levels]
    on, _ = centre.build(params, pattern, dict(trained, fir=1))
    assert on.states.tolist() == tx.states_of(pattern.levels, 1)
    split, _ = centre.build(params, pattern, dict(trained, fir=2))
    assert split.states.tolist() == tx.states_of(pattern.levels, 2)
    assert split.states.tolist() != on.states.tolist()


def test_driver_outside_its_table_fails():
    with pytest.raises(link.LinkError):
        link.Driver(ideal_corner(), 32, 16)


# neighbour

def talking_corner():
    """The ideal corner with a neighbour whose crosstalk rises 10 mV a volt over 50 ps,
    320 ps after its crossing, and decays over 100 ps; falling edges give half."""
    params = ideal_corner()
    time = np.asarray(params["channel"]["time"])
    pulse = 0.01 * np.interp(time, [320e-12, 370e-12, 470e-12], [0.0, 1.0, 0.0])
    params["channel"]["neighbour_rise"] = pulse.tolist()
    params["channel"]["neighbour_fall"] = (0.5 * pulse).tolist()
    return params


def neighbour_alone(params, skew, levels=(0,) * 40 + (3,) * 40):
    levels = np.asarray(levels)
    driver = link.Driver(params)
    return link.Transmission(params, np.zeros(len(levels), int), False, tx.states_of(levels, False), driver,
                             skew)


def test_neighbour_step_at_a_skew_moves_its_crosstalk_by_exactly_the_skew():
    params = talking_corner()
    response = link.Response(params["channel"])
    times = tx.BOUNDARY + 40 * tx.UI + np.arange(0.0, 700e-12, 1e-12)
    aligned = link.adc_input(neighbour_alone(params, 0.0), response, times)
    for skew in (7e-12, -12.5e-12, 31e-12):
        moved = link.adc_input(neighbour_alone(params, skew), response, times + skew)
        assert moved == pytest.approx(aligned, abs=1e-9)
    # a positive skew crosses later, so its peak comes later
    late = link.adc_input(neighbour_alone(params, 20e-12), response, times)
    assert times[np.argmax(late)] - times[np.argmax(aligned)] == pytest.approx(20e-12, abs=1e-12)


def test_neighbour_crosstalk_scales_with_its_open_circuit_step_and_edge():
    params = talking_corner()
    response = link.Response(params["channel"])
    transmission = neighbour_alone(params, 0.0)
    times = tx.BOUNDARY + 40 * tx.UI + np.arange(0.0, 700e-12, 1e-12)
    # level 0 to 3 with the FIR off is 0 to 350 mV into 50 ohm, so 700 mV open-circuit
    step = VDD
    assert link.adc_input(transmission, response, times).max() == pytest.approx(0.01 * step, rel=1e-6)
    down = neighbour_alone(params, 0.0, (3,) * 40 + (0,) * 40)
    assert link.adc_input(down, response, times).min() == pytest.approx(-0.005 * step, rel=1e-6)


def test_neighbour_crosses_when_our_driver_would_for_the_same_transition():
    params = ideal_corner()
    params["tx"]["delays"] = {"0,0,15": 61e-12, "0,15,0": 47e-12}
    levels = np.array([0, 0, 3, 3, 0, 0, 3])
    states = tx.states_of(levels, False)
    transmission = link.Transmission(params, states, False, states, link.Driver(params), 9e-12)
    moved = np.nonzero(transmission.step)[0]
    assert moved.tolist() == [2, 4, 6]
    nominal = tx.BOUNDARY + moved * tx.UI
    assert transmission.crossing[moved] - nominal == pytest.approx([61e-12, 47e-12, 61e-12])
    assert transmission.neighbour_crossing[moved] - transmission.crossing[moved] == pytest.approx([9e-12] * 3)
    with pytest.raises(link.LinkError):
        link.Transmission(params, states, True, states[:-1], link.Driver(params))
    with pytest.raises(link.LinkError):
        link.Transmission(params, states, True, [tx.STATES] * len(states), link.Driver(params))


def test_periodic_input_agrees_with_adc_input():
    params = talking_corner()
    params["tx"]["delays"] = {f"1,{a},{b}": 40e-12 + 1e-12 * ((a * 7 + b) % 11)
                              for a in range(16) for b in range(16) if a != b}
    params["channel"]["fall"] = np.clip(np.asarray(params["channel"]["fall"]) * 1.02, 0, 1).tolist()
    rng = np.random.default_rng(8)
    pattern = centre.Pattern.__new__(centre.Pattern)
    pattern.levels, pattern.neighbour = rng.integers(0, 4, 600), rng.integers(0, 4, 600)
    transmission, response = centre.build(params, pattern, {"fir": 1}, 13e-12)
    cycles = np.arange(40, 290)
    instant = 337.3e-12
    value, slope = link.periodic_input(transmission, response, cycles, instant, with_slope=True)
    times = instant + cycles * strobe.PERIOD
    direct, direct_slope = link.adc_input(transmission, response, times, with_slope=True)
    assert value == pytest.approx(direct, abs=1e-12)
    assert slope == pytest.approx(direct_slope, rel=1e-6, abs=1.0)
    with pytest.raises(link.LinkError):
        link.periodic_input(transmission, response, np.arange(0, 400), instant)


def test_lane_neighbour_follows_the_fir_setting_and_skew():
    model = lane.AnalogLane(ideal_corner(), skew_ps=-12.5)
    run_words(model, [1] * 64, fir=0)
    assert model.skew == pytest.approx(-12.5e-12)
    levels = model.neighbour[lane.HISTORY:]
    states = model.neighbour_states(lane.HISTORY)
    assert len(states) == 64 and states.tolist() == [21 * level for level in levels]
    run_words(model, [1] * 16, fir=1)
    assert model.neighbour_states(lane.HISTORY + 64).tolist() == tx.states_of(
        model.neighbour[-16:], 1, levels[-1])
    run_words(model, [1] * 16, fir=2)
    expected = [tx.state(level, before, 2, [again]) for level, before, again in
                zip(model.neighbour[-16:], model.neighbour[-17:-1], model.neighbour[-18:-2])]
    assert model.neighbour_states(lane.HISTORY + 80).tolist() == expected
    with pytest.raises(lane.LaneError):
        lane.AnalogLane(ideal_corner(), skew_ps=math.nan)


# worst skew

def test_worst_skew_is_the_higher_estimate_in_both_orders():
    assert centre.worst_skew({-5e-12: 1e-12, 10e-12: 3e-12}) == 10e-12
    assert centre.worst_skew({10e-12: 3e-12, -5e-12: 1e-12}) == 10e-12
    assert centre.worst_skew({10e-12: 1e-12, -5e-12: 3e-12}) == -5e-12
    # of equal estimates the one nearer aligned
    assert centre.worst_skew({-15e-12: 2e-12, 5e-12: 2e-12}) == 5e-12
    for bad in ({}, {0.0: math.nan}, {math.inf: 1e-12}, {0.0: -1.0}):
        with pytest.raises(link.LinkError):
            centre.worst_skew(bad)


def peaked(worst, judged):
    """Estimates that fall away from a known worst skew, the skews asked for kept in judged."""
    def rates_at(skews):
        judged.extend(skews)
        return {s: 1e-9 * math.exp(-abs(s - worst) / 5e-12) for s in skews}
    return rates_at


def test_skew_grid_spans_the_budget():
    grid = centre.skew_grid(15e-12, 7.5e-12)
    assert grid == pytest.approx([-15e-12, -7.5e-12, 0.0, 7.5e-12, 15e-12], abs=1e-18)
    assert 0.0 in grid
    for step in (4e-12, 0.0, -7.5e-12, 30e-12):
        with pytest.raises(link.LinkError):
            centre.skew_grid(15e-12, step)


@pytest.mark.parametrize("worst, found, between", [
    (15e-12, 15e-12, [11.25e-12]),
    (-15e-12, -15e-12, [-11.25e-12]),
    (1e-12, 0.0, [-3.75e-12, 3.75e-12]),
    (-5e-12, -3.75e-12, [-11.25e-12, -3.75e-12]),
])
def test_search_skew_finds_the_known_worst_in_both_orders(worst, found, between):
    grid = centre.skew_grid(15e-12, 7.5e-12)
    for order in (grid, grid[::-1]):
        judged = []
        skew, rates = centre.search_skew(peaked(worst, judged), order)
        assert skew == pytest.approx(found, abs=1e-18)
        # the whole grid first, then halfway either side of its worst
        assert judged[:5] == pytest.approx(sorted(grid), abs=1e-18)
        assert judged[5:] == pytest.approx(between, abs=1e-18)
        assert len(rates) == 5 + len(between)


def test_search_skew_fails_on_what_is_not_a_rate():
    grid = centre.skew_grid(15e-12, 7.5e-12)
    for bad in (math.nan, math.inf, -1e-12):
        with pytest.raises(link.LinkError):
            centre.search_skew(lambda skews, bad=bad: {s: (bad if s == 0.0 else 1e-12) for s in skews}, grid)
    # a skew left out, or a grid of one skew
    with pytest.raises(link.LinkError):
        centre.search_skew(lambda skews: {s: 1e-12 for s in skews[1:]}, grid)
    with pytest.raises(link.LinkError):
        centre.search_skew(lambda skews: {s: 1e-12 for s in skews}, [0.0])


def test_skew_sweep_finds_the_crosstalk_on_the_sampling_instant():
    params = talking_corner()
    for key in ("neighbour_rise", "neighbour_fall"):
        params["channel"][key] = (4 * np.asarray(params["channel"][key])).tolist()
    pattern = centre.Pattern(2048)
    settings = {"pd": 16, "fir": 0, "delay": 78, "skew": 4, "strobe_trim": 8, "base": 8, "span": 8,
                "trims": [0] * 14, "taps": (0, 16, 0)}
    rates = centre.skew_sweep(params, pattern, settings, 12e-3, 0.0, [-60e-12, 0.0, 60e-12])
    assert list(rates) == [-60e-12, 0.0, 60e-12]
    # the crosstalk peaks 370 ps after a crossing, and the instants sit mid-symbol 362 ps after
    assert centre.worst_skew(rates) == 0.0
    assert rates[0.0] > 5 * max(rates[-60e-12], rates[60e-12])


# centring on the whole pattern

def test_centre_errors_are_the_threshold_minus_the_eye_centre():
    params = ideal_corner()
    params["sampler"]["offsets"]["even"][3] = 4e-3
    params["sampler"]["offsets"]["odd"][5] = -3e-3
    pattern = centre.Pattern(1024)
    settings = {"pd": 16, "fir": 0, "delay": 78, "skew": 4, "strobe_trim": 8, "base": 8, "span": 8,
                "trims": [0] * 14, "taps": (0, 16, 0)}
    transmission, response = centre.build(params, pattern, settings)
    cycles = centre.usable_cycles(params, response, 1024, settings)
    errors = centre.centre_errors(params, transmission, response, pattern.levels, settings, cycles)
    assert sorted(errors) == ["even1", "even3", "even5", "odd1", "odd3", "odd5"]
    assert errors["even3"] == pytest.approx(4e-3, abs=1e-5)
    assert errors["odd5"] == pytest.approx(-3e-3, abs=1e-5)
    assert errors["even1"] == pytest.approx(0.0, abs=1e-5)


def test_refinement_trims_a_data_threshold_back_to_its_eye_centre():
    params = ideal_corner()
    # 10 mV high is five trim steps of 2 mV
    params["sampler"]["offsets"]["even"][3] = 10e-3
    pattern = centre.Pattern(1024)
    settings = {"pu": 16, "pd": 16, "fir": 0, "delay": 78, "skew": 4, "strobe_trim": 8, "base": 8,
                "span": 8, "trims": [0] * 14, "taps": (0, 16, 0)}
    refined, judged = centre.refine(params, pattern, settings, 12e-3, 0.0, rounds=1, steps=2)
    assert refined["trims"][3] == -5
    assert refined["trims"][:3] == [0, 0, 0] and refined["trims"][7:] == [0] * 7
    # both sides once, the other seven skews on the odd side, and for delay and receiver trim
    # at most three tries of two codes each way, on both sides
    assert 2 <= judged <= 2 + 7 + 2 * (2 * 3 * 2 * 2)


def test_training_passes_the_skew_and_refuses_a_result_at_another(tmp_path, monkeypatch):
    from eldwell import training

    seen = {}

    def fake_run(top, module, build_dir, extra_env=None):
        seen.update(extra_env)
        skew = float(extra_env["LOGIC_NEIGHBOUR_SKEW_PS"])
        written = skew if skew < 10 else 0.0
        Path(extra_env["LOGIC_CODES"]).write_text(json.dumps({"status": 0x4C, "neighbour_skew_ps": written}))
        return {"train_at_corner": True}

    monkeypatch.setattr(training.rtl, "cocotb_run", fake_run)
    assert training.train(tmp_path / "p.json", tmp_path / "a", skew_ps=-7.5)["neighbour_skew_ps"] == -7.5
    assert float(seen["LOGIC_NEIGHBOUR_SKEW_PS"]) == -7.5
    assert training.train(tmp_path / "p.json", tmp_path / "b")["neighbour_skew_ps"] == 0.0
    with pytest.raises(training.TrainingError):
        training.train(tmp_path / "p.json", tmp_path / "c", skew_ps=12.5)
    with pytest.raises(training.TrainingError):
        training.train(tmp_path / "p.json", tmp_path / "d", skew_ps=math.inf)


# tables kept between words

def test_delay_table_holds_every_transition_in_its_own_slot():
    params = ideal_corner()
    params["tx"]["delays"] = {"1,0,15": 61e-12, "1,15,0": 47e-12}
    params["tx"]["mean_delays"] = {"0,rise": 52e-12, "0,fall": 44e-12, "1,rise": 58e-12, "1,fall": 41e-12}
    table = link.delay_table(params["tx"])
    size = tx.STATES
    assert size == 64 and table.shape == (2 * size * size,)
    top = tx.full(15)
    assert table[(size + 0) * size + top] == pytest.approx(61e-12)
    assert table[(size + top) * size + 0] == pytest.approx(47e-12)
    assert table[(0 + 0) * size + top] == pytest.approx(52e-12)
    assert table[(0 + top) * size + 0] == pytest.approx(44e-12)
    assert table[(size + tx.full(3)) * size + tx.full(9)] == pytest.approx(58e-12)
    assert table[(size + 7) * size + 7] == 0.0
    # the smaller groups time as the basic state they share
    assert table[(size + 16) * size + top] == pytest.approx(61e-12)
    assert table[(size + top) * size + 16 * 2] == pytest.approx(47e-12)
    # and a step of the smaller groups alone takes the mean of its direction
    assert table[(size + 0) * size + 16] == pytest.approx(58e-12)
    assert table[(size + 16) * size + 0] == pytest.approx(41e-12)
    assert link.Driver(params).delays.tolist() == table.tolist()


def test_lane_thresholds_follow_every_trim_change():
    params = ideal_corner()
    model = lane.AnalogLane(params)
    trims = [0] * 14
    first = model.thresholds(8, 8, trims)
    trims[9] = 20
    moved = model.thresholds(8, 8, trims)
    expected = link.thresholds(params, 8, 8, trims)
    assert moved["odd"].tolist() == expected["odd"].tolist()
    assert moved["odd"][2] > first["odd"][2]
    assert moved["even"].tolist() == first["even"].tolist()
    assert model.thresholds(9, 8, [0] * 14)["even"][0] != first["even"][0]
