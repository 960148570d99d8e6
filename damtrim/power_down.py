"""Figures of the pd bench: the supply current in power-down and the wake back to the operating point."""
import numpy as np

from damtrim import measure
from damtrim.measure import CODES, MeasureError

PERIODS = ("short", "long")
LINES = ("za", "nb", "vbp")
OP_COLUMNS = ["outp", "outn", *LINES]
COLUMNS = ["time", "outp", "outn", "idd", "pd", *LINES]

SHORT_OFF = (19e-6, 21e-6)
LONG_OFF = 200e-6
# the supply current is averaged over the off period's last microsecond
IDD_SPAN = 1e-6
# share of its swing by which pd must move to have left a level
EDGE_SHARE = 0.05
# wake bands about the operating point: a share of the step differentially, volts in common mode
BAND = 0.01
COMMON_BAND = 0.015
# a smaller step means the deck's inputs are not set up to move the outputs on waking
MIN_STEP = 0.3


def off_periods(path, t, pd):
    """Rise and fall times of pd, at half its high level, for its two off periods."""
    level = np.max(pd) / 2
    high = pd >= level
    if high[0]:
        raise MeasureError(f"{path}: pd is high at the start of the record")
    turns = np.where(high[1:] != high[:-1])[0]
    times = t[turns] + (level - pd[turns]) * (t[turns + 1] - t[turns]) / (pd[turns + 1] - pd[turns])
    if len(times) != 4:
        raise MeasureError(f"{path}: pd changes {len(times)} times, not twice up and twice down")
    periods = list(zip(times[0::2], times[1::2]))
    short, long = (fall - rise for rise, fall in periods)
    if not SHORT_OFF[0] <= short <= SHORT_OFF[1]:
        raise MeasureError(f"{path}: the short off period lasts {short * 1e6:.3g} us")
    if long < LONG_OFF:
        raise MeasureError(f"{path}: the long off period lasts {long * 1e6:.3g} us")
    return periods


def edge_start(path, t, pd, after, crossing, rising):
    """Time of the last sample before a crossing at which pd still holds the level that it leaves."""
    swing = np.max(pd)
    held = pd <= EDGE_SHARE * swing if rising else pd >= (1 - EDGE_SHARE) * swing
    times = t[held & (t > after) & (t < crossing)]
    if len(times) == 0:
        raise MeasureError(f"{path}: pd does not settle between {after * 1e6:.3f} and {crossing * 1e6:.3f} us")
    return float(times[-1])


def mean_between(t, v, start, end):
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.interp(times, t, v)
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (end - start))


def wake(path, t, outp, outn, point, fall, end):
    """Time from pd falling until both outputs hold the operating point up to end, and whether they do.

    The differential output is held to a share of its step and the common mode to a fixed band. A
    wake that is outside either band at end reads the whole window, a lower bound.
    """
    differential = outp - outn
    common = (outp + outn) / 2
    target = point["outp"] - point["outn"]
    step = abs(target - differential[t < fall][-1])
    if step < MIN_STEP:
        raise MeasureError(f"{path}: the outputs step by {step * 1e3:.0f} mV on waking")

    window = (t >= fall) & (t <= end)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"{path}: no record after pd falls at {fall * 1e6:.3f} us")
    times = t[window]
    errors = [(differential[window] - target, BAND * step),
              (common[window] - (point["outp"] + point["outn"]) / 2, COMMON_BAND)]
    if any(abs(error[-1]) > band for error, band in errors):
        return end - fall, False
    return max(measure.held_from(times, error, band) for error, band in errors) - fall, True


def code_figures(folder, code):
    path = folder / f"pd_op_{code}.txt"
    columns = measure.read_table(path, OP_COLUMNS)
    if len(columns[0]) != 1:
        raise MeasureError(f"{path}: {len(columns[0])} rows, not one")
    point = {name: float(column[0]) for name, column in zip(OP_COLUMNS, columns)}

    path = folder / f"pd_{code}.txt"
    record = dict(zip(COLUMNS, measure.read_table(path, COLUMNS)))
    t, pd = record["time"], record["pd"]
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    periods = off_periods(path, t, pd)

    # the windows end where pd starts to move, not at its half-level crossing, because the
    # driver draws some uA during the edge itself, which would add a few nA to the off current
    ends = [edge_start(path, t, pd, periods[0][1], periods[1][0], rising=True), t[-1]]
    figures = {"idd": {}, "wake": {}, "reached": []}
    for name, (rise, fall), end in zip(PERIODS, periods, ends):
        leave = edge_start(path, t, pd, rise, fall, rising=False)
        figures["idd"][name] = mean_between(t, record["idd"], leave - IDD_SPAN, leave)
        time, reached = wake(path, t, record["outp"], record["outn"], point, fall, end)
        figures["wake"][name] = time
        figures["reached"].append(reached)

    awake = periods[1][1] + figures["wake"]["long"]
    figures["errors"] = {line: measure.value_at(t, record[line], awake) - point[line] for line in LINES}
    return figures


def figures(folder):
    codes = {code: code_figures(folder, code) for code in CODES}

    result = {}
    for name in PERIODS:
        currents = {code: codes[code]["idd"][name] for code in CODES}
        result[f"idd_off_{name}_na"] = measure.worst(currents, key=lambda current: -current)[1] * 1e9
    result["idd_off_na"] = max(result["idd_off_short_na"], result["idd_off_long_na"])

    wakes = {f"wake_{code}_{name}_us": codes[code]["wake"][name] * 1e6 for code in CODES for name in PERIODS}
    result["wake_us"] = max(wakes.values())
    result["wake_reached"] = float(all(all(codes[code]["reached"]) for code in CODES))
    result.update(wakes)

    for line in LINES:
        for code in CODES:
            result[f"{line}_err_{code}_mv"] = codes[code]["errors"][line] * 1e3
    return result
