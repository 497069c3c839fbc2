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

DECK = ("gmt\n.lib /kit/cornerMOShv.lib mos_ss\n.temp -40.0\n.param vdd=2.7\n"
        "xdut VDD 0 span_probe\n.param vdd=2.7\n")


def run_folder(tmp_path, name="slow_cold", deck=DECK, vdd=2.7):
    folder = tmp_path / "gmt" / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    vcm = np.linspace(0.05, vdd - 0.05, 65)
    gmt = np.full(len(vcm), 100e-6)
    gmt[10], gmt[50] = 120e-6, 90e-6
    ibn = np.clip(vcm - 0.5, 0, 1) * 40e-6
    write_table(folder / "gmt.dat", {"vcm": vcm, "gmt": gmt, "ibn": ibn, "ibp": 40e-6 - ibn})
    return folder


def test_conditions(tmp_path):
    folder = run_folder(tmp_path, "slow_cold_temp_-40.0_vdd_2.7")
    assert plot_gmt.conditions(folder) == {"corner": "slow_cold", "process": "ss", "vdd": 2.7, "temp": -40.0}


@pytest.mark.parametrize("deck", [DECK.replace(".temp -40.0\n", ""), DECK.replace("vdd=2.7\n", "vdd=abc\n")])
def test_conditions_garbled(tmp_path, deck):
    with pytest.raises(MeasurementError):
        plot_gmt.conditions(run_folder(tmp_path, deck=deck))


def test_spread(tmp_path):
    runs = plot_gmt.load(run_folder(tmp_path).parent)
    mean = (100 * 63 + 120 + 90) / 65
    assert runs[0]["spread"]["pct"] == pytest.approx(100 * 30 / mean)
    assert (runs[0]["spread"]["low"], runs[0]["spread"]["high"]) == pytest.approx((90e-6, 120e-6))


def test_limit_is_the_specification_row():
    assert plot_gmt.variation_limit() == 30


def test_plot(tmp_path):
    folder = run_folder(tmp_path)
    image = tmp_path / "gmt.png"
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "plot_gmt.py"), str(folder.parent), str(image)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "slow_cold, 2.7 V, -40 C: GmT variation 29.95 % (limit 30 %)" in result.stdout
    assert image.stat().st_size > 10000


def test_plot_without_runs(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "plot_gmt.py"), str(tmp_path),
                             str(tmp_path / "gmt.png")], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "no gmt.dat" in result.stderr
    assert not (tmp_path / "gmt.png").exists()
