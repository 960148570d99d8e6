import math

import numpy as np

# the names the decks give their records at codes 0, +31 and -31
CODES = ("code0", "p31", "m31")


class MeasureError(ValueError):
    pass


def finite(values, what):
    array = np.asarray(values, dtype=float)
    if array.size == 0:
        raise MeasureError(f"{what}: no data")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what}: non-finite value")
    return array


def read_table(path, columns):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    if not rows or any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path}: empty or ragged table")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    return [finite(data[:, header.index(name)], f"{path} {name}") for name in columns]


def value_at(t, v, when):
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"time {when} lies outside the record")
    return float(np.interp(when, t, v))


def step_response(t, v, t0, band=0.01, tail=0.1):
    """Settling time, start and final values of a step that begins at t0.

    The final value is the mean of the last `tail` share of the record, which must itself lie
    well inside the band, so a record that is still moving is refused rather than read.
    """
    t = finite(t, "time")
    v = finite(v, "signal")
    if len(t) != len(v) or len(t) < 10 or np.any(np.diff(t) < 0):
        raise MeasureError("step record is too short or out of order")
    before = t < t0
    if not before.any():
        raise MeasureError("no record before the step")
    initial = float(v[before][-1])
    end = t >= t[-1] - tail * (t[-1] - t0)
    final = float(np.mean(v[end]))
    step = final - initial
    if step == 0:
        raise MeasureError("the output did not move")
    tolerance = band * abs(step)
    if np.max(np.abs(v[end] - final)) > tolerance / 2:
        raise MeasureError("the output has not settled by the end of the record")
    after = np.where(t >= t0)[0]
    outside = after[np.abs(v[after] - final) > tolerance]
    if len(outside) == 0:
        return 0.0, initial, final
    k = outside[-1]
    # linear interpolation to the band edge between the last point outside and the next
    e0, e1 = abs(v[k] - final) - tolerance, abs(v[k + 1] - final) - tolerance
    crossing = t[k] + (t[k + 1] - t[k]) * e0 / (e0 - e1) if e0 != e1 else t[k + 1]
    return float(crossing - t0), initial, final


def settled_time(t, v, band, tail=0.1):
    """Time after which v stays within band of its final value, the mean of the record's last share."""
    t = finite(t, "time")
    v = finite(v, "signal")
    end = t >= t[-1] - tail * (t[-1] - t[0])
    final = float(np.mean(v[end]))
    if np.max(np.abs(v[end] - final)) > band / 2:
        raise MeasureError("the signal is still moving at the end of the record")
    return held_from(t, v - final, band)


def held_from(t, error, band):
    """Time after which |error| stays within band; the record's last point must be inside."""
    outside = np.where(np.abs(error) > band)[0]
    return float(t[outside[-1] + 1]) if len(outside) else float(t[0])


def slew_rate(t, v, initial, final, low=0.2, high=0.8):
    """Average slope between 20 % and 80 % of the step, first crossings, in V/s."""
    t = finite(t, "time")
    v = finite(v, "signal")
    step = final - initial
    share = (v - initial) / step
    times = []
    for level in (low, high):
        above = np.where(share >= level)[0]
        if len(above) == 0 or above[0] == 0:
            raise MeasureError(f"the step never crosses {level:.0%}")
        k = above[0]
        times.append(t[k - 1] + (t[k] - t[k - 1]) * (level - share[k - 1]) / (share[k] - share[k - 1]))
    if times[1] <= times[0]:
        raise MeasureError("slew crossings out of order")
    return abs(step) * (high - low) / (times[1] - times[0])


def peak_deviation(t, v, t0):
    """Largest excursion from the value just before t0, with its sign."""
    t = finite(t, "time")
    v = finite(v, "signal")
    before = t < t0
    if not before.any():
        raise MeasureError("no record before the step")
    deviation = v[t >= t0] - v[before][-1]
    return float(deviation[np.argmax(np.abs(deviation))])


def middlebrook(tv, ti):
    """Loop gain from the voltage and current injection ratios."""
    return (tv * ti - 1) / (tv + ti + 2)


def crossing(frequency, gain, what="loop gain"):
    """Frequency, log-interpolated, where |gain| first falls through 1, and the phase there.

    The phase is unwrapped from the lowest frequency, where a negative-feedback loop gain is
    positive and real.
    """
    frequency = finite(frequency, "frequency")
    gain = np.asarray(gain, dtype=complex)
    if not np.all(np.isfinite(gain)):
        raise MeasureError(f"{what}: non-finite value")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"{what} is below 1 at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * round(phase[0] / 360)
    below = np.where(magnitude <= 1)[0]
    if len(below) == 0:
        raise MeasureError(f"{what} never falls through 1")
    k = below[0]
    m0, m1 = math.log10(magnitude[k - 1]), math.log10(magnitude[k])
    share = m0 / (m0 - m1)
    log_f = math.log10(frequency[k - 1]) + share * (math.log10(frequency[k]) - math.log10(frequency[k - 1]))
    return 10 ** log_f, float(phase[k - 1] + share * (phase[k] - phase[k - 1]))


def phase_margin(frequency, loop_gain):
    fc, phase = crossing(frequency, loop_gain)
    return fc, 180 + phase


def harmonic_distortion(v, periods, harmonics=9):
    """THD in dB of a record of exactly `periods` whole periods, uniformly sampled."""
    v = finite(v, "signal")
    if periods < 1 or len(v) < 4 * periods * (harmonics + 1):
        raise MeasureError("too few samples for the harmonics asked")
    spectrum = np.abs(np.fft.rfft(v - np.mean(v)))
    fundamental = spectrum[periods]
    if fundamental == 0:
        raise MeasureError("no fundamental")
    rest = spectrum[[periods * k for k in range(2, harmonics + 2)]]
    return 20 * math.log10(math.sqrt(float(np.sum(rest ** 2))) / fundamental)


def rejection_db(signal_gain, supply_gain):
    signal_gain, supply_gain = abs(complex(signal_gain)), abs(complex(supply_gain))
    if not (math.isfinite(signal_gain) and math.isfinite(supply_gain)) or supply_gain == 0 or signal_gain == 0:
        raise MeasureError("rejection needs two finite, non-zero gains")
    return 20 * math.log10(signal_gain / supply_gain)


def worst(values, key):
    """The entry whose key is least, first of equals; values is a dict of name to number."""
    if not values:
        raise MeasureError("nothing to choose from")
    for name, value in values.items():
        finite([value], name)
    return min(values.items(), key=lambda item: key(item[1]))
