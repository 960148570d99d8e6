import re
from pathlib import Path

import klayout.db as db
import pytest

from damtrim import lef
from damtrim.wire_loads import lines_of

ROOT = Path(__file__).resolve().parent.parent
CELLS = {"ota", "cmfb", "bias", "trimdac", "fbnet"}
INPUTS = {"pd", "t0", "t1", "t2", "t3", "t4", "t5"}


def subcircuits(path):
    """{name: (ports, [(model, nets)])} of a SPICE file and the files it includes."""
    found, current = {}, None
    for line in lines_of(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            current = found.setdefault(words[1], (words[2:], []))[1]
        elif key == ".ends":
            current = None
        elif current is not None and key.startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            current.append((nets[-1], nets[:-1]))
        elif current is not None and key.startswith("v") and len(words) == 4 and words[3] == "0":
            current.append(("short", words[1:3]))
    return found


def cells_of(path, top="damtrim"):
    """The cells and loads under top, each internal net named by its last part, zero-volt sources as wires."""
    found = subcircuits(path)
    placed, joined = [], {}

    def named(net):
        while net in joined:
            net = joined[net]
        return net

    def walk(name, nets):
        ports, elements = found[name]
        given = dict(zip(ports, nets))
        for model, pins in elements:
            names = [given.get(pin, pin) for pin in pins]
            if model == "short":
                joined[names[1]] = names[0]
            elif model in CELLS or model not in found:
                placed.append((model, names))
            else:
                walk(model, names)

    walk(top, found[top][0])
    return found[top][0], sorted((model, tuple(map(named, names))) for model, names in placed)


def port_list():
    return subcircuits(ROOT / "ip/damtrim.spice")["damtrim"][0]


def test_macro_netlist_holds_cells_only():
    _, placed = cells_of(ROOT / "ip/damtrim.spice")
    assert sorted(model for model, _ in placed) == sorted(CELLS)


def test_bench_levels_are_the_macro_with_wire_loads():
    macro_ports, macro = cells_of(ROOT / "ip/damtrim.spice")
    bench_ports, bench = cells_of(ROOT / "ip/driver.spice")
    assert bench_ports == macro_ports
    assert [one for one in bench if one[0] in CELLS] == macro
    loads = [one for one in bench if one[0] not in CELLS]
    assert loads and {model for model, _ in loads} == {"cparasitic"}


def test_a_changed_level_is_seen(tmp_path):
    text = (ROOT / "ip/driver.spice").read_text().replace("d1 d2 cmg vbp", "d2 d1 cmg vbp")
    for name in CELLS:
        (tmp_path / f"{name}.spice").write_text((ROOT / f"ip/{name}.spice").read_text())
    (tmp_path / "driver.spice").write_text(text)
    assert [one for one in cells_of(tmp_path / "driver.spice")[1] if one[0] in CELLS] != cells_of(ROOT / "ip/damtrim.spice")[1]


def test_verilog_ports():
    text = (ROOT / "views/damtrim.v").read_text()
    declared = re.findall(r"^\s*(input|inout|output) wire (\w+)", text, re.M)
    assert [name for _, name in declared] == port_list()
    assert {name for kind, name in declared if kind == "input"} == INPUTS
    assert re.search(r"^module damtrim \($", text, re.M)


def test_symbol_pins():
    pins = re.findall(r"^B 5 .*\{name=(\w+) dir=(\w+)\}", (ROOT / "views/damtrim.sym").read_text(), re.M)
    assert [name for name, _ in pins] == port_list()
    assert {name for name, kind in pins if kind == "in"} == INPUTS
    assert "format=\"@name @pinlist @symname\"" in (ROOT / "views/damtrim.sym").read_text()


def test_committed_lef_pins():
    text = (ROOT / "views/damtrim.lef").read_text()
    assert re.findall(r"^  PIN (\w+)$", text, re.M) == port_list()
    assert {name for name, kind in re.findall(r"^  PIN (\w+)\n    DIRECTION (\w+)", text, re.M) if kind == "INPUT"} == INPUTS
    width, height = map(float, re.search(r"SIZE (\S+) BY (\S+) ;", text).groups())
    assert 50 < width < 1000 and 50 < height < 1000


# the lef writer on a small drawn block with a known answer

def block(tmp_path, labels):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("blk")
    metal4, text4 = layout.layer(50, 0), layout.layer(50, 25)
    top.shapes(metal4).insert(db.Box(0, 0, 20000, 10000))
    top.shapes(metal4).insert(db.Box(0, 12000, 1000, 13000))
    top.shapes(layout.layer(8, 0)).insert(db.Box(-5000, -2000, 25000, 15000))
    for name, x, y in labels:
        top.shapes(text4).insert(db.Text(name, x, y))
    gds = tmp_path / "blk.gds"
    layout.write(str(gds))
    spice = tmp_path / "blk.spice"
    spice.write_text(".subckt blk a b\n.ends blk\n")
    return gds, spice


def test_lef_known_block(tmp_path):
    gds, spice = block(tmp_path, [("b", 500, 12500), ("a", 10000, 5000)])
    out = tmp_path / "blk.lef"
    lef.write(gds, spice, out)
    text = out.read_text()
    assert "SIZE 30.000 BY 17.000 ;" in text
    assert re.findall(r"^  PIN (\w+)$", text, re.M) == ["a", "b"]
    assert "RECT 5.000 2.000 25.000 12.000 ;" in text
    assert "RECT 5.000 14.000 6.000 15.000 ;" in text
    obstruction = text.split("  OBS")[1]
    assert "LAYER Metal1 ;" in obstruction and "LAYER Metal4 ;" in obstruction
    metal4 = obstruction.split("LAYER Metal4 ;")[1]
    assert "RECT 0.000 0.000 30.000 17.000 ;" not in metal4


@pytest.mark.parametrize("labels, words", [([("a", 10000, 5000)], "pins missing: b"),
                                           ([("a", 10000, 5000), ("b", 500, 12500), ("c", 500, 12600)], "no port: c"),
                                           ([("a", 10000, 5000), ("b", 15000, 12500)], "no metal under it")])
def test_lef_refuses_bad_pins(tmp_path, labels, words):
    gds, spice = block(tmp_path, labels)
    with pytest.raises(lef.LefError, match=words):
        lef.write(gds, spice, tmp_path / "blk.lef")


def test_lef_missing_gds(tmp_path):
    assert lef.main(["lef", str(tmp_path / "none.gds"), str(ROOT / "ip/damtrim.spice"), str(tmp_path / "x.lef")]) == 1
