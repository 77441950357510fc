import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import bias_loop  # noqa: E402


def response(gain, poles, frequency=None):
    frequency = np.logspace(-3, 5, 321) if frequency is None else frequency
    loop = gain * np.ones_like(frequency, dtype=complex)
    for pole in poles:
        loop = loop / (1 + 1j * frequency / pole)
    return frequency, 20 * np.log10(np.abs(loop)), np.degrees(np.unwrap(np.angle(loop)))


def exact_crossing(gain, poles):
    low, high = 1e-6, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = gain / math.prod(math.hypot(1, middle / pole) for pole in poles)
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    return low, 180 - sum(math.degrees(math.atan(low / pole)) for pole in poles)


def test_single_pole_loop():
    crossover, phase_margin = bias_loop.margin(*response(100, [0.033]))
    assert crossover == pytest.approx(0.033 * math.sqrt(100 ** 2 - 1), rel=2e-3)
    assert phase_margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(100 ** 2 - 1))), abs=0.1)


def test_two_pole_loops_and_a_doubled_gain():
    for gain in (100, 200):
        crossover, phase_margin = bias_loop.margin(*response(gain, [0.033, 5.0]))
        expected_crossover, expected_margin = exact_crossing(gain, [0.033, 5.0])
        assert crossover == pytest.approx(expected_crossover, rel=5e-3)
        assert phase_margin == pytest.approx(expected_margin, abs=0.3)
    assert bias_loop.margin(*response(100, [0.033, 5.0]))[1] > bias_loop.margin(*response(200, [0.033, 5.0]))[1] + 5


def test_worst_of_two_crossings_in_both_orders():
    frequency = np.logspace(-3, 3, 61)
    gain_db = np.interp(np.log10(frequency), [-3, -1, 0, 1, 3], [20, -5, 5, -5, -20])
    for early, late in ((-100, -150), (-150, -100)):
        phase_deg = np.where(frequency < 0.3, early, late).astype(float)
        phase_deg[0] = 0
        crossover, phase_margin = bias_loop.margin(frequency, gain_db, phase_deg)
        assert phase_margin == pytest.approx(30)
        assert crossover == pytest.approx(10 ** (-1.4) if early == -150 else 10 ** 0.5, rel=1e-6)


def test_lesser_in_both_orders():
    assert bias_loop.lesser(60.0, 45.5) == 45.5
    assert bias_loop.lesser(45.5, 60.0) == 45.5


def test_margin_refuses_bad_loops():
    frequency, gain_db, phase_deg = response(100, [0.033, 5.0])
    with pytest.raises(bias_loop.BenchError):
        bias_loop.margin(frequency, gain_db, phase_deg + 180)
    with pytest.raises(bias_loop.BenchError):
        bias_loop.margin(*response(0.5, [0.033]))
    with pytest.raises(bias_loop.BenchError):
        bias_loop.margin(*response(100, [0.033], frequency=np.logspace(-3, 0, 121)))
    garbled = gain_db.copy()
    garbled[150] = float("nan")
    with pytest.raises(bias_loop.BenchError):
        bias_loop.margin(frequency, garbled, phase_deg)
    with pytest.raises(bias_loop.BenchError):
        bias_loop.margin(frequency[::-1], gain_db, phase_deg)
    with pytest.raises(bias_loop.BenchError):
        bias_loop.margin(frequency[:-1], gain_db, phase_deg)


def test_read_response(tmp_path):
    frequency, gain_db, phase_deg = response(100, [0.033])
    good = tmp_path / "loop.txt"
    np.savetxt(good, np.column_stack([frequency, gain_db, frequency, phase_deg]))
    read = bias_loop.read_response(str(good))
    assert np.allclose(read[1], gain_db) and np.allclose(read[2], phase_deg)
    with pytest.raises(bias_loop.BenchError):
        bias_loop.read_response(str(tmp_path / "missing.txt"))
    three = tmp_path / "three.txt"
    np.savetxt(three, np.column_stack([frequency, gain_db, phase_deg]))
    with pytest.raises(bias_loop.BenchError):
        bias_loop.read_response(str(three))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 2 3 4\nfrequency gain\n")
    with pytest.raises(bias_loop.BenchError):
        bias_loop.read_response(str(garbled))


NETLIST = """* cells
.subckt bias iref vcm vcasn vcasn1 vcasp vdd vss
xr15 top vcasn rs vss sky130_fd_pr__nfet_01v8 w=500 l=0.15 nf=5
xr26 vcasn rs vss vss sky130_fd_pr__nfet_01v8 w=18.75 l=20
xr151 top1 vcasn1 rs1 vss sky130_fd_pr__nfet_01v8 w=500
+ l=0.15 nf=5
xc_1 vcasn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
"""


def test_open_bias_moves_only_the_sensing_gates():
    opened, moved = bias_loop.open_bias(NETLIST)
    assert moved == {"vcasn": 1, "vcasn1": 1}
    lines = opened.splitlines()
    assert lines[0] == ".subckt bias_open iref vcm vcasn vcasn1 vcasp vdd vss vcasn_sense vcasn1_sense"
    assert "xr15 top vcasn_sense rs vss sky130_fd_pr__nfet_01v8 w=500 l=0.15 nf=5" in lines
    assert "xr151 top1 vcasn1_sense rs1 vss sky130_fd_pr__nfet_01v8 w=500 l=0.15 nf=5" in lines
    assert "xr26 vcasn rs vss vss sky130_fd_pr__nfet_01v8 w=18.75 l=20" in lines
    assert "xc_1 vcasn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30" in lines


def test_open_bias_refuses_netlists_without_the_loops():
    with pytest.raises(bias_loop.BenchError):
        bias_loop.open_bias(NETLIST.replace(".subckt bias ", ".subckt other "))
    with pytest.raises(bias_loop.BenchError):
        bias_loop.open_bias(NETLIST.replace("xr151 top1 vcasn1 rs1", "xr151 top1 vcasp rs1"))
    with pytest.raises(bias_loop.BenchError):
        bias_loop.open_bias(NETLIST.replace(".ends\n", ""))
    with pytest.raises(bias_loop.BenchError):
        bias_loop.open_bias(NETLIST.replace(" vcasn1 vcasp vdd", " vcasp vdd"))
