import numpy as np
import pytest

from measure import MeasurementError
from measure import transient
from wrdata import write_table

VDD = 3.3
SETTLE_START = 0.2e-6
TAU = 50e-9
RAMP = 100e-9
WINDOWS = [(0.0, 30e-6, 0.05, 0.0), (30e-6, 60e-6, -0.05, 0.0), (60e-6, 90e-6, 0.05, 1.65),
           (90e-6, 120e-6, -0.05, 1.65), (120e-6, 150e-6, 0.05, 3.3), (150e-6, 180e-6, -0.05, 3.3)]


def schedule(windows=WINDOWS):
    return [np.array(values) for values in zip(*windows)]


def stepped(time, windows, values, edge=100e-9):
    # piecewise constant per window, each change a linear edge starting at the window start
    knots, levels = [windows[0][0]], [values[0]]
    for (start, *_), previous, value in zip(windows[1:], values[:-1], values[1:]):
        knots += [start, start + edge]
        levels += [previous, value]
    return np.interp(time, knots, levels)


def record(gains, vdd_ramp=RAMP, ref_ramp=RAMP, dt=10e-9, windows=WINDOWS):
    time = np.round(np.arange(0, 180e-6 + dt / 2, dt), 12)
    vdd = VDD * np.clip(time / vdd_ramp, 0, 1)
    ref = VDD / 2 * np.clip(time / ref_ramp, 0, 1)
    vd = stepped(time, windows, [step for _, _, step, _ in windows])
    vcm = stepped(time, windows, [level for _, _, _, level in windows])
    out = ref + stepped(time, windows, [gains[level] * step for _, _, step, level in windows])
    first_final = VDD / 2 + gains[0.0] * 0.05
    rising = time < SETTLE_START
    settling = (time >= SETTLE_START) & (time <= 30e-6)
    out[rising] = ref[rising]
    out[settling] = first_final - 0.5 * np.exp(-(time[settling] - SETTLE_START) / TAU)
    vgsmax = np.minimum(vdd, 3.2) + 0.41 * np.exp(-((time - 100e-6) / 1e-6) ** 2)
    columns = {"time": time, "vdd": vdd, "ref": ref, "out": out, "vinp": vcm + vd / 2,
               "vinn": vcm - vd / 2, "vgsmax": vgsmax}
    return columns, first_final


def expected_startup(first_final):
    return (SETTLE_START + TAU * np.log(0.5 / (0.01 * first_final)) - 0.9 * RAMP) * 1e6


@pytest.mark.parametrize("gains, error, where", [
    ({0.0: 10.06, 1.65: 9.98, 3.3: 9.96}, 0.6, 0.0),
    ({0.0: 10.04, 1.65: 9.98, 3.3: 9.93}, 0.7, 3.3),
    ({0.0: 9.96, 1.65: 10.02, 3.3: 10.05}, 0.5, 3.3),
])
def test_gain_error_startup_and_vgs(gains, error, where):
    columns, first_final = record(gains)
    figures = transient.figures(**columns, **dict(zip(("tstart", "tend", "vd", "vcm"), schedule())))
    assert figures["error_pct"] == pytest.approx(error, abs=1e-6)
    assert figures["worst_vcm_v"] == where
    assert figures["startup_us"] == pytest.approx(expected_startup(first_final), abs=0.01)
    assert figures["max_vgs_v"] == pytest.approx(3.61, abs=1e-3)


@pytest.mark.parametrize("vdd_ramp, ref_ramp", [(60e-9, RAMP), (RAMP, 60e-9)])
def test_startup_waits_for_the_later_supply(vdd_ramp, ref_ramp):
    columns, first_final = record({0.0: 10, 1.65: 10, 3.3: 10}, vdd_ramp, ref_ramp)
    startup = transient.startup_time(columns["time"], columns["vdd"], columns["ref"], columns["out"], 0, 30e-6)
    assert startup * 1e6 == pytest.approx(expected_startup(first_final), abs=0.01)


@pytest.mark.parametrize("gain, error", [(0.0, 100.0), (20.0, 100.0)])
def test_dead_or_doubled_output(gain, error):
    columns, _ = record({0.0: gain, 1.65: gain, 3.3: gain})
    columns["out"] = np.where(columns["time"] <= 30e-6, columns["ref"] + gain * 0.05, columns["out"])
    errors = transient.gain_errors(columns["time"], columns["out"], columns["vinp"], columns["vinn"], *schedule())
    assert max(abs(value) for value in errors.values()) == pytest.approx(error)


def test_failures():
    gains = {0.0: 10, 1.65: 10, 3.3: 10}
    columns, first_final = record(gains)
    ringing = columns.copy()
    late = columns["time"] > 10e-6
    ringing["out"] = np.where(late & (columns["time"] <= 30e-6),
                              first_final + 0.05 * np.cos(2 * np.pi * columns["time"] / 1e-6), columns["out"])
    with pytest.raises(MeasurementError, match="never enters"):
        transient.figures(**ringing, **dict(zip(("tstart", "tend", "vd", "vcm"), schedule())))
    with pytest.raises(MeasurementError, match="lacks a -vd"):
        transient.gain_errors(columns["time"], columns["out"], columns["vinp"], columns["vinn"],
                              *schedule(WINDOWS[:5]))
    with pytest.raises(MeasurementError, match="not covered"):
        transient.gain_errors(columns["time"], columns["out"], columns["vinp"], columns["vinn"],
                              *schedule(WINDOWS + [(180e-6, 200e-6, 0.05, 2.0)]))
    with pytest.raises(MeasurementError, match="the schedule says"):
        transient.gain_errors(columns["time"], columns["out"], columns["vinp"] * 1.01, columns["vinn"],
                              *schedule())
    with pytest.raises(MeasurementError, match="overlap"):
        transient.schedule(*schedule([(0, 40e-6, 0.05, 0.0), (30e-6, 60e-6, -0.05, 0.0)]))
    broken = columns.copy()
    broken["out"] = columns["out"].copy()
    broken["out"][100] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        transient.figures(**broken, **dict(zip(("tstart", "tend", "vd", "vcm"), schedule())))


def test_post_script(tmp_path, run_post):
    columns, first_final = record({0.0: 10.02, 1.65: 9.95, 3.3: 10.01}, dt=50e-9)
    write_table(tmp_path / "transient.dat", columns)
    code, _, error = run_post("post_transient.py")
    assert code != 0 and "steps.dat: file not found" in error
    write_table(tmp_path / "steps.dat", dict(zip(("tstart", "tend", "vd", "vcm"), schedule())))
    code, figures, error = run_post("post_transient.py")
    assert code == 0, error
    assert figures["error_pct"] == pytest.approx(0.5, abs=1e-4)
    assert figures["worst_vcm_v"] == 1.65
    assert figures["startup_us"] == pytest.approx(expected_startup(first_final), abs=0.03)
    assert set(figures) == {"error_pct", "worst_vcm_v", "startup_us", "max_vgs_v"}


FCLK = 500e3
FIRST_EDGE = 1e-6
CLOCK_EDGE = 10e-9


def clock(time, fclk=FCLK, first=FIRST_EDGE, duty=0.4, stop=None):
    # 10 ns ramps, 40 % duty at the half-supply crossings
    period = 1 / fclk
    knots, levels = [0.0], [0.0]
    start = first - CLOCK_EDGE / 2
    while start < (time[-1] if stop is None else stop):
        knots += [start, start + CLOCK_EDGE, start + duty * period, start + duty * period + CLOCK_EDGE]
        levels += [0.0, VDD, VDD, 0.0]
        start += period
    return np.interp(time, knots, levels), np.array(knots[1::4]) + CLOCK_EDGE / 2


def chopped_record(gains, ripple, fclk=FCLK):
    # OUT carries a square wave of the chopping phase, with its amplitude set per window
    columns, first_final = record(gains, dt=10e-9)
    time = columns["time"]
    columns["clk"], edges = clock(time, fclk)
    knots, levels = [0.0], [0.0]
    for index, edge in enumerate(edges):
        knots += [edge - CLOCK_EDGE / 2, edge + CLOCK_EDGE / 2]
        levels += [levels[-1], -1.0 if index % 2 else 1.0]
    phase = np.interp(time, knots, levels)
    amplitude = stepped(time, WINDOWS, [ripple[level] for _, _, _, level in WINDOWS])
    columns["out"] = columns["out"] + amplitude * phase
    return columns, first_final


def chopped_figures(columns, windows=WINDOWS, fclk=FCLK):
    return transient.figures(**columns, **dict(zip(("tstart", "tend", "vd", "vcm"), schedule(windows))), fclk=fclk)


RIPPLE = {0.0: 4e-3, 1.65: 9e-3, 3.3: 14e-3}


def averaged_startup(columns, final, length=2 / FCLK, end=30e-6):
    # the last time the mean over the preceding chopping period lies outside the band, by
    # brute force on a 10 ns grid
    time, out = columns["time"], columns["out"]
    grid = np.arange(length, end, 10e-9)
    means = np.array([np.trapezoid(np.interp(np.linspace(at - length, at, 2001), time, out), dx=length / 2000)
                      for at in grid]) / length
    outside = np.flatnonzero(np.abs(means - final) > 0.01 * final)
    return (grid[outside[-1]] - 0.9 * RAMP) * 1e6


def test_trailing_mean():
    time = np.concatenate((np.linspace(0, 1e-6, 7), np.linspace(1.1e-6, 5e-6, 13)))
    values = np.sin(2e6 * time) + 3e5 * time
    times, means = transient.trailing_mean(time, values, 2e-6)
    assert times[0] >= 2e-6 and times[-1] == 5e-6
    for at, mean in zip(times, means):
        fine = np.linspace(at - 2e-6, at, 20001)
        assert mean == pytest.approx(np.trapezoid(np.interp(fine, time, values), fine) / 2e-6, abs=1e-8)
    with pytest.raises(MeasurementError, match="shorter than the averaging length"):
        transient.trailing_mean(time, values, 6e-6)


def test_rising_edges_of_the_clock():
    time = np.round(np.arange(0, 20e-6, 1e-9), 12)
    clk, expected = clock(time)
    edges = transient.rising_edges(time, clk, FCLK)
    assert edges == pytest.approx(expected[:len(edges)], abs=1e-12)
    assert len(edges) == 10 and edges[0] == pytest.approx(FIRST_EDGE, abs=1e-12)
    with pytest.raises(MeasurementError, match="periods of 600000 Hz apart"):
        transient.rising_edges(time, clk, 600e3)
    stopped, _ = clock(time, stop=12e-6)
    stopped = np.where(time > 15e-6, clock(time)[0], stopped)
    with pytest.raises(MeasurementError, match="apart"):
        transient.rising_edges(time, stopped, FCLK)
    with pytest.raises(MeasurementError, match="0 rising edges"):
        transient.rising_edges(time, np.zeros_like(time), FCLK)


def test_last_whole_chopping_period_of_a_window():
    edges = FIRST_EDGE + np.arange(40) / FCLK
    periods = transient.ChoppingPeriods(edges, FCLK)
    assert periods.last(0.0, 30e-6) == pytest.approx((25e-6, 29e-6), abs=1e-15)
    assert periods.before_last(0.0, 30e-6) == pytest.approx((23e-6, 27e-6), abs=1e-15)
    assert periods.last(30e-6, 38.5e-6) == pytest.approx((33e-6, 37e-6), abs=1e-15)
    assert periods.last(30e-6, 35.5e-6) == pytest.approx((31e-6, 35e-6), abs=1e-15)
    with pytest.raises(MeasurementError, match="a CLK period before"):
        periods.before_last(30e-6, 35.5e-6)
    with pytest.raises(MeasurementError, match="holds no whole chopping period"):
        periods.last(30e-6, 34.9e-6)


@pytest.mark.parametrize("gains, error, where", [
    ({0.0: 10.06, 1.65: 9.98, 3.3: 9.96}, 0.6, 0.0),
    ({0.0: 9.96, 1.65: 10.02, 3.3: 10.05}, 0.5, 3.3),
])
def test_chopped_levels_are_averaged_over_whole_periods(gains, error, where):
    columns, first_final = chopped_record(gains, RIPPLE)
    figures = chopped_figures(columns)
    assert figures["error_pct"] == pytest.approx(error, abs=1e-4)
    assert figures["worst_vcm_v"] == where
    assert figures["startup_us"] == pytest.approx(averaged_startup(columns, first_final), abs=0.015)
    assert figures["ripple_mv"] == pytest.approx(28.0, abs=1e-6)
    assert figures["drift_uv"] == pytest.approx(0.0, abs=0.05)

    # the last tenth of each window holds one and a half CLK periods, which the ripple biases
    unchopped = dict(columns)
    del unchopped["clk"]
    assert abs(transient.figures(**unchopped, **dict(zip(("tstart", "tend", "vd", "vcm"), schedule())))["error_pct"]
               - error) > 0.1


def test_chopped_startup_through_a_ripple_wider_than_the_band():
    columns, first_final = chopped_record({0.0: 10, 1.65: 10, 3.3: 10}, {0.0: 30e-3, 1.65: 9e-3, 3.3: 14e-3})
    with pytest.raises(MeasurementError, match="never enters"):
        transient.startup_time(columns["time"], columns["vdd"], columns["ref"], columns["out"], 0, 30e-6)
    startup = chopped_figures(columns)["startup_us"]
    assert startup == pytest.approx(averaged_startup(columns, first_final), abs=0.015)


def test_chopped_level_still_moving():
    columns, _ = chopped_record({0.0: 10, 1.65: 10, 3.3: 10}, RIPPLE)
    time = columns["time"]
    start = 60e-6
    tail = (time >= start) & (time < 90e-6)
    columns["out"] = columns["out"] + np.where(tail, 50e-3 * np.exp(-(time - start) / 8e-6), 0.0)
    with pytest.raises(MeasurementError, match="window at 6e-05 s: .* has not settled"):
        chopped_figures(columns)


def test_chopped_record_failures():
    columns, _ = chopped_record({0.0: 10, 1.65: 10, 3.3: 10}, RIPPLE)
    short = WINDOWS[:5] + [(150e-6, 153e-6, -0.05, 3.3)]
    with pytest.raises(MeasurementError, match="holds no whole chopping period"):
        chopped_figures(columns, short)
    with pytest.raises(MeasurementError, match="both CLK and its frequency"):
        chopped_figures(columns, fclk=None)
    with pytest.raises(MeasurementError, match="apart"):
        chopped_figures(columns, fclk=250e3)


def test_chopped_post_script(tmp_path, run_post):
    columns, _ = chopped_record({0.0: 10.02, 1.65: 9.95, 3.3: 10.01}, RIPPLE)
    write_table(tmp_path / "transient.dat", columns)
    write_table(tmp_path / "steps.dat", dict(zip(("tstart", "tend", "vd", "vcm"), schedule())))
    code, _, error = run_post("post_transient_chopped.py")
    assert code != 0 and "clock.dat: file not found" in error
    write_table(tmp_path / "clock.dat", {"fclk": [FCLK]})
    code, figures, error = run_post("post_transient_chopped.py")
    assert code == 0, error
    assert figures["error_pct"] == pytest.approx(0.5, abs=1e-4)
    assert figures["worst_vcm_v"] == 1.65
    assert set(figures) == {"error_pct", "worst_vcm_v", "startup_us", "max_vgs_v", "ripple_mv", "drift_uv"}
    del columns["clk"]
    write_table(tmp_path / "transient.dat", columns)
    code, _, error = run_post("post_transient_chopped.py")
    assert code != 0 and "clk" in error
