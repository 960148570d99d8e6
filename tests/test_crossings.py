import pytest

from damtrim import crossings
from damtrim.measure import MeasureError


def test_corners_of_ci_come_first(tmp_path):
    limits, config, extra = tmp_path / "limits.toml", tmp_path / "config.toml", tmp_path / "crossings.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n')
    config.write_text('[[corner]]\nname = "kept"\nprocess = "ff"\n')
    extra.write_text('[[corner]]\nname = "x1"\nprocess = "ss"\n[[corner]]\nname = "x2"\nprocess = "ff"\n')
    assert [corner["name"] for corner in crossings.corners((limits, config, extra))] == ["tt", "kept", "x1", "x2"]


def test_no_crossing_is_refused(tmp_path):
    limits, extra = tmp_path / "limits.toml", tmp_path / "crossings.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n')
    extra.write_text('include = "limits.toml"\n')
    with pytest.raises(MeasureError, match="no crossing"):
        crossings.corners((limits, extra))


def test_wake_runs_only_at_the_lowest_supply():
    conditions = [{"name": "tt", "vdd": 1.2}, {"name": "low1", "vdd": 1.08}, {"name": "high", "vdd": 1.32},
                  {"name": "low2", "vdd": 1.08}]
    assert crossings.bench_corners("pd", conditions) == ["low1", "low2"]
    assert crossings.bench_corners("pd", list(reversed(conditions))) == ["low2", "low1"]
    assert crossings.bench_corners("op", conditions) == ["tt", "low1", "high", "low2"]


def test_table_puts_each_figure_under_its_corner():
    results = {"a": {"values": {"gain_db": "70"}, "missed": [], "failure": ""},
               "b": {"values": {"gain_db": "60", "pm_deg": "50"}, "missed": ["row x, missed"], "failure": ""},
               "c": {"values": {}, "missed": [], "failure": "crashed"}}
    text = crossings.table("ol", results, ["a", "b", "c"])
    assert "| gain_db | 70 | 60 |  |" in text
    assert "| pm_deg |  | 50 |  |" in text
    assert "- b: row x, missed" in text and "- c: no figures (crashed)" in text


def test_netlists_name_the_drawn_cells(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[cell]]\nname = "ota"\nlayout = "build/gds/ota.gds"\n[[cell]]\nname = "bias"\n')
    assert crossings.netlists(config) == "with ota extracted from the layout and the other cells from their schematics"
    config.write_text('include = "limits.toml"\n')
    assert crossings.netlists(config) == "with every cell from its schematic"


class Finished:
    def __init__(self, stdout="", stderr="", returncode=0):
        self.stdout, self.stderr, self.returncode = stdout, stderr, returncode


def test_run_reads_the_figures_and_quotes_a_missed_row(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    folder = tmp_path / "build/signoff/crossings.sim.ol/spec/ol/tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("dc_gain_db = 70.25\nugf_mhz = 7.5\n")
    said = "ol tt: dc_gain_db=70.25\nrow dc_gain, missed on the schematic: 70.25 dB (at least 80) at tt\n"
    monkeypatch.setattr(crossings.subprocess, "run", lambda *args, **kwargs: Finished(said, "", 1))
    result = crossings.run("ol", "tt")
    assert result["values"] == {"dc_gain_db": "70.25", "ugf_mhz": "7.5"}
    assert result["missed"] == ["row dc_gain, missed on the schematic: 70.25 dB (at least 80) at tt"]
    assert result["failure"] == ""


def test_run_without_figures_is_a_failure(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(crossings.subprocess, "run", lambda *args, **kwargs: Finished("", "ngspice: timestep too small\n", 1))
    result = crossings.run("step2", "tt")
    assert result["values"] == {} and result["failure"] == "ngspice: timestep too small"


def test_run_names_a_row_s_own_conditions_by_their_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    bench = tmp_path / "build/signoff/crossings.sim.step2/spec/step2"
    for folder, settle in (("ss_x", 150), ("ss_x_mag_1_sign_0", 160), ("ss_x_mag_1_sign_1", 170)):
        (bench / folder).mkdir(parents=True)
        (bench / folder / "post.log").write_text(f"settle_ns = {settle}\n")
    monkeypatch.setattr(crossings.subprocess, "run", lambda *args, **kwargs: Finished())
    values = crossings.run("step2", "ss_x")["values"]
    assert values == {"settle_ns": "150", "settle_ns (mag_1_sign_0)": "160", "settle_ns (mag_1_sign_1)": "170"}


def test_grid_runs_each_process_and_passives_once_a_point(monkeypatch):
    conditions = [{"name": "tt", "process": "tt"}, {"name": "slow", "process": "ss", "res": "bcs"},
                  {"name": "slow_again", "process": "ss", "res": "bcs"}, {"name": "fast", "process": "ff", "res": "wcs"}]
    calls = []

    def fake(bench, corner, extra, out):
        calls.append((bench, corner, tuple(extra)))
        return {"values": {"kick_drop_mv": "0"}, "missed": [], "failure": ""}

    monkeypatch.setattr(crossings, "run", fake)
    results = crossings.grid_runs(conditions)
    assert len(results) == 3 * 9 and len(calls) == 27
    assert {corner for _, corner, _ in calls} == {"tt", "slow", "fast"}
    assert ("rest", "slow", ("--at", "vdd=1.32", "--at", "temp=-20")) in calls


def test_grid_table_puts_each_figure_under_its_supply_and_temperature():
    results = {(kind, vdd, temp): {"values": {"kick_drop_mv": f"{vdd * 100 + temp:g}"}, "missed": [], "failure": ""}
               for kind in (("ss", "bcs"), ("ff", "wcs")) for vdd in crossings.SUPPLIES for temp in crossings.TEMPERATURES}
    results[(("ff", "wcs"), 1.2, 27)] = {"values": {}, "missed": [], "failure": "crashed"}
    text = crossings.grid_table(results)
    assert "| kick_drop_mv | ss, bcs | 88 | 135 | 208 | 100 | 147 | 220 | 112 | 159 | 232 |" in text
    assert "| kick_drop_mv | ff, wcs | 88 | 135 | 208 | 100 |  | 220 | 112 | 159 | 232 |" in text
    assert "- ff, wcs, 1.2 V, 27 C: no figures (crashed)" in text


def write_samples(tmp_path, corner, drops, rests):
    for k, (drop, rest) in enumerate(zip(drops, rests), 1):
        folder = tmp_path / "build/signoff/crossings.samples.rest/spec/rest" / f"{corner}_sample_{k}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"kick_drop_mv = {drop}\nripple_mv = 1e-07\nza_nb_mv = {rest}\n")


def test_sample_runs_read_every_sample_at_the_rows_corners(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    config = tmp_path / "crossings.toml"
    config.write_text('[[spec]]\nname = "k"\nfigure = "rest.kick_drop_mv"\nmax = 50\nsamples = 3\ncorners = ["a", "b"]\n')
    write_samples(tmp_path, "a", [0.1, 0.3, 0.2], [-20, -24, -18])
    write_samples(tmp_path, "b", [0.2, 0.1, 0.3], [-30, -26, -38])
    seen = []
    monkeypatch.setattr(crossings.subprocess, "run", lambda command, **kwargs: seen.append(command) or Finished())
    figures, missed = crossings.sample_runs(config)
    assert "a,b" in seen[0] and "3" in seen[0]
    text = crossings.samples_table(figures, missed)
    assert "| a | 3 | 0.3 | 1e-07 | -24 |" in text
    assert "| b | 3 | 0.3 | 1e-07 | -38 |" in text


def test_sample_runs_refuse_a_missing_sample_or_row(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    config = tmp_path / "crossings.toml"
    config.write_text('[[spec]]\nname = "k"\nfigure = "rest.kick_drop_mv"\nmax = 50\nsamples = 3\ncorners = ["a"]\n')
    write_samples(tmp_path, "a", [0.1, 0.3], [-20, -24])
    monkeypatch.setattr(crossings.subprocess, "run", lambda command, **kwargs: Finished())
    with pytest.raises(MeasureError, match="2 of 3 samples"):
        crossings.sample_runs(config)
    config.write_text('[[spec]]\nname = "k"\nfigure = "rest.kick_drop_mv"\nmax = 50\n')
    with pytest.raises(MeasureError, match="no row of rest with samples"):
        crossings.sample_runs(config)
