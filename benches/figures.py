#!/usr/bin/env python3
import os
import sys

import numpy as np


class FigureError(Exception):
    pass


def read_columns(path, names):
    if not os.path.isfile(path):
        raise FigureError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise FigureError(f"unreadable waveform file {path}: {error}")
    # wrdata writes a time column before every vector
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise FigureError(f"{path} has {data.shape[1]} columns, expected {2 * len(names)}")
    if not np.all(np.isfinite(data)):
        raise FigureError(f"{path} holds non-finite values")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise FigureError(f"{path} has time running backwards")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def crossing(time, signal, level, rising=True, after=None):
    above = signal > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    for index in edges:
        if above[index + 1] != rising:
            continue
        t0, t1 = time[index], time[index + 1]
        v0, v1 = signal[index], signal[index + 1]
        t = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if after is None or t > after:
            return t
    edge = "rising" if rising else "falling"
    raise FigureError(f"no {edge} crossing of {level}" + ("" if after is None else f" after {after}"))


def window_mean(time, signal, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise FigureError(f"window {start}..{stop} s lies outside the record {time[0]}..{time[-1]} s")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, signal)
    return np.trapezoid(values, grid) / (stop - start)


def logic_word(levels, threshold):
    word = 0
    for bit, level in enumerate(levels):
        if level > threshold:
            word |= 1 << bit
    return word


def calibration(time, waves, vdd, settle=2.5, average=1.0):
    half = vdd / 2
    release = crossing(time, waves["rst_n"], half, rising=True)
    done = crossing(time, waves["done"], half, rising=True, after=release)
    first_strobe = crossing(time, waves["cmp_clk"], half, rising=True, after=release)
    if time[-1] - done < settle + average:
        raise FigureError(f"record ends {time[-1] - done:.2f} s after done, too soon to settle")
    error = waves["vout"] - waves["ve"]
    before = window_mean(time, error, first_strobe - 0.3, first_strobe - 0.01)
    after = window_mean(time, error, time[-1] - average, time[-1]) if average > 0 else float("nan")
    bits = [waves[f"code{bit}"][-1] for bit in range(7)]
    code = logic_word(bits, half)
    return {
        "cal_time_s": done - release,
        "offset_before_mv": 1e3 * before,
        "offset_after_mv": abs(1e3 * after),
        "final_code": code,
        "code_at_rail": int(code in (0, 127)),
    }


def tracking(time, waves, start, period, periods, done):
    if start < done + 1.0:
        raise FigureError(f"tracking window starts at {start} s, less than 1 s after done at {done:.3f} s")
    stop = start + period * periods
    output = window_mean(time, waves["vout"], start, stop)
    electrode = window_mean(time, waves["ve"], start, stop)
    # spice currents flow into the positive terminal, so a source that delivers reads negative
    supply = -window_mean(time, waves["idd"], start, stop)
    common_mode = -window_mean(time, waves["icm"], start, stop)
    return {
        "error_mv": abs(1e3 * (output - electrode)),
        "residual_mv": 1e3 * (electrode - window_mean(time, waves["vcm"], start, stop)),
        "idd_ua": 1e6 * (supply + max(common_mode, 0.0)),
    }


def last_outside(time, signal, band, skip=None, until=None):
    outside = np.abs(signal - signal[-1]) > band
    if skip is not None:
        outside &= (time < skip[0]) | (time > skip[1])
    if until is not None:
        outside &= time < until
    return time[outside].max() if outside.any() else time[0]


def window_peak(time, signal, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise FigureError(f"window {start}..{stop} s lies outside the record {time[0]}..{time[-1]} s")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return np.max(np.abs(np.interp(grid, time, signal)))


def power_sequence(time, waves, vdd, band=1e-3, arrival=0.55, kick=0.1):
    half = vdd / 2
    release = crossing(time, waves["rst_n"], half, rising=True)
    init_fall = crossing(time, waves["init"], half, rising=False, after=release)
    first_strobe = crossing(time, waves["cmp_clk"], half, rising=True, after=release)
    vcm_arrival = crossing(time, waves["vcm"], arrival, rising=True)
    vcm_settled = last_outside(time, waves["vcm"], band)
    # init's falling edge kicks vcasn by about 1 mV for 25 ms, and each strobe kicks ib_buf through the
    # buffer by about as much, so neither counts as start-up
    bias_settled = max(last_outside(time, waves[node], band, skip=(init_fall, init_fall + kick), until=first_strobe)
                       for node in BIAS_NODES)
    strobe_error = max(window_peak(time, waves[node] - waves[node][-1], first_strobe - 20e-3, first_strobe - 1e-3)
                       for node in BIAS_NODES)
    return {
        "vcm_settled_s": vcm_settled,
        "reset_after_vcm_s": release - vcm_settled,
        "bias_settled_s": bias_settled,
        "reset_after_bias_s": release - bias_settled,
        "bias_after_vcm_s": bias_settled - vcm_arrival,
        "bias_before_strobe_s": first_strobe - bias_settled,
        "bias_error_strobe_mv": 1e3 * strobe_error,
    }


CAL_COLUMNS = ["vout", "ve", "rst_n", "done", "cmp_clk"] + [f"code{bit}" for bit in range(7)]
TRACK_COLUMNS = CAL_COLUMNS + ["vcm", "idd", "icm"]
BIAS_NODES = ["vcasn", "vcasn1", "vcasp", "ib_gm1", "ib_gm2", "ib_gm3", "ib_gm3b", "ib_gm4", "ib_gm4b", "ib_dac", "ib_buf"]
LATE_COLUMNS = CAL_COLUMNS + ["vcm", "init"] + BIAS_NODES


def main(arguments):
    if len(arguments) < 1 or arguments[0] not in ("cal", "cal_vcm_late", "track"):
        raise FigureError("usage: figures.py cal | figures.py cal_vcm_late | figures.py track START PERIOD COUNT")
    if "SIGNOFF_DIR" not in os.environ or "SIGNOFF_VDD" not in os.environ:
        raise FigureError("SIGNOFF_DIR and SIGNOFF_VDD must name the run folder and its supply")
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    if arguments[0] == "cal":
        time, waves = read_columns(os.path.join(folder, "cal.txt"), CAL_COLUMNS)
        figures = calibration(time, waves, vdd)
    elif arguments[0] == "cal_vcm_late":
        time, waves = read_columns(os.path.join(folder, "cal.txt"), LATE_COLUMNS)
        figures = calibration(time, waves, vdd)
        figures.update(power_sequence(time, waves, vdd))
    else:
        time, waves = read_columns(os.path.join(folder, "track.txt"), TRACK_COLUMNS)
        if len(arguments) != 4:
            raise FigureError("usage: figures.py track START PERIOD COUNT")
        start, period, periods = float(arguments[1]), float(arguments[2]), int(arguments[3])
        calibrated = calibration(time, waves, vdd, settle=0.5, average=0.0)
        done = crossing(time, waves["done"], vdd / 2, rising=True)
        figures = {"cal_time_s": calibrated["cal_time_s"], "final_code": calibrated["final_code"]}
        figures.update(tracking(time, waves, start, period, periods, done))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        sys.exit(1)
