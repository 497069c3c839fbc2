import math
import re
from pathlib import Path

from measure import MeasurementError

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
POLY_RESISTORS = {"rppd", "rhigh", "rsil"}
KIT_PASSIVES = POLY_RESISTORS | {"cap_cmim"}
GROUND = {"0", "gnd"}


def _cards(path):
    """Netlist lines with continuations joined, comments and blank lines dropped, lower case."""
    cards = []
    for line in Path(path).read_text().splitlines():
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not cards:
                raise MeasurementError(f"{path}: continuation line before any card")
            cards[-1] += " " + text[1:].strip()
            continue
        cards.append(text.lower())
    return cards


def read_netlist(path, seen=None):
    """Subcircuits and top-level cards of a deck, following its .include lines."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return {}, []
    seen.add(path.resolve())
    subckts, top = {}, []
    current = None
    for card in _cards(path):
        words = card.split()
        if words[0] == ".include":
            name = words[1].strip("'\"")
            included = Path(name) if Path(name).is_absolute() else path.parent / name
            if not included.is_file():
                raise MeasurementError(f"{path}: included file {included} is missing")
            if included.suffix == ".lib" or "/libs.tech/" in str(included):
                continue
            inner, inner_top = read_netlist(included, seen)
            subckts.update(inner)
            top += inner_top
        elif words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise MeasurementError(f"{path}: .ends without .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif words[0].startswith("."):
            continue
        elif current is not None:
            current[2].append(words)
        else:
            top.append(words)
    if current is not None:
        raise MeasurementError(f"{path}: subcircuit {current[0]} has no .ends")
    return subckts, top


def _instance(words):
    """Node names and the model or subcircuit of an X card."""
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise MeasurementError(f"cannot read the instance card '{' '.join(words)}'")
    return plain[:-1], plain[-1]


def _kit_devices(subckts, top, models):
    """Kit devices of the flattened deck whose model is in models, as (path, nodes) in top-level node names."""
    devices = []

    def walk(cards, prefix, nets):
        for words in cards:
            if not words[0].startswith("x"):
                continue
            nodes, master = _instance(words)
            name = prefix + words[0]
            mapped = [nets(node) for node in nodes]
            if master in models:
                devices.append((name, mapped))
            elif master in subckts:
                ports, body = subckts[master]
                if len(ports) != len(mapped):
                    raise MeasurementError(f"{name}: {len(mapped)} nodes for the {len(ports)} ports of {master}")
                binding = dict(zip(ports, mapped))
                inner = name + "."
                walk(body, inner, lambda node, binding=binding, inner=inner: binding.get(node, inner + node)
                     if node not in GROUND else "0")
            elif master.startswith("sg13_") or master in KIT_PASSIVES:
                continue
            else:
                raise MeasurementError(f"{name}: subcircuit {master} is not defined")

    walk(top, "", lambda node: "0" if node in GROUND else node)
    return devices


def mos_devices(subckts, top):
    """Every kit MOS device of the flattened deck, as (path, drain, gate, source, bulk) in top-level node names."""
    devices = []
    for name, nodes in _kit_devices(subckts, top, MOS_MODELS):
        if len(nodes) != 4:
            raise MeasurementError(f"MOS device {name} has {len(nodes)} nodes")
        devices.append((name, *nodes))
    return devices


def resistor_devices(subckts, top):
    """Every kit poly resistor of the flattened deck, as (path, end, end, body) in top-level node names."""
    devices = []
    for name, nodes in _kit_devices(subckts, top, POLY_RESISTORS):
        if len(nodes) != 3:
            raise MeasurementError(f"resistor {name} has {len(nodes)} nodes")
        devices.append((name, *nodes))
    return devices


def read_ascii_raw(path):
    """Node voltages of the first point of an ngspice ASCII raw file, by lower-case node name."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = next(k for k, line in enumerate(lines) if line.startswith("Variables:"))
        values_at = next(k for k, line in enumerate(lines) if line.startswith("Values:"))
    except (StopIteration, ValueError):
        raise MeasurementError(f"{path}: not an ngspice ASCII raw file") from None
    names = []
    for line in lines[start + 1:start + 1 + count]:
        words = line.split()
        if len(words) < 3:
            raise MeasurementError(f"{path}: bad variable line '{line}'")
        names.append((words[1].lower(), words[2]))
    numbers = []
    for line in lines[values_at + 1:values_at + 1 + count]:
        words = line.split()
        if not words:
            raise MeasurementError(f"{path}: short value block")
        try:
            numbers.append(float(words[-1]))
        except ValueError:
            raise MeasurementError(f"{path}: bad value line '{line}'") from None
    if len(numbers) != count:
        raise MeasurementError(f"{path}: {len(numbers)} values for {count} variables")
    voltages = {"0": 0.0}
    for (name, kind), value in zip(names, numbers):
        if kind != "voltage":
            continue
        match = re.fullmatch(r"v\((.+)\)", name)
        node = match.group(1) if match else name
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: node {node} is {value}")
        voltages[node] = value
    return voltages


def worst(devices, voltages):
    """Largest gate (to source or drain) and drain-to-source voltage, with the devices that see them."""
    if not devices:
        raise MeasurementError("no MOS device in the netlist")
    gate = (-1.0, None)
    drain = (-1.0, None)
    for name, d, g, s, _ in devices:
        try:
            vd, vg, vs = voltages[d], voltages[g], voltages[s]
        except KeyError as missing:
            raise MeasurementError(f"{name}: node {missing} has no voltage in the operating point") from None
        gate = max(gate, (max(abs(vg - vs), abs(vg - vd)), name))
        drain = max(drain, (abs(vd - vs), name))
    return gate, drain


def worst_body(resistors, voltages):
    """Largest voltage between either end of a poly resistor and its body, with the resistor that sees it."""
    if not resistors:
        raise MeasurementError("no poly resistor in the netlist")
    body = (-1.0, None)
    for name, first, second, bulk in resistors:
        try:
            ends, vb = (voltages[first], voltages[second]), voltages[bulk]
        except KeyError as missing:
            raise MeasurementError(f"{name}: node {missing} has no voltage in the operating point") from None
        body = max(body, (max(abs(end - vb) for end in ends), name))
    return body
