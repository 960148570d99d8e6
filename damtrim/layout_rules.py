"""Latch-up tie distance (LU.b) and wide-line spacing of the drawn GDS.

`python3 -m damtrim.layout_rules [--check] GDS_PATH` prints one `name = number` line per figure.
"""
import math
import sys
from pathlib import Path

import klayout.db as db

# layer, datatype
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm2": (134, 0)}

TIE_REACH = 20.0
DISK_TOLERANCE = 0.005
SEARCH_STEPS = 24

# rule: metal, least space, width a line must exceed, parallel run it must exceed (um)
WIDE_RULES = {
    "m1_wide": ("m1", 0.22, 0.3, 1.0),
    **{f"{metal}_wide": (metal, 0.24, 0.39, 1.0) for metal in ("m2", "m3", "m4", "m5")},
    **{f"{metal}_huge": (metal, 0.6, 10.0, 10.0) for metal in ("m1", "m2", "m3", "m4", "m5")},
    "tm2_wide": ("tm2", 5.0, 5.0, 50.0),
}

# the least-space search stops at this multiple of the rule value, so a wide line with nothing
# that close leaves its rule without a least-space figure
SPACE_REACH = 3


class LayoutError(Exception):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops)
        raise LayoutError(f"{path}: {len(tops)} top cells, need exactly one" + (f" ({names})" if names else ""))
    return layout, tops[0]


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def disk(radius, tolerance):
    count = max(8, math.ceil(math.pi / math.acos(max(-1.0, 1 - tolerance / radius))))
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / count)),
                                round(radius * math.sin(2 * math.pi * k / count))) for k in range(count)])


def latchup(layout, top):
    dbu = layout.dbu
    activ = flat(layout, top, ACTIV)
    if activ.is_empty():
        raise LayoutError("no Activ drawn, nothing to judge")

    # n+ and tie
    # pwell:block marks substrate that is not pwell, so it is removed from both sides as the kit does.
    # a channel under gatpoly is part of its n+ activ, as in the kit's nact_fet: every part of it is judged
    not_pwell = flat(layout, top, NWELL) + flat(layout, top, PWELL_BLOCK)
    diffusion = activ - not_pwell
    psd = flat(layout, top, PSD)
    n_plus = (diffusion - psd - flat(layout, top, NSD_BLOCK)).merged()
    tie = (diffusion & psd).merged()
    figures = {"lu_b_n_plus_areas": n_plus.count(), "lu_b_ties": tie.count()}

    # the disk is inscribed, so every distance errs high by at most the tolerance
    tolerance = DISK_TOLERANCE / dbu

    def uncovered(radius):
        cover = db.Region() if tie.is_empty() else tie.minkowski_sum(disk(radius, tolerance))
        return n_plus - cover

    far = uncovered(TIE_REACH / dbu)
    figures["lu_b_violations"] = n_plus.overlapping(far).count()
    if n_plus.is_empty():
        return figures

    # farthest n+ point
    # with no tie at all the search stops at its limit (the layout diagonal plus the 20 um reach).
    # that limit is reported as the figure and fails the rule, and every n+ area is a violation.
    extent = top.bbox()
    limit = math.hypot(extent.width(), extent.height()) + TIE_REACH / dbu
    low, high = 0.0, limit
    if uncovered(high).is_empty():
        for _ in range(SEARCH_STEPS):
            middle = (low + high) / 2
            if uncovered(middle).is_empty():
                high = middle
            else:
                low = middle
    figures["lu_b_max_distance_um"] = round(high * dbu, 3)
    return figures


def wide_spacing(layout, top, metal, space, width, run):
    dbu = layout.dbu
    lines = flat(layout, top, METALS[metal])
    half = round(width / 2 / dbu)
    wide = lines.sized(-half).sized(half) & lines
    narrow = lines - wide

    # wide to wide, and wide to everything else
    # check the two apart, because shielding fails when one input overlaps the other (the wide
    # line's own outline in the metal then hides its neighbours)
    options = dict(metrics=db.Metrics.Projection, min_projection=round(run / dbu) + 1,
                   zero_distance_mode=db.ZeroDistanceMode.NeverIncludeZeroDistance)
    reach = round(SPACE_REACH * space / dbu)
    pairs = list(wide.space_check(reach, **options).each())
    pairs += list(wide.separation_check(narrow, reach, **options).each())
    distances = [pair.distance() for pair in pairs]

    limit = round(space / dbu)
    figures = {"violations": sum(distance < limit for distance in distances), "wide_lines": wide.count()}
    if distances:
        figures["least_space_um"] = round(min(distances) * dbu, 3)
    return figures


def measure(path):
    layout, top = load(path)
    figures = latchup(layout, top)
    total = 0
    for rule, (metal, space, width, run) in WIDE_RULES.items():
        found = wide_spacing(layout, top, metal, space, width, run)
        total += found["violations"]
        figures.update({f"{rule}_{name}": value for name, value in found.items()})
    figures["wide_space_violations"] = total
    return figures


def main(argv):
    check = "--check" in argv
    paths = [arg for arg in argv[1:] if arg != "--check"]
    if len(paths) != 1:
        print("usage: python3 -m damtrim.layout_rules [--check] GDS_PATH", file=sys.stderr)
        return 2
    try:
        figures = measure(paths[0])
    except LayoutError as error:
        print(f"damtrim.layout_rules: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")

    # --check stands in for the project rows lu_b_distance and wide_space, which signoff can't run
    broken = [name for name in ("lu_b_violations", "wide_space_violations") if figures[name]]
    if check and broken:
        print(f"damtrim.layout_rules: {paths[0]} breaks the rules: " + ", ".join(broken), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
