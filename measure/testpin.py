import numpy as np

from measure import MeasurementError
from measure.common import real_array, same_length
from measure.spicedata import real_column

BOTH, N_ONLY, P_ONLY = 1, 2, 3
MIN_PIN_CURRENT = 0.1e-6


def state_rows(state):
    state = real_array("state", state)
    codes = np.rint(state)
    if np.any(np.abs(state - codes) > 1e-6):
        raise MeasurementError(f"state codes are not integers: {state.tolist()}")
    rows = {}
    for row, code in enumerate(codes.astype(int)):
        if code not in (BOTH, N_ONLY, P_ONLY):
            raise MeasurementError(f"unknown state code {code}")
        if code in rows:
            raise MeasurementError(f"state {code} appears more than once")
        rows[code] = row
    missing = [code for code in (BOTH, N_ONLY, P_ONLY) if code not in rows]
    if missing:
        raise MeasurementError(f"state rows missing: {missing}")
    return rows


def figures(state, ipin, itailn, itailp, vgsmax):
    ipin = real_array("ipin", ipin)
    itailn = real_array("itailn", itailn)
    itailp = real_array("itailp", itailp)
    vgsmax = real_array("vgsmax", vgsmax)
    same_length(state=state, ipin=ipin, itailn=itailn, itailp=itailp, vgsmax=vgsmax)
    rows = state_rows(state)
    for code, row in rows.items():
        if abs(ipin[row]) < MIN_PIN_CURRENT:
            raise MeasurementError(f"state {code}: pin current {ipin[row]:.3g} A is below 0.1 uA")
    both, n_only, p_only = rows[BOTH], rows[N_ONLY], rows[P_ONLY]
    return {
        "ratio_n": float(abs(ipin[n_only]) / abs(ipin[both])),
        "ratio_p": float(abs(ipin[p_only]) / abs(ipin[both])),
        "ipin_both_ua": float(ipin[both] * 1e6),
        "ipin_n_ua": float(ipin[n_only] * 1e6),
        "ipin_p_ua": float(ipin[p_only] * 1e6),
        "atest_both_ua": float(abs(ipin[both]) * 1e6),
        "atest_n_ua": float(abs(ipin[n_only]) * 1e6),
        "atest_p_ua": float(abs(ipin[p_only]) * 1e6),
        "tail_both_ua": float(itailn[both] * 1e6),
        "tail_n_ua": float(itailn[n_only] * 1e6),
        "tail_p_ua": float(itailp[p_only] * 1e6),
        "max_vgs_v": float(np.max(vgsmax)),
    }


def table_figures(table):
    return figures(*(real_column(table, name) for name in ("state", "ipin", "itailn", "itailp", "vgsmax")))
