"""cocotb tests of word_align at every symbol offset."""

import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

MARKER = 0xB1E472D6


def symbols_of(word):
    return [(word >> (30 - 2 * k)) & 3 for k in range(16)]


def words_of(symbols):
    out = []
    for n in range(len(symbols) // 16):
        value = 0
        for symbol in symbols[16 * n:16 * n + 16]:
            value = (value << 2) | symbol
        out.append(value)
    return out


@cocotb.test()
async def alignment_at_every_offset(dut):
    cocotb.start_soon(Clock(dut.clk_word, 2000, unit="ps").start())
    generator = random.Random(7)
    for shift in range(16):
        dut.rst_n.value = 0
        dut.restart.value = 0
        dut.search.value = 0
        dut.valid.value = 0
        dut.word.value = 0
        await RisingEdge(dut.clk_word)
        dut.rst_n.value = 1

        # Marker between zero words, then data
        sent = [MARKER if n % 4 == 0 else 0 for n in range(12)]
        sent += [generator.getrandbits(32) for _ in range(20)]
        stream = [generator.randrange(4) for _ in range(shift)]
        for word in sent:
            stream += symbols_of(word)
        received = words_of(stream)

        await FallingEdge(dut.clk_word)
        dut.restart.value = 1
        await FallingEdge(dut.clk_word)
        dut.restart.value = 0
        dut.search.value = 1
        outputs = []
        for n, word in enumerate(received):
            if n == 12:
                dut.search.value = 0
            dut.word.value = word
            dut.valid.value = 1
            await FallingEdge(dut.clk_word)
            outputs.append(int(dut.word_rx.value))
        assert int(dut.aligned.value) == 1, f"shift {shift}"
        assert int(dut.offset.value) == shift, f"shift {shift}"
        # word_rx follows the received word that completes it by one word
        for n in range(13, len(received)):
            assert outputs[n] == sent[n - 1], f"shift {shift}, word {n}"


@cocotb.test()
async def no_alignment_without_marker(dut):
    cocotb.start_soon(Clock(dut.clk_word, 2000, unit="ps").start())
    dut.rst_n.value = 0
    dut.restart.value = 0
    dut.valid.value = 0
    dut.word.value = 0
    dut.search.value = 0
    await RisingEdge(dut.clk_word)
    dut.rst_n.value = 1
    dut.search.value = 1
    generator = random.Random(11)
    for _ in range(64):
        await FallingEdge(dut.clk_word)
        dut.word.value = generator.getrandbits(32) & 0x7FFFFFFF
        dut.valid.value = 1
    await FallingEdge(dut.clk_word)
    assert int(dut.aligned.value) == 0
