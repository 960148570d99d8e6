import math

import numpy as np
import pytest

from damtrim import records
from damtrim.measure import MeasureError

CASES = "tests/cases/records"


def test_model_parameters_from_a_card():
    parameters = records.model_parameters(f"{CASES}/good")
    assert parameters["gbw"] == 8e6 and parameters["tz"] == -4e-9 and parameters["c2"] == 0.1


@pytest.mark.parametrize("case", ["garbled", "incomplete", "missing"])
def test_model_parameters_refuse_bad_cards(case):
    with pytest.raises((MeasureError, OSError)):
        records.model_parameters(f"{CASES}/{case}")


@pytest.mark.parametrize("second, third", [(1e-3, 1e-5), (1e-5, 1e-3)])
def test_harmonics_of_known_levels(second, third):
    periods, points = 4, 4096
    phase = 2 * np.pi * periods * np.arange(points) / points
    v = np.sin(phase) + second * np.sin(2 * phase) + third * np.sin(3 * phase)
    found = records.harmonics(v, periods)
    assert found[0] == pytest.approx(20 * math.log10(second), abs=0.01)
    assert found[1] == pytest.approx(20 * math.log10(third), abs=0.01)


def test_harmonics_refuse_short_or_bad_records():
    with pytest.raises(MeasureError):
        records.harmonics(np.sin(np.arange(20)), 4)
    with pytest.raises(MeasureError):
        records.harmonics(np.full(4096, np.nan), 4)


def test_line_fit_of_a_known_bow():
    inputs = np.linspace(-0.4, 0.4, 81)
    outputs = 2 * inputs + 1e-4 * (inputs / 0.4) ** 2
    slope, largest = records.line_fit(inputs, outputs)
    assert slope == pytest.approx(2, rel=1e-9)
    # a parabola over its span leaves 2/3 of its height at the ends and 1/3 in the middle
    assert largest == pytest.approx(1e-4 * 2 / 3, rel=2e-2)
    slope, _ = records.line_fit(inputs, -outputs)
    assert slope == pytest.approx(-2, rel=1e-9)


def test_line_fit_refuses_bad_transfers():
    with pytest.raises(MeasureError):
        records.line_fit([0.1, 0.1, 0.1], [0.2, 0.2, 0.2])
    with pytest.raises(MeasureError):
        records.line_fit([0.1, 0.2], [0.2, 0.4])
    with pytest.raises(MeasureError):
        records.line_fit([0.1, 0.2, math.nan], [0.2, 0.4, 0.6])
