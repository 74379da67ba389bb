#!/usr/bin/env python3
"""impedance bench: ZQ replica tables, the logic's ZQ calibration on them, then driver and termination impedance and return loss.

Run by signoff once per corner, or alone as `python benches/impedance.py --corner ss`.
"""

import argparse
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from eldwell import comparator, impedance, mismatch, rtl, spice, waves  # noqa: E402

CELLS = ["zq_replica", "sst_driver", "odt", "pad", "strongarm"]
PARENTS = ["adc"]
# sign and magnitude bits of each ADC comparator's trim port
ADC_TRIM_BITS = 8
# The comparator's next stage is a kit flip-flop's D pin, 0.56 fF as the lane
# bench measures it at tt. The flip-flop itself stalled the time step at its
# clock edge (timestep too small), so its pin capacitance stands in.
CAPTURE_PIN = 0.56e-15
MODULES = ["pam_core", "reset_sync", "pam_regs", "therm_decode", "train_monitor", "pam_ffe",
           "pam_lms", "word_align", "prbs_check", "pam_train", "prbs_gen", "pam_map"]

REFERENCE_OHMS = 250.0
TERMINATION_OHMS = 50.0

# Comparator clock: the word clock from a source with 20 ps edges behind 25 ohm
PERIOD = 2e-9
EDGE = 20e-12
FIRST_RISE = 2e-9
READ_AT = 0.9 * PERIOD
MAX_STEP = 10e-12
MAX_STEPS = (10e-12, 5e-12, 2e-12)

# Each code of a node table is held for 400 ps, ten time constants of the zq pin
HOLD = 400e-12

# Trip search at fixed trims: the far end of the reference resistor moves
# the pin by about half its own step around the half supply
TRIP_LEVELS = 10
TRIP_PASSES = 2
TRIP_WINDOW = 24e-3
OFFSET_WINDOW = 80e-3
STEP_CODES = (8 | 32, 8)          # +8 and -8 give the trim step

DRIVER_DELTA = 10e-3              # termination source step around the state's own point
ODT_STEP = 5e-3
RETURN_POINTS = 391               # 100 MHz to 4 GHz in 10 MHz steps
RETURN_LOW, RETURN_HIGH = 100e6, 4e9
SLICES = ("m1", "m2", "m3", "p1", "p2", "p3", "q1", "q2", "q3")
STATES = 64


class BenchError(RuntimeError):
    pass


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def driver_states():
    """Pattern of m1..m3, p1..p3 and q1..q3 for every driver state, by state index.

    State 4 * main + p + 16 * q has main segments up and p and q legs up in
    the 900 ohm and 4.5 kohm post groups, each group as a thermometer. The
    FIR settings reach every one of the 64.
    """
    states = {}
    for state in range(STATES):
        main, post, second = (state // 4) % 4, state % 4, state // 16
        states[state] = tuple(int(count > j) for count in (main, post, second) for j in range(3))
    return states


def pwl(points):
    return " ".join(f"{t * 1e12:.3f}p {v:.6g}" for t, v in points)


def code_pwl(name, width, codes, changes, vdd):
    """One PWL source a bit for a code that takes codes[k] from changes[k], with 20 ps edges."""
    lines = []
    for bit in range(width):
        level = bits(codes[0], width)[bit]
        points = [(0.0, level * vdd)]
        for code, at in zip(codes[1:], changes[1:]):
            new = bits(code, width)[bit]
            if new != level:
                points += [(at - EDGE / 2, level * vdd), (at + EDGE / 2, new * vdd)]
                level = new
        lines.append(f"v{name}{bit} {name}{bit} 0 pwl({pwl(points)})")
    return lines


def static_code(name, width, code, vdd):
    return [f"v{name}{k} {name}{k} 0 {b * vdd:.6g}" for k, b in enumerate(bits(code, width))]


class Bench:
    def __init__(self, header, cells, parents, folder, vdd, seed):
        self.header, self.cells, self.parents = header, cells, parents
        self.folder, self.vdd, self.seed = Path(folder), vdd, seed
        self.runs = 0
        self.finest_step = MAX_STEP
        self.image = None
        self.calibrations = 0

    def simulate(self, name, body, parents=False):
        """Run a deck with the seed's mismatch drawn on every device; return its log and folder."""
        self.runs += 1
        # The first Newton solve from zero fails in nearly every deck and gmin
        # stepping finds the operating point. Starting with the stepping
        # (noopiter) halves the cost of the driver's 18 operating points and
        # the return loss's four, with the same answers to 0.1 uV.
        text = "\n".join([f"* impedance {name}", self.header, self.cells,
                          self.parents if parents else "", ".options noopiter", body, ".end"]) + "\n"
        text, _ = mismatch.apply(text, self.seed, title=True)
        folder = self.folder / f"{self.runs:02d}_{name}"
        log = spice.run(text, folder, name)
        return log, folder

    # Replica in transistors

    def replica(self, sel, cal, pu, pd, trim, clock=True, zq_source=None):
        """zq_replica with its pad, the reference resistor and the comparator's next stage."""
        vdd = self.vdd
        lines = [f"vsupply vdd 0 {vdd:.6g}",
                 f"vsel sel 0 {sel * vdd:.6g}", f"vcal cal 0 {cal * vdd:.6g}",
                 "xpad_zq zq 0 pad"]
        if zq_source is None:
            lines.append(f"rreference zq 0 {REFERENCE_OHMS}")
        else:
            lines += [f"vzq zq_source 0 pwl({pwl(zq_source)})", f"rreference zq zq_source {REFERENCE_OHMS}"]
        lines += pu if isinstance(pu, list) else static_code("pu", 5, pu, vdd)
        lines += pd if isinstance(pd, list) else static_code("pd", 5, pd, vdd)
        lines += trim if isinstance(trim, list) else static_code("trim", 6, trim, vdd)
        if clock:
            high = PERIOD / 2 - EDGE
            lines.append(f"vclock clock_source 0 pulse(0 {vdd:.6g} {(FIRST_RISE - EDGE / 2) * 1e12:.1f}p "
                         f"{EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p {high * 1e12:.0f}p {PERIOD * 1e12:.0f}p)")
            lines.append("rclock clock_source clk 25")
        else:
            lines.append("vclock clk 0 0")
        lines += ["xzq zq pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 sel clk cal "
                  "trim0 trim1 trim2 trim3 trim4 trim5 up vdd 0 zq_replica",
                  f"ccapture up 0 {CAPTURE_PIN:.4g}"]
        return lines

    def node_table(self, name, sel, fixed):
        """Selected node's voltage at each of the 32 codes of the searched replica.

        The code steps through 0 to 31 in a transient, HOLD apiece, in a
        third of the time that an operating point for each code takes.
        """
        node = "v(zq)" if sel == 0 else "v(xzq.inner)"
        changes = [k * HOLD for k in range(32)]
        stepped = code_pwl("pu" if sel == 0 else "pd", 5, list(range(32)), changes, self.vdd)
        lines = self.replica(sel, 0, stepped if sel == 0 else fixed, 16 if sel == 0 else stepped, 0,
                             clock=False)
        stop = 32 * HOLD
        lines += [f".tran 2p {stop * 1e12:.0f}p 0 {MAX_STEP * 1e12:.0f}p",
                  ".control", "set wr_singlescale", "set wr_vecnames",
                  f"save {node}", "run", f"wrdata waves.txt {node}", ".endc"]
        _, folder = self.simulate(name, "\n".join(lines))
        data = waves.read_wrdata(folder / "waves.txt", [node])
        if data["time"][-1] < stop - 1e-12:
            raise BenchError(f"{name}: simulation stopped at {data['time'][-1]:.4g} s")
        ends = [at + HOLD - EDGE for at in changes]
        return [float(v) for v in waves.sample(data["time"], data[node], ends)]

    def run_cycles(self, name, lines, cycles, saved):
        stop = FIRST_RISE + cycles * PERIOD
        # Gear integration, because the trapezoidal rule stalled at comparator
        # edges (timestep too small). Gear still stalls now and then at a
        # 10 ps maximum step, so the run is repeated once at each shorter one.
        for step in MAX_STEPS:
            deck = lines + [".option method=gear",
                            f".tran 2p {stop * 1e12:.0f}p 0 {step * 1e12:.0f}p",
                            ".control", "set wr_singlescale", "set wr_vecnames",
                            "save " + " ".join(saved), "run", "wrdata waves.txt " + " ".join(saved),
                            ".endc"]
            try:
                _, folder = self.simulate(name, "\n".join(deck))
                break
            except spice.SimulationError as err:
                if "timestep too small" not in str(err).lower() or step == MAX_STEPS[-1]:
                    raise
        self.finest_step = min(self.finest_step, step)
        data = waves.read_wrdata(folder / "waves.txt", saved)
        t = data["time"]
        if t[-1] < stop - 1e-12:
            raise BenchError(f"{name}: simulation stopped at {t[-1]:.4g} s")
        rises = [r for r, _ in comparator.clock_cycles(t, data["v(clk)"], self.vdd, after=FIRST_RISE - PERIOD / 4)]
        if len(rises) < cycles:
            raise BenchError(f"{name}: {len(rises)} comparator clock cycles of {cycles}")
        return data, rises[:cycles]

    def trim_table(self):
        """Decision at each of the 64 trim codes with the inputs tied to the half supply."""
        codes = [0] + list(range(64))
        changes = [0.0] + [FIRST_RISE + k * PERIOD - PERIOD / 4 for k in range(1, len(codes))]
        trim = code_pwl("trim", 6, codes, changes, self.vdd)
        lines = self.replica(0, 1, 16, 16, trim)
        data, rises = self.run_cycles("trim_table", lines, len(codes), ["v(clk)", "v(up)"])
        read = impedance.decisions(data["time"], data["v(up)"], rises, self.vdd, READ_AT)
        return read[1:]

    def trips(self, codes, windows, pu):
        """Pin voltage at which the decision turns to 1, at each trim code, by a staircase of passes.

        The pull-up replica drives the pin as in calibration, with the far end
        of the reference resistor stepped instead of grounded. windows hold
        the far end's range for each code, and the pin voltages at the two
        far-end levels that bracket the flip give the trip.
        """
        seen = {code: ([], [], []) for code in codes}
        found = {}
        for search in range(TRIP_PASSES + 3):
            active = [c for c in codes if c not in found]
            if not active:
                break
            levels, trims = [], []
            for code in active:
                low, high = windows[code]
                block = list(np.linspace(low, high, TRIP_LEVELS))
                levels += [block[0]] + block
                trims += [code] * (TRIP_LEVELS + 1)
            cycles = len(levels)
            changes = [0.0] + [FIRST_RISE + k * PERIOD - PERIOD / 4 for k in range(1, cycles)]
            source = [(0.0, levels[0])]
            for at, previous, level in zip(changes[1:], levels[:-1], levels[1:]):
                if level != previous:
                    source += [(at - EDGE / 2, previous), (at + EDGE / 2, level)]
            lines = self.replica(0, 0, pu, 16, code_pwl("trim", 6, trims, changes, self.vdd),
                                 zq_source=source)
            data, rises = self.run_cycles(f"trip{search}", lines, cycles,
                                          ["v(clk)", "v(up)", "v(zq)", "v(xzq.half)"])
            read = impedance.decisions(data["time"], data["v(up)"], rises, self.vdd, READ_AT)
            pins = np.interp(rises, data["time"], data["v(zq)"])
            halves = np.interp(rises, data["time"], data["v(xzq.half)"])
            for k, code in enumerate(active):
                part = slice(k * (TRIP_LEVELS + 1) + 1, (k + 1) * (TRIP_LEVELS + 1))
                seen[code][0].extend(levels[part])
                seen[code][1].extend(read[part])
                seen[code][2].extend(pins[part])
                below, above, overlap = impedance.bracket(*seen[code][:2])
                low, high = windows[code]
                width = high - low
                if below is None:
                    windows[code] = (low - 2 * width, low)
                elif above is None:
                    windows[code] = (high, high + 2 * width)
                elif search >= TRIP_PASSES - 1:
                    levels_seen, _, pins_seen = (np.array(x) for x in seen[code])
                    pin_below = pins_seen[levels_seen == below].mean()
                    pin_above = pins_seen[levels_seen == above].mean()
                    found[code] = ((pin_below + pin_above) / 2, pin_above - pin_below,
                                   float(np.mean(halves[part])))
                else:
                    pitch = (above - below) / (TRIP_LEVELS + 1)
                    windows[code] = (below + pitch, above - pitch)
        missing = [c for c in codes if c not in found]
        if missing:
            raise BenchError(f"no trip voltage at trim codes {missing}")
        return found

    # Logic's calibration

    def calibrate(self, tables):
        """pam_core's ZQ states in Icarus, answered from the tables at hand."""
        folder = (self.folder / "zq_logic").resolve()
        folder.mkdir(parents=True, exist_ok=True)
        if self.image is None:
            self.image = rtl.compile_bench("zq_tb", folder, MODULES)
        self.calibrations += 1
        plusargs = {}
        (folder / "trim.txt").write_text(impedance.decision_table(tables["trim"]))
        plusargs["trim_table"] = "trim.txt"
        if "trip" in tables:
            plusargs["trip_uv"] = round(tables["trip"] * 1e6)
            plusargs["trip_trim"] = tables["trip_trim"]
        if "pu" in tables:
            (folder / "pu.txt").write_text(impedance.node_table(tables["pu"]))
            plusargs["pu_table"] = "pu.txt"
        if "pd" in tables:
            (folder / "pd.txt").write_text(impedance.node_table(tables["pd"]))
            plusargs["pd_table"] = "pd.txt"
            plusargs["pd_pu"] = tables["pd_pu"]
        output = rtl.run_bench(self.image, plusargs, folder)
        (folder / f"run{self.calibrations}.log").write_text(output)
        return {name: rtl.figure(output, name)
                for name in ("stop_reason", "words", "status", "zq_pu", "zq_pd", "zq_trim")}

    # Driver, termination and return loss with the codes

    def driver(self, pu, pd):
        """Output impedance at the pad in every driver state, into 50 ohm, as dV/dI."""
        vdd = self.vdd
        states = driver_states()
        lines = [f"vsupply vdd 0 {vdd:.6g}"]
        lines += static_code("pu", 5, pu, vdd) + static_code("pd", 5, pd, vdd)
        lines += [f"v{s} {s} 0 0" for s in SLICES]
        lines += ["xdriver m1 m2 m3 p1 p2 p3 q1 q2 q3 pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 pad vdd 0 sst_driver",
                  "xpad_tx pad 0 pad",
                  "vmeter pad terminal 0",
                  f"rtermination terminal far {TERMINATION_OHMS}",
                  "vfar far 0 0",
                  ".control", "set wr_singlescale", "set wr_vecnames"]
        for name, pattern in states.items():
            lines += [f"alter v{s} dc = {b * vdd:.6g}" for s, b in zip(SLICES, pattern)]
            lines += [f"dc vfar {-DRIVER_DELTA:.6g} {DRIVER_DELTA:.6g} {DRIVER_DELTA:.6g}",
                      f"wrdata state{name}.txt v(pad) i(vmeter)"]
        lines += [".endc"]
        _, folder = self.simulate("driver", "\n".join(lines))
        out = {}
        for name in states:
            data = waves.read_wrdata(folder / f"state{name}.txt", ["v(pad)", "i(vmeter)"])
            # current into the driver's pad is the meter's current reversed
            out[name] = (impedance.central_impedance(data["v(pad)"], -data["i(vmeter)"]),
                         float(data["v(pad)"][len(data["v(pad)"]) // 2]))
        return out

    def termination(self, pd):
        """dV/dI of the termination over the pad's range, 0 to half the supply."""
        vdd = self.vdd
        lines = [f"vsupply vdd 0 {vdd:.6g}"] + static_code("pd", 5, pd, vdd)
        lines += ["xodt_rx pad vdd pd0 pd1 pd2 pd3 pd4 vdd 0 odt", "xpad_rx pad 0 pad",
                  "vpad pad 0 0",
                  ".control", "set wr_singlescale", "set wr_vecnames",
                  f"dc vpad 0 {vdd / 2:.6g} {ODT_STEP:.6g}",
                  "wrdata odt.txt v(pad) i(vpad)", ".endc"]
        _, folder = self.simulate("odt", "\n".join(lines))
        data = waves.read_wrdata(folder / "odt.txt", ["v(pad)", "i(vpad)"])
        if data["v(pad)"][-1] < vdd / 2 - ODT_STEP:
            raise BenchError(f"termination sweep ended at {data['v(pad)'][-1]:.4g} V")
        slopes = impedance.slope_impedance(data["v(pad)"], -data["i(vpad)"])
        middles = (data["v(pad)"][1:] + data["v(pad)"][:-1]) / 2
        return slopes, middles

    def return_loss(self, pd):
        """Return loss at the receive pad with the termination and both ADCs, at each PAM4 level."""
        vdd = self.vdd
        lines = [f"vsupply vdd 0 {vdd:.6g}"] + static_code("pd", 5, pd, vdd)
        lines += [f"vtap{k} tap{k} 0 {(k + 0.5) / 7 * vdd / 2:.6g}" for k in range(7)]
        taps = " ".join(f"tap{k}" for k in range(7))
        trims = " ".join(["0"] * 7 * ADC_TRIM_BITS)
        # Both ADCs are held in reset. With a clock held high the latches give no
        # operating point (gmin and source stepping both fail).
        lines += ["vclock_even clock_even 0 0", "vclock_odd clock_odd 0 0",
                  "xpad_rx pad 0 pad", "xodt_rx pad vdd pd0 pd1 pd2 pd3 pd4 vdd 0 odt",
                  f"xadc_even pad {taps} clock_even 0 {trims} "
                  + " ".join(f"qe{k}" for k in range(7)) + " vdd 0 adc",
                  f"xadc_odd pad {taps} clock_odd 0 {trims} "
                  + " ".join(f"qo{k}" for k in range(7)) + " vdd 0 adc",
                  "vsource source 0 dc 0 ac 1",
                  f"rsource source pad {TERMINATION_OHMS}",
                  ".control", "set wr_singlescale", "set wr_vecnames"]
        levels = [k / 3 * vdd for k in range(4)]
        for k, level in enumerate(levels):
            lines += [f"alter vsource dc = {level:.6g}",
                      f"ac lin {RETURN_POINTS} {RETURN_LOW:.6g} {RETURN_HIGH:.6g}",
                      "let pad_real = real(v(pad))", "let pad_imag = imag(v(pad))",
                      "let frequency_hz = real(frequency)",
                      f"wrdata level{k}.txt frequency_hz pad_real pad_imag"]
        lines += [".endc"]
        _, folder = self.simulate("return_loss", "\n".join(lines), parents=True)
        out = {}
        for k in range(len(levels)):
            data = waves.read_wrdata(folder / f"level{k}.txt", ["frequency_hz", "pad_real", "pad_imag"])
            gamma = impedance.reflection(data["pad_real"] + 1j * data["pad_imag"])
            out[f"level{k}"] = impedance.return_loss(data["frequency_hz"], gamma, RETURN_LOW, RETURN_HIGH)
        return out


def measure(bench):
    figures = {"seed": bench.seed}

    # pull-up table, trim table, then the logic up to the pull-up search
    pu_table = bench.node_table("pu_table", 0, None)
    trim_table = bench.trim_table()
    tables = {"trim": trim_table}
    logic = bench.calibrate(tables)
    figures["trim_table_ones"] = sum(trim_table)

    if logic["stop_reason"] == 1:
        trim = logic["zq_trim"]
        codes = [trim] + [c for c in (0 | 32,) + STEP_CODES if c != trim]
        windows = {c: (-OFFSET_WINDOW, OFFSET_WINDOW) for c in codes}
        windows[trim] = (-TRIP_WINDOW, TRIP_WINDOW)
        # the pull-up code nearest the half supply puts the far end near 0 V
        nearest = int(np.argmin(np.abs(np.array(pu_table) - bench.vdd / 2)))
        trips = bench.trips(codes, windows, nearest)
        trip, resolution, half = trips[trim]
        figures["zq_trip_mv"] = (trip - half) * 1e3
        figures["zq_trip_resolution_mv"] = resolution * 1e3
        figures["zq_offset_mv"] = (trips[32][0] - trips[32][2]) * 1e3
        plus, minus = (trips[c][0] for c in STEP_CODES)
        span = impedance.trim_value(STEP_CODES[0]) - impedance.trim_value(STEP_CODES[1])
        figures["zq_trim_step_mv"] = (plus - minus) / span * 1e3
        figures["half_mv"] = half * 1e3
        tables.update(pu=pu_table, trip=trip, trip_trim=trim)
        logic = bench.calibrate(tables)
        if logic["stop_reason"] == 2:
            tables.update(pd=bench.node_table("pd_table", 1, logic["zq_pu"]), pd_pu=logic["zq_pu"])
            logic = bench.calibrate(tables)

    # The rows hold the driver and termination after calibration, so a FAIL
    # leaves nothing to measure: the reset codes would pass for calibrated ones.
    if logic["stop_reason"] == 4:
        raise BenchError(f"ZQ calibration ended in FAIL (status 0x{logic['status']:02X}, pull-up "
                         f"{logic['zq_pu']}, pull-down {logic['zq_pd']}), so there is no calibrated impedance")
    if logic["stop_reason"] != 3:
        raise BenchError(f"ZQ calibration stopped without done (reason {logic['stop_reason']})")
    figures.update(zq_pu=logic["zq_pu"], zq_pd=logic["zq_pd"], zq_trim=logic["zq_trim"],
                   zq_done=1, zq_status=logic["status"], zq_words=logic["words"])
    figures["zq_pin_mv"] = pu_table[logic["zq_pu"]] * 1e3
    if "pd" in tables:
        figures["zq_inner_mv"] = tables["pd"][logic["zq_pd"]] * 1e3

    # driver in every state
    states = bench.driver(logic["zq_pu"], logic["zq_pd"])
    if sorted(states) != list(range(STATES)):
        raise BenchError(f"driver impedance of {len(states)} states, not all {STATES}")
    (low_name, low), (high_name, high) = impedance.extremes({k: v[0] for k, v in states.items()})
    figures["driver_min_ohm"], figures["driver_max_ohm"] = low, high
    figures["driver_min_state"], figures["driver_max_state"] = low_name, high_name
    for name, (z, v) in states.items():
        figures[f"driver_state{name}_ohm"] = z
        figures[f"driver_state{name}_pad_mv"] = v * 1e3

    # termination over the pad's range
    slopes, middles = bench.termination(logic["zq_pd"])
    (low_name, low), (high_name, high) = impedance.extremes(dict(enumerate(slopes)))
    figures["odt_min_ohm"], figures["odt_min_at_mv"] = low, middles[low_name] * 1e3
    figures["odt_max_ohm"], figures["odt_max_at_mv"] = high, middles[high_name] * 1e3

    # return loss at the receive pad
    losses = bench.return_loss(logic["zq_pd"])
    (low_name, _), _ = impedance.extremes({k: v[0] for k, v in losses.items()})
    figures["return_loss_db"], figures["return_loss_at_ghz"] = losses[low_name][0], losses[low_name][1] / 1e9
    for name, (loss, _) in losses.items():
        figures[f"return_loss_{name}_db"] = loss
    return figures


def header_vdd(header):
    found = re.findall(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", header, re.M | re.I)
    if len(found) != 1:
        raise BenchError("the corner header sets no single vdd")
    return float(found[0])


def netlists(signoff_netlist=None):
    """Leaf cells from signoff's netlist or the default build, and the parents beside them."""
    if signoff_netlist:
        text = Path(signoff_netlist).read_text()
        folder = spice.included_folder(text)
    else:
        folder = ROOT / "build" / "netlist" / "single"
        text = "".join(f'.include "{folder / c}.sp"\n' for c in CELLS)
    for name in CELLS + PARENTS:
        if not (folder / f"{name}.sp").is_file():
            raise spice.SimulationError(f"no prepared netlist {folder / name}.sp (make netlists)")
    parents = "".join(f'.include "{folder / p}.sp"\n' for p in PARENTS)
    return spice.resolve_includes(text), spice.resolve_includes(parents)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"),
                    choices=sorted(spice.CORNERS))
    ap.add_argument("--seed", type=int, default=1, help="mismatch seed (default 1)")
    ap.add_argument("--out", default=None, help="run folder (default build/impedance/CORNER_seedN)")
    args = ap.parse_args(argv)

    if os.environ.get("SIGNOFF_HEADER"):
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        signoff_netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        header = spice.header(args.corner) + f".param cwire={spice.CWIRE:.4g}\n"
        signoff_netlist = None
        folder = Path(args.out or ROOT / "build" / "impedance" / f"{args.corner}_seed{args.seed}")
    folder.mkdir(parents=True, exist_ok=True)
    began = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    try:
        cells, parents = netlists(signoff_netlist)
        bench = Bench(header, cells, parents, folder, header_vdd(header), args.seed)
        figures = measure(bench)
    except (spice.SimulationError, impedance.ImpedanceError, mismatch.NetlistError, rtl.RtlError,
            BenchError, OSError) as err:
        print(f"impedance bench failed: {err}", file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    figures["runtime_s"] = time.time() - began
    figures["simulations"] = bench.runs
    figures["finest_max_step_ps"] = bench.finest_step * 1e12
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    spice.behind_lane()
    sys.exit(main())
