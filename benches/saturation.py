#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasurementError, saturation

SAVE = "saturation_vectors.ngs"
WRITE = "saturation_write.ngs"


def netlist_text(paths):
    # signoff puts the cells of the configuration in cells.spice and inlines the others into the deck
    texts = []
    for path in paths:
        if not Path(path).is_file():
            raise MeasurementError(f"{path}: netlist not found")
        texts.append(Path(path).read_text())
    return "\n".join(texts)


def main(arguments):
    if not arguments:
        raise MeasurementError("usage: saturation.py NETLIST...")
    for name in (SAVE, WRITE, saturation.TABLE, saturation.STEPS):
        Path(name).unlink(missing_ok=True)
    devices = saturation.devices(netlist_text(arguments))
    Path(SAVE).write_text(saturation.save_script(devices))
    Path(WRITE).write_text(saturation.write_script(devices))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasurementError, OSError) as error:
        sys.exit(f"saturation.py: {error}")
