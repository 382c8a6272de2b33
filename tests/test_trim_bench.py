"""Trim bench tests"""

import importlib.util
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "trim.py"
spec = importlib.util.spec_from_file_location("trim_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def levels(text):
    values = text.split()
    return [(float(time.rstrip("n")) * 1e-9, float(level)) for time, level in zip(values[::2], values[1::2])]


def progress(text):
    print(f"test_trim_bench: {text}", flush=True)


# Pulse trains

def test_tp_train_falls_by_each_step_in_1_ns():
    starts, stop, text = bench.tp_train([0.1, 0.05], 1)
    points = np.array(levels(text))
    assert starts == pytest.approx([50e-9, 370e-9])
    assert stop == pytest.approx(470e-9)
    np.testing.assert_allclose(points[1:5], [[50e-9, 0.6], [51e-9, 0.5], [91e-9, 0.5], [241e-9, 0.6]], atol=1e-12)
    np.testing.assert_allclose(points[6], [371e-9, 0.55], atol=1e-12)


def test_tp_train_repeats_each_step():
    starts, _, _ = bench.tp_train([0.08, 0.09], 3)
    assert len(starts) == 6


def test_tp_train_refuses_a_step_outside_the_injector():
    for step in (0.6, 0.0, -0.05):
        with pytest.raises(bench.BenchFailure):
            bench.tp_train([step], 1)


def test_wire_train_carries_each_charge_in_1_ns():
    starts, stop, text = bench.wire_train([5.0, 2.5], 2)
    points = np.array(levels(text))
    assert starts == pytest.approx([50e-9, 370e-9, 690e-9, 1010e-9])
    assert stop == pytest.approx(1110e-9)

    # Charge of each pulse from its current, and its width at half height
    for index, expected in enumerate([5.0, 5.0, 2.5, 2.5]):
        start = starts[index]
        inside = points[(points[:, 0] >= start - 1e-15) & (points[:, 0] <= start + 1e-9 + 1e-15)]
        charge = np.trapezoid(inside[:, 1], inside[:, 0]) * 1e15
        assert charge == pytest.approx(expected, rel=1e-6)
        assert inside[:, 1].max() == pytest.approx(expected * 1e-15 / 0.9e-9, rel=1e-6)
        assert inside[0, 0] == pytest.approx(start, abs=1e-15)
        assert inside[-1, 0] == pytest.approx(start + 1e-9, abs=1e-15)
    assert points[:, 1].min() >= 0


def test_wire_train_refuses_a_charge_outside_its_range():
    for charge in (0.0, -1.0, 150.0):
        with pytest.raises(bench.BenchFailure):
            bench.wire_train([charge], 1)


# Injector calibration

def ramp_current(farads, step, start=2e-9, ramp=20e-9, end=30e-9, points=200):
    """Current out of the input while tp falls by step as a ramp, sampled unevenly."""
    time = np.unique(np.concatenate([np.linspace(0, end, points), [start, start + ramp]]))
    current = np.where((time > start) & (time < start + ramp), farads * step / ramp, 0.0)
    return time, current


def test_charge_per_volt_of_a_known_ramp():
    time, current = ramp_current(50.7e-15, 0.1)
    value = bench.charge_per_volt(time, current, 0.0, 30e-9, 0.1)
    progress(f"known ramp: {value:.3f} fF against 50.7 fF")
    assert value == pytest.approx(50.7, rel=2e-2)
    time, current = ramp_current(50.7e-15, 0.1, points=3000)
    assert bench.charge_per_volt(time, current, 0.0, 30e-9, 0.1) == pytest.approx(50.7, rel=1e-3)


def test_charge_per_volt_counts_only_its_window():
    time, current = ramp_current(50.7e-15, 0.1, points=3000)
    late = time > 25e-9
    current = current + np.where(late, 1e-6, 0.0)
    assert bench.charge_per_volt(time, current, 0.0, 25e-9, 0.1) == pytest.approx(50.7, rel=1e-3)


@pytest.mark.parametrize("farads, step", [
    (-50.7e-15, 0.1),
    (101.4e-15, 0.1),
    (25.0e-15, 0.1),
])
def test_charge_per_volt_refuses_a_wrong_sign_or_size(farads, step):
    time, current = ramp_current(farads, step, points=3000)
    with pytest.raises(bench.BenchFailure):
        bench.charge_per_volt(time, current, 0.0, 30e-9, step)


def test_charge_per_volt_refuses_a_short_record_or_a_rise():
    time, current = ramp_current(50.7e-15, 0.1, points=3000)
    keep = time < 20e-9
    with pytest.raises(bench.BenchFailure):
        bench.charge_per_volt(time[keep], current[keep], 0.0, 30e-9, 0.1)
    with pytest.raises(bench.BenchFailure):
        bench.charge_per_volt(time, current, 0.0, 30e-9, -0.1)


def test_injector_pulser_converts_with_the_measured_injector():
    class Recorder:
        def fire_tp(self, code, steps, pulses, temperature):
            self.steps = steps
            return [0] * len(steps)

    channel = Recorder()
    bench.InjectorPulser(channel, 50.7).fire(14, [5.0, 2.5], 1, 27)
    assert channel.steps == pytest.approx([0.094594, 0.047297], rel=1e-4)
    bench.InjectorPulser(channel, 55.0).fire(14, [5.0], 1, 27)
    assert channel.steps == pytest.approx([5.0 * 470 / 490 / 55.0], rel=1e-9)


# Hit counting

def hit_wave(edges, stop, width=5e-9):
    time = np.linspace(0, stop, 20001)
    hit = np.zeros_like(time)
    for edge in edges:
        hit[(time >= edge) & (time < edge + width)] = 1.2
    return time, hit


def test_hits_are_counted_in_their_own_slot():
    starts = [50e-9, 550e-9, 1050e-9]
    time, hit = hit_wave([62e-9, 1063e-9], 1150e-9)
    assert bench.count_hits(time, hit, starts, 1150e-9, 0.6) == [1, 0, 1]


def test_two_hits_from_one_pulse_fail():
    starts = [50e-9, 550e-9]
    time, hit = hit_wave([62e-9, 300e-9], 650e-9)
    with pytest.raises(bench.BenchFailure):
        bench.count_hits(time, hit, starts, 650e-9, 0.6)


def test_hit_high_at_a_pulse_start_fails():
    starts = [50e-9, 550e-9]
    time, hit = hit_wave([545e-9], 650e-9, width=20e-9)
    with pytest.raises(bench.BenchFailure):
        bench.count_hits(time, hit, starts, 650e-9, 0.6)


def test_a_pulse_inside_the_hold_off_fails():
    starts = [50e-9, 370e-9]
    time, hit = hit_wave([62e-9], 470e-9)
    _, short = hit_wave([67e-9], 470e-9, width=250e-9)
    assert bench.count_hits(time, hit, starts, 470e-9, 0.6, short) == [1, 0]
    _, long = hit_wave([67e-9], 470e-9, width=320e-9)
    with pytest.raises(bench.BenchFailure) as failure:
        bench.count_hits(time, hit, starts, 470e-9, 0.6, long)
    assert "pulse 2" in str(failure.value)


def fake_ngspice(monkeypatch, log_text, exit_code=0):
    class Done:
        returncode = exit_code

    def run(command, cwd, stdout, stderr, stdin):
        stdout.write(log_text)
        return Done()

    monkeypatch.setattr(subprocess, "run", run)


def test_simulate_returns_the_log(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "Doing analysis at TEMP = -20.000000\nprobe_level = 1.0029\n")
    output = bench.simulate("run", "* deck\n", tmp_path)
    assert bench.read_temperatures(output) == [-20.0]
    assert bench.read_level(output, "probe_level", "run") == pytest.approx(1.0029)


@pytest.mark.parametrize("log_text, exit_code", [
    ("probe_level = 1.0\n", 1),
    ("Error: timestep too small\nprobe_level = 1.0\n", 0),
    ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-07\n", 0),
])
def test_simulate_fails_on_a_crash_or_error(tmp_path, monkeypatch, log_text, exit_code):
    fake_ngspice(monkeypatch, log_text, exit_code)
    with pytest.raises(bench.BenchFailure):
        bench.simulate("run", "* deck\n", tmp_path)


def test_missing_level_fails():
    with pytest.raises(bench.BenchFailure):
        bench.read_level("probe_level = nan\n", "probe_level", "run")


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VMID"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchFailure):
        bench.SpiceChannel()


# Checks on the runs of one sample

def bare_channel(tmp_path, monkeypatch):
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_VMID", "0.6")):
        monkeypatch.setenv(name, value)
    return bench.SpiceChannel()


def test_a_changed_mismatch_draw_fails(tmp_path, monkeypatch):
    channel = bare_channel(tmp_path, monkeypatch)
    channel.check_sample("one", (27.0, 1.2), 0.961260)
    channel.check_sample("two", (27.0, 1.2), 0.961262)
    channel.check_sample("three", (-20.0, 1.08), 0.995594)
    with pytest.raises(bench.BenchFailure):
        channel.check_sample("four", (27.0, 1.2), 0.961300)


# Probe levels at the four ends of a channel whose temperature and supply both took
ENDS_TOOK = {(-20.0, 1.08): 0.8922, (-20.0, 1.32): 1.1024, (85.0, 1.08): 0.8124, (85.0, 1.32): 1.0156}


@pytest.mark.parametrize("stuck", ["temperature", "supply", "missing"])
def test_an_end_that_does_not_take_fails(tmp_path, monkeypatch, stuck):
    channel = bare_channel(tmp_path, monkeypatch)
    channel.levels.update(ENDS_TOOK)
    channel.check_points()
    if stuck == "temperature":
        channel.levels[(85.0, 1.08)] = 0.8925
    elif stuck == "supply":
        channel.levels[(85.0, 1.32)] = 0.8130
    else:
        del channel.levels[(-20.0, 1.32)]
    with pytest.raises(bench.BenchFailure) as failure:
        channel.check_points()
    progress(str(failure.value))


def test_the_ends_take_their_own_supply_and_half_of_it_as_vmid(tmp_path, monkeypatch):
    channel = bare_channel(tmp_path, monkeypatch)
    assert channel.supplies(None) == (1.2, 0.6)
    assert channel.supplies(1.08) == (1.08, 0.54)
    assert channel.supplies(1.32) == (1.32, 0.66)


# Main run against a channel of known thresholds

COLLECTION = 470 / 490


class FakeChannel:
    """Fires above known thresholds: through the injector in V of tp at 27 C, on the wire in fC at each point."""

    def __init__(self, injector_ff, detector_thresholds, wire_thresholds):
        self.injector = injector_ff
        self.tp = {code: value * COLLECTION / injector_ff for code, value in detector_thresholds.items()}
        self.wire = wire_thresholds
        self.vdd = 1.2
        self.runs = 0
        self.seen = []
        self.checked = False

    def injector_ff(self):
        self.runs += 1
        return self.injector

    def fire_tp(self, code, steps, pulses, temperature):
        self.runs += 1
        self.seen.append(("tp", code, temperature))
        assert temperature == 27
        return [pulses if step > self.tp[code] else 0 for step in steps]

    def fire_wire(self, code, charges, pulses, temperature, vdd=None):
        vdd = self.vdd if vdd is None else vdd
        self.runs += 1
        self.seen.append(("wire", code, temperature, vdd))
        return [pulses if charge > self.wire[(code, temperature, vdd)] else 0 for charge in charges]

    def check_points(self):
        self.checked = True


def ladder(lowest_code_below, below=0.125, step=0.2):
    """Detector thresholds of every code, with the given code the last one below 5 fC."""
    return {code: 5.0 - below + (code - lowest_code_below) * step for code in range(32)}


def wire_ladder(code, residual, ends):
    """Wire thresholds of one code at 27 C and 1.2 V and at the four ends, as errors from 5 fC."""
    points = {(code, 27, 1.2): 5.0 + residual}
    for (temperature, vdd, _), error in zip(bench.ENDS, ends):
        points[(code, temperature, vdd)] = 5.0 + error
    return points


# Thresholds sit halfway between the scan's 0.05 fC points, so each 50% point comes out exact.
# Every end has its own error, so a bench that drops an end, swaps two of them or loses a sign
# prints other figures; the worst sits at a different end in each case, and once at 27 C.
@pytest.mark.parametrize("residual, ends, error", [
    (0.075, (-0.325, 0.125, 0.225, -0.175), 0.325),
    (-0.025, (0.125, -0.375, 0.025, 0.275), 0.375),
    (0.075, (0.125, -0.075, 0.425, -0.175), 0.425),
    (0.025, (-0.125, 0.175, 0.025, -0.475), 0.475),
    (0.275, (-0.125, 0.175, 0.075, -0.025), 0.275),
])
def test_main_run_reports_the_detector_error_at_the_four_ends(tmp_path, residual, ends, error):
    # Code 13 at 4.875 fC and code 14 at 5.075 fC, so code 14 is kept
    # A bench that takes the design's 50 fF or leaves out the collection keeps code 16 or 15.
    thresholds = ladder(13)
    channel = FakeChannel(55.0, thresholds, wire_ladder(14, residual, ends))
    figures = bench.run(channel, tmp_path, "fake channel", log=progress)
    progress(f"figures {figures}")

    assert figures["error_fc"] == pytest.approx(error, abs=1e-9)
    for (_, _, name), expected in zip(bench.ENDS, ends):
        assert figures[f"error_{name}_fc"] == pytest.approx(expected, abs=1e-9)
    assert figures["residual_fc"] == pytest.approx(residual, abs=1e-9)
    assert figures["untrimmed_fc"] == pytest.approx(0.075, abs=1e-9)
    assert figures["injector_ff"] == pytest.approx(55.0)
    assert channel.checked
    assert {entry for entry in channel.seen if entry[0] == "wire"} == {
        ("wire", 14, 27, 1.2), ("wire", 14, -20, 1.08), ("wire", 14, -20, 1.32), ("wire", 14, 85, 1.08),
        ("wire", 14, 85, 1.32)}
    assert (tmp_path / "code14_27C.scurve").exists()
    assert sorted(str(path.relative_to(tmp_path / "wire")) for path in (tmp_path / "wire").rglob("*.scurve")) == [
        "1.08V/code14_-20C.scurve", "1.08V/code14_85C.scurve", "1.2V/code14_27C.scurve",
        "1.32V/code14_-20C.scurve", "1.32V/code14_85C.scurve"]


# Cold ends at 4.875 fC (1.08 V) and 4.275 fC (1.32 V) about a trim point of 4.975 fC: a supply step
# of 0.6 fC and a cold drift of -0.4 fC, which at 85 C is +0.494 fC
@pytest.mark.parametrize("found, temperature, vdd, expected", [
    ({}, -20, 1.08, 4.975),
    ({(-20, 1.08): 4.875}, -20, 1.32, 4.975),
    ({(-20, 1.08): 4.875, (-20, 1.32): 4.275}, 85, 1.08, 4.975 + 0.4 * 58 / 47 + 0.3),
    ({(-20, 1.08): 4.875, (-20, 1.32): 4.275}, 85, 1.32, 4.975 + 0.4 * 58 / 47 - 0.3),
    ({(-20, 1.08): 4.875, (-20, 1.32): 4.275, (85, 1.08): 6.1}, 85, 1.32, 5.5),
    ({(-20, 1.08): 4.875, (-20, 1.32): 4.275, (85, 1.32): 5.2}, 85, 1.08, 5.8),
])
def test_an_end_starts_from_the_ends_already_found(found, temperature, vdd, expected):
    assert bench.end_guess(found, 4.975, temperature, vdd) == pytest.approx(expected, abs=1e-9)


def test_the_ends_carry_the_names_of_their_rows():
    assert [(temperature, vdd) for temperature, vdd, _ in bench.ENDS] == [(-20, 1.08), (-20, 1.32), (85, 1.08),
                                                                          (85, 1.32)]
    assert [name for _, _, name in bench.ENDS] == ["cold_low", "cold_high", "hot_low", "hot_high"]


def test_an_end_far_from_the_trim_point_is_still_found(tmp_path):
    # Both 1.08 V ends lie 0.6 fC above the 27 C threshold, outside the first window
    thresholds = ladder(13)
    channel = FakeChannel(50.7, thresholds, wire_ladder(14, 0.075, (0.625, -0.525, 0.575, -0.475)))
    figures = bench.run(channel, tmp_path, "fake channel", log=progress)
    assert figures["error_fc"] == pytest.approx(0.625, abs=1e-9)
    assert figures["error_hot_low_fc"] == pytest.approx(0.575, abs=1e-9)


def test_main_run_scans_the_design_code_when_it_is_not_in_the_bracket(tmp_path):
    thresholds = ladder(17)
    channel = FakeChannel(48.0, thresholds, wire_ladder(18, 0.025, (-0.125, 0.075, 0.175, -0.025)))
    figures = bench.run(channel, tmp_path, "fake channel", log=progress)
    assert ("tp", 14, 27) in channel.seen
    assert figures["untrimmed_fc"] == pytest.approx(-0.725, abs=0.05 + 1e-9)
    assert figures["error_fc"] == pytest.approx(0.175, abs=1e-9)


def test_main_run_stops_on_a_channel_that_cannot_be_trimmed(tmp_path):
    thresholds = {code: 6.0 + 0.2 * code for code in range(32)}
    channel = FakeChannel(50.7, thresholds, {})
    with pytest.raises(bench.routine.TrimRefused):
        bench.run(channel, tmp_path, "fake channel", log=progress)


# Operating point carried between runs

CASES = Path(__file__).resolve().parent / "cases" / "trim"


def test_nodeset_keeps_the_node_levels_alone(tmp_path):
    path = bench.write_nodeset(CASES / "operating_point.txt", tmp_path / "nodeset.inc")
    lines = path.read_text().splitlines()
    assert len(lines) == 13
    assert ".nodeset v(xchannel.lim_p)=9.6126030244e-01" in lines
    assert ".nodeset v(in)=4.3553761333e-01" in lines
    assert not any("#" in line for line in lines)


@pytest.mark.parametrize("name", ["operating_point_nan.txt", "operating_point_cut.txt", "operating_point_short.txt", "no_such_file.txt"])
def test_a_bad_operating_point_fails(tmp_path, name):
    with pytest.raises(bench.BenchFailure) as failure:
        bench.write_nodeset(CASES / name, tmp_path / "nodeset.inc")
    progress(str(failure.value))


def test_deck_prints_its_operating_point_only_when_asked():
    arguments = ("header.spice", "cells.spice", 14, -20, 1e-6, 1.08, 0.54, "* source\n", ["v(hit)"], "wire")
    first = bench.deck(*arguments, operating_point="op_-20C_1.08V.txt")
    later = bench.deck(*arguments, nodeset="nodeset_-20C_1.08V.inc")
    assert first.index("option temp=-20") < first.index("\nop\nprint all > op_-20C_1.08V.txt") < first.index("\ntran ")
    assert ".include \"nodeset" not in first
    assert ".include \"nodeset_-20C_1.08V.inc\"" in later
    assert "print all" not in later
    assert "vdd vdd 0 1.08\nvmid vmid 0 0.54" in first
    assert "ven enable 0 1.08" in first


# One channel run with ngspice replaced

def fake_run(tmp_path, edges, temperature, level=0.9613, supply=None):
    """A stand-in for simulate that writes hit edges and an operating point as ngspice would."""
    decks = []

    def run(name, text, folder):
        decks.append(text)
        vdd = float(re.search(r"(?m)^vdd vdd 0 (\S+)$", text).group(1))
        vmid = float(re.search(r"(?m)^vmid vmid 0 (\S+)$", text).group(1))
        time = np.linspace(0, 3e-6, 30001)
        hit = np.zeros_like(time)
        for edge in edges:
            hit[(time >= edge) & (time < edge + 5e-9)] = 1.2
        np.savetxt(folder / "wave.txt", np.column_stack([time, hit, np.zeros_like(time)]))
        kept = re.search(r"print all > (\S+)", text)
        if kept:
            (folder / kept.group(1)).write_text((CASES / "operating_point.txt").read_text())
        return (f"Doing analysis at TEMP = {temperature:.6f}\nprobe_level = {level}\n"
                f"supply_level = {vdd if supply is None else supply}\nmid_level = {vmid}\n")

    return decks, run


def test_wire_run_counts_each_charge_and_carries_its_operating_point(tmp_path, monkeypatch):
    channel = bare_channel(tmp_path, monkeypatch)
    decks, run = fake_run(tmp_path, [62e-9, 703e-9], 85)
    monkeypatch.setattr(bench, "simulate", run)
    assert channel.fire_wire(12, [4.8, 4.9, 5.0], 1, 85, 1.32) == [1, 0, 1]
    assert channel.fire_wire(12, [4.8, 4.9, 5.0], 1, 85, 1.32) == [1, 0, 1]
    assert "idet wire 0 pwl(" in decks[0]
    assert "print all > op_85C_1.32V.txt" in decks[0] and "nodeset_85C_1.32V.inc" in decks[1]
    assert "print all" not in decks[1]
    assert (tmp_path / "01_wire_code12_85C_1.32V.wave").exists()

    # A new point keeps its own operating point, starting from one it has
    channel.fire_wire(12, [4.8], 1, 85, 1.08)
    assert "print all > op_85C_1.08V.txt" in decks[2] and "nodeset_85C_1.32V.inc" in decks[2]


def test_a_supply_that_does_not_take_fails(tmp_path, monkeypatch):
    channel = bare_channel(tmp_path, monkeypatch)
    _, run = fake_run(tmp_path, [], 85, supply=1.2)
    monkeypatch.setattr(bench, "simulate", run)
    with pytest.raises(bench.BenchFailure) as failure:
        channel.fire_wire(12, [4.8], 1, 85, 1.08)
    assert "supply_level" in str(failure.value)


def test_run_at_another_temperature_than_asked_fails(tmp_path, monkeypatch):
    channel = bare_channel(tmp_path, monkeypatch)
    _, run = fake_run(tmp_path, [], 27)
    monkeypatch.setattr(bench, "simulate", run)
    with pytest.raises(bench.BenchFailure):
        channel.fire_wire(12, [4.8], 1, 85)


# Threshold over the supply

THRESHOLD = Path(__file__).resolve().parents[1] / "benches" / "threshold.py"
threshold_spec = importlib.util.spec_from_file_location("threshold_bench", THRESHOLD)
threshold = importlib.util.module_from_spec(threshold_spec)
threshold_spec.loader.exec_module(threshold)


class SupplyChannel:
    """Fires on the wire above a known threshold at each supply, at 27 C only."""

    def __init__(self, thresholds):
        self.thresholds = thresholds
        self.runs = 0
        self.checked = None

    def fire_wire(self, code, charges, pulses, temperature, vdd=None):
        assert (code, temperature) == (14, 27)
        self.runs += 1
        return [pulses if charge > self.thresholds[vdd] else 0 for charge in charges]

    def check_supplies(self, temperature, supplies):
        self.checked = (temperature, tuple(supplies))


# The highest threshold sits at the low supply in one case and at the high supply in the other,
# and the nominal one is never an end, so a bench that takes two fixed supplies or drops a sign fails.
@pytest.mark.parametrize("low, nominal, high, move", [
    (5.275, 5.025, 4.725, 0.55),
    (4.975, 5.025, 5.075, 0.1),
    (5.125, 4.925, 5.025, 0.2),
])
def test_threshold_over_the_supply(tmp_path, low, nominal, high, move):
    channel = SupplyChannel({1.08: low, 1.2: nominal, 1.32: high})
    figures = threshold.run(channel, tmp_path, log=progress)
    assert figures["low_fc"] == pytest.approx(low, abs=1e-9)
    assert figures["nominal_fc"] == pytest.approx(nominal, abs=1e-9)
    assert figures["high_fc"] == pytest.approx(high, abs=1e-9)
    assert figures["supply_move_fc"] == pytest.approx(move, abs=1e-9)
    assert channel.checked == (27, (1.08, 1.2, 1.32))
    assert sorted(str(path.relative_to(tmp_path)) for path in tmp_path.rglob("*.scurve")) == [
        "1.08V/code14_27C.scurve", "1.2V/code14_27C.scurve", "1.32V/code14_27C.scurve"]


def test_a_supply_without_a_run_fails_the_supply_check(tmp_path, monkeypatch):
    channel = bare_channel(tmp_path, monkeypatch)
    channel.levels[(27.0, 1.08)] = 0.8931
    with pytest.raises(bench.BenchFailure):
        channel.check_supplies(27, (1.08, 1.2, 1.32))
    channel.levels[(27.0, 1.32)] = 0.8950
    with pytest.raises(bench.BenchFailure):
        channel.check_supplies(27, (1.08, 1.2, 1.32))
    channel.levels[(27.0, 1.32)] = 1.1012
    channel.check_supplies(27, (1.08, 1.2, 1.32))
