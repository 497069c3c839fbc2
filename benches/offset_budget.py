#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import pins
from measure import MeasurementError, bench, budget, loop
from measure.spicedata import read_table

DECK = "offset_budget"
NETLIST = "budget_cells.spice"
HOLD = "budget_hold.ngs"
OPERATING_SCRIPT = "budget_op.ngs"
RUNS_SCRIPT = "budget_runs.ngs"
PHASE = "budget_phase.dat"
TABLE = "offset_budget.txt"
CSV = "offset_budget.csv"
LOG_ERROR = re.compile(r"\berror\b|simulation interrupted|timestep too small|no convergence", re.IGNORECASE)
# a unit gate step on a main pair device moves the op-amp input by that device's share of GmT
SHARE_TOLERANCE = 0.05


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def hold_script(pins_text):
    found = re.findall(r"(?m)^lpin(\d+) (\S+) pin\1 ", pins_text)
    if not found:
        raise MeasurementError("pins.spice holds no pin, run make netlist")
    lines = ["*ng_script"]
    for number, net in found:
        # the last point of the sweep that brings the input to mid-rail
        lines += [f"let budget_hold = v({net})[length(v({net})) - 1]/{pins.PIN_ON:g}",
                  f"alter ipin{number} dc = $&budget_hold"]
    return "\n".join(lines) + "\n"


def deck(values):
    text = (ROOT / "benches" / f"{DECK}.spice").read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.search(r"@[a-z_]+@", text)
    if left:
        raise MeasurementError(f"{DECK}.spice: {left.group(0)} is not filled in")
    return text


def simulate(folder, text):
    for name in (budget.OPERATING, budget.RUNS, PHASE):
        (folder / name).unlink(missing_ok=True)
    (folder / f"{DECK}.sp").write_text(text)
    log = folder / f"{DECK}.log"
    try:
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", f"{DECK}.sp"], cwd=folder, stdout=output,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise MeasurementError("ngspice is not on PATH") from None
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode}, see {log}")
    found = LOG_ERROR.search(log.read_text(errors="replace"))
    if found:
        raise MeasurementError(f"ngspice reported '{found.group(0)}' in {log}")


def measure():
    folder = bench.run_dir()
    for name in (TABLE, CSV):
        (folder / name).unlink(missing_ok=True)
    header = environment("SIGNOFF_HEADER")
    text = Path(environment("SIGNOFF_NETLIST")).read_text()
    models = Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    coefficients = budget.kit_coefficients(models)

    circuits = budget.subcircuits(text + "\n" + (ROOT / "benches" / "span_probe.spice").read_text())
    places = budget.places(circuits)
    found = budget.elements(circuits)
    budget.classify(found)

    (folder / NETLIST).write_text(budget.injected(text, found))
    (folder / HOLD).write_text(hold_script((ROOT / "build" / "netlist" / "pins.spice").read_text()))
    (folder / OPERATING_SCRIPT).write_text(budget.operating_script(found, places))
    (folder / RUNS_SCRIPT).write_text(budget.runs_script(found, places))
    simulate(folder, deck({"header": header, "netlist": folder / NETLIST, "root": ROOT, "hold": folder / HOLD,
                           "operating": folder / OPERATING_SCRIPT, "runs": folder / RUNS_SCRIPT,
                           "phase": folder / PHASE}))
    loop.table_phase(read_table(folder / PHASE), "straight")

    operating = budget.read_operating(folder / budget.OPERATING)
    runs = budget.read_runs(folder / budget.RUNS)
    rows = budget.budget(found, operating, runs, coefficients)
    total = budget.total_mv(rows)

    for check in budget.share_check(found, operating, runs):
        print(f"{check['devices']} ({check['group']}): share of GmT {check['share']:.4f}, a unit gate step moves "
              f"v(ip) - v(im) by {check['moved']:.4f}, ratio {check['ratio']:.4f}", file=sys.stderr)
        if abs(check["ratio"] - 1) > SHARE_TOLERANCE:
            raise MeasurementError(f"{check['devices']}: a gate step moves the op-amp input by {check['ratio']:.3f} "
                                   f"times the device's share of GmT, so the single-source runs are not sound")

    title = (f"offset budget at {environment('SIGNOFF_CORNER')}, {bench.supply():g} V, "
             f"{environment('SIGNOFF_TEMP')} C, op-amp input at mid-rail, OUT at REF, input-referred one sigma, "
             f"systematic offset {operating['vos'] * 1e3:.4f} mV")
    table = budget.text_table(rows, total, title)
    (folder / TABLE).write_text(table)
    budget.write_csv(folder / CSV, rows)
    print(table, file=sys.stderr, end="")

    figures = {"total_mv": total, "vos_mv": operating["vos"] * 1e3}
    figures.update({f"{entry['group']}_mv": entry["sigma_mv"] for entry in budget.groups(rows)})
    return figures


if __name__ == "__main__":
    bench.run(measure)
