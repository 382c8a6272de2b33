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

BOLTZMANN = 1.380649e-23


def design():
    return json.loads(DESIGN.read_text())


def changed(changes, data=None):
    """The design parameters with dotted keys replaced, or removed when the value is None; a
    number in a key indexes a list."""
    data = copy.deepcopy(data or design())
    for key, value in changes.items():
        *groups, name = key.split(".")
        place = data
        for group in groups:
            place = place[int(group)] if group.isdigit() else place[group]
        name = int(name) if name.isdigit() else name
        if value is None:
            del place[name]
        else:
            place[name] = value
    return data


def channel(**changes):
    return model.Channel(changed({key.replace("__", "."): value for key, value in changes.items()}))


PASS = {"name": "pass", "gain": 1.0, "zeros": [], "poles": [1e-13]}


def bare_preamp(a0, **changes):
    """A channel whose shaper and driver pass the preamplifier output unchanged."""
    return channel(preamp__a0=a0, preamp__tau_a=1e-13, shaper=[dict(PASS)], driver=dict(PASS), **changes)


# Transfer functions against closed forms

def test_section_chain_is_its_closed_form():
    section = {"gain": -1.7, "zeros": [45e-9], "poles": [1.4e-9, 3.5e-9]}
    frequency = np.logspace(3, 9, 25)
    s = 2j * np.pi * frequency
    expected = -1.7 * (1 + s * 45e-9) / ((1 + s * 1.4e-9) * (1 + s * 3.5e-9))
    assert model.section_chain(section).at(frequency) == pytest.approx(expected, rel=1e-9, abs=0)
    swapped = {"gain": -1.7, "zeros": [1.4e-9], "poles": [45e-9, 3.5e-9]}
    assert not np.allclose(model.section_chain(swapped).at(frequency), expected, rtol=1e-3)


def test_open_loop_chain_is_its_closed_form():
    preamp = {"a0": 640.0, "tau_a": 81e-9, "tau_z": 22e-9, "tau_p": 12e-9, "tau_h": 0.14e-9}
    frequency = np.logspace(3, 9, 25)
    s = 2j * np.pi * frequency
    expected = 640 * (1 + s * 22e-9) / ((1 + s * 81e-9) * (1 + s * 12e-9) * (1 + s * 0.14e-9))
    assert model.open_loop_chain(preamp).at(frequency) == pytest.approx(expected, rel=1e-9, abs=0)


def test_comparator_chain_is_its_closed_form():
    threshold = {"g_limiter": 7.0, "tau_coupling": [40e-9, 108e-9], "tau_poles": [0.25e-9, 1.1e-9]}
    frequency = np.logspace(4, 9, 21)
    s = 2j * np.pi * frequency
    expected = (7.0 * (s * 40e-9 / (1 + s * 40e-9)) * (s * 108e-9 / (1 + s * 108e-9))
                / ((1 + s * 0.25e-9) * (1 + s * 1.1e-9)))
    assert model.comparator_chain(threshold).at(frequency) == pytest.approx(expected, rel=1e-9, abs=0)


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


def nodal_output(detector, preamp, frequency, wire=0.0, node=0.0, series=0.0, dummy=False):
    """Preamplifier output from a wire current, an input-node current and a series gate voltage,
    by solving the node equations."""
    s = 2j * np.pi * frequency
    gain = preamp["a0"] * (1 + s * preamp["tau_z"]) / (
        (1 + s * preamp["tau_a"]) * (1 + s * preamp["tau_p"]) * (1 + s * preamp["tau_h"]))
    feedback = 1 / preamp["r_f"] + s * preamp["c_f"]
    if dummy:
        # input node alone, loaded by the dummy; output = -gain (v + series)
        level = (node - gain * feedback * series) / (s * (preamp["c_dummy"] + preamp["c_in"]) + feedback * (1 + gain))
        return -gain * (level + series)
    nodes = np.array([[s * (detector["c_wire"] + detector["c_block"]) + 1 / detector["r_bias"], -s * detector["c_block"]],
                      [-s * detector["c_block"], s * (detector["c_block"] + preamp["c_in"]) + feedback * (1 + gain)]])
    _, level = np.linalg.solve(nodes, [wire, node - gain * feedback * series])
    return -gain * (level + series)


@pytest.mark.parametrize("c_f, tau_z, tau_p", [(1e-12, 1e-9, 1e-9), (0.1e-12, 1e-9, 1e-9), (1e-12, 21e-9, 11e-9)])
def test_preamp_matches_a_nodal_solve(c_f, tau_z, tau_p):
    params = changed({"preamp.c_f": c_f, "preamp.tau_z": tau_z, "preamp.tau_p": tau_p, "preamp.tau_h": 0.14e-9})
    detector, preamp = params["detector"], params["preamp"]
    chain = model.preamp_chain(detector, preamp)
    # 0.1 pF gives the loop a complex pole pair
    assert np.any(np.abs(chain.poles.imag) > 0) == (c_f < 1e-12)
    for frequency in (1e2, 1e4, 1e6, 1e8, 1e9):
        print(f"preamp at {frequency:.0e} Hz: {abs(chain.at(frequency)):.4g} ohm")
        assert chain.at(frequency) == pytest.approx(nodal_output(detector, preamp, frequency, wire=1.0), rel=1e-9, abs=0)


@pytest.mark.parametrize("frequency", [1e3, 1e5, 1e7, 3e8])
def test_noise_transfers_match_a_nodal_solve(frequency):
    params = changed({"preamp.tau_z": 21e-9, "preamp.tau_p": 11e-9, "preamp.tau_h": 0.14e-9})
    detector, preamp = params["detector"], params["preamp"]
    s = 2j * np.pi * frequency
    admittance = model.source_admittance(detector, s)
    assert model.input_transfer(preamp, admittance, s) == pytest.approx(
        nodal_output(detector, preamp, frequency, node=1.0), rel=1e-9, abs=0)
    assert model.series_transfer(preamp, admittance, s) == pytest.approx(
        nodal_output(detector, preamp, frequency, series=1.0), rel=1e-9, abs=0)
    assert model.series_transfer(preamp, s * preamp["c_dummy"], s) == pytest.approx(
        nodal_output(detector, preamp, frequency, series=1.0, dummy=True), rel=1e-9, abs=0)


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
    assert chain.peak_v(100) == pytest.approx(expected, rel=5e-3)
    assert chain.peak_time_s() == pytest.approx(1e-9, abs=0.1e-9)


def test_positive_charge_is_measured_the_same_way():
    negative = channel()
    positive = channel(detector__charge_sign=1)
    assert positive.output_sign == -negative.output_sign
    assert positive.linear_gain_mv_fc() == pytest.approx(negative.linear_gain_mv_fc(), rel=1e-12)


def test_linear_gain_from_the_groups_alone():
    params = design()
    gain = model.linear_gain_mv_fc(params["detector"], params["preamp"], params["shaper"], params["driver"])
    assert gain == pytest.approx(model.load(DESIGN).linear_gain_mv_fc(), rel=1e-12)
    params["shaper"][2]["gain"] *= 0.5
    assert model.linear_gain_mv_fc(params["detector"], params["preamp"], params["shaper"],
                                   params["driver"]) == pytest.approx(0.5 * gain, rel=1e-9)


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
    assert channel(shaper__1__zeros=[72e-9]).residue_pct(signed=True) < -5
    assert channel(shaper__1__zeros=[72e-9]).residue_pct() > 5


# Static transfers and linearity

def test_static_map_interpolates_and_holds_its_ends():
    static = model.StaticMap([-1.0, 0.0, 1.0], [-0.5, 0.0, 0.8])
    assert static(np.array([-2.0, -0.5, 0.5, 2.0])) == pytest.approx([-0.5, -0.25, 0.4, 0.8])


def quadratic_map(bend, top=1.5, points=3001):
    level = np.linspace(-top, top, points)
    return {"at": "output", "level_v": level.tolist(), "output_v": (level - bend * level * np.abs(level)).tolist()}


@pytest.mark.parametrize("bend", [0.02, 0.05])
def test_output_map_sets_the_peak_exactly(bend):
    example = channel(**{"driver": dict(design()["driver"], map=quadratic_map(bend))})
    for charge in (10.0, 100.0, 300.0):
        linear = example.linear_peak_v(charge)
        print(f"{charge:g} fC: linear {linear:.5f} V, mapped {example.peak_v(charge):.5f} V")
        assert example.peak_v(charge) == pytest.approx(linear - bend * linear**2, rel=2e-5)


def test_inl_of_a_quadratic_output_map():
    bend = 0.05
    example = channel(**{"driver": dict(design()["driver"], map=quadratic_map(bend))})
    gain, top, points = example.unit_peak[1], 300.0, 300
    # peak = gain Q - bend gain^2 Q^2, whose least-squares line misses the ends by bend gain^2 top^2 / 6,
    # less a small correction for the 1 fC grid
    peak_300 = gain * top - bend * gain**2 * top**2
    expected = 100 * bend * gain**2 * top**2 / 6 * (1 - 1 / points) / peak_300
    print(f"quadratic: INL {example.inl_pct():.4f} %, expected {expected:.4f} %")
    assert example.inl_pct() == pytest.approx(expected, rel=1e-3)


def test_input_map_acts_before_the_section():
    # a clip at 50 mV at the driver's input limits its output to the gain times 50 mV
    clip = {"at": "input", "level_v": [-1.0, -0.05, 0.05, 1.0], "output_v": [-0.05, -0.05, 0.05, 0.05]}
    example = channel(**{"driver": dict(design()["driver"], map=clip)})
    assert example.peak_v(300.0) == pytest.approx(2.2 * 0.05, rel=2e-3)
    assert example.peak_v(1.0) == pytest.approx(example.linear_peak_v(1.0), rel=1e-9)


def test_each_stage_map_takes_its_share():
    half = {"at": "input", "level_v": [-1.0, 0.0, 0.05, 1.0], "output_v": [-1.0, 0.0, 0.05, 0.525]}
    base = model.load(DESIGN)
    squeezed = channel(**{"shaper.3.map": half})
    assert squeezed.peak_v(5.0) == pytest.approx(base.peak_v(5.0), rel=1e-9)
    assert squeezed.peak_v(300.0) < 0.95 * base.peak_v(300.0)


@pytest.mark.parametrize("bump", [0.2, -0.2])
def test_straight_line_deviation_finds_a_bump_of_either_sign(bump):
    charges = np.linspace(0, 300, 301)
    peaks = 2e-3 * charges + 0.01
    peaks[150] += bump
    deviation = model.straight_line_deviation(charges, peaks)
    assert int(np.argmax(np.abs(deviation))) == 150
    assert np.sign(deviation[150]) == np.sign(bump)


def test_compression_of_the_design():
    example = model.load(DESIGN)
    expected = 100 * (1 - example.peak_v(300.0) / (3 * example.peak_v(100.0)))
    assert example.compression_pct() == pytest.approx(expected)
    assert 3 < example.compression_pct() < 12


# Noise

def test_log_grid_integration():
    frequency = np.logspace(0, 6, 7)
    assert model.integrate_log(frequency, 1 / frequency) == pytest.approx(math.log(1e6), rel=1e-12)
    assert model.integrate_log(frequency, frequency**2) == pytest.approx((1e18 - 1) / 3, rel=1e-12)
    corner = 1e6
    frequency = np.logspace(3, 11, 81)
    lorentzian = 1 / (1 + (frequency / corner) ** 2)
    assert model.integrate_log(frequency, lorentzian) == pytest.approx(corner * math.pi / 2, rel=0.01)


def quiet(level, **changes):
    """The design with every noise density tiny except those given."""
    frequency = [1e3, 1e6, 1e9]
    noise = {"frequency_hz": frequency, **{name: [1e-60] * 3 for name in model.NOISE_DENSITIES}}
    noise.update({name: [value] * 3 for name, value in level.items()})
    return channel(noise=noise, **changes)


def test_enc_of_flat_driver_noise():
    level = 1e-15
    example = quiet({"driver_v2_hz": level})
    rms = math.sqrt(level * (1e9 - 1e3))
    assert example.enc_e() == pytest.approx(rms / (example.linear_peak_v(1.0) * model.ELECTRON / model.FEMTO), rel=1e-9)
    assert example.enc_shares_e()["driver"] == pytest.approx(example.enc_e(), rel=1e-6)


def test_shaper_noise_passes_the_driver():
    example = quiet({"shaper_v2_hz": 1e-15}, driver={"name": "driver", "gain": 2.0, "zeros": [], "poles": [1e-13]})
    assert example.noise_rms_v() == pytest.approx(2.0 * math.sqrt(1e-15 * (1e9 - 1e3)), rel=1e-3)


def test_white_parallel_noise_meets_parseval():
    # a huge blocking capacitor makes the wire and input nodes one, so the wire chain is the input chain
    example = quiet({"parallel_a2_hz": 1.0}, detector__c_block=1e-3)
    step = 0.02e-9
    impulse = np.zeros(int(3e-6 / step))
    impulse[0] = 1 / step
    energy = np.sum(example.to_output.response(impulse, step) ** 2) * step
    print(f"white input: {example.noise_rms_v():.4g} V rms, Parseval {math.sqrt(energy / 2):.4g} V rms")
    assert example.noise_rms_v() == pytest.approx(math.sqrt(energy / 2), rel=0.02)


def test_series_noise_grows_with_the_capacitance():
    # with a large loop gain the series noise at the output is e (C_total / Cf), and the charge gain stays put
    example = quiet({"series_v2_hz": 1e-18}, preamp__a0=1e7, detector__c_block=1e-6)
    preamp = example.params["preamp"]
    fixed = preamp["c_in"] + preamp["c_f"]
    ratio = example.with_wire(40e-12).enc_shares_e()["series"] / example.enc_shares_e()["series"]
    expected = math.sqrt(((40e-12 + fixed) ** 2 + (preamp["c_dummy"] + fixed) ** 2)
                         / ((20e-12 + fixed) ** 2 + (preamp["c_dummy"] + fixed) ** 2))
    print(f"series ENC at 40 pF over 20 pF: {ratio:.4f}, expected {expected:.4f}")
    assert ratio == pytest.approx(expected, rel=5e-3)


def test_shared_series_noise_cancels_against_a_matched_dummy():
    matched = 20e-12 * 470e-12 / 490e-12
    base = quiet({"series_v2_hz": 1e-18, "common_v2_hz": 1e-16}, preamp__c_dummy=matched)
    without = quiet({"series_v2_hz": 1e-18}, preamp__c_dummy=matched)
    print(f"shared noise: {base.enc_e():.0f} e against {without.enc_e():.0f} e at 20 pF, "
          f"{base.with_wire(40e-12).enc_e():.0f} e against {without.with_wire(40e-12).enc_e():.0f} e at 40 pF")
    assert base.enc_e() == pytest.approx(without.enc_e(), rel=1e-2)
    assert base.with_wire(40e-12).enc_e() > 1.5 * without.with_wire(40e-12).enc_e()


def test_design_figures():
    example = model.load(DESIGN)
    figures = (example.gain_mv_fc(), example.peak_time_s() * 1e9, example.enc_e(), example.nearest_code(5.0))
    print("design: gain {:.3f} mV/fC, peak at {:.2f} ns, ENC {:.0f} e, code {} for 5 fC".format(*figures))
    assert figures[0] == pytest.approx(1.95, abs=0.01)
    assert figures[1] == pytest.approx(12.1, abs=0.1)
    assert figures[2] == pytest.approx(2582, abs=15)
    assert figures[3] == 14
    shares = example.enc_shares_e()
    assert math.sqrt(sum(value**2 for value in shares.values())) == pytest.approx(figures[2], rel=1e-3)


# Threshold

def test_comparator_peak_without_coupling_follows_the_output():
    example = channel(threshold__tau_coupling=[1.0], driver={"name": "driver", "gain": 2.2, "zeros": [], "poles": [1e-13]})
    expected = example.linear_peak_v(1.0) * example.params["threshold"]["g_limiter"] / 2.2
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
    example = model.load(DESIGN)
    result = example.pileup(rate_hz=0, duration_s=20e-6, settle_s=0)
    assert result.pulses == 0
    assert result.baseline_shift_v == 0.0
    assert result.nominal_peak_v == pytest.approx(example.peak_v(model.PILEUP_EQUIVALENT_FC), rel=0.02)


def test_pileup_repeats_with_its_seed():
    example = model.load(DESIGN)
    first = example.pileup(duration_s=100e-6, seed=3, settle_s=0)
    again = example.pileup(duration_s=100e-6, seed=3, settle_s=0)
    other = example.pileup(duration_s=100e-6, seed=4, settle_s=0)
    assert (again.pulses, again.error_fc, again.baseline_shift_v) == (first.pulses, first.error_fc, first.baseline_shift_v)
    assert (other.pulses, other.error_fc) != (first.pulses, first.error_fc)
    assert 15 <= first.pulses <= 45


def test_isolated_pulses_measure_their_charge_alone():
    example = model.load(DESIGN)
    result = example.pileup(rate_hz=20e3, duration_s=1e-3, seed=1, settle_s=0)
    print(f"isolated: {result.pulses} pulses, errors {result.error_pct}")
    assert result.pulses >= 8
    assert max(abs(value) for value in result.error_pct.values()) < 0.2
    assert result.piled_up == 0
    assert result.doubles == 0


def test_spectrum_reaches_the_compression():
    example = channel(detector__r_bias=20e3)
    result = example.pileup(duration_s=2e-3, seed=1)
    print(f"{result.pulses} pulses, mean {result.mean_charge_fc:.1f} fC (as {result.mean_equivalent_fc:.1f} fC in "
          f"1 ns), {result.beyond_top} beyond the 300 fC peak, {result.compression_99_pct:.2f}% compression at the "
          f"99th percentile")
    assert result.mean_charge_fc == pytest.approx(example.equivalent_mean_fc(), rel=0.1)
    assert result.mean_equivalent_fc == pytest.approx(model.PILEUP_EQUIVALENT_FC, rel=1e-9)
    assert result.beyond_top >= 5
    assert result.compression_99_pct > example.compression_pct()


def test_tail_pulse_peaks_lower_than_its_charge_in_1_ns():
    # the ion tail spreads most of the charge past the shaping time
    example = model.load(DESIGN)
    ratio = example.linear_tail_peak_v() / example.unit_peak[1]
    print(f"tail pulse peak per fC against 1 ns: {ratio:.3f}")
    assert 0.2 < ratio < 0.45
    assert example.equivalent_mean_fc() == pytest.approx(model.PILEUP_EQUIVALENT_FC / ratio, rel=1e-9)


def test_baseline_shift_is_not_counted_as_pileup():
    # 100 kohm shortens the coupling to 49 us; the shift is then large against the median error
    example = channel(detector__r_bias=100e3)
    result = example.pileup(rate_hz=300e3, duration_s=1.2e-3, seed=1)
    shift_fc = result.baseline_shift_v / example.unit_peak[1]
    print(f"baseline {shift_fc:.3f} fC, median error {result.error_fc[50]:.3f} fC")
    assert shift_fc < -0.5
    assert abs(result.error_fc[50]) < 0.2 * abs(shift_fc)


def test_pileup_baseline_balances_the_pulse_area():
    # 100 kohm shortens the coupling to 49 us, so the train settles in a short run
    example = channel(detector__r_bias=100e3)
    rate = 300e3
    result = example.pileup(rate_hz=rate, duration_s=1.2e-3, seed=1)
    time, output = example.tail_pulse()
    area = np.sum(output[time < 2e-6]) * (time[1] - time[0]) * result.mean_charge_fc / model.TAIL_CHARGE_FC
    print(f"baseline {1e3 * result.baseline_shift_v:.3f} mV, expected {-1e3 * rate * area:.3f} mV")
    assert result.baseline_shift_v == pytest.approx(-rate * area, rel=0.15)


def test_double_pulse_share_follows_poisson():
    # at 3 MHz a long train gives many doubles, so the share is checked against its counting error
    example = channel(detector__r_bias=20e3)
    rate = 3e6
    result = example.pileup(rate_hz=rate, duration_s=1.5e-3, seed=2)
    expected = 1 - math.exp(-2 * rate * result.double_window_s)
    print(f"doubles {result.doubles} of {result.pulses}: {100 * result.double_share:.2f} +- "
          f"{100 * result.double_error:.2f} %, Poisson {100 * expected:.2f} %")
    assert result.double_error == pytest.approx(model.counting_error(result.doubles, result.pulses))
    assert abs(result.double_share - expected) < 4 * result.double_error


def test_counting_error():
    assert model.counting_error(25, 100) == pytest.approx(math.sqrt(0.25 * 0.75 / 100))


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
    ({"preamp.c_dummy": None}, "preamp.c_dummy"),
    ({"noise": None}, "noise"),
    ({"corner": None}, "corner"),
    ({"mode": ""}, "mode"),
    ({"detector.charge_sign": 0.5}, "detector.charge_sign"),
    ({"shaper": []}, "shaper"),
    ({"shaper.1.poles": []}, "shaper[1].poles"),
    ({"shaper.0.gain": 0}, "shaper[0].gain"),
    ({"shaper.2.tau": 1e-9}, "shaper[2].tau"),
    ({"shaper.1.zeros": [1e-9, -1e-9]}, "shaper[1].zeros[1]"),
    ({"driver.map.at": "middle"}, "driver.map.at"),
    ({"driver.map.level_v": [0.1, 0.2]}, "driver.map"),
    ({"driver.map.output_v": [0.0, -1.0]}, "driver.map.output_v"),
    ({"swing.level_v": [1.0, -1.0]}, "swing.level_v"),
    ({"threshold.dac_a": [1e-7] * 31}, "threshold.dac_a"),
    ({"noise.series_v2_hz": [1e-18] * 3}, "noise.series_v2_hz"),
    ({"noise.common_v2_hz": None}, "noise.common_v2_hz"),
    ({"noise.parallel_a2_hz": [0.0] * 22}, "noise.parallel_a2_hz[0]"),
    ({"preamp.c_f": 0}, "preamp.c_f"),
    ({"driver.gain": "2.2"}, "driver.gain"),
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
    done = subprocess.run([sys.executable, str(ROOT / "model" / "olotail_model.py"), str(path), "--pileup-ms", "0.3"],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert {"gain_mv_fc", "peak_time_ns", "residue_pct", "enc_e", "enc_series_e", "enc_parallel_e", "enc_shaper_e",
            "enc_driver_e", "enc_40pf_e", "lsb_fc", "worst_step_fc", "code_5fc", "inl_pct", "compression_pct",
            "pileup_baseline_mv", "pileup_double_pct", "pileup_share_pct"} <= set(figures)
    assert float(figures["gain_mv_fc"]) > 1.0


def test_command_line_fails_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "model" / "olotail_model.py"), str(tmp_path / "none.json")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "none.json" in done.stderr
    assert done.stdout == ""
