import numpy as np
import pytest

from measure import MeasurementError
from measure import offset
from wrdata import write_table

REF = 1.65
VCM = np.round(np.arange(-0.1, 3.4 + 1e-9, 0.05), 6)
GMT = 100e-6
# weak-inversion slope of the fading pair, n Ut
SLOPE_V = 0.04
N_START = 2.3
P_START = 1.0
# exp(-x / n Ut) = 1/99 puts the fading pair at exactly 1 % of GmT
EDGE = SLOPE_V * np.log(99)
N_REGION = (2.5, 3.4)
P_REGION = (-0.1, 0.8)
# the sweep's AC points, as the bench takes them: both ends, past the 1 % edges
MEASURED = (VCM <= 0.9 + 1e-9) | (VCM >= 2.1 - 1e-9)


def pair_gm():
    # the surviving pair holds GmT, the fading one falls off exponentially in weak inversion
    gmn = np.where(VCM >= N_START, GMT, GMT * np.exp(np.minimum(VCM - P_START, 0) / SLOPE_V))
    gmp = np.where(VCM <= P_START, GMT, GMT * np.exp(-np.maximum(VCM - N_START, 0) / SLOPE_V))
    return gmn, gmp


def share_points(measured=MEASURED):
    gmn, gmp = pair_gm()
    return VCM[measured], gmn[measured], gmp[measured]


def offsets(n_level, n_slope, p_level, p_slope):
    # known slopes inside the regions, a steep hand-over outside them that any stray point would show
    inside_n = VCM >= N_REGION[0] - 1e-9
    inside_p = VCM <= P_REGION[1] + 1e-9
    middle = np.interp(VCM, [P_REGION[1], N_REGION[0]],
                       [p_level + p_slope * P_REGION[1], n_level + n_slope * (N_REGION[0] - 3.0)])
    middle += 5e-3 * np.sin(np.pi * (VCM - P_REGION[1]) / (N_REGION[0] - P_REGION[1]))
    return np.where(inside_n, n_level + n_slope * (VCM - 3.0),
                    np.where(inside_p, p_level + p_slope * VCM, middle))


def test_regions_from_the_share_of_gmt():
    assert N_START + EDGE == pytest.approx(2.4838, abs=1e-4)
    n_interval, p_interval = offset.single_pair_regions(VCM, *share_points())
    assert n_interval == pytest.approx(N_REGION)
    assert p_interval == pytest.approx(P_REGION)


def test_weak_inversion_tail_is_left_out():
    # one point below the region the fading p pair still gives 2.3 % of GmT, and its offset is off the line
    gmn, gmp = pair_gm()
    index = int(np.argmin(np.abs(VCM - 2.45)))
    assert gmp[index] / (gmn[index] + gmp[index]) == pytest.approx(0.0230, abs=5e-4)
    vos = offsets(1e-3, 2e-5, -1e-3, -5e-5)
    figures = offset.cmrr_figures(VCM, REF + 10 * vos, np.full(len(VCM), REF), *share_points())
    assert figures["cmrr_n_db"] == pytest.approx(20 * np.log10(1 / 2e-5), abs=1e-6)
    assert figures["cmrr_p_db"] == pytest.approx(20 * np.log10(1 / 5e-5), abs=1e-6)


@pytest.mark.parametrize("n_level, p_level, expected", [
    (1.2e-3, -0.8e-3, 1.32 + 0.88),
    (-2.0e-3, 0.5e-3, 0.51 + 2.15),
])
def test_shift_is_the_largest_absolute_difference(n_level, p_level, expected):
    vos = offsets(n_level, 3e-4, p_level, -1e-4)
    assert offset.offset_shift_mv(VCM, vos, N_REGION, P_REGION) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("n_slope, p_slope, worst", [(3e-4, -1e-4, "n"), (1e-4, 3e-4, "p")])
def test_cmrr_worst_region(n_slope, p_slope, worst):
    vos = offsets(1e-3, n_slope, -1e-3, p_slope)
    figures = offset.cmrr_figures(VCM, REF + 10 * vos, np.full(len(VCM), REF), *share_points())
    assert figures["cmrr_n_db"] == pytest.approx(20 * np.log10(1 / abs(n_slope)), abs=1e-6)
    assert figures["cmrr_p_db"] == pytest.approx(20 * np.log10(1 / abs(p_slope)), abs=1e-6)
    assert figures["cmrr_db"] == pytest.approx(20 * np.log10(1 / 3e-4), abs=1e-6)
    assert figures["cmrr_db"] == figures[f"cmrr_{worst}_db"]


def test_offset_levels():
    vos = offsets(1.2e-3, 2e-4, -0.8e-3, -1e-4)
    levels = offset.offset_levels_mv(VCM, vos, np.full(len(VCM), REF), N_REGION, P_REGION)
    assert levels["vos_n_mv"] == pytest.approx(1.2 + 0.2 * (2.95 - 3.0), abs=1e-9)
    assert levels["vos_p_mv"] == pytest.approx(-0.8 - 0.1 * 0.35, abs=1e-9)
    middle = int(np.argmin(np.abs(VCM - REF)))
    assert levels["vos_mid_mv"] == pytest.approx(vos[middle] * 1e3, abs=1e-12)


def test_failures():
    vos = offsets(1e-3, 1e-4, -1e-3, 1e-4)
    with pytest.raises(MeasurementError, match="holds 2 points"):
        offset.offset_shift_mv(VCM, vos, (3.35, 3.4), P_REGION)
    with pytest.raises(MeasurementError, match="below the resolution"):
        offset.cmrr_db(VCM, np.full(len(VCM), 1e-3), N_REGION)
    bad = vos.copy()
    bad[3] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        offset.cmrr_db(VCM, bad, N_REGION)

    # AC points that stop before the share reaches 1 %
    with pytest.raises(MeasurementError, match="end inside the n-only region"):
        offset.single_pair_regions(VCM, *share_points(MEASURED & (VCM >= 2.6 - 1e-9) | (VCM <= 0.9)))
    with pytest.raises(MeasurementError, match="end inside the p-only region"):
        offset.single_pair_regions(VCM, *share_points(MEASURED & (VCM <= 0.7 + 1e-9) | (VCM >= 2.1)))
    with pytest.raises(MeasurementError, match="n-only region holds 0 points"):
        offset.single_pair_regions(VCM, *share_points(VCM <= 0.9))

    share_vcm, gmn, gmp = share_points()
    with pytest.raises(MeasurementError, match="off the dc sweep"):
        offset.single_pair_regions(VCM, share_vcm + 0.01, gmn, gmp)
    with pytest.raises(MeasurementError, match="not positive"):
        offset.single_pair_regions(VCM, share_vcm, -gmn, -gmp)
    with pytest.raises(MeasurementError, match="does not lie below"):
        offset.single_pair_regions(VCM, share_vcm, gmp, gmn)
    gapped = gmp.copy()
    gapped[np.argmin(np.abs(share_vcm - 3.0))] = 0.5 * GMT
    with pytest.raises(MeasurementError, match="not one run"):
        offset.single_pair_regions(VCM, share_vcm, gmn, gapped)
    with pytest.raises(MeasurementError, match="does not rise"):
        offset.single_pair_regions(VCM[::-1], share_vcm, gmn, gmp)


def test_post_scripts(tmp_path, run_post):
    vos = offsets(1.2e-3, 3e-4, -0.8e-3, -1e-4)
    share_vcm, gmn, gmp = share_points()
    write_table(tmp_path / "offset.dat", {"vcm": VCM, "out": REF + 10 * vos, "ref": np.full(len(VCM), REF)})
    write_table(tmp_path / "share.dat", {"vcm": share_vcm, "gmn": gmn, "gmp": gmp})
    code, figures, error = run_post("post_offset.py")
    assert code == 0, error
    assert figures == {"shift_mv": pytest.approx(2.2, abs=1e-5)}
    code, figures, error = run_post("post_cmrr.py")
    assert code == 0, error
    assert figures["cmrr_db"] == pytest.approx(70.457575, abs=1e-4)
    assert figures["vos_p_mv"] == pytest.approx(-0.835, abs=1e-5)

    # a missing column or file stops both scripts
    write_table(tmp_path / "share.dat", {"vcm": share_vcm, "gmn": gmn})
    for script in ("post_offset.py", "post_cmrr.py"):
        code, _, error = run_post(script)
        assert code != 0 and "missing column 'gmp'" in error
    (tmp_path / "share.dat").unlink()
    for script in ("post_offset.py", "post_cmrr.py"):
        code, _, error = run_post(script)
        assert code != 0 and "file not found" in error
