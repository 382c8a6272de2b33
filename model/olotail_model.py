#!/usr/bin/env python3
"""Olotail channel model"""

import argparse
import functools
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import signal

ELECTRON = 1.602176634e-19
FEMTO = 1e-15

# Detector pulses
PULSE_WIDTH = 1e-9
TAIL_T0 = 1e-9
TAIL_CUT = 1e-6
TAIL_CHARGE_FC = 100.0

# Measurement windows
STEP = 0.05e-9
PULSE_SPAN = 400e-9
RESIDUE_START = 40e-9
RESIDUE_END = 300e-9
INL_TOP_FC = 300.0

# Pile-up
PILEUP_STEP = 0.2e-9
PILEUP_CHUNK = 2**21
PILEUP_TOLERANCE = 0.05
BASELINE_SPACING = 1e-9
SETTLE_TIME_CONSTANTS = 5

# Noise grid refinement between the given frequencies
NOISE_REFINE = 16

DAC_CODES = 32
SHAPER_POLES = 4

POSITIVE = "positive"
FINITE = "finite"
SCHEMA = {
    "corner": "text",
    "detector": {"c_wire": POSITIVE, "c_block": POSITIVE, "r_bias": POSITIVE},
    "preamp": {"r_f": POSITIVE, "c_f": POSITIVE, "a0": POSITIVE, "tau_a": POSITIVE, "tau_z": POSITIVE,
               "tau_p": POSITIVE, "tau_h": POSITIVE, "c_in": POSITIVE},
    "shaper": {"gain": POSITIVE, "tau_z1": POSITIVE, "tau_p1": POSITIVE, "tau_z2": POSITIVE,
               "tau_p2": POSITIVE, "tau_poles": (POSITIVE, SHAPER_POLES)},
    "driver": {"gain": POSITIVE, "tau_poles": (POSITIVE, None)},
    "static": {"charge_fc": (POSITIVE, None), "peak_v": (POSITIVE, None)},
    "noise": {"frequency_hz": (POSITIVE, None), "input_a2_hz": (POSITIVE, None),
              "output_v2_hz": (POSITIVE, None)},
    "threshold": {"dac_a": (POSITIVE, DAC_CODES), "r_coupling": POSITIVE, "g_limiter": POSITIVE,
                  "tau_coupling": (POSITIVE, None), "tau_poles": (POSITIVE, None), "v_offset": FINITE},
}
OPTIONAL = {"about"}


class ParameterError(ValueError):
    pass


# Parameter file

def load(path):
    """Read a parameter file and return its Channel."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"{path}: cannot read the parameter file ({error.strerror})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not valid JSON at line {error.lineno} column {error.colno} "
                             f"({error.msg})") from None
    return Channel(data, source=str(path))


def check_number(value, rule, source, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{source}: {key} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"{source}: {key} must be finite, got {value!r}")
    if rule == POSITIVE and value <= 0:
        raise ParameterError(f"{source}: {key} must be positive, got {value!r}")
    return float(value)


def check_group(data, schema, source, prefix=""):
    if not isinstance(data, dict):
        raise ParameterError(f"{source}: {prefix.rstrip('.') or 'the file'} must be a JSON object")
    unknown = sorted(set(data) - set(schema) - (OPTIONAL if not prefix else set()))
    if unknown:
        raise ParameterError(f"{source}: unknown key {prefix}{unknown[0]}")
    checked = {}
    for name, rule in schema.items():
        key = prefix + name
        if name not in data:
            raise ParameterError(f"{source}: missing key {key}")
        value = data[name]
        if isinstance(rule, dict):
            checked[name] = check_group(value, rule, source, key + ".")
        elif rule == "text":
            if not isinstance(value, str) or not value.strip():
                raise ParameterError(f"{source}: {key} must be a non-empty string, got {value!r}")
            checked[name] = value
        elif isinstance(rule, tuple):
            kind, length = rule
            if not isinstance(value, list):
                raise ParameterError(f"{source}: {key} must be a list, got {value!r}")
            if length is not None and len(value) != length:
                raise ParameterError(f"{source}: {key} must hold {length} values, got {len(value)}")
            checked[name] = np.array([check_number(item, kind, source, f"{key}[{index}]")
                                      for index, item in enumerate(value)])
        else:
            checked[name] = check_number(value, rule, source, key)
    return checked


def check_parameters(data, source):
    params = check_group(data, SCHEMA, source)
    if "about" in data and not isinstance(data["about"], str):
        raise ParameterError(f"{source}: about must be a string")

    # Check the paired tables
    for group, names in (("static", ("charge_fc", "peak_v")),
                         ("noise", ("frequency_hz", "input_a2_hz", "output_v2_hz"))):
        length = len(params[group][names[0]])
        for name in names[1:]:
            if len(params[group][name]) != length:
                raise ParameterError(f"{source}: {group}.{name} must hold as many values as "
                                     f"{group}.{names[0]} ({length}), got {len(params[group][name])}")
        if length < 2:
            raise ParameterError(f"{source}: {group}.{names[0]} must hold at least 2 values")
    charges = params["static"]["charge_fc"]
    if len(np.unique(charges)) != len(charges):
        raise ParameterError(f"{source}: static.charge_fc holds a charge twice")
    if np.any(np.diff(params["noise"]["frequency_hz"]) <= 0):
        raise ParameterError(f"{source}: noise.frequency_hz must rise strictly")
    return params


# Transfer functions

class Chain:
    """A rational transfer function in zero, pole and gain form (s in rad/s)."""

    def __init__(self, zeros, poles, gain):
        self.zeros = np.asarray(zeros, dtype=complex)
        self.poles = np.asarray(poles, dtype=complex)
        self.gain = float(gain)
        self.discrete = {}

    def __mul__(self, other):
        return Chain(np.concatenate([self.zeros, other.zeros]), np.concatenate([self.poles, other.poles]),
                     self.gain * other.gain)

    def at(self, frequency_hz):
        s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
        value = np.full(s.shape, self.gain, dtype=complex)
        for zero in self.zeros:
            value = value * (s - zero)
        for pole in self.poles:
            value = value / (s - pole)
        return value

    def slowest_time_constant(self):
        return float(np.max(1.0 / np.abs(self.poles.real)))

    def sections(self, step):
        # The bilinear map substitutes for s, so the cascade of blocks stays exact in the
        # product, and a zero at s = 0 lands exactly on z = 1 (no DC leak into the baseline).
        if step not in self.discrete:
            zeros, poles, gain = signal.bilinear_zpk(self.zeros, self.poles, self.gain, 1.0 / step)
            self.discrete[step] = signal.zpk2sos(zeros, poles, gain)
        return self.discrete[step]

    def response(self, samples, step):
        return signal.sosfilt(self.sections(step), samples)


def first_order(tau_zero, tau_pole):
    """(1 + s tau_zero) / (1 + s tau_pole), or a plain pole when tau_zero is None."""
    zeros = [] if tau_zero is None else [-1.0 / tau_zero]
    gain = (1.0 if tau_zero is None else tau_zero) / tau_pole
    return Chain(zeros, [-1.0 / tau_pole], gain)


def open_loop_chain(preamp):
    """a0 (1 + s tau_z) / ((1 + s tau_a)(1 + s tau_p)(1 + s tau_h))"""
    return (Chain([], [], preamp["a0"]) * first_order(preamp["tau_z"], preamp["tau_a"])
            * first_order(None, preamp["tau_p"]) * first_order(None, preamp["tau_h"]))


def shaper_chain(shaper):
    """DC gain, the two doublets and the real poles."""
    chain = (Chain([], [], shaper["gain"]) * first_order(shaper["tau_z1"], shaper["tau_p1"])
             * first_order(shaper["tau_z2"], shaper["tau_p2"]))
    for tau in shaper["tau_poles"]:
        chain = chain * first_order(None, tau)
    return chain


def driver_chain(driver):
    chain = Chain([], [], driver["gain"])
    for tau in driver["tau_poles"]:
        chain = chain * first_order(None, tau)
    return chain


def comparator_chain(threshold):
    """Limiter and discriminator: mid-band gain, CR couplings and the poles of both stages."""
    chain = Chain([], [], threshold["g_limiter"])
    for tau in threshold["tau_coupling"]:
        chain = chain * Chain([0.0], [-1.0 / tau], 1.0)
    for tau in threshold["tau_poles"]:
        chain = chain * first_order(None, tau)
    return chain


def preamp_chain(detector, preamp):
    """Wire current (into the wire node) to the detector-side preamplifier output, in ohm.

    The open-loop gain is a0 (1 + s tau_z) / ((1 + s tau_a)(1 + s tau_p)(1 + s tau_h)): the
    dominant pole, the booster's doublet and the cascode's high-frequency pole.
    """
    c_wire, c_block, r_bias = detector["c_wire"], detector["c_block"], detector["r_bias"]
    r_f, c_f, a0, c_in = (preamp[name] for name in ("r_f", "c_f", "a0", "c_in"))
    poly = np.polynomial.polynomial
    gain_zero = [1, preamp["tau_z"]]
    gain_poles = poly.polymul(poly.polymul([1, preamp["tau_a"]], [1, preamp["tau_p"]]), [1, preamp["tau_h"]])

    # Input node, cleared of Rf and of the gain's poles
    input_node = poly.polyadd(poly.polymul([0, (c_block + c_in) * r_f], gain_poles),
                              poly.polymul([1, r_f * c_f], poly.polyadd(gain_poles, a0 * np.asarray(gain_zero))))

    # Wire node, cleared of r_bias
    wire_node = [1, (c_wire + c_block) * r_bias]

    denominator = poly.polysub(poly.polymul(input_node, wire_node),
                               poly.polymul([0, 0, c_block**2 * r_f * r_bias], gain_poles))
    denominator = np.trim_zeros(denominator, "b")
    poles = poly.polyroots(denominator)
    return Chain([0.0, -1.0 / preamp["tau_z"]], poles,
                 -a0 * c_block * r_f * r_bias * preamp["tau_z"] / denominator[-1])


# Detector currents

def rectangle_current(charge, width, step, length):
    """Bin averages of a rectangular current of the given charge, starting at t = 0."""
    edges = np.arange(length + 1) * step
    covered = np.clip(edges, 0.0, width)
    return charge / width * np.diff(covered) / step


def avalanche_current(charge, step, length=None):
    """Bin averages of I0 / (1 + t / t0), cut at 1 us and scaled to the given charge."""
    if length is None:
        length = int(math.ceil(TAIL_CUT / step))
    edges = np.minimum(np.arange(length + 1) * step, TAIL_CUT)
    integral = TAIL_T0 * np.log1p(edges / TAIL_T0)
    return charge * np.diff(integral) / (integral[-1] * step) if integral[-1] > 0 else np.zeros(length)


def sample_times(length, step):
    """Input bins are averages over [n, n + 1) steps, so each sample stands at its bin centre."""
    return (np.arange(length) + 0.5) * step


# Measurements

def find_peak(time, output):
    """Time and height of the largest sample, refined by a parabola through its neighbours."""
    output = np.asarray(output, dtype=float)
    if output.ndim != 1 or len(output) != len(time) or not np.all(np.isfinite(output)):
        raise ValueError("the response must be finite and sampled on its time axis")
    index = int(np.argmax(output))
    if output[index] <= 0:
        raise ValueError("the response has no positive peak")
    if 0 < index < len(output) - 1:
        left, middle, right = output[index - 1:index + 2]
        curvature = left - 2 * middle + right
        if curvature < 0:
            shift = 0.5 * (left - right) / curvature
            step = time[index + 1] - time[index]
            return time[index] + shift * step, middle - 0.25 * (left - right) * shift
    return time[index], output[index]


def tail_excursion(time, output):
    """The sample of largest size 40 to 300 ns after the peak, signed, as a share of the peak."""
    peak_time, peak = find_peak(time, output)
    window = (time >= peak_time + RESIDUE_START) & (time <= peak_time + RESIDUE_END)
    if not np.any(window):
        raise ValueError("the response ends before the residue window")
    late = output[window]
    return float(late[np.argmax(np.abs(late))] / peak)


def integrate_log(frequency, density):
    """Integral of a density over frequency, taken as a power law between grid points."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise ValueError("the grid must rise strictly and the density must be positive")
    ratio = frequency[1:] / frequency[:-1]
    exponent = np.log(density[1:] / density[:-1]) / np.log(ratio) + 1.0
    flat = np.abs(exponent) < 1e-9
    safe = np.where(flat, 1.0, exponent)
    parts = np.where(flat, np.log(ratio), (ratio**safe - 1.0) / safe)
    return float(np.sum(density[:-1] * frequency[:-1] * parts))


def refine_log(frequency, factor):
    """The grid with factor - 1 log-spaced points added inside every interval."""
    logs = np.log(frequency)
    fractions = np.arange(factor) / factor
    inner = logs[:-1, None] + np.diff(logs)[:, None] * fractions[None, :]
    return np.exp(np.append(inner.ravel(), logs[-1]))


def interpolate_log(frequency, density, grid):
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))


def straight_line_deviation(charges, peaks):
    """Deviation of each peak from the least-squares line through all of them (free offset)."""
    slope, offset = np.polyfit(charges, peaks, 1)
    return peaks - (slope * charges + offset)


def worst_step(values):
    """The step between successive values that lies furthest from their mean step, signed."""
    steps = np.diff(np.asarray(values, dtype=float))
    return float(steps[np.argmax(np.abs(steps - steps.mean()))])


def nearest(values, target):
    """Index of the value nearest the target, the lower index on a tie."""
    return int(np.argmin(np.abs(np.asarray(values, dtype=float) - target)))


class Compression:
    """Static transfer: each tabled peak against the straight line through the smallest charge."""

    def __init__(self, charge_fc, peak_v):
        order = np.argsort(charge_fc)
        self.charge_fc = np.asarray(charge_fc, dtype=float)[order]
        peak_v = np.asarray(peak_v, dtype=float)[order]
        self.reference_fc = self.charge_fc[0]
        self.ratios = peak_v / (self.charge_fc * peak_v[0] / self.reference_fc)

    def ratio(self, charge_fc):
        # np.interp holds the end values: 1 below the reference charge, the last ratio above the table
        return np.interp(np.abs(charge_fc), self.charge_fc, self.ratios)


@dataclass
class PileUp:
    """Pile-up of a Poisson train, measured on pulses that arrive after the settling time.

    baseline_shift_v: median output level over the measured span, sampled every ns. Pulses
        occupy about 1% of the time at 300 kHz, so the median is the level between them.
    peak_spread: rms of (measured peak - nominal peak), over the nominal peak. A pulse's
        measured peak is the largest output level from its arrival to twice the nominal peak
        time, taken from 0 V, so the baseline shift is part of it.
    piled_up_share: share of the measured pulses whose peak is more than 5% off nominal.
    """
    pulses: int
    baseline_shift_v: float
    peak_spread: float
    piled_up_share: float
    nominal_peak_v: float


# Channel

class Channel:
    """The readout channel from wire current to the differential driver output."""

    def __init__(self, data, source="parameters"):
        self.source = source
        self.params = check_parameters(data, source)
        self.corner = self.params["corner"]
        shaper, driver = self.params["shaper"], self.params["driver"]
        threshold = self.params["threshold"]

        # Build the chain
        self.preamp = preamp_chain(self.params["detector"], self.params["preamp"])
        self.to_shaper = self.preamp * shaper_chain(shaper)
        self.to_output = self.to_shaper * driver_chain(driver)
        self.to_comparator = self.to_shaper * comparator_chain(threshold)

        self.compression = Compression(self.params["static"]["charge_fc"], self.params["static"]["peak_v"])

    # Single pulses
    def pulse(self, chain, current, step=STEP):
        output = chain.response(current, step)
        return sample_times(len(current), step), output

    @functools.cached_property
    def unit_pulse(self):
        """Output for 1 fC of negative charge in 1 ns."""
        length = int(round(PULSE_SPAN / STEP))
        current = -rectangle_current(FEMTO, PULSE_WIDTH, STEP, length)
        return self.pulse(self.to_output, current)

    @functools.cached_property
    def unit_peak(self):
        return find_peak(*self.unit_pulse)

    def linear_peak_v(self, charge_fc):
        return self.unit_peak[1] * np.asarray(charge_fc, dtype=float)[()]

    def peak_v(self, charge_fc):
        return self.linear_peak_v(charge_fc) * self.compression.ratio(charge_fc)[()]

    def peak_time_s(self):
        """Peak time after the start of a 1 ns charge."""
        return float(self.unit_peak[0])

    def gain_mv_fc(self):
        return float(self.peak_v(100.0) / 100.0 * 1e3)

    def compress(self, output):
        # Memoryless map of the instantaneous level: each level is treated as the peak of a
        # 1 ns charge and scaled by that charge's tabled compression, the same for either sign.
        return output * self.compression.ratio(output / self.unit_peak[1])

    # Ion tail
    def tail_pulse(self, step=STEP):
        length = int(math.ceil((TAIL_CUT + 2 * RESIDUE_END) / step))
        current = -avalanche_current(TAIL_CHARGE_FC * FEMTO, step, length)
        return self.pulse(self.to_output, current, step)

    def residue_pct(self, signed=False):
        """Ion-tail residue of the linear chain, 40 to 300 ns after the peak, in % of the peak.

        The size of the largest excursion, as the tail testbench measures it, or with its sign
        (negative for an undershoot) when signed is true.
        """
        excursion = 100 * tail_excursion(*self.tail_pulse())
        return excursion if signed else abs(excursion)

    # Noise
    def noise_rms_v(self):
        noise = self.params["noise"]
        grid = refine_log(noise["frequency_hz"], NOISE_REFINE)
        input_a2_hz = interpolate_log(noise["frequency_hz"], noise["input_a2_hz"], grid)
        output_v2_hz = interpolate_log(noise["frequency_hz"], noise["output_v2_hz"], grid)
        total = input_a2_hz * np.abs(self.to_output.at(grid))**2 + output_v2_hz
        return math.sqrt(integrate_log(grid, total))

    def enc_e(self):
        return self.noise_rms_v() / (self.unit_peak[1] * ELECTRON / FEMTO)

    # Threshold
    @functools.cached_property
    def comparator_peak_v_fc(self):
        length = int(round(PULSE_SPAN / STEP))
        current = -rectangle_current(FEMTO, PULSE_WIDTH, STEP, length)
        return find_peak(*self.pulse(self.to_comparator, current))[1]

    def thresholds_fc(self):
        threshold = self.params["threshold"]
        volts = threshold["dac_a"] * threshold["r_coupling"] + threshold["v_offset"]
        return volts / self.comparator_peak_v_fc

    def lsb_fc(self):
        return float(np.mean(np.diff(self.thresholds_fc())))

    def worst_step_fc(self):
        return worst_step(self.thresholds_fc())

    def nearest_code(self, target_fc=5.0):
        return nearest(self.thresholds_fc(), target_fc)

    # Linearity
    def linearity(self, step_fc=1.0, top_fc=INL_TOP_FC):
        """Charges, peaks and their deviations from the least-squares line, 0 to top_fc."""
        charges = np.linspace(0.0, top_fc, int(round(top_fc / step_fc)) + 1)
        peaks = self.peak_v(charges)
        return charges, peaks, straight_line_deviation(charges, peaks)

    def inl_pct(self, step_fc=1.0):
        """Largest deviation from the least-squares line over 0 to 300 fC, in % of the 300 fC peak."""
        _, peaks, deviation = self.linearity(step_fc)
        return float(100 * np.max(np.abs(deviation)) / peaks[-1])

    # Pile-up
    def pileup(self, rate_hz=300e3, duration_s=10e-3, seed=1, charge_fc=TAIL_CHARGE_FC, settle_s=None,
               step_s=PILEUP_STEP):
        """Poisson train of ion-tail pulses through the linear chain, then the static transfer.

        Pulses are measured from settle_s on (five times the chain's slowest time constant when
        None), so that the blocking capacitor's slow baseline has settled. See PileUp.
        """
        if rate_hz < 0 or duration_s <= 0 or charge_fc <= 0:
            raise ValueError("the rate must not be negative, the duration and charge must be positive")
        if settle_s is None:
            settle_s = SETTLE_TIME_CONSTANTS * self.to_output.slowest_time_constant()
        if settle_s >= duration_s:
            raise ValueError(f"a train of {duration_s * 1e3:g} ms does not outlast the settling time "
                             f"of {settle_s * 1e3:g} ms")

        # Draw the arrivals
        rng = np.random.default_rng(seed)
        arrivals = np.zeros(0)
        if rate_hz > 0:
            while not len(arrivals) or arrivals[-1] < duration_s:
                gaps = rng.exponential(1.0 / rate_hz, int(rate_hz * duration_s) + 16)
                start = arrivals[-1] if len(arrivals) else 0.0
                arrivals = np.concatenate([arrivals, start + np.cumsum(gaps)])
            arrivals = arrivals[arrivals < duration_s]
        starts = np.round(arrivals / step_s).astype(np.int64)

        # Find the nominal pulse
        shape = -avalanche_current(charge_fc * FEMTO, step_s)
        sections = self.to_output.sections(step_s)
        alone = self.compress(signal.sosfilt(sections, np.concatenate([shape, np.zeros(len(shape))])))
        peak_index = int(np.argmax(alone))
        window = 2 * peak_index + 1
        nominal = alone[peak_index]

        # Run the train in chunks
        total = int(math.ceil(duration_s / step_s))
        first = int(math.ceil(settle_s / step_s))
        spacing = max(1, int(round(BASELINE_SPACING / step_s)))
        state = np.zeros((sections.shape[0], 2))
        carry = np.zeros(0)
        levels, peaks = [], []
        next_pulse = 0
        for chunk_start in range(0, total, PILEUP_CHUNK):
            chunk_end = min(chunk_start + PILEUP_CHUNK, total)
            current = np.zeros(chunk_end - chunk_start)
            low = np.searchsorted(starts, chunk_start - len(shape) + 1)
            high = np.searchsorted(starts, chunk_end)
            for start in starts[low:high]:
                begin, end = max(start, chunk_start), min(start + len(shape), chunk_end)
                current[begin - chunk_start:end - chunk_start] += shape[begin - start:end - start]
            output, state = signal.sosfilt(sections, current, zi=state)
            output = self.compress(output)

            # Sample the baseline
            offset = (-chunk_start) % spacing
            kept = np.arange(chunk_start + offset, chunk_end, spacing)
            levels.append(output[offset::spacing][kept >= first])

            # Measure the pulses whose window is complete
            buffer = np.concatenate([carry, output])
            buffer_start = chunk_end - len(buffer)
            while next_pulse < len(starts) and starts[next_pulse] + window <= chunk_end:
                start = starts[next_pulse]
                if start >= first:
                    peaks.append(buffer[start - buffer_start:start - buffer_start + window].max())
                next_pulse += 1
            carry = buffer[-window:]

        levels = np.concatenate(levels)
        peaks = np.array(peaks)
        errors = peaks / nominal - 1.0
        return PileUp(pulses=len(peaks),
                      baseline_shift_v=float(np.median(levels)) if len(levels) else 0.0,
                      peak_spread=float(np.sqrt(np.mean(errors**2))) if len(peaks) else math.nan,
                      piled_up_share=float(np.mean(np.abs(errors) > PILEUP_TOLERANCE)) if len(peaks) else math.nan,
                      nominal_peak_v=float(nominal))

    def figures(self, pileup_duration_s=10e-3):
        thresholds = self.thresholds_fc()
        code = self.nearest_code(5.0)
        pileup = self.pileup(duration_s=pileup_duration_s)
        return {
            "corner": self.corner,
            "peak_100fc_v": self.peak_v(100.0),
            "gain_mv_fc": self.gain_mv_fc(),
            "peak_time_ns": self.peak_time_s() * 1e9,
            "residue_pct": self.residue_pct(),
            "residue_signed_pct": self.residue_pct(signed=True),
            "noise_rms_mv": self.noise_rms_v() * 1e3,
            "enc_e": self.enc_e(),
            "lsb_fc": self.lsb_fc(),
            "worst_step_fc": self.worst_step_fc(),
            "code_5fc": code,
            "threshold_5fc": thresholds[code],
            "inl_pct": self.inl_pct(),
            "pileup_pulses": pileup.pulses,
            "pileup_baseline_mv": pileup.baseline_shift_v * 1e3,
            "pileup_spread_pct": pileup.peak_spread * 100,
            "pileup_share_pct": pileup.piled_up_share * 100,
        }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="parameter file (JSON)")
    parser.add_argument("--pileup-ms", type=float, default=10.0, help="length of the pile-up train")
    arguments = parser.parse_args()

    try:
        channel = load(arguments.params)
        print(f"olotail_model: {arguments.params}, corner {channel.corner}, pile-up over {arguments.pileup_ms:g} ms",
              file=sys.stderr, flush=True)
        figures = channel.figures(arguments.pileup_ms * 1e-3)
    except ValueError as error:
        print(f"olotail_model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        text = f"{value:.6g}" if isinstance(value, float) else str(value)
        print(f"{name} = {text}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
