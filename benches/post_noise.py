#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import bench, noise, overdrive


def measure():
    found = noise.table_figures(bench.table("noise.dat"), bench.table("noise_gain.dat"))
    folder = bench.run_dir()
    fingers = [finger["name"] for finger in overdrive.pair_fingers((folder / "cells.spice").read_text())]
    found.update(noise.part_figures(noise.read_parts(folder / "noise_parts_1k.txt"),
                                    noise.read_parts(folder / "noise_parts_10.txt"), fingers, found["noise_10_nv"]))
    return found


bench.run(measure)
