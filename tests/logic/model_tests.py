"""cocotb training cases of pam_core around the link model (model.lane.AnalogLane).

The characterised corner comes from the JSON file named by LOGIC_LANE_PARAMS,
and a summary of every case goes to LOGIC_SUMMARY. LOGIC_FIR sets the fir
register (0 off, 1 the 3/15 FIR, 2 the split FIR, its reset value).
"""

import copy
import json
import os
import sys
from pathlib import Path

import cocotb

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model import link, tx  # noqa: E402
from model import corner as setup  # noqa: E402
from model.lane import AnalogLane  # noqa: E402

from harness import FIR, Harness, status_text  # noqa: E402

SEED = 1
NOISE_MV = 2.0
JITTER_PS = 1.5
LOSSY_DB = 20.0
# The comparator's own sigma, not the specification's 10 mV per device. Its pair
# and latch average unit devices, which brings it to 5.75 mV (single-device
# sensitivities at tt, benches/strongarm_tb.sp), and the trim range is sized for
# four of that. Four times 10 mV would put the comparators near seven sigma.
OFFSET_SIGMA_MV = 5.75
DATA_COMPARATORS = (1, 3, 5)
DONE_STATUS = 0x40 | 12

PARAMS = setup.load(os.environ["LOGIC_LANE_PARAMS"])
SUMMARY = Path(os.environ["LOGIC_SUMMARY"])
FIR_CODE = int(os.environ.get("LOGIC_FIR", str(tx.FIR_DEFAULT)))
results = {}


def record(case, harness, status, **extra):
    controls = harness.controls
    results[case] = {"status": status, "text": status_text(status), "words": harness.words,
                     "ck_en_violations": harness.ck_en_violations,
                     "codes": {k: controls.get(k) for k in ("zq_pu", "zq_pd", "zq_trim", "trim",
                                                            "delay", "skew", "base", "span", "fir")},
                     **extra}
    SUMMARY.write_text(json.dumps(results, indent=1))


async def train(dut, case, params=PARAMS, **faults):
    lane = AnalogLane(params, seed=SEED, noise_mv=NOISE_MV, jitter_ps=JITTER_PS, **faults)
    harness = Harness(dut, lane)
    await harness.start()
    await harness.write(FIR, FIR_CODE)
    status = await harness.train()
    dut._log.info("%s: %s after %d words, states entered at %s", case, status_text(status),
                  harness.words, harness.state_entry)
    return harness, status


def thresholds_mv(params, codes):
    volts = link.thresholds(params, codes["base"], codes["span"], codes["trim"])
    return {side: [1e3 * v for v in volts[side]] for side in ("even", "odd")}


@cocotb.test()
async def training_ends_in_done(dut):
    harness, status = await train(dut, "done")
    record("done", harness, status)
    assert status == DONE_STATUS, status_text(status)
    assert harness.ck_en_violations == 0
    assert harness.controls["fir"] == FIR_CODE


@cocotb.test()
async def open_zq_fails_in_zq_pu(dut):
    harness, status = await train(dut, "zq_open", zq="open")
    record("zq_open", harness, status)
    assert status == 0x80 | 2, status_text(status)


@cocotb.test()
async def shorted_zq_fails_in_zq_pu(dut):
    harness, status = await train(dut, "zq_short", zq="short")
    record("zq_short", harness, status)
    assert status == 0x80 | 2, status_text(status)


@cocotb.test()
async def no_strobe_fails_in_offset(dut):
    # Without a strobe the latches hold their reset bits, so every offset
    # search runs to the end of its trim range
    harness, status = await train(dut, "no_strobe", strobe=False)
    record("no_strobe", harness, status)
    assert status == 0x80 | 4, status_text(status)


@cocotb.test()
async def lossy_channel_fails_in_sweep(dut):
    harness, status = await train(dut, "lossy", extra_loss_db=LOSSY_DB)
    record("lossy", harness, status)
    assert status == 0x80 | 5, status_text(status)


@cocotb.test()
async def data_comparators_at_four_sigma_still_centre(dut):
    # The shift adds to the offsets drawn for the corner, so the worst data
    # comparator lies beyond four sigma
    params = copy.deepcopy(PARAMS)
    shift = 4 * OFFSET_SIGMA_MV * 1e-3
    for side, sign in (("even", 1), ("odd", -1)):
        for j in DATA_COMPARATORS:
            params["sampler"]["offsets"][side][j] += sign * shift
    harness, status = await train(dut, "four_sigma", params=params)

    # The centred thresholds must not depend on the offsets that the trims took up
    moved = None
    if status == DONE_STATUS and results.get("done", {}).get("status") == DONE_STATUS:
        nominal = thresholds_mv(PARAMS, results["done"]["codes"])
        shifted = thresholds_mv(params, harness.controls)
        moved = max(abs(shifted[side][j] - nominal[side][j])
                    for side in ("even", "odd") for j in DATA_COMPARATORS)
    record("four_sigma", harness, status, threshold_moved_mv=moved)
    assert status == DONE_STATUS, status_text(status)
    assert moved is not None, "the nominal case did not end in done"
    assert moved <= 6.0, f"centred thresholds moved {moved:.1f} mV with the offsets"
