import numpy as np

from measure import MeasurementError
from measure.common import real_array, same_length, window_mean
from measure.spicedata import real_column

NOMINAL_GAIN = 10.0
SETTLE_FRACTION = 0.1
SUPPLY_LEVEL = 0.9
OUTPUT_BAND = 0.01
VD_TOLERANCE = 0.02
CLOCK_TOLERANCE = 0.01
# a settled level may move by this share of the window's nominal output between the last whole
# chopping period and the one a CLK period before it
DRIFT_SHARE = 1e-4


def schedule(tstart, tend, vd, vcm):
    tstart = real_array("tstart", tstart)
    tend = real_array("tend", tend)
    vd = real_array("vd", vd)
    vcm = real_array("vcm", vcm)
    same_length(tstart=tstart, tend=tend, vd=vd, vcm=vcm)
    order = np.argsort(tstart, kind="stable")
    tstart, tend, vd, vcm = tstart[order], tend[order], vd[order], vcm[order]
    if np.any(tend <= tstart):
        raise MeasurementError("a step window ends before it starts")
    if np.any(tstart[1:] < tend[:-1]):
        raise MeasurementError("step windows overlap")
    return tstart, tend, vd, vcm


def last_tenth(start, end):
    return end - SETTLE_FRACTION * (end - start), end


def settled(time, values, start, end, span=last_tenth):
    mean, _ = window_mean(time, values, *span(start, end))
    return mean


def rising_edges(time, clk, fclk):
    time, clk = _waveforms(time=time, clk=clk)
    if not (np.isfinite(fclk) and fclk > 0):
        raise MeasurementError(f"clock frequency {fclk!r} is not a positive number")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not monotonic")
    level = 0.5 * (np.min(clk) + np.max(clk))
    below = clk < level
    index = np.flatnonzero(below[:-1] & ~below[1:])
    if index.size < 3:
        raise MeasurementError(f"CLK has {index.size} rising edges, at least 3 needed")
    fraction = (level - clk[index]) / (clk[index + 1] - clk[index])
    edges = time[index] + fraction * (time[index + 1] - time[index])
    spacing = np.diff(edges) * fclk
    if np.any(np.abs(spacing - 1) > CLOCK_TOLERANCE):
        raise MeasurementError(f"CLK's rising edges lie {np.min(spacing):.4g} to {np.max(spacing):.4g} periods "
                               f"of {fclk:.6g} Hz apart")
    return edges


class ChoppingPeriods:
    # a chopping period is two CLK periods from a rising edge, one in each phase
    def __init__(self, edges, fclk):
        self.edges = np.asarray(edges, dtype=float)
        self.length = 2 / fclk

    def _last_index(self, start, end):
        fits = np.flatnonzero((self.edges >= start) & (self.edges + self.length <= end))
        if fits.size == 0:
            raise MeasurementError(f"the window {start:g} .. {end:g} s holds no whole chopping period")
        return int(fits[-1])

    def last(self, start, end):
        edge = self.edges[self._last_index(start, end)]
        return float(edge), float(edge + self.length)

    def before_last(self, start, end):
        index = self._last_index(start, end) - 1
        if index < 0 or self.edges[index] < start:
            raise MeasurementError(f"the window {start:g} .. {end:g} s holds no whole chopping period "
                                   "a CLK period before its last one")
        edge = self.edges[index]
        return float(edge), float(edge + self.length)


def _waveforms(**waveforms):
    arrays = {name: real_array(name, values, 3) for name, values in waveforms.items()}
    same_length(**arrays)
    return arrays.values()


def gain_errors(time, out, vinp, vinn, tstart, tend, vd, vcm, span=last_tenth):
    time, out, vinp, vinn = _waveforms(time=time, out=out, vinp=vinp, vinn=vinn)
    tstart, tend, vd, vcm = schedule(tstart, tend, vd, vcm)
    levels = {}
    for start, end, step, level in zip(tstart, tend, vd, vcm):
        if step == 0:
            continue
        applied = settled(time, vinp, start, end, span) - settled(time, vinn, start, end, span)
        if abs(applied - step) > VD_TOLERANCE * abs(step):
            raise MeasurementError(f"window at {start:g} s: INP-INN is {applied * 1e3:.3f} mV, "
                                   f"the schedule says {step * 1e3:.3f} mV")
        sign = "+" if step > 0 else "-"
        entry = levels.setdefault(round(float(level), 6), {})
        if sign in entry:
            raise MeasurementError(f"vcm = {level:g} V has two {sign}vd windows")
        entry[sign] = (step, settled(time, out, start, end, span))
    if not levels:
        raise MeasurementError("no sense step windows in the schedule")
    errors = {}
    for level, entry in levels.items():
        if set(entry) != {"+", "-"}:
            raise MeasurementError(f"vcm = {level:g} V lacks a {'+' if '+' not in entry else '-'}vd window")
        (high_step, high_out), (low_step, low_out) = entry["+"], entry["-"]
        gain = (high_out - low_out) / (high_step - low_step)
        errors[level] = 100 * (gain / NOMINAL_GAIN - 1)
    return errors


def _rise_time(time, values, level, name):
    above = np.flatnonzero(values >= level)
    if above.size == 0:
        raise MeasurementError(f"{name} never reaches {SUPPLY_LEVEL:.0%} of its final value")
    index = int(above[0])
    if index == 0:
        return float(time[0])
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def trailing_mean(time, values, length):
    # mean over the preceding length at every sample from time[0] + length on, exact for the
    # piecewise linear waveform
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    times = time[time >= time[0] + length]
    if times.size == 0:
        raise MeasurementError(f"the record is shorter than the averaging length of {length:g} s")
    earlier = times - length
    index = np.clip(np.searchsorted(time, earlier, side="right") - 1, 0, len(time) - 2)
    earlier_area = area[index] + (earlier - time[index]) * (values[index] + np.interp(earlier, time, values)) / 2
    return times, (area[time >= time[0] + length] - earlier_area) / length


def startup_time(time, vdd, ref, out, first_start, first_end, span=last_tenth, average=None):
    time, vdd, ref, out = _waveforms(time=time, vdd=vdd, ref=ref, out=out)
    vdd_final = settled(time, vdd, first_start, first_end, span)
    ref_final = settled(time, ref, first_start, first_end, span)
    out_final = settled(time, out, first_start, first_end, span)
    if vdd_final <= 0 or ref_final <= 0:
        raise MeasurementError("VDD or REF does not settle to a positive value in the first window")
    ready = max(_rise_time(time, vdd, SUPPLY_LEVEL * vdd_final, "VDD"),
                _rise_time(time, ref, SUPPLY_LEVEL * ref_final, "REF"))
    if ready >= first_end:
        raise MeasurementError("VDD and REF reach 90% only after the first window")

    # a chopped output is judged by its mean over the last whole chopping period, which removes
    # the ripple; the first mean ends one period into the record, so a start-up shorter than that
    # reads as the period
    watched_time, watched = (time, out) if average is None else trailing_mean(time, out, average)
    first = max(ready, watched_time[0])
    if first >= first_end:
        raise MeasurementError("the first window ends before the output can be watched")
    band = OUTPUT_BAND * abs(out_final)
    after = (watched_time >= first) & (watched_time <= first_end)
    times = np.concatenate(([first], watched_time[after]))
    values = np.concatenate(([np.interp(first, watched_time, watched)], watched[after]))
    outside = np.flatnonzero(np.abs(values - out_final) > band)
    if outside.size == 0:
        return first - ready
    last = int(outside[-1])
    if last == len(values) - 1:
        raise MeasurementError("output never enters the 1% band of its settled value")
    # entry into the band between the last point outside and the next one
    error_out = abs(values[last] - out_final) - band
    error_in = abs(values[last + 1] - out_final) - band
    fraction = error_out / (error_out - error_in)
    return float(times[last] + fraction * (times[last + 1] - times[last]) - ready)


def chopped_figures(time, out, ref, periods, tstart, tend, vd):
    ripple, drift = 0.0, 0.0
    signal = out - ref
    for start, end, step in zip(tstart, tend, vd):
        level, spread = window_mean(time, signal, *periods.last(start, end))
        moved = abs(level - window_mean(time, signal, *periods.before_last(start, end))[0])
        if moved > DRIFT_SHARE * NOMINAL_GAIN * abs(step):
            raise MeasurementError(f"window at {start:g} s: the level averaged over whole chopping periods "
                                   f"moves by {moved * 1e6:.1f} uV in the last CLK period, "
                                   "the loop has not settled")
        ripple = max(ripple, spread)
        drift = max(drift, moved)
    return {"ripple_mv": ripple * 1e3, "drift_uv": drift * 1e6}


def figures(time, vdd, ref, out, vinp, vinn, vgsmax, tstart, tend, vd, vcm, clk=None, fclk=None):
    time, vdd, ref, out, vinp, vinn, vgsmax = _waveforms(time=time, vdd=vdd, ref=ref, out=out, vinp=vinp,
                                                         vinn=vinn, vgsmax=vgsmax)
    if (clk is None) != (fclk is None):
        raise MeasurementError("a chopped record needs both CLK and its frequency")
    starts, ends, steps, _ = schedule(tstart, tend, vd, vcm)
    span, average, chopped = last_tenth, None, {}
    if clk is not None:
        periods = ChoppingPeriods(rising_edges(time, clk, fclk), fclk)
        span, average = periods.last, periods.length
        chopped = chopped_figures(time, out, ref, periods, starts, ends, steps)

    errors = gain_errors(time, out, vinp, vinn, tstart, tend, vd, vcm, span)
    worst = max(errors, key=lambda level: abs(errors[level]))
    return {
        "error_pct": abs(errors[worst]),
        "worst_vcm_v": worst,
        "startup_us": startup_time(time, vdd, ref, out, starts[0], ends[0], span, average) * 1e6,
        "max_vgs_v": float(np.max(vgsmax)),
        **chopped,
    }


def table_figures(table, steps, clock=None):
    columns = [real_column(table, name) for name in ("time", "vdd", "ref", "out", "vinp", "vinn", "vgsmax")]
    columns += [real_column(steps, name) for name in ("tstart", "tend", "vd", "vcm")]
    if clock is None:
        return figures(*columns)
    fclk = real_array("fclk", real_column(clock, "fclk"))
    if fclk.size != 1:
        raise MeasurementError("the clock file must hold exactly one row")
    return figures(*columns, clk=real_column(table, "clk"), fclk=float(fclk[0]))
