"""Model bench: the amplifier characterised on transistors, damtrim.va fitted to it, and both closed at gain 2.

Run by signoff as a command bench at each corner. Prints the figures as 'name = value' and leaves
the fitted model card, model.inc, in its run folder.
"""
import math
import sys
from pathlib import Path

import numpy as np

from damtrim import measure, model_fit
from damtrim.bench import GAIN_STEP, INPUT_CM, VOCM, Bench, code_pins, command_bench, deck, level_definitions, supplies
from damtrim.measure import MeasureError
from damtrim.ngspice import Session, SimulationError
from damtrim.post import print_figures

T0 = 1e-6
# a large step: the differential input from -0.2 to +0.2 V, so each output moves from 0.25 to 0.65 V
STEP = 0.4
SWEEP = "dec 20 1 1g"
TRAN = "tran 0.5n 3u"
# the fit stops at a few times the unity-gain frequency, where the closed loop is decided
FIT_SPAN = 3
SLEW_PASSES = 14
CIN_AT = 1e6
# the differential output at which the gain's compression is fitted, the thd row's level
COMPRESSION_AT = 0.4
IB = 1e-6


def drive():
    sides = {"vsp sp": ("+", "-"), "vsn sn": ("-", "+")}
    lines = [".param vd=0 vstep=0"]
    for (source, (sign, opposite)), ac in zip(sides.items(), ("ac 0.5", "ac 0.5 180")):
        start, end = f"{{{INPUT_CM}{sign}vd/2{opposite}vstep/4}}", f"{{{INPUT_CM}{sign}vd/2{sign}vstep/4}}"
        lines.append(f"{source} 0 pwl(0 {start} {T0} {start} {T0 + 2e-9} {end}) {ac}")
    return lines


def open_loop_deck(header, netlist):
    return ["* damtrim model: the amplifier's open loop through 1 TH", f".include {header}", f".include {netlist}",
            *level_definitions(), *supplies(), *code_pins(),
            f"vin in0 0 {INPUT_CM}", "rsp in0 inp 100", "rsn in0 inn 100", "xfb inp inn fp fn outp outn 0 fbnet",
            "lp fp ip 1T", "ln fn in 1T", "vap ap 0 dc 0 ac 0.5", "van an 0 dc 0 ac 0.5 180", "cp ap ip 1", "cn an in 1",
            "xamp ip in outp outn vocm ib pd t5 t4 t3 t2 t1 t0 cm cm vdd 0 amplifier", "cl1 outp 0 2p", "cl2 outn 0 2p"]


def card(parameters):
    return ".model damtrim_fit damtrim_amp " + " ".join(f"{name}={{{name}}}" for name in parameters)


def model_deck(header, netlist, parameters, sources=None):
    """The fitted model at gain 2 with fbnet, driven by sources (the step and ac drive by default)."""
    amplifier = [".param " + " ".join(f"{name}={value:.9g}" for name, value in parameters.items()), card(parameters),
                 "namp ip in outp outn vocm ib pd t5 t4 t3 t2 t1 t0 vdd 0 damtrim_fit"]
    return deck(header, netlist, "damtrim model: the fitted model at gain 2", sources or drive(), amplifier)


def response(session, expression):
    """Frequency and a complex expression of the last ac analysis."""
    session.command(f"let h = {expression}")
    for part in ("real", "imag"):
        session.command(f"let h_{part} = {part}(h)")
    session.command("let f = real(frequency)")
    return session.vector("f"), session.vector("h_real") + 1j * session.vector("h_imag")


def closed_loop(session):
    """Frequency and the closed-loop gain (outp - outn) / (inp - inn)."""
    session.command(f"ac {SWEEP}")
    return response(session, "(v(outp)-v(outn))/(v(inp)-v(inn))")


def step_levels(bench):
    """The outputs before and after the large step, from the operating points at its two inputs."""
    levels = [bench.operate(0, 0, vd)[0] for vd in (-STEP / 2, STEP / 2)]
    bench.operate(0, 0)
    return levels


def step_slope(session, levels):
    """Mean slope of the large step's output between 20 and 80 % of the way between levels, in V/s.

    The levels come from operating points and the first crossings are taken, so a loop that
    rings or never settles still gives its slope.
    """
    session.command("alterparam vstep=" + str(STEP))
    session.command("reset")
    session.command(TRAN)
    session.command("alterparam vstep=0")
    session.command("let vout = v(outp)-v(outn)")
    return measure.slew_rate(session.vector("time"), session.vector("vout"), *levels)


def incremental_gain(bench, vd):
    out_low, in_low = bench.operate(0, 0, vd - GAIN_STEP)
    out_high, in_high = bench.operate(0, 0, vd + GAIN_STEP)
    return (out_high - out_low) / (in_high - in_low)


def compression(a0, gain_zero, gain_swing, swing):
    """c2 of a0 / (1 + c2 v^2) from the closed loop's incremental gain at zero and at a swing v.

    With G = K / (1 + (1 + K) / A), 1/G - 1/G0 is (1 + K) / K times 1/A - 1/a0, and the
    incremental gain of a cubic falls by 3 c2 v^2, three times its secant.
    """
    for value in (a0, gain_zero, gain_swing, swing):
        measure.finite([value], "compression input")
    if min(a0, gain_zero, gain_swing, swing) <= 0:
        raise MeasureError("compression needs positive gains and swing")
    ratio = gain_zero / (1 + gain_zero)
    return a0 * ratio * (1 / gain_swing - 1 / gain_zero) / (3 * swing ** 2)


def transistors(header, netlist):
    """Closed-loop figures of the transistors, and their open-loop response."""
    bench = Bench(Session(deck(header, netlist, "damtrim model: transistors at gain 2", drive())))
    gain = bench.gain()
    out_zero, _ = bench.operate(0, 0)
    figures = {"gain": gain, "idd": -bench.session.value("vdd#branch"),
               "ocm": (bench.session.value("outp") + bench.session.value("outn")) / 2 - VOCM}
    out_top, _ = bench.operate(0, 31)
    figures["levels"] = step_levels(bench)
    # incremental gains with the output at zero and at either side of the swing
    figures["gain_zero"] = incremental_gain(bench, 0.0)
    figures["gain_swing"] = np.mean([incremental_gain(bench, side * COMPRESSION_AT / 2) for side in (-1, 1)])
    bench.operate(0, 0)
    # offset and trim step at the amplifier's input: the output over the noise gain, 1 + gain
    figures["vos"] = out_zero / (1 + gain)
    figures["lsb"] = (out_top - out_zero) / 31 / (1 + gain)
    figures["frequency"], figures["closed"] = closed_loop(bench.session)
    figures["slope"] = step_slope(bench.session, figures["levels"])

    session = Session(open_loop_deck(header, netlist))
    session.command("op")
    session.command(f"ac {SWEEP}")
    figures["open_frequency"], figures["open"] = response(session, "(v(outp)-v(outn))/(v(ip)-v(in))")
    # input capacitance of each side, from the current of the drive at ip
    session.command("let c_in = imag(-i(vap)/v(ip))/(2*pi*real(frequency))")
    figures["cin"] = float(np.interp(math.log10(CIN_AT), np.log10(figures["open_frequency"]), session.vector("c_in")))
    return figures


def fit_slew(session, levels, target, low, high):
    """Slew rate of the model whose large-step slope matches the transistors', by bisection on its logarithm.

    Returns None when the model without a slew limit is no faster than the transistors, so
    they never slew on this step.
    """
    def slope(rate):
        session.command(f"alterparam sr={rate:.9g}")
        return step_slope(session, levels)

    if slope(high) <= target:
        return None
    if slope(low) >= target:
        raise MeasureError(f"the model slews faster than the transistors even at {low:.3g} V/s")
    for _ in range(SLEW_PASSES):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if slope(middle) < target else (low, middle)
    return math.sqrt(low * high)


def main():
    paths = command_bench("damtrim.model_bench")
    if paths is None:
        return 2
    header, netlist = paths
    try:
        measured = transistors(header, netlist)
        ugf = measure.crossing(measured["open_frequency"], measured["open"], "open-loop gain")[0]
        fitted = model_fit.open_loop(measured["open_frequency"], measured["open"], FIT_SPAN * ugf)
        fitted["c2"] = compression(fitted["a0"], measured["gain_zero"], measured["gain_swing"], COMPRESSION_AT)
        parameters = {**fitted, "sr": 1e12, "vos": measured["vos"], "lsb": measured["lsb"], "ocm": measured["ocm"],
                      "cin": measured["cin"], "idd": measured["idd"] - IB}
        model = Bench(Session(model_deck(header, netlist, parameters)))
        levels = step_levels(model)
        rate = fit_slew(model.session, levels, measured["slope"], measured["slope"], 1e3 * measured["slope"])
        parameters["sr"] = rate if rate is not None else 1e12
        model.session.command(f"alterparam sr={parameters['sr']:.9g}")
        model_slope = step_slope(model.session, levels)
        model.session.command("reset")
        frequency, closed = closed_loop(model.session)
        bw_model = model_fit.bandwidth(frequency, closed)
        bw_transistors = model_fit.bandwidth(measured["frequency"], measured["closed"])
        fit_error = np.max(np.abs(20 * np.log10(np.abs(model_fit.response(fitted, measured["open_frequency"])
                                                         / measured["open"]))[measured["open_frequency"] <= FIT_SPAN * ugf]))
        agreement = model_fit.agreement_pct(bw_model, bw_transistors)
    except (SimulationError, MeasureError) as error:
        print(f"damtrim.model_bench: {error}", file=sys.stderr)
        return 1

    Path("model.inc").write_text("* fitted by damtrim.model_bench at this corner\n"
                                 + "\n".join([".param " + " ".join(f"{name}={value:.9g}" for name, value in parameters.items()),
                                              card(parameters)]) + "\n")
    figures = {"bw_err_pct": agreement, "bw_model_mhz": bw_model / 1e6,
               "bw_transistors_mhz": bw_transistors / 1e6, "gbw_mhz": parameters["gbw"] / 1e6,
               "a0_db": 20 * math.log10(parameters["a0"]), "fp2_mhz": parameters["fp2"] / 1e6, "tz_ns": parameters["tz"] * 1e9,
               "c2_per_v2": parameters["c2"], "ugf_transistors_mhz": ugf / 1e6, "fit_error_db": fit_error, "sr_vus": parameters["sr"] / 1e6,
               "slope_transistors_vus": measured["slope"] / 1e6, "slope_model_vus": model_slope / 1e6,
               "vos_uv": parameters["vos"] * 1e6, "lsb_uv": parameters["lsb"] * 1e6, "ocm_mv": parameters["ocm"] * 1e3,
               "cin_ff": parameters["cin"] * 1e15, "idd_ua": measured["idd"] * 1e6}
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
