import math
import re
from pathlib import Path

import numpy as np

from measure import MeasurementError
from measure.common import complex_array, real_array, same_length
from measure.spicedata import complex_column, real_column

NANO = 1e9
MICRO = 1e6
SPOTS = {"noise_10_nv": 10.0, "noise_1k_nv": 1e3}
SPAN = (1.0, 10e6)
MIN_POINTS_PER_DECADE = 10
GRID_TOLERANCE = 1e-6
# ngspice divides by its own gain from the same operating point, so the two agree to rounding
REFERENCE_TOLERANCE = 1e-3

# the white band must lie well above the flicker corner and below the closed-loop roll-off, and every run
# checks both. The gain at slow_hot is 5 % down at 200 kHz, so a fall of 10 % (about 1 dB) is allowed.
WHITE_BAND = (100e3, 200e3)
WHITE_MARGIN = 10.0
ROLL_OFF_LIMIT = 0.1
ROLL_OFF_REFERENCE = 1e3
FIT_BAND = (10.0, 200e3)
RMS_BAND = (10.0, 100e3)
EXPONENT_RANGE = (0.3, 3.0)
EXPONENT_STEP = 0.01
EXPONENT_FINE_STEP = 1e-4

# device totals at one frequency
PARTS_TOLERANCE = 1e-3
INPUT_STAGE = ("xdut", "xopamp", "xinput")
SUMMING_STAGE = ("xdut", "xopamp", "xsumming")
GAIN_NETWORK = ("xdut", "xnetwork")
# top sources, bottom mirror and the resistors on their sources, which the chopped mode's demodulators
# enclose with the pairs (estuary-span architecture, section Chopped mode)
CHOPPED_SUMMING = ("xm1", "xm2", "xr3", "xr4", "xm9", "xm10", "xr1", "xr2", "xr5", "xr6", "xc1", "xc2")
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?\Z")
SCALARS = ("frequency", "inoise_spectrum", "onoise_spectrum")


# spectrum

def _grid(frequency):
    frequency = real_array("frequency", frequency, 2)
    if np.any(frequency <= 0):
        raise MeasurementError("frequency: values must be positive")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency is not increasing")
    low, high = SPAN
    if frequency[0] > low * (1 + GRID_TOLERANCE) or frequency[-1] < high * (1 - GRID_TOLERANCE):
        raise MeasurementError(f"frequency covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
                               f"{low:g} to {high:g} Hz needed")
    decades = math.log10(frequency[-1] / frequency[0])
    if (len(frequency) - 1) / decades < MIN_POINTS_PER_DECADE - GRID_TOLERANCE:
        raise MeasurementError(f"{len(frequency)} points over {decades:.1f} decades, "
                               f"at least {MIN_POINTS_PER_DECADE} a decade needed")
    return frequency


def _density(name, values):
    values = real_array(name, values, 2)
    bad = np.flatnonzero(values <= 0)
    if bad.size:
        raise MeasurementError(f"{name}: {bad.size} points are negative or zero, the first {values[bad[0]]:g}")
    return values


def input_density(frequency, output, gain, reference=None):
    frequency = _grid(frequency)
    output = _density("onoise_spectrum", output)
    gain = complex_array("gain", gain, 2)
    same_length(frequency=frequency, onoise_spectrum=output, gain=gain)
    magnitude = np.abs(gain)
    if np.any(magnitude <= 0):
        raise MeasurementError("gain: zero magnitude")
    density = output / magnitude
    if reference is not None:
        reference = _density("inoise_spectrum", reference)
        same_length(frequency=frequency, inoise_spectrum=reference)
        worst = int(np.argmax(np.abs(density / reference - 1)))
        if abs(density[worst] / reference[worst] - 1) > REFERENCE_TOLERANCE:
            raise MeasurementError(f"at {frequency[worst]:g} Hz the density over the ac gain is "
                                   f"{density[worst]:.4g}, ngspice refers {reference[worst]:.4g} to the input")
    return frequency, density, magnitude


def _log_interp(frequency, values, at):
    if not frequency[0] * (1 - GRID_TOLERANCE) <= at <= frequency[-1] * (1 + GRID_TOLERANCE):
        raise MeasurementError(f"{at:g} Hz is outside the spectrum, {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(values))))


def spot(frequency, density, at):
    return _log_interp(frequency, density, at)


def integrate(frequency, density, band):
    # each step is taken as a power law, which is exact for a 1/f or a flat density
    low, high = band
    inside = (frequency > low * (1 + GRID_TOLERANCE)) & (frequency < high * (1 - GRID_TOLERANCE))
    f = np.concatenate(([low], frequency[inside], [high]))
    power = np.array([_log_interp(frequency, density, value) ** 2 for value in f])
    slope = np.log(power[1:] / power[:-1]) / np.log(f[1:] / f[:-1])
    ratio = f[1:] / f[:-1]
    flat = np.abs(slope + 1) < 1e-9
    rising = np.where(flat, 1.0, slope + 1)
    steps = np.where(flat, power[:-1] * f[:-1] * np.log(ratio),
                     power[:-1] * f[:-1] * (ratio ** rising - 1) / rising)
    return float(np.sum(steps))


def _band(frequency, band, what, min_points=3):
    inside = (frequency >= band[0] * (1 - GRID_TOLERANCE)) & (frequency <= band[1] * (1 + GRID_TOLERANCE))
    if np.count_nonzero(inside) < min_points:
        raise MeasurementError(f"{what} band {band[0]:g} to {band[1]:g} Hz holds {np.count_nonzero(inside)} "
                               f"points, at least {min_points} needed")
    return inside


def white_floor(frequency, density, magnitude):
    reference = _log_interp(frequency, magnitude, ROLL_OFF_REFERENCE)
    inside = _band(frequency, WHITE_BAND, "white")
    lowest = float(np.min(magnitude[inside]))
    if lowest < (1 - ROLL_OFF_LIMIT) * reference:
        raise MeasurementError(f"the gain falls to {lowest:.4g} in the white band against {reference:.4g} at "
                               f"{ROLL_OFF_REFERENCE:g} Hz, so the band reaches the closed-loop roll-off")
    low, high = WHITE_BAND
    return math.sqrt(integrate(frequency, density, WHITE_BAND) / (high - low))


def _fit_at(frequency, power, exponent):
    rows = np.column_stack((np.ones_like(frequency), frequency ** -exponent)) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(rows, np.ones_like(frequency), rcond=None)
    residual = float(np.sqrt(np.mean((rows @ np.array([white, flicker]) - 1) ** 2)))
    return residual, float(white), float(flicker)


def fit_flicker(frequency, density, band=FIT_BAND):
    # S(f) = S_white + K / f^a, least squares in relative error, linear in S_white and K for each a
    inside = _band(frequency, band, "fit", min_points=5)
    f, power = frequency[inside], density[inside] ** 2
    low, high = EXPONENT_RANGE
    coarse = np.arange(low, high + EXPONENT_STEP / 2, EXPONENT_STEP)
    best = min(coarse, key=lambda exponent: _fit_at(f, power, exponent)[0])
    if best <= coarse[0] or best >= coarse[-1]:
        raise MeasurementError(f"the flicker exponent runs to the edge of its search, {low:g} to {high:g}")
    fine = np.arange(best - EXPONENT_STEP, best + EXPONENT_STEP, EXPONENT_FINE_STEP)
    exponent = float(min(fine, key=lambda exponent: _fit_at(f, power, exponent)[0]))
    residual, white, flicker = _fit_at(f, power, exponent)
    if white <= 0:
        raise MeasurementError(f"the fit finds no white floor over {band[0]:g} to {band[1]:g} Hz")
    if flicker <= 0:
        raise MeasurementError(f"the fit finds no flicker noise over {band[0]:g} to {band[1]:g} Hz")
    corner = (flicker / white) ** (1 / exponent)
    return {"white": white, "flicker": flicker, "exponent": exponent, "corner": corner, "residual": residual}


def figures(frequency, output, gain, reference=None):
    frequency, density, magnitude = input_density(frequency, output, gain, reference)
    fit = fit_flicker(frequency, density)
    if fit["corner"] * WHITE_MARGIN > WHITE_BAND[0]:
        raise MeasurementError(f"the flicker corner {fit['corner']:.4g} Hz is not {WHITE_MARGIN:g} times below "
                               f"the white band from {WHITE_BAND[0]:g} Hz")
    found = {name: spot(frequency, density, at) * NANO for name, at in SPOTS.items()}
    found["noise_white_nv"] = white_floor(frequency, density, magnitude) * NANO
    found["flicker_corner_hz"] = fit["corner"]
    found["flicker_exponent"] = fit["exponent"]
    found["noise_rms_uv"] = math.sqrt(integrate(frequency, density, RMS_BAND)) * MICRO
    return found


def table_figures(spectrum, gain):
    frequency = real_column(spectrum, "frequency")
    gain_frequency = real_column(gain, "frequency")
    if len(gain_frequency) != len(frequency) or np.any(np.abs(gain_frequency / frequency - 1) > GRID_TOLERANCE):
        raise MeasurementError(f"the ac run's {len(gain_frequency)} frequencies are not the noise run's "
                               f"{len(frequency)}")
    return figures(frequency, real_column(spectrum, "onoise_spectrum"), complex_column(gain, "gain"),
                   real_column(spectrum, "inoise_spectrum"))


# device contributions

def read_parts(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    parts = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        name, separator, value = line.rpartition(" = ")
        if not separator or not name.strip():
            raise MeasurementError(f"{path}:{number}: not a 'name = value' line")
        if not NUMBER.match(value.strip()):
            raise MeasurementError(f"{path}:{number}: non-numeric value '{value.strip()}'")
        value = float(value)
        if value < 0:
            raise MeasurementError(f"{path}:{number}: negative density {value:g} for {name.strip()}")
        parts.append((name.strip(), value))
    if not parts:
        raise MeasurementError(f"{path}: empty file")
    return parts


def device_totals(parts, frequency):
    # a device's total is the vector whose name, with an underscore, begins its parts' names
    values = {}
    for name, value in parts:
        if name in SCALARS and name in values:
            raise MeasurementError(f"{name} appears twice")
        values.setdefault(name, value)
    for name in SCALARS:
        if name not in values:
            raise MeasurementError(f"no {name} among the device contributions")
    if abs(values["frequency"] / frequency - 1) > GRID_TOLERANCE:
        raise MeasurementError(f"the device contributions are at {values['frequency']:g} Hz, not {frequency:g} Hz")
    names = [name for name, _ in parts if name.startswith("onoise_") and name not in SCALARS]
    heads = {name: {name[:index] for index, letter in enumerate(name) if letter == "_"} for name in names}
    prefixes = set().union(*heads.values())
    totals = [name for name in dict.fromkeys(names) if name in prefixes]
    if len(totals) != sum(1 for name in names if name in prefixes):
        raise MeasurementError("a device total appears twice")
    known = set(totals)
    for name in names:
        if name not in prefixes and not heads[name] & known:
            raise MeasurementError(f"{name} belongs to no device total")
    found = {name: values[name] for name in totals}
    output = values["onoise_spectrum"]
    added = math.sqrt(sum(value ** 2 for value in found.values()))
    if output <= 0 or abs(added / output - 1) > PARTS_TOLERANCE:
        raise MeasurementError(f"the device totals add up to {added:.4g} V/sqrt(Hz), "
                               f"ngspice gives {output:.4g} V/sqrt(Hz) at OUT")
    return found, output


def instance_path(name):
    # element letter, instance path and model instance (onoise_n.xdut.xopamp.xinput.x23.nsg13_hv_pmos)
    parts = name[len("onoise_"):].lower().split(".")
    return tuple(parts[1:-1])


def group_of(path, pair_fingers):
    if path[:3] == INPUT_STAGE and len(path) > 3 and path[3] in pair_fingers:
        return "pairs"
    if path[:3] == SUMMING_STAGE:
        return "summing"
    if path[:2] == GAIN_NETWORK:
        return "network"
    return "rest"


def chopped(path, pair_fingers):
    if path[:3] == INPUT_STAGE:
        return len(path) > 3 and path[3] in pair_fingers
    return path[:3] == SUMMING_STAGE and len(path) > 3 and path[3] in CHOPPED_SUMMING


def shares(parts, frequency, pair_fingers):
    pair_fingers = {finger.lower() for finger in pair_fingers}
    if not pair_fingers:
        raise MeasurementError("no pair devices to group")
    totals, output = device_totals(parts, frequency)
    power = {"pairs": 0.0, "summing": 0.0, "network": 0.0, "rest": 0.0}
    for name, value in totals.items():
        power[group_of(instance_path(name), pair_fingers)] += value ** 2
    found = {name: 100 * value / output ** 2 for name, value in power.items()}
    paths = {instance_path(name) for name in totals}
    for finger in pair_fingers:
        if INPUT_STAGE + (finger,) not in paths:
            raise MeasurementError(f"pair device {finger} gives no noise contribution")
    return found


def outside_fraction(parts, frequency, pair_fingers):
    pair_fingers = {finger.lower() for finger in pair_fingers}
    totals, output = device_totals(parts, frequency)
    outside = sum(value ** 2 for name, value in totals.items() if not chopped(instance_path(name), pair_fingers))
    return outside / output ** 2


def part_figures(parts_1k, parts_10, pair_fingers, noise_10_nv):
    found = {f"noise_share_{name}_pct": value for name, value in shares(parts_1k, 1e3, pair_fingers).items()}
    found["noise_outside_10_nv"] = noise_10_nv * math.sqrt(outside_fraction(parts_10, 10.0, pair_fingers))
    return found
