import math
from pathlib import Path

from measure import MeasurementError
from model import netlist

CELL = "summing_stage"
INSTANCE = "xdut.xopamp.xsumming"
ROLES = {
    "xm1": "top source", "xm2": "top source",
    "xm3": "top cascode", "xm4": "top cascode",
    "xm7": "bottom cascode", "xm8": "bottom cascode",
    "xm9": "bottom mirror", "xm10": "bottom mirror",
}
DEVICES = [{"name": name, "role": role} for name, role in ROLES.items()]
TABLE = "saturation.dat"
STEPS = "saturation_steps.txt"


def devices(text):
    found = netlist.named_devices(text, CELL, tuple(ROLES))
    return [dict(device, model=line["model"]) for device, line in zip(DEVICES, found)]


def vsat_reference(device):
    # PSP's vsat is vds - vdss, positive in saturation for n and p devices alike
    return f"@n.{INSTANCE}.{device['name']}.n{device['model']}[vsat]"


def save_script(devices):
    return "*ng_script\nset saturation_vectors = ( " + " ".join(vsat_reference(device) for device in devices) + " )\n"


def write_script(devices):
    # a reference to a vector that the sweep did not save reads the device's last value instead, so the
    # length of every vector is written beside the table and checked
    lines = ["*ng_script", "setplot $dcplot", "let saturation_length = length(vcm)",
             f'echo "vcm $&saturation_length" > {STEPS}']
    for device in devices:
        name = device["name"]
        lines += [f"let {name} = {vsat_reference(device)}", f"let saturation_length = length({name})",
                  f'echo "{name} $&saturation_length" >> {STEPS}']
    lines += ["set wr_singlescale", "set wr_vecnames",
              f"wrdata {TABLE} vcm {' '.join(device['name'] for device in devices)}", "setplot const"]
    return "\n".join(lines) + "\n"


def check_steps(path, devices):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    lengths = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 2 or not words[1].isdigit():
            raise MeasurementError(f"{path}:{number}: cannot read '{line}'")
        lengths[words[0]] = int(words[1])
    for name in ["vcm"] + [device["name"] for device in devices]:
        if name not in lengths:
            raise MeasurementError(f"{path}: no length of {name}")
    short = [name for name in lengths if lengths[name] != lengths["vcm"]]
    if short:
        raise MeasurementError(f"vsat of {', '.join(short)} was not saved at every step of the sweep "
                               f"({', '.join(str(lengths[name]) for name in short)} values against "
                               f"{lengths['vcm']} steps)")


def smallest(table, devices):
    if not devices:
        raise MeasurementError("no summing-stage devices to compare")
    if "vcm" not in table:
        raise MeasurementError(f"missing column 'vcm' (columns: {', '.join(sorted(table)) or 'none'})")
    levels = list(table["vcm"])
    worst = None
    for device in devices:
        name = device["name"]
        if name not in table:
            raise MeasurementError(f"missing column '{name}' (columns: {', '.join(sorted(table))})")
        values = list(table[name])
        if len(values) != len(levels):
            raise MeasurementError(f"{name}: {len(values)} values against {len(levels)} sweep steps")
        for level, value in zip(levels, values):
            if isinstance(value, complex) or isinstance(level, complex):
                raise MeasurementError(f"{name}: a complex value where a DC voltage is expected")
            if not (math.isfinite(value) and math.isfinite(level)):
                raise MeasurementError(f"{name}: {value} at VCM {level} is not a finite voltage")
            if worst is None or value < worst[0]:
                worst = (float(value), device, float(level))
    if worst is None:
        raise MeasurementError(f"{TABLE} holds no sweep step")
    return worst
