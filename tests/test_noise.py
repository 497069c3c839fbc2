import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import MeasurementError
from measure import noise
from measure.spicedata import read_table
from wrdata import write_table

FREQUENCY = 10 ** (np.arange(0, 141) / 20)
CELLS = Path(__file__).resolve().parent / "cases" / "overdrive_cells.spice"
FINGERS = ("x7", "x80", "x61", "x99", "x29", "x33", "x71", "x75")


def spectrum(white=20e-9, corner=1e3, exponent=1.0, gain=10.0, pole=3e6):
    density = white * np.sqrt(1 + (corner / FREQUENCY) ** exponent)
    transfer = gain / (1 + 1j * FREQUENCY / pole)
    return FREQUENCY.copy(), density * np.abs(transfer), transfer, density


def white_expected(white, corner):
    low, high = noise.WHITE_BAND
    return white * math.sqrt(1 + corner * math.log(high / low) / (high - low))


def test_white_floor_corner_and_spots():
    frequency, output, gain, density = spectrum()
    figures = noise.figures(frequency, output, gain, density)
    assert figures["noise_white_nv"] == pytest.approx(white_expected(20, 1e3), rel=1e-4)
    assert figures["flicker_corner_hz"] == pytest.approx(1e3, rel=1e-3)
    assert figures["flicker_exponent"] == pytest.approx(1.0, abs=1e-3)
    assert figures["noise_1k_nv"] == pytest.approx(20 * math.sqrt(2), rel=1e-6)
    assert figures["noise_10_nv"] == pytest.approx(20 * math.sqrt(101), rel=1e-6)
    rms = math.sqrt(20e-9 ** 2 * ((1e5 - 10) + 1e3 * math.log(1e4)))
    assert figures["noise_rms_uv"] == pytest.approx(rms * 1e6, rel=1e-3)


def test_steeper_flicker_and_other_corner():
    frequency, output, gain, density = spectrum(white=35e-9, corner=4e3, exponent=1.3)
    figures = noise.figures(frequency, output, gain, density)
    assert figures["flicker_exponent"] == pytest.approx(1.3, abs=1e-3)
    assert figures["flicker_corner_hz"] == pytest.approx(4e3, rel=1e-3)
    assert figures["noise_1k_nv"] == pytest.approx(35 * math.sqrt(1 + 4 ** 1.3), rel=1e-6)


def test_measured_gain_refers_the_noise():
    frequency, output, gain, _ = spectrum()
    halved = noise.figures(frequency, output, 2 * gain)
    figures = noise.figures(frequency, output, gain)
    for name in ("noise_1k_nv", "noise_10_nv", "noise_white_nv", "noise_rms_uv"):
        assert halved[name] == pytest.approx(figures[name] / 2, rel=1e-6)
    assert halved["flicker_corner_hz"] == pytest.approx(figures["flicker_corner_hz"], rel=1e-6)
    frequency, output, gain, density = spectrum(gain=4.0)
    assert noise.figures(frequency, output, gain, density)["noise_1k_nv"] == pytest.approx(20 * math.sqrt(2))


def test_swapped_axes_fail():
    frequency, output, gain, density = spectrum()
    with pytest.raises(MeasurementError, match="not increasing"):
        noise.figures(frequency[::-1], output[::-1], gain[::-1])
    with pytest.raises(MeasurementError, match="frequency"):
        noise.figures(output, frequency, gain)


@pytest.mark.parametrize("value, message", [
    (-1e-7, "negative or zero"),
    (0.0, "negative or zero"),
    (np.nan, "NaN"),
    (np.inf, "NaN or infinite"),
])
def test_bad_density_fails(value, message):
    frequency, output, gain, _ = spectrum()
    output[70] = value
    with pytest.raises(MeasurementError, match=message):
        noise.figures(frequency, output, gain)


def test_missing_point_fails():
    frequency, output, gain, density = spectrum()
    with pytest.raises(MeasurementError, match="differ in length"):
        noise.figures(frequency, output[:-1], gain)
    with pytest.raises(MeasurementError, match="differ in length"):
        noise.figures(frequency, output, gain, density[1:])


def test_reference_mismatch_fails():
    frequency, output, gain, density = spectrum()
    density[40] *= 1.01
    with pytest.raises(MeasurementError, match="ngspice refers"):
        noise.figures(frequency, output, gain, density)


def test_sparse_or_short_grid_fails():
    frequency, output, gain, _ = spectrum()
    with pytest.raises(MeasurementError, match="a decade needed"):
        noise.figures(frequency[::4], output[::4], gain[::4])
    with pytest.raises(MeasurementError, match="needed"):
        noise.figures(frequency[:-10], output[:-10], gain[:-10])


def test_corner_near_white_band_fails():
    frequency, output, gain, _ = spectrum(corner=20e3)
    with pytest.raises(MeasurementError, match="not 10 times below"):
        noise.figures(frequency, output, gain)


def test_roll_off_in_white_band_fails():
    frequency, output, gain, _ = spectrum(pole=300e3)
    with pytest.raises(MeasurementError, match="roll-off"):
        noise.figures(frequency, output, gain)


def test_white_spectrum_has_no_corner():
    frequency, output, gain, _ = spectrum(corner=0.0)
    with pytest.raises(MeasurementError, match="no flicker noise|edge of its search"):
        noise.figures(frequency, output, gain)


def test_integral_is_exact_for_a_power_law():
    frequency = FREQUENCY
    assert noise.integrate(frequency, np.sqrt(1 / frequency), (10, 1e5)) == pytest.approx(math.log(1e4))
    assert noise.integrate(frequency, np.ones_like(frequency), (10, 1e5)) == pytest.approx(1e5 - 10)


def write_spectrum(folder, **options):
    frequency, output, gain, density = spectrum(**options)
    write_table(folder / "noise.dat", {"frequency": frequency, "onoise_spectrum": output,
                                       "inoise_spectrum": density})
    write_table(folder / "noise_gain.dat", {"frequency": frequency, "gain": gain})


def test_table_figures(tmp_path):
    write_spectrum(tmp_path)
    figures = noise.table_figures(read_table(tmp_path / "noise.dat"),
                                  read_table(tmp_path / "noise_gain.dat"))
    assert figures["noise_1k_nv"] == pytest.approx(20 * math.sqrt(2), rel=1e-6)


def edit_row(text, row, change):
    lines = text.splitlines()
    tokens = lines[row].split()
    lines[row] = " ".join(change(tokens))
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("edit, message", [
    (lambda text: edit_row(text, 60, lambda tokens: [tokens[0], "nan", tokens[2]]), "non-numeric token 'nan'"),
    (lambda text: edit_row(text, 60, lambda tokens: [tokens[0], "1.2.3e-7", tokens[2]]), "non-numeric token"),
    (lambda text: edit_row(text, 60, lambda tokens: tokens[:2]), "row has 2 values"),
    (lambda text: text.replace("onoise_spectrum", "onoise"), "missing column 'onoise_spectrum'"),
    (lambda text: "\n".join(text.splitlines()[:-1]) + "\n", "frequencies are not the noise run's"),
    (lambda text: "", "empty file"),
])
def test_garbled_table_fails(tmp_path, edit, message):
    write_spectrum(tmp_path)
    path = tmp_path / "noise.dat"
    path.write_text(edit(path.read_text()))
    with pytest.raises(MeasurementError, match=message):
        noise.table_figures(read_table(path), read_table(tmp_path / "noise_gain.dat"))


# device contributions at one frequency

PAIRS = {f"onoise_n.xdut.xopamp.xinput.{finger}.nsg13_hv_{'nmos' if index < 4 else 'pmos'}":
         (1e-7 * (index + 1), ("_flicker", "_flicker", "_idid")) for index, finger in enumerate(FINGERS)}
PAIR_POWER = sum(value ** 2 for value, _ in PAIRS.values())
DEVICES = {
    **PAIRS,
    "onoise_n.xdut.xopamp.xinput.x8.nsg13_hv_nmos": (1e-8, ("_flicker", "_idid")),
    "onoise_n.xdut.xopamp.xsumming.xm9.nsg13_hv_nmos": (6e-7, ("_flicker", "_idid")),
    "onoise_n.xdut.xopamp.xsumming.xm7.nsg13_hv_nmos": (2e-7, ("_flicker", "_idid")),
    "onoise_n.xdut.xnetwork.xr1_1.nr1": (1e-7, ("_body 1/f noise", "_body thermal noise")),
    "onoise_rinp": (2e-8, ("_thermal", "_1overf")),
}


def parts_text(frequency=1e3, devices=DEVICES, total=None):
    power = sum(value ** 2 for value, _ in devices.values())
    total = math.sqrt(power) if total is None else total
    lines = [f"frequency = {frequency:.10e}", f"inoise_spectrum = {total / 10:.10e}"]
    for name, (value, pieces) in devices.items():
        lines.append(f"{name} = {value:.10e}")
        for index, piece in enumerate(pieces):
            lines.append(f"{name}{piece} = {value / math.sqrt(len(pieces)) if index else 0:.10e}")
    lines.append(f"onoise_spectrum = {total:.10e}")
    return "\n".join(lines) + "\n"


def write_parts(folder, name="noise_parts_1k.txt", text=None, **options):
    path = folder / name
    path.write_text(parts_text(**options) if text is None else text)
    return path


def test_shares(tmp_path):
    parts = noise.read_parts(write_parts(tmp_path))
    shares = noise.shares(parts, 1e3, FINGERS)
    power = sum(value ** 2 for value, _ in DEVICES.values())
    assert shares["pairs"] == pytest.approx(100 * PAIR_POWER / power, rel=1e-6)
    assert shares["summing"] == pytest.approx(100 * (36e-14 + 4e-14) / power, rel=1e-6)
    assert shares["network"] == pytest.approx(100 * 1e-14 / power, rel=1e-6)
    assert sum(shares.values()) == pytest.approx(100, rel=1e-9)


def test_outside_the_choppers(tmp_path):
    parts = noise.read_parts(write_parts(tmp_path, frequency=10.0))
    power = sum(value ** 2 for value, _ in DEVICES.values())
    outside = (1e-8 ** 2 + 2e-7 ** 2 + 1e-7 ** 2 + 2e-8 ** 2) / power
    assert noise.outside_fraction(parts, 10.0, FINGERS) == pytest.approx(outside, rel=1e-6)


def test_part_figures(tmp_path):
    found = noise.part_figures(noise.read_parts(write_parts(tmp_path)),
                               noise.read_parts(write_parts(tmp_path, "noise_parts_10.txt", frequency=10.0)),
                               FINGERS, 1000.0)
    assert set(found) == {"noise_share_pairs_pct", "noise_share_summing_pct", "noise_share_network_pct",
                          "noise_share_rest_pct", "noise_outside_10_nv"}
    assert found["noise_outside_10_nv"] < 1000


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("= 6.0000000000e-07", "= -6.0000000000e-07"), "negative density"),
    (lambda text: text.replace("= 6.0000000000e-07", "= nan"), "non-numeric value 'nan'"),
    (lambda text: text.replace("onoise_rinp = ", "onoise_rinp "), "not a 'name = value' line"),
    (lambda text: "", "empty file"),
])
def test_garbled_parts_fail(tmp_path, edit, message):
    path = write_parts(tmp_path, text=edit(parts_text()))
    with pytest.raises(MeasurementError, match=message):
        noise.shares(noise.read_parts(path), 1e3, FINGERS)


def test_parts_that_do_not_add_up_fail(tmp_path):
    text = "\n".join(line for line in parts_text().splitlines()
                     if not line.startswith("onoise_n.xdut.xopamp.xsumming.xm9.nsg13_hv_nmos = ")) + "\n"
    with pytest.raises(MeasurementError, match="belongs to no device total"):
        noise.shares(noise.read_parts(write_parts(tmp_path, text=text)), 1e3, FINGERS)
    parts = noise.read_parts(write_parts(tmp_path, total=1e-6))
    with pytest.raises(MeasurementError, match="add up to"):
        noise.shares(parts, 1e3, FINGERS)


def test_parts_at_the_wrong_frequency_or_without_totals_fail(tmp_path):
    with pytest.raises(MeasurementError, match="not 1000 Hz"):
        noise.shares(noise.read_parts(write_parts(tmp_path, frequency=10.0)), 1e3, FINGERS)
    text = "\n".join(line for line in parts_text().splitlines() if not line.startswith("onoise_spectrum")) + "\n"
    with pytest.raises(MeasurementError, match="no onoise_spectrum"):
        noise.shares(noise.read_parts(write_parts(tmp_path, text=text)), 1e3, FINGERS)
    with pytest.raises(MeasurementError, match="file not found"):
        noise.read_parts(tmp_path / "missing.txt")


def test_pair_without_contribution_fails(tmp_path):
    parts = noise.read_parts(write_parts(tmp_path))
    with pytest.raises(MeasurementError, match="pair device x12 gives no noise"):
        noise.shares(parts, 1e3, FINGERS[:-1] + ("x12",))


# post script

def post_inputs(folder):
    write_spectrum(folder)
    shutil.copy(CELLS, folder / "cells.spice")
    write_parts(folder)
    write_parts(folder, "noise_parts_10.txt", frequency=10.0)


def test_post_script(tmp_path, run_post):
    post_inputs(tmp_path)
    code, figures, error = run_post("post_noise.py")
    assert code == 0, error
    assert set(figures) == {"noise_1k_nv", "noise_10_nv", "noise_white_nv", "flicker_corner_hz", "flicker_exponent",
                            "noise_rms_uv", "noise_share_pairs_pct", "noise_share_summing_pct",
                            "noise_share_network_pct", "noise_share_rest_pct", "noise_outside_10_nv"}
    assert figures["noise_1k_nv"] == pytest.approx(20 * math.sqrt(2), rel=1e-5)
    assert figures["flicker_corner_hz"] == pytest.approx(1e3, rel=1e-3)


@pytest.mark.parametrize("name", ["noise.dat", "noise_gain.dat", "cells.spice", "noise_parts_1k.txt",
                                  "noise_parts_10.txt"])
def test_post_script_missing_file(tmp_path, run_post, name):
    post_inputs(tmp_path)
    (tmp_path / name).unlink()
    code, figures, error = run_post("post_noise.py")
    assert code != 0 and figures is None
    assert name in error or "No such file" in error


def test_post_script_negative_point(tmp_path, run_post):
    post_inputs(tmp_path)
    path = tmp_path / "noise.dat"
    path.write_text(edit_row(path.read_text(), 60, lambda tokens: [tokens[0], "-" + tokens[1], tokens[2]]))
    code, figures, error = run_post("post_noise.py")
    assert code != 0 and figures is None
    assert "negative or zero" in error
