import re
import shutil
import subprocess

import pytest

from eldwell import rtl

GRAY = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}
LAUNCH_ORDER = (2, 3, 0, 1)
IDLE = 6


def reference_prbs(length, taps):
    """Bits of x^n + x^m + 1 from an all-ones seed, the seed sent first."""
    n, m = taps
    bits = [1] * n
    while len(bits) < length:
        bits.append(bits[-n] ^ bits[-m])
    return bits[:length]


def reference_levels(count):
    bits = reference_prbs(2 * count, (7, 6))
    return [GRAY[bits[2 * k], bits[2 * k + 1]] for k in range(count)]


def thermometer(level):
    return [int(level >= 1), int(level >= 2), int(level >= 3)]


def comparators(code):
    return "".join("1" if k < code else "0" for k in range(7))


def rx_lines(levels, codes=None):
    codes = codes or [2 * level + 1 for level in levels]
    return [comparators(codes[2 * j]) + comparators(codes[2 * j + 1])
            for j in range(len(codes) // 2)]


def inverted(level):
    return [1 - bit for bit in thermometer(level)]


def slices(stream, index):
    """Main, p and q slice bits of data symbol index, decoded with LAUNCH_ORDER."""
    cycle, position = divmod(index, 4)
    line = stream.lines[stream.preamble.line + cycle]
    bit = [int(line[4 * s + LAUNCH_ORDER[position]]) for s in range(9)]
    return bit[:3], bit[3:6], bit[6:]


@pytest.fixture(scope="module")
def fir_stream(tmp_path_factory):
    return rtl.tx_stream(IDLE, fir=2, workdir=tmp_path_factory.mktemp("tx_split"))


@pytest.fixture(scope="module")
def single_stream(tmp_path_factory):
    return rtl.tx_stream(IDLE, words=3, fir=1, workdir=tmp_path_factory.mktemp("tx_single"))


@pytest.fixture(scope="module")
def plain_stream(tmp_path_factory):
    return rtl.tx_stream(3, words=3, fir=0, workdir=tmp_path_factory.mktemp("tx_plain"))


# PRBS generator and checker

def test_prbs7_sequence(tmp_path):
    stream, result = rtl.prbs_loop(mode=0, words=12, workdir=tmp_path)
    assert "".join(map(str, stream[:20])) == "11111110000001000001"
    assert stream == reference_prbs(len(stream), (7, 6))
    assert all(stream[n] == stream[n + 127] for n in range(len(stream) - 127))
    windows = {tuple((stream + stream)[n:n + 7]) for n in range(127)}
    assert len(windows) == 127 and (0,) * 7 not in windows


@pytest.mark.parametrize("mode, taps", [(1, (15, 14)), (2, (31, 28))])
def test_long_prbs_sequences(tmp_path, mode, taps):
    stream, result = rtl.prbs_loop(mode=mode, words=6, workdir=tmp_path)
    assert stream == reference_prbs(len(stream), taps)
    assert result["errors"] == 0 and result["lock_word"] == 1
    assert result["bits"] == 32 * 4


def test_checker_locks_on_first_prbs7_word(tmp_path):
    _, result = rtl.prbs_loop(mode=0, words=12, workdir=tmp_path)
    assert result == {"errors": 0, "bits": 32 * 11, "locked": 1, "lock_word": 0}


def test_checker_counts_a_flipped_bit_three_times(tmp_path):
    _, result = rtl.prbs_loop(mode=0, words=12, flip=100, workdir=tmp_path)
    assert result["errors"] == 3 and result["bits"] == 32 * 11


def test_checker_never_locks_on_zeros(tmp_path):
    _, result = rtl.prbs_loop(mode=0, words=12, zeros=True, workdir=tmp_path)
    assert result == {"errors": 0, "bits": 0, "locked": 0, "lock_word": -1}


# Transmit mapping and gearbox

def test_gray_levels_follow_prbs7(fir_stream):
    assert fir_stream.levels == reference_levels(16 * 9)
    assert fir_stream.levels[:4] == [2, 2, 2, 3]
    assert set(fir_stream.levels) == {0, 1, 2, 3}


def test_preamble_launch(fir_stream):
    assert fir_stream.preamble == (IDLE, 2)
    assert len(fir_stream.lines) == IDLE + 4 * 9 + 2


def test_main_slices_in_launch_order(fir_stream):
    for index, level in enumerate(fir_stream.levels):
        main, _, _ = slices(fir_stream, index)
        assert main == thermometer(level), f"symbol {index}"


def test_thermometer_of_every_level(fir_stream):
    seen = {}
    for index, level in enumerate(fir_stream.levels):
        seen.setdefault(level, slices(fir_stream, index)[0])
    assert seen == {0: [0, 0, 0], 1: [1, 0, 0], 2: [1, 1, 0], 3: [1, 1, 1]}


def test_split_fir_posts_are_the_two_symbols_before_inverted(fir_stream):
    # Level 0 goes before the preamble, and symbols 0 and 1 of a word take
    # symbols 14 and 15 of the word before
    history = [0, 0] + fir_stream.levels
    for index in range(len(fir_stream.levels)):
        _, p, q = slices(fir_stream, index)
        assert p == inverted(history[index + 1]), f"symbol {index}"
        assert q == inverted(history[index]), f"symbol {index}"
    assert any(slices(fir_stream, k)[1] != slices(fir_stream, k)[2]
               for k in range(len(fir_stream.levels)))


def test_post_slice_reference():
    assert rtl.post_slices([3, 0, 2], 2) == [[1, 1, 1, 1, 1, 1], [0, 0, 0, 1, 1, 1], [1, 1, 1, 0, 0, 0]]
    assert rtl.post_slices([3, 0, 2], 1) == [[1, 1, 1, 1, 1, 1], [0, 0, 0, 0, 0, 0], [1, 1, 1, 1, 1, 1]]
    assert rtl.post_slices([3, 1], 0) == [[1, 1, 1, 1, 1, 1], [1, 0, 0, 1, 0, 0]]


def test_single_fir_posts_are_the_previous_symbol_inverted(single_stream):
    previous = 0
    for index, level in enumerate(single_stream.levels):
        _, p, q = slices(single_stream, index)
        assert p == q == inverted(previous), f"symbol {index}"
        previous = level


def test_posts_copy_main_without_fir(plain_stream):
    assert plain_stream.levels == reference_levels(16 * 3)
    for index in range(len(plain_stream.levels)):
        main, p, q = slices(plain_stream, index)
        assert p == q == main


def test_idle_before_and_after(fir_stream, plain_stream):
    assert set(fir_stream.lines[:IDLE]) == {"0" * 12 + "1" * 24}
    assert set(plain_stream.lines[:3]) == {"0" * 36}
    tail = fir_stream.lines[-2]
    assert [int(tail[4 * s + 2]) for s in range(9)] == ([0, 0, 0] + inverted(fir_stream.levels[-1])
                                                       + inverted(fir_stream.levels[-2]))
    assert fir_stream.lines[-1] == "0" * 12 + "1" * 24


def test_word_clock_skew_does_not_move_launch(fir_stream, tmp_path):
    for skew in (-150, 150):
        assert rtl.tx_stream(IDLE, skew=skew, workdir=tmp_path / str(skew)) == fir_stream


def test_bad_tx_settings_raise():
    with pytest.raises(ValueError):
        rtl.tx_stream(-1)
    for fir in (3, -1, True, None):
        with pytest.raises(ValueError):
            rtl.tx_stream(4, fir=fir)
    with pytest.raises(ValueError):
        rtl.tx_stream(4, words=0)
    with pytest.raises(rtl.RtlError):
        rtl.tx_stream(4, skew=300)


# Receive path

@pytest.mark.parametrize("phase", [613, 1870])
def test_ideal_loopback(fir_stream, tmp_path, phase):
    errors, bits, codes = rtl.rx_check(rx_lines(fir_stream.levels), workdir=tmp_path,
                                       phase=phase)
    assert (errors, bits) == (0, 256)
    assert codes == [2 * level + 1 for level in fir_stream.levels]


def test_flipped_comparator_is_an_error(fir_stream, tmp_path):
    codes = [2 * level + 1 for level in fir_stream.levels]
    index = next(k for k in range(16 * 4 + 5, len(codes)) if fir_stream.levels[k] < 3)
    codes[index] += 1
    errors, bits, received = rtl.rx_check(rx_lines(fir_stream.levels, codes),
                                          workdir=tmp_path)
    assert (errors, bits) == (3, 256)
    assert received == codes


@pytest.mark.parametrize("level, comparator", [(2, 2), (0, 3)])
def test_single_bubble_is_corrected(fir_stream, tmp_path, level, comparator):
    index = next(k for k in range(16 * 3, len(fir_stream.levels))
                 if fir_stream.levels[k] == level)
    lines = rx_lines(fir_stream.levels)
    row, column = index // 2, 7 * (index % 2) + comparator
    flipped = "1" if lines[row][column] == "0" else "0"
    lines[row] = lines[row][:column] + flipped + lines[row][column + 1:]
    errors, bits, codes = rtl.rx_check(lines, workdir=tmp_path)
    assert (errors, bits) == (0, 256)
    assert codes[index] == 2 * level + 1


@pytest.mark.parametrize("damage", ["character", "long", "blank", "short", "extra"])
def test_damaged_rx_file_raises(fir_stream, tmp_path, damage):
    lines = rx_lines(fir_stream.levels)
    if damage == "character":
        lines[10] = lines[10][:3] + "2" + lines[10][4:]
    elif damage == "long":
        lines[10] += "0"
    elif damage == "blank":
        lines[10] = ""
    elif damage == "short":
        lines.pop()
    else:
        lines.append(lines[-1])
    with pytest.raises(rtl.RtlError, match="ERROR"):
        rtl.rx_check(lines, workdir=tmp_path)


# Design files

DESIGN = sorted(path.stem for path in rtl.RTL.glob("*.sv"))


def test_design_files_present():
    assert {"prbs_gen", "pam_map", "tx_gearbox", "rx_gearbox", "therm_decode",
            "prbs_check", "reset_sync"} <= set(DESIGN)


def instantiated(module):
    code = re.sub(r"//.*", "", (rtl.RTL / f"{module}.sv").read_text())
    return [name for name in DESIGN
            if name != module and re.search(rf"^\s*{name}\s+\w+\s*\(", code, re.M)]


TOPS = [name for name in DESIGN if not any(name in instantiated(other) for other in DESIGN)]


def top_holding(module):
    """The top whose hierarchy holds module, so each design is synthesised once."""
    for top in TOPS:
        if module == top or module in instantiated(top):
            return top
    raise AssertionError(f"{module} is in no top's hierarchy")


@pytest.fixture(scope="module")
def synthesis(tmp_path_factory):
    statistics = {}

    def run(top):
        if top not in statistics:
            folder = tmp_path_factory.mktemp(f"yosys_{top}")
            files = " ".join(str(rtl.RTL / f"{name}.sv") for name in instantiated(top) + [top])
            yosys = shutil.which("yosys")
            assert yosys, "yosys is not installed"
            # Hierarchy is kept so that every module gets its own statistics. ABC is
            # left out because it only remaps gates already mapped, at two thirds
            # of the run time, and the flow maps the logic to the kit anyway.
            done = subprocess.run(
                [yosys, "-q", "-l", str(folder / "yosys.log"), "-p",
                 f"read_slang --keep-hierarchy {files}; synth -noabc -top {top}; "
                 f"check -assert; tee -q -o {folder / 'stat.txt'} stat"],
                capture_output=True, text=True, timeout=300)
            assert done.returncode == 0, done.stdout + done.stderr
            statistics[top] = (folder / "stat.txt").read_text()
        return statistics[top]

    return run


def module_statistics(text, module):
    """Cells of every instance of a module in yosys stat output, each named module$path."""
    sections = re.split(r"^=== (.+?) ===$", text, flags=re.M)
    found = [cells for name, cells in zip(sections[1::2], sections[2::2])
             if name.lstrip("\\").split("$")[0] == module]
    assert found, f"no stat section for {module}"
    return found


def test_every_design_file_has_a_top():
    assert "pam_core" in TOPS
    assert {top_holding(name) for name in DESIGN} == set(TOPS)
    assert top_holding("pam_train") == top_holding("pam_ffe") == "pam_core"


@pytest.mark.parametrize("module", DESIGN)
def test_design_file_is_synthesisable(module, synthesis):
    text = (rtl.RTL / f"{module}.sv").read_text()
    assert re.search(rf"^module {module}\b", text, re.M)
    code = re.sub(r"//.*", "", text)
    assert not re.search(r"\binitial\b|#\s*\d|\$display", code)

    for cells in module_statistics(synthesis(top_holding(module)), module):
        assert re.search(r"\$_DFF|\$_SDFF|\$_DFFE", cells) or module == "therm_decode"


def test_statistics_of_kept_instances():
    text = ("=== pam_ffe$pam_core.equaliser ===\n 95 $_DFFE_PN0P_\n"
            "=== \\pam_core ===\n 3 $_AND_\n=== design hierarchy ===\n 1 pam_ffe\n")
    assert module_statistics(text, "pam_ffe") == ["\n 95 $_DFFE_PN0P_\n"]
    assert module_statistics(text, "pam_core") == ["\n 3 $_AND_\n"]
    with pytest.raises(AssertionError):
        module_statistics(text, "pam_train")
