import numpy as np
import pytest

from measure import MeasurementError, chop

VDD = 3.3
FCLK = 500e3
PERIOD = 1 / FCLK
LEAD = 0.3e-6
STARTS = (0.3e-6, 7.3e-6, 14.3e-6)
WINDOW = 2 * PERIOD
SCHEDULE = {"fclk": FCLK, "lead": LEAD, "start1": STARTS[0], "start2": STARTS[1], "start3": STARTS[2],
            "window": WINDOW}


def record(levels=None, straight=3e-3, crossed=-1e-3, straight_low=False, drift=None, step=5e-9,
           stop=STARTS[2] + WINDOW):
    # straight between windows; inside a window crossed for one CLK period and straight for the
    # next, as the divider gives, or straight while CLK is low, as a clock without its divider gives
    time = np.arange(0, stop + step / 2, step)
    straight_now = np.ones_like(time, dtype=bool)
    offset = np.zeros_like(time)
    for number, start in enumerate(STARTS):
        inside = (time >= start) & (time < start + WINDOW)
        into = (time - start) % PERIOD
        if straight_low:
            straight_now[inside] = into[inside] >= 0.4 * PERIOD
        else:
            straight_now[inside] = (time[inside] - start) >= PERIOD
        if levels is not None:
            # each region's level holds from its common-mode step to the next one
            begin = STARTS[number] - 2 * LEAD if number else 0.0
            end = STARTS[number + 1] - 2 * LEAD if number < 2 else np.inf
            offset[(time >= begin) & (time < end)] = levels[number]
    ph1 = np.where(straight_now, VDD, 0.0)
    level = np.where(straight_now, straight, crossed) + offset
    if drift is not None:
        level = level + drift * time / stop
    ref = np.full_like(time, VDD / 2)
    return time, ref + chop.NOMINAL_GAIN * level, ref, ph1, np.full_like(time, VDD)


def test_the_period_average_of_an_asymmetric_wave():
    # straight +3 mV and crossed -1 mV in equal halves average to +1 mV
    found = chop.figures(*record(), SCHEDULE)
    for name in chop.REGIONS:
        # the 5 ns grid puts a few uV of interpolation at the phase edges
        assert found[f"vos_{name}_uv"] == pytest.approx(1000, abs=3)
    assert found["ripple_mv"] == pytest.approx(chop.NOMINAL_GAIN * 4, abs=1e-6)
    assert found["chop_khz"] == pytest.approx(250)
    assert found["straight_share"] == pytest.approx(0.5, abs=0.01)


def test_phases_that_follow_clk_weight_the_straight_level():
    # straight while CLK is low, 60 % of the time: 0.6 * 3 mV + 0.4 * -1 mV = 1.4 mV
    found = chop.figures(*record(straight_low=True), SCHEDULE)
    assert found["vos_mid_uv"] == pytest.approx(1400, abs=5)
    assert found["straight_share"] == pytest.approx(0.6, abs=0.01)


def test_a_symmetric_wave_leaves_the_offset_of_each_region():
    found = chop.figures(*record(levels=(-80e-6, 20e-6, 50e-6), straight=2e-3, crossed=-2e-3), SCHEDULE)
    assert found["vos_mid_uv"] == pytest.approx(-80, abs=3)
    assert found["vos_n_uv"] == pytest.approx(20, abs=3)
    assert found["vos_p_uv"] == pytest.approx(50, abs=3)


def test_a_loop_still_moving_shows_in_the_settling_figure():
    # 0.5 mV of drift over the 18.3 us record moves each 4 us window by about 109 uV
    found = chop.figures(*record(drift=0.5e-3), SCHEDULE)
    assert found["settle_uv"] == pytest.approx(0.5e3 * 4e-6 / (STARTS[2] + WINDOW), rel=0.05)
    assert chop.figures(*record(), SCHEDULE)["settle_uv"] < 1


def test_a_window_that_ends_in_the_other_phase_is_refused():
    time, out, ref, ph1, vdd = record()
    stop = STARTS[0] + WINDOW
    ph1 = np.where((time > stop - 0.5e-6) & (time < stop), 0.0, ph1)
    with pytest.raises(MeasurementError, match="another phase"):
        chop.figures(time, out, ref, ph1, vdd, SCHEDULE)


def test_a_window_of_the_wrong_length_is_refused():
    with pytest.raises(MeasurementError, match="two periods"):
        chop.figures(*record(), {**SCHEDULE, "window": 1.5 * PERIOD})


def test_a_record_that_stops_inside_a_window_is_refused():
    with pytest.raises(MeasurementError, match="does not hold"):
        chop.figures(*record(stop=STARTS[2] + PERIOD), SCHEDULE)


def test_a_missing_schedule_entry_is_refused():
    schedule = dict(SCHEDULE)
    del schedule["start3"]
    with pytest.raises(MeasurementError, match="start3"):
        chop.figures(*record(), schedule)


def test_the_largest_ripple_is_kept():
    time, out, ref, ph1, vdd = record()
    # a 50 mV spike on the straight level inside the n window only
    spike = (time > STARTS[1] + 3e-6) & (time < STARTS[1] + 3.01e-6)
    out = out + np.where(spike, 0.05, 0.0)
    found = chop.figures(time, out, ref, ph1, vdd, SCHEDULE)
    assert found["ripple_n_mv"] == pytest.approx(90, abs=0.5)
    assert found["ripple_mv"] == pytest.approx(90, abs=0.5)
    assert found["ripple_mid_mv"] == pytest.approx(40, abs=1e-6)


def test_a_broken_record_is_refused():
    time, out, ref, ph1, vdd = record()
    with pytest.raises(MeasurementError):
        chop.figures(time[::-1], out, ref, ph1, vdd, SCHEDULE)
    with pytest.raises(MeasurementError):
        chop.figures(time, out[:-1], ref, ph1, vdd, SCHEDULE)
