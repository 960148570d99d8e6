"""Each cell's shortest benches at the corner crossings, outside CI: python3 -m damtrim.crossings OUT.md"""
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from damtrim.measure import MeasureError
from damtrim.post import read_scalars

CONFIG = "corners/crossings.toml"
NAME = "crossings"
# the limits and signoff/damtrim.toml hold the corners of CI, CONFIG the rest of the crossings
SOURCES = ("signoff/damtrim.limits.toml", "signoff/damtrim.toml", CONFIG)
BENCHES = ("op", "ol", "lg_dm", "lg_cm", "step2", "startup", "oppoint", "pd", "rest")
# the wake is slowest where the supply is lowest, so pd runs only at the crossings of the lowest supply
LOWEST_SUPPLY_ONLY = ("pd",)
WORKERS = 3
# the wake kick at rest also runs at every supply and temperature of the crossings for each process and
# passives that the corners hold, and on the samples of the rows that have them
GRID_BENCH = "rest"
GRID_FIGURES = ("kick_drop_mv", "ripple_mv", "za_nb_mv")
SUPPLIES = (1.08, 1.2, 1.32)
TEMPERATURES = (-20, 27, 100)


def corners(sources=SOURCES):
    found = []
    for source in sources:
        listed = tomllib.loads(Path(source).read_text()).get("corner", [])
        if source == sources[-1] and not listed:
            raise MeasureError(f"{source}: no crossing")
        found += listed
    return found


def netlists(config=SOURCES[1]):
    drawn = [cell["name"] for cell in tomllib.loads(Path(config).read_text()).get("cell", []) if cell.get("layout")]
    if not drawn:
        return "with every cell from its schematic"
    return f"with {', '.join(drawn)} extracted from the layout and the other cells from their schematics"


def missed_rows(printed):
    """The rows that a signoff sim printed as missed, as it printed them."""
    return [line.strip() for line in printed.splitlines() if line.startswith("row ") and " missed " in line]


def run(bench, corner, extra=(), out=None):
    """One bench at one corner; a row's own conditions (such as other codes) come back under their folder's suffix."""
    out = Path(out or Path("build/signoff", f"{NAME}.sim.{bench}"))
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", str(out), *extra]
    result = subprocess.run(command + (["--schematic"] if bench == "oppoint" else []), capture_output=True, text=True)
    missed = missed_rows(result.stdout)
    log = "command.log" if bench == "oppoint" else "post.log"
    folders = sorted((out / "spec" / bench).glob("*"))
    try:
        if not folders:
            raise MeasureError(f"{bench} {corner}: no run folder")
        values = {}
        for folder in folders:
            suffix = "" if len(folders) == 1 or folder.name == corner else " (" + folder.name.removeprefix(corner + "_") + ")"
            values.update({name + suffix: value for name, value in read_scalars(folder / log, []).items()})
        failure = ""
    except MeasureError as error:
        values, failure = {}, (result.stderr.strip().splitlines() or [str(error)])[-1]
    return {"values": {name: f"{value:.6g}" for name, value in values.items()}, "missed": missed, "failure": failure}


def bench_corners(bench, conditions):
    if bench not in LOWEST_SUPPLY_ONLY:
        return [corner["name"] for corner in conditions]
    lowest = min(corner["vdd"] for corner in conditions)
    return [corner["name"] for corner in conditions if corner["vdd"] == lowest]


def bench_runs(bench, names):
    # runs of one bench share its run folder, so they go one after another
    return bench, {corner: run(bench, corner) for corner in names}


def notes(results):
    """Notes on runs given as label: result, missed rows first and then runs that wrote no figures."""
    lines = [f"- {label}: {line}" for label, result in results.items() for line in result["missed"]]
    return lines + [f"- {label}: no figures ({result['failure']})" for label, result in results.items() if result["failure"]]


def section(lines, below):
    """A table's lines with its notes below, if any."""
    return "\n".join(lines + ([""] + below if below else [])) + "\n"


def table(bench, results, names):
    columns = list(names)
    quantities = []
    for corner in columns:
        quantities += [name for name in results[corner]["values"] if name not in quantities]
    lines = [f"### {bench}", "", "| figure | " + " | ".join(columns) + " |", "|---" * (len(columns) + 1) + "|"]
    for quantity in quantities:
        cells = [results[corner]["values"].get(quantity, "") for corner in columns]
        lines.append(f"| {quantity} | " + " | ".join(cells) + " |")
    return section(lines, notes({corner: results[corner] for corner in columns}))


def grid_runs(conditions):
    """GRID_BENCH at every supply and temperature, once for each process and passives of the corners."""
    kinds = {}
    for corner in conditions:
        kinds.setdefault((corner["process"], corner.get("res", "typ")), corner["name"])
    points = [(kind, vdd, temp) for kind in kinds for vdd in SUPPLIES for temp in TEMPERATURES]

    def one(point):
        (process, res), vdd, temp = point
        out = Path("build/signoff", f"{NAME}.grid", f"{process}_{res}_{vdd}_{temp}")
        return point, run(GRID_BENCH, kinds[(process, res)], ["--at", f"vdd={vdd}", "--at", f"temp={temp}"], out)

    with ThreadPoolExecutor(WORKERS) as pool:
        return dict(pool.map(one, points))


def grid_table(results):
    kinds = list(dict.fromkeys(kind for kind, _, _ in results))
    columns = [(vdd, temp) for vdd in SUPPLIES for temp in TEMPERATURES]
    lines = [f"### {GRID_BENCH} over supply and temperature", "",
             "| figure | process, passives | " + " | ".join(f"{vdd} V, {temp} C" for vdd, temp in columns) + " |",
             "|---" * (len(columns) + 2) + "|"]
    for figure in GRID_FIGURES:
        for kind in kinds:
            cells = [results[(kind, vdd, temp)]["values"].get(figure, "") for vdd, temp in columns]
            lines.append(f"| {figure} | {kind[0]}, {kind[1]} | " + " | ".join(cells) + " |")
    return section(lines, notes({f"{kind[0]}, {kind[1]}, {vdd} V, {temp} C": result
                                 for (kind, vdd, temp), result in results.items()}))


def sample_runs(config=CONFIG):
    """GRID_BENCH on the mismatch samples, at the corners of its rows that have samples."""
    rows = [row for row in tomllib.loads(Path(config).read_text()).get("spec", [])
            if row["figure"].startswith(GRID_BENCH + ".") and row.get("samples")]
    if not rows:
        raise MeasureError(f"{config}: no row of {GRID_BENCH} with samples")
    out = Path("build/signoff", f"{NAME}.samples.{GRID_BENCH}")
    # a row with samples and no corners runs them at the typical corner
    names = list(dict.fromkeys(corner for row in rows for corner in row.get("corners", ["tt"])))
    samples = max(row["samples"] for row in rows)
    command = ["signoff", "sim", config, GRID_BENCH, "--corner", ",".join(names), "--samples", str(samples),
               "--out", str(out), "-j", str(WORKERS)]
    result = subprocess.run(command, capture_output=True, text=True)
    missed = missed_rows(result.stdout)
    figures = {}
    for corner in names:
        runs = [read_scalars(folder / "post.log", GRID_FIGURES)
                for folder in sorted((out / "spec" / GRID_BENCH).glob(f"{corner}_sample_*"))]
        if len(runs) != samples:
            raise MeasureError(f"{GRID_BENCH} {corner}: {len(runs)} of {samples} samples gave figures")
        figures[corner] = runs
    return figures, missed


def samples_table(figures, missed):
    lines = [f"### {GRID_BENCH} on the mismatch samples", "",
             "| corner | samples | kick_drop_mv, highest | ripple_mv, highest | za_nb_mv, lowest | za_nb_mv, sigma |",
             "|---|---|---|---|---|---|"]
    for corner, runs in figures.items():
        za = [run["za_nb_mv"] for run in runs]
        lines.append(f"| {corner} | {len(runs)} | {max(run['kick_drop_mv'] for run in runs):.4g} | "
                     f"{max(run['ripple_mv'] for run in runs):.4g} | {min(za):.4g} | {np.std(za, ddof=1):.3g} |")
    return section(lines, [f"- {line}" for line in missed])


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m damtrim.crossings OUT.md", file=sys.stderr)
        return 2
    conditions = corners()
    names = {bench: bench_corners(bench, conditions) for bench in BENCHES}
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    if subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True).stdout.strip():
        commit += " with uncommitted changes"
    with ThreadPoolExecutor(WORKERS) as pool:
        done = dict(pool.map(lambda bench: bench_runs(bench, names[bench]), BENCHES))
    grid = grid_runs(conditions)
    sampled, sampled_missed = sample_runs()
    header = [
        "# Crossings", "",
        f"Written by `make crossings` (damtrim/crossings.py) on {datetime.now(timezone.utc):%Y-%m-%d} at commit {commit}. "
        f"Each bench ran once a corner as `signoff sim {CONFIG} BENCH --corner CORNER`, {netlists()} "
        "(oppoint with --schematic, every cell from its schematic). The corners of CI stand beside the crossings for reference. "
        "pd runs only at the corners of the lowest supply. "
        f"{GRID_BENCH} also runs at every supply and temperature of the crossings for each process and passives that "
        f"the corners hold (`--at vdd=V --at temp=T` on the first corner of each), and on the mismatch samples at the "
        "corners of its rows that have them. "
        "A missed row is quoted as signoff printed it, and a run that wrote no figures is listed with its last error line.", "",
        "| corner | process | vdd (V) | temp (C) | res, cap |", "|---|---|---|---|---|"]
    header += [f"| {c['name']} | {c['process']} | {c['vdd']} | {c['temp']} | {c.get('res', 'typ')} |" for c in conditions]
    body = [table(bench, done[bench], names[bench]) for bench in BENCHES]
    body += [grid_table(grid), samples_table(sampled, sampled_missed)]
    Path(argv[1]).write_text("\n".join(header) + "\n\n" + "\n".join(body))
    failed = [f"{bench} {corner}" for bench in BENCHES for corner in names[bench] if done[bench][corner]["failure"]]
    failed += [f"{GRID_BENCH} {kind[0]} {kind[1]} {vdd} V {temp} C" for (kind, vdd, temp), result in grid.items()
               if result["failure"]]
    if failed:
        print("crossings: no figures from " + ", ".join(failed), file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
