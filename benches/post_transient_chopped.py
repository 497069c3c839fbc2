#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import bench, transient

bench.run(lambda: transient.table_figures(bench.table("transient.dat"), bench.table("steps.dat"),
                                          bench.table("clock.dat")))
