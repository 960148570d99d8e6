import pytest

from damtrim import bench, oppoint, trim_bench
from damtrim.ngspice import SimulationError
from damtrim.bench import Bench


class FakeSession:
    """Answers probes from a table, and records the commands it was given."""

    def __init__(self, values):
        self.values = values
        self.commands = []
        self.last = None

    def command(self, text):
        self.commands.append(text)
        if text.startswith("let probe = "):
            self.last = text.split("= ", 1)[1]

    def value(self, name):
        key = self.last if name == "probe" else name
        if key not in self.values:
            raise SimulationError(f"no vector {name}")
        return self.values[key]


def device_values(device, ids, vgs, vds, vth, vdss):
    return {f"@{device}[{quantity}]": value for quantity, value in
            zip(("ids", "vgs", "vds", "vth", "vdss"), (ids, vgs, vds, vth, vdss))}


def test_margin_and_region_of_known_devices():
    values = {**device_values("n.x.xm1.nsg13_lv_nmos", 5e-6, 0.30, 0.40, 0.35, 0.10),
              **device_values("n.x.xm2.nsg13_lv_pmos", -5e-6, 0.60, 0.10, 0.35, 0.15)}
    session = FakeSession(values)
    nmos = oppoint.measure(session, "x", "xm1", "sg13_lv_nmos")
    assert nmos["margin"] == pytest.approx(0.30)
    assert nmos["region"] == "weak inversion, saturated"
    pmos = oppoint.measure(session, "x", "xm2", "sg13_lv_pmos")
    assert pmos["margin"] == pytest.approx(-0.05)
    assert pmos["ids"] == pytest.approx(5e-6)
    assert pmos["region"] == "strong inversion, triode"


def test_missing_probe_fails():
    with pytest.raises(SimulationError):
        oppoint.measure(FakeSession({}), "x", "xm1", "sg13_lv_nmos")


def test_least_margin_in_both_orders():
    rows = [("ota", "a", "n", {"margin": 0.05}), ("ota", "b", "n", {"margin": -0.01}), ("bias", "c", "p", {"margin": 0.2})]
    assert oppoint.least_margins(rows) == {"ota": -0.01, "bias": 0.2}
    assert oppoint.least_margins(rows[::-1]) == {"ota": -0.01, "bias": 0.2}


def test_transistors_of_a_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\nxq a b a a sg13_lv_nmos w=1u l=1u\n.ends\n"
                       ".subckt ota a b\nxm1 a b c a sg13_lv_pmos w=1u l=1u\nxr a b a rppd w=1u l=1u\n"
                       "xm2 a b 0 0 sg13_lv_nmos w=1u l=1u\nxp a pd 0 0 sg13_lv_nmos w=1u l=1u\n"
                       "xq a PDB vdd vdd sg13_lv_pmos w=1u l=1u\nxk sense vbp vdd vdd sg13_lv_pmos w=1u l=1u\n"
                       "xi kick sense 0 0 sg13_lv_nmos w=1u l=1u\nX7 vdd vbp sense vdd sg13_lv_pmos w=1u l=1u\n.ends ota\n")
    assert oppoint.transistors(netlist, "ota") == [("xm1", "sg13_lv_pmos"), ("xm2", "sg13_lv_nmos")]
    with pytest.raises(SimulationError):
        oppoint.transistors(netlist, "cmfb")


def driver_session(offset, gain=2.0, vocm=0.45):
    """A driver whose differential output is gain (vd + offset), read through its op vectors."""

    class Driver(FakeSession):
        def command(self, text):
            super().command(text)
            if text.startswith("alterparam vd="):
                vd = float(text.split("=")[1])
                out = gain * (vd + offset)
                self.values.update(outp=vocm + out / 2, outn=vocm - out / 2, inp=0.4 + vd / 2, inn=0.4 - vd / 2)

    return Driver({"vdd": 1.2})


@pytest.mark.parametrize("gain", [2.0, 4.0])
def test_bench_gain_and_code_pins(gain):
    session = driver_session(1e-3, gain)
    driver = Bench(session)
    assert driver.gain() == pytest.approx(gain, rel=1e-9)
    driver.operate(1, 0b10110)
    settings = [c for c in session.commands if c.startswith("alterparam b")][-6:]
    assert settings == ["alterparam b0=0", "alterparam b1=1", "alterparam b2=1", "alterparam b3=0",
                        "alterparam b4=1", "alterparam b5=1"]
    # the same input again: the pins' sources move, with no reset
    count = session.commands.count("reset")
    driver.operate(0, 0b00001)
    assert session.commands.count("reset") == count
    assert [c for c in session.commands if c.startswith("alter vt")][-6:] == [
        "alter vt0 dc=1.2", "alter vt1 dc=0", "alter vt2 dc=0", "alter vt3 dc=0", "alter vt4 dc=0", "alter vt5 dc=0"]


def test_bench_refuses_a_driver_off_its_common_mode():
    with pytest.raises(SimulationError, match="not working"):
        Bench(driver_session(1e-3, vocm=0.05)).operate(0, 0)


def test_command_bench_needs_signoff_settings(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert trim_bench.main() == 2
    assert oppoint.main() == 2
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.command_bench("test") == ("h.spice", "n.spice")


def test_extracted_names_and_swapped_terminals():
    # an extracted X7 is probed in lower case, and its drain and source may be swapped
    values = device_values("n.x.x7.nsg13_lv_nmos", 5e-6, 0.10, -0.40, 0.35, 0.10)
    nmos = oppoint.measure(FakeSession(values), "x", "X7", "sg13_lv_nmos")
    assert nmos["vds"] == pytest.approx(0.40)
    assert nmos["vgs"] == pytest.approx(0.50)
    assert nmos["margin"] == pytest.approx(0.30)
    assert nmos["region"] == "strong inversion, saturated"


def test_shorted_dummies_are_left_out(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ota a b vss\nX0 a b vss vss sg13_lv_nmos w=1u l=1u\n"
                       "X1 vss vss vss vss sg13_lv_nmos w=1u l=1u\n.ends ota\n")
    assert oppoint.transistors(netlist, "ota") == [("X0", "sg13_lv_nmos")]
