import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import MeasurementError
from measure import gmt
from wrdata import write_table

VDD = 3.3
IB = 10e-6
VCM = 0.05 + 0.025 * np.arange(129)


def tails(vcm, centre=1.51, n_slope=2.5, p_slope=4.0, n_top=4.0, p_top=3.8):
    ibn = IB * np.clip(1 + n_slope * (vcm - centre), 0, n_top)
    ibp = IB * np.clip(1 - p_slope * (vcm - centre), 0, p_top)
    return ibn, ibp


def flat_gmt(high_index, low_index):
    vcm = np.concatenate(([0.0], VCM, [VDD]))
    values = np.full(len(vcm), 100e-6)
    values[0], values[-1] = 10e-6, 200e-6
    values[high_index], values[low_index] = 120e-6, 90e-6
    return vcm, values


@pytest.mark.parametrize("high, low", [(20, 90), (90, 20)])
def test_variation_and_range(high, low):
    vcm, values = flat_gmt(high, low)
    mean = (100 * 127 + 120 + 90) / 129
    assert gmt.variation_pct(vcm, values, VDD) == pytest.approx(100 * 30 / mean, rel=1e-12)
    ibn, ibp = tails(vcm)
    figures = gmt.figures(vcm, values, ibn, ibp, VDD)
    assert figures["gmt_min_us"] == pytest.approx(90)
    assert figures["gmt_max_us"] == pytest.approx(120)


def test_descending_sweep_gives_the_same_figures():
    vcm, values = flat_gmt(20, 90)
    ibn, ibp = tails(vcm)
    forward = gmt.figures(vcm, values, ibn, ibp, VDD)
    backward = gmt.figures(vcm[::-1], values[::-1], ibn[::-1], ibp[::-1], VDD)
    assert forward == pytest.approx(backward)


def test_end_point_within_one_millivolt_counts():
    vcm = VCM.copy()
    vcm[0] = 0.0495
    values = np.full(len(vcm), 100e-6)
    values[0] = 150e-6
    assert gmt.variation_pct(vcm, values, VDD) > 40
    vcm[0] = 0.0485
    assert gmt.variation_pct(vcm, values, VDD) == 0


def test_crossing_overlap_and_rail_ratios():
    ibn, ibp = tails(VCM)
    crossing, ib_mid, _ = gmt.tail_crossing(VCM, ibn, ibp, VDD)
    assert crossing == pytest.approx(1.51, abs=1e-12)
    assert ib_mid == pytest.approx(IB, rel=1e-12)
    assert gmt.overlap_v(VCM, ibn, ibp, VDD) == pytest.approx(0.5 / 2.5 + 0.5 / 4.0, abs=1e-12)
    assert gmt.rail_ratios(VCM, ibn, ibp, VDD) == pytest.approx((4.0, 3.8))


def test_rail_ratios_follow_their_own_pair():
    ibn, ibp = tails(VCM, n_top=3.8, p_top=4.0)
    assert gmt.rail_ratios(VCM, ibn, ibp, VDD) == pytest.approx((3.8, 4.0))


def test_overlap_edge_inside_the_crossing_segment():
    vcm = np.array([0.05, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.25])
    ibn = IB * np.array([0, 0, 0.2, 2.0, 4, 4, 4, 4])
    ibp = IB * np.array([4, 4, 2.0, 0.2, 0, 0, 0, 0])
    # crossing at 1.25 V with 1.1 IB, half level 0.55 IB on straight segments
    assert gmt.tail_crossing(vcm, ibn, ibp, VDD)[:2] == pytest.approx((1.25, 1.1 * IB))
    low = 1.0 + (0.55 - 0.2) / 1.8 * 0.5
    high = 1.5 - (0.55 - 0.2) / 1.8 * 0.5
    assert gmt.overlap_v(vcm, ibn, ibp, VDD) == pytest.approx(high - low, abs=1e-12)


@pytest.mark.parametrize("vdd, expected", [(3.3, 1.6), (1.0, 0.5)])
def test_crossing_nearest_mid_supply(vdd, expected):
    ibn = IB * np.interp(VCM, [0.05, 0.4, 0.6, 1.5, 1.7, 3.25], [1.2, 1.1, 0.9, 0.9, 1.1, 4.0])
    ibp = np.full(len(VCM), IB)
    assert gmt.tail_crossing(VCM, ibn, ibp, vdd)[0] == pytest.approx(expected, abs=1e-9)


def test_failures():
    ibn, ibp = tails(VCM)
    values = np.full(len(VCM), 100e-6)
    with pytest.raises(MeasurementError, match="at least 10"):
        gmt.variation_pct(VCM[::15], values[::15], VDD)
    with pytest.raises(MeasurementError, match="below VDD"):
        gmt.variation_pct(VCM[:-3], values[:-3], VDD)
    with pytest.raises(MeasurementError, match="above 0.05"):
        gmt.variation_pct(VCM[2:], values[2:], VDD)
    with pytest.raises(MeasurementError, match="never cross"):
        gmt.tail_crossing(VCM, ibn + 50e-6, ibp, VDD)
    with pytest.raises(MeasurementError, match="above half"):
        gmt.overlap_v(VCM, IB * (1 + 0.01 * (VCM - 1.6)), IB * (1 - 0.01 * (VCM - 1.6)), VDD)
    broken = values.copy()
    broken[40] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        gmt.variation_pct(VCM, broken, VDD)
    with pytest.raises(MeasurementError, match="not positive"):
        gmt.variation_pct(VCM, -values, VDD)
    with pytest.raises(MeasurementError, match="differ in length"):
        gmt.variation_pct(VCM, values[:-1], VDD)


CELLS = Path(__file__).resolve().parent / "cases" / "overdrive_cells.spice"
OVERDRIVE = "vcm x7 x80 x61 x99 x29 x33 x71 x75\n1.64999 0.1877 0.1877 0.1877 0.1877 0.1314 0.1314 0.1312 0.1314\n"


SATURATION = (" v-sweep vcm xm1 xm2 xm3 xm4 xm7 xm8 xm9 xm10\n"
              "-0.11 0.05 0.159 0.158 0.216 0.156 0.0638 0.222 0.329 0.332\n"
              "-0.0825 0.075 0.159 0.158 -0.021 0.156 0.0639 0.222 0.329 0.332\n")


STEPS = ("vcm", "xm1", "xm2", "xm3", "xm4", "xm7", "xm8", "xm9", "xm10")


def post_inputs(folder, overdrive=OVERDRIVE, saturation=SATURATION):
    vcm, values = flat_gmt(20, 90)
    ibn, ibp = tails(vcm)
    write_table(folder / "gmt.dat", {"vcm": vcm, "gmt": values, "ibn": ibn, "ibp": ibp})
    shutil.copy(CELLS, folder / "cells.spice")
    (folder / "overdrive.dat").write_text(overdrive)
    (folder / "saturation.dat").write_text(saturation)
    (folder / "saturation_steps.txt").write_text("".join(f"{name} 2\n" for name in STEPS))


def test_post_script(tmp_path, run_post):
    post_inputs(tmp_path)
    code, figures, error = run_post("post_gmt.py")
    assert code == 0, error
    assert set(figures) == {"variation_pct", "gmt_min_us", "gmt_max_us", "overlap_v",
                            "ibn_rail_ratio", "ibp_rail_ratio", "min_overdrive_v", "min_saturation_margin_v"}
    assert figures["overlap_v"] == pytest.approx(0.325, abs=1e-5)
    assert figures["ibn_rail_ratio"] == pytest.approx(4.0, abs=1e-5)
    assert figures["min_overdrive_v"] == 0.1312
    assert "x71 of the p pair (gate IP, drain BR), vgt 0.1312 V" in error
    assert figures["min_saturation_margin_v"] == -0.021
    assert "at VCM 0.0750 V: xm3 (top cascode), vds - vdsat -0.0210 V" in error


@pytest.mark.parametrize("saturation, message", [
    (None, "saturation.dat: file not found"),
    (SATURATION.replace(" xm10\n", "\n").replace(" 0.332\n", "\n"), "missing column 'xm10'"),
    (SATURATION.replace("-0.021", "nan"), "non-numeric"),
    (SATURATION.replace(" 0.332\n", "\n", 1), "row has 9 values"),
])
def test_post_script_saturation_input(tmp_path, run_post, saturation, message):
    post_inputs(tmp_path, saturation=saturation or "")
    if saturation is None:
        (tmp_path / "saturation.dat").unlink()
    code, figures, error = run_post("post_gmt.py")
    assert code != 0 and figures is None
    assert message in error


def test_post_script_missing_column(tmp_path, run_post):
    write_table(tmp_path / "gmt.dat", {"vcm": VCM, "gmt": np.full(len(VCM), 1e-4), "ibn": VCM})
    code, _, error = run_post("post_gmt.py")
    assert code != 0
    assert "missing column 'ibp'" in error


@pytest.mark.parametrize("overdrive, message", [
    (None, "overdrive.dat: file not found"),
    (OVERDRIVE.replace(" x75", ""), "row has 9 values"),
    (OVERDRIVE.replace(" x75", "").replace(" 0.1314\n", "\n"), "missing column 'x75'"),
    (OVERDRIVE.replace("0.1312", "-"), "non-numeric"),
])
def test_post_script_overdrive_input(tmp_path, run_post, overdrive, message):
    post_inputs(tmp_path, overdrive or "")
    if overdrive is None:
        (tmp_path / "overdrive.dat").unlink()
    code, figures, error = run_post("post_gmt.py")
    assert code != 0 and figures is None
    assert message in error


def test_post_script_unsaved_margin(tmp_path, run_post):
    post_inputs(tmp_path)
    (tmp_path / "saturation_steps.txt").write_text("vcm 2\n" + "".join(f"{name} 1\n" for name in STEPS[1:]))
    code, figures, error = run_post("post_gmt.py")
    assert code != 0 and figures is None
    assert "vsat of xm1, xm2, xm3, xm4, xm7, xm8, xm9, xm10 was not saved at every step" in error


def test_post_script_needs_the_netlist(tmp_path, run_post):
    post_inputs(tmp_path)
    (tmp_path / "cells.spice").unlink()
    code, _, error = run_post("post_gmt.py")
    assert code != 0
    assert "cells.spice" in error
