import math

import numpy as np
import pytest

from damtrim import power_down
from damtrim.measure import MeasureError
from tables import write_table

VDD = 1.2
EDGE = 2e-9
PERIODS = ((5e-6, 25e-6), (35e-6, 235e-6))
END = 245e-6
# an operating point 267 mV apart about 0.45 V; in power-down the outputs sit 133 mV apart, 100 mV lower
POINT = {"outp": 0.5835, "outn": 0.3165, "vbp": 0.765, "vcp": 0.665, "za": 0.335, "nb": 0.330}
TARGET = POINT["outp"] - POINT["outn"]
COMMON = 0.45
HELD = -0.133
OFF_LEVELS = {"vbp": VDD, "vcp": VDD, "za": 0.0, "nb": 0.0}
IDD_ON = 100e-6
# the wake's own current while pd falls, which must not reach the off current's mean
IDD_EDGE = 10e-6
TAU_LINES = 300e-9
CODES = ("code0", "p31", "m31")


def shape(tau=200e-9, tau_common=100e-9, idd=(20e-9, 20e-9), final=1.0, held=HELD):
    return {"tau": tau, "tau_common": tau_common, "idd": idd, "final": final, "held": held}


def grid(periods, end):
    parts = [np.arange(0, end, 250e-9), [end]]
    for rise, fall in periods:
        parts += [[rise, rise + EDGE / 2, rise + EDGE, fall, fall + EDGE / 2, fall + EDGE]]
        # 1 ns steps for 3 us after the half-level crossing
        parts.append(fall + EDGE / 2 + np.arange(0, 3e-6, 1e-9))
    t = np.unique(np.concatenate(parts))
    return t[t <= end]


def record(case, periods, end):
    """Columns of a pd record: exponential wakes from each half-level crossing of pd."""
    t = grid(periods, end)
    corners = [(0.0, 0.0)]
    for rise, fall in periods:
        corners += [(rise, 0.0), (rise + EDGE, VDD), (fall, VDD), (fall + EDGE, 0.0)]
    corners.append((end, 0.0))
    pd = np.interp(t, *zip(*corners))

    differential = np.full_like(t, TARGET)
    common = np.full_like(t, COMMON)
    idd = np.full_like(t, IDD_ON)
    lines = {name: np.full_like(t, POINT[name]) for name in OFF_LEVELS}
    final = case["final"] * TARGET
    for (rise, fall), current in zip(periods, case["idd"]):
        crossing = fall + EDGE / 2
        off = (t > rise) & (t < crossing)
        differential[off] = case["held"]
        common[off] = COMMON - 0.1
        for name, level in OFF_LEVELS.items():
            lines[name][off] = level

        waking = t >= crossing
        since = t[waking] - crossing
        differential[waking] = final + (case["held"] - final) * np.exp(-since / case["tau"])
        common[waking] = COMMON - 0.1 * np.exp(-since / case["tau_common"])
        for name, level in OFF_LEVELS.items():
            lines[name][waking] = POINT[name] + (level - POINT[name]) * np.exp(-since / TAU_LINES)

        # falls by 1 nA/us, so the last microsecond's mean is the value half a microsecond before the edge
        held = (t > rise) & (t <= fall)
        idd[held] = current - 1e-3 * (t[held] - fall + 0.5e-6)
        idd[(t > fall) & (t < fall + EDGE)] = IDD_EDGE
        idd[t >= fall + EDGE] = IDD_ON

    columns = {"time": t, "outp": common + differential / 2, "outn": common - differential / 2, "idd": idd, "pd": pd}
    return columns | lines


def write_case(folder, shapes, periods=PERIODS, end=END):
    for code in CODES:
        # ngspice's scale column of an op table comes first, under another vector's name
        write_table(folder / f"pd_op_{code}.txt", {"vocm": [COMMON]} | {name: [value] for name, value in POINT.items()})
        write_table(folder / f"pd_{code}.txt", record(shapes.get(code, shape()), periods, end))
    return folder


def wake(tau, tau_common):
    """Later of the differential 1 % and the common-mode 15 mV band, from 400 mV and 100 mV away."""
    return max(tau * math.log(100), tau_common * math.log(100 / 15))


# m31 settles differentially in 0.69 us but in common mode only in 1.14 us
@pytest.fixture(scope="module")
def known(tmp_path_factory):
    shapes = {"code0": shape(tau=200e-9), "p31": shape(tau=500e-9, idd=(30e-9, 22e-9)),
              "m31": shape(tau=150e-9, tau_common=600e-9, idd=(10e-9, 40e-9))}
    return power_down.figures(write_case(tmp_path_factory.mktemp("pd_known"), shapes)), shapes


def test_wake_of_known_exponentials(known):
    figures, shapes = known
    for code, case in shapes.items():
        for period in ("short", "long"):
            # the band is left between two 1 ns samples, and the later one is read
            assert figures[f"wake_{code}_{period}_us"] == pytest.approx(wake(case["tau"], case["tau_common"]) * 1e6, abs=2e-3)
    assert figures["wake_us"] == pytest.approx(0.5 * math.log(100), abs=2e-3)
    assert figures["wake_reached"] == 1


def test_supply_current_is_the_worst_code_and_leaves_out_the_edge(known):
    figures, _ = known
    assert figures["idd_off_short_na"] == pytest.approx(30.0, abs=0.01)
    assert figures["idd_off_long_na"] == pytest.approx(40.0, abs=0.01)
    assert figures["idd_off_na"] == pytest.approx(40.0, abs=0.01)


def test_lines_are_read_at_the_end_of_the_long_wake(known):
    figures, _ = known
    for code in CODES:
        left = math.exp(-figures[f"wake_{code}_long_us"] * 1e-6 / TAU_LINES)
        for name in ("za", "nb", "vbp"):
            expected = (OFF_LEVELS[name] - POINT[name]) * left * 1e3
            assert figures[f"{name}_err_{code}_mv"] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("high, low", [("code0", "p31"), ("p31", "code0")])
def test_worst_code_in_either_order(tmp_path, high, low):
    shapes = {high: shape(tau=400e-9, idd=(50e-9, 15e-9)), low: shape(tau=100e-9, idd=(15e-9, 45e-9))}
    figures = power_down.figures(write_case(tmp_path, shapes))
    assert figures["idd_off_short_na"] == pytest.approx(50.0, abs=0.01)
    assert figures["idd_off_long_na"] == pytest.approx(45.0, abs=0.01)
    assert figures["idd_off_na"] == pytest.approx(50.0, abs=0.01)
    assert figures[f"wake_{high}_short_us"] == pytest.approx(0.4 * math.log(100), abs=2e-3)
    assert figures[f"wake_{low}_long_us"] == pytest.approx(0.1 * math.log(100), abs=2e-3)
    assert figures["wake_us"] == pytest.approx(0.4 * math.log(100), abs=2e-3)


# the short wake's window ends where pd starts to rise again and the long one's at the record's end,
# each 10 us after pd fell less the 1 ns to its crossing
@pytest.mark.parametrize("final", [-1.0, 1.015], ids=["swapped_sign", "never_settles"])
def test_output_off_the_operating_point_reads_the_whole_window(tmp_path, final):
    figures = power_down.figures(write_case(tmp_path, {"p31": shape(final=final)}))
    assert figures["wake_reached"] == 0
    assert figures["wake_p31_short_us"] == pytest.approx(9.999, abs=1e-6)
    assert figures["wake_p31_long_us"] == pytest.approx(9.999, abs=1e-6)
    assert figures["wake_us"] == pytest.approx(9.999, abs=1e-6)
    assert figures["wake_code0_long_us"] == pytest.approx(0.2 * math.log(100), abs=2e-3)


def test_small_step_is_refused(tmp_path):
    write_case(tmp_path, {"m31": shape(held=TARGET - 0.2)})
    with pytest.raises(MeasureError, match="200 mV"):
        power_down.figures(tmp_path)


@pytest.mark.parametrize("periods, match", [
    (((5e-6, 25e-6),), "changes 2 times"),
    (((5e-6, 25e-6), (35e-6, 235e-6), (238e-6, 240e-6)), "changes 6 times"),
    (((5e-6, 30e-6), (35e-6, 235e-6)), "short off period"),
    (((5e-6, 25e-6), (35e-6, 200e-6)), "long off period")])
def test_pd_edges_are_checked(tmp_path, periods, match):
    write_case(tmp_path, {}, periods=periods)
    with pytest.raises(MeasureError, match=match):
        power_down.figures(tmp_path)


def test_record_starting_in_power_down_is_refused(tmp_path):
    write_case(tmp_path, {})
    path = tmp_path / "pd_m31.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + [line for line in lines[1:] if float(line.split()[0]) > 6e-6]) + "\n")
    with pytest.raises(MeasureError, match="high at the start"):
        power_down.figures(tmp_path)


@pytest.fixture(scope="module")
def valid(tmp_path_factory):
    return write_case(tmp_path_factory.mktemp("pd_valid"), {})


@pytest.mark.parametrize("name", ["pd_op_m31.txt", "pd_p31.txt"])
def test_missing_file_is_refused(tmp_path, valid, name):
    for path in valid.iterdir():
        if path.name != name:
            (tmp_path / path.name).write_bytes(path.read_bytes())
    with pytest.raises(MeasureError, match=name):
        power_down.figures(tmp_path)


@pytest.mark.parametrize("name, spoil", [
    ("pd_code0.txt", lambda lines: lines[:500] + ["1.0e-6 0.5 garbled 1e-8 0 0.7 0.6 0.3 0.3"] + lines[501:]),
    ("pd_code0.txt", lambda lines: lines[:500] + [" ".join(lines[500].split()[:-1])] + lines[501:]),
    ("pd_p31.txt", lambda lines: lines[:700] + [lines[700].replace(lines[700].split()[3], "nan")] + lines[701:]),
    ("pd_m31.txt", lambda lines: [lines[0].replace("idd", "iv")] + lines[1:]),
    ("pd_op_p31.txt", lambda lines: [lines[0], lines[1].replace(lines[1].split()[1], "0.5x")]),
    ("pd_op_code0.txt", lambda lines: [lines[0], lines[1], lines[1]])])
def test_garbled_record_is_refused(tmp_path, valid, name, spoil):
    for path in valid.iterdir():
        text = path.read_text()
        if path.name == name:
            text = "\n".join(spoil(text.splitlines())) + "\n"
        (tmp_path / path.name).write_text(text)
    with pytest.raises(MeasureError, match=name):
        power_down.figures(tmp_path)


def test_valid_case_reads(valid):
    assert power_down.figures(valid)["wake_reached"] == 1
