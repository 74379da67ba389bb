"""Aperture step search around behavioural comparators whose tie is known."""

import types

import numpy as np
import pytest

from model import sampler

VDD = 0.7


def square(t, rises, width, edge=4e-12):
    v = np.zeros_like(t)
    for r in rises:
        v += np.clip((t - r) / edge + 0.5, 0, 1) - np.clip((t - r - width) / edge + 0.5, 0, 1)
    return VDD * v


def fake_simulator(monkeypatch, ties, clock_delay=36.5e-12):
    """Each search run decides 1 in every trial whose step comes before the tie
    (ties[side][k], from the source edge), and the trial points of each run are kept."""
    asked = {}
    runs = []

    def deck(run, cells, seed, tap_volts, ladder, trims, inputs, stop, present=None):
        asked["inputs"] = inputs
        return ""

    def read(path):
        t = np.arange(0, sampler.edge("odd", sampler.CYCLES) + 100e-12, 0.5e-12)
        data = {"time": t}
        steps = {}
        for side in sampler.SIDES:
            letter = side[0]
            rises = [sampler.edge(side, j) + clock_delay for j in range(-sampler.WARMUP, sampler.CYCLES)]
            data[f"v(ck_{side})"] = square(t, rises, 120e-12)
            for k in range(sampler.COMPARATORS):
                data[f"v(q{letter}{k})"] = np.zeros_like(t)
                if k not in ties[side]:
                    continue
                points = asked["inputs"][side][k]
                at = [points[1 + 4 * j][0] + 1e-12 - sampler.edge(side, j) for j in range(sampler.CYCLES)]
                steps[(side, k)] = at
                for j, s in enumerate(at):
                    start = rises[j + sampler.WARMUP] + 20e-12
                    inside = (t > start) & (t < start + 235e-12)
                    data[f"v(q{letter}{k})"][inside] = VDD * (s < ties[side][k])
        runs.append(steps)
        return data

    monkeypatch.setattr(sampler, "comparator_deck", deck)
    monkeypatch.setattr(sampler.setup, "run", lambda text, folder, name: "")
    monkeypatch.setattr(sampler.waves, "read_wrdata", read)
    return runs


def search(tmp_path, window=sampler.APERTURE_WINDOW):
    jobs = {side: [("aperture", 0.1, *window, sampler.APERTURE_AMPLITUDE) if k in (1, 5) else ("absent",)
                   for k in range(sampler.COMPARATORS)] for side in sampler.SIDES}
    return sampler.search(types.SimpleNamespace(folder=tmp_path), "", 5, [0.1] * sampler.COMPARATORS,
                          (9, 9), VDD, jobs, "aperture")


# ties read at ff and at ss, the last being seed 5's odd T5
TIES = {"even": {1: 27.6e-12, 5: 45.56e-12}, "odd": {1: 34.1e-12, 5: 57.19e-12}}


def test_search_finds_ties_from_ff_to_ss_within_its_resolution(monkeypatch, tmp_path):
    fake_simulator(monkeypatch, TIES)
    intervals, _, unresolved = search(tmp_path)
    assert unresolved == []
    for side in sampler.SIDES:
        for k, tie in TIES[side].items():
            low, high = intervals[side][k]
            assert high - low == pytest.approx(0.125e-12)
            assert low < tie < high


def test_search_outside_its_window_fails(monkeypatch, tmp_path):
    for tie in (4e-12, 71.95e-12, 90e-12):
        fake_simulator(monkeypatch, {"even": {1: 40e-12, 5: 40e-12}, "odd": {1: 40e-12, 5: tie}})
        with pytest.raises(sampler.SamplerError, match="odd comparator 5"):
            search(tmp_path)


def test_old_window_missed_the_late_tie_at_ss(monkeypatch, tmp_path):
    fake_simulator(monkeypatch, TIES)
    with pytest.raises(sampler.SamplerError, match="odd comparator 5"):
        search(tmp_path, window=(-8e-12, 56e-12))


def test_moved_window_keeps_the_later_trial_points(monkeypatch, tmp_path):
    ties = {"even": {1: 45.56e-12, 5: 50.8e-12}, "odd": {1: 46.06e-12, 5: 48.56e-12}}
    old = fake_simulator(monkeypatch, ties)
    search(tmp_path, window=(-8e-12, 56e-12))
    new = fake_simulator(monkeypatch, ties)
    search(tmp_path)
    for key in old[1]:
        for round_ in (1, 2):
            assert np.allclose(old[round_][key], new[round_][key], rtol=0, atol=1e-16)
        assert not np.allclose(old[0][key], new[0][key], rtol=0, atol=1e-15)
