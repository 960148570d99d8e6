"""Figures of the benches, from what each deck wrote in its run folder.

usage: python3 -m damtrim.post BENCH   (run in the project's root, with SIGNOFF_DIR set)
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

from damtrim import measure
from damtrim.measure import MeasureError

LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_scalars(path, names):
    """Values printed as 'name = value', one a line; every name must be there once.

    With no names asked, every value printed is returned, and there must be at least one.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    found = {}
    for line in lines:
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise MeasureError(f"{path}: unparsed line {line!r}")
        name, text = match.groups()
        if name in found:
            raise MeasureError(f"{path}: {name} printed twice")
        try:
            found[name] = float(text)
        except ValueError:
            raise MeasureError(f"{path}: {name} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    measure.finite([found[name] for name in names or found], str(path))
    return found


def complex_columns(path, *names):
    columns = measure.read_table(path, ["frequency"] + [part for name in names for part in (name + "_re", name + "_im")])
    frequency, parts = columns[0], columns[1:]
    return [frequency] + [parts[2 * k] + 1j * parts[2 * k + 1] for k in range(len(names))]


def op(folder):
    codes = ("code0", "p31", "m31")
    values = read_scalars(folder / "op.txt", ["idd_ua", "d1_v"] + [f"err_{code}_mv" for code in codes])
    errors = {f"ocm_err_{code}_mv": values[f"err_{code}_mv"] for code in codes}
    worst = measure.worst(errors, key=lambda error: -abs(error))[1]
    return {"idd_ua": values["idd_ua"], "ocm_err_mv": worst, **errors, "d1_v": values["d1_v"]}


def ol(folder):
    frequency, gain = complex_columns(folder / "ol.txt", "a")
    ugf, phase = measure.crossing(frequency, gain, "open-loop gain")
    return {"dc_gain_db": 20 * np.log10(abs(gain[0])), "ugf_mhz": ugf / 1e6, "ol_phase_at_ugf_deg": 180 + phase}


def loop(folder):
    frequency, tv = complex_columns(folder / "loop_v.txt", "tv")
    frequency_i, ti = complex_columns(folder / "loop_i.txt", "ti")
    if len(frequency) != len(frequency_i) or np.any(np.abs(frequency / frequency_i - 1) > 1e-9):
        raise MeasureError("the two injections were run at different frequencies")
    fc, pm = measure.phase_margin(frequency, measure.middlebrook(tv, ti))
    return {"pm_deg": pm, "fc_mhz": fc / 1e6}


def step(folder, gain_figures=True):
    t, vout, vin, vcm = measure.read_table(folder / "step.txt", ["time", "vout", "vin", "vcm"])
    t0 = read_scalars(folder / "step_t0.txt", ["t0"])["t0"]
    settle, initial, final = measure.step_response(t, vout, t0)
    _, in_initial, in_final = measure.step_response(t, vin, t0)
    figures = {"settle_ns": settle * 1e9}
    if gain_figures:
        figures["gain"] = (final - initial) / (in_final - in_initial)
        figures["slew_vus"] = measure.slew_rate(t, vout, initial, final) / 1e6
        figures["ocm_kick_mv"] = measure.peak_deviation(t, vcm, t0) * 1e3
    return figures


def psrr(folder):
    figures = {}
    for frequency in ("1k", "1m"):
        rejections = {}
        for code, sign in (("p31", 0), ("m31", 1)):
            values = read_scalars(folder / f"psrr_sign{sign}.txt", [f"acl_{frequency}", f"avdd_{frequency}"])
            rejections[code] = measure.rejection_db(values[f"acl_{frequency}"], values[f"avdd_{frequency}"])
            figures[f"psrr_{frequency}_{code}_db"] = rejections[code]
        figures[f"psrr_{frequency}_db"] = measure.worst(rejections, key=lambda value: value)[1]
    return figures


def power_up(path, supply):
    """Time from the supply reaching 90 % to both outputs staying within 10 mV of their final values."""
    t, outp, outn, vdd = measure.read_table(path, ["time", "outp", "outn", "vdd"])
    reached = np.where(vdd >= 0.9 * supply)[0]
    if len(reached) == 0:
        raise MeasureError(f"{path}: the supply never reaches 90 %")
    settled = max(measure.settled_time(t, v, 0.010) for v in (outp, outn))
    return max(settled - t[reached[0]], 0.0)


def startup(folder):
    supply = read_scalars(folder / "startup_vdd.txt", ["vdd"])["vdd"]
    slow, fast = (power_up(folder / f"startup_{ramp}.txt", supply) for ramp in ("slow", "fast"))
    return {"t_up_us": max(slow, fast) * 1e6, "t_up_slow_ramp_us": slow * 1e6, "t_up_fast_ramp_us": fast * 1e6}


def thd(folder):
    t, v = measure.read_table(folder / "thd.txt", ["time", "vout"])
    periods = int(read_scalars(folder / "thd_periods.txt", ["periods"])["periods"])
    if np.ptp(np.diff(t)) > 1e-6 * np.mean(np.diff(t)):
        raise MeasureError("thd record is not uniformly sampled")
    return {"thd_dbc": measure.harmonic_distortion(v[:-1], periods), "out_peak_mv": np.max(np.abs(v)) * 1e3}


BENCHES = {"op": op, "ol": ol, "ota_ol": ol, "lg_dm": loop, "lg_cm": loop, "step2": step,
           "step1": lambda folder: step(folder, gain_figures=False), "psrr": psrr, "startup": startup, "thd": thd}


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def report(program, figures_of):
    """Prints the figures that figures_of finds in SIGNOFF_DIR; the exit status of a post step."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{program}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = figures_of(Path(folder))
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


def post_step(program, benches, argv):
    """A post step's command line: the bench's name picks its figures from benches."""
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: python3 -m {program} {'|'.join(benches)}", file=sys.stderr)
        return 2
    return report(f"{program} {argv[1]}", benches[argv[1]])


def main(argv):
    return post_step("damtrim.post", BENCHES, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
