from pathlib import Path

import numpy as np
import pytest

from damtrim import post
from damtrim.measure import MeasureError
from tables import write_table

CASES = Path(__file__).parent / "cases"


def test_op_keeps_the_worst_error_with_its_sign():
    assert post.op(CASES / "op_low")["ocm_err_mv"] == pytest.approx(-9.5)
    assert post.op(CASES / "op_high")["ocm_err_mv"] == pytest.approx(9.5)
    figures = post.op(CASES / "op_high")
    assert figures["idd_ua"] == pytest.approx(103.4)
    assert figures["d1_v"] == pytest.approx(0.46)


@pytest.mark.parametrize("case, split", [("op_high", 0.016), ("op_split_swapped", -0.016)])
def test_op_split_is_plus_zero_less_minus_zero(case, split):
    assert post.op(CASES / case)["split_zero_mv"] == pytest.approx(split)


@pytest.mark.parametrize("case", ["op_garbled", "op_missing", "op_split_missing", "op_absent"])
def test_op_refuses_bad_records(case):
    with pytest.raises(MeasureError):
        post.op(CASES / case)


def test_psrr_of_known_gains_at_each_code():
    figures = post.psrr(CASES / "psrr")
    assert figures["psrr_1k_p31_db"] == pytest.approx(60.0)
    assert figures["psrr_1m_p31_db"] == pytest.approx(40.0)
    assert figures["psrr_1k_m31_db"] == pytest.approx(80.0)
    assert figures["psrr_1m_m31_db"] == pytest.approx(20 * np.log10(1.9 / 0.06))
    assert figures["psrr_1k_code0_db"] == pytest.approx(140.0)
    assert figures["psrr_1m_code0_db"] == pytest.approx(80.0)


@pytest.mark.parametrize("case, worst_1k, worst_1m", [
    # +31 worse at 1 kHz and -31 at 1 MHz, then the signs swapped
    ("psrr", 60.0, 20 * np.log10(1.9 / 0.06)),
    ("psrr_swapped", 60.0, 20 * np.log10(1.9 / 0.06)),
])
def test_psrr_takes_the_worse_full_scale_code_in_either_order(case, worst_1k, worst_1m):
    figures = post.psrr(CASES / case)
    assert figures["psrr_1k_db"] == pytest.approx(worst_1k)
    assert figures["psrr_1m_db"] == pytest.approx(worst_1m)


def test_psrr_swapped_codes_move_with_their_records():
    figures = post.psrr(CASES / "psrr_swapped")
    assert figures["psrr_1k_p31_db"] == pytest.approx(80.0)
    assert figures["psrr_1k_m31_db"] == pytest.approx(60.0)
    assert figures["psrr_1k_code0_db"] == pytest.approx(120.0)
    assert figures["psrr_1m_code0_db"] == pytest.approx(20 * np.log10(1.9 / 6e-4))


@pytest.mark.parametrize("case, code, raw, net", [
    # +31 moves more with vdd in the first case, -31 in the swapped one
    ("psrr", "p31", 250.0, 1.5e-6 * abs(complex(0.0012 - 2e-7, 0.0016)) / 0.030 * 1e9),
    ("psrr_swapped", "m31", 250.0, 1.5e-6 * abs(-0.002 - 2e-6) / 0.030 * 1e9),
])
def test_dac_supply_takes_the_worse_full_scale_code_in_either_order(case, code, raw, net):
    figures = post.psrr(CASES / case)
    assert figures["dac_supply_na_v"] == pytest.approx(raw, rel=1e-6)
    assert figures[f"dac_supply_{code}_na_v"] == pytest.approx(raw, rel=1e-6)
    assert figures["dac_net_na_v"] == pytest.approx(net, rel=1e-6)
    assert figures[f"dac_net_{code}_na_v"] == pytest.approx(net, rel=1e-6)
    assert figures["dac_fs_p31_na"] == pytest.approx(1500.0)


def test_dac_supply_of_known_records():
    figures = post.psrr(CASES / "psrr")
    assert figures["dac_supply_m31_na_v"] == pytest.approx(40.0, rel=1e-6)
    assert figures["dac_net_m31_na_v"] == pytest.approx(1.5e-6 * (0.0002 + 2e-7) / 0.030 * 1e9, rel=1e-6)
    assert figures["dac_net_p31_na_v"] == pytest.approx(99.994, rel=1e-4)


@pytest.mark.parametrize("case", ["psrr_code0_missing", "psrr_code0_garbled", "psrr_absent", "psrr_dac_still", "psrr_no_step"])
def test_psrr_refuses_bad_records(case):
    with pytest.raises(MeasureError):
        post.psrr(CASES / case)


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


def write_power_up(path, ramp, settle, supply=1.2, start=0.0):
    """Supply ramps from `start` to its final value in `ramp`; each output reaches 0.45 V exponentially, 1 mV at `settle` past 90 %."""
    t = np.linspace(0, 20e-6, 20001)
    vdd = start + (supply - start) * np.clip(t / ramp, 0, 1)
    t90 = 0.9 * ramp
    tau = settle / np.log(450)
    out = 0.45 * (1 - np.exp(-np.clip(t - t90, 0, None) / tau)) * (t >= t90)
    write_table(path, {"time": t, "outp": out, "outn": out, "vdd": vdd})


def write_operating_point(folder, vdd=1.2):
    (folder / "startup_op.txt").write_text(f"outp = 0.45\noutn = 0.45\nvocm = 0.45\nvdd = {vdd}\n")


@pytest.mark.parametrize("slow, fast", [(2e-6, 5e-6), (5e-6, 2e-6)])
def test_startup_takes_the_later_ramp(tmp_path, slow, fast):
    write_power_up(tmp_path / "startup_slow.txt", 10e-6, slow)
    write_power_up(tmp_path / "startup_fast.txt", 0.1e-6, fast)
    write_operating_point(tmp_path)
    figures = post.startup(tmp_path)
    # 10 mV of 450 mV is reached at tau ln(45), short of the 1 mV time the records were made with
    later = max(slow, fast) * np.log(45) / np.log(450)
    assert figures["t_up_us"] == pytest.approx(later * 1e6, rel=0.01)
    assert figures["t_up_slow_ramp_us"] == pytest.approx(slow * np.log(45) / np.log(450) * 1e6, rel=0.01)


# records on a 40 ns grid about an operating point of 0.455 and 0.445 V: one is held up by the common
# mode (ending 8 mV below vocm, tau 0.5 us, so 0.5 ln(442 / 7) = 2.073 us), the other by the
# differential output (ending 6 mV above the operating point's, 100 mV off at 90 %, tau 0.4 us, so
# 0.4 ln(84 / 4) = 1.218 us)
@pytest.mark.parametrize("case, slow, fast", [("startup_slow_later", 2.073, 1.218), ("startup_fast_later", 1.218, 2.073)])
def test_startup_of_known_records_in_either_order(case, slow, fast):
    figures = post.startup(CASES / case)
    assert figures["t_up_us"] == pytest.approx(2.073, abs=0.05)
    assert figures["t_up_slow_ramp_us"] == pytest.approx(slow, abs=0.05)
    assert figures["t_up_fast_ramp_us"] == pytest.approx(fast, abs=0.05)
    # the other ramp ends +5 mV in common mode and -3 mV differentially
    assert figures["ocm_final_mv"] == pytest.approx(-8.0, abs=0.01)
    assert figures["out_diff_final_mv"] == pytest.approx(6.0, abs=0.01)


# the slow record reaches 90 % of the supply at 9 us and ends at 16 us, the fast one at 0.09 and 7.09 us,
# so a start-up that never reaches the operating point reads the 7 us after it
@pytest.mark.parametrize("case, common, differential", [("startup_wrong_cm", 16.0, None), ("startup_wrong_diff", None, -11.0)])
def test_startup_off_the_operating_point_reads_the_whole_record(case, common, differential):
    figures = post.startup(CASES / case)
    assert figures["op_reached"] == 0
    assert figures["t_up_us"] == pytest.approx(7.0, abs=0.05)
    if common is not None:
        assert figures["ocm_final_mv"] == pytest.approx(common, abs=0.05)
    if differential is not None:
        assert figures["out_diff_final_mv"] == pytest.approx(differential, abs=0.05)


def test_startup_at_the_operating_point_is_reached():
    assert post.startup(CASES / "startup_slow_later")["op_reached"] == 1


@pytest.mark.parametrize("case", ["startup_no_op", "startup_garbled_op"])
def test_startup_refuses_a_bad_operating_point(case):
    with pytest.raises(MeasureError, match="startup_op.txt"):
        post.startup(CASES / case)


def test_startup_refuses_a_missing_ramp(tmp_path):
    write_power_up(tmp_path / "startup_slow.txt", 10e-6, 2e-6)
    write_operating_point(tmp_path)
    with pytest.raises(MeasureError):
        post.startup(tmp_path)


def test_startup_refuses_a_supply_that_ends_off_the_operating_point(tmp_path):
    for ramp in ("slow", "fast"):
        write_power_up(tmp_path / f"startup_{ramp}.txt", 10e-6, 2e-6, supply=1.0)
    write_operating_point(tmp_path)
    with pytest.raises(MeasureError, match="ends at 1.0000 V"):
        post.startup(tmp_path)


def test_startup_refuses_a_supply_that_starts_high(tmp_path):
    write_power_up(tmp_path / "startup_slow.txt", 10e-6, 2e-6)
    write_power_up(tmp_path / "startup_fast.txt", 0.1e-6, 2e-6, start=1.2)
    write_operating_point(tmp_path)
    with pytest.raises(MeasureError, match="ramp from 0"):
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


def write_rest(folder, code, ripple=0.0, drop=0.0, idd_pp=0.0, early_drop=0.0, za_nb=0.0, length=6e-6, supply=1.2):
    """A record at rest: a 420 ns swing of the given peak-to-peak sizes, kickb's dip only late, and one early dip."""
    t = np.linspace(0, length, 6001)
    swing = 0.5 * np.sin(2 * np.pi * t / 420e-9)
    kickb = supply - (drop / 2) * (1 - np.cos(2 * np.pi * t / 420e-9)) * (t > length - 1.5e-6)
    kickb = kickb - early_drop * (t < 1e-6)
    write_table(folder / f"rest_{code}.txt", {"time": t, "vout": 0.025 + ripple * swing, "idd": 115e-6 + idd_pp * swing,
                                              "kickb": kickb, "supply": supply + 0 * t,
                                              "za_nb": za_nb + 0.004 * swing - 0.05 * (t < 1e-6)})


def test_rest_of_a_kick_that_swings(tmp_path):
    write_rest(tmp_path, "code0", drop=0.6, idd_pp=6e-6)
    write_rest(tmp_path, "p31", ripple=3e-3, drop=0.5, idd_pp=4e-6)
    write_rest(tmp_path, "m31", ripple=2e-3, drop=0.4, idd_pp=5e-6)
    figures = post.rest(tmp_path)
    assert figures["kick_drop_mv"] == pytest.approx(600, rel=1e-3)
    assert figures["ripple_mv"] == pytest.approx(3.0, rel=1e-3)
    assert figures["idd_pp_ua"] == pytest.approx(6.0, rel=1e-3)
    assert figures["ripple_code0_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["kick_drop_m31_mv"] == pytest.approx(400, rel=1e-3)


@pytest.mark.parametrize("worse", ["p31", "m31"])
def test_rest_takes_the_worse_code_in_either_order(tmp_path, worse):
    for code in ("code0", "p31", "m31"):
        write_rest(tmp_path, code, ripple=4e-3 if code == worse else 1e-3, drop=0.3 if code == worse else 0.1)
    figures = post.rest(tmp_path)
    assert figures["ripple_mv"] == pytest.approx(4.0, rel=1e-3)
    assert figures["kick_drop_mv"] == pytest.approx(300, rel=1e-3)


def test_rest_reads_only_the_last_microseconds(tmp_path):
    for code in ("code0", "p31", "m31"):
        write_rest(tmp_path, code, early_drop=0.7)
    figures = post.rest(tmp_path)
    assert figures["kick_drop_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["ripple_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["za_nb_mv"] == pytest.approx(0.0, abs=0.1)


@pytest.mark.parametrize("lower", ["code0", "m31"])
def test_rest_za_is_the_lowest_rest_in_either_order(tmp_path, lower):
    for code in ("code0", "p31", "m31"):
        write_rest(tmp_path, code, za_nb=-0.030 if code == lower else 0.012)
    figures = post.rest(tmp_path)
    assert figures["za_nb_mv"] == pytest.approx(-30.0, abs=0.1)
    assert figures["za_nb_p31_mv"] == pytest.approx(12.0, abs=0.1)


def test_rest_refuses_a_short_record(tmp_path):
    for code in ("code0", "p31", "m31"):
        write_rest(tmp_path, code, length=3e-6)
    with pytest.raises(MeasureError, match="lasts 3 us"):
        post.rest(tmp_path)


def test_rest_refuses_a_missing_code(tmp_path):
    for code in ("code0", "p31"):
        write_rest(tmp_path, code)
    with pytest.raises(MeasureError, match="rest_m31"):
        post.rest(tmp_path)


def test_rest_refuses_a_garbled_record():
    with pytest.raises(MeasureError, match="not a number"):
        post.rest(CASES / "rest_garbled")
