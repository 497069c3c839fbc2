import numpy as np

from measure import MeasurementError
from measure.common import real_array, same_length
from measure.spicedata import real_column

NOMINAL_GAIN = 10.0
# a pair counts as off once its share of GmT is below this
OFF_SHARE = 0.01
MIN_POINTS = 3
# wrdata keeps nine digits, so vos resolves to about 1 nV and slopes to about 1e-9
MIN_SLOPE = 1e-9


def input_offset(out, ref):
    out = real_array("out", out)
    ref = real_array("ref", ref)
    same_length(out=out, ref=ref)
    return (out - ref) / NOMINAL_GAIN


def _run(vcm, inside, name):
    # the points of a region must follow one another on the sweep's own grid
    indices = np.flatnonzero(inside)
    if indices.size < MIN_POINTS:
        raise MeasurementError(f"{name} region holds {indices.size} points, at least {MIN_POINTS} needed")
    if np.any(np.diff(indices) != 1):
        raise MeasurementError(f"{name} region is not one run of sweep points")
    return indices[0], indices[-1]


def single_pair_regions(vcm, share_vcm, gmn, gmp):
    # share_vcm holds only the points that got an AC point; a region must end on one that did not qualify
    vcm = real_array("vcm", vcm)
    share_vcm = real_array("share vcm", share_vcm)
    gmn = real_array("gmn", gmn)
    gmp = real_array("gmp", gmp)
    same_length(share_vcm=share_vcm, gmn=gmn, gmp=gmp)
    if np.any(np.diff(vcm) <= 0):
        raise MeasurementError("vcm does not rise through the sweep")
    position = np.searchsorted(vcm, share_vcm)
    position = np.minimum(position, len(vcm) - 1)
    if np.any(np.abs(vcm[position] - share_vcm) > 1e-6):
        raise MeasurementError("an AC point lies off the dc sweep's grid")
    total = gmn + gmp
    if np.any(total <= 0):
        raise MeasurementError("GmT is not positive at every AC point")
    measured = np.zeros(len(vcm), dtype=bool)
    measured[position] = True
    share_n = np.ones(len(vcm))
    share_p = np.ones(len(vcm))
    share_n[position] = np.abs(gmn) / total
    share_p[position] = np.abs(gmp) / total

    regions = []
    for name, inside, side in (("n-only", share_p < OFF_SHARE, -1), ("p-only", share_n < OFF_SHARE, 1)):
        first, last = _run(vcm, inside, name)
        edge = first - 1 if side < 0 else last + 1
        if 0 <= edge < len(vcm) and not measured[edge]:
            raise MeasurementError(f"the AC points end inside the {name} region")
        regions.append((float(vcm[first]), float(vcm[last])))
    if regions[1][1] >= regions[0][0]:
        raise MeasurementError("the p-only region does not lie below the n-only region")
    return tuple(regions)


def _region(vcm, vos, interval, name):
    low, high = interval
    inside = (vcm >= low) & (vcm <= high)
    if np.count_nonzero(inside) < MIN_POINTS:
        raise MeasurementError(f"{name} region {low:g} .. {high:g} V holds {np.count_nonzero(inside)} points, "
                               f"at least {MIN_POINTS} needed")
    return vcm[inside], vos[inside]


def _inputs(vcm, vos):
    vcm = real_array("vcm", vcm)
    vos = real_array("vos", vos)
    same_length(vcm=vcm, vos=vos)
    return vcm, vos


def offset_shift_mv(vcm, vos, n_interval, p_interval):
    vcm, vos = _inputs(vcm, vos)
    _, n_offsets = _region(vcm, vos, n_interval, "n-only")
    _, p_offsets = _region(vcm, vos, p_interval, "p-only")
    return float(np.max(np.abs(n_offsets[:, None] - p_offsets[None, :])) * 1e3)


def cmrr_db(vcm, vos, interval, name="region"):
    vcm, vos = _inputs(vcm, vos)
    levels, offsets = _region(vcm, vos, interval, name)
    if np.ptp(levels) == 0:
        raise MeasurementError(f"{name} region has a single vcm value")
    slope = np.polyfit(levels, offsets, 1)[0]
    if abs(slope) < MIN_SLOPE:
        raise MeasurementError(f"{name} offset slope {slope:.2g} is below the resolution of the data")
    return float(20 * np.log10(1 / abs(slope)))


def offset_levels_mv(vcm, vos, ref, n_interval, p_interval):
    # mid-rail is the point nearest REF, each region is read as its mean offset
    vcm, vos = _inputs(vcm, vos)
    middle = int(np.argmin(np.abs(vcm - np.mean(real_array("ref", ref)))))
    _, n_offsets = _region(vcm, vos, n_interval, "n-only")
    _, p_offsets = _region(vcm, vos, p_interval, "p-only")
    return {"vos_mid_mv": float(vos[middle] * 1e3), "vos_n_mv": float(np.mean(n_offsets) * 1e3),
            "vos_p_mv": float(np.mean(p_offsets) * 1e3)}


def shift_figures(vcm, out, ref, share_vcm, gmn, gmp):
    vos = input_offset(out, ref)
    n_interval, p_interval = single_pair_regions(vcm, share_vcm, gmn, gmp)
    return {"shift_mv": offset_shift_mv(vcm, vos, n_interval, p_interval)}


def cmrr_figures(vcm, out, ref, share_vcm, gmn, gmp):
    vos = input_offset(out, ref)
    n_interval, p_interval = single_pair_regions(vcm, share_vcm, gmn, gmp)
    n_db = cmrr_db(vcm, vos, n_interval, "n-only")
    p_db = cmrr_db(vcm, vos, p_interval, "p-only")
    figures = {"cmrr_db": min(n_db, p_db), "cmrr_n_db": n_db, "cmrr_p_db": p_db}
    figures.update(offset_levels_mv(vcm, vos, ref, n_interval, p_interval))
    return figures


def _columns(table, share):
    return (tuple(real_column(table, name) for name in ("vcm", "out", "ref"))
            + tuple(real_column(share, name) for name in ("vcm", "gmn", "gmp")))


def shift_table_figures(table, share):
    return shift_figures(*_columns(table, share))


def cmrr_table_figures(table, share):
    return cmrr_figures(*_columns(table, share))
