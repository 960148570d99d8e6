"""Datasheet figures of the noise, cmrr and range benches, from what each deck wrote in its run folder.

usage: python3 -m damtrim.characterise noise|cmrr|range   (run in the project's root, with SIGNOFF_DIR and SIGNOFF_TEMP set)
"""
import math
import os
import sys
from pathlib import Path

import numpy as np

from damtrim import measure
from damtrim.measure import MeasureError
from damtrim.post import post_step, read_scalars

BOLTZMANN = 1.380649e-23
NOISE_BAND = (1.0, 100e6)


def ascending(x, what):
    x = measure.finite(x, what)
    if len(x) < 3 or np.any(np.diff(x) <= 0):
        raise MeasureError(f"{what}: too short or not ascending")
    return x


def density_at(frequency, density, at):
    """Noise density at one frequency, interpolated on log-log axes."""
    frequency = ascending(frequency, "frequency")
    density = measure.finite(density, "noise density")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    if np.any(density <= 0):
        raise MeasureError("noise density is not positive")
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(density))))


def integrated_noise(frequency, density, low, high):
    """RMS of a density spectrum from low to high, each segment taken as a power law, as .noise does."""
    frequency = ascending(frequency, "frequency")
    power = measure.finite(density, "noise density") ** 2
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasureError(f"band {low:g} to {high:g} Hz lies outside the sweep")
    if np.any(power <= 0):
        raise MeasureError("noise density is not positive")
    total = 0.0
    for k in range(len(frequency) - 1):
        f1, f2 = frequency[k], frequency[k + 1]
        start, stop = max(f1, low), min(f2, high)
        if start >= stop:
            continue
        slope = math.log(power[k + 1] / power[k]) / math.log(f2 / f1)
        scale = power[k] / f1 ** slope
        if abs(slope + 1) < 1e-9:
            total += scale * math.log(stop / start)
        else:
            total += scale * (stop ** (slope + 1) - start ** (slope + 1)) / (slope + 1)
    return math.sqrt(total)


def bandwidth_3db(frequency, gain):
    """First frequency, log-interpolated, where |gain| falls 3 dB below its value at the lowest frequency."""
    frequency = ascending(frequency, "frequency")
    magnitude = np.abs(measure.finite(gain, "gain"))
    if magnitude[0] == 0:
        raise MeasureError("no gain at the lowest frequency")
    level = magnitude[0] / math.sqrt(2)
    below = np.where(magnitude < level)[0]
    if len(below) == 0:
        raise MeasureError("the gain never falls 3 dB")
    k = below[0]
    share = (magnitude[k - 1] - level) / (magnitude[k - 1] - magnitude[k])
    return float(10 ** (math.log10(frequency[k - 1]) + share * math.log10(frequency[k] / frequency[k - 1])))


def span(x, margin, centre):
    """Ends of the stretch of x around centre where margin stays at or above zero.

    An end is interpolated between the last point inside and the first outside, or is the end of
    the sweep when the margin holds that far.
    """
    x = ascending(x, "sweep")
    margin = measure.finite(margin, "margin")
    if len(margin) != len(x):
        raise MeasureError("sweep and margin differ in length")
    if not x[0] <= centre <= x[-1]:
        raise MeasureError(f"{centre:g} lies outside the sweep")
    k = int(np.argmin(np.abs(x - centre)))
    if margin[k] < 0:
        raise MeasureError(f"the margin fails at {centre:g} itself")
    ends = []
    for step in (-1, 1):
        j = k
        while 0 <= j + step < len(x) and margin[j + step] >= 0:
            j += step
        if j + step < 0 or j + step >= len(x):
            ends.append(float(x[j]))
            continue
        inside, outside = margin[j], margin[j + step]
        ends.append(float(x[j] + (x[j + step] - x[j]) * inside / (inside - outside)))
    return ends[0], ends[1]


def share_of(path, path_prefix):
    """Power share of the devices under an instance path in one noise point, from 'print all' lines.

    A device's total is its line with no more words after the name; its parts follow as longer names.
    """
    totals, whole = {}, None
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    for line in lines:
        name, equals, value = line.partition(" = ")
        if not equals or " " in name:
            continue
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{path}: {name} is not a number") from None
        if name == "onoise_spectrum":
            whole = number
        elif name.startswith("onoise_") and path_prefix in name:
            totals[name] = number
    totals = {name: value for name, value in totals.items() if not any(name.startswith(other + "_") for other in totals)}
    if not whole or whole <= 0:
        raise MeasureError(f"{path}: no output noise")
    if not totals:
        raise MeasureError(f"{path}: no device under {path_prefix}")
    return sum(value ** 2 for value in totals.values()) / whole ** 2


def noise(folder, temperature):
    frequency, onoise, inoise = measure.read_table(folder / "noise.txt", ["frequency", "onoise", "inoise"])
    if np.any(inoise <= 0):
        raise MeasureError("input-referred noise is not positive")
    bandwidth = bandwidth_3db(frequency, onoise / inoise)
    # a sampling SAR sees the whole band, so the output density is integrated to the end of the
    # sweep, which is held at 100 MHz to match the datasheet's condition
    if not math.isclose(frequency[-1], NOISE_BAND[1], rel_tol=1e-6):
        raise MeasureError(f"the noise sweep ends at {frequency[-1]:g} Hz, not {NOISE_BAND[1]:g} Hz")
    out_noise = integrated_noise(frequency, onoise, NOISE_BAND[0], frequency[-1])

    lone_out, lone_in = (column[0] for column in measure.read_table(folder / "noise_rppd.txt", ["onoise", "inoise"]))
    if lone_in <= 0:
        raise MeasureError("lone rppd: input noise is not positive")
    resistance = lone_out / lone_in
    thermal = 4 * BOLTZMANN * (temperature + 273.15) * resistance

    fbnet_share = share_of(folder / "noise_100k.txt", ".xdut.xdrv.xfb.")
    return {
        "in_noise_1k_nv": density_at(frequency, inoise, 1e3) * 1e9,
        "in_noise_100k_nv": density_at(frequency, inoise, 1e5) * 1e9,
        "out_noise_uv": out_noise * 1e6,
        "bw_3db_mhz": bandwidth / 1e6,
        "fbnet_share_100k_pct": 100 * fbnet_share,
        "rppd_lone_kohm": resistance / 1e3,
        "rppd_noise_over_4ktr": lone_out ** 2 / thermal,
    }


def cmrr(folder):
    values = read_scalars(folder / "cmrr.txt", ["adm_1k", "acm_1k"])
    return {"cmrr_1k_db": measure.rejection_db(values["adm_1k"], values["acm_1k"]), "adm_1k": values["adm_1k"]}


def input_range(vin, vout_low, vout_high, ocm, vref, drive, centre=0.40, gain_band=0.01, ocm_band=0.015):
    """Low and high input common mode over which the gain and the output common mode hold, and the gain at centre.

    drive is the differential input of the high sweep less that of the low one.
    """
    drive = measure.finite(drive, "differential drive")
    if np.any(drive == 0):
        raise MeasureError("the two sweeps have the same differential input")
    gain = (vout_high - vout_low) / drive
    reference = float(np.interp(centre, vin, gain))
    if reference == 0:
        raise MeasureError("no gain at the centre of the sweep")
    margin = np.minimum(gain_band - np.abs(gain / reference - 1), ocm_band - np.abs(ocm - vref))
    low, high = span(vin, margin, centre)
    return low, high, reference


def output_swing(vin, vout, gain_band=0.01):
    """Differential output at each end of the stretch where the incremental gain holds within the band of its value at zero."""
    vin = ascending(vin, "sweep")
    vout = measure.finite(vout, "output")
    gain = np.gradient(vout, vin)
    reference = float(np.interp(0.0, vin, gain))
    if reference == 0:
        raise MeasureError("no gain at zero input")
    low, high = span(vin, gain_band - np.abs(gain / reference - 1), 0.0)
    return float(np.interp(low, vin, vout)), float(np.interp(high, vin, vout))


def input_resistance(vin, vpins, current_p, current_n, near=0.02):
    """Differential resistance at the pins, the slope of the pin voltage over the differential current near zero."""
    vin = ascending(vin, "sweep")
    chosen = np.abs(vin) <= near
    if np.count_nonzero(chosen) < 3:
        raise MeasureError("too few points near zero input")
    current = (current_p[chosen] - current_n[chosen]) / 2
    slope = np.polyfit(current, vpins[chosen], 1)[0]
    if not np.isfinite(slope) or slope <= 0:
        raise MeasureError("input resistance is not positive")
    return float(slope)


def dc_range(folder):
    vin, vd_low, vd_high, vout_low, vout_high, ocm_low, ocm_high, vref = measure.read_table(
        folder / "range_cm.txt", ["v-sweep", "vd_low", "vd_high", "vout_low", "vout_high", "ocm_low", "ocm_high", "vref"])
    low, high, gain = input_range(vin, vout_low, vout_high, (ocm_low + ocm_high) / 2, vref, vd_high - vd_low)

    vd, vout, vpins, current_p, current_n = measure.read_table(
        folder / "range_dm.txt", ["v-sweep", "vout", "vpins", "iinp", "iinn"])
    negative, positive = output_swing(vd, vout)
    return {
        "icmr_low_v": low,
        "icmr_high_v": high,
        "gain_dc": gain,
        "out_swing_vpk": min(-negative, positive),
        "out_positive_v": positive,
        "out_negative_v": negative,
        "rin_diff_kohm": input_resistance(vd, vpins, current_p, current_n) / 1e3,
    }


def temperature_from_environment():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasureError("SIGNOFF_TEMP is not set")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_TEMP is not a number: {text!r}") from None
    return measure.finite([value], "SIGNOFF_TEMP")[0]


BENCHES = {"noise": lambda folder: noise(folder, temperature_from_environment()), "cmrr": cmrr, "range": dc_range}


def main(argv):
    return post_step("damtrim.characterise", BENCHES, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
