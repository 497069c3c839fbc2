import math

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


def devices(text):
    found = netlist.named_devices(text, CELL, tuple(ROLES))
    return [dict(device, model=line["model"]) for device, line in zip(DEVICES, found)]


def vsat_reference(device):
    # PSP's vsat is vds - vdss, positive in saturation for n and p devices alike
    return f"@n.{INSTANCE}.{device['name']}.n{device['model']}[vsat]"


def save_script(devices):
    return "*ng_script\nset saturation_vectors = ( " + " ".join(vsat_reference(device) for device in devices) + " )\n"


def write_script(devices):
    lines = ["*ng_script", "setplot $dcplot"]
    lines += [f"let {device['name']} = {vsat_reference(device)}" for device in devices]
    lines += ["set wr_singlescale", "set wr_vecnames",
              f"wrdata {TABLE} vcm {' '.join(device['name'] for device in devices)}", "setplot const"]
    return "\n".join(lines) + "\n"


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
