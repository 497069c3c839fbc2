import importlib.util
import math
from pathlib import Path

import pytest

from measure import MeasurementError, budget

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CELLS = (CASES / "budget_cells.spice").read_text()
KIT = CASES / "kit_mismatch"

spec = importlib.util.spec_from_file_location("offset_budget_command", ROOT / "benches" / "offset_budget.py")


def parsed(text=CELLS):
    circuits = budget.subcircuits(text)
    found = budget.elements(circuits)
    budget.classify(found)
    return circuits, found


def named(found, name, cell=None):
    return next((index, entry) for index, entry in enumerate(found)
                if name in entry["names"] and (cell is None or entry["cell"] == cell))


def test_places_follow_the_ports_to_the_bench_top():
    places = budget.places(budget.subcircuits(CELLS))
    assert places["summing_stage"]["path"] == "xdut.xopamp.xsumming"
    assert places["summing_stage"]["nets"]["vdd"] == "vdd"
    assert places["summing_stage"]["nets"]["vss"] == "0"
    assert places["summing_stage"]["nets"]["tl"] == "xdut.xopamp.tl"
    assert places["input_stage"]["nets"]["tl"] == "xdut.xopamp.tl_pair"
    assert budget.global_net("xdut.xopamp.xsumming", places["summing_stage"]["nets"], "TSL") == \
        "xdut.xopamp.xsumming.tsl"


def test_fingers_join_and_dummies_drop():
    _, found = parsed()
    _, pair = named(found, "x7")
    assert pair["names"] == ["x7", "x92"] and pair["group"] == "n_pair"
    assert {pair["drain"], pair["source"]} == {"sn", "tl"}
    assert not any("x0" in entry["names"] for entry in found)
    assert named(found, "x9")[1]["names"] == ["x9", "x16"]
    groups = {key: [entry["names"] for entry in found if entry["group"] == key] for key in budget.GROUPS}
    assert groups["p_replica"] == [["x21"], ["x27"]]
    assert groups["top_cascodes"] == [["xm3"], ["xm4"]]
    assert groups["floating_source"] == [["xm5"], ["xm6"]]


def test_resistor_strings_in_order():
    _, found = parsed()
    strings = [entry for entry in found if entry["cell"] == "gain_network"]
    assert [entry["names"] for entry in strings] == [["xr1_1", "xr1_2"], ["xr2_2", "xr2_1"], ["xr3_1"], ["xr4_1"]]
    assert strings[1]["units"][0]["minus"] == "out" or strings[1]["units"][0]["plus"] == "out"


def test_broken_string_fails():
    text = CELLS.replace("XR2_1 TAP net2 VSS", "XR2_1 TAP net9 VSS")
    with pytest.raises(MeasurementError, match="xr2 do not form one string"):
        parsed(text)


def test_missing_device():
    text = "\n".join(line for line in CELLS.splitlines() if not line.startswith("XM10 "))
    with pytest.raises(MeasurementError, match="bottom mirror M9, M10: no device xm10"):
        parsed(text)


def test_missing_pair_device():
    text = "\n".join(line for line in CELLS.splitlines() if not line.startswith(("X77 ", "X83 ")))
    with pytest.raises(MeasurementError, match="p input pair: 1 of its 2 devices found"):
        parsed(text)


@pytest.mark.parametrize("line, message", [
    ("R9 YB VSS 1k", "no mismatch rule for the element R9"),
    ("XQ1 c b e qnpn13g2", "no mismatch rule for the element XQ1"),
    ("XR9 YB VSS VSS rppd w=1u l=20u b=2", "bends"),
    ("XM9 YB VBN VSS VSS sg13_hv_nmos w=1u", "no width, length or multiplier"),
])
def test_element_without_a_rule_fails(line, message):
    text = CELLS.replace("CW1 VBN VSS 50f m=1", line)
    with pytest.raises(MeasurementError, match=message):
        parsed(text)


def test_injections_land_in_their_cells():
    _, found = parsed()
    text = budget.injected(CELLS, found)
    circuits = budget.subcircuits(text)
    index, _ = named(found, "xm9", "summing_stage")
    summing = {words[0].lower(): words for words in circuits["summing_stage"]["lines"]}
    assert summing["xm9"][2] == f"lb_budget{index}"
    assert summing[f"vbudget{index}"][1:3] == [f"lb_budget{index}", "lb"]
    assert summing[f"ibudget{index}"][1:3] == ["bl", "sl"]
    pair, _ = named(found, "x7")
    inputs = {words[0].lower(): words for words in circuits["input_stage"]["lines"]}
    assert inputs["x7"][2] == inputs["x92"][2] == f"im_budget{pair}"
    resistor, _ = named(found, "xr3", "summing_stage")
    assert summing["xr3"][2] == f"tsl_budget{resistor}"
    assert summing[f"vbudget{resistor}"][1:3] == [f"tsl_budget{resistor}", "tsl"]
    assert f"vbudget{resistor}" not in {words[0].lower() for words in circuits["bias"]["lines"]}


def test_scripts():
    circuits, found = parsed()
    places = budget.places(circuits)
    index, _ = named(found, "x7")
    operating = budget.operating_script(found, places)
    assert (f"let budget_ids = abs(@n.xdut.xopamp.xinput.x7.nsg13_hv_nmos[ids]) + "
            f"abs(@n.xdut.xopamp.xinput.x92.nsg13_hv_nmos[ids])") in operating
    resistor, _ = named(found, "xr3", "summing_stage")
    assert "let budget_volts = v(vdd) - v(xdut.xopamp.xsumming.tsl)" in operating
    assert f'echo "volts {resistor} 0 $&budget_volts" >> budget_op.dat' in operating
    runs = budget.runs_script(found, places).splitlines()
    assert runs[1] == 'echo "kind element vos vid" > budget_runs.dat'
    assert f"alter @v.xdut.xopamp.xinput.vbudget{index}[acmag] = 1" in runs
    assert f"alter @i.xdut.xopamp.xinput.ibudget{index}[acmag] = 1" in runs
    assert f"alter @v.xdut.xopamp.xsumming.vbudget{resistor}[acmag] = 1" in runs
    assert f"alter @i.xdut.xopamp.xsumming.ibudget{resistor}[acmag] = 1" not in runs
    assert runs.count("ac lin 1 1 1") == 2 * sum(entry["kind"] == "mos" for entry in found) + \
        sum(entry["kind"] == "resistor" for entry in found)


def test_kit_coefficients():
    coefficients = budget.kit_coefficients(KIT)
    assert coefficients["sg13_hv_nmos"] == pytest.approx({"vt": 0.007, "factor": 0.005, "width": 3e-3,
                                                          "length": 3e-3})
    assert coefficients["sg13_hv_pmos"]["vt"] == 0.0045
    assert coefficients["rppd"] == pytest.approx({"sheet": 0.015, "width": 0.01, "length": 0.01})


def test_kit_coefficient_missing(tmp_path):
    for name in ("sg13g2_moshv_mismatch.lib", "resistors_mod_mismatch.lib"):
        (tmp_path / name).write_text((KIT / name).read_text())
    text = (tmp_path / "sg13g2_moshv_mismatch.lib").read_text()
    (tmp_path / "sg13g2_moshv_mismatch.lib").write_text(text.replace("sg13g2_hv_pmos_factuo_mm", "factuo"))
    with pytest.raises(MeasurementError, match="sg13g2_hv_pmos_factuo_mm"):
        budget.kit_coefficients(tmp_path)
    with pytest.raises(MeasurementError, match="is missing"):
        budget.kit_coefficients(tmp_path / "none")


def test_sigmas_of_one_device_and_of_two_fingers():
    coefficients = budget.kit_coefficients(KIT)
    single = {"length": 6e-6, "parts": [{"width": 20e-6, "multiplier": 1}]}
    sigma_vt, sigma_factor, area = budget.mos_sigmas(single, coefficients["sg13_hv_nmos"])
    assert area == pytest.approx(120)
    assert sigma_vt == pytest.approx(0.007 / math.sqrt(120))
    assert sigma_factor == pytest.approx(math.sqrt(0.005 ** 2 / 120 + (3e-3 / 20) ** 2 + (3e-3 / 6) ** 2))
    fingers = {"length": 6e-6, "parts": [{"width": 10e-6, "multiplier": 1}] * 2}
    sigma_vt, sigma_factor, area = budget.mos_sigmas(fingers, coefficients["sg13_hv_nmos"])
    assert sigma_vt == pytest.approx(0.007 / math.sqrt(120))
    assert sigma_factor == pytest.approx(math.sqrt(0.005 ** 2 / 120 + 2 * (3e-3 / 20) ** 2 + (3e-3 / 6) ** 2 / 2))
    sigma, area = budget.resistor_sigma({"width": 8e-6, "length": 123e-6, "multiplier": 1}, coefficients["rppd"])
    assert area == pytest.approx(984)
    assert sigma == pytest.approx(math.sqrt(0.015 ** 2 / 984 + (0.01 / math.sqrt(123) / 8) ** 2
                                            + (0.01 / math.sqrt(8) / 123) ** 2))


def known_runs(found, threshold=0.5, factor=2000.0, transfer=-2.0):
    runs, operating = {}, {"vos": -1e-5, "ids": {}, "gm": {}, "volts": {}}
    for index, entry in enumerate(found):
        if entry["kind"] == "mos":
            runs[("threshold", index)] = (threshold, threshold / 1.1)
            runs[("factor", index)] = (factor, factor / 1.1)
            operating["ids"][index] = 10e-6
            operating["gm"][index] = 50e-6
        else:
            runs[("resistor", index)] = (transfer, transfer / 1.1)
            for number, _ in enumerate(entry["units"]):
                operating["volts"][(index, number)] = 0.1
    return runs, operating


def test_budget_with_known_sensitivities():
    _, found = parsed()
    coefficients = budget.kit_coefficients(KIT)
    runs, operating = known_runs(found)
    rows = budget.budget(found, operating, runs, coefficients)
    index, entry = named(found, "xm9", "summing_stage")
    sigma_vt, sigma_factor, _ = budget.mos_sigmas(entry, coefficients["sg13_hv_nmos"])
    row = rows[index]
    assert row["vt_sensitivity"] == 0.5
    assert row["factor_sensitivity_mv_pct"] == pytest.approx(2000 * 10e-6 * 10)
    assert row["sigma_mv"] == pytest.approx(1e3 * math.hypot(0.5 * sigma_vt, 0.02 * sigma_factor))
    index, entry = named(found, "xr1_1")
    unit, _ = budget.resistor_sigma(entry["units"][0], coefficients["rppd"])
    assert rows[index]["sigma_mv"] == pytest.approx(1e3 * 0.2 * unit * math.sqrt(2))
    assert budget.total_mv(rows) == pytest.approx(math.sqrt(sum(row["sigma_mv"] ** 2 for row in rows)))

    doubled = dict(runs)
    doubled[("threshold", named(found, "xm9", "summing_stage")[0])] = (-1.0, 0.9)
    again = budget.budget(found, operating, doubled, coefficients)
    xm9 = named(found, "xm9", "summing_stage")[0]
    assert again[xm9]["vt_sensitivity"] == 1.0
    assert again[xm9]["sigma_mv"] > row["sigma_mv"]


def test_budget_needs_every_run():
    _, found = parsed()
    runs, operating = known_runs(found)
    index, _ = named(found, "xm10", "summing_stage")
    del runs[("factor", index)]
    with pytest.raises(MeasurementError, match="current-factor run of xm10"):
        budget.budget(found, operating, runs, budget.kit_coefficients(KIT))


def test_known_table_and_its_root_sum_square():
    rows = budget.read_csv(CASES / "offset_budget.csv")
    assert budget.total_mv(rows) == pytest.approx(math.sqrt(0.25 + 1.0 + 1.69))
    summary = {entry["group"]: entry for entry in budget.groups(rows)}
    assert summary["n_pair"]["sigma_mv"] == pytest.approx(0.5)
    assert summary["bottom_mirror"]["sigma_mv"] == pytest.approx(1.0)
    assert summary["r3_r4"]["sigma_mv"] == pytest.approx(1.3)
    assert list(summary) == ["n_pair", "bottom_mirror", "r3_r4", "tails"]
    assert rows[4]["sigma_vt_mv"] is None
    text = budget.text_table(rows, budget.total_mv(rows), "title")
    assert text.splitlines()[-1].endswith("1.715")
    assert "1 lumped" in text


@pytest.mark.parametrize("old, new, message", [
    ("xm10,mos,320", "xm10,mos,abc", "not a number"),
    (",1.2\n", ",nan\n", "not a finite"),
    ("tails,input_stage", "tail,input_stage", "cannot read group"),
    ("xr4,resistor,984,,,0.0492,2.925,0.5", "xr4,resistor,984,,,0.0492,2.925", "fields"),
    ("x68 x107,mos,120,0.639,0.543", "x68 x107,mos,120,0.639,-0.543", "negative"),
    ("group,cell", "name,cell", "header"),
])
def test_garbled_table_fails(tmp_path, old, new, message):
    text = (CASES / "offset_budget.csv").read_text()
    assert old in text
    (tmp_path / "budget.csv").write_text(text.replace(old, new, 1))
    with pytest.raises(MeasurementError, match=message):
        budget.read_csv(tmp_path / "budget.csv")


def test_table_round_trip(tmp_path):
    rows = budget.read_csv(CASES / "offset_budget.csv")
    budget.write_csv(tmp_path / "again.csv", rows)
    assert budget.read_csv(tmp_path / "again.csv") == rows


def test_read_outputs(tmp_path):
    (tmp_path / "op.dat").write_text("vos 0 0 -1.00059E-05\nids 3 0 1.0e-05\ngm 3 0 5e-5\nvolts 7 1 0.125\n")
    operating = budget.read_operating(tmp_path / "op.dat")
    assert operating == {"vos": -1.00059e-05, "ids": {3: 1e-5}, "gm": {3: 5e-5}, "volts": {(7, 1): 0.125}}
    (tmp_path / "runs.dat").write_text("kind element vos vid\nthreshold 3 -0.542827 0.493704\n"
                                       "factor 3 11317.5 -10293.3\n")
    assert budget.read_runs(tmp_path / "runs.dat") == {("threshold", 3): (-0.542827, 0.493704),
                                                        ("factor", 3): (11317.5, -10293.3)}


@pytest.mark.parametrize("text, message", [
    ("ids 3 0 1e-5\n", "no offset"),
    ("vos 0 0 -1e-5\nids 3 0 nan\n", "not a finite"),
    ("vos 0 0 -1e-5\nids 3 0\n", "cannot read"),
    ("vos 0 0 -1e-5\nids x 0 1e-5\n", "not an element index"),
    ("vos 0 0 -1e-5\nids 3 0 1e-5\nids 3 0 2e-5\n", "appears twice"),
])
def test_garbled_operating_point_fails(tmp_path, text, message):
    (tmp_path / "op.dat").write_text(text)
    with pytest.raises(MeasurementError, match=message):
        budget.read_operating(tmp_path / "op.dat")


@pytest.mark.parametrize("text, message", [
    ("threshold 3 0.5 0.45\n", "header"),
    ("kind element vos vid\nthreshold 3 0.5 0.45\nthreshold 3 0.5 0.45\n", "appears twice"),
    ("kind element vos vid\nthreshold 3 0.5\n", "cannot read"),
    ("kind element vos vid\ngate 3 0.5 0.45\n", "cannot read"),
    ("kind element vos vid\nthreshold 3 0.5 inf\n", "not a finite"),
])
def test_garbled_runs_fail(tmp_path, text, message):
    (tmp_path / "runs.dat").write_text(text)
    with pytest.raises(MeasurementError, match=message):
        budget.read_runs(tmp_path / "runs.dat")
    with pytest.raises(MeasurementError, match="file not found"):
        budget.read_runs(tmp_path / "none.dat")


def test_share_check():
    _, found = parsed()
    runs, operating = known_runs(found)
    pairs = [index for index, entry in enumerate(found) if entry["group"] in ("n_pair", "p_pair")]
    for index, gm in zip(pairs, (40e-6, 40e-6, 60e-6, 60e-6)):
        operating["gm"][index] = gm
        runs[("threshold", index)] = (0.0, -gm / 100e-6)
    runs[("threshold", pairs[0])] = (0.0, 0.8)
    checks = budget.share_check(found, operating, runs)
    assert [check["share"] for check in checks] == pytest.approx([0.4, 0.4, 0.6, 0.6])
    assert [check["ratio"] for check in checks] == pytest.approx([2.0, 1.0, 1.0, 1.0])


def test_hold_script():
    command = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(command)
    text = command.hold_script("* note\nlpin1 vdd pin1 1e12\nrpin1 pin1 0 1e15\nlpin12 xdut.ip pin12 1e12\n")
    assert text.splitlines()[1:] == [
        "let budget_hold = v(vdd)[length(v(vdd)) - 1]/0.001", "alter ipin1 dc = $&budget_hold",
        "let budget_hold = v(xdut.ip)[length(v(xdut.ip)) - 1]/0.001", "alter ipin12 dc = $&budget_hold"]
    with pytest.raises(MeasurementError, match="no pin"):
        command.hold_script("* empty\n")
