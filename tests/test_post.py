from pathlib import Path

import numpy as np
import pytest

from damtrim import post
from damtrim.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def test_op_keeps_the_worst_error_with_its_sign():
    assert post.op(CASES / "op_low")["ocm_err_mv"] == pytest.approx(-9.5)
    assert post.op(CASES / "op_high")["ocm_err_mv"] == pytest.approx(9.5)
    figures = post.op(CASES / "op_high")
    assert figures["idd_ua"] == pytest.approx(103.4)
    assert figures["d1_v"] == pytest.approx(0.46)


@pytest.mark.parametrize("case", ["op_garbled", "op_missing", "op_absent"])
def test_op_refuses_bad_records(case):
    with pytest.raises(MeasureError):
        post.op(CASES / case)


def test_psrr_takes_the_worse_code_at_each_frequency():
    figures = post.psrr(CASES / "psrr")
    # sign 0: 60 dB at 1 kHz, 40 dB at 1 MHz; sign 1: 80 dB and 30.0 dB
    assert figures["psrr_1k_db"] == pytest.approx(60.0)
    assert figures["psrr_1m_db"] == pytest.approx(20 * np.log10(1.9 / 0.06))
    assert figures["psrr_1k_m31_db"] == pytest.approx(80.0)


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows) + "\n")


def test_loop_of_a_known_two_pole_gain(tmp_path):
    frequency = np.logspace(2, 9, 281)
    s = 1j * frequency
    loop = 3000 / ((1 + s / 1e3) * (1 + s / 20e6))
    # voltage and current ratios of a loop whose forward input has impedance 1 Mohm and return 10 kohm
    zx, zy = 1e4, 1e6
    g = loop * (zx + zy) / zy
    tv, ti = g + zx / zy, (1 + g) * zy / zx
    write_table(tmp_path / "loop_v.txt", {"frequency": frequency, "tv_re": tv.real, "tv_im": tv.imag})
    write_table(tmp_path / "loop_i.txt", {"frequency": frequency, "ti_re": ti.real, "ti_im": ti.imag})
    figures = post.loop(tmp_path)
    assert figures["fc_mhz"] == pytest.approx(2.9, rel=0.03)
    assert figures["pm_deg"] == pytest.approx(180 - 90 - np.degrees(np.arctan(2.9 / 20)), abs=1.0)


def test_loop_refuses_mismatched_sweeps(tmp_path):
    frequency = np.logspace(2, 9, 10)
    ones = np.ones_like(frequency)
    write_table(tmp_path / "loop_v.txt", {"frequency": frequency, "tv_re": 10 * ones, "tv_im": 0 * ones})
    write_table(tmp_path / "loop_i.txt", {"frequency": frequency * 1.1, "ti_re": 10 * ones, "ti_im": 0 * ones})
    with pytest.raises(MeasureError, match="different frequencies"):
        post.loop(tmp_path)


def test_step_of_a_known_first_order_response(tmp_path):
    t = np.linspace(1.5e-6, 4e-6, 5001)
    t0, tau = 2e-6, 40e-9
    vin = np.where(t >= t0, 0.2, 0.0)
    vout = 2 * vin * (1 - np.exp(-np.clip(t - t0, 0, None) / tau))
    write_table(tmp_path / "step.txt", {"time": t, "vout": vout, "vin": vin, "vcm": 0.45 + 0 * t})
    (tmp_path / "step_t0.txt").write_text("t0 = 2e-6\n")
    figures = post.step(tmp_path)
    assert figures["gain"] == pytest.approx(2.0, rel=1e-6)
    assert figures["settle_ns"] == pytest.approx(40 * np.log(100), rel=0.01)
    assert figures["ocm_kick_mv"] == pytest.approx(0.0, abs=1e-9)


def test_read_scalars_refuses_a_repeated_name(tmp_path):
    (tmp_path / "x.txt").write_text("a = 1\na = 2\n")
    with pytest.raises(MeasureError, match="twice"):
        post.read_scalars(tmp_path / "x.txt", ["a"])


def test_main_needs_its_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["post", "op"]) == 2
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "op_garbled"))
    assert post.main(["post", "op"]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "op_high"))
    assert post.main(["post", "op"]) == 0
    assert "ocm_err_mv = 9.5" in capsys.readouterr().out


def write_power_up(path, ramp, settle, supply=1.2):
    """Supply ramps to its final value in `ramp`; each output reaches 0.45 V exponentially, 1 mV at `settle` past 90 %."""
    t = np.linspace(0, 20e-6, 20001)
    vdd = supply * np.clip(t / ramp, 0, 1)
    t90 = 0.9 * ramp
    tau = settle / np.log(450)
    out = 0.45 * (1 - np.exp(-np.clip(t - t90, 0, None) / tau)) * (t >= t90)
    write_table(path, {"time": t, "outp": out, "outn": out, "vdd": vdd})


@pytest.mark.parametrize("slow, fast", [(2e-6, 5e-6), (5e-6, 2e-6)])
def test_startup_takes_the_later_ramp(tmp_path, slow, fast):
    write_power_up(tmp_path / "startup_slow.txt", 10e-6, slow)
    write_power_up(tmp_path / "startup_fast.txt", 0.1e-6, fast)
    (tmp_path / "startup_vdd.txt").write_text("vdd = 1.2\n")
    figures = post.startup(tmp_path)
    # 10 mV of 450 mV is reached at tau ln(45), short of the 1 mV time the records were made with
    later = max(slow, fast) * np.log(45) / np.log(450)
    assert figures["t_up_us"] == pytest.approx(later * 1e6, rel=0.01)
    assert figures["t_up_slow_ramp_us"] == pytest.approx(slow * np.log(45) / np.log(450) * 1e6, rel=0.01)


def test_startup_refuses_a_missing_ramp(tmp_path):
    write_power_up(tmp_path / "startup_slow.txt", 10e-6, 2e-6)
    (tmp_path / "startup_vdd.txt").write_text("vdd = 1.2\n")
    with pytest.raises(MeasureError):
        post.startup(tmp_path)


def test_startup_refuses_a_supply_short_of_90_percent(tmp_path):
    for ramp in ("slow", "fast"):
        write_power_up(tmp_path / f"startup_{ramp}.txt", 10e-6, 2e-6, supply=1.0)
    (tmp_path / "startup_vdd.txt").write_text("vdd = 1.2\n")
    with pytest.raises(MeasureError, match="90"):
        post.startup(tmp_path)


def test_read_scalars_without_names_takes_every_value(tmp_path):
    (tmp_path / "x.txt").write_text("a = 1\nb = -2.5e-3\n")
    assert post.read_scalars(tmp_path / "x.txt", []) == {"a": 1.0, "b": -2.5e-3}
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(MeasureError):
        post.read_scalars(tmp_path / "empty.txt", [])
    (tmp_path / "nan.txt").write_text("a = nan\n")
    with pytest.raises(MeasureError):
        post.read_scalars(tmp_path / "nan.txt", [])
