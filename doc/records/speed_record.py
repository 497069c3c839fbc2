#!/usr/bin/env python3
import re
import sys
from pathlib import Path

# figures held to the tolerances of the faster benches: absolute, or relative where marked
TOLERANCES = {
    "gmt.variation_pct": (0.1, "abs"),
    "mc.variation_pct": (0.1, "abs"),
    "model.gmt_error_pct": (0.1, "abs"),
    "loop_gain10.pm_deg": (0.1, "abs"),
    "loop_buffer.pm_deg": (0.1, "abs"),
    "loop_gain10.gbw_mhz": (0.005, "rel"),
    "mc.error_pct": (0.002, "abs"),
}
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def figures(folder):
    found = {}
    for log in sorted(Path(folder).glob("spec/*/*/post.log")) + sorted(Path(folder).glob("spec/*/*/command.log")):
        bench, point = log.parts[-3], log.parts[-2]
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                found[(bench, point, match[1])] = float(match[2])
    return found


def cpu_seconds(tree, tag):
    times = Path(tree) / f"{tag}.time"
    if times.is_file():
        user, system, wall = (float(value) for value in times.read_text().split()[-3:])
        return user + system, wall
    for line in (Path(tree) / "times.txt").read_text().splitlines():
        if line.startswith(f"{tag} "):
            return None, float(line.split("wall=")[1])
    return None, None


def main(before_tree, after_tree, before_commit, after_commit):
    tags = sorted(path.name for path in Path(after_tree).iterdir() if path.is_dir())
    misses = 0
    print(f"Written by doc/records/speed_record.py from the run folders of two sets of single-bench runs.")
    print(f"ac27498: the benches that solve every AC operating point afresh, in a clone at {before_commit}")
    print(f"  (ac27498 with the locked limits files of the undrawn cells copied in), one command a run:")
    print(f"  signoff sim signoff/span.toml BENCH --corner CORNER (some with -j 1, the same for one corner),")
    print(f"  and for the sampled benches")
    print(f"  signoff sim -j 1 signoff/span.toml BENCH --corner CORNER --samples 10.")
    print(f"pinned: the same commands in a clone at {after_commit}, the pinned AC operating points, under")
    print(f"  /usr/bin/time, with GLIBC_TUNABLES as the Makefile sets it.")
    print("Both sets ran on one 8-core machine with other simulations running beside them. The old runs'")
    print("times are wall times of single-threaded ngspice runs, the new ones CPU (user plus system) and")
    print("wall times of the whole signoff sim command, extraction of the input stage included. The sampled")
    print("benches ran the first 10 of their 40 (cmrr) and 80 (mc) fixed-seed samples.")
    print()
    print(f"{'bench':12} {'point':22} {'figure':18} {'ac27498':>12} {'pinned':>12} {'difference':>11}  tolerance")
    for tag in tags:
        before = figures(Path(before_tree) / tag)
        after = figures(Path(after_tree) / tag)
        if not before:
            print(f"{tag}: no run of the old benches to compare with")
            continue
        for key in sorted(set(before) | set(after)):
            bench, point, name = key
            old, new = before.get(key), after.get(key)
            if old is None or new is None:
                print(f"{bench:12} {point:22} {name:18} {'-' if old is None else f'{old:.6g}':>12} "
                      f"{'-' if new is None else f'{new:.6g}':>12}  figure missing in one run")
                misses += 1
                continue
            tolerance = TOLERANCES.get(f"{bench}.{name}")
            difference = new - old
            verdict = ""
            if tolerance:
                limit, kind = tolerance
                allowed = limit * abs(old) if kind == "rel" else limit
                within = abs(difference) <= allowed
                misses += not within
                verdict = f"{'within' if within else 'OUTSIDE'} {limit * 100 if kind == 'rel' else limit:g}{' %' if kind == 'rel' else ''}"
            print(f"{bench:12} {point:22} {name:18} {old:12.6g} {new:12.6g} {difference:11.3g}  {verdict}")
        old_cpu, old_wall = cpu_seconds(before_tree, tag)
        new_cpu, new_wall = cpu_seconds(after_tree, tag)
        print(f"{tag}: old benches {old_wall:.0f} s wall; pinned benches {new_cpu:.0f} s CPU, {new_wall:.0f} s wall")
        print()
    print(f"figures outside their tolerance or missing: {misses}")
    return misses


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: speed_record.py OLD_RUNS NEW_RUNS OLD_COMMIT NEW_COMMIT")
    main(*sys.argv[1:])
