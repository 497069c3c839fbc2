import io

import numpy as np
import pytest

from measure import MeasurementError
from measure import tm_levels
from wrdata import write_table

VDD = 3.3
IB = 10e-6
DWELL = 20e-6

# codes and open pins of the deck's eleven steps
STEPS = [((0, 0), (1, 1), (0, 0)), ((0, 1), (1, 1), (0, 1)), ((1, 1), (1, 1), (1, 1)), ((1, 0), (1, 1), (1, 0)),
         ((0, 0), (1, 1), (0, 0)), ((1, 1), (1, 1), (1, 1)), ((1, 1), (0, 1), (0, 1)), ((1, 1), (1, 1), (1, 1)),
         ((1, 1), (1, 0), (1, 0)), ((1, 1), (1, 1), (1, 1)), ((1, 1), (0, 0), (0, 0))]


def ideal_levels(levels):
    out, inn = 0.75 * VDD, 0.25 * VDD
    tap = (10 * inn + out) / 11
    vbn_in, vbp_in = 0.85, VDD - 0.9
    values = {
        "out": out, "inn": inn, "vdd": VDD, "vbn_in": vbn_in, "vbp_in": vbp_in,
        "tap": out if levels["feedback_tap"] and levels["feedback_out"] else tap,
        "vbn_tail": 0.0 if levels["n_tail_off"] else vbn_in,
        "vbp_tail": VDD if levels["p_tail_off"] else vbp_in,
        "iatest": IB * (levels["atest_n"] - levels["atest_p"]),
    }
    values["im"] = out if levels["feedback_out"] else values["tap"]
    return values


def record(truth, steps=STEPS, change=None):
    # two points a step, both inside its settled part
    time, rows = [], []
    for number, (drive, enable, code) in enumerate(steps):
        levels = dict(truth[code])
        if change and number in change:
            levels.update(change[number])
        row = ideal_levels(levels)
        row.update(tm1_drive=drive[0] * VDD, tm0_drive=drive[1] * VDD,
                   tm1_enable=float(enable[0]), tm0_enable=float(enable[1]))
        time += [number * DWELL + 1e-6, (number + 1) * DWELL - 0.1e-6]
        rows += [row, row]
    return np.array(time), {name: np.array([row[name] for row in rows]) for name in tm_levels.WAVES}


def test_table_in_logic():
    truth = tm_levels.read_truth_table()
    assert truth[(0, 0)] == dict(feedback_tap=1, feedback_out=0, n_tail_off=0, p_tail_off=0, atest_n=0, atest_p=0)
    assert truth[(0, 1)]["p_tail_off"] == 1 and truth[(0, 1)]["atest_n"] == 1
    assert truth[(1, 0)]["n_tail_off"] == 1 and truth[(1, 0)]["atest_p"] == 1
    assert truth[(1, 1)]["atest_n"] == 1 and truth[(1, 1)]["p_tail_off"] == 0


def test_clean_record_has_no_mismatch():
    truth = tm_levels.read_truth_table()
    time, waves = record(truth)
    assert tm_levels.figures(time, waves, DWELL, len(STEPS), IB, truth) == {"mismatches": 0}


def test_each_wrong_level_counts_once():
    truth = tm_levels.read_truth_table()
    # both feedback switches closed in n-only, the p tail off in p-only, both copies on ATEST with TM1 open,
    # and the n copy on ATEST with both pins open
    change = {1: {"feedback_tap": 1}, 3: {"p_tail_off": 1}, 6: {"atest_p": 1}, 10: {"atest_n": 1}}
    time, waves = record(truth, change=change)
    report = io.StringIO()
    assert tm_levels.figures(time, waves, DWELL, len(STEPS), IB, truth, report)["mismatches"] == 4
    assert "step 2, code 01: feedback_tap is 1, table gives 0" in report.getvalue()
    assert "step 7, code 01: atest_n is 0, table gives 1" in report.getvalue()
    assert "step 11, code 00: atest_n is 1, table gives 0" in report.getvalue()


def test_undecided_level_is_a_mismatch():
    truth = tm_levels.read_truth_table()
    time, waves = record(truth)
    waves["vbn_tail"][4:6] = 0.5
    assert tm_levels.figures(time, waves, DWELL, len(STEPS), IB, truth, io.StringIO())["mismatches"] == 1


def test_swapped_table_is_caught():
    truth = tm_levels.read_truth_table()
    swapped = dict(truth)
    swapped[(0, 1)], swapped[(1, 0)] = truth[(1, 0)], truth[(0, 1)]
    time, waves = record(truth)
    assert tm_levels.figures(time, waves, DWELL, len(STEPS), IB, swapped, io.StringIO())["mismatches"] == 16


def test_failures():
    truth = tm_levels.read_truth_table()
    time, waves = record(truth)
    with pytest.raises(MeasurementError, match="before the last step"):
        tm_levels.figures(time, waves, DWELL, len(STEPS) + 1, IB, truth)
    no_open = [(drive, (1, 1), code) if code == (0, 0) else (drive, enable, code) for drive, enable, code in STEPS]
    time_closed, waves_closed = record(truth, no_open)
    with pytest.raises(MeasurementError, match="both pins open"):
        tm_levels.figures(time_closed, waves_closed, DWELL, len(STEPS), IB, truth)
    waves["tm1_drive"][0:2] = 0.5 * VDD
    with pytest.raises(MeasurementError, match="between the levels"):
        tm_levels.figures(time, waves, DWELL, len(STEPS), IB, truth)


def test_table_errors(tmp_path):
    good = "0 0 1 0 0 0 0 0\n0 1 0 1 0 1 1 0\n1 0 0 1 1 0 0 1\n1 1 0 1 0 0 1 0\n"
    cases = {
        "short.txt": (good.replace("1 1 0 1 0 0 1 0", "1 1 0 1 0 0 1"), "7 fields"),
        "twice.txt": (good + "0 0 1 0 0 0 0 0\n", "given twice"),
        "digit.txt": (good.replace("0 0 1 0 0 0 0 0", "0 0 1 0 0 0 0 2"), "not 0 or 1"),
        "three.txt": ("# only three codes\n" + "".join(good.splitlines(True)[:3]), "codes missing"),
    }
    for name, (text, message) in cases.items():
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(MeasurementError, match=message):
            tm_levels.read_truth_table(path)
    with pytest.raises(MeasurementError, match="not found"):
        tm_levels.read_truth_table(tmp_path / "none.txt")


def test_post_script(tmp_path, run_post):
    truth = tm_levels.read_truth_table()
    time, waves = record(truth)
    write_table(tmp_path / "tm_levels.dat", {"time": time, **waves})
    write_table(tmp_path / "tm_steps.dat", {"dwell": [DWELL], "steps": [len(STEPS)], "ib": [IB]})
    code, figures, _ = run_post("post_tm_levels.py")
    assert code == 0 and figures == {"mismatches": 0}
    (tmp_path / "tm_steps.dat").unlink()
    code, _, error = run_post("post_tm_levels.py")
    assert code != 0 and "tm_steps.dat" in error
