import pytest

from damtrim import datasheet
from damtrim.measure import MeasureError
from damtrim.bench import ROOT

CASE = ROOT / "tests" / "cases" / "datasheet"


def fill(text):
    return datasheet.fill(text, CASE)


def test_figures_of_a_corner_and_over_corners():
    assert fill("{{ci ol dc_gain_db tt}} dB") == "79.9 dB"
    assert fill("{{ci ol dc_gain_db min}} to {{ci ol dc_gain_db max .1f}}") == "75.6 to 81.5"
    assert fill("{{ci ol ugf_mhz max}}") == "7.83"


def test_statistics_over_samples_in_both_orders():
    # the worst rejection is the least, and sample 10 sorts after sample 2
    assert fill("{{ds cmrr cmrr_1k_db min}} {{ds cmrr cmrr_1k_db max}} {{ds cmrr cmrr_1k_db median}}") == "48.1 98.2 61.6"
    assert fill("{{ds cmrr cmrr_1k_db tt_sample_10}}") == "98.2"


def test_the_same_bench_on_the_schematics():
    assert fill("{{sch cmrr cmrr_1k_db min}} {{sch cmrr cmrr_1k_db max}}") == "52.2 70.5"
    assert fill("{{ds cmrr cmrr_1k_db min}}") == "48.1"


def test_table_of_every_run():
    lines = fill("{{table ds cmrr cmrr_1k_db}}").splitlines()
    assert lines[0] == "| run | cmrr_1k_db |"
    assert [line.split("|")[1].strip() for line in lines[2:]] == ["tt sample 1", "tt sample 2", "tt sample 10"]


def test_a_file_of_figures():
    assert fill("{{file build/datasheet/budget.txt share_m3_m4_pct value}} %") == "44.6 %"


@pytest.mark.parametrize("text", ["{{ci ol dc_gain_db ss}}", "{{ci ol noise_nv tt}}", "{{ci step2 settle_ns tt}}",
                                  "{{xx ol dc_gain_db tt}}", "{{ds garbled cmrr_1k_db tt}}", "{{ci ol dc_gain_db}}",
                                  "{{file build/datasheet/none.txt x value}}", "{{table ds cmrr cmrr_1k_db,other}}"])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(MeasureError):
        fill(text)


def test_a_report_figure():
    assert fill("{{report damtrim_ota ota.area_um2 value .0f}} um2") == "14413 um2"
    with pytest.raises(MeasureError):
        fill("{{report damtrim ota.area_um2 value}}")


def test_statistics_over_the_runs_of_one_corner():
    # the least of each corner comes from sample 1 for one code and sample 2 for the other
    assert fill("{{ci psrr psrr_1k_m31_db min:tt}} {{ci psrr psrr_1k_p31_db min:tt}}") == "68.9 66.9"
    assert fill("{{ci psrr psrr_1k_m31_db min:slow_cold}} {{ci psrr psrr_1k_p31_db min:slow_cold}}") == "58.4 61"
    assert fill("{{ci psrr psrr_1k_code0_db min:fast_hot .1f}}") == "140.2"
    assert fill("{{ci psrr psrr_1k_code0_db max:tt .1f}} {{ci psrr psrr_1k_code0_db min .1f}}") == "131.7 101.5"


@pytest.mark.parametrize("text", ["{{ci psrr psrr_1k_db min:ss}}", "{{ci psrr psrr_1m_db min:tt}}", "{{ci psrr psrr_1k_db lowest:tt}}",
                                  "{{ci psrr psrr_1k_db sigma:fast_hot}}"])
def test_a_corner_without_runs_or_figures_fails(text):
    with pytest.raises(MeasureError):
        fill(text)
