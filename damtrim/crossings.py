"""Each cell's shortest benches at the corner crossings, outside CI: python3 -m damtrim.crossings OUT.md"""
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

from damtrim.measure import MeasureError
from damtrim.post import read_scalars

CONFIG = "corners/crossings.toml"
NAME = "crossings"
# the limits and signoff/damtrim.toml hold the corners of CI, CONFIG the rest of the crossings
SOURCES = ("signoff/damtrim.limits.toml", "signoff/damtrim.toml", CONFIG)
BENCHES = ("op", "ol", "lg_dm", "lg_cm", "step2", "startup", "oppoint", "pd")
# the wake is slowest where the supply is lowest, so pd runs only at the crossings of the lowest supply
LOWEST_SUPPLY_ONLY = ("pd",)
WORKERS = 3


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


def run(bench, corner):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner] + (["--schematic"] if bench == "oppoint" else [])
    result = subprocess.run(command, capture_output=True, text=True)
    folder = Path("build/signoff", f"{NAME}.sim.{bench}", "spec", bench, corner)
    missed = [line.strip() for line in result.stdout.splitlines() if line.startswith("row ") and " missed " in line]
    try:
        values = read_scalars(folder / ("command.log" if bench == "oppoint" else "post.log"), [])
        failure = "" if values else "no figures written"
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


def table(bench, results, names):
    columns = list(names)
    quantities = []
    for corner in columns:
        quantities += [name for name in results[corner]["values"] if name not in quantities]
    lines = [f"### {bench}", "", "| figure | " + " | ".join(columns) + " |", "|---" * (len(columns) + 1) + "|"]
    for quantity in quantities:
        cells = [results[corner]["values"].get(quantity, "") for corner in columns]
        lines.append(f"| {quantity} | " + " | ".join(cells) + " |")
    notes = [f"- {corner}: {line}" for corner in columns for line in results[corner]["missed"]]
    notes += [f"- {corner}: no figures ({results[corner]['failure']})" for corner in columns if results[corner]["failure"]]
    return "\n".join(lines + ([""] + notes if notes else [])) + "\n"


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
    header = [
        "# Crossings", "",
        f"Written by `make crossings` (damtrim/crossings.py) on {datetime.now(timezone.utc):%Y-%m-%d} at commit {commit}. "
        f"Each bench ran once a corner as `signoff sim {CONFIG} BENCH --corner CORNER`, {netlists()} "
        "(oppoint with --schematic, every cell from its schematic). The corners of CI stand beside the crossings for reference. "
        "pd runs only at the corners of the lowest supply. "
        "A missed row is quoted as signoff printed it, and a run that wrote no figures is listed with its last error line.", "",
        "| corner | process | vdd (V) | temp (C) | res, cap |", "|---|---|---|---|---|"]
    header += [f"| {c['name']} | {c['process']} | {c['vdd']} | {c['temp']} | {c.get('res', 'typ')} |" for c in conditions]
    body = [table(bench, done[bench], names[bench]) for bench in BENCHES]
    Path(argv[1]).write_text("\n".join(header) + "\n\n" + "\n".join(body))
    failed = [f"{bench} {corner}" for bench in BENCHES for corner in names[bench] if done[bench][corner]["failure"]]
    if failed:
        print("crossings: no figures from " + ", ".join(failed), file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
