from draw import Canvas, Mos, PITCH, db, row_base, units

c = Canvas("ota")


def clamp(device, bar_y, rail_y, gate_y):
    """A stack clamp with its gate down: drain up into the stack's bar, source hopped to its rail."""
    device.sd(1, bar_y, False)
    device.sd(0, device.ysd - 0.15)
    c.hop(device.strip(0), device.ysd - 0.15, rail_y)
    device.bar()
    device.riser(device.centre(), gate_y)
    return device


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
    return Mos(c, "nmos", *SIZE[key] if isinstance(key, str) else key, x, y, d)


def pmos(key, x, y, d=1):
    return Mos(c, "pmos", *SIZE[key] if isinstance(key, str) else key, x, y, d)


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
for c.mirror, side in SIDES:
    # cc and rz
    # the top plate leaves on topmetal1 through a topvia1 to a metal5 island on the output spine
    c.pcell("cmim", -46.0, MIM_Y, **CC)
    xo = X["o"]
    c.rect("TopMetal1", xo - 0.85, MIM_Y + 44.0, xo + 0.85, ISLAND_Y + 0.63)
    c.square("TopVia1", xo, ISLAND_Y, 0.42)
    c.square("Metal5", xo, ISLAND_Y, 0.62)
    c.stack(xo, ISLAND_Y, 3, 5)
    c.register(side["o"], 3, ISLAND_Y, xo - 0.2, xo + 0.2)
    c.pcell("rppd", X["d"] - 0.28, RZ_Y - 0.5, db.DTrans.R90, **RZ)
    xz = X["d"] - 7.56
    c.stack(xz, RZ_Y, 1, 5)
    c.rect("Metal5", xz - 0.3, MIM_Y + 45.0, xz + 0.3, RZ_Y + 0.2)
    c.register(side["d"], 1, RZ_Y, X["d"] - 0.2, X["d"] + 0.2)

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
    c.track(side["d"], t2[1], [pd.strip(1), m15.strip(0)])
    pd.sd(0, t2[0])
    c.hop(pd.strip(0), t2[0], r3 + 0.3)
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
    c.track(side["g"], t5[1], [pg.strip(1), m17.strip(0)])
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
    c.rail("ntap1", -28.2, -15.6, R9, 1.0, "vdd", -VDD_M1, -15.6)
    mt.drains_up("tail", TAIL_Y, -10.3, R9 + 0.5)
    c.via(1, -10.3, TAIL_Y)
    mt.bar()
    mt.riser(mt.centre() + 2 * mt.p, VBP_Y)

    # mt well
    c.rect("NWell", -30.5, NW_TOP - 1.0, -15.2, mt.yg + 1.0)

# centre: rails, stacks, matched arrays
c.mirror = 1
c.rail("ptap1", -17.0, 17.0, r1, 0.6, "vss", -VSS_M1, VSS_M1)
c.rail("ptap1", -40.0, 40.0, r3, 0.6, "vss", -VSS_M1, VSS_M1)
c.rail("ptap1", -12.5, 12.5, r4, 0.6, "vss", -VSS_M1, VSS_M1)
for r in (r5, r6, r7, r8):
    c.rail("ntap1", -20.5, 20.5, r, 1.0, "vdd", -VDD_M1, VDD_M1)

# ms1 between mn1 and mn2, msp at the left end
ms1 = nmos("MS1", -0.59, y1)
ms1.drains_up("sn", t1[0], X["sn"], r1 + 0.3)
ms1.bar("sn", (-1.1, 0))
msp = nmos("MSP", -16.06, y1)
msp.drains_up("vbp2", t1[1], X["vbp2"], r1 + 0.3)
c.label("vgn", 1, msp.centre() + msp.p / 2, msp.bar())

# ms2 between m15 and m16, one bar on the three vbn2 gates
ms2 = nmos("MS2", -1.51, y2)
ms2.tracks("vbn2", "sn", t2, X["vbn2"], X["sn"])
yb = ms2.bar()
c.rect("Metal1", -10.66, yb - 0.13, 10.66, yb + 0.13)
c.register("vbn2", 1, yb, -10.66, 10.66)

# vbn2 clamp in the gap beside ms2, gate down, drain up into the bar
clamp(nmos("PSN", -3.11, y2 + 3, -1), yb, r3 + 0.3, PD_Y)
c.track("pd", PD_Y, [pd.x0 + 0.9, -pd.x0 - 0.9])
c.label("pd", 2, 0, PD_Y)

# m3 to m6 interdigitated, a dummy at each end
NETS3 = {3: ("a1", "a1"), 4: ("a2", "a2"), 5: ("c1", "a1"), 6: ("c2", "a2")}  # drain, gate
T3 = {"a1": t3[0], "a2": t3[1], "c1": t3[2], "c2": t3[3]}
row3 = []
for j, dev in enumerate(ROW3):
    u = nmos(UNIT3, -39.84 + j * 3.08, y3)
    if dev:
        u.sd(0, r3 + 0.3, False)
        u.sd(1, T3[NETS3[dev][0]])
        u.bar()
        u.riser(u.centre(), g3[NETS3[dev][1] == "a2"])
    else:
        u.dummy(r3 + 0.3)
    row3.append((dev, u))
for net in ("a1", "a2", "c1", "c2"):
    c.track(net, T3[net], [u.strip(1) for dev, u in row3 if dev and NETS3[dev][0] == net] + [X[net[0]], -X[net[0]]])
for i, net in enumerate(("a1", "a2")):
    c.track(net, g3[i], [u.centre() for dev, u in row3 if dev and NETS3[dev][1] == net] + [X["a"], -X["a"]])

# vcn bar over m7 and m8
yb = y4 + 10 + 0.35
c.rect("Metal1", -11.66, yb - 0.13, 11.66, yb + 0.13)
c.label("vcn", 1, 0, yb)

# ms4 between m17 and m18, one bar on the three vbp2 gates
ms4 = pmos("MS4", -2.19, y5)
ms4.tracks("vbp2", "sp", t5, X["vbp2"], X["sp"])
yb = ms4.bar()
c.rect("Metal1", -10.66, yb - 0.13, 10.66, yb + 0.13)
c.register("vbp2", 1, yb, -10.66, 10.66)

# vbp2 clamp in the gap beside ms4, as the vbn2 clamp
psp = clamp(pmos("PSP", -3.45, y5 + 5, -1), yb, r6 + 0.5, PDB_Y)
# one psd from m17 to ms4, since the clamp's own would leave slivers to theirs (pSD.b)
c.rect("pSD", psp.x0 - 0.45, psp.ysd - 0.6, psp.x1 + 0.45, psp.ysd + 0.3)
c.track("pdb", PDB_Y, [pg.centre(), -pg.centre()])
c.label("pdb", 2, 0, PDB_Y)

# ms3 between mp1 and mp2
ms3 = pmos("MS3", -1.03, y6)
ms3.drains_up("sp", t6[0], X["sp"], r6 + 0.5)
ms3.bar("sp", (-1.2, 0))

# msn between m13 and m14, vcp track above
msn = pmos("MSN", -2.53, y7)
msn.drains_up("vbn2", t7[0], X["vbn2"], r7 + 0.5)
msn.bar("vbp")
c.track("vcp", g7, [-9.07, 9.07])
c.label("vcp", 2, 0, g7)

# cmg bar over m11 and m12
yb = y8 + 4 + 0.35
c.rect("Metal1", -10.66, yb - 0.13, 10.66, yb + 0.13)
c.label("cmg", 1, 0, yb)

# m1 and m2 in common centroid, in a well on tail
c.rail("ntap1", -10.5, 10.5, TAIL_Y - 0.5, 1.0, "tail", -10.5, 10.5)
c.rail("ntap1", -10.5, 10.5, TOP_RAIL, 1.0, "tail", -10.5, 10.5)
for order, yy, d, ts, rc, off in ((PAIR[0], y9, 1, p9a, TAIL_Y, -0.5), (PAIR[1], y9b, -1, p9b, TOP_RAIL + 0.5, 0.5)):
    for kind, u in units(c, "pmos", UNIT1, order, -9.04, 3.08, yy, rc, d):
        u.sd(1, ts[kind == "B"])
        u.bar()
        u.riser(u.centre() + off, g9[kind == "B"])
for ts in (p9a, p9b):
    c.track("a1", ts[0], [-9.04 + 0.15 + 2.38 + j * 3.08 for j in range(1, 5)] + [X["a"]])
    c.track("a2", ts[1], [-9.04 + 0.15 + 2.38 + j * 3.08 for j in range(1, 5)] + [-X["a"]])
c.track("ip", g9[0], [-9.04 + 0.34 + 1 + j * 3.08 + s for j in range(1, 5) for s in (-0.5, 0.5)])
c.track("in", g9[1], [-9.04 + 0.34 + 1 + j * 3.08 + s for j in range(1, 5) for s in (-0.5, 0.5)])
c.label("ip", 2, -2.0, g9[0])
c.label("in", 2, -2.0, g9[1])
c.track("vbp", VBP_Y, [-21.9, 21.9])
c.label("vbp", 2, 0, VBP_Y)
c.rect("NWell", -10.9, TAIL_Y - 0.9, 10.9, TOP_RAIL + 1.4)
# one psd over each row, since the pcells' own psd leaves slivers between units (pSD.b)
c.rect("pSD", -9.22, y9 - 0.3, 9.22, y9 + 10.3)
c.rect("pSD", -9.22, y9b - 10.3, 9.22, y9b + 0.3)

# vdd well
c.rect("NWell", -30.5, r5 - 0.6, 30.5, NW_TOP)

# spines
for c.mirror, side in SIDES:
    for key in ("d", "g", "o", "c", "e", "a"):
        c.spine(side[key], X[key], side[key] if key in "do" else None)
    c.spine("tail", X["tail"])
    c.spine("vss", X["vss"], "vss" if c.mirror > 0 else None)
    c.spine("vdd", X["vdd"], "vdd" if c.mirror > 0 else None)
c.mirror = 1
for net in ("sn", "vbn2", "vbp2", "sp", "vbp"):
    c.spine(net, X[net])

c.write()
