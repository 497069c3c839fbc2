import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasurementError
from wrdata import write_table

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("plot_gmt", ROOT / "benches" / "plot_gmt.py")
plot_gmt = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plot_gmt)

DECK = ("gmt\n.lib /kit/cornerMOShv.lib mos_ss\n.lib /kit/cornerRES.lib res_wcs\n.lib /kit/cornerCAP.lib cap_wcs\n"
        ".temp -40.0\n.param vdd=2.7\nxdut VDD 0 span_probe\n.param vdd=2.7\n")


def run_folder(tmp_path, name="slow_cold", deck=DECK, vdd=2.7, low=90e-6):
    folder = tmp_path / "gmt" / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    vcm = np.linspace(0.05, vdd - 0.05, 65)
    gmt = np.full(len(vcm), 100e-6)
    gmt[10], gmt[50] = 120e-6, low
    ibn = np.clip(vcm - 0.5, 0, 1) * 40e-6
    write_table(folder / "gmt.dat", {"vcm": vcm, "gmt": gmt, "ibn": ibn, "ibp": 40e-6 - ibn})
    return folder


@pytest.mark.parametrize("deck", [DECK.replace(".temp -40.0\n", ""), DECK.replace("vdd=2.7\n", "vdd=abc\n")])
def test_garbled_deck(tmp_path, deck):
    with pytest.raises(MeasurementError):
        plot_gmt.load(run_folder(tmp_path, deck=deck).parent)


def test_spread(tmp_path):
    runs = plot_gmt.load(run_folder(tmp_path).parent)
    mean = (100 * 63 + 120 + 90) / 65
    assert runs[0]["spread"]["pct"] == pytest.approx(100 * 30 / mean)
    assert (runs[0]["spread"]["low"], runs[0]["spread"]["high"]) == pytest.approx((90e-6, 120e-6))


def test_limit_is_the_specification_row():
    row = plot_gmt.variation_row()
    assert (row["name"], row["max"]) == ("gmt_variation", 30)


def plot(folder, image):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "plot_gmt.py"), str(folder), str(image)],
                          capture_output=True, text=True, timeout=60)


def test_plot(tmp_path):
    folder = run_folder(tmp_path, "slow_cold_temp_-40.0_vdd_2.7")
    image = tmp_path / "gmt.png"
    result = plot(folder.parent, image)
    assert result.returncode == 0, result.stderr
    assert "ss, 2.7 V, -40 C: GmT variation 29.95 %, limit at most 30 % (gmt_variation): met" in result.stdout
    assert "slow_cold" not in result.stdout
    assert image.stat().st_size > 10000


def test_plot_of_a_missed_row_is_drawn_before_the_failure(tmp_path):
    folder = run_folder(tmp_path, "slow_cold_temp_125.0_vdd_2.7", low=60e-6)
    image = tmp_path / "gmt.png"
    result = plot(folder.parent, image)
    assert result.returncode == 1
    pct = 100 * 60 / ((100 * 63 + 120 + 60) / 65)
    assert f"GmT variation {pct:.2f} %, limit at most 30 % (gmt_variation): missed" in result.stdout
    assert image.stat().st_size > 10000


def test_plot_without_runs(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "plot_gmt.py"), str(tmp_path),
                             str(tmp_path / "gmt.png")], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "no gmt.dat" in result.stderr
    assert not (tmp_path / "gmt.png").exists()
