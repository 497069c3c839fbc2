import math

from measure import MeasurementError
from model import netlist

CELL = "input_stage"
INSTANCE = "xdut.xopamp.xinput"
# main pairs only, by gate and drain, so the replicas (drains nrep and prep) are left out
PAIRS = (
    ("n", "IM", "TL", "sg13_hv_nmos"),
    ("n", "IP", "TR", "sg13_hv_nmos"),
    ("p", "IM", "BL", "sg13_hv_pmos"),
    ("p", "IP", "BR", "sg13_hv_pmos"),
)


def pair_fingers(text):
    fingers = []
    for side, gate, drain, model in PAIRS:
        for finger in netlist.pair_device(text, CELL, gate, drain):
            if finger["model"] != model:
                raise MeasurementError(f"{CELL}: the {side} pair device with gate {gate} and drain {drain} "
                                       f"is a {finger['model']}, not a {model}")
            name = finger["line"].split()[0].lower()
            fingers.append({"name": name, "model": model, "side": side, "gate": gate, "drain": drain})
    names = [finger["name"] for finger in fingers]
    if len(set(names)) != len(names):
        raise MeasurementError(f"{CELL}: a device is counted in two pairs")
    return fingers


def vgt_reference(finger):
    # the PSP instance sits one level down, inside the kit's subcircuit of the same name
    return f"@n.{INSTANCE}.{finger['name']}.n{finger['model']}[vgt]"


# numpy is left out of this module, because benches/overdrive.py runs inside the gmt bench and numpy's
# start-up alone would cost more CPU time than the operating point
def single(table, name):
    if name not in table:
        raise MeasurementError(f"missing column '{name}' (columns: {', '.join(sorted(table)) or 'none'})")
    values = table[name]
    if len(values) != 1:
        raise MeasurementError(f"{name}: {len(values)} values where one operating point is expected")
    if isinstance(values[0], complex):
        raise MeasurementError(f"{name}: a complex value where a voltage is expected")
    value = float(values[0])
    if not math.isfinite(value):
        raise MeasurementError(f"{name}: {value} is not a finite voltage")
    return value


def smallest(table, fingers):
    if not fingers:
        raise MeasurementError("no pair devices to compare")
    values = [(single(table, finger["name"]), finger) for finger in fingers]
    vgt, finger = min(values, key=lambda value: value[0])
    return finger, vgt
