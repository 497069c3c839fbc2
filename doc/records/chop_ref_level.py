#!/usr/bin/env python3
"""Write doc/records/chop-ref-level.txt from a run of the chop bench with REF away from the sense level.

The run is `signoff sim signoff/span.toml chop --corner typical --samples 40` in a clone whose chop deck has the
source lines of DECK_LINES in place of vcm_src, rinp, rinn and rref. The record keeps what the command printed
and puts its values.csv beside the p-only row of a CI run's values.csv, sample by sample.

    python3 doc/records/chop_ref_level.py LOG VALUES CI_VALUES --commit C --ci-commit C --date YYYY-MM-DD
"""
import argparse
import csv
import statistics
import sys
from pathlib import Path

RECORD = Path(__file__).resolve().parent / "chop-ref-level.txt"
COMMAND = "signoff sim signoff/span.toml chop --corner typical --samples 40 --out build/signoff/chopref"
DECK_LINES = """\
vsense sense 0 0
rinp sense INP 10
rinn sense INN 10
vref_src refl 0 pwl(0 {vdd/2} {ramp2} {vdd/2} {ramp2 + ramp} {vdd/4}
+ {ramp3} {vdd/4} {ramp3 + ramp} {3*vdd/4})
rref refl REF 10"""
# window of the chop bench, its row and REF in that window at 3.3 V, with the sense pins at 0 V
WINDOWS = (("chop_offset_n", 0.825), ("chop_offset_mid", 1.65), ("chop_offset_p", 2.475))
SAMPLES = 40
LIMIT_UV = 100


def samples(path, row):
    values = {}
    try:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                if record["row"] == row and record["where"].startswith("typical sample "):
                    values[int(record["where"].split()[-1])] = float(record["value"])
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"chop_ref_level: {path} cannot be read as values.csv: {error}")
    if sorted(values) != list(range(1, SAMPLES + 1)):
        sys.exit(f"chop_ref_level: {path} lacks some of the {SAMPLES} typical samples of {row}")
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("log", help="what the signoff sim command printed")
    parser.add_argument("values", help="values.csv of that run")
    parser.add_argument("ci_values", help="values.csv of the CI run whose p-only row stands beside it")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--ci-commit", required=True)
    parser.add_argument("--date", required=True)
    args = parser.parse_args()

    try:
        printed = Path(args.log).read_text().strip()
    except OSError as error:
        sys.exit(f"chop_ref_level: {error}")
    if "row chop_offset_mid" not in printed:
        sys.exit(f"chop_ref_level: {args.log} has no line of the row chop_offset_mid")
    runs = [samples(args.values, row) for row, _ in WINDOWS]
    ci = samples(args.ci_values, "chop_offset_p")

    lines = [
        f"Written by doc/records/chop_ref_level.py from a run outside CI on {args.date} on a clone of commit "
        f"{args.commit},",
        "with the extracted input stage and the other blocks as schematic netlists, typical (tt, 3.3 V, 27 C), the "
        f"{SAMPLES} fixed-seed",
        "mismatch samples of the chop rows, CLK at 500 kHz and 40 % duty.",
        "",
        "The clone's benches/chop.spice had its input sources changed so that INP and INN stay at 0 V through "
        "10 Ohm and REF",
        "steps through 10 Ohm from VDD/2 (first window) to VDD/4 (second) and 3 VDD/4 (third), with the bench's "
        "ramps and",
        "settling times; nothing else in the deck or the tree was changed. The lines that replaced vcm_src and "
        "rinp, rinn,",
        "rref were:",
        "",
        *("  " + line for line in DECK_LINES.splitlines()),
        "",
        "The bench's names vos_mid, vos_n and vos_p and the rows chop_offset_mid, _n and _p are therefore its "
        "first, second",
        "and third windows, REF at 1.65, 0.825 and 2.475 V with the sense pins at 0 V; each is (OUT - REF)/10 "
        "averaged over",
        "one whole chopping period. The command and what it printed:",
        "",
        COMMAND,
        printed,
        "",
        f"sample  REF 0.825 V (uV)  REF 1.65 V (uV)  REF 2.475 V (uV)  CI at {args.ci_commit}, REF and sense at "
        "0.3 V (uV)",
    ]
    for sample in range(1, SAMPLES + 1):
        low, mid, high = (run[sample] for run in runs)
        lines.append(f"{sample:<8d}{low:<18.1f}{mid:<17.1f}{high:<18.1f}{ci[sample]:.1f}")
    sigmas = [statistics.stdev(run.values()) for run in runs]
    outside = sum(abs(value) > LIMIT_UV for value in runs[1].values())
    lines += [
        "",
        f"The table puts the run's values.csv beside the row chop_offset_p of the CI run at {args.ci_commit} "
        "(the p-only window,",
        "INP, INN and REF at 0.3 V), sample by sample, rounded to 0.1 uV. The sample standard deviation over the "
        f"{SAMPLES} samples",
        f"grows with REF minus the sense level: {sigmas[0]:.1f}, {sigmas[1]:.1f} and {sigmas[2]:.1f} uV at "
        f"0.825, 1.65 and 2.475 V, against",
        f"{statistics.stdev(ci.values()):.1f} uV with REF at the sense level in the CI run. With REF at VDD/2, "
        f"{outside} of the {SAMPLES} samples lie",
        f"beyond {LIMIT_UV} uV.",
    ]
    RECORD.write_text("\n".join(lines) + "\n")
    print(f"record: {RECORD}")


if __name__ == "__main__":
    main()
