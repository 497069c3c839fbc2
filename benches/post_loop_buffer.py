#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import bench, loop

parser = argparse.ArgumentParser()
parser.add_argument("--phase", choices=loop.PHASES, default="straight")
phase = parser.parse_args().phase


def measurement():
    loop.table_phase(bench.table("loop_phase.dat"), phase)
    return loop.table_figures(bench.table("loop_buffer.dat"), open_loop=False)


bench.run(measurement)
