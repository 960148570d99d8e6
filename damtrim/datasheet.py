"""Fills the datasheet's figures from the runs that make them.

usage: python3 -m damtrim.datasheet doc/datasheet.in.md doc/datasheet.md

A figure is {{SOURCE BENCH NAME WHICH}} and a table of every run of a bench is
{{table SOURCE BENCH NAME,NAME,...}}. SOURCE is ci (build/signoff/damtrim, the run of
signoff/damtrim.toml) or ds (build/signoff/datasheet.sim.BENCH, the datasheet's own benches) or sch (the
same with every cell from its schematic, build/signoff/datasheet.sim.BENCH.schematic), or
file, with a path relative to the root in place of BENCH, or report, with a configuration's name in
place of BENCH (the figures of its report.json, such as ota.area_um2). WHICH is a run's folder (a corner, or
CORNER_sample_N), or min, max, median, sigma or maxabs over every run of the bench, or the same over
the runs of one corner (min:slow_cold). An optional last word sets the format (.1f, .3g); three
significant digits are the default.
"""
import json
import re
import sys
from pathlib import Path

import numpy as np

from damtrim.measure import MeasureError
from damtrim.post import LINE

ROOT = Path(__file__).resolve().parent.parent
SOURCES = {"ci": "build/signoff/damtrim/spec/{bench}", "ds": "build/signoff/datasheet.sim.{bench}/spec/{bench}",
           "sch": "build/signoff/datasheet.sim.{bench}.schematic/spec/{bench}"}
FIELD = re.compile(r"\{\{([^{}]+)\}\}")
STATISTICS = {"min": np.min, "max": np.max, "median": np.median, "sigma": lambda v: np.std(v, ddof=1),
              "maxabs": lambda v: np.max(np.abs(v))}
SAMPLE = re.compile(r"_sample_(\d+)$")


def printed(path):
    """Every 'name = number' line of a log; other lines are left alone."""
    values = {}
    for line in Path(path).read_text().splitlines():
        match = LINE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}: {match.group(1)} is not a number") from None
    return values


def runs(root, source, bench):
    """Figures of each run folder of a bench, by folder name, sorted by name and samples by number."""
    if source == "report":
        path = root / "build" / "signoff" / bench / "report.json"
        try:
            figures = {name: float(value) for name, value in json.loads(path.read_text())["figures"].items()}
        except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
            raise MeasureError(f"{bench}: no figures in its report ({error})") from None
        return {"value": figures}
    if source == "file":
        path = root / bench
        if not path.is_file():
            raise MeasureError(f"{bench}: no such file")
        return {"value": printed(path)}
    if source not in SOURCES:
        raise MeasureError(f"unknown source {source}")
    folder = root / SOURCES[source].format(bench=bench)
    found = {}
    for run in sorted(folder.iterdir() if folder.is_dir() else [], key=order):
        logs = [run / name for name in ("post.log", "command.log") if (run / name).is_file()]
        if logs:
            found[run.name] = printed(logs[0])
    if not found:
        raise MeasureError(f"{folder.relative_to(root)}: no runs")
    return found


def order(path):
    match = SAMPLE.search(path.name)
    return (path.name[:match.start()], int(match.group(1))) if match else (path.name, 0)


def corner_of(run):
    match = SAMPLE.search(run)
    return run[:match.start()] if match else run


def figure(root, source, bench, name, which):
    every = runs(root, source, bench)
    statistic, _, corner = which.partition(":")
    if statistic in STATISTICS:
        if corner:
            every = {run: figures for run, figures in every.items() if corner_of(run) == corner}
            if not every:
                raise MeasureError(f"{source} {bench}: no run at {corner}")
        values = [figures[name] for figures in every.values() if name in figures]
        if len(values) != len(every):
            raise MeasureError(f"{source} {bench}: {name} is missing from {len(every) - len(values)} runs")
        if statistic == "sigma" and len(values) < 2:
            raise MeasureError(f"{source} {bench}: a sigma needs two runs")
        return float(STATISTICS[statistic](values))
    if which not in every:
        raise MeasureError(f"{source} {bench}: no run {which}")
    if name not in every[which]:
        raise MeasureError(f"{source} {bench} {which}: no {name}")
    return every[which][name]


def formatted(value, style=".3g"):
    text = format(value, style)
    return text.replace("e-0", "e-").replace("e+0", "e")


def table(root, source, bench, names):
    every = runs(root, source, bench)
    lines = ["| run | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for run, figures in every.items():
        missing = [name for name in names if name not in figures]
        if missing:
            raise MeasureError(f"{source} {bench} {run}: no {', '.join(missing)}")
        lines.append(f"| {run.replace('_', ' ')} | " + " | ".join(formatted(figures[name]) for name in names) + " |")
    return "\n".join(lines)


def fill(text, root=ROOT):
    def replace(match):
        words = match.group(1).split()
        if words[0] == "table" and len(words) == 4:
            return table(root, words[1], words[2], words[3].split(","))
        if len(words) not in (4, 5):
            raise MeasureError(f"unreadable field {{{{{match.group(1)}}}}}")
        value = figure(root, *words[:4])
        return formatted(value, *words[4:])

    return FIELD.sub(replace, text)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m damtrim.datasheet doc/datasheet.in.md doc/datasheet.md", file=sys.stderr)
        return 2
    try:
        text = fill(Path(argv[1]).read_text())
    except (MeasureError, OSError) as error:
        print(f"damtrim.datasheet: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
