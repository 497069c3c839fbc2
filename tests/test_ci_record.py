import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SPEC = importlib.util.spec_from_file_location("ci_record", ROOT / "doc" / "records" / "ci_record.py")
ci_record = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ci_record)

LOG = (CASES / "ci_run.log").read_text()


def run(log_text, tmp_path, *extra):
    log = tmp_path / "ci.log"
    log.write_text(log_text)
    out = tmp_path / "record.txt"
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "records" / "ci_record.py"), str(log),
                             "--commit", "44c6e36", "--date", "2026-12-26", "--out", str(out), *extra],
                            capture_output=True, text=True, timeout=60)
    return result, out


def test_record(tmp_path):
    result, out = run(LOG, tmp_path)
    assert result.returncode == 0, result.stderr
    lines = out.read_text().splitlines()
    assert lines[0] == ("Written by doc/records/ci_record.py from the log of .ci/run (its standard output and "
                        "error together) at commit 44c6e36, run on 2026-12-26.")
    assert lines[2] == "signoff 1.6c: input_stage (analog, ihp-sg13g2); logs in build/signoff/input_stage"
    assert "SIGNOFF PASS input_stage: 6 passed; not applicable: lef, rebuilt, goals" in lines
    assert "SIGNOFF OPEN span (not signed off): 2 passed; open: spec" in lines
    assert "OPEN  spec         22 of 23 items passed, 400 s" in lines
    assert any(line.startswith("        fail pair_overdrive:") for line in lines)
    assert "figures: input_stage.area_um2=15033" in lines
    assert lines[-2:] == ["ci: make test took 500 s of wall time and 2700 s user plus 160 s system of CPU time",
                          "ci: CPU time of make test 47.7 min (at most 150)"]
    assert not any("passed in" in line or "tool's own" in line or "pip" in line for line in lines)


def test_configurations_in_log_order(tmp_path):
    blocks = ci_record.summary(LOG.splitlines())
    assert [block[-1].split()[2].rstrip(":") for block in blocks] == ["input_stage", "span"]
    assert len(blocks[0]) == 17 and len(blocks[1]) == 7


@pytest.mark.parametrize("cut, problem", [
    ("SIGNOFF OPEN span (not signed off): 2 passed; open: spec\n", "has no verdict"),
    ("ci: CPU time of make test 47.7 min (at most 150)\n", "CPU time"),
    ("ci: make test took 500 s of wall time and 2700 s user plus 160 s system of CPU time\n", "wall time"),
])
def test_missing_line_fails(tmp_path, cut, problem):
    assert cut in LOG
    result, out = run(LOG.replace(cut, ""), tmp_path)
    assert result.returncode != 0
    assert problem in result.stderr
    assert not out.exists()


def test_log_without_signoff_fails(tmp_path):
    text = "".join(line + "\n" for line in LOG.splitlines() if line.startswith("ci: "))
    result, out = run(text, tmp_path)
    assert result.returncode != 0 and "no SIGNOFF verdict" in result.stderr


def test_second_run_of_the_time_lines_fails(tmp_path):
    result, _ = run(LOG + LOG, tmp_path)
    assert result.returncode != 0 and "not one" in result.stderr


def test_missing_log_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "records" / "ci_record.py"), str(tmp_path / "none"),
                             "--commit", "44c6e36", "--date", "2026-12-26"], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and "ci_record.py" in result.stderr


@pytest.mark.parametrize("extra", [["--commit", "HEAD"], ["--date", "26.12.2026"]])
def test_commit_and_date_are_checked(tmp_path, extra):
    log = tmp_path / "ci.log"
    log.write_text(LOG)
    arguments = {"--commit": "44c6e36", "--date": "2026-12-26", "--out": str(tmp_path / "record.txt")}
    arguments[extra[0]] = extra[1]
    command = [sys.executable, str(ROOT / "doc" / "records" / "ci_record.py"), str(log)]
    command += [word for pair in arguments.items() for word in pair]
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and extra[0] in result.stderr
    assert not (tmp_path / "record.txt").exists()
