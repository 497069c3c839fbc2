import importlib.util
import os
from pathlib import Path

import pytest

from measure import MeasurementError, saturation
from measure.spicedata import read_table

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "tests" / "cases" / "saturation_cells.spice"
NAMES = ["xm1", "xm2", "xm3", "xm4", "xm7", "xm8", "xm9", "xm10"]

spec = importlib.util.spec_from_file_location("saturation_writer", ROOT / "benches" / "saturation.py")
writer = importlib.util.module_from_spec(spec)
spec.loader.exec_module(writer)


def table(path, rows):
    lines = [" v-sweep vcm " + " ".join(NAMES)]
    lines += [" ".join(f"{value:g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return read_table(path)


def step(sweep, vcm, margins):
    return [sweep, vcm] + [margins.get(name, 0.3) for name in NAMES]


def test_devices_from_the_netlist():
    devices = saturation.devices(CELLS.read_text())
    assert [device["name"] for device in devices] == NAMES
    assert [device["model"] for device in devices] == ["sg13_hv_pmos"] * 4 + ["sg13_hv_nmos"] * 4
    assert devices[2]["role"] == "top cascode" and devices[7]["role"] == "bottom mirror"
    assert saturation.vsat_reference(devices[7]) == "@n.xdut.xopamp.xsumming.xm10.nsg13_hv_nmos[vsat]"


def test_missing_device():
    text = "\n".join(line for line in CELLS.read_text().splitlines() if not line.startswith("XM8 "))
    with pytest.raises(MeasurementError, match="no MOS device xm8"):
        saturation.devices(text)


def test_scripts_name_every_device():
    devices = saturation.devices(CELLS.read_text())
    save = saturation.save_script(devices).splitlines()
    assert save[0] == "*ng_script"
    assert save[1].startswith("set saturation_vectors = ( @n.xdut.xopamp.xsumming.xm1.nsg13_hv_pmos[vsat] ")
    assert save[1].count("[vsat]") == 8
    write = saturation.write_script(devices).splitlines()
    assert "let xm7 = @n.xdut.xopamp.xsumming.xm7.nsg13_hv_nmos[vsat]" in write
    assert write.index('echo "xm7 $&saturation_length" >> saturation_steps.txt') == \
        write.index("let saturation_length = length(xm7)") + 1
    assert "wrdata saturation.dat vcm " + " ".join(NAMES) in write


@pytest.mark.parametrize("first, second", [(("xm3", -0.14), ("xm7", 0.06)), (("xm7", 0.06), ("xm3", -0.14))])
def test_smallest_over_devices_and_steps(tmp_path, first, second):
    rows = [step(-0.11, 0.05, dict([first])), step(-0.08, 0.075, {}), step(-0.06, 0.1, dict([second]))]
    margin, device, level = saturation.smallest(table(tmp_path / "saturation.dat", rows), saturation.DEVICES)
    assert (device["name"], margin) == ("xm3", -0.14)
    assert level == (0.05 if first[0] == "xm3" else 0.1)


def test_smallest_needs_every_device(tmp_path):
    path = tmp_path / "saturation.dat"
    path.write_text(" v-sweep vcm " + " ".join(NAMES[:-1]) + "\n-0.1 0.05" + " 0.2" * 7 + "\n")
    with pytest.raises(MeasurementError, match="missing column 'xm10'"):
        saturation.smallest(read_table(path), saturation.DEVICES)
    with pytest.raises(MeasurementError, match="no summing-stage devices"):
        saturation.smallest(read_table(path), [])


def test_non_finite_margin_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not a finite"):
        saturation.smallest({"vcm": [0.05, 0.075], **{name: [0.2, float("nan")] for name in NAMES}},
                            saturation.DEVICES)
    path = tmp_path / "saturation.dat"
    path.write_text(" v-sweep vcm " + " ".join(NAMES) + "\n-0.1 0.05" + " 0.2" * 7 + " nan\n")
    with pytest.raises(MeasurementError, match="non-numeric"):
        read_table(path)


def test_short_column_fails():
    with pytest.raises(MeasurementError, match="1 values against 2 sweep steps"):
        saturation.smallest({"vcm": [0.05, 0.075], **{name: [0.2] for name in NAMES}}, saturation.DEVICES)


def test_writer_reads_the_inlined_cells(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "cells.spice").write_text(".subckt input_stage VDD VSS\n.ends\n")
    (tmp_path / "run.sp").write_text("* deck\n" + CELLS.read_text())
    (tmp_path / writer.SAVE).write_text("stale\n")
    writer.main(["cells.spice", "run.sp"])
    assert (tmp_path / writer.SAVE).read_text().count("[vsat]") == 8
    assert "wrdata saturation.dat" in (tmp_path / writer.WRITE).read_text()


def test_writer_fails_without_the_summing_stage(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "cells.spice").write_text(".subckt input_stage VDD VSS\n.ends\n")
    (tmp_path / writer.SAVE).write_text("stale\n")
    with pytest.raises(MeasurementError, match="summing_stage is not in the netlist"):
        writer.main(["cells.spice"])
    assert not (tmp_path / writer.SAVE).exists()
    with pytest.raises(MeasurementError, match="run.sp: netlist not found"):
        writer.main(["cells.spice", "run.sp"])


def steps_file(path, lengths):
    path.write_text("".join(f"{name} {length}\n" for name, length in lengths.items()))
    return path


def test_steps_of_every_vector(tmp_path):
    lengths = dict.fromkeys(["vcm"] + NAMES, 129)
    saturation.check_steps(steps_file(tmp_path / "steps.txt", lengths), saturation.DEVICES)
    with pytest.raises(MeasurementError, match=r"vsat of xm9 was not saved at every step of the sweep \(1 values"):
        saturation.check_steps(steps_file(tmp_path / "steps.txt", dict(lengths, xm9=1)), saturation.DEVICES)
    with pytest.raises(MeasurementError, match="no length of xm4"):
        saturation.check_steps(steps_file(tmp_path / "steps.txt", {name: 129 for name in lengths if name != "xm4"}),
                               saturation.DEVICES)
    (tmp_path / "steps.txt").write_text("vcm 1.29e+02\n")
    with pytest.raises(MeasurementError, match="cannot read"):
        saturation.check_steps(tmp_path / "steps.txt", saturation.DEVICES)
    with pytest.raises(MeasurementError, match="file not found"):
        saturation.check_steps(tmp_path / "none.txt", saturation.DEVICES)
