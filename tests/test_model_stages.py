import threading
import time

import numpy as np
import pytest

from model import channel, characterise, corner, link, sampler, strobe, tx

STEP = 20e-3


def logistic(t, tau=4e-12):
    return 0.5 * (1 + np.tanh(t / (2 * tau)))


def synthetic_tx(delay_of):
    levels, fir = tx.pattern()
    states = [tx.state(levels[n], levels[n - 1] if n else levels[0], fir[n]) for n in range(len(levels))]
    # a level per slice up, so a basic state's level follows its index
    volts = STEP * tx.slices_up()
    t = np.arange(0, tx.boundary(len(levels)) + 50e-12, 0.25e-12)
    v = np.full_like(t, volts[states[0]])
    for n in range(1, len(levels)):
        a, b = states[n - 1], states[n]
        if a != b and fir[n] == fir[n - 1]:
            v += (volts[b] - volts[a]) * logistic(t - tx.boundary(n) - delay_of(int(tx.basic(a)), int(tx.basic(b))))
        elif a != b:
            v += (volts[b] - volts[a]) * logistic(t - tx.boundary(n) - 50e-12)
    return t, v, levels, fir, volts


def test_tx_pattern_makes_every_transition():
    levels, fir = tx.pattern()
    states = [tx.state(levels[n], levels[n - 1] if n else levels[0], fir[n]) for n in range(len(levels))]
    pairs = {(fir[n], states[n - 1], states[n]) for n in range(2, len(levels))
             if states[n] != states[n - 1] and fir[n] == fir[n - 1]}
    assert sum(1 for p in pairs if p[0]) == 60
    assert sum(1 for p in pairs if not p[0]) == 0


def test_tx_chunks_keep_every_word_in_its_window():
    def words(levels, fir):
        states = tx.states_of(levels, True)
        return {(states[n - 1], states[n], tx.ORDER[n % 4]) for n in range(2, len(levels))
                if states[n] != states[n - 1]}

    whole = words(*tx.pattern())
    parts = tx.chunks(2)
    assert len(parts) == 2 and all(len(levels) < len(tx.pattern()[0]) for levels, _ in parts)
    assert whole <= set().union(*(words(*part) for part in parts))
    assert len(tx.chunks(1)[0][0]) == len(tx.pattern()[0])
    with pytest.raises(tx.TxError):
        tx.chunks(0)


def test_tx_crossing_delays_known_and_signed():
    def delay_of(a, b):
        return 50e-12 + (3e-12 if b > a else -3e-12) + 0.5e-12 * (a % 3)

    t, v, levels, fir, volts = synthetic_tx(delay_of)
    result = tx.measure(t, v, levels, fir, volts, np.full(tx.STATES, 50.0))
    assert result["transitions"] == 60
    for key, value in result["delays"].items():
        _, a, b = (int(x) for x in key.split(","))
        assert value == pytest.approx(delay_of(a, b), abs=0.1e-12)
    assert result["mean_delays"]["1,rise"] > result["mean_delays"]["1,fall"] + 5e-12
    shape = np.asarray(result["edge_rise"])
    time = np.asarray(result["edge_time"])
    assert np.interp(0.0, time, shape) == pytest.approx(0.5, abs=0.01)
    assert tx.delay(result, True, 3, 7) == pytest.approx(delay_of(3, 7), abs=0.1e-12)


def test_tx_garbled_inputs_fail():
    t, v, levels, fir, volts = synthetic_tx(lambda a, b: 50e-12)
    with pytest.raises(tx.TxError):
        tx.measure(t, v, levels, fir, volts[::-1], np.full(tx.STATES, 50.0))
    with pytest.raises(tx.TxError):
        tx.measure(t, v, levels, fir, volts, np.full(tx.STATES, -1.0))
    with pytest.raises(ValueError):
        tx.measure(t, np.where(t > 1e-9, np.nan, v), levels, fir, volts, np.full(tx.STATES, 50.0))
    with pytest.raises(tx.TxError):
        tx.measure(t, np.full_like(v, volts[3]), levels, fir, volts, np.full(tx.STATES, 50.0))


def test_emf_undoes_the_load_divider():
    params = {"levels": [0.1] * 16, "ohms": [25.0] * 16, "load": 50.0}
    assert tx.emf(params) == pytest.approx([0.15] * 16)


def rc_run(gain=0.5, delay=300e-12, tau=40e-12):
    t = np.arange(0, channel.START + 2 * channel.SEGMENT, 1e-12)
    starts = [channel.START + k * channel.SEGMENT for k in range(2)]

    def step(at):
        x = np.clip(t - at - delay, 0, None)
        return 1 - np.exp(-x / tau)

    # the neighbour's pulse first, then the victim's own step
    v = 0.01 * (step(starts[0]) - step(starts[0] + 200e-12)) + gain * step(starts[1])
    return t, v


EDGES = {"edge_time": np.arange(-40e-12, 91e-12, 1e-12).tolist(),
         "edge_rise": np.clip(np.arange(-40, 91) / 20 + 0.5, 0, 1).tolist(),
         "edge_fall": np.clip(np.arange(-40, 91) / 60 + 0.5, 0, 1).tolist()}


def test_channel_responses_normalised_and_shaped_by_the_edge():
    t, v = rc_run()
    dc = {"channel_rx": 0.5, "channel_tx": 0.52, "channel_current": 0.01}
    odt = channel.odt_table([(channel.ODT_VOLTS / 50.0 + 1e-6 * channel.ODT_VOLTS).tolist()] * 32)
    result = channel.responses(t, v, dc, 50.0, 50.0, 16, odt, EDGES)
    time = np.asarray(result["time"])
    step, rise, fall = (np.asarray(result[k]) for k in ("step", "rise", "fall"))
    assert rise[-1] == pytest.approx(1.0, abs=1e-3)
    assert fall[-1] == pytest.approx(1.0, abs=1e-3)
    assert result["delay"] == pytest.approx(300e-12 + 40e-12 * np.log(2), abs=1.5e-12)
    # a symmetric edge keeps the mid crossing, a slower one lowers the early slope
    half = time[np.argmax(rise >= 0.5)]
    assert half == pytest.approx(result["delay"], abs=3e-12)
    assert np.interp(330e-12, time, fall) < np.interp(330e-12, time, rise)
    assert max(result["neighbour"]) == pytest.approx(0.01, rel=0.01)
    assert result["series_ohms"] == pytest.approx(2.0)


def test_channel_unsettled_or_garbled_fails():
    t, v = rc_run(tau=3e-9)
    dc = {"channel_rx": 0.5, "channel_tx": 0.52, "channel_current": 0.01}
    with pytest.raises(channel.ChannelError):
        channel.responses(t, v, dc, 50.0, 50.0, 16, {}, EDGES)
    t, v = rc_run()
    with pytest.raises(channel.ChannelError):
        channel.responses(t, v, dict(dc, channel_rx=1.5), 50.0, 50.0, 16, {}, EDGES)
    with pytest.raises(channel.ChannelError):
        channel.responses(t[:5000], v[:5000], dc, 50.0, 50.0, 16, {}, EDGES)
    with pytest.raises(channel.ChannelError):
        channel.odt_table([[0.0] * len(channel.ODT_VOLTS)] * 32)


def test_received_levels_divider_known_answer():
    odt = channel.odt_table([(channel.ODT_VOLTS / 50.0 + 1e-9 * channel.ODT_VOLTS).tolist()] * 32)
    tx_params = {"levels": [0.1 * s / 15 * 2 for s in range(16)], "ohms": [50.0] * 16, "load": 50.0}
    result = channel.received_levels(tx_params, {"pd": 0, "odt": odt, "series_ohms": 0.0})
    # open-circuit level twice the level into 50 ohm, halved again by 50 against 50
    assert result == pytest.approx(tx_params["levels"], abs=1e-6)
    higher = channel.received_levels(tx_params, {"pd": 0, "odt": odt, "series_ohms": 50.0})
    assert higher[15] == pytest.approx(tx_params["levels"][15] * 2 / 3, rel=1e-4)


def ladder_log(table):
    return "\n".join(f"taps {b} {s} " + " ".join(f"{v:.6f}" for v in table[b][s])
                     for b in range(16) for s in range(16))


def fake_ladder():
    return [[[0.02 + 0.002 * b + (0.03 + 0.001 * s) * k for k in range(7)] for s in range(16)]
            for b in range(16)]


def test_ladder_table_and_codes():
    table = fake_ladder()
    parsed = sampler.ladder_table(ladder_log(table))
    assert np.allclose(parsed, table, atol=1e-6)
    params = {"ladder": parsed}
    levels = [0.02 + 0.002 * 5 + (0.03 + 0.001 * 11) * k for k in (0, 2, 4, 6)]
    assert sampler.ladder_codes(params, levels) == (5, 11)
    levels = [0.02 + 0.002 * 11 + (0.03 + 0.001 * 5) * k for k in (0, 2, 4, 6)]
    assert sampler.ladder_codes(params, levels) == (11, 5)
    with pytest.raises(sampler.SamplerError):
        sampler.ladder_table(ladder_log(table).replace("taps 3 4", "taps 3 x"))
    with pytest.raises(sampler.SamplerError):
        sampler.ladder_table("\n".join(ladder_log(table).splitlines()[:-1]))


def test_search_narrowing_both_directions():
    low, high = 0.0, 8.0
    assert sampler.narrow(low, high, [0, 0, 1, 1, 1, 1, 1]) == (2.0, 3.0)
    assert sampler.narrow(low, high, [1, 1, 1, 1, 1, 1, 1]) == (0.0, 1.0)
    assert sampler.narrow(low, high, [0] * 7) == (7.0, 8.0)
    assert sampler.narrow(low, high, [1, 1, 1, 1, 1, 0, 0], rising=False) == (5.0, 6.0)
    # one answer against the rest is the comparator's memory, two are a fault
    assert sampler.narrow(low, high, [1, 0, 0, 0, 1, 1, 1]) == (4.0, 5.0)
    with pytest.raises(sampler.SamplerError):
        sampler.narrow(low, high, [0, 1, 0, 1, 0, 1, 1])


def test_trim_curve_and_codes():
    points = [(1, 3e-3), (-1, -3e-3), (4, 9e-3), (-4, -9e-3), (31, 60e-3), (-31, -62e-3)]
    params = {"trim_curve": sampler.trim_curve(points)}
    assert sampler.trim_shift(params, 0) == 0.0
    assert sampler.trim_shift(params, 2) == pytest.approx(5e-3)
    assert sampler.trim_shift(params, -31) == pytest.approx(-62e-3)
    assert sampler.best_trim(params, -9e-3) == 4
    assert sampler.best_trim(params, 9e-3) == -4
    assert sampler.trim_field(-5) == 5 and sampler.trim_field(5) == 133
    assert sampler.trim_from_field(133) == 5 and sampler.trim_from_field(5) == -5
    assert sampler.trim_field(127) == 255 and sampler.trim_from_field(127) == -127
    # the ZQ comparator's 6-bit field counts four ADC codes a step
    assert sampler.zq_trim_code(37) == 20 and sampler.zq_trim_code(5) == -20
    with pytest.raises(sampler.SamplerError):
        sampler.zq_trim_code(64)
    with pytest.raises(sampler.SamplerError):
        sampler.trim_from_field(256)
    # a small code read against its neighbour is held to it
    curve = sampler.trim_curve([(2, -1e-3), (4, 8e-3), (31, 60e-3), (-2, -3e-3), (-4, -2e-3), (-31, -62e-3)])
    assert curve["plus"][1] == 0.0 and curve["minus"][2] == pytest.approx(-3e-3)
    with pytest.raises(sampler.SamplerError):
        sampler.trim_curve([(2, 3e-3), (31, 5e-3), (-2, -3e-3), (-31, -40e-3)])
    with pytest.raises(sampler.SamplerError):
        sampler.trim_curve([(2, 3e-3), (31, 40e-3), (-2, 3e-3), (-31, 40e-3)])
    with pytest.raises(sampler.SamplerError):
        sampler.trim_shift(params, 128)


def pooled_and_own(even_step, odd_step):
    """Pooled curve at 2.5 mV a code, and T3 of each side on its own straight curve."""
    codes = (-31, -16, -4, 4, 16, 31)
    params = {"trim_curve": sampler.trim_curve([(c, 2.5e-3 * c) for c in codes]),
              "trim_curves": {side: {"3": sampler.own_trim_curve([(c, step * c) for c in (-12, -6, 6, 12)])}
                              for side, step in (("even", even_step), ("odd", odd_step))}}
    return params


def test_own_trim_curve_inside_and_beyond_its_codes():
    params = pooled_and_own(1.5e-3, 3.5e-3)
    assert sampler.trim_shift(params, 8, "even", 3) == pytest.approx(12e-3)
    assert sampler.trim_shift(params, -3, "odd", 3) == pytest.approx(-10.5e-3)
    # beyond code 12 the pooled curve's slope carries on from the last own point
    assert sampler.trim_shift(params, 20, "even", 3) == pytest.approx(18e-3 + 20e-3)
    assert sampler.trim_shift(params, -20, "odd", 3) == pytest.approx(-42e-3 - 20e-3)
    # comparators without their own curve, and calls without one, read the pooled curve
    assert sampler.trim_shift(params, 8, "even", 2) == pytest.approx(20e-3)
    assert sampler.trim_shift(params, 8) == pytest.approx(20e-3)
    assert sampler.best_trim(params, -6e-3, 0.0, "even", 3) == 4
    assert sampler.best_trim(params, -6e-3, 0.0, "odd", 3) == 2
    assert sampler.best_trim(params, -6e-3) == 2


def test_unequal_own_steps_give_unequal_thresholds_in_both_orders():
    taps = np.linspace(0.05, 0.35, 7)
    ladder = np.tile(taps, (16, 16, 1))
    trims = [0, 0, 0, 8, 0, 0, 0] * 2
    for even_step, odd_step in ((1.5e-3, 3.5e-3), (3.5e-3, 1.5e-3)):
        params = {"sampler": dict(pooled_and_own(even_step, odd_step), ladder=ladder.tolist(),
                                  offsets={side: [0.0] * 7 for side in sampler.SIDES})}
        found = link.thresholds(params, 9, 9, trims)
        assert found["even"][3] - taps[3] == pytest.approx(8 * even_step)
        assert found["odd"][3] - taps[3] == pytest.approx(8 * odd_step)
        assert found["even"][2] == pytest.approx(taps[2])


def test_garbled_own_trim_curves_fail():
    params = pooled_and_own(2e-3, 2e-3)
    good = params["trim_curves"]["even"]["3"]
    garbled = [{"codes": good["codes"][:-1], "shifts": good["shifts"]},
               {"codes": good["codes"], "shifts": good["shifts"][::-1]},
               {"codes": [-12, -6, 6, 12], "shifts": [-24e-3, -12e-3, 12e-3, 24e-3]},
               {"codes": good["codes"], "shifts": [float("nan")] * len(good["codes"])},
               {"codes": [-160, 0, 160], "shifts": [-0.08, 0.0, 0.08]},
               {"shifts": good["shifts"]}]
    for curve in garbled:
        params["trim_curves"]["even"]["3"] = curve
        with pytest.raises(sampler.SamplerError):
            sampler.trim_shift(params, 4, "even", 3)
    with pytest.raises(sampler.SamplerError):
        sampler.trim_shift(pooled_and_own(2e-3, 2e-3), 4, "middle", 3)
    with pytest.raises(sampler.SamplerError):
        sampler.trim_shift(pooled_and_own(2e-3, 2e-3), 4, "even", 7)
    with pytest.raises(sampler.SamplerError):
        sampler.own_trim_curve([(0, 1e-3), (6, 12e-3), (12, 24e-3)])


def synthetic_intervals(phases, taps, offsets, steps):
    """Intervals a search would end on for comparators of known offset and trim step."""
    found = []
    for p, phase in enumerate(phases):
        found.append({})
        for side in sampler.SIDES:
            found[p][side] = []
            for k, job in enumerate(phase.jobs[side]):
                if job is None:
                    found[p][side].append(None)
                    continue
                level = taps[k] + offsets[side][k] + steps[side][k] * job.trim
                found[p][side].append((level - 1e-4, level + 1e-4))
    return found


def test_threshold_run_results_known_answer():
    taps = np.linspace(0.05, 0.35, 7)
    offsets = {"even": [4e-3, -3e-3, 2e-3, 5e-3, -1e-3, 6e-3, 0.0],
               "odd": [-2e-3, 7e-3, 1e-3, -4e-3, 3e-3, -6e-3, 2e-3]}
    steps = {"even": [0.625e-3, 0.375e-3, 0.625e-3, 0.75e-3, 0.625e-3, 0.5e-3, 0.625e-3],
             "odd": [0.625e-3, 0.875e-3, 0.625e-3, 0.5e-3, 0.625e-3, 0.45e-3, 0.625e-3]}
    phases = sampler.threshold_phases(taps)
    found = synthetic_intervals(phases, taps, offsets, steps)
    # each trim search's window, about the comparator's latest threshold, holds its answer
    for side in sampler.SIDES:
        for k in range(sampler.COMPARATORS):
            latest = np.mean(found[0][side][k])
            for p in range(1, len(phases)):
                job = phases[p].jobs[side][k]
                if job is None:
                    continue
                level = np.mean(found[p][side][k])
                assert job.relative and job.low < level - latest < job.high
                latest = level
    measured, pooled, curve, curves = sampler.threshold_results(found, phases, taps)
    for side in sampler.SIDES:
        assert measured[side] == pytest.approx(offsets[side], abs=1e-9)
        for k in sampler.OWN_COMPARATORS:
            own = curves[side][str(k)]
            assert own["codes"] == [-48, -24, 0, 24, 48]
            assert own["shifts"] == pytest.approx([steps[side][k] * c for c in own["codes"]], abs=1e-9)
    assert {code for code, _ in pooled} == {8, -8, 16, -16, 32, -32, 64, -64, 127, -127}
    assert sampler.trim_shift({"trim_curve": curve}, 64) == pytest.approx(40e-3)
    # an offset that no measured code on one side of it cancels is refused
    offsets["odd"][5] = 30e-3
    found = synthetic_intervals(phases, taps, offsets, steps)
    with pytest.raises(sampler.SamplerError):
        sampler.threshold_results(found, phases, taps)


def test_eye_heights_known_and_worst_in_both_orders():
    levels = np.array([0, 1, 2, 3] * 50)
    values = 0.1 * levels + np.where(np.arange(200) % 8 < 4, 5e-3, -5e-3)
    assert link.eye_heights(values, levels) == pytest.approx([0.09] * 3)
    squeezed = values.copy()
    squeezed[levels == 3] -= 0.03
    assert link.eye_heights(squeezed, levels) == pytest.approx([0.09, 0.09, 0.06])
    squeezed = values.copy()
    squeezed[levels == 0] += 0.03
    assert link.eye_heights(squeezed, levels) == pytest.approx([0.06, 0.09, 0.09])
    with pytest.raises(link.LinkError):
        link.eye_heights(values[levels < 3], levels[levels < 3])


def test_pad_waveform_of_a_delayed_step():
    time = np.arange(-100e-12, 7.9e-9, 1e-12)
    params = {"time": time, "strobe": (time >= 330e-12).astype(float), "gain": 0.5}
    grid, wave, mean, delay = strobe.pad_waveform(params, 0.7)
    assert mean == pytest.approx(0.175, abs=2e-3)
    assert wave.max() == pytest.approx(0.35) and wave.min() == pytest.approx(0.0)
    assert delay == pytest.approx(330e-12, abs=1.5e-12)


def test_corner_header_and_limits():
    text = ".include x.pm\n.temp 100\n.param vdd=0.665\n.param rfactor=1.2\n.param cfactor=1.2\n"
    c = corner.corner_from_header("ss", text)
    assert (c.vdd, c.temp, c.cfactor) == (0.665, 100.0, 1.2)
    with pytest.raises(corner.CharacterisationError):
        corner.corner_from_header("ss", text.replace(".param cfactor=1.2\n", ""))
    assert corner.locked_corner("ff")["vdd"] == pytest.approx(0.735)
    with pytest.raises(corner.CharacterisationError):
        corner.locked_corner("nokit")
    with pytest.raises(corner.CharacterisationError):
        corner.fill("a @b@ @c@", b=1)


def test_saved_corner_must_be_whole(tmp_path):
    path = tmp_path / "p.json"
    corner.save({"corner": {}, "tx": {}, "channel": {}, "sampler": {}, "strobe": {}}, path)
    assert set(corner.load(path)) == {"corner", "tx", "channel", "sampler", "strobe"}
    path.write_text('{"corner": {}, "tx": {}}')
    with pytest.raises(corner.CharacterisationError):
        corner.load(path)
    path.write_text("{not json")
    with pytest.raises(corner.CharacterisationError):
        corner.load(path)
    with pytest.raises(corner.CharacterisationError):
        corner.load(tmp_path / "missing.json")


def square(t, rises, width, vdd=0.7, edge=4e-12):
    v = np.zeros_like(t)
    for r in rises:
        v += np.clip((t - r) / edge + 0.5, 0, 1) - np.clip((t - r - width) / edge + 0.5, 0, 1)
    return vdd * v


def synthetic_strobe(coarse_step=14e-12, insertion=80e-12, odd_own_window=False, steps=None):
    """A clean strobe path; with odd_own_window each ck_odd edge takes the skew and trim
    of the window that it leaves in, as the clock buffers do at ff."""
    steps, start = strobe.windows(steps)
    # the deck runs one period past the last window
    t = np.arange(0, start[-1] + strobe.PERIOD, 0.5e-12)
    pad_rises = np.arange(10e-12, start[-1], strobe.PERIOD)

    def delay(code, trim):
        return insertion + coarse_step * (code // 8) + 1.5e-12 * (code % 8) + 2e-12 * (trim - 8)

    def window(at):
        return steps[min(max(0, np.searchsorted(start, at, side="right") - 1), len(steps) - 1)]

    even, odd, late = [], [], []
    for r in pad_rises:
        code, skew, trim, _ = window(r)
        even.append(r + delay(code, trim))
        if odd_own_window:
            _, skew, trim, _ = window(even[-1] + 125e-12)
        odd.append(even[-1] + 125e-12 + 1e-12 * (skew - 4) + 0.5e-12 * (trim - 8))
        late.append(r + 20e-12 + delay(code, trim) - 50e-12)
    data = {"time": t,
            "v(dqs_rx)": 0.175 + 0.08 * np.sin(2 * np.pi * 4e9 * (t - 10e-12)),
            "v(strobe)": square(t, pad_rises + 20e-12, 125e-12),
            "v(strobe_late)": square(t, np.array(late), 125e-12),
            "v(ck_even)": square(t, np.array(even), 125e-12),
            "v(ck_odd)": square(t, np.array(odd), 120e-12)}
    return data, steps, start, delay


def test_strobe_delays_unwrap_past_a_period_and_read_skew_and_trim():
    data, steps, start, delay = synthetic_strobe()
    result = strobe.measure(data, steps, start, 0.7, 400e-12)
    delays = np.asarray(result["delays"])
    expected = np.array([delay(c, 8) for c in range(128)])
    assert delays.max() > strobe.PERIOD
    assert np.allclose(delays, expected, atol=0.3e-12)
    assert result["insertion"] == pytest.approx(80e-12, abs=0.3e-12)
    assert np.allclose(result["odd_offset"], [125e-12 + 1e-12 * (s - 4) for s in range(8)], atol=0.3e-12)
    assert result["trim_codes"] == [4, 8, 12]
    assert np.allclose(result["trim_even_shift"], [-8e-12, 0.0, 8e-12], atol=0.3e-12)
    assert result["duty_even"] == pytest.approx(0.5, abs=0.01)
    assert result["duty_odd"] == pytest.approx(0.48, abs=0.01)
    assert strobe.even_time(result, 2, 10) == pytest.approx(2 * 250e-12 + 400e-12 + delay(10, 8), abs=0.3e-12)
    assert strobe.odd_offset(result, 7, 12) == pytest.approx(128e-12 + 2e-12, abs=0.3e-12)
    # beyond the measured trims the end segment carries on
    assert strobe.even_time(result, 0, 0, trim=0) == pytest.approx(400e-12 + 80e-12 - 16e-12, abs=0.3e-12)
    with pytest.raises(strobe.StrobeError):
        strobe.even_time(result, 0, 128)
    with pytest.raises(strobe.StrobeError):
        strobe.odd_offset(result, 8)


def test_strobe_reads_whole_pairs_and_wraps_trim_shifts():
    # code 0 takes 245 ps, so trim 12 crosses a period, and every ck_odd after the
    # last ck_even of a window leaves with the next window's codes
    data, steps, start, _ = synthetic_strobe(insertion=245e-12, odd_own_window=True)
    result = strobe.measure(data, steps, start, 0.7, 400e-12)
    assert np.allclose(result["odd_offset"], [125e-12 + 1e-12 * (s - 4) for s in range(8)], atol=0.3e-12)
    assert np.allclose(result["trim_even_shift"], [-8e-12, 0.0, 8e-12], atol=0.3e-12)
    assert np.allclose(result["trim_odd_offset"], [123e-12, 125e-12, 127e-12], atol=0.3e-12)
    assert strobe.wrapped(-238e-12) == pytest.approx(12e-12)
    assert strobe.wrapped(130e-12) == pytest.approx(-120e-12)


def test_strobe_missing_clock_fails():
    data, steps, start, _ = synthetic_strobe()
    data["v(ck_odd)"] = np.zeros_like(data["time"])
    with pytest.raises(strobe.StrobeError):
        strobe.measure(data, steps, start, 0.7, 400e-12)


def test_strobe_runs_side_by_side_read_as_one():
    whole = strobe.measure(*synthetic_strobe()[:3], 0.7, 400e-12)
    runs = [synthetic_strobe(steps=part)[:3] for part in strobe.parts()]
    assert len(runs[1][1]) == strobe.SKEWS + len(strobe.TRIM_POINTS) + 1
    split = strobe.measure_runs(runs, 0.7, 400e-12)
    for key in ("delays", "odd_offset", "trim_even_shift", "trim_odd_offset"):
        assert np.allclose(split[key], whole[key], atol=0.01e-12)
    assert split["insertion"] == pytest.approx(whole["insertion"], abs=0.01e-12)

    # swapped runs, a missing run and a run without its settling window all fail
    for bad in (runs[::-1], runs[:1], [runs[0], (runs[1][0], runs[1][1][1:], runs[1][2][1:])]):
        with pytest.raises(strobe.StrobeError):
            strobe.measure_runs(bad, 0.7, 400e-12)


def test_comparator_deck_places_only_the_measured_comparators(tmp_path):
    run = corner.from_environment("tt", tmp_path)
    cells = sampler.cells_for_mismatch(run)
    taps = [0.07 + 0.03 * k for k in range(7)]
    trims = {side: [0] * 7 for side in sampler.SIDES}
    inputs = {side: [[(0.0, 0.1)]] * 7 for side in sampler.SIDES}
    full = sampler.comparator_deck(run, cells, 3, taps, (8, 8), trims, inputs, 1e-9)
    some = sampler.comparator_deck(run, cells, 3, taps, (8, 8), trims, inputs, 1e-9, present=(1, 5))

    def drawn(deck):
        return {fields[0].lower(): [f for f in fields if f.startswith("delvtrand=")][0]
                for fields in map(str.split, deck.splitlines())
                if fields and fields[0].lower().startswith("n.xadc_")}

    kept = drawn(some)
    assert {name.split(".")[2] for name in kept} == {"x1", "x5"}
    assert all(drawn(full)[name] == value for name, value in kept.items())
    assert "vine1" in some.lower() and "vine0" not in some.lower()
    assert "cclock_even ck_even 0 2.25e-15" in some.lower()
    assert "cclock_" not in full.lower()
    with pytest.raises(sampler.SamplerError):
        sampler.comparator_deck(run, cells, 3, taps, (8, 8), trims, inputs, 1e-9, present=(7,))


def test_comparator_deck_draws_the_lane_adc_devices(tmp_path):
    from eldwell import mismatch
    run = corner.from_environment("tt", tmp_path)
    cells = sampler.cells_for_mismatch(run)
    taps = [0.07 + 0.03 * k for k in range(7)]
    trims = {side: [0] * 7 for side in sampler.SIDES}
    inputs = {side: [[(0.0, 0.1)]] * 7 for side in sampler.SIDES}
    deck = sampler.comparator_deck(run, cells, 3, taps, (8, 8), trims, inputs, 1e-9)
    drawn = {}
    for line in deck.splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("n.xadc_"):
            value = [f for f in fields if f.startswith("delvtrand=")]
            drawn[fields[0][2:].lower()] = float(value[0].split("=")[1])

    # the same ADC as the lane holds it, one level down
    ports = " ".join(["in"] + [f"t{k}" for k in range(7)] + ["clk", "cal"]
                     + [f"tr{c}_{b}" for c in range(7) for b in range(8)]
                     + [f"q{k}" for k in range(7)] + ["vdd", "vss"])
    lane = ("* lane\n" + cells + (corner.PREPARED / "adc.sp").read_text() + f".subckt wrapper {ports}\n"
            + f"xadc_even {ports} adc\nxadc_odd {ports} adc\n.ends\n" + f"xlane {ports} wrapper\n")
    _, table = mismatch.apply(lane, 3, root="xlane", title=True)
    expected = dict(table)
    assert set(drawn) == set(expected)
    assert len(drawn) > 14 * 40
    for path, value in drawn.items():
        assert value == pytest.approx(expected[path], abs=1e-15)


def test_strobe_harmonics_rebuild_the_pad_and_undo_its_rc():
    grid = np.arange(250) * 1e-12
    wave = 0.17 + 0.09 * np.sin(2 * np.pi * grid / 250e-12 + 0.3) + 0.008 * np.sin(6 * np.pi * grid / 250e-12)
    mean, parts = strobe.harmonics(grid, wave, 0.0)
    rebuilt = mean + sum(a * np.sin(2 * np.pi * k * grid / 250e-12 + np.radians(p))
                         for k, (a, p) in enumerate(parts, 1))
    assert np.abs(rebuilt - wave).max() < 1e-6
    _, loaded = strobe.harmonics(grid, wave, 1.0)
    rc = 2 * np.pi * 4e9 * 25 * 200e-15
    assert loaded[0][0] == pytest.approx(0.09 * np.hypot(1, rc), rel=1e-6)
    assert loaded[0][1] - parts[0][1] == pytest.approx(np.degrees(np.arctan(rc)), abs=1e-6)
    assert "sin(0.17000 0.09000 4e+09 0 0 17.189)" in strobe.sources(mean, parts)


def test_driver_strengths_parsed_and_checked():
    log = "\n".join([f"pull_up {c} {80 - c:.3f}" for c in range(32)]
                    + [f"pull_down {c} {82 - c:.3f}" for c in range(32)])
    table = tx.strengths(log)
    assert table["pull_up"][16] == pytest.approx(64.0) and table["pull_down"][0] == pytest.approx(82.0)
    with pytest.raises(tx.TxError):
        tx.strengths(log.replace("pull_up 7 73.000", ""))
    with pytest.raises(tx.TxError):
        tx.strengths(log.replace("pull_up 7 73.000", "pull_up 7 10.000"))


def comparator_waves(threshold, apertures, vdd=0.7):
    """Clocks of both sides and q of comparator 0 deciding on a staircase input."""
    t = np.arange(0, sampler.edge("odd", sampler.CYCLES) + 100e-12, 0.5e-12)
    data = {"time": t}
    answers = {}
    for side in sampler.SIDES:
        letter = side[0]
        rises = np.array([sampler.edge(side, j) + 15e-12 for j in range(-sampler.WARMUP, sampler.CYCLES)])
        data[f"v(ck_{side})"] = square(t, rises, 120e-12, vdd)
        trials = sampler.trial_points(-8e-3, 8e-3)
        bits = (trials > threshold).astype(int)
        q = np.zeros_like(t)
        for j, bit in enumerate(bits):
            q[t > rises[j + sampler.WARMUP] + apertures] = vdd * bit
        answers[side] = bits
        for k in range(sampler.COMPARATORS):
            data[f"v(q{letter}{k})"] = q
    return data, answers


def test_comparator_decisions_read_after_each_edge():
    data, answers = comparator_waves(1.5e-3, 60e-12)
    for side in sampler.SIDES:
        decided, edges = sampler.decisions(data, side, 0.7)
        assert decided[3].tolist() == answers[side].tolist()
        assert edges[0] == pytest.approx(sampler.edge(side, 0) + 15e-12, abs=1e-12)
    data["v(ck_odd)"] = np.zeros_like(data["time"])
    with pytest.raises(sampler.SamplerError):
        sampler.decisions(data, "odd", 0.7)


def test_aperture_from_the_tie_and_the_input_lag():
    t = np.arange(0, 2.5e-9, 0.25e-12)
    side, threshold = "even", 0.1
    trials = sampler.trial_points(10e-12, 30e-12)
    edges = np.array([sampler.edge(side, j) + 15e-12 for j in range(sampler.CYCLES)])
    # the pin follows the source 3 ps late, for steps about the threshold or
    # about a tap 8 mV above it, whose 2 ps edge crosses the threshold 0.31 ps early
    for centre, amplitude, early in ((threshold, 0.010, 0.0),
                                     (threshold + 0.008, sampler.APERTURE_AMPLITUDE, 0.31e-12)):
        points = sampler.step_inputs(side, centre, trials, amplitude)
        source = np.interp(t - 3e-12, [p[0] for p in points], [p[1] for p in points])
        data = {"time": t, "v(ine0)": source}
        aperture = sampler.aperture_time(data, side, 0, threshold, 20e-12, trials, edges)
        assert aperture == pytest.approx(20e-12 + 3e-12 - early - 15e-12, abs=0.05e-12)


FAKE_FLOP = """.subckt DFFHQNx1_ASAP7_75t_R vss vdd clk d qn
c0 clk vss 0.3f
c1 clk vdd 0.2f
c2 d vss 1f
r0 qn vss 1k
.ends
"""


def test_clock_pin_charge_known_and_rising_edge_only(tmp_path):
    from eldwell import spice
    header = ".param vdd=0.7"
    log = corner.run(strobe.clock_pin_deck(header, FAKE_FLOP), tmp_path / "rise", "pin")
    assert strobe.clock_pin(spice.figures(log)) == pytest.approx(0.5e-15, rel=0.02)
    # a window that starts on a falling edge holds no rising crossing
    with pytest.raises(corner.CharacterisationError):
        corner.run(strobe.clock_pin_deck(header, FAKE_FLOP, edge=strobe.PIN_EDGE + 250e-12),
                   tmp_path / "fall", "pin")


def test_clock_pin_missing_or_garbled_fails():
    for figures in ({}, {"clock_pin": float("nan")}, {"clock_pin": -0.47e-15}, {"clock_pin": 47e-15},
                    {"cpin": 0.47e-15}):
        with pytest.raises(strobe.StrobeError):
            strobe.clock_pin(figures)
    assert strobe.clock_pin({"clock_pin": 0.47e-15}) == 0.47e-15


def capacitance(text):
    """A capacitor's value as the decks write it: 3.29e-15, 0.3f or {1.5e-16*cfactor} (at cfactor 1)."""
    text = text.strip("{}")
    if text.endswith("*cfactor"):
        text = text[:-len("*cfactor")]
    return float(text[:-1]) * 1e-15 if text.endswith("f") else float(text)


def net_loads(text, net):
    """Leaf loads on a net of a deck: capacitors, and instances of subcircuits that the
    deck does not define, with their port nets named from the top."""
    from eldwell import spice
    bodies, top, name, control = {}, [], None, False
    # the first line is the title
    for line in spice.join_continuations(text)[1:]:
        fields = line.split()
        if fields and fields[0].lower() in (".control", ".endc"):
            control = fields[0].lower() == ".control"
        if not fields or fields[0].startswith("*") or control:
            continue
        if fields[0].lower() == ".subckt":
            name = fields[1].lower()
            bodies[name] = ([f.lower() for f in fields[2:]], [])
        elif fields[0].lower().startswith(".ends"):
            name = None
        elif not fields[0].startswith("."):
            (bodies[name][1] if name else top).append([f.lower() for f in fields])

    loads = []

    def walk(elements, nets, prefix):
        for fields in elements:
            ports = [nets.get(f, prefix + f) for f in fields[1:]]
            if fields[0][0] == "c" and net in ports[:2]:
                loads.append(("c", capacitance(fields[3])))
            elif fields[0][0] == "x" and fields[-1] in bodies:
                inner, body = bodies[fields[-1]]
                walk(body, {**dict(zip(inner, ports[:-1])), "0": "0"}, f"{prefix}{fields[0]}.")
            elif fields[0][0] == "x" and net in ports[:-1]:
                loads.append((fields[-1], tuple(ports[:-1])))

    walk(top, {"0": "0"}, "")
    return sorted(loads, key=str)


def test_strobe_deck_loads_each_clock_as_the_lane_does(tmp_path):
    import importlib.util
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent
    spec = importlib.util.spec_from_file_location("lane_bench", root / "benches" / "lane.py")
    lane_bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(lane_bench)

    run = corner.from_environment("tt", tmp_path)
    time = np.arange(-100e-12, 7.9e-9, 1e-12)
    params = {"time": time, "strobe": (time >= 330e-12).astype(float), "gain": 0.5}
    model_deck, _, _ = strobe.deck(run, params, 0.7, 1.0, 0.47e-15, 0.36e-15)

    codes = {"fir": 1, "pu": 16, "pd": 16, "base": 9, "span": 9, "trim_even": [0] * 7,
             "trim_odd": [0] * 7, "delay": 29, "skew": 4, "strobe_trim": 8, "iref_sink_ua": 20,
             "vdd": 0.7}
    flop = {"tcq_rise": 47e-12, "tcq_fall": 46e-12, "cpin": 0.55e-15, "clock_pin": 0.47e-15}
    parents = "".join((corner.PREPARED / f"{name}.sp").read_text() for name in ("adc", "lane"))
    neighbour = {"points": [(0.0, 0.0), (1e-9, 0.0)], "source_ohms": 50.0, "odt_ohms": 48.0}
    lane_deck, _ = lane_bench.deck("* tt", parents, codes, ["0" * 4 * len(tx.SLICE_NAMES)], neighbour, 1e-9, flop, [0.1] * 7)

    for clock in ("ck_even", "ck_odd"):
        # the model lumps the comparators' clock pins, measured as the flip-flop's are
        loads = net_loads(model_deck, clock)
        assert [x for x in loads if x[0] == "c"] == [("c", pytest.approx(7 * (0.47e-15 + 0.36e-15),
                                                                         rel=1e-3, abs=0))]
        assert len([x for x in loads if x[0] == "clock_buffers"]) == 1
        assert len(loads) == 2

        # the lane holds the comparators themselves
        loads = net_loads(lane_deck, clock)
        assert [x for x in loads if x[0] == "c"] == [("c", pytest.approx(7 * 0.47e-15, rel=1e-3, abs=0))]
        assert len([x for x in loads if x[0] == "clock_buffers"]) == 1
        comparators = [x[1] for x in loads if x[0] == "strongarm"]
        assert len(comparators) == 7
        assert len(loads) == 9

    # the chain's own nets carry the same wire estimate in both
    for node in ("strobe", "strobe_late"):
        model = [x for x in net_loads(model_deck, node) if x[0] == "c"]
        lane = [x for x in net_loads(lane_deck, f"xlane.{node}") if x[0] == "c"]
        assert model == lane == [("c", pytest.approx(0.15e-15, rel=1e-3, abs=0))]


def test_run_slots_go_by_priority_then_order():
    slots = characterise.Slots(1)
    slots.acquire(0)
    granted = []

    def ask(priority, name):
        slots.acquire(priority)
        granted.append(name)
        slots.release()

    waiting = [threading.Thread(target=ask, args=args)
               for args in ((2, "thresholds"), (1, "aperture"), (0, "chain"), (1, "aperture again"))]
    for thread in waiting:
        thread.start()
        time.sleep(0.05)
    slots.release()
    for thread in waiting:
        thread.join(5)
    assert granted == ["chain", "aperture", "aperture again", "thresholds"]
    with pytest.raises(ValueError):
        characterise.Slots(0)
