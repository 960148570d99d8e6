"""The untrimmed offset's budget by device pair.

usage: python3 -m damtrim.offset_bench budget              (command bench, one mismatch sample a run)
       python3 -m damtrim.offset_bench shares RUN_FOLDER   (the budget over every sample of a budget run)
"""
import re
import sys
from pathlib import Path

import numpy as np

from damtrim.bench import ROOT, command_bench, macro
from damtrim.measure import MeasureError, finite
from damtrim.ngspice import SimulationError
from damtrim.oppoint import CELLS
from damtrim.post import print_figures, read_scalars

# left device first; the trim dac carries no current at code 0, so its units stay out
PAIRS = {
    "ota": [("xm1", "xm2"), ("xm3", "xm4"), ("xm5", "xm6"), ("xm7", "xm8"), ("xm11", "xm12"), ("xm13", "xm14"),
            ("xm15", "xm16"), ("xm17", "xm18"), ("xmn1", "xmn2"), ("xmp1", "xmp2")],
    "cmfb": [("xm27", "xm28"), ("xm29", "xm30")],
}
FBNET = "xdut.xdrv"
BUDGET_FILE = "budget.txt"
REGRESSOR = re.compile(r"^(?:dvth|dr)_(\w+?)_(?:mv|pct)$")
DEVICE = re.compile(r"^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sg13_lv_[np]mos)\b", re.I)


def devices(text, cell):
    """Name, drain, gate, source and kind of every MOS device in a cell's subcircuit."""
    body = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise MeasureError(f"no subcircuit {cell}")
    found = [match.groups() for match in map(DEVICE.match, body[0].splitlines()) if match]
    if not found:
        raise MeasureError(f"no transistors in {cell}")
    return found


def fingers(schematic, netlist, name):
    """Devices of the netlist that are the schematic device `name` or its fingers, matched by nets.

    An extracted netlist names every finger anew (X0, X1 ...) and may swap drain and source, so
    a finger is known by its kind, gate net and the pair of its other nets.
    """
    def signature(device):
        return device[4].lower(), device[2].lower(), frozenset((device[1].lower(), device[3].lower()))

    wanted = [signature(device) for device in schematic if device[0].lower() == name]
    if not wanted:
        raise MeasureError(f"no device {name} in the schematic")
    if sum(signature(device) == wanted[0] for device in schematic) > 1:
        raise MeasureError(f"{name} shares its nets with another device, so its fingers can't be told apart")
    found = [device[0] for device in netlist if signature(device) == wanted[0]]
    if not found:
        raise MeasureError(f"no device of the netlist matches {name}")
    return found


def pair_fingers(netlist_path):
    """Probe paths of the fingers of each pair's left and right device."""
    text = Path(netlist_path).read_text()
    pairs = {}
    for cell, listed in PAIRS.items():
        schematic = devices((ROOT / "ip" / f"{cell}.spice").read_text(), cell)
        netlist = devices(text, cell)
        kinds = {device[0].lower(): device[4].lower() for device in schematic}
        for left, right in listed:
            sides = [fingers(schematic, netlist, name) for name in (left, right)]
            if len(sides[0]) != len(sides[1]):
                raise MeasureError(f"{left} has {len(sides[0])} fingers and {right} {len(sides[1])}")
            name = f"{left[1:]}_{right[1:]}"
            pairs[name] = [[f"n.{CELLS[cell]}.{finger}.n{kinds[left]}".lower() for finger in side] for side in sides]
    return pairs


def threshold(session, paths):
    values = []
    for device in paths:
        session.command(f"let probe = @{device}[vth]")
        values.append(session.value("probe"))
    return float(np.mean(values))


def feedback_resistors(session):
    """Rin and Rf of each side in ohms, from the current of the input source and the voltages at the idle op.

    The input sits below vocm, so the current runs from each output through rf and rin into the source.
    """
    values = {}
    for side, source, driven, summing, output in (("1", "vsp", "inp", "ip", "outn"), ("2", "vsn", "inn", "in", "outp")):
        current = session.value(f"{source}#branch")
        if abs(current) < 1e-9:
            raise SimulationError(f"{current:.3g} A through rin{side}: too little to read the resistors")
        node = session.value(f"{FBNET}.{summing}")
        values[f"rin{side}"] = (node - session.value(driven)) / current
        values[f"rf{side}"] = (session.value(output) - node) / current
    return values


def untrimmed_budget(bench, pairs):
    gain = bench.gain()
    output, _ = bench.operate(0, 0)
    figures = {"offset_untrimmed_mv": output / gain * 1e3, "gain": gain}
    for name, (left, right) in pairs.items():
        figures[f"dvth_{name}_mv"] = (threshold(bench.session, left) - threshold(bench.session, right)) * 1e3
    resistors = feedback_resistors(bench.session)
    for kind in ("rin", "rf"):
        first, second = resistors[f"{kind}1"], resistors[f"{kind}2"]
        figures[f"dr_{kind}1_{kind}2_pct"] = (first - second) / (first + second) * 200
    return figures


def shares(offsets, regressors):
    """Share of the offset's variance and sigma contribution of each regressor, by least squares.

    offsets is a list over samples; regressors maps a name to its list over the same samples.
    Returns {name: (share in %, sigma in the offset's unit)}, the remainder in %, R squared, the
    offset's sigma and the resolution, the standard error of a sigma contribution (exact for
    uncorrelated regressors).
    """
    offsets = finite(offsets, "offsets")
    names = list(regressors)
    if not names:
        raise MeasureError("no regressors")
    columns = [finite(regressors[name], name) for name in names]
    if any(len(column) != len(offsets) for column in columns):
        raise MeasureError("regressors and offsets have different sample counts")
    samples = len(offsets)
    if samples < 2 * (len(names) + 1):
        raise MeasureError(f"{samples} samples can't determine {len(names)} regressors: at least {2 * (len(names) + 1)} are needed")

    design = np.column_stack([np.ones(samples), *columns])
    coefficients, _, rank, _ = np.linalg.lstsq(design, offsets, rcond=None)
    if rank < design.shape[1]:
        raise MeasureError("the regressors are not independent over the samples")
    variance = np.var(offsets, ddof=1)
    if variance == 0:
        raise MeasureError("the offset does not vary over the samples")

    result = {}
    for name, coefficient, column in zip(names, coefficients[1:], columns):
        sigma = abs(coefficient) * np.std(column, ddof=1)
        result[name] = (float(sigma ** 2 / variance * 100), float(sigma))
    residual = offsets - design @ coefficients
    r_squared = 1 - np.sum(residual ** 2) / np.sum((offsets - offsets.mean()) ** 2)
    remainder = 100 - sum(share for share, _ in result.values())
    resolution = np.sqrt(np.sum(residual ** 2) / (samples - design.shape[1]) / (samples - 1))
    return result, float(remainder), float(r_squared), float(np.sqrt(variance)), float(resolution)


def read_samples(folder):
    """Figures of every sample folder of a budget run; every sample must have the same names."""
    paths = sorted(Path(folder).glob("*sample_*"))
    if not paths:
        raise MeasureError(f"{folder}: no sample folders")
    samples = [read_scalars(path / BUDGET_FILE, []) for path in paths]
    for path, sample in zip(paths, samples):
        if set(sample) != set(samples[0]):
            raise MeasureError(f"{path}: figures differ from those of {paths[0]}")
    return samples


def budget_report(samples):
    if "offset_untrimmed_mv" not in samples[0]:
        raise MeasureError("the samples have no offset_untrimmed_mv")
    regressors = {}
    for name in samples[0]:
        match = REGRESSOR.match(name)
        if match:
            regressors[match[1]] = [sample[name] for sample in samples]
    result, remainder, r_squared, sigma, resolution = shares([sample["offset_untrimmed_mv"] for sample in samples], regressors)
    lines = [f"samples = {len(samples)}", f"offset_sigma_mv = {sigma:.4g}", f"fit_r2 = {r_squared:.4f}",
             f"resolution_mv = {resolution:.2g}"]
    for name, (share, contribution) in sorted(result.items(), key=lambda item: -item[1][0]):
        lines += [f"share_{name}_pct = {share:.3g}", f"sigma_{name}_mv = {contribution:.3g}"]
    lines.append(f"remainder_pct = {remainder:.3g}")
    return lines


def budget():
    paths = command_bench("damtrim.offset_bench budget")
    if paths is None:
        return 2
    header, netlist = paths
    try:
        pairs = pair_fingers(netlist)
        figures = untrimmed_budget(macro(header, netlist), pairs)
        finite(list(figures.values()), "budget")
        Path(BUDGET_FILE).write_text("".join(f"{name} = {value:.9g}\n" for name, value in figures.items()))
    except (SimulationError, MeasureError) as error:
        print(f"damtrim.offset_bench: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


def main(arguments):
    if arguments == ["budget"]:
        return budget()
    if len(arguments) == 2 and arguments[0] == "shares":
        try:
            print("\n".join(budget_report(read_samples(arguments[1]))))
        except MeasureError as error:
            print(f"damtrim.offset_bench: {error}", file=sys.stderr)
            return 1
        return 0
    print("usage: python3 -m damtrim.offset_bench budget|shares RUN_FOLDER", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
