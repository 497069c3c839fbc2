#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import bench, chop_clock

POWERUPS = ("fast_high", "fast_low", "slow_high", "slow_low")

bench.run(lambda: chop_clock.run_figures(
    bench.table("chop_clock.dat"), {name: bench.table(f"powerup_{name}.dat") for name in POWERUPS},
    bench.table("chop_clock_setup.dat"), bench.supply()))
