#!/usr/bin/env python3
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasurementError, limits
from measure.conditions import label, run_conditions
from measure.gmt import RAIL_MARGIN, gmt_in_window, variation_pct
from measure.spicedata import read_table, real_column

FIGURE = "gmt.variation_pct"


def variation_row(config=limits.CONFIG):
    rows = [row for row in limits.figure_rows(limits.spec_rows(config), FIGURE) if "max" in row]
    if len(rows) != 1:
        raise MeasurementError(f"{config} gives {len(rows)} rows with a max on {FIGURE}, not one")
    return rows[0]


def spread(vcm, gmt, vdd):
    values = gmt_in_window(vcm, gmt, vdd)
    return {"pct": variation_pct(vcm, gmt, vdd), "mean": float(values.mean()),
            "low": float(values.min()), "high": float(values.max())}


def commit(folder):
    # the checkout that ran the bench is named in the post script's command file
    command = folder / "post.log.cmd"
    match = re.match(r"cd (\S+) &&", command.read_text()) if command.is_file() else None
    checkout = Path(match[1]) if match else ROOT
    try:
        found = subprocess.run(["git", "-C", str(checkout), "log", "-1", "--format=%h %ct"],
                               capture_output=True, text=True, check=True, timeout=30).stdout.split()
        changed = subprocess.run(["git", "-C", str(checkout), "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True, timeout=30).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        return "commit unknown"
    if len(found) != 2:
        return "commit unknown"
    if int(found[1]) > (folder / "gmt.dat").stat().st_mtime:
        return "commit unknown (HEAD is newer than the run)"
    return f"commit {found[0]}" + (" with uncommitted changes" if changed else "")


def judged(run, row):
    if not limits.judged_at(row, run["corner"]):
        return f"not judged at {run['corner']}"
    return limits.verdict(row, run["spread"]["pct"])


def draw(runs, row, image):
    limit = row["max"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(10, 8), sharex=True, height_ratios=(3, 2))
    single = len(runs) == 1
    for index, run in enumerate(runs):
        colour = f"C{index}"
        vcm, stats = run["vcm"], run["spread"]
        name = label(run) if single else f"{label(run)}: variation {stats['pct']:.1f} %"
        top.plot(vcm, run["gmt"] * 1e6, color=colour, linewidth=1.8, label=name)
        bottom.plot(vcm, run["ibn"] * 1e6, color=colour, label="n tail" if single else None)
        bottom.plot(vcm, run["ibp"] * 1e6, "--", color=colour, label="p tail" if single else None)
        for axes in (top, bottom):
            axes.axvline(run["vdd"] - RAIL_MARGIN, color="0.3" if single else colour, linestyle=":", linewidth=1.2)
        if single:
            # the band is as tall as the limit allows, centred on the measured extremes
            middle, half = (stats["high"] + stats["low"]) / 2, limit / 200 * stats["mean"]
            top.axhspan((middle - half) * 1e6, (middle + half) * 1e6, color="0.88", zorder=0,
                        label=f"{limit:g} % of the mean GmT, the specification's limit")
            top.axhline(stats["high"] * 1e6, color="0.3", linewidth=0.8)
            top.axhline(stats["low"] * 1e6, color="0.3", linewidth=0.8, label="largest and smallest GmT")
    for axes in (top, bottom):
        axes.axvline(RAIL_MARGIN, color="0.3", linestyle=":", linewidth=1.2)
        axes.grid(True, alpha=0.4)
        axes.tick_params(labelsize=11)
    top.margins(y=0.3)
    edges = [(RAIL_MARGIN, f"{RAIL_MARGIN:g} V", "left")]
    edges += [(vdd - RAIL_MARGIN, f"VDD - {RAIL_MARGIN:g} V", "right") for vdd in sorted({run["vdd"] for run in runs})]
    for place, text, side in edges[:2] if single else edges[:1]:
        top.annotate(text, (place, 1), xycoords=("data", "axes fraction"), xytext=(4 if side == "left" else -4, -14),
                     textcoords="offset points", ha=side, fontsize=10, color="0.3")
    top.set_ylabel("GmT (uS)", fontsize=12)
    top.legend(fontsize=10, loc="upper center")
    bottom.set_ylabel("tail current (uA)", fontsize=12)
    bottom.set_xlabel("op-amp input common mode (V), variation window dotted", fontsize=12)
    if single:
        bottom.legend(fontsize=10, loc="upper center")
    else:
        bottom.set_title("n tail solid, p tail dashed", fontsize=10)
    first = runs[0]
    if single:
        stats = first["spread"]
        title = (f"GmT at {first['process']}, VDD {first['vdd']:g} V, {first['temp']:g} C, rppd {first['res']}, "
                 f"cap_cmim {first['cap']}, {first['commit']}\nGmT variation {stats['pct']:.1f} %, limit "
                 f"{limits.limit_text(row)} ({row['name']}): {judged(first, row)}")
    else:
        title = f"GmT at {len(runs)} conditions, {first['commit']}\nGmT variation limit {limit:g} %"
    figure.suptitle(title, fontsize=13)
    figure.tight_layout()
    image.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(image, dpi=100)
    plt.close(figure)


def load(folder):
    runs = []
    for path in sorted(folder.rglob("gmt.dat")):
        table = read_table(path)
        run = run_conditions(path.parent)
        run.update({name: real_column(table, name) for name in ("vcm", "gmt", "ibn", "ibp")})
        try:
            run["spread"] = spread(run["vcm"], run["gmt"], run["vdd"])
        except MeasurementError as error:
            raise MeasurementError(f"{path}: {error}") from None
        run["commit"] = commit(path.parent)
        runs.append(run)
    if not runs:
        raise MeasurementError(f"no gmt.dat under {folder}")
    return runs


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: plot_gmt.py RUN_FOLDER IMAGE.png")
    folder, image = Path(argv[0]), Path(argv[1])
    try:
        runs = load(folder)
        row = variation_row()
        verdicts = [judged(run, row) for run in runs]
    except (MeasurementError, OSError) as error:
        sys.exit(f"plot_gmt.py: {error}")
    draw(runs, row, image)
    for run, verdict in zip(runs, verdicts):
        print(f"{label(run)}: GmT variation {run['spread']['pct']:.2f} %, limit {limits.limit_text(row)} "
              f"({row['name']}): {verdict}")
    print(f"plot: {image}")
    if "missed" in verdicts and not row.get("stretch"):
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
