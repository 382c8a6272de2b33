"""Trim routine tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import trim  # noqa: E402


def test_nearest_code_wins():
    assert trim.nearest({14: 4.90, 15: 5.16}) == 14
    assert trim.nearest({14: 4.80, 15: 5.05}) == 15


def test_tie_keeps_lower_code_in_both_orders():
    assert trim.nearest({14: 4.9, 15: 5.1}) == 14
    assert trim.nearest({15: 5.1, 14: 4.9}) == 14


def test_threshold_is_the_bisected_middle():
    values = {"thr_lo": 4.90, "thr_hi": 4.96}
    assert trim.threshold(values, "thr", (3.5, 6.5)) == pytest.approx(4.93)


@pytest.mark.parametrize("values", [{"thr_lo": 3.5, "thr_hi": 3.51}, {"thr_lo": 6.49, "thr_hi": 6.5}])
def test_threshold_against_a_window_end_is_unknown(values):
    assert trim.threshold(values, "thr", (3.5, 6.5)) is None


def test_wider_window_grows_and_stops_at_the_widest():
    assert trim.wider((3.5, 6.5)) == (0.5, 9.5)
    assert trim.wider(trim.WIDEST_WINDOW) == trim.WIDEST_WINDOW


def test_code_bits_drive_the_pins():
    lines = trim.set_code("13", 1.2)
    assert "let code_now = 13" in lines
    assert lines.count("alter vthr") == trim.BITS


def fake_ngspice(tmp_path, monkeypatch, log_text, exit_code=0):
    class Done:
        returncode = exit_code

    def run(command, cwd, stdout, stderr, stdin):
        stdout.write(log_text)
        return Done()

    monkeypatch.setattr(trim.subprocess, "run", run)


def test_simulate_reads_figures(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Doing analysis at TEMP = 27.000000\nthr_lo = 4.9\nthr_hi = 5.0\n")
    values, temps = trim.simulate("run", "* deck\n", tmp_path, ["thr_lo", "thr_hi"])
    assert values == {"thr_lo": 4.9, "thr_hi": 5.0}
    assert temps == [27.0]


def test_simulate_fails_on_a_missing_figure(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "thr_lo = 4.9\n")
    with pytest.raises(trim.BenchFailure):
        trim.simulate("run", "* deck\n", tmp_path, ["thr_lo", "thr_hi"])


def test_simulate_fails_on_a_garbled_log(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "thr_lo = 4.9\nError: timestep too small\nthr_hi = 5.0\n")
    with pytest.raises(trim.BenchFailure):
        trim.simulate("run", "* deck\n", tmp_path, ["thr_lo", "thr_hi"])


def test_simulate_fails_on_a_crash(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "thr_lo = 4.9\nthr_hi = 5.0\n", exit_code=1)
    with pytest.raises(trim.BenchFailure):
        trim.simulate("run", "* deck\n", tmp_path, ["thr_lo", "thr_hi"])


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(trim.BenchFailure):
        trim.Trim()
