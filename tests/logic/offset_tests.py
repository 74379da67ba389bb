"""pam_core's offset state around the characterised comparators of one seed (eldwell.offset.OffsetLane).

OFFSET_SETTING names the JSON of the comparators, and the trims go to OFFSET_RESULT.
"""

import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from eldwell.offset import OffsetLane  # noqa: E402

from harness import CONTROL, FAIL, Harness, signed_trim, status_text  # noqa: E402

OFFSET, SWEEP = 4, 5
WORD_LIMIT = 8000


@cocotb.test()
async def offset_state_trims_every_comparator(dut):
    setting = json.loads(Path(os.environ["OFFSET_SETTING"]).read_text())
    lane = OffsetLane(setting["sampler"], setting["vdd"], seed=setting["seed"],
                      noise_mv=setting["noise_mv"])
    harness = Harness(dut, lane)
    await harness.start()
    await harness.write(CONTROL, 1)

    # Training stops being of interest once the sweep starts or a state fails
    status = 0
    for _ in range(WORD_LIMIT):
        await FallingEdge(dut.clk_word)
        status = int(dut.status.value)
        if status & FAIL or status & 0x1F >= SWEEP:
            break

    field = int(dut.trim.value)
    trims = [signed_trim((field >> (8 * c)) & 255) for c in range(14)]
    if status & FAIL:
        # the state stops on the first comparator that ends on a range end
        ends = [c for c, t in enumerate(trims) if abs(t) == 127]
        finished = ends[0] + 1 if (status & 0x1F) == OFFSET and ends else 0
    else:
        finished = 14 if status & 0x1F >= SWEEP else 0
    Path(os.environ["OFFSET_RESULT"]).write_text(json.dumps({
        "status": status, "text": status_text(status), "trims": trims, "finished": finished,
        "words": harness.words, "calibration_words": lane.calibration_words,
        "entered": harness.state_entry}, indent=1))
    dut._log.info("%s after %d words, trims %s", status_text(status), harness.words, trims)
    assert status & 0x1F == SWEEP and not status & FAIL, status_text(status)
