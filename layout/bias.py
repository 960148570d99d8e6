from draw import Canvas, Mos, db, units

c = Canvas("bias")

# units (w, l) as in ip/bias.spice, a is mb1 or mb2, b is mb4 or mb3, c is mb, d a dummy
PUNIT, NUNIT = (4, 2), (2, 2)
PROW = "DABABBABCABAABABD"
NROW = "DABABBABABAABABD"
assert PROW.count("A") == PROW.count("B") == 7 and PROW.count("C") == 1
assert NROW.count("A") == NROW.count("B") == 7
UNIT_PITCH = 3.08
RES = dict(RN=33.5, RB=40, RP=19)

W = 55.0
X = dict(ref=1.6, ib=2.6, pdb=7.6, kick=12.9, sense=22.9, vgn=47.0, vcp=47.9, vcn=48.8, vdd=49.7, vbp=50.6,
         rp4=51.5, pd=52.4, vss=53.3)  # spines
EDGE_L, EDGE_R = 0.5, W - 0.5  # pin centres

# heights, bottom to top
RAIL_A, TRACK_A, YA = 0.2, 1.45, 2.05
BAR_A = YA + 2 + 0.35
RAIL_B = 5.0
YR, ROW = 6.8, 2.0
RAIL_C = 20.6
N1, N2, N3, N4, N5 = (21.85 + 0.9 * i for i in range(5))
YN = N5 + 0.6
L1, L2, L3, L4 = (28.2 + 0.9 * i for i in range(4))
YP = 35.75
P1, P2, P3 = (YP + 0.6 + 0.9 * i for i in range(3))
RAIL_D = P3 + 0.65
VCN_D = RAIL_D + 1.0 + 0.65
YD = VCN_D + 0.6
G_REF, G_RP4, G_VBP = (YD + 4 + 1.25 + 0.9 * i for i in range(3))
VCP_PIN = YD + 2.0
ISLAND_Y = G_VBP + 1.1
CAP_X, CAP_Y = 32.0, ISLAND_Y + 1.4


def mos(kind, w, l, x, y, d=1, ng=1):
    return Mos(c, kind, w, l, ng, x, y, d)


def edge_pin(net, x, y, metal):
    c.stack(x, y, metal, 3)
    c.pin(net, 3, x, y)


def link(u):
    """drain strip up into its own gate bar"""
    x = u.strip(1)
    c.rect("Metal1", x - 0.08, u.yg, x + 0.08, u.yg + u.d * 0.48)


# substrate and well rails
c.rail("ptap1", 0.6, 53.5, RAIL_A, 0.6, "vss", 0, W)
c.rail("ptap1", 0.6, 53.5, RAIL_B, 0.6, "vss", 0.6, 53.5)
c.rail("ptap1", 0.6, 53.5, RAIL_C, 0.6, "vss", 0.6, 53.5)
c.rail("ntap1", 0.6, 53.4, RAIL_D, 1.0, "vdd", 0.6, W)
mid_a, mid_d = RAIL_A + 0.3, RAIL_D + 0.5

# mb2 and mb3 interdigitated on one vgn bar
x0 = 3.0
drains = []
for kind, u in units(c, "nmos", NUNIT, NROW, x0, UNIT_PITCH, YA, mid_a):
    u.bar()
    if kind == "A":
        link(u)
    else:
        u.sd(1, TRACK_A)
        drains.append(u.strip(1))
bar_x = (x0 + UNIT_PITCH + 0.34, x0 + (len(NROW) - 2) * UNIT_PITCH + 2.34)
c.rect("Metal1", bar_x[0], BAR_A - 0.13, bar_x[1], BAR_A + 0.13)
c.register("vgn", 1, BAR_A, *bar_x)
c.track("vcp", TRACK_A, drains + [X["vcp"]])

# resistors in rows, a dummy row at each end
# rn and rp are joined on the left margin, where ref leaves for its spine
XL = 2.4
ROWS = [("RN", None, None), ("RN", "rn", "vgn"), ("RN", "rn", "vcn"), ("RB", "ref", "vbp"), ("RP", "rp", "rp4"),
        ("RP", "rp", "vcp"), ("RP", None, None)]
left, right = XL - 0.28, {key: XL + l + 0.28 for key, l in RES.items()}
for j, (key, west, east) in enumerate(ROWS):
    y = YR + j * ROW
    c.pcell("rppd", XL + RES[key], y, db.DTrans.R90, w=1, l=RES[key], b="0")
    ym = y + 0.5
    if west is None:
        rail = RAIL_B + 0.3 if j == 0 else RAIL_C + 0.3
        for x in (left, right[key]):
            c.rect("Metal1", x - 0.15, min(ym, rail), x + 0.15, max(ym, rail))
        continue
    c.via(1, right[key], ym)
    c.track(east, ym, [right[key], EDGE_R if east == "vcn" else X[east]])
    if west == "ref":
        c.via(1, left, ym)
        c.track("ref", ym, [left, X["ref"]])
    elif ROWS[j - 1][1] == west:
        c.rect("Metal1", left - 0.15, ym - ROW, left + 0.15, ym)

# switches, the inverter and the kick: nmos with gates up, pmos with gates down
# name: kind, w, l, x, drain, source, gate, drain level, source level, gate level, riser x
SMALL = dict(
    sib=("nmos", 0.3, 0.13, 3.4, "ib", "vss", "pd", N1, None, L1, None),
    srn=("nmos", 1, 0.13, 5.0, "ref", "ib", "pdb", N2, N1, L2, None),
    inn=("nmos", 0.3, 0.13, 6.6, "pdb", "vss", "pd", N1, None, L1, None),
    pgn=("nmos", 0.3, 0.13, 8.2, "vgn", "vss", "pd", N1, None, L1, None),
    pcn=("nmos", 0.3, 0.13, 9.8, "vcn", "vss", "pd", N2, None, L1, None),
    kon=("nmos", 0.3, 0.13, 11.6, "kick", "vss", "sense", N3, None, L4, None),
    kb=("nmos", 0.3, 4, 13.4, "vbp", "vss", "kick", N3, None, L3, 16.0),
    kc=("nmos", 0.3, 2, 19.0, "vcp", "vss", "kick", N4, None, L3, 20.0),
    srp=("pmos", 1, 0.13, 4.2, "ref", "ib", "pd", P2, P1, L1, None),
    ip=("pmos", 0.6, 0.13, 5.8, "pdb", "vdd", "pd", P2, None, L1, None),
    pbp=("pmos", 0.3, 0.13, 7.4, "vbp", "vdd", "pdb", P1, None, L2, None),
    pcp=("pmos", 0.3, 0.13, 9.0, "vcp", "vdd", "pdb", P2, None, L2, None),
    kop=("pmos", 0.6, 0.13, 11.6, "kick", "vdd", "sense", P3, None, L4, None),
    kh=("pmos", 0.3, 0.13, 13.4, "sense", "vdd", "pdb", P3, None, L2, None),
)
reach = {}
for kind, w, l, x, drain, source, gate, yd, ys, yg, xr in SMALL.values():
    up = kind == "nmos"
    u = mos(kind, w, l, x, YN if up else YP, 1 if up else -1)
    u.sd(1, yd)
    if ys:
        u.sd(0, ys)
    else:
        u.sd(0, (RAIL_C + 0.3) if up else mid_d, False)
    u.bar()
    xr = xr or u.centre()
    u.riser(xr, yg)
    for net, y, xn in ((drain, yd, u.strip(1)), (source, ys, u.strip(0)), (gate, yg, xr)):
        if y:
            reach.setdefault((net, y), []).append(xn)

# xkw across the rest of the row, its drain at the kick end
kw = mos("nmos", 0.3, 30, 22.6, YN)
kw.sd(0, N5)
kw.sd(1, RAIL_C + 0.3, False)
kw.bar()
kw.riser(24.0, L2)
reach[("sense", N5)] = [kw.strip(0)]
reach[("pdb", L2)].append(24.0)

# xkd, three fingers, drains to sense
kd = mos("pmos", 12, 2, 15.2, YP, -1, 3)
for k in range(4):
    if k % 2:
        kd.sd(k, P3)
    else:
        kd.sd(k, mid_d, False)
kd.bar()
kd.riser(21.9, L3)
reach[("sense", P3)] += [kd.strip(1), kd.strip(3)]
reach[("vbp", L3)] = [21.9]

# tracks of the small devices out to their spines and pins
ENDS = {("pd", L1): EDGE_L, ("pdb", L2): EDGE_R, ("ib", N1): EDGE_L}
for (net, y), xs in reach.items():
    c.track(net, y, xs + [X[net], ENDS.get((net, y), X[net])])
c.rect("NWell", 0.4, YP - 4.45, 54.0, YD + 4.75)

# mb, mb1 and mb4 interdigitated, mb alone at the centre
GATE = dict(A=G_VBP, B=G_RP4, C=G_REF)
x0 = 1.0
risers = {"A": [], "B": [], "C": []}
drains = []
for kind, u in units(c, "pmos", PUNIT, PROW, x0, UNIT_PITCH, YD, mid_d):
    if kind == "A":
        u.sd(1, VCN_D)
        drains.append(u.strip(1))
        u.bar()
    else:
        u.bar(ext=(0, 0.27))
        link(u)
    u.riser(u.centre(), GATE[kind])
    risers[kind].append(u.centre())
c.track("vcn", VCN_D, drains + [X["vcn"]])
c.track("vbp", G_VBP, risers["A"] + [EDGE_R])
c.track("rp4", G_RP4, risers["B"] + [X["rp4"]])
c.track("ref", G_REF, risers["C"] + [X["ref"]])
# one psd over the row, because the units' own leave slivers between them (pSD.b)
c.rect("pSD", x0 - 0.18, YD - 0.3, x0 + (len(PROW) - 1) * UNIT_PITCH + 2.86, YD + 4.3)

# cb, bottom plate on vdd
# the top plate leaves on topmetal1 to a metal5 island below the cap, on the vbp spine
c.pcell("cmim", CAP_X, CAP_Y, w=20, l=20)
xv = X["vbp"]
c.rect("TopMetal1", xv - 0.85, ISLAND_Y - 0.63, xv + 0.85, CAP_Y + 1.5)
c.square("TopVia1", xv, ISLAND_Y, 0.42)
c.square("Metal5", xv, ISLAND_Y, 0.62)
c.stack(xv, ISLAND_Y, 3, 5)
c.register("vbp", 3, ISLAND_Y, xv - 0.2, xv + 0.2)
c.stack(X["vdd"], CAP_Y + 3, 3, 5)
c.register("vdd", 3, CAP_Y + 3, X["vdd"] - 0.2, X["vdd"] + 0.2)

# pin stubs
PD_PIN = YR + 1.5
c.track("pd", PD_PIN, [X["pd"], EDGE_R])
c.track("vgn", BAR_A, [X["vgn"], EDGE_R])
c.track("vcp", VCP_PIN, [X["vcp"], EDGE_R])

# spines
for net, x in X.items():
    c.spine(net, x)

# pins
for net, y, metal in (("vss", mid_a, 1), ("vgn", BAR_A, 2), ("pd", PD_PIN, 2), ("vcn", YR + 2 * ROW + 0.5, 2),
                      ("pdb", L2, 2), ("vdd", mid_d, 1), ("vcp", VCP_PIN, 2), ("vbp", G_VBP, 2)):
    edge_pin(net, EDGE_R, y, metal)
edge_pin("ib", EDGE_L, N1, 2)
edge_pin("pd", EDGE_L, L1, 2)

c.write(corner=True)
