import sys
from pathlib import Path

import numpy as np

from measure import MeasurementError
from measure.common import real_array, same_length
from measure.spicedata import real_column

LEVELS = ("feedback_tap", "feedback_out", "n_tail_off", "p_tail_off", "atest_n", "atest_p")
TABLE = Path(__file__).resolve().parents[1] / "logic" / "tm_table.txt"
WAVES = ("tm1_drive", "tm0_drive", "tm1_enable", "tm0_enable", "im", "tap", "out", "inn", "vdd",
         "vbn_in", "vbn_tail", "vbp_in", "vbp_tail", "iatest")
CODES = ((0, 0), (0, 1), (1, 0), (1, 1))
SETTLE_S = 0.5e-6

# a level reads 1 or 0 only inside these bands, and anything between is undecided
SWITCH_CLOSED = 0.05
SWITCH_OPEN = 0.5
LINE_FOLLOWS = 0.05
LINE_PULLED = 0.1
COPY_SHOWN = 0.7
COPY_ABSENT = 0.1


def read_truth_table(path=TABLE):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    table = {}
    for number, line in enumerate(path.read_text(encoding="ascii").splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2 + len(LEVELS):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields where {2 + len(LEVELS)} are expected")
        if any(field not in ("0", "1") for field in fields):
            raise MeasurementError(f"{path}:{number}: a field is not 0 or 1")
        code = (int(fields[0]), int(fields[1]))
        if code in table:
            raise MeasurementError(f"{path}:{number}: code {fields[0]}{fields[1]} given twice")
        table[code] = dict(zip(LEVELS, (int(field) for field in fields[2:])))
    missing = [code for code in CODES if code not in table]
    if missing:
        raise MeasurementError(f"{path}: codes missing: {missing}")
    return table


def banded(one, zero):
    if one:
        return 1
    if zero:
        return 0
    return None


def decode(im, tap, out, inn, vdd, vbn_in, vbn_tail, vbp_in, vbp_tail, iatest, ib):
    # the tap voltage with IM cut off sets the scale for both feedback switches
    tap_open = (10 * inn + out) / 11
    gap = abs(out - tap_open)
    if gap < 0.1 * vdd:
        raise MeasurementError(f"OUT and the open tap are only {gap:.3g} V apart")
    if not (0 < vbn_in < vdd and 0 < vbp_in < vdd):
        raise MeasurementError("a bias line ahead of the tail switches is at a rail")
    to_tap = abs(im - tap) / gap
    to_out = abs(im - out) / gap
    n_drop = abs(vbn_tail - vbn_in) / vbn_in
    p_drop = abs(vbp_tail - vbp_in) / (vdd - vbp_in)
    return {
        "feedback_tap": banded(to_tap < SWITCH_CLOSED, to_tap > SWITCH_OPEN),
        "feedback_out": banded(to_out < SWITCH_CLOSED, to_out > SWITCH_OPEN),
        "n_tail_off": banded(vbn_tail < LINE_PULLED * vbn_in, n_drop < LINE_FOLLOWS),
        "p_tail_off": banded(vdd - vbp_tail < LINE_PULLED * (vdd - vbp_in), p_drop < LINE_FOLLOWS),
        "atest_n": banded(iatest > COPY_SHOWN * ib, iatest < COPY_ABSENT * ib),
        "atest_p": banded(iatest < -COPY_SHOWN * ib, iatest > -COPY_ABSENT * ib),
    }


def pin_code(drive, enable, vdd):
    # an open pin must read 0 through its pull-down
    if 0.1 <= enable <= 0.9:
        raise MeasurementError(f"pin switch control {enable:.3g} is between open and closed")
    if enable < 0.1:
        return 0
    if 0.1 * vdd <= drive <= 0.9 * vdd:
        raise MeasurementError(f"pin drive {drive:.3g} V is between the levels")
    return int(drive > 0.5 * vdd)


def sample_times(dwell, steps):
    # each step is read shortly before its end, once open pins have settled
    if not dwell > 4 * SETTLE_S:
        raise MeasurementError(f"steps of {dwell:.3g} s leave no settled time to read")
    if steps != int(steps) or steps < 1:
        raise MeasurementError(f"step count {steps} is not a positive integer")
    return dwell * np.arange(1, int(steps) + 1) - SETTLE_S


def figures(time, waves, dwell, steps, ib, truth=None, report=sys.stderr):
    truth = read_truth_table() if truth is None else truth
    time = real_array("time", time, min_length=2)
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    waves = {name: real_array(name, waves[name]) for name in WAVES}
    same_length(time=time, **waves)
    if not ib > 0:
        raise MeasurementError(f"IB of {ib:.3g} A is not positive")
    times = sample_times(dwell, steps)
    if times[-1] > time[-1]:
        raise MeasurementError(f"the record ends at {time[-1]:.3g} s, before the last step is read")

    mismatches = 0
    codes = set()
    open_codes = set()
    for step, at in enumerate(times, 1):
        get = {name: float(np.interp(at, time, values)) for name, values in waves.items()}
        code = (pin_code(get["tm1_drive"], get["tm1_enable"], get["vdd"]),
                pin_code(get["tm0_drive"], get["tm0_enable"], get["vdd"]))
        codes.add(code)
        if get["tm1_enable"] < 0.5 and get["tm0_enable"] < 0.5:
            open_codes.add(code)
        levels = decode(get["im"], get["tap"], get["out"], get["inn"], get["vdd"], get["vbn_in"],
                        get["vbn_tail"], get["vbp_in"], get["vbp_tail"], get["iatest"], ib)
        for name in LEVELS:
            if levels[name] != truth[code][name]:
                mismatches += 1
                seen = "undecided" if levels[name] is None else levels[name]
                print(f"step {step}, code {code[0]}{code[1]}: {name} is {seen}, "
                      f"table gives {truth[code][name]}", file=report)
    if len(codes) != len(CODES):
        raise MeasurementError(f"the steps drive {len(codes)} of the four codes")
    if (0, 0) not in open_codes:
        raise MeasurementError("no step leaves both pins open for code 00")
    return {"mismatches": mismatches}


def run_figures(waves, steps):
    dwell = real_array("dwell", real_column(steps, "dwell"))
    count = real_array("steps", real_column(steps, "steps"))
    ib = real_array("ib", real_column(steps, "ib"))
    if not dwell.size == count.size == ib.size == 1:
        raise MeasurementError("the step file must hold exactly one row")
    return figures(real_column(waves, "time"), {name: real_column(waves, name) for name in WAVES},
                   float(dwell[0]), float(count[0]), float(ib[0]))
