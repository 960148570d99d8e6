import math

import pytest

from damtrim import trim_bench
from damtrim.bench import Bench
from damtrim.ngspice import SimulationError
from damtrim.trim import BITS, SIGN_DOWN, Trim, TrimError
from test_benches import FakeSession

LSB = 0.3e-3

# a step that grows with absolute temperature, -16 % at -20 C and +24 % at 100 C
STEPS = {27: LSB, -20: 0.84 * LSB, 100: 1.24 * LSB}


class HeatedDriver(FakeSession):
    """A driver whose gain, input offset, trim step and supply current follow the temperature.

    reset goes back to 27 C as the header's .temp does; `option temp` moves it until the next reset.
    """

    def __init__(self, offsets, steps=STEPS, obeys=True, broken=None):
        super().__init__({})
        self.offsets = offsets
        self.steps = steps
        self.obeys = obeys
        self.broken = broken
        self.parameters = {}
        self.temperature = 27

    def command(self, text):
        super().command(text)
        if text.startswith("alterparam "):
            name, value = text.split(" ", 1)[1].split("=")
            self.parameters[name] = float(value)
        elif text == "reset":
            self.temperature = 27
        elif text.startswith("option temp=") and self.obeys:
            self.temperature = float(text.split("=")[1])
        elif text == "op":
            self.solve()

    def solve(self):
        magnitude = sum(int(self.parameters[f"b{bit}"]) << bit for bit in range(BITS))
        down = 1 if int(self.parameters[f"b{BITS}"]) == SIGN_DOWN else -1
        gain = 2.0 + 1e-4 * (self.temperature - 27)
        vd = self.parameters["vd"]
        out = gain * (vd + self.offsets[self.temperature] - down * magnitude * self.steps[self.temperature])
        if self.temperature == self.broken and magnitude == (1 << BITS) - 1:
            out = math.nan
        self.values.update(outp=0.45 + out / 2, outn=0.45 - out / 2, inp=0.4 + vd / 2, inn=0.4 - vd / 2)
        self.values["vdd#branch"] = -(100e-6 + 1e-7 * (self.temperature - 27))
        self.values["vdd"] = 1.2


@pytest.mark.parametrize("cold, hot, m20, at_100, worst", [(0.2e-3, -0.5e-3, 0.374, -0.686, 0.686),
                                                          (-0.5e-3, 0.2e-3, -0.326, 0.014, 0.326)])
def test_figures_over_temperature(cold, hot, m20, at_100, worst):
    # 3.1 lsb at 27 C trims to code -3, which is kept at -20 C and 100 C
    offset = 3.1 * LSB
    driver = HeatedDriver({27: offset, -20: offset + cold, 100: offset + hot})
    figures = trim_bench.measure(Bench(driver))
    assert figures["code"] == -3
    assert figures["offset_trimmed_mv"] == pytest.approx(0.03, rel=1e-6)
    assert figures["lsb_mv"] == pytest.approx(0.3, rel=1e-6)
    assert figures["lsb_m20_mv"] == pytest.approx(0.252, rel=1e-6)
    assert figures["lsb_100_mv"] == pytest.approx(0.372, rel=1e-6)
    assert figures["step_m20_pct"] == pytest.approx(-16, rel=1e-6)
    assert figures["step_100_pct"] == pytest.approx(24, rel=1e-6)
    assert figures["range_ratio"] == pytest.approx(10, rel=1e-6)
    assert figures["offset_m20_mv"] == pytest.approx(m20, rel=1e-6)
    assert figures["offset_100_mv"] == pytest.approx(at_100, rel=1e-6)
    assert figures["offset_temp_mv"] == pytest.approx(worst, rel=1e-6)
    assert figures["trim_gain_100"] == pytest.approx(2.0073, rel=1e-9)
    assert figures["idd_m20_ua"] == pytest.approx(95.3, rel=1e-9)
    assert "option temp=-20" in driver.commands and "option temp=100" in driver.commands


def test_ignored_temperature_fails():
    driver = HeatedDriver({27: 1e-3, -20: 1e-3, 100: 1e-3}, obeys=False)
    with pytest.raises(SimulationError, match="temperature was not set"):
        trim_bench.measure(Bench(driver))


def test_temperature_follows_every_reset():
    session = FakeSession({})
    moved = trim_bench.AtTemperature(session, -20)
    moved.command("alterparam b0=1")
    moved.command("reset")
    moved.command("op")
    assert session.commands == ["alterparam b0=1", "reset", "option temp=-20", "op"]


def kept(sign):
    return Trim(sign, 3, 0.0, 0.0, 0.0, 9)


@pytest.mark.parametrize("gain, step, offset", [(2.0, 0.3, -0.1), (4.0, 0.15, -0.05)])
def test_held_step_and_offset(gain, step, offset):
    # the output falls 0.6 mV a step at sign down; 0.2 mV left at the output
    assert trim_bench.held(kept(SIGN_DOWN), gain, 1.86e-3, 1.86e-3 - 31 * 0.6e-3, -0.2e-3) == pytest.approx((step, offset), rel=1e-9)
    assert trim_bench.held(kept(1 - SIGN_DOWN), gain, -1.86e-3, -1.86e-3 + 31 * 0.6e-3, 0.2e-3) == pytest.approx((step, -offset), rel=1e-9)


@pytest.mark.parametrize("sign, high", [(SIGN_DOWN, 2e-3), (1 - SIGN_DOWN, -2e-3), (SIGN_DOWN, 0.0)])
def test_step_of_the_wrong_sign_is_refused(sign, high):
    with pytest.raises(TrimError, match="away from zero"):
        trim_bench.held(kept(sign), 2.0, 0.0, high, 0.0)


@pytest.mark.parametrize("gain", [0.0, -2.0, math.nan, math.inf, None])
def test_bad_gain_is_refused(gain):
    with pytest.raises(TrimError, match="gain"):
        trim_bench.held(kept(SIGN_DOWN), gain, 1e-3, -1e-3, 0.0)


@pytest.mark.parametrize("outputs", [(math.nan, -1e-3, 0.0), (1e-3, math.inf, 0.0), (1e-3, -1e-3, math.nan), (1e-3, None, 0.0)])
def test_garbled_output_is_refused(outputs):
    with pytest.raises(TrimError, match="finite"):
        trim_bench.held(kept(SIGN_DOWN), 2.0, *outputs)


def test_step_change_and_range():
    assert trim_bench.step_change_pct(0.372, 0.3) == pytest.approx(24, rel=1e-9)
    assert trim_bench.step_change_pct(0.252, 0.3) == pytest.approx(-16, rel=1e-9)
    assert trim_bench.step_change_pct(0.3, 0.6) == pytest.approx(-50, rel=1e-9)
    assert trim_bench.range_ratio(0.3, 3.1) == pytest.approx(3.0, rel=1e-9)
    assert trim_bench.range_ratio(0.3, -6.2) == pytest.approx(1.5, rel=1e-9)
    with pytest.raises(TrimError, match="zero"):
        trim_bench.range_ratio(0.3, 0.0)


@pytest.mark.parametrize("offsets", [(0.3, -0.5), (-0.5, 0.3), (0.5, -0.3), (-0.3, 0.5)])
def test_worst_offset_in_both_orders(offsets):
    assert trim_bench.worst(offsets) == 0.5


def run_main(monkeypatch, tmp_path, driver, temperature="27"):
    monkeypatch.chdir(tmp_path)
    for name, value in (("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", "n.spice"), ("SIGNOFF_DIR", str(tmp_path)),
                        ("SIGNOFF_TEMP", temperature)):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(trim_bench, "macro", lambda header, netlist: Bench(driver))
    return trim_bench.main()


def test_printed_figures(monkeypatch, tmp_path, capsys):
    # -7.4 lsb trims to +7, which at 100 C corrects 7 steps of 0.372 mV: -2.22 + 2.604 mV is left
    offset = -7.4 * LSB
    assert run_main(monkeypatch, tmp_path, HeatedDriver({27: offset, -20: offset, 100: offset})) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["code"]) == 7
    assert float(printed["step_100_pct"]) == pytest.approx(24, rel=1e-5)
    assert float(printed["offset_100_mv"]) == pytest.approx(0.384, rel=1e-5)
    assert {"offset_untrimmed_mv", "offset_trimmed_mv", "lsb_mv", "trim_gain", "trim_measurements", "lsb_m20_mv",
            "lsb_100_mv", "step_m20_pct", "range_ratio", "offset_m20_mv", "offset_temp_mv"} <= set(printed)


@pytest.mark.parametrize("driver, message", [
    (HeatedDriver({27: 1e-3, -20: 1e-3, 100: 1e-3}, obeys=False), "temperature was not set"),
    (HeatedDriver({27: 1e-3, -20: 1e-3, 100: 1e-3}, broken=100), "finite"),
    (HeatedDriver({27: 1e-3, -20: 1e-3, 100: 1e-3}, steps={27: LSB, -20: LSB, 100: -LSB}), "away from zero"),
])
def test_failures_exit_non_zero(monkeypatch, tmp_path, capsys, driver, message):
    assert run_main(monkeypatch, tmp_path, driver) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert captured.out == ""


@pytest.mark.parametrize("temperature, message", [("-20", "this run is at -20 C"), ("", "not a temperature"),
                                                  ("cold", "not a temperature")])
def test_run_away_from_27_is_refused(monkeypatch, tmp_path, capsys, temperature, message):
    driver = HeatedDriver({27: 1e-3, -20: 1e-3, 100: 1e-3})
    assert run_main(monkeypatch, tmp_path, driver, temperature) == 1
    assert message in capsys.readouterr().err
    assert driver.commands == []
