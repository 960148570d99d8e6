import math

import pytest

from damtrim.trim import SIGN_DOWN, TOP, TrimError, search

GAIN = 2.0
LSB = 0.28e-3


def dac(offset, lsb=LSB, step_errors=None, swapped=False, gain=GAIN):
    """Output of a driver whose input offset is `offset`, trimmed by a binary dac.

    step_errors maps a bit to its weight's error in lsb, which sets the carry steps (an error on
    bit 3 makes 7 to 8 long or short). swapped turns the dac's polarity round.
    """
    step_errors = step_errors or {}

    def weight(magnitude):
        return sum(((1 << bit) + step_errors.get(bit, 0.0)) for bit in range(5) if magnitude >> bit & 1)

    def read(sign, magnitude):
        down = (sign == SIGN_DOWN) != swapped
        correction = weight(magnitude) * lsb * (1 if down else -1)
        return gain * (offset - correction)

    return read


def best_code(read):
    """Exhaustive answer: the code of least |output| over both signs."""
    codes = [(sign, magnitude) for sign in (0, 1) for magnitude in range(TOP + 1)]
    sign, magnitude = min(codes, key=lambda code: abs(read(*code)))
    return -magnitude if sign else magnitude


@pytest.mark.parametrize("offset, code", [(3.0e-3, -11), (-3.0e-3, 11), (0.5e-3, -2), (-8.5e-3, 30)])
def test_known_codes(offset, code):
    trim = search(dac(offset))
    assert trim.code == code
    figures = trim.referred(GAIN)
    assert figures["offset_untrimmed_mv"] == pytest.approx(offset * 1e3, rel=1e-9)
    assert figures["offset_trimmed_mv"] <= LSB / 2 * 1e3 + 1e-12
    assert figures["lsb_mv"] == pytest.approx(LSB * 1e3, rel=1e-6)


@pytest.mark.parametrize("bit", [3, 4])
@pytest.mark.parametrize("error", [-0.6, 0.6])
@pytest.mark.parametrize("direction", [1, -1])
def test_carry_steps(bit, error, direction):
    # offsets around the carry between (1 << bit) - 1 and 1 << bit, where a long or short step sits
    for share in (0.1, 0.3, 0.5, 0.7, 0.9):
        offset = direction * ((1 << bit) - 1 + share) * LSB
        read = dac(offset, step_errors={bit: error})
        trim = search(read)
        assert trim.code == best_code(read), (offset, trim.code)
        assert abs(trim.residual) == pytest.approx(min(abs(read(s, m)) for s in (0, 1) for m in range(TOP + 1)))


def test_neighbour_beats_binary_end():
    # with a step 1.6 lsb long at 15 to 16, the binary search ends on 15 with 1.4 lsb left,
    # and 16 is the better code
    read = dac(16.2 * LSB, step_errors={4: 0.6})
    trim = search(read)
    assert trim.code == -16
    assert abs(trim.residual) < 0.5 * LSB * GAIN


def test_double_lsb_is_reported():
    trim = search(dac(3.0e-3, lsb=2 * LSB))
    assert trim.referred(GAIN)["lsb_mv"] == pytest.approx(2 * LSB * 1e3, rel=1e-6)
    assert trim.code == -5


def test_gain_scales_the_referred_figures():
    trim = search(dac(3.0e-3, gain=4.0))
    figures = trim.referred(4.0)
    assert figures["offset_untrimmed_mv"] == pytest.approx(3.0, rel=1e-9)
    assert figures["lsb_mv"] == pytest.approx(LSB * 1e3, rel=1e-6)


def test_out_of_range_ends_at_full_scale():
    trim = search(dac(12e-3))
    assert trim.code == -TOP
    assert trim.referred(GAIN)["offset_trimmed_mv"] == pytest.approx(12 - TOP * LSB * 1e3, rel=1e-6)


@pytest.mark.parametrize("offset", [3.0e-3, -3.0e-3])
def test_swapped_dac_is_refused(offset):
    with pytest.raises(TrimError, match="away from zero"):
        search(dac(offset, swapped=True))


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None, "0.1", True])
def test_garbled_measurement_is_refused(bad):
    good = dac(3.0e-3)
    calls = []

    def read(sign, magnitude):
        calls.append((sign, magnitude))
        return bad if len(calls) == 3 else good(sign, magnitude)

    with pytest.raises(TrimError, match="not a finite number"):
        search(read)


@pytest.mark.parametrize("gain", [0.0, -2.0, float("nan"), None])
def test_bad_gain_is_refused(gain):
    trim = search(dac(3.0e-3))
    with pytest.raises(TrimError):
        trim.referred(gain)


def test_each_code_is_measured_once():
    seen = []
    good = dac(5.0e-3)

    def read(sign, magnitude):
        seen.append((sign, magnitude))
        return good(sign, magnitude)

    trim = search(read)
    assert len(seen) == len(set(seen)) == trim.measurements
    assert trim.measurements <= 10
    assert math.isfinite(trim.residual)
