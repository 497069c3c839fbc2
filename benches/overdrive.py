#!/usr/bin/env python3
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import pins
from measure import MeasurementError, overdrive

TABLE = "overdrive.dat"


def mid_rail_row(path, half):
    rows = pins.node_table(path)
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    try:
        sweep = [float(line[0]) for line in lines[1:]]
    except ValueError:
        raise MeasurementError(f"{path}: non-numeric sweep value") from None
    if len(sweep) < 2:
        raise MeasurementError(f"{path}: {len(sweep)} sweep steps, at least 2 needed")
    # inputs at VDD/2 put the op-amp input there too, because REF is at VDD/2
    index = min(range(len(sweep)), key=lambda row: abs(sweep[row] - half))
    spacing = abs(sweep[1] - sweep[0])
    if abs(sweep[index] - half) > spacing / 2 + 1e-9:
        raise MeasurementError(f"{path}: the sweep from {min(sweep):.4f} V to {max(sweep):.4f} V "
                               f"does not reach mid-rail at {half:.4f} V")
    return sweep[index], rows[index]


def point(cells, table, half):
    fingers = overdrive.pair_fingers(Path(cells).read_text())
    vin, row = mid_rail_row(table, half)
    lines = ["*ng_script"]
    lines += [f"alter ipin{number} dc = {value / pins.PIN_ON:.12g}" for number, value in enumerate(row, 1)]
    lines += [f"alter vcm_src dc = {vin:.12g}", "op", "let vcm_mid = (v(xdut.IP) + v(xdut.IM))/2"]
    lines += [f"let vgt{number} = {overdrive.vgt_reference(finger)}" for number, finger in enumerate(fingers)]
    lines.append(f"echo \"vcm {' '.join(finger['name'] for finger in fingers)}\" > {TABLE}")
    lines.append(f"echo \"$&vcm_mid {' '.join(f'$&vgt{number}' for number in range(len(fingers)))}\" >> {TABLE}")
    lines += ["destroy $curplot", "setplot const"]
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 4:
        raise MeasurementError("usage: overdrive.py CELLS PINS HALF OUTPUT")
    cells, table, half, output = arguments
    Path(output).unlink(missing_ok=True)
    try:
        half = float(half)
    except ValueError:
        raise MeasurementError(f"mid-rail '{half}' is not a number") from None
    if not (math.isfinite(half) and half > 0):
        raise MeasurementError(f"mid-rail must be a positive voltage, got {half}")
    Path(output).write_text(point(cells, table, half))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasurementError, OSError) as error:
        sys.exit(f"overdrive.py: {error}")
