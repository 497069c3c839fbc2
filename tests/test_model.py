import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasurementError
from measure.spicedata import column, read_table, real_column
from model import extract, netlist

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(CASES))

import model_cases  # noqa: E402

SPEC = importlib.util.spec_from_file_location("model_command", ROOT / "benches" / "model.py")
model_command = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_command)

VDD = 3.3


def test_cases_match_their_generator(tmp_path, monkeypatch):
    monkeypatch.setattr(model_cases, "HERE", tmp_path)
    model_cases.write_cases()
    for written in tmp_path.glob("model_*.dat"):
        assert written.read_text() == (CASES / written.name).read_text()


# square law

WINDOW = extract.strong_inversion_window(27)


def test_strong_inversion_window_starts_by_thermal_voltage():
    assert WINDOW == pytest.approx((0.1552, 0.9), abs=2e-4)
    cold, hot = extract.strong_inversion_window(-40), extract.strong_inversion_window(125)
    assert cold[0] == pytest.approx(WINDOW[0] * 233.15 / 300.15)
    assert hot[0] == pytest.approx(WINDOW[0] * 398.15 / 300.15)
    assert cold[1] == hot[1] == WINDOW[1]


def test_strong_inversion_window_below_absolute_zero():
    with pytest.raises(MeasurementError, match="absolute zero"):
        extract.strong_inversion_window(-300)


def pair():
    table = read_table(CASES / "model_pair.dat")
    return real_column(table, "vgs"), real_column(table, "id")


def test_square_law_recovers_beta_and_threshold():
    beta, threshold = extract.square_law(*pair(), WINDOW)
    assert beta == pytest.approx(model_cases.BETA, rel=2e-3)
    assert threshold == pytest.approx(model_cases.THRESHOLD, abs=2e-3)


def test_square_law_window_follows_the_threshold():
    vgs, current = pair()
    shifted = np.interp(vgs - 0.2, vgs, current, left=current[0])
    beta, threshold = extract.square_law(vgs, shifted, WINDOW)
    assert beta == pytest.approx(model_cases.BETA, rel=5e-3)
    assert threshold == pytest.approx(model_cases.THRESHOLD + 0.2, abs=3e-3)


def test_square_law_ignores_the_current_scale_of_the_window():
    # four times the current is twice the beta of the same device, not a shifted threshold
    vgs, current = pair()
    beta, threshold = extract.square_law(vgs, 4 * current, WINDOW)
    assert beta == pytest.approx(4 * model_cases.BETA, rel=2e-3)
    assert threshold == pytest.approx(model_cases.THRESHOLD, abs=2e-3)


def test_square_law_needs_points_in_its_window():
    vgs, current = pair()
    coarse = slice(None, None, 25)
    with pytest.raises(MeasurementError, match="points between"):
        extract.square_law(vgs[coarse], current[coarse], WINDOW)


def test_square_law_rejects_a_falling_sweep():
    vgs, current = pair()
    with pytest.raises(MeasurementError, match="monotonically"):
        extract.square_law(vgs[::-1], current[::-1], WINDOW)


def test_square_law_rejects_a_flat_current():
    vgs, _ = pair()
    with pytest.raises(MeasurementError):
        extract.square_law(vgs, np.zeros_like(vgs), WINDOW)


def test_square_law_rejects_nan():
    vgs, current = pair()
    current = current.copy()
    current[100] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        extract.square_law(vgs, current, WINDOW)


# pair law

def test_pair_law_known_answer():
    # 0.5 V of overdrive at beta 200 uA/V2
    assert extract.law_current(0.5, 200e-6, 0.5) == pytest.approx(20e-6, rel=1e-12)
    assert extract.law_current(0.5, 200e-6, -0.5) == pytest.approx(100e-6 / 3, rel=1e-12)
    assert extract.law_overdrive(20e-6, 200e-6, 0.5) == pytest.approx(0.5, rel=1e-12)
    assert extract.law_overdrive(100e-6 / 3, 200e-6, -0.5) == pytest.approx(0.5, rel=1e-12)
    assert extract.law_gm(20e-6, 200e-6, 0.5) == pytest.approx(72e-6, rel=1e-12)
    assert extract.law_gm(100e-6 / 3, 200e-6, -0.5) == pytest.approx(1.4e-4 / 0.9, rel=1e-12)
    assert extract.law_gm(20e-6, 200e-6, 0.0) == pytest.approx(np.sqrt(2 * 200e-6 * 20e-6), rel=1e-12)


def test_law_current_is_zero_below_the_threshold():
    assert extract.law_current(np.array([-0.3, 0.0]), 200e-6, 0.5) == pytest.approx([0, 0], abs=1e-30)


def pair_theta(name):
    table = read_table(CASES / "model_pair_theta.dat")
    return real_column(table, "vgs"), real_column(table, f"id_{name}")


@pytest.mark.parametrize("name", sorted(model_cases.THETAS))
def test_pair_law_recovers_theta(name):
    beta, theta, threshold = extract.pair_law(*pair_theta(name), WINDOW)
    assert theta == pytest.approx(model_cases.THETAS[name], abs=2e-3)
    assert beta == pytest.approx(model_cases.BETA, rel=1e-3)
    assert threshold == pytest.approx(model_cases.THRESHOLD, abs=1e-3)


def test_pair_law_of_a_square_law_has_no_theta():
    beta, theta, threshold = extract.pair_law(*pair(), WINDOW)
    assert abs(theta) < 2e-3
    assert beta == pytest.approx(model_cases.BETA, rel=1e-3)
    assert threshold == pytest.approx(model_cases.THRESHOLD, abs=1e-3)


def test_pair_law_needs_the_whole_window_in_the_sweep():
    vgs, current = pair_theta("reduced")
    short = vgs <= 1.5
    with pytest.raises(MeasurementError, match="below the top of the window"):
        extract.pair_law(vgs[short], current[short], WINDOW)


def test_pair_law_rejects_nan():
    vgs, current = pair_theta("raised")
    current = current.copy()
    current[250] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        extract.pair_law(vgs, current, WINDOW)


def test_pair_law_rejects_a_flat_current():
    vgs, _ = pair_theta("raised")
    with pytest.raises(MeasurementError):
        extract.pair_law(vgs, np.zeros_like(vgs), WINDOW)


# replica tails

def tail():
    table = read_table(CASES / "model_tail.dat")
    return real_column(table, "vcm"), real_column(table, "ibn_rep")


def test_tail_fit_recovers_the_curve():
    vcm, current = tail()
    fitted = extract.fit_tail(vcm, current, VDD)
    assert fitted["sat"] == pytest.approx(model_cases.TAIL["sat"], rel=1e-3)
    assert fitted["edge"] == pytest.approx(model_cases.TAIL["edge"], abs=2e-3)
    modelled = extract.tail_curve(vcm, **fitted, supply=VDD)
    assert np.max(np.abs(modelled - current)) < 1e-3 * model_cases.TAIL["sat"]


def test_tail_fit_of_the_p_side_mirrors_the_n_side():
    vcm, current = tail()
    p_current = current[::-1]
    fitted = extract.fit_tail((VDD - vcm)[::-1], p_current[::-1], VDD)
    assert fitted["edge"] == pytest.approx(model_cases.TAIL["edge"], abs=2e-3)
    ibp = extract.tail_curve(VDD - vcm, **fitted, supply=VDD)
    assert np.max(np.abs(ibp - p_current)) < 1e-3 * model_cases.TAIL["sat"]


def test_tail_fit_rejects_a_tail_that_never_turns_on():
    vcm, current = tail()
    with pytest.raises(MeasurementError, match="rise from off to on"):
        extract.fit_tail(vcm, current[::-1], VDD)


def test_switching_law():
    ibn, ibp = extract.switched_tails(np.array([10e-6, 5e-6, 7e-6]), np.array([5e-6, 10e-6, 7e-6]), 1e-12)
    assert ibn == pytest.approx([25e-6, 5e-6, 7e-6], rel=1e-6)
    assert ibp == pytest.approx([5e-6, 25e-6, 7e-6], rel=1e-6)


def test_model_gmt_without_theta_is_the_square_law_of_both_tails():
    tail_n = dict(model_cases.TAIL)
    tail_p = dict(model_cases.TAIL)
    vcm = np.array([VDD / 2])
    ibn_rep = extract.tail_curve(vcm, **tail_n, supply=VDD)
    ibp_rep = extract.tail_curve(VDD - vcm, **tail_p, supply=VDD)
    ibn, ibp = extract.switched_tails(ibn_rep, ibp_rep)
    gmt = extract.model_gmt(vcm, VDD, tail_n, tail_p, ((200e-6, 0.0), (300e-6, 0.0)))
    assert gmt == pytest.approx(np.sqrt(200e-6 * ibn) + np.sqrt(300e-6 * ibp), rel=1e-6)


def test_model_gmt_takes_each_law_on_its_own_tail():
    # near the top rail the n pair carries about 4 IB, half of it in each device, and the p pair a trace
    tail = dict(model_cases.TAIL)
    vcm = np.array([VDD - 0.05])
    ibn, ibp = extract.switched_tails(extract.tail_curve(vcm, **tail, supply=VDD),
                                      extract.tail_curve(VDD - vcm, **tail, supply=VDD))
    assert ibn == pytest.approx(4 * tail["sat"] * (1 + tail["slope"] * (VDD / 2 - 0.05)), rel=1e-3)
    gmt_n = extract.law_gm(ibn / 2, 200e-6, 0.5)
    gmt_p = extract.law_gm(ibp / 2, 300e-6, -0.3)
    assert gmt_p < 0.01 * gmt_n
    gmt = extract.model_gmt(vcm, VDD, tail, tail, ((200e-6, 0.5), (300e-6, -0.3)))
    assert gmt == pytest.approx(gmt_n + gmt_p, rel=1e-6)
    assert gmt < np.sqrt(200e-6 * ibn)


# open loop

def test_open_loop_gain_and_pole():
    table = read_table(CASES / "model_openloop.dat")
    a0, pole = extract.open_loop(real_column(table, "frequency"), column(table, "gain"))
    assert a0 == pytest.approx(1e5, rel=1e-3)
    assert pole == pytest.approx(20, rel=0.01)


def test_open_loop_sweep_must_start_below_the_pole():
    table = read_table(CASES / "model_openloop.dat")
    frequency, gain = real_column(table, "frequency"), column(table, "gain")
    with pytest.raises(MeasurementError, match="starts above"):
        extract.open_loop(frequency[15:], gain[15:])


def test_open_loop_needs_complex_gain():
    table = read_table(CASES / "model_openloop.dat")
    frequency, gain = real_column(table, "frequency"), column(table, "gain")
    with pytest.raises(MeasurementError, match="complex"):
        extract.open_loop(frequency, np.abs(gain))


def test_open_loop_gain_that_never_falls():
    frequency = 10 ** np.arange(0, 3.01, 0.1)
    with pytest.raises(MeasurementError, match="never falls"):
        extract.open_loop(frequency, np.full(len(frequency), 1e4 + 0j))


# comparison

VCM = np.round(0.05 + 0.025 * np.arange(129), 6)


@pytest.mark.parametrize("high, low", [(20, 90), (90, 20)])
def test_gmt_errors_find_the_worst_point_in_either_order(high, low):
    # the negative error is the larger, so a signed maximum would pick the wrong point
    reference = np.full(len(VCM), 100e-6)
    model = reference.copy()
    model[high] *= 1.06
    model[low] *= 0.92
    points, _, _, errors = extract.gmt_errors(VCM, reference, VCM + 1e-4, model, VDD)
    assert errors[high] == pytest.approx(6, rel=1e-6)
    assert errors[low] == pytest.approx(-8, rel=1e-6)
    assert points[int(np.argmax(np.abs(errors)))] == VCM[low]


def test_gmt_errors_are_in_percent_of_the_transistors():
    reference = np.full(len(VCM), 100e-6)
    _, _, _, errors = extract.gmt_errors(VCM, reference, VCM, 2 * reference, VDD)
    assert errors == pytest.approx(np.full(len(VCM), 100))


def test_gmt_errors_need_the_model_at_every_point():
    reference = np.full(len(VCM), 100e-6)
    with pytest.raises(MeasurementError, match="no model point"):
        extract.gmt_errors(VCM, reference, VCM[::2], reference[::2], VDD)


def test_gmt_errors_need_the_whole_window():
    reference = np.full(len(VCM), 100e-6)
    with pytest.raises(MeasurementError, match="sweep ends"):
        extract.gmt_errors(VCM[:60], reference[:60], VCM, reference, VDD)


# chopped offset

def test_opamp_offset_known_answer():
    # OUT - REF = -11 (v(ip) - v(im)) in the gain-10 configuration
    assert extract.opamp_offset(110e-6, 10) == pytest.approx(-100e-6, rel=1e-12)
    assert extract.opamp_offset(-55e-6, 10) == pytest.approx(50e-6, rel=1e-12)


def test_opamp_offset_needs_a_positive_gain():
    with pytest.raises(MeasurementError, match="not positive"):
        extract.opamp_offset(1e-4, 0)


# netlist

NETLIST = (CASES / "model_netlist.spice").read_text()


def test_pair_device_takes_every_finger_either_way_round():
    fingers = netlist.pair_device(NETLIST, "input_stage", "IP", "TR")
    assert len(fingers) == 2
    assert {finger["source"] for finger in fingers} == {"sn"}
    lines = netlist.device_lines(fingers, "n", "d", "g", "s", "b")
    assert lines[0].split()[1:6] == ["d", "g", "s", "b", "sg13_hv_nmos"]
    assert "w=10u" in lines[1]


def test_pair_device_missing():
    with pytest.raises(MeasurementError, match="no device"):
        netlist.pair_device(NETLIST, "input_stage", "IP", "TX")
    with pytest.raises(MeasurementError, match="not in the netlist"):
        netlist.pair_device(NETLIST, "summing_stage", "IP", "TR")


def test_probe_tail_splits_the_tail_only():
    probed = netlist.probe_tail(NETLIST, "input_stage", "VBN", "snr", "probe_nrep", False)
    lines = probed.splitlines()
    assert "vprobe_nrep snr snr_probe_nrep 0" in lines
    assert lines.index("vprobe_nrep snr snr_probe_nrep 0") < lines.index(".ends input_stage")
    tails = [line for line in lines if line.startswith("X") and " VBN " in line]
    assert all("snr_probe_nrep" in line for line in tails)
    assert any(line.startswith("X8 snr IM") for line in lines)
    probed = netlist.probe_tail(NETLIST, "input_stage", "VBN", "snr", "probe_nrep", True)
    assert "vprobe_nrep snr_probe_nrep snr 0" in probed.splitlines()


def test_probe_tail_without_a_tail():
    with pytest.raises(MeasurementError, match="no tail device"):
        netlist.probe_tail(NETLIST, "input_stage", "VBP", "snr", "probe_prep", True)


def test_standalone_deck_takes_header_and_cells_after_the_title(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "top.spice").write_text(".subckt top a b\n.ends top\n")
    (tmp_path / "benches").mkdir()
    text = "title of the deck\n.include ../spice/top.spice\nxdut a b top\n.end\n"
    lines = netlist.standalone_deck(text, tmp_path / "benches", "/run/header.spice", "/run/cells.spice").splitlines()
    assert lines == ["title of the deck", ".include /run/header.spice", ".include /run/cells.spice",
                     f".include {tmp_path / 'spice' / 'top.spice'}", "xdut a b top", ".end"]


def test_standalone_deck_of_the_chop_bench():
    text = (ROOT / "benches" / "chop.spice").read_text()
    lines = netlist.standalone_deck(text, ROOT / "benches", "header.spice", "cells.spice").splitlines()
    assert lines[0] == text.splitlines()[0]
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    included = [line.split()[1] for line in lines[3:] if line.lower().startswith(".include")]
    assert included == [str(ROOT / "spice" / "span_opamp.spice"), str(ROOT / "spice" / "span_amp.spice")]
    assert len(lines) == len(text.splitlines()) + 2


@pytest.mark.parametrize("text, message", [
    (".include x.spice\n.end\n", "no title line"),
    ("title\n.include missing.spice\n.end\n", "does not exist"),
    ("title\nr1 a 0 1k\n", "no .end"),
])
def test_standalone_deck_refuses(tmp_path, text, message):
    with pytest.raises(MeasurementError, match=message):
        netlist.standalone_deck(text, tmp_path, "header.spice", "cells.spice")


# the command

def test_model_card_carries_both_offsets():
    tail = dict(model_cases.TAIL)
    card = model_command.model_card((tail, tail), ((200e-6, -0.2), (300e-6, -0.1)), (12e-6, -56e-6),
                                    (5e9, 2e-12), 10e-9)
    first = card.splitlines()[0].split()
    assert first[:3] == [".model", "span_input_fit", "span_input"]
    assert "vos=1.2e-05" in first and "vos_chop=-5.6e-05" in first


def test_model_bench_fails_without_its_netlist(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="3.3")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "gmt_error_pct" not in result.stdout


# the compiled input stage

PAIR_DECK = """span_input at a fixed common mode, differential input swept
.model pair span_input in_sat=10e-6 ip_sat=10e-6 in_edge=0.7 ip_edge=0.7 in_width=0.05 ip_width=0.05
+ beta_n=250e-6 beta_p=250e-6 theta_n={theta} theta_p={theta} smooth=1e-12
vsupply vdd 0 3.3
vdiff diff 0 0
eip ip mid diff 0 0.5
eim mid im diff 0 0.5
vmid mid 0 1.65
vsum sum 0 0
ninput ip im sum vdd 0 0 pair
.control
pre_osdi span_amp.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vdiff -1 1 0.001
let isum = i(vsum)
wrdata pair.dat isum
.endc
.end
"""

# both tails at 10 uA far from either rail
TAIL = 10e-6


def pair_sweep(folder, theta):
    subprocess.run(["openvaf", str(ROOT / "model" / "span_amp.va"), "-o", str(folder / "span_amp.osdi")],
                   check=True, capture_output=True, timeout=60)
    (folder / "pair.sp").write_text(PAIR_DECK.format(theta=theta))
    subprocess.run(["ngspice", "-b", "pair.sp"], cwd=folder, check=True, capture_output=True, timeout=60)
    table = read_table(folder / "pair.dat")
    return real_column(table, "v-sweep"), real_column(table, "isum")


def test_pair_current_stops_at_the_tail_current(tmp_path):
    vd, current = pair_sweep(tmp_path, 0)

    # GmT = 2 sqrt(beta I) = 100 uS
    gmt = np.gradient(current, vd)[np.argmin(np.abs(vd))]
    assert gmt == pytest.approx(2 * np.sqrt(250e-6 * TAIL), rel=1e-3)

    # each pair switches fully at sqrt(2 I / beta) = 0.283 V
    assert current[vd >= 0.3] == pytest.approx(2 * TAIL, rel=1e-3)
    assert current[vd <= -0.3] == pytest.approx(-2 * TAIL, rel=1e-3)

    # below that, each pair gives (beta/2) v sqrt(4 I / beta - v^2)
    share = 250e-6 / 2 * 0.1 * np.sqrt(4 * TAIL / 250e-6 - 0.1 ** 2)
    assert np.interp(0.1, vd, current) == pytest.approx(2 * share, rel=1e-3)
    assert np.interp(-0.1, vd, current) == pytest.approx(-2 * share, rel=1e-3)


@pytest.mark.parametrize("theta", [0.5, -0.3])
def test_pair_current_follows_the_pair_law(tmp_path, theta):
    vd, current = pair_sweep(tmp_path, theta)

    gmt = np.gradient(current, vd)[np.argmin(np.abs(vd))]
    assert gmt == pytest.approx(2 * extract.law_gm(TAIL / 2, 250e-6, theta), rel=1e-3)

    # a pair splits its tail 3:1 where its gates differ by the overdrives of 3/4 and 1/4 of it
    split = float(extract.law_overdrive(0.75 * TAIL, 250e-6, theta)
                  - extract.law_overdrive(0.25 * TAIL, 250e-6, theta))
    assert np.interp(split, vd, current) == pytest.approx(TAIL, rel=2e-3)
    assert np.interp(-split, vd, current) == pytest.approx(-TAIL, rel=2e-3)

    # and switches fully at the overdrive of its whole tail
    full = float(extract.law_overdrive(TAIL, 250e-6, theta))
    assert current[vd >= full + 0.002] == pytest.approx(2 * TAIL, rel=1e-3)
    assert current[vd <= -full - 0.002] == pytest.approx(-2 * TAIL, rel=1e-3)


# the compiled model with CHOP

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    folder = tmp_path_factory.mktemp("osdi")
    subprocess.run(["openvaf", str(ROOT / "model" / "span_amp.va"), "-o", str(folder / "span_amp.osdi")],
                   check=True, capture_output=True, timeout=60)
    return folder / "span_amp.osdi"


OFFSET_DECK = """span_input at mid-rail, the differential input swept about its offset
.model pair span_input in_sat=10e-6 ip_sat=10e-6 in_edge=0.7 ip_edge=0.7 in_width=0.05 ip_width=0.05
+ beta_n=250e-6 beta_p=250e-6 vos=1e-3 vos_chop=-2e-4 smooth=1e-12
vsupply vdd 0 3.3
vdiff diff 0 0
eip ip mid diff 0 0.5
eim mid im diff 0 0.5
vmid mid 0 1.65
vsum sum 0 0
vchop chop 0 {chop}
ninput ip im sum vdd 0 chop pair
.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vdiff -2e-3 2e-3 1e-6
let isum = i(vsum)
wrdata pair.dat isum
.endc
.end
"""


@pytest.mark.parametrize("chop, offset", [(0, 1e-3), (0.45 * VDD, 1e-3), (0.55 * VDD, -2e-4), (VDD, -2e-4)])
def test_chop_above_half_the_supply_takes_the_chopped_offset(tmp_path, osdi, chop, offset):
    (tmp_path / "pair.sp").write_text(OFFSET_DECK.format(chop=chop, osdi=osdi))
    subprocess.run(["ngspice", "-b", "pair.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    table = read_table(tmp_path / "pair.dat")
    vd, current = real_column(table, "v-sweep"), real_column(table, "isum")
    assert np.interp(0, current, vd) == pytest.approx(offset, abs=2e-6)


AMPLIFIER_DECK = """span_amp_model in the gain-10 configuration, inputs and REF at mid-rail
.model span_input_fit span_input in_sat=14e-6 ip_sat=14e-6 in_edge=0.8 ip_edge=0.9 in_width=0.1 ip_width=0.08
+ beta_n=120e-6 beta_p=150e-6 vos={vos} vos_chop={vos_chop} smooth=10e-9
.model span_gain_fit span_gain r_sum=5e9 c_sum=2.5e-12
.include {root}/model/span_amp_model.spice
vsupply VDD 0 3.3
vmid mid 0 1.65
rinp mid INP 10
rinn mid INN 10
rref mid REF 10
{chop}
vclk CLK 0 0
xdut VDD 0 INP INN REF OUT CHOP CLK span_amp_model
cload OUT 0 20p
.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let out_ref = v(OUT) - v(REF)
wrdata offset.dat out_ref
.endc
.end
"""

# (OUT - REF)/10 that the chop bench would read
AMPLIFIER_OFFSET = -62e-6
UNCHOPPED_OFFSET = 1.3e-3


@pytest.mark.parametrize("chop, expected", [("vchop CHOP 0 3.3", AMPLIFIER_OFFSET), ("", UNCHOPPED_OFFSET),
                                            ("vchop CHOP 0 0", UNCHOPPED_OFFSET)])
def test_amplifier_gives_the_chopped_offset_at_its_output(tmp_path, osdi, chop, expected):
    # an open CHOP pin reads low, as on span_amp
    deck = AMPLIFIER_DECK.format(vos=extract.opamp_offset(UNCHOPPED_OFFSET, 10),
                                 vos_chop=extract.opamp_offset(AMPLIFIER_OFFSET, 10),
                                 root=ROOT, chop=chop, osdi=osdi)
    (tmp_path / "amplifier.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "amplifier.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    out_ref = real_column(read_table(tmp_path / "offset.dat"), "out_ref")
    assert out_ref[0] / 10 == pytest.approx(expected, rel=1e-3)
