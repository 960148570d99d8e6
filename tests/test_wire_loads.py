import shutil
from pathlib import Path

import pytest

from damtrim import wire_loads
from damtrim.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases" / "wire_loads"


def test_ports_on_each_net():
    found = wire_loads.joins(CASES / "top.spice", top="top")
    assert found["mid"] == [("a", "o"), ("b", "i")]
    assert found["in"] == [("a", "i")]
    assert wire_loads.joins(CASES / "top_included.spice", top="top") == found


def test_an_instance_short_of_ports_is_refused():
    with pytest.raises(MeasureError, match="b is not defined with 2 ports"):
        wire_loads.joins(CASES / "top_short.spice", top="top")


def loads(tmp_path, macro="macro.spice", cells=("a.spice", "b.spice")):
    for name in cells:
        shutil.copy(CASES / name, tmp_path / name)
    text = (CASES / "top.spice").read_text().replace(".subckt top ", ".subckt damtrim ").replace(".ends top", ".ends damtrim")
    (tmp_path / "damtrim.spice").write_text(text)
    return wire_loads.loads(CASES / macro, tmp_path, tmp_path / "damtrim.spice")


def test_wire_of_the_joining_net(tmp_path):
    # mid: 12 + 3 in the macro, less 4 on a's o and 2 on b's i
    result = loads(tmp_path)
    assert result == {"mid": pytest.approx(9.0), "vss": pytest.approx(12 + 2 + 10 - 4 - 10 - 2)}


def test_macro_and_cell_swapped_are_refused(tmp_path):
    shutil.copy(CASES / "macro.spice", tmp_path / "a.spice")
    shutil.copy(CASES / "b.spice", tmp_path / "b.spice")
    text = (CASES / "top.spice").read_text().replace(".subckt top ", ".subckt damtrim ").replace(".ends top", ".ends damtrim")
    (tmp_path / "damtrim.spice").write_text(text)
    (tmp_path / "small.spice").write_text(".subckt top in out vss\nC0 mid vss 1f\nC1 vss in 1f\n.ends\n")
    with pytest.raises(MeasureError, match="less than its cells"):
        wire_loads.loads(tmp_path / "small.spice", tmp_path, tmp_path / "damtrim.spice")


def test_garbled_and_missing(tmp_path):
    shutil.copy(CASES / "garbled.spice", tmp_path / "a.spice")
    shutil.copy(CASES / "b.spice", tmp_path / "b.spice")
    text = (CASES / "top.spice").read_text().replace(".subckt top ", ".subckt damtrim ").replace(".ends top", ".ends damtrim")
    (tmp_path / "damtrim.spice").write_text(text)
    with pytest.raises(MeasureError, match="unreadable"):
        wire_loads.loads(CASES / "macro.spice", tmp_path, tmp_path / "damtrim.spice")
    (tmp_path / "b.spice").unlink()
    shutil.copy(CASES / "a.spice", tmp_path / "a.spice")
    with pytest.raises(MeasureError, match="b.spice"):
        wire_loads.loads(CASES / "macro.spice", tmp_path, tmp_path / "damtrim.spice")
    assert wire_loads.main(["wire_loads", str(tmp_path / "none.spice"), str(tmp_path), str(tmp_path / "damtrim.spice")]) == 1
