import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from eldwell import impedance, rtl
from eldwell.impedance import ImpedanceError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "impedance"
ZQ_MODULES = ["pam_core", "reset_sync", "pam_regs", "therm_decode", "train_monitor", "pam_ffe",
              "pam_lms", "word_align", "prbs_check", "pam_train", "prbs_gen", "pam_map"]


# dV/dI

def test_resistor_of_50_ohm_reads_50_ohm():
    current = np.linspace(-2e-3, 5e-3, 8)
    slopes = impedance.slope_impedance(50.0 * current, current)
    assert slopes == pytest.approx([50.0] * 7, rel=1e-9)
    assert impedance.central_impedance(50.0 * current[:7], current[:7]) == pytest.approx(50.0, rel=1e-9)


def test_central_slope_is_taken_at_the_middle_point():
    # V = 50 I + 4000 I^2 has slope 50 + 8000 I, so 58 ohm at 1 mA
    current = np.array([0.9e-3, 1.0e-3, 1.1e-3])
    voltage = 50 * current + 4000 * current ** 2
    assert impedance.central_impedance(voltage, current) == pytest.approx(58.0, rel=1e-9)
    slopes = impedance.slope_impedance(voltage, current)
    assert slopes[0] < 58.0 < slopes[1]


def test_current_out_of_the_port_is_refused():
    current = np.linspace(0, 1e-3, 5)
    with pytest.raises(ImpedanceError):
        impedance.slope_impedance(50 * current, -current)
    with pytest.raises(ImpedanceError):
        impedance.slope_impedance(50 * current[::-1], current[::-1])


@pytest.mark.parametrize("voltage, current", [
    ([0.1], [0.002]),
    ([0.0, 0.1, np.nan], [0.0, 0.002, 0.004]),
    ([0.0, 0.1, 0.2], [0.0, 0.002]),
    ([0.0, 0.1, 0.1], [0.0, 0.002, 0.004]),
    ([[0.0, 0.1]], [[0.0, 0.002]]),
])
def test_garbled_sweeps_fail(voltage, current):
    with pytest.raises(ImpedanceError):
        impedance.slope_impedance(voltage, current)


def test_central_slope_needs_an_odd_count():
    with pytest.raises(ImpedanceError):
        impedance.central_impedance([0.0, 0.05, 0.1, 0.15], [0.0, 1e-3, 2e-3, 3e-3])


# return loss

def pad_phasor(z):
    """Pad voltage for a 1 V source behind 50 ohm into z."""
    return z / (z + 50.0)


def test_matched_load_has_no_reflection_and_sign_is_kept():
    assert impedance.reflection(pad_phasor(np.array([50.0 + 0j]))) == pytest.approx([0.0], abs=1e-12)
    assert impedance.reflection(pad_phasor(np.array([150.0 + 0j]))) == pytest.approx([0.5])
    assert impedance.reflection(pad_phasor(np.array([50 / 3 + 0j]))) == pytest.approx([-0.5])
    assert impedance.reflection(np.array([0.75]), source=2.0) == pytest.approx([-0.25])


def test_resistor_with_capacitor_gives_closed_form_at_the_top():
    frequency = np.linspace(100e6, 4e9, 391)
    omega = 2 * np.pi * frequency
    z = 50.0 / (1 + 1j * omega * 50.0 * 200e-15)
    loss, at = impedance.return_loss(frequency, impedance.reflection(pad_phasor(z)))
    x = 2 * np.pi * 4e9 * 50.0 * 200e-15
    assert loss == pytest.approx(-20 * np.log10(x / np.sqrt(4 + x * x)), abs=1e-9)
    assert loss == pytest.approx(18.08, abs=0.01)
    assert at == pytest.approx(4e9)


def test_worst_return_loss_at_the_bottom_of_the_band():
    # 75 ohm with a shunt inductor is worst at 100 MHz, where the inductor loads it most
    frequency = np.linspace(100e6, 4e9, 391)
    jwl = 1j * 2 * np.pi * frequency * 100e-9
    z = 75.0 * jwl / (75.0 + jwl)
    gamma = (z - 50) / (z + 50)
    loss, at = impedance.return_loss(frequency, impedance.reflection(pad_phasor(z)))
    assert at == pytest.approx(100e6)
    assert loss == pytest.approx(-20 * np.log10(abs(gamma[0])), abs=1e-9)
    assert loss < -20 * np.log10(abs(gamma[-1]))


def test_return_loss_band_and_input_checks():
    frequency = np.linspace(100e6, 4e9, 40)
    gamma = np.full(40, 0.1 + 0j)
    assert impedance.return_loss(frequency, gamma)[0] == pytest.approx(20.0)
    with pytest.raises(ImpedanceError):
        impedance.return_loss(frequency[1:], gamma[1:])
    with pytest.raises(ImpedanceError):
        impedance.return_loss(frequency[:-1], gamma[:-1])
    with pytest.raises(ImpedanceError):
        impedance.return_loss(frequency[::-1], gamma)
    with pytest.raises(ImpedanceError):
        impedance.return_loss(frequency, np.full(40, 1.2 + 0j))
    bad = gamma.copy()
    bad[3] = np.nan
    with pytest.raises(ImpedanceError):
        impedance.return_loss(frequency, bad)
    with pytest.raises(ImpedanceError):
        impedance.reflection(np.array([]))


# worst over states

def test_extremes_in_both_orders():
    assert impedance.extremes({"up": 48.0, "mid": 53.5}) == (("up", 48.0), ("mid", 53.5))
    assert impedance.extremes({"up": 53.5, "mid": 48.0}) == (("mid", 48.0), ("up", 53.5))


@pytest.mark.parametrize("values", [{}, {"a": float("nan")}, {"a": None}, {"a": True}, [50.0]])
def test_extremes_of_garbled_figures_fail(values):
    with pytest.raises(ImpedanceError):
        impedance.extremes(values)


# comparator decisions and trip bracket

def test_bracket_of_a_clean_step_in_either_order():
    assert impedance.bracket([1, 2, 3, 4], [0, 0, 1, 1]) == (2.0, 3.0, 0.0)
    assert impedance.bracket([4, 3, 2, 1], [1, 1, 0, 0]) == (2.0, 3.0, 0.0)


def test_bracket_spans_a_flip_near_the_threshold():
    below, above, overlap = impedance.bracket([1, 2, 3, 4, 5, 6], [0, 0, 1, 0, 1, 1])
    assert (below, above, overlap) == (2.0, 5.0, 1.0)


def test_bracket_without_a_turn_names_the_side():
    assert impedance.bracket([1, 2, 3], [0, 0, 0]) == (3.0, None, 0.0)
    assert impedance.bracket([1, 2, 3], [1, 1, 1]) == (None, 1.0, 0.0)


@pytest.mark.parametrize("levels, decisions", [
    ([], []), ([1, 2], [0]), ([1, 2], [0, 2]), ([1, np.nan], [0, 1]),
])
def test_bracket_of_garbled_input_fails(levels, decisions):
    with pytest.raises(ImpedanceError):
        impedance.bracket(levels, decisions)


def test_decisions_are_read_after_each_rise():
    t = np.linspace(0, 8e-9, 801)
    q = np.where((t > 2.1e-9) & (t < 4.1e-9), 0.7, 0.0)
    assert impedance.decisions(t, q, [0.0, 2e-9, 4e-9], 0.7, 1.8e-9) == [0, 1, 0]
    with pytest.raises(ImpedanceError):
        impedance.decisions(t, q, [7e-9], 0.7, 1.8e-9)


def test_trim_codes_are_sign_and_magnitude():
    assert [impedance.trim_value(c) for c in (0, 1, 31, 32, 33, 63)] == [0, -1, -31, 0, 1, 31]
    for bad in (-1, 64, 1.0, True):
        with pytest.raises(ImpedanceError):
            impedance.trim_value(bad)


def test_testbench_tables():
    assert impedance.node_table([0.35] * 32).splitlines() == ["350000"] * 32
    assert impedance.decision_table([0, 1] * 32).splitlines()[:3] == ["0", "1", "0"]
    with pytest.raises(ImpedanceError):
        impedance.node_table([0.35] * 31)
    with pytest.raises(ImpedanceError):
        impedance.node_table([0.35] * 31 + [float("inf")])
    with pytest.raises(ImpedanceError):
        impedance.decision_table([0] * 63 + [2])


# replica legs against the driver's slice

def legs(path, subckt):
    text = path.read_text()
    body = re.search(rf"^\.subckt {subckt}\b.*?^\.ends", text, re.M | re.S).group(0)
    fins = {m.group(1).lower(): int(m.group(2))
            for m in re.finditer(r"^(N[pn](?:code|switch)\w+)\s.*\bnfin=(\d+)", body, re.M)}
    ohms = {m.group(1).lower(): eval(m.group(2), {"rfactor": 1.0})
            for m in re.finditer(r"^(R(?:up|down)\w+)\s+\S+\s+\S+\s+\{(.*)\}", body, re.M)}
    return fins, ohms


def test_replica_legs_are_three_driver_slices():
    # a main segment is four slices merged
    segment_fins, segment_ohms = legs(ROOT / "circuits" / "sst_driver.sp", "sst_slice4")
    slice_fins = {name: n / 4 for name, n in segment_fins.items()}
    slice_ohms = {name: 4 * r for name, r in segment_ohms.items()}
    up_fins, up_ohms = legs(ROOT / "circuits" / "zq_replica.sp", "zq_pullup3")
    down_fins, down_ohms = legs(ROOT / "circuits" / "zq_replica.sp", "zq_pulldown3")
    replica_fins, replica_ohms = {**up_fins, **down_fins}, {**up_ohms, **down_ohms}
    assert len(slice_fins) == 24 and len(slice_ohms) == 12

    # the replica puts its enable at the rail, where the driver has its code FET
    def by_place(name):
        kind = "switch" if "code" in name else "code"
        return re.sub(r"code|switch", kind, name, count=1)

    assert replica_fins == {by_place(name): 3 * n for name, n in slice_fins.items()}
    assert replica_ohms == pytest.approx({name: r / 3 for name, r in slice_ohms.items()})


# the logic's ZQ states on tables with known answers

@pytest.fixture(scope="module")
def zq_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("zq_tb")
    return rtl.compile_bench("zq_tb", folder, ZQ_MODULES), folder


def zq_run(zq_bench, **plusargs):
    image, folder = zq_bench
    output = rtl.run_bench(image, {k: str(v) for k, v in plusargs.items()}, folder)
    return {k: rtl.figure(output, k) for k in ("stop_reason", "status", "zq_pu", "zq_pd", "zq_trim")}


def test_logic_finds_the_known_codes(zq_bench):
    # The pull-up node crosses 350 mV between codes 12 (348 mV) and 13 (352 mV),
    # the pull-down node between 17 (352 mV) and 18 (348 mV). The logic keeps
    # the first code past the trip on the strong side.
    trim = CASES / "trim_offset_3p3.txt"
    first = zq_run(zq_bench, trim_table=trim)
    assert (first["stop_reason"], first["zq_trim"]) == (1, 32 | 3)
    second = zq_run(zq_bench, trim_table=trim, pu_table=CASES / "pull_up_4mv_a_code.txt",
                    trip_uv=350000, trip_trim=35)
    assert (second["stop_reason"], second["zq_pu"]) == (2, 13)
    last = zq_run(zq_bench, trim_table=trim, pu_table=CASES / "pull_up_4mv_a_code.txt",
                  pd_table=CASES / "pull_down_4mv_a_code.txt", trip_uv=350000, trip_trim=35, pd_pu=13)
    assert last == {"stop_reason": 3, "status": 0x24, "zq_pu": 13, "zq_pd": 18, "zq_trim": 35}


def pull_up_table(folder, name, first_volts):
    path = folder / name
    path.write_text(impedance.node_table([first_volts + 0.004 * code for code in range(32)]))
    return path


def test_trip_below_the_last_code_keeps_code_31(zq_bench, tmp_path):
    # 350 mV at code 30 is still weak and 354 mV at code 31 strong
    table = pull_up_table(tmp_path, "top.txt", 0.230)
    result = zq_run(zq_bench, trim_table=CASES / "trim_offset_3p3.txt", pu_table=table,
                    trip_uv=350000, trip_trim=35)
    assert (result["stop_reason"], result["zq_pu"]) == (2, 31)


def test_trip_below_code_1_ends_in_fail(zq_bench, tmp_path):
    # Every code tried is strong, so no weak code stands below the trip
    table = pull_up_table(tmp_path, "bottom.txt", 0.350)
    result = zq_run(zq_bench, trim_table=CASES / "trim_offset_3p3.txt", pu_table=table,
                    trip_uv=350000, trip_trim=35)
    assert (result["stop_reason"], result["status"], result["zq_pu"]) == (4, 0x82, 0)


def test_shorted_pin_ends_in_fail(zq_bench):
    result = zq_run(zq_bench, trim_table=CASES / "trim_offset_3p3.txt",
                    pu_table=CASES / "pull_up_shorted.txt", trip_uv=350000, trip_trim=35)
    assert (result["stop_reason"], result["status"], result["zq_pu"]) == (4, 0x82, 31)


def test_missing_or_garbled_tables_fail(zq_bench):
    with pytest.raises(rtl.RtlError):
        zq_run(zq_bench, trim_table=CASES / "trim_garbled.txt")
    with pytest.raises(rtl.RtlError):
        zq_run(zq_bench, trim_table=CASES / "no_such_table.txt")
    with pytest.raises(rtl.RtlError):
        zq_run(zq_bench)
    with pytest.raises(rtl.RtlError):
        zq_run(zq_bench, trim_table=CASES / "trim_offset_3p3.txt",
               pu_table=CASES / "pull_up_4mv_a_code.txt")
    # a trip voltage for another trim than the one the logic found
    with pytest.raises(rtl.RtlError):
        zq_run(zq_bench, trim_table=CASES / "trim_offset_3p3.txt",
               pu_table=CASES / "pull_up_4mv_a_code.txt", trip_uv=350000, trip_trim=34)


# the bench refuses a calibration that ended in FAIL

SPEC = importlib.util.spec_from_file_location("impedance_bench", ROOT / "benches" / "impedance.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def table_volts(name):
    return [int(line) * 1e-6 for line in (CASES / name).read_text().split()]


class TableBench(bench.Bench):
    """The bench with its replica simulations answered from the ZQ case tables, and the logic in Icarus."""

    def __init__(self, folder, pull_up):
        super().__init__("", "", "", folder, 0.7, 1)
        self.pull_up = pull_up
        self.measured = []

    def node_table(self, name, sel, fixed):
        return table_volts(self.pull_up if sel == 0 else "pull_down_4mv_a_code.txt")

    def trim_table(self):
        return [int(b) for b in (CASES / "trim_offset_3p3.txt").read_text().split()]

    def trips(self, codes, windows, pu):
        return {code: (0.350, 0.2e-3, 0.350 - 0.5e-3 * impedance.trim_value(code)) for code in codes}

    def driver(self, pu, pd):
        self.measured.append(("driver", pu, pd))
        states = {s: (50.0, 0.005 * s) for s in range(bench.STATES)}
        states.update({7: (50.5, 0.064), 60: (49.0, 0.31)})
        return states

    def termination(self, pd):
        self.measured.append(("termination", pd))
        return np.array([48.8, 49.9]), np.array([0.1, 0.2])

    def return_loss(self, pd):
        self.measured.append(("return_loss", pd))
        return {"level0": (16.2, 4e9), "level1": (15.4, 3.9e9)}


def test_bench_measures_on_the_codes_of_a_calibration_that_ended_in_done(tmp_path):
    replica = TableBench(tmp_path, "pull_up_4mv_a_code.txt")
    figures = bench.measure(replica)
    assert (figures["zq_done"], figures["zq_pu"], figures["zq_pd"], figures["zq_trim"]) == (1, 13, 18, 35)
    assert replica.measured == [("driver", 13, 18), ("termination", 18), ("return_loss", 18)]
    assert (figures["driver_min_ohm"], figures["driver_max_ohm"]) == (49.0, 50.5)
    assert (figures["driver_min_state"], figures["driver_max_state"]) == (60, 7)
    assert figures["driver_state60_pad_mv"] == pytest.approx(310.0)
    assert figures["return_loss_db"] == 15.4


def test_bench_fails_when_calibration_ends_in_fail(tmp_path, monkeypatch, capsys):
    # a shorted zq pin never reaches the trip, and the logic ends in FAIL in the pull-up state
    replica = TableBench(tmp_path, "pull_up_shorted.txt")
    with pytest.raises(bench.BenchError, match="FAIL"):
        bench.measure(replica)
    assert replica.measured == []

    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench, "netlists", lambda signoff_netlist: ("", ""))
    monkeypatch.setattr(bench, "Bench", lambda *args: TableBench(tmp_path / "main", "pull_up_shorted.txt"))
    assert bench.main([]) != 0
    printed = capsys.readouterr()
    assert "ohm" not in printed.out and "return_loss" not in printed.out
    assert "FAIL" in printed.err


def test_driver_states_cover_every_index_of_the_model():
    from model import tx
    states = bench.driver_states()
    assert sorted(states) == list(range(64)) and len(set(states.values())) == 64
    for main in range(4):
        for post in range(4):
            for second in range(4):
                pattern = states[tx.index(main, [post, second])]
                assert sum(pattern[:3]) == main and sum(pattern[3:6]) == post and sum(pattern[6:]) == second
                assert list(pattern[:3]) == tx.thermometer(main)
    # state 17 is one leg of each post group and no main segment, state 4 one main segment alone
    assert states[17] == (0, 0, 0, 1, 0, 0, 1, 0, 0)
    assert states[4] == (1, 0, 0, 0, 0, 0, 0, 0, 0)


class MissingStateBench(TableBench):
    def driver(self, pu, pd):
        states = super().driver(pu, pd)
        del states[33]
        return states


def test_bench_fails_when_a_driver_state_is_missing(tmp_path):
    with pytest.raises(bench.BenchError, match="63 states"):
        bench.measure(MissingStateBench(tmp_path, "pull_up_4mv_a_code.txt"))
