"""cocotb tests of pam_core's training around the stand-in lane."""

import random

import cocotb
from cocotb.triggers import FallingEdge

from harness import (CONTROL, DELAY, FFE, FIR, LADDER, STATUS, TRIM0, ZQ, Harness, signed_trim,
                     status_text)
from standin import LEVELS_MV, TRIM_STEP_MV, StandInLane, trim_steps

DONE_STATUS = 0x40 | 12
ALIGN = 7
ALIGNING_STATUS = 0x20 | ALIGN
CHECK = 11


def failed_in(state):
    return 0x80 | state


async def trained(dut, until=None, **lane_settings):
    lane = StandInLane(**lane_settings)
    harness = Harness(dut, lane)
    await harness.start()
    status = await harness.train(until=until)
    dut._log.info("%s after %d words, states entered at %s", status_text(status),
                  harness.words, harness.state_entry)
    return harness, lane, status


def trims(dut):
    value = int(dut.trim.value)
    return [signed_trim((value >> (8 * c)) & 255) for c in range(14)]


@cocotb.test()
async def registers_force_every_code(dut):
    harness = Harness(dut, StandInLane())
    await harness.start()
    assert await harness.read(FIR) == 2
    assert await harness.read(STATUS) == 0
    assert await harness.read(DELAY) == (8 << 10) | (4 << 7) | 64

    # Writes take effect only with force set, then every code follows its register
    await harness.write(DELAY, 0x5)
    assert int(dut.delay.value) == 64
    await harness.write(CONTROL, 1 << 4)
    await harness.write(ZQ, (37 << 10) | (7 << 5) | 25)
    for c in range(14):
        await harness.write(TRIM0 + 4 * c, (c * 19 + 3) & 255)
    await harness.write(DELAY, (11 << 10) | (6 << 7) | 100)
    await harness.write(LADDER, (3 << 4) | 12)
    await harness.write(FFE, (62 << 12) | (20 << 6) | 1)
    await harness.write(FIR, 0)
    await FallingEdge(dut.clk_word)
    assert (int(dut.zq_trim.value), int(dut.zq_pd.value), int(dut.zq_pu.value)) == (37, 7, 25)
    trim = int(dut.trim.value)
    assert [(trim >> (8 * c)) & 255 for c in range(14)] == [(c * 19 + 3) & 255 for c in range(14)]
    assert (int(dut.strobe_trim.value), int(dut.skew.value), int(dut.delay.value)) == (11, 6, 100)
    assert (int(dut.span.value), int(dut.base.value)) == (3, 12)
    assert int(dut.fir.value) == 0
    assert await harness.read(FFE) == (62 << 12) | (20 << 6) | 1
    assert await harness.read(TRIM0 + 4 * 13) == (13 * 19 + 3) & 255

    # Clearing force returns the trained codes
    await harness.write(CONTROL, 0)
    await FallingEdge(dut.clk_word)
    assert (int(dut.delay.value), int(dut.base.value), int(dut.zq_pu.value)) == (64, 9, 16)
    assert int(dut.trim.value) == 0


@cocotb.test()
async def fir_register_ignores_code_3(dut):
    harness = Harness(dut, StandInLane())
    await harness.start()
    for written, held in ((1, 1), (3, 1), (0, 0), (3, 0), (2, 2), (3, 2), (7, 2), (5, 1)):
        await harness.write(FIR, written)
        await FallingEdge(dut.clk_word)
        assert int(dut.fir.value) == held, f"fir {int(dut.fir.value)} after a write of {written}"
        assert await harness.read(FIR) == held


@cocotb.test()
async def training_ends_in_done(dut):
    harness, lane, status = await trained(dut, odd_window=(46, 77), symbol_shift=5)
    assert status == DONE_STATUS, status_text(status)
    assert harness.ck_en_violations == 0

    # ZQ: offset -5.4 steps (trim +5 has bit 5 set), matches at 13.4 and 18.6.
    # The 0.4 steps left move them by 0.02 codes, so pull-up 13 and pull-down 18
    # are the last weak codes and the next ones are kept.
    assert int(dut.zq_trim.value) == 32 | 5
    assert (int(dut.zq_pu.value), int(dut.zq_pd.value)) == (14, 19)

    # Level comparators cancel their offsets to within a step
    trim = trims(dut)
    for c in (0, 2, 4, 6, 7, 9, 11, 13):
        assert abs(lane.offsets[c] + trim_steps(trim[c])) < 1.0, f"comparator {c}"

    # Delay at the even centre (40..71), skew 6 moves the odd centre 61.5 onto it
    assert int(dut.delay.value) == 56
    assert int(dut.skew.value) == 6

    # Ladder taps on the levels, data comparators at their eye centres
    taps = lane.taps(int(dut.base.value), int(dut.span.value))
    assert abs(taps[0] - LEVELS_MV[0]) <= 6 and abs(taps[6] - LEVELS_MV[3]) <= 10, taps
    for c in (1, 3, 5, 8, 10, 12):
        j = c % 7
        middle = (LEVELS_MV[j // 2] + LEVELS_MV[j // 2 + 1]) / 2
        best = (middle - taps[j]) / TRIM_STEP_MV - lane.offsets[c]
        shift = trim_steps(trim[c])
        assert abs(shift - best) <= 2.0, f"comparator {c}: trim {trim[c]} ({shift:.1f} steps), centre {best:.1f}"

    # FFE taps within their bound, c0 at 16
    ffe = int(dut.registers.ffe.value)
    pre, main, post = [((ffe >> (6 * i)) & 63) - (64 if (ffe >> (6 * i)) & 32 else 0) for i in range(3)]
    assert main == 16 and abs(pre) + abs(post) <= 2

    # The check ran on a locked checker for at least 64 words
    assert harness.state_entry[12] - harness.state_entry[CHECK] >= 16 + 64

    # word_rx is word_tx after alignment, at a fixed latency
    generator = random.Random(2)
    sent, received = [], []
    for _ in range(48):
        word = generator.getrandbits(32)
        dut.word_tx.value = word
        sent.append(word)
        await FallingEdge(dut.clk_word)
        received.append(int(dut.word_rx.value))
    latencies = [delay for delay in range(1, 16)
                 if all(received[n] == sent[n - delay] for n in range(20, 48))]
    assert len(latencies) == 1, latencies
    dut._log.info("word_rx follows word_tx by %d words", latencies[0])


@cocotb.test()
async def strobe_trim_takes_up_what_skew_cannot(dut):
    # The odd centre (85.5) sits 30 codes after the even centre (55.5), and
    # skew reaches 12 codes. Strobe trim 4 moves it 10 codes closer, so trim 0
    # is tried next, where skew 7 leaves one code. Delay, skew and strobe trim
    # are final once the sequencer enters ALIGN, so the run stops there.
    harness, _, status = await trained(dut, until=ALIGN, odd_window=(70, 101), trim_odd_codes=-2.5)
    assert status == ALIGNING_STATUS, status_text(status)
    assert (int(dut.strobe_trim.value), int(dut.skew.value), int(dut.delay.value)) == (0, 7, 56)
    assert harness.ck_en_violations == 0


@cocotb.test()
async def odd_window_follows_the_even_window(dut):
    # Each ADC sees an eye every unit interval. The longer even window is the
    # later one (centre 87.5) and the longer odd window the earlier one, so the
    # odd window of the same interval (centre 88) must be taken instead.
    harness, _, status = await trained(dut, until=ALIGN, even_window=[(10, 31), (76, 99)],
                                       odd_window=[(8, 33), (78, 98)])
    assert status == ALIGNING_STATUS, status_text(status)
    assert (int(dut.skew.value), int(dut.delay.value)) == (4, 88)
    assert harness.ck_en_violations == 0


@cocotb.test()
async def zq_open_fails_in_zq_pu(dut):
    _, _, status = await trained(dut, zq="open")
    assert status == failed_in(2), status_text(status)
    assert int(dut.zq_pu.value) == 0


@cocotb.test()
async def zq_short_fails_in_zq_pu(dut):
    _, _, status = await trained(dut, zq="short")
    assert status == failed_in(2), status_text(status)
    assert int(dut.zq_pu.value) == 31


@cocotb.test()
async def zq_pull_down_off_range_fails_in_zq_pd(dut):
    _, _, status = await trained(dut, pd_match=31.5)
    assert status == failed_in(3), status_text(status)


@cocotb.test()
async def offset_beyond_trim_fails_in_offset(dut):
    offsets = [0.4] * 14
    offsets[9] = 160.0
    _, _, status = await trained(dut, offsets=offsets)
    assert status == failed_in(4), status_text(status)


@cocotb.test()
async def no_strobe_fails_in_offset(dut):
    _, _, status = await trained(dut, strobe=False)
    assert status == failed_in(4), status_text(status)


@cocotb.test()
async def short_window_fails_in_sweep(dut):
    harness, _, status = await trained(dut, even_window=(60, 62))
    assert status == failed_in(5), status_text(status)
    assert harness.ck_en_violations == 0


@cocotb.test()
async def error_in_checked_words_fails_in_check(dut):
    # The odd window sits early, so the second sweep runs at skew 0 and skew 2
    # brings the odd centre (49.5) onto the even centre (55.5).
    lane = StandInLane(odd_window=(34, 65), symbol_shift=11)
    harness = Harness(dut, lane)
    await harness.start()

    async def flip_in_check():
        while harness.status & 0x1F != CHECK:
            await FallingEdge(dut.clk_word)
        lane.flips = {lane.words + 40}

    cocotb.start_soon(flip_in_check())
    status = await harness.train()
    assert status == failed_in(CHECK), status_text(status)
    assert int(dut.skew.value) == 2 and int(dut.delay.value) == 56
    assert int(dut.aligner.offset.value) == 11
    assert int(dut.aligner.aligned.value) == 1
