"""Offset trim search of the 6-bit sign-magnitude dac (t5 sign, t4..t0 magnitude)."""
import math
from dataclasses import dataclass

BITS = 5
TOP = (1 << BITS) - 1

# t5 = 1 steers the dac to d1, which lowers outn's driver and so moves (outp - outn) down
SIGN_DOWN = 1


class TrimError(RuntimeError):
    pass


@dataclass
class Trim:
    sign: int
    magnitude: int
    untrimmed: float
    residual: float
    lsb: float
    measurements: int

    @property
    def code(self):
        return -self.magnitude if self.sign else self.magnitude

    def referred(self, gain):
        """Offsets and lsb at the driver input, in mV, from output volts over the measured gain."""
        if isinstance(gain, bool) or not isinstance(gain, (int, float)) or not math.isfinite(gain) or gain <= 0:
            raise TrimError(f"closed-loop gain {gain!r} can't refer the offset to the input")
        return {"offset_untrimmed_mv": self.untrimmed / gain * 1e3, "offset_trimmed_mv": abs(self.residual) / gain * 1e3,
                "lsb_mv": self.lsb / gain * 1e3, "code": self.code}


def search(read):
    """Trim code for the differential output that read(sign, magnitude) returns, in volts.

    The sign comes from the output at magnitude 0; the magnitude is a binary search on the sign
    of the output, which ends on the largest magnitude that does not overshoot. That code and the
    next one across the sign change are compared and the smaller output is kept, because one
    carry step can be larger than an lsb.
    """
    values = {}

    def at(sign, magnitude):
        if (sign, magnitude) not in values:
            value = read(sign, magnitude)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TrimError(f"output at sign {sign}, magnitude {magnitude} is not a finite number: {value!r}")
            values[sign, magnitude] = float(value)
        return values[sign, magnitude]

    untrimmed = at(0, 0)
    sign = SIGN_DOWN if untrimmed > 0 else 1 - SIGN_DOWN
    magnitude = 0
    for bit in reversed(range(BITS)):
        trial = magnitude | (1 << bit)
        if (at(sign, trial) > 0) == (untrimmed > 0):
            magnitude = trial

    candidates = [magnitude] + ([magnitude + 1] if magnitude < TOP else [])
    best = min(candidates, key=lambda candidate: abs(at(sign, candidate)))
    step = (at(sign, TOP) - at(sign, 0)) / TOP
    if step == 0 or (step > 0) == (untrimmed > 0):
        raise TrimError(f"the dac at sign {sign} moves the output away from zero ({step * 1e3:+.4f} mV a step)")
    return Trim(sign, best, untrimmed, at(sign, best), abs(step), len(values))
