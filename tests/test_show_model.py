import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def run_folder(tmp_path, text=None):
    folder = tmp_path / "model" / "slow_cold_temp_125.0_vdd_3.3"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "deck_ss_125.sp", folder / "header.spice")
    (folder / "model_points.dat").write_text(text if text is not None else (CASES / "model_points.dat").read_text())
    return folder.parent


def show(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "show_model.py"), str(folder)],
                          capture_output=True, text=True, timeout=60)


def test_largest_error_of_either_sign(tmp_path):
    result = show(run_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "model at ss, 3.3 V, 125 C: GmT of the Verilog-A model against the transistors"
    assert lines[-1] == "largest error 8.00 % at VCM = 3.2500 V, limit at most 10 % (model_agreement): met"


def test_largest_error_in_the_other_order(tmp_path):
    text = (CASES / "model_points.dat").read_text().replace("-8.0", "8.0").replace(" 5.0", " -9.0")
    result = show(run_folder(tmp_path, text))
    assert result.stdout.splitlines()[-1].startswith("largest error 9.00 % at VCM = 0.0500 V")


def test_missed_row_fails_after_printing(tmp_path):
    text = (CASES / "model_points.dat").read_text().replace("-8.0", "-20.0")
    result = show(run_folder(tmp_path, text))
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1].endswith("(model_agreement): missed")


@pytest.mark.parametrize("text", ["", "vcm gmt_transistors_us gmt_model_us\n1.65 100.0 104.0\n"])
def test_garbled_table(tmp_path, text):
    result = show(run_folder(tmp_path, text))
    assert result.returncode != 0 and "show_model.py" in result.stderr


def test_no_run(tmp_path):
    result = show(tmp_path)
    assert result.returncode != 0 and "no model_points.dat" in result.stderr
