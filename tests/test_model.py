import math
import subprocess
import sys

import numpy as np
import pytest

from damtrim import model_bench, model_fit, model_offset
from damtrim.measure import MeasureError

CASES = "tests/cases/model_offset"
FREQUENCY = np.logspace(0, 9, 181)


@pytest.mark.parametrize("parameters", [dict(a0=1e4, gbw=8e6, fp2=30e6, tz=-4e-9),
                                        dict(a0=3e3, gbw=4e6, fp2=60e6, tz=2e-9)])
def test_open_loop_fit_recovers_known_parameters(parameters):
    gain = model_fit.response(parameters, FREQUENCY)
    fitted = model_fit.open_loop(FREQUENCY, gain, 100e6)
    for name in ("a0", "gbw", "fp2"):
        assert fitted[name] == pytest.approx(parameters[name], rel=1e-3)
    assert fitted["tz"] == pytest.approx(parameters["tz"], rel=1e-2)


def test_open_loop_fit_refuses_an_inverted_gain():
    gain = -model_fit.response(dict(a0=1e4, gbw=8e6, fp2=30e6, tz=0), FREQUENCY)
    with pytest.raises(MeasureError, match="positive real"):
        model_fit.open_loop(FREQUENCY, gain, 100e6)


def test_open_loop_fit_refuses_resonant_poles():
    s = 2j * np.pi * FREQUENCY
    w = 2 * np.pi * 1e5
    gain = 1e4 / (1 + 0.6 * s / w + (s / w) ** 2)
    with pytest.raises(MeasureError, match="real, stable poles"):
        model_fit.open_loop(FREQUENCY, gain, 1e6)


def test_open_loop_fit_refuses_missing_or_garbled_data():
    gain = model_fit.response(dict(a0=1e4, gbw=8e6, fp2=30e6, tz=0), FREQUENCY)
    with pytest.raises(MeasureError):
        model_fit.open_loop(FREQUENCY, gain, 1.0)
    gain[40] = np.nan
    with pytest.raises(MeasureError):
        model_fit.open_loop(FREQUENCY, gain, 100e6)
    with pytest.raises(MeasureError):
        model_fit.open_loop(FREQUENCY[:-1], gain, 100e6)


@pytest.mark.parametrize("corner", [1e6, 4e6])
def test_bandwidth_of_one_pole(corner):
    gain = 2 / (1 + 1j * FREQUENCY / corner)
    assert model_fit.bandwidth(FREQUENCY, gain) == pytest.approx(corner, rel=5e-3)


def test_agreement_in_both_orders():
    assert model_fit.agreement_pct(1.1e6, 1.0e6) == pytest.approx(10)
    assert model_fit.agreement_pct(1.0e6, 1.1e6) == pytest.approx(100 / 11)
    with pytest.raises(MeasureError):
        model_fit.agreement_pct(0, 1e6)
    with pytest.raises(MeasureError):
        model_fit.agreement_pct(math.nan, 1e6)


def test_drive_steps_each_side_by_a_quarter_of_the_step():
    sp, sn = model_bench.drive()[1:]
    assert "pwl(0 {0.4+vd/2-vstep/4}" in sp and sp.endswith("{0.4+vd/2+vstep/4}) ac 0.5")
    assert "pwl(0 {0.4-vd/2+vstep/4}" in sn and sn.endswith("{0.4-vd/2-vstep/4}) ac 0.5 180")


class SlewSession:
    def __init__(self):
        self.rate = None

    def command(self, text):
        if text.startswith("alterparam sr="):
            self.rate = float(text.split("=")[1])


@pytest.mark.parametrize("linear, target", [(10e6, 4e6), (4e6, 3e6)])
def test_fit_slew_matches_a_known_slope(monkeypatch, linear, target):
    # a slope that rises with the slew rate towards the linear response's own
    monkeypatch.setattr(model_bench, "step_slope", lambda session, levels: linear * session.rate / (session.rate + linear))
    rate = model_bench.fit_slew(SlewSession(), (-0.4, 0.4), target, target, 1e3 * target)
    assert rate == pytest.approx(target * linear / (linear - target), rel=1e-3)


def test_fit_slew_without_slewing(monkeypatch):
    monkeypatch.setattr(model_bench, "step_slope", lambda session, levels: 3e6)
    assert model_bench.fit_slew(SlewSession(), (-0.4, 0.4), 5e6, 5e6, 5e9) is None


def test_offset_file_from_samples(tmp_path):
    text = model_offset.text(f"{CASES}/tt", "tt")
    sigma = np.std([1.0, -1.0, 3.0, -3.0], ddof=1)
    path = tmp_path / "offset.vams"
    path.write_text(text)
    assert model_offset.read(path) == pytest.approx(sigma * 2 / 3 * 1e-3, rel=1e-4)
    assert "4 samples at tt" in text


@pytest.mark.parametrize("case", ["mixed", "garbled", "missing"])
def test_offset_file_refuses_bad_runs(case):
    with pytest.raises(MeasureError):
        model_offset.text(f"{CASES}/{case}", "tt")


def test_offset_file_reads_only_its_corner(tmp_path):
    text = model_offset.text(f"{CASES}/with_temperature", "tt")
    assert "2 samples at tt" in text
    path = tmp_path / "offset.vams"
    path.write_text(text)
    assert model_offset.read(path) == pytest.approx(np.std([2.0, -2.0], ddof=1) * 2 / 3 * 1e-3, rel=1e-4)
    with pytest.raises(MeasureError):
        model_offset.text(f"{CASES}/with_temperature", "fast_hot")


def test_offset_file_must_hold_its_define(tmp_path):
    path = tmp_path / "offset.vams"
    path.write_text("`define VOS_SIGMA x\n")
    with pytest.raises((MeasureError, ValueError)):
        model_offset.read(path)
    path.write_text("// nothing\n")
    with pytest.raises(MeasureError):
        model_offset.read(path)


@pytest.mark.parametrize("c2", [0.05, 0.5])
def test_compression_of_a_known_cubic(c2):
    a0, ideal, swing = 1e4, 2.0, 0.4

    def closed(amplifier):
        return ideal / (1 + (1 + ideal) / amplifier)

    # the incremental open-loop gain of v (1 + c2 v^2) = a0 vin at the swing
    incremental = a0 / (1 + 3 * c2 * swing ** 2)
    found = model_bench.compression(a0, closed(a0), closed(incremental), swing)
    assert found == pytest.approx(c2, rel=2e-3)


def test_compression_sign_and_refusals():
    assert model_bench.compression(1e4, 1.9994, 1.9995, 0.4) < 0
    with pytest.raises(MeasureError):
        model_bench.compression(1e4, 1.9994, math.nan, 0.4)
    with pytest.raises(MeasureError):
        model_bench.compression(1e4, -1.9994, 1.9994, 0.4)


def test_offset_command_needs_its_corner():
    missing = subprocess.run([sys.executable, "-m", "damtrim.model_offset", f"{CASES}/tt"], capture_output=True, text=True)
    assert missing.returncode != 0 and "usage" in missing.stderr
    found = subprocess.run([sys.executable, "-m", "damtrim.model_offset", f"{CASES}/tt", "tt"], capture_output=True, text=True)
    assert found.returncode == 0 and f"model_offset {CASES}/tt tt`" in found.stdout
