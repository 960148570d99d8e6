import math
from pathlib import Path

import numpy as np
import pytest

from damtrim import characterise
from damtrim.measure import MeasureError
from tables import write_table

CASES = Path(__file__).parent / "cases"
KT_27 = 4 * characterise.BOLTZMANN * 300.15


# noise spectra

def test_integrated_noise_of_white_and_flicker_spectra():
    frequency = np.logspace(0, 8, 161)
    white = np.full_like(frequency, 10e-9)
    assert characterise.integrated_noise(frequency, white, 1.0, 1e6) == pytest.approx(10e-9 * math.sqrt(1e6 - 1), rel=1e-9)
    flicker = np.sqrt(1e-12 / frequency)
    # band edges between grid points
    assert characterise.integrated_noise(frequency, flicker, 3.0, 7e5) == pytest.approx(math.sqrt(1e-12 * math.log(7e5 / 3)), rel=1e-9)
    both = np.sqrt(white ** 2 + flicker ** 2)
    expected = math.sqrt(1e-16 * (1e6 - 1) + 1e-12 * math.log(1e6))
    assert characterise.integrated_noise(frequency, both, 1.0, 1e6) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("low, high", [(0.5, 1e3), (1.0, 2e8), (1e3, 1e3)])
def test_integrated_noise_refuses_a_band_outside_the_sweep(low, high):
    frequency = np.logspace(0, 8, 161)
    with pytest.raises(MeasureError):
        characterise.integrated_noise(frequency, np.full_like(frequency, 1e-8), low, high)


def test_integrated_noise_refuses_bad_spectra():
    frequency = np.logspace(0, 8, 161)
    density = np.full_like(frequency, 1e-8)
    density[5] = np.nan
    with pytest.raises(MeasureError):
        characterise.integrated_noise(frequency, density, 1.0, 1e6)
    density[5] = 0.0
    with pytest.raises(MeasureError):
        characterise.integrated_noise(frequency, density, 1.0, 1e6)
    with pytest.raises(MeasureError):
        characterise.integrated_noise(frequency[::-1], np.full_like(frequency, 1e-8), 1.0, 1e6)


def test_density_between_grid_points_follows_the_power_law():
    frequency = np.logspace(0, 8, 161)
    density = 1e-7 / np.sqrt(frequency)
    assert characterise.density_at(frequency, density, 1234.0) == pytest.approx(1e-7 / math.sqrt(1234.0), rel=1e-9)
    with pytest.raises(MeasureError):
        characterise.density_at(frequency, density, 2e8)


def test_bandwidth_of_a_single_pole():
    frequency = np.logspace(0, 8, 161)
    gain = np.abs(2 / (1 + 1j * frequency / 3.8e6))
    assert characterise.bandwidth_3db(frequency, gain) == pytest.approx(3.8e6, rel=0.005)
    with pytest.raises(MeasureError, match="never falls"):
        characterise.bandwidth_3db(frequency, np.full_like(frequency, 2.0))


def write_noise(folder, pole=4e6, input_density=40e-9, resistance=20e3, excess=1.0, frequency=None, gain=None):
    frequency = np.logspace(0, 8, 161) if frequency is None else frequency
    inoise = np.full_like(frequency, input_density)
    onoise = inoise * (np.abs(2 / (1 + 1j * frequency / pole)) if gain is None else gain(frequency))
    write_table(folder / "noise.txt", {"frequency": frequency, "onoise": onoise, "inoise": inoise})
    # fbnet's two units at half the output noise power between them
    at_100k = onoise[np.argmin(np.abs(frequency - 1e5))]
    (folder / "noise_100k.txt").write_text(f"onoise_spectrum = {at_100k:.10e}\n" + "".join(
        f"onoise_n.xdut.xdrv.xfb.xr{unit}.nr1 = {at_100k / 2:.10e}\n" for unit in (1, 2)))
    lone = math.sqrt(excess * KT_27 * resistance)
    write_table(folder / "noise_rppd.txt", {"frequency": 1e5, "onoise": lone, "inoise": lone / resistance})


def test_noise_of_a_known_driver(tmp_path):
    write_noise(tmp_path)
    figures = characterise.noise(tmp_path, 27.0)
    assert figures["in_noise_1k_nv"] == pytest.approx(40.0, rel=1e-6)
    assert figures["in_noise_100k_nv"] == pytest.approx(40.0, rel=1e-6)
    assert figures["bw_3db_mhz"] == pytest.approx(4.0, rel=0.005)
    # a single pole from 1 Hz to 100 MHz: (2 en)^2 fc (atan(100 MHz / fc) - atan(1 Hz / fc))
    expected = 80e-9 * math.sqrt(4e6 * (math.atan(1e8 / 4e6) - math.atan(1 / 4e6)))
    assert figures["out_noise_uv"] == pytest.approx(expected * 1e6, rel=0.01)
    assert figures["fbnet_share_100k_pct"] == pytest.approx(50.0, rel=1e-6)
    assert figures["rppd_lone_kohm"] == pytest.approx(20.0, rel=1e-9)
    assert figures["rppd_noise_over_4ktr"] == pytest.approx(1.0, rel=1e-9)


def test_output_noise_takes_the_whole_band_past_the_corner(tmp_path):
    # flat to 10 MHz, on a grid point, then falling 20 dB a decade: 10 MHz - 1 Hz + 10 MHz (1 - 10 MHz / 100 MHz)
    write_noise(tmp_path, gain=lambda frequency: 2 * np.minimum(1, 1e7 / frequency))
    expected = 80e-9 * math.sqrt(1e7 - 1 + 1e7 * (1 - 1e7 / 1e8))
    assert characterise.noise(tmp_path, 27.0)["out_noise_uv"] == pytest.approx(expected * 1e6, rel=1e-6)


@pytest.mark.parametrize("frequency", [np.logspace(1, 8, 141), np.logspace(0, 7, 141), np.logspace(0, 9, 181)])
def test_noise_refuses_a_sweep_that_is_not_the_band(tmp_path, frequency):
    write_noise(tmp_path, frequency=frequency)
    with pytest.raises(MeasureError):
        characterise.noise(tmp_path, 27.0)


def test_noise_of_the_lone_resistor_uses_the_run_temperature(tmp_path):
    write_noise(tmp_path, excess=2.0)
    assert characterise.noise(tmp_path, 27.0)["rppd_noise_over_4ktr"] == pytest.approx(2.0, rel=1e-9)
    assert characterise.noise(tmp_path, 100.0)["rppd_noise_over_4ktr"] == pytest.approx(2.0 * 300.15 / 373.15, rel=1e-9)


def test_noise_refuses_missing_and_garbled_records(tmp_path):
    write_noise(tmp_path)
    (tmp_path / "noise_rppd.txt").unlink()
    with pytest.raises(MeasureError):
        characterise.noise(tmp_path, 27.0)
    write_noise(tmp_path)
    text = (tmp_path / "noise.txt").read_text().splitlines()
    text[10] = text[10].rsplit(" ", 1)[0] + " nan"
    (tmp_path / "noise.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        characterise.noise(tmp_path, 27.0)


def test_temperature_must_be_set_and_a_number(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(MeasureError):
        characterise.temperature_from_environment()
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(MeasureError):
        characterise.temperature_from_environment()
    monkeypatch.setenv("SIGNOFF_TEMP", "-20")
    assert characterise.temperature_from_environment() == -20.0


# common-mode rejection

def test_cmrr_of_a_known_pair():
    assert characterise.cmrr(CASES / "characterise_cmrr")["cmrr_1k_db"] == pytest.approx(60.0)


@pytest.mark.parametrize("case", ["characterise_cmrr_garbled", "characterise_cmrr_missing", "characterise_cmrr_zero", "characterise_cmrr_absent"])
def test_cmrr_refuses_bad_records(case):
    with pytest.raises(MeasureError):
        characterise.cmrr(CASES / case)


# dc ranges

def test_span_of_a_known_window():
    x = np.linspace(0, 1, 101)
    assert characterise.span(x, 0.1 - np.abs(x - 0.5), 0.5) == pytest.approx((0.4, 0.6))
    assert characterise.span(x, 0.1 - (x - 0.5), 0.5) == pytest.approx((0.0, 0.6))
    assert characterise.span(x, 0.13 + 0 * x, 0.5) == pytest.approx((0.0, 1.0))
    with pytest.raises(MeasureError, match="fails at"):
        characterise.span(x, -1 + 0 * x, 0.5)
    with pytest.raises(MeasureError):
        characterise.span(x, 0 * x, 1.5)


def common_mode_sweep(gain_knee, ocm_knee, gain_side, ocm_side):
    """Gain of 2 falling 20 %/V past gain_knee, output common mode falling 100 mV/V past ocm_knee, each on its side."""
    vin = np.linspace(0, 1.2, 241)
    past = {"high": lambda knee: np.maximum(0, vin - knee), "low": lambda knee: np.maximum(0, knee - vin)}
    gain = 2 * (1 - 0.2 * past[gain_side](gain_knee))
    ocm = 0.45 - 0.1 * past[ocm_side](ocm_knee)
    return vin, -0.02 * gain, 0.02 * gain, ocm


@pytest.mark.parametrize("gain_side, ocm_side, expected", [("high", "low", (0.05, 0.95)), ("low", "high", (0.10, 0.95))])
def test_input_range_takes_whichever_limit_binds(gain_side, ocm_side, expected):
    gain_knee = 0.90 if gain_side == "high" else 0.15
    ocm_knee = 0.20 if ocm_side == "low" else 0.80
    vin, vout_low, vout_high, ocm = common_mode_sweep(gain_knee, ocm_knee, gain_side, ocm_side)
    low, high, gain = characterise.input_range(vin, vout_low, vout_high, ocm, 0.45 + 0 * vin, 0.04 + 0 * vin)
    assert (low, high) == pytest.approx(expected, abs=1e-6)
    assert gain == pytest.approx(2.0)


def test_input_range_refuses_equal_drives():
    vin, vout_low, vout_high, ocm = common_mode_sweep(0.9, 0.2, "high", "low")
    with pytest.raises(MeasureError):
        characterise.input_range(vin, vout_low, vout_high, ocm, 0.45 + 0 * vin, 0 * vin)


def write_range(folder, positive_knee, negative_knee):
    vin, vout_low, vout_high, ocm = common_mode_sweep(0.9, 0.2, "high", "low")
    write_table(folder / "range_cm.txt", {"v-sweep": vin, "vd_low": -0.02 + 0 * vin, "vd_high": 0.02 + 0 * vin,
                                          "vout_low": vout_low, "vout_high": vout_high, "ocm_low": ocm,
                                          "ocm_high": ocm, "vref": 0.45 + 0 * vin})
    vd = np.linspace(-0.8, 0.8, 3201)
    vout = np.where(vd > positive_knee, 2 * positive_knee + 0.5 * (vd - positive_knee),
                    np.where(vd < -negative_knee, -2 * negative_knee + 0.5 * (vd + negative_knee), 2 * vd))
    vpins = 0.99 * vd
    current = vpins / 38.7e3
    write_table(folder / "range_dm.txt", {"v-sweep": vd, "vout": vout, "vpins": vpins,
                                          "iinp": -0.8e-6 + current, "iinn": -0.8e-6 - current})


@pytest.mark.parametrize("positive_knee, negative_knee", [(0.45, 0.35), (0.35, 0.45)])
def test_range_takes_the_smaller_swing(tmp_path, positive_knee, negative_knee):
    write_range(tmp_path, positive_knee, negative_knee)
    figures = characterise.dc_range(tmp_path)
    assert figures["out_swing_vpk"] == pytest.approx(0.7, abs=0.003)
    assert figures["out_positive_v"] == pytest.approx(2 * positive_knee, abs=0.003)
    assert figures["out_negative_v"] == pytest.approx(-2 * negative_knee, abs=0.003)
    assert figures["rin_diff_kohm"] == pytest.approx(38.7, rel=1e-6)
    assert (figures["icmr_low_v"], figures["icmr_high_v"]) == pytest.approx((0.05, 0.95), abs=1e-6)


def test_range_refuses_missing_and_garbled_records(tmp_path):
    write_range(tmp_path, 0.4, 0.4)
    (tmp_path / "range_cm.txt").unlink()
    with pytest.raises(MeasureError):
        characterise.dc_range(tmp_path)
    write_range(tmp_path, 0.4, 0.4)
    lines = (tmp_path / "range_dm.txt").read_text().splitlines()
    (tmp_path / "range_dm.txt").write_text("\n".join(lines[:50] + [lines[50] + " 1.0"] + lines[51:]) + "\n")
    with pytest.raises(MeasureError):
        characterise.dc_range(tmp_path)


def test_input_resistance_refuses_a_negative_slope():
    vd = np.linspace(-0.1, 0.1, 101)
    with pytest.raises(MeasureError):
        characterise.input_resistance(vd, vd, -vd / 1e4, vd / 1e4)


def test_main_prints_figures_and_fails_on_bad_input(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert characterise.main(["characterise", "cmrr"]) == 2
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "characterise_cmrr_garbled"))
    assert characterise.main(["characterise", "cmrr"]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "characterise_cmrr"))
    assert characterise.main(["characterise", "cmrr"]) == 0
    assert "cmrr_1k_db = 60" in capsys.readouterr().out
    assert characterise.main(["characterise", "thd"]) == 2


# fbnet's share of the output noise

NOISE_SHARE = Path(__file__).resolve().parent / "cases" / "noise_share"


def test_share_of_fbnet_units():
    # (3e-8 ** 2 + 4e-8 ** 2) / 1e-7 ** 2, the unit's parts left out
    assert characterise.share_of(NOISE_SHARE / "noise_100k.txt", ".xdut.xdrv.xfb.") == pytest.approx(0.25, rel=1e-9)
    assert characterise.share_of(NOISE_SHARE / "noise_100k.txt", ".xdut.xdrv.xamp.") == pytest.approx(0.64, rel=1e-9)


@pytest.mark.parametrize("name, words", [("garbled.txt", "not a number"), ("no_fbnet.txt", "no device"), ("none.txt", "No such file")])
def test_share_of_refuses_bad_points(name, words):
    with pytest.raises(MeasureError, match=words):
        characterise.share_of(NOISE_SHARE / name, ".xdut.xdrv.xfb.")
