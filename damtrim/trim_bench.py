"""Trim bench: the product's trim search on one sample at 27 C, then the kept code at -20 C and 100 C,
all in one ngspice session.

Run by signoff as a command bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_TEMP set.
Prints the figures as 'name = value'.
"""
import math
import os
import sys
from dataclasses import replace

from damtrim.bench import Bench, command_bench, macro
from damtrim.measure import MeasureError, finite
from damtrim.ngspice import SimulationError
from damtrim.post import print_figures
from damtrim.trim import SIGN_DOWN, TOP, TrimError, search

SEARCH_TEMPERATURE = 27
TEMPERATURES = {"m20": -20, "100": 100}


class AtTemperature:
    """A session that sets the temperature again after every reset.

    reset brings back the header's .temp, so `option temp` must follow it before each op.
    """

    def __init__(self, session, temperature):
        self.session = session
        self.temperature = temperature

    def command(self, text):
        self.session.command(text)
        if text == "reset":
            self.session.command(f"option temp={self.temperature}")

    def value(self, name):
        return self.session.value(name)


def supply_ua(session):
    return -session.value("vdd#branch") * 1e6


def held(trim, gain, low, high, kept):
    """Step and signed offset in mV at the input, for the 27 C code read at another temperature.

    low and high are the outputs at the search's sign and magnitudes 0 and 31, kept the output at
    the kept code, all in volts.
    """
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (low, high, kept)):
        raise TrimError(f"outputs {low!r}, {high!r}, {kept!r} are not all finite numbers")
    step = (high - low) / TOP
    if step == 0 or (step < 0) != (trim.sign == SIGN_DOWN):
        raise TrimError(f"the dac at sign {trim.sign} moves the output away from zero ({step * 1e3:+.4f} mV a step)")
    figures = replace(trim, residual=kept, lsb=abs(step)).referred(gain)
    return figures["lsb_mv"], math.copysign(figures["offset_trimmed_mv"], kept)


def step_change_pct(step, step_27):
    return (step / step_27 - 1) * 100


def range_ratio(lsb, untrimmed):
    if untrimmed == 0:
        raise TrimError("the untrimmed offset is exactly zero, so the range has nothing to cover")
    return TOP * lsb / abs(untrimmed)


def worst(offsets):
    return max(abs(offset) for offset in offsets)


def over_temperature(bench, trim, referred):
    """Figures of the 27 C code at each temperature; referred holds the 27 C figures in mV."""
    bench.output(trim.sign, trim.magnitude)
    figures = {"idd_27_ua": supply_ua(bench.session)}

    for label, temperature in TEMPERATURES.items():
        moved = Bench(AtTemperature(bench.session, temperature))
        gain = moved.gain()
        low, high = moved.output(trim.sign, 0), moved.output(trim.sign, TOP)
        kept = moved.output(trim.sign, trim.magnitude)
        supply = supply_ua(bench.session)
        if supply == figures["idd_27_ua"]:
            raise SimulationError(f"the supply current at {temperature} C equals that at 27 C: the temperature was not set")
        step, offset = held(trim, gain, low, high, kept)
        figures.update({f"trim_gain_{label}": gain, f"idd_{label}_ua": supply, f"lsb_{label}_mv": step,
                        f"step_{label}_pct": step_change_pct(step, referred["lsb_mv"]), f"offset_{label}_mv": offset})

    figures["range_ratio"] = range_ratio(referred["lsb_mv"], referred["offset_untrimmed_mv"])
    figures["offset_temp_mv"] = worst([figures[f"offset_{label}_mv"] for label in TEMPERATURES])
    return figures


def check_run_temperature():
    """Refuses a run that signoff set to another temperature, whose figures would be named wrongly."""
    text = os.environ.get("SIGNOFF_TEMP", "")
    try:
        temperature = float(text)
    except ValueError:
        raise TrimError(f"SIGNOFF_TEMP is {text!r}, not a temperature") from None
    if temperature != SEARCH_TEMPERATURE:
        raise TrimError(f"the trim is searched at {SEARCH_TEMPERATURE} C and this run is at {temperature:g} C "
                        f"(a row of this bench needs at = {{temp = {SEARCH_TEMPERATURE}}})")


def measure(bench):
    gain = bench.gain()
    trim = search(bench.output)
    figures = trim.referred(gain)
    figures.update(trim_gain=gain, trim_measurements=trim.measurements)
    figures.update(over_temperature(bench, trim, figures))
    finite(list(figures.values()), "trim figures")
    return figures


def main():
    paths = command_bench("damtrim.trim_bench")
    if paths is None:
        return 2
    try:
        check_run_temperature()
        figures = measure(macro(*paths))
    except (SimulationError, TrimError, MeasureError) as error:
        print(f"damtrim.trim_bench: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
