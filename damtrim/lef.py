"""LEF abstract of a drawn block: python3 -m damtrim.lef GDS PORTS OUT.lef

PORTS is the SPICE file whose .subckt of the top cell's name gives the pins and their order.
Each pin is the top cell's own metal under its label; every metal layer is obstructed over the
rest of the block, with a clearance round each pin on its own layer.
"""
import sys
from pathlib import Path

import klayout.db as db

# gds layer, label datatype, lef name
METALS = [(8, "Metal1"), (10, "Metal2"), (30, "Metal3"), (50, "Metal4"), (67, "Metal5"), (126, "TopMetal1")]
LABEL = 25
CLEARANCE = 0.5
INPUTS = ("pd", "t0", "t1", "t2", "t3", "t4", "t5")
USE = {"vdd": "POWER", "vss": "GROUND"}


class LefError(Exception):
    pass


def ports_of(spice, name):
    for line in Path(spice).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise LefError(f"{spice} has no .subckt {name}")


def pins(layout, top):
    """{port: [(lef layer, box)]}, from the labels in the top cell alone."""
    found = {}
    for number, name in METALS:
        metal = db.Region(top.shapes(layout.layer(number, 0)))
        for shape in top.shapes(layout.layer(number, LABEL)).each():
            if not shape.is_text():
                continue
            text = shape.text
            spot = db.Region(db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))
            under = metal.interacting(spot)
            if under.is_empty():
                raise LefError(f"label {text.string} on {name} has no metal under it in the top cell")
            found.setdefault(text.string, []).extend((name, polygon.bbox()) for polygon in under.each())
    return found


def obstructions(layout, top, found):
    """{lef layer: [box]}: the block's outline less each pin and its clearance."""
    outline, keep = top.bbox(), int(CLEARANCE / layout.dbu)
    result = {}
    for number, name in METALS:
        if db.Region(top.begin_shapes_rec(layout.layer(number, 0))).is_empty():
            continue
        area = db.Region(outline)
        for boxes in found.values():
            area -= db.Region([box.enlarged(keep, keep) for layer, box in boxes if layer == name])
        result[name] = sorted(
            (box for polygon in area.merged().each() for box in db.Region(polygon).decompose_trapezoids_to_region().each()),
            key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    return result


def write(gds, spice, out):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    order = ports_of(spice, top.name)
    found = pins(layout, top)
    missing = [port for port in order if port not in found]
    extra = [name for name in found if name not in order]
    if missing or extra:
        raise LefError(f"pins missing: {' '.join(missing) or 'none'}; labels that are no port: {' '.join(extra) or 'none'}")
    unit = layout.dbu
    outline = top.bbox()

    def um(value):
        return f"{value * unit:.3f}"

    def rect(box):
        box = box.moved(-outline.left, -outline.bottom)
        return f"RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;"

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {top.name}", "  CLASS BLOCK ;", f"  FOREIGN {top.name} {um(-outline.left)} {um(-outline.bottom)} ;",
             "  ORIGIN 0 0 ;", f"  SIZE {um(outline.width())} BY {um(outline.height())} ;"]
    for port in order:
        direction = "INPUT" if port in INPUTS else "INOUT"
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {USE.get(port, 'SIGNAL')} ;", "    PORT"]
        for layer in dict.fromkeys(layer for layer, _ in found[port]):
            lines += [f"      LAYER {layer} ;"] + [f"        {rect(box)}" for name, box in found[port] if name == layer]
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for layer, polygons in obstructions(layout, top, found).items():
        lines += [f"    LAYER {layer} ;"] + [f"      {rect(polygon.bbox())}" for polygon in polygons]
    lines += ["  END", f"END {top.name}", "", "END LIBRARY"]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")


def main(argv):
    if len(argv) != 4:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    try:
        write(*argv[1:])
    except (LefError, OSError, RuntimeError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    print(f"wrote {argv[3]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
