from collections import Counter

from draw import Canvas, Mos, db

c = Canvas("trimdac")

# array: two 40 um fingers a row, drains inward on a centre tie, sources out on the edge ties
PITCH = 1.28  # row pitch
FINGER_X = 0.6  # finger activ, from the centre line
L = 40.0
ROWS = 65
MID = 32
BAND = dict(za=5.0, vss=5.9, gate16=6.8, gate8=7.7, gate4=8.6, gate2=9.5, gate1=10.4)
LINE = dict(sum=1.6, za=2.5, twin=3.4)  # drain lines on metal3
EDGE = 42.18  # outer edge of the edge ties
# two tie rows across the array, below rows 16 and 49, mirror images about the centre row, so that the
# middle of every 40 um finger lies within 20 um of a tie (LU.b)
INNER = (16, 49)
TIE_GAP = 1.42  # what a tie row adds to the pitch


def ruler(j):
    return (j & -j).bit_length()


# slot pairs at distance k from the centre: (left below, right above) and (right below, left above)
below, above = {}, {}
for k in range(1, 31):
    other = "twin" if k % 2 else ("u16", "u8", "u4", "u2")[ruler(k // 2) - 1]
    first, second = ("md", other) if k % 2 else (other, "md")
    below[MID - 1 - k] = (first, second)
    above[MID + 1 + k] = (second, first)
ROW = {0: ("dummy", "dummy"), ROWS - 1: ("dummy", "dummy"), **below, **above}
SPECIAL = {MID - 1: "twin", MID: "u1", MID + 1: "md"}
GATE = dict(md="za", twin="vss", dummy="vss", u1="gate1", u2="gate2", u4="gate4", u8="gate8", u16="gate16")
DRAIN = dict(md="za", twin="twin", dummy="vss", u1="sum", u2="sum", u4="sum", u8="sum", u16="sum")
count = Counter(kind for pair in ROW.values() for kind in pair) + Counter(SPECIAL.values())
assert count == dict(dummy=4, md=61, twin=31, u1=1, u2=2, u4=4, u8=8, u16=16), count


def nmos(x, y, w, l, ng=1, code=db.DTrans.R0):
    return c.pcell("nmos", x, y, code, w=w, l=l, ng=str(ng))


def pmos(x, y, w, l, ng=1, code=db.DTrans.R0):
    return c.pcell("pmos", x, y, code, w=w, l=l, ng=str(ng))


def contacts(x0, x1, y, step=0.5):
    n = int((x1 - x0) / step) + 1
    for i in range(n):
        c.square("Cont", (x0 + x1) / 2 + (i - (n - 1) / 2) * step, y, 0.16)


def gate_bar(x0, x1, y):
    """poly bar along the top of a long finger"""
    c.rect("GatPoly", x0, y + 0.57, x1, y + 0.92)


def band_tap(y, net):
    """the gate bar's metal1 over the band, tapped onto the band line of its net"""
    c.rect("Metal1", BAND["za"] - 0.45, y + 0.615, BAND["gate1"] + 0.45, y + 0.875)
    contacts(BAND["za"] - 0.3, BAND["gate1"] + 0.3, y + 0.745)
    c.via(1, BAND[net], y + 0.745)


Y_ARRAY = 13.0
y_row = [Y_ARRAY + i * PITCH + TIE_GAP * sum(i >= k for k in INNER) for i in range(ROWS)]
BAND_TOP = y_row[-1] + 0.92
for i, y in enumerate(y_row):
    if i in SPECIAL:
        continue
    for c.mirror, kind in zip((-1, 1), ROW[i]):
        nmos(FINGER_X, y, 0.4, L)
        gate_bar(FINGER_X + 0.34, FINGER_X + 0.34 + L, y)
        band_tap(y, GATE[kind])
        if kind != "dummy":
            line = LINE[DRAIN[kind]]
            c.via(1, FINGER_X + 0.15, y + 0.2)
            c.rect("Metal2", FINGER_X - 0.045, y + 0.005, line + 0.195, y + 0.395)
            c.via(2, line, y + 0.2)
    c.mirror = 1
    if ROW[i][0] == "dummy":
        c.rect("Metal1", -FINGER_X - 0.23, y + 0.05, FINGER_X + 0.23, y + 0.35)

# centre rows: one finger across the centre line, a short tie and a dummy on each side, the dummy
# shorted along its length so that the tie reaches the edge metal
SPAN = L / 2 + 0.34
DUMMY_L = 19.06
for i, kind in SPECIAL.items():
    y = y_row[i]
    nmos(-SPAN, y, 0.4, L)
    gate_bar(-L / 2, L / 2, y)
    for c.mirror in (-1, 1):
        band_tap(y, GATE[kind])
        c.pcell("ptap1", SPAN + 0.3, y, w=0.6, l=0.4)
        nmos(SPAN + 1.2, y, 0.4, DUMMY_L)
        gate_bar(SPAN + 1.54, SPAN + 1.54 + DUMMY_L, y)
        contacts(EDGE - 2.6, EDGE - 1.6, y + 0.745)
        c.rect("Metal1", EDGE - 2.75, y + 0.615, EDGE - 1.13, y + 0.875)
        c.rect("Metal1", SPAN + 0.52, y, SPAN + 1.43, y + 0.4)
        c.rect("Metal1", SPAN + 1.43, y + 0.1, EDGE - 1.13, y + 0.3)
    c.mirror = 1
    c.rect("Metal1", -SPAN - 1.43, y, -SPAN + 0.23, y + 0.4)
    line = LINE[DRAIN[kind]]
    c.rect("Metal1", line, y + 0.12, SPAN - 0.07, y + 0.28)
    c.stack(line, y + 0.2, 1, 3)

# ties: rows below, across and above, a column at each edge and one on the centre line
TIE_LOW = Y_ARRAY - 1.28
TIE_HIGH = y_row[-1] + 1.42
JOIN = dict(twin=TIE_HIGH + 1.26, za=TIE_HIGH + 2.16, sum=TIE_HIGH + 3.06)  # drain lines' metal2 joins
tie_inner = [y_row[k] - 1.28 for k in INNER]
for y0 in (TIE_LOW, TIE_HIGH):
    c.pcell("ptap1", -EDGE, y0, w=2 * EDGE, l=0.6)
    c.rect("Metal1", -EDGE - 1.3, y0, EDGE, y0 + 0.6)
    c.register("vss", 1, y0 + 0.3, -EDGE - 1.3, -41.5)
for y0 in tie_inner:
    c.pcell("ptap1", -EDGE, y0, w=2 * EDGE, l=0.6)
    c.rect("Metal1", -EDGE, y0, EDGE, y0 + 0.6)


def column(x, y0, y1):
    """a tie column centred on x, from y0 to y1"""
    c.pcell("ptap1", x - 0.3, y0, w=0.6, l=y1 - y0)


# the columns stop short of each row they meet
for c.mirror in (-1, 1):
    for y0, y1 in zip([TIE_LOW] + tie_inner, [y - 0.3 for y in tie_inner] + [TIE_HIGH - 0.6]):
        column(EDGE - 0.3, y0 + 0.9, y1)
    c.rect("Metal1", EDGE - 1.13, TIE_LOW + 0.3, EDGE - 0.22, TIE_HIGH + 0.3)
c.mirror = 1
column(0, TIE_LOW + 0.9, tie_inner[0] - 0.3)
column(0, tie_inner[0] + 0.9, y_row[MID - 1] - 0.88)
column(0, y_row[MID + 2], tie_inner[1] - 0.3)
column(0, tie_inner[1] + 0.9, TIE_HIGH - 0.3)
c.rect("Metal1", -0.13, TIE_LOW + 0.3, 0.13, TIE_HIGH + 0.3)
# one psd from the rows into the columns, since their gaps are under pSD.b
for x in (-EDGE + 0.3, 0, EDGE - 0.3):
    for y0 in [TIE_LOW] + tie_inner:
        c.rect("pSD", x - 0.33, y0 + 0.6, x + 0.33, y0 + 0.9)
    for y0 in tie_inner:
        c.rect("pSD", x - 0.33, y0 - 0.3, x + 0.33, y0)
c.rect("pSD", -0.33, TIE_HIGH - 0.3, 0.33, TIE_HIGH)

# bit switches and inverters below the array, gates joined to the bands on metal3 bars
Y_INV_P, Y_INV_N, Y_PAD = 3.0, 4.4, 4.0
BITS = [12.0 + 4 * k for k in range(5)]
BAR = dict(za=7.2, gate1=8.1, gate2=9.0, gate4=9.9, gate8=10.8, gate16=11.7)
c.pcell("ntap1", 10.8, 1.4, w=20.5, l=1.0)
c.rect("Metal1", -44.3, 1.4, 31.3, 2.4)
c.register("vdd", 1, 1.9, -44.3, 31.3)
c.rect("NWell", 10.56, 1.16, 31.54, Y_INV_P + 0.91)
c.pcell("ptap1", 10.8, 6.1, w=20.5, l=0.6)
c.rect("Metal1", -43.5, 6.1, 31.3, 6.7)
c.register("vss", 1, 6.4, -43.5, -41.5)
for k, x in enumerate(BITS):
    gate = f"gate{1 << k}"
    pmos(x, Y_INV_P, 0.6, 0.13)
    nmos(x, Y_INV_N, 0.3, 0.13)
    nmos(x + 1.5, Y_INV_N, 0.6, 0.13, 2)
    # inverter input, shared poly with a pad on the left
    c.rect("GatPoly", x + 0.34, Y_INV_P + 0.78, x + 0.47, Y_INV_N - 0.18)
    c.rect("GatPoly", x, Y_PAD - 0.15, x + 0.47, Y_PAD + 0.15)
    c.square("Cont", x + 0.15, Y_PAD, 0.16)
    c.rect("Metal1", x, Y_PAD - 0.15, x + 0.3, Y_PAD + 0.15)
    c.via(1, x + 0.15, Y_PAD)
    # xz and xg gate pads below the pair
    for g in (x + 1.905, x + 2.415):
        c.rect("GatPoly", g - 0.15, Y_PAD - 0.15, g + 0.15, Y_INV_N - 0.1)
        c.square("Cont", g, Y_PAD, 0.16)
        c.rect("Metal1", g - 0.15, Y_PAD - 0.15, g + 0.15, Y_PAD + 0.15)
    c.via(1, x + 2.415, Y_PAD)
    c.rect("Metal2", x - 0.045, Y_PAD - 0.195, x + 2.61, Y_PAD + 0.195)
    # inverter output, drain to drain and on to the xz gate
    c.rect("Metal1", x + 0.58, Y_INV_P, x + 0.74, Y_INV_N + 0.3)
    c.rect("Metal1", x + 0.58, Y_PAD - 0.13, x + 2.055, Y_PAD + 0.13)
    # sources to the rails
    c.rect("Metal1", x + 0.07, 2.4, x + 0.23, Y_INV_P)
    for s in (x + 0.15, x + 1.65):
        c.rect("Metal1", s - 0.08, Y_INV_N + 0.3, s + 0.08, 6.1)
    # gate line and za up to their bars
    for s, net, v in ((x + 2.16, gate, Y_INV_N + 0.6), (x + 2.67, "za", Y_INV_N + 1.2)):
        c.rect("Metal1", s - 0.08, Y_INV_N + 0.3, s + 0.08, v)
        c.via(1, s, v)
        c.rect("Metal2", s - 0.1, v, s + 0.1, BAR[net])
        c.via(2, s, BAR[net])
    # code pin
    c.rect("Metal3", x + 1.0, 0, x + 1.4, Y_PAD + 0.2)
    c.via(2, x + 1.2, Y_PAD)
    c.rect("Metal3", x + 0.7, 0, x + 1.7, 1.0)
    c.label(f"t{k}", 3, x + 1.2, 0.5)
for net, y in BAR.items():
    end = BITS[-1] + 2.67 if net == "za" else BITS[int(net[4:]).bit_length() - 1] + 2.16
    c.rect("Metal3", -BAND[net] - 0.2, y - 0.2, end + 0.2, y + 0.2)
    for c.mirror in (-1, 1):
        c.via(2, BAND[net], y)
    c.mirror = 1

# band lines, both sides
for c.mirror in (-1, 1):
    for net, x in BAND.items():
        top = JOIN["za"] if net == "za" else BAND_TOP
        c.rect("Metal2", x - 0.15, BAR[net] - 0.2 if net != "vss" else TIE_LOW + 0.1, x + 0.15, top)
        if net == "vss":
            c.via(1, x, TIE_LOW + 0.3)
c.mirror = 1

# drain lines joined over the array, then carried on by spines
for net, x in LINE.items():
    for c.mirror in (-1, 1):
        c.rect("Metal3", x - 0.2, y_row[1], x + 0.2, JOIN[net])
    c.mirror = 1
    c.track(net, JOIN[net], [-BAND[net], BAND[net]] if net == "za" else [-x, x])
c.via(2, -LINE["za"], JOIN["za"])

# load mirror: mla drains on za, mlb drains on nb, 0.25 um fingers at a pitch of 5.44 um
Y_MIRROR = TIE_HIGH + 3.86
MIRROR_PITCH = 5.44
MIRROR_ROWS = [(13, "ABABABA"), (12, "BABABA"), (12, "ABABAB"), (13, "BABABAB")]
assert sum(p.count("A") * 2 - (ng % 2 and p[-1] == "A") for ng, p in MIRROR_ROWS) == 25
assert sum(p.count("B") * 2 - (ng % 2 and p[-1] == "B") for ng, p in MIRROR_ROWS) == 25
for j, (ng, pattern) in enumerate(MIRROR_ROWS):
    r = Y_MIRROR + 4.0 * j
    y = r + 2.75
    x0 = -(ng * MIRROR_PITCH + 0.3) / 2
    c.rail("ptap1", x0, -x0, r, 0.6, "vss", -43.5, -x0)
    nmos(x0, y, ng * 0.25, 5, ng)
    track = {"A": ("za", r + 1.25), "B": ("nb", r + 2.15)}
    drains = {"za": [], "nb": []}
    for k in range(ng + 1):
        x = x0 + 0.15 + k * MIRROR_PITCH
        if k % 2 == 0:
            c.rect("Metal1", x - 0.08, r + 0.6, x + 0.08, y + 0.15)
            continue
        net, yt = track[pattern[k // 2]]
        c.rect("Metal1", x - 0.08, yt, x + 0.08, y + 0.15)
        c.via(1, x, yt)
        drains[net].append(x)
    c.track("za", r + 1.25, drains["za"] + [2.5])
    c.track("nb", r + 2.15, drains["nb"] + [-2.5])
    a, b = x0 + 0.37, x0 + 0.37 + (ng - 1) * MIRROR_PITCH + 5
    c.rect("GatPoly", a, y + 0.44, b, y + 0.79)
    contacts(a + 0.2, b - 0.2, y + 0.615, 1.0)
    c.rect("Metal1", a, y + 0.485, b, y + 0.745)
    c.register("nb", 1, y + 0.615, a, b)
RES_TIE = Y_MIRROR + 16.0
c.rail("ptap1", -40.0, 41.2, RES_TIE, 0.6, "vss", -43.5, 42.0)

# gate step resistors, each long one in series pieces of 36 um
Y_RES = RES_TIE + 1.2
y_res = [Y_RES + 2.0 * j for j in range(5)]
for j in range(3):
    c.pcell("rppd", -4.5, y_res[j], db.DTrans.R90, w=1, l=36, b="0")
c.pcell("rhigh", -38.5, y_res[3], db.DTrans.R90, w=1, l=1.5, b="0")
for j in range(5):
    c.pcell("rhigh", 40.5, y_res[j], db.DTrans.R90, w=1, l=36, b="0")
R_LEFT, R_RIGHT = -40.78, -4.22  # end pads, left column
GB_X = -5.6  # gb spine, clear of d1
for x, j in ((R_LEFT, 0), (R_RIGHT, 1)):
    c.rect("Metal1", x - 0.15, y_res[j] + 0.02, x + 0.15, y_res[j + 1] + 0.98)
c.rect("Metal1", R_LEFT - 0.15, y_res[2] + 0.02, -40.13, y_res[2] + 0.32)
c.rect("Metal1", -40.43, y_res[2] + 0.02, -40.13, y_res[3] + 0.98)
for x, j in ((40.78, 3), (4.22, 2), (40.78, 1), (4.22, 0)):
    c.rect("Metal1", x - 0.15, y_res[j] + 0.02, x + 0.15, y_res[j + 1] + 0.98)
c.rect("Metal1", 40.63, RES_TIE + 0.3, 40.93, y_res[0] + 0.98)
# ga from the junction of rtc and rcm over to the top piece of rcm
c.via(1, -38.22, y_res[3] + 0.5)
c.via(1, 4.22, y_res[4] + 0.5)
c.rect("Metal2", -38.42, y_res[3] + 0.3, 4.42, y_res[3] + 0.7)
c.rect("Metal2", 4.02, y_res[3] + 0.3, 4.42, y_res[4] + 0.7)
c.register("ga", 2, y_res[3] + 0.5, -38.42, 4.42)
c.rect("Metal1", GB_X - 0.25, y_res[0] + 0.35, R_RIGHT + 0.15, y_res[0] + 0.65)
c.register("gb", 1, y_res[0] + 0.5, GB_X - 0.25, R_RIGHT + 0.15)


def pmos_at(w, l, ng, x, y, d=1):
    return Mos(c, "pmos", w, l, ng, x, y, d)


def nmos_at(w, l, ng, x, y, d=1):
    return Mos(c, "nmos", w, l, ng, x, y, d)


# upper block: replica pair on the left, kick on the right, sign switches between
Y_UPPER = Y_MIRROR + 27.6
KICK_X = 7.0  # left edge of the kick
T5_INV = 21.5  # the t5 inverter, right of the kick

# replica pair in its own well on rtail, a b b a b a a b between dummies
PAIR = "DABBABAABD"
c.pcell("ntap1", -39.6, Y_UPPER + 0.3, w=31.8, l=1.0)
c.rect("Metal1", -39.6, Y_UPPER + 0.3, -6.2, Y_UPPER + 1.3)
c.register("rtail", 1, Y_UPPER + 0.8, -39.6, -6.2)
y_pair = Y_UPPER + 3.45
za_x, nb_x, ga_x, gb_x = [], [], [], []
for j, kind in enumerate(PAIR):
    u = pmos_at(10, 2, 1, -39.0 + 3.08 * j, y_pair)
    if kind == "D":
        u.dummy(Y_UPPER + 0.8)
        continue
    u.sd(0, Y_UPPER + 0.8, False)
    u.sd(1, Y_UPPER + (1.95 if kind == "A" else 2.85))
    (za_x if kind == "A" else nb_x).append(u.strip(1))
    u.bar()
    g = u.centre() + (-0.5 if kind == "A" else 0.5)
    u.riser(g, Y_UPPER + (14.65 if kind == "A" else 15.55))
    (ga_x if kind == "A" else gb_x).append(g)
c.rect("pSD", -39.18, y_pair - 0.3, -39.0 + 3.08 * 9 + 2.86, y_pair + 10.3)
c.rect("NWell", -39.9, Y_UPPER + 0.06, -7.3, y_pair + 10.31)
c.track("ga", Y_UPPER + 14.65, ga_x + [-7.6])
c.track("gb", Y_UPPER + 15.55, gb_x + [GB_X])

# kick, nmos row with its gates up
Y_KICK_N = Y_UPPER + 4.35
c.rail("ptap1", KICK_X - 0.5, KICK_X + T5_INV + 1.5, Y_UPPER + 0.3, 0.6, "vss", KICK_X - 0.5, 42.0)
c.rect("Metal1", 41.4, RES_TIE, 42.0, Y_UPPER + 0.9)
N_LEVEL = {net: Y_UPPER + dy for net, dy in
           dict(kickb=1.25, za=1.95, mirror=1.95, nb=2.85, hyst=2.85, below=3.75, t5n=3.75).items()}
xkp = nmos_at(0.3, 0.13, 1, KICK_X, Y_KICK_N)
xpza = nmos_at(0.3, 0.13, 1, KICK_X + 1.2, Y_KICK_N)
xpnb = nmos_at(0.3, 0.13, 1, KICK_X + 2.4, Y_KICK_N)
xkg = nmos_at(1, 0.5, 1, KICK_X + 3.8, Y_KICK_N)
xkm = nmos_at(2, 4, 1, KICK_X + 5.8, Y_KICK_N)
# xkn and xkx sit lower so that their tops are level with xkm's and one bar takes the three gates
XKN_W = 2.2
xkn = nmos_at(XKN_W, 4, 1, KICK_X + 11.0, Y_KICK_N + 2 - XKN_W)
xkx = nmos_at(4.2, 1, 2, KICK_X + 16.2, Y_KICK_N - 0.1)
xks = nmos_at(0.3, 0.13, 1, KICK_X + 20.0, Y_KICK_N)
xin = nmos_at(0.3, 0.13, 1, KICK_X + T5_INV, Y_KICK_N)
for m in (xkp, xpza, xpnb, xkg, xkm, xkn, xkx, xin):
    m.sd(0, Y_UPPER + 0.6, False)
xkx.sd(2, Y_UPPER + 0.6, False)
for m, k, net in ((xkp, 1, "below"), (xpza, 1, "za"), (xpnb, 1, "nb"), (xkg, 1, "kickb"), (xkm, 1, "mirror"),
                  (xkn, 1, "below"), (xkx, 1, "hyst"), (xks, 0, "hyst"), (xks, 1, "below"), (xin, 1, "t5n")):
    m.sd(k, N_LEVEL[net])
SPINE = {net: KICK_X + dx for net, dx in
         dict(pdb=0.4, pd=1.3, kickb=2.35, below=3.5, za=4.73, nb=6.11, mirror=7.2, vbp=9.0).items()}
SPINE["t5n"] = xin.strip(1)
y_bar = xkp.yg + 0.35
c.rect("GatPoly", xkp.x0 + 0.2, xkp.yg + 0.17, xpnb.x0 + 0.61, xkp.yg + 0.52)
for m in (xkp, xpza, xpnb):
    c.square("Cont", m.x0 + 0.405, y_bar, 0.16)
c.rect("Metal1", xkp.x0 + 0.2, y_bar - 0.13, xpnb.x0 + 0.6, y_bar + 0.13)
c.register("pd", 1, y_bar, xkp.x0 + 0.2, xpnb.x0 + 0.6)
xkg.bar("below", (-0.9, 0))
xkm.bar()
xkn.bar()
xkx.bar()
y_bar = xkm.yg + 0.35
c.rect("GatPoly", xkm.x0 + 4.3, xkm.yg + 0.17, xkx.x0 + 0.4, xkm.yg + 0.52)
c.rect("Metal1", xkm.x0 + 0.34, y_bar - 0.13, xkx.x0 + 2.72, y_bar + 0.13)
c.register("mirror", 1, y_bar, xkm.x0 + 0.34, xkx.x0 + 2.72)
# the switch's gate up to a kickb track over the row
KICKB_Y = Y_UPPER + 7.45
xks.bar()
xks.riser(xks.x0 + 0.405, KICKB_Y)
c.track("kickb", KICKB_Y, [SPINE["kickb"], xks.x0 + 0.405])
c.track("kickb", N_LEVEL["kickb"], [SPINE["kickb"], xkg.strip(1)])
c.track("za", N_LEVEL["za"], za_x + [xpza.strip(1), SPINE["za"]])
c.track("mirror", N_LEVEL["mirror"], [SPINE["mirror"], xkm.strip(1)])
c.track("nb", N_LEVEL["nb"], nb_x + [xpnb.strip(1), SPINE["nb"]])
c.track("below", N_LEVEL["below"], [xkp.strip(1), xks.strip(1)])
c.track("hyst", N_LEVEL["hyst"], [xkx.strip(1), xks.strip(0)])
c.track("t5n", N_LEVEL["t5n"], [xin.strip(1)])

# kick, pmos row with its gates down, on the vdd rail
T5_Y, T5N_Y = Y_UPPER + 8.35, Y_UPPER + 9.25
Y_KICK_P = Y_UPPER + 14.3
P_LEVEL = {net: Y_UPPER + dy for net, dy in
           dict(kickb=14.95, t5n=14.95, za=15.85, sense=15.85, below=16.75, mirror=16.75).items()}
VDD_Y = Y_UPPER + 17.4
xkh = pmos_at(0.3, 0.13, 1, KICK_X, Y_KICK_P, -1)
xkc = pmos_at(1, 1, 1, KICK_X + 1.51, Y_KICK_P, -1)
sense_pair = pmos_at(8, 1, 2, KICK_X + 3.89, Y_KICK_P, -1)
xkt = pmos_at(4, 2, 1, KICK_X + 7.65, Y_KICK_P, -1)
xkl = pmos_at(4, 2, 1, KICK_X + 11.03, Y_KICK_P, -1)
xip = pmos_at(0.6, 0.13, 1, KICK_X + T5_INV, Y_KICK_P, -1)
for m in (xkh, xkc, xkt, xkl, xip):
    m.sd(0, VDD_Y, False)
for m, k, net in ((xkh, 1, "kickb"), (xkc, 1, "za"), (sense_pair, 0, "below"), (sense_pair, 1, "sense"),
                  (sense_pair, 2, "mirror"), (xkt, 1, "sense"), (xkl, 1, "kickb"), (xip, 1, "t5n")):
    m.sd(k, P_LEVEL[net])
xkh.bar("pdb", (-0.3, 0.3))
xkc.bar("kickb")
for k, net in ((0, "za"), (1, "nb")):
    a = sense_pair.x0 + 0.34 + k * sense_pair.p
    y = sense_pair.yg - 0.35
    c.rect("GatPoly", a, sense_pair.yg - 0.52, a + 1, sense_pair.yg - 0.17)
    contacts(a + 0.25, a + 0.75, y)
    c.rect("Metal1", a, y - 0.13, a + 1, y + 0.13)
    c.register(net, 1, y, a, a + 1)
xkt.bar()
xkl.bar()
y_bar = xkt.yg - 0.35
c.rect("GatPoly", xkt.x0 + 2.3, xkt.yg - 0.52, xkl.x0 + 0.4, xkt.yg - 0.17)
c.rect("Metal1", xkt.x0 + 0.34, y_bar - 0.13, xkl.x0 + 2.34, y_bar + 0.13)
c.register("vbp", 1, y_bar, xkt.x0 + 0.34, xkl.x0 + 2.34)
c.track("kickb", P_LEVEL["kickb"], [xkh.strip(1), xkl.strip(1), SPINE["kickb"]])
c.track("t5n", P_LEVEL["t5n"], [xip.strip(1)])
c.track("za", P_LEVEL["za"], [xkc.strip(1), SPINE["za"]])
c.track("sense", P_LEVEL["sense"], [sense_pair.strip(1), xkt.strip(1)])
c.track("below", P_LEVEL["below"], [SPINE["below"], sense_pair.strip(0)])
c.track("mirror", P_LEVEL["mirror"], [sense_pair.strip(2), SPINE["mirror"]])
c.rect("NWell", KICK_X - 0.31, Y_KICK_P - 4.31, xip.x1, VDD_Y + 1.24)

# t5 inverter, one poly from xin up to xip with the input pad between
g = xin.x0 + 0.34
c.rect("GatPoly", g, xin.yg + 0.18, g + 0.13, xip.yg - 0.18)
c.rect("GatPoly", g - 0.3, T5_Y - 0.15, g + 0.13, T5_Y + 0.15)
c.square("Cont", g - 0.15, T5_Y, 0.16)
c.rect("Metal1", g - 0.3, T5_Y - 0.15, g, T5_Y + 0.15)
c.via(1, g - 0.15, T5_Y)

# sign switches, mirrored about the centre line, gates down
Y_SWITCH = Y_UPPER + 12.45
SWITCH_LEVEL = dict(d=Y_UPPER + 13.1, sum=Y_UPPER + 14.0, twin=Y_UPPER + 14.9)
t5_x, t5n_x = [g - 0.15, 44.1], [SPINE["t5n"]]
tracks = {"d1": [-2.5], "d2": [2.5], "sum": [-1.6, 1.6], "twin": [-3.4, 3.4]}
for c.mirror, d, pair in ((1, "d1", (("twin", "t5n", -6.0), ("sum", "t5", -3.2))),
                          (-1, "d2", (("twin", "t5", -6.0), ("sum", "t5n", -3.2)))):
    for source, gate, x in pair:
        switch = nmos_at(8, 0.13, 4, x, Y_SWITCH, -1)
        for k in range(5):
            switch.sd(k, SWITCH_LEVEL["d"] if k % 2 else SWITCH_LEVEL[source])
            if k % 2 == 0:
                tracks[source].append(c.mirror * switch.strip(k))
            else:
                tracks[d].append(c.mirror * switch.strip(k))
        switch.bar()
        x_riser = switch.x0 + 1.17
        switch.riser(x_riser, T5_Y if gate == "t5" else T5N_Y)
        (t5_x if gate == "t5" else t5n_x).append(c.mirror * x_riser)
c.mirror = 1
for net, xs in tracks.items():
    c.track(net, SWITCH_LEVEL["d" if net[0] == "d" else net], xs)
c.track("t5", T5_Y, t5_x)
c.track("t5n", T5N_Y, t5n_x)
c.rail("ptap1", -6.3, 6.3, Y_UPPER + 15.55, 0.6, "vss", -6.3, 6.3)

# replica tail, bias feed and cascode on the vdd rail, gates up
c.pcell("ntap1", -40.4, VDD_Y, w=32.2, l=1.0)
c.pcell("ntap1", KICK_X - 0.1, VDD_Y, w=T5_INV + 1.2, l=1.0)
c.rect("Metal1", -44.3, VDD_Y, KICK_X + T5_INV + 1.1, VDD_Y + 1.0)
c.register("vdd", 1, VDD_Y + 0.5, -44.3, KICK_X + T5_INV + 1.1)
FEED_LEVEL = dict(rtail=Y_UPPER + 19.05, iref=Y_UPPER + 19.95, gb=Y_UPPER + 20.85)
Y_FEED = Y_UPPER + 21.45
xmrt = pmos_at(40, 2, 10, -40.5, Y_FEED)
xmi = pmos_at(4, 2, 1, -15.6, Y_FEED)
xmic = pmos_at(16, 0.5, 4, -12.2, Y_FEED)
for k in range(11):
    xmrt.sd(k, VDD_Y + 0.5 if k % 2 == 0 else FEED_LEVEL["rtail"], k % 2 == 1)
xmi.sd(0, VDD_Y + 0.5, False)
xmi.sd(1, FEED_LEVEL["iref"])
for k in range(5):
    xmic.sd(k, FEED_LEVEL["gb"] if k % 2 else FEED_LEVEL["iref"])
c.track("rtail", FEED_LEVEL["rtail"], [xmrt.strip(k) for k in range(1, 11, 2)] + [-6.6])
c.track("iref", FEED_LEVEL["iref"], [xmi.strip(1)] + [xmic.strip(k) for k in range(0, 5, 2)])
c.track("gb", FEED_LEVEL["gb"], [xmic.strip(k) for k in range(1, 5, 2)] + [GB_X])
y_bar = xmrt.yg + 0.35
c.rect("GatPoly", xmrt.x0 + 0.34, xmrt.yg + 0.17, xmi.x0 + 2.34, xmrt.yg + 0.52)
contacts(xmrt.x0 + 0.6, xmi.x0 + 2.1, y_bar)
c.rect("Metal1", -41.0, y_bar - 0.13, xmi.x0 + 2.34, y_bar + 0.13)
c.register("vbp", 1, y_bar, -41.0, xmi.x0 + 2.34)
xmic.bar("vcp")
c.rect("NWell", -40.9, VDD_Y - 0.24, -7.9, Y_FEED + 4.31)

# pins on the top edge and the bus under them
TOP_Y = Y_UPPER + 30.0
BUS = dict(vbp=(TOP_Y - 3.4, SPINE["vbp"]), vcp=(TOP_Y - 2.5, -10.3), pd=(TOP_Y - 1.6, SPINE["pd"]),
           pdb=(TOP_Y - 0.7, SPINE["pdb"]))
PIN = dict(vdd=-43.8, vss=-42.3, vbp=-40.8, vcp=-39.3, pd=-37.8, pdb=-36.3, d1=-2.5, d2=2.5)
for net, (y, x) in BUS.items():
    c.track(net, y, [PIN[net], x])
for net, x in PIN.items():
    c.rect("Metal3", x - 0.5, TOP_Y - 1.0, x + 0.5, TOP_Y)
    c.register(net, 3, TOP_Y - 0.5, x - 0.5, x + 0.5)
    c.label(net, 3, x, TOP_Y - 0.5)

c.rect("Metal3", 43.3, 0, 44.3, 1.0)
c.register("t5", 3, 0.5, 43.3, 44.3)
c.label("t5", 3, 43.8, 0.5)

# spines
c.register("vss", 1, TIE_HIGH + 0.3, -EDGE, EDGE)
for net, x in (("vdd", -43.8), ("vss", -42.3), ("vbp", -40.8), ("vcp", -39.3), ("pd", -37.8), ("pdb", -36.3),
               ("d1", -2.5), ("d2", 2.5), ("sum", -1.6), ("sum", 1.6), ("twin", -3.4), ("twin", 3.4),
               ("za", 2.5), ("nb", -2.5), ("vss", 0.0), ("gb", GB_X), ("ga", -7.6), ("rtail", -6.6), ("vcp", -10.3),
               *SPINE.items(), ("t5", 44.1)):
    c.spine(net, x)

c.write(corner=True)
