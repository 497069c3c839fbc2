import numpy as np
from scipy.optimize import least_squares

from measure import MeasurementError
from measure.common import complex_array, real_array, same_length
from measure.gmt import variation_window

# The pair law is fitted from 6 thermal voltages of overdrive above the device's own threshold, where
# moderate inversion has ended (0.155 V at 27 C), up to 0.9 V. Each pair device works from IB/2 at
# mid-rail to 2 IB on the 4 IB rails, which takes it to 0.78 V at slow_hot, so the window covers every
# current it carries. Both ends are the device's own and not the pair's, so a pair drawn too wide for
# the law still runs below the window and shows up as a model error.
STRONG_INVERSION_THERMAL = 6
STRONG_INVERSION_TOP = 0.9
BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19
MIN_WINDOW_POINTS = 8
THRESHOLD_TOLERANCE = 1e-5
MAX_ITERATIONS = 200

MATCH_TOLERANCE = 2e-3


def _sweep(name, x, y, min_points):
    x = real_array(f"{name} sweep", x, min_points)
    y = real_array(name, y, min_points)
    same_length(**{f"{name} sweep": x, name: y})
    if np.any(np.diff(x) <= 0):
        raise MeasurementError(f"{name} sweep does not rise monotonically")
    return x, y


def max_slope_threshold(vgs, current):
    """Threshold by extrapolating sqrt(I) from the point of its steepest slope."""
    vgs, current = _sweep("drain current", vgs, current, 5)
    root = np.sqrt(np.abs(current))
    slope = np.gradient(root, vgs)
    steepest = int(np.argmax(slope))
    if slope[steepest] <= 0:
        raise MeasurementError("drain current never rises with the gate voltage")
    return float(vgs[steepest] - root[steepest] / slope[steepest])


def strong_inversion_window(temperature):
    """Overdrive window of the square-law fit in volts, at a temperature in C."""
    thermal = BOLTZMANN_OVER_CHARGE * (temperature + 273.15)
    if not thermal > 0:
        raise MeasurementError(f"temperature {temperature} C is below absolute zero")
    return STRONG_INVERSION_THERMAL * thermal, STRONG_INVERSION_TOP


def square_law(vgs, current, window):
    """beta and threshold of I = beta/2 (Vgs - Vt)^2 over an overdrive window in volts."""
    vgs, current = _sweep("drain current", vgs, current, MIN_WINDOW_POINTS)
    root = np.sqrt(np.abs(current))
    low, high = window
    threshold = max_slope_threshold(vgs, current)

    # the window moves with the fitted threshold until the two agree
    for _ in range(MAX_ITERATIONS):
        inside = (vgs >= threshold + low) & (vgs <= threshold + high)
        if np.count_nonzero(inside) < MIN_WINDOW_POINTS:
            raise MeasurementError(f"{np.count_nonzero(inside)} points between {low:.3f} V and {high:.3f} V "
                                   f"above the threshold {threshold:.3f} V, at least {MIN_WINDOW_POINTS} needed")
        slope, intercept = np.polyfit(vgs[inside], root[inside], 1)
        if slope <= 0:
            raise MeasurementError("sqrt of the drain current falls in the strong-inversion window")
        fitted = -intercept / slope
        if abs(fitted - threshold) < THRESHOLD_TOLERANCE:
            return float(2 * slope ** 2), float(fitted)
        threshold = fitted
    raise MeasurementError("the threshold of the square-law fit does not settle")


def law_current(vov, beta, theta):
    """Drain current of the pair law at an overdrive, zero below the threshold."""
    on = np.clip(np.asarray(vov, dtype=float), 0, None)
    return beta / 2 * on ** 2 / (1 + theta * on)


def law_overdrive(current, beta, theta):
    """Overdrive of the pair law at a drain current."""
    current = np.asarray(current, dtype=float)
    return 2 * current / (np.sqrt((theta * current) ** 2 + 2 * beta * current) - theta * current)


def law_gm(current, beta, theta):
    """Transconductance of one device under the pair law at a drain current."""
    vov = law_overdrive(current, beta, theta)
    return beta / 2 * vov * (2 + theta * vov) / (1 + theta * vov) ** 2


def pair_law(vgs, current, window):
    """beta, theta and threshold of I = beta/2 Vov^2/(1 + theta Vov) over an overdrive window in volts."""
    vgs, current = _sweep("drain current", vgs, current, MIN_WINDOW_POINTS)
    low, high = window
    beta, threshold = square_law(vgs, current, window)
    theta = 0.0
    root = np.sqrt(np.abs(current))

    # as in the square law, the window moves with the fitted threshold until the two agree
    for _ in range(MAX_ITERATIONS):
        if threshold + high > vgs[-1]:
            raise MeasurementError(f"the sweep ends at {vgs[-1]:.3f} V, below the top of the window "
                                   f"at {threshold + high:.3f} V")
        inside = (vgs >= threshold + low) & (vgs <= threshold + high)
        if np.count_nonzero(inside) < MIN_WINDOW_POINTS:
            raise MeasurementError(f"{np.count_nonzero(inside)} points in the pair-law window, "
                                   f"at least {MIN_WINDOW_POINTS} needed")

        def residual(values):
            return np.sqrt(law_current(vgs[inside] - values[2], values[0], values[1])) - root[inside]

        # theta stays above -1/high, where the law would have its pole inside the window
        result = least_squares(residual, [beta, theta, threshold],
                                bounds=([0, -0.99 / high, -np.inf], [np.inf, np.inf, np.inf]),
                                x_scale=[beta, 0.1, 0.01])
        if not result.success:
            raise MeasurementError(f"pair-law fit failed: {result.message}")
        beta, theta, fitted = (float(value) for value in result.x)
        if abs(fitted - threshold) < THRESHOLD_TOLERANCE:
            return beta, theta, fitted
        threshold = fitted
    raise MeasurementError("the threshold of the pair-law fit does not settle")


def tail_curve(x, sat, slope, edge, width, power, supply):
    """Replica tail against the distance x of the common mode from its pair's cut-off rail."""
    x = np.asarray(x, dtype=float)
    argument = -(x - edge) / width
    softplus = np.maximum(argument, 0) + np.log1p(np.exp(-np.abs(argument)))
    return sat * (1 + slope * (x - supply / 2)) * np.exp(-power * softplus)


TAIL_NAMES = ("sat", "slope", "edge", "width", "power")

# rounding of max(0, x) in the switching law, as in span_amp.va
SMOOTH = 10e-9


def smooth_max(x, width):
    return 0.5 * (x + np.sqrt(x * x + width * width))


def switched_tails(ibn_rep, ibp_rep, smooth=SMOOTH):
    """Main tails from the replica tails by the 3:1 law."""
    ibn = ibn_rep + 3 * smooth_max(ibn_rep - ibp_rep, smooth)
    ibp = ibp_rep + 3 * smooth_max(ibp_rep - ibn_rep, smooth)
    return ibn, ibp


def model_gmt(vcm, supply, tail_n, tail_p, laws, smooth=SMOOTH):
    """GmT of span_amp.va at the common mode vcm; laws holds (beta, theta) of the n and the p pair."""
    vcm = np.asarray(vcm, dtype=float)
    ibn_rep = tail_curve(vcm, **tail_n, supply=supply)
    ibp_rep = tail_curve(supply - vcm, **tail_p, supply=supply)
    ibn, ibp = switched_tails(ibn_rep, ibp_rep, smooth)
    (beta_n, theta_n), (beta_p, theta_p) = laws
    return law_gm((ibn + 1e-15) / 2, beta_n, theta_n) + law_gm((ibp + 1e-15) / 2, beta_p, theta_p)


def fit_tail(x, current, supply):
    """Parameters of tail_curve for one replica tail; x rises away from the rail that cuts the pair off."""
    x, current = _sweep("tail current", x, current, 10)
    top = float(np.percentile(current, 90))
    if not top > 0:
        raise MeasurementError("the tail current never turns on")
    if current[-1] < 0.5 * top or current[0] > 0.5 * top:
        raise MeasurementError("the tail current does not rise from off to on across the sweep")
    edge = float(x[np.argmax(current >= 0.5 * top)])
    start = [top, 0.0, edge, 0.05, 1.0]
    bounds = ([0.0, -2.0, -1.0, 1e-3, 0.05], [10 * top, 2.0, x[-1], 1.0, 20.0])

    def residual(values):
        return (tail_curve(x, *values, supply) - current) / top

    result = least_squares(residual, start, bounds=bounds, x_scale=[top, 0.1, 0.1, 0.01, 1.0])
    if not result.success:
        raise MeasurementError(f"tail fit failed: {result.message}")
    return dict(zip(TAIL_NAMES, (float(value) for value in result.x)))


def open_loop(frequency, gain):
    """DC gain and dominant pole of a single-pole open-loop response."""
    frequency = real_array("frequency", frequency, 5)
    gain = complex_array("open-loop gain", gain, 5)
    same_length(frequency=frequency, gain=gain)
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency does not rise monotonically")
    magnitude = np.abs(gain)
    dc = magnitude[0]
    if not dc > 1:
        raise MeasurementError(f"open-loop gain {dc:g} at {frequency[0]:g} Hz is not above 1")
    if magnitude[1] < 0.99 * dc:
        raise MeasurementError(f"the sweep starts above the dominant pole ({frequency[0]:g} Hz)")

    # the first point sits a little above DC, so the gain there is corrected by the pole found
    for _ in range(5):
        below = np.nonzero(magnitude < dc / np.sqrt(2))[0]
        if below.size == 0:
            raise MeasurementError("the open-loop gain never falls 3 dB")
        index = int(below[0])
        level = np.log(dc / np.sqrt(2))
        upper, lower = np.log(magnitude[index - 1]), np.log(magnitude[index])
        fraction = (upper - level) / (upper - lower)
        pole = np.exp(np.log(frequency[index - 1]) + fraction * np.log(frequency[index] / frequency[index - 1]))
        dc = magnitude[0] * np.sqrt(1 + (frequency[0] / pole) ** 2)
    return float(dc), float(pole)


def opamp_offset(offset, gain):
    """v(ip) - v(im) that the loop holds for an offset (OUT - REF)/gain at the amplifier's inputs.

    The gain network's noise gain is gain + 1, and OUT falls as ip rises over im.
    """
    if not gain > 0:
        raise MeasurementError(f"gain {gain:g} is not positive")
    return -offset * gain / (gain + 1)


def gmt_errors(vcm, gmt_transistors, vcm_model, gmt_model, vdd):
    """Model GmT against the transistors at each common-mode point, in percent of the transistors."""
    vcm, gmt_transistors = _sweep("transistor GmT", vcm, gmt_transistors, 2)
    vcm_model, gmt_model = _sweep("model GmT", vcm_model, gmt_model, 2)
    inside = variation_window(vcm, vdd)
    vcm, gmt_transistors = vcm[inside], gmt_transistors[inside]
    if np.any(gmt_transistors <= 0):
        raise MeasurementError("transistor GmT is not positive over the whole window")
    index = np.clip(np.searchsorted(vcm_model, vcm), 1, len(vcm_model) - 1)
    nearest = np.where(np.abs(vcm_model[index - 1] - vcm) < np.abs(vcm_model[index] - vcm), index - 1, index)
    distance = np.abs(vcm_model[nearest] - vcm)
    if np.any(distance > MATCH_TOLERANCE):
        worst = int(np.argmax(distance))
        raise MeasurementError(f"no model point within {MATCH_TOLERANCE * 1e3:.0f} mV of "
                               f"VCM = {vcm[worst]:.4f} V")
    model = gmt_model[nearest]
    return vcm, gmt_transistors, model, 100 * (model - gmt_transistors) / gmt_transistors
