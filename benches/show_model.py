#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from measure import MeasurementError, limits
from measure.conditions import label, run_conditions
from measure.spicedata import read_table, real_column

FIGURE = "model.gmt_error_pct"


def model_lines(folder, rows):
    table = read_table(folder / "model_points.dat")
    run = run_conditions(folder)
    vcm, transistors, model, error = (real_column(table, name) for name in
                                      ("vcm", "gmt_transistors_us", "gmt_model_us", "error_pct"))
    if not np.all(np.isfinite(error)):
        raise MeasurementError("error_pct holds a value that is not finite")
    lines = [f"model at {label(run)}: GmT of the Verilog-A model against the transistors",
             f"{'VCM (V)':>9} {'transistors (uS)':>17} {'model (uS)':>11} {'error (%)':>10}"]
    for point in zip(vcm, transistors, model, error):
        lines.append(f"{point[0]:9.4f} {point[1]:17.3f} {point[2]:11.3f} {point[3]:10.2f}")
    worst = int(np.argmax(np.abs(error)))
    largest = float(abs(error[worst]))
    text = f"largest error {largest:.2f} % at VCM = {vcm[worst]:.4f} V"
    judging = [row for row in limits.figure_rows(rows, FIGURE) if limits.judged_at(row, run["corner"])]
    if not judging:
        return lines + [f"{text}, no row of the specification at {run['corner']}"], False
    for row in judging:
        lines.append(f"{text}, limit {limits.limit_text(row)} ({row['name']}): {limits.verdict(row, largest)}")
    return lines, any(limits.binding_miss(row, largest) for row in judging)


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: show_model.py RUN_FOLDER")
    runs = sorted(Path(argv[0]).rglob("model_points.dat"))
    if not runs:
        sys.exit(f"show_model.py: no model_points.dat under {argv[0]}")
    missed = False
    try:
        rows = limits.spec_rows()
        for run in runs:
            lines, run_missed = model_lines(run.parent, rows)
            print("\n".join(lines))
            missed |= run_missed
    except MeasurementError as error:
        sys.exit(f"show_model.py: {error}")
    if missed:
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
