"""Capacitance that the top's wiring adds to each net between the cells.

usage: python3 -m damtrim.wire_loads MACRO.spice CELLS_FOLDER ip/damtrim.spice

MACRO.spice is the whole macro as extracted, CELLS_FOLDER holds each cell's own extraction
(CELL.spice), and the macro's schematic maps the cells' ports onto its nets. For each net that
joins two cells or more, every capacitor on it in the macro, less those on the same ports in the
cells' own extractions, is printed as 'wire_NET_ff = value'. A coupling capacitor counts in full
on both of its nets.
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

from damtrim.measure import MeasureError

NUMBER = re.compile(r"^([0-9.eE+-]+)([fpn]?)$")
SCALE = {"": 1e15, "f": 1.0, "p": 1e3, "n": 1e6}
TOLERANCE_FF = 0.5


def capacitance(path):
    """{net: fF} summed over the capacitor lines of an extracted netlist."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    total = defaultdict(float)
    for line in lines:
        words = line.split()
        if not words or not words[0].lower().startswith("c"):
            continue
        match = NUMBER.match(words[3]) if len(words) >= 4 else None
        if not match:
            raise MeasureError(f"{path}: unreadable capacitor line: {line}")
        value = float(match.group(1)) * SCALE[match.group(2)]
        for net in words[1:3]:
            total[net] += value
    if not total:
        raise MeasureError(f"{path}: no capacitor")
    return total


def lines_of(path):
    """The lines of a SPICE file with its .include files in their places."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    whole = []
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            whole += lines_of(Path(path).parent / words[1])
        else:
            whole.append(line)
    return whole


def joins(schematic, top="damtrim"):
    """{net of top: [(cell, port)]} from the instance lines of top."""
    ports, inside, placed = {}, False, []
    for line in lines_of(schematic):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
            inside = words[1] == top
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0].lower().startswith("x"):
            placed.append((words[-1], words[1:-1]))
    found = defaultdict(list)
    for cell, nets in placed:
        if len(ports.get(cell, [])) != len(nets):
            raise MeasureError(f"{schematic}: {cell} is not defined with {len(nets)} ports")
        for port, net in zip(ports[cell], nets):
            found[net].append((cell, port))
    if not found:
        raise MeasureError(f"{schematic}: no instance under .subckt {top}")
    return found


def loads(macro, folder, schematic):
    whole = capacitance(macro)
    cells = {}
    result = {}
    for net, pins in joins(schematic).items():
        if len({cell for cell, _ in pins}) < 2:
            continue
        own = 0.0
        for cell, port in pins:
            if cell not in cells:
                cells[cell] = capacitance(Path(folder) / f"{cell}.spice")
            own += cells[cell].get(port, 0.0)
        if net not in whole:
            raise MeasureError(f"{macro}: net {net} has no capacitor")
        value = whole[net] - own
        if value < -TOLERANCE_FF:
            raise MeasureError(f"net {net}: the macro holds {-value:.2f} fF less than its cells alone")
        result[net] = max(value, 0.0)
    return result


def main(argv):
    if len(argv) != 4:
        print(__doc__.splitlines()[2], file=sys.stderr)
        return 2
    try:
        result = loads(*argv[1:])
    except MeasureError as error:
        print(f"wire_loads: {error}", file=sys.stderr)
        return 1
    for net, value in sorted(result.items()):
        print(f"wire_{net}_ff = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
