"""Icarus runs of the lane testbenches in rtl/tb."""

import os
import re
import shutil
import subprocess
import tempfile
from contextlib import contextmanager
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TB = RTL / "tb"

LINE_CHARS = 36
SLICE_NAMES = ("m1", "m2", "m3", "p1", "p2", "p3", "q1", "q2", "q3")
FIR_CODES = (0, 1, 2)
RX_LINE_CHARS = 14
SYMBOLS_PER_WORD = 16
TX_CYCLES_PER_WORD = 4
RX_LINES_PER_WORD = 8
RUN_TIMEOUT = 120


class RtlError(RuntimeError):
    pass


class Launch(NamedTuple):
    line: int          # index into TxStream.lines
    input: int         # serialiser input d0..d3


class TxStream(NamedTuple):
    lines: list        # one 36-character string per ck_tx0 cycle, serialiser s at 4s to 4s+3
    levels: list       # level 0..3 of every data symbol in time order
    preamble: Launch   # where preamble symbol 0 is launched


class RxResult(NamedTuple):
    errors: int
    bits: int
    codes: list        # 3-bit code of every symbol in time order


@contextmanager
def _folder(workdir):
    if workdir is None:
        with tempfile.TemporaryDirectory(prefix="eldwell-rtl-") as folder:
            yield Path(folder)
    else:
        folder = Path(workdir).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        yield folder


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise RtlError(f"{name} is not installed")
    return path


# Modules that the lane's own testbenches need
LANE_MODULES = ["prbs_gen", "prbs_check", "pam_map", "tx_gearbox", "rx_gearbox", "therm_decode",
                "reset_sync"]


def design_files(modules=None):
    files = sorted(RTL.glob("*.sv")) if modules is None else [RTL / f"{m}.sv" for m in modules]
    missing = [f for f in files if not f.is_file()]
    if missing:
        raise RtlError(f"missing design files {missing}")
    if not files:
        raise RtlError(f"no design files in {RTL}")
    return files


def compile_bench(top, folder, modules=None):
    """Compile one testbench with the design files (every one by default), return the vvp image."""
    bench = TB / f"{top}.sv"
    if not bench.is_file():
        raise RtlError(f"missing testbench {bench}")
    image = Path(folder) / f"{top}.vvp"
    command = [_tool("iverilog"), "-g2012", "-o", str(image), "-s", top,
               *map(str, design_files(modules)), str(bench)]
    done = subprocess.run(command, capture_output=True, text=True, timeout=RUN_TIMEOUT)
    if done.returncode != 0 or not image.is_file():
        raise RtlError(f"iverilog failed for {top}:\n{done.stdout}{done.stderr}")
    return image


def run_bench(image, plusargs, folder):
    """Run a compiled testbench, return its standard output."""
    command = [_tool("vvp"), "-n", str(image)]
    command += [f"+{name}={value}" for name, value in plusargs.items()]
    done = subprocess.run(command, capture_output=True, text=True, cwd=folder,
                          timeout=RUN_TIMEOUT)
    text = done.stdout + done.stderr
    if done.returncode != 0 or "ERROR" in text or "FATAL" in text:
        raise RtlError(f"{Path(image).stem} failed (exit {done.returncode}):\n{text}")
    return done.stdout


def figure(output, name):
    """The single 'name = integer' line of a testbench's output."""
    found = re.findall(rf"^{re.escape(name)} = (-?\d+)$", output, re.M)
    if len(found) != 1:
        raise RtlError(f"expected one '{name} = N' line, found {len(found)}:\n{output}")
    return int(found[0])


def read_lines(path, pattern, expected):
    if not path.is_file():
        raise RtlError(f"missing output {path}")
    lines = path.read_text().splitlines()
    for number, line in enumerate(lines, 1):
        if not re.fullmatch(pattern, line):
            raise RtlError(f"{path.name} line {number} not understood: {line!r}")
    if len(lines) != expected:
        raise RtlError(f"{path.name} has {len(lines)} lines, {expected} expected")
    return lines


def post_slices(levels, fir):
    """Bits of p1..p3 and q1..q3 of every symbol as pam_map sets them; level 0 goes before."""
    def inverted(level):
        return [int(level <= j) for j in range(3)]

    out, previous, before = [], 0, 0
    for level in levels:
        if fir == 0:
            main = [int(level > j) for j in range(3)]
            out.append(main + main)
        else:
            out.append(inverted(previous) + inverted(previous if fir == 1 else before))
        previous, before = level, previous
    return out


def tx_stream(idle_cycles, words=9, fir=2, workdir=None, skew=0):
    """Serialiser inputs of every ck_tx0 cycle for idle, preamble and data.

    fir is the register's code (0, 1 or 2). skew moves clk_word against
    ck_tx0 in ps, within the gearbox's +-200 ps.
    """
    if isinstance(fir, bool) or fir not in FIR_CODES:
        raise ValueError(f"fir must be one of {FIR_CODES}, not {fir!r}")
    if int(idle_cycles) != idle_cycles or idle_cycles < 0:
        raise ValueError(f"idle_cycles must be a whole number >= 0, not {idle_cycles}")
    if int(words) != words or words < 1:
        raise ValueError(f"words must be a whole number >= 1, not {words}")

    with _folder(workdir) as folder:
        image = compile_bench("lane_tx_tb", folder, LANE_MODULES)
        output = run_bench(image, {
            "idle": int(idle_cycles), "words": int(words), "fir": int(fir),
            "skew": int(skew), "bits": "tx_bits.txt", "symbols": "tx_symbols.txt",
        }, folder)

        count = idle_cycles + TX_CYCLES_PER_WORD * words + 2
        lines = read_lines(folder / "tx_bits.txt", rf"[01]{{{LINE_CHARS}}}", count)
        levels = [int(x) for x in read_lines(folder / "tx_symbols.txt", r"[0-3]",
                                             SYMBOLS_PER_WORD * words)]

    if figure(output, "lines") != count:
        raise RtlError(f"lane_tx_tb reports {figure(output, 'lines')} lines, {count} written")
    line = figure(output, "preamble_line")
    found = re.findall(r"^order = (\d) (\d) (\d) (\d)$", output, re.M)
    if len(found) != 1 or sorted(found[0]) != ["0", "1", "2", "3"]:
        raise RtlError(f"no launch order in the lane_tx_tb output:\n{output}")
    order = tuple(int(x) for x in found[0])
    if figure(output, "preamble_input") != order[0]:
        raise RtlError("lane_tx_tb preamble input does not match its launch order")
    if line != idle_cycles:
        raise RtlError(f"preamble launched on line {line}, {idle_cycles} expected")

    # The main slices must carry the levels that were written, and the post slices their FIR
    for index, (level, posts) in enumerate(zip(levels, post_slices(levels, int(fir)))):
        cycle, position = divmod(index, TX_CYCLES_PER_WORD)
        text = lines[line + cycle]
        bits = [int(text[4 * s + order[position]]) for s in range(len(SLICE_NAMES))]
        if sum(bits[:3]) != level:
            raise RtlError(f"symbol {index} is level {level} but the main slices "
                           f"on line {line + cycle} carry {sum(bits[:3])}")
        if bits[3:] != posts:
            raise RtlError(f"symbol {index} has post slices {bits[3:]} on line {line + cycle}, "
                           f"{posts} expected with fir {fir}")

    return TxStream(lines, levels, Launch(line, order[0]))


def rx_check(lines, workdir=None, words=9, phase=613):
    """Replay comparator lines through the receive logic and the PRBS7 checker.

    Each line holds the 7 comparator bits of the earlier symbol of a strobe
    cycle and then those of the later one, character k from threshold T_k.
    phase is the clk_word offset in ps against the strobe (0 to 1999).
    A clean lane gives errors = 0 and bits = 32 * (words - 1).
    """
    lines = list(lines)
    for number, line in enumerate(lines, 1):
        if not isinstance(line, str) or "\n" in line or "\r" in line:
            raise ValueError(f"line {number} is not a single line of text: {line!r}")

    with _folder(workdir) as folder:
        (folder / "rx_lines.txt").write_text("".join(f"{line}\n" for line in lines))
        image = compile_bench("lane_rx_tb", folder, LANE_MODULES)
        output = run_bench(image, {
            "lines": "rx_lines.txt", "codes": "rx_codes.txt",
            "words": int(words), "phase": int(phase),
        }, folder)
        codes = [int(x) for x in read_lines(folder / "rx_codes.txt", r"[0-7]",
                                            SYMBOLS_PER_WORD * words)]

    return RxResult(figure(output, "errors"), figure(output, "bits"), codes)


def prbs_loop(mode=0, words=12, flip=None, zeros=False, workdir=None):
    """prbs_gen straight into prbs_check, with an optional flipped stream bit.

    Returns the generated bits (first in time first) and the checker's
    errors, bits, locked and the index of the word that locked it.
    """
    if mode not in (0, 1, 2):
        raise ValueError(f"mode must be 0, 1 or 2, not {mode}")
    with _folder(workdir) as folder:
        image = compile_bench("prbs_tb", folder, LANE_MODULES)
        output = run_bench(image, {
            "mode": mode, "words": int(words), "flip": -1 if flip is None else int(flip),
            "zeros": int(bool(zeros)), "bits": "prbs_bits.txt",
        }, folder)
        rows = read_lines(folder / "prbs_bits.txt", r"[01]{32}", words)
    stream = [int(c) for row in rows for c in row]
    return stream, {name: figure(output, name)
                    for name in ("errors", "bits", "locked", "lock_word")}


# pam_core: reset test, FFE arithmetic and cocotb runs

LOGIC_TESTS = ROOT / "tests" / "logic"
CORE_MODULES = ["pam_core", "pam_regs", "pam_train", "pam_ffe", "pam_lms", "word_align",
                "train_monitor", "prbs_gen", "prbs_check", "pam_map", "therm_decode", "reset_sync"]
FFE_OUTER_BOUND = 2
FFE_JOINT_BOUND = 2
FFE_MAIN_LEAST = 15
MAX_RUNS = 3


def reset_unknowns(workdir=None, no_reset=False):
    """Outputs of pam_core found unknown after reset, from the Icarus reset test."""
    with _folder(workdir) as folder:
        image = compile_bench("pam_core_reset_tb", folder, CORE_MODULES)
        output = run_bench(image, {"no_reset": int(bool(no_reset))}, folder)
    return figure(output, "unknown_outputs")


def ffe_decide(codes, taps, earlier=0, later=0):
    """Decided levels of one word as pam_ffe makes them.

    codes are the 16 ADC codes (0..7) in time order, taps (c-1, c0, c1) as
    written to the ffe register, earlier the code before the word and later
    the code after it. Returns the levels (0..3) and the LMS sums (pre, post).
    """
    if len(codes) != 16 or any(not 0 <= int(code) <= 7 for code in codes):
        raise ValueError("codes must be 16 values from 0 to 7")
    pre, main, post = (int(tap) for tap in taps)
    pre = max(-FFE_OUTER_BOUND, min(FFE_OUTER_BOUND, pre))
    post = max(-FFE_OUTER_BOUND, min(FFE_OUTER_BOUND, post))
    if abs(pre) + abs(post) > FFE_JOINT_BOUND:
        pre, post = max(-1, min(1, pre)), max(-1, min(1, post))
    main = max(FFE_MAIN_LEAST, min(31, main))
    padded = [int(earlier)] + [int(code) for code in codes] + [int(later)]
    levels, pre_sum, post_sum = [], 0, 0
    for k in range(1, 17):
        x = [2 * padded[k + shift] - 7 for shift in (-1, 0, 1)]
        y = main * x[1] + pre * x[2] + post * x[0]
        level = padded[k] >> 1
        decision = level
        if padded[k] & 1 and level < 3 and y > main * (4 * level - 4):
            decision = level + 1
        if not padded[k] & 1 and level > 0 and y < main * (4 * level - 8):
            decision = level - 1
        levels.append(decision)
        error = y - main * (4 * decision - 6)
        sign = (error > 0) - (error < 0)
        post_sum += sign if padded[k - 1] >= 4 else -sign
        pre_sum += sign if padded[k + 1] >= 4 else -sign
    return levels, (pre_sum, post_sum)


def cocotb_build(top, build_dir):
    """Compile pam_core or one of its modules for cocotb, return the build folder."""
    from cocotb_tools.runner import get_runner

    _tool("iverilog")
    # cocotb runs the tests from tests/logic, so a relative folder would land there
    build_dir = Path(build_dir).resolve()
    get_runner("icarus").build(sources=design_files(CORE_MODULES), hdl_toplevel=top,
                               build_dir=build_dir, build_args=["-g2012"],
                               timescale=("1ps", "1ps"), always=True)
    return build_dir


def _cocotb_runner(top, build_dir):
    """A runner on an image already built, for one run of it."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    # A build that finds its image up to date only sets the runner up
    runner.build(sources=design_files(CORE_MODULES), hdl_toplevel=top, build_dir=build_dir,
                 build_args=["-g2012"], timescale=("1ps", "1ps"), always=False)
    return runner


def _cocotb_test(runner, top, module, build_dir, name, testcase, extra_env):
    """One run of a built image; results and log are named after the run."""
    import xml.etree.ElementTree as ElementTree

    results = build_dir / f"{name}.xml"
    log = build_dir / f"{name}.log"
    try:
        runner.test(hdl_toplevel=top, test_module=module, test_dir=LOGIC_TESTS,
                    build_dir=build_dir, testcase=testcase, extra_env=extra_env or {},
                    results_xml=str(results), log_file=log)
    except SystemExit as stop:
        raise RtlError(f"simulation of {module} failed (exit {stop.code}), see {log}") from None
    if not results.is_file():
        raise RtlError(f"cocotb module {module} wrote no results")
    outcome = {}
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        outcome[case.get("name")] = not failed
    if not outcome:
        raise RtlError(f"cocotb module {module} ran no tests")
    return outcome


@contextmanager
def _outside_pytest():
    # Under pytest the runner would exit on a failed test, so it is run as if alone
    current = os.environ.pop("PYTEST_CURRENT_TEST", None)
    try:
        yield
    finally:
        if current is not None:
            os.environ["PYTEST_CURRENT_TEST"] = current


def cocotb_run(top, module, build_dir, testcase=None, extra_env=None):
    """Run one cocotb test module in Icarus on pam_core or one of its modules.

    Returns a dict of test name to True (passed) or False (failed). A build
    that fails or a run that reports no tests raises RtlError.
    """
    with _outside_pytest():
        build_dir = cocotb_build(top, build_dir)
        runner = _cocotb_runner(top, build_dir)
        return _cocotb_test(runner, top, module, build_dir, module, testcase, extra_env)


def cocotb_groups(top, module, build_dir, groups, extra_env=None):
    """Run groups of tests of one module side by side, one simulator each, on one build.

    groups maps a run name to its test names and its own environment, as
    (tests, env). Returns the outcome of every test of every group.
    """
    import concurrent.futures

    if not groups or len(groups) > MAX_RUNS:
        raise ValueError(f"1 to {MAX_RUNS} groups, not {len(groups)}")
    names = [test for tests, _ in groups.values() for test in tests]
    if len(set(names)) != len(names):
        raise ValueError(f"a test is in more than one group: {names}")

    with _outside_pytest():
        build_dir = cocotb_build(top, build_dir)
        runners = {name: _cocotb_runner(top, build_dir) for name in groups}
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(groups)) as pool:
            runs = {name: pool.submit(_cocotb_test, runners[name], top, module, build_dir, name,
                                      list(tests), {**(extra_env or {}), **env})
                    for name, (tests, env) in groups.items()}
            outcome = {}
            for name, run in runs.items():
                found = run.result()
                strays = sorted(set(found) - set(groups[name][0]))
                if strays:
                    raise RtlError(f"run {name} ran {strays} as well")
                outcome.update(found)
    return outcome
