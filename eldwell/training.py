"""Training by pam_core in Icarus around a characterised corner, and the codes it hands to the lane."""

import json
import math
from pathlib import Path

from . import rtl

MODULE = "corner_training"
TRIMS = 14
SIDE = 7
IREF_SINK_UA = 20
FIR_CODES = (0, 1, 2)


class TrainingError(RuntimeError):
    pass


def trim_field(code):
    """8-bit sign-magnitude field of a signed trim, as the comparator's pins take it."""
    code = int(code)
    if abs(code) > 127:
        raise TrainingError(f"trim {code} is beyond 127")
    return (abs(code) & 127) | (128 if code > 0 else 0)


def lane_codes(result):
    """Codes of the transistor lane from a training result (corner_training's JSON)."""
    try:
        controls = result["controls"]
        trims = [int(t) for t in controls["trim"]]
        codes = {
            "fir": int(controls["fir"]),
            "pu": int(controls["zq_pu"]),
            "pd": int(controls["zq_pd"]),
            "base": int(controls["base"]),
            "span": int(controls["span"]),
            "delay": int(controls["delay"]),
            "skew": int(controls["skew"]),
            "strobe_trim": int(controls["strobe_trim"]),
        }
    except (KeyError, TypeError, ValueError) as err:
        raise TrainingError(f"training result lacks a code: {err}") from None
    if len(trims) != TRIMS:
        raise TrainingError(f"{len(trims)} comparator trims, not {TRIMS}")
    widths = {"pu": 5, "pd": 5, "base": 4, "span": 4, "delay": 7, "skew": 3, "strobe_trim": 4,
              "fir": 2}
    for name, width in widths.items():
        if not 0 <= codes[name] < 1 << width:
            raise TrainingError(f"{name} code {codes[name]} does not fit {width} bits")
    if codes["fir"] not in FIR_CODES:
        raise TrainingError(f"fir code {codes['fir']} is none of {FIR_CODES}")
    codes["trim_even"] = [trim_field(t) for t in trims[:SIDE]]
    codes["trim_odd"] = [trim_field(t) for t in trims[SIDE:]]
    codes["trims"] = trims
    codes["iref_sink_ua"] = IREF_SINK_UA
    return codes


def model_settings(result):
    """Settings of the link model's estimate from a training result."""
    codes = lane_codes(result)
    taps = result.get("ffe")
    if not isinstance(taps, list) or len(taps) != 3:
        raise TrainingError(f"training result has no three FFE taps: {taps!r}")
    return {"pu": codes["pu"], "pd": codes["pd"], "fir": codes["fir"], "base": codes["base"], "span": codes["span"],
            "delay": codes["delay"], "skew": codes["skew"], "strobe_trim": codes["strobe_trim"],
            "trims": codes["trims"], "taps": tuple(int(t) for t in taps)}


def train(params_path, folder, skew_ps=0.0):
    """Train pam_core around the corner in params_path, with the neighbour skew_ps late; returns the result."""
    skew_ps = float(skew_ps)
    if not math.isfinite(skew_ps):
        raise TrainingError(f"neighbour skew {skew_ps} ps is not a number")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "trained.json"
    out.unlink(missing_ok=True)
    outcome = rtl.cocotb_run("pam_core", MODULE, folder / "sim", extra_env={
        "LOGIC_LANE_PARAMS": str(Path(params_path).resolve()), "LOGIC_CODES": str(out.resolve()),
        "LOGIC_NEIGHBOUR_SKEW_PS": repr(skew_ps)})
    if not all(outcome.values()) or not out.is_file():
        raise TrainingError(f"training run did not finish, see {folder / 'sim'}")
    try:
        result = json.loads(out.read_text())
    except json.JSONDecodeError as err:
        raise TrainingError(f"{out}: {err}") from None
    if not isinstance(result, dict) or "status" not in result:
        raise TrainingError(f"{out} holds no training result")
    if result.get("neighbour_skew_ps") != skew_ps:
        raise TrainingError(f"{out} was trained with the neighbour at {result.get('neighbour_skew_ps')} ps, "
                            f"not {skew_ps} ps")
    return result
