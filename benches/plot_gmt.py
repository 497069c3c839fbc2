#!/usr/bin/env python3
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasurementError
from measure.gmt import RAIL_MARGIN, gmt_in_window, variation_pct
from measure.spicedata import read_table, real_column

CONFIG = ROOT / "signoff" / "span.toml"
SUFFIX = re.compile(r"_(temp|vdd)_[-+0-9.e]+|_sample_\d+")


def variation_limit(config=CONFIG):
    with open(config, "rb") as stream:
        top = tomllib.load(stream)
    rows = list(top.get("spec", []))
    if "include" in top:
        with open(ROOT / top["include"], "rb") as stream:
            rows += tomllib.load(stream).get("spec", [])
    for row in rows:
        if row.get("name") == "gmt_variation" and "max" in row:
            return float(row["max"])
    raise MeasurementError(f"{config} gives no gmt_variation row with a max")


def conditions(folder):
    deck = folder / "run.sp"
    if not deck.is_file():
        raise MeasurementError(f"{deck}: file not found")
    text = deck.read_text()
    supplies = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", text, re.M | re.I)
    temperatures = re.findall(r"^\.temp\s+(\S+)\s*$", text, re.M | re.I)
    process = re.search(r"cornerMOShv\.lib\s+mos_(\w+)", text)
    if not supplies or not temperatures or not process:
        raise MeasurementError(f"{deck}: no .param vdd, .temp or cornerMOShv.lib line")
    try:
        # signoff repeats the supply after the deck's own lines, so the last one holds
        vdd, temp = float(supplies[-1]), float(temperatures[-1])
    except ValueError:
        raise MeasurementError(f"{deck}: supply '{supplies[-1]}' or temperature '{temperatures[-1]}' "
                               "is not a number") from None
    return {"corner": SUFFIX.sub("", folder.name), "process": process[1], "vdd": vdd, "temp": temp}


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


def label(run):
    return f"{run['corner']}, {run['vdd']:g} V, {run['temp']:g} C"


def draw(runs, limit, image):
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
        title = (f"GmT at {first['corner']} ({first['process']}), VDD {first['vdd']:g} V, {first['temp']:g} C, "
                 f"{first['commit']}\nGmT variation {stats['pct']:.1f} % against the limit of {limit:g} %")
    else:
        title = f"GmT at {len(runs)} corners, {first['commit']}\nGmT variation limit {limit:g} %"
    figure.suptitle(title, fontsize=13)
    figure.tight_layout()
    image.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(image, dpi=100)
    plt.close(figure)


def load(folder):
    runs = []
    for path in sorted(folder.rglob("gmt.dat")):
        table = read_table(path)
        run = conditions(path.parent)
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
        limit = variation_limit()
    except (MeasurementError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"plot_gmt.py: {error}")
    draw(runs, limit, image)
    for run in runs:
        print(f"{label(run)}: GmT variation {run['spread']['pct']:.2f} % (limit {limit:g} %)")
    print(f"plot: {image}")


if __name__ == "__main__":
    main(sys.argv[1:])
