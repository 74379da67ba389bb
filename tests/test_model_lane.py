import math

import numpy as np
import pytest

from model import ber, centre, channel, lane, link, sampler, strobe, tx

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
    levels = [VDD / 2 * s / 15 for s in range(16)]
    taps = [VDD / 2 * 2.5 * k / 15 + 1e-6 for k in range(7)]
    ladder = [[[t + 1e-3 * (b - 8) + 1e-4 * (s - 8) * k for k, t in enumerate(taps)]
               for s in range(16)] for b in range(16)]
    return {
        "corner": {"name": "ideal"},
        "tx": {"levels": levels, "ohms": [50.0] * 16, "load": 50.0, "vdd": VDD, "pu": 16, "pd": 16,
               "delays": {}, "mean_delays": {f"{f},{d}": 50e-12 for f in (0, 1) for d in ("rise", "fall")},
               "pull_up": [50.0 * 2 ** ((16 - c) / 16) for c in range(32)],
               "pull_down": [50.0 * 2 ** ((16 - c) / 16) for c in range(32)]},
        "channel": {"time": time.tolist(), "rise": ramp.tolist(), "fall": ramp.tolist(),
                    "neighbour": [0.0] * len(time), "strobe": ramp.tolist(), "gain": 0.5,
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


def word_slices(levels, previous, fir=False):
    out = {k: 0 for k in ("m1", "m2", "m3", "p1", "p2", "p3")}
    for k, level in enumerate(levels):
        before = previous if k == 0 else levels[k - 1]
        for s in range(3):
            out[f"m{s + 1}"] |= int(level > s) << k
            out[f"p{s + 1}"] |= int((not before > s) if fir else level > s) << k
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
    slices = word_slices([3, 0, 2] + [1] * 13, 1, fir=True)
    states = lane.slice_states(slices)
    assert states[:3] == [12 + 2, 0 + 0, 8 + 3]
    assert lane.pack([[1, 0, 0, 0, 0, 0, 1]] + [[0] * 7] * 15) == 0b1000001
    assert lane.pack([[0] * 7, [1] + [0] * 6] + [[0] * 7] * 14) == 1 << 7
    assert lane.signed_trims((37 << 6) | 5) == [-5, 5] + [-0] * 12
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
        transmission, response = centre.build(params, pattern, extra_loss_db=loss, fir=False)
        cycles = centre.usable_cycles(params, response, 2048, settings)
        eyes.append(centre.eye(params, transmission, response, pattern.levels, settings, cycles, "even"))
    assert eyes[0] == pytest.approx(VDD / 2 / 3, rel=0.02)
    assert eyes[1] < 0.5 * eyes[0]


def test_ideal_corner_estimate_is_clean_and_noise_sets_it():
    params = ideal_corner()
    pattern = centre.Pattern(4096)
    settings = {"pd": 16, "delay": 78, "skew": 4, "strobe_trim": 8, "base": 8, "span": 8,
                "trims": [0] * 14, "taps": (0, 16, 0)}
    # data thresholds 58 mV from each level; 30 mV rms gives Q(1.94) a crossing
    result = centre.estimate(params, pattern, settings, 30e-3, 0.0, fir=False)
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
                                 {"pd": 16, "delay": 78, "skew": 4, "strobe_trim": 8}, fir=False)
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
    means = centre.mean_levels(ideal_corner(), count=2048, fir=False)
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
