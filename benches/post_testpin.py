#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import bench, stress, testpin

STATES = {0: "normal", 1: "both-on", 2: "n-only", 3: "p-only"}


def measure():
    figures = testpin.table_figures(bench.table("testpin.dat"))
    folder = bench.run_dir()
    netlist = stress.read_netlist(folder / "run.sp")
    devices = stress.mos_devices(*netlist)
    resistors = stress.resistor_devices(*netlist)

    # the devices that see the largest voltages, state by state, for the datasheet
    gate_worst = drain_worst = body_worst = 0.0
    lines = ["state gate_v gate_device drain_v drain_device body_v body_resistor"]
    for state, name in STATES.items():
        voltages = stress.read_ascii_raw(folder / f"nodes{state}.raw")
        (gate, gate_device), (drain, drain_device) = stress.worst(devices, voltages)
        body, body_resistor = stress.worst_body(resistors, voltages)
        lines.append(f"{name} {gate:.4f} {gate_device} {drain:.4f} {drain_device} {body:.4f} {body_resistor}")
        gate_worst = max(gate_worst, gate)
        drain_worst = max(drain_worst, drain)
        body_worst = max(body_worst, body)
    (folder / "stress.dat").write_text("\n".join(lines) + "\n")

    figures["max_gate_v"] = gate_worst
    figures["max_drain_v"] = drain_worst
    figures["mos_devices"] = len(devices)
    figures["max_resistor_body_v"] = body_worst
    return figures


bench.run(measure)
