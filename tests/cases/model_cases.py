#!/usr/bin/env python3
# writes the model_*.dat inputs of tests/test_model.py: python3 tests/cases/model_cases.py
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
sys.path.insert(0, str(HERE.parent))

from model.extract import tail_curve
from wrdata import write_table

VDD = 3.3

# pair law above 0.7 V with beta 300 uA/V2, joined to an exponential below 0.75 V with the same slope;
# model_pair.dat is the square law, model_pair_theta.dat has one curve for each theta of THETAS
BETA = 300e-6
THRESHOLD = 0.7
JOIN = 0.75
THETAS = {"reduced": 0.25, "raised": -0.3}


def pair_current(vgs, theta=0.0):
    vov = np.clip(vgs - THRESHOLD, 0, None)
    strong = BETA / 2 * vov ** 2 / (1 + theta * vov)
    join = JOIN - THRESHOLD
    at_join = BETA / 2 * join ** 2 / (1 + theta * join)
    slope = 2 / join - theta / (1 + theta * join)
    weak = at_join * np.exp(slope * (vgs - JOIN))
    return np.where(vgs >= JOIN, strong, weak)


TAIL = {"sat": 10e-6, "slope": 0.02, "edge": 0.75, "width": 0.08, "power": 1.4}


def write_cases():
    vgs = np.round(np.arange(0, 2.0001, 0.005), 6)
    write_table(HERE / "model_pair.dat", {"v-sweep": vgs, "vgs": vgs, "id": pair_current(vgs)})
    curves = {f"id_{name}": pair_current(vgs, theta) for name, theta in THETAS.items()}
    write_table(HERE / "model_pair_theta.dat", {"v-sweep": vgs, "vgs": vgs, **curves})

    vcm = np.round(0.05 + 0.025 * np.arange(129), 6)
    write_table(HERE / "model_tail.dat", {"vcm": vcm, "ibn_rep": tail_curve(vcm, **TAIL, supply=VDD)})

    # one pole at 20 Hz under a DC gain of 1e5
    frequency = 10 ** np.arange(0, 8.01, 0.1)
    gain = 1e5 / (1 + 1j * frequency / 20)
    write_table(HERE / "model_openloop.dat", {"frequency": frequency, "gain": gain})


if __name__ == "__main__":
    write_cases()
