from pathlib import Path

from measure import MeasurementError

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")


def _joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _subckt_range(lines, name):
    start = None
    for index, line in enumerate(lines):
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt" and tokens[1].lower() == name.lower():
            if start is not None:
                raise MeasurementError(f"subcircuit {name} is defined twice")
            start = index
        elif start is not None and tokens and tokens[0].lower() == ".ends" and index > start:
            return start, index
    if start is None:
        raise MeasurementError(f"subcircuit {name} is not in the netlist")
    raise MeasurementError(f"subcircuit {name} has no .ends")


def _mos(line):
    tokens = line.split()
    if len(tokens) < 6 or not tokens[0].lower().startswith("x") or tokens[5].lower() not in MOS_MODELS:
        return None
    return tokens


def pair_device(text, cell, gate, drain):
    """Device lines (one a finger) of the pair device with this gate and drain net."""
    lines = _joined(text)
    start, end = _subckt_range(lines, cell)
    fingers = []
    for line in lines[start + 1:end]:
        tokens = _mos(line)
        if tokens is None or tokens[2].lower() != gate.lower():
            continue
        channel = [tokens[1].lower(), tokens[3].lower()]
        if drain.lower() not in channel:
            continue
        source = channel[1] if channel[0] == drain.lower() else channel[0]
        fingers.append({"line": line, "model": tokens[5].lower(), "source": source,
                        "bulk": tokens[4].lower(), "parameters": tokens[6:]})
    if not fingers:
        raise MeasurementError(f"{cell}: no device with gate {gate} and drain {drain}")
    for key in ("model", "source", "bulk"):
        if len({finger[key] for finger in fingers}) != 1:
            raise MeasurementError(f"{cell}: the fingers of gate {gate}, drain {drain} differ in {key}")
    return fingers


def named_devices(text, cell, names):
    """Device lines of cell by instance name, every name required."""
    lines = _joined(text)
    start, end = _subckt_range(lines, cell)
    found = {}
    for line in lines[start + 1:end]:
        tokens = _mos(line)
        if tokens is not None and tokens[0].lower() in names:
            found[tokens[0].lower()] = {"line": line, "model": tokens[5].lower(), "drain": tokens[1],
                                        "gate": tokens[2], "source": tokens[3], "bulk": tokens[4]}
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{cell}: no MOS device {', '.join(missing)}")
    return [found[name] for name in names]


def device_lines(fingers, prefix, drain, gate, source, bulk):
    """The fingers again, on the nodes of a test fixture."""
    lines = []
    for index, finger in enumerate(fingers):
        lines.append(" ".join([f"x{prefix}{index}", drain, gate, source, bulk, finger["model"],
                               *finger["parameters"]]))
    return lines


def probe_tail(text, cell, gate, node, probe, into_node):
    """Splits node from the tail devices driven by gate and joins them again through a zero-volt probe.

    The probe reads positive for current into node from the tail when into_node is set,
    and for current out of node into the tail otherwise.
    """
    lines = _joined(text)
    start, end = _subckt_range(lines, cell)
    split = f"{node}_{probe}"
    changed = 0
    for index in range(start + 1, end):
        tokens = _mos(lines[index])
        if tokens is None or tokens[2].lower() != gate.lower():
            continue
        if node.lower() not in (tokens[1].lower(), tokens[3].lower()):
            continue
        for position in (1, 3):
            if tokens[position].lower() == node.lower():
                tokens[position] = split
        lines[index] = " ".join(tokens)
        changed += 1
    if changed == 0:
        raise MeasurementError(f"{cell}: no tail device with gate {gate} on node {node}")
    nodes = f"{split} {node}" if into_node else f"{node} {split}"
    lines.insert(end, f"v{probe} {nodes} 0")
    return "\n".join(lines) + "\n"


def standalone_deck(text, deck_folder, header, cells):
    """A deck as signoff runs it: the header and the cells after its title line, and each .include
    of a level above made absolute from the deck's own folder."""
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise MeasurementError("the deck has no title line")
    body = []
    for line in lines[1:]:
        tokens = line.split()
        if tokens and tokens[0].lower() == ".include":
            if len(tokens) != 2:
                raise MeasurementError(f"cannot read the include '{line.strip()}'")
            path = Path(tokens[1].strip("\"'"))
            if not path.is_absolute():
                path = (Path(deck_folder) / path).resolve()
            if not path.is_file():
                raise MeasurementError(f"the deck includes {path}, which does not exist")
            line = f".include {path}"
        body.append(line)
    if not any(line.strip().lower() == ".end" for line in body):
        raise MeasurementError("the deck has no .end")
    return "\n".join([lines[0], f".include {header}", f".include {cells}", *body]) + "\n"
