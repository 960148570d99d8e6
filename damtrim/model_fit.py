"""Fits of the amplifier model's parameters to transistor responses, and the readings they need."""
import math

import numpy as np

from damtrim import measure
from damtrim.measure import MeasureError


def open_loop(frequency, gain, upper, iterations=8):
    """a0, gbw, fp2 and tz of a0 (1 + s tz) / ((1 + s a0 / wu) (1 + s / w2)), fitted up to `upper` Hz.

    Levy's linear least squares on N(s) - A(s) D(s), with N = n0 + n1 s and D = 1 + d1 s + d2 s^2,
    weighted by 1 / |D(s)| of the last pass (Sanathanan and Koerner) so that every frequency
    counts alike.
    """
    frequency = measure.finite(frequency, "frequency")
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) != len(gain) or not np.all(np.isfinite(gain)):
        raise MeasureError("open-loop response is ragged or not finite")
    if gain[0].real <= 1 or abs(math.degrees(np.angle(gain[0]))) > 5:
        raise MeasureError(f"open-loop gain at the lowest frequency is {gain[0]:.4g}, not a positive real gain")
    band = frequency <= upper
    if np.count_nonzero(band) < 8:
        raise MeasureError("too few frequencies below the fit's upper edge")
    # s in units of the upper edge, to keep the columns of one size
    scale = 2 * np.pi * upper
    s = 2j * np.pi * frequency[band] / scale
    response = gain[band]

    weight = np.ones(len(s))
    for _ in range(iterations):
        columns = np.column_stack([np.ones(len(s)), s, -response * s, -response * s ** 2]) * weight[:, None]
        target = response * weight
        n0, n1, d1, d2 = np.linalg.lstsq(np.vstack([columns.real, columns.imag]), np.concatenate([target.real, target.imag]),
                                         rcond=None)[0]
        weight = 1 / np.abs(1 + d1 * s + d2 * s ** 2)

    roots = np.roots([d2, d1, 1]) * scale
    if n0 <= 1 or np.any(np.abs(roots.imag) > 1e-9 * np.abs(roots.real)) or np.any(roots.real >= 0):
        raise MeasureError(f"the fitted gain {n0:.4g} and poles {roots} are not a positive gain and real, stable poles")
    p1, p2 = sorted(-roots.real)
    return {"a0": float(n0), "gbw": float(n0 * p1) / (2 * np.pi), "fp2": float(p2) / (2 * np.pi), "tz": float(n1 / n0) / scale}


def response(parameters, frequency):
    """The fitted open-loop gain at the given frequencies."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    wu, w2 = 2 * np.pi * parameters["gbw"], 2 * np.pi * parameters["fp2"]
    a0 = parameters["a0"]
    return a0 * (1 + s * parameters["tz"]) / ((1 + s * a0 / wu) * (1 + s / w2))


def bandwidth(frequency, gain):
    """-3 dB frequency of a closed-loop response, relative to its lowest frequency."""
    gain = np.asarray(gain, dtype=complex)
    if gain.size == 0 or abs(gain[0]) == 0:
        raise MeasureError("closed-loop response is empty or zero")
    return measure.crossing(frequency, gain / (abs(gain[0]) / math.sqrt(2)), "closed-loop gain")[0]


def agreement_pct(model, transistors):
    if not (math.isfinite(model) and math.isfinite(transistors)) or transistors <= 0 or model <= 0:
        raise MeasureError("bandwidths must be finite and positive")
    return abs(model / transistors - 1) * 100
