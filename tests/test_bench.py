import math

import pytest

from measure import MeasurementError
from measure.bench import format_figures
from wrdata import write_table

SCRIPTS = ["post_gmt.py", "post_gain.py", "post_loop_gain10.py", "post_loop_buffer.py", "post_testpin.py",
           "post_idd.py", "post_transient.py", "post_offset.py", "post_cmrr.py", "post_mc.py", "post_noise.py"]


def test_format():
    assert format_figures({"pm_deg": 61.25, "idd_ua": 4.5e-7, "pass": 1.0}) == \
        "pm_deg = 61.25\nidd_ua = 4.5e-07\npass = 1"


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_non_finite_figure_fails(value):
    with pytest.raises(MeasurementError, match="not a finite number"):
        format_figures({"pm_deg": value})


def test_bad_name_fails():
    with pytest.raises(MeasurementError, match="bad figure name"):
        format_figures({"pm deg": 1.0})


@pytest.mark.parametrize("script", SCRIPTS)
def test_empty_run_folder_fails(run_post, script):
    code, _, error = run_post(script)
    assert code != 0
    assert "file not found" in error


def test_bad_supply_fails(tmp_path, run_post):
    write_table(tmp_path / "gmt.dat", {"vcm": [0.05, 1.0, 2.0], "gmt": [1e-4] * 3, "ibn": [1e-5] * 3,
                                       "ibp": [1e-5] * 3})
    code, _, error = run_post("post_gmt.py", vdd="abc")
    assert code != 0 and "SIGNOFF_VDD" in error
