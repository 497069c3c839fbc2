from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import eigvals
from scipy.optimize import brentq

from measure import MeasurementError
from measure import loop
from measure.spicedata import read_table
from wrdata import write_table

CASES = Path(__file__).resolve().parent / "cases"


class Circuit:
    def __init__(self, *nodes):
        self.index = {name: position for position, name in enumerate(nodes)}
        self.branches = []
        self.transconductors = []

    def branch(self, a, b, conductance=0.0, capacitance=0.0):
        self.branches.append((a, b, conductance, capacitance))

    def transconductor(self, output, control, value):
        # pulls value * v(control) out of the output node
        self.transconductors.append((output, control, value))

    def matrix(self, s, broken=False):
        size = len(self.index)
        matrix = np.zeros((size, size), complex)
        for a, b, conductance, capacitance in self.branches:
            admittance = conductance + s * capacitance
            for node, other in ((a, b), (b, a)):
                if node is not None:
                    matrix[self.index[node], self.index[node]] += admittance
                    if other is not None:
                        matrix[self.index[node], self.index[other]] -= admittance
        if not broken:
            for output, control, value in self.transconductors:
                matrix[self.index[output], self.index[control]] += value
        return matrix

    def with_probe(self, s, broken=False):
        # vloop from xo (+) to xl (-); the last unknown is i(vloop), flowing xo -> xl
        nodes = self.matrix(s, broken)
        size = len(nodes)
        matrix = np.zeros((size + 1, size + 1), complex)
        matrix[:size, :size] = nodes
        xo, xl = self.index["xo"], self.index["xl"]
        matrix[xo, size] += 1
        matrix[xl, size] -= 1
        matrix[size, xo], matrix[size, xl] = 1, -1
        return matrix

    def probe_run(self, s, vloop, iloop):
        matrix = self.with_probe(s)
        rhs = np.zeros(len(matrix), complex)
        rhs[-1] = vloop
        rhs[self.index["xl"]] += iloop
        solution = np.linalg.solve(matrix, rhs)
        return solution[self.index["xl"]], solution[-1]

    def tian(self, s):
        v1, i1 = self.probe_run(s, 1, 0)
        v2, i2 = self.probe_run(s, 0, 1)
        return loop.tian_loop_gain(np.array([v1]), np.array([i1]), np.array([v2]), np.array([i2]))[0]

    def bode(self, s):
        # return ratio of the single transconductor, its dependency broken
        (output, control, value), = self.transconductors
        matrix = self.with_probe(s, broken=True)
        rhs = np.zeros(len(matrix), complex)
        rhs[self.index[output]] -= value
        return -np.linalg.solve(matrix, rhs)[self.index[control]]

    def two_port(self, s):
        matrix = self.matrix(s)
        ports = [self.index["xo"], self.index["xl"]]
        inner = [k for k in range(len(matrix)) if k not in ports]
        reduced = matrix[np.ix_(ports, ports)]
        if inner:
            reduced = reduced - matrix[np.ix_(ports, inner)] @ np.linalg.solve(
                matrix[np.ix_(inner, inner)], matrix[np.ix_(inner, ports)])
        return reduced

    def closed_loop_poles(self):
        constant = self.with_probe(0)
        slope = self.with_probe(1) - constant
        poles = eigvals(constant, -slope)
        return poles[np.isfinite(poles)]


def forward_loop(bypass=0.0):
    circuit = Circuit("xo", "xl", "vc")
    circuit.transconductor("xo", "vc", 1e-2)
    circuit.branch("xo", None, 1e-6, 1e-12)
    circuit.branch("xl", None, 1e-5, 20e-12)
    circuit.branch("xl", "vc", 1 / 90e3)
    circuit.branch("vc", None, 1 / 10e3, 0.5e-12)
    if bypass:
        circuit.branch("xo", "vc", bypass)
    return circuit


def reverse_loop():
    # the transconductor sits on the far side, so the loop runs through the probe from xl to xo
    circuit = Circuit("xo", "xl", "a", "b")
    circuit.branch("xo", None, 2e-5, 2e-12)
    circuit.branch("xo", "a", 1 / 50e3)
    circuit.branch("a", None, 1 / 20e3, 1e-12)
    circuit.transconductor("b", "a", 2e-3)
    circuit.branch("b", None, 1e-6, 3e-12)
    circuit.branch("b", "xl", 1 / 1e3)
    circuit.branch("xl", None, 1e-4, 20e-12)
    return circuit


FREQUENCIES = np.logspace(1, 9, 9)


def test_tian_equals_return_ratio_in_a_unilateral_loop():
    circuit = forward_loop()
    for frequency in FREQUENCIES:
        s = 2j * np.pi * frequency
        assert circuit.tian(s) == pytest.approx(circuit.bode(s), rel=1e-9)
    assert circuit.bode(2j * np.pi * 10).real > 1


def test_tian_equals_return_ratio_with_reverse_transmission():
    circuit = reverse_loop()
    for frequency in FREQUENCIES:
        s = 2j * np.pi * frequency
        true = circuit.bode(s)
        assert circuit.tian(s) == pytest.approx(true, rel=1e-9)
        # the two-run voltage and current return ratios alone miss this case
        v1, _ = circuit.probe_run(s, 1, 0)
        _, i2 = circuit.probe_run(s, 0, 1)
        voltage, current = -(1 + v1) / v1, -i2 / (1 + i2)
        assert abs((voltage * current - 1) / (voltage + current + 2) / true - 1) > 0.01


def test_tian_with_a_bypass_resistor_reads_the_two_port_at_the_probe():
    # a resistor from xo back to the controlling input forms a loop that skips the probe,
    # so the probe reads (Y12 + Y21)/(Y11 + Y22) of the two-port it cuts
    circuit = forward_loop(bypass=1 / 20e3)
    for frequency in FREQUENCIES:
        s = 2j * np.pi * frequency
        y = circuit.two_port(s)
        assert abs(y[1, 0]) > 1e-3 * abs(y[0, 1])
        assert circuit.tian(s) == pytest.approx((y[0, 1] + y[1, 0]) / (y[0, 0] + y[1, 1]), rel=1e-9)


@pytest.mark.parametrize("circuit", [forward_loop(), forward_loop(bypass=1 / 20e3), reverse_loop()])
def test_one_plus_loop_gain_vanishes_at_closed_loop_poles(circuit):
    poles = circuit.closed_loop_poles()
    assert len(poles) >= 2
    for pole in poles:
        assert abs(1 + circuit.tian(pole * (1 + 1e-7))) < 1e-5
    assert abs(1 + circuit.tian(2j * np.pi * 1e5)) > 0.1


def probe_readings(loop_gain, s, reverse=0.0):
    # readings of a two-port with Y21 = reverse and Y12 chosen for the wanted loop gain
    y11 = 1e-5 + s * 1e-12
    y22 = 1e-4 + s * 20e-12
    y21 = reverse * np.ones_like(s)
    y12 = loop_gain * (y11 + y22) - y21
    total = y11 + y12 + y21 + y22
    v1 = -(y11 + y21) / total
    i1 = -(y11 * y22 - y12 * y21) / total
    v2 = 1 / total
    i2 = -(y11 + y12) / total
    return v1, i1, v2, i2


def poles_gain(gain, *poles):
    def evaluate(frequency):
        value = gain * np.ones_like(frequency, dtype=complex)
        for pole in poles:
            value = value / (1 + 1j * frequency / pole)
        return value
    return evaluate


def exact_margin(function, poles):
    crossing = brentq(lambda f: np.log(abs(function(np.array([f]))[0])), 1, 1e11)
    phase = -sum(np.degrees(np.arctan(crossing / pole)) for pole in poles)
    return 180 + phase, crossing


SWEEP = np.logspace(1, 9, 321)


@pytest.mark.parametrize("poles", [(1e2, 5e6, 5e7), (1e2, 1e6, 3e6), (1e3, 2e5, 4e5)])
def test_phase_margin_and_crossing(poles):
    function = poles_gain(1e4, *poles)
    margin, crossing = loop.phase_margin(SWEEP, function(SWEEP))
    expected_margin, expected_crossing = exact_margin(function, poles)
    assert margin == pytest.approx(expected_margin, abs=0.2)
    assert crossing == pytest.approx(expected_crossing, rel=2e-3)


def test_margin_from_probe_readings_with_reverse_transmission():
    poles = (1e2, 5e6, 5e7)
    function = poles_gain(1e4, *poles)
    readings = probe_readings(function(SWEEP), 2j * np.pi * SWEEP, reverse=3e-5)
    margin, _ = loop.phase_margin(SWEEP, loop.tian_loop_gain(*readings))
    assert margin == pytest.approx(exact_margin(function, poles)[0], abs=0.2)


def test_unity_gain_frequency():
    function = poles_gain(3e4, 2e2, 3e7)
    expected = brentq(lambda f: np.log(abs(function(np.array([f]))[0])), 1, 1e11)
    assert loop.unity_gain_frequency(SWEEP, function(SWEEP)) == pytest.approx(expected, rel=2e-3)


def sweep_table(points):
    blocks = []
    for level, loop_poles, open_poles in points:
        loop_gain = poles_gain(1e4, *loop_poles)(SWEEP)
        v1, i1, v2, i2 = probe_readings(loop_gain, 2j * np.pi * SWEEP)
        vid = 1e-4 * np.exp(0.3j) * np.ones(len(SWEEP))
        vout = poles_gain(1e4, *open_poles)(SWEEP) * vid
        blocks.append({"vcm": np.full(len(SWEEP), level), "frequency": SWEEP, "v1": v1, "i1": i1,
                       "v2": v2, "i2": i2, "vout": vout, "vid": vid})
    return blocks


def stacked(blocks):
    names = blocks[0].keys()
    return {name: np.concatenate([block[name] for block in blocks]) for name in names}


POINTS = [
    (0.05, (1e2, 2e6, 4e7), (6e2, 5e7)),
    (1.65, (1e2, 1e6, 3e6), (8e2, 5e7)),
    (3.25, (1e2, 3e6, 4e7), (4e2, 5e7)),
]


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]])
def test_worst_point_and_lowest_bandwidth(order):
    blocks = sweep_table([POINTS[index] for index in order])
    figures = loop.figures(**stacked(blocks))
    margin, crossing = exact_margin(poles_gain(1e4, *POINTS[1][1]), POINTS[1][1])
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["crossing_mhz"] == pytest.approx(crossing / 1e6, rel=2e-3)
    assert figures["pm_vcm_v"] == 1.65
    # lowest unity-gain frequency is 1e4 * 400 Hz, at 3.25 V
    assert figures["gbw_mhz"] == pytest.approx(4.0, rel=5e-3)
    assert figures["gbw_vcm_v"] == 3.25
    assert figures["vcm_points"] == 3


# a 25 mV grid, then finer points around its dip appended out of level order, as loop_refine.ngs writes them
GRID = [(1.975, (1e2, 2e6, 4e7), (5.4e2, 5e7)),
        (2.000, (1e2, 2e6, 4e7), (4.3e2, 5e7)),
        (2.025, (1e2, 2e6, 4e7), (5.4e2, 5e7))]
REFINED = [(1.993, (1e2, 2e6, 4e7), (4.0e2, 5e7)),
           (1.994, (1e2, 1e6, 3e6), (3.9e2, 5e7)),
           (1.995, (1e2, 2e6, 4e7), (4.0e2, 5e7))]


@pytest.mark.parametrize("refined", [REFINED, REFINED[::-1]])
def test_refined_points_set_the_worst(refined):
    figures = loop.figures(**stacked(sweep_table(GRID + refined)))
    assert figures["gbw_mhz"] == pytest.approx(3.9, rel=5e-3)
    assert figures["gbw_vcm_v"] == 1.994
    margin, _ = exact_margin(poles_gain(1e4, 1e2, 1e6, 3e6), (1e2, 1e6, 3e6))
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["pm_vcm_v"] == 1.994
    assert figures["vcm_points"] == 6


def test_a_grid_point_lower_than_every_refined_point_stays_the_worst():
    grid = GRID[:1] + [(2.000, (1e2, 2e6, 4e7), (3.8e2, 5e7))] + GRID[2:]
    for refined in (REFINED, REFINED[::-1]):
        figures = loop.figures(**stacked(sweep_table(grid + refined)))
        assert figures["gbw_mhz"] == pytest.approx(3.8, rel=5e-3)
        assert figures["gbw_vcm_v"] == 2.0


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_negative_margin_is_the_worst(order):
    # margins of about +38 and -53 degrees, then about +78 and -14
    for pair in ([(0.5, (1e2, 1e6, 3e6)), (2.5, (1e3, 2e5, 4e5))],
                 [(0.5, (1e2, 5e6, 5e7)), (2.5, (1e2, 3e5, 3e5))]):
        points = [(level, poles, (6e2, 5e7)) for level, poles in pair]
        figures = loop.figures(**stacked(sweep_table([points[index] for index in order])))
        expected = min(exact_margin(poles_gain(1e4, *poles), poles)[0] for _, poles in pair)
        assert expected < 0
        assert figures["pm_deg"] == pytest.approx(expected, abs=0.3)
        assert figures["pm_vcm_v"] == 2.5


def test_failures():
    function = poles_gain(1e4, 1e2, 5e6, 5e7)
    with pytest.raises(MeasurementError, match="never crosses"):
        loop.phase_margin(SWEEP[:100], function(SWEEP[:100]))
    with pytest.raises(MeasurementError, match="below 10"):
        loop.phase_margin(SWEEP, function(SWEEP) / 2e3)
    with pytest.raises(MeasurementError, match="not a negative-feedback"):
        loop.phase_margin(SWEEP, -function(SWEEP))
    with pytest.raises(MeasurementError, match="never falls"):
        loop.unity_gain_frequency(SWEEP[:100], function(SWEEP[:100]))
    values = function(SWEEP)
    values[7] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        loop.phase_margin(SWEEP, values)
    table = stacked(sweep_table(POINTS[:2]))
    table["vcm"][5] = 0.5
    with pytest.raises(MeasurementError, match="vcm changes"):
        loop.figures(**table)
    table = stacked(sweep_table(POINTS[:1]))
    table["vid"] = table["vid"].real
    with pytest.raises(MeasurementError, match="vid"):
        loop.figures(**table)
    # a refined point cut short before its open-loop gain falls to 1
    blocks = sweep_table(GRID + REFINED[:1])
    for name in blocks[-1]:
        blocks[-1][name] = blocks[-1][name][:100]
    with pytest.raises(MeasurementError, match="vcm = 1.9930 V: .* never"):
        loop.figures(**stacked(blocks))


def phase_record(phase, levels=(0.05, 1.65, 3.25), vdd=3.3, hold=1e-12):
    high = np.full(len(levels), vdd)
    low = np.full(len(levels), 1e-9)
    ph1, ph2 = (high, low) if phase == "straight" else (low, high)
    return {"v-sweep": (11 * np.asarray(levels) - vdd / 2) / 10, "level": np.asarray(levels), "ph1": ph1,
            "ph2": ph2, "rail": np.full(len(levels), vdd), "hold": np.full(len(levels), hold)}


def checked(record, phase):
    return loop.check_phase(*(record[name] for name in ("level", "ph1", "ph2", "rail", "hold")), phase)


@pytest.mark.parametrize("phase", loop.PHASES)
def test_a_record_in_the_wanted_phase_passes(phase):
    assert checked(phase_record(phase), phase) == 3


@pytest.mark.parametrize("phase, other", [("straight", "crossed"), ("crossed", "straight")])
def test_a_record_in_the_other_phase_is_refused(phase, other):
    with pytest.raises(MeasurementError, match=f"wants the {other} phase, but 3 of 3 levels"):
        checked(phase_record(phase), other)


def test_one_level_in_the_other_phase_is_refused():
    record = phase_record("crossed")
    record["ph1"][2], record["ph2"][2] = 3.3, 0.0
    with pytest.raises(MeasurementError, match="1 of 3 levels are not in it, the first at 3.2500 V"):
        checked(record, "crossed")


@pytest.mark.parametrize("phase", loop.PHASES)
def test_a_divider_between_states_is_in_neither_phase(phase):
    record = phase_record(phase)
    record["ph1"][1] = record["ph2"][1] = 1.65
    with pytest.raises(MeasurementError, match="1 of 3 levels"):
        checked(record, phase)


def test_the_phase_lines_are_read_against_the_record_supply():
    # 2.6 V is a high line at 2.7 V but not at 3.6 V
    record = phase_record("crossed", vdd=2.7)
    record["ph2"][:] = 2.6
    assert checked(record, "crossed") == 3
    record["rail"][:] = 3.6
    with pytest.raises(MeasurementError, match="wants the crossed phase"):
        checked(record, "crossed")


def test_a_hold_that_carries_current_is_refused():
    record = phase_record("crossed", hold=2e-9)
    assert checked(record, "crossed") == 3
    record["hold"][1] = -1.9e-4
    with pytest.raises(MeasurementError, match="carry -190 uA at 1.6500 V"):
        checked(record, "crossed")


def test_a_broken_phase_record_is_refused():
    record = phase_record("straight")
    with pytest.raises(MeasurementError, match="unknown chopper phase"):
        checked(record, "inverted")
    record["hold"] = record["hold"][:2]
    with pytest.raises(MeasurementError, match="differ in length"):
        checked(record, "straight")
    record = phase_record("straight")
    record["rail"][0] = 0.0
    with pytest.raises(MeasurementError, match="not positive"):
        checked(record, "straight")
    record = phase_record("straight")
    record["ph1"][0] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        checked(record, "straight")


def test_the_phase_record_as_ngspice_writes_it():
    # two DC sweeps of loop_grid.ngs, each block with its own header
    table = read_table(CASES / "loop_phase_crossed.dat")
    assert loop.table_phase(table, "crossed") == 6
    with pytest.raises(MeasurementError, match="wants the straight phase, but 6 of 6"):
        loop.table_phase(table, "straight")


@pytest.mark.parametrize("script, name", [("post_loop_gain10.py", "loop_gain10.dat"),
                                          ("post_loop_buffer.py", "loop_buffer.dat")])
def test_post_scripts(tmp_path, run_post, script, name):
    write_table(tmp_path / "loop_phase.dat", phase_record("straight"))
    write_table(tmp_path / name, *sweep_table(POINTS))
    code, figures, error = run_post(script)
    assert code == 0, error
    assert figures["pm_vcm_v"] == 1.65
    if script == "post_loop_gain10.py":
        assert figures["gbw_mhz"] == pytest.approx(4.0, rel=5e-3)
        assert figures["gbw_vcm_v"] == 3.25
    else:
        assert "gbw_mhz" not in figures and "gbw_vcm_v" not in figures
    blocks = sweep_table(POINTS)
    blocks[1]["i2"] = blocks[1]["i2"].real
    write_table(tmp_path / name, *blocks)
    code, _, error = run_post(script)
    assert code != 0 and "header differs" in error


@pytest.mark.parametrize("script, name", [("post_loop_gain10.py", "loop_gain10.dat"),
                                          ("post_loop_buffer.py", "loop_buffer.dat")])
def test_post_scripts_check_the_phase(tmp_path, run_post, script, name):
    write_table(tmp_path / name, *sweep_table(POINTS))
    code, _, error = run_post(script, args=("--phase", "crossed"))
    assert code != 0 and "loop_phase.dat: file not found" in error
    write_table(tmp_path / "loop_phase.dat", phase_record("straight"))
    code, figures, error = run_post(script, args=("--phase", "crossed"))
    assert code != 0 and "wants the crossed phase" in error
    write_table(tmp_path / "loop_phase.dat", phase_record("crossed"))
    code, figures, error = run_post(script, args=("--phase", "crossed"))
    assert code == 0, error
    assert figures["pm_vcm_v"] == 1.65
    # without --phase the bench is the straight one
    code, _, error = run_post(script)
    assert code != 0 and "wants the straight phase" in error
    code, _, error = run_post(script, args=("--phase", "inverted"))
    assert code != 0 and "invalid choice" in error


def test_buffer_needs_no_open_loop_columns():
    blocks = sweep_table(POINTS)
    for block in blocks:
        del block["vout"], block["vid"]
    figures = loop.figures(**stacked(blocks))
    assert figures["pm_vcm_v"] == 1.65
    assert "gbw_mhz" not in figures
