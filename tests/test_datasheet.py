import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)

TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
ROWS = [{"name": "gain_error", "figure": "gain.error_pct", "min": -1, "max": 1, "unit": "%", "about": "gain error"},
        {"name": "model_agreement", "figure": "model.gmt_error_pct", "max": 10, "unit": "%", "about": "model"}]
BENCHES = {"gain": {"name": "gain"}}


def spec_folder(tmp_path, values, table):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    (tmp_path / "spec" / "table.md").write_text(TABLE_HEADER + table)
    return tmp_path


def test_printed_reads_figures(tmp_path):
    (tmp_path / "post.log").write_text("pm_deg = 64.3443\npm_vcm_v = 2.825\n")
    assert datasheet.printed(tmp_path, ["pm_deg"]) == {"pm_deg": 64.3443, "pm_vcm_v": 2.825}


def test_printed_missing_figure(tmp_path):
    (tmp_path / "post.log").write_text("pm_deg = 64.3443\n")
    with pytest.raises(datasheet.DatasheetError, match="pm_vcm_v"):
        datasheet.printed(tmp_path, ["pm_deg", "pm_vcm_v"])


@pytest.mark.parametrize("text", ["max_vgs_v = nan\n", "max_vgs_v = 3.6V\n"])
def test_printed_garbled(tmp_path, text):
    (tmp_path / "post.log").write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.printed(tmp_path, ["max_vgs_v"])


def test_printed_missing_log(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.printed(tmp_path)


def test_blank_value(tmp_path):
    folder = spec_folder(tmp_path, "gain_error,typical,,%,schematic\n", "")
    with pytest.raises(datasheet.DatasheetError, match="not a number"):
        datasheet.read_values(folder)


def test_not_measured_row(tmp_path):
    folder = spec_folder(tmp_path, "gain_error,typical,-0.05,%,schematic\ngain_error,fast_hot,-0.08,%,schematic\n",
                         "| gain error | at least -1, at most 1 | -0.08 | % | fast_hot | -0.08 | -0.05 | met |\n"
                         "| model | at most 10 |  | % |  |  |  | not measured |\n")
    rows = datasheet.spec_rows(folder, ROWS, BENCHES, [])
    assert rows[0]["worst"] == -0.08 and rows[0]["where"] == "fast_hot"
    assert rows[0]["mark"] == "not run"
    assert "worst" not in rows[1] and rows[1]["status"] == "not measured"
    assert datasheet.NOT_MEASURED in datasheet.spec_table(rows, dict(rows[0], title="core"))


def test_values_without_status(tmp_path):
    folder = spec_folder(tmp_path, "model_agreement,typical,3,%,schematic\n",
                         "| gain error | at least -1, at most 1 |  | % |  |  |  | not measured |\n"
                         "| model | at most 10 |  | % |  |  |  | not measured |\n")
    with pytest.raises(datasheet.DatasheetError, match="model_agreement"):
        datasheet.spec_rows(folder, ROWS, BENCHES, [])


def test_worst_place_missing(tmp_path):
    folder = spec_folder(tmp_path, "gain_error,typical,-0.05,%,schematic\n",
                         "| gain error | at least -1, at most 1 | -0.08 | % | fast_hot | -0.08 | -0.05 | met |\n")
    with pytest.raises(datasheet.DatasheetError, match="fast_hot"):
        datasheet.spec_rows(folder, ROWS[:1], BENCHES, [])


def test_instantiated_cells(tmp_path):
    (tmp_path / "run.sp").write_text("title\n.subckt top a b\nxcore a b\n+ input_stage\nxmux a b test_mux w=1\n"
                                     ".ends top\nxdut 1 2 top\n")
    (tmp_path / "cells.spice").write_text(".subckt input_stage a b\n.ends\n.subckt test_mux a b\n.ends\n"
                                          ".subckt bias a b\n.ends\n")
    assert datasheet.instantiated_cells(tmp_path) == {"top", "input_stage", "test_mux"}
    (tmp_path / "run.sp").write_text("title\nxmux 1 2 test_mux\n")
    assert datasheet.instantiated_cells(tmp_path) == {"test_mux"}


def steps(rows):
    names = ("tstart", "tend", "vd", "vcm")
    return {name: np.array([row[index] for row in rows], dtype=float) for index, name in enumerate(names)}


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0]])
def test_step_window(order):
    rows = [(0, 20e-6, 0.05, 1.65), (20e-6, 30e-6, -0.05, 1.65), (30e-6, 40e-6, 0.05, 0), (40e-6, 50e-6, -0.05, 0)]
    edge, end, swing = datasheet.step_windows(steps([rows[index] for index in order]), 3.3)
    assert (edge, end) == (20e-6, 30e-6)
    assert swing == pytest.approx(0.1)


def test_step_window_missing():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.step_windows(steps([(0, 20e-6, -0.05, 1.65), (20e-6, 30e-6, 0.05, 1.65)]), 3.3)


@pytest.mark.parametrize("values, expected", [([1.0, -3.5, 2.0], -3.5), ([-2.0, 3.5, 1.0], 3.5), ([3.5, -1.0], 3.5)])
def test_largest(values, expected):
    assert datasheet.largest(values) == expected
    assert datasheet.largest(values[::-1]) == expected


def test_run_state():
    report = {"checks": {"spec": {"items": [{"name": "gbw", "status": "pass"},
                                            {"name": "model_agreement", "status": "fail"}]}}}
    assert datasheet.run_state(report, "span:spec:model_agreement") == "open in this run"
    assert datasheet.run_state(report, "span:spec:gbw") == "met in this run"
    assert datasheet.run_state(report, "span:spec:logic_route") == "not in this run"
    assert datasheet.run_state(report, "fault_moderate_inversion") == "own key, no signoff check"


def test_missing_run_fails():
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "datasheet.py"), "--run", "build/no_such_run"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "build/no_such_run/report.json is missing" in result.stderr
    assert "run make test first" in result.stderr


def test_shortest_lengths(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt a d g s\nXM1 d g s s sg13_hv_nmos w=1u l=6u ng=1\n"
                                          "XM2 d g s s sg13_hv_nmos w=1u\n+ l=0.45u\nX0 d g s s sg13_hv_pmos "
                                          "ad=1p pd=4u w=1u l=600n\nXM3 d g s s sg13_hv_pmos w=1u l=2u\n.ends\n")
    assert datasheet.shortest_lengths(tmp_path) == {"sg13_hv_nmos": 0.45, "sg13_hv_pmos": pytest.approx(0.6)}
    (tmp_path / "cells.spice").write_text(".subckt a d g s\nXM1 d g s s sg13_hv_nmos w=1u l=6u\n.ends\n")
    with pytest.raises(datasheet.DatasheetError, match="sg13_hv_pmos"):
        datasheet.shortest_lengths(tmp_path)


def single_pole(frequency, dc=10.0, pole=1e3):
    return dc / (1 + 1j * frequency / pole)


def test_bandwidth():
    frequency = np.logspace(2, 8, 481)
    gain = datasheet.closed_loop_gain(single_pole(frequency, pole=600e3))
    assert datasheet.bandwidth(frequency, gain) == pytest.approx(600e3, rel=0.01)


def test_closed_loop_gain_reversed():
    frequency = np.logspace(2, 8, 49)
    with pytest.raises(datasheet.DatasheetError, match="not in phase"):
        datasheet.closed_loop_gain(-single_pole(frequency))


def test_bandwidth_beyond_the_sweep():
    frequency = np.logspace(2, 4, 17)
    with pytest.raises(datasheet.DatasheetError, match="3 dB"):
        datasheet.bandwidth(frequency, datasheet.closed_loop_gain(single_pole(frequency, pole=1e6)))


def probe_table(path, levels):
    from wrdata import write_table
    frequency = np.logspace(3, 8, 41)
    zero = np.zeros(len(frequency), dtype=complex)
    blocks = [{"vcm": np.full(len(frequency), level), "frequency": frequency, "v1": zero, "i1": zero, "v2": zero,
               "i2": zero, "vout": single_pole(frequency, pole=level * 1e6), "vid": zero + 1e-3}
              for level in levels]
    return write_table(path, *blocks)


def test_sweep_at_picks_the_nearest_level(tmp_path):
    probe_table(tmp_path / "loop_gain10.dat", [1.625, 1.65, 1.675])
    frequency, vout, level = datasheet.sweep_at(tmp_path, "loop_gain10", 1.6502)
    assert level == pytest.approx(1.65)
    assert vout == pytest.approx(single_pole(frequency, pole=1.65e6), rel=1e-6)
    with pytest.raises(datasheet.DatasheetError, match="13 mV"):
        datasheet.sweep_at(tmp_path, "loop_gain10", 1.8)


def test_fill_places_every_part(tmp_path):
    template = tmp_path / "template.rst"
    template.write_text("Title\n=====\n\n.. insert one\n\nProse.\n\n.. insert two\n")
    text = datasheet.fill(template, {"one": "first\n", "two": "second"})
    assert text.splitlines()[0] == datasheet.FIRST_LINE
    assert text.endswith("Prose.\n\nsecond\n")
    assert "first\n\nProse." in text and ".. insert" not in text


@pytest.mark.parametrize("text, parts, problem", [
    (".. insert one\n\n.. insert two\n", {"one": "a"}, "unknown ['two']"),
    (".. insert one\n\n.. insert two\n", {"one": "a", "two": "b", "three": "c"}, "not placed ['three']"),
    (".. insert one\n\n.. insert one\n", {"one": "a"}, "placed twice ['one']")])
def test_fill_needs_the_same_parts(tmp_path, text, parts, problem):
    template = tmp_path / "template.rst"
    template.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=re.escape(problem)):
        datasheet.fill(template, parts)


def test_template_names_every_part():
    names = datasheet.INSERT.findall(datasheet.TEMPLATE.read_text())
    assert len(names) == len(set(names))
    assert {"source", "spec", "loop", "closed-loop", "pending"} <= set(names)


def test_corner_label():
    assert datasheet.corner_label({"name": "slow_cold", "vdd": 2.7, "temp": -40}) == "slow_cold, 2.7 V, -40 C"


CASES = Path(__file__).resolve().parent / "cases"


def test_closed_loop_case_matches_its_generator(tmp_path):
    sys.path.insert(0, str(CASES))
    import closed_loop_case
    closed_loop_case.write_case(tmp_path)
    assert (tmp_path / "closed_loop.dat").read_text() == (CASES / "closed_loop.dat").read_text()


def loop_run(tmp_path, names):
    for name in names:
        folder = tmp_path / "spec" / "loop_gain10" / name
        folder.mkdir(parents=True)
        (folder / "loop_gain10.dat").write_text((CASES / "closed_loop.dat").read_text())
    return tmp_path


def test_closed_loop_axis_ends_with_the_drawn_data(tmp_path):
    corners = [{"name": "typical", "vdd": 3.3, "temp": 27}]
    origin = {"commit": "0000000", "date": "2026-01-01 00:00 UTC"}
    datasheet.FIGURES.clear()
    name, bandwidths = datasheet.closed_loop_figure(loop_run(tmp_path, ["typical"]), corners, origin)
    figure = datasheet.FIGURES.pop()[0]
    # the VDD/2 sweep has poles at 1 and 20 MHz and falls through -40 dB between 10**8.1 and 10**8.2 Hz
    assert bandwidths["typical"] == pytest.approx(1e6, rel=0.02)
    assert figure.axes[0].get_xlim() == pytest.approx((1e3, 10 ** 8.2))
    assert figure.axes[1].get_xlim() == pytest.approx((1e3, 10 ** 8.2))
    assert name == "figures/datasheet_closed_loop.png"
    datasheet.plt.close(figure)


def test_floor_crossing():
    frequency = np.array([1e3, 1e4, 1e5, 1e6])
    assert datasheet.floor_crossing(frequency, np.array([20, 0, -45, -60])) == 1e5
    assert datasheet.floor_crossing(frequency, np.array([20, 10, 0, -10])) == 1e6
    with pytest.raises(datasheet.DatasheetError, match="below"):
        datasheet.floor_crossing(frequency, np.array([-50, -60, -70, -80]))


def netlist_run(tmp_path, deck):
    (tmp_path / "netlists").mkdir(parents=True)
    for name in ("input_stage.spice", "test_mux.schematic.spice", "gain_network.schematic.spice",
                 "bias.schematic.spice"):
        (tmp_path / "netlists" / name).write_text("")
    folder = tmp_path / "spec" / "bench" / "typical"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(".subckt input_stage a b\n.ends\n.subckt test_mux a b\n.ends\n"
                                        ".subckt gain_network a b\n.ends\n.subckt bias a b\n.ends\n")
    return tmp_path


def test_netlist_marks(tmp_path):
    run = netlist_run(tmp_path / "core", "title\nxcore 1 2 input_stage\nxbias 1 2 bias\n")
    assert datasheet.netlist_mark(run, "bench", ["input_stage"]) == "extracted core"
    run = netlist_run(tmp_path / "mux", "title\nxmux 1 2 test_mux\nxnet 1 2 gain_network\nxm1 1 2 0 0 sg13_hv_nmos\n")
    assert datasheet.netlist_mark(run, "bench", ["input_stage"]) == "schematic of gain_network and test_mux"
    (run / "spec" / "model" / "typical").mkdir(parents=True)
    assert datasheet.netlist_mark(run, "model", ["input_stage"]) == "model against extracted core"
    run = netlist_run(tmp_path / "none", "title\nxm1 1 2 0 0 sg13_hv_nmos\n")
    with pytest.raises(datasheet.DatasheetError, match="no cell"):
        datasheet.netlist_mark(run, "bench", ["input_stage"])


BUDGET = ROOT / "tests" / "cases" / "offset_budget.csv"
CORNERS = [{"name": "typical", "vdd": 3.3, "temp": 27}, {"name": "fast_hot", "vdd": 3.6, "temp": 125}]


def budget_run(tmp_path, totals=("1.71464", "1.71464")):
    for corner, total in zip(CORNERS, totals):
        folder = tmp_path / "spec" / "offset_budget" / corner["name"]
        folder.mkdir(parents=True)
        (folder / "offset_budget.csv").write_text(BUDGET.read_text())
        (folder / "command.log").write_text(f"table\ntotal_mv = {total}\nvos_mv = -0.01\n")
    return tmp_path


def test_budget_part(tmp_path):
    run = budget_run(tmp_path)
    values = {"offset_spread_mid": [("typical, sigma of 40 samples", 1.34)], "offset_spread_n": [("slow_cold", 1.59)]}
    text = datasheet.budget_part(run, CORNERS, values, {"date": "2026-12-26 03:00 UTC", "commit": "abc1234"})
    assert "Budget at typical, 3.3 V, 27 C, offset_budget bench, run of 2026-12-26 03:00 UTC at abc1234" in text
    lines = text.splitlines()
    total = lines.index("   * - total, root sum of squares")
    assert lines[total + 5] == "     - 1.715"
    assert "     - 0.591 / 0.592" not in text and "     - 1.686 / 1.687" in text
    assert "     - x9 x16" not in text and "     - 1 devices, lumped" in text
    assert "     - 1.34" in text and datasheet.NOT_MEASURED in text
    corner_total = lines.index("   * - total")
    assert lines[corner_total + 1:corner_total + 3] == ["     - 1.715", "     - 1.715"]


def test_budget_total_must_match_the_printed_figure(tmp_path):
    run = budget_run(tmp_path, ("1.71464", "1.9"))
    with pytest.raises(datasheet.DatasheetError, match="adds up to 1.71464 mV, command.log prints total_mv = 1.9"):
        datasheet.budget_part(run, CORNERS, {}, {"date": "d", "commit": "c"})


def test_budget_missing_corner(tmp_path):
    run = budget_run(tmp_path)
    (run / "spec" / "offset_budget" / "fast_hot" / "offset_budget.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="offset_budget.csv is missing"):
        datasheet.budget_part(run, CORNERS, {}, {"date": "d", "commit": "c"})
