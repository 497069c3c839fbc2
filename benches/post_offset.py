#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import bench, offset

bench.run(lambda: offset.shift_table_figures(bench.table("offset.dat"), bench.table("share.dat")))
