import numpy as np

from measure import MeasurementError
from measure.common import complex_array, level_crossings, real_array, same_length
from measure.spicedata import complex_column, real_column

MIN_LOW_FREQUENCY_GAIN = 10.0
MAX_LOW_FREQUENCY_PHASE = 135.0
PHASES = ("straight", "crossed")
# a phase line is high above this share of the supply and low below the rest of it
PHASE_HIGH = 0.9
# a divider that keeps its phase draws pA to nA from the holds together, one that fights them about 0.2 mA
HOLD_LIMIT = 1e-6


def tian_loop_gain(v1, i1, v2, i2):
    # general two-port form from Tian et al., "Striving for small-signal stability"
    # v is v(xl) and i is i(vloop) flowing from xo to xl, with vloop from xo (+) to xl (-)
    # and iloop pushing into xl. The result equals (Y12 + Y21)/(Y11 + Y22) of the network
    # seen from the probe and is positive for negative feedback.
    v1 = complex_array("v1", v1)
    i1 = complex_array("i1", i1)
    v2 = complex_array("v2", v2)
    i2 = complex_array("i2", i2)
    same_length(v1=v1, i1=i1, v2=v2, i2=i2)
    ratio = 2 * (i1 * v2 - v1 * i2) - v1 - i2
    with np.errstate(divide="ignore", invalid="ignore"):
        loop_gain = ratio / (1 - ratio)
    if not np.all(np.isfinite(loop_gain)):
        raise MeasurementError("probe data give an infinite loop gain")
    return loop_gain


def _frequency(frequency):
    frequency = real_array("frequency", frequency, 2)
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must be positive and rising")
    return frequency


def phase_margin(frequency, loop_gain):
    frequency = _frequency(frequency)
    loop_gain = complex_array("loop gain", loop_gain, 2)
    same_length(frequency=frequency, loop_gain=loop_gain)
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise MeasurementError("loop gain is exactly zero at some frequency")
    if magnitude[0] < MIN_LOW_FREQUENCY_GAIN:
        raise MeasurementError(f"|T| at {frequency[0]:g} Hz is {magnitude[0]:.3g}, "
                               f"below {MIN_LOW_FREQUENCY_GAIN:g}")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > MAX_LOW_FREQUENCY_PHASE:
        # a negative-feedback loop starts near 0 degrees, a reversed probe near 180
        raise MeasurementError(f"loop gain phase at {frequency[0]:g} Hz is {phase[0]:.1f} deg, "
                               "not a negative-feedback loop")
    crossings = level_crossings(frequency, magnitude)
    if not crossings:
        raise MeasurementError("|T| never crosses 1")
    margins = []
    for crossing, index, fraction in crossings:
        angle = phase[index] + fraction * (phase[index + 1] - phase[index])
        margins.append((180 + angle, crossing))
    # every crossing counts, so a peaking loop shows its worst margin
    margin, crossing = min(margins)
    return float(margin), float(crossing)


def unity_gain_frequency(frequency, gain):
    frequency = _frequency(frequency)
    gain = complex_array("open-loop gain", gain, 2)
    same_length(frequency=frequency, gain=gain)
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasurementError("open-loop gain is exactly zero at some frequency")
    if magnitude[0] < 1:
        raise MeasurementError(f"open-loop gain at {frequency[0]:g} Hz is already below 1")
    crossings = level_crossings(frequency, magnitude)
    if not crossings:
        raise MeasurementError("open-loop gain never falls to 1")
    return crossings[0][0]


def split_sweeps(frequency):
    frequency = real_array("frequency", frequency, 2)
    starts = [0] + [int(index) + 1 for index in np.flatnonzero(np.diff(frequency) <= 0)]
    ends = starts[1:] + [len(frequency)]
    return [slice(start, end) for start, end in zip(starts, ends)]


def figures(vcm, frequency, v1, i1, v2, i2, vout=None, vid=None):
    # without vout and vid (the buffer) no unity-gain frequency is taken
    vcm = real_array("vcm", vcm, 2)
    frequency = real_array("frequency", frequency, 2)
    same_length(vcm=vcm, frequency=frequency, v1=v1, i1=i1, v2=v2, i2=i2)
    loop_gain = tian_loop_gain(v1, i1, v2, i2)
    with_gain = vout is not None or vid is not None
    if with_gain:
        vout = complex_array("vout", vout, 2)
        vid = complex_array("vid", vid, 2)
        same_length(vcm=vcm, vout=vout, vid=vid)
        if np.any(vid == 0):
            raise MeasurementError("vid is exactly zero at some frequency")

    points = []
    for sweep in split_sweeps(frequency):
        level = vcm[sweep]
        if np.ptp(level) > 1e-6:
            raise MeasurementError(f"vcm changes inside one frequency sweep ({level.min():g} to {level.max():g} V)")
        try:
            margin, crossing = phase_margin(frequency[sweep], loop_gain[sweep])
            unity = unity_gain_frequency(frequency[sweep], vout[sweep] / vid[sweep]) if with_gain else 0.0
        except MeasurementError as error:
            raise MeasurementError(f"vcm = {level[0]:.4f} V: {error}") from None
        points.append((margin, crossing, unity, float(level[0])))

    margin, crossing, _, level = min(points)
    result = {
        "pm_deg": margin,
        "crossing_mhz": crossing / 1e6,
        "pm_vcm_v": level,
        "vcm_points": float(len(points)),
    }
    if with_gain:
        unity, level = min((point[2], point[3]) for point in points)
        result["gbw_mhz"] = unity / 1e6
        result["gbw_vcm_v"] = level
    return result


def table_figures(table, open_loop=True):
    probe = (real_column(table, "vcm"), real_column(table, "frequency"),
             complex_column(table, "v1"), complex_column(table, "i1"),
             complex_column(table, "v2"), complex_column(table, "i2"))
    if not open_loop:
        return figures(*probe)
    return figures(*probe, complex_column(table, "vout"), complex_column(table, "vid"))


def check_phase(level, ph1, ph2, rail, hold, phase):
    # PH1 high and PH2 low is the straight phase, the reverse the crossed one
    if phase not in PHASES:
        raise MeasurementError(f"unknown chopper phase '{phase}'")
    level = real_array("level", level)
    ph1 = real_array("ph1", ph1)
    ph2 = real_array("ph2", ph2)
    rail = real_array("rail", rail)
    hold = real_array("hold", hold)
    same_length(level=level, ph1=ph1, ph2=ph2, rail=rail, hold=hold)
    if np.any(rail <= 0):
        raise MeasurementError("the supply in the phase record is not positive")
    high, low = (ph1, ph2) if phase == "straight" else (ph2, ph1)
    wrong = np.flatnonzero((high < PHASE_HIGH * rail) | (low > (1 - PHASE_HIGH) * rail))
    if wrong.size:
        first = wrong[0]
        raise MeasurementError(f"the bench wants the {phase} phase, but {wrong.size} of {level.size} levels are "
                               f"not in it, the first at {level[first]:.4f} V with PH1 {ph1[first]:.3f} V and "
                               f"PH2 {ph2[first]:.3f} V")
    worst = int(np.argmax(np.abs(hold)))
    if abs(hold[worst]) > HOLD_LIMIT:
        raise MeasurementError(f"the holds on the divider carry {hold[worst] * 1e6:.3g} uA at {level[worst]:.4f} V, "
                               "so the divider does not keep the phase by itself")
    return int(level.size)


def table_phase(table, phase):
    names = ("level", "ph1", "ph2", "rail", "hold")
    return check_phase(*(real_column(table, name) for name in names), phase)
