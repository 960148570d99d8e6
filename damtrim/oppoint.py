"""Operating point of every transistor of ota, cmfb and bias in the idle macro (command bench).

Writes oppoint.md in SIGNOFF_DIR and prints the least saturation margin of each cell.
`python3 -m damtrim.oppoint --doc RUN_FOLDER` turns a run's table into doc/operating_point.md.
"""
import os
import re
import sys
from pathlib import Path

from damtrim.bench import command_bench, macro
from damtrim.ngspice import SimulationError

CELLS = {"ota": "xdut.xdrv.xamp.xota", "cmfb": "xdut.xdrv.xamp.xcmfb", "bias": "xdut.xdrv.xamp.xbias"}
QUANTITIES = ("ids", "vgs", "vds", "vth", "vdss")
# differential input at gain 2: idle, and each output 0.2 V either side of 0.45 V, where step2 settles
STATES = {"idle": 0.0, "high": 0.2, "low": -0.2}
DEVICE = re.compile(r"^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sg13_lv_[np]mos)\b", re.I)
# the power-down switches and the wake kick's logic rest on a rail or fully on, where saturation
# means nothing, so a device with any terminal but its body on these nets is left out; the source
# counts too, because an extracted device may name its drain and source the other way round
SWITCHED = {"pd", "pdb", "sense", "kick"}


def transistors(netlist, cell):
    """Instance names and kinds of the MOS devices in a cell's subcircuit of the netlist.

    A device whose drain and source share a net is a dummy of the layout and is left out, and so is
    a switch or logic device of power-down and the wake kick.
    """
    text = Path(netlist).read_text()
    body = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.S | re.M | re.I)
    if not body:
        raise SimulationError(f"no subcircuit {cell} in {netlist}")
    found = [(name, kind) for name, drain, gate, source, kind in
             (match.groups() for match in map(DEVICE.match, body[0].splitlines()) if match)
             if drain.lower() != source.lower() and not {drain.lower(), gate.lower(), source.lower()} & SWITCHED]
    if not found:
        raise SimulationError(f"no transistors in {cell}")
    return found


def measure(session, path, name, kind):
    # ngspice keeps device names in lower case, and an extracted netlist writes X0, X1 and so on
    device = f"n.{path}.{name}.n{kind}".lower()
    values = {}
    for quantity in QUANTITIES:
        session.command(f"let probe = @{device}[{quantity}]")
        values[quantity] = session.value("probe")
    # psp103 gives pmos voltages as magnitudes, in the device's own sense
    values["ids"] = abs(values["ids"])

    # an extracted device may have drain and source named the other way round
    if values["vds"] < 0:
        values["vgs"] -= values["vds"]
        values["vds"] = -values["vds"]
    values["margin"] = values["vds"] - values["vdss"]
    overdrive = values["vgs"] - values["vth"]
    inversion = "weak" if overdrive < 0 else "moderate" if overdrive < 0.15 else "strong"
    values["region"] = f"{inversion} inversion, " + ("saturated" if values["margin"] > 0 else "triode")
    return values


def least_margins(rows):
    """The least saturation margin of each cell, in volts."""
    least = {}
    for cell, name, kind, values in rows:
        least[cell] = min(least.get(cell, values["margin"]), values["margin"])
    return least


def table(rows):
    lines = ["| cell | device | kind | ids (uA) | vgs (V) | vds (V) | vdsat (V) | vds - vdsat (mV) | region |",
             "|---|---|---|---|---|---|---|---|---|"]
    for cell, name, kind, values in rows:
        lines.append(f"| {cell} | {name} | {kind[-4:]} | {values['ids'] * 1e6:.3f} | {values['vgs']:.3f} | {values['vds']:.3f} "
                     f"| {values['vdss']:.3f} | {values['margin'] * 1e3:.0f} | {values['region']} |")
    return "\n".join(lines) + "\n"


def main():
    paths = command_bench("damtrim.oppoint")
    if paths is None:
        return 2
    header, netlist = paths
    try:
        devices = [(cell, path, name, kind) for cell, path in CELLS.items() for name, kind in transistors(netlist, cell)]
        bench = macro(header, netlist)
        states = {}
        for state, vd in STATES.items():
            bench.operate(0, 0, vd)
            states[state] = [(cell, name, kind, measure(bench.session, path, name, kind)) for cell, path, name, kind in devices]
    except SimulationError as error:
        print(f"damtrim.oppoint: {error}", file=sys.stderr)
        return 1
    Path("oppoint.md").write_text(table(states["idle"]))
    for state in ("high", "low"):
        Path(f"oppoint_{state}.md").write_text(table(states[state]))
    for cell, least in least_margins(states["idle"]).items():
        print(f"sat_margin_{cell}_mv = {least * 1e3:.4g}")
    for cell, least in least_margins(states["high"] + states["low"]).items():
        print(f"sat_margin_{cell}_swing_mv = {least * 1e3:.4g}")
    return 0


def document(folder):
    corner = os.path.basename(os.path.normpath(folder))
    text = Path(folder, "oppoint.md").read_text()
    return (f"# Operating point\n\nThe idle macro at gain 2, inputs shorted at 0.40 V, code 0, on the schematic at the {corner} "
            f"corner. The table is written by `make oppoint`, which runs the oppoint bench of signoff/damtrim.toml "
            f"(`signoff sim signoff/damtrim.toml oppoint --corner {corner} --schematic`) and copies its table here; "
            f"it is not edited by hand. The margin is VDS less the model's VDSAT (PSP103 vdss); for PMOS devices the "
            f"voltages are VSG and VSD.\n\n{text}")


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--doc":
        sys.stdout.write(document(sys.argv[2]))
        sys.exit(0)
    sys.exit(main())
