import math
from dataclasses import dataclass

import numpy as np

ELECTRON_CHARGE = 1.602176634e-19

TRIM_UNIT = 0.25e-9
TRIM_RESISTANCE = 2e6
MID_CODE = 64
CODE_BITS = 7

CLOCK_PERIOD = 1.0
WAIT_CYCLES = 3
DECISION_DELAY = 2.5

CORNER_RATIO = 10 ** 0.3


class ModelError(ValueError):
    pass


def require_finite(name, value):
    array = np.asarray(value, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ModelError(f"{name} must be finite, got {value!r}")
    return array


@dataclass
class Biquad:
    gm1: float
    gm2: float
    gm3: float
    gm4: float
    c1: float
    c2: float
    go_x: float = 0.0
    go_y: float = 0.0

    def __post_init__(self):
        for name in ("gm1", "gm2", "gm3", "gm4", "c1", "c2"):
            value = float(require_finite(name, getattr(self, name)))
            if value <= 0:
                raise ModelError(f"{name} must be positive, got {value}")
            setattr(self, name, value)
        for name in ("go_x", "go_y"):
            value = float(require_finite(name, getattr(self, name)))
            if value < 0:
                raise ModelError(f"{name} must not be negative, got {value}")
            setattr(self, name, value)

    @classmethod
    def from_gains(cls, gm, gain, c1, c2):
        # output conductance of each cell is gm/A, two cells on each node
        go = [g / a for g, a in zip(gm, gain)]
        return cls(gm[0], gm[1], gm[2], gm[3], c1, c2, go[0] + go[1], go[2] + go[3])

    def denominator(self, s):
        return (s * self.c1 + self.go_x) * (s * self.c2 + self.gm4 + self.go_y) + self.gm2 * self.gm3

    def response(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return self.gm1 * self.gm3 / self.denominator(s)

    def dc_gain(self):
        return self.gm1 * self.gm3 / self.denominator(0.0).real

    def gain_error_db(self):
        return 20 * math.log10(self.dc_gain())

    def natural_frequency(self):
        return math.sqrt(self.gm2 * self.gm3 / (self.c1 * self.c2)) / (2 * math.pi)

    def quality_factor(self):
        return math.sqrt(self.c2 / self.c1) * math.sqrt(self.gm2 * self.gm3) / self.gm4

    def corner_frequency(self):
        # 3 dB exactly, as the transistor benches measure it, so |D(jw)|^2 = 10^0.3 D(0)^2,
        # a quadratic in w^2
        d0 = self.denominator(0.0).real
        g_y = self.gm4 + self.go_y
        a = (self.c1 * self.c2) ** 2
        b = (self.c1 * g_y + self.c2 * self.go_x) ** 2 - 2 * d0 * self.c1 * self.c2
        c = (1 - CORNER_RATIO) * d0 * d0
        w2 = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
        return math.sqrt(w2) / (2 * math.pi)

    def attenuation_db(self, frequency=50.0):
        return 20 * math.log10(self.dc_gain() / abs(self.response(frequency)))

    def state_space(self):
        a = np.array([[-self.go_x / self.c1, -self.gm2 / self.c1],
                      [self.gm3 / self.c2, -(self.gm4 + self.go_y) / self.c2]])
        b = np.array([1.0 / self.c1, 0.0])
        return a, b

    def modes(self):
        a, b = self.state_space()
        poles, vectors = np.linalg.eig(a.astype(complex))
        if abs(poles[0] - poles[1]) < 1e-9 * abs(poles[0]):
            raise ModelError("repeated poles: the modal form needs Q away from 0.5")
        drive = np.linalg.solve(vectors, b.astype(complex))
        return poles, vectors, drive

    def step_response(self, time):
        # y for a unit current step into x, normalised to its final value
        time = np.asarray(time, dtype=float)
        poles, vectors, drive = self.modes()
        growth = (np.exp(np.multiply.outer(time, poles)) - 1) / poles
        y = (growth * drive * vectors[1]).sum(axis=-1).real
        final = (-drive / poles * vectors[1]).sum().real
        return np.where(time > 0, y / final, 0.0)


def trim_voltage(code, cal=0, unit=TRIM_UNIT, resistance=TRIM_RESISTANCE):
    # vt - vcm; the half-unit sink only acts while cal is high
    code = np.asarray(code)
    return ((code - MID_CODE) * unit - 0.5 * unit * np.asarray(cal)) * resistance


def trimmed_offset(untrimmed, code, unit=TRIM_UNIT, resistance=TRIM_RESISTANCE):
    # vt feeds Gm1's reference input, so a higher code lowers vout
    return np.asarray(untrimmed) - trim_voltage(code, 0, unit, resistance)


def decision_times():
    start = WAIT_CYCLES * CLOCK_PERIOD
    changes = start + WAIT_CYCLES * CLOCK_PERIOD * np.arange(CODE_BITS)
    return changes, changes + DECISION_DELAY


def search(untrimmed, threshold=0.0, noise=None, gain=1.0, settling=None,
           unit=TRIM_UNIT, resistance=TRIM_RESISTANCE):
    """Successive approximation as the controller runs it, over arrays of trials.

    untrimmed is the input-referred offset at mid-code with cal low, threshold the
    comparator's input offset, noise an array (trials, bits) added at each decision.
    settling maps time since a code change to the normalised step response.
    """
    untrimmed = require_finite("untrimmed offset", untrimmed)
    threshold = np.broadcast_to(require_finite("threshold", threshold), untrimmed.shape)
    changes, decisions = decision_times()
    code = np.zeros(untrimmed.shape, dtype=int)
    history = [(0.0, np.full(untrimmed.shape, MID_CODE))]

    for index, bit in enumerate(range(CODE_BITS - 1, -1, -1)):
        trial = code | (1 << bit)
        history.append((changes[index], trial))
        target = untrimmed - trim_voltage(trial, 1, unit, resistance)
        if settling is None:
            level = target
        else:
            # superpose every code change since init released the filter at vcm
            level = np.zeros(untrimmed.shape)
            previous = np.zeros(untrimmed.shape)
            for start, applied in history:
                value = untrimmed - trim_voltage(applied, 1, unit, resistance)
                level = level + (value - previous) * settling(decisions[index] - start)
                previous = value
        vout = gain * level
        if noise is not None:
            vout = vout + noise[..., index]
        keep = vout > threshold
        code = np.where(keep, trial, code)

    return code


def rectification_shift(voltage, current, amplitude=0.2, duty=0.02, gm=None):
    """Mean input-referred shift of a transconductor under symmetric pulses of +/-amplitude.

    duty counts both phases, each sign is applied for duty/2 of the period.
    """
    voltage = require_finite("voltage", voltage)
    current = require_finite("current", current)
    if voltage.ndim != 1 or voltage.shape != current.shape or voltage.size < 5:
        raise ModelError("voltage and current must be equal one-dimensional sweeps of 5 points or more")
    if np.any(np.diff(voltage) <= 0):
        raise ModelError("voltage sweep must rise monotonically")
    if voltage[0] > -amplitude or voltage[-1] < amplitude:
        raise ModelError(f"sweep {voltage[0]}..{voltage[-1]} V does not cover +/-{amplitude} V")
    i_plus, i_zero, i_minus = np.interp([amplitude, 0.0, -amplitude], voltage, current)
    if gm is None:
        gm = slope_at_zero(voltage, current)
    if gm <= 0:
        raise ModelError(f"transconductance must be positive, got {gm}")
    return duty * (i_plus + i_minus - 2 * i_zero) / (2 * gm)


def slope_at_zero(voltage, current, span=0.02):
    near = np.abs(voltage) <= span
    if np.count_nonzero(near) < 3:
        raise ModelError(f"fewer than three sweep points within +/-{span} V")
    return np.polyfit(voltage[near], current[near], 2)[1]


def follower_lag_shift(step, slew_rate, phase=200e-6, frequency=50.0):
    """Extra mean input of a follower that pulls up at once and falls at slew_rate.

    Each fall of step volts leaves a triangle of lag behind the input, once a period.
    """
    if step <= 0 or slew_rate <= 0:
        raise ModelError("step and slew rate must be positive")
    fall = step / slew_rate
    if fall <= phase:
        area = step * fall / 2
    else:
        area = phase * (step - slew_rate * phase / 2)
    return frequency * area


def stack_noise_density(stack_current, early_voltage, devices):
    if stack_current <= 0 or early_voltage <= 0 or devices <= 0:
        raise ModelError("stack current, early voltage and device count must be positive")
    return math.sqrt(2 * ELECTRON_CHARGE * devices / stack_current) * early_voltage


def input_noise_psd(biquad, frequency, densities):
    """Input-referred noise density squared of the filter from each cell's own input noise."""
    e1, e2, e3, e4 = (float(value) for value in densities)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    at_x = e1 ** 2 + (biquad.gm2 / biquad.gm1 * e2) ** 2
    # currents injected at y reach the input through (s C1 + go_x)/(gm1 gm3)
    through_y = np.abs((s * biquad.c1 + biquad.go_x) / (biquad.gm1 * biquad.gm3)) ** 2
    at_y = through_y * ((biquad.gm3 * e3) ** 2 + (biquad.gm4 * e4) ** 2)
    return at_x + at_y


def band_noise(biquad, densities, low=0.05, high=5.0, points=4001):
    frequency = np.geomspace(low, high, points)
    return math.sqrt(np.trapezoid(input_noise_psd(biquad, frequency, densities), frequency))


def output_noise(biquad, densities, points=20001):
    """Noise at vout, in input-referred volts rms, that a sampling decision sees."""
    top = 1000 * biquad.corner_frequency()
    frequency = np.concatenate(([0.0], np.geomspace(1e-6, top, points)))
    gain = np.abs(biquad.response(frequency) / biquad.dc_gain()) ** 2
    return math.sqrt(np.trapezoid(input_noise_psd(biquad, frequency, densities) * gain, frequency))


@dataclass
class Electrode:
    series_resistance: float = 5e3
    layer_capacitance: float = 100e-9
    leakage_resistance: float = 1e6


@dataclass
class PulseTrain:
    amplitude: float
    phase: float = 200e-6
    frequency: float = 50.0

    @property
    def period(self):
        return 1.0 / self.frequency


def charge_within_period(train, offset, imbalance):
    # the second phase is cut short by imbalance, a fraction of the phase
    second = train.phase * (1 - imbalance)
    return train.amplitude * (np.minimum(offset, train.phase)
                              - np.clip(offset - train.phase, 0, second))


def peak_per_ampere(electrode, train, steps=4000):
    """Largest |ve - vcm| over one balanced period, per ampere of pulse, from rest."""
    dt = 2 * train.phase / steps
    time = np.arange(steps + 1) * dt
    unit = PulseTrain(1.0, train.phase, train.frequency)
    current = np.diff(charge_within_period(unit, time, 0.0)) / dt
    decay = math.exp(-dt / (electrode.leakage_resistance * electrode.layer_capacitance))
    layer = 0.0
    peak = 0.0
    for value in current:
        layer = decay * layer + (1 - decay) * electrode.leakage_resistance * value
        peak = max(peak, abs(value * electrode.series_resistance + layer))
    return peak


def first_order_run(pole, drive, start, block=2000):
    """s[n+1] = pole s[n] + drive[n] for n in range(len(drive)), returning s[0..N]."""
    drive = np.asarray(drive)
    out = np.empty(drive.size + 1, dtype=np.result_type(drive, pole, start))
    out[0] = start
    powers = pole ** np.arange(1, block + 1)
    for first in range(0, drive.size, block):
        chunk = drive[first:first + block]
        size = chunk.size
        scaled = np.cumsum(chunk / powers[:size])
        out[first + 1:first + 1 + size] = powers[:size] * (out[first] + scaled)
    return out


def slew_limited(signal, fall_step, last=-math.inf):
    """top[n] = max(signal[n], top[n-1] - fall_step): a follower that rises at once."""
    signal = np.asarray(signal, dtype=float)
    if not math.isfinite(fall_step):
        return signal.copy()
    ramp = fall_step * np.arange(1, signal.size + 1)
    # the final maximum removes rounding of the ramp
    return np.maximum(np.maximum.accumulate(np.maximum(signal + ramp, last)) - ramp, signal)


@dataclass
class Record:
    time: np.ndarray
    ve: np.ndarray
    vout: np.ndarray
    imbalance: np.ndarray


def pulse_record(biquad, steps, train, electrode=Electrode(), offset=0.0, gm1_curve=None,
                 slew_rate=math.inf, dt=5e-6, block_seconds=1.0):
    """ve - vcm and vout - vcm under a pulse train whose imbalance steps at whole periods.

    steps is a list of (start time, imbalance). gm1_curve maps Gm1's differential input
    to its output current (linear in gm1 when None). offset is the input-referred residual.
    """
    if len(steps) < 2 or steps[0][0] != 0 or steps[-1][1] is not None:
        raise ModelError("steps must run from (0, imbalance) to (end time, None)")
    if any(stop <= start for (start, _), (stop, _) in zip(steps[:-1], steps[1:])):
        raise ModelError("step times must rise")
    duration = steps[-1][0]
    period = train.period
    per_period = round(period / dt)
    if abs(per_period * dt - period) > 1e-9 * period:
        raise ModelError("dt must divide the pulse period")
    periods = round(duration / period)
    imbalance = np.empty(periods)
    for (start, value), (stop, _) in zip(steps[:-1], steps[1:]):
        imbalance[round(start / period):round(stop / period)] = value
    if gm1_curve is None:
        gm1_curve = lambda v: biquad.gm1 * v  # noqa: E731

    poles, vectors, drive = biquad.modes()
    decay = math.exp(-dt / (electrode.leakage_resistance * electrode.layer_capacitance))
    mode_poles = np.exp(poles * dt)
    mode_gain = (mode_poles - 1) / poles * drive
    i_zero = gm1_curve(np.zeros(1))[0]

    layer = 0.0
    modes = np.zeros(2, dtype=complex)
    top_last = 0.0
    total = 0.0
    block_periods = max(1, round(block_seconds / period))
    time_parts, ve_parts, vout_parts = [], [], []

    for first in range(0, periods, block_periods):
        count = min(block_periods, periods - first)
        offset_in = np.arange(count * per_period + 1) * dt
        index = np.minimum((offset_in // period).astype(int), count - 1)
        within = offset_in - index * period
        net = train.amplitude * train.phase * imbalance[first:first + count]
        charge = np.concatenate(([0.0], np.cumsum(net)))[index] \
            + charge_within_period(train, within, imbalance[first + index])
        current = np.diff(charge) / dt

        layer_run = first_order_run(decay, (1 - decay) * electrode.leakage_resistance * current, layer)
        ve = current * electrode.series_resistance + 0.5 * (layer_run[:-1] + layer_run[1:])
        layer = layer_run[-1]

        top = slew_limited(ve, slew_rate * dt, top_last)
        top_last = top[-1]
        injected = gm1_curve(top) - i_zero

        states = [first_order_run(mode_poles[k], mode_gain[k] * injected, modes[k]) for k in range(2)]
        modes = np.array([states[0][-1], states[1][-1]])
        y = (vectors[1, 0] * states[0][:-1] + vectors[1, 1] * states[1][:-1]).real

        time_parts.append(total + offset_in[:-1])
        ve_parts.append(ve)
        vout_parts.append(y + biquad.dc_gain() * offset)
        total += count * period

    return Record(np.concatenate(time_parts), np.concatenate(ve_parts),
                  np.concatenate(vout_parts), np.repeat(imbalance, per_period))


def tracking_errors(record, steps, train, settle=5.0):
    """mean(vout) - mean(ve) over the whole periods in the last settle seconds of each step."""
    period = train.period
    rows = []
    for (start, value), (stop, _) in zip(steps[:-1], steps[1:]):
        if stop - start <= settle:
            raise ModelError(f"step at {start} s is not longer than the {settle} s settling window")
        first = round((stop - settle) / period) * period
        window = (record.time >= first - 1e-12) & (record.time < stop - 1e-12)
        count = np.count_nonzero(window)
        if count == 0 or count % round(period / (record.time[1] - record.time[0])) != 0:
            raise ModelError(f"window {first}..{stop} s holds no whole periods")
        ve = record.ve[window].mean()
        vout = record.vout[window].mean()
        rows.append((start, value, ve, vout, vout - ve))
    return rows


def worst_tracking_error(rows):
    if not rows:
        raise ModelError("no tracking errors to judge")
    return max((row[-1] for row in rows), key=abs)


def calibration_residuals(biquad, trials=10000, offset_sigma=6e-3, systematic=0.0,
                          comparator_sigma=0.8e-3, noise_rms=0.0, seed=1,
                          unit=TRIM_UNIT, resistance=TRIM_RESISTANCE):
    """Input-referred offset after calibration for seeded draws of offset, threshold and noise."""
    generator = np.random.default_rng(seed)
    untrimmed = systematic + offset_sigma * generator.standard_normal(trials)
    threshold = comparator_sigma * generator.standard_normal(trials)
    noise = noise_rms * generator.standard_normal((trials, CODE_BITS))
    gain = biquad.dc_gain()
    code = search(untrimmed, threshold / gain, noise / gain, 1.0, biquad.step_response, unit, resistance)
    return trimmed_offset(untrimmed, code, unit, resistance), code


def fraction_beyond(values, limit):
    values = require_finite("values", values)
    return float(np.mean(np.abs(values) > limit))
