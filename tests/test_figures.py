import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import figures  # noqa: E402


def edge(time, at, vdd=1.8, rising=True):
    level = np.clip((time - at) / 1e-6, 0, 1) * vdd
    return level if rising else vdd - level


def cal_record(offset_before=2e-3, offset_after=-0.7e-3, code=74, end=29.0, vdd=1.8):
    time = np.unique(np.concatenate([np.linspace(0, end, 28001), [1.2, 1.2 + 1e-6, 24.5, 24.5 + 1e-6]]))
    ve = 0.9 + 1e-4 * np.sin(2 * np.pi * 3 * time)
    error = np.where(time < 24.5, offset_before, offset_after)
    strobe = np.zeros_like(time)
    for start in np.arange(6.0, 24.0, 3.0):
        strobe = np.maximum(strobe, edge(time, start, vdd) - edge(time, start + 0.5, vdd))
    waves = {
        "vout": ve + error,
        "ve": ve,
        "rst_n": edge(time, 1.2, vdd),
        "done": edge(time, 24.5, vdd),
        "cmp_clk": np.clip(strobe, 0, vdd),
    }
    for bit in range(7):
        waves[f"code{bit}"] = np.full_like(time, vdd if code >> bit & 1 else 0.0)
    return time, waves


def test_crossing_finds_the_right_edge():
    time = np.linspace(0, 10, 1001)
    triangle = np.where(time < 5, time, 10 - time)
    assert figures.crossing(time, triangle, 2.0, rising=True) == pytest.approx(2.0)
    assert figures.crossing(time, triangle, 2.0, rising=False) == pytest.approx(8.0)
    assert figures.crossing(time, triangle, 2.0, rising=False, after=3.0) == pytest.approx(8.0)
    with pytest.raises(figures.FigureError):
        figures.crossing(time, triangle, 2.0, rising=True, after=3.0)
    with pytest.raises(figures.FigureError):
        figures.crossing(time, triangle, 6.0)


def test_window_mean_of_a_known_signal():
    time = np.linspace(0, 2, 20001)
    signal = 3e-3 + 0.2 * np.sin(2 * np.pi * 50 * time)
    assert figures.window_mean(time, signal, 0.5, 1.5) == pytest.approx(3e-3, abs=2e-6)
    with pytest.raises(figures.FigureError):
        figures.window_mean(time, signal, 1.5, 2.5)


def test_calibration_figures():
    time, waves = cal_record()
    result = figures.calibration(time, waves, 1.8)
    assert result["cal_time_s"] == pytest.approx(23.3, abs=1e-3)
    assert result["offset_before_mv"] == pytest.approx(2.0, abs=0.01)
    assert result["offset_after_mv"] == pytest.approx(0.7, abs=0.01)
    assert result["final_code"] == 74
    assert result["code_at_rail"] == 0


def test_calibration_sign_and_rails():
    time, waves = cal_record(offset_before=-4e-3, offset_after=1.4e-3, code=127)
    result = figures.calibration(time, waves, 1.8)
    assert result["offset_before_mv"] == pytest.approx(-4.0, abs=0.01)
    assert result["offset_after_mv"] == pytest.approx(1.4, abs=0.01)
    assert result["code_at_rail"] == 1


def test_code_bit_order():
    time, waves = cal_record(code=0b0000101)
    assert figures.calibration(time, waves, 1.8)["final_code"] == 5


def test_calibration_needs_settling_time():
    time, waves = cal_record(end=27.0)
    with pytest.raises(figures.FigureError):
        figures.calibration(time, waves, 1.8)


def test_calibration_needs_done():
    time, waves = cal_record()
    waves["done"] = np.zeros_like(time)
    with pytest.raises(figures.FigureError):
        figures.calibration(time, waves, 1.8)


def late_record(settles=None, kick_at=4.0, bump=None):
    time = np.unique(np.concatenate([np.linspace(0, 31, 31001), np.linspace(0.3, 1.5, 24001),
                                     np.linspace(3.9, 4.5, 6001), [1.2, 1.2 + 1e-6, 8.5, 8.5 + 1e-6, 26.5, 26.5 + 1e-6]]))
    time, waves = cal_record_on(time)
    waves["vcm"] = np.where(time < 0.3, 0.0, 0.9 * (1 - np.exp(-(time - 0.3) / 0.1)))
    waves["init"] = edge(time, 4.0, rising=False)
    settles = settles or {}
    for node in figures.BIAS_NODES:
        at = settles.get(node, 0.9)
        waves[node] = 0.4 - np.clip(at - time, 0, 0.4)
    waves["vcasn"] = waves["vcasn"] + np.where((time > kick_at) & (time < kick_at + 0.025), 2e-3, 0.0)
    if bump is not None:
        node, start, stop = bump
        waves[node] = waves[node] + np.where((time > start) & (time < stop), 3e-3, 0.0)
    return time, waves


def cal_record_on(time, vdd=1.8):
    ve = 0.9 + 1e-4 * np.sin(2 * np.pi * 3 * time)
    strobe = np.zeros_like(time)
    for start in np.arange(8.5, 26.0, 3.0):
        strobe = np.maximum(strobe, edge(time, start, vdd) - edge(time, start + 0.5, vdd))
    waves = {
        "vout": ve + np.where(time < 26.5, 2e-3, -0.7e-3),
        "ve": ve,
        "rst_n": edge(time, 1.2, vdd),
        "done": edge(time, 26.5, vdd),
        "cmp_clk": np.clip(strobe, 0, vdd),
    }
    for bit in range(7):
        waves[f"code{bit}"] = np.full_like(time, vdd if 74 >> bit & 1 else 0.0)
    return time, waves


def test_power_sequence_known_answer():
    time, waves = late_record(settles={"vcasn1": 1.1})
    result = figures.power_sequence(time, waves, 1.8)
    settled = 0.3 + 0.1 * np.log(900)
    assert result["vcm_settled_s"] == pytest.approx(settled, abs=2e-4)
    assert result["reset_after_vcm_s"] == pytest.approx(1.2 - settled, abs=2e-4)
    assert result["bias_settled_s"] == pytest.approx(1.099, abs=2e-4)
    assert result["reset_after_bias_s"] == pytest.approx(1.2 - 1.099, abs=2e-4)
    assert result["bias_after_vcm_s"] == pytest.approx(1.099 - 0.3 - 0.1 * np.log(0.9 / 0.35), abs=2e-4)
    assert result["bias_before_strobe_s"] == pytest.approx(8.5 - 1.099, abs=2e-4)
    assert result["bias_error_strobe_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("first, last", [(0.95, 1.3), (1.3, 0.95)])
def test_power_sequence_takes_the_latest_node_in_either_order(first, last):
    time, waves = late_record(settles={"vcasn": first, "ib_buf": last})
    assert figures.power_sequence(time, waves, 1.8)["bias_settled_s"] == pytest.approx(1.299, abs=2e-4)


def test_power_sequence_skips_the_init_kick_only():
    time, waves = late_record()
    assert figures.power_sequence(time, waves, 1.8)["bias_settled_s"] == pytest.approx(0.899, abs=2e-4)
    time, waves = late_record(kick_at=4.2)
    assert figures.power_sequence(time, waves, 1.8)["bias_settled_s"] == pytest.approx(4.225, abs=2e-3)


def test_power_sequence_bias_moving_at_the_first_strobe():
    time, waves = late_record(bump=("ib_dac", 8.3, 8.6))
    result = figures.power_sequence(time, waves, 1.8)
    assert result["bias_error_strobe_mv"] == pytest.approx(3.0, abs=1e-3)
    assert result["bias_settled_s"] == pytest.approx(8.5, abs=2e-3)
    assert result["bias_before_strobe_s"] == pytest.approx(0.0, abs=2e-3)
    assert result["reset_after_bias_s"] == pytest.approx(1.2 - 8.5, abs=2e-3)


def test_power_sequence_ignores_kicks_after_the_first_strobe():
    time, waves = late_record(bump=("ib_buf", 12.0, 12.01))
    assert figures.power_sequence(time, waves, 1.8)["bias_settled_s"] == pytest.approx(0.899, abs=2e-4)


def test_power_sequence_bias_settling_after_the_release():
    time, waves = late_record(settles={"ib_gm1": 1.45})
    result = figures.power_sequence(time, waves, 1.8)
    assert result["bias_settled_s"] == pytest.approx(1.449, abs=2e-4)
    assert result["reset_after_bias_s"] == pytest.approx(1.2 - 1.449, abs=2e-4)


def test_power_sequence_refuses_a_missing_vcm_or_init():
    time, waves = late_record()
    waves["vcm"] = np.zeros_like(time)
    with pytest.raises(figures.FigureError):
        figures.power_sequence(time, waves, 1.8)
    time, waves = late_record()
    waves["init"] = np.full_like(time, 1.8)
    with pytest.raises(figures.FigureError):
        figures.power_sequence(time, waves, 1.8)


def test_late_command_line(tmp_path, monkeypatch, capsys):
    time, waves = late_record()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_record(tmp_path / "cal.txt", time, waves, figures.CAL_COLUMNS)
    with pytest.raises(figures.FigureError):
        figures.main(["cal_vcm_late"])
    write_record(tmp_path / "cal.txt", time, waves, figures.LATE_COLUMNS)
    assert figures.main(["cal_vcm_late"]) == 0
    printed = capsys.readouterr().out
    assert "offset_after_mv = 0.7" in printed
    assert "bias_settled_s = 0.899" in printed


def test_tracking_error_over_whole_periods():
    time = np.linspace(0, 4, 400001)
    phase = np.mod(time, 0.02)
    pulses = np.where(phase < 2e-4, 0.2, np.where(phase < 4e-4, -0.14, 0.0))
    ve = 0.91 + pulses
    waves = {"vout": np.full_like(time, 0.9106 - 2.5e-3), "ve": ve,
             "vcm": np.full_like(time, 0.9), "idd": np.full_like(time, -3e-7),
             "icm": np.full_like(time, -1.7e-8)}
    result = figures.tracking(time, waves, 2.0, 0.02, 50, done=0.5)
    assert result["residual_mv"] == pytest.approx(10.0 + 0.6, abs=0.01)
    assert result["error_mv"] == pytest.approx(2.5, abs=0.01)
    assert result["idd_ua"] == pytest.approx(0.317, abs=1e-6)

    # current pushed into vcm by the monitor is already counted at vdd
    waves["icm"] = np.full_like(time, 1.7e-8)
    assert figures.tracking(time, waves, 2.0, 0.02, 50, done=0.5)["idd_ua"] == pytest.approx(0.3, abs=1e-6)

    with pytest.raises(figures.FigureError):
        figures.tracking(time, waves, 2.0, 0.02, 50, done=1.5)


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.read_columns(str(tmp_path / "absent.txt"), ["a"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0\n1 2 1\n")
    with pytest.raises(figures.FigureError):
        figures.read_columns(str(garbled), ["a", "b"])
    text = tmp_path / "text.txt"
    text.write_text("time value\nx y\n")
    with pytest.raises(figures.FigureError):
        figures.read_columns(str(text), ["a"])
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 5\n1 2 1 6\n")
    time, waves = figures.read_columns(str(good), ["a", "b"])
    assert list(waves["b"]) == [5, 6]


def write_record(path, time, waves, names):
    columns = []
    for name in names:
        columns += [time, waves[name]]
    np.savetxt(path, np.column_stack(columns))


def test_command_line(tmp_path, monkeypatch, capsys):
    time, waves = cal_record()
    write_record(tmp_path / "cal.txt", time, waves, figures.CAL_COLUMNS)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(figures.FigureError):
        figures.main(["cal"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert figures.main(["cal"]) == 0
    printed = capsys.readouterr().out
    assert "offset_after_mv = 0.7" in printed
    assert "final_code = 74" in printed
    with pytest.raises(figures.FigureError):
        figures.main(["track"])
    with pytest.raises(figures.FigureError):
        figures.main(["noise"])
