import importlib.util
from pathlib import Path

import pytest

from measure import MeasurementError, overdrive
from measure.spicedata import read_table

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "tests" / "cases" / "overdrive_cells.spice"
EXTRACTED = CELLS.read_text()

spec = importlib.util.spec_from_file_location("overdrive_point", ROOT / "benches" / "overdrive.py")
point = importlib.util.module_from_spec(spec)
spec.loader.exec_module(point)

SCHEMATIC = """
.subckt input_stage VDD VSS IP IM TL TR BL BR VBN VBP VBPC VBNC ITN ITP P_ENABLE P_DISABLE
XM13 NREP IP SNR VSS sg13_hv_nmos w=20u l=6u ng=2 m=1
XM16 PREP IP SPR WP sg13_hv_pmos w=34u l=3u ng=2 m=1
XM3 BR IP SP WP sg13_hv_pmos w=34u l=3u ng=2 m=1
XM4 BL IM SP WP sg13_hv_pmos w=34u l=3u ng=2 m=1
XM1 TR IP SN VSS sg13_hv_nmos w=20u l=6u ng=2 m=1
XM2 TL IM SN VSS sg13_hv_nmos w=20u l=6u ng=2 m=1
.ends
"""


def names(fingers):
    return [finger["name"] for finger in fingers]


def test_every_finger_of_the_main_pairs():
    fingers = overdrive.pair_fingers(EXTRACTED)
    assert names(fingers) == ["x7", "x80", "x61", "x99", "x29", "x33", "x71", "x75"]
    assert [finger["side"] for finger in fingers] == ["n"] * 4 + ["p"] * 4
    assert fingers[4]["gate"] == "IM" and fingers[4]["drain"] == "BL"


def test_schematic_devices():
    fingers = overdrive.pair_fingers(SCHEMATIC)
    assert names(fingers) == ["xm2", "xm1", "xm4", "xm3"]
    assert overdrive.vgt_reference(fingers[3]) == "@n.xdut.xopamp.xinput.xm3.nsg13_hv_pmos[vgt]"


def test_missing_pair():
    text = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith(("X29 ", "X33 ")))
    with pytest.raises(MeasurementError, match="gate IM and drain BL"):
        overdrive.pair_fingers(text)


def test_pair_of_the_wrong_type():
    text = SCHEMATIC.replace("XM1 TR IP SN VSS sg13_hv_nmos", "XM1 TR IP SN VSS sg13_hv_pmos")
    with pytest.raises(MeasurementError, match="not a sg13_hv_nmos"):
        overdrive.pair_fingers(text)


def overdrive_table(path, values, rows=1):
    header = "vcm " + " ".join(values)
    row = "1.65 " + " ".join(f"{value:g}" for value in values.values())
    path.write_text("\n".join([header] + [row] * rows) + "\n")
    return path


VALUES = {"xm2": 0.19, "xm1": 0.2, "xm4": 0.131, "xm3": 0.118}


def test_smallest_overdrive(tmp_path):
    fingers = overdrive.pair_fingers(SCHEMATIC)
    finger, vgt = overdrive.smallest(read_table(overdrive_table(tmp_path / "overdrive.dat", VALUES)), fingers)
    assert finger["name"] == "xm3" and finger["side"] == "p"
    assert vgt == 0.118


def test_a_finger_below_threshold_is_the_smallest(tmp_path):
    fingers = overdrive.pair_fingers(SCHEMATIC)
    values = dict(VALUES, xm1=-0.25)
    finger, vgt = overdrive.smallest(read_table(overdrive_table(tmp_path / "overdrive.dat", values)), fingers)
    assert (finger["name"], vgt) == ("xm1", -0.25)


def test_smallest_needs_every_finger(tmp_path):
    fingers = overdrive.pair_fingers(SCHEMATIC)
    values = {name: value for name, value in VALUES.items() if name != "xm4"}
    with pytest.raises(MeasurementError, match="missing column 'xm4'"):
        overdrive.smallest(read_table(overdrive_table(tmp_path / "overdrive.dat", values)), fingers)


def test_smallest_needs_one_operating_point(tmp_path):
    fingers = overdrive.pair_fingers(SCHEMATIC)
    with pytest.raises(MeasurementError, match="2 values"):
        overdrive.smallest(read_table(overdrive_table(tmp_path / "overdrive.dat", VALUES, rows=2)), fingers)
    with pytest.raises(MeasurementError, match="no pair devices"):
        overdrive.smallest(read_table(overdrive_table(tmp_path / "overdrive.dat", VALUES)), [])


@pytest.mark.parametrize("values, message", [
    ([0.1 + 0.2j], "complex"),
    ([float("inf")], "not a finite"),
    ([], "0 values"),
])
def test_single_value(values, message):
    with pytest.raises(MeasurementError, match=message):
        overdrive.single({"xm3": values}, "xm3")


def test_garbled_table(tmp_path):
    path = tmp_path / "overdrive.dat"
    path.write_text("vcm xm2 xm1 xm4 xm3\n1.65 0.19 0.2 nan 0.118\n")
    with pytest.raises(MeasurementError, match="non-numeric"):
        read_table(path)


PINS = " v-sweep v(vdd) v(xdut.ip)\n1.6225 3.3 1.62\n1.65 3.3 1.6501\n1.6775 3.3 1.68\n"


def test_point_holds_the_mid_rail_step(tmp_path):
    (tmp_path / "pins.dat").write_text(PINS)
    lines = point.point(CELLS, tmp_path / "pins.dat", 1.65).splitlines()
    assert lines[0] == "*ng_script"
    assert lines[1:5] == ["alter ipin1 dc = 3300", "alter ipin2 dc = 1650.1", "alter vcm_src dc = 1.65", "op"]
    assert "let vgt4 = @n.xdut.xopamp.xinput.x29.nsg13_hv_pmos[vgt]" in lines
    assert lines[-4] == 'echo "vcm x7 x80 x61 x99 x29 x33 x71 x75" > overdrive.dat'
    assert lines[-3] == 'echo "$&vcm_mid $&vgt0 $&vgt1 $&vgt2 $&vgt3 $&vgt4 $&vgt5 $&vgt6 $&vgt7" >> overdrive.dat'


def test_point_needs_mid_rail_inside_the_sweep(tmp_path):
    (tmp_path / "pins.dat").write_text(PINS)
    with pytest.raises(MeasurementError, match="does not reach mid-rail"):
        point.point(CELLS, tmp_path / "pins.dat", 1.8)


@pytest.mark.parametrize("arguments, message", [
    (["pins.dat", "1.65"], "usage"),
    (["pins.dat", "half"], "not a number"),
    (["pins.dat", "-1.65"], "positive"),
    (["missing.dat", "1.65"], "not found"),
])
def test_point_arguments(tmp_path, arguments, message):
    (tmp_path / "pins.dat").write_text(PINS)
    arguments = [str(CELLS), *(str(tmp_path / argument) if argument.endswith(".dat") else argument
                               for argument in arguments)]
    if message != "usage":
        arguments.append(str(tmp_path / "point.ngs"))
    with pytest.raises(MeasurementError, match=message):
        point.main(arguments)
    assert not (tmp_path / "point.ngs").exists()


def test_point_garbled_sweep(tmp_path):
    (tmp_path / "pins.dat").write_text(PINS.replace("1.65 3.3", "1.6x5 3.3"))
    with pytest.raises(MeasurementError, match="non-numeric sweep"):
        point.point(CELLS, tmp_path / "pins.dat", 1.65)
