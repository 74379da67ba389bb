import csv
from pathlib import Path

import numpy as np
import pytest

from eldwell import tx
from eldwell.waves import WaveError

UI = 125e-12
STEP = 0.1e-12


def pad_wave(levels, first, delay, shifts=None, rise=8e-12):
    """Smooth stepped waveform: level k from first + k UI + delay (+ shifts[k]), tanh edges."""
    t = np.arange(0, first + (len(levels) + 2) * UI, STEP)
    v = np.full(t.shape, float(levels[0]))
    for k in range(1, len(levels)):
        centre = first + k * UI + delay + (shifts or {}).get(k, 0.0)
        v += (levels[k] - levels[k - 1]) * 0.5 * (1 + np.tanh((t - centre) / rise))
    return t, v


def test_prbs7_period_and_balance():
    bits = tx.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert bits[:8] == [0, 0, 0, 0, 0, 0, 1, 0]
    with pytest.raises(ValueError):
        tx.prbs7(4, state=0)


def test_gray_symbols():
    assert tx.gray_symbols([0, 0, 0, 1, 1, 1, 1, 0]) == [0, 1, 2, 3]
    with pytest.raises(ValueError):
        tx.gray_symbols([0, 1, 1])
    with pytest.raises(ValueError):
        tx.gray_symbols([0, 2])


def test_slices_and_ideal_levels():
    assert tx.slices_up([0, 3, 0, 1]) == [None, 15, 0, 4 + 3 - 0]
    assert tx.slices_up([0, 3], fir=False) == [0, 15]
    levels = tx.ideal_levels([0, 3, 0], 0.3)
    assert levels[1] == pytest.approx(0.3) and levels[2] == pytest.approx(0.0)
    with pytest.raises(WaveError):
        tx.slices_up([0, 4])
    with pytest.raises(WaveError):
        tx.ideal_levels([0, 1], float("nan"))
    with pytest.raises(ValueError):
        tx.slices_up([0, 1], fir=3)


def test_slices_with_two_post_cursors():
    # 900 ohm groups on the previous symbol, 4.5 kohm groups on the one before
    up = tx.slices_up([0, 3, 0, 1], fir=2)
    assert up[:2] == [None, None]
    assert up[2] == pytest.approx(0 + 5 * 0 / 6 + 3 / 6)
    assert up[3] == pytest.approx(4 + 5 * 3 / 6 + 0 / 6)
    assert tx.slices_up([3, 3, 3], fir=2)[2] == pytest.approx(12)
    assert tx.slices_up([0, 0, 0], fir=2)[2] == pytest.approx(3)
    levels = tx.ideal_levels([0, 3, 0, 1], 0.3, fir=2)
    assert levels[3] == pytest.approx(0.3 * 6.5 / 15)


def test_serialiser_lines_order_and_fir():
    lines = tx.serialiser_lines([1, 2, 3, 0], fir=True, idle=1)
    assert lines[0] == "0" * 12 + "1" * 24
    assert all(len(line) == 4 * tx.SERIALISERS == 36 for line in lines)
    line = lines[1]

    def bit(slice_, symbol):
        return int(line[4 * slice_ + tx.WINDOW_ORDER[symbol]])

    # main thermometer of each symbol
    assert [bit(0, k) for k in range(4)] == [1, 1, 1, 0]
    assert [bit(1, k) for k in range(4)] == [0, 1, 1, 0]
    assert [bit(2, k) for k in range(4)] == [0, 0, 1, 0]
    # p and q slices at fir 1: inverted thermometer of the symbol before (0, then 1, 2, 3)
    for first in (3, 6):
        assert [bit(first, k) for k in range(4)] == [1, 0, 0, 0]
        assert [bit(first + 1, k) for k in range(4)] == [1, 1, 0, 0]
        assert [bit(first + 2, k) for k in range(4)] == [1, 1, 1, 0]
    with pytest.raises(ValueError):
        tx.serialiser_lines([1, 2, 3])
    with pytest.raises(ValueError):
        tx.serialiser_lines([1, 2, 3, 0], fir=3)


def test_serialiser_lines_second_post_cursor():
    lines = tx.serialiser_lines([1, 2, 3, 0, 2, 1, 0, 3], fir=2, idle=1)
    symbols = [1, 2, 3, 0, 2, 1, 0, 3]

    def bit(slice_, k):
        return int(lines[1 + k // 4][4 * slice_ + tx.WINDOW_ORDER[k % 4]])

    for k, a in enumerate(symbols):
        previous = symbols[k - 1] if k >= 1 else 0
        before = symbols[k - 2] if k >= 2 else 0
        assert [bit(s, k) for s in range(3)] == [int(a >= 1), int(a >= 2), int(a >= 3)]
        assert [bit(3 + s, k) for s in range(3)] == [int(previous < 1), int(previous < 2), int(previous < 3)]
        assert [bit(6 + s, k) for s in range(3)] == [int(before < 1), int(before < 2), int(before < 3)]
    # symbol 2 (level 3) after 2 after 1: p and q differ
    assert [bit(3 + s, 2) for s in range(3)] == [0, 0, 1]
    assert [bit(6 + s, 2) for s in range(3)] == [0, 1, 1]
    off = tx.serialiser_lines([1, 2, 3, 0], fir=0, idle=1)[1]
    assert off[12:24] == off[:12] and off[24:] == off[:12]


def transitions_of(levels, first, k_from=1):
    moves = [k for k in range(k_from, len(levels)) if levels[k] != levels[k - 1]]
    edges = first + UI * np.array(moves)
    return moves, edges, [levels[k - 1] for k in moves], [levels[k] for k in moves]


def test_crossing_spread_known_shift():
    levels = [0.0, 0.1, 0.3, 0.2, 0.0, 0.3, 0.1, 0.2, 0.3, 0.0]
    first, delay = 200e-12, 60e-12
    t, v = pad_wave(levels, first, delay, {3: 4e-12})
    moves, edges, starts, ends = transitions_of(levels, first)
    found_delay, spread, offsets = tx.crossing_spread(t, v, edges, starts, ends, UI)
    assert found_delay == pytest.approx(delay, abs=0.2e-12)
    assert spread == pytest.approx(4e-12, abs=0.2e-12)
    assert len(offsets) == len(moves)


def test_crossing_spread_either_order_of_early_and_late():
    levels = [0.0, 0.3, 0.0, 0.3, 0.0, 0.3, 0.0]
    first = 200e-12
    late_first = pad_wave(levels, first, 50e-12, {1: 6e-12, 5: -2e-12})
    late_last = pad_wave(levels, first, 50e-12, {1: -2e-12, 5: 6e-12})
    _, edges, starts, ends = transitions_of(levels, first)
    a = tx.crossing_spread(*late_first, edges, starts, ends, UI)[1]
    b = tx.crossing_spread(*late_last, edges, starts, ends, UI)[1]
    assert a == pytest.approx(8e-12, abs=0.2e-12)
    assert b == pytest.approx(8e-12, abs=0.2e-12)


def test_crossing_measured_at_each_transitions_own_midpoint():
    # a small step high up crosses its own midpoint, not the middle of the swing
    levels = [0.0, 0.3, 0.2, 0.3, 0.0]
    first = 200e-12
    t, v = pad_wave(levels, first, 40e-12)
    _, edges, starts, ends = transitions_of(levels, first)
    _, spread, _ = tx.crossing_spread(t, v, edges, starts, ends, UI)
    assert spread < 0.2e-12


def test_recrossing_widens_the_spread():
    levels = [0.0, 0.3, 0.0, 0.3]
    first = 200e-12
    t, v = pad_wave(levels, first, 40e-12)
    # a dip back through the midpoint 15 ps after the second rising edge
    centre = first + 3 * UI + 40e-12 + 15e-12
    v = v - 0.25 * np.exp(-(((t - centre) / 3e-12) ** 2))
    _, edges, starts, ends = transitions_of(levels, first)
    _, spread, _ = tx.crossing_spread(t, v, edges, starts, ends, UI)
    assert spread > 12e-12


def test_crossing_fails_without_a_crossing_or_inputs():
    levels = [0.0, 0.3, 0.0]
    first = 200e-12
    t, v = pad_wave(levels, first, 40e-12)
    _, edges, starts, ends = transitions_of(levels, first)
    # the levels given swapped: no crossing in the stated direction
    with pytest.raises(WaveError):
        tx.crossing_spread(t, v, edges, ends, starts, UI)
    with pytest.raises(WaveError):
        tx.crossing_spread(t, v, [], [], [], UI)
    with pytest.raises(WaveError):
        tx.crossing_spread(t, v, edges + 10e-9, starts, ends, UI)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(WaveError):
        tx.crossing_spread(t, bad, edges, starts, ends, UI)


def test_level_errors_sign_and_sample_time():
    levels = [0.0, 0.1, 0.2, 0.3]
    first, delay = 200e-12, 50e-12
    t, v = pad_wave(levels, first, delay)
    edges = first + UI * np.arange(1, 4)
    ideal = np.array([0.1, 0.2, 0.3]) - np.array([0.0, 0.005, -0.002])
    errors = tx.level_errors(t, v, edges, ideal, delay, UI)
    assert errors == pytest.approx([0.0, 0.005, -0.002], abs=1e-5)
    # sampled at the edge itself, the error is half a step
    early = tx.level_errors(t, v, edges, [0.1, 0.2, 0.3], delay - 0.5 * UI, UI)
    assert early == pytest.approx([-0.05, -0.05, -0.05], abs=1e-3)
    with pytest.raises(WaveError):
        tx.level_errors(t, v, edges, [0.1, 0.2], delay, UI)


def test_symbol_errors_counts_a_flipped_symbol():
    bits = [0, 1, 1, 0, 1, 0, 0, 1]
    first, delay = 200e-12, 30e-12
    t, v = pad_wave([0.7 * b for b in bits], first, delay)
    edges = first + UI * np.arange(len(bits))
    assert tx.symbol_errors(t, v, edges, bits, delay, 0.35)[0] == 0
    wrong = list(bits)
    wrong[5] = 1 - wrong[5]
    errors, margin = tx.symbol_errors(t, v, edges, wrong, delay, 0.35)
    assert errors == 1
    assert 0.3 < margin < 0.36
    with pytest.raises(WaveError):
        tx.symbol_errors(t, v, edges, [2] * len(bits), delay, 0.35)
    with pytest.raises(WaveError):
        tx.symbol_errors(t, v, edges[:-1], bits, delay, 0.35)


def test_toggling_words_change_every_input():
    words = tx.toggling_words((1, 0, 1, 0), 3)
    assert words == [(0, 0, 0, 0), (1, 0, 1, 0), (0, 1, 0, 1), (1, 0, 1, 0)]
    with pytest.raises(ValueError):
        tx.toggling_words((1, 0, 1), 3)


def test_expected_symbols_window_order_and_times():
    bits, opens = tx.expected_symbols([(0, 0, 0, 0), (1, 1, 0, 0), (0, 0, 1, 1)])
    # d2 d3 d0 d1 of each word
    assert bits == [0, 0, 1, 1, 1, 1, 0, 0]
    assert opens[0] == pytest.approx(tx.T0 + 250e-12)
    assert np.diff(opens) == pytest.approx([tx.UI] * 7)


def test_idle_level_after_the_phases_stop():
    t = np.linspace(0, 4e-9, 4001)
    phase = np.where(t < 1e-9, 0.7 * (np.sin(2 * np.pi * 2e9 * t) > 0), 0.0)
    low = np.where(t < 0.8e-9, 0.7, 0.02)
    high = np.where(t < 0.8e-9, 0.0, 0.05)
    assert tx.idle_level(t, [low, high], [phase], 0.7) == pytest.approx(0.05)
    assert tx.idle_level(t, [high, low], [phase], 0.7) == pytest.approx(0.05)
    # a level that sags to -60 mV counts by its size
    assert tx.idle_level(t, [low, -2 * high], [phase], 0.7) == pytest.approx(0.1)
    with pytest.raises(WaveError):
        tx.idle_level(t, [low], [np.full(t.shape, 0.7)], 0.7)
    with pytest.raises(WaveError):
        tx.idle_level(t, [low], [np.zeros(t.shape)], 0.7)


def test_median_delay_skips_a_missing_crossing():
    bits = [0, 1, 0, 1, 0, 1, 0]
    first = 200e-12
    t, v = pad_wave([0.7 * b for b in bits], first, 30e-12, {2: 6e-12, 4: 1e-12})
    moves, edges, starts, ends = transitions_of([0.7 * b for b in bits], first)
    assert tx.median_delay(t, v, edges, starts, ends) == pytest.approx(30e-12, abs=0.2e-12)
    # one transition that never happens is skipped, not fatal
    flat = v.copy()
    flat[t > first + 5.5 * UI] = 0.0
    assert tx.median_delay(t, flat, edges, starts, ends) == pytest.approx(30e-12, abs=0.6e-12)
    with pytest.raises(WaveError):
        tx.median_delay(t, np.zeros_like(v), edges, starts, ends)


# the shortened driver bench against the one it replaced

def test_shorter_driver_run_gives_the_old_figures_at_ss():
    with open(Path(__file__).resolve().parent / "cases" / "bench_cost" / "driver_ss.csv") as table:
        rows = list(csv.DictReader(table))
    assert {row["figure"] for row in rows} >= {"crossing_spread_ps", "level_error_mv", "clock_to_pad_ps"}
    for row in rows:
        assert abs(float(row["new"]) - float(row["old"])) <= float(row["bound"]), row["figure"]


def window_waves(gap, overlap_window=None):
    """open and shut of four 125 ps windows with tanh edges, each shutting gap before the next opens."""
    t = np.arange(0, 2e-9, STEP)
    opens, shuts = [], []
    for i in range(4):
        v = np.zeros(t.shape)
        for k in range(4):
            start = 200e-12 + (4 * k + i) * UI
            shift = -gap if (i + 1) % 4 != overlap_window else gap
            v += 0.5 * (np.tanh((t - start) / 3e-12) - np.tanh((t - start - UI - shift) / 3e-12))
        opens.append(0.7 * v)
        shuts.append(0.7 * (1 - v))
    return t, opens, shuts


def test_window_gaps_read_each_change():
    t, opens, shuts = window_waves(2e-12)
    gaps = tx.window_gaps(t, opens, shuts, 0.7)
    assert len(gaps) >= 8
    assert np.allclose(gaps, 2e-12, atol=0.05e-12)


def test_window_gaps_show_an_overlap_and_refuse_missing_waves():
    t, opens, shuts = window_waves(2e-12, overlap_window=2)
    gaps = tx.window_gaps(t, opens, shuts, 0.7)
    assert gaps.min() == pytest.approx(-2e-12, abs=0.05e-12)
    with pytest.raises(WaveError):
        tx.window_gaps(t, opens[:3], shuts, 0.7)


def ramp_windows(gap, ramp=10e-12, vdd=0.7, late=None):
    """open and shut of four 125 ps windows with linear edges, each opening gap after the last shuts at mid-supply.

    late maps a window to an extra delay of its shutting edge.
    """
    t = np.arange(0, 2e-9, STEP)
    opens, shuts = [], []
    for i in range(4):
        v = np.zeros(t.shape)
        for k in range(3):
            rise = 200e-12 + (4 * k + i) * UI + gap / 2
            fall = rise + UI - gap + (late or {}).get(i, 0.0)
            v += np.clip((t - rise) / ramp + 0.5, 0, 1) - np.clip((t - fall) / ramp + 0.5, 0, 1)
        opens.append(vdd * v)
        shuts.append(vdd * (1 - v))
    return t, opens, shuts


def test_conduction_gaps_known_answer_on_each_pair():
    # gap 8 ps at mid-supply, 10 ps edges: each threshold moves a crossing by (0.5 - vt / vdd) * 10 ps
    t, opens, shuts = ramp_windows(8e-12)
    gaps = tx.conduction_gaps(t, opens, shuts, 0.7, 0.14, 0.21)
    expected = {("n", "n"): 2e-12, ("n", "p"): 3e-12, ("p", "n"): 3e-12, ("p", "p"): 4e-12}
    for pair, value in expected.items():
        assert len(gaps[pair]) >= 8
        assert np.allclose(gaps[pair], value, atol=0.05e-12), pair


def test_conduction_gaps_thresholds_not_swapped():
    t, opens, shuts = ramp_windows(8e-12)
    gaps = tx.conduction_gaps(t, opens, shuts, 0.7, 0.21, 0.14)
    assert gaps[("n", "n")].min() == pytest.approx(4e-12, abs=0.05e-12)
    assert gaps[("p", "p")].min() == pytest.approx(2e-12, abs=0.05e-12)


def test_conduction_gaps_late_shut_is_an_overlap_in_either_window():
    for window in (0, 2):
        t, opens, shuts = ramp_windows(8e-12, late={window: 5e-12})
        gaps = tx.conduction_gaps(t, opens, shuts, 0.7, 0.14, 0.21)
        assert gaps[("n", "n")].min() == pytest.approx(-3e-12, abs=0.05e-12)
        assert gaps[("n", "n")].max() == pytest.approx(2e-12, abs=0.05e-12)


def test_conduction_gaps_refuse_missing_waves_and_thresholds():
    t, opens, shuts = ramp_windows(8e-12)
    with pytest.raises(WaveError):
        tx.conduction_gaps(t, opens[:3], shuts, 0.7, 0.14, 0.21)
    with pytest.raises(WaveError):
        tx.conduction_gaps(t, opens, shuts, 0.7, 0.0, 0.21)
    with pytest.raises(WaveError):
        tx.conduction_gaps(t, opens, shuts, 0.7, 0.14, float("nan"))
    flat = [np.zeros(t.shape)] * 4
    with pytest.raises(WaveError):
        tx.conduction_gaps(t, flat, shuts, 0.7, 0.14, 0.21)


def sweep_current(gate, threshold, drain=0.05, fall=True):
    """Linear-region drain current of unit transconductance from threshold, falling off 0.15 V above it."""
    drive = 0.01 * np.log1p(np.exp((gate - threshold - drain / 2) / 0.01))
    if fall:
        drive = drive - 0.5 * np.maximum(drive - 0.15, 0) ** 2
    return 1e-4 * drain * drive


def test_linear_threshold_known_answer_and_order():
    gate = np.arange(0, 0.7, 0.002)
    for threshold in (0.15, 0.3):
        found = tx.linear_threshold(gate, sweep_current(gate, threshold), 0.05)
        assert found == pytest.approx(threshold, abs=0.002)
        # a PMOS sweep comes in falling gate drive
        assert tx.linear_threshold(gate[::-1], sweep_current(gate, threshold)[::-1], 0.05) == pytest.approx(found)


def test_linear_threshold_refuses_bad_sweeps():
    gate = np.arange(0, 0.7, 0.002)
    current = sweep_current(gate, 0.15)
    with pytest.raises(WaveError):
        tx.linear_threshold(gate[:-1], current, 0.05)
    with pytest.raises(WaveError):
        tx.linear_threshold(gate, current, 0.0)
    with pytest.raises(WaveError):
        tx.linear_threshold(gate, np.full(gate.shape, np.nan), 0.05)
    # square law all the way, so the transconductance peaks at the end of the sweep
    with pytest.raises(WaveError):
        tx.linear_threshold(gate, sweep_current(gate, 0.15, fall=False) ** 2, 0.05)


def test_window_decode_taps_and_nets():
    lines = tx.window_decode("vdd", 2, taps=(0, 8))
    decoder = lines[0].split()
    assert decoder[1:5] == tx.PHASES and decoder[-1] == "tx_phases"
    nets = decoder[5:-3]
    assert len(nets) == 9 * tx.SERIALISERS == 81
    assert nets[:9] == tx.CONTROLS and nets[72:] == tx.controls(1)
    assert len(lines) == 1 + 9 * 7
    assert tx.window_decode("vdd", 1)[0].split()[5 + 72:5 + 81] == tx.CONTROLS
    every = tx.window_decode("vdd", 9, taps=range(9))
    assert len(every) == 1 and every[0].split()[5 + 36:5 + 45] == tx.controls(4)
    with pytest.raises(ValueError):
        tx.window_decode("vdd", 2, taps=(3, 3))
    with pytest.raises(ValueError):
        tx.window_decode("vdd", 1, taps=(9,))
    with pytest.raises(ValueError):
        tx.controls(9)


def test_decoder_ports_match_the_serialiser_count():
    text = (Path(__file__).resolve().parent.parent / "circuits" / "tx_phases.sp").read_text()
    lines = text.splitlines()
    start = next(k for k, line in enumerate(lines) if line.startswith(".subckt tx_phases"))
    ports = lines[start].split()[2:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        ports += line[1:].split()
    assert len(ports) == 4 + 9 * tx.SERIALISERS + 2
    assert ports[4:13] == [f"{name}_1" for name in tx.CONTROLS]
    assert ports[-11:-2] == [f"{name}_{tx.SERIALISERS}" for name in tx.CONTROLS]
    assert len(tx.window_decode("vdd", 1)[0].split()) == 1 + len(ports) + 1
