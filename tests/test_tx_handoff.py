import importlib.util
from pathlib import Path

import numpy as np
import pytest

from eldwell import tx

VDD = 0.7
STEP = 0.5e-12

spec = importlib.util.spec_from_file_location(
    "tx_handoff", Path(__file__).resolve().parent.parent / "benches" / "tx_handoff.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_deck_places_every_serialiser_on_its_own_tap_and_driver_input():
    deck, saved, flops = bench.handoff_deck("* header", "* cells", VDD, 6.65e-9)
    lines = deck.splitlines()
    serialisers = [line.split() for line in lines if line.startswith("xser_")]
    assert [s[0] for s in serialisers] == [f"xser_{name}" for name in bench.SERIALISERS]
    assert len(serialisers) == tx.SERIALISERS == 9
    for j, (name, line) in enumerate(zip(bench.SERIALISERS, serialisers)):
        assert line[1:5] == [f"d_{name}_{i}" for i in range(4)]
        assert line[5:9] == tx.PHASES and line[9:18] == tx.controls(j)
        assert line[18] == f"q_{name}"

    # no stand-in gates: every tap carries a placed serialiser
    decoder = next(line.split() for line in lines if line.startswith("xphases"))
    assert decoder[5:-3] == [net for j in range(9) for net in tx.controls(j)]
    assert not [line for line in lines if line.startswith(("Nnopen", "Npshut", "Nnidle"))]

    driver = next(line.split() for line in lines if line.startswith("xdriver"))
    assert driver[1:10] == [f"q_{name}" for name in ["m1", "m2", "m3", "p1", "p2", "p3", "q1", "q2", "q3"]]
    assert len(driver) == 1 + 9 + 10 + 3 + 1 and driver[-1] == "sst_driver"
    assert len(flops) == len(set(flops)) == 36
    assert all(f"v(q_{name})" in saved for name in bench.SERIALISERS)


def ramp_train(t, intervals, ramp=10e-12):
    """0 to VDD pulses over the given (start, end) intervals, linear edges centred on each time."""
    v = np.zeros_like(t)
    for start, end in intervals:
        v = np.maximum(v, np.clip(np.minimum((t - start) / ramp + 0.5, (end - t) / ramp + 0.5), 0, 1))
    return VDD * v


def clean_waves(early=None):
    """Waves of a clean handoff run; early maps a serialiser index to how much sooner its windows open."""
    stop = tx.T0 + (bench.WORDS + 0.5) * tx.CK_PERIOD
    t = np.arange(0, stop, STEP)
    w = {"time": t}
    periods = range(-1, bench.WORDS + 2)
    w["v(ck0)"] = ramp_train(t, [(tx.T0 + n * tx.CK_PERIOD, tx.T0 + (n + 0.5) * tx.CK_PERIOD) for n in periods])
    w["v(ck180)"] = VDD - w["v(ck0)"]
    toggle = [(tx.T0 + n * tx.CK_PERIOD + 40e-12, tx.T0 + (n + 1) * tx.CK_PERIOD + 40e-12) for n in periods[1::2]]
    for j, name in enumerate(bench.SERIALISERS):
        for i in range(4):
            w[f"v(d_{name}_{i})"] = ramp_train(t, toggle)
        bits, opens = tx.expected_symbols(tx.toggling_words(bench.PATTERNS[bench.PATTERN[name]], bench.WORDS))
        q = np.full(t.shape, VDD * bits[0])
        for k in range(1, len(bits)):
            q += VDD * (bits[k] - bits[k - 1]) * 0.5 * (1 + np.tanh((t - opens[k] - 50e-12) / 5e-12))
        w[f"v(q_{name})"] = q
        lead = (early or {}).get(j, 0.0)
        nets = tx.controls(j)
        for i in range(4):
            starts = [tx.T0 + n * tx.CK_PERIOD + tx.WINDOW[i] - 500e-12 + 30e-12 - lead for n in periods]
            opens_i = ramp_train(t, [(s, s - 30e-12 + lead + tx.UI) for s in starts])
            w[f"v({nets[i]})"] = opens_i
            w[f"v({nets[4 + i]})"] = VDD - opens_i
    return w, [f"d_{name}_{i}" for name in bench.SERIALISERS for i in range(4)]


def test_clean_run_counts_every_serialiser():
    w, flops = clean_waves()
    figures = bench.measure(w, VDD, flops, (0.15, 0.15))
    assert figures["handoff_errors"] == 0
    assert figures["symbols_checked"] == 9 * 47
    assert figures["q_delay_min_ps"] == pytest.approx(50, abs=1)
    # windows 30 ps apart at mid-supply, 10 ps edges
    assert figures["window_gap_half_min_ps"] == pytest.approx(30, abs=0.5)
    assert figures["window_gap_min_ps"] > 20
    assert figures["flop_clock_to_output_min_ps"] == pytest.approx(40, abs=1)


def test_a_wrong_symbol_on_any_serialiser_counts():
    for j in (0, 4, 8):
        w, flops = clean_waves()
        name = bench.SERIALISERS[j]
        bits, opens = tx.expected_symbols(tx.toggling_words(bench.PATTERNS[bench.PATTERN[name]], bench.WORDS))
        inside = (w["time"] > opens[20] + 70e-12) & (w["time"] < opens[20] + 160e-12)
        w[f"v(q_{name})"][inside] = VDD * (1 - bits[20])
        figures = bench.measure(w, VDD, flops, (0.15, 0.15))
        assert figures["handoff_errors"] == 1
        assert "q_spread_ps" not in figures


@pytest.mark.parametrize("worst, other", [(2, 6), (6, 2)])
def test_the_shortest_gap_is_found_on_a_middle_tap(worst, other):
    w, flops = clean_waves(early={worst: 25e-12, other: 10e-12})
    figures = bench.measure(w, VDD, flops, (0.15, 0.15))
    assert figures["window_gap_half_min_ps"] == pytest.approx(5, abs=0.5)


def test_a_missing_serialiser_wave_fails():
    w, flops = clean_waves()
    del w["v(q_p2)"]
    with pytest.raises(KeyError):
        bench.measure(w, VDD, flops, (0.15, 0.15))
