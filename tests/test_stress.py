from pathlib import Path

import pytest

from measure import MeasurementError
from measure import stress

CASES = Path(__file__).parent / "cases"


def devices():
    return stress.mos_devices(*stress.read_netlist(CASES / "stress_deck.sp"))


def test_flattened_devices():
    assert sorted(devices()) == [
        ("xdut.xinv.xm1", "xdut.mid", "in", "vdd", "vdd"),
        ("xdut.xinv.xm2", "xdut.mid", "in", "0", "0"),
        ("xdut.xm3", "out", "xdut.mid", "xdut.float", "0"),
    ]


def test_worst_voltages():
    voltages = stress.read_ascii_raw(CASES / "stress_nodes.txt")
    assert voltages["xdut.mid"] == pytest.approx(3.6)
    assert "i(vsupply)" not in voltages
    (gate, gate_device), (drain, drain_device) = stress.worst(devices(), voltages)
    # xm3: gate 3.6 V, source -0.2 V
    assert gate == pytest.approx(3.8)
    assert gate_device == "xdut.xm3"
    # xm2: drain 3.6 V, source 0 V, and xm1: drain 3.6 V, source 3.6 V
    assert drain == pytest.approx(3.6)
    assert drain_device == "xdut.xinv.xm2"


def test_resistor_bodies():
    subckts, top = stress.read_netlist(CASES / "stress_deck.sp")
    resistors = stress.resistor_devices(subckts, top)
    assert sorted(resistors) == [
        ("xdut.xinv.xr2", "xdut.mid", "in", "vdd"),
        ("xdut.xr1", "out", "0", "0"),
    ]
    voltages = stress.read_ascii_raw(CASES / "stress_nodes.txt")
    # xr2: IN at 0 V under a body on VDD; xr1: OUT at 1.2 V over a body on ground
    assert stress.worst_body(resistors, voltages) == (pytest.approx(3.6), "xdut.xinv.xr2")
    assert stress.worst_body(resistors[::-1], voltages) == (pytest.approx(3.6), "xdut.xinv.xr2")
    assert stress.worst_body([("xdut.xr1", "out", "0", "0")], voltages) == (pytest.approx(1.2), "xdut.xr1")


def test_resistor_without_a_body(tmp_path):
    (tmp_path / "deck.sp").write_text("title\nxr1 a b rppd w=1u l=10u\n.end\n")
    with pytest.raises(MeasurementError, match="has 2 nodes"):
        stress.resistor_devices(*stress.read_netlist(tmp_path / "deck.sp"))
    with pytest.raises(MeasurementError, match="no poly resistor"):
        stress.worst_body([], {})
    with pytest.raises(MeasurementError, match="xdut.mid"):
        stress.worst_body([("xdut.xinv.xr2", "xdut.mid", "in", "vdd")], {"in": 0.0, "vdd": 3.6})


def test_missing_node(tmp_path):
    text = (CASES / "stress_nodes.txt").read_text().replace("xdut.mid", "xdut.other")
    (tmp_path / "nodes.raw").write_text(text)
    with pytest.raises(MeasurementError, match="xdut.mid"):
        stress.worst(devices(), stress.read_ascii_raw(tmp_path / "nodes.raw"))


def test_short_value_block(tmp_path):
    lines = (CASES / "stress_nodes.txt").read_text().splitlines()
    (tmp_path / "nodes.raw").write_text("\n".join(lines[:-2]) + "\n")
    with pytest.raises(MeasurementError, match="values for 6 variables"):
        stress.read_ascii_raw(tmp_path / "nodes.raw")


def test_undefined_subcircuit(tmp_path):
    (tmp_path / "deck.sp").write_text("title\nxdut a b nothing\n.end\n")
    with pytest.raises(MeasurementError, match="nothing is not defined"):
        stress.mos_devices(*stress.read_netlist(tmp_path / "deck.sp"))


def test_missing_include(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include gone.spice\n.end\n")
    with pytest.raises(MeasurementError, match="is missing"):
        stress.read_netlist(tmp_path / "deck.sp")
