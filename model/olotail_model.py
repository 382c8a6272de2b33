#!/usr/bin/env python3
"""Olotail channel model"""

import argparse
import copy
import functools
import json
import math
import sys
from dataclasses import dataclass, field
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
SECOND_WIRE = 40e-12

# Pile-up
PILEUP_STEP = 0.2e-9
PILEUP_CHUNK = 2**21
PILEUP_TOLERANCE = 0.05
PILEUP_PERCENTILES = (1, 5, 50, 95, 99)
PILEUP_SHAPE = 1.5
PILEUP_MEASURED_FC = 10.0
# The spectrum's mean pulse peaks as high as this charge in 1 ns, so its upper tail reaches the compression
PILEUP_EQUIVALENT_FC = 100.0
BASELINE_SPACING = 1e-9
SETTLE_TIME_CONSTANTS = 5

# Noise grid refinement between the given frequencies
NOISE_REFINE = 16
NOISE_SHARES = ("series", "parallel", "shaper", "driver")

DAC_CODES = 32

POSITIVE = "positive"
FINITE = "finite"
SIGN = "sign"
MAP = {"at": "place", "level_v": (FINITE, None), "output_v": (FINITE, None)}
SECTION = {"name": "text", "gain": FINITE, "zeros": (POSITIVE, None), "poles": (POSITIVE, None)}
SCHEMA = {
    "corner": "text",
    "mode": "text",
    "detector": {"c_wire": POSITIVE, "c_block": POSITIVE, "r_bias": POSITIVE, "charge_sign": SIGN},
    "preamp": {"r_f": POSITIVE, "c_f": POSITIVE, "a0": POSITIVE, "tau_a": POSITIVE, "tau_z": POSITIVE,
               "tau_p": POSITIVE, "tau_h": POSITIVE, "c_in": POSITIVE, "c_dummy": POSITIVE},
    "swing": {"level_v": (FINITE, None), "output_v": (FINITE, None)},
    "shaper": "sections",
    "driver": "section",
    "noise": {"frequency_hz": (POSITIVE, None), "series_v2_hz": (POSITIVE, None),
              "common_v2_hz": (POSITIVE, None), "parallel_a2_hz": (POSITIVE, None), "shaper_v2_hz": (POSITIVE, None),
              "driver_v2_hz": (POSITIVE, None)},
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
    if rule == SIGN and value not in (-1, 1):
        raise ParameterError(f"{source}: {key} must be -1 or 1, got {value!r}")
    return float(value)


def check_map(data, source, key):
    """A static transfer: levels rising strictly, outputs never falling, as many of each."""
    level, output = data["level_v"], data["output_v"]
    if len(level) < 2 or len(output) != len(level):
        raise ParameterError(f"{source}: {key}.output_v must hold as many values as {key}.level_v "
                             f"(at least 2), got {len(output)} and {len(level)}")
    if np.any(np.diff(level) <= 0):
        raise ParameterError(f"{source}: {key}.level_v must rise strictly")
    if np.any(np.diff(output) < 0):
        raise ParameterError(f"{source}: {key}.output_v must not fall")
    if not level[0] < 0 < level[-1]:
        raise ParameterError(f"{source}: {key}.level_v must span zero")
    return data


def check_group(data, schema, source, prefix=""):
    if not isinstance(data, dict):
        raise ParameterError(f"{source}: {prefix.rstrip('.') or 'the file'} must be a JSON object")
    optional = (OPTIONAL if not prefix else set()) | ({"map"} if schema is SECTION else set())
    unknown = sorted(set(data) - set(schema) - optional)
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
        elif rule == "section":
            checked[name] = check_section(value, source, key)
        elif rule == "sections":
            if not isinstance(value, list) or not value:
                raise ParameterError(f"{source}: {key} must be a non-empty list of sections")
            checked[name] = [check_section(item, source, f"{key}[{index}]") for index, item in enumerate(value)]
        elif rule in ("text", "place"):
            allowed = ("input", "output") if rule == "place" else None
            if not isinstance(value, str) or not value.strip() or (allowed and value not in allowed):
                expected = " or ".join(allowed) if allowed else "a non-empty string"
                raise ParameterError(f"{source}: {key} must be {expected}, got {value!r}")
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


def check_section(data, source, key):
    section = check_group(data, SECTION, source, key + ".")
    if section["gain"] == 0:
        raise ParameterError(f"{source}: {key}.gain must not be zero")
    if not len(section["poles"]):
        raise ParameterError(f"{source}: {key}.poles must hold at least one pole")
    if "map" in data:
        section["map"] = check_map(check_group(data["map"], MAP, source, key + ".map."), source, key + ".map")
    return section


def check_parameters(data, source):
    params = check_group(data, SCHEMA, source)
    if "about" in data and not isinstance(data["about"], str):
        raise ParameterError(f"{source}: about must be a string")
    check_map(params["swing"], source, "swing")
    noise = params["noise"]
    length = len(noise["frequency_hz"])
    for name in NOISE_DENSITIES:
        if len(noise[name]) != length:
            raise ParameterError(f"{source}: noise.{name} must hold as many values as noise.frequency_hz "
                                 f"({length}), got {len(noise[name])}")
    if length < 2:
        raise ParameterError(f"{source}: noise.frequency_hz must hold at least 2 values")
    if np.any(np.diff(noise["frequency_hz"]) <= 0):
        raise ParameterError(f"{source}: noise.frequency_hz must rise strictly")
    return params


NOISE_DENSITIES = ("series_v2_hz", "common_v2_hz", "parallel_a2_hz", "shaper_v2_hz", "driver_v2_hz")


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
        return self.at_s(2j * np.pi * np.asarray(frequency_hz, dtype=float))

    def at_s(self, s):
        s = np.asarray(s, dtype=complex)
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

    def response(self, samples, step, state=None):
        if state is None:
            return signal.sosfilt(self.sections(step), samples)
        return signal.sosfilt(self.sections(step), samples, zi=state)


def first_order(tau_zero, tau_pole):
    """(1 + s tau_zero) / (1 + s tau_pole), or a plain pole when tau_zero is None."""
    zeros = [] if tau_zero is None else [-1.0 / tau_zero]
    gain = (1.0 if tau_zero is None else tau_zero) / tau_pole
    return Chain(zeros, [-1.0 / tau_pole], gain)


def section_chain(section):
    """gain (1 + s tau) for each zero over (1 + s tau) for each pole."""
    zeros, poles = np.asarray(section["zeros"], dtype=float), np.asarray(section["poles"], dtype=float)
    return Chain(-1.0 / zeros, -1.0 / poles, section["gain"] * np.prod(zeros) / np.prod(poles))


def open_loop_chain(preamp):
    """a0 (1 + s tau_z) / ((1 + s tau_a)(1 + s tau_p)(1 + s tau_h))"""
    return section_chain({"gain": preamp["a0"], "zeros": [preamp["tau_z"]],
                          "poles": [preamp["tau_a"], preamp["tau_p"], preamp["tau_h"]]})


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


def output_chain(detector, preamp, shaper, driver):
    """The linear chain from wire current to the driver output."""
    chain = preamp_chain(detector, preamp)
    for section in [*shaper, driver]:
        chain = chain * section_chain(section)
    return chain


def unit_response(chain, charge_sign, step=STEP):
    """Times and output for 1 fC in 1 ns of the given sign, made positive."""
    length = int(round(PULSE_SPAN / step))
    output = chain.response(charge_sign * rectangle_current(FEMTO, PULSE_WIDTH, step, length), step)
    sign = 1.0 if output.max() >= -output.min() else -1.0
    return sample_times(length, step), sign * output, sign


# Preamplifier noise transfers

def source_admittance(detector, s):
    """Admittance of the detector as the preamplifier input sees it through the blocking capacitor."""
    wire = s * detector["c_wire"] + 1.0 / detector["r_bias"]
    return s * detector["c_block"] * wire / (s * detector["c_block"] + wire)


def input_transfer(preamp, admittance, s):
    """Current into the input node to the preamplifier output, with the given source admittance."""
    gain = open_loop_chain(preamp).at_s(s)
    feedback = 1.0 / preamp["r_f"] + s * preamp["c_f"]
    return -gain / (admittance + s * preamp["c_in"] + feedback * (1 + gain))


def series_transfer(preamp, admittance, s):
    """Series voltage noise at the gate to the preamplifier output: the input transfer times every
    admittance on the input node except the amplifier's gain."""
    feedback = 1.0 / preamp["r_f"] + s * preamp["c_f"]
    return input_transfer(preamp, admittance, s) * (admittance + s * preamp["c_in"] + feedback)


def preamp_noise(detector, preamp, frequency, series_v2_hz, common_v2_hz, parallel_a2_hz):
    """Series and parallel noise at the preamplifier output (V2/Hz). Each side's own series noise
    adds in power, and the series noise that both sides share cancels as far as the detector and
    the dummy load match."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    detector_side = series_transfer(preamp, source_admittance(detector, s), s)
    dummy_side = series_transfer(preamp, s * preamp["c_dummy"], s)
    series = (series_v2_hz * (np.abs(detector_side) ** 2 + np.abs(dummy_side) ** 2)
              + common_v2_hz * np.abs(detector_side - dummy_side) ** 2)
    parallel = parallel_a2_hz * np.abs(input_transfer(preamp, source_admittance(detector, s), s)) ** 2
    return series, parallel


# Static transfers

class StaticMap:
    """A memoryless transfer between tabled levels, held at its end values beyond the table."""

    def __init__(self, level_v, output_v):
        self.level_v = np.asarray(level_v, dtype=float)
        self.output_v = np.asarray(output_v, dtype=float)

    def __call__(self, level):
        return np.interp(level, self.level_v, self.output_v)


@dataclass
class Stage:
    """One linear section with its static transfer before or after it."""
    name: str
    chain: Chain
    before: StaticMap = None
    after: StaticMap = None


def stage_of(section):
    mapping = section.get("map")
    static = StaticMap(mapping["level_v"], mapping["output_v"]) if mapping else None
    return Stage(section["name"], section_chain(section),
                 before=static if mapping and mapping["at"] == "input" else None,
                 after=static if mapping and mapping["at"] == "output" else None)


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


def counting_error(count, total):
    """Binomial standard error of a share of count in total."""
    share = count / total
    return math.sqrt(share * (1 - share) / total)


@dataclass
class PileUp:
    """Pile-up of a Poisson train of ion-tail pulses with a Polya charge spectrum.

    baseline_shift_v: median output level over the measured span, sampled every ns. Pulses
        occupy about 1% of the time at 300 kHz, so the median is the level between them.
    error_fc: percentiles of each pulse's peak less the peak of its charge alone, in fC at the
        small-signal gain. A measured peak is the largest output from the pulse's arrival to
        twice the nominal peak time, taken from the baseline shift, so the shift is not counted.
    error_pct: the same percentiles as a share of the peak alone, for charges of 10 fC and up.
    piled_up: pulses of 10 fC and up whose peak is more than 5% off their peak alone.
    doubles: measured pulses with another arrival within the double-pulse window before or after.
    beyond_top: measured pulses whose peak alone reaches the peak of 300 fC in 1 ns.
    compression_99_pct: shortfall of the peak alone from the linear chain's, at the 99th
        percentile of the measured charges.
    mean_equivalent_fc: the charge in 1 ns whose linear peak equals that of the mean charge.
    """
    pulses: int
    large_pulses: int
    baseline_shift_v: float
    error_fc: dict
    error_pct: dict
    piled_up: int
    doubles: int
    double_window_s: float
    beyond_top: int
    compression_99_pct: float
    mean_charge_fc: float
    mean_equivalent_fc: float
    settle_s: float
    nominal_peak_v: float = math.nan
    charges_fc: np.ndarray = field(default=None, repr=False)

    @property
    def double_share(self):
        return self.doubles / self.pulses if self.pulses else math.nan

    @property
    def double_error(self):
        return counting_error(self.doubles, self.pulses) if self.pulses else math.nan

    @property
    def piled_up_share(self):
        return self.piled_up / self.large_pulses if self.large_pulses else math.nan

    @property
    def piled_up_error(self):
        return counting_error(self.piled_up, self.large_pulses) if self.large_pulses else math.nan


# Channel

class Channel:
    """The readout channel from wire current to the differential driver output."""

    def __init__(self, data, source="parameters"):
        self.source = source
        self.data = copy.deepcopy(data)
        self.params = check_parameters(data, source)
        self.corner = self.params["corner"]
        self.mode = self.params["mode"]
        self.charge_sign = self.params["detector"]["charge_sign"]

        # Build the chain. The swing table is the preamplifier's static transfer on its output level,
        # from pulse peaks where the testbench has them and from the dc swing beyond.
        swing = self.params["swing"]
        self.stages = [Stage("preamp", preamp_chain(self.params["detector"], self.params["preamp"]),
                             after=StaticMap(swing["level_v"], swing["output_v"]))]
        self.stages += [stage_of(section) for section in self.params["shaper"]]
        self.shaper_end = len(self.stages)
        self.stages.append(stage_of(self.params["driver"]))
        self.preamp = self.stages[0].chain
        self.shaper = functools.reduce(lambda left, right: left * right,
                                       [stage.chain for stage in self.stages[1:self.shaper_end]])
        self.driver = self.stages[-1].chain
        self.to_shaper = self.preamp * self.shaper
        self.to_output = output_chain(self.params["detector"], self.params["preamp"], self.params["shaper"],
                                      self.params["driver"])
        self.to_comparator = self.to_shaper * comparator_chain(self.params["threshold"])

    def with_wire(self, c_wire):
        """The same channel with another wire capacitance."""
        data = copy.deepcopy(self.data)
        data["detector"]["c_wire"] = c_wire
        return Channel(data, source=f"{self.source} at {c_wire * 1e12:g} pF")

    # Single pulses
    def run(self, current, step=STEP, stages=None):
        """Current through the chain with its static transfers: the output samples."""
        level = current
        for stage in stages or self.stages:
            if stage.before:
                level = stage.before(level)
            level = stage.chain.response(level, step)
            if stage.after:
                level = stage.after(level)
        return level

    def pulse(self, chain, current, step=STEP):
        return sample_times(len(current), step), chain.response(current, step)

    def unit_current(self, step=STEP):
        length = int(round(PULSE_SPAN / step))
        return self.charge_sign * rectangle_current(FEMTO, PULSE_WIDTH, step, length)

    @functools.cached_property
    def output_sign(self):
        """+1 when the output rises for the channel's charge, else -1."""
        return unit_response(self.to_output, self.charge_sign)[2]

    @functools.cached_property
    def unit_pulse(self):
        """Linear output for 1 fC in 1 ns, of the channel's sign, made positive."""
        return unit_response(self.to_output, self.charge_sign)[:2]

    @functools.cached_property
    def unit_peak(self):
        return find_peak(*self.unit_pulse)

    def linear_peak_v(self, charge_fc):
        return self.unit_peak[1] * np.asarray(charge_fc, dtype=float)[()]

    def linear_gain_mv_fc(self):
        return float(self.unit_peak[1] * 1e3)

    def peak_v(self, charge_fc):
        """Peak of a 1 ns charge through the chain with its static transfers."""
        charges = np.atleast_1d(np.asarray(charge_fc, dtype=float))
        current = self.unit_current()
        time = sample_times(len(current), STEP)
        peaks = np.array([find_peak(time, self.output_sign * self.run(current * charge))[1] if charge else 0.0
                          for charge in charges])
        return peaks[0] if np.ndim(charge_fc) == 0 else peaks

    def peak_time_s(self):
        """Peak time after the start of a 1 ns charge."""
        return float(self.unit_peak[0])

    def gain_mv_fc(self):
        return float(self.peak_v(100.0) / 100.0 * 1e3)

    # Ion tail
    def tail_pulse(self, step=STEP):
        length = int(math.ceil((TAIL_CUT + 2 * RESIDUE_END) / step))
        current = self.charge_sign * avalanche_current(TAIL_CHARGE_FC * FEMTO, step, length)
        time, output = self.pulse(self.to_output, current, step)
        return time, self.output_sign * output

    def residue_pct(self, signed=False):
        """Ion-tail residue of the linear chain, 40 to 300 ns after the peak, in % of the peak.

        The size of the largest excursion, as the tail testbench measures it, or with its sign
        (negative for an undershoot) when signed is true.
        """
        excursion = 100 * tail_excursion(*self.tail_pulse())
        return excursion if signed else abs(excursion)

    # Noise
    def noise_densities(self):
        """Each share's density at the driver output (V2/Hz) on the refined grid."""
        noise = self.params["noise"]
        grid = refine_log(noise["frequency_hz"], NOISE_REFINE)
        densities = {name: interpolate_log(noise["frequency_hz"], noise[name], grid) for name in NOISE_DENSITIES}
        shaper, driver = np.abs(self.shaper.at(grid)) ** 2, np.abs(self.driver.at(grid)) ** 2
        series, parallel = preamp_noise(self.params["detector"], self.params["preamp"], grid,
                                        densities["series_v2_hz"], densities["common_v2_hz"],
                                        densities["parallel_a2_hz"])
        return grid, {"series": series * shaper * driver, "parallel": parallel * shaper * driver,
                      "shaper": densities["shaper_v2_hz"] * driver, "driver": densities["driver_v2_hz"]}

    def noise_rms_v(self):
        grid, densities = self.noise_densities()
        return math.sqrt(integrate_log(grid, sum(densities.values())))

    def electron_v(self):
        return self.unit_peak[1] * ELECTRON / FEMTO

    def enc_shares_e(self):
        grid, densities = self.noise_densities()
        return {name: math.sqrt(integrate_log(grid, densities[name])) / self.electron_v() for name in NOISE_SHARES}

    def enc_e(self):
        return self.noise_rms_v() / self.electron_v()

    # Threshold
    @functools.cached_property
    def comparator_peak_v_fc(self):
        current = self.unit_current()
        time, output = self.pulse(self.to_comparator, current)
        return find_peak(time, self.output_sign * output)[1]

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

    def compression_pct(self):
        """Shortfall of the 300 fC peak from three times the 100 fC peak."""
        return float(100 * (1 - self.peak_v(300.0) / (3 * self.peak_v(100.0))))

    # Pile-up
    def tail_peaks(self, charges_fc, step_s=PILEUP_STEP):
        """Peak of an ion-tail pulse alone at each charge, with the static transfers, and its index."""
        shape = self.charge_sign * avalanche_current(FEMTO, step_s)
        padded = np.concatenate([shape, np.zeros(len(shape))])
        peaks, index = [], 0
        for charge in charges_fc:
            output = self.output_sign * self.run(padded * charge, step_s)
            index = int(np.argmax(output))
            peaks.append(output[index])
        return np.array(peaks), index

    def linear_tail_peak_v(self, step_s=PILEUP_STEP):
        """Peak of the linear chain for 1 fC of ion-tail pulse."""
        shape = self.charge_sign * avalanche_current(FEMTO, step_s)
        output = self.output_sign * self.to_output.response(np.concatenate([shape, np.zeros(len(shape))]), step_s)
        return float(output.max())

    def equivalent_mean_fc(self, step_s=PILEUP_STEP):
        """The ion-tail charge whose linear peak equals that of PILEUP_EQUIVALENT_FC in 1 ns."""
        return PILEUP_EQUIVALENT_FC * self.unit_peak[1] / self.linear_tail_peak_v(step_s)

    def pileup(self, rate_hz=300e3, duration_s=10e-3, seed=1, mean_fc=None, shape=PILEUP_SHAPE,
               settle_s=None, step_s=PILEUP_STEP):
        """Poisson train of ion-tail pulses with Polya (gamma) charges, through the chain with its
        static transfers. The mean charge, when None, is the one whose pulse peaks as high as
        PILEUP_EQUIVALENT_FC in 1 ns. Pulses are measured from settle_s on (five times the chain's
        slowest time constant when None), so that the blocking capacitor's slow baseline has
        settled. See PileUp.
        """
        if mean_fc is None:
            mean_fc = self.equivalent_mean_fc(step_s)
        if rate_hz < 0 or duration_s <= 0 or mean_fc <= 0 or shape <= 0:
            raise ValueError("the rate must not be negative, the duration, mean charge and shape must be positive")
        if settle_s is None:
            settle_s = SETTLE_TIME_CONSTANTS * self.to_output.slowest_time_constant()
        if settle_s >= duration_s:
            raise ValueError(f"a train of {duration_s * 1e3:g} ms does not outlast the settling time "
                             f"of {settle_s * 1e3:g} ms")

        # Draw the arrivals and their charges
        rng = np.random.default_rng(seed)
        arrivals = np.zeros(0)
        if rate_hz > 0:
            while not len(arrivals) or arrivals[-1] < duration_s:
                gaps = rng.exponential(1.0 / rate_hz, int(rate_hz * duration_s) + 16)
                start = arrivals[-1] if len(arrivals) else 0.0
                arrivals = np.concatenate([arrivals, start + np.cumsum(gaps)])
            arrivals = arrivals[arrivals < duration_s]
        charges = rng.gamma(shape, mean_fc / shape, len(arrivals))
        starts = np.round(arrivals / step_s).astype(np.int64)

        # Find the peak of each charge alone
        unit = self.charge_sign * avalanche_current(FEMTO, step_s)
        table = np.concatenate([[0.0], np.geomspace(0.1, max(2 * mean_fc, charges.max(initial=1.0)), 120)])
        alone, peak_index = self.tail_peaks(table[1:], step_s)
        alone = np.concatenate([[0.0], alone])
        window = 2 * peak_index + 1

        # Run the train in chunks
        total = int(math.ceil(duration_s / step_s))
        first = int(math.ceil(settle_s / step_s))
        spacing = max(1, int(round(BASELINE_SPACING / step_s)))
        states = [np.zeros((stage.chain.sections(step_s).shape[0], 2)) for stage in self.stages]
        carry = np.zeros(0)
        levels, peaks, measured = [], [], []
        next_pulse = 0
        for chunk_start in range(0, total, PILEUP_CHUNK):
            chunk_end = min(chunk_start + PILEUP_CHUNK, total)
            level = np.zeros(chunk_end - chunk_start)
            low = np.searchsorted(starts, chunk_start - len(unit) + 1)
            high = np.searchsorted(starts, chunk_end)
            for start, charge in zip(starts[low:high], charges[low:high]):
                begin, end = max(start, chunk_start), min(start + len(unit), chunk_end)
                level[begin - chunk_start:end - chunk_start] += charge * unit[begin - start:end - start]
            for index, stage in enumerate(self.stages):
                if stage.before:
                    level = stage.before(level)
                level, states[index] = stage.chain.response(level, step_s, states[index])
                if stage.after:
                    level = stage.after(level)
            output = self.output_sign * level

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
                    measured.append(next_pulse)
                next_pulse += 1
            carry = buffer[-window:]

        # Compare each pulse, from the shifted baseline, with its charge alone
        levels = np.concatenate(levels)
        baseline = float(np.median(levels)) if len(levels) else 0.0
        peaks, measured = np.array(peaks) - baseline, np.array(measured, dtype=np.int64)
        charge = charges[measured] if len(measured) else np.zeros(0)
        nominal = np.interp(charge, table, alone)
        error_fc = (peaks - nominal) / (self.unit_peak[1])
        large = charge >= PILEUP_MEASURED_FC
        error_pct = 100 * (peaks[large] / nominal[large] - 1)
        gaps = np.diff(starts) * step_s
        before = np.concatenate([[np.inf], gaps])[measured] if len(measured) else np.zeros(0)
        after = np.concatenate([gaps, [np.inf]])[measured] if len(measured) else np.zeros(0)
        double_window = window * step_s
        percentiles = (lambda values: {point: float(np.percentile(values, point)) for point in PILEUP_PERCENTILES}
                       if len(values) else {point: math.nan for point in PILEUP_PERCENTILES})

        # How far the spectrum reaches into the compression
        linear_tail = self.linear_tail_peak_v(step_s)
        high = float(np.percentile(charge, 99)) if len(charge) else math.nan
        compression_99 = 100 * (1 - np.interp(high, table, alone) / (high * linear_tail)) if len(charge) else math.nan
        nominal_mean = float(np.interp(mean_fc, table, alone))
        return PileUp(pulses=len(peaks), large_pulses=int(np.sum(large)), baseline_shift_v=baseline,
                      error_fc=percentiles(error_fc), error_pct=percentiles(error_pct),
                      piled_up=int(np.sum(np.abs(error_pct) > 100 * PILEUP_TOLERANCE)),
                      doubles=int(np.sum(np.minimum(before, after) < double_window)),
                      double_window_s=double_window, beyond_top=int(np.sum(nominal >= self.peak_v(INL_TOP_FC))),
                      compression_99_pct=float(compression_99),
                      mean_charge_fc=float(charge.mean()) if len(charge) else math.nan,
                      mean_equivalent_fc=float(mean_fc * linear_tail / self.unit_peak[1]), settle_s=settle_s,
                      nominal_peak_v=nominal_mean, charges_fc=charge)

    def figures(self, pileup_duration_s=10e-3):
        thresholds = self.thresholds_fc()
        code = self.nearest_code(5.0)
        pileup = self.pileup(duration_s=pileup_duration_s)
        shares = self.enc_shares_e()
        return {
            "corner": self.corner,
            "peak_100fc_v": self.peak_v(100.0),
            "gain_mv_fc": self.gain_mv_fc(),
            "linear_gain_mv_fc": self.linear_gain_mv_fc(),
            "peak_time_ns": self.peak_time_s() * 1e9,
            "residue_pct": self.residue_pct(),
            "residue_signed_pct": self.residue_pct(signed=True),
            "noise_rms_mv": self.noise_rms_v() * 1e3,
            "enc_e": self.enc_e(),
            **{f"enc_{name}_e": value for name, value in shares.items()},
            "enc_40pf_e": self.with_wire(SECOND_WIRE).enc_e(),
            "lsb_fc": self.lsb_fc(),
            "worst_step_fc": self.worst_step_fc(),
            "code_5fc": code,
            "threshold_5fc": thresholds[code],
            "compression_pct": self.compression_pct(),
            "inl_pct": self.inl_pct(),
            "pileup_pulses": pileup.pulses,
            "pileup_baseline_mv": pileup.baseline_shift_v * 1e3,
            "pileup_error_median_fc": pileup.error_fc[50],
            "pileup_double_pct": pileup.double_share * 100,
            "pileup_share_pct": pileup.piled_up_share * 100,
        }


def linear_gain_mv_fc(detector, preamp, shaper, driver):
    """Charge gain of the linear chain alone, from the block fits."""
    return float(find_peak(*unit_response(output_chain(detector, preamp, shaper, driver),
                                          detector["charge_sign"])[:2])[1] * 1e3)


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
