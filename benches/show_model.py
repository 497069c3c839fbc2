#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.spicedata import read_table, real_column

folder = Path(sys.argv[1])
runs = sorted(folder.rglob("model_points.dat"))
if not runs:
    sys.exit(f"show_model.py: no model_points.dat under {folder}")
for run in runs:
    table = read_table(run)
    vcm, transistors, model, error = (real_column(table, name) for name in
                                      ("vcm", "gmt_transistors_us", "gmt_model_us", "error_pct"))
    print(f"{run.parent.name}: GmT of the Verilog-A model against the transistors")
    print(f"{'VCM (V)':>9} {'transistors (uS)':>17} {'model (uS)':>11} {'error (%)':>10}")
    for row in zip(vcm, transistors, model, error):
        print(f"{row[0]:9.4f} {row[1]:17.3f} {row[2]:11.3f} {row[3]:10.2f}")
    print(f"largest error {abs(error).max():.2f} % at VCM = {vcm[abs(error).argmax()]:.4f} V")
