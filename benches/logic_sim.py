#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "logic"
TABLE = LOGIC / "tm_table.txt"
TIMEOUT_S = 60

BENCHES = {
    "tm_decode_tb": ["tm_decode_tb.sv", "amp_states.sv", "tm_decode.sv"],
    "tm_reset_tb": ["tm_reset_tb.sv", "tm_decode.sv"],
}

FIGURE = re.compile(r"[a-z_]+ = ")

# every ordered pair of the four codes
TRANSITIONS = 12


class BenchError(Exception):
    pass


def call(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} did not finish within {TIMEOUT_S} s") from None
    except OSError as error:
        raise BenchError(f"{command[0]}: {error}") from None
    log.write_text(result.stdout + result.stderr)
    # the benches' own figures stay in their logs, so only the totals below reach stdout
    for line in (result.stdout + result.stderr).splitlines():
        if not FIGURE.match(line):
            print(line, file=sys.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command[:2])} exited with {result.returncode}, see {log}")
    return result.stdout


def figure(text, name, bench):
    values = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{bench} printed {len(values)} lines '{name} = N', one is expected")
    return int(values[0])


def run(bench, sources, folder):
    binary = folder / f"{bench}.vvp"
    call(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(LOGIC), "-o", str(binary),
          *(str(LOGIC / source) for source in sources)], folder / f"{bench}.compile.log")
    return call(["vvp", "-n", str(binary), f"+table={TABLE}"], folder / f"{bench}.log")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise BenchError("SIGNOFF_DIR is not set to a folder")
    folder = Path(folder)

    bench_text = run("tm_decode_tb", BENCHES["tm_decode_tb"], folder)
    reset_text = run("tm_reset_tb", BENCHES["tm_reset_tb"], folder)

    transitions = figure(bench_text, "transitions", "tm_decode_tb")
    if transitions != TRANSITIONS:
        raise BenchError(f"tm_decode_tb drove {transitions} changes of code, {TRANSITIONS} are expected")
    failures = figure(bench_text, "failures", "tm_decode_tb") + figure(reset_text, "failures", "tm_reset_tb")
    unknown = figure(reset_text, "unknown_outputs", "tm_reset_tb")

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"logic_sim: {error}")
