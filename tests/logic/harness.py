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

# A training that runs past this many word clocks is stuck. The longest case
# takes about 42,000, trying three strobe trims around the stand-in lane.
LIMIT_WORDS = 60_000

CODES = ("zq_pu", "zq_pd", "zq_trim", "zq_sel", "cal", "delay", "skew", "strobe_trim", "ck_en",
         "base", "span", "fir")
SLICES = ("m1", "m2", "m3", "p1", "p2", "p3", "q1", "q2", "q3")
INPUTS = ("psel", "penable", "pwrite", "paddr", "pwdata", "word_tx", "rx_symbols", "rx_valid",
          "zq_up")


def signed_trim(code):
    """Signed value of an 8-bit trim; bit 7 set raises the threshold and counts positive."""
    magnitude = code & 127
    return magnitude if code & 128 else -magnitude


def value_of(handle):
    # Read the raw bit string rather than handle.value, which builds a
    # LogicArray first, because the loop reads 23 signals a word. X or Z
    # still raises ValueError.
    return int(handle._handle.get_signal_val_binstr(), 2)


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

        # handles looked up once, as the loop reads them every word
        self.codes = [(name, getattr(dut, name)) for name in CODES]
        self.slices = [(name, getattr(dut, name)) for name in SLICES]
        self.trim = dut.trim

    async def start(self):
        dut = self.dut
        cocotb.start_soon(Clock(dut.clk_word, WORD_PS, unit="ps").start())
        for name in INPUTS:
            getattr(dut, name).value = 0
        dut.rst_n.value = 0
        for _ in range(3):
            await RisingEdge(dut.clk_word)
        dut.rst_n.value = 1
        for _ in range(3):
            await RisingEdge(dut.clk_word)
        cocotb.start_soon(self.loop())

    def read_controls(self):
        controls = {name: value_of(handle) for name, handle in self.codes}
        trim = value_of(self.trim)
        controls["trim"] = [signed_trim((trim >> (8 * c)) & 255) for c in range(14)]
        return controls

    async def loop(self):
        dut = self.dut
        falling = FallingEdge(dut.clk_word)
        rx_reset, rx_symbols, rx_valid, zq = dut.rx_reset, dut.rx_symbols, dut.rx_valid, dut.zq_up
        status_handle = dut.status
        inputs = {}
        while True:
            await falling
            controls = self.read_controls()
            slices = {name: value_of(handle) for name, handle in self.slices}
            status = value_of(status_handle)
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
            if value_of(rx_reset):
                self.gap = RESET_GAP_WORDS
                self.pipe.clear()
            valid = len(self.pipe) > LATENCY_WORDS and self.gap == 0
            if valid:
                rx_symbols.value = self.pipe.popleft()
            else:
                if len(self.pipe) > LATENCY_WORDS:
                    self.pipe.popleft()
                self.gap = max(0, self.gap - 1)
            # Inputs are written only when they change, as each write costs a simulator call
            if valid != inputs.get("rx_valid"):
                inputs["rx_valid"] = valid
                rx_valid.value = int(valid)
            zq_up = self.lane.zq_up(controls)
            if zq_up != inputs.get("zq_up"):
                inputs["zq_up"] = zq_up
                zq.value = zq_up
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

    async def train(self, control=0, limit_words=LIMIT_WORDS, until=None):
        """Start training and return the status once it is done or failed, or enters state until."""
        await self.write(CONTROL, control | 1)
        falling = FallingEdge(self.dut.clk_word)
        status_handle = self.dut.status
        for _ in range(limit_words):
            await falling
            status = value_of(status_handle)
            if status & (DONE | FAIL) or status & 0x1F == until:
                # Let the lane loop see the last state too
                await falling
                return status
        raise AssertionError(f"training still running after {limit_words} words "
                             f"({status_text(status)})")
