import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import bench  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "model_biquad.sp")


def first_order(frequency, corner, gain_db=0.0):
    return gain_db - 10 * np.log10(1 + (frequency / corner) ** 2)


def test_corner_of_known_responses():
    # 3 dB exactly: a first-order pole at fc reaches it at fc sqrt(10^0.3 - 1)
    frequency = np.logspace(-3, 3, 241)
    first = math.sqrt(10 ** 0.3 - 1)
    assert bench.corner_from_response(frequency, first_order(frequency, 2.0)) == pytest.approx(2.0 * first, rel=5e-4)
    assert bench.corner_from_response(frequency, first_order(frequency, 0.7, gain_db=-0.4)) == pytest.approx(0.7 * first, rel=5e-4)
    butterworth = -10 * np.log10(1 + (frequency / 1.3) ** 4)
    assert bench.corner_from_response(frequency, butterworth) == pytest.approx(1.3 * first ** 0.5, rel=2e-3)


def test_corner_refuses_responses_without_a_fall():
    frequency = np.logspace(-3, 3, 241)
    with pytest.raises(bench.BenchError):
        bench.corner_from_response(frequency, -first_order(frequency, 2.0))
    with pytest.raises(bench.BenchError):
        bench.corner_from_response(frequency, first_order(frequency, 5e3))
    garbled = first_order(frequency, 2.0)
    garbled[100] = float("nan")
    with pytest.raises(bench.BenchError):
        bench.corner_from_response(frequency, garbled)
    with pytest.raises(bench.BenchError):
        bench.corner_from_response(frequency[::-1], first_order(frequency, 2.0))
    with pytest.raises(bench.BenchError):
        bench.corner_from_response(frequency[:-1], first_order(frequency, 2.0))


def test_attenuation_of_known_response():
    frequency = np.logspace(-3, 3, 241)
    butterworth = -10 * np.log10(1 + (frequency / 1.0) ** 4)
    assert bench.attenuation_from_response(frequency, butterworth) == pytest.approx(10 * math.log10(1 + 50.0 ** 4), rel=1e-3)
    with pytest.raises(bench.BenchError):
        bench.attenuation_from_response(frequency[:100], butterworth[:100])


def test_corner_error_in_both_orders():
    assert bench.fc_error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert bench.fc_error_pct(1.0, 1.1) == pytest.approx(100 * (1 / 1.1 - 1) * -1)
    assert bench.fc_error_pct(0.5, 1.0) == pytest.approx(50.0)
    for bad in ((0.0, 1.0), (1.0, float("nan")), (-1.0, 1.0)):
        with pytest.raises(bench.BenchError):
            bench.fc_error_pct(*bad)


def test_spice_numbers():
    assert bench.spice_number("30") == 30.0
    assert bench.spice_number("2.5u") == pytest.approx(2.5e-6)
    assert bench.spice_number("1meg") == pytest.approx(1e6)
    assert bench.spice_number("10k") == pytest.approx(1e4)
    assert bench.spice_number("5pF") == pytest.approx(5e-12)
    with pytest.raises(bench.BenchError):
        bench.spice_number("{w}")


def test_read_biquad_case():
    cells, capacitors = bench.read_biquad(CASE)
    assert [len(cells[role]) for role in ("gm1", "gm2", "gm3", "gm4")] == [1, 1, 1, 1]
    assert cells["gm1"][0]["vcasn"] == "vcasn1"
    assert cells["gm4"][0]["ib"] == "ib_gm4"
    x = sorted((cap["w"], cap["m"], cap["top"]) for cap in capacitors["x"])
    assert x == [(20.0, 1, False), (30.0, 2, True)]
    assert [(cap["w"], cap["m"]) for cap in capacitors["y"]] == [(30.0, 3)]


def garbled_case(tmp_path, old, new):
    with open(CASE) as handle:
        text = handle.read()
    assert old in text
    path = tmp_path / "biquad.sp"
    path.write_text(text.replace(old, new))
    return str(path)


@pytest.mark.parametrize("old, new", [
    ("xgm3 x vcm y", "xgm3 vcm x y"),
    ("xgm1 ve vt x vcasn1", "xgm1 ve vt x vcasx"),
    ("xc2_1 y vss", "xc2_1 y x"),
    ("xc2_1 y vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3", ""),
    ("xc1_2 x vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30", "xc1_2 x vss sky130_fd_pr__cap_mim_m3_1 w={cw} l=30"),
    ("xc1_2 x vss", "xc1_2 x ve"),
    (".ends", ""),
    (".subckt biquad ve vt", ".subckt biquad vin vt"),
    ("xinity y vcm init vdd vss tgate", "xleak y vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1"),
])
def test_read_biquad_refuses_garbled_netlists(tmp_path, old, new):
    with pytest.raises(bench.BenchError):
        bench.read_biquad(garbled_case(tmp_path, old, new))


def test_read_biquad_refuses_missing_file(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_biquad(str(tmp_path / "none.sp"))


def write_ac(path, sources, currents):
    # wrdata: frequency, real and imaginary part for every vector
    rows = []
    for frequency in (1e-3, 1e-2, 1e-1, 1.0, 10.0):
        omega = 2 * math.pi * frequency
        row = []
        for source in sources:
            value = currents.get(source, lambda w: 0j)(omega)
            row += [frequency, value.real, value.imag]
        rows.append(" ".join(f"{value:.10e}" for value in row))
    path.write_text("\n".join(rows) + "\n")


def test_cell_parameters_signs(tmp_path):
    # each cell sources gm (v_inp - v_inr) into its held output, with go and capacitances set
    cells, capacitors = bench.read_biquad(CASE)
    gm = {"gm1": 230e-12, "gm2": 210e-12, "gm3": 220e-12, "gm4": 200e-12}
    go, c_out, c_in = 0.7e-12, 0.4e-12, 0.05e-12
    pins = ["vinp", "vinr", "vout"]
    for role in bench.ROLES:
        write_ac(tmp_path / f"{role}_inp_ac.txt", pins,
                 {"vout": lambda w, g=gm[role]: complex(g, 0), "vinp": lambda w: -1j * w * c_in})
        write_ac(tmp_path / f"{role}_inr_ac.txt", pins,
                 {"vout": lambda w, g=gm[role]: complex(-1.01 * g, 0), "vinr": lambda w: -1j * w * c_in})
        write_ac(tmp_path / f"{role}_out_ac.txt", pins, {"vout": lambda w: -(go + 1j * w * c_out)})
    cap_x = [1.8e-12, 0.8e-12]
    currents = {f"vcap_x_{index}": (lambda w, c=value: -1j * w * c) for index, value in enumerate(cap_x)}
    currents["vcap_y_0"] = lambda w: -1j * w * 1.8e-12
    write_ac(tmp_path / "caps_ac.txt", ["vcap_x_0", "vcap_x_1", "vcap_y_0"], currents)

    parameters, capacitance = bench.cell_parameters(str(tmp_path), capacitors)
    assert parameters["gm1"]["gm_inp"] == pytest.approx(230e-12, rel=1e-6)
    assert parameters["gm2"]["gm_inr"] == pytest.approx(210e-12 * 1.01, rel=1e-6)
    assert parameters["gm3"]["go"] == pytest.approx(go, rel=1e-6)
    assert parameters["gm4"]["c_out"] == pytest.approx(c_out, rel=1e-6)
    assert parameters["gm2"]["c_inr"] == pytest.approx(c_in, rel=1e-6)
    # the case holds the 30 um capacitor twice on x and three times on y
    expected_x = sum(cap_x[index] * cap["m"] for index, cap in enumerate(capacitors["x"]))
    assert capacitance["x"] == pytest.approx(expected_x, rel=1e-6)
    assert capacitance["y"] == pytest.approx(3 * 1.8e-12, rel=1e-6)

    biquad = bench.model_biquad(parameters, capacitance)
    assert biquad.gm1 == pytest.approx(230e-12, rel=1e-6)
    assert biquad.gm2 == pytest.approx(212.1e-12, rel=1e-6)
    assert biquad.gm3 == pytest.approx(220e-12, rel=1e-6)
    assert biquad.go_x == pytest.approx(2 * go, rel=1e-6)
    assert biquad.c1 == pytest.approx(expected_x + 2 * c_out + c_in, rel=1e-6)
    assert biquad.c2 == pytest.approx(3 * 1.8e-12 + 2 * c_out + 2 * c_in, rel=1e-6)


def test_cell_deck_drives_one_pin():
    cells, capacitors = bench.read_biquad(CASE)
    environment = {"header": "h", "netlist": "n", "defined": {"rct", "rct_matched"}}
    for drive in bench.PINS:
        deck = bench.cell_deck("gm2", cells["gm2"], drive, environment, "/run")
        for pin in bench.PINS:
            assert f"v{pin} {pin} vcm dc 0 ac {1 if pin == drive else 0}" in deck
        assert "xgm2_0 inp inr out vcasn vcasp ib_gm2 vdd 0 rct" in deck
        assert "xload_ib_gm1 ib_gm1 ib_gm1" in deck and "xload_ib_gm2" not in deck
        assert ("gm1_sweep" in deck) is False
    assert "gm1_sweep" in bench.cell_deck("gm1", cells["gm1"], "inp", environment, "/run")


def test_cell_parameters_refuse_missing_or_garbled_files(tmp_path):
    sources = ["vinp"]
    path = tmp_path / "cells_ac.txt"
    with pytest.raises(bench.BenchError):
        bench.ac_currents(str(path), sources)
    path.write_text("1e-3 nan 0\n10 0 1e-12\n")
    with pytest.raises(bench.BenchError):
        bench.ac_currents(str(path), sources)
    path.write_text("1e-3 1e-12\n10 0\n")
    with pytest.raises(bench.BenchError):
        bench.ac_currents(str(path), sources)
    path.write_text("1e-3 1e-12 0\n1 1e-12 0\n")
    with pytest.raises(bench.BenchError):
        bench.ac_currents(str(path), sources)
    path.write_text("1e-3 1e-12 0\n1e-3 1e-12 0\n10 0 1e-12\n")
    with pytest.raises(bench.BenchError):
        bench.ac_currents(str(path), sources)


def test_model_biquad_refuses_negative_output_conductance():
    values = {"gm_inp": 2e-10, "gm_inr": 2e-10, "go": 1e-12, "c_out": 0.0, "c_inp": 0.0, "c_inr": 0.0}
    parameters = {role: dict(values) for role in bench.ROLES}
    parameters["gm3"]["go"] = -1e-13
    with pytest.raises(bench.BenchError):
        bench.model_biquad(parameters, {"x": 50e-12, "y": 25e-12})


def test_environment_must_name_files(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(bench.BenchError):
        bench.environment_settings()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing.spice"))
    with pytest.raises(bench.BenchError):
        bench.environment_settings()


def fake_ngspice(tmp_path, monkeypatch, output, status=0):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\nprintf '{output}'\nexit {status}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))


@pytest.mark.parametrize("output, status", [
    ("Note: Transient op started\\nNote: Transient op finished successfully\\n", 0),
    ("Error: no such vector i(vout_gm1_inp)\\n", 0),
    ("dc simulation(s) aborted\\n", 0),
    ("", 1),
])
def test_run_spice_fails_on_a_bad_run(tmp_path, monkeypatch, output, status):
    fake_ngspice(tmp_path, monkeypatch, output, status)
    with pytest.raises(bench.BenchError):
        bench.run_spice(str(tmp_path), "deck", "title\n.end\n")


def test_run_spice_passes_a_clean_run(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Note: Simulation executed from .control section\\n")
    assert "executed" in bench.run_spice(str(tmp_path), "deck", "title\n.end\n")


def test_run_spice_passes_a_singular_step_that_gmin_stepping_cleared(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Warning: singular matrix:  check node x.tr\\nNote: Starting dynamic gmin stepping\\n"
                 "Note: Dynamic gmin stepping completed\\n")
    assert "completed" in bench.run_spice(str(tmp_path), "deck", "title\n.end\n")


def test_run_spice_fails_on_a_singular_point_that_aborted(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Warning: singular matrix:  check node x.tr\\ndc simulation(s) aborted\\n")
    with pytest.raises(bench.BenchError):
        bench.run_spice(str(tmp_path), "deck", "title\n.end\n")


def test_run_spice_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(bench.BenchError):
        bench.run_spice(str(tmp_path), "deck", "title\n.end\n")


MATCHED = os.path.join(os.path.dirname(__file__), "cases", "model_biquad_matched.sp")


def write_cell(folder, name, ports):
    (folder / f"{name}.sp").write_text(f".subckt {name} {ports}\nm1 out inp vss vss nch\n.ends\n")


def test_each_role_keeps_its_own_subcircuit(tmp_path):
    cells, capacitors = bench.read_biquad(MATCHED)
    assert [cells[role][0]["cell"] for role in ("gm1", "gm2", "gm3", "gm4")] == \
        ["rct_matched", "rct_matched", "rct", "rct"]
    assert cells["gm2"][0]["vcasn"] == "vcasn1"
    environment = {"header": "h", "netlist": "n", "defined": {"rct", "rct_matched"}}
    assert "xgm1_0 inp inr out vcasn1 vcasp ib_gm1 vdd 0 rct_matched" in \
        bench.cell_deck("gm1", cells["gm1"], "inp", environment, "/run")
    gm3 = bench.cell_deck("gm3", cells["gm3"], "inp", environment, "/run")
    assert "xgm3_0 inp inr out vcasn vcasp ib_gm3 vdd 0 rct\n" in gm3
    assert "xgm3_1 inp inr out vcasn vcasp ib_gm3b vdd 0 rct\n" in gm3
    # the two cells of a role are measured together, so each role holds their sum
    assert [pins["ib"] for pins in cells["gm4"]] == ["ib_gm4", "ib_gm4b"]
    gm4 = bench.cell_deck("gm4", cells["gm4"], "inr", environment, "/run")
    assert "xgm4_0 inp inr out vcasn vcasp ib_gm4 vdd 0 rct\n" in gm4
    assert "xgm4_1 inp inr out vcasn vcasp ib_gm4b vdd 0 rct\n" in gm4
    assert "xload_ib_gm4b" not in gm4 and "xload_ib_gm3 ib_gm3 ib_gm3" in gm4
    assert [(cap["w"], cap["m"]) for cap in capacitors["x"]] == [(30.0, 2)]

    ports = " ".join(bench.RCT_PORTS)
    write_cell(tmp_path, "rct", ports)
    write_cell(tmp_path, "rct_matched", ports)
    bench.check_ports(cells, str(tmp_path))


def test_subcircuit_ports_must_match(tmp_path):
    cells, _ = bench.read_biquad(MATCHED)
    write_cell(tmp_path, "rct", " ".join(bench.RCT_PORTS))
    with pytest.raises(bench.BenchError):
        bench.check_ports(cells, str(tmp_path))
    write_cell(tmp_path, "rct_matched", "inr inp out vcasn vcasp ib vdd vss")
    with pytest.raises(bench.BenchError):
        bench.check_ports(cells, str(tmp_path))
    (tmp_path / "rct_matched.sp").write_text(".subckt rct_matched inp inr out vcasn vcasp ib vdd vss\n")
    with pytest.raises(bench.BenchError):
        bench.check_ports(cells, str(tmp_path))


def test_unknown_subcircuit_wired_off_role_is_refused(tmp_path):
    with open(MATCHED) as handle:
        text = handle.read()
    path = tmp_path / "biquad.sp"
    path.write_text(text.replace("xgm2 vcm y x vcasn1", "xgm2 vcm x y vcasn1"))
    with pytest.raises(bench.BenchError):
        bench.read_biquad(str(path))


def test_run_spice_passes_an_asked_power_up(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Note: Transient op started\\nNote: Transient op finished successfully\\n")
    assert "finished" in bench.run_spice(str(tmp_path), "deck", "title\n.end\n", power_up=True)


def test_transistor_deck_uses_the_benches_start():
    deck = bench.transistor_deck({"header": "h", "netlist": "n", "defined": set()}, "/run")
    assert "benches/monitor_start.inc" in deck
    assert deck.index("monitor_start.inc") < deck.index(".control")
    assert "quit 1" in deck


def test_branch_check_refuses_a_filter_that_does_not_pass_dc():
    frequency = np.logspace(-3, 3, 241)
    bench.check_branch(frequency, first_order(frequency, 1.0, gain_db=-0.2))
    bench.check_branch(frequency, first_order(frequency, 1.0, gain_db=2.5))
    for level in (-40.0, 3.5, float("nan")):
        with pytest.raises(bench.BenchError):
            bench.check_branch(frequency, first_order(frequency, 1.0, gain_db=level))


EXTRACTED = """* biquad, extracted by Magic
.subckt biquad ve vt vcm x y init vcasn vcasn1 vcasp ib_gm1 ib_gm2 ib_gm3 ib_gm4 vdd vss
X0 x vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X1 x vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X2 x vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X3 y vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X4 y vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X5 x xgm1_tp vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=8
C0 x vss 10f
C1 x y 2f
C2 ve vss 5f
C3 vss y 1.5f
.ends
"""


def test_extracted_core_gives_units_and_wiring():
    capacitors, wiring = bench.read_extracted(EXTRACTED)
    assert [(cap["m"], cap["top"]) for cap in capacitors["x"]] == [(3, True)]
    assert [(cap["m"], cap["top"]) for cap in capacitors["y"]] == [(2, True)]
    assert wiring["x"] == pytest.approx(12e-15)
    assert wiring["y"] == pytest.approx(3.5e-15)


def test_schematic_core_is_not_read_as_extracted():
    assert bench.read_extracted(open(CASE).read()) is None


@pytest.mark.parametrize("old, new", [
    ("X3 y vss", "X3 y ve"),
    ("C0 x vss 10f", "C0 x vss"),
    ("C0 x vss 10f", "C0 x vss -10f"),
    ("X3 y vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30\nX4 y vss", "X3 y xgm1_tp sky130_fd_pr__nfet_01v8 l=30 w=30\nX4 y ve"),
])
def test_extracted_core_refuses_bad_capacitors(old, new):
    with pytest.raises(bench.BenchError):
        bench.read_extracted(EXTRACTED.replace(old, new))


def test_block_runs_include_only_the_missing_cells():
    cells, capacitors = bench.read_biquad(CASE)
    missing = bench.cell_deck("gm3", cells["gm3"], "inp", {"header": "h", "netlist": "n", "defined": set()}, "/run")
    assert f".include {bench.ROOT}/cells/rct.sp" in missing
    present = bench.cell_deck("gm3", cells["gm3"], "inp", {"header": "h", "netlist": "n", "defined": {"rct"}}, "/run")
    assert "/cells/rct.sp" not in present


def test_transistor_deck_takes_the_drawn_core_from_the_netlist():
    drawn = bench.transistor_deck({"header": "h", "netlist": "n", "defined": {"biquad"}}, "/run")
    assert "cells/biquad.sp" not in drawn
    assert "cells/residual_monitor.sp" in drawn
    schematic = bench.transistor_deck({"header": "h", "netlist": "n", "defined": set()}, "/run")
    assert "cells/biquad.sp" in schematic
