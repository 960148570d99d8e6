from draw import Canvas, Mos, PITCH, row_base, units

c = Canvas("cmfb")


def pin(net, x0, y0, x1, y1, via=None):
    """a metal3 pin on the outline, reached by a via2 at via"""
    c.rect("Metal3", x0, y0, x1, y1)
    c.label(net, 3, (x0 + x1) / 2, (y0 + y1) / 2)
    if via:
        c.via(2, *via)


# sizes as in ip/cmfb.spice: w, l, ng
SIZE = dict(MTC=(16, 2, 4), M27=(40, 0.5, 4), M28=(40, 0.5, 4), M29=(0.5, 3, 1), M30=(0.5, 3, 1), M32=(0.5, 3, 1),
            M31=(8, 0.5, 2), PCM=(0.3, 0.13, 1))
UNIT = (10, 0.5, 1)
RS, CS = dict(w=1, l=135, b="0"), dict(w=13, l=13)
PAIR = ("DABBAD", "DBAABD")  # m27 is a, m28 is b, d a dummy
for key, letter in (("M27", "A"), ("M28", "B")):
    assert "".join(PAIR).count(letter) * UNIT[0] == SIZE[key][0] and "".join(PAIR).count(letter) == SIZE[key][2]

W = 27.0
X = dict(dsen=3.4, cmo=4.6, dref=8.0, tail=12.2, vsen=13.4, outp=16.8, outn=17.7, vss=18.6)  # spines
XS, R0 = 19.6, 2.28  # resistor strip: dummy, rs1, rs2, dummy
UNIT_PITCH = 1.58
PX = 2.0


def nmos(key, x, y, d=1):
    return Mos(c, "nmos", *SIZE[key], x, y, d)


def pmos(key, x, y, d=1):
    return Mos(c, "pmos", *SIZE[key] if isinstance(key, str) else key, x, y, d)


# rows, bottom to top
rv, (tv,), yv = row_base(64.35, 1.0, 1)
u0, u1 = yv + 4 + 1.2, yv + 4 + 1.2 + PITCH  # vbp, pdb
rn, (tn,), yn = row_base(74.15, 0.6, 1)
P0 = yn + 2.0
TAIL_Y = P0 + 0.5
pa = [TAIL_Y + 2.05, TAIL_Y + 1.15]  # dref, dsen
y_lo = TAIL_Y + 2.65
g = [y_lo + 10 + 1.2, y_lo + 10 + 1.2 + PITCH]  # vocm, vsen
y_hi = g[1] + 1.2 + 10
pb = [y_hi + 0.6, y_hi + 1.5]  # dref, dsen
TOP_RAIL = y_hi + 2.15
CAP_Y = (110.3, 125.2)
TOP_Y = R0 + 135.28

# detector resistors with a dummy each side, vss rails at both ends
c.rail("ptap1", 0.2, W - 0.2, 0.2, 0.6, "vss", 0, W - 0.2)
c.rail("ptap1", 18.0, W - 0.2, TOP_Y + 0.84, 0.6, "vss", 18.0, W - 0.2)
for i in range(4):
    x = XS + 2 * i
    c.pcell("rhigh", x, R0, **RS)
    xm = x + 0.5
    if i in (0, 3):
        c.rect("Metal1", x + 0.02, 0.6, x + 0.98, R0 - 0.15)
        c.rect("Metal1", x + 0.02, TOP_Y - 0.13, x + 0.98, TOP_Y + 1.2)
    else:
        c.via(1, xm, R0 - 0.28)
        c.via(1, xm, TOP_Y)
c.track("outp", R0 - 0.28, [XS + 2.5, 0.5])
c.rect("Metal2", XS + 4.3, R0 - 0.28, XS + 4.7, 3.6)
c.track("outn", 3.4, [XS + 4.5, 0.5])
c.track("vsen", TOP_Y, [XS + 4.5, X["vsen"]])

# averaging capacitors, bottom plates on vsen
for y, net in zip(CAP_Y, ("outp", "outn")):
    c.pcell("cmim", 2.1, y, **CS)
    yc = y + 3.0
    c.stack(X["vsen"], yc, 3, 5)
    c.register("vsen", 3, yc, X["vsen"] - 0.2, X["vsen"] + 0.2)

    # the top plate leaves on topmetal1 to a metal5 island on its output spine
    xo, yo = X[net], y + 6.5
    c.rect("TopMetal1", 14.0, yo - 0.85, xo + 0.63, yo + 0.85)
    c.square("TopVia1", xo, yo, 0.42)
    c.square("Metal5", xo, yo, 0.62)
    c.stack(xo, yo, 3, 5)
    c.register(net, 3, yo, xo - 0.2, xo + 0.2)

# vdd row: pcm, m31, mtc over one vdd rail
c.rail("ntap1", 0.3, 16.1, rv, 1.0, "vdd", 0, 16.1)
pcm = pmos("PCM", 1.8, yv)
pcm.drains_up("cmo", tv, 0.5, rv + 0.5)
pcm.bar()
pcm.riser(pcm.centre(), u1)
m31 = pmos("M31", 3.4, yv)
m31.drains_up("cmo", tv, X["cmo"], rv + 0.5)
m31.bar("cmo")
mtc = pmos("MTC", 6.2, yv)
mtc.drains_up("tail", tv, X["tail"], rv + 0.5)
mtc.bar()
mtc.riser(9.9, u0)
c.track("vbp", u0, [0.5, 9.9])
c.track("pdb", u1, [0.5, pcm.centre()])
c.track("cmo", tv, [0.5, X["cmo"] + 0.3])
c.rect("NWell", 0.06, rv - 0.4, 16.35, yv + 4.6)

# nmos row: m30, then m29 and m32 on one dref bar
c.rail("ptap1", 1.6, 18.9, rn, 0.6, "vss", 1.6, 18.9)
m30 = nmos("M30", 2.0, yn)
m29 = nmos("M29", 6.3, yn)
m32 = nmos("M32", 10.6, yn)
for device in (m30, m29, m32):
    device.sd(0, rn + 0.3, False)
m32.sd(1, tn)
c.track("cmo", tn, [m32.strip(1), X["cmo"]])
yb = m30.bar("dsen", (0, 0.27))
c.rect("Metal1", m30.strip(1) - 0.08, yn + 0.5, m30.strip(1) + 0.08, yb)
m29.bar()
m32.bar()
c.rect("Metal1", m29.x0 + 0.34, yb - 0.13, m32.x0 + 3.34, yb + 0.13)
c.register("dref", 1, yb, m29.x0 + 0.34, m32.x0 + 3.34)
c.rect("Metal1", m29.strip(1) - 0.08, yn + 0.5, m29.strip(1) + 0.08, yb)

# m27 and m28 in common centroid, in a well on tail
c.rail("ntap1", 1.8, 12.6, P0, 1.0, "tail", 1.8, 12.6)
c.rail("ntap1", 1.8, 12.6, TOP_RAIL, 1.0, "tail", 1.8, 12.6)
risers = {"A": [], "B": []}
drains = {"A": [], "B": []}
for order, yy, d, ts, rail_y, ext, off in ((PAIR[0], y_lo, 1, pa, TAIL_Y, (-0.5, 0), -0.5),
                                         (PAIR[1], y_hi, -1, pb, TOP_RAIL + 0.5, (0, 0.5), 0.5)):
    for kind, u in units(c, "pmos", UNIT, order, PX, UNIT_PITCH, yy, rail_y, d):
        u.sd(1, ts[kind == "B"])
        u.bar(ext=ext)
        u.riser(u.centre() + off, g[kind == "B"])
        risers[kind].append(u.centre() + off)
        drains[kind].append((u.strip(1), ts[kind == "B"]))
for ts in (pa, pb):
    c.track("dref", ts[0], [x for x, y in drains["A"] if y == ts[0]] + [X["dref"]])
    c.track("dsen", ts[1], [x for x, y in drains["B"] if y == ts[1]] + [X["dsen"]])
c.track("vocm", g[0], risers["A"] + [W - 0.5])
c.track("vsen", g[1], risers["B"] + [X["vsen"]])
c.rect("NWell", 1.4, P0 - 0.4, 13.0, TOP_RAIL + 1.4)
# one psd over each row, since the pcells' own psd leaves slivers between units (pSD.b)
x_end = PX + 5 * UNIT_PITCH + 1.18
c.rect("pSD", PX - 0.18, y_lo - 0.3, x_end + 0.18, y_lo + 10.3)
c.rect("pSD", PX - 0.18, y_hi - 10.3, x_end + 0.18, y_hi + 0.3)

# spines
for net in X:
    c.spine(net, X[net])

# pins
pin("vss", 0, 0, 1, 1)
c.stack(0.5, 0.5, 1, 3)
pin("outp", 0, R0 - 0.78, 1, R0 + 0.22, (0.5, R0 - 0.28))
pin("outn", 0, 2.9, 1, 3.9, (0.5, 3.4))
pin("vdd", 0, rv, 1, rv + 1)
c.stack(0.5, rv + 0.5, 1, 3)
pin("cmo", 0, tv - 0.3, 1, tv + 0.7, (0.5, tv))
pin("vbp", 0, u0 - 0.8, 1, u0 + 0.2, (0.5, u0))
pin("pdb", 0, u1 - 0.2, 1, u1 + 0.8, (0.5, u1))
pin("vocm", W - 1, g[0] - 0.5, W, g[0] + 0.5, (W - 0.5, g[0]))

c.write()
