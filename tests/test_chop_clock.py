import numpy as np
import pytest

from measure import MeasurementError, chop_clock

VDD = 3.3
PERIOD = 2e-6
START = 2e-6
STEP = 0.1e-9


def phases(stop=26e-6, gap=0.5e-9, straight_low_clock=False, overlap=False):
    # PH1 high in the straight phase; the divider toggles at every rising CLK edge
    time = np.arange(0, stop + STEP / 2, STEP)
    periods = np.floor((time - START) / PERIOD)
    running = time >= START
    if straight_low_clock:
        straight = ~running | (((time - START) % PERIOD) >= 0.4 * PERIOD)
    else:
        straight = ~running | (periods % 2 == 1)
    # each phase rises a gap after the other has fallen, or falls a gap after the other has risen
    late = np.roll(straight, int(round(gap / STEP)))
    if overlap:
        ph1, ph2 = np.where(straight | late, VDD, 0.0), np.where(~straight | ~late, VDD, 0.0)
    else:
        ph1, ph2 = np.where(straight & late, VDD, 0.0), np.where(~straight & ~late, VDD, 0.0)
    return time, {"vdd": np.full_like(time, VDD), "ph1": ph1, "ph1b": VDD - ph1, "ph2": ph2}


def test_equal_phases_of_one_clock_period():
    found = chop_clock.figures(*phases(), VDD, PERIOD, START)
    assert found["phase1_us"] == pytest.approx(2.0, abs=0.01)
    assert found["phase2_us"] == pytest.approx(2.0, abs=0.01)
    assert found["phase_ratio"] == pytest.approx(1.0, abs=0.01)
    assert found["dead_time_min_ns"] == pytest.approx(0.5, abs=0.15)


def test_phases_that_follow_the_clock_show_its_duty():
    found = chop_clock.figures(*phases(straight_low_clock=True), VDD, PERIOD, START)
    assert found["phase_ratio"] == pytest.approx(1.5, abs=0.02)


def test_overlapping_phases_give_a_negative_gap():
    found = chop_clock.figures(*phases(gap=1e-9, overlap=True), VDD, PERIOD, START)
    assert found["dead_time_min_ns"] < 0


def test_a_short_record_is_refused():
    with pytest.raises(MeasurementError, match="too soon"):
        chop_clock.figures(*phases(stop=8e-6), VDD, PERIOD, START)


def test_a_complement_that_does_not_follow_is_refused():
    time, waves = phases()
    waves["ph1b"] = waves["ph1"].copy()
    with pytest.raises(MeasurementError, match="complement"):
        chop_clock.figures(time, waves, VDD, PERIOD, START)


@pytest.mark.parametrize("levels, expected", [
    ({"ph1": VDD, "ph1b": 0.0, "ph2": 0.0}, 1),
    ({"ph1": 0.0, "ph1b": VDD, "ph2": VDD}, 0),
])
def test_the_phase_after_a_ramp(levels, expected):
    assert chop_clock.straight(levels, VDD) == expected


@pytest.mark.parametrize("levels", [
    {"ph1": VDD, "ph1b": 0.0, "ph2": VDD},
    {"ph1": 1.6, "ph1b": 1.7, "ph2": 0.0},
])
def test_outputs_that_are_no_phase_are_refused(levels):
    with pytest.raises(MeasurementError, match="no phase"):
        chop_clock.straight(levels, VDD)
