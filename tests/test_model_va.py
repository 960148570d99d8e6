import re
import shutil
import subprocess
from pathlib import Path

import pytest

from damtrim.bench import ROOT

DECK = ROOT / "tests" / "cases" / "model_va" / "check.sp"
A0, LSB, VOS, OCM, IDD, SR, RSW = 1e4, 0.25e-3, 1e-3, 2e-3, 100e-6, 5e6, 10e3
# closed at gain 2, the output is the input times 2, plus the amplifier's input times the noise gain 3
LOOP = 1 / (1 + 3 / A0)


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    folder = tmp_path_factory.mktemp("model_va")
    subprocess.run(["openvaf", str(ROOT / "model" / "damtrim.va"), "-o", str(folder / "damtrim.osdi")],
                   check=True, capture_output=True)
    deck = folder / "check.sp"
    lines = DECK.read_text().splitlines()
    deck.write_text("\n".join([lines[0], ".control", f"pre_osdi {folder / 'damtrim.osdi'}", ".endc", *lines[1:]]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120)
    values = {}
    for name, text in re.findall(r"^(\w+) = (.+)$", result.stdout, re.M):
        values[name] = [float(word) for word in text.split()]
    if "slope" not in values:
        pytest.fail("the model deck printed nothing: " + result.stdout[-2000:] + result.stderr[-2000:])
    return values


def differential(values):
    return values[0]


def test_offset_and_common_mode(printed):
    out, common, supply = printed["out_zero"]
    assert out == pytest.approx(3 * VOS * LOOP, rel=1e-4)
    assert common == pytest.approx(0.45 + OCM, abs=1e-6)
    # idd and the reference pin's 1 uA leave vdd, for each of the two instances
    assert -supply == pytest.approx(2 * (IDD + 1e-6), rel=1e-6)


def test_gain_two(printed):
    gain = (differential(printed["out_vd"]) - differential(printed["out_zero"])) / 0.1
    assert gain == pytest.approx(2 * LOOP, rel=1e-4)


def test_trim_code_steps_and_sign(printed):
    step = differential(printed["out_code5"]) - differential(printed["out_zero"])
    assert step == pytest.approx(5 * 3 * LSB * LOOP, rel=1e-3)
    # t5 turns the correction round
    assert differential(printed["out_code_m5"]) - differential(printed["out_zero"]) == pytest.approx(-step, rel=1e-3)


def test_slew_limit(printed):
    assert printed["slope"][0] == pytest.approx(SR, rel=0.03)


def test_open_loop_output_is_held_at_the_supply(printed):
    # 10 mV into a gain of 1e4 would ask for 100 V
    assert printed["open_loop"][0] == pytest.approx(1.2, abs=0.02)


def test_power_down_draws_nothing_from_vdd(printed):
    supply, reference = printed["out_pd"][2:]
    assert abs(supply) < 1e-12
    # the reference's 1 uA now comes from vss through the switch
    assert reference == pytest.approx(-1e-6 * RSW, rel=1e-3)


def test_power_down_releases_the_outputs(printed):
    # each output is driven by the opposite input through 60 kohm, 0.45 and 0.35 V
    outp, outn = printed["out_pd"][:2]
    assert outp == pytest.approx(0.35, abs=1e-4)
    assert outn == pytest.approx(0.45, abs=1e-4)
