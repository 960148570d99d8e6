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
