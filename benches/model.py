#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasurementError, bench, chop
from measure.offset import NOMINAL_GAIN
from measure.spicedata import column, read_table, real_column
from model import extract, netlist

KIT_OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
GATE_SWING = 2.0
TIMEOUT = 1200
PLACEHOLDER = re.compile(r"@[a-z_]+@")
LOG_ERROR = re.compile(r"\berror\b|simulation interrupted|timestep too small|no convergence", re.IGNORECASE)

# the pair devices by their gate and drain, the replica tails by their gate and source node
PAIR_N = ("IP", "TR")
PAIR_P = ("IP", "BR")
REPLICA_N = ("VBN", "snr", "probe_nrep", False)
REPLICA_P = ("VBP", "spr", "probe_prep", True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def deck(template, values):
    text = (ROOT / "benches" / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = PLACEHOLDER.search(text)
    if left:
        raise MeasurementError(f"{template}: {left.group(0)} is not filled in")
    return text


def run(command, folder, log_name):
    log = folder / log_name
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{command[0]} took more than {TIMEOUT} s, see {log}") from None
    except FileNotFoundError:
        raise MeasurementError(f"{command[0]} is not on PATH") from None
    if result.returncode != 0:
        raise MeasurementError(f"{command[0]} exited with {result.returncode}, see {log}")
    return log.read_text(errors="replace")


def ngspice(folder, name, text, outputs):
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(text)
    log = run(["ngspice", "-b", f"{name}.sp"], folder, f"{name}.log")
    found = LOG_ERROR.search(log)
    if found:
        raise MeasurementError(f"ngspice reported '{found.group(0)}' in {folder / name}.log")
    for output in outputs:
        if not (folder / output).is_file() or (folder / output).stat().st_size == 0:
            raise MeasurementError(f"{name}.sp wrote no {output}")


def spice_init(folder):
    osdi = Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    for name in KIT_OSDI:
        if not (osdi / name).is_file():
            raise MeasurementError(f"kit model {osdi / name} is missing")
        lines.append(f"osdi {osdi / name}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def temperature():
    value = environment("SIGNOFF_TEMP")
    try:
        return float(value)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_TEMP is not a number: '{value}'") from None


def node(net):
    if net.lower() == "vss":
        return "0"
    if net.lower() == "vdd":
        return "v(VDD)"
    return f"v(xdut.xopamp.xinput.{net})"


def single(table, name):
    values = real_column(table, name)
    if len(values) != 1:
        raise MeasurementError(f"{name}: {len(values)} values where one operating point is expected")
    return float(values[0])


def model_card(tails, laws, offsets, gain, smooth):
    n, p = tails
    input_values = {f"in_{key}": value for key, value in n.items()}
    input_values.update({f"ip_{key}": value for key, value in p.items()})
    (beta_n, theta_n), (beta_p, theta_p) = laws
    input_values.update(beta_n=beta_n, theta_n=theta_n, beta_p=beta_p, theta_p=theta_p)
    input_values.update(vos=offsets[0], vos_chop=offsets[1], smooth=smooth)
    text = " ".join(f"{key}={value:.9g}" for key, value in input_values.items())
    lines = [f".model span_input_fit span_input {text}",
             f".model span_gain_fit span_gain r_sum={gain[0]:.9g} c_sum={gain[1]:.9g}"]
    return "\n".join(lines) + "\n"


def measure():
    folder = bench.run_dir()
    vdd = bench.supply()
    header = environment("SIGNOFF_HEADER")
    cells = Path(environment("SIGNOFF_NETLIST"))
    spice_init(folder)
    text = cells.read_text()

    # block runs on the same netlist, with probes in the replica tails
    probed = text
    for gate, tail_node, probe, into_node in (REPLICA_N, REPLICA_P):
        probed = netlist.probe_tail(probed, "input_stage", gate, tail_node, probe, into_node)
    (folder / "cells_probed.spice").write_text(probed)
    pair_n = netlist.pair_device(text, "input_stage", *PAIR_N)
    pair_p = netlist.pair_device(text, "input_stage", *PAIR_P)
    ngspice(folder, "model_blocks", deck("model_blocks.spice", {
        "header": header, "netlist": folder / "cells_probed.spice", "root": ROOT,
        "probe_n": f"v{REPLICA_N[2]}", "probe_p": f"v{REPLICA_P[2]}",
        "n_source": node(pair_n[0]["source"]), "n_bulk": node(pair_n[0]["bulk"]),
        "p_source": node(pair_p[0]["source"]), "p_bulk": node(pair_p[0]["bulk"]),
    }), ["tails.dat", "operating.dat", "openloop.dat"])

    operating = read_table(folder / "operating.dat")
    bias = {name: single(operating, name) for name in
            ("n_drain", "n_source", "n_bulk", "p_drain", "p_source", "p_bulk")}
    ngspice(folder, "model_pair", deck("model_pair.spice", {
        "header": header,
        "n_devices": "\n".join(netlist.device_lines(pair_n, "n", "n_drain", "n_gate", "n_source", "n_bulk")),
        "p_devices": "\n".join(netlist.device_lines(pair_p, "p", "p_drain", "p_gate", "p_source", "p_bulk")),
        **{name: f"{value:.6f}" for name, value in bias.items()},
        "n_gate_end": f"{bias['n_source'] + GATE_SWING:.6f}",
        "p_gate_end": f"{bias['p_source'] - GATE_SWING:.6f}",
    }), ["pair_n.dat", "pair_p.dat"])

    # the chop bench's own transient on the same netlist
    ngspice(folder, "model_chop", netlist.standalone_deck(
        (ROOT / "benches" / "chop.spice").read_text(), ROOT / "benches", header, cells),
        ["chop.dat", "chop_run.dat"])
    chopped = chop.table_figures(read_table(folder / "chop.dat"), read_table(folder / "chop_run.dat"))

    # parameters
    window = extract.strong_inversion_window(temperature())
    laws, thresholds = [], []
    for side in ("n", "p"):
        table = read_table(folder / f"pair_{side}.dat")
        beta, theta, threshold = extract.pair_law(real_column(table, "vgs"), real_column(table, "id"), window)
        laws.append((beta, theta))
        thresholds.append(threshold)

    tails = read_table(folder / "tails.dat")
    vcm = real_column(tails, "vcm")
    tail_n = extract.fit_tail(vcm, real_column(tails, "ibn_rep"), vdd)
    tail_p = extract.fit_tail((vdd - vcm)[::-1], real_column(tails, "ibp_rep")[::-1], vdd)

    vos = single(operating, "vos")
    vos_chop = extract.opamp_offset(chopped["vos_mid_uv"] * 1e-6, NOMINAL_GAIN)
    vcm_mid = single(operating, "vcm")
    openloop = read_table(folder / "openloop.dat")
    a0, pole = extract.open_loop(real_column(openloop, "frequency"), column(openloop, "gain"))
    gmt_mid = float(extract.model_gmt(vcm_mid, vdd, tail_n, tail_p, laws, extract.SMOOTH))
    r_sum = a0 / gmt_mid
    c_sum = 1 / (2 * math.pi * pole * r_sum)
    parameters = folder / "model_parameters.spice"
    parameters.write_text(model_card((tail_n, tail_p), laws, (vos, vos_chop), (r_sum, c_sum),
                                     extract.SMOOTH))

    # the model, compiled here and run over the same common-mode points
    osdi = folder / "span_amp.osdi"
    osdi.unlink(missing_ok=True)
    run(["openvaf", str(ROOT / "model" / "span_amp.va"), "-o", str(osdi)], folder, "openvaf.log")
    if not osdi.is_file():
        raise MeasurementError("openvaf wrote no span_amp.osdi")
    ngspice(folder, "model_run", deck("model_run.spice", {
        "parameters": parameters, "root": ROOT, "osdi": osdi, "vdd": f"{vdd:.6g}", "half": f"{vdd / 2:.6g}",
    }), ["model_gmt.dat", "model_offset.dat"])
    offset_chop_model = single(read_table(folder / "model_offset.dat"), "out_ref") / NOMINAL_GAIN

    # the transistors' GmT, read as in the gmt bench
    ngspice(folder, "model_gmt", deck("model_gmt.spice", {
        "header": header, "netlist": cells, "root": ROOT,
    }), ["gmt.dat"])

    transistors = read_table(folder / "gmt.dat")
    model = read_table(folder / "model_gmt.dat")
    points, reference, modelled, errors = extract.gmt_errors(
        real_column(transistors, "vcm"), real_column(transistors, "gmt"),
        real_column(model, "vcm"), real_column(model, "gmt"), vdd)
    with open(folder / "model_points.dat", "w") as table:
        table.write("vcm gmt_transistors_us gmt_model_us error_pct\n")
        for row in zip(points, reference * 1e6, modelled * 1e6, errors):
            table.write(" ".join(f"{value:.6g}" for value in row) + "\n")

    worst = int(abs(errors).argmax())
    return {
        "gmt_error_pct": abs(errors[worst]),
        "gmt_error_vcm_v": points[worst],
        "beta_n_ua_v2": laws[0][0] * 1e6,
        "beta_p_ua_v2": laws[1][0] * 1e6,
        "theta_n_per_v": laws[0][1],
        "theta_p_per_v": laws[1][1],
        "vt_n_v": thresholds[0],
        "vt_p_v": thresholds[1],
        "a0_db": 20 * math.log10(a0),
        "pole_hz": pole,
        "vos_mv": vos * 1e3,
        "vos_chop_uv": vos_chop * 1e6,
        "offset_chop_transistors_uv": chopped["vos_mid_uv"],
        "offset_chop_model_uv": offset_chop_model * 1e6,
        "offset_chop_error_uv": offset_chop_model * 1e6 - chopped["vos_mid_uv"],
        "offset_chop_n_uv": chopped["vos_n_uv"],
        "offset_chop_p_uv": chopped["vos_p_uv"],
    }


if __name__ == "__main__":
    bench.run(measure)
