#!/usr/bin/env python3
import argparse
import datetime
import re
import sys
from pathlib import Path

RECORDS = Path(__file__).resolve().parent

HEADER = re.compile(r"^signoff \S+: \S+ \(.*\); logs in \S+$")
STAGE = re.compile(r"^(PASS|FAIL|ERROR|OPEN|N/A)\s+\S")
DETAIL = re.compile(r"^ {8}\S")
FIGURES = re.compile(r"^figures: ")
VERDICT = re.compile(r"^SIGNOFF (PASS|OPEN|FAIL|PARTIAL|ERROR)\b")
WALL = re.compile(r"^ci: make test took \d+ s of wall time and \d+ s user plus \d+ s system of CPU time$")
CPU = re.compile(r"^ci: CPU time of make test \d+(\.\d+)? min \(at most \d+\)$")


class RecordError(Exception):
    pass


def summary(lines):
    # each configuration runs from signoff's first line to its verdict; details belong to the stage above them
    blocks, block, after_stage = [], None, False
    for number, line in enumerate(lines, 1):
        line = line.rstrip("\n")
        if HEADER.match(line):
            if block is not None:
                raise RecordError(f"line {number}: a signoff run starts before the one above it gave a verdict")
            block, after_stage = [line], False
        elif VERDICT.match(line):
            blocks.append((block or []) + [line])
            block, after_stage = None, False
        elif block is None:
            continue
        elif STAGE.match(line) or FIGURES.match(line):
            block.append(line)
            after_stage = bool(STAGE.match(line))
        elif DETAIL.match(line) and after_stage:
            block.append(line)
        else:
            after_stage = False
    if block is not None:
        raise RecordError(f"the signoff run '{block[0]}' has no verdict")
    if not blocks:
        raise RecordError("no SIGNOFF verdict")
    return blocks


def time_lines(lines):
    found = []
    for pattern, what in ((WALL, "wall time"), (CPU, "CPU time")):
        matches = [line.rstrip("\n") for line in lines if pattern.match(line.rstrip("\n"))]
        if len(matches) != 1:
            raise RecordError(f"{len(matches)} lines of .ci/run's {what}, not one")
        found += matches
    return found


def record(text, commit, date):
    lines = text.splitlines()
    blocks = summary(lines)
    times = time_lines(lines)
    out = [f"Written by doc/records/ci_record.py from the log of .ci/run (its standard output and error "
           f"together) at commit {commit}, run on {date}.", ""]
    for block in blocks:
        out += block + [""]
    return "\n".join(out + times) + "\n"


def arguments(argv):
    parser = argparse.ArgumentParser(description="summary record of a .ci/run log")
    parser.add_argument("log", type=Path)
    parser.add_argument("--commit", required=True, help="commit that the log was of")
    parser.add_argument("--date", required=True, help="date of the run, YYYY-MM-DD")
    parser.add_argument("--out", type=Path, help="default doc/records/ci-COMMIT.txt")
    args = parser.parse_args(argv)
    if not re.fullmatch(r"[0-9a-f]{7,40}", args.commit):
        parser.error(f"--commit must be 7 to 40 hex digits, got '{args.commit}'")
    try:
        datetime.date.fromisoformat(args.date)
    except ValueError:
        parser.error(f"--date must be YYYY-MM-DD, got '{args.date}'")
    return args


def main(argv):
    args = arguments(argv)
    try:
        text = record(args.log.read_text(errors="replace"), args.commit, args.date)
    except (OSError, RecordError) as error:
        sys.exit(f"ci_record.py: {args.log}: {error}")
    out = args.out or RECORDS / f"ci-{args.commit}.txt"
    out.write_text(text)
    print(f"record: {out}")


if __name__ == "__main__":
    main(sys.argv[1:])
