"""Figures of the benches, from what each deck wrote in its run folder.

usage: python3 -m damtrim.post BENCH   (run in the project's root, with SIGNOFF_DIR set)
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

from damtrim import measure, power_down
from damtrim.measure import MeasureError

LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
# start-up bands about the operating point, in volts
BAND = 0.010
COMMON_BAND = 0.015


def read_scalars(path, names):
    """Values printed as 'name = value', one a line; every name must be there once.

    With no names asked, every value printed is returned, and there must be at least one.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    found = {}
    for line in lines:
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise MeasureError(f"{path}: unparsed line {line!r}")
        name, text = match.groups()
        if name in found:
            raise MeasureError(f"{path}: {name} printed twice")
        try:
            found[name] = float(text)
        except ValueError:
            raise MeasureError(f"{path}: {name} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    measure.finite([found[name] for name in names or found], str(path))
    return found


def complex_columns(path, *names):
    columns = measure.read_table(path, ["frequency"] + [part for name in names for part in (name + "_re", name + "_im")])
    frequency, parts = columns[0], columns[1:]
    return [frequency] + [parts[2 * k] + 1j * parts[2 * k + 1] for k in range(len(names))]


def op(folder):
    """Idle figures, and the differential output at code +0 less that at -0, which the off units' leakage sets."""
    names = ["idd_ua", "d1_v", "out_p0_mv", "out_m0_mv"] + [f"err_{code}_mv" for code in measure.CODES]
    values = read_scalars(folder / "op.txt", names)
    errors = {f"ocm_err_{code}_mv": values[f"err_{code}_mv"] for code in measure.CODES}
    worst = measure.worst(errors, key=lambda error: -abs(error))[1]
    return {"idd_ua": values["idd_ua"], "ocm_err_mv": worst, **errors, "d1_v": values["d1_v"],
            "split_zero_mv": values["out_p0_mv"] - values["out_m0_mv"]}


def ol(folder):
    frequency, gain = complex_columns(folder / "ol.txt", "a")
    ugf, phase = measure.crossing(frequency, gain, "open-loop gain")
    return {"dc_gain_db": 20 * np.log10(abs(gain[0])), "ugf_mhz": ugf / 1e6, "ol_phase_at_ugf_deg": 180 + phase}


def loop(folder):
    frequency, tv = complex_columns(folder / "loop_v.txt", "tv")
    frequency_i, ti = complex_columns(folder / "loop_i.txt", "ti")
    if len(frequency) != len(frequency_i) or np.any(np.abs(frequency / frequency_i - 1) > 1e-9):
        raise MeasureError("the two injections were run at different frequencies")
    fc, pm = measure.phase_margin(frequency, measure.middlebrook(tv, ti))
    return {"pm_deg": pm, "fc_mhz": fc / 1e6}


def step(folder, gain_figures=True):
    t, vout, vin, vcm = measure.read_table(folder / "step.txt", ["time", "vout", "vin", "vcm"])
    t0 = read_scalars(folder / "step_t0.txt", ["t0"])["t0"]
    settle, initial, final = measure.step_response(t, vout, t0)
    _, in_initial, in_final = measure.step_response(t, vin, t0)
    figures = {"settle_ns": settle * 1e9}
    if gain_figures:
        figures["gain"] = (final - initial) / (in_final - in_initial)
        figures["slew_vus"] = measure.slew_rate(t, vout, initial, final) / 1e6
        figures["ocm_kick_mv"] = measure.peak_deviation(t, vcm, t0) * 1e3
    return figures


PSRR_RECORDS = {"p31": "sign0", "m31": "sign1", "code0": "code0"}


def psrr(folder):
    figures = {}
    for frequency in ("1k", "1m"):
        rejections = {}
        for code, record in PSRR_RECORDS.items():
            values = read_scalars(folder / f"psrr_{record}.txt", [f"acl_{frequency}", f"avdd_{frequency}"])
            rejections[code] = measure.rejection_db(values[f"acl_{frequency}"], values[f"avdd_{frequency}"])
            figures[f"psrr_{frequency}_{code}_db"] = rejections[code]
        # the dac's error is linear in the code, so +31 and -31 bound every code and code 0 is only printed
        full_scale = {code: rejections[code] for code in ("p31", "m31")}
        figures[f"psrr_{frequency}_db"] = measure.worst(full_scale, key=lambda value: value)[1]
    figures.update(dac_supply(folder))
    return figures


def dac_supply(folder):
    """The trim dac's full-scale current against vdd at codes +31 and -31, in nA/V.

    The raw figure is the switch current's move over the deck's small step of vdd. The net figure is the current
    that would make the output ripple that the code adds to code 0's at 1 kHz: that ripple over the
    output's full-scale move at dc, times the full-scale current. It is the part of the raw move
    that stage 1's own transconductance does not follow, and the only part that reaches the output.
    """
    names = ["avdd_re_1k", "avdd_im_1k", "vout_dc"]
    zero = read_scalars(folder / f"psrr_{PSRR_RECORDS['code0']}.txt", names)
    figures, raw, net = {}, {}, {}
    for code in ("p31", "m31"):
        values = read_scalars(folder / f"psrr_{PSRR_RECORDS[code]}.txt", names + ["idac", "idac_up", "vdd_step"])
        moved = values["vout_dc"] - zero["vout_dc"]
        if values["vdd_step"] <= 0:
            raise MeasureError(f"{folder}: the dac at {code} was read over a vdd step of {values['vdd_step']:.3g} V")
        if moved == 0 or values["idac"] <= 0:
            raise MeasureError(f"{folder}: the dac at {code} carries {values['idac']:.3g} A and moves the output by {moved:.3g} V")
        ripple = complex(values["avdd_re_1k"] - zero["avdd_re_1k"], values["avdd_im_1k"] - zero["avdd_im_1k"])
        raw[code] = (values["idac_up"] - values["idac"]) / values["vdd_step"] * 1e9
        net[code] = values["idac"] * abs(ripple) / abs(moved) * 1e9
        figures.update({f"dac_fs_{code}_na": values["idac"] * 1e9, f"dac_supply_{code}_na_v": raw[code],
                        f"dac_net_{code}_na_v": net[code]})
    figures["dac_supply_na_v"] = measure.worst(raw, key=lambda value: -abs(value))[1]
    figures["dac_net_na_v"] = measure.worst(net, key=lambda value: -value)[1]
    return figures


def power_up(path, point):
    """Time from the supply reaching 90 % to the outputs holding the operating point, and the errors at the end.

    From that time on each output stays within 10 mV of its own final value, the output common mode
    within 15 mV of vocm and the differential output within 10 mV of its value at the operating point.
    """
    t, outp, outn, vdd = measure.read_table(path, ["time", "outp", "outn", "vdd"])
    supply = point["vdd"]
    if vdd[0] > 0.1 * supply:
        raise MeasureError(f"{path}: the supply does not ramp from 0")
    if abs(vdd[-1] - supply) > 1e-3:
        raise MeasureError(f"{path}: the supply ends at {vdd[-1]:.4f} V, not at the operating point's {supply:.4f} V")
    reached = np.argmax(vdd >= 0.9 * supply)

    common = (outp + outn) / 2 - point["vocm"]
    differential = (outp - outn) - (point["outp"] - point["outn"])
    if abs(common[-1]) > COMMON_BAND or abs(differential[-1]) > BAND:
        return float(t[-1] - t[reached]), float(common[-1]), float(differential[-1]), False

    settled = max(measure.settled_time(t, outp, BAND), measure.settled_time(t, outn, BAND),
                  measure.held_from(t, common, COMMON_BAND), measure.held_from(t, differential, BAND))
    return max(settled - t[reached], 0.0), float(common[-1]), float(differential[-1]), True


def startup(folder):
    """Later of the two ramps' start-up times, with the errors from the operating point at the end.

    The operating point comes from the deck's op at the final supply and reference. A ramp whose
    outputs end outside the common-mode or differential band of it never reaches the operating
    point: its time is then the whole record after the supply reached 90 %, a lower bound far past
    the row's limit, and op_reached reads 0.
    """
    point = read_scalars(folder / "startup_op.txt", ["outp", "outn", "vocm", "vdd"])
    ramps = {ramp: power_up(folder / f"startup_{ramp}.txt", point) for ramp in ("slow", "fast")}
    common = measure.worst({ramp: ramps[ramp][1] for ramp in ramps}, key=lambda error: -abs(error))[1]
    differential = measure.worst({ramp: ramps[ramp][2] for ramp in ramps}, key=lambda error: -abs(error))[1]
    return {"t_up_us": max(ramps["slow"][0], ramps["fast"][0]) * 1e6, "t_up_slow_ramp_us": ramps["slow"][0] * 1e6,
            "t_up_fast_ramp_us": ramps["fast"][0] * 1e6, "ocm_final_mv": common * 1e3,
            "out_diff_final_mv": differential * 1e3, "op_reached": float(all(ramp[3] for ramp in ramps.values()))}


# the rest is read over the record's last 2 us, which must leave at least as much before it
REST_SPAN = 2e-6


def rest(folder):
    """The wake kick and the outputs at rest, over the last microseconds of a transient from the operating point.

    kick_drop is how far the kick's gate line falls below vdd, which is 0 while the kick is off; ripple
    and idd_pp are the peak-to-peak swings of the differential output and the supply current, each the
    worst of codes 0, +31 and -31. za_nb is the mean of za less nb, the lowest of the codes, which is
    the rest that lies closest to the kick's start.
    """
    figures = {}
    for code in measure.CODES:
        path = folder / f"rest_{code}.txt"
        t, vout, idd, kickb, supply, za_nb = measure.read_table(path, ["time", "vout", "idd", "kickb", "supply", "za_nb"])
        if t[-1] - t[0] < 2 * REST_SPAN:
            raise MeasureError(f"{path}: the record lasts {(t[-1] - t[0]) * 1e6:.3g} us")
        late = t >= t[-1] - REST_SPAN
        figures[f"kick_drop_{code}_mv"] = float(np.max(supply[late] - kickb[late])) * 1e3
        figures[f"ripple_{code}_mv"] = float(np.ptp(vout[late])) * 1e3
        figures[f"idd_pp_{code}_ua"] = float(np.ptp(idd[late])) * 1e6
        figures[f"za_nb_{code}_mv"] = float(np.mean(za_nb[late])) * 1e3
    for name, unit, sign in (("kick_drop", "mv", -1), ("ripple", "mv", -1), ("idd_pp", "ua", -1), ("za_nb", "mv", 1)):
        per_code = {code: figures[f"{name}_{code}_{unit}"] for code in measure.CODES}
        figures[f"{name}_{unit}"] = measure.worst(per_code, key=lambda value: sign * value)[1]
    return figures


def thd(folder):
    t, v = measure.read_table(folder / "thd.txt", ["time", "vout"])
    periods = int(read_scalars(folder / "thd_periods.txt", ["periods"])["periods"])
    if np.ptp(np.diff(t)) > 1e-6 * np.mean(np.diff(t)):
        raise MeasureError("thd record is not uniformly sampled")
    return {"thd_dbc": measure.harmonic_distortion(v[:-1], periods), "out_peak_mv": np.max(np.abs(v)) * 1e3}


BENCHES = {"op": op, "ol": ol, "ota_ol": ol, "lg_dm": loop, "lg_cm": loop, "step2": step,
           "step1": lambda folder: step(folder, gain_figures=False), "psrr": psrr, "startup": startup, "thd": thd,
           "pd": power_down.figures, "rest": rest}


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def report(program, figures_of):
    """Prints the figures that figures_of finds in SIGNOFF_DIR; the exit status of a post step."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{program}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = figures_of(Path(folder))
    except MeasureError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


def post_step(program, benches, argv):
    """A post step's command line: the bench's name picks its figures from benches."""
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: python3 -m {program} {'|'.join(benches)}", file=sys.stderr)
        return 2
    return report(f"{program} {argv[1]}", benches[argv[1]])


def main(argv):
    return post_step("damtrim.post", BENCHES, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
