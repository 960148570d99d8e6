"""Trim bench: the product's trim search on one sample, in one ngspice session.

Run by signoff as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set.
Prints the figures as 'name = value'.
"""
import sys

from damtrim.bench import command_bench, macro
from damtrim.ngspice import SimulationError
from damtrim.post import print_figures
from damtrim.trim import TrimError, search


def main():
    paths = command_bench("damtrim.trim_bench")
    if paths is None:
        return 2
    try:
        bench = macro(*paths)
        gain = bench.gain()
        trim = search(bench.output)
        figures = trim.referred(gain)
    except (SimulationError, TrimError) as error:
        print(f"damtrim.trim_bench: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    print(f"trim_gain = {gain:.6g}")
    print(f"trim_measurements = {trim.measurements}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
