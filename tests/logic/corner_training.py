"""cocotb run of pam_core's training around the link model of one corner; writes the trained codes.

The characterised corner comes from LOGIC_LANE_PARAMS, the neighbour's skew
(ps, positive late) from LOGIC_NEIGHBOUR_SKEW_PS, and the codes go to
LOGIC_CODES as JSON. The run itself fails only if training does not end.
"""

import json
import os
import sys
from pathlib import Path

import cocotb

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model import corner as setup  # noqa: E402
from model import tx  # noqa: E402
from model.lane import AnalogLane  # noqa: E402

from harness import DONE, FAIL, FFE, FIR, Harness, status_text  # noqa: E402

SEED = 1
NOISE_MV = 2.0
JITTER_PS = 1.5


def signed6(value):
    value &= 63
    return value - 64 if value & 32 else value


@cocotb.test()
async def train_at_corner(dut):
    params = setup.load(os.environ["LOGIC_LANE_PARAMS"])
    skew_ps = float(os.environ.get("LOGIC_NEIGHBOUR_SKEW_PS", "0"))
    lane = AnalogLane(params, seed=SEED, noise_mv=NOISE_MV, jitter_ps=JITTER_PS, skew_ps=skew_ps)
    harness = Harness(dut, lane)
    await harness.start()
    await harness.write(FIR, tx.FIR_DEFAULT)
    status = await harness.train()
    taps = await harness.read(FFE)
    controls = dict(harness.controls)
    result = {
        "status": status,
        "text": status_text(status),
        "done": bool(status & DONE) and not status & FAIL,
        "words": harness.words,
        "ck_en_violations": harness.ck_en_violations,
        "states_entered": {str(k): v for k, v in harness.state_entry.items()},
        "controls": controls,
        "ffe": [signed6(taps), signed6(taps >> 6), signed6(taps >> 12)],
        "neighbour_skew_ps": skew_ps,
    }
    Path(os.environ["LOGIC_CODES"]).write_text(json.dumps(result, indent=1))
    dut._log.info("training at the corner: %s after %d words", status_text(status), harness.words)
