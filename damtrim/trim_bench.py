"""Trim bench: the product's trim search on one sample, in one ngspice session.

Run by signoff as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set.
Prints the figures as 'name = value'.
"""
import os
import sys
from pathlib import Path

from damtrim.ngspice import Session, SimulationError
from damtrim.trim import BITS, TrimError, search

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ("ip/driver.spice", "ip/damtrim.spice")
INPUT_CM = 0.40
VOCM = 0.45
GAIN_STEP = 0.01


def level_definitions():
    """The driver and macro levels without their .include lines, since the cells come from the netlist."""
    lines = []
    for name in LEVELS:
        lines += [line for line in (ROOT / name).read_text().splitlines() if not line.lower().startswith(".include")]
    return lines


def deck(header, netlist):
    pins = [line for bit in range(BITS + 1) for line in (f"vt{bit} s{bit} 0 {{b{bit}*vdd}}", f"rt{bit} s{bit} t{bit} 1k")]
    return ["* damtrim trim search", f".include {header}", f".include {netlist}", *level_definitions(),
            ".param " + " ".join(f"b{bit}=0" for bit in range(BITS + 1)) + " vd=0",
            "vdd vdd 0 {vdd}", "iib ib 0 1u", f"vocm vocm 0 {VOCM}",
            f"vsp sp 0 {{{INPUT_CM}+vd/2}}", f"vsn sn 0 {{{INPUT_CM}-vd/2}}", "rsp sp inp 100", "rsn sn inn 100",
            *pins,
            "xdut inp inn outp outn vocm ib t5 t4 t3 t2 t1 t0 vdd 0 damtrim", "cl1 outp 0 2p", "cl2 outn 0 2p"]


def command_bench(program):
    """Header and netlist paths of a signoff command bench, after moving into its run folder.

    Returns None, with the reason on stderr, when signoff has not set them.
    """
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        print(f"{program}: {', '.join(missing)} not set", file=sys.stderr)
        return None
    os.chdir(os.environ["SIGNOFF_DIR"])
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


class Bench:
    def __init__(self, session):
        self.session = session

    def operate(self, sign, magnitude, vd=0.0):
        settings = {f"b{bit}": (magnitude >> bit) & 1 for bit in range(BITS)}
        settings.update({f"b{BITS}": sign, "vd": vd})
        for name, value in settings.items():
            self.session.command(f"alterparam {name}={value}")
        self.session.command("reset")
        self.session.command("op")
        outp, outn = self.session.value("outp"), self.session.value("outn")
        if abs((outp + outn) / 2 - VOCM) > 0.1:
            raise SimulationError(f"output common mode {(outp + outn) / 2:.3f} V: the driver is not working")
        return outp - outn, self.session.value("inp") - self.session.value("inn")

    def output(self, sign, magnitude):
        return self.operate(sign, magnitude)[0]

    def gain(self):
        out0, in0 = self.operate(0, 0)
        out1, in1 = self.operate(0, 0, GAIN_STEP)
        return (out1 - out0) / (in1 - in0)


def main():
    paths = command_bench("damtrim.trim_bench")
    if paths is None:
        return 2
    try:
        bench = Bench(Session(deck(*paths)))
        gain = bench.gain()
        trim = search(bench.output)
        figures = trim.referred(gain)
    except (SimulationError, TrimError) as error:
        print(f"damtrim.trim_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"trim_gain = {gain:.6g}")
    print(f"trim_measurements = {trim.measurements}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
