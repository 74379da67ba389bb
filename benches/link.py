#!/usr/bin/env python3
"""link bench: characterise every block at the corner, train pam_core on the model, estimate the error rate.

Run by signoff once per corner, or alone as `python benches/link.py --corner ss`.
"""

import argparse
import json
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import ber, centre, link, sampler  # noqa: E402
from model import corner as setup  # noqa: E402
from model.characterise import characterise  # noqa: E402
from eldwell import rtl, training  # noqa: E402

SYMBOLS = 131072
NOISE = 2e-3
JITTER = 1.5e-12
PARAMS = "link_params.json"


def train(params_path, folder, log=print):
    """pam_core's training around the corner; the result and the model settings of its codes."""
    result = training.train(params_path, folder)
    log(f"training at the corner: {result['text']} after {result['words']} words")
    settings = training.model_settings(result) if result["done"] else None
    return result, settings


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--out", default=None, help="run folder outside signoff (default build/model/CORNER)")
    ap.add_argument("--params", default=None, help="a characterised corner to reuse instead of simulating")
    ap.add_argument("--symbols", type=int, default=SYMBOLS)
    args = ap.parse_args(argv)
    began = time.time()

    try:
        run = setup.from_environment(args.corner, args.out)
        run.folder.mkdir(parents=True, exist_ok=True)
        if args.params:
            params_path = Path(args.params)
            params = setup.load(params_path)
            print(f"characterised corner read from {args.params}, no block simulated")
        else:
            params = characterise(run)
            params_path = setup.save(params, run.folder / PARAMS)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        simulation_cpu = cpu.ru_utime + cpu.ru_stime

        result, settings = train(params_path, run.folder / "training")
        print(f"training_done = {int(settings is not None)}")
        print(f"training_words = {result['words']}")
        print(f"training_status = {result['status']}")
        print(f"ck_en_violations = {result['ck_en_violations']}")
        if settings is None:
            # No codes, so no estimate: the rows on the estimate fail for want of a figure
            print(f"training ended in {result['text']}, so the model has no codes to estimate with")
            return 0
        pattern = centre.Pattern(args.symbols)
        result = centre.estimate(params, pattern, settings, NOISE, JITTER)
        quiet = centre.quiet_eye(params, pattern, settings)
    except (setup.CharacterisationError, link.LinkError, ber.EstimateError, training.TrainingError,
            rtl.RtlError, ValueError, OSError) as err:
        print(f"link bench failed: {err}", file=sys.stderr)
        return 1

    print(f"codes from the logic: {settings}")
    eyes = result["eyes"]
    figures = {
        "ber_log10": ber.log10_rate(result["rate"]),
        "ber_log10_without_ffe": ber.log10_rate(result["rate_without_ffe"]),
        "expected_bit_errors": result["bit_errors"],
        "wrong_decisions": result["wrong"],
        "eye_mv": min(min(e) for e in eyes.values()) * 1e3,
        "eye_even_mv": min(eyes["even"]) * 1e3,
        "eye_odd_mv": min(eyes["odd"]) * 1e3,
        "eye_quiet_neighbour_mv": quiet * 1e3,
        "symbols": result["symbols"],
        "noise_mv": NOISE * 1e3,
        "jitter_ps": JITTER * 1e12,
        "codes_from_logic": 1,
        "delay_code": settings["delay"],
        "skew_code": settings["skew"],
        "strobe_trim_code": settings["strobe_trim"],
        "base_code": settings["base"],
        "span_code": settings["span"],
        "pu_code": settings["pu"],
        "pd_code": settings["pd"],
        "ffe_pre": settings["taps"][0],
        "ffe_post": settings["taps"][2],
        "simulation_cpu_s": simulation_cpu,
        "model_cpu_s": resource.getrusage(resource.RUSAGE_SELF).ru_utime,
        "runtime_s": time.time() - began,
    }
    for side in sampler.SIDES:
        figures[f"aperture_{side}_ps"] = link.mean_aperture(params, side) * 1e12
        offsets = np.asarray(params["sampler"]["offsets"][side])
        figures[f"offset_{side}_worst_mv"] = float(np.abs(offsets).max() * 1e3)
    figures["searches_left_coarse"] = len(params["sampler"].get("unresolved", []))
    figures["duty_even_pct"] = params["strobe"]["duty_even"] * 100
    figures["duty_odd_pct"] = params["strobe"]["duty_odd"] * 100
    centre.write_samples(run.folder / "adc_input.csv", result["samples"])
    (run.folder / "link_figures.json").write_text(json.dumps(
        {"figures": figures, "settings": {k: v for k, v in settings.items()}}, indent=1,
        default=float))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
