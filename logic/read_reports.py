#!/usr/bin/env python3
import json
import re
import sys
from pathlib import Path

ROW = re.compile(r"^(\S+) \(output\)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
GROUP = re.compile(r"^(min_delay/hold|max_delay/setup) group (\S+)$")
HEADER = (
    re.compile(r"^\s+Required\s+Actual$"),
    re.compile(r"^Endpoint\s+Delay\s+Delay\s+Slack$"),
    re.compile(r"^-+$"),
)


class ReportError(Exception):
    pass


def read_timing(path, corner):
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if len(lines) < 4 or lines[0] != f"corner {corner}" or not lines[1].startswith("outputs "):
        raise ReportError(f"{path}: no corner and output lines at the top")
    outputs = set(lines[1].split()[1:])
    if not outputs:
        raise ReportError(f"{path}: the design has no outputs")
    if lines[2] != "Found 0 unannotated drivers." or lines[3] != "Found 0 partially unannotated drivers.":
        raise ReportError(f"{path}: parasitics not read for every net: {lines[2]!r} {lines[3]!r}")

    slacks = {}
    group = None
    for number, line in enumerate(lines[4:], start=5):
        if not line.strip() or any(pattern.match(line) for pattern in HEADER):
            continue
        match = GROUP.match(line)
        if match:
            group = "hold" if match.group(1).startswith("min") else "setup"
            if group in slacks:
                raise ReportError(f"{path}:{number}: {group} group given twice")
            slacks[group] = {}
            continue
        match = ROW.match(line)
        if not match or group is None:
            raise ReportError(f"{path}:{number}: unparsed line {line!r}")
        endpoint, slack = match.group(1), float(match.group(4))
        if endpoint in slacks[group]:
            raise ReportError(f"{path}:{number}: {endpoint} given twice")
        if (slack < 0) != (match.group(5) == "VIOLATED"):
            raise ReportError(f"{path}:{number}: slack and verdict disagree")
        slacks[group][endpoint] = slack

    for check in ("setup", "hold"):
        timed = set(slacks.get(check, {}))
        if timed != outputs:
            raise ReportError(f"{path}: {check} not timed on {sorted(outputs - timed)}, unknown {sorted(timed - outputs)}")
    return min(min(group.values()) for group in slacks.values())


def read_layout(path):
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = re.fullmatch(r"(cells|antenna_nets) (\d+)|die_um (\d+(?:\.\d+)?) (\d+(?:\.\d+)?)", line)
        if not match:
            raise ReportError(f"{path}:{number}: unparsed line {line!r}")
        if match.group(1):
            values[match.group(1)] = int(match.group(2))
        else:
            values["die_um"] = (float(match.group(3)), float(match.group(4)))
    if set(values) != {"cells", "antenna_nets", "die_um"}:
        raise ReportError(f"{path}: missing {sorted({'cells', 'antenna_nets', 'die_um'} - set(values))}")
    return values


def read_router(metrics, drc_report):
    if not metrics.is_file() or not drc_report.is_file():
        raise ReportError(f"{metrics} or {drc_report}: missing")
    count = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if not isinstance(count, int) or count < 0:
        raise ReportError(f"{metrics}: no detailed-route DRC count")
    listed = sum(line.startswith("violation type:") for line in drc_report.read_text().splitlines())
    if listed != count:
        raise ReportError(f"{drc_report}: {listed} violations listed, the router counted {count}")
    return count


def main():
    run = Path(sys.argv[1])
    results = run / "orfs/results/ihp-sg13g2/tm_decode/base"
    reports = run / "orfs/reports/ihp-sg13g2/tm_decode/base"
    logs = run / "orfs/logs/ihp-sg13g2/tm_decode/base"
    try:
        slow = read_timing(run / "timing/slow.rpt", "slow")
        fast = read_timing(run / "timing/fast.rpt", "fast")
        layout = read_layout(run / "timing/layout.rpt")
        drc = read_router(logs / "5_2_route.json", reports / "5_route_drc.rpt")
    except (ReportError, OSError, ValueError) as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1

    width, height = layout["die_um"]
    print(f"tm_decode: {layout['cells']} cells, die {width:g} um by {height:g} um, "
          f"{drc} router DRC and {layout['antenna_nets']} antenna violations, final layout {results / '6_final.odb'}")
    print(f"slack_slow_ns = {slow:.4f}")
    print(f"slack_fast_ns = {fast:.4f}")
    print(f"violations = {drc + layout['antenna_nets']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
