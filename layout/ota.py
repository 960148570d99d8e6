import os
import sys
from pathlib import Path

KIT = Path(os.environ["KLAYOUT_PATH"])
sys.path += [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ota")
LAYERS = dict(Activ=(1, 0), pSD=(14, 0), GatPoly=(5, 0), Cont=(6, 0), NWell=(31, 0), Metal1=(8, 0), Via1=(19, 0), Metal2=(10, 0),
              Via2=(29, 0), Metal3=(30, 0), Via3=(49, 0), Metal4=(50, 0), Via4=(66, 0), Metal5=(67, 0),
              TopVia1=(125, 0), TopMetal1=(126, 0))
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}
METAL = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5"}
PAD = {1: 0.31, 2: 0.39, 3: 0.39, 4: 0.39, 5: 0.39}  # via landings, each at least the least metal area
mirror = 1  # -1 draws side 2, the mirror image of side 1 about x = 0
PITCH = 0.9  # metal2 tracks, 0.4 um wide


def snap(v):
    return int(round(v * 200)) * 5


def rect(layer, x0, y0, x1, y1):
    (x0, x1), (y0, y1) = sorted((mirror * x0, mirror * x1)), sorted((y0, y1))
    top.shapes(LAYER[layer]).insert(db.Box(snap(x0), snap(y0), snap(x1), snap(y1)))


def square(layer, x, y, s):
    rect(layer, x - s / 2, y - s / 2, x + s / 2, y + s / 2)


def via(n, x, y):
    square(f"Via{n}", x, y, 0.19)
    square(METAL[n], x, y, PAD[n])
    square(METAL[n + 1], x, y, PAD[n + 1])


def stack(x, y, lo, hi):
    for n in range(lo, hi):
        via(n, x, y)


def label(net, metal, x, y):
    top.shapes(layout.layer(LAYERS[METAL[metal]][0], 25)).insert(db.DText(net, mirror * x, y))


def pcell(name, x, y, code=db.DTrans.R0, **params):
    cell = layout.create_cell(name, "SG13_dev", {k: v if isinstance(v, str) else f"{v:g}u" for k, v in params.items()})
    t = db.DTrans(code, x, y)
    top.insert(db.DCellInstArray(cell.cell_index(), (db.DTrans(db.DTrans.M90) * t) if mirror < 0 else t))


# every track, bar and rail, for the spines
WIRES = []


def register(net, metal, y, x0, x1):
    a, b = sorted((mirror * x0, mirror * x1))
    WIRES.append((net, metal, y, a, b))


def track(net, y, xs):
    rect("Metal2", min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)
    register(net, 2, y, min(xs) - 0.2, max(xs) + 0.2)


# a metal3 spine joins every wire of its net that it crosses
def spine(net, x, name=None):
    hits = [(y, m) for n, m, y, a, b in WIRES if n == net and a + 0.195 <= mirror * x <= b - 0.195]
    assert len(hits) > 1, (net, x, hits)
    ys = [y for y, _ in hits]
    rect("Metal3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
    for y, m in hits:
        stack(x, y, m, 3)
    if name:
        label(name, 3, x, (min(ys) + max(ys)) / 2)


class Mos:
    """A kit nmos or pmos with its activ's left edge at x and its source/drain edge at y; gates above if d = 1."""

    def __init__(self, kind, w, l, ng, x, y, d=1):
        self.l, self.ng, self.p, self.d = l, ng, l + 0.38, d
        self.x0, self.x1 = x, x + ng * self.p + 0.3
        self.ysd, self.yg = y, y + d * w / ng
        pcell(kind, x, y, db.DTrans.R0 if d > 0 else db.DTrans.M0, w=w, l=l, ng=str(ng))

    # even strips are sources, odd ones drains
    def strip(self, k):
        return self.x0 + 0.15 + k * self.p

    def sd(self, k, y, via1=True):
        c = self.strip(k)
        rect("Metal1", c - 0.08, self.ysd, c + 0.08, y)
        if via1:
            via(1, c, y)

    def bar(self, net=None, ext=(0, 0)):
        a, b = self.x0 + 0.34, self.x0 + 0.34 + (self.ng - 1) * self.p + self.l
        if b - a < 0.4:
            a, b = (a + b) / 2 - 0.2, (a + b) / 2 + 0.2
        y, d = self.yg + self.d * 0.35, self.d
        rect("GatPoly", a, self.yg + d * 0.17, b, self.yg + d * 0.52)
        n = int((b - a - 0.3) / 0.5) + 1
        for i in range(n):
            square("Cont", (a + b) / 2 + (i - (n - 1) / 2) * 0.5, y, 0.16)
        rect("Metal1", a + ext[0], y - 0.13, b + ext[1], y + 0.13)
        if net:
            register(net, 1, y, a + ext[0], b + ext[1])
        return y

    def tracks(self, drain, source, heights, x_drain, x_source):
        """drains to a metal2 track at heights[0], sources to one at heights[1]"""
        track(drain, heights[0], [self.strip(k) for k in range(1, self.ng + 1, 2)] + [x_drain])
        track(source, heights[1], [self.strip(k) for k in range(0, self.ng + 1, 2)] + [x_source])
        for k in range(self.ng + 1):
            self.sd(k, heights[k % 2 == 0])

    def drains_up(self, drain, height, x_drain, rail_y):
        """drains to a metal2 track at height, sources straight onto the rail"""
        for k in range(self.ng + 1):
            if k % 2:
                self.sd(k, height)
            else:
                self.sd(k, rail_y, False)
        track(drain, height, [self.strip(k) for k in range(1, self.ng + 1, 2)] + [x_drain])

    def riser(self, x, y):
        rect("Metal1", x - 0.08, self.yg + self.d * 0.35, x + 0.08, y)
        via(1, x, y)

    def dummy(self, y):
        c = self.strip(0)
        self.bar()
        rect("Metal1", c - 0.08, self.ysd, c + 0.08, self.yg + self.d * 0.48)
        rect("Metal1", c - 0.08, self.yg + self.d * 0.22, self.x0 + 0.4, self.yg + self.d * 0.48)
        self.sd(0, y, False)
        self.sd(1, y, False)

    def centre(self):
        return self.x0 + 0.34 + self.l / 2


# metal2 from y over a metal1 bar, down onto a rail
def hop(x, y, rail_y):
    rect("Metal2", x - 0.2, y, x + 0.2, rail_y)
    via(1, x, rail_y)


def clamp(device, bar_y, rail_y, gate_y):
    """A stack clamp with its gate down: drain up into the stack's bar, source hopped to its rail."""
    device.sd(1, bar_y, False)
    device.sd(0, device.ysd - 0.15)
    hop(device.strip(0), device.ysd - 0.15, rail_y)
    device.bar()
    device.riser(device.centre(), gate_y)
    return device


def rail(kind, x0, x1, y0, h, net, m0, m1):
    pcell(kind, x0, y0, w=x1 - x0, l=h)
    rect("Metal1", m0, y0, m1, y0 + h)
    register(net, 1, y0 + h / 2, m0, m1)
    return y0 + h / 2


# rail bottom, track heights (nearest the devices first) and device edge of a row above y
def row_base(y, h_rail, ntracks):
    r = y
    y = y + h_rail + 0.65 if h_rail else y + 0.2
    ts = [y + i * PITCH for i in range(ntracks)][::-1]
    return r, ts, ts[0] + 0.6


# sizes as in ip/ota.spice: w, l, ng
SIZE = dict(MT=(40, 2, 10), M1=(40, 2, 4), M2=(40, 2, 4), M3=(16, 2, 4), M4=(16, 2, 4), M5=(32, 2, 8), M6=(32, 2, 8),
            M7=(40, 2, 4), M8=(40, 2, 4), M11=(40, 0.5, 10), M12=(40, 0.5, 10), M13=(60, 0.5, 12), M14=(60, 0.5, 12),
            M15=(30, 0.3, 10), M16=(30, 0.3, 10), M17=(75, 0.3, 15), M18=(75, 0.3, 15), MSN=(8, 2, 2), MS2=(12, 0.3, 4),
            MS1=(0.3, 0.5, 1), MS3=(3.6, 0.5, 2), MS4=(30, 0.3, 6), MSP=(4, 2, 2), MN1=(3, 0.5, 10),
            MP1=(36, 0.5, 20), MN2=(3, 0.5, 10), MP2=(36, 0.5, 20), PD1=(0.3, 0.13, 1), PD2=(0.3, 0.13, 1),
            PG1=(0.3, 0.13, 1), PG2=(0.3, 0.13, 1), PSN=(0.3, 0.13, 1), PSP=(0.3, 0.13, 1))
UNIT3 = (4, 2, 1)
UNIT1 = (10, 2, 1)
HALF_MT = (20, 2, 5)
CC, RZ = dict(w=45, l=45), dict(w=1, l=7, b="0")
ROW3 = [0] + [5, 6, 3, 4, 5, 6, 6, 5, 4, 3, 6, 5] * 2 + [0]  # 0 is a dummy
PAIR = ("DABBAD", "DBAABD")  # m1 is a, m2 is b, d a dummy

# units against sizes
for i in (3, 4, 5, 6):
    assert ROW3.count(i) * UNIT3[0] == SIZE[f"M{i}"][0] and ROW3.count(i) == SIZE[f"M{i}"][2]
for i, letter in ((1, "A"), (2, "B")):
    assert "".join(PAIR).count(letter) * UNIT1[0] == SIZE[f"M{i}"][0] == 4 * UNIT1[0]
assert 2 * HALF_MT[0] == SIZE["MT"][0] and 2 * HALF_MT[2] == SIZE["MT"][2]
SIDES = [(1, dict(a="a1", c="c1", d="d1", g="gp1", e="e1", o="outn", z="z1", M7="M7", M11="M11", M13="M13",
                  M15="M15", M17="M17", MN="MN1", MP="MP1", PD="PD1", PG="PG1")),
         (-1, dict(a="a2", c="c2", d="d2", g="gp2", e="e2", o="outp", z="z2", M7="M8", M11="M12", M13="M14",
                   M15="M16", M17="M18", MN="MN2", MP="MP2", PD="PD2", PG="PG2"))]
X = dict(d=-5.5, g=-7.5, o=-9.5, c=-11.5, e=-13.5, a=-3.5, tail=-8.5, vss=-41.5, vdd=-29.6,
         sn=-1.0, vbn2=1.0, vbp2=2.5, sp=-1.5, vbp=-0.5)  # spine of each net, side 1
VSS_M1, VDD_M1 = 41.7, 29.8  # rails' metal1 half widths, out to the supply spines


def nmos(key, x, y, d=1):
    return Mos("nmos", *SIZE[key] if isinstance(key, str) else key, x, y, d)


def pmos(key, x, y, d=1):
    return Mos("pmos", *SIZE[key] if isinstance(key, str) else key, x, y, d)


# rows, bottom to top
MIM_Y, RZ_Y, ISLAND_Y = 0.0, 47.6, 46.8
r1, t1, y1 = row_base(49.4, 0.6, 2)
R1_TOP = y1 + 2 + 0.55
_, t2, y2 = row_base(R1_TOP + 0.5, 0, 2)
r3, t3, y3 = row_base(y2 + 3 + 1.05, 0.6, 4)
g3 = [y3 + 4 + 1.2, y3 + 4 + 1.2 + PITCH]  # a1, a2
r4, t4, y4 = row_base(g3[1] + 0.7, 0.6, 2)
r5, t5, y5 = row_base(y4 + 10 + 2.0, 1.0, 2)
r6, t6, y6 = row_base(y5 + 5 + 1.05, 1.0, 1)
r7, t7, y7 = row_base(y6 + 2.5 + 1.05, 1.0, 2)
g7 = y7 + 5 + 1.2  # vcp
r8, t8, y8 = row_base(g7 + 0.7, 1.0, 1)
NW_TOP = y8 + 4 + 0.8
R9 = NW_TOP + 3.3
TAIL_Y = R9 + 1.65  # mt drains, along the pair's lower tail rail
p9a = [TAIL_Y + 2.05, TAIL_Y + 1.15]  # a1, a2
y9 = TAIL_Y + 2.65  # gates up
g9 = [y9 + 10 + 1.2, y9 + 10 + 1.2 + PITCH]  # ip, in
y9b = g9[1] + 1.2 + 10  # gates down
p9b = [y9b + 0.6, y9b + 1.5]  # a1, a2
TOP_RAIL = y9b + 2.15
VBP_Y = TOP_RAIL + 1.0 + 0.65
PD_Y, PDB_Y = y2 + 1.5, y5 + 2.5  # power-down lines across rows 2 and 5

# side 1, then side 2 mirrored
for mirror, side in SIDES:
    # cc and rz
    # the top plate leaves on topmetal1 through a topvia1 to a metal5 island on the output spine
    pcell("cmim", -46.0, MIM_Y, **CC)
    xo = X["o"]
    rect("TopMetal1", xo - 0.85, MIM_Y + 44.0, xo + 0.85, ISLAND_Y + 0.63)
    square("TopVia1", xo, ISLAND_Y, 0.42)
    square("Metal5", xo, ISLAND_Y, 0.62)
    stack(xo, ISLAND_Y, 3, 5)
    register(side["o"], 3, ISLAND_Y, xo - 0.2, xo + 0.2)
    pcell("rppd", X["d"] - 0.28, RZ_Y - 0.5, db.DTrans.R90, **RZ)
    xz = X["d"] - 7.56
    stack(xz, RZ_Y, 1, 5)
    rect("Metal5", xz - 0.3, MIM_Y + 45.0, xz + 0.3, RZ_Y + 0.2)
    register(side["d"], 1, RZ_Y, X["d"] - 0.2, X["d"] + 0.2)

    # mn1
    mn = nmos(side["MN"], -10.6, y1)
    mn.drains_up(side["o"], t1[0], X["o"], r1 + 0.3)
    mn.bar(side["d"])

    # m15
    m15 = nmos(side["M15"], -11.0, y2)
    m15.tracks(side["g"], side["d"], t2, X["g"], X["d"])
    m15.bar()

    # d pull-down at the row end, its source over to the vss rail
    pd = nmos(side["PD"], -12.3, y2)
    pd.sd(1, t2[1])
    track(side["d"], t2[1], [pd.strip(1), m15.strip(0)])
    pd.sd(0, t2[0])
    hop(pd.strip(0), t2[0], r3 + 0.3)
    # its gate pad runs on toward m15, so the pd via clears the metal2 hop
    pd.bar(ext=(0, 0.45))
    pd.riser(pd.x0 + 0.9, PD_Y)

    # m7
    m7 = nmos(side["M7"], -12.0, y4)
    m7.tracks(side["d"], side["c"], t4, X["d"], X["c"])
    m7.bar()

    # m17
    m17 = pmos(side["M17"], -14.4, y5)
    m17.tracks(side["d"], side["g"], t5, X["d"], X["g"])
    m17.bar()

    # gp pull-up at the row end
    pg = pmos(side["PG"], -15.9, y5)
    pg.sd(1, t5[1])
    track(side["g"], t5[1], [pg.strip(1), m17.strip(0)])
    pg.sd(0, r5 + 0.5, False)
    pg.bar()
    pg.riser(pg.centre(), PDB_Y)

    # mp1
    mp = pmos(side["MP"], -20.0, y6)
    mp.drains_up(side["o"], t6[0], X["o"], r6 + 0.5)
    mp.bar(side["g"])

    # m13
    m13 = pmos(side["M13"], -14.5, y7)
    m13.tracks(side["g"], side["e"], t7, X["g"], X["e"])
    m13.bar()
    m13.riser((m13.x0 + m13.x1) / 2, g7)

    # m11
    m11 = pmos(side["M11"], -11.0, y8)
    m11.drains_up(side["e"], t8[0], X["e"], r8 + 0.5)
    m11.bar()

    # half of mt, beside the pair
    mt = pmos(HALF_MT, -28.0, TAIL_Y + 0.6)
    rail("ntap1", -28.2, -15.6, R9, 1.0, "vdd", -VDD_M1, -15.6)
    mt.drains_up("tail", TAIL_Y, -10.3, R9 + 0.5)
    via(1, -10.3, TAIL_Y)
    mt.bar()
    mt.riser(mt.centre() + 2 * mt.p, VBP_Y)

    # mt well
    rect("NWell", -30.5, NW_TOP - 1.0, -15.2, mt.yg + 1.0)

# centre: rails, stacks, matched arrays
mirror = 1
rail("ptap1", -17.0, 17.0, r1, 0.6, "vss", -VSS_M1, VSS_M1)
rail("ptap1", -40.0, 40.0, r3, 0.6, "vss", -VSS_M1, VSS_M1)
rail("ptap1", -12.5, 12.5, r4, 0.6, "vss", -VSS_M1, VSS_M1)
for r in (r5, r6, r7, r8):
    rail("ntap1", -20.5, 20.5, r, 1.0, "vdd", -VDD_M1, VDD_M1)

# ms1 between mn1 and mn2, msp at the left end
ms1 = nmos("MS1", -0.59, y1)
ms1.drains_up("sn", t1[0], X["sn"], r1 + 0.3)
ms1.bar("sn", (-1.1, 0))
msp = nmos("MSP", -16.06, y1)
msp.drains_up("vbp2", t1[1], X["vbp2"], r1 + 0.3)
label("vgn", 1, msp.centre() + msp.p / 2, msp.bar())

# ms2 between m15 and m16, one bar on the three vbn2 gates
ms2 = nmos("MS2", -1.51, y2)
ms2.tracks("vbn2", "sn", t2, X["vbn2"], X["sn"])
yb = ms2.bar()
rect("Metal1", -10.66, yb - 0.13, 10.66, yb + 0.13)
register("vbn2", 1, yb, -10.66, 10.66)

# vbn2 clamp in the gap beside ms2, gate down, drain up into the bar
clamp(nmos("PSN", -3.11, y2 + 3, -1), yb, r3 + 0.3, PD_Y)
track("pd", PD_Y, [pd.x0 + 0.9, -pd.x0 - 0.9])
label("pd", 2, 0, PD_Y)

# m3 to m6 interdigitated, a dummy at each end
NETS3 = {3: ("a1", "a1"), 4: ("a2", "a2"), 5: ("c1", "a1"), 6: ("c2", "a2")}  # drain, gate
T3 = {"a1": t3[0], "a2": t3[1], "c1": t3[2], "c2": t3[3]}
units = []
for j, dev in enumerate(ROW3):
    u = nmos(UNIT3, -39.84 + j * 3.08, y3)
    if dev:
        u.sd(0, r3 + 0.3, False)
        u.sd(1, T3[NETS3[dev][0]])
        u.bar()
        u.riser(u.centre(), g3[NETS3[dev][1] == "a2"])
    else:
        u.dummy(r3 + 0.3)
    units.append((dev, u))
for net in ("a1", "a2", "c1", "c2"):
    track(net, T3[net], [u.strip(1) for dev, u in units if dev and NETS3[dev][0] == net] + [X[net[0]], -X[net[0]]])
for i, net in enumerate(("a1", "a2")):
    track(net, g3[i], [u.centre() for dev, u in units if dev and NETS3[dev][1] == net] + [X["a"], -X["a"]])

# vcn bar over m7 and m8
yb = y4 + 10 + 0.35
rect("Metal1", -11.66, yb - 0.13, 11.66, yb + 0.13)
label("vcn", 1, 0, yb)

# ms4 between m17 and m18, one bar on the three vbp2 gates
ms4 = pmos("MS4", -2.19, y5)
ms4.tracks("vbp2", "sp", t5, X["vbp2"], X["sp"])
yb = ms4.bar()
rect("Metal1", -10.66, yb - 0.13, 10.66, yb + 0.13)
register("vbp2", 1, yb, -10.66, 10.66)

# vbp2 clamp in the gap beside ms4, as the vbn2 clamp
psp = clamp(pmos("PSP", -3.45, y5 + 5, -1), yb, r6 + 0.5, PDB_Y)
# one psd from m17 to ms4, since the clamp's own would leave slivers to theirs (pSD.b)
rect("pSD", psp.x0 - 0.45, psp.ysd - 0.6, psp.x1 + 0.45, psp.ysd + 0.3)
track("pdb", PDB_Y, [pg.centre(), -pg.centre()])
label("pdb", 2, 0, PDB_Y)

# ms3 between mp1 and mp2
ms3 = pmos("MS3", -1.03, y6)
ms3.drains_up("sp", t6[0], X["sp"], r6 + 0.5)
ms3.bar("sp", (-1.2, 0))

# msn between m13 and m14, vcp track above
msn = pmos("MSN", -2.53, y7)
msn.drains_up("vbn2", t7[0], X["vbn2"], r7 + 0.5)
msn.bar("vbp")
track("vcp", g7, [-9.07, 9.07])
label("vcp", 2, 0, g7)

# cmg bar over m11 and m12
yb = y8 + 4 + 0.35
rect("Metal1", -10.66, yb - 0.13, 10.66, yb + 0.13)
label("cmg", 1, 0, yb)

# m1 and m2 in common centroid, in a well on tail
rail("ntap1", -10.5, 10.5, TAIL_Y - 0.5, 1.0, "tail", -10.5, 10.5)
rail("ntap1", -10.5, 10.5, TOP_RAIL, 1.0, "tail", -10.5, 10.5)
for j, (lo, hi) in enumerate(zip(*PAIR)):
    x = -9.04 + j * 3.08
    for kind, yy, d, ts, rc, off in ((lo, y9, 1, p9a, TAIL_Y, -0.5), (hi, y9b, -1, p9b, TOP_RAIL + 0.5, 0.5)):
        u = pmos(UNIT1, x, yy, d)
        if kind == "D":
            u.dummy(rc)
            continue
        u.sd(0, rc, False)
        u.sd(1, ts[kind == "B"])
        u.bar()
        u.riser(u.centre() + off, g9[kind == "B"])
for ts in (p9a, p9b):
    track("a1", ts[0], [-9.04 + 0.15 + 2.38 + j * 3.08 for j in range(1, 5)] + [X["a"]])
    track("a2", ts[1], [-9.04 + 0.15 + 2.38 + j * 3.08 for j in range(1, 5)] + [-X["a"]])
track("ip", g9[0], [-9.04 + 0.34 + 1 + j * 3.08 + s for j in range(1, 5) for s in (-0.5, 0.5)])
track("in", g9[1], [-9.04 + 0.34 + 1 + j * 3.08 + s for j in range(1, 5) for s in (-0.5, 0.5)])
label("ip", 2, -2.0, g9[0])
label("in", 2, -2.0, g9[1])
track("vbp", VBP_Y, [-21.9, 21.9])
label("vbp", 2, 0, VBP_Y)
rect("NWell", -10.9, TAIL_Y - 0.9, 10.9, TOP_RAIL + 1.4)
# one psd over each row, since the pcells' own psd leaves slivers between units (pSD.b)
rect("pSD", -9.22, y9 - 0.3, 9.22, y9 + 10.3)
rect("pSD", -9.22, y9b - 10.3, 9.22, y9b + 0.3)

# vdd well
rect("NWell", -30.5, r5 - 0.6, 30.5, NW_TOP)

# spines
for mirror, side in SIDES:
    for key in ("d", "g", "o", "c", "e", "a"):
        spine(side[key], X[key], side[key] if key in "do" else None)
    spine("tail", X["tail"])
    spine("vss", X["vss"], "vss" if mirror > 0 else None)
    spine("vdd", X["vdd"], "vdd" if mirror > 0 else None)
mirror = 1
for net in ("sn", "vbn2", "vbp2", "sp", "vbp"):
    spine(net, X[net])

out = Path("build/gds/ota.gds")
out.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(out))
box = top.dbbox()
print(f"wrote {out}: {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height() / 1e6:.4f} mm2")
