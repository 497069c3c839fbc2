#!/usr/bin/env python3
import argparse
import csv
import json
import datetime
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasurementError, budget, chop, loop, offset, testpin
from measure.common import level_crossings
from measure.spicedata import complex_column, netlist_lines, read_table, real_column

CONFIG = ROOT / "signoff" / "span.toml"
PENDING = ROOT / "signoff" / "pending"
LAYOUT_FIGURE = ROOT / "doc" / "figures" / "input_stage_layout.png"
TEMPLATE = ROOT / "doc" / "datasheet_template.rst"
FIRST_LINE = (".. Written by make datasheet (doc/datasheet.py) from doc/datasheet_template.rst and the last signoff "
              "run. Edit the template, not this file.")
INSERT = re.compile(r"^\.\. insert (\S+)$", re.M)
GAIN = 10.0
FLOOR_DB = -40
NOT_MEASURED = "not measured in this run"
NOT_PRINTED = "not printed by this run"
DPI = 100

TITLES = {
    "gmt_variation": "GmT variation",
    "mismatch_yield": "mismatch yield",
    "gain_error": "gain error",
    "phase_margin_gain10": "phase margin, gain 10",
    "phase_margin_buffer": "phase margin, test buffer",
    "gbw": "gain-bandwidth",
    "tail_ratio": "test-pin tail ratio",
    "tail_ratio_p": "test-pin tail ratio, p-only",
    "atest_n_only": "ATEST current, n-only",
    "atest_p_only": "ATEST current, p-only",
    "atest_both_on": "ATEST current, both-on readout",
    "gate_voltage": "largest MOS gate voltage",
    "drain_voltage": "largest MOS drain voltage",
    "supply_current": "supply current",
    "offset_shift": "offset shift",
    "cmrr": "CMRR under mismatch",
    "function_typical": "transient error at typical",
    "function": "transient error",
    "startup": "start-up time",
    "model_agreement": "model against transistors",
    "logic_bench": "decoder bench failures",
    "logic_reset": "unknown outputs after reset",
    "logic_slack_slow": "decoder slack, slow",
    "logic_slack_fast": "decoder slack, fast",
    "logic_route": "decoder route violations",
    "tm_levels": "test_mux level mismatches",
    "saturation_margin": "summing-stage saturation margin",
    "offset_spread_mid": "input offset sigma, mid-rail",
    "offset_spread_n": "input offset sigma, n-only",
    "offset_spread_p": "input offset sigma, p-only",
    "offset_budget": "input offset budget, one sigma",
    "phase_margin_buffer_fast_low_supply": "phase margin, test buffer, fast at 2.7 V and -40 C",
    "phase_margin_buffer_crossed_fast_low_supply": "phase margin, test buffer, crossed, fast at 2.7 V and -40 C",
    "phase_margin_gain10_fast_low_supply": "phase margin, gain 10, fast at 2.7 V and -40 C",
}

# command benches carry no netlist of cells in their run folders
COMMAND_MARKS = {"model": "model against extracted core", "offset_budget": "extracted core", "logic_sim": "RTL",
                 "logic_flow": "routed logic"}

STATE_NAMES = {testpin.BOTH: ("1 1", "both-on readout"), testpin.N_ONLY: ("0 1", "n-only"),
               testpin.P_ONLY: ("1 0", "p-only")}
STATE_TAILS = {testpin.BOTH: "itailn", testpin.N_ONLY: "itailn", testpin.P_ONLY: "itailp"}


class DatasheetError(Exception):
    pass


def need(path, hint=""):
    if not Path(path).exists():
        raise DatasheetError(f"{relative(path)} is missing{hint}")
    return Path(path)


def relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not a finite number")
    return value


def corner_label(corner):
    return f"{corner['name']}, {show(corner['vdd'])} V, {show(corner['temp'])} C"


def show(value, digits=4):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.{digits}g}"


# run inputs

def printed(folder, names=None, log_name="post.log"):
    log = need(folder / log_name)
    figures = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if match:
            figures[match[1]] = number(match[2], f"{relative(log)}, {match[1]}")
    for name in names or []:
        if name not in figures:
            raise DatasheetError(f"{relative(log)} does not print {name}")
    return figures


def data(path):
    need(path)
    try:
        return read_table(path)
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None


def read_values(run):
    path = need(run / "spec" / "values.csv")
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
            raise DatasheetError(f"{relative(path)}: header is not row, where, value, unit, netlist")
        for line, entry in enumerate(reader, 2):
            where = f"{relative(path)}:{line}"
            if not entry["row"] or not entry["where"]:
                raise DatasheetError(f"{where}: row or where is empty")
            values.setdefault(entry["row"], []).append((entry["where"], number(entry["value"], where)))
    return values


def read_table_md(run):
    path = need(run / "spec" / "table.md")
    lines = path.read_text().splitlines()
    header = [cell.strip() for cell in lines[0].strip("|").split("|")] if lines else []
    wanted = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    if header != wanted:
        raise DatasheetError(f"{relative(path)}: header is not {' | '.join(wanted)}")
    rows = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip().strip("|"))]
        if len(cells) != len(wanted):
            raise DatasheetError(f"{relative(path)}: cannot read the line '{line}'")
        entry = dict(zip(wanted, cells))
        rows[entry["Row"].replace(r"\|", "|")] = entry
    return rows


def read_config():
    def load(path):
        need(path)
        with open(path, "rb") as stream:
            return tomllib.load(stream)

    top = load(CONFIG)
    limits = load(ROOT / top["include"]) if "include" in top else {}
    rows = limits.get("spec", []) + top.get("spec", [])
    benches = {entry["name"]: entry for entry in limits.get("bench", []) + top.get("bench", [])}
    corners = limits.get("corner", []) + top.get("corner", [])
    if not corners:
        raise DatasheetError(f"{relative(CONFIG)} and its limits give no corner")
    return rows, benches, corners


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {show(row['min'])}")
    if "max" in row:
        parts.append(f"at most {show(row['max'])}")
    return ", ".join(parts)


def run_origin(run):
    # the checkout that ran signoff is named in every post script's command file
    commands = sorted(run.glob("spec/*/*/post.log.cmd"))
    if not commands:
        raise DatasheetError(f"no post.log.cmd under {relative(run)}/spec")
    match = re.match(r"cd (\S+) &&", commands[0].read_text())
    if not match:
        raise DatasheetError(f"{relative(commands[0])}: no 'cd ROOT &&' at its start")
    checkout = Path(match[1])
    finished = datetime.datetime.fromtimestamp(need(run / "report.json").stat().st_mtime, datetime.timezone.utc)
    try:
        commit = subprocess.run(["git", "-C", str(checkout), "log", "-1", "--format=%h %ct"],
                                capture_output=True, text=True, check=True, timeout=30).stdout.split()
    except (OSError, subprocess.SubprocessError):
        commit = []
    if len(commit) != 2:
        text = "at a commit that could not be read"
    elif int(commit[1]) > finished.timestamp():
        text = f"at a commit that could not be read (that checkout's HEAD, {commit[0]}, is newer than the run)"
    else:
        text = f"at commit {commit[0]}"
    if checkout.resolve() != ROOT:
        text += " in another checkout, whose run folders were copied here"
    return {"commit": commit[0] if len(commit) == 2 and int(commit[1]) <= finished.timestamp() else "unknown",
            "date": finished.strftime("%Y-%m-%d %H:%M UTC"), "text": text}


def run_report(run):
    path = need(run / "report.json")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{relative(path)}: {error}") from None


def bench_folders(run, bench):
    folder = run / "spec" / bench
    return sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []


def corner_folder(run, bench, corner):
    return need(run / "spec" / bench / corner, f" (bench {bench} at {corner})")


# netlist of each row

def extracted_cells(run):
    folder = need(run / "netlists")
    return sorted(path.name.removesuffix(".spice") for path in folder.glob("*.spice")
                  if not path.name.endswith(".schematic.spice"))


def schematic_cells(run):
    folder = need(run / "netlists")
    return sorted(path.name.removesuffix(".schematic.spice") for path in folder.glob("*.schematic.spice"))


def spoken_list(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def instantiated_cells(folder):
    # subcircuits reached from the deck's top level, through the levels that signoff inlined
    children, top, current = {}, set(), None
    for path in (need(folder / "run.sp"), need(folder / "cells.spice")):
        for line in netlist_lines(path):
            words = line.lower().split()
            if words[0] == ".subckt":
                current = words[1]
                children.setdefault(current, set())
            elif words[0] == ".ends":
                current = None
            elif words[0].startswith("x"):
                target = [word for word in words[1:] if "=" not in word][-1]
                (children[current] if current else top).add(target)
    reached, waiting = set(), list(top)
    while waiting:
        name = waiting.pop()
        if name not in reached:
            reached.add(name)
            waiting.extend(children.get(name, ()))
    return reached


def netlist_mark(run, bench, extracted):
    folders = bench_folders(run, bench)
    if not folders:
        return "not run"
    if bench in COMMAND_MARKS:
        return COMMAND_MARKS[bench]
    reached = instantiated_cells(folders[0])
    if reached & {cell.lower() for cell in extracted}:
        return "extracted core"
    # a testbench without the input stage holds only some blocks, between devices of its own
    cells = sorted(cell for cell in schematic_cells(run) if cell.lower() in reached)
    if not cells:
        raise DatasheetError(f"bench {bench} instantiates no cell of {relative(CONFIG)}")
    return f"schematic of {spoken_list(cells)}"


# tables

def rst_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + str(cell))
    return "\n".join(lines) + "\n"


def spec_rows(run, config_rows, benches, extracted):
    values = read_values(run)
    table = read_table_md(run)
    rows = []
    for row in config_rows:
        name, about = row["name"], row.get("about", row["name"])
        bench = row["figure"].split(".", 1)[0]
        if bench not in benches and bench not in COMMAND_MARKS:
            raise DatasheetError(f"row {name}: no bench {bench} in {relative(CONFIG)}")
        entry = table.get(about)
        found = values.get(name, [])
        if entry is None or entry["Status"].startswith("not measured"):
            if found:
                raise DatasheetError(f"row {name} has values in values.csv but no status in table.md")
            status = entry["Status"] if entry else "not in the run's table"
            rows.append({"name": name, "row": row, "mark": "not run", "limit": limit_text(row),
                         "status": status, "values": {}})
            continue
        if not found:
            raise DatasheetError(f"row {name}: table.md says '{entry['Status']}' but values.csv has no value")
        at = dict(found)
        if entry["Where"] not in at:
            raise DatasheetError(f"row {name}: the worst place '{entry['Where']}' of table.md is not in values.csv")
        rows.append({"name": name, "row": row, "mark": netlist_mark(run, bench, extracted),
                     "limit": entry["Limit"], "status": entry["Status"], "values": at,
                     "worst": at[entry["Where"]], "where": entry["Where"]})
    return rows


def spec_table(rows, core_row):
    body = []
    for entry in rows + [core_row]:
        row = entry["row"]
        title = entry.get("title", TITLES.get(entry["name"], entry["name"])) + (" (stretch)" if row.get("stretch") else "")
        if "worst" in entry:
            worst, where = show(entry["worst"]), entry["where"]
        else:
            worst, where = NOT_MEASURED, ""
        body.append([title, entry["mark"], entry["limit"], row.get("unit", ""), worst, where, entry["status"]])
    return rst_table(["row", "netlist", "limit", "unit", "worst", "at", "signoff status"], body,
                     [22, 12, 16, 8, 14, 18, 16])


def corner_table(rows, corners):
    names = [corner["name"] for corner in corners]
    body = []
    for entry in rows:
        if entry.get("values") and set(entry["values"]) == set(names):
            body.append([entry.get("title", TITLES.get(entry["name"], entry["name"])), entry["row"].get("unit", "")]
                        + [show(entry["values"][name]) for name in names])
    return rst_table(["row", "unit"] + names, body)


def corners_table(corners):
    body = [[corner["name"], corner["process"], show(corner["vdd"]), show(corner["temp"]),
             corner.get("res", "typical"), corner.get("cap", "typical")] for corner in corners]
    return rst_table(["corner", "MOS", "VDD (V)", "temperature (C)", "rppd", "cap_cmim"], body)


# figures

def footer(figure, origin, source):
    figure.text(0.01, 0.005, f"signoff run {origin['commit']}, {origin['date']}, {source}", fontsize=6,
                color="0.4", va="bottom")


# figures are written only once every input has been read, so a failed run leaves the old set whole
FIGURES = []


def save(figure, name):
    FIGURES.append((figure, ROOT / "doc" / "figures" / name))
    return f"figures/{name}"


def finish(figure, panels, origin, source, name):
    for axes in panels:
        axes.grid(True, alpha=0.4)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    footer(figure, origin, source)
    return save(figure, name)


def gmt_figure(run, corners, origin):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for index, corner in enumerate(corners):
        table = data(corner_folder(run, "gmt", corner["name"]) / "gmt.dat")
        vcm = real_column(table, "vcm")
        colour = f"C{index}"
        top.plot(vcm, real_column(table, "gmt") * 1e6, color=colour, label=corner_label(corner))
        bottom.plot(vcm, real_column(table, "ibn") * 1e6, color=colour)
        bottom.plot(vcm, real_column(table, "ibp") * 1e6, "--", color=colour)
    top.set_ylabel("GmT (uS)")
    top.set_ylim(bottom=0)
    top.legend(fontsize=7, ncol=3, loc="lower center")
    bottom.set_ylabel("n tail, p tail dashed (uA)")
    bottom.set_xlabel("op-amp input common mode (V)")
    return finish(figure, (top, bottom), origin, "spec/gmt/*/gmt.dat", "datasheet_gmt.png")


def model_figure(run, corners, origin):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for index, corner in enumerate(corners):
        table = data(corner_folder(run, "model", corner["name"]) / "model_points.dat")
        vcm = real_column(table, "vcm")
        colour = f"C{index}"
        top.plot(vcm, real_column(table, "gmt_transistors_us"), color=colour, label=corner_label(corner))
        top.plot(vcm, real_column(table, "gmt_model_us"), "--", color=colour)
        bottom.plot(vcm, real_column(table, "error_pct"), color=colour)
    top.set_ylabel("GmT (uS), model dashed")
    top.set_ylim(bottom=0)
    top.legend(fontsize=7, ncol=3, loc="lower center")
    bottom.axhline(10, color="0.3", linewidth=0.8)
    bottom.axhline(-10, color="0.3", linewidth=0.8)
    bottom.set_ylabel("model error (%)")
    bottom.set_xlabel("op-amp input common mode (V)")
    return finish(figure, (top, bottom), origin, "spec/model/*/model_points.dat", "datasheet_model.png")


def worst_sweep(folder, name):
    figures = printed(folder, ["pm_deg", "pm_vcm_v"])
    table = data(folder / f"{name}.dat")
    frequency, vcm = real_column(table, "frequency"), real_column(table, "vcm")
    gain = loop.tian_loop_gain(*(complex_column(table, column) for column in ("v1", "i1", "v2", "i2")))
    found = []
    for sweep in loop.split_sweeps(frequency):
        if abs(vcm[sweep][0] - figures["pm_vcm_v"]) < 1e-6:
            margin, crossing = loop.phase_margin(frequency[sweep], gain[sweep])
            found.append((margin, crossing, sweep))
    if not found:
        raise DatasheetError(f"{relative(folder)}: no sweep at pm_vcm_v = {figures['pm_vcm_v']} V")
    margin, crossing, sweep = min(found, key=lambda item: item[0])
    if abs(margin - figures["pm_deg"]) > 0.01:
        raise DatasheetError(f"{relative(folder)}: the sweep at {figures['pm_vcm_v']} V gives {margin:.3f} deg, "
                             f"post.log prints pm_deg = {figures['pm_deg']}")
    return frequency[sweep], gain[sweep], margin, crossing, figures["pm_vcm_v"]


def named_corner(corners, name):
    found = [corner for corner in corners if corner["name"] == name]
    if not found:
        raise DatasheetError(f"no corner {name} in {relative(CONFIG)}")
    return found[0]


def loop_figure(run, bench, corner, title, origin, corners):
    folder = corner_folder(run, bench, corner)
    frequency, gain, margin, crossing, level = worst_sweep(folder, bench)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    top.semilogx(frequency, 20 * np.log10(np.abs(gain)), color="C0")
    top.axhline(0, color="0.3", linewidth=0.8)
    top.axvline(crossing, color="C3", linewidth=0.8, linestyle=":")
    top.set_ylabel("|T| (dB)")
    top.set_title(f"{title}, {corner_label(named_corner(corners, corner))}, op-amp input common mode "
                  f"{level:.3f} V", fontsize=9)
    bottom.semilogx(frequency, phase, color="C0")
    bottom.axhline(-180, color="0.3", linewidth=0.8)
    bottom.axvline(crossing, color="C3", linewidth=0.8, linestyle=":")
    bottom.annotate(f"phase margin {margin:.1f} deg at {crossing / 1e6:.3g} MHz",
                    (crossing, margin - 180), (0.03, 0.1), textcoords="axes fraction", fontsize=8,
                    arrowprops={"arrowstyle": "->", "color": "C3"})
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axes in (top, bottom):
        axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    footer(figure, origin, f"spec/{bench}/{corner}/{bench}.dat")
    return save(figure, f"datasheet_{bench}.png"), margin, crossing, level


def closed_loop_gain(vout):
    # the run that drives INN alone at 180 degrees gives OUT for INP - INN = 1
    vout = np.asarray(vout, dtype=complex)
    if vout.ndim != 1 or vout.size < 2 or not np.all(np.isfinite(vout)):
        raise DatasheetError("vout is not a finite sweep of two points or more")
    if vout[0].real <= 0:
        raise DatasheetError(f"vout starts at {vout[0]:.3g}, not in phase with INP - INN")
    return vout


def bandwidth(frequency, gain):
    frequency, magnitude = np.asarray(frequency, dtype=float), np.abs(gain)
    falling = [crossing for crossing, index, _ in level_crossings(frequency, magnitude, magnitude[0] / math.sqrt(2))
               if magnitude[index] > magnitude[index + 1]]
    if not falling:
        raise DatasheetError("the closed-loop gain does not fall by 3 dB within the sweep")
    return falling[0]


def sweep_at(folder, name, level):
    table = data(folder / f"{name}.dat")
    frequency, vcm, vout = real_column(table, "frequency"), real_column(table, "vcm"), complex_column(table, "vout")
    sweeps = loop.split_sweeps(frequency)
    nearest = min(sweeps, key=lambda sweep: abs(vcm[sweep][0] - level))
    if abs(vcm[nearest][0] - level) > 0.013:
        raise DatasheetError(f"{relative(folder)}/{name}.dat has no sweep within 13 mV of {level:.3f} V")
    return frequency[nearest], vout[nearest], float(vcm[nearest][0])


def floor_crossing(frequency, decibels, floor=FLOOR_DB):
    # the drawn curve leaves the plot at the first point below the floor after its last point above it
    above = np.flatnonzero(np.asarray(decibels) >= floor)
    if above.size == 0:
        raise DatasheetError(f"the closed-loop gain lies below {floor} dB over the whole sweep")
    return float(frequency[min(above[-1] + 1, len(frequency) - 1)])


def closed_loop_figure(run, corners, origin):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    bandwidths, starts, ends = {}, [], []
    for index, corner in enumerate(corners):
        folder = corner_folder(run, "loop_gain10", corner["name"])
        frequency, vout, level = sweep_at(folder, "loop_gain10", corner["vdd"] / 2)
        try:
            gain = closed_loop_gain(vout)
        except DatasheetError as error:
            raise DatasheetError(f"{relative(folder)}, sweep at {level:.3f} V: {error}") from None
        bandwidths[corner["name"]] = bandwidth(frequency, gain)
        colour = f"C{index}"
        label = f"{corner_label(corner)}, -3 dB at {bandwidths[corner['name']] / 1e3:.0f} kHz"
        decibels = 20 * np.log10(np.abs(gain))
        starts.append(float(frequency[0]))
        ends.append(floor_crossing(frequency, decibels))
        top.semilogx(frequency, decibels, color=colour, label=label)
        # the phase of a gain that has fallen below the plotted range is not drawn
        shown = decibels >= FLOOR_DB
        bottom.semilogx(frequency[shown], np.degrees(np.unwrap(np.angle(gain)))[shown], color=colour)
    top.axhline(20 * math.log10(GAIN), color="0.3", linewidth=0.8)
    top.set_ylim(bottom=FLOOR_DB)
    top.set_xlim(min(starts), max(ends))
    top.set_ylabel("OUT / (INP - INN) (dB)")
    top.set_title("closed-loop gain at input common mode VDD/2, OUT at REF, 20 pF", fontsize=9)
    top.legend(fontsize=7, loc="lower left")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axes in (top, bottom):
        axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    footer(figure, origin, "vout of spec/loop_gain10/*/loop_gain10.dat")
    return save(figure, "datasheet_closed_loop.png"), bandwidths


def step_windows(steps, vdd):
    tstart, tend, vd, vcm = (real_column(steps, name) for name in ("tstart", "tend", "vd", "vcm"))
    order = np.argsort(tstart)
    for first, second in zip(order[:-1], order[1:]):
        if (abs(vcm[first] - vdd / 2) < 1e-3 and abs(vcm[second] - vdd / 2) < 1e-3
                and vd[first] > 0 > vd[second]):
            return tstart[second], tend[second], vd[first] - vd[second]
    raise DatasheetError("steps.dat has no falling sense step at VDD/2")


def step_figure(run, corners, origin):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6))
    typical = corners[0]["name"]
    for index, corner in enumerate(corners):
        folder = corner_folder(run, "transient", corner["name"])
        table = data(folder / "transient.dat")
        time = real_column(table, "time")
        out, ref = real_column(table, "out"), real_column(table, "ref")
        if corner["name"] == typical:
            for name, style in (("vdd", "0.5"), ("ref", "C2"), ("out", "C0")):
                top.plot(time * 1e6, real_column(table, name), color=style, label=name.upper())
        edge, end, swing = step_windows(data(folder / "steps.dat"), corner["vdd"])
        window = (time >= edge - 1e-6) & (time <= min(end, edge + 4e-6))
        bottom.plot((time[window] - edge) * 1e6, out[window] - ref[window], color=f"C{index}",
                    label=corner_label(corner))
    top.set_title(f"power-up and sense steps at {corner_label(corners[0])}", fontsize=9)
    top.set_ylabel("V")
    top.set_xlabel("time (us)")
    top.legend(fontsize=7, ncol=3)
    bottom.set_title(f"OUT - REF for a {swing * 1e3:.0f} mV falling sense step at input common mode VDD/2",
                     fontsize=9)
    bottom.set_ylabel("V")
    bottom.set_xlabel("time from the step (us)")
    bottom.legend(fontsize=7, ncol=3)
    return finish(figure, (top, bottom), origin, "spec/transient/*/transient.dat and steps.dat",
                  "datasheet_step.png")


def testpin_data(run, corners):
    states = {}
    for corner in corners:
        folder = corner_folder(run, "testpin", corner["name"])
        table = data(folder / "testpin.dat")
        try:
            rows = testpin.state_rows(real_column(table, "state"))
        except MeasurementError as error:
            raise DatasheetError(f"{relative(folder)}/testpin.dat: {error}") from None
        for state, index in rows.items():
            states[(state, corner["name"])] = {
                "pin": real_column(table, "ipin")[index], "tail": real_column(table, STATE_TAILS[state])[index],
                "ip": real_column(table, "vip")[index]}
    return states


def testpin_figure(states, corners, origin):
    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    width = 0.8 / len(corners)
    for index, corner in enumerate(corners):
        positions = [number - 0.4 + (index + 0.5) * width for number in range(len(STATE_NAMES))]
        pins = [abs(states[(state, corner["name"])]["pin"]) * 1e6 for state in STATE_NAMES]
        tails = [abs(states[(state, corner["name"])]["tail"]) * 1e6 for state in STATE_NAMES]
        axes.bar(positions, pins, width * 0.9, color=f"C{index}", label=corner_label(corner))
        axes.plot(positions, tails, "k_", markersize=12, markeredgewidth=1.5,
                  label="main tail" if index == len(corners) - 1 else None)
    axes.set_xticks(range(len(STATE_NAMES)), [f"{code} {name}" for code, name in STATE_NAMES.values()])
    axes.set_ylabel("current, magnitude (uA)")
    axes.set_ylim(0, 1.4 * axes.get_ylim()[1])
    axes.legend(fontsize=7, ncol=3, loc="upper center")
    axes.grid(True, axis="y", alpha=0.4)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, origin, "spec/testpin/*/testpin.dat")
    return save(figure, "datasheet_atest.png")


def testpin_table(states, corners):
    body = []
    for state, (code, name) in STATE_NAMES.items():
        body.append([f"{name} ({code})", "ATEST"] + [show(states[(state, corner['name'])]["pin"] * 1e6, 4)
                                                     for corner in corners])
        body.append(["", "main tail"] + [show(states[(state, corner['name'])]["tail"] * 1e6, 4)
                                         for corner in corners])
        body.append(["", "ip (V)"] + [show(states[(state, corner['name'])]["ip"], 4) for corner in corners])
    return rst_table(["state (TM1 TM0)", "uA"] + [corner["name"] for corner in corners], body)


def offset_data(run, samples):
    folders = [folder for folder in bench_folders(run, "cmrr") if re.fullmatch(r"typical_sample_\d+", folder.name)]
    if len(folders) != samples:
        raise DatasheetError(f"{relative(run)}/spec/cmrr holds {len(folders)} typical samples, {samples} expected")
    folders.sort(key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    figures, curves = [], []
    for folder in folders:
        figures.append(printed(folder, ["vos_mid_mv", "vos_n_mv", "vos_p_mv"]))
        table = data(folder / "offset.dat")
        try:
            curves.append((real_column(table, "vcm"),
                           offset.input_offset(real_column(table, "out"), real_column(table, "ref"))))
        except MeasurementError as error:
            raise DatasheetError(f"{relative(folder)}/offset.dat: {error}") from None
    return figures, curves


def offset_figure(figures, curves, origin):
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.6), gridspec_kw={"width_ratios": [3, 2]})
    for vcm, vos in curves:
        left.plot(vcm, vos * 1e3, color="C0", linewidth=0.6, alpha=0.6)
    left.set_xlabel("input common mode (V)")
    left.set_ylabel("input offset (mV)")
    left.set_title(f"{len(curves)} mismatch samples, typical", fontsize=9)
    names = [("vos_mid_mv", "mid-rail"), ("vos_n_mv", "n-only"), ("vos_p_mv", "p-only")]
    for index, (name, label) in enumerate(names):
        values = [entry[name] for entry in figures]
        right.plot(np.full(len(values), index) + np.linspace(-0.15, 0.15, len(values)), values, ".",
                   color=f"C{index + 1}", markersize=4)
    right.set_xticks(range(len(names)), [label for _, label in names])
    right.set_ylabel("input offset (mV)")
    for axes in (left, right):
        axes.grid(True, alpha=0.4)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, origin, "spec/cmrr/typical_sample_*/offset.dat and post.log")
    return save(figure, "datasheet_offset.png")


def largest(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise DatasheetError("no samples to pick the largest offset from")
    return float(values[np.argmax(np.abs(values))])


def offset_table(figures, values):
    body = []
    for name, label, row in (("vos_mid_mv", "mid-rail", "offset_spread_mid"), ("vos_n_mv", "n-only", "offset_spread_n"),
                             ("vos_p_mv", "p-only", "offset_spread_p")):
        samples = np.array([entry[name] for entry in figures])
        sigma = values.get(row)
        body.append([label, show(float(np.mean(samples)), 3), show(sigma[0][1], 3) if sigma else NOT_MEASURED,
                     show(largest(samples), 3)])
    return rst_table(["region", "mean (mV)", "one sigma (mV)", "largest (mV)"], body)


CHOP_REGIONS = (("mid", "mid-rail", "chop_offset_mid"), ("n", "n-only", "chop_offset_n"),
                ("p", "p-only", "chop_offset_p"))


def chop_data(run, samples):
    folders = [folder for folder in bench_folders(run, "chop") if re.fullmatch(r"typical_sample_\d+", folder.name)]
    if len(folders) != samples:
        raise DatasheetError(f"{relative(run)}/spec/chop holds {len(folders)} typical samples, {samples} expected")
    folders.sort(key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    names = [f"vos_{region}_uv" for region, _, _ in CHOP_REGIONS] + ["ripple_mv"]
    return [printed(folder, names) for folder in folders]


def chop_figure(figures, limit, origin):
    figure, axes = plt.subplots(figsize=(5.6, 3.4))
    for index, (region, label, _) in enumerate(CHOP_REGIONS):
        values = [entry[f"vos_{region}_uv"] for entry in figures]
        axes.plot(np.full(len(values), index) + np.linspace(-0.15, 0.15, len(values)), values, ".",
                  color=f"C{index + 1}", markersize=4)
    for bound in (-limit, limit):
        axes.axhline(bound, color="red", linestyle="--", linewidth=0.8)
    axes.set_xticks(range(len(CHOP_REGIONS)), [label for _, label, _ in CHOP_REGIONS])
    axes.set_ylabel("period-averaged input offset (uV)")
    axes.set_title(f"{len(figures)} mismatch samples at typical, CLK 500 kHz, 40 % duty", fontsize=9)
    axes.grid(True, alpha=0.4)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    footer(figure, origin, "spec/chop/typical_sample_*/post.log")
    return save(figure, "datasheet_chop.png")


def chop_table(figures, limit):
    body = []
    for region, label, _ in CHOP_REGIONS:
        samples = np.array([entry[f"vos_{region}_uv"] for entry in figures])
        inside = int(np.sum(np.abs(samples) <= limit))
        body.append([label, show(float(np.mean(samples)), 3), show(float(np.std(samples, ddof=1)), 3),
                     show(largest(samples), 3), f"{inside} of {len(samples)}"])
    ripples = [entry["ripple_mv"] for entry in figures]
    body.append(["ripple at OUT, largest region (mV)", show(float(np.mean(ripples)), 3),
                 show(float(np.std(ripples, ddof=1)), 3), show(max(ripples), 3), ""])
    return rst_table(["region", "mean (uV)", "one sigma (uV)", "largest (uV)", f"within +/-{limit:g} uV"], body)


def budget_rows(folder):
    try:
        rows = budget.read_csv(need(folder / "offset_budget.csv"))
        total = budget.total_mv(rows)
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None
    figure = printed(folder, ["total_mv"], "command.log")["total_mv"]
    if abs(total - figure) > 1e-3 * figure:
        raise DatasheetError(f"{relative(folder)}: offset_budget.csv adds up to {total:.6g} mV, "
                             f"command.log prints total_mv = {figure}")
    return rows, total


def same_or_each(values, digits):
    shown = [f"{value:.{digits}f}" for value in values]
    return shown[0] if len(set(shown)) == 1 else " / ".join(shown)


def budget_table(rows, total):
    body = []
    for entry in budget.groups(rows):
        members = entry["members"]
        if entry["matched"]:
            vt = [row["vt_sensitivity"] for row in members]
            body.append([entry["label"], "; ".join(row["devices"] for row in members),
                         same_or_each([row["area_um2"] for row in members], 0),
                         "" if None in vt else same_or_each(vt, 3),
                         same_or_each([row["factor_sensitivity_mv_pct"] for row in members], 3),
                         f"{entry['sigma_mv']:.3f}"])
        else:
            body.append([entry["label"], f"{len(members)} devices, lumped", "", "", "", f"{entry['sigma_mv']:.3f}"])
    body.append(["total, root sum of squares", "", "", "", "", f"{total:.3f}"])
    return rst_table(["group", "devices", "area of each (um2)", "dVos/dVt of each (mV/mV)",
                      "dVos/dβ or dVos/dR of each (mV/%)", "one sigma (mV)"], body, [22, 20, 12, 14, 16, 12])


def budget_corner_table(budgets, corners):
    names = [corner["name"] for corner in corners]
    sums = {name: {entry["group"]: entry for entry in budget.groups(budgets[name][0])} for name in names}
    body = []
    for key, label in budget.GROUPS.items():
        if any(key in sums[name] for name in names):
            body.append([label] + [f"{sums[name][key]['sigma_mv']:.3f}" if key in sums[name] else "none"
                                   for name in names])
    body.append(["total"] + [f"{budgets[name][1]:.3f}" for name in names])
    return rst_table(["group, one sigma (mV)"] + names, body)


def budget_part(run, corners, values, origin):
    typical = corners[0]["name"]
    budgets = {corner["name"]: budget_rows(corner_folder(run, "offset_budget", corner["name"])) for corner in corners}
    measured = []
    for row, label in (("offset_spread_mid", "mid-rail"), ("offset_spread_n", "n-only"),
                       ("offset_spread_p", "p-only")):
        # a sampled row is placed as "typical, sigma of 40 samples"
        found = [value for where, value in values.get(row, []) if where.split(",")[0].strip() == typical]
        measured.append([f"{label} ({row})", show(found[0], 3) if found else NOT_MEASURED])
    comparison = rst_table(["one sigma at typical", "mV"],
                           [["budget total, mid-rail (offset_budget)", f"{budgets[typical][1]:.3f}"]] + measured)
    return (f"Budget at {corner_label(corners[0])}, offset_budget bench, run of {origin['date']} at "
            f"{origin['commit']}:\n\n" + budget_table(*budgets[typical]) + "\n"
            f"The budget total beside the one-sigma spread of the cmrr bench's mismatch samples in the same run:"
            f"\n\n" + comparison + "\nThe budget by group at every corner:\n\n" + budget_corner_table(budgets, corners))


def length_text(run, corners):
    corner = max(corners, key=lambda corner: corner["vdd"])["name"]
    shortest = shortest_lengths(corner_folder(run, "testpin", corner))
    return (f"The shortest devices in the cells of that run's testpin bench at {corner} have L = "
            f"{show(shortest['sg13_hv_nmos'], 3)} um (sg13_hv_nmos) and {show(shortest['sg13_hv_pmos'], 3)} um "
            f"(sg13_hv_pmos).\n")


def voltage_table(run, corners):
    top = max(corner["vdd"] for corner in corners)
    body = []
    for corner in (corner for corner in corners if corner["vdd"] == top):
        pin = printed(corner_folder(run, "testpin", corner["name"]), ["max_vgs_v"])
        step = printed(corner_folder(run, "transient", corner["name"]), ["max_vgs_v"])
        body.append([corner["name"], show(corner["vdd"]), show(pin["max_vgs_v"], 5), show(step["max_vgs_v"], 5),
                     show(pin["max_gate_v"], 5) if "max_gate_v" in pin else NOT_PRINTED,
                     show(pin["max_drain_v"], 5) if "max_drain_v" in pin else NOT_PRINTED])
    return rst_table(["corner", "VDD (V)", "testpin max_vgs_v (V)", "transient max_vgs_v (V)",
                      "testpin max_gate_v (V)", "testpin max_drain_v (V)"], body)


def run_state(report, key):
    parts = key.split(":")
    if len(parts) < 2:
        return "own key, no signoff check"
    check = report.get("checks", {}).get(parts[1])
    if check is None:
        return "not in this run"
    items = [item for item in check.get("items", []) if len(parts) < 3 or item["name"] == parts[2]]
    if not items:
        return "not in this run"
    if all(item["status"] == "pass" for item in items):
        return "met in this run"
    return "open in this run"


def shortest_lengths(folder):
    scale = {"u": 1.0, "n": 1e-3, "": 1e6}
    shortest = {}
    for line in netlist_lines(need(folder / "cells.spice")):
        match = re.search(r"\b(sg13_hv_[np]mos)\b.*?\bl=([\d.]+(?:e-?\d+)?)([un]?)\b", line, re.I)
        if match:
            length = float(match[2]) * scale[match[3].lower()]
            shortest[match[1].lower()] = min(length, shortest.get(match[1].lower(), length))
    for device in ("sg13_hv_nmos", "sg13_hv_pmos"):
        if device not in shortest:
            raise DatasheetError(f"{relative(folder)}/cells.spice holds no {device}")
    return shortest


def pending_table(report, name):
    path = need(PENDING)
    body, listed = [], set()
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{relative(path)}: row '{line}' has no reason")
        listed.add(parts[0])
        body.append([f"``{parts[0]}``", parts[1], run_state(report, parts[0])])
    for check, entry in report.get("checks", {}).items():
        for item in entry.get("items", []):
            key = f"{name}:{check}:{item['name']}"
            if "pending" in item and key not in listed:
                body.append([f"``{key}``", item["pending"], "open in this run, no longer listed"])
    if not body:
        return "signoff/pending holds no row, and the run had no open item.\n"
    return rst_table(["item", "reason", "state in the run"], body, [28, 52, 20])


def core_figures(core):
    report = run_report(core)
    checks = report.get("checks", {})
    area = report.get("figures", {}).get("input_stage.area_um2")
    if area is None:
        raise DatasheetError(f"{relative(core)}/report.json has no figure input_stage.area_um2")
    body = [["area", f"{area:,.0f} um2"]]
    wiring = report.get("figures", {}).get("input_stage.wiring_fF")
    if wiring is not None:
        body.append(["extracted wiring capacitance", f"{wiring:,.0f} fF"])
    for name in ("drc", "lvs", "pex"):
        if name not in checks:
            raise DatasheetError(f"{relative(core)}/report.json has no check {name}")
        texts = "; ".join(item["text"] for item in checks[name].get("items", []))
        body.append([name.upper() if name != "pex" else "extraction", f"{checks[name]['status']}: {texts}"])
    body.append(["verdict", f"SIGNOFF {report.get('verdict', 'unknown')}"])
    return rst_table(["input_stage run", "result"], body, [30, 70])


def core_row(core):
    values = read_values(core)
    table = read_table_md(core)
    if "gmt_variation" not in values or len(table) != 1:
        raise DatasheetError(f"{relative(core)}/spec holds no single gmt_variation row")
    entry = next(iter(table.values()))
    at = dict(values["gmt_variation"])
    if entry["Where"] not in at:
        raise DatasheetError(f"{relative(core)}/spec: the worst place '{entry['Where']}' is not in values.csv")
    return {"name": "gmt_variation", "row": {"unit": entry["Unit"]}, "mark": "extracted core",
            "limit": entry["Limit"], "status": entry["Status"], "worst": at[entry["Where"]], "where": entry["Where"],
            "values": at, "title": "GmT variation, input_stage alone"}


def fill(template, parts):
    text = need(template).read_text()
    wanted = INSERT.findall(text)
    missing = sorted(set(parts) - set(wanted))
    unknown = sorted(set(wanted) - set(parts))
    repeated = sorted({name for name in wanted if wanted.count(name) > 1})
    if missing or unknown or repeated:
        raise DatasheetError(f"{relative(template)}: parts not placed {missing}, unknown {unknown}, "
                             f"placed twice {repeated}")
    return FIRST_LINE + "\n\n" + INSERT.sub(lambda match: parts[match[1]].rstrip(), text)


def main():
    parser = argparse.ArgumentParser(description="datasheet figures and tables from the last signoff run")
    parser.add_argument("--run", default="build/signoff/span", help="run folder of signoff/span.toml")
    parser.add_argument("--core", default="build/signoff/input_stage", help="run folder of signoff/input_stage.toml")
    parser.add_argument("--out", default="doc/datasheet.rst")
    args = parser.parse_args()
    run, core = ROOT / args.run, ROOT / args.core
    for folder in (run, core):
        need(folder / "report.json", ", so no signoff run has finished there; run make test first")
    need(LAYOUT_FIGURE, ", make it with make layout-figure")

    config_rows, benches, corners = read_config()
    origin = run_origin(run)
    report = run_report(run)
    extracted = extracted_cells(run)
    rows = spec_rows(run, config_rows, benches, extracted)
    core_entry = core_row(core)
    values = {entry["name"]: list(entry["values"].items()) for entry in rows if entry["values"]}

    worst = {entry["name"]: entry for entry in rows}
    for name in ("phase_margin_gain10", "phase_margin_buffer"):
        if "where" not in worst[name]:
            raise DatasheetError(f"row {name} was not measured, so its loop gain cannot be drawn")
    gmt_png = gmt_figure(run, corners, origin)
    model_png = model_figure(run, corners, origin)
    gain10_png, *gain10 = loop_figure(run, "loop_gain10", worst["phase_margin_gain10"]["where"],
                                       "gain-10 loop", origin, corners)
    buffer_png, *buffer = loop_figure(run, "loop_buffer", worst["phase_margin_buffer"]["where"],
                                       "test-buffer loop", origin, corners)
    closed_png, bandwidths = closed_loop_figure(run, corners, origin)
    step_png = step_figure(run, corners, origin)
    states = testpin_data(run, corners)
    atest_png = testpin_figure(states, corners, origin)
    samples = next((row.get("samples") for row in config_rows if row["figure"].startswith("cmrr.")), None)
    if not samples:
        raise DatasheetError("no row of the cmrr bench gives its sample count")
    offsets, curves = offset_data(run, samples)
    offset_png = offset_figure(offsets, curves, origin)
    chop_rows = [row for row in config_rows if row["figure"].startswith("chop.vos_")]
    if not chop_rows or not all(row.get("samples") for row in chop_rows):
        raise DatasheetError("no row of the chop bench gives its sample count")
    chop_limit = max(abs(row["min"]) for row in chop_rows)
    chop_samples = chop_data(run, chop_rows[0]["samples"])
    chop_png = chop_figure(chop_samples, chop_limit, origin)

    notes = report.get("checks", {}).get("spec", {}).get("notes", [])
    schematic_note = next((note for note in notes if "simulated from the SPICE netlist" in note), None)
    if schematic_note is None:
        raise DatasheetError(f"{args.run}/report.json: the spec check names no block simulated from its netlist")

    source = (f"The tables and figures of this datasheet were made by ``make datasheet`` (doc/datasheet.py) from "
              f"the signoff run in {args.run} and {args.core}, {origin['text']}, finished {origin['date']}, with "
              f"the verdict SIGNOFF {report.get('verdict', 'unknown')} for span and SIGNOFF "
              f"{run_report(core).get('verdict', 'unknown')} for input_stage.")
    parts = {
        "source": source,
        "corners": corners_table(corners),
        "netlist": f"signoff's note on that run reads: \"{schematic_note}\".",
        "spec": spec_table(rows, core_entry),
        "per-corner": corner_table(rows + [core_entry], corners),
        "gmt": f".. figure:: {gmt_png}\n   :width: 90%\n\n   GmT and the two tail currents against the "
               f"op-amp input common mode at the five corners, gmt bench, run of {origin['date']} "
               f"at {origin['commit']}.",
        "model": f".. figure:: {model_png}\n   :width: 90%\n\n   GmT of the Verilog-A model against the "
                 f"transistors (extracted input stage) at the five corners, with the error point by point "
                 f"against the specification's 10 %, model bench, run of {origin['date']} at "
                 f"{origin['commit']}.",
        "loop": f".. figure:: {gain10_png}\n   :width: 90%\n\n   Loop gain T of the gain-10 configuration at "
                f"{worst['phase_margin_gain10']['where']}, of the five corners the one of least margin, at op-amp input "
                f"common mode {gain10[2]:.3f} V: {gain10[0]:.1f} deg at {gain10[1] / 1e6:.3g} MHz, "
                f"loop_gain10 bench, run of {origin['date']} at {origin['commit']}.\n\n"
                f".. figure:: {buffer_png}\n   :width: 90%\n\n   Loop gain T of the test buffer at "
                f"{worst['phase_margin_buffer']['where']}, of the five corners the one of least margin, at op-amp input "
                f"common mode {buffer[2]:.3f} V: {buffer[0]:.1f} deg at {buffer[1] / 1e6:.3g} MHz, "
                f"loop_buffer bench, run of {origin['date']} at {origin['commit']}.",
        "closed-loop": f".. figure:: {closed_png}\n   :width: 90%\n\n   Closed-loop gain against frequency at the "
                       f"five corners, vout of the loop_gain10 bench, run of {origin['date']} at "
                       f"{origin['commit']}. The -3 dB frequency ranges from "
                       f"{min(bandwidths.values()) / 1e3:.0f} kHz to {max(bandwidths.values()) / 1e3:.0f} kHz.",
        "step": f".. figure:: {step_png}\n   :width: 90%\n\n   Power-up and sense steps at typical, and the "
                f"falling 100 mV sense step at VDD/2 at the five corners, transient bench, run of "
                f"{origin['date']} at {origin['commit']}.",
        "offset-budget": budget_part(run, corners, values, origin),
        "offset": f".. figure:: {offset_png}\n   :width: 95%\n\n   Input offset against input common mode, and "
                  f"vos_mid_mv, vos_n_mv and vos_p_mv of each sample, cmrr bench, {samples} samples at "
                  f"typical, run of {origin['date']} at {origin['commit']}.\n\n"
                  + offset_table(offsets, values),
        "chop": f".. figure:: {chop_png}\n   :width: 75%\n\n   Period-averaged input offset of each mismatch "
                f"sample in the three regions, with the rows' limits dashed, chop bench, run of {origin['date']} "
                f"at {origin['commit']}.\n\n" + chop_table(chop_samples, chop_limit),
        "atest": f".. figure:: {atest_png}\n   :width: 85%\n\n   ATEST current and the main tail current in "
                 f"each test state at the five corners, testpin bench, run of {origin['date']} at "
                 f"{origin['commit']}.\n\n" + testpin_table(states, corners),
        "layout": core_figures(core),
        "voltage": voltage_table(run, corners) + "\n" + length_text(run, corners),
        "pending": pending_table(report, report.get("name", "span")),
    }
    text = fill(TEMPLATE, parts)
    if re.search(r"\bnan\b|\binf\b", text, re.I):
        raise DatasheetError("a value came out as nan or inf")
    for figure, path in FIGURES:
        path.parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(path, dpi=DPI)
        plt.close(figure)
    out = ROOT / args.out
    out.write_text(text)
    print(f"datasheet: {relative(out)} and doc/figures/datasheet_*.png from {args.run} ({origin['commit']}, "
          f"{origin['date']})")


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, MeasurementError, OSError) as error:
        sys.exit(f"datasheet.py: {error}")
