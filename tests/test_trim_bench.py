"""Trim bench tests"""

import importlib.util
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


def test_train_falls_20_mv_per_fc_in_1_ns():
    starts, stop, text = bench.train([5.0, 2.5], 1)
    points = np.array(levels(text))
    assert starts == pytest.approx([50e-9, 550e-9])
    assert stop == pytest.approx(650e-9)
    np.testing.assert_allclose(points[1:5], [[50e-9, 0.6], [51e-9, 0.5], [91e-9, 0.5], [241e-9, 0.6]], atol=1e-12)
    np.testing.assert_allclose(points[6], [551e-9, 0.55], atol=1e-12)


def test_train_repeats_each_charge():
    starts, _, _ = bench.train([4.0, 4.5], 3)
    assert len(starts) == 6


def test_train_refuses_a_charge_outside_the_injector():
    with pytest.raises(bench.BenchFailure):
        bench.train([30.0], 1)
    with pytest.raises(bench.BenchFailure):
        bench.train([-1.0], 1)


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
        bench.ChannelPulser()
