import importlib.util
from pathlib import Path

import pytest

from measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("pins", ROOT / "benches" / "pins.py")
pins = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pins)

KIT = pins.subcircuits("""
.subckt rppd 1 2 bn
.param w=1u
NR1 1 bn 2 dt res_rppd L=leff W=weff m=m
+ trise=trise ; self heating
.ends
.subckt cap_cmim PLUS MINUS
R1 PLUS 1 r=55m
C1 1 MINUS cmim_core l=l w=w
.ends
.subckt sg13_hv_nmos d g s b
Nsg13_hv_nmos d g s b sg13g2_hv_nmos_psp w=w
.ends
""")

TOP = """
.subckt inner VDD VSS IN OUT
XM1 OUT IN mid VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XR1 mid VSS VSS rppd w=1u l=2u
.ends inner
.subckt span_probe VDD VSS INP INN REF OUT IBIAS TM1 TM0 ATEST
xcore VDD VSS INP core_out inner
XC1 core_out OUT cap_cmim w=5u l=5u
vprobe core_out probe 0
.ends span_probe
"""


def test_nets_of_every_level():
    nets = pins.pinned_nets([TOP], kit=KIT)
    assert nets[:9] == ["vdd", "inp", "inn", "ref", "out", "ibias", "tm1", "tm0", "atest"]
    assert nets[9:] == ["xdut.core_out", "xdut.probe", "xdut.xcore.mid", "xdut.xc1.1"]


def test_thermal_node_left_free():
    nets = pins.pinned_nets([TOP], kit=KIT)
    assert not any(net.endswith(".dt") for net in nets)


def test_top_missing():
    with pytest.raises(MeasurementError, match="span_probe"):
        pins.pinned_nets([".subckt other A B\nR1 A B 1k\n.ends\n"], kit=KIT)


def test_unknown_element():
    with pytest.raises(MeasurementError, match="no rule"):
        pins.pinned_nets([".subckt span_probe VDD VSS\nQ1 a b c npn\n.ends\n"], kit=KIT)


def test_steps_hold_each_row(tmp_path):
    table = tmp_path / "pins.dat"
    table.write_text(" v-sweep v(vdd) v(xdut.ip)\n-0.1 3.3 0.05\n0.2 3.3 1.25\n")
    text = pins.steps(table, "/bench/body.ngs")
    lines = text.splitlines()
    assert lines[0] == "*ng_script"
    assert lines[1:5] == ["let index = 0", "alter ipin1 dc = 3300", "alter ipin2 dc = 50", "source /bench/body.ngs"]
    # second row, second pin: 1.25 V through 1 mOhm
    assert lines[7] == "alter ipin2 dc = 1250"
    assert len(lines) == 9


def test_steps_reads_the_sweep_column_first(tmp_path):
    table = tmp_path / "pins.dat"
    table.write_text(" v(vdd) v-sweep\n3.3 0.1\n")
    with pytest.raises(MeasurementError, match="sweep column"):
        pins.steps(table, "body.ngs")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" v-sweep v(vdd)\n", "no data rows"),
    (" v-sweep v(vdd)\n0.1 3.3 1.0\n", "row has 3 values"),
    (" v-sweep v(vdd)\n0.1 3.3x\n", "non-numeric"),
])
def test_steps_garbled(tmp_path, text, message):
    table = tmp_path / "pins.dat"
    table.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        pins.steps(table, "body.ngs")


def test_steps_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        pins.steps(tmp_path / "pins.dat", "body.ngs")


def test_written_files_agree(tmp_path):
    for cell in pins.CELLS:
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell} A B\nR1 A n_{cell} 1k\nR2 n_{cell} B 1k\n.ends\n")
    nets = pins.write_files(tmp_path, kit=KIT)
    elements = (tmp_path / "pins.spice").read_text()
    assert elements.count("\nlpin") == len(nets)
    assert (tmp_path / "pins_on.ngs").read_text().count("alter rpin") == len(nets)
    assert (tmp_path / "pins_write.ngs").read_text().split("wrdata pins.dat ")[1].split() == [f"v({net})" for net in nets]


def test_written_files_need_netlists(tmp_path):
    with pytest.raises(MeasurementError, match="make netlist"):
        pins.write_files(tmp_path, kit=KIT)
