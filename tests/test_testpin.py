import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import MeasurementError
from measure import testpin

CASES = Path(__file__).parent / "cases"

ROWS = {
    1: (-2.0e-6, 10e-6, 10e-6, 3.52),
    2: (-8.0e-6, 40e-6, 0.2e-6, 3.41),
    3: (-7.6e-6, 0.1e-6, 38e-6, 3.38),
}


def columns(order, rows=ROWS):
    values = np.array([(state, *rows[state]) for state in order], dtype=float)
    return [values[:, k] for k in range(5)]


@pytest.mark.parametrize("order", [[1, 2, 3], [3, 2, 1], [2, 3, 1]])
def test_figures(order):
    figures = testpin.figures(*columns(order))
    assert figures["ratio_n"] == pytest.approx(4.0)
    assert figures["ratio_p"] == pytest.approx(3.8)
    assert figures["ipin_both_ua"] == pytest.approx(-2.0)
    assert figures["ipin_n_ua"] == pytest.approx(-8.0)
    assert figures["ipin_p_ua"] == pytest.approx(-7.6)
    assert figures["atest_both_ua"] == pytest.approx(2.0)
    assert figures["atest_n_ua"] == pytest.approx(8.0)
    assert figures["atest_p_ua"] == pytest.approx(7.6)
    assert figures["tail_both_ua"] == pytest.approx(10)
    assert figures["tail_n_ua"] == pytest.approx(40)
    assert figures["tail_p_ua"] == pytest.approx(38)
    assert figures["max_vgs_v"] == pytest.approx(3.52)


def test_swapped_states_swap_ratios_and_largest_vgs_wins_in_any_row():
    rows = {1: ROWS[1][:3] + (3.30,), 2: ROWS[3][:3] + (3.61,), 3: ROWS[2][:3] + (3.40,)}
    figures = testpin.figures(*columns([1, 2, 3], rows))
    assert figures["ratio_n"] == pytest.approx(3.8)
    assert figures["ratio_p"] == pytest.approx(4.0)
    assert figures["max_vgs_v"] == pytest.approx(3.61)


def test_sign_of_the_pin_current_does_not_change_the_ratio_or_the_pin_current():
    rows = {state: (-values[0],) + values[1:] for state, values in ROWS.items()}
    figures = testpin.figures(*columns([1, 2, 3], rows))
    assert figures["ratio_n"] == pytest.approx(4.0)
    assert figures["atest_n_ua"] == pytest.approx(8.0)
    assert figures["atest_p_ua"] == pytest.approx(7.6)


def test_failures():
    with pytest.raises(MeasurementError, match=r"missing: \[3\]"):
        testpin.figures(*columns([1, 2]))
    with pytest.raises(MeasurementError, match="more than once"):
        testpin.figures(*columns([1, 2, 2, 3]))
    state, ipin, itailn, itailp, vgsmax = columns([1, 2, 3])
    small = ipin.copy()
    small[0] = -0.05e-6
    with pytest.raises(MeasurementError, match="below 0.1 uA"):
        testpin.figures(state, small, itailn, itailp, vgsmax)
    with pytest.raises(MeasurementError, match="unknown state"):
        testpin.figures(state + 1, ipin, itailn, itailp, vgsmax)
    with pytest.raises(MeasurementError, match="not integers"):
        testpin.figures(state + 0.5, ipin, itailn, itailp, vgsmax)


def test_post_script(tmp_path, run_post):
    shutil.copy(CASES / "testpin.dat", tmp_path / "testpin.dat")
    shutil.copy(CASES / "stress_deck.sp", tmp_path / "run.sp")
    shutil.copy(CASES / "stress_cells.spice", tmp_path / "stress_cells.spice")
    for state in range(4):
        shutil.copy(CASES / "stress_nodes.txt", tmp_path / f"nodes{state}.raw")
    code, figures, error = run_post("post_testpin.py")
    assert code == 0, error
    assert figures["ratio_n"] == pytest.approx(4.0)
    assert figures["tail_n_ua"] == pytest.approx(40)
    assert figures["max_gate_v"] == pytest.approx(3.8)
    assert figures["max_drain_v"] == pytest.approx(3.6)
    assert figures["max_resistor_body_v"] == pytest.approx(3.6)
    assert "xdut.xm3" in (tmp_path / "stress.dat").read_text()

    (tmp_path / "nodes2.raw").unlink()
    code, _, error = run_post("post_testpin.py")
    assert code != 0 and "nodes2.raw" in error
    shutil.copy(CASES / "stress_nodes.txt", tmp_path / "nodes2.raw")
    shutil.copy(CASES / "testpin_missing_state.dat", tmp_path / "testpin.dat")
    code, _, error = run_post("post_testpin.py")
    assert code != 0 and "missing" in error
