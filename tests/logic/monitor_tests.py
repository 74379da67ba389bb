"""cocotb tests of train_monitor: even and odd symbols apart, data comparators, balances."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

from patterns import levels, prbs7_words, thermometer_word, word_of


def codes_of(symbol_levels):
    return sum((2 * level + 1) << (3 * k) for k, level in enumerate(symbol_levels))


async def feed(dut, words, comparator=0, flips=None, received_words=None):
    """Feed PRBS words as ideal decisions, return the monitor's figures per word."""
    flips = flips or {}
    cocotb.start_soon(Clock(dut.clk_word, 2000, unit="ps").start())
    dut.rst_n.value = 0
    dut.restart.value = 0
    dut.valid.value = 0
    dut.symbols.value = 0
    dut.codes.value = 0
    dut.word.value = 0
    dut.comparator.value = comparator
    await RisingEdge(dut.clk_word)
    dut.rst_n.value = 1
    figures = []
    await FallingEdge(dut.clk_word)
    for n, word in enumerate(words):
        received = received_words[n] if received_words else word
        dut.symbols.value = thermometer_word(levels(word), flips.get(n, ()))
        dut.codes.value = codes_of(levels(received))
        dut.word.value = received
        dut.valid.value = 1
        await FallingEdge(dut.clk_word)
        data = int(dut.data_errors.value)
        figures.append({"even": int(dut.even_errors.value), "odd": int(dut.odd_errors.value),
                        "ones": int(dut.ones.value),
                        "data": [(data >> (4 * d)) & 15 for d in range(3)]})
    return figures


@cocotb.test()
async def clean_prbs7_has_no_errors(dut):
    figures = await feed(dut, prbs7_words(40, skip=3), comparator=3)
    for figure in figures[1:]:
        assert figure["even"] == 0 and figure["odd"] == 0 and figure["data"] == [0, 0, 0]


@cocotb.test()
async def a_wrong_even_symbol_counts_as_even_only(dut):
    words = prbs7_words(20)
    received = list(words)
    symbol_levels = levels(received[10])
    symbol_levels[4] = (symbol_levels[4] + 1) % 4
    received[10] = word_of(symbol_levels)
    figures = await feed(dut, words, received_words=received)
    assert figures[10]["even"] >= 1 and figures[10]["odd"] == 0
    assert figures[11]["odd"] == 0
    assert all(f["even"] == 0 and f["odd"] == 0 for f in figures[1:10] + figures[12:])


@cocotb.test()
async def a_wrong_odd_symbol_counts_as_odd_only(dut):
    words = prbs7_words(20)
    received = list(words)
    symbol_levels = levels(received[10])
    symbol_levels[7] = (symbol_levels[7] + 2) % 4
    received[10] = word_of(symbol_levels)
    figures = await feed(dut, words, received_words=received)
    assert figures[10]["odd"] >= 1 and figures[10]["even"] == 0
    assert figures[11]["even"] == 0


@cocotb.test()
async def a_flipped_data_comparator_is_its_own(dut):
    words = prbs7_words(20)
    # T3 of the odd ADC on symbol 5 of word 12: odd ADC selected by comparator 7
    flips = {12: ((5, 3),)}
    figures = await feed(dut, words, comparator=7, flips=flips)
    assert figures[12]["data"] == [0, 1, 0]
    assert all(f["data"] == [0, 0, 0] for f in figures[1:12] + figures[13:])


@cocotb.test()
async def stuck_words_are_never_clean(dut):
    figures = await feed(dut, [0] * 8 + [0x5A5A5A5A] * 8)
    assert all(f["even"] == 8 and f["odd"] == 8 for f in figures[1:])


@cocotb.test()
async def ones_count_the_selected_comparator(dut):
    words = prbs7_words(12)
    figures = await feed(dut, words, comparator=9)
    for n, word in enumerate(words):
        expected = sum(1 for k, level in enumerate(levels(word)) if k % 2 and 2 * level + 1 > 2)
        assert figures[n]["ones"] == expected
