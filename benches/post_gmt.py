#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import bench, gmt, overdrive, saturation


def measure():
    figures = gmt.table_figures(bench.table("gmt.dat"), bench.supply())

    fingers = overdrive.pair_fingers((bench.run_dir() / "cells.spice").read_text())
    table = bench.table("overdrive.dat")
    finger, vgt = overdrive.smallest(table, fingers)
    figures["min_overdrive_v"] = vgt

    vcm = overdrive.single(table, "vcm")
    print(f"smallest pair overdrive at VCM {vcm:.4f} V: {finger['name']} of the {finger['side']} pair "
          f"(gate {finger['gate']}, drain {finger['drain']}), vgt {vgt:.4f} V", file=sys.stderr)

    saturation.check_steps(bench.run_dir() / saturation.STEPS, saturation.DEVICES)
    margin, device, level = saturation.smallest(bench.table(saturation.TABLE), saturation.DEVICES)
    figures["min_saturation_margin_v"] = margin
    print(f"smallest saturation margin of the summing stage at VCM {level:.4f} V: {device['name']} "
          f"({device['role']}), vds - vdsat {margin:.4f} V", file=sys.stderr)
    return figures


bench.run(measure)
