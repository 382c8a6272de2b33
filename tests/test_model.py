"""Channel model tests"""

import copy
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "tests" / "cases" / "model" / "params_design.json"
sys.path.insert(0, str(ROOT / "model"))
import olotail_model as model  # noqa: E402


def design():
    return json.loads(DESIGN.read_text())


def changed(changes, data=None):
    """The design parameters with dotted keys replaced, or removed when the value is None."""
    data = copy.deepcopy(data or design())
    for key, value in changes.items():
        *groups, name = key.split(".")
        place = data
        for group in groups:
            place = place[group]
        if value is None:
            del place[name]
        else:
            place[name] = value
    return data


def channel(**changes):
    return model.Channel(changed({key.replace("__", "."): value for key, value in changes.items()}))


def bare_preamp(a0):
    """A channel whose shaper, driver and coupling pass the preamplifier output unchanged."""
    return channel(preamp__a0=a0, preamp__tau_a=1e-13, shaper__gain=1.0, shaper__tau_z1=1e-9,
                   shaper__tau_p1=1e-9, shaper__tau_z2=1e-9, shaper__tau_p2=1e-9,
                   shaper__tau_poles=[1e-13] * 4, driver__gain=1.0, driver__tau_poles=[1e-13])


# Pulse shapes with closed forms

@pytest.mark.parametrize("order", [1, 2, 4])
def test_cr_rc_peak_and_time_match_the_closed_form(order):
    tau = 10e-9
    chain = model.Chain([0.0], [-1 / tau] * (order + 1), tau**-order)
    step = 0.05e-9
    time = model.sample_times(int(10 * tau * (order + 1) / step), step)
    peak_time, peak = model.find_peak(time, chain.response(np.ones(len(time)), step))
    expected = order**order * math.exp(-order) / math.factorial(order)
    print(f"CR-RC^{order}: peak {peak:.5f} at {peak_time * 1e9:.3f} ns, expected {expected:.5f} at {order * tau * 1e9:.0f} ns")
    assert peak_time == pytest.approx(order * tau, abs=0.05e-9)
    assert peak == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("c_f, tau_z, tau_p", [(1e-12, 1e-9, 1e-9), (0.1e-12, 1e-9, 1e-9), (1e-12, 21e-9, 11e-9)])
def test_preamp_matches_a_nodal_solve(c_f, tau_z, tau_p):
    params = changed({"preamp.c_f": c_f, "preamp.tau_z": tau_z, "preamp.tau_p": tau_p, "preamp.tau_h": 0.14e-9})
    detector, preamp = params["detector"], params["preamp"]
    chain = model.preamp_chain(detector, preamp)
    # 0.1 pF gives the loop a complex pole pair
    assert np.any(np.abs(chain.poles.imag) > 0) == (c_f < 1e-12)
    for frequency in (1e2, 1e4, 1e6, 1e8, 1e9):
        s = 2j * np.pi * frequency
        gain = preamp["a0"] * (1 + s * preamp["tau_z"]) / (
            (1 + s * preamp["tau_a"]) * (1 + s * preamp["tau_p"]) * (1 + s * preamp["tau_h"]))
        feedback = 1 / preamp["r_f"] + s * preamp["c_f"]
        nodes = np.array([[s * (detector["c_wire"] + detector["c_block"]) + 1 / detector["r_bias"],
                           -s * detector["c_block"]],
                          [-s * detector["c_block"], s * (detector["c_block"] + preamp["c_in"]) + feedback * (1 + gain)]])
        _, input_level = np.linalg.solve(nodes, [1.0, 0.0])
        print(f"preamp at {frequency:.0e} Hz: {abs(chain.at(frequency)):.4g} ohm")
        assert chain.at(frequency) == pytest.approx(-gain * input_level, rel=1e-9)


@pytest.mark.parametrize("a0", [1e7, 805])
def test_preamp_pulse_carries_the_charge_share(a0):
    params = design()
    detector, preamp = params["detector"], params["preamp"]
    feedback = a0 * preamp["c_f"] + preamp["c_f"] + preamp["c_in"]
    series = detector["c_block"] * feedback / (detector["c_block"] + feedback)
    share = series / (series + detector["c_wire"])
    decay = preamp["r_f"] * (preamp["c_f"] + preamp["c_in"] / (1 + a0))
    expected = share * a0 / (1 + a0) * 100e-6 * preamp["r_f"] * (1 - math.exp(-1e-9 / decay))
    chain = bare_preamp(a0)
    print(f"A = {a0:g}: share {share:.4f}, 100 fC peak {chain.linear_peak_v(100):.5f} V, expected {expected:.5f} V")
    assert chain.linear_peak_v(100) == pytest.approx(expected, rel=5e-3)
    assert chain.peak_time_s() == pytest.approx(1e-9, abs=0.1e-9)


# Ion-tail residue

@pytest.mark.parametrize("zero_scale", [1.0, 1.1, 0.9])
def test_doublet_on_an_exponential_tail(zero_scale):
    tail, pole, real_pole = 100e-9, 3e-9, 1e-9
    chain = (model.first_order(tail * zero_scale, pole) * model.first_order(None, real_pole)
             * model.first_order(None, real_pole))
    step = 0.05e-9
    time = model.sample_times(int(600e-9 / step), step)
    output = chain.response(np.exp(-time / tail), step)
    residue = model.tail_excursion(time, output)
    peak_time, peak = model.find_peak(time, output)
    left = (1 - zero_scale) / ((1 - pole / tail) * (1 - real_pole / tail) ** 2)
    expected = left * math.exp(-(peak_time + model.RESIDUE_START) / tail) / peak
    print(f"zero at {zero_scale:.1f} x the tail: residue {100 * residue:+.3f} %, expected {100 * expected:+.3f} %")
    if zero_scale == 1.0:
        assert abs(residue) < 1e-4
    else:
        assert np.sign(residue) == np.sign(1 - zero_scale)
        assert residue == pytest.approx(expected, rel=0.02)


def flat_tail(first, second):
    """A 10 ns triangle peaking at 20 ns, then two flat levels of 100 ns each."""
    time = model.sample_times(8000, 0.05e-9)
    output = np.interp(time, [0, 20e-9, 30e-9], [0, 1, 0], right=0.0)
    output[(time > 70e-9) & (time < 170e-9)] = first
    output[(time > 170e-9) & (time < 270e-9)] = second
    return time, output


@pytest.mark.parametrize("levels, expected", [((0.03, -0.05), -0.05), ((-0.05, 0.03), -0.05),
                                              ((-0.03, 0.05), 0.05), ((0.05, -0.03), 0.05)])
def test_residue_takes_the_larger_excursion_with_its_sign(levels, expected):
    # the parabola through the triangle's corner lifts the peak by about 0.1%
    assert model.tail_excursion(*flat_tail(*levels)) == pytest.approx(expected, rel=0.01)


def test_residue_window_starts_40_ns_after_the_peak():
    time, output = flat_tail(0.0, 0.0)
    output[(time > 50e-9) & (time < 59e-9)] = 0.5
    assert model.tail_excursion(time, output) == 0.0


def test_design_tail_and_undershoot():
    example = model.load(DESIGN)
    print(f"design: residue {example.residue_pct(signed=True):+.3f} %")
    assert example.residue_pct(signed=True) == pytest.approx(2.07, abs=0.05)
    assert channel(shaper__tau_z2=72e-9).residue_pct(signed=True) < -5
    assert channel(shaper__tau_z2=72e-9).residue_pct() > 5


# Static transfer and linearity

TABLE = ([10.0, 100.0, 300.0], [0.02, 0.19, 0.54])


@pytest.mark.parametrize("reverse", [False, True])
def test_compression_ratio_in_either_order(reverse):
    charges, peaks = (list(reversed(column)) for column in TABLE) if reverse else TABLE
    compression = model.Compression(charges, peaks)
    assert compression.reference_fc == 10.0
    assert compression.ratio(5.0) == 1.0
    assert compression.ratio(100.0) == pytest.approx(0.95)
    assert compression.ratio(200.0) == pytest.approx(0.925)
    assert compression.ratio(300.0) == pytest.approx(0.90)
    assert compression.ratio(500.0) == pytest.approx(0.90)
    example = channel(static__charge_fc=charges, static__peak_v=peaks)
    assert example.peak_v(100.0) == pytest.approx(0.95 * example.linear_peak_v(100.0))


@pytest.mark.parametrize("bend", [1e-4, -1e-4])
def test_inl_of_a_quadratic_transfer(bend):
    # ratio(Q) = 1 - bend (Q - 1), so every peak is quadratic in Q
    example = channel(static__charge_fc=[1.0, 300.0], static__peak_v=[1.0, 300.0 * (1 - 299 * bend)])
    top, points = 300.0, 300
    deviation = abs(bend) * top**2 / 6 * (1 - 1 / points)
    expected = 100 * deviation / (top * (1 + bend) - bend * top**2)
    print(f"bend {bend:+.0e}: INL {example.inl_pct():.4f} %, expected {expected:.4f} %")
    assert example.inl_pct() == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("bump", [0.2, -0.2])
def test_straight_line_deviation_finds_a_bump_of_either_sign(bump):
    charges = np.linspace(0, 300, 301)
    peaks = 2e-3 * charges + 0.01
    peaks[150] += bump
    deviation = model.straight_line_deviation(charges, peaks)
    assert int(np.argmax(np.abs(deviation))) == 150
    assert np.sign(deviation[150]) == np.sign(bump)


# Noise

def test_log_grid_integration():
    frequency = np.logspace(0, 6, 7)
    assert model.integrate_log(frequency, 1 / frequency) == pytest.approx(math.log(1e6), rel=1e-12)
    assert model.integrate_log(frequency, frequency**2) == pytest.approx((1e18 - 1) / 3, rel=1e-12)
    corner = 1e6
    frequency = np.logspace(3, 11, 81)
    lorentzian = 1 / (1 + (frequency / corner) ** 2)
    assert model.integrate_log(frequency, lorentzian) == pytest.approx(corner * math.pi / 2, rel=0.01)


def test_enc_of_flat_output_noise():
    level, frequency = 1e-15, [1e3, 1e6, 1e9]
    example = channel(noise__frequency_hz=frequency, noise__input_a2_hz=[1e-60] * 3, noise__output_v2_hz=[level] * 3)
    rms = math.sqrt(level * (1e9 - 1e3))
    expected = rms / (example.linear_peak_v(1.0) * model.ELECTRON / model.FEMTO)
    assert example.enc_e() == pytest.approx(expected, rel=1e-9)


def test_white_input_noise_meets_parseval():
    frequency = np.logspace(0, 11, 23)
    example = channel(noise__frequency_hz=list(frequency), noise__input_a2_hz=[1.0] * 23,
                      noise__output_v2_hz=[1e-60] * 23)
    step = 0.02e-9
    impulse = np.zeros(int(3e-6 / step))
    impulse[0] = 1 / step
    energy = np.sum(example.to_output.response(impulse, step) ** 2) * step
    print(f"white input: {example.noise_rms_v():.4g} V rms, Parseval {math.sqrt(energy / 2):.4g} V rms")
    assert example.noise_rms_v() == pytest.approx(math.sqrt(energy / 2), rel=0.01)


def test_design_figures():
    example = model.load(DESIGN)
    figures = (example.gain_mv_fc(), example.peak_time_s() * 1e9, example.enc_e(), example.nearest_code(5.0))
    print("design: gain {:.3f} mV/fC, peak at {:.2f} ns, ENC {:.0f} e, code {} for 5 fC".format(*figures))
    assert figures[0] == pytest.approx(1.95, abs=0.01)
    assert figures[1] == pytest.approx(12.1, abs=0.1)
    assert figures[2] == pytest.approx(2582, abs=15)
    assert figures[3] == 14


# Threshold

def test_comparator_peak_without_coupling_follows_the_output():
    example = channel(threshold__tau_coupling=[1.0], driver__tau_poles=[1e-13])
    params = example.params
    expected = example.linear_peak_v(1.0) * params["threshold"]["g_limiter"] / params["driver"]["gain"]
    assert example.comparator_peak_v_fc == pytest.approx(expected, rel=1e-3)
    assert channel().comparator_peak_v_fc < 0.95 * expected


def test_thresholds_follow_the_dac_and_offset():
    base = channel()
    shifted = channel(threshold__v_offset=1e-3)
    assert np.diff(base.thresholds_fc()) == pytest.approx(np.full(31, base.lsb_fc()), rel=1e-6)
    assert shifted.thresholds_fc() - base.thresholds_fc() == pytest.approx(
        np.full(32, 1e-3 / base.comparator_peak_v_fc), rel=1e-9)
    assert channel(threshold__r_coupling=146e3).lsb_fc() == pytest.approx(2 * base.lsb_fc(), rel=1e-9)


@pytest.mark.parametrize("steps, expected", [([1, 1.6, 1, 0.6], 1.6), ([1, 0.6, 1, 1.6], 1.6),
                                             ([1, 0.4, 1, 1.5], 0.4), ([1, 1.5, 1, 0.4], 0.4),
                                             ([1, -0.9, 1, 1.2], -0.9)])
def test_worst_step_lies_furthest_from_the_mean(steps, expected):
    assert model.worst_step(np.concatenate([[0.0], np.cumsum(steps)])) == pytest.approx(expected)


@pytest.mark.parametrize("short_code", [5, 20])
def test_channel_worst_step_is_the_short_carry(short_code):
    unit, currents = 14e-9, []
    for code in range(32):
        currents.append((9 + code) * unit - (0.5 * unit if code >= short_code else 0.0))
    example = channel(threshold__dac_a=currents)
    unit_fc = unit * 73e3 / example.comparator_peak_v_fc
    assert example.worst_step_fc() == pytest.approx(0.5 * unit_fc, rel=1e-9)
    assert example.lsb_fc() == pytest.approx(unit_fc * (1 - 0.5 / 31), rel=1e-9)


@pytest.mark.parametrize("values, expected", [([4.6, 4.9, 5.2], 1), ([5.2, 4.9, 4.6], 1),
                                              ([4.7, 5.2, 5.5], 1), ([5.5, 5.2, 4.7], 1),
                                              ([4.8, 5.2], 0)])
def test_nearest_code(values, expected):
    assert model.nearest(values, 5.0) == expected


def test_channel_nearest_code_moves_with_the_target():
    example = model.load(DESIGN)
    thresholds = example.thresholds_fc()
    assert example.nearest_code(thresholds[3] + 0.3 * example.lsb_fc()) == 3
    assert example.nearest_code(thresholds[3] - 0.3 * example.lsb_fc()) == 3
    assert example.nearest_code(thresholds[3] + 0.7 * example.lsb_fc()) == 4


# Pile-up

def test_pileup_at_rate_zero():
    result = model.load(DESIGN).pileup(rate_hz=0, duration_s=20e-6, settle_s=0)
    assert result.pulses == 0
    assert result.baseline_shift_v == 0.0
    assert 0.03 < result.nominal_peak_v < 0.1


def test_pileup_repeats_with_its_seed():
    example = model.load(DESIGN)
    first = example.pileup(duration_s=100e-6, seed=3, settle_s=0)
    assert example.pileup(duration_s=100e-6, seed=3, settle_s=0) == first
    assert example.pileup(duration_s=100e-6, seed=4, settle_s=0) != first
    assert 15 <= first.pulses <= 45


def test_isolated_pulses_measure_nominal():
    example = model.load(DESIGN)
    result = example.pileup(rate_hz=20e3, duration_s=500e-6, seed=1, settle_s=0)
    tail = example.tail_pulse()
    print(f"isolated: {result.pulses} pulses, spread {100 * result.peak_spread:.3f} %")
    assert result.pulses >= 3
    assert result.peak_spread < 2e-3
    assert result.piled_up_share == 0.0
    assert result.nominal_peak_v == pytest.approx(example.compress(model.find_peak(*tail)[1]), rel=0.01)


def test_pileup_baseline_balances_the_pulse_area():
    # 100 kohm shortens the coupling to 49 us, so the train settles in a short run
    example = channel(detector__r_bias=100e3)
    rate = 300e3
    result = example.pileup(rate_hz=rate, duration_s=1.2e-3, seed=1)
    time, output = example.tail_pulse()
    area = np.sum(output[time < 2e-6]) * (time[1] - time[0])
    print(f"baseline {1e3 * result.baseline_shift_v:.3f} mV, expected {-1e3 * rate * area:.3f} mV")
    assert result.baseline_shift_v == pytest.approx(-rate * area, rel=0.15)
    assert 0 < result.piled_up_share < 0.1


def test_pileup_must_outlast_its_settling():
    with pytest.raises(ValueError, match="settling"):
        model.load(DESIGN).pileup(duration_s=1e-3)


# Parameter files

def test_missing_file_fails(tmp_path):
    path = tmp_path / "nowhere.json"
    with pytest.raises(model.ParameterError, match="nowhere.json"):
        model.load(path)


@pytest.mark.parametrize("text", ["", "{\"corner\": \"tt\",", "not json", "[1, 2]"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "garbled.json"
    path.write_text(text)
    with pytest.raises(model.ParameterError, match="garbled.json"):
        model.load(path)


@pytest.mark.parametrize("changes, key", [
    ({"preamp.a0": None}, "preamp.a0"),
    ({"noise": None}, "noise"),
    ({"corner": None}, "corner"),
    ({"shaper.tau_poles": [1e-9] * 3}, "shaper.tau_poles"),
    ({"threshold.dac_a": [1e-7] * 31}, "threshold.dac_a"),
    ({"static.peak_v": [0.02, 0.19]}, "static.peak_v"),
    ({"noise.output_v2_hz": [1e-15] * 3}, "noise.output_v2_hz"),
    ({"noise.input_a2_hz": [1e-24] * 3}, "noise.input_a2_hz"),
    ({"static.charge_fc": [10]}, "static.charge_fc"),
    ({"static.charge_fc": [10, 100, 100]}, "static.charge_fc"),
    ({"preamp.c_f": 0}, "preamp.c_f"),
    ({"driver.gain": -2.2}, "driver.gain"),
    ({"shaper.tau_poles": [1e-9, 1e-9, -1e-9, 1e-9]}, "shaper.tau_poles[2]"),
    ({"preamp.r_f": "100k"}, "preamp.r_f"),
    ({"preamp.r_f": True}, "preamp.r_f"),
    ({"detector.c_wire": float("nan")}, "detector.c_wire"),
    ({"threshold.v_offset": float("inf")}, "threshold.v_offset"),
    ({"noise.frequency_hz": list(reversed(design()["noise"]["frequency_hz"]))}, "noise.frequency_hz"),
    ({"preamp.gain": 805}, "preamp.gain"),
    ({"about": 3}, "about"),
])
def test_bad_parameter_fails_naming_file_and_key(tmp_path, changes, key):
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(changed(changes)))
    with pytest.raises(model.ParameterError) as error:
        model.load(path)
    print(error.value)
    assert str(error.value).startswith(f"{path}: ")
    assert key in str(error.value)


def test_negative_offset_is_accepted():
    assert channel(threshold__v_offset=-2e-3).thresholds_fc()[0] < channel().thresholds_fc()[0]


# Command line

def test_command_line_prints_every_figure(tmp_path):
    path = tmp_path / "short.json"
    path.write_text(json.dumps(changed({"detector.r_bias": 20e3})))
    done = subprocess.run([sys.executable, str(ROOT / "model" / "olotail_model.py"), str(path), "--pileup-ms", "0.2"],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert {"gain_mv_fc", "peak_time_ns", "residue_pct", "enc_e", "lsb_fc", "worst_step_fc", "code_5fc",
            "inl_pct", "pileup_baseline_mv", "pileup_spread_pct", "pileup_share_pct"} <= set(figures)
    assert float(figures["gain_mv_fc"]) > 1.0


def test_command_line_fails_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "model" / "olotail_model.py"), str(tmp_path / "none.json")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "none.json" in done.stderr
    assert done.stdout == ""
