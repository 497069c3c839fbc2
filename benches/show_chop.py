#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure import MeasurementError, chop, limits
from measure.conditions import label, run_conditions
from measure.offset import NOMINAL_GAIN
from measure.spicedata import read_table, real_column

TITLES = {"mid": "mid-rail", "n": "n-only, VDD - 0.3 V", "p": "p-only, 0.3 V"}


def read(folder):
    record = read_table(folder / "chop.dat")
    schedule = read_table(folder / "chop_run.dat")
    figures = chop.table_figures(record, schedule)
    columns = {name: real_column(record, name) for name in ("time", "out", "ref", "ph1")}
    values = {name: float(real_column(schedule, name)[0]) for name in chop.SCHEDULE}
    return figures, columns, values


def lines_for(figures, run, rows):
    lines = [f"chop at {label(run)}, CLK {figures['chop_khz'] * 2:g} kHz, chopping at {figures['chop_khz']:g} kHz, "
             "OUT averaged over one whole chopping period"]
    missed = False
    for region in chop.REGIONS:
        name = f"vos_{region}_uv"
        value = figures[name]
        judging = [entry for entry in limits.figure_rows(rows, f"chop.{name}")
                   if limits.judged_at(entry, run["corner"])]
        if not judging:
            lines.append(f"  {TITLES[region]}: offset {value:.1f} uV, no row at this corner")
        for entry in judging:
            lines.append(f"  {TITLES[region]}: offset {value:.1f} uV, limit {limits.limit_text(entry)} "
                         f"({entry['name']}): {limits.verdict(entry, value)}")
            missed |= limits.binding_miss(entry, value)
        lines.append(f"  {TITLES[region]}: ripple at OUT {figures[f'ripple_{region}_mv']:.1f} mV peak to peak, "
                     "printed, no row")
    for entry in [row for row in limits.figure_rows(rows, "chop.settle_uv") if limits.judged_at(row, run["corner"])]:
        lines.append(f"  window end against the level held before it {figures['settle_uv']:.2f} uV, limit "
                     f"{limits.limit_text(entry)} ({entry['name']}): {limits.verdict(entry, figures['settle_uv'])}")
        missed |= limits.binding_miss(entry, figures["settle_uv"])
    lines.append(f"  straight share {figures['straight_share']:.3f}")
    return lines, missed


def plot(columns, values, figures, title, path):
    time, error = columns["time"], (columns["out"] - columns["ref"]) / NOMINAL_GAIN
    figure, axes = plt.subplots(1, 3, figsize=(11, 3.4), sharey=True)
    starts = [values[f"start{number}"] for number in (1, 2, 3)]
    for axis, region, start in zip(axes, chop.REGIONS, starts):
        inside = (time >= start - values["lead"]) & (time <= start + values["window"])
        axis.plot((time[inside] - start) * 1e6, error[inside] * 1e6, linewidth=0.8)
        axis.axhline(figures[f"vos_{region}_uv"], color="black", linestyle="--", linewidth=0.8,
                     label=f"period average {figures[f'vos_{region}_uv']:.1f} uV")
        axis.set_title(TITLES[region], fontsize=9)
        axis.set_xlabel("time from the window's first CLK edge (us)")
        axis.legend(fontsize=7, loc="lower right")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("(OUT - REF) / 10 (uV)")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: show_chop.py RUN_FOLDER PLOT")
    folder, path = Path(argv[0]), Path(argv[1])
    runs = sorted(folder.rglob("chop.dat"))
    if not runs:
        sys.exit(f"show_chop.py: no chop.dat under {folder}")
    missed = False
    try:
        rows = limits.spec_rows()
        for run_file in runs:
            run = run_conditions(run_file.parent)
            figures, columns, values = read(run_file.parent)
            lines, run_missed = lines_for(figures, run, rows)
            print("\n".join(lines))
            plot(columns, values, figures, f"chop at {label(run)}", path)
            print(f"  plot: {path}")
            missed |= run_missed
    except MeasurementError as error:
        sys.exit(f"show_chop.py: {error}")
    if missed:
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
