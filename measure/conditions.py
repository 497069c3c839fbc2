import re
from pathlib import Path

from measure import MeasurementError

SUFFIX = re.compile(r"_(temp|vdd)_[-+0-9.e]+|_sample_\d+")
LIBRARIES = {"process": r"cornerMOShv\.lib\s+mos_(\w+)", "res": r"cornerRES\.lib\s+res_(\w+)",
             "cap": r"cornerCAP\.lib\s+cap_(\w+)"}


def run_conditions(folder):
    # deck benches keep their deck as run.sp, command benches the header that signoff gave them
    folder = Path(folder)
    decks = [folder / name for name in ("run.sp", "header.spice") if (folder / name).is_file()]
    if not decks:
        raise MeasurementError(f"{folder}: neither run.sp nor header.spice")
    deck = decks[0]
    text = deck.read_text(errors="replace")
    supplies = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", text, re.M | re.I)
    temperatures = re.findall(r"^\.temp\s+(\S+)\s*$", text, re.M | re.I)
    found = {name: re.search(pattern, text) for name, pattern in LIBRARIES.items()}
    if not supplies or not temperatures or not all(found.values()):
        raise MeasurementError(f"{deck}: no .param vdd, .temp or corner library line")
    try:
        # signoff repeats the supply after the deck's own lines, so the last one holds
        vdd, temp = float(supplies[-1]), float(temperatures[-1])
    except ValueError:
        raise MeasurementError(f"{deck}: supply '{supplies[-1]}' or temperature '{temperatures[-1]}' "
                               "is not a number") from None
    return {"corner": SUFFIX.sub("", folder.name), "vdd": vdd, "temp": temp,
            **{name: match[1] for name, match in found.items()}}


def label(run):
    return f"{run['process']}, {run['vdd']:g} V, {run['temp']:g} C"
