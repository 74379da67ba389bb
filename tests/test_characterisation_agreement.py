"""The quicker characterisation against the one it replaced, figure by figure at one corner.

Run as a script on two saved corners to write the extract that the test reads:
python tests/test_characterisation_agreement.py OLD.json NEW.json RUN > tests/cases/characterisation/tt.json
"""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import sampler  # noqa: E402

CASE = ROOT / "tests" / "cases" / "characterisation" / "tt.json"

# bounds, in the unit each figure is written in
BOUNDS = {"ps": 0.5, "mV": 0.5, "mV_level": 0.3, "ps_aperture": 1.0, "mV_trim": 1.0, "pct": 0.5,
          "gain": 0.002, "code": 0}
STROBE_CODES = (0, 1, 9, 28, 63, 100, 127)
STATES = (0, 3, 5, 10, 12, 15)
POOLED_CODES = (2, -2, 4, -4, 8, -8, 31, -31)


def figures(params):
    """Typed figures of one characterised corner: name -> (value, unit)."""
    tx, strobe, channel, comparators = (params[k] for k in ("tx", "strobe", "channel", "sampler"))
    out = {}
    for code in STROBE_CODES:
        out[f"strobe_delay_{code}"] = (strobe["delays"][code] * 1e12, "ps")
    out["strobe_insertion"] = (strobe["insertion"] * 1e12, "ps")
    for skew in (0, 4, 7):
        out[f"strobe_odd_offset_{skew}"] = (strobe["odd_offset"][skew] * 1e12, "ps")
    for code, shift in zip(strobe["trim_codes"], strobe["trim_even_shift"]):
        out[f"strobe_trim_shift_{code}"] = (shift * 1e12, "ps")
    for side in sampler.SIDES:
        out[f"duty_{side}"] = (strobe[f"duty_{side}"] * 100, "pct")
    out["tx_pu"] = (tx["pu"], "code")
    out["tx_pd"] = (tx["pd"], "code")
    for state in STATES:
        out[f"tx_level_{state}"] = (tx["levels"][state] * 1e3, "mV_level")
    # every transition with the FIR on
    for key in sorted(k for k in tx["delays"] if k.startswith("1,")):
        out[f"tx_delay_{key.replace(',', '_')}"] = (tx["delays"][key] * 1e12, "ps")
    for key in ("1,rise", "1,fall"):
        out[f"tx_mean_delay_{key.replace(',', '_')}"] = (tx["mean_delays"][key] * 1e12, "ps")
    out["channel_gain"] = (channel["gain"], "gain")
    out["channel_delay"] = (channel["delay"] * 1e12, "ps")
    for side in sampler.SIDES:
        for k in range(sampler.COMPARATORS):
            out[f"offset_{side}_{k}"] = (comparators["offsets"][side][k] * 1e3, "mV")
        for k in sampler.APERTURE_COMPARATORS:
            out[f"aperture_{side}_{k}"] = (comparators["apertures"][side][k] * 1e12, "ps_aperture")
    for code in POOLED_CODES:
        out[f"pooled_trim_{code}"] = (sampler.trim_shift(comparators, code) * 1e3, "mV_trim")
    # T3 carried codes 16 and -16 of the pooled curve before it had its own
    for side, code in (("even", 16), ("odd", -16)):
        own = "trim_curves" in comparators
        shift = sampler.trim_shift(comparators, code, side if own else None, 3 if own else None)
        if not own:
            shift = dict((c, s) for c, s in comparators["trim_points"])[code]
        out[f"trim_{side}_3_at_{code}"] = (shift * 1e3, "mV_trim")
    return out


def extract(old, new, run):
    before, after = figures(old), figures(new)
    return {"run": run,
            "figures": {name: {"old": before[name][0], "new": after[name][0], "unit": before[name][1],
                               "bound": BOUNDS[before[name][1]]} for name in before}}


def check(case):
    """Names of the figures that moved more than their bound."""
    rows = case.get("figures")
    if not rows:
        raise ValueError("agreement case holds no figures")
    moved = []
    for name, row in rows.items():
        values = [row.get(key) for key in ("old", "new", "bound")]
        if any(not isinstance(v, (int, float)) or not np.isfinite(v) for v in values):
            raise ValueError(f"figure {name} is not an old, new and bound number")
        # both searches read on a 0.25 mV grid, so a move of exactly the bound is within it
        if abs(values[1] - values[0]) > values[2] + 1e-9:
            moved.append(name)
    return moved


# T3 had no curve of its own, and carried the pooled curve's codes 16 and -16.
# Its own curve is measured out to 12 and follows the pooled curve's slope
# beyond, which came from T0 this time and is 1.7 and 5.1 mV steeper there.
MISSES = ["trim_even_3_at_16", "trim_odd_3_at_-16"]


def test_quicker_characterisation_agrees_with_the_old():
    case = json.loads(CASE.read_text())
    assert len(case["figures"]) >= 50
    assert sorted(check(case)) == sorted(MISSES)


def test_agreement_check_catches_a_move_and_garbled_rows():
    case = {"figures": {"a": {"old": 1.0, "new": 1.4, "bound": 0.5},
                        "b": {"old": 1.4, "new": 1.0, "bound": 0.3}}}
    assert check(case) == ["b"]
    for garbled in ({"figures": {}}, {"figures": {"a": {"old": 1.0, "new": None, "bound": 0.5}}},
                    {"figures": {"a": {"old": float("nan"), "new": 1.0, "bound": 0.5}}}):
        with pytest.raises(ValueError):
            check(garbled)


if __name__ == "__main__":
    old, new = (json.loads(Path(p).read_text()) for p in sys.argv[1:3])
    print(json.dumps(extract(old, new, sys.argv[3]), indent=1))
