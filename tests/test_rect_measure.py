import pytest

import conftest

# pulse edges of 1 us add a third of their length to each 199 us phase
DUTY = 2 * (199e-6 + 1e-6 / 3) / 20e-3


def run_case(tmp_path, parameters, remove=None):
    return conftest.run_case(tmp_path, "rect_quadratic.sp", parameters, remove, ("shift_signed_mv", "shift_mv"))


def expected_shift_mv(gm=200e-12, curvature=100e-12, amplitude=0.2):
    measured_gm = gm + curvature * 0.01
    return 1e3 * curvature * amplitude ** 2 * DUTY / measured_gm


def test_positive_curvature(tmp_path):
    figures = run_case(tmp_path, {})
    assert figures["shift_signed_mv"] == pytest.approx(expected_shift_mv(), rel=0.01)
    assert figures["shift_mv"] == pytest.approx(expected_shift_mv(), rel=0.01)
    assert figures["gm_pav"] == pytest.approx(201.0, rel=0.01)


def test_negative_curvature_changes_sign(tmp_path):
    figures = run_case(tmp_path, {"curvature": "-100p"})
    assert figures["shift_signed_mv"] == pytest.approx(expected_shift_mv(curvature=-100e-12), rel=0.01)
    assert figures["shift_signed_mv"] < 0
    assert figures["shift_mv"] == pytest.approx(abs(figures["shift_signed_mv"]))


def test_half_amplitude_gives_a_quarter(tmp_path):
    figures = run_case(tmp_path, {"amplitude": "0.1"})
    assert figures["shift_signed_mv"] == pytest.approx(expected_shift_mv(amplitude=0.1), rel=0.01)


def test_odd_curvature_does_not_rectify(tmp_path):
    figures = run_case(tmp_path, {"curvature": "0", "cubic": "500p"})
    assert abs(figures["shift_signed_mv"]) < 0.01 * expected_shift_mv()


def test_missing_output_current_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_case(tmp_path, {}, remove="vhold")
