import math
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from damtrim import layout_rules
from damtrim.layout_rules import ACTIV, METALS, NSD_BLOCK, NWELL, PSD, PWELL_BLOCK, LayoutError

ROOT = Path(__file__).resolve().parents[1]
GATPOLY = (5, 0)


def write(path, shapes, child=None):
    """Shapes are (layer, (x1, y1, x2, y2)) in um; child shapes go in a subcell placed at (100, 100)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    if child:
        cell = layout.create_cell("CHILD")
        for layer, box in child:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(100, 100))))
    layout.write(str(path))
    return path


def n_plus(x, y=0.0):
    return [(ACTIV, (x, y, x + 1, y + 1))]


def tie(x, y=0.0):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


def measure(tmp_path, shapes, **options):
    return layout_rules.measure(write(tmp_path / "case.gds", shapes, **options))


# latch-up tie distance

@pytest.mark.parametrize("distance, violations", [(19.9, 0), (20.1, 1)])
def test_tie_just_inside_and_outside_20_um(tmp_path, distance, violations):
    # the far edge of the 1 um N+ square, at x = 0, sets the distance
    figures = measure(tmp_path, n_plus(0) + tie(distance))
    assert figures["lu_b_max_distance_um"] == pytest.approx(distance, abs=0.02)
    assert figures["lu_b_violations"] == violations


def test_tie_at_12_um_gives_12(tmp_path):
    figures = measure(tmp_path, n_plus(0) + tie(12))
    assert figures["lu_b_max_distance_um"] == pytest.approx(12.0, abs=0.02)
    assert figures["lu_b_n_plus_areas"] == 1
    assert figures["lu_b_ties"] == 1


def test_diagonal_distance_is_euclidean(tmp_path):
    # farthest corner (0, 0) to the tie corner (9, 12) is 15 um
    figures = measure(tmp_path, n_plus(0) + tie(9, 12))
    assert figures["lu_b_max_distance_um"] == pytest.approx(15.0, abs=0.02)


@pytest.mark.parametrize("order", [(8, 15), (15, 8)])
def test_worst_of_two_areas_in_both_orders(tmp_path, order):
    shapes = []
    for row, gap in enumerate(order):
        shapes += n_plus(0, 100 * row) + tie(gap, 100 * row)
    figures = measure(tmp_path, shapes)
    assert figures["lu_b_max_distance_um"] == pytest.approx(15.0, abs=0.02)
    assert figures["lu_b_violations"] == 0


@pytest.mark.parametrize("order", [(5, 25), (25, 5)])
def test_only_the_far_area_is_a_violation(tmp_path, order):
    shapes = []
    for row, gap in enumerate(order):
        shapes += n_plus(0, 100 * row) + tie(gap, 100 * row)
    figures = measure(tmp_path, shapes)
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_max_distance_um"] == pytest.approx(25.0, abs=0.02)


def test_nearest_of_two_ties_counts(tmp_path):
    figures = measure(tmp_path, tie(-30) + n_plus(0) + tie(6))
    assert figures["lu_b_max_distance_um"] == pytest.approx(6.0, abs=0.02)


def test_tie_ring_with_pSD_on_the_ring_only(tmp_path):
    ring = [(0, 0, 40, 2), (0, 38, 40, 40), (0, 0, 2, 40), (38, 0, 40, 40)]
    shapes = [(ACTIV, box) for box in ring] + [(PSD, box) for box in ring] + [(ACTIV, (17, 17, 23, 23))]
    figures = measure(tmp_path, shapes)
    assert figures["lu_b_max_distance_um"] == pytest.approx(18.0, abs=0.02)


def test_tie_in_a_subcell_is_flattened(tmp_path):
    figures = measure(tmp_path, n_plus(90, 100), child=tie(0))
    assert figures["lu_b_ties"] == 1
    assert figures["lu_b_max_distance_um"] == pytest.approx(10.0, abs=0.02)


def test_no_tie_fails_every_area_with_a_finite_figure(tmp_path):
    figures = measure(tmp_path, n_plus(0) + n_plus(0, 50))
    assert figures["lu_b_ties"] == 0
    assert figures["lu_b_violations"] == 2
    # search limit: the layout diagonal plus 20 um
    assert figures["lu_b_max_distance_um"] == pytest.approx(math.hypot(1, 51) + 20, abs=0.02)


def test_p_plus_in_nwell_is_no_tie(tmp_path):
    well_tap = tie(5) + [(NWELL, (4, -1, 7, 2))]
    figures = measure(tmp_path, n_plus(0) + well_tap + tie(17))
    assert figures["lu_b_max_distance_um"] == pytest.approx(17.0, abs=0.02)


def test_p_plus_under_pwell_block_is_no_tie(tmp_path):
    blocked = tie(5) + [(PWELL_BLOCK, (4, -1, 7, 2))]
    figures = measure(tmp_path, n_plus(0) + blocked + tie(17))
    assert figures["lu_b_max_distance_um"] == pytest.approx(17.0, abs=0.02)


def test_activ_in_nwell_and_under_nsd_block_is_not_n_plus(tmp_path):
    shapes = n_plus(0) + [(NWELL, (-1, -1, 2, 2))] + n_plus(40) + [(NSD_BLOCK, (39, -1, 42, 2))] + tie(80)
    figures = measure(tmp_path, shapes)
    assert figures["lu_b_n_plus_areas"] == 0
    assert figures["lu_b_violations"] == 0
    assert "lu_b_max_distance_um" not in figures


@pytest.mark.parametrize("length, distance, violations", [(38.0, 19.64, 0), (40.0, 20.64, 1)])
def test_channel_of_a_long_gate_is_n_plus(tmp_path, length, distance, violations):
    # ties 0.3 um beyond each end of the activ; the middle of the channel sets the distance
    shapes = [(ACTIV, (0, 0, length + 0.68, 0.4)), (GATPOLY, (0.34, -0.18, length + 0.34, 0.58))]
    shapes += tie(-1.3) + tie(length + 0.98)
    figures = measure(tmp_path, shapes)
    assert figures["lu_b_n_plus_areas"] == 1
    assert figures["lu_b_max_distance_um"] == pytest.approx(distance, abs=0.02)
    assert figures["lu_b_violations"] == violations


# wide-line spacing

def line(metal, y, width, length=1.2, x=0.0):
    return (METALS[metal], (x, y, x + length, y + width))


def measure_metal(tmp_path, lines):
    # a tied N+ area far off, because a layout without Activ is refused
    return measure(tmp_path, lines + n_plus(-100) + tie(-95))


@pytest.mark.parametrize("space, violations", [(0.22, 0), (0.21, 1)])
def test_metal1_beside_a_wide_line(tmp_path, space, violations):
    figures = measure_metal(tmp_path, [line("m1", 0, 0.31), line("m1", 0.31 + space, 0.2)])
    assert figures["m1_wide_wide_lines"] == 1
    assert figures["m1_wide_violations"] == violations
    assert figures["m1_wide_least_space_um"] == pytest.approx(space, abs=1e-6)
    assert figures["wide_space_violations"] == violations


@pytest.mark.parametrize("metal", ["m2", "m3", "m4", "m5"])
@pytest.mark.parametrize("space, violations", [(0.24, 0), (0.23, 1)])
def test_upper_metals_beside_a_wide_line(tmp_path, metal, space, violations):
    figures = measure_metal(tmp_path, [line(metal, 0, 0.40), line(metal, 0.40 + space, 0.2)])
    assert figures[f"{metal}_wide_wide_lines"] == 1
    assert figures[f"{metal}_wide_violations"] == violations
    assert figures[f"{metal}_wide_least_space_um"] == pytest.approx(space, abs=1e-6)
    assert figures["wide_space_violations"] == violations


def test_narrow_line_is_not_judged(tmp_path):
    figures = measure_metal(tmp_path, [line("m1", 0, 0.29), line("m1", 0.5, 0.2)])
    assert figures["m1_wide_wide_lines"] == 0
    assert figures["m1_wide_violations"] == 0
    assert "m1_wide_least_space_um" not in figures


def test_wide_line_with_no_near_neighbour_has_no_least_space(tmp_path):
    figures = measure_metal(tmp_path, [line("m1", 0, 0.31), line("m1", 1.0, 0.2)])
    assert figures["m1_wide_wide_lines"] == 1
    assert figures["m1_wide_violations"] == 0
    assert "m1_wide_least_space_um" not in figures


def test_metal2_line_of_0_39_is_not_wide(tmp_path):
    figures = measure_metal(tmp_path, [line("m2", 0, 0.39), line("m2", 0.6, 0.2)])
    assert figures["m2_wide_wide_lines"] == 0
    assert figures["m2_wide_violations"] == 0


@pytest.mark.parametrize("length, violations", [(1.0, 0), (1.01, 1)])
def test_parallel_run_must_exceed_1_um(tmp_path, length, violations):
    figures = measure_metal(tmp_path, [line("m1", 0, 0.31, length), line("m1", 0.5, 0.2, length)])
    assert figures["m1_wide_violations"] == violations


@pytest.mark.parametrize("order", [(0.25, 0.23), (0.23, 0.25)])
def test_least_space_in_both_orders(tmp_path, order):
    above, below = order
    shapes = [line("m1", 0, 0.31), line("m1", 0.31 + above, 0.2), line("m1", -below - 0.2, 0.2)]
    figures = measure_metal(tmp_path, shapes)
    assert figures["m1_wide_least_space_um"] == pytest.approx(0.23, abs=1e-6)
    assert figures["m1_wide_violations"] == 0


def test_two_wide_lines_count_one_space(tmp_path):
    figures = measure_metal(tmp_path, [line("m2", 0, 0.5), line("m2", 0.73, 0.5)])
    assert figures["m2_wide_wide_lines"] == 2
    assert figures["m2_wide_violations"] == 1
    assert figures["m2_wide_least_space_um"] == pytest.approx(0.23, abs=1e-6)


def test_stubs_off_a_wide_spine_are_not_beside_it(tmp_path):
    spine = (METALS["m1"], (0, 0, 0.31, 3))
    stubs = [line("m1", 0, 0.2, 2.7, 0.31), line("m1", 0.4, 0.2, 2.7, 0.31)]
    figures = measure_metal(tmp_path, [spine] + stubs)
    assert figures["m1_wide_violations"] == 0


@pytest.mark.parametrize("space, violations", [(0.6, 0), (0.59, 1)])
def test_huge_line_rule(tmp_path, space, violations):
    figures = measure_metal(tmp_path, [line("m3", 0, 10.1, 10.5), line("m3", 10.1 + space, 0.5, 10.5)])
    assert figures["m3_huge_wide_lines"] == 1
    assert figures["m3_huge_violations"] == violations
    assert figures["m3_huge_least_space_um"] == pytest.approx(space, abs=1e-6)
    assert figures["m3_wide_violations"] == 0


@pytest.mark.parametrize("run, violations", [(9.9, 0), (10.1, 1)])
def test_huge_rule_needs_a_run_above_10_um(tmp_path, run, violations):
    figures = measure_metal(tmp_path, [line("m1", 0, 10.1, 20), line("m1", 10.6, 0.5, run)])
    assert figures["m1_huge_wide_lines"] == 1
    assert figures["m1_huge_violations"] == violations


def test_huge_rule_needs_a_line_wider_than_10_um(tmp_path):
    # 10.1 by 9.9 is a 9.9 um wide line
    figures = measure_metal(tmp_path, [line("m1", 0, 10.1, 9.9), line("m1", 10.5, 0.5, 9.9)])
    assert figures["m1_huge_wide_lines"] == 0
    assert figures["m1_huge_violations"] == 0


@pytest.mark.parametrize("space, violations", [(5.0, 0), (4.9, 1)])
def test_topmetal2_wide_line(tmp_path, space, violations):
    figures = measure_metal(tmp_path, [line("tm2", 0, 5.1, 52), line("tm2", 5.1 + space, 2, 52)])
    assert figures["tm2_wide_wide_lines"] == 1
    assert figures["tm2_wide_violations"] == violations
    assert figures["tm2_wide_least_space_um"] == pytest.approx(space, abs=1e-6)


def test_violations_add_up(tmp_path):
    shapes = [line("m1", 0, 0.31), line("m1", 0.52, 0.2), line("m2", 0, 0.4), line("m2", 0.63, 0.2)]
    figures = measure_metal(tmp_path, shapes)
    assert figures["m1_wide_violations"] == 1
    assert figures["m2_wide_violations"] == 1
    assert figures["wide_space_violations"] == 2


# command line and refused inputs

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "damtrim.layout_rules", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_prints_name_equals_number(tmp_path):
    result = run(write(tmp_path / "ok.gds", n_plus(0) + tie(12) + [line("m1", 5, 0.31), line("m1", 5.53, 0.2)]))
    assert result.returncode == 0, result.stderr
    figures = dict(row.split(" = ") for row in result.stdout.splitlines())
    assert float(figures["lu_b_max_distance_um"]) == pytest.approx(12.0, abs=0.02)
    assert int(figures["m1_wide_violations"]) == 0
    assert float(figures["m1_wide_least_space_um"]) == pytest.approx(0.22)


def garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    return path


def empty(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    return path


def no_activ(tmp_path):
    return write(tmp_path / "metal.gds", [line("m1", 0, 0.31)])


def two_tops(tmp_path):
    layout = db.Layout()
    for name in ("A", "B"):
        layout.create_cell(name).shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    return path


def truncated(tmp_path):
    whole = write(tmp_path / "whole.gds", n_plus(0) + tie(5))
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole.read_bytes()[:100])
    return path


@pytest.mark.parametrize("make", [lambda tmp: tmp / "missing.gds", garbled, empty, no_activ, two_tops, truncated],
                         ids=["missing", "garbled", "empty", "no_activ", "two_tops", "truncated"])
def test_bad_input_is_refused(tmp_path, make):
    path = make(tmp_path)
    with pytest.raises(LayoutError):
        layout_rules.measure(path)
    result = run(path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def test_command_needs_one_argument():
    assert run().returncode != 0


@pytest.mark.parametrize("shapes, status", [(n_plus(0) + tie(12), 0), (n_plus(0) + tie(25), 1)], ids=["clean", "far_tie"])
def test_check_fails_only_a_layout_that_breaks_a_rule(tmp_path, shapes, status):
    path = write(tmp_path / "case.gds", shapes)
    assert run(path).returncode == 0
    result = run("--check", path)
    assert result.returncode == status
    assert "lu_b_max_distance_um" in result.stdout


def test_check_fails_on_a_wide_line_too_close(tmp_path):
    path = write(tmp_path / "case.gds", n_plus(0) + tie(5) + [line("m1", 5, 0.31), line("m1", 5.52, 0.2)])
    assert run("--check", path).returncode == 1
