"""cocotb harness of pam_core: clock, reset, register access and the lane loop."""

from collections import deque

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

WORD_PS = 2000
LATENCY_WORDS = 2      # the gearboxes' latency between slices and decisions
RESET_GAP_WORDS = 3    # words without rx_valid after rx_reset, as the FIFO refills

CONTROL, FIR, STATUS, ZQ = 0x00, 0x04, 0x08, 0x0C
TRIM0, DELAY, LADDER, FFE, ERRORS = 0x10, 0x48, 0x4C, 0x50, 0x54

DONE, FAIL = 0x40, 0x80


def signed_trim(code):
    """Signed value of a 6-bit trim; bit 5 set raises the threshold and counts positive."""
    magnitude = code & 31
    return magnitude if code & 32 else -magnitude


def status_text(status):
    state = status & 0x1F
    if status & FAIL:
        return f"FAIL in state {state}"
    if status & DONE:
        return "done"
    return f"state {state}"


class Harness:
    def __init__(self, dut, lane):
        self.dut = dut
        self.lane = lane
        self.pipe = deque()
        self.gap = 0
        self.words = 0
        self.ck_en_violations = 0
        self.last = None
        self.controls = {}
        self.status = 0
        self.state_entry = {}

    async def start(self):
        dut = self.dut
        cocotb.start_soon(Clock(dut.clk_word, WORD_PS, unit="ps").start())
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "word_tx",
                     "rx_symbols", "rx_valid", "zq_up"):
            getattr(dut, name).value = 0
        dut.rst_n.value = 0
        for _ in range(3):
            await RisingEdge(dut.clk_word)
        dut.rst_n.value = 1
        for _ in range(3):
            await RisingEdge(dut.clk_word)
        cocotb.start_soon(self.loop())

    def read_controls(self):
        dut = self.dut
        trim = int(dut.trim.value)
        return {
            "zq_pu": int(dut.zq_pu.value), "zq_pd": int(dut.zq_pd.value),
            "zq_trim": int(dut.zq_trim.value), "zq_sel": int(dut.zq_sel.value),
            "trim": [signed_trim((trim >> (6 * c)) & 63) for c in range(14)],
            "cal": int(dut.cal.value), "delay": int(dut.delay.value),
            "skew": int(dut.skew.value), "strobe_trim": int(dut.strobe_trim.value),
            "ck_en": int(dut.ck_en.value), "base": int(dut.base.value),
            "span": int(dut.span.value), "fir": int(dut.fir.value),
        }

    async def loop(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.clk_word)
            controls = self.read_controls()
            slices = {name: int(getattr(dut, name).value)
                      for name in ("m1", "m2", "m3", "p1", "p2", "p3")}
            status = int(dut.status.value)
            if status & 0x1F != self.status & 0x1F:
                self.state_entry[status & 0x1F] = self.words
            self.status = status

            # Delay and skew may change only while the clock buffers are closed
            if self.last is not None:
                moved = (controls["delay"], controls["skew"]) != (self.last["delay"], self.last["skew"])
                if moved and (controls["ck_en"] or self.last["ck_en"]):
                    self.ck_en_violations += 1
            self.last = controls
            self.controls = controls

            self.pipe.append(self.lane.word(slices, controls))
            if int(dut.rx_reset.value):
                self.gap = RESET_GAP_WORDS
                self.pipe.clear()
            if len(self.pipe) > LATENCY_WORDS and self.gap == 0:
                dut.rx_symbols.value = self.pipe.popleft()
                dut.rx_valid.value = 1
            else:
                if len(self.pipe) > LATENCY_WORDS:
                    self.pipe.popleft()
                dut.rx_valid.value = 0
                self.gap = max(0, self.gap - 1)
            dut.zq_up.value = self.lane.zq_up(controls)
            self.words += 1

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk_word)
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = address
        dut.pwdata.value = data
        await FallingEdge(dut.clk_word)
        dut.penable.value = 1
        await FallingEdge(dut.clk_word)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk_word)
        dut.psel.value = 1
        dut.pwrite.value = 0
        dut.paddr.value = address
        await FallingEdge(dut.clk_word)
        dut.penable.value = 1
        await RisingEdge(dut.clk_word)
        value = int(dut.prdata.value)
        await FallingEdge(dut.clk_word)
        dut.psel.value = 0
        dut.penable.value = 0
        return value

    async def train(self, control=0, limit_words=120_000):
        """Start training and return the status once it is done or failed."""
        await self.write(CONTROL, control | 1)
        for _ in range(limit_words):
            await FallingEdge(self.dut.clk_word)
            status = int(self.dut.status.value)
            if status & (DONE | FAIL):
                # Let the lane loop see the last state too
                await FallingEdge(self.dut.clk_word)
                return status
        raise AssertionError(f"training still running after {limit_words} words "
                             f"({status_text(status)})")
