"""Datasheet curves from run folders: python3 -m damtrim.curves open_loop|step|psrr|offset RUN_FOLDER... OUT.png

As the psrr_sweep bench's post step: python3 -m damtrim.curves post psrr_sweep (in the project's root, with SIGNOFF_DIR set)
"""
import math
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from damtrim import measure
from damtrim.measure import MeasureError
from damtrim.post import PSRR_RECORDS, complex_columns, read_scalars, report

SIZE = (6, 3.4)
DPI = 100
TRIMMED_LIMIT_MV = 0.4
SAMPLE = re.compile(r"^(.+?)_sample_\d+$")
CODE_NAMES = {"code0": "code 0", "p31": "code +31", "m31": "code -31"}


def corner(folder):
    """The corner of a run folder, tt for tt and for tt_sample_7, and tt mag=1.0 for tt_mag_1.0_sample_7."""
    name = Path(folder).name
    match = SAMPLE.match(name)
    name = match.group(1) if match else name
    # a parameter of --at is written _NAME_VALUE, with a decimal point in the value
    return re.sub(r"_([a-z]+)_(-?\d+\.\d+)$", r" \1=\2", name)


def interpolate_log(frequency, values, at, what):
    if not frequency[0] <= at <= frequency[-1] or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{what}: {at:g} Hz lies outside the sweep or the sweep is out of order")
    return float(np.interp(math.log10(at), np.log10(frequency), values))


# reading

def open_loop(folder):
    """Frequency, gain in dB and phase in degrees of the ol bench's ol.txt, phase near 0 at the lowest frequency."""
    frequency, gain = complex_columns(Path(folder) / "ol.txt", "a")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError(f"{folder}: open-loop gain of zero")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * round(phase[0] / 360)
    return frequency, 20 * np.log10(magnitude), phase


def step(folder):
    """Time from the input step and the differential output of a step bench's step.txt."""
    t, vout = measure.read_table(Path(folder) / "step.txt", ["time", "vout"])
    t0 = read_scalars(Path(folder) / "step_t0.txt", ["t0"])["t0"]
    if not t[0] < t0 < t[-1]:
        raise MeasureError(f"{folder}: the step at {t0:g} s lies outside the record")
    return t - t0, vout


def psrr(folder, code):
    """Frequency, closed-loop gain and supply rejection in dB of the psrr_sweep bench's table at one code."""
    path = Path(folder) / f"psrr_sweep_{PSRR_RECORDS[code]}.txt"
    frequency, signal, supply = measure.read_table(path, ["frequency", "acl", "avdd"])
    if np.any(signal <= 0) or np.any(supply <= 0):
        raise MeasureError(f"{path}: a gain is zero or negative")
    return frequency, signal, 20 * np.log10(signal / supply)


def psrr_figures(folder):
    figures = {}
    for code in CODE_NAMES:
        frequency, signal, rejection = psrr(folder, code)
        for name, at in (("1k", 1e3), ("1m", 1e6)):
            figures[f"psrr_{name}_{code}_db"] = interpolate_log(frequency, rejection, at, "psrr")
        if code == "code0":
            figures["acl_1k"] = interpolate_log(frequency, signal, 1e3, "closed-loop gain")
    for name in ("1k", "1m"):
        figures[f"psrr_{name}_db"] = min(figures[f"psrr_{name}_p31_db"], figures[f"psrr_{name}_m31_db"])
    return figures


def offsets(folders):
    """Untrimmed and trimmed input-referred offsets in mV, one a trim sample's command.log."""
    if not folders:
        raise MeasureError("no trim samples")
    names = ["offset_untrimmed_mv", "offset_trimmed_mv"]
    values = [read_scalars(Path(folder) / "command.log", names) for folder in folders]
    return tuple(np.array([value[name] for value in values]) for name in names)


# plots

def save(figure, out):
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def plot_open_loop(folders, out):
    curves = [(corner(folder), *open_loop(folder)) for folder in folders]
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=SIZE, dpi=DPI)
    for name, frequency, gain, phase in curves:
        gain_axis.semilogx(frequency, gain, label=name)
        phase_axis.semilogx(frequency, phase, label=name)
    gain_axis.set_ylabel("gain (dB)", fontsize=8)
    phase_axis.set_ylabel("phase (deg)", fontsize=8)
    phase_axis.set_xlabel("frequency (Hz)", fontsize=8)
    for axis in (gain_axis, phase_axis):
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    gain_axis.legend(fontsize=7)
    save(figure, out)


def plot_step(folders, out):
    curves = [(corner(folder), *step(folder)) for folder in folders]
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for name, t, vout in curves:
        axis.plot(t * 1e9, vout * 1e3, label=name)
    axis.set_xlim(-100, 1000)
    axis.set_xlabel("time from the input step (ns)")
    axis.set_ylabel("outp - outn (mV)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, out)


def plot_psrr(folders, out):
    curves = [((corner(folder), code), *psrr(folder, code)) for folder in folders for code in CODE_NAMES]
    counts = {group: sum(1 for other, *_ in curves if other == group) for group, *_ in curves}
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    colours = {}
    for group, frequency, _, rejection in curves:
        # mismatch samples of one corner and code share a colour and one legend entry
        label = None
        if group not in colours:
            colours[group] = f"C{len(colours) % 10}"
            label = f"{group[0]}, {CODE_NAMES[group[1]]}" + (f", {counts[group]} samples" if counts[group] > 1 else "")
        style = {"linewidth": 0.6, "alpha": 0.6} if counts[group] > 1 else {}
        axis.semilogx(frequency, rejection, color=colours[group], label=label, **style)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("psrr (dB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, out)


def plot_offset(folders, out):
    names = sorted({corner(folder) for folder in folders})
    untrimmed, trimmed = offsets(folders)
    label = ", ".join(names)
    figure, (before_axis, after_axis) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    before_axis.hist(untrimmed, bins=12, color="tab:blue", edgecolor="white", label=f"{label}, before trim")
    after_axis.hist(trimmed, bins=12, color="tab:orange", edgecolor="white", label=f"{label}, after trim")
    after_axis.axvline(TRIMMED_LIMIT_MV, color="black", linestyle="--", linewidth=1, label=f"{TRIMMED_LIMIT_MV} mV limit")
    before_axis.set_xlabel("input-referred offset (mV)", fontsize=8)
    # the trim bench prints the trimmed offset as a magnitude
    after_axis.set_xlabel("|input-referred offset| (mV)", fontsize=8)
    for axis in (before_axis, after_axis):
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, title=f"{len(untrimmed)} samples", title_fontsize=7)
    before_axis.set_ylabel("samples", fontsize=8)
    save(figure, out)


CURVES = {"open_loop": plot_open_loop, "step": plot_step, "psrr": plot_psrr, "offset": plot_offset}
POSTS = {"psrr_sweep": psrr_figures}


def main(argv):
    if len(argv) == 3 and argv[1] == "post" and argv[2] in POSTS:
        return report(f"damtrim.curves post {argv[2]}", POSTS[argv[2]])
    if len(argv) < 4 or argv[1] not in CURVES or not argv[-1].endswith(".png"):
        print(f"usage: python3 -m damtrim.curves {'|'.join(CURVES)} RUN_FOLDER... OUT.png\n"
              f"       python3 -m damtrim.curves post {'|'.join(POSTS)}", file=sys.stderr)
        return 2
    try:
        CURVES[argv[1]]([Path(folder) for folder in argv[2:-1]], argv[-1])
    except MeasureError as error:
        print(f"damtrim.curves {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
