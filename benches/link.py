#!/usr/bin/env python3
"""link bench: characterise every block at the corner, train pam_core on the model, estimate the error rate.

Run by signoff once per corner, or alone as `python benches/link.py --corner ss`.
"""

import argparse
import json
import resource
import subprocess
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
NOISE = centre.NOISE
JITTER = centre.JITTER
PARAMS = "link_params.json"
# neighbour skew budget of the byte, and the grid that looks for its worst
SKEW_BUDGET = centre.SKEW_BUDGET
SKEW_STEP = 2.5e-12
SWEEP_REACH = 62.5e-12
# A coarse reference centring worse than this on the short pattern has no
# open eye to refine, as with a ladder tap far off. The refinement would then
# walk every timing code with every trim at its end, at about half a minute a
# code, so the bench goes straight to training with the neighbour aligned.
NO_EYE_LOG10 = -2.0


class Clock:
    """CPU seconds of this process and of its children, part by part."""

    def __init__(self):
        self.parts = {}
        self.last = self.now()

    @staticmethod
    def now():
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

    def lap(self, name):
        now = self.now()
        self.parts[name] = self.parts.get(name, 0.0) + now - self.last
        self.last = now


def eye_open(log10_rate):
    """True when the coarse reference centring leaves an eye worth refining."""
    if not np.isfinite(log10_rate) and log10_rate != -np.inf:
        raise link.LinkError(f"estimate log10 {log10_rate} is not a rate")
    return log10_rate <= NO_EYE_LOG10


def skew_grid(reach, step=SKEW_STEP):
    return centre.skew_grid(reach, step)


def worst_skew(params, pattern, aligned, log=print):
    """Worst neighbour skew within the budget, at the timing of the reference centring found aligned."""
    worst, rates = centre.search_skew(
        lambda skews: centre.skew_sweep(params, pattern, aligned, NOISE, JITTER, skews), skew_grid(SKEW_BUDGET))
    log("estimate against neighbour skew: " + ", ".join(
        f"{skew * 1e12:+.2f} ps {ber.log10_rate(rate):.2f}" for skew, rate in sorted(rates.items())))
    return worst


def commit():
    try:
        return subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"],
                              capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"


def train(params_path, folder, skew, log=print):
    """pam_core's training around the corner; the result and the model settings of its codes."""
    result = training.train(params_path, folder, skew_ps=skew * 1e12)
    log(f"training at the corner: {result['text']} after {result['words']} words")
    settings = training.model_settings(result) if result["done"] else None
    return result, settings


def sweep(params, params_path, corner, out, symbols):
    """The estimate against neighbour skew over half a UI either way, written as a table."""
    pattern = centre.Pattern(symbols)
    aligned, _ = centre.reference(params, pattern, NOISE, JITTER)
    rates = centre.skew_sweep(params, pattern, aligned, NOISE, JITTER, skew_grid(SWEEP_REACH))
    worst = centre.worst_skew({s: r for s, r in rates.items() if abs(s) <= SKEW_BUDGET + 1e-15})
    lines = [f"# Error-rate estimate against neighbour skew at {corner}", "",
             f"Written by `make skew CORNER={corner}` (benches/link.py --sweep-skew) at {commit()}, "
             f"from the link model of the {corner} corner {'read with PARAMS' if '--params' in sys.argv else 'characterised by that command'}. "
             f"Model figures over {symbols} symbols with {NOISE * 1e3:g} mV rms noise and "
             f"{JITTER * 1e12:g} ps rms jitter.", "",
             "A positive skew means the neighbour crosses later than the victim. The timing codes are "
             "those of the reference centring with the neighbour aligned, and the data thresholds are "
             "centred again by the estimate at every skew.", "",
             f"The worst skew within the byte's budget of ±{SKEW_BUDGET * 1e12:g} ps is "
             f"{worst * 1e12:+.1f} ps.", "",
             "| Skew (ps) | log10 BER |", "|---:|---:|"]
    lines += [f"| {skew * 1e12:+.1f} | {ber.log10_rate(rate):.2f} |" for skew, rate in rates.items()]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")
    print(f"skew sweep written to {out}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--out", default=None, help="run folder outside signoff (default build/model/CORNER)")
    ap.add_argument("--params", default=None, help="a characterised corner to reuse instead of simulating")
    ap.add_argument("--symbols", type=int, default=SYMBOLS)
    ap.add_argument("--sweep-skew", default=None, metavar="TABLE",
                    help="only sweep the neighbour skew over half a UI either way and write the table")
    args = ap.parse_args(argv)
    began = time.time()
    clock = Clock()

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
        clock.lap("characterisation")
        if args.sweep_skew:
            sweep(params, params_path, run.corner.name, args.sweep_skew, args.symbols)
            return 0

        pattern = centre.Pattern(args.symbols)
        coarse = centre.train(params, pattern, NOISE, JITTER)
        short = centre.shortened(pattern, centre.SEARCH_SYMBOLS)
        opening = ber.log10_rate(centre.estimate(params, short, coarse, NOISE, JITTER)["rate"])
        open_eye = eye_open(opening)
        print(f"reference_open = {int(open_eye)}")
        if open_eye:
            aligned, judged = centre.refine(params, pattern, coarse, NOISE, JITTER)
            skew = worst_skew(params, pattern, aligned)
            print(f"worst neighbour skew within the budget: {skew * 1e12:+.2f} ps")
        else:
            print(f"the coarse reference centring leaves no open eye (log10 {opening:.2f} over "
                  f"{len(short.levels)} symbols), so neither the refinement nor the skew search is run "
                  "and training runs with the neighbour aligned", file=sys.stderr)
            judged, skew = 0, 0.0
        clock.lap("skew_search")

        result, settings = train(params_path, run.folder / "training", skew)
        print(f"training_done = {int(settings is not None)}")
        print(f"training_words = {result['words']}")
        print(f"training_status = {result['status']}")
        print(f"ck_en_violations = {result['ck_en_violations']}")
        clock.lap("training")
        if settings is None:
            # No codes, so no estimate: the rows on the estimate fail for want of a figure
            print(f"training ended in {result['text']}, so the model has no codes to estimate with")
            return 0

        # The reference is centred again on the driver and FIR that the logic trained, so
        # that the gap to the logic's estimate is its centring alone
        driver = {name: settings[name] for name in ("pu", "pd", "fir")}
        print(f"driver codes: characterisation pu {params['tx']['pu']} pd {params['tx']['pd']}, "
              f"trained pu {driver['pu']} pd {driver['pd']} fir {driver['fir']}")
        reference = centre.train(params, pattern, NOISE, JITTER, driver, skew)
        if open_eye:
            reference, more = centre.refine(params, pattern, reference, NOISE, JITTER, skew)
            judged += more
        ideal = centre.estimate(params, pattern, reference, NOISE, JITTER, skew)
        print(f"reference centring judged {judged} sides, estimate {ber.log10_rate(ideal['rate']):.2f}")
        clock.lap("reference")

        result = centre.estimate(params, pattern, settings, NOISE, JITTER, skew)
        quiet = centre.quiet_eye(params, pattern, settings)
        clock.lap("estimate")
    except (setup.CharacterisationError, link.LinkError, ber.EstimateError, training.TrainingError,
            rtl.RtlError, ValueError, OSError) as err:
        print(f"link bench failed: {err}", file=sys.stderr)
        return 1

    print(f"codes from the logic: {settings}")
    print(f"codes of the reference centring: { {k: v for k, v in reference.items() if k != 'means'} }")
    eyes = result["eyes"]
    figures = {
        "ber_log10": ber.log10_rate(result["rate"]),
        "skew_ps": skew * 1e12,
        "ber_log10_ideal": ber.log10_rate(ideal["rate"]),
        "ber_log10_without_ffe": ber.log10_rate(result["rate_without_ffe"]),
        "expected_bit_errors": result["bit_errors"],
        "wrong_decisions": result["wrong"],
        "eye_mv": min(min(e) for e in eyes.values()) * 1e3,
        "eye_even_mv": min(eyes["even"]) * 1e3,
        "eye_odd_mv": min(eyes["odd"]) * 1e3,
        "eye_quiet_neighbour_mv": quiet * 1e3,
        "eye_ideal_mv": min(min(e) for e in ideal["eyes"].values()) * 1e3,
        "symbols": result["symbols"],
        "noise_mv": NOISE * 1e3,
        "jitter_ps": JITTER * 1e12,
        "codes_from_logic": 1,
        "fir_code": settings["fir"],
        "delay_code": settings["delay"],
        "skew_code": settings["skew"],
        "strobe_trim_code": settings["strobe_trim"],
        "base_code": settings["base"],
        "span_code": settings["span"],
        "pu_code": settings["pu"],
        "pd_code": settings["pd"],
        "characterised_pu_code": params["tx"]["pu"],
        "characterised_pd_code": params["tx"]["pd"],
        "ffe_pre": settings["taps"][0],
        "ffe_post": settings["taps"][2],
        "reference_delay_code": reference["delay"],
        "reference_skew_code": reference["skew"],
        "reference_strobe_trim_code": reference["strobe_trim"],
        "reference_pu_code": reference["pu"],
        "reference_pd_code": reference["pd"],
        "reference_fir_code": reference["fir"],
        "reference_sides_judged": judged,
    }
    for side in sampler.SIDES:
        for j in centre.DATA:
            figures[f"centre_error_{side}{j}_mv"] = result["centre_errors"][f"{side}{j}"] * 1e3
    figures["centre_error_worst_mv"] = max(abs(v) for v in result["centre_errors"].values()) * 1e3
    for side in sampler.SIDES:
        figures[f"aperture_{side}_ps"] = link.mean_aperture(params, side) * 1e12
        offsets = np.asarray(params["sampler"]["offsets"][side])
        figures[f"offset_{side}_worst_mv"] = float(np.abs(offsets).max() * 1e3)
    figures["searches_left_coarse"] = len(params["sampler"].get("unresolved", []))
    figures["duty_even_pct"] = params["strobe"]["duty_even"] * 100
    figures["duty_odd_pct"] = params["strobe"]["duty_odd"] * 100
    for name, seconds in clock.parts.items():
        figures[f"{name}_cpu_s"] = seconds
    figures["model_cpu_s"] = sum(v for k, v in clock.parts.items() if k != "characterisation")
    figures["runtime_s"] = time.time() - began
    centre.write_samples(run.folder / "adc_input.csv", result["samples"])
    (run.folder / "link_figures.json").write_text(json.dumps(
        {"corner": run.corner.name, "commit": commit(), "command": " ".join(["benches/link.py"] + list(sys.argv[1:] if argv is None else argv)),
         "figures": figures, "settings": {k: v for k, v in settings.items()},
         "reference": {k: v for k, v in reference.items() if k != "means"}}, indent=1, default=float))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
