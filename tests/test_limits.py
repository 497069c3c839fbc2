import shutil
from pathlib import Path

import pytest

from measure import MeasurementError, limits
from measure.conditions import label, run_conditions

CASES = Path(__file__).resolve().parent / "cases"
RATIO = {"name": "tail_ratio", "figure": "testpin.ratio_n", "min": 3.6, "max": 4.4, "unit": "A/A"}
GATE = {"name": "gate_voltage", "figure": "testpin.max_gate_v", "max": 3.3, "stretch": True, "unit": "V"}


def test_rows_of_the_configuration_and_its_limits_file():
    rows = {row["name"]: row for row in limits.spec_rows()}
    assert (rows["tail_ratio"]["min"], rows["tail_ratio"]["max"]) == (3.6, 4.4)
    assert rows["atest_n_only"]["min"] == 50.4
    assert rows["gmt_variation"]["max"] == 30


def test_rows_missing_or_garbled(tmp_path):
    with pytest.raises(MeasurementError):
        limits.spec_rows(tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text("[[spec]\n")
    with pytest.raises(MeasurementError):
        limits.spec_rows(tmp_path / "bad.toml")
    (tmp_path / "top.toml").write_text('include = "lost.toml"\n')
    with pytest.raises(MeasurementError):
        limits.spec_rows(tmp_path / "top.toml", root=tmp_path)


def test_figure_rows_leave_statistics_out():
    rows = limits.spec_rows()
    assert [row["name"] for row in limits.figure_rows(rows, "testpin.ratio_n")] == ["tail_ratio"]
    assert limits.figure_rows(rows, "mc.pass") == []
    assert limits.figure_rows(rows, "testpin.tail_n_ua") == []
    with pytest.raises(MeasurementError):
        limits.figure_rows([{"name": "loose", "figure": "a.b"}], "a.b")


@pytest.mark.parametrize("value, verdict", [(4.0, "met"), (3.6, "met"), (4.4, "met"), (2.0, "missed"),
                                            (8.0, "missed"), (-4.0, "missed")])
def test_verdict(value, verdict):
    assert limits.verdict(RATIO, value) == verdict


def test_stretch_miss_does_not_bind():
    assert limits.verdict(GATE, 3.6) == "missed"
    assert not limits.binding_miss(GATE, 3.6)
    assert limits.binding_miss(RATIO, 2.0)
    with pytest.raises(MeasurementError):
        limits.verdict(RATIO, float("nan"))


def test_limit_text():
    assert limits.limit_text(RATIO) == "3.6 to 4.4 A/A"
    assert limits.limit_text(GATE) == "at most 3.3 V"
    assert limits.limit_text({"min": 55}) == "at least 55"


def test_judged_at():
    assert limits.judged_at(RATIO, "slow_cold")
    assert not limits.judged_at(dict(RATIO, corners=["typical"]), "slow_cold")


def test_conditions_name_the_process_supply_and_temperature(tmp_path):
    folder = tmp_path / "slow_cold_temp_125.0_vdd_3.3"
    folder.mkdir()
    shutil.copy(CASES / "deck_ss_125.sp", folder / "run.sp")
    run = run_conditions(folder)
    assert run == {"corner": "slow_cold", "process": "ss", "res": "wcs", "cap": "wcs", "vdd": 3.3, "temp": 125.0}
    assert label(run) == "ss, 3.3 V, 125 C"


def test_conditions_of_a_command_bench(tmp_path):
    shutil.copy(CASES / "deck_ss_125.sp", tmp_path / "header.spice")
    assert run_conditions(tmp_path)["vdd"] == 3.3


@pytest.mark.parametrize("old, new", [(".temp 125.0\n", ""), ("vdd=3.3\n", "vdd=abc\n"),
                                      ("cornerRES.lib res_wcs", "cornerRES.lib")])
def test_conditions_garbled(tmp_path, old, new):
    (tmp_path / "run.sp").write_text((CASES / "deck_ss_125.sp").read_text().replace(old, new))
    with pytest.raises(MeasurementError):
        run_conditions(tmp_path)


def test_conditions_without_a_deck(tmp_path):
    with pytest.raises(MeasurementError):
        run_conditions(tmp_path)
