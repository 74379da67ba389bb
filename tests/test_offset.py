"""Offset search, residual offsets and their figures, with behavioural comparators of known threshold."""

import csv
import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

from eldwell import offset, spice
from eldwell.offset import OffsetError, Phase, Search
from model import sampler
from model.lane import CONTROLS, LaneError

SPEC = importlib.util.spec_from_file_location(
    "offset_bench", Path(__file__).resolve().parent.parent / "benches" / "offset.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 0.7
TAPS = [0.080 + 0.028 * k for k in range(7)]
# thresholds less taps of the behavioural comparators, and their trim step
OFFSETS = {"even": [3.1e-3, -7.4e-3, 12.9e-3, -0.6e-3, 21.3e-3, -18.2e-3, 5.5e-3],
           "odd": [-2.2e-3, 8.8e-3, -11.7e-3, 0.4e-3, -25.9e-3, 16.6e-3, -4.1e-3]}
STEP = 0.375e-3


def behavioural_deck(phases, offsets=OFFSETS, step=STEP):
    """The search's sources and control around comparators that decide at once:
    q is high while the input lies above tap + offset + step * trim."""
    search, stop, inputs, trims = offset.control(phases, VDD)
    sources, bits = offset.source_lines(inputs, trims, VDD)
    lines = ["behavioural comparators", ".param cfactor=1", sources, bits]
    for s, side in enumerate(offset.SIDES):
        for k in range(7):
            c = offset.name(side, k)
            magnitude = " + ".join(f"{2 ** b}*v(t{c}_{b})" for b in range(7))
            trim = f"(v(t{c}_7) > {VDD / 2} ? 1 : -1) * ({magnitude}) / {VDD}"
            threshold = f"{TAPS[k] + offsets[side][k]} + {step} * {trim}"
            lines += [f"Bq{c} q{c} 0 V = v(in{c}) > {threshold} ? {VDD} : 0",
                      f"Rq{c} q{c} 0 1k"]
    lines += [f".tran 1p {stop * 1e12 + 1:.0f}p 0 10p", ".control", search, ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def search(phases, folder, **kwargs):
    deck, stop = behavioural_deck(phases, **kwargs)
    log = offset.run(deck, folder, stops=len(offset.read_times(phases)) - 1)
    return offset.intervals(log, phases, stop)


def test_search_finds_known_offsets_and_trim_shifts(tmp_path):
    codes = {"even": {0: 16, 2: -32, 6: 124}, "odd": {1: -124, 3: 64}}
    phases = [offset.offset_phase(TAPS, 0.064, 9), offset.trim_phase(codes, 8)]
    found = search(phases, tmp_path)

    measured = offset.offsets(offset.thresholds(found[0]), TAPS)
    for side in offset.SIDES:
        assert np.allclose(measured[side], OFFSETS[side], atol=0.13e-3)
    for code, shift in offset.trim_points(found, codes):
        width = np.diff(offset.trim_window(code))[0] / 2 ** 8
        assert shift == pytest.approx(STEP * code, abs=width / 2 + 0.126e-3)
    assert found[1]["even"][1] is None


def test_search_with_trims_finds_the_residual(tmp_path):
    trims = [-8, 20, -36, 0, -56, 48, -16, 4, -24, 32, 0, 68, -44, 12]
    found = search([offset.residual_phase(TAPS, trims, 0.032, 8)], tmp_path)
    residual = offset.offsets(offset.thresholds(found[0]), TAPS)
    for s, side in enumerate(offset.SIDES):
        expected = [OFFSETS[side][k] + STEP * trims[7 * s + k] for k in range(7)]
        assert np.allclose(residual[side], expected, atol=0.126e-3)


def test_threshold_outside_the_range_is_refused(tmp_path):
    shifted = {side: list(values) for side, values in OFFSETS.items()}
    shifted["odd"][4] = -40e-3
    with pytest.raises(OffsetError, match="odd comparator 4"):
        search([offset.residual_phase(TAPS, [0] * 14, 0.032, 6)], tmp_path, offsets=shifted)


def test_first_phase_needs_every_comparator_and_absolute_ranges():
    jobs = {side: [Search(0, 0.1, 0.2)] * 7 for side in offset.SIDES}
    offset.check_phases([Phase(3, jobs)])
    with pytest.raises(OffsetError):
        offset.check_phases([Phase(3, {**jobs, "odd": [None] + [Search(0, 0.1, 0.2)] * 6})])
    with pytest.raises(OffsetError):
        offset.check_phases([Phase(3, {**jobs, "even": [Search(0, 0.1, 0.2, True)] * 7})])
    with pytest.raises(OffsetError):
        offset.check_phases([Phase(3, {**jobs, "even": [Search(0, 0.2, 0.1)] * 7})])
    with pytest.raises(OffsetError):
        offset.check_phases([Phase(3, {**jobs, "even": [Search(128, 0.1, 0.2)] * 7})])
    with pytest.raises(OffsetError):
        offset.check_phases([Phase(0, jobs)])


# reading a search's log

def printed(phases, values, finish):
    lines = []
    for p, phase in enumerate(phases):
        for side in offset.SIDES:
            for k, job in enumerate(phase.jobs[side]):
                c = offset.name(side, k)
                if job is not None and (p, c) in values:
                    low, high = values[(p, c)]
                    lines += [f"lo{p}{c} = {low:.9e}", f"hi{p}{c} = {high:.9e}"]
    if finish is not None:
        lines.append(f"finish = {finish:.6e}")
    return "\n".join(lines)


def one_phase():
    return [offset.offset_phase(TAPS, 0.064, 9)]


def good_values():
    width = 0.128 / 2 ** 9
    return {(0, offset.name(side, k)): (TAPS[k] + 1e-3, TAPS[k] + 1e-3 + width)
            for side in offset.SIDES for k in range(7)}


def test_intervals_read_from_the_log():
    phases = one_phase()
    stop = offset.read_times(phases)[-1][0]
    found = offset.intervals(printed(phases, good_values(), stop + 1e-12), phases, stop)
    assert found[0]["odd"][3][0] == pytest.approx(TAPS[3] + 1e-3)
    levels = offset.thresholds(found[0])
    assert levels["even"][6] == pytest.approx(TAPS[6] + 1e-3 + 0.125e-3)


def test_missing_interval_fails():
    phases = one_phase()
    stop = offset.read_times(phases)[-1][0]
    values = good_values()
    del values[(0, "o5")]
    with pytest.raises(OffsetError, match="odd 5"):
        offset.intervals(printed(phases, values, stop), phases, stop)


def test_garbled_interval_fails():
    phases = one_phase()
    stop = offset.read_times(phases)[-1][0]
    values = good_values()
    low, high = values[(0, "e2")]
    values[(0, "e2")] = (low, high + 0.5e-3)
    with pytest.raises(OffsetError, match="halvings"):
        offset.intervals(printed(phases, values, stop), phases, stop)
    text = printed(phases, good_values(), stop).replace("hi0e1 = ", "hi0e1 = nan")
    with pytest.raises(OffsetError):
        offset.intervals(text, phases, stop)


def test_search_that_stopped_early_fails():
    phases = one_phase()
    stop = offset.read_times(phases)[-1][0]
    with pytest.raises(OffsetError, match="stopped"):
        offset.intervals(printed(phases, good_values(), stop - 100e-12), phases, stop)
    with pytest.raises(OffsetError, match="stopped"):
        offset.intervals(printed(phases, good_values(), None), phases, stop)


def test_log_with_unplanned_interruption_fails():
    good = "1 : condition met: stop when time > 1e-10\nsimulation interrupted\n" + spice.END_MARK
    offset.check_log(good, 0, 1)
    with pytest.raises(OffsetError):
        offset.check_log(good, 0, 2)
    with pytest.raises(OffsetError):
        offset.check_log(good + "\nsimulation interrupted", 0, 1)
    with pytest.raises(OffsetError):
        offset.check_log(good + "\nTimestep too small", 0, 1)
    with pytest.raises(OffsetError):
        offset.check_log(good.replace(spice.END_MARK, ""), 0, 1)
    with pytest.raises(OffsetError):
        offset.check_log(good, 1, 1)


def test_log_judges_singular_matrix_as_the_other_runs_do():
    good = "1 : condition met: stop when time > 1e-10\nsimulation interrupted\n" + spice.END_MARK
    stepped = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node n1\n"
               "Note: Dynamic gmin stepping completed\n")
    offset.check_log(stepped + good, 0, 1)
    with pytest.raises(OffsetError):
        offset.check_log("Warning: singular matrix:  check node n1\n" + good, 0, 1)


# offsets and worst

def test_offset_is_threshold_less_tap_with_its_sign():
    levels = {"even": [t + 2e-3 for t in TAPS], "odd": [t - 3e-3 for t in TAPS]}
    found = offset.offsets(levels, TAPS)
    assert found["even"] == pytest.approx([2e-3] * 7)
    assert found["odd"] == pytest.approx([-3e-3] * 7)


def test_offsets_refuse_missing_thresholds():
    with pytest.raises(OffsetError):
        offset.offsets({"even": TAPS, "odd": TAPS[:6]}, TAPS)
    with pytest.raises(OffsetError):
        offset.offsets({"even": TAPS, "odd": TAPS[:6] + [None]}, TAPS)
    with pytest.raises(OffsetError):
        offset.offsets({"even": TAPS, "odd": TAPS[:6] + [float("nan")]}, TAPS)
    with pytest.raises(OffsetError):
        offset.offsets({"even": TAPS}, TAPS)
    with pytest.raises(OffsetError):
        offset.offsets({"even": TAPS, "odd": TAPS}, TAPS[:6])


def test_worst_keeps_the_sign_in_either_order():
    assert offset.worst({"a": 1e-3, "b": -4e-3, "c": 3e-3}) == ("b", -4e-3)
    assert offset.worst({"c": 3e-3, "b": -4e-3, "a": 1e-3}) == ("b", -4e-3)
    assert offset.worst({"a": -1e-3, "b": 4e-3}) == ("b", 4e-3)
    assert offset.worst({"b": 4e-3, "a": -1e-3}) == ("b", 4e-3)


def test_worst_refuses_missing_values():
    with pytest.raises(OffsetError):
        offset.worst({})
    with pytest.raises(OffsetError):
        offset.worst({"a": 1e-3, "b": None})
    with pytest.raises(OffsetError):
        offset.worst({"a": float("nan"), "b": 1e-3})


# the logic's trims

def write(tmp_path, content):
    path = tmp_path / "trims.json"
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


def test_read_trims(tmp_path):
    result = {"status": 0x25, "trims": list(range(-7, 7)), "finished": 14, "words": 1499}
    assert offset.read_trims(write(tmp_path, result))["trims"][0] == -7


@pytest.mark.parametrize("content", [
    "{not json", "[1, 2]",
    {"status": 0x25, "trims": [0] * 13, "finished": 14},
    {"status": 0x25, "trims": [0] * 13 + [128], "finished": 14},
    {"status": 0x25, "trims": [0] * 14, "finished": 15},
    {"status": 0x25, "trims": [0] * 14},
    {"status": 0x25, "trims": ["x"] * 14, "finished": 14},
])
def test_read_trims_refuses_garbled_results(tmp_path, content):
    with pytest.raises(OffsetError):
        offset.read_trims(write(tmp_path, content))


def test_read_trims_refuses_a_missing_result(tmp_path):
    with pytest.raises(OffsetError):
        offset.read_trims(tmp_path / "none.json")


def linear_comparators(offsets, step=STEP):
    ladder = np.tile(np.asarray(TAPS), (16, 16, 1)).tolist()
    curve = sampler.trim_curve([(c, step * c) for c in (-127, -64, -32, 32, 64, 127)])
    return {"ladder": ladder, "base": 9, "span": 9, "offsets": offsets, "trim_curve": curve}


def controls(**changes):
    values = dict.fromkeys(CONTROLS, 0)
    values.update(base=9, span=9, ck_en=1, cal=1, trim=[0] * 14)
    values.update(changes)
    return values


SLICES = dict.fromkeys(("m1", "m2", "m3", "p1", "p2", "p3", "q1", "q2", "q3"), 0)


def decisions(word):
    """Decision of each comparator in the last even and the last odd symbol of a word."""
    return [(word >> (7 * symbol + j)) & 1 for symbol in (14, 15) for j in range(7)]


def test_lane_answers_calibration_from_offset_and_trim():
    lane = offset.OffsetLane(linear_comparators(OFFSETS), VDD, noise_mv=0.0)
    untrimmed = decisions(lane.word(SLICES, controls()))
    assert untrimmed == [int(v < 0) for side in offset.SIDES for v in OFFSETS[side]]

    # even 2 (+12.9 mV) needs -35 codes of 0.375 mV to cross, odd 4 (-25.9 mV) +70
    trims = [0] * 14
    trims[2], trims[11] = -34, 69
    assert decisions(lane.word(SLICES, controls(trim=trims)))[2] == 0
    assert decisions(lane.word(SLICES, controls(trim=trims)))[11] == 1
    trims[2], trims[11] = -35, 70
    assert decisions(lane.word(SLICES, controls(trim=trims)))[2] == 1
    assert decisions(lane.word(SLICES, controls(trim=trims)))[11] == 0
    assert lane.calibration_words == 5


def test_lane_refuses_other_ladder_codes_in_calibration():
    lane = offset.OffsetLane(linear_comparators(OFFSETS), VDD, noise_mv=0.0)
    lane.word(SLICES, controls(cal=0, base=3))
    with pytest.raises(LaneError):
        lane.word(SLICES, controls(base=3))


def test_lane_zq_replicas_meet_at_mid_range():
    lane = offset.OffsetLane(linear_comparators(OFFSETS), VDD, noise_mv=0.0)
    assert [lane.zq_up(controls(zq_sel=1, zq_pu=c)) for c in (15, 16)] == [0, 1]
    assert [lane.zq_up(controls(zq_sel=2, zq_pd=c)) for c in (15, 16)] == [1, 0]
    assert lane.zq_up(controls(zq_sel=0, zq_trim=0)) == 0
    assert lane.zq_up(controls(zq_sel=0, zq_trim=3)) == 1


def test_offset_state_trims_known_offsets(tmp_path):
    # The state keeps the largest magnitude that leaves the decision as it was
    # at trim 0, so each trim stops short of crossing: 3.1 mV takes -8 (0.1 mV left).
    comparators = linear_comparators(OFFSETS)
    result, outcome = offset.logic_trims(comparators, VDD, 1, tmp_path, noise_mv=0.0)
    assert outcome == {"offset_state_trims_every_comparator": True}
    expected = [int(np.sign(-v)) * int(np.ceil(abs(v) / STEP) - 1)
                for side in offset.SIDES for v in OFFSETS[side]]
    assert result["trims"] == expected
    assert result["finished"] == 14


# the bench's figures

def seed_result(seed, residuals, finished=14, trims=None, status=0x25):
    return {"seed": seed,
            "comparators": {"offsets": {"even": [5e-3] * 7, "odd": [-6e-3] + [1e-3] * 6}},
            "logic": {"finished": finished, "trims": trims or [0] * 14, "status": status},
            "residuals": residuals,
            "model_residuals": {"even": [0.5e-3] * 7, "odd": [0.2e-3] * 7}}


def test_figures_of_two_seeds():
    first = {"even": [1e-3, -2e-3, 0, 0, 0, 0, 0], "odd": [0.5e-3] * 7}
    second = {"even": [0] * 7, "odd": [0, 0, 0, 3e-3, 0, 0, -1e-3]}
    figures = bench.summary([seed_result(1, first), seed_result(2, second, trims=[127] + [0] * 13)])
    assert figures["comparators"] == 28
    assert figures["worst_mv"] == pytest.approx(3.0)
    assert figures["worst_signed_mv"] == pytest.approx(3.0)
    assert figures["worst_seed1_mv"] == pytest.approx(2.0)
    assert figures["worst_seed2_mv"] == pytest.approx(3.0)
    assert figures["untrimmed_worst_mv"] == pytest.approx(6.0)
    assert figures["model_worst_mv"] == pytest.approx(0.5)
    assert figures["trim_at_end"] == 1
    assert figures["offset_state_fails"] == 0


def test_figures_count_only_comparators_the_logic_finished():
    # offset state failed on even 3 at trim 127: the rest were never trimmed
    residuals = {"even": [1e-3, 0, 0, -9e-3, 0, 0, 0], "odd": [20e-3] * 7}
    figures = bench.summary([seed_result(4, residuals, finished=4, trims=[0, 0, 0, -127] + [0] * 10,
                                         status=0x84)])
    assert figures["comparators"] == 4
    assert figures["worst_signed_mv"] == pytest.approx(-9.0)
    assert figures["offset_state_fails"] == 1


def test_figures_need_a_seed():
    with pytest.raises(bench.BenchError):
        bench.summary([])


# the shorter residual search against the bench it replaced

def test_shorter_residual_search_gives_the_old_offsets_at_ss():
    with open(Path(__file__).resolve().parent / "cases" / "bench_cost" / "offset_ss.csv") as table:
        rows = list(csv.DictReader(table))
    assert len(rows) == 112
    for row in rows:
        where = f"seed {row['seed']} {row['side']} {row['comparator']}"
        assert row["old_trim"] == row["new_trim"], where
        assert abs(float(row["new_offset_mv"]) - float(row["old_offset_mv"])) <= 0.3, where
        assert abs(float(row["new_residual_mv"]) - float(row["old_residual_mv"])) <= 0.3, where
