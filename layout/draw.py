"""Drawing primitives shared by the cell scripts: rectangles, vias, labels, kit pcells and metal tracks."""

import os
import sys
from pathlib import Path

KIT = Path(os.environ["KLAYOUT_PATH"])
sys.path += [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = dict(Activ=(1, 0), pSD=(14, 0), nSD=(7, 0), GatPoly=(5, 0), Cont=(6, 0), NWell=(31, 0), Metal1=(8, 0), Via1=(19, 0),
              Metal2=(10, 0), Via2=(29, 0), Metal3=(30, 0), Via3=(49, 0), Metal4=(50, 0), Via4=(66, 0), Metal5=(67, 0),
              TopVia1=(125, 0), TopMetal1=(126, 0), EXTBlock=(111, 0))
METAL = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5", 6: "TopMetal1"}
PAD = {1: 0.31, 2: 0.39, 3: 0.39, 4: 0.39, 5: 0.39}  # via landings, each at least the least metal area
PITCH = 0.9  # metal2 tracks, 0.4 um wide
GDS = Path("build/gds")


def snap(v):
    return int(round(v * 200)) * 5


class Canvas:
    """One cell being drawn; mirror = -1 draws the mirror image about x = 0."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.name = name
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*number) for key, number in LAYERS.items()}
        self.mirror = 1
        self.wires = []  # every track, bar and rail, for the spines

    def rect(self, layer, x0, y0, x1, y1):
        (x0, x1), (y0, y1) = sorted((self.mirror * x0, self.mirror * x1)), sorted((y0, y1))
        self.top.shapes(self.layer[layer]).insert(db.Box(snap(x0), snap(y0), snap(x1), snap(y1)))

    def square(self, layer, x, y, s):
        self.rect(layer, x - s / 2, y - s / 2, x + s / 2, y + s / 2)

    def via(self, n, x, y):
        self.square(f"Via{n}", x, y, 0.19)
        self.square(METAL[n], x, y, PAD[n])
        self.square(METAL[n + 1], x, y, PAD[n + 1])

    def stack(self, x, y, lo, hi):
        for n in range(lo, hi):
            self.via(n, x, y)

    def label(self, net, metal, x, y):
        self.top.shapes(self.layout.layer(LAYERS[METAL[metal]][0], 25)).insert(db.DText(net, self.mirror * x, y))

    def pcell(self, name, x, y, code=db.DTrans.R0, **params):
        cell = self.layout.create_cell(name, "SG13_dev", {k: v if isinstance(v, str) else f"{v:g}u" for k, v in params.items()})
        t = db.DTrans(code, x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), (db.DTrans(db.DTrans.M90) * t) if self.mirror < 0 else t))
        return cell

    def register(self, net, metal, y, x0, x1):
        a, b = sorted((self.mirror * x0, self.mirror * x1))
        self.wires.append((net, metal, y, a, b))

    def track(self, net, y, xs):
        self.rect("Metal2", min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)
        self.register(net, 2, y, min(xs) - 0.2, max(xs) + 0.2)

    def spine(self, net, x, name=None):
        """a metal3 spine joins every wire of its net that it crosses"""
        hits = [(y, m) for n, m, y, a, b in self.wires if n == net and a + 0.195 <= self.mirror * x <= b - 0.195]
        assert len(hits) > 1, (net, x, hits)
        ys = [y for y, _ in hits]
        self.rect("Metal3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
        for y, m in hits:
            self.stack(x, y, m, 3)
        if name:
            self.label(name, 3, x, (min(ys) + max(ys)) / 2)

    def hop(self, x, y, rail_y):
        """metal2 from y over a metal1 bar, down onto a rail"""
        self.rect("Metal2", x - 0.2, y, x + 0.2, rail_y)
        self.via(1, x, rail_y)

    def rail(self, kind, x0, x1, y0, h, net, m0, m1):
        """a tie row (ntap1 or ptap1) with its metal1 run out from m0 to m1"""
        self.pcell(kind, x0, y0, w=x1 - x0, l=h)
        self.rect("Metal1", m0, y0, m1, y0 + h)
        self.register(net, 1, y0 + h / 2, m0, m1)
        return y0 + h / 2

    def wire(self, metal, points, width=0.4):
        """a manhattan path on one metal through the points"""
        half = width / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            assert x0 == x1 or y0 == y1, (x0, y0, x1, y1)
            self.rect(METAL[metal], min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

    def pin(self, net, metal, x, y, size=1.0):
        """a labelled square of metal for a port, registered for the spines"""
        self.square(METAL[metal], x, y, size)
        self.label(net, metal, x, y)
        self.register(net, metal, y, x - size / 2, x + size / 2)

    def write(self, corner=False):
        """writes build/gds/NAME.gds, with the origin moved to the lower left corner if asked"""
        if corner:
            box = self.top.dbbox()
            self.top.transform(db.DTrans(-box.left, -box.bottom))
        out = GDS / f"{self.name}.gds"
        out.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(out))
        box = self.top.dbbox()
        print(f"wrote {out}: {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height() / 1e6:.4f} mm2")
        return out


def row_base(y, h_rail, ntracks):
    """rail bottom, track heights (nearest the devices first) and device edge of a row above y"""
    r = y
    y = y + h_rail + 0.65 if h_rail else y + 0.2
    ts = [y + i * PITCH for i in range(ntracks)][::-1]
    return r, ts, ts[0] + 0.6


class Mos:
    """A kit nmos or pmos with its activ's left edge at x and its source/drain edge at y; gates above if d = 1."""

    def __init__(self, c, kind, w, l, ng, x, y, d=1):
        self.c, self.l, self.ng, self.p, self.d = c, l, ng, l + 0.38, d
        self.x0, self.x1 = x, x + ng * self.p + 0.3
        self.ysd, self.yg = y, y + d * w / ng
        c.pcell(kind, x, y, db.DTrans.R0 if d > 0 else db.DTrans.M0, w=w, l=l, ng=str(ng))

    # even strips are sources, odd ones drains
    def strip(self, k):
        return self.x0 + 0.15 + k * self.p

    def sd(self, k, y, via1=True):
        x = self.strip(k)
        self.c.rect("Metal1", x - 0.08, self.ysd, x + 0.08, y)
        if via1:
            self.c.via(1, x, y)

    def bar(self, net=None, ext=(0, 0)):
        a, b = self.x0 + 0.34, self.x0 + 0.34 + (self.ng - 1) * self.p + self.l
        if b - a < 0.4:
            a, b = (a + b) / 2 - 0.2, (a + b) / 2 + 0.2
        y, d = self.yg + self.d * 0.35, self.d
        self.c.rect("GatPoly", a, self.yg + d * 0.17, b, self.yg + d * 0.52)
        n = int((b - a - 0.3) / 0.5) + 1
        for i in range(n):
            self.c.square("Cont", (a + b) / 2 + (i - (n - 1) / 2) * 0.5, y, 0.16)
        self.c.rect("Metal1", a + ext[0], y - 0.13, b + ext[1], y + 0.13)
        if net:
            self.c.register(net, 1, y, a + ext[0], b + ext[1])
        return y

    def tracks(self, drain, source, heights, x_drain, x_source):
        """drains to a metal2 track at heights[0], sources to one at heights[1]"""
        self.c.track(drain, heights[0], [self.strip(k) for k in range(1, self.ng + 1, 2)] + [x_drain])
        self.c.track(source, heights[1], [self.strip(k) for k in range(0, self.ng + 1, 2)] + [x_source])
        for k in range(self.ng + 1):
            self.sd(k, heights[k % 2 == 0])

    def drains_up(self, drain, height, x_drain, rail_y):
        """drains to a metal2 track at height, sources straight onto the rail"""
        for k in range(self.ng + 1):
            if k % 2:
                self.sd(k, height)
            else:
                self.sd(k, rail_y, False)
        self.c.track(drain, height, [self.strip(k) for k in range(1, self.ng + 1, 2)] + [x_drain])

    def riser(self, x, y):
        self.c.rect("Metal1", x - 0.08, self.yg + self.d * 0.35, x + 0.08, y)
        self.c.via(1, x, y)

    def dummy(self, y):
        x = self.strip(0)
        self.bar()
        self.c.rect("Metal1", x - 0.08, self.ysd, x + 0.08, self.yg + self.d * 0.48)
        self.c.rect("Metal1", x - 0.08, self.yg + self.d * 0.22, self.x0 + 0.4, self.yg + self.d * 0.48)
        self.sd(0, y, False)
        self.sd(1, y, False)

    def centre(self):
        return self.x0 + 0.34 + self.l / 2


def units(c, kind, size, order, x0, pitch, y, rail_y, d=1):
    """A row of one-finger units in order: a D is a dummy tied down to the rail, and any other letter
    is yielded with its unit, whose source is already on the rail."""
    for j, letter in enumerate(order):
        unit = Mos(c, kind, *size[:2], 1, x0 + j * pitch, y, d)
        if letter == "D":
            unit.dummy(rail_y)
            continue
        unit.sd(0, rail_y, False)
        yield letter, unit

