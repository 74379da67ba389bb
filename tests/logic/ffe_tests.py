"""cocotb tests of pam_ffe against the reference arithmetic in eldwell.rtl."""

import random
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from eldwell.rtl import ffe_decide  # noqa: E402
from patterns import levels  # noqa: E402


def pack_codes(codes):
    return sum(code << (3 * k) for k, code in enumerate(codes))


def pack_taps(pre, main, post):
    return ((post & 63) << 12) | ((main & 63) << 6) | (pre & 63)


def signed6(value):
    return value - 64 if value & 32 else value


async def run_words(dut, words, taps):
    """Feed words of codes and return the decided levels and sums of each."""
    cocotb.start_soon(Clock(dut.clk_word, 2000, unit="ps").start())
    dut.rst_n.value = 0
    dut.valid.value = 0
    dut.codes.value = 0
    dut.taps.value = pack_taps(*taps)
    await RisingEdge(dut.clk_word)
    await RisingEdge(dut.clk_word)
    dut.rst_n.value = 1
    out = []
    await FallingEdge(dut.clk_word)
    for codes in words + [[0] * 16]:
        dut.codes.value = pack_codes(codes)
        dut.valid.value = 1
        await FallingEdge(dut.clk_word)
        if int(dut.word_valid.value):
            out.append((levels(int(dut.word.value)),
                        (signed6(int(dut.pre_sum.value)), signed6(int(dut.post_sum.value)))))
    return out


@cocotb.test()
async def ffe_matches_reference(dut):
    generator = random.Random(3)
    for taps in [(0, 16, 0), (2, 16, -2), (-1, 20, 1), (2, 15, 2), (31, 0, -31), (-5, 16, 9)]:
        words = [[generator.randrange(8) for _ in range(16)] for _ in range(24)]
        got = await run_words(dut, words, taps)
        assert len(got) == len(words)
        for n, codes in enumerate(words):
            earlier = words[n - 1][15] if n else 0
            later = words[n + 1][0] if n + 1 < len(words) else 0
            assert got[n] == ffe_decide(codes, taps, earlier, later), f"taps {taps}, word {n}"


@cocotb.test()
async def ffe_known_answers(dut):
    # Code 3 (level 1, above its level) between two codes 7 would move up with
    # both outer taps at 2, which the joint bound clips to 1 each
    for taps in [(2, 16, 2), (0, 16, 2), (-2, 16, -2), (0, 16, 0), (1, 15, 1), (31, 1, 31)]:
        got = await run_words(dut, [[7, 3, 7] + [0] * 13], taps)
        assert got[0][0][1] == 1, f"taps {taps}"

    # Every code 5 errs high. The post sum sees code 0 before the first symbol,
    # and the pre sum sees code 7 after the last.
    got = await run_words(dut, [[5] * 16, [7] * 16], (0, 16, 0))
    assert got[0][1] == (16, 14)


@cocotb.test()
async def ffe_never_moves_a_decision(dut):
    # Every code between each pair of codes 0 and 7, at taps the LMS reaches
    # and at taps written far past the bound. Every decision must be its own
    # code's level.
    generator = random.Random(5)
    words = [[0, code, 0, 7, code, 7, 0, code, 7, 7, code, 0, code, code, code, code]
             for code in range(8)]
    words += [[generator.randrange(8) for _ in range(16)] for _ in range(40)]
    settings = [(2, 16, 0), (0, 15, 2), (-2, 15, 0), (1, 15, 1), (-1, 15, -1), (1, 15, -1),
                (2, 16, 2), (-2, 16, -2), (2, 15, -2), (2, 15, 1), (31, 1, 31), (-32, 1, -32),
                (31, 1, -32), (-32, 0, 31), (5, 16, 9)]
    for taps in settings:
        got = await run_words(dut, words, taps)
        assert len(got) == len(words)
        for n, codes in enumerate(words):
            assert got[n][0] == [code >> 1 for code in codes], f"taps {taps}, word {n}"
