import pytest

import conftest


def run_case(tmp_path, rout="3t", remove=None):
    return conftest.run_case(tmp_path, "output_resistance.sp", {"rout": rout}, remove, ("zout_tohm", "gain_open"), 120)


def test_three_teraohm(tmp_path):
    figures = run_case(tmp_path)
    assert figures["zout_tohm"] == pytest.approx(3.0, rel=0.01)
    assert figures["gain_open"] == pytest.approx(600, rel=0.01)


def test_half_the_resistance_halves_the_gain(tmp_path):
    figures = run_case(tmp_path, rout="1.5t")
    assert figures["zout_tohm"] == pytest.approx(1.5, rel=0.01)
    assert figures["gain_open"] == pytest.approx(300, rel=0.01)


def test_missing_hold_resistor_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_case(tmp_path, remove="rheld")


def test_missing_gm_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_case(tmp_path, remove="set gm_pav")
