#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import bench, chop

bench.run(lambda: chop.table_figures(bench.table("chop.dat"), bench.table("chop_run.dat")))
