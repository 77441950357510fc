import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import monitor  # noqa: E402

C1 = 50e-12
C2 = 25e-12
# four equal cells for exactly 1 Hz and Q 0.7071 with C1 = 2 C2
G_ONE_HZ = 2 * math.pi * math.sqrt(C1 * C2)


def butterworth(scale=1.0, gain=math.inf):
    gm = [scale * G_ONE_HZ] * 4
    return monitor.Biquad.from_gains(gm, [gain] * 4, C1, C2)


def test_biquad_corner_q_and_attenuation():
    biquad = butterworth()
    assert biquad.natural_frequency() == pytest.approx(1.0, rel=1e-12)
    assert biquad.quality_factor() == pytest.approx(1 / math.sqrt(2), rel=1e-12)
    # 3 dB exactly sits a little below the half-power point
    assert biquad.corner_frequency() == pytest.approx((10 ** 0.3 - 1) ** 0.25, rel=1e-9)
    assert abs(biquad.response(1.0)) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert abs(biquad.response(biquad.corner_frequency())) == pytest.approx(10 ** -0.15, rel=1e-9)
    assert biquad.dc_gain() == pytest.approx(1.0, rel=1e-12)
    assert biquad.attenuation_db(50.0) == pytest.approx(10 * math.log10(1 + 50.0 ** 4), rel=1e-9)


def test_corner_scales_with_gm():
    one = butterworth().corner_frequency()
    assert butterworth(2.0).corner_frequency() == pytest.approx(2.0 * one, rel=1e-9)
    assert butterworth(0.4).corner_frequency() == pytest.approx(0.4 * one, rel=1e-9)


def test_dc_gain_follows_gm1_over_gm2():
    g = G_ONE_HZ
    assert monitor.Biquad(2 * g, g, g, g, C1, C2).dc_gain() == pytest.approx(2.0, rel=1e-12)
    assert monitor.Biquad(g, 2 * g, g, g, C1, C2).dc_gain() == pytest.approx(0.5, rel=1e-12)


def test_finite_cell_gain_costs_dc_gain():
    # go_x = go_y = 2 G/A, so H(0) = 1/(1 + (2/A)(1 + 2/A))
    biquad = butterworth(gain=300.0)
    expected = 1 / (1 + (2 / 300) * (1 + 2 / 300))
    assert biquad.dc_gain() == pytest.approx(expected, rel=1e-12)
    assert biquad.gain_error_db() == pytest.approx(20 * math.log10(expected), rel=1e-9)
    assert biquad.gain_error_db() < 0
    corner = biquad.corner_frequency()
    assert abs(biquad.response(corner)) / biquad.dc_gain() == pytest.approx(10 ** -0.15, rel=1e-9)


@pytest.mark.parametrize("bad", [
    dict(gm1=float("nan")), dict(c1=0.0), dict(c2=-25e-12), dict(gm4=-1e-10), dict(go_x=-1e-12), dict(gm2="garbled"),
])
def test_biquad_refuses_bad_parameters(bad):
    values = dict(gm1=G_ONE_HZ, gm2=G_ONE_HZ, gm3=G_ONE_HZ, gm4=G_ONE_HZ, c1=C1, c2=C2)
    values.update(bad)
    with pytest.raises((monitor.ModelError, ValueError)):
        monitor.Biquad(**values)


def test_step_response_overshoot():
    biquad = butterworth()
    time = np.linspace(0, 5, 50001)
    step = biquad.step_response(time)
    assert step[0] == 0.0
    assert step[-1] == pytest.approx(1.0, abs=1e-6)
    # damping 0.7071 gives exp(-pi) of overshoot
    assert step.max() - 1 == pytest.approx(math.exp(-math.pi), rel=1e-4)


def test_trim_voltage_steps_and_half_unit():
    assert monitor.trim_voltage(65) == pytest.approx(0.5e-3)
    assert monitor.trim_voltage(64, cal=1) == pytest.approx(-0.25e-3)
    assert monitor.trim_voltage(0) == pytest.approx(-32e-3)
    assert monitor.trim_voltage(127) == pytest.approx(31.5e-3)


@pytest.mark.parametrize("offset, threshold, code, residual", [
    (5.2e-3, 0.0, 74, 0.2e-3),
    (-5.2e-3, 0.0, 54, -0.2e-3),
    (5.2e-3, 1e-3, 72, 1.2e-3),
    (5.2e-3, -1e-3, 76, -0.8e-3),
    (40e-3, 0.0, 127, 8.5e-3),
    (-40e-3, 0.0, 0, -8e-3),
])
def test_search_ends_on_expected_code(offset, threshold, code, residual):
    for settling in (None, butterworth().step_response):
        found = monitor.search(np.array([offset]), threshold, settling=settling)
        assert found[0] == code
        assert monitor.trimmed_offset(offset, found)[0] == pytest.approx(residual, abs=1e-12)


def test_search_centres_residual_on_threshold():
    offsets = np.linspace(-30e-3, 30e-3, 2001)
    for threshold in (0.0, 0.6e-3, -0.6e-3):
        code = monitor.search(offsets, threshold)
        residual = monitor.trimmed_offset(offsets, code) - threshold
        assert np.all(np.abs(residual) <= 0.25e-3 + 1e-12)
        assert residual.min() < -0.2e-3 and residual.max() > 0.2e-3


def test_search_sees_slow_settling():
    # a 0.05 Hz filter has not settled 2.5 s after each code change
    slow = butterworth(0.05)
    offsets = np.array([20e-3])
    assert monitor.search(offsets, 0.0, settling=slow.step_response)[0] != monitor.search(offsets, 0.0)[0]


def test_search_refuses_garbled_offset():
    with pytest.raises(monitor.ModelError):
        monitor.search(np.array([float("nan")]))
    with pytest.raises(monitor.ModelError):
        monitor.search(np.array([]))


def quadratic(voltage, transconductance=222e-12, curvature=111e-12, cubic=0.0):
    return 5e-12 + transconductance * voltage + curvature * voltage ** 2 + cubic * voltage ** 3


def test_rectification_of_known_quadratic():
    voltage = np.linspace(-0.25, 0.25, 101)
    # duty x a A^2 / G = 0.02 x 0.5 x 0.04 = 0.4 mV
    assert monitor.rectification_shift(voltage, quadratic(voltage)) == pytest.approx(0.4e-3, rel=1e-6)
    assert monitor.rectification_shift(voltage, quadratic(voltage, curvature=-111e-12)) == pytest.approx(-0.4e-3, rel=1e-6)
    assert monitor.rectification_shift(voltage, quadratic(voltage), amplitude=0.1) == pytest.approx(0.1e-3, rel=1e-6)
    odd = quadratic(voltage, curvature=0.0, cubic=500e-12)
    assert monitor.rectification_shift(voltage, odd, gm=222e-12) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("voltage, current", [
    (np.linspace(-0.15, 0.15, 61), None),
    (np.linspace(0.25, -0.25, 101), None),
    (np.linspace(-0.25, 0.25, 101), "nan"),
    (np.linspace(-0.25, 0.25, 101), "short"),
])
def test_rectification_refuses_bad_sweeps(voltage, current):
    values = quadratic(voltage)
    if current == "nan":
        values[7] = float("nan")
    elif current == "short":
        values = values[:-1]
    with pytest.raises(monitor.ModelError):
        monitor.rectification_shift(voltage, values)


def test_follower_lag_triangle():
    # 0.4 V falling at 1e4 V/s takes 40 us: 8 uV s a period, 0.4 mV at 50 Hz
    assert monitor.follower_lag_shift(0.4, 1e4) == pytest.approx(0.4e-3, rel=1e-12)
    assert monitor.follower_lag_shift(0.4, 2e4) == pytest.approx(0.2e-3, rel=1e-12)


def test_slew_limited_follower_matches_lag_formula():
    dt = 0.1e-6
    time = np.arange(round(20e-3 / dt)) * dt
    ve = np.where(time < 200e-6, 0.2, np.where(time < 400e-6, -0.2, 0.0))
    top = monitor.slew_limited(ve, 1e4 * dt, ve[0])
    assert np.all(top >= ve)
    assert np.mean(top - ve) == pytest.approx(monitor.follower_lag_shift(0.4, 1e4), rel=1e-2)
    assert np.array_equal(monitor.slew_limited(ve, math.inf), ve)


def test_stack_noise_density():
    # sqrt(2 q 2 / 1 pA) x 1 V
    assert monitor.stack_noise_density(1e-12, 1.0, 2) == pytest.approx(8.0054e-4, rel=1e-4)
    assert monitor.stack_noise_density(4e-12, 1.0, 2) == pytest.approx(4.0027e-4, rel=1e-4)
    with pytest.raises(monitor.ModelError):
        monitor.stack_noise_density(0.0, 1.0, 2)


def test_noise_through_the_biquad():
    biquad = butterworth()
    white = 1e-3
    assert monitor.band_noise(biquad, (white, 0, 0, 0)) == pytest.approx(white * math.sqrt(4.95), rel=1e-6)
    # gm2 noise is referred through gm2/gm1, here 1
    assert monitor.band_noise(biquad, (0, white, 0, 0)) == pytest.approx(white * math.sqrt(4.95), rel=1e-6)
    # gm3 noise reaches the input through s C1/gm1
    expected = white * 2 * math.pi * C1 / biquad.gm1 * math.sqrt((5.0 ** 3 - 0.05 ** 3) / 3)
    assert monitor.band_noise(biquad, (0, 0, white, 0)) == pytest.approx(expected, rel=1e-4)
    # a second-order butterworth passes pi/(2 sqrt 2) of its corner
    assert monitor.output_noise(biquad, (white, 0, 0, 0)) == pytest.approx(
        white * math.sqrt(math.pi / (2 * math.sqrt(2))), rel=1e-3)


def test_first_order_run_matches_loop():
    generator = np.random.default_rng(3)
    drive = generator.standard_normal(5003)
    pole = 0.9995 * np.exp(0.01j)
    fast = monitor.first_order_run(pole, drive, 0.3 + 0.1j, block=700)
    state = 0.3 + 0.1j
    slow = [state]
    for value in drive:
        state = pole * state + value
        slow.append(state)
    assert np.allclose(fast, slow, rtol=1e-10, atol=1e-10)


def test_electrode_peak():
    electrode = monitor.Electrode()
    train = monitor.PulseTrain(1.0)
    # Rs plus the double layer charged for one phase through its leakage
    expected = 5e3 + 1e6 * (1 - math.exp(-200e-6 / 0.1))
    assert monitor.peak_per_ampere(electrode, train, steps=4000) == pytest.approx(expected, rel=1e-6)


STEPS = [(0, 0.0), (8, 0.04), (16, -0.04), (24, None)]


def pulse_setup():
    electrode = monitor.Electrode()
    train = monitor.PulseTrain(0.2 / monitor.peak_per_ampere(electrode, monitor.PulseTrain(1.0)))
    return electrode, train


def test_record_tracks_residual_of_imbalance():
    electrode, train = pulse_setup()
    record = monitor.pulse_record(butterworth(), STEPS, train, electrode)
    rows = monitor.tracking_errors(record, STEPS, train)
    for start, imbalance, ve, vout, error in rows:
        # net charge a period times the rate, through Rs + Rf
        expected = (electrode.series_resistance + electrode.leakage_resistance) \
            * train.amplitude * train.phase * imbalance * train.frequency
        assert ve == pytest.approx(expected, abs=2e-6)
        assert abs(error) < 1e-6
    assert rows[1][2] > 5e-3 and rows[2][2] < -5e-3


def test_record_carries_offset_and_gain_error():
    electrode, train = pulse_setup()
    biquad = butterworth(gain=300.0)
    record = monitor.pulse_record(biquad, STEPS, train, electrode, offset=2e-3)
    for start, imbalance, ve, vout, error in monitor.tracking_errors(record, STEPS, train):
        assert error == pytest.approx((biquad.dc_gain() - 1) * ve + biquad.dc_gain() * 2e-3, abs=1e-6)


def test_record_rectifies_a_quadratic_gm1():
    electrode, train = pulse_setup()
    biquad = butterworth()
    curvature = 0.5 * biquad.gm1
    record = monitor.pulse_record(biquad, STEPS, train, electrode,
                                  gm1_curve=lambda v: biquad.gm1 * v + curvature * v ** 2)
    rows = monitor.tracking_errors(record, STEPS, train)
    for (start, imbalance, ve, vout, error), (stop, _) in zip(rows, STEPS[1:]):
        window = (record.time >= stop - 5.0) & (record.time < stop - 1e-12)
        expected = curvature * np.mean(record.ve[window] ** 2) / biquad.gm1
        assert error == pytest.approx(expected, rel=2e-3)
        assert error > 0.15e-3


@pytest.mark.parametrize("steps", [[], [(0, 0.0)], [(1, 0.0), (5, None)], [(0, 0.0), (5, 0.1)],
                                   [(0, 0.0), (5, 0.1), (3, None)]])
def test_record_refuses_garbled_steps(steps):
    electrode, train = pulse_setup()
    with pytest.raises(monitor.ModelError):
        monitor.pulse_record(butterworth(), steps, train, electrode)


def test_worst_tracking_error_in_both_orders():
    rows = [(0, 0.0, 0.0, 0.0, 1e-3), (10, 0.1, 0.0, 0.0, -3e-3)]
    assert monitor.worst_tracking_error(rows) == pytest.approx(-3e-3)
    assert monitor.worst_tracking_error(rows[::-1]) == pytest.approx(-3e-3)
    with pytest.raises(monitor.ModelError):
        monitor.worst_tracking_error([])


def test_calibration_residual_without_comparator_errors():
    residual, code = monitor.calibration_residuals(butterworth(), trials=2000, comparator_sigma=0.0)
    assert np.all(np.abs(residual) <= 0.25e-3 + 1e-12)
    assert monitor.fraction_beyond(residual, 1e-3) == 0.0


def test_calibration_residual_with_comparator_offset():
    residual, code = monitor.calibration_residuals(butterworth(), trials=20000)
    # 0.8 mV sigma and a uniform half step give about 0.83 mV
    assert np.std(residual) == pytest.approx(math.sqrt(0.8e-3 ** 2 + 0.5e-3 ** 2 / 12), rel=0.03)
    assert monitor.fraction_beyond(residual, 1e-3) == pytest.approx(0.23, abs=0.02)


def test_calibration_residual_beyond_trim_range():
    residual, code = monitor.calibration_residuals(butterworth(), trials=500, offset_sigma=1e-3,
                                                   systematic=-40e-3)
    assert np.all(code == 0)
    assert monitor.fraction_beyond(residual, 3e-3) == 1.0


def test_fraction_beyond_in_both_orders():
    assert monitor.fraction_beyond([0.5e-3, -4e-3], 3e-3) == 0.5
    assert monitor.fraction_beyond([-4e-3, 0.5e-3], 3e-3) == 0.5
    with pytest.raises(monitor.ModelError):
        monitor.fraction_beyond([float("nan")], 3e-3)


def test_doubled_gm3_and_gm4_with_the_larger_capacitor_at_y():
    # gm3 and gm4 as two cells each, c1 and c2 at 24 and 27 units, as in the biquad
    c1, c2 = 24 * 1.82e-12, 27 * 1.82e-12
    g = 2 * math.pi * math.sqrt(c1 * c2 / 2)
    biquad = monitor.Biquad(g, g, 2 * g, 2 * g, c1, c2)
    assert biquad.natural_frequency() == pytest.approx(1.0, rel=1e-12)
    assert biquad.quality_factor() == pytest.approx(0.75, rel=1e-12)
    # at dc x - vcm = (gm4/gm3)(y - vcm), so x follows y one to one
    a, b = biquad.state_space()
    x, y = np.linalg.solve(a, -b)
    assert x / y == pytest.approx(1.0, rel=1e-12)
    a, b = monitor.Biquad(g, g, g, 2 * g, c1, c2).state_space()
    x, y = np.linalg.solve(a, -b)
    assert x / y == pytest.approx(2.0, rel=1e-12)
