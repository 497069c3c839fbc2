import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
BOTH, N_ONLY, P_ONLY = 1, 2, 3


def run_folder(tmp_path, table="testpin_states.dat"):
    folder = tmp_path / "testpin" / "slow_cold_temp_125.0_vdd_3.3"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "deck_ss_125.sp", folder / "run.sp")
    shutil.copy(CASES / table, folder / "testpin.dat")
    return folder.parent


def show(folder, state):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "show_state.py"), str(folder), str(state)],
                          capture_output=True, text=True, timeout=60)


def test_n_only_met(tmp_path):
    result = show(run_folder(tmp_path), N_ONLY)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "testpin at ss, 3.3 V, 125 C, n-only (TM1 TM0 = 0 1), ip = 2.4750 V"
    assert "  atest_n_ua = 56.0000 uA, limit 50.4 to 61.6 uA (atest_n_only): met" in lines
    assert "  ratio_n = 4.0000 A/A, limit 3.6 to 4.4 A/A (tail_ratio): met" in lines
    assert "  tail_n_ua = 54.6000 uA, no row of the specification" in lines
    assert "  p tail 0.000 uA, no row of the specification" in lines


def test_p_only_missed_after_printing(tmp_path):
    result = show(run_folder(tmp_path), P_ONLY)
    assert result.returncode == 1
    assert "  atest_p_ua = 49.0000 uA, limit 50.4 to 61.6 uA (atest_p_only): missed" in result.stdout
    assert "  ratio_p = 3.5000 A/A, limit 3.6 to 4.4 A/A (tail_ratio_p): missed" in result.stdout
    assert "  n tail -0.000 uA" not in result.stdout


def test_both_on(tmp_path):
    result = show(run_folder(tmp_path), BOTH)
    assert result.returncode == 0, result.stderr
    assert "both-on readout (TM1 TM0 = 1 1), ip = 1.6200 V" in result.stdout
    assert "  atest_both_ua = 14.0000 uA, limit 12.6 to 15.4 uA (atest_both_on): met" in result.stdout


@pytest.mark.parametrize("table", ["testpin_missing_state.dat", "empty.dat"])
def test_garbled_table(tmp_path, table):
    result = show(run_folder(tmp_path, table), N_ONLY)
    assert result.returncode != 0
    assert "show_state.py" in result.stderr and result.stdout == ""


def test_no_run(tmp_path):
    result = show(tmp_path, N_ONLY)
    assert result.returncode != 0 and "no testpin.dat" in result.stderr


def test_unknown_state(tmp_path):
    assert show(run_folder(tmp_path), 4).returncode != 0
