"""Decks and sessions of the command benches (trim, oppoint, model and the datasheet's own)."""
import os
import sys
from pathlib import Path

from damtrim.ngspice import Session, SimulationError
from damtrim.trim import BITS

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ("ip/driver.spice",)
INPUT_CM = 0.40
VOCM = 0.45
GAIN_STEP = 0.01


def level_definitions():
    """The benches' levels without their .include lines, since the cells come from the netlist."""
    lines = []
    for name in LEVELS:
        lines += [line for line in (ROOT / name).read_text().splitlines() if not line.lower().startswith(".include")]
    return lines


def code_pins():
    """Trim pins t5..t0 driven from parameters b5..b0 through 1 kohm."""
    return [".param " + " ".join(f"b{bit}=0" for bit in range(BITS + 1)),
            *[line for bit in range(BITS + 1) for line in (f"vt{bit} s{bit} 0 {{b{bit}*vdd}}", f"rt{bit} s{bit} t{bit} 1k")]]


def supplies():
    return ["vdd vdd 0 {vdd}", "iib ib 0 1u", f"vocm vocm 0 {VOCM}", "rpd pd 0 1k"]


def static_drive():
    return [".param vd=0", f"vsp sp 0 {{{INPUT_CM}+vd/2}}", f"vsn sn 0 {{{INPUT_CM}-vd/2}}"]


def deck(header, netlist, title="damtrim trim search", drive=None, amplifier=None):
    """The macro at gain 2, fed through 100 ohm a side from sp and sn, with 2 pF a side.

    drive gives the sources of sp and sn (by default 0.40 V plus vd/2 and minus vd/2), and
    amplifier, when given, stands for the instance lines of the driver less its feedback network,
    and then only fbnet is needed from the netlist.
    """
    core = (["xfb inp inn ip in outp outn 0 fbnet", *amplifier] if amplifier else
            [*level_definitions(), "xdut inp inn outp outn vocm ib pd t5 t4 t3 t2 t1 t0 vdd 0 damtrim"])
    return [f"* {title}", f".include {header}", f".include {netlist}", *supplies(), *code_pins(),
            *(drive or static_drive()), "rsp sp inp 100", "rsn sn inn 100", *core, "cl1 outp 0 2p", "cl2 outn 0 2p"]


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
    """The macro of deck() in one session, operated at a trim code and a differential input.

    A new input needs a reset, since the drive's sources follow the parameter vd. A new code at the
    same input moves the code pins' sources themselves, which skips the reset and its second of
    netlist expansion on the extracted cells; the parameters still follow, for the next reset.
    """

    def __init__(self, session):
        self.session = session
        self.vd = None
        self.supply = None

    def operate(self, sign, magnitude, vd=0.0):
        levels = {bit: (magnitude >> bit) & 1 for bit in range(BITS)}
        levels[BITS] = sign
        for bit, level in levels.items():
            self.session.command(f"alterparam b{bit}={level}")
        if vd == self.vd and self.supply is not None:
            for bit, level in levels.items():
                self.session.command(f"alter vt{bit} dc={level * self.supply:.9g}")
        else:
            self.session.command(f"alterparam vd={vd}")
            self.session.command("reset")
            self.vd = vd
        self.session.command("op")
        self.supply = self.session.value("vdd")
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


def macro(header, netlist):
    return Bench(Session(deck(header, netlist)))
