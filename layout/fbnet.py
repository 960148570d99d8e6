from draw import Canvas, db

c = Canvas("fbnet")

# twelve halves of l = 37.5 um in rows, a dummy row at each end
HALF = dict(w=1, l=37.5, b="0")
ORDER = "DCBADCCDABCD"  # bottom to top, a rin1, b rin2, c rf1, d rf2
ROW, Y0 = 2.0, 2.0
HEAD = HALF["l"] / 2 + 0.28
TOP = Y0 + (len(ORDER) + 1) * ROW + 3.0
assert ORDER == ORDER[::-1]

# halves of each side by row, port end then far end, the far ends wired on the other margin
SIDES = [(1, {9: ("inp", "rin1_mid"), 4: ("ip", "rin1_mid"), 2: ("ip", "rf1b_mid"), 6: ("f1", "rf1b_mid"),
              7: ("f1", "rf1a_mid"), 11: ("outn", "rf1a_mid")}),
         (-1, {10: ("inn", "rin2_mid"), 3: ("in", "rin2_mid"), 1: ("in", "rf2b_mid"), 5: ("f2", "rf2b_mid"),
               8: ("f2", "rf2a_mid"), 12: ("outp", "rf2a_mid")})]
for mirror, rows in SIDES:
    assert sorted(rows) == [j + 1 for j, letter in enumerate(ORDER) if letter in ("AC" if mirror > 0 else "BD")]

# spine slots, counted out from the array on either margin
SLOT = {"f1": 0, "f2": 0, "rin1_mid": 1, "rin2_mid": 1, "rf1b_mid": 2, "rf2b_mid": 2, "rf1a_mid": 3, "rf2a_mid": 3,
        "inp": 4, "inn": 4, "ip": 5, "in": 5, "outn": 6, "outp": 6, "vss": 7}


def spine_x(net):
    return HEAD + 1.45 + 1.4 * SLOT[net]


# resistor array
for j in range(len(ORDER) + 2):
    c.pcell("rppd", HALF["l"] / 2, Y0 + j * ROW, db.DTrans.R90, **HALF)

# substrate rails, dummies tied down to them
EDGE = spine_x("vss") + 0.3
bottom = c.rail("ptap1", -EDGE, EDGE, 0.2, 0.6, "vss", -EDGE, EDGE)
top = c.rail("ptap1", -EDGE, EDGE, TOP - 0.8, 0.6, "vss", -EDGE, EDGE)
for x in (-HEAD, HEAD):
    c.rect("Metal1", x - 0.15, bottom, x + 0.15, Y0 + 0.5)
    c.rect("Metal1", x - 0.15, top, x + 0.15, Y0 + (len(ORDER) + 1) * ROW + 0.5)

# heads out to the spines
for c.mirror, rows in SIDES:
    for j, ends in rows.items():
        y = Y0 + j * ROW + 0.5
        for x, net in zip((-HEAD, HEAD), ends):
            c.via(1, x, y)
            c.track(net, y, [x, x / HEAD * spine_x(net)])

# spines, inputs pinned on the top edge and the rest on the bottom edge
for c.mirror, rows in SIDES:
    inputs, middle, outputs = (("inp", "ip", "outn"), ("inn", "in", "outp"))[c.mirror < 0]
    for net, y in ((inputs, TOP - 0.5), (middle, 0.5), (outputs, 0.5)):
        c.pin(net, 3, -spine_x(net), y)
    for net in dict.fromkeys(port for port, _ in rows.values()):
        c.spine(net, -spine_x(net))
    for net in dict.fromkeys(far for _, far in rows.values()):
        c.spine(net, spine_x(net))
    c.spine("vss", -spine_x("vss"))

c.mirror = 1
c.stack(0, bottom, 1, 3)
c.pin("vss", 3, 0, 0.5)

c.write(corner=True)
