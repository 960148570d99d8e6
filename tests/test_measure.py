import math

import numpy as np
import pytest

from damtrim import measure
from damtrim.measure import MeasureError

TAU = 50e-9
T0 = 1e-6


def first_order(step=0.4, tau=TAU, t_end=3e-6, points=30001, initial=0.0):
    t = np.linspace(0, t_end, points)
    v = initial + step * np.where(t >= T0, 1 - np.exp(-(t - T0) / tau), 0)
    return t, v


@pytest.mark.parametrize("step", [0.4, -0.4])
def test_settling_of_a_first_order_step(step):
    t, v = first_order(step)
    settle, initial, final = measure.step_response(t, v, T0)
    assert settle == pytest.approx(TAU * math.log(100), rel=2e-3)
    assert final - initial == pytest.approx(step, rel=1e-6)


def test_settling_scales_with_tau():
    t, v = first_order(tau=2 * TAU)
    assert measure.step_response(t, v, T0)[0] == pytest.approx(2 * TAU * math.log(100), rel=2e-3)


def test_ringing_counts_its_last_excursion():
    t = np.linspace(0, 3e-6, 30001)
    ring = np.where(t >= T0, 1 - np.exp(-(t - T0) / 100e-9) * np.cos(2 * np.pi * 10e6 * (t - T0)), 0)
    settle = measure.step_response(t, 0.4 * ring, T0)[0]
    # the envelope falls to 1 % at 100 ns * ln(100); the last excursion past the band is before that
    assert 300e-9 < settle <= 100e-9 * math.log(100) + 1e-9


def test_unsettled_record_is_refused():
    t, v = first_order(tau=1e-6)
    with pytest.raises(MeasureError, match="not settled"):
        measure.step_response(t, v, T0)


@pytest.mark.parametrize("spoil", ["nan", "empty", "no_before", "flat"])
def test_step_garbled(spoil):
    t, v = first_order()
    if spoil == "nan":
        v[100] = np.nan
    if spoil == "empty":
        t, v = t[:0], v[:0]
    if spoil == "no_before":
        t, v = t[t >= T0], v[t >= T0]
    if spoil == "flat":
        v = np.zeros_like(t)
    with pytest.raises(MeasureError):
        measure.step_response(t, v, T0)


@pytest.mark.parametrize("sign", [1, -1])
def test_slew_of_a_ramp(sign):
    t = np.linspace(0, 2e-6, 20001)
    v = sign * np.clip((t - 0.5e-6) * 2e6, 0, 0.4)
    assert measure.slew_rate(t, v, 0.0, sign * 0.4) == pytest.approx(2e6, rel=1e-3)


@pytest.mark.parametrize("kick", [0.02, -0.03])
def test_peak_deviation_keeps_sign(kick):
    t = np.linspace(0, 2e-6, 2001)
    v = 0.45 + kick * np.exp(-((t - 1.2e-6) / 50e-9) ** 2) * (t >= T0)
    assert measure.peak_deviation(t, v, T0) == pytest.approx(kick, rel=1e-3)


def two_pole(frequency, dc=1000.0, p1=1e3, p2=10e6):
    s = 1j * frequency
    return dc / ((1 + s / p1) * (1 + s / p2))


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(1, 9, 801)
    fc, pm = measure.phase_margin(frequency, two_pole(frequency))
    # crossover where dc p1 / f * 1 / |1 + j f / p2| = 1, solved exactly
    x = (-1 + math.sqrt(1 + 4 * (1e6 / 10e6) ** 2)) / 2 * 10e6 ** 2
    expected = math.sqrt(x)
    assert fc == pytest.approx(expected, rel=1e-2)
    assert pm == pytest.approx(180 - math.degrees(math.atan(expected / 1e3) + math.atan(expected / 10e6)), abs=0.5)


def test_phase_margin_moves_with_the_second_pole():
    frequency = np.logspace(1, 9, 801)
    _, near = measure.phase_margin(frequency, two_pole(frequency, p2=1e6))
    _, far = measure.phase_margin(frequency, two_pole(frequency, p2=10e6))
    assert near == pytest.approx(51.8, abs=1.0)
    assert far > 80


def test_middlebrook_recovers_the_loop():
    # a return source of gain g and impedance zx driving a forward input of impedance zy
    g, zx, zy = 50.0 * np.exp(-0.3j), 13e3, 1e6 + 2e5j
    tv, ti = g + zx / zy, (1 + g) * zy / zx
    assert measure.middlebrook(tv, ti) == pytest.approx(g * zy / (zx + zy))


def test_loop_that_never_crosses_is_refused():
    frequency = np.logspace(1, 3, 21)
    with pytest.raises(MeasureError, match="never falls"):
        measure.phase_margin(frequency, two_pole(frequency))


@pytest.mark.parametrize("level", [1e-2, 1e-3])
def test_harmonic_distortion(level):
    n = 4096
    x = np.arange(n) / n * 2 * np.pi
    v = 0.4 * np.sin(x) + 0.4 * level * np.sin(3 * x)
    assert measure.harmonic_distortion(v, 1) == pytest.approx(20 * math.log10(level), abs=0.01)


def test_rejection_and_worst():
    assert measure.rejection_db(2.0, 2e-3) == pytest.approx(60.0)
    assert measure.worst({"a": 70.0, "b": 61.0}, key=lambda x: x) == ("b", 61.0)
    assert measure.worst({"a": 61.0, "b": 70.0}, key=lambda x: x) == ("a", 61.0)
    assert measure.worst({"a": -9.0, "b": 5.0}, key=lambda x: -abs(x)) == ("a", -9.0)
    assert measure.worst({"a": 5.0, "b": -9.0}, key=lambda x: -abs(x)) == ("b", -9.0)
    with pytest.raises(MeasureError):
        measure.rejection_db(2.0, 0.0)
    with pytest.raises(MeasureError):
        measure.worst({"a": float("nan")}, key=lambda x: x)


def test_settled_time_of_a_known_edge():
    t = np.linspace(0, 60e-6, 6001)
    v = 0.45 * (1 - np.exp(-np.clip(t - 5e-6, 0, None) / 1e-6)) * (t >= 5e-6)
    # within 10 mV of 0.45 once exp(-x) < 0.010 / 0.45
    assert measure.settled_time(t, v, 0.010) == pytest.approx(5e-6 + 1e-6 * math.log(45), abs=2e-8)
    with pytest.raises(MeasureError):
        measure.settled_time(t[:3000], v[:3000] + t[:3000] * 1e4, 0.010)
