import csv
import math
import re
from pathlib import Path

from measure import MeasurementError
from measure.offset import NOMINAL_GAIN

TOP = "span_probe"
TOP_INSTANCE = "xdut"
CELLS = ("bias", "input_stage", "summing_stage", "output_stage", "test_mux", "gain_network", "chopper_in", "chop_clock")
MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
RESISTOR_MODELS = ("rppd",)
# cap_cmim carries no DC current, so it moves no offset
# the chopper's gate drivers swing rail to rail into switch gates, so their mismatch moves no offset either
IDLE_MODELS = ("cap_cmim", "gate_driver")
GROUND = ("0", "gnd")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.I)

GROUPS = {
    "n_pair": "n input pair",
    "p_pair": "p input pair",
    "top_sources": "top sources M1, M2",
    "bottom_mirror": "bottom mirror M9, M10",
    "top_cascodes": "top cascodes M3, M4",
    "bottom_cascodes": "bottom cascodes M7, M8",
    "r3_r4": "summing stage R3, R4",
    "r1_r2": "summing stage R1, R2",
    "r5_r6": "summing stage R5, R6",
    "gain_network": "gain network R1 to R4",
    "n_replica": "n replica pair",
    "p_replica": "p replica pair",
    "tails": "tails and switching control",
    "floating_source": "floating source M5, M6",
    "output_stage": "output stage",
    "bias": "bias",
    "test_mux": "test_mux",
    "demodulators": "demodulators M12 to M19 and their drive",
    "chopper": "input chopper and chop_clock",
}
SUMMING_NAMES = {
    "xm1": "top_sources", "xm2": "top_sources", "xm9": "bottom_mirror", "xm10": "bottom_mirror",
    "xm3": "top_cascodes", "xm4": "top_cascodes", "xm7": "bottom_cascodes", "xm8": "bottom_cascodes",
    "xm5": "floating_source", "xm6": "floating_source",
    "xr3": "r3_r4", "xr4": "r3_r4", "xr1": "r1_r2", "xr2": "r1_r2", "xr5": "r5_r6", "xr6": "r5_r6",
    "xm11": "bias",
    **{f"xm{number}": "demodulators" for number in range(12, 24)},
}
# matched pairs of two devices each, the other groups are lumped
MATCHED = ("n_pair", "p_pair", "top_sources", "bottom_mirror", "top_cascodes", "bottom_cascodes", "r3_r4", "r1_r2",
           "r5_r6", "n_replica", "p_replica")
PAIR_DRAINS = {"tl": "n_pair", "tr": "n_pair", "bl": "p_pair", "br": "p_pair", "nrep": "n_replica",
               "prep": "p_replica"}
COLUMNS = ("group", "cell", "devices", "kind", "area_um2", "sigma_vt_mv", "vt_sensitivity", "sigma_factor_pct",
           "factor_sensitivity_mv_pct", "sigma_mv")


def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise MeasurementError(f"'{text}' is not a SPICE number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


# netlist

def subcircuits(text):
    lines = []
    for line in text.splitlines():
        line = re.sub(r"\s(;|\$\s).*", "", line).rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    found, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            if current in found:
                raise MeasurementError(f"subcircuit {words[1]} is defined twice")
            found[current] = {"ports": [word.lower() for word in words[2:] if "=" not in word], "lines": []}
        elif keyword == ".ends":
            current = None
        elif current and not keyword.startswith("."):
            found[current]["lines"].append(words)
    return found


def places(circuits, cells=CELLS):
    """Instance path and global port nets of each cell, walked down from the bench top."""
    if TOP not in circuits:
        raise MeasurementError(f"no subcircuit {TOP} among the netlists")
    # the benches wire each port of the bench top to a net of its own name, and VSS to ground
    top = {port: "0" if port == "vss" else port for port in circuits[TOP]["ports"]}
    found = {}
    waiting = [(TOP, TOP_INSTANCE, top)]
    while waiting:
        name, path, nets = waiting.pop()
        for words in circuits[name]["lines"]:
            if not words[0].lower().startswith("x"):
                continue
            nodes = [word for word in words[1:] if "=" not in word]
            child = nodes[-1].lower()
            if child not in circuits:
                continue
            ports = circuits[child]["ports"]
            if len(ports) != len(nodes) - 1:
                raise MeasurementError(f"{path}.{words[0].lower()}: {len(nodes) - 1} nodes for the "
                                       f"{len(ports)} ports of {child}")
            mapped = {port: global_net(path, nets, node) for port, node in zip(ports, nodes[:-1])}
            place = (child, f"{path}.{words[0].lower()}", mapped)
            if child in cells:
                if child in found:
                    raise MeasurementError(f"cell {child} is placed twice ({found[child]['path']}, {place[1]})")
                found[child] = {"path": place[1], "nets": mapped}
            waiting.append(place)
    missing = [cell for cell in cells if cell not in found]
    if missing:
        raise MeasurementError(f"the bench top places no {', '.join(missing)}")
    return found


def global_net(path, nets, net):
    net = net.lower()
    if net in GROUND:
        return "0"
    return nets.get(net, f"{path}.{net}")


def parameters(words):
    found = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            found[key.lower()] = value
    return found


def elements(circuits, cells=CELLS):
    """MOS devices, parallel fingers joined, and resistor strings of the cells."""
    found = []
    for cell in cells:
        if cell not in circuits:
            raise MeasurementError(f"cell {cell} is not in the netlist")
        devices, strings = {}, {}
        for words in circuits[cell]["lines"]:
            name = words[0].lower()
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes[-1].lower() if nodes else ""
            values = parameters(words[1:])
            if name[0] == "c" or (name[0] == "x" and model in IDLE_MODELS):
                continue
            if name[0] != "x" or model not in MOS_MODELS + RESISTOR_MODELS:
                raise MeasurementError(f"{cell}: no mismatch rule for the element {words[0]} ({model or 'no model'})")
            if model in MOS_MODELS:
                if len(nodes) != 5:
                    raise MeasurementError(f"{cell}: {words[0]} has {len(nodes) - 1} nodes, a MOS device has 4")
                drain, gate, source, bulk = (node.lower() for node in nodes[:4])
                if drain == source:
                    continue
                length, width = sized(cell, words[0], values)
                key = (model, gate, frozenset((drain, source)), bulk, length)
                entry = devices.setdefault(key, {"kind": "mos", "cell": cell, "model": model, "gate": gate,
                                                 "drain": drain, "source": source, "bulk": bulk, "length": length,
                                                 "parts": []})
                entry["parts"].append({"name": name, "width": width,
                                       "multiplier": spice_number(values.get("m", "1"))})
            else:
                if len(nodes) != 4:
                    raise MeasurementError(f"{cell}: {words[0]} has {len(nodes) - 1} nodes, an rppd has 3")
                if spice_number(values.get("b", "0")) != 0:
                    raise MeasurementError(f"{cell}: {words[0]} has bends, whose length the budget does not model")
                length, width = sized(cell, words[0], values)
                strings.setdefault(re.sub(r"_\d+$", "", name), []).append({
                    "name": name, "plus": nodes[0].lower(), "minus": nodes[1].lower(), "width": width,
                    "length": length, "multiplier": spice_number(values.get("m", "1"))})
        for entry in devices.values():
            entry["names"] = [part["name"] for part in entry["parts"]]
            found.append(entry)
        for base, units in strings.items():
            units = chain(cell, base, units, circuits[cell])
            found.append({"kind": "resistor", "cell": cell, "model": "rppd", "names": [unit["name"] for unit in units],
                          "units": units})
    return found


def sized(cell, name, values):
    sizes = tuple(spice_number(values.get(key, "0")) for key in ("l", "w"))
    if min(sizes) <= 0 or spice_number(values.get("m", "1")) <= 0:
        raise MeasurementError(f"{cell}: {name} has no width, length or multiplier")
    return sizes


def chain(cell, base, units, circuit):
    """Units of a resistor string in order from one end, each inner node joining two units and nothing else."""
    if len(units) == 1:
        return units
    touching = {}
    for words in circuit["lines"]:
        for node in (word.lower() for word in words[1:] if "=" not in word):
            touching[node] = touching.get(node, 0) + 1
    ends = {}
    for unit in units:
        for node in (unit["plus"], unit["minus"]):
            ends[node] = ends.get(node, 0) + 1
    inner = [node for node, count in ends.items() if count == 2]
    outer = [node for node, count in ends.items() if count == 1]
    if len(outer) != 2 or len(inner) != len(units) - 1 or any(touching[node] != 2 for node in inner):
        raise MeasurementError(f"{cell}: the units of {base} do not form one string")
    ordered, node, left = [], sorted(outer)[0], list(units)
    while left:
        unit = next((unit for unit in left if node in (unit["plus"], unit["minus"])), None)
        if unit is None:
            raise MeasurementError(f"{cell}: the units of {base} do not form one string")
        left.remove(unit)
        ordered.append(unit)
        node = unit["minus"] if unit["plus"] == node else unit["plus"]
    return ordered


def group_of(entry):
    cell, names = entry["cell"], entry["names"]
    if cell == "summing_stage":
        if len(names) != 1 or names[0] not in SUMMING_NAMES:
            raise MeasurementError(f"summing_stage: {', '.join(names)} has no place in the budget")
        return SUMMING_NAMES[names[0]]
    if cell == "input_stage" and entry["gate"] in ("ip", "im"):
        drains = [PAIR_DRAINS[node] for node in (entry["drain"], entry["source"]) if node in PAIR_DRAINS]
        if len(drains) != 1:
            raise MeasurementError(f"input_stage: {', '.join(names)} on gate {entry['gate']} is neither a main "
                                   f"nor a replica pair device")
        return drains[0]
    return {"input_stage": "tails", "gain_network": "gain_network", "output_stage": "output_stage",
            "bias": "bias", "test_mux": "test_mux", "chopper_in": "chopper", "chop_clock": "chopper"}[cell]


def classify(found):
    grouped = {key: [] for key in GROUPS}
    for entry in found:
        entry["group"] = group_of(entry)
        grouped[entry["group"]].append(entry)
    for key in MATCHED:
        if len(grouped[key]) != 2:
            named = [name for name, group in SUMMING_NAMES.items() if group == key]
            present = {name for entry in grouped[key] for name in entry["names"]}
            absent = [name for name in named if name not in present]
            detail = f"no device {', '.join(absent)}" if absent else f"{len(grouped[key])} of its 2 devices found"
            raise MeasurementError(f"{GROUPS[key]}: {detail}")
    return grouped


# injections

def injected(text, found):
    """The netlist with a gate source and a drain current source on every MOS device and a series source in
    every resistor string, each named by its element's index and inert until its AC magnitude is set."""
    added = {}
    renames = {}
    for index, entry in enumerate(found):
        cell = entry["cell"]
        if entry["kind"] == "mos":
            split = f"{entry['gate']}_budget{index}"
            for part in entry["parts"]:
                renames[(cell, part["name"])] = split
            added.setdefault(cell, []).append(f"vbudget{index} {split} {entry['gate']} dc 0 ac 0")
            added[cell].append(f"ibudget{index} {entry['drain']} {entry['source']} dc 0 ac 0")
        else:
            unit = entry["units"][0]
            split = f"{unit['minus']}_budget{index}"
            renames[(cell, unit["name"])] = split
            added.setdefault(cell, []).append(f"vbudget{index} {split} {unit['minus']} dc 0 ac 0")
    out, current, lines = [], None, joined(text.splitlines())
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            current = words[1].lower()
        elif keyword == ".ends":
            out += added.pop(current, [])
            current = None
        elif current and words and (current, keyword) in renames:
            # the gate of a MOS line and the second end of an rppd line are both its third word
            words[2] = renames.pop((current, keyword))
            line = " ".join(words)
        out.append(line)
    if added or renames:
        raise MeasurementError(f"the injections of {', '.join(sorted(set(added) | {cell for cell, _ in renames}))} "
                               f"found no place in the netlist")
    return "\n".join(out) + "\n"


def joined(lines):
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


# scripts for one ngspice run

OPERATING = "budget_op.dat"
RUNS = "budget_runs.dat"
# the pins' 1e12 H open at the AC frequency, 6e12 Ohm at 1 Hz, above the 1e12 Ohm of rshunt
FREQUENCY = 1.0
OFFSET = f"(v(out) - v(ref))/{NOMINAL_GAIN:g}"
OPAMP_INPUT = "v(xdut.ip) - v(xdut.im)"


def voltage(net):
    return "0" if net == "0" else f"v({net})"


def operating_script(found, places):
    lines = ["*ng_script", f"let budget_vos = {OFFSET}", f'echo "vos 0 0 $&budget_vos" > {OPERATING}']
    for index, entry in enumerate(found):
        place = places[entry["cell"]]
        if entry["kind"] == "mos":
            # PSP gives ids as the channel current whichever end the netlist names first
            for quantity in ("ids", "gm"):
                terms = [f"abs(@n.{place['path']}.{part['name']}.n{entry['model']}[{quantity}])"
                         for part in entry["parts"]]
                lines.append(f"let budget_{quantity} = {' + '.join(terms)}")
                lines.append(f'echo "{quantity} {index} 0 $&budget_{quantity}" >> {OPERATING}')
        else:
            for number, unit in enumerate(entry["units"]):
                plus = voltage(global_net(place["path"], place["nets"], unit["plus"]))
                minus = voltage(global_net(place["path"], place["nets"], unit["minus"]))
                lines.append(f"let budget_volts = {plus} - {minus}")
                lines.append(f'echo "volts {index} {number} $&budget_volts" >> {OPERATING}')
    return "\n".join(lines) + "\n"


def runs_script(found, places):
    lines = ["*ng_script", f"echo \"kind element vos vid\" > {RUNS}"]
    for index, entry in enumerate(found):
        path = places[entry["cell"]]["path"]
        if entry["kind"] == "mos":
            sources = [("threshold", f"@v.{path}.vbudget{index}"), ("factor", f"@i.{path}.ibudget{index}")]
        else:
            sources = [("resistor", f"@v.{path}.vbudget{index}")]
        for kind, source in sources:
            lines += [f"alter {source}[acmag] = 1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                      f"let budget_vos = real({OFFSET})", f"let budget_vid = real({OPAMP_INPUT})",
                      f'echo "{kind} {index} $&budget_vos $&budget_vid" >> {RUNS}',
                      "destroy $curplot", "setplot const", f"alter {source}[acmag] = 0"]
    return "\n".join(lines) + "\n"


def _finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: {text} is not a finite number")
    return value


def _index(text, where):
    if not text.isdigit():
        raise MeasurementError(f"{where}: '{text}' is not an element index")
    return int(text)


def read_operating(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    found = {"vos": None, "ids": {}, "gm": {}, "volts": {}}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{number}"
        words = line.split()
        if len(words) != 4 or words[0] not in found:
            raise MeasurementError(f"{where}: cannot read '{line}'")
        index, unit, value = _index(words[1], where), _index(words[2], where), _finite(words[3], where)
        if words[0] == "vos":
            found["vos"] = value
            continue
        key = (index, unit) if words[0] == "volts" else index
        if key in found[words[0]]:
            raise MeasurementError(f"{where}: {words[0]} of element {index} appears twice")
        found[words[0]][key] = value
    if found["vos"] is None:
        raise MeasurementError(f"{path}: no offset at the operating point")
    return found


def read_runs(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["kind", "element", "vos", "vid"]:
        raise MeasurementError(f"{path}: the header is not 'kind element vos vid'")
    found = {}
    for number, line in enumerate(lines[1:], 2):
        where = f"{path}:{number}"
        words = line.split()
        if len(words) != 4 or words[0] not in ("threshold", "factor", "resistor"):
            raise MeasurementError(f"{where}: cannot read '{line}'")
        key = (words[0], _index(words[1], where))
        if key in found:
            raise MeasurementError(f"{where}: {words[0]} run of element {key[1]} appears twice")
        found[key] = (_finite(words[2], where), _finite(words[3], where))
    return found


# kit mismatch

def kit_coefficients(folder):
    """One-sigma local mismatch of each device type, from the kit's mismatch libraries."""
    folder = Path(folder)
    mos_path, resistor_path = folder / "sg13g2_moshv_mismatch.lib", folder / "resistors_mod_mismatch.lib"
    for path in (mos_path, resistor_path):
        if not path.is_file():
            raise MeasurementError(f"kit mismatch library {path} is missing")
    values = {name.lower(): value for name, value in
              re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*([-+0-9.e]+)\s*$", mos_path.read_text())}
    coefficients = {}
    # sg13g2_moshv_mod_mismatch.lib draws delvto with sigma delvto_mm/sqrt(m w l), w and l in um, factuo alike,
    # and w and l each by dw_mm and dl_mm in metres
    for model, prefix in (("sg13_hv_nmos", "sg13g2_hv_nmos"), ("sg13_hv_pmos", "sg13g2_hv_pmos")):
        entry = {}
        for key, name in (("vt", "delvto"), ("factor", "factuo"), ("width", "dw"), ("length", "dl")):
            if f"{prefix}_{name}_mm" not in values:
                raise MeasurementError(f"{mos_path}: no parameter {prefix}_{name}_mm")
            entry[key] = _finite(values[f"{prefix}_{name}_mm"], f"{mos_path}, {prefix}_{name}_mm")
        entry["width"] *= 1e6
        entry["length"] *= 1e6
        coefficients[model] = entry
    # the rppd model card sets smm_rsh in %um, smm_w and smm_l in um^1.5; r3_cmc.va (statistical variation)
    # draws rsh with sigma smm_rsh/sqrt(w l), w with smm_w/sqrt(l) and l with smm_l/sqrt(w), all in um
    block = re.search(r"(?ims)^\.subckt\s+rppd\b.*?^\.ends", resistor_path.read_text())
    if not block:
        raise MeasurementError(f"{resistor_path}: no subcircuit rppd")
    found = dict(re.findall(r"(?i)\b(smm_rsh|smm_w|smm_l)\s*=\s*([0-9.e+-]+)", block[0]))
    entry = {}
    for key, name in (("sheet", "smm_rsh"), ("width", "smm_w"), ("length", "smm_l")):
        if name not in found:
            raise MeasurementError(f"{resistor_path}: rppd has no {name}")
        entry[key] = _finite(found[name], f"{resistor_path}, {name}")
    entry["sheet"] /= 100
    coefficients["rppd"] = entry
    return coefficients


def mos_sigmas(entry, coefficient):
    """One-sigma threshold (V) and relative current factor of a device, its parallel parts drawn apart."""
    length = entry["length"] * 1e6
    widths = [part["multiplier"] * part["width"] * 1e6 for part in entry["parts"]]
    width = sum(widths)
    area = width * length
    # w and l enter the current factor as w/l; their small effect on the threshold is left out
    factor = (coefficient["factor"] ** 2 / area
              + sum((part["multiplier"] * coefficient["width"]) ** 2 for part in entry["parts"]) / width ** 2
              + sum((share / width) ** 2 for share in widths) * (coefficient["length"] / length) ** 2)
    return coefficient["vt"] / math.sqrt(area), math.sqrt(factor), area


def resistor_sigma(unit, coefficient):
    """One-sigma relative resistance of an rppd unit."""
    width, length, count = unit["width"] * 1e6, unit["length"] * 1e6, unit["multiplier"]
    variance = (coefficient["sheet"] ** 2 / (count * width * length)
                + (coefficient["width"] / math.sqrt(count * length) / width) ** 2
                + (coefficient["length"] / math.sqrt(count * width) / length) ** 2)
    return math.sqrt(variance), width * length


# the budget

def _needed(table, key, what):
    if key not in table:
        raise MeasurementError(f"no {what}")
    return table[key]


def budget(found, operating, runs, coefficients):
    rows = []
    for index, entry in enumerate(found):
        coefficient = _needed(coefficients, entry["model"], f"mismatch coefficient for {entry['model']}")
        names = " ".join(entry["names"])
        row = {"group": entry["group"], "cell": entry["cell"], "devices": names, "kind": entry["kind"]}
        if entry["kind"] == "mos":
            sigma_vt, sigma_factor, area = mos_sigmas(entry, coefficient)
            threshold = _needed(runs, ("threshold", index), f"threshold run of {names}")[0]
            factor = _needed(runs, ("factor", index), f"current-factor run of {names}")[0]
            factor *= _needed(operating["ids"], index, f"drain current of {names}")
            row.update(area_um2=area, sigma_vt_mv=sigma_vt * 1e3, vt_sensitivity=abs(threshold),
                       sigma_factor_pct=sigma_factor * 100, factor_sensitivity_mv_pct=abs(factor) * 10,
                       sigma_mv=math.hypot(threshold * sigma_vt, factor * sigma_factor) * 1e3)
        else:
            transfer = _needed(runs, ("resistor", index), f"series-source run of {names}")[0]
            terms, sensitivities = [], []
            for number, unit in enumerate(entry["units"]):
                sigma, area = resistor_sigma(unit, coefficient)
                volts = _needed(operating["volts"], (index, number), f"voltage across {unit['name']}")
                sensitivities.append(abs(volts * transfer))
                terms.append(volts * transfer * sigma)
            first, area = resistor_sigma(entry["units"][0], coefficient)
            row.update(area_um2=area, sigma_vt_mv=None, vt_sensitivity=None, sigma_factor_pct=first * 100,
                       factor_sensitivity_mv_pct=max(sensitivities) * 10,
                       sigma_mv=math.sqrt(sum(term ** 2 for term in terms)) * 1e3)
        rows.append(row)
    return rows


def total_mv(rows):
    if not rows:
        raise MeasurementError("no budget rows")
    return math.sqrt(sum(row["sigma_mv"] ** 2 for row in rows))


def groups(rows):
    summary = []
    for key, label in GROUPS.items():
        members = [row for row in rows if row["group"] == key]
        if not members:
            continue
        summary.append({"group": key, "label": label, "members": members, "matched": key in MATCHED,
                        "sigma_mv": math.sqrt(sum(row["sigma_mv"] ** 2 for row in members))})
    unknown = {row["group"] for row in rows} - set(GROUPS)
    if unknown:
        raise MeasurementError(f"unknown budget group {', '.join(sorted(unknown))}")
    return summary


def share_check(found, operating, runs):
    """For every main pair device: its share of GmT from the operating point, and how far a unit gate step
    moves the op-amp input, which must be that share."""
    pairs = [(index, entry) for index, entry in enumerate(found) if entry["group"] in ("n_pair", "p_pair")]
    gm = {index: _needed(operating["gm"], index, f"gm of {' '.join(entry['names'])}") for index, entry in pairs}
    gmt = sum(gm.values()) / 2
    if not gmt > 0:
        raise MeasurementError("the main pairs have no transconductance at the operating point")
    checks = []
    for index, entry in pairs:
        moved = abs(_needed(runs, ("threshold", index), f"threshold run of {' '.join(entry['names'])}")[1])
        checks.append({"group": entry["group"], "devices": " ".join(entry["names"]), "share": gm[index] / gmt,
                       "moved": moved, "ratio": moved / (gm[index] / gmt)})
    return checks


# tables

def _show(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def text_table(rows, total, title):
    header = ["group", "devices", "area um2", "sigma Vt mV", "dVos/dVt", "sigma beta,R %", "dVos/dbeta,R mV/%",
              "sigma mV"]
    body = []
    for entry in groups(rows):
        if not entry["matched"]:
            body.append([entry["label"], f"{len(entry['members'])} lumped", "", "", "", "", "",
                         _show(entry["sigma_mv"], 3)])
            continue
        for number, row in enumerate(entry["members"]):
            body.append([entry["label"] if number == 0 else "", row["devices"], _show(row["area_um2"], 1),
                         _show(row["sigma_vt_mv"], 3), _show(row["vt_sensitivity"], 3),
                         _show(row["sigma_factor_pct"], 4), _show(row["factor_sensitivity_mv_pct"], 3),
                         _show(row["sigma_mv"], 3)])
        body.append(["", "pair", "", "", "", "", "", _show(entry["sigma_mv"], 3)])
    body.append(["total, root sum of squares", "", "", "", "", "", "", _show(total, 3)])
    widths = [max(len(line[column]) for line in [header] + body) for column in range(len(header))]
    lines = [title, "  ".join(name.ljust(width) for name, width in zip(header, widths))]
    lines += ["  ".join(cell.ljust(width) if column < 2 else cell.rjust(width)
                        for column, (cell, width) in enumerate(zip(line, widths))) for line in body]
    return "\n".join(lines) + "\n"


def write_csv(path, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: ("" if row[key] is None else (f"{row[key]:.6g}" if isinstance(row[key], float)
                                                                 else row[key])) for key in COLUMNS})


def read_csv(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise MeasurementError(f"{path}: the header is not {','.join(COLUMNS)}")
        rows = []
        for number, entry in enumerate(reader, 2):
            where = f"{path}:{number}"
            if None in entry or any(value is None for value in entry.values()):
                raise MeasurementError(f"{where}: the line has not {len(COLUMNS)} fields")
            if entry["group"] not in GROUPS or entry["kind"] not in ("mos", "resistor") or not entry["devices"]:
                raise MeasurementError(f"{where}: cannot read group '{entry['group']}', kind '{entry['kind']}'")
            row = dict(entry)
            for key in COLUMNS[4:]:
                optional = entry["kind"] == "resistor" and key in ("sigma_vt_mv", "vt_sensitivity")
                row[key] = None if optional and entry[key] == "" else _finite(entry[key], f"{where}, {key}")
                if row[key] is not None and row[key] < 0:
                    raise MeasurementError(f"{where}, {key}: {entry[key]} is negative")
            rows.append(row)
    if not rows:
        raise MeasurementError(f"{path}: no budget rows")
    return rows
