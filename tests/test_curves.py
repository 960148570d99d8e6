import os
from pathlib import Path

import matplotlib.image
import numpy as np
import pytest

from damtrim import curves
from damtrim.measure import MeasureError
from tables import write_table

CASES = Path(__file__).parent / "cases"


def one_pole(folder, dc_gain=1000.0, pole=1e3):
    frequency = np.logspace(0, 9, 181)
    gain = dc_gain / (1 + 1j * frequency / pole)
    write_table(folder / "ol.txt", {"frequency": frequency, "a_re": gain.real, "a_im": gain.imag})


SUPPLY_AT_1K = {"code0": 2e-6, "sign0": 2e-3, "sign1": 4e-3}


def psrr_table(folder, supply_at_1k=SUPPLY_AT_1K):
    # supply gains rising 20 dB a decade: psrr 120, 60 and 53.98 dB at 1 kHz for the default, 60 dB less at 1 MHz
    frequency = np.logspace(2, 8, 121)
    for record, supply in supply_at_1k.items():
        write_table(folder / f"psrr_sweep_{record}.txt",
                    {"frequency": frequency, "acl": 2 * np.ones_like(frequency), "avdd": supply * frequency / 1e3})


def step_record(folder, t0=2e-6, step=0.4):
    t = np.linspace(1.5e-6, 4e-6, 2501)
    vout = np.where(t >= t0, step * (1 - np.exp(-(t - t0) / 40e-9)), 0)
    write_table(folder / "step.txt", {"time": t, "vout": vout, "vin": vout / 2, "vcm": 0.45 + 0 * t})
    (folder / "step_t0.txt").write_text(f"t0 = {t0}\n")


# reading

def test_corner_of_plain_and_sample_folders():
    assert curves.corner(Path("build/x/slow_cold")) == "slow_cold"
    assert curves.corner(Path("build/x/tt_sample_17")) == "tt"


def test_open_loop_of_a_single_pole(tmp_path):
    one_pole(tmp_path)
    frequency, gain, phase = curves.open_loop(tmp_path)
    at_pole = np.argmin(np.abs(frequency - 1e3))
    assert gain[0] == pytest.approx(60.0, abs=0.01)
    assert gain[at_pole] == pytest.approx(60.0 - 3.01, abs=0.05)
    assert phase[0] == pytest.approx(0.0, abs=0.1)
    assert phase[at_pole] == pytest.approx(-45.0, abs=0.5)
    assert phase[-1] == pytest.approx(-90.0, abs=0.1)


def test_open_loop_refuses_a_missing_column(tmp_path):
    write_table(tmp_path / "ol.txt", {"frequency": [1.0, 10.0], "a_re": [1.0, 1.0]})
    with pytest.raises(MeasureError, match="a_im"):
        curves.open_loop(tmp_path)


def test_step_is_timed_from_the_input_step(tmp_path):
    step_record(tmp_path)
    t, vout = curves.step(tmp_path)
    assert np.interp(0.0, t, vout) == pytest.approx(0.0, abs=1e-9)
    assert np.interp(40e-9, t, vout) == pytest.approx(0.4 * (1 - np.exp(-1)), rel=1e-3)


def test_step_refuses_a_step_outside_the_record(tmp_path):
    step_record(tmp_path)
    (tmp_path / "step_t0.txt").write_text("t0 = 5e-6\n")
    with pytest.raises(MeasureError, match="outside"):
        curves.step(tmp_path)


def test_psrr_of_known_supply_gains_at_each_code(tmp_path):
    psrr_table(tmp_path)
    figures = curves.psrr_figures(tmp_path)
    assert figures["psrr_1k_code0_db"] == pytest.approx(120.0, abs=0.01)
    assert figures["psrr_1k_p31_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["psrr_1k_m31_db"] == pytest.approx(60.0 - 6.02, abs=0.01)
    assert figures["psrr_1m_code0_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["psrr_1m_p31_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["acl_1k"] == pytest.approx(2.0)


@pytest.mark.parametrize("plus, minus", [(2e-3, 4e-3), (4e-3, 2e-3)])
def test_psrr_takes_the_worse_full_scale_code_in_either_order(tmp_path, plus, minus):
    psrr_table(tmp_path, {"code0": 2e-6, "sign0": plus, "sign1": minus})
    figures = curves.psrr_figures(tmp_path)
    assert figures["psrr_1k_db"] == pytest.approx(60.0 - 6.02, abs=0.01)
    assert figures["psrr_1m_db"] == pytest.approx(-6.02, abs=0.01)


def test_psrr_refuses_a_zero_supply_gain(tmp_path):
    psrr_table(tmp_path)
    frequency = np.logspace(2, 8, 7)
    write_table(tmp_path / "psrr_sweep_sign1.txt", {"frequency": frequency, "acl": 2 + 0 * frequency, "avdd": 0 * frequency})
    with pytest.raises(MeasureError, match="zero"):
        curves.psrr_figures(tmp_path)


def test_psrr_refuses_a_sweep_short_of_1_mhz(tmp_path):
    psrr_table(tmp_path)
    frequency = np.logspace(2, 5, 61)
    write_table(tmp_path / "psrr_sweep_code0.txt", {"frequency": frequency, "acl": 2 + 0 * frequency, "avdd": 1e-3 + 0 * frequency})
    with pytest.raises(MeasureError, match="outside"):
        curves.psrr_figures(tmp_path)


@pytest.mark.parametrize("text", ["frequency acl avdd\n1e3 2 nan\n1e4 2 1e-3\n", "frequency acl avdd\n1e3 2 x\n", ""])
def test_psrr_refuses_a_garbled_table(tmp_path, text):
    (tmp_path / "psrr_sweep_sign0.txt").write_text(text)
    with pytest.raises(MeasureError):
        curves.psrr(tmp_path, "p31")


def test_psrr_refuses_a_missing_code(tmp_path):
    psrr_table(tmp_path, {"sign0": 2e-3, "sign1": 4e-3})
    with pytest.raises(MeasureError):
        curves.psrr_figures(tmp_path)


def test_offsets_of_the_trim_logs():
    folders = sorted((CASES / "curves_trim").iterdir())
    untrimmed, trimmed = curves.offsets(folders)
    assert list(untrimmed) == [-2.5, 3.75, 0.5]
    assert list(trimmed) == [0.1, -0.2, 0.05]


@pytest.mark.parametrize("case", ["curves_trim_garbled", "curves_trim_missing", "curves_trim_absent"])
def test_offsets_refuse_bad_logs(case):
    with pytest.raises(MeasureError):
        curves.offsets([CASES / case / "tt_sample_1"])


def test_offsets_refuse_no_samples():
    with pytest.raises(MeasureError):
        curves.offsets([])


def test_post_prints_the_psrr_figures(tmp_path, monkeypatch, capsys):
    psrr_table(tmp_path)
    monkeypatch.setitem(os.environ, "SIGNOFF_DIR", str(tmp_path))
    assert curves.main(["curves", "post", "psrr_sweep"]) == 0
    assert "psrr_1k_code0_db = 120" in capsys.readouterr().out


def test_post_fails_on_a_missing_table(tmp_path, monkeypatch):
    monkeypatch.setitem(os.environ, "SIGNOFF_DIR", str(tmp_path))
    assert curves.main(["curves", "post", "psrr_sweep"]) == 1


# plots

def test_every_curve_is_drawn(tmp_path):
    corners = ["tt", "slow_cold"]
    for name in corners:
        one_pole(tmp_path / name)
        step_record(tmp_path / name)
        psrr_table(tmp_path / name)
    folders = [str(tmp_path / name) for name in corners]
    trims = [str(folder) for folder in sorted((CASES / "curves_trim").iterdir())]
    for which, inputs in (("open_loop", folders), ("step", folders), ("psrr", folders), ("offset", trims)):
        out = tmp_path / f"curve_{which}.png"
        assert curves.main(["curves", which, *inputs, str(out)]) == 0
        assert matplotlib.image.imread(out).shape[:2] == (340, 600)


def test_a_curve_with_a_bad_folder_fails(tmp_path):
    one_pole(tmp_path / "tt")
    out = tmp_path / "curve.png"
    assert curves.main(["curves", "open_loop", str(tmp_path / "tt"), str(tmp_path / "fast_hot"), str(out)]) == 1
    assert not out.exists()


@pytest.mark.parametrize("name, expected", [("tt", "tt"), ("tt_sample_7", "tt"), ("tt_mag_1.0_sample_12", "tt mag=1.0"),
                                            ("ff_wcs_1v08_100", "ff_wcs_1v08_100")])
def test_corner_names_of_run_folders(name, expected):
    assert curves.corner(name) == expected
