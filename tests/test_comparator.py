import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from eldwell import comparator
from eldwell.comparator import MeasureError

SPEC = importlib.util.spec_from_file_location(
    "strongarm_bench", Path(__file__).resolve().parent.parent / "benches" / "strongarm.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

PS = 1e-12
VDD = 0.7


def ramp(t, start, end, low, high):
    """Straight edge from low at start to high at end."""
    return low + (high - low) * np.clip((t - start) / (end - start), 0.0, 1.0)


# clock cycles

def test_clock_cycles_pair_each_rise_with_the_next_fall():
    t = np.arange(0, 1000) * PS
    clock = np.zeros_like(t)
    for rise in (100, 350, 600):
        clock[(t >= rise * PS) & (t < (rise + 120) * PS)] = VDD
    cycles = comparator.clock_cycles(t, clock, VDD, after=50 * PS)
    assert len(cycles) == 3
    rises = [rise for rise, _ in cycles]
    highs = [fall - rise for rise, fall in cycles]
    assert rises == pytest.approx([99.5 * PS, 349.5 * PS, 599.5 * PS], abs=0.01 * PS)
    assert highs == pytest.approx([120 * PS] * 3, abs=0.01 * PS)
    assert len(comparator.clock_cycles(t, clock, VDD, after=200 * PS)) == 2


# settling

def test_settle_time_of_a_rising_and_a_falling_output():
    t = np.arange(0, 300) * PS
    rising = ramp(t, 40 * PS, 60 * PS, 0.0, VDD)
    falling = ramp(t, 40 * PS, 60 * PS, VDD, 0.0)
    assert comparator.settle_time(t, rising, 0.0, 250 * PS, 1, VDD) == pytest.approx(58 * PS)
    assert comparator.settle_time(t, falling, 0.0, 250 * PS, 0, VDD) == pytest.approx(58 * PS)


def test_settle_time_of_a_wrong_decision_is_the_window_end():
    t = np.arange(0, 300) * PS
    rising = ramp(t, 40 * PS, 60 * PS, 0.0, VDD)
    assert comparator.settle_time(t, rising, 0.0, 250 * PS, 0, VDD) == pytest.approx(250 * PS)


def test_settle_time_takes_the_last_entry_after_a_glitch():
    t = np.arange(0, 300) * PS
    glitch = ramp(t, 20 * PS, 30 * PS, 0.0, VDD) - ramp(t, 30 * PS, 40 * PS, 0.0, VDD)
    late = glitch + ramp(t, 100 * PS, 110 * PS, 0.0, VDD)
    assert comparator.settle_time(t, late, 0.0, 250 * PS, 1, VDD) == pytest.approx(109 * PS)


def test_settle_time_of_an_unchanged_output_is_the_start():
    t = np.arange(0, 300) * PS
    assert comparator.settle_time(t, np.full_like(t, VDD), 10 * PS, 250 * PS, 1, VDD) == 10 * PS


@pytest.mark.parametrize("expected, start, end", [(2, 0.0, 250 * PS), (1, 200 * PS, 100 * PS),
                                                  (1, 0.0, 400 * PS)])
def test_settle_time_rejects_bad_requests(expected, start, end):
    t = np.arange(0, 300) * PS
    with pytest.raises(MeasureError):
        comparator.settle_time(t, np.zeros_like(t), start, end, expected, VDD)


# first change

def test_first_change_is_the_earlier_output_in_either_order():
    t = np.arange(0, 300) * PS
    early = ramp(t, 30 * PS, 40 * PS, 0.0, VDD)
    late = ramp(t, 50 * PS, 60 * PS, VDD, 0.0)
    assert comparator.first_change(t, [early, late], 0.0, 250 * PS, VDD) == pytest.approx(31 * PS)
    assert comparator.first_change(t, [late, early], 0.0, 250 * PS, VDD) == pytest.approx(31 * PS)
    falling_first = ramp(t, 20 * PS, 30 * PS, VDD, 0.0)
    assert comparator.first_change(t, [early, falling_first], 0.0, 250 * PS, VDD) == pytest.approx(21 * PS)


def test_first_change_without_a_change_is_none():
    t = np.arange(0, 300) * PS
    assert comparator.first_change(t, [np.zeros_like(t)], 0.0, 250 * PS, VDD) is None


# threshold

def test_threshold_brackets_the_flip_in_any_order():
    differences = [-3e-3, 2e-3, -1e-3, 1e-3]
    bits = [0, 1, 0, 1]
    assert comparator.threshold(differences, bits) == pytest.approx((-1e-3, 1e-3))
    assert comparator.threshold(differences[::-1], bits[::-1]) == pytest.approx((-1e-3, 1e-3))
    assert comparator.threshold([1e-3, 2e-3], [0, 0]) == (2e-3, None)
    assert comparator.threshold([1e-3, 2e-3], [1, 1]) == (None, 1e-3)


def test_threshold_with_swapped_polarity_is_not_monotonic():
    with pytest.raises(MeasureError):
        comparator.threshold([-3e-3, 2e-3, -1e-3, 1e-3], [1, 0, 1, 0])


@pytest.mark.parametrize("differences, bits", [([], []), ([1e-3], [0, 1]), ([np.nan], [0]),
                                               ([1e-3], [2]), ([[1e-3]], [[1]])])
def test_threshold_rejects_garbled_input(differences, bits):
    with pytest.raises(MeasureError):
        comparator.threshold(differences, bits)


# aperture

def test_aperture_of_rising_and_falling_steps():
    offsets = [-20 * PS, 40 * PS, 10 * PS, 20 * PS]
    assert comparator.aperture(offsets, [1, 0, 1, 0], rising=True) == pytest.approx((10 * PS, 20 * PS))
    assert comparator.aperture(offsets, [0, 1, 0, 1], rising=False) == pytest.approx((10 * PS, 20 * PS))


def test_aperture_with_the_wrong_step_direction_fails():
    with pytest.raises(MeasureError):
        comparator.aperture([-20 * PS, 40 * PS, 10 * PS, 20 * PS], [1, 0, 1, 0], rising=False)


def test_aperture_rejects_garbled_input():
    with pytest.raises(MeasureError):
        comparator.aperture([10 * PS, np.inf], [1, 0], rising=True)


# trim figures

def ideal_trim(step_up, step_down):
    table = {"+0": 0.0, "-0": 0.0}
    for magnitude in range(1, 128):
        table[f"+{magnitude}"] = magnitude * step_up
        table[f"-{magnitude}"] = -magnitude * step_down
    return table


def test_trim_figures_of_an_ideal_trim():
    trim_range, step = comparator.trim_figures(ideal_trim(0.5e-3, 0.375e-3))
    assert trim_range == pytest.approx(127 * 0.375e-3)
    assert step == pytest.approx(0.5e-3)
    trim_range, step = comparator.trim_figures(ideal_trim(0.375e-3, 0.5e-3))
    assert trim_range == pytest.approx(127 * 0.375e-3)
    assert step == pytest.approx(0.5e-3)


def test_trim_step_finds_a_carry_and_a_gap_between_zeros():
    table = ideal_trim(1e-3, 1e-3)
    table["+64"] = 67.5e-3
    assert comparator.trim_figures(table)[1] == pytest.approx(4.5e-3)
    table = ideal_trim(1e-3, 1e-3)
    table["-0"] = -3e-3
    assert comparator.trim_figures(table)[1] == pytest.approx(3e-3)


def test_trim_step_over_a_subset_of_codes():
    table = {"+0": 0.0, "-0": -0.5e-3, "+1": 2e-3, "+127": 40e-3, "-127": -45e-3, "+126": 39e-3}
    assert comparator.trim_figures(table) == pytest.approx((40e-3, 2e-3))


@pytest.mark.parametrize("table", [
    {"+0": 0.0, "-0": 0.0, "+127": 0.04},
    {"+0": 0.0, "-0": 0.0, "+127": -0.04, "-127": 0.04},
    {"+0": 0.0, "-0": 0.0, "+127": 0.04, "-127": -0.04, "+128": 0.05},
    {"+0": 0.0, "-0": 0.0, "+127": 0.04, "-127": -0.04, "7": 0.01},
    {"+0": 0.0, "-0": 0.0, "+127": float("nan"), "-127": -0.04},
    {"+0": 0.0, "-0": 0.0, "+31": 0.04, "-31": -0.04},
])
def test_trim_figures_reject_missing_and_garbled_codes(table):
    with pytest.raises(MeasureError):
        comparator.trim_figures(table)


# capture budget

def test_capture_budget_of_the_project_reads():
    for corner in ("tt", "ss", "ff"):
        budget = comparator.capture_budget(comparator.Path(__file__).resolve().parent.parent
                                           / "rtl" / "rx_capture.json", corner)
        assert 0 <= budget["tree_min_ps"] <= budget["tree_max_ps"]
        assert budget["flop_hold_ps"] > 0 and budget["flop_setup_ps"] > 0


def test_capture_budget_takes_the_corner(tmp_path):
    path = tmp_path / "rx_capture.json"
    path.write_text(json.dumps({"tree_min_ps": 0, "tree_max_ps": 5,
                                "flop_setup_ps": {"tt": 13, "ss": 21},
                                "flop_hold_ps": {"tt": 15, "ss": 22}}))
    assert comparator.capture_budget(path, "ss")["flop_hold_ps"] == 22
    assert comparator.capture_budget(path, "tt")["flop_setup_ps"] == 13
    with pytest.raises(MeasureError):
        comparator.capture_budget(path, "ff")


@pytest.mark.parametrize("text", [
    "",
    "[1, 2]",
    json.dumps({"tree_min_ps": 10, "tree_max_ps": 20, "flop_setup_ps": {"tt": 15}}),
    json.dumps({"tree_min_ps": 30, "tree_max_ps": 20, "flop_setup_ps": {"tt": 15}, "flop_hold_ps": {"tt": 20}}),
    json.dumps({"tree_min_ps": 10, "tree_max_ps": "20", "flop_setup_ps": {"tt": 15}, "flop_hold_ps": {"tt": 20}}),
    json.dumps({"tree_min_ps": 10, "tree_max_ps": 20, "flop_setup_ps": 15, "flop_hold_ps": 20}),
])
def test_capture_budget_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "rx_capture.json"
    path.write_text(text)
    with pytest.raises(MeasureError):
        comparator.capture_budget(path, "tt")


def test_capture_budget_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        comparator.capture_budget(tmp_path / "none.json", "tt")


def test_threshold_accepts_a_small_overlap_as_its_width():
    differences = [-1e-3, 0.2e-3, 0.1e-3, 1e-3]
    bits = [0, 0, 1, 1]
    assert comparator.threshold(differences, bits, tolerance=0.3e-3) == pytest.approx((0.1e-3, 0.2e-3))
    with pytest.raises(MeasureError):
        comparator.threshold(differences, bits, tolerance=0.05e-3)


# search inputs of the strongarm bench

def gate_areas(phase, cycles):
    t, v = np.array(bench.gate_points(phase, cycles)).T
    pulses = np.flatnonzero((v[:-1] == 0) & (v[1:] > 0))
    areas = [np.trapezoid(v[k:k + 4], t[k:k + 4]) for k in pulses]
    return np.array(areas) / (bench.GATE_RISE + bench.GATE_FLAT), t[pulses + 3]


def test_halving_gates_halve_from_a_quarter_of_the_window():
    cycles = bench.WARM_CYCLES + bench.HALVINGS
    areas, ends = gate_areas("even", cycles)
    assert areas == pytest.approx(2.0 ** -np.arange(2, bench.HALVINGS + 1))
    changes = [bench.source_edge("even", k) - bench.PERIOD / 4
               for k in range(bench.WARM_CYCLES + 1, cycles)]
    assert ends == pytest.approx(np.array(changes) + bench.GATE_RISE)


def test_odd_gates_follow_the_even_ones_by_half_a_period():
    _, even = gate_areas("even", 6)
    _, odd = gate_areas("odd", 6)
    assert odd - even == pytest.approx(np.full(len(even), bench.PERIOD / 2))


@pytest.mark.parametrize("threshold", [-0.029, -0.0123, 0.0, 0.0071, 0.0297])
def test_halving_brackets_a_threshold_anywhere_in_the_window(threshold):
    areas, _ = gate_areas("even", bench.WARM_CYCLES + bench.HALVINGS)
    width, level, differences, bits = 0.06, 0.0, [], []
    for k in range(bench.HALVINGS):
        differences.append(level)
        bits.append(int(level > threshold))
        if k < len(areas):
            level -= width * areas[k] * (1 if bits[-1] else -1)
    below, above = comparator.threshold(differences, bits)
    assert below <= threshold < above
    assert above - below <= width / 2 ** (bench.HALVINGS - 1)
    assert above - below < bench.RESOLUTION


def test_staircase_puts_the_ends_first_and_repeats_the_first_level():
    assert bench.staircase(0.0, 3.0, 4) == pytest.approx([0.0] * bench.WARM_CYCLES + [0.0, 3.0, 1.0, 2.0])
    assert bench.staircase(1.0, 2.0, 2) == pytest.approx([1.0] * bench.WARM_CYCLES + [1.0, 2.0])


def test_halving_search_keeps_the_figures_of_the_staircase_at_ss():
    path = Path(__file__).parent / "cases" / "comparator" / "ss_search.csv"
    lines = [line.split(",") for line in path.read_text().splitlines() if not line.startswith("#")][1:]
    assert len(lines) == 15
    for figure, staircase, halving, bound in lines:
        assert abs(float(halving) - float(staircase)) <= float(bound), figure


# settle inputs of the strongarm bench

def test_overdrives_in_the_band_need_no_correction():
    overdrives = [-1.5e-3, 2.29e-3, -2.0e-3, 1.41e-3]
    assert bench.overdrive_corrections(overdrives, [-1, 1, -1, 1]) is None


def test_drifting_overdrives_are_corrected_cycle_by_cycle():
    # a tap that settles under kickback: the miss drifts by 0.57 mV on one side
    overdrives = [-2.33e-3, 2.1e-3, -1.90e-3, 2.0e-3, -1.76e-3, 1.9e-3]
    signs = [-1, 1, -1, 1, -1, 1]
    change = bench.overdrive_corrections(overdrives, signs)
    assert change == pytest.approx([0.33e-3, -0.1e-3, -0.1e-3, 0.0, -0.24e-3, 0.1e-3], abs=1e-9)
    corrected = np.array(overdrives) + np.array(change)
    assert corrected == pytest.approx([-2e-3, 2e-3] * 3)


def test_overdrive_on_the_wrong_side_is_a_miss():
    change = bench.overdrive_corrections([2.0e-3, 2.0e-3], [-1, 1])
    assert change == pytest.approx([-4e-3, 0.0])


@pytest.mark.parametrize("overdrives, signs", [([], []), ([1e-3], [1, -1]), ([np.nan], [1]), ([1e-3], [0])])
def test_overdrive_corrections_reject_garbled_input(overdrives, signs):
    with pytest.raises(bench.BenchError):
        bench.overdrive_corrections(overdrives, signs)


def test_cold_header_moves_the_temperature_alone():
    header = "* ss\n.include 7nm_SS.pm\n.temp 100\n.param vdd=0.665\n.param cfactor=1.2\n"
    cold = bench.cold_header(header)
    assert cold == header.replace(".temp 100", ".temp 0")
    assert bench.cold_header(header, 25.0).splitlines()[2] == ".temp 25"


@pytest.mark.parametrize("header", ["* ss\n.param vdd=0.665\n", ".temp 100\n.temp 0\n", ".temperature 100\n"])
def test_cold_header_needs_exactly_one_temperature(header):
    with pytest.raises(bench.BenchError):
        bench.cold_header(header)


# search windows of the strongarm bench

def test_window_moves_under_or_over_and_grows():
    assert bench.beyond((1e-3, 3e-3), True, 2) == pytest.approx((-3e-3, 1e-3))
    assert bench.beyond((1e-3, 3e-3), False, 2) == pytest.approx((3e-3, 7e-3))
    assert bench.beyond((-10e-12, 20e-12), True, 1) == pytest.approx((-40e-12, -10e-12))
    with pytest.raises(bench.BenchError):
        bench.beyond((2e-3, 2e-3), True, 2)


class Sketch(bench.Bench):
    """A bench whose comparators decide ideally at a given threshold, with no simulator."""

    def __init__(self, thresholds):
        self.limits, self.runs = thresholds, 0

    def simulate(self, name, comparators, cycles, saved=()):
        self.runs += 1
        return comparators, VDD, None

    def readings(self, result, vdd, clocks, dut):
        out, level = [], None
        for k, value in enumerate(dut.inputs):
            if dut.halving is not None:
                centre, width = dut.halving
                level = centre if level is None else level
                value = level
            decision = int(value > self.limits[dut.name])
            if dut.halving is not None and k >= bench.WARM_CYCLES:
                level -= width * 2.0 ** -(k - bench.WARM_CYCLES + 2) * (1 if decision else -1)
            out.append(dict(difference=value, bit=decision, shift=0.0))
        return out


@pytest.mark.parametrize("threshold", [-0.0215, 0.0187])
def test_threshold_search_follows_a_threshold_outside_its_window(threshold):
    sketch = Sketch({"case": threshold})
    found = sketch.thresholds([("case", 6, "even", "+127")], {"case": (-4e-3, 4e-3)})
    centre, width, _ = found["case"]
    assert abs(centre - threshold) <= width / 2 + 1e-9
    assert width <= bench.RESOLUTION
