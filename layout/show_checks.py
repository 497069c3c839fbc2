#!/usr/bin/env python3
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.spicedata import netlist_lines

CELL = "input_stage"
DRC_COUNT = re.compile(r"\S+: (\d+) of '")
NETS = re.compile(r"^Number of nets: (\d+)\s*\|\s*Number of nets: (\d+)\s*$", re.M)


class ReportError(Exception):
    pass


def report(folder, check):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise ReportError(f"{path} is missing, so signoff wrote no report")
    try:
        found = json.loads(path.read_text())["checks"][check]
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    except (KeyError, TypeError):
        raise ReportError(f"{path} holds no {check} check") from None
    items = [item for item in found.get("items", []) if item.get("name", "").split("/")[0] == CELL]
    if not items:
        raise ReportError(f"{path}: the {check} check has no item of {CELL}")
    return found["status"], items


def drc_errors(items):
    total = 0
    for item in items:
        if item["status"] == "pass" and item["text"] == "no violation":
            continue
        match = DRC_COUNT.match(item["text"])
        if not match:
            raise ReportError(f"no error count in the DRC item {item['name']}: {item['text']}")
        total += int(match[1])
    return total


def drc(folder):
    status, items = report(folder, "drc")
    lines = [f"DRC of {CELL}: {drc_errors(items)} errors, signoff {status}"]
    lines += [f"  {item['name']}: {item['text']}" for item in items if item["status"] != "pass"]
    return lines


def nets(netgen_out):
    # netgen lists the layout first, and the top cell's pair comes last
    path = Path(netgen_out)
    if not path.is_file():
        raise ReportError(f"{path} is missing, so netgen did not compare the nets")
    pairs = NETS.findall(path.read_text())
    if not pairs:
        raise ReportError(f"{path} gives no net count")
    return int(pairs[-1][0]), int(pairs[-1][1])


def lvs(folder):
    status, items = report(folder, "lvs")
    lines = [f"LVS of {CELL}: signoff {status}"]
    lines += [f"  {item['name']}: {item['text']}" for item in items]
    layout, schematic = nets(Path(folder) / "cells" / CELL / "netgen.out")
    match = "match" if layout == schematic else "differ"
    lines.append(f"  nets: {layout} in the layout, {schematic} in the schematic ({match}, from netgen.out)")
    return lines


def pex(netlist):
    path = Path(netlist)
    if not path.is_file():
        raise ReportError(f"{path} is missing, so signoff extract wrote no netlist")
    models, capacitors, inside = {}, 0, False
    for line in netlist_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            model = next((word for word in reversed(words[1:]) if "=" not in word), None)
            models[model] = models.get(model, 0) + 1
        elif inside and keyword.startswith("c"):
            capacitors += 1
    if not models:
        raise ReportError(f"{path} holds no device")
    devices = ", ".join(f"{count} {model}" for model, count in sorted(models.items()))
    return [f"extracted netlist: {path}",
            f"  {sum(models.values())} devices ({devices}) and {capacitors} wiring capacitors"]


def main(argv):
    shows = {"drc": drc, "lvs": lvs, "pex": pex}
    if len(argv) != 2 or argv[0] not in shows:
        sys.exit("usage: show_checks.py drc|lvs RUN_FOLDER, or show_checks.py pex NETLIST")
    try:
        lines = shows[argv[0]](argv[1])
    except (ReportError, OSError) as error:
        sys.exit(f"show_checks.py: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1:])
