import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SPEC = importlib.util.spec_from_file_location("show_checks", ROOT / "layout" / "show_checks.py")
show_checks = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(show_checks)

PASSED = [{"name": "input_stage", "status": "pass", "text": "no violation"}]
FAILED = [{"name": "input_stage/M1.b", "status": "fail", "text": "klayout: 3 of 'Min. Metal1 space' at (1.00, 2.00)"},
          {"name": "input_stage/LU.b", "status": "fail", "text": "klayout: 12 of 'Max. distance to tap' at (3, 4)"}]


def record(folder, check, items, status):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps({"checks": {check: {"status": status, "items": items}}}))
    return folder


def test_drc_clean(tmp_path):
    lines = show_checks.drc(record(tmp_path, "drc", PASSED, "pass"))
    assert lines == ["DRC of input_stage: 0 errors, signoff pass"]


def test_drc_counts_every_rule(tmp_path):
    lines = show_checks.drc(record(tmp_path, "drc", FAILED, "fail"))
    assert lines[0] == "DRC of input_stage: 15 errors, signoff fail"
    assert len(lines) == 3


@pytest.mark.parametrize("items", [[{"name": "input_stage", "status": "fail", "text": "the GDS has no cell"}],
                                   [{"name": "other", "status": "pass", "text": "no violation"}]])
def test_drc_unreadable(tmp_path, items):
    with pytest.raises(show_checks.ReportError):
        show_checks.drc(record(tmp_path, "drc", items, "fail"))


def test_missing_report(tmp_path):
    with pytest.raises(show_checks.ReportError, match="report.json is missing"):
        show_checks.drc(tmp_path)
    with pytest.raises(show_checks.ReportError, match="no lvs check"):
        show_checks.lvs(record(tmp_path, "drc", PASSED, "pass"))


def test_lvs(tmp_path):
    items = [{"name": "input_stage", "status": "pass", "text": "42 devices and 16 ports match"}]
    folder = record(tmp_path, "lvs", items, "pass")
    (folder / "cells" / "input_stage").mkdir(parents=True)
    # a subcell's comparison comes first, and the top cell's last
    (folder / "cells" / "input_stage" / "netgen.out").write_text(
        "Number of nets: 2    |Number of nets: 3   \n" + (CASES / "netgen_match.out").read_text())
    lines = show_checks.lvs(folder)
    assert lines[1] == "  input_stage: 42 devices and 16 ports match"
    assert lines[2] == "  nets: 31 in the layout, 31 in the schematic (match, from netgen.out)"


def test_lvs_without_netgen(tmp_path):
    items = [{"name": "input_stage", "status": "fail", "text": "extraction failed"}]
    with pytest.raises(show_checks.ReportError, match="netgen.out is missing"):
        show_checks.lvs(record(tmp_path, "lvs", items, "fail"))


def test_pex(tmp_path):
    netlist = tmp_path / "input_stage.spice"
    netlist.write_text("* input_stage, extracted by Magic\n.subckt input_stage VDD VSS IP\n"
                       "X0 a IP VSS VSS sg13_hv_nmos ad=1p pd=4u\n+ w=10u l=6u\nX1 a a VDD VDD sg13_hv_pmos w=10u l=4u\n"
                       "X2 b IP VSS VSS sg13_hv_nmos w=10u l=6u\nC0 a VSS 1.2f\nC1 b VSS 0.4f\n.ends\n")
    assert show_checks.pex(netlist)[1] == "  3 devices (2 sg13_hv_nmos, 1 sg13_hv_pmos) and 2 wiring capacitors"


def test_pex_empty(tmp_path):
    netlist = tmp_path / "input_stage.spice"
    netlist.write_text(".subckt input_stage VDD VSS\nC0 VDD VSS 1f\n.ends\n")
    with pytest.raises(show_checks.ReportError, match="no device"):
        show_checks.pex(netlist)


def test_command_fails_without_report(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "show_checks.py"), "drc", str(tmp_path)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "report.json is missing" in result.stderr
