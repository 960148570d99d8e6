import math

import numpy as np
import pytest

from damtrim import offset_bench
from damtrim.measure import MeasureError


def orthogonal(samples, count, seed=3):
    """Centred, orthonormal columns over the samples."""
    matrix = np.random.default_rng(seed).normal(size=(samples, count))
    return np.linalg.qr(matrix - matrix.mean(axis=0))[0]


@pytest.mark.parametrize("order", [1, -1])
def test_known_shares(order):
    # sigma contributions 3, 2 and 1 mV with 1 mV left over: 60, 26.7 and 6.7 % with 6.7 % remainder
    samples = 40
    columns = orthogonal(samples, 4) * math.sqrt(samples - 1)
    thresholds = {"m1_m2": columns[:, 0] * 0.5, "m3_m4": columns[:, 1] * 2.0, "rin1_rin2": columns[:, 2] * 0.1}
    offsets = 1.5 - 6.0 * thresholds["m1_m2"] + 1.0 * thresholds["m3_m4"] + 10.0 * thresholds["rin1_rin2"] + columns[:, 3]
    regressors = dict(list(thresholds.items())[::order])
    result, remainder, r_squared, sigma, resolution = offset_bench.shares(list(offsets), regressors)
    assert list(result) == list(regressors)
    assert result["m1_m2"] == pytest.approx((60.0, 3.0), rel=1e-9)
    assert result["m3_m4"] == pytest.approx((400 / 15, 2.0), rel=1e-9)
    assert result["rin1_rin2"] == pytest.approx((100 / 15, 1.0), rel=1e-9)
    assert remainder == pytest.approx(100 / 15, rel=1e-9)
    assert r_squared == pytest.approx(14 / 15, rel=1e-9)
    assert sigma == pytest.approx(math.sqrt(15), rel=1e-9)
    assert resolution == pytest.approx(math.sqrt(39 / 36 / 39), rel=1e-9)


def test_shares_refuse_bad_input():
    columns = orthogonal(40, 3)
    good = {"a": columns[:, 0], "b": columns[:, 1]}
    offsets = columns[:, 0] + columns[:, 2]
    with pytest.raises(MeasureError, match="samples can't determine"):
        offset_bench.shares(offsets[:5], {name: column[:5] for name, column in good.items()})
    with pytest.raises(MeasureError, match="non-finite"):
        offset_bench.shares(np.where(np.arange(40) == 7, np.nan, offsets), good)
    with pytest.raises(MeasureError, match="sample counts"):
        offset_bench.shares(offsets, {"a": columns[:-1, 0]})
    with pytest.raises(MeasureError, match="not independent"):
        offset_bench.shares(offsets, {"a": columns[:, 0], "b": 2 * columns[:, 0]})
    with pytest.raises(MeasureError, match="no regressors"):
        offset_bench.shares(offsets, {})


def write_samples(folder, rows):
    for index, row in enumerate(rows, 1):
        path = folder / f"tt_sample_{index}"
        path.mkdir()
        if row is not None:
            (path / offset_bench.BUDGET_FILE).write_text(row)


def test_report_over_samples(tmp_path):
    columns = orthogonal(30, 2) * math.sqrt(29)
    rows = [f"offset_untrimmed_mv = {2 * first + second}\ngain = 2\ndvth_m1_m2_mv = {first}\ndr_rf1_rf2_pct = {second}\n"
            for first, second in columns]
    write_samples(tmp_path, rows)
    report = dict(line.split(" = ") for line in offset_bench.budget_report(offset_bench.read_samples(tmp_path)))
    assert float(report["samples"]) == 30
    assert float(report["share_m1_m2_pct"]) == pytest.approx(80, rel=1e-3)
    assert float(report["sigma_rf1_rf2_mv"]) == pytest.approx(1, rel=1e-3)
    assert float(report["remainder_pct"]) == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("bad", [None, "offset_untrimmed_mv = 1\ndvth_m1_m2_mv = oops\n",
                                 "offset_untrimmed_mv = 1\n", "offset_untrimmed_mv = 1\ndvth_m1_m2_mv = nan\n"])
def test_report_refuses_a_bad_sample(tmp_path, bad):
    write_samples(tmp_path, ["offset_untrimmed_mv = 1\ndvth_m1_m2_mv = 0.5\n"] * 3 + [bad])
    with pytest.raises(MeasureError):
        offset_bench.read_samples(tmp_path)


def test_report_needs_samples(tmp_path):
    with pytest.raises(MeasureError, match="no sample folders"):
        offset_bench.read_samples(tmp_path)
    with pytest.raises(MeasureError, match="no offset_untrimmed_mv"):
        offset_bench.budget_report([{"dvth_m1_m2_mv": 1.0}] * 40)
    with pytest.raises(MeasureError, match="no regressors"):
        offset_bench.budget_report([{"offset_untrimmed_mv": 1.0, "gain": 2.0}] * 40)


def test_pairs_of_the_schematic(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((offset_bench.ROOT / "ip/ota.spice").read_text() + (offset_bench.ROOT / "ip/cmfb.spice").read_text())
    pairs = offset_bench.pair_fingers(netlist)
    assert len(pairs) == 12
    assert pairs["m1_m2"] == [["n.xdut.xdrv.xamp.xota.xm1.nsg13_lv_pmos"], ["n.xdut.xdrv.xamp.xota.xm2.nsg13_lv_pmos"]]
    assert pairs["m29_m30"] == [["n.xdut.xdrv.xamp.xcmfb.xm29.nsg13_lv_nmos"], ["n.xdut.xdrv.xamp.xcmfb.xm30.nsg13_lv_nmos"]]


def test_extracted_fingers_by_nets():
    schematic = offset_bench.devices(".subckt ota a b t vss\nxm1 a b t t sg13_lv_pmos w=2u l=1u ng=2\n"
                                     "xm2 c d t t sg13_lv_pmos w=2u l=1u ng=2\n.ends\n", "ota")
    # X1 has drain and source swapped, X3 is a shorted dummy
    netlist = offset_bench.devices(".subckt ota a b t vss\nX0 a b t t sg13_lv_pmos w=1u l=1u\nX1 t b a t sg13_lv_pmos w=1u l=1u\n"
                                   "X2 c d t t sg13_lv_pmos w=1u l=1u\nX3 t t t t sg13_lv_pmos w=1u l=1u\n.ends\n", "ota")
    assert offset_bench.fingers(schematic, netlist, "xm1") == ["X0", "X1"]
    assert offset_bench.fingers(schematic, netlist, "xm2") == ["X2"]
    with pytest.raises(MeasureError, match="no device xm9"):
        offset_bench.fingers(schematic, netlist, "xm9")
    with pytest.raises(MeasureError, match="matches xm2"):
        offset_bench.fingers(schematic, netlist[:2], "xm2")
    with pytest.raises(MeasureError, match="no subcircuit"):
        offset_bench.devices(".subckt cmfb a\n.ends\n", "ota")


def test_usage(monkeypatch):
    assert offset_bench.main([]) == 2
    assert offset_bench.main(["shares"]) == 2
    assert offset_bench.main(["temperature"]) == 2
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert offset_bench.main(["budget"]) == 2
