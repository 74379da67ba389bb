"""cocotb tests of pam_lms: step direction, bound and the joint bound of the outer taps."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

STRONG = 31


async def start(dut):
    cocotb.start_soon(Clock(dut.clk_word, 2000, unit="ps").start())
    for name in ("clear", "enable", "valid", "pre_sum", "post_sum"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    await RisingEdge(dut.clk_word)
    await RisingEdge(dut.clk_word)
    dut.rst_n.value = 1
    await FallingEdge(dut.clk_word)


async def words(dut, pre, post, count=40):
    dut.enable.value = 1
    dut.valid.value = 1
    dut.pre_sum.value = pre
    dut.post_sum.value = post
    for _ in range(count):
        await FallingEdge(dut.clk_word)
    dut.valid.value = 0


def taps(dut):
    return dut.pre_tap.value.to_signed(), dut.post_tap.value.to_signed()


@cocotb.test()
async def negative_correlation_raises_a_tap_to_its_bound(dut):
    await start(dut)
    await words(dut, 0, -STRONG)
    assert taps(dut) == (0, 2)
    await words(dut, 0, STRONG)
    assert taps(dut) == (0, -2)


@cocotb.test()
async def joint_bound_holds_both_taps(dut):
    await start(dut)
    await words(dut, -STRONG, -STRONG)
    assert taps(dut) == (1, 1)
    await words(dut, STRONG, STRONG)
    assert taps(dut) == (-1, -1)


@cocotb.test()
async def full_tap_blocks_the_other_but_may_fall(dut):
    await start(dut)
    await words(dut, 0, -STRONG)
    await words(dut, -STRONG, 0)
    assert taps(dut) == (0, 2)
    await words(dut, -STRONG, STRONG, count=20)
    pre, post = taps(dut)
    assert abs(pre) + abs(post) <= 2 and post < 2 and pre >= 0


@cocotb.test()
async def uncorrelated_words_leave_the_taps(dut):
    await start(dut)
    for _ in range(20):
        await words(dut, 5, -5, count=1)
        await words(dut, -5, 5, count=1)
    assert taps(dut) == (0, 0)
