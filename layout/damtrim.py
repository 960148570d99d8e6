from draw import GDS, Canvas, db

c = Canvas("damtrim")


class Placed:
    """A drawn cell from its GDS, placed with its outline's lower left corner at x, y, or its upper left
    corner at x, top."""

    def __init__(self, name, x=None, y=None, top=None):
        source = db.Layout()
        source.read(str(GDS / f"{name}.gds"))
        cell = c.layout.create_cell(name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        if top is not None:
            y = top - box.height()
        self.dx, self.dy = (0, 0) if x is None else (x - box.left, y - box.bottom)
        c.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(self.dx, self.dy)))
        self.box = box.moved(self.dx, self.dy)
        self.pins = {}
        for shape in cell.shapes(c.layout.layer(30, 25)).each():
            if shape.is_text():
                x_pin, y_pin = shape.text.x * 0.001 + self.dx, shape.text.y * 0.001 + self.dy
                self.pins.setdefault(shape.text.string, []).append((round(x_pin, 3), round(y_pin, 3)))

    def pin(self, net):
        return self.pins[net][0]


def along(points, lo, hi):
    """a metal4 wire, landing on metal lo at its start and hi at its end"""
    c.wire(4, points)
    c.stack(*points[0], lo, 4)
    c.stack(*points[-1], hi, 4)


def column(x, y0, y1):
    """a metal5 run up or down from one metal4 wire to another"""
    c.wire(5, [(x, y0), (x, y1)])
    c.via(4, x, y0)
    c.via(4, x, y1)


# cells
# the ota keeps its own origin, with its pair on x = 0
ota = Placed("ota")
fbnet = Placed("fbnet", -30.61, 157.5)
cmfb = Placed("cmfb", 51.0, 52.5)
bias = Placed("bias", -113.6, 52.5)
trimdac = Placed("trimdac", -44.3, top=-8.6)
assert abs(sum(trimdac.pin(net)[0] for net in ("d1", "d2"))) < 1e-6

LEFT = bias.box.left - 7.0
RIGHT = cmfb.box.right + 2.0
BOTTOM = trimdac.box.bottom - 2.0
TOP = 195.0
VSS_X, VDD_X = LEFT + 1.5, LEFT + 4.5  # supply straps, 2 um wide
LEFT_COLUMNS = dict(vgn=-57.4, pd=-56.2, vcn=-55.0, pdb=-53.8, vcp=-52.6, vbp=-51.4)
FEED_Y = dict(vdd=-1.5, vss=-2.5, vbp=-3.5, vcp=-4.5, pd=-5.5, pdb=-6.5)  # into the trim dac
EDGE = 0.2  # half a wire, so that a pin's metal ends on the outline

# ota inputs from fbnet
for x, track_y, net in ((-4.5, 137.95, "ip"), (4.5, 138.85, "in")):
    px, py = fbnet.pin(net)
    along([(x, track_y), (x, 156.4), (px, 156.4), (px, py)], 2, 3)

# outputs: up to fbnet and the top edge on metal5, across to cmfb on metal4
for x, net in ((-9.5, "outn"), (9.5, "outp")):
    px, py = fbnet.pin(net)
    c.stack(x, 97.0, 3, 4)
    c.wire(5, [(x, 97.0), (x, TOP - EDGE)])
    c.via(4, x, 97.0)
    c.via(4, x, 155.3)
    along([(x, 155.3), (px, 155.3), (px, py)], 4, 3)
    c.label(net, 5, x, TOP - 0.5)
    along([(x, cmfb.pin(net)[1]), cmfb.pin(net)], 3, 3)

# d1 and d2 down to the trim dac, mirror images of each other
for x, net in ((-5.5, "d1"), (5.5, "d2")):
    px, py = trimdac.pin(net)
    along([(x, 48.2), (x, -7.6), (px, -7.6), (px, py)], 3, 3)

# common-mode loop
along([(10.2, 118.7), cmfb.pin("cmo")], 1, 3)

# bias lines to cmfb, from the ota's own tracks and up the gap
along([(21.0, 153.85), (47.5, 153.85)], 2, 4)
column(47.5, 153.85, cmfb.pin("vbp")[1])
along([(47.5, cmfb.pin("vbp")[1]), cmfb.pin("vbp")], 4, 3)
along([(15.3, 92.7), (48.5, 92.7)], 2, 4)
column(48.5, 92.7, cmfb.pin("pdb")[1])
along([(48.5, cmfb.pin("pdb")[1]), cmfb.pin("pdb")], 4, 3)

# bias lines to the ota, each through its own column in the gap
TAPS = dict(vgn=(-14.0, 54.5, 1), pd=(-11.0, 58.4, 2), vcn=(-11.0, 85.4, 1), pdb=(-15.3, 92.7, 2), vcp=(-8.6, 111.4, 2),
            vbp=(-21.0, 153.85, 2))
for net, (x, y, metal) in TAPS.items():
    cx, (bx, by) = LEFT_COLUMNS[net], max(bias.pins[net])
    along([(x, y), (cx, y)], metal, 4)
    column(cx, y, by)
    along([(cx, by), (bx, by)], 4, 3)

# and on down to the trim dac
for net in ("vbp", "vcp", "pd", "pdb"):
    cx, (px, py) = LEFT_COLUMNS[net], trimdac.pin(net)
    column(cx, min(TAPS[net][1], max(bias.pins[net])[1]), FEED_Y[net])
    c.wire(4, [(cx, FEED_Y[net]), (px, FEED_Y[net])])
    column(px, FEED_Y[net], py)
    c.stack(px, py, 3, 4)

# supplies: straps on the left, the pins at their feet
for x, net, top in ((VSS_X, "vss", TOP - 1.5), (VDD_X, "vdd", bias.pin("vdd")[1])):
    c.wire(5, [(x, BOTTOM + 1.0), (x, top)], 2.0)
    c.label(net, 5, x, BOTTOM + 0.5)
    px, py = trimdac.pin(net)
    c.via(4, x, FEED_Y[net])
    c.wire(4, [(x, FEED_Y[net]), (px, FEED_Y[net])])
    column(px, FEED_Y[net], py)
    c.stack(px, py, 3, 4)

# vss across the bias, the ota and cmfb
c.via(4, VSS_X, 53.0)
along([(VSS_X, 53.0), cmfb.pin("vss")], 4, 3)
for x in (bias.pin("vss")[0], -41.5, 41.5):
    c.stack(x, 53.0, 3, 4)

# vdd to the bias and the ota, and from the ota's spines to cmfb
c.via(4, VDD_X, bias.pin("vdd")[1])
along([(VDD_X, bias.pin("vdd")[1]), (-29.6, bias.pin("vdd")[1])], 4, 3)
c.stack(*bias.pin("vdd"), 3, 4)
along([(-29.6, cmfb.pin("vdd")[1]), cmfb.pin("vdd")], 3, 3)
c.stack(29.6, cmfb.pin("vdd")[1], 3, 4)

# fbnet's substrate rails, over the array to a strap along the top
fx, fy = fbnet.pin("vss")
c.stack(fx, fy, 3, 4)
column(fx, fy, TOP - 1.5)
c.wire(4, [(VSS_X, TOP - 1.5), (fx, TOP - 1.5)], 1.0)
c.via(4, VSS_X, TOP - 1.5)

# ports on the outline
for net in ("inp", "inn"):
    px, py = fbnet.pin(net)
    c.stack(px, py, 3, 4)
    c.via(4, px, py)
    c.wire(5, [(px, py), (px, TOP - EDGE)])
    c.label(net, 5, px, TOP - 0.5)
along([cmfb.pin("vocm"), (RIGHT - EDGE, cmfb.pin("vocm")[1])], 3, 4)
c.label("vocm", 4, RIGHT - 0.5, cmfb.pin("vocm")[1])
for net in ("ib", "pd"):
    bx, by = min(bias.pins[net])
    along([(bx, by), (LEFT + EDGE, by)], 3, 4)
    c.label(net, 4, LEFT + 0.5, by)
for net in ("t0", "t1", "t2", "t3", "t4", "t5"):
    px, py = trimdac.pin(net)
    along([(px, py), (px, BOTTOM + EDGE)], 3, 4)
    c.label(net, 4, px, BOTTOM + 0.5)

c.write(corner=True)
