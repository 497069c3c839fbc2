import numpy as np

from measure import MeasurementError
from measure.common import real_array, same_length
from measure.spicedata import real_column

OUTPUTS = ("ph1", "ph1b", "ph2")
MIDDLE = 0.5
EDGE_LOW = 0.1
EDGE_HIGH = 0.9
SUPPLY_TOLERANCE = 0.02
SKIPPED_PERIODS = 2
MIN_PULSES = 3


def crossings(time, values, level, rising):
    # linear interpolation between the two points around each crossing
    above = values >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phases(time, values, level, active_high):
    # (start, end) of every phase that starts and ends inside the record
    starts = crossings(time, values, level, rising=active_high)
    ends = crossings(time, values, level, rising=not active_high)
    pairs = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            pairs.append((float(start), float(later[0])))
    return pairs


def high_times(time, values, level):
    return np.array([end - start for start, end in phases(time, values, level, True)])


def gaps(time, first, second, level, active_high):
    # from the end of each phase to the start of the other phase that follows it;
    # an overlap gives a negative gap
    result = []
    for this, other in ((first, second), (second, first)):
        own = phases(time, this, level, active_high)
        other_starts = crossings(time, other, level, rising=active_high)
        own_starts = np.array([start for start, _ in own])
        for number, (start, end) in enumerate(own):
            following = other_starts[other_starts > start]
            if following.size == 0:
                continue
            if number + 1 < len(own) and following[0] > own_starts[number + 1]:
                raise MeasurementError(f"a phase starting at {start:.6g} s is not followed by the other phase")
            result.append(float(following[0] - end))
    return np.array(result)


def edge_times(time, values, vdd):
    # 10 to 90 % of the supply, for every edge whose three crossings lie inside the record
    result = []
    for rising in (True, False):
        middle = crossings(time, values, MIDDLE * vdd, rising)
        low = crossings(time, values, EDGE_LOW * vdd, rising)
        high = crossings(time, values, EDGE_HIGH * vdd, rising)
        before, after = (low, high) if rising else (high, low)
        for at in middle:
            first = before[before <= at]
            last = after[after >= at]
            if first.size and last.size:
                result.append(float(last[0] - first[-1]))
    return np.array(result)


def _record(time, waves, names):
    time = real_array("time", time, min_length=3)
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    waves = {name: real_array(name, waves[name], min_length=3) for name in names}
    same_length(time=time, **waves)
    return time, waves


def _supply(name, values, vdd):
    spread = np.max(np.abs(values - vdd))
    if spread > SUPPLY_TOLERANCE * vdd:
        raise MeasurementError(f"{name} is {spread:.3g} V away from the {vdd:.3g} V supply")


def complement(time, first, second, level, name):
    # sampled in the middle of every phase of the first output
    for start, end in phases(time, first, level, True) + phases(time, first, level, False):
        middle = (start + end) / 2
        if (np.interp(middle, time, first) > level) == (np.interp(middle, time, second) > level):
            raise MeasurementError(f"{name} is not the complement of {name[:-1]} at {middle:.6g} s")


def figures(time, waves, vdd, period, clock_start):
    if not (vdd > 0 and period > 0 and clock_start >= 0):
        raise MeasurementError(f"supply {vdd:.3g} V, clock period {period:.3g} s or start {clock_start:.3g} s "
                               "is out of range")
    time, waves = _record(time, waves, ("vdd",) + OUTPUTS)
    start = clock_start + SKIPPED_PERIODS * period
    if time[-1] - start < 2 * MIN_PULSES * period:
        raise MeasurementError(f"the record ends at {time[-1]:.3g} s, too soon for {MIN_PULSES} phases each")
    inside = time >= start
    time = time[inside]
    waves = {name: values[inside] for name, values in waves.items()}
    _supply("vdd", waves["vdd"], vdd)

    level = MIDDLE * vdd
    lengths = {}
    for name in ("ph1", "ph2"):
        high = high_times(time, waves[name], level)
        if high.size < MIN_PULSES:
            raise MeasurementError(f"{name} has {high.size} whole phases, at least {MIN_PULSES} needed")
        lengths[name] = float(np.mean(high))

    complement(time, waves["ph1"], waves["ph1b"], level, "ph1b")
    dead = gaps(time, waves["ph1"], waves["ph2"], level, active_high=True)
    if dead.size == 0:
        raise MeasurementError("no phase follows another")
    edges = np.concatenate([edge_times(time, waves[name], vdd) for name in OUTPUTS])
    if edges.size == 0:
        raise MeasurementError("no whole output edge")
    return {
        "phase1_us": lengths["ph1"] * 1e6,
        "phase2_us": lengths["ph2"] * 1e6,
        "phase_ratio": lengths["ph1"] / lengths["ph2"],
        "dead_time_min_ns": float(np.min(dead)) * 1e9,
        "dead_time_max_ns": float(np.max(dead)) * 1e9,
        "edge_max_ns": float(np.max(edges)) * 1e9,
    }


def straight(levels, vdd):
    # 1 for the straight phase, 0 for the crossed one; anything else is not a phase
    high = {name: value > EDGE_HIGH * vdd for name, value in levels.items()}
    low = {name: value < EDGE_LOW * vdd for name, value in levels.items()}
    if high["ph1"] and low["ph1b"] and low["ph2"]:
        return 1
    if low["ph1"] and high["ph1b"] and high["ph2"]:
        return 0
    shown = ", ".join(f"{name} {value:.3g} V" for name, value in levels.items())
    raise MeasurementError(f"the outputs after the ramp are no phase: {shown}")


def powerup(time, waves, vdd, ramp):
    time, waves = _record(time, waves, ("vdd",) + OUTPUTS)
    if not ramp > 0:
        raise MeasurementError(f"ramp time {ramp:.3g} s is not positive")
    if time[-1] < 1.02 * ramp:
        raise MeasurementError(f"the record ends at {time[-1]:.3g} s, before the {ramp:.3g} s ramp has settled")
    _supply("vdd at the end", waves["vdd"][-1:], vdd)
    return straight({name: float(waves[name][-1]) for name in OUTPUTS}, vdd)


def _setup(table):
    values = {}
    for name in ("period", "start", "fast_ramp", "slow_ramp"):
        column = real_array(name, real_column(table, name))
        if column.size != 1:
            raise MeasurementError("the setup file must hold exactly one row")
        values[name] = float(column[0])
    return values


def _columns(table):
    return real_column(table, "time"), {name: real_column(table, name) for name in ("vdd",) + OUTPUTS}


def run_figures(running, powerups, setup, vdd):
    setup = _setup(setup)
    result = figures(*_columns(running), vdd, setup["period"], setup["start"])
    for speed in ("fast", "slow"):
        for level in ("high", "low"):
            table = powerups[f"{speed}_{level}"]
            result[f"powerup_{speed}_clk_{level}"] = powerup(*_columns(table), vdd, setup[f"{speed}_ramp"])
    result["powerup_straight"] = sum(result[f"powerup_{speed}_clk_{level}"]
                                     for speed in ("fast", "slow") for level in ("high", "low"))
    return result
