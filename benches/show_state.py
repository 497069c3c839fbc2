#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasurementError, limits, testpin
from measure.conditions import label, run_conditions
from measure.spicedata import read_table, real_column

NAMES = {testpin.BOTH: ("both-on readout", "1 1"), testpin.N_ONLY: ("n-only", "0 1"),
         testpin.P_ONLY: ("p-only", "1 0")}

# the figures of each state, as the testpin bench prints them, and the other tail
FIGURES = {
    testpin.BOTH: ("atest_both_ua", "tail_both_ua"),
    testpin.N_ONLY: ("atest_n_ua", "ratio_n", "tail_n_ua"),
    testpin.P_ONLY: ("atest_p_ua", "ratio_p", "tail_p_ua"),
}
UNITS = {"atest": "uA", "ratio": "A/A", "tail": "uA"}
OTHER_TAIL = {testpin.BOTH: ("p", "itailp"), testpin.N_ONLY: ("p", "itailp"), testpin.P_ONLY: ("n", "itailn")}


def state_lines(folder, state, rows):
    table = read_table(folder / "testpin.dat")
    run = run_conditions(folder)
    figures = testpin.table_figures(table)
    row = testpin.state_rows(real_column(table, "state"))[state]
    side, column = OTHER_TAIL[state]
    name, code = NAMES[state]
    lines = [f"testpin at {label(run)}, {name} (TM1 TM0 = {code}), ip = {real_column(table, 'vip')[row]:.4f} V"]
    missed = False
    for figure in FIGURES[state]:
        value, unit = figures[figure], UNITS[figure.split("_")[0]]
        judging = [entry for entry in limits.figure_rows(rows, f"testpin.{figure}")
                   if limits.judged_at(entry, run["corner"])]
        if not judging:
            lines.append(f"  {figure} = {value:.4f} {unit}, no row of the specification")
        for entry in judging:
            verdict = limits.verdict(entry, value)
            stretch = " (stretch)" if entry.get("stretch") else ""
            lines.append(f"  {figure} = {value:.4f} {unit}, limit {limits.limit_text(entry)} "
                         f"({entry['name']}{stretch}): {verdict}")
            missed |= limits.binding_miss(entry, value)
    # adding 0.0 prints a leakage that rounds to -0.0 as 0.000
    other = round(real_column(table, column)[row] * 1e6, 3) + 0.0
    lines.append(f"  {side} tail {other:.3f} uA, no row of the specification")
    return lines, missed


def main(argv):
    if len(argv) != 2 or not argv[1].isdigit():
        sys.exit("usage: show_state.py RUN_FOLDER STATE")
    folder, state = Path(argv[0]), int(argv[1])
    if state not in NAMES:
        sys.exit(f"show_state.py: unknown state {state}")
    runs = sorted(folder.rglob("testpin.dat"))
    if not runs:
        sys.exit(f"show_state.py: no testpin.dat under {folder}")
    try:
        rows = limits.spec_rows()
    except MeasurementError as error:
        sys.exit(f"show_state.py: {error}")
    missed = False
    for run in runs:
        try:
            lines, run_missed = state_lines(run.parent, state, rows)
        except MeasurementError as error:
            sys.exit(f"show_state.py: {run}: {error}")
        print("\n".join(lines))
        missed |= run_missed
    if missed:
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
