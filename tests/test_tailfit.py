"""Tail-fit measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import tailfit  # noqa: E402

TIME = tailfit.TIME


def pulse_with_tail(level):
    """A 10 ns triangle peaking at 20 ns, then a flat tail at the given share of the peak."""
    output = np.interp(TIME, [0, 20e-9, 30e-9], [0, 1, 0], right=0.0)
    output[TIME > 60e-9] = level
    return output


def test_positive_tail():
    peak_time, residue = tailfit.peak_and_residue(pulse_with_tail(0.03))
    assert peak_time == pytest.approx(20e-9, abs=0.1e-9)
    assert residue == pytest.approx(0.03, rel=1e-6)


def test_undershoot_counts_by_size():
    _, residue = tailfit.peak_and_residue(pulse_with_tail(-0.05))
    assert residue == pytest.approx(0.05, rel=1e-6)


def test_window_starts_40_ns_after_peak():
    output = pulse_with_tail(0.0)
    output[(TIME > 50e-9) & (TIME < 59e-9)] = 0.5
    assert tailfit.peak_and_residue(output)[1] == 0.0


def test_avalanche_current_carries_unit_charge():
    current = tailfit.avalanche_current(TIME)
    assert current.sum() * tailfit.STEP == pytest.approx(1.0, rel=1e-9)
    assert current[TIME > tailfit.CUT].max() == 0.0
    assert current[0] / current[int(1e-9 / tailfit.STEP)] == pytest.approx(2.0, rel=1e-3)


def test_worst_residue_takes_the_larger_of_unequal_scales(monkeypatch):
    for residues in ((0.01, 0.04), (0.04, 0.01)):
        monkeypatch.setattr(tailfit, "SCALES", (0.8, 1.2))
        table = dict(zip((0.8, 1.2), residues))
        monkeypatch.setattr(tailfit, "response", lambda system, current: system)
        monkeypatch.setattr(tailfit, "chain", lambda *values: pulse_with_tail(table[values[-1]]))
        assert tailfit.worst_residue((1, 1, 1, 1)) == pytest.approx(0.04)


def test_nominal_chain_peaks_near_13_ns():
    values = (20e-9, 45e-9, 2.7e-9, 3.0e-9)
    assert tailfit.peaking(values) == pytest.approx(13e-9, abs=1.5e-9)


@pytest.mark.parametrize("bad", [np.zeros_like(TIME), np.full_like(TIME, np.nan), np.ones(10)])
def test_bad_response_fails(bad):
    with pytest.raises(ValueError):
        tailfit.peak_and_residue(bad)
