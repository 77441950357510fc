import pytest

import conftest

# each threshold lies between the two ramp levels that bracket it, 0.2 mV apart
LEVEL_MV = 0.2
FIGURES = ("reset_flips", "thr_up_mv", "thr_down_mv", "thr_mv", "thr_magnitude_mv", "thr_up_magnitude_mv",
           "thr_down_magnitude_mv", "thr_split_mv", "thr_split_magnitude_mv", "dp_overshoot_mv",
           "vout_step_rise_mv", "vout_step_fall_mv", "vout_left_mv")


def run_case(tmp_path, parameters, remove=None):
    return conftest.run_case(tmp_path, "comparator_ideal.sp", parameters, remove, FIGURES)


def test_threshold_without_hysteresis(tmp_path):
    figures = run_case(tmp_path, {"threshold": "0.6m"})
    assert figures["thr_up_mv"] == pytest.approx(0.6, abs=LEVEL_MV / 2 + 0.01)
    assert figures["thr_down_mv"] == pytest.approx(0.6, abs=LEVEL_MV / 2 + 0.01)
    assert figures["thr_mv"] == pytest.approx(0.6, abs=0.02)
    assert abs(figures["thr_split_mv"]) <= LEVEL_MV / 2 + 0.01
    assert figures["reset_flips"] == 0


def test_hysteresis_splits_the_thresholds(tmp_path):
    figures = run_case(tmp_path, {"hysteresis": "1.2m"})
    assert figures["thr_up_mv"] == pytest.approx(0.6, abs=LEVEL_MV / 2 + 0.01)
    assert figures["thr_down_mv"] == pytest.approx(-0.6, abs=LEVEL_MV / 2 + 0.01)
    assert figures["thr_split_mv"] == pytest.approx(1.2, abs=LEVEL_MV / 2 + 0.01)
    assert figures["thr_split_magnitude_mv"] == pytest.approx(figures["thr_split_mv"])
    assert figures["thr_magnitude_mv"] < 0.05


def test_negative_threshold_prints_magnitudes(tmp_path):
    figures = run_case(tmp_path, {"threshold": "-0.6m", "hysteresis": "0.4m"})
    assert figures["thr_up_mv"] == pytest.approx(-0.4, abs=LEVEL_MV / 2 + 0.01)
    assert figures["thr_down_mv"] == pytest.approx(-0.8, abs=LEVEL_MV / 2 + 0.01)
    assert figures["thr_up_magnitude_mv"] == pytest.approx(-figures["thr_up_mv"])
    assert figures["thr_down_magnitude_mv"] == pytest.approx(-figures["thr_down_mv"])
    assert figures["thr_magnitude_mv"] == pytest.approx(-figures["thr_mv"])
    assert figures["thr_split_mv"] == pytest.approx(0.4, abs=LEVEL_MV / 2 + 0.01)


def test_drain_overshoot_takes_the_higher_node(tmp_path):
    figures = run_case(tmp_path, {"dp_peak": "0.3", "dn_peak": "0.1"})
    assert figures["dp_overshoot_mv"] == pytest.approx(300, abs=1)
    figures = run_case(tmp_path, {"dp_peak": "0.1", "dn_peak": "0.45"})
    assert figures["dp_overshoot_mv"] == pytest.approx(450, abs=1)


def test_drain_below_the_supply_reads_zero(tmp_path):
    figures = run_case(tmp_path, {"dp_peak": "-0.2", "dn_peak": "-0.35"})
    assert figures["dp_overshoot_mv"] == pytest.approx(0, abs=1)


def test_output_lost_in_reset_is_counted(tmp_path):
    figures = run_case(tmp_path, {"return_to_zero": "1"})
    assert figures["reset_flips"] >= 10


def test_quiet_vout_reads_only_the_ramp(tmp_path):
    figures = run_case(tmp_path, {})
    assert abs(figures["vout_step_rise_mv"]) < 0.2
    assert abs(figures["vout_step_fall_mv"]) < 0.2
    assert figures["vout_left_mv"] < 0.2


def test_strobe_kicks_keep_their_edges_and_signs(tmp_path):
    figures = run_case(tmp_path, {"kick_rise": "-40m", "kick_fall": "120m"})
    assert figures["vout_step_rise_mv"] == pytest.approx(-40, abs=1.5)
    assert figures["vout_step_fall_mv"] == pytest.approx(120, abs=3)
    assert figures["vout_left_mv"] < 0.3


def test_largest_kick_is_taken_in_either_order(tmp_path):
    held_high_larger = run_case(tmp_path, {"kick_fall": "60m", "kick_fall_held": "30m"})
    held_low_larger = run_case(tmp_path, {"kick_fall": "90m", "kick_fall_held": "-30m"})
    assert held_high_larger["vout_step_fall_mv"] == pytest.approx(90, abs=2)
    assert held_low_larger["vout_step_fall_mv"] == pytest.approx(90, abs=2)


def test_slow_return_is_left_after_the_window(tmp_path):
    # 120 mV decaying with 200 us leaves about 120 exp(-2) = 16 mV after 0.4 ms
    figures = run_case(tmp_path, {"kick_fall": "120m", "kick_decay": "200u"})
    assert 12 < figures["vout_left_mv"] < 18


def test_threshold_beyond_the_ramp_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_case(tmp_path, {"threshold": "5m"})


def test_missing_output_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_case(tmp_path, {}, remove="bout")


def test_missing_vout_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_case(tmp_path, {}, remove="bvout")


def test_missing_drain_node_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_case(tmp_path, {}, remove="bdn")
