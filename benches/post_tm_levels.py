#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import bench, tm_levels

bench.run(lambda: tm_levels.run_figures(bench.table("tm_levels.dat"), bench.table("tm_steps.dat")))
