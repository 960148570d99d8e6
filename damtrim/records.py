"""Records too long for CI, through the fitted model: THD spectra, the DC transfer, and the trim search on offset draws.

usage: python3 -m damtrim.records MODEL_RUN_FOLDER OUT.md
(MODEL_RUN_FOLDER is a run folder of the model bench, which holds header.spice and model.inc)
"""
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

from damtrim import measure, model_offset
from damtrim.bench import INPUT_CM, ROOT, Bench, macro
from damtrim.measure import MeasureError
from damtrim.model_bench import model_deck
from damtrim.ngspice import Session, SimulationError
from damtrim.trim import TrimError, search

OUTPUT_PEAKS = (0.2, 0.4, 0.8)
PERIOD = 1e-3
POINTS = 4096
PERIODS = 16
TRANSFER_SPAN = 0.4
TRANSFER_POINTS = 81
DRAWS = 1000
SEED = 1
TRIM_LIMIT_MV = 0.4
# an offset at the amplifier's input, seen at the driver's input: noise gain over signal gain
DRIVER = (1 + model_offset.GAIN) / model_offset.GAIN
# tighter than CI's, because the harmonics sit far below the fundamental
ACCURACY = ".option reltol=1e-6 abstol=1e-15 vntol=1e-9"
PARAMETER = re.compile(r"(\w+)=(\S+)")


def model_parameters(folder):
    """Parameters of the model card that the model bench fitted, from its .param line."""
    lines = [line for line in Path(folder, "model.inc").read_text().splitlines() if line.startswith(".param")]
    if len(lines) != 1:
        raise MeasureError(f"{folder}/model.inc: expected one .param line")
    try:
        values = {name: float(value) for name, value in PARAMETER.findall(lines[0])}
    except ValueError:
        raise MeasureError(f"{folder}/model.inc: a parameter is not a number") from None
    for name in ("a0", "gbw", "fp2", "tz", "c2", "sr", "lsb", "cin"):
        if name not in values:
            raise MeasureError(f"{folder}/model.inc: no {name}")
    return values


def model_session(folder, parameters, sources=None):
    lines = model_deck(Path(folder, "header.spice"), ROOT / "ip" / "fbnet.spice", parameters, sources)
    # after the header, whose options it overrides
    return Session(lines[:2] + [ACCURACY] + lines[2:])


def harmonics(v, periods, count=9):
    """Each harmonic from the 2nd, in dB below the fundamental, of a record of whole periods."""
    v = measure.finite(v, "signal")
    if len(v) < 4 * periods * (count + 1):
        raise MeasureError("too few samples for the harmonics asked")
    spectrum = np.abs(np.fft.rfft(v - np.mean(v)))
    fundamental = spectrum[periods]
    if fundamental == 0:
        raise MeasureError("no fundamental")
    return [20 * math.log10(max(spectrum[periods * k], 1e-300) / fundamental) for k in range(2, count + 2)]


def thd(folder, parameters, peak):
    quarter = peak / 4
    sources = [".param vd=0", f"vsp sp 0 sin({INPUT_CM} {quarter} {1 / PERIOD:g})", f"vsn sn 0 sin({INPUT_CM} {-quarter} {1 / PERIOD:g})"]
    session = model_session(folder, parameters, sources)
    step = PERIOD / POINTS
    session.command(f"tran {step:.9g} {PERIOD * (PERIODS + 1):.9g} {PERIOD:.9g} {step:.9g}")
    session.command("let vout = v(outp)-v(outn)")
    session.command("linearize vout")
    v = session.vector("vout")[:-1]
    if len(v) != POINTS * PERIODS:
        raise MeasureError(f"record of {len(v)} points, expected {POINTS * PERIODS}")
    return {"thd_dbc": measure.harmonic_distortion(v, PERIODS), "hd2_dbc": harmonics(v, PERIODS)[0],
            "hd3_dbc": harmonics(v, PERIODS)[1], "peak_mv": float(np.max(np.abs(v))) * 1e3}


def line_fit(inputs, outputs):
    """Slope of the least-squares line, and the largest distance from it."""
    inputs, outputs = measure.finite(inputs, "inputs"), measure.finite(outputs, "outputs")
    if len(inputs) != len(outputs) or len(inputs) < 3 or np.ptp(inputs) == 0:
        raise MeasureError("a transfer needs three or more distinct points")
    slope, offset = np.polyfit(inputs, outputs, 1)
    return float(slope), float(np.max(np.abs(outputs - (slope * inputs + offset))))


def transfer(bench, gain=2.0):
    points = [bench.operate(0, 0, vd) for vd in np.linspace(-TRANSFER_SPAN, TRANSFER_SPAN, TRANSFER_POINTS)]
    outputs, inputs = np.array(points).T
    slope, inl = line_fit(inputs, outputs)
    span = np.ptp(outputs)
    return {"gain": slope, "gain_error_pct": (slope / gain - 1) * 100, "inl_uv": inl * 1e6,
            "inl_ppm": inl / span * 1e6, "span_v": span}


def trim_draws(folder, parameters, sigma):
    bench = Bench(model_session(folder, {**parameters, "vos": 0.0}))
    gain = bench.gain()
    draws = np.random.default_rng(SEED).normal(0, sigma, DRAWS)
    residuals, codes = [], []
    for vos in draws:
        bench.session.command(f"alterparam vos={vos:.9g}")
        trim = search(bench.output)
        # every op leaves a plot, and ngspice slows as they pile up
        bench.session.command("destroy all")
        figures = trim.referred(gain)
        residuals.append(figures["offset_trimmed_mv"])
        codes.append(figures["code"])
    residuals = np.array(residuals)
    return {"draws": DRAWS, "sigma_driver_mv": sigma * DRIVER * 1e3, "largest_code": int(max(np.abs(codes))),
            "residual_mean_mv": float(np.mean(residuals)), "residual_p99_mv": float(np.percentile(residuals, 99)),
            "residual_max_mv": float(np.max(residuals)),
            "within_pct": float(np.mean(residuals <= TRIM_LIMIT_MV)) * 100, "lsb_mv": parameters["lsb"] * DRIVER * 1e3}


def report(folder, results, seconds):
    lines = ["# Records through the model", "",
             f"Written by `python3 -m damtrim.records {folder}` (`make records`), not by hand, in {seconds:.0f} s. The "
             f"figures come from the Verilog-A model (model/damtrim.va) with the card that the model bench fitted in that "
             f"run folder at tt, closed at gain 2 with fbnet's rppd resistors from the kit and 2 pF a side, in ngspice at "
             f"{ACCURACY.split(' ', 1)[1]}. The DC transfer is also run on the transistors of the same folder (ota "
             f"extracted), which is cheap. The model's only distortion is its gain compression, a0 / (1 + c2 v^2), with "
             f"c2 fitted to the transistors' incremental gain at 0.4 V of differential output. It is a cubic term, so it "
             f"gives the third harmonic alone and rises 12 dB for each doubling of the amplitude, and at 0.8 V it falls "
             f"short of the transistors, whose gain falls faster near the ends of the swing. The trim search uses the "
             f"product's code (damtrim.trim) on the model's ideal DAC at the fitted LSB, with offsets drawn from the "
             f"default in model/offset.vams (seed {SEED}).", ""]
    for name, outcome in results.items():
        lines += [f"## {name}", ""]
        if isinstance(outcome, Exception):
            lines += [f"Failed: {outcome}", ""]
            continue
        lines += ["| figure | " + " | ".join(outcome[0]) + " |", "|---|" + "---|" * len(outcome[0])]
        for figure in outcome[1]:
            lines.append(f"| {figure} | " + " | ".join(f"{outcome[1][figure][k]:.4g}" for k in range(len(outcome[0]))) + " |")
        lines.append("")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m damtrim.records MODEL_RUN_FOLDER OUT.md", file=sys.stderr)
        return 2
    folder, out = argv[1], argv[2]
    start = time.time()
    results = {}
    try:
        parameters = model_parameters(folder)
        sigma = model_offset.read(ROOT / "model" / "offset.vams")
    except (MeasureError, OSError) as error:
        print(f"damtrim.records: {error}", file=sys.stderr)
        return 1

    def table(columns, rows):
        return columns, {name: [row[name] for row in rows] for name in rows[0]}

    jobs = {
        "THD at 1 kHz, 16 periods of 4096 points": lambda: table([f"{peak * 1e3:.0f} mV peak" for peak in OUTPUT_PEAKS],
                                                                  [thd(folder, parameters, peak) for peak in OUTPUT_PEAKS]),
        f"DC transfer, differential input from -{TRANSFER_SPAN} to +{TRANSFER_SPAN} V": lambda: table(
            ["model", "transistors"], [transfer(Bench(model_session(folder, parameters))),
                                       transfer(macro(Path(folder, "header.spice"), Path(folder, "cells.spice")))]),
        f"Trim search on {DRAWS} draws of the offset": lambda: table(["model"], [trim_draws(folder, parameters, sigma)]),
    }
    for name, job in jobs.items():
        try:
            results[name] = job()
        except (MeasureError, SimulationError, TrimError) as error:
            results[name] = error
    Path(out).write_text(report(folder, results, time.time() - start))
    failed = [name for name, outcome in results.items() if isinstance(outcome, Exception)]
    for name in failed:
        print(f"damtrim.records: {name}: {results[name]}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
