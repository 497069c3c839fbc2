import numpy as np

from measure import MeasurementError
from measure.common import real_array, same_length
from measure.offset import NOMINAL_GAIN
from measure.spicedata import real_column

REGIONS = ("mid", "n", "p")
SCHEDULE = ("fclk", "lead", "start1", "start2", "start3", "window")
# a window must be two CLK periods, one whole chopping period
WINDOW_TOLERANCE = 1e-3
# the levels before and at the end of a window are read over the lead, less its last tenth,
# which keeps the edge that starts the window out of the level before it
GUARD = 0.1


def mean_between(time, values, start, stop):
    # trapezoids over the samples inside, with both ends interpolated
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.interp(points, time, values)
    return float(np.sum(0.5 * (levels[1:] + levels[:-1]) * np.diff(points)) / (stop - start))


def _waveforms(time, out, ref, ph1, vdd):
    time = real_array("time", time, 3)
    arrays = {name: real_array(name, values, 3) for name, values in (("out", out), ("ref", ref), ("ph1", ph1),
                                                                       ("vdd", vdd))}
    same_length(time=time, **arrays)
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not rise through the record")
    return time, arrays["out"], arrays["ref"], arrays["ph1"], arrays["vdd"]


def _schedule(values):
    missing = [name for name in SCHEDULE if name not in values]
    if missing:
        raise MeasurementError(f"the schedule lacks {', '.join(missing)}")
    fclk, lead, window = values["fclk"], values["lead"], values["window"]
    starts = [values[f"start{number}"] for number in (1, 2, 3)]
    if not (fclk > 0 and lead > 0 and window > 0):
        raise MeasurementError(f"clock {fclk:.6g} Hz, lead {lead:.6g} s or window {window:.6g} s is not positive")
    if abs(window * fclk - 2) > WINDOW_TOLERANCE:
        raise MeasurementError(f"a window of {window:.6g} s is not two periods of the {fclk:.6g} Hz clock")
    if starts[0] < lead or any(later < earlier + window + lead for earlier, later in zip(starts, starts[1:])):
        raise MeasurementError("the windows overlap, or leave no lead before them")
    return fclk, lead, window, starts


def window_figures(time, out, ref, ph1, vdd, start, window, lead):
    if time[0] > start - lead or time[-1] < start + window:
        raise MeasurementError(f"the record {time[0]:.6g} to {time[-1]:.6g} s does not hold the window at "
                               f"{start:.6g} s with its lead")
    level = 0.5 * float(np.median(vdd))
    stop = start + window
    error = (out - ref) / NOMINAL_GAIN
    guard = GUARD * lead
    before = mean_between(time, error, start - lead, start - guard)
    end = mean_between(time, error, stop - lead, stop - guard)
    # the window starts and ends in the phase that CLK held before it
    phase_before = mean_between(time, ph1, start - lead, start - guard) > level
    phase_end = mean_between(time, ph1, stop - lead, stop - guard) > level
    if phase_before != phase_end:
        raise MeasurementError(f"the window at {start:.6g} s ends in another phase than it starts")
    samples = np.linspace(start, stop, 4001)
    inside = (time >= start) & (time <= stop)
    return {
        "vos_uv": mean_between(time, error, start, stop) * 1e6,
        "ripple_mv": float(np.ptp((out - ref)[inside])) * 1e3,
        "settle_uv": abs(end - before) * 1e6,
        "straight_share": float(np.mean(np.interp(samples, time, ph1) > level)),
    }


def figures(time, out, ref, ph1, vdd, schedule):
    time, out, ref, ph1, vdd = _waveforms(time, out, ref, ph1, vdd)
    fclk, lead, window, starts = _schedule(schedule)
    found = {name: window_figures(time, out, ref, ph1, vdd, start, window, lead)
             for name, start in zip(REGIONS, starts)}
    # the level held before a window and the level at its end agree once the loop has settled
    # from the common-mode step; the row chop_settle judges the difference
    worst_settle = max(entry["settle_uv"] for entry in found.values())
    result = {}
    for name in REGIONS:
        result[f"vos_{name}_uv"] = found[name]["vos_uv"]
        result[f"ripple_{name}_mv"] = found[name]["ripple_mv"]
    result["ripple_mv"] = max(found[name]["ripple_mv"] for name in REGIONS)
    result["settle_uv"] = worst_settle
    result["chop_khz"] = fclk / 2 / 1e3
    result["straight_share"] = float(np.mean([found[name]["straight_share"] for name in REGIONS]))
    return result


def table_figures(record, schedule):
    columns = tuple(real_column(record, column) for column in ("time", "out", "ref", "ph1", "vdd"))
    values = {}
    for name in SCHEDULE:
        column = real_array(name, real_column(schedule, name))
        if column.size != 1:
            raise MeasurementError("the schedule file must hold exactly one row")
        values[name] = float(column[0])
    return figures(*columns, values)
