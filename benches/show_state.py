#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasurementError, testpin
from measure.spicedata import read_table, real_column

NAMES = {testpin.BOTH: "both-on readout", testpin.N_ONLY: "n-only", testpin.P_ONLY: "p-only"}

# the figures of each state, as the testpin bench prints them, and the other tail
FIGURES = {
    testpin.BOTH: ("atest_both_ua", "tail_both_ua"),
    testpin.N_ONLY: ("atest_n_ua", "ratio_n", "tail_n_ua"),
    testpin.P_ONLY: ("atest_p_ua", "ratio_p", "tail_p_ua"),
}
OTHER_TAIL = {testpin.BOTH: ("p", "itailp"), testpin.N_ONLY: ("p", "itailp"), testpin.P_ONLY: ("n", "itailn")}

folder, state = Path(sys.argv[1]), int(sys.argv[2])
if state not in NAMES:
    sys.exit(f"show_state.py: unknown state {state}")
runs = sorted(folder.rglob("testpin.dat"))
if not runs:
    sys.exit(f"show_state.py: no testpin.dat under {folder}")
for run in runs:
    table = read_table(run)
    try:
        figures = testpin.table_figures(table)
        row = testpin.state_rows(real_column(table, "state"))[state]
    except MeasurementError as error:
        sys.exit(f"show_state.py: {run}: {error}")
    side, column = OTHER_TAIL[state]
    # adding 0.0 prints a leakage that rounds to -0.0 as 0.000
    other = round(real_column(table, column)[row] * 1e6, 3) + 0.0
    values = ", ".join(f"{name} = {figures[name]:.4f}" for name in FIGURES[state])
    print(f"{run.parent.name}, {NAMES[state]}: ip = {real_column(table, 'vip')[row]:.4f} V, {values}, "
          f"{side} tail {other:.3f} uA")
