#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench  # noqa: E402
import monitor  # noqa: E402

MIM_UNIT = 1.82e-12
DESIGN_C1 = 24 * MIM_UNIT
DESIGN_C2 = 27 * MIM_UNIT
# gm3 and gm4 are two cells each, every cell at the same gm
DESIGN_GM = 2 * math.pi * math.sqrt(DESIGN_C1 * DESIGN_C2 / 2)
DESIGN_GAINS = [DESIGN_GM, DESIGN_GM, 2 * DESIGN_GM, 2 * DESIGN_GM]

IMBALANCE_STEPS = [(0, 0.0), (10, 0.035), (20, -0.035), (30, 0.07), (40, -0.07), (50, 0.0), (60, None)]

# the largest of the three corners (cal bench offset_before_mv over eight seeds with the core
# extracted, comparator bench thr_mv over sixteen on the schematic), each known to about 25% and 18%
UNTRIMMED_SIGMA = 9.3e-3
COMPARATOR_SIGMA = 0.157e-3

# trim DAC step fed by the circuit's own bias at each corner (benches/dac.sp, schematic, nominal)
TRIM_STEP = {"tt": 0.572e-3, "ss_cold": 0.637e-3, "ff_hot": 0.499e-3}


def measured():
    environment = bench.environment_settings()
    folder = environment["folder"]
    bench.spiceinit(folder)
    parameters, capacitance, _ = bench.measure_cells(environment)
    biquad = bench.model_biquad(parameters, capacitance)
    sweep = bench.read_table(os.path.join(folder, "gm1_sweep.txt"), 2)
    voltage, current = sweep[:, 0], sweep[:, 1]
    return biquad, voltage, current, os.environ.get("SIGNOFF_CORNER", "unnamed")


def design():
    biquad = monitor.Biquad.from_gains(DESIGN_GAINS, [300.0] * 4, DESIGN_C1, DESIGN_C2)
    voltage = np.linspace(-0.25, 0.25, 101)
    return biquad, voltage, biquad.gm1 * voltage, "design values"


def cell_densities(biquad, early_voltage, mirror_ratio, devices):
    # a stack carries I0 = k Gm V_E, and each cell has two stacks
    densities = []
    for gm in (biquad.gm1, biquad.gm2, biquad.gm3, biquad.gm4):
        stack_current = mirror_ratio * gm * early_voltage
        densities.append(math.sqrt(2) * monitor.stack_noise_density(stack_current, early_voltage, devices))
    return densities


def main():
    parser = argparse.ArgumentParser(description="pulse records and calibration residual of the monitor model")
    parser.add_argument("--design", action="store_true", help="design cells at 1 Hz instead of block runs")
    parser.add_argument("--trials", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--offset-sigma", type=float, default=UNTRIMMED_SIGMA)
    parser.add_argument("--systematic", type=float, default=0.0)
    parser.add_argument("--comparator-sigma", type=float, default=COMPARATOR_SIGMA)
    parser.add_argument("--trim-step", type=float, default=None,
                        help="DAC step, V (default: the corner's own step, or unit times 2 MOhm for --design)")
    parser.add_argument("--early-voltage", type=float, default=1.5)
    parser.add_argument("--mirror-ratio", type=float, default=1.0)
    parser.add_argument("--devices", type=int, default=2)
    parser.add_argument("--slew-rate", type=float, default=math.inf, help="follower fall rate of gm1, V/s")
    parser.add_argument("--residual", type=float, default=0.0, help="offset left after calibration, V")
    parser.add_argument("--step", type=float, default=1e-6, help="time step of the pulse record, s")
    arguments = parser.parse_args()

    biquad, voltage, current, source = design() if arguments.design else measured()
    print(f"# parameters from {source}")
    step = arguments.trim_step
    if step is None:
        step = TRIM_STEP.get(source, monitor.TRIM_UNIT * monitor.TRIM_RESISTANCE)
    if not step > 0:
        raise monitor.ModelError(f"trim step {step} V is not positive")
    resistance = step / monitor.TRIM_UNIT

    # filter
    figures = {
        "model_f3db_hz": biquad.corner_frequency(),
        "model_q": biquad.quality_factor(),
        "model_gain_db": biquad.gain_error_db(),
        "model_atten50_db": biquad.attenuation_db(50.0),
    }

    # rectification and follower lag
    figures["model_rect_mv"] = 1e3 * monitor.rectification_shift(voltage, current, gm=biquad.gm1)
    if math.isfinite(arguments.slew_rate):
        figures["model_lag_mv"] = 1e3 * monitor.follower_lag_shift(0.4, arguments.slew_rate)

    # noise
    densities = cell_densities(biquad, arguments.early_voltage, arguments.mirror_ratio, arguments.devices)
    noise_rms = monitor.output_noise(biquad, densities)
    figures["model_noise_band_mvrms"] = 1e3 * monitor.band_noise(biquad, densities)
    figures["model_noise_decision_mvrms"] = 1e3 * noise_rms

    # 60 s pulse record
    electrode = monitor.Electrode()
    train = monitor.PulseTrain(0.2 / monitor.peak_per_ampere(electrode, monitor.PulseTrain(1.0)))
    i_zero = np.interp(0.0, voltage, current)
    curve = lambda v: np.interp(v, voltage, current) - i_zero  # noqa: E731
    record = monitor.pulse_record(biquad, IMBALANCE_STEPS, train, electrode, offset=arguments.residual,
                                  gm1_curve=curve, slew_rate=arguments.slew_rate, dt=arguments.step)
    rows = monitor.tracking_errors(record, IMBALANCE_STEPS, train)
    print(f"# pulses {1e6 * train.amplitude:.2f} uA, ve from {1e3 * record.ve.min():.1f} "
          f"to {1e3 * record.ve.max():.1f} mV")
    print("# start_s imbalance_pct ve_mv vout_mv error_mv")
    for start, imbalance, ve, vout, error in rows:
        print(f"# {start:5.0f} {100 * imbalance:8.2f} {1e3 * ve:8.3f} {1e3 * vout:8.3f} {1e3 * error:8.4f}")
    figures["model_track_error_mv"] = 1e3 * abs(monitor.worst_tracking_error(rows))

    # calibration over seeds
    residual, code = monitor.calibration_residuals(
        biquad, arguments.trials, arguments.offset_sigma, arguments.systematic,
        arguments.comparator_sigma, noise_rms, arguments.seed, resistance=resistance)
    figures["model_cal_trials"] = arguments.trials
    figures["model_trim_step_mv"] = 1e3 * step
    figures["model_cal_sigma_mv"] = 1e3 * float(np.std(residual))
    figures["model_cal_worst_mv"] = 1e3 * float(np.max(np.abs(residual)))
    figures["model_cal_beyond_3mv"] = monitor.fraction_beyond(residual, 3e-3)
    figures["model_cal_beyond_1mv"] = monitor.fraction_beyond(residual, 1e-3)
    figures["model_cal_end_codes"] = int(np.count_nonzero((code == 0) | (code == 127)))

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, monitor.ModelError) as error:
        print(f"model records failed: {error}", file=sys.stderr)
        sys.exit(1)
