"""Gain budget testbench tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import budget  # noqa: E402
from ngspice_batch import BenchFailure  # noqa: E402

PEAKS = {"pre": 8.7e-3, "gate": 6.4e-3, "stage1": 5.5e-3, "stage2": 8.4e-3, "stage3": 10.4e-3,
         "shaper": 8.7e-3, "driver": 19.7e-3, "limiter": 70e-3}
KEYS = [("shaper", "XM1p"), ("shaper", "XT2"), ("driver", "XTa")]


def output(peaks=PEAKS, margins=(0.12, 0.05, 0.2)):
    lines = [f"peak_{label}          =  {value:.6e} at=  3.1e-08" for label, value in peaks.items()]
    lines += [f"drop_{label} = 3.000000e-01" for label in budget.DROPS]
    lines += [f"vsat_{index} = {value:.6e}" for index, value in enumerate(margins)]
    return "\n".join(lines) + "\n"


def test_gains_are_ratios_of_peaks():
    figures = budget.figures(output(), KEYS)
    assert figures["preamp_mv_fc"] == pytest.approx(0.87, rel=1e-6)
    assert figures["stage2_gain"] == pytest.approx(8.4 / 5.5, rel=1e-6)
    assert figures["driver_gain"] == pytest.approx(19.7 / 8.7, rel=1e-6)
    assert figures["channel_mv_fc"] == pytest.approx(1.97, rel=1e-6)
    assert figures["stage1_drop_mv"] == pytest.approx(300, rel=1e-6)


def test_product_of_the_gains_is_the_channel_gain():
    figures = budget.figures(output(), KEYS)
    product = figures["preamp_mv_fc"]
    for name in ("pz_network", "stage1", "stage2", "stage3", "output_rc", "driver"):
        product *= figures[f"{name}_gain"]
    assert product == pytest.approx(figures["channel_mv_fc"], rel=1e-9)


def test_worst_margin_in_both_orders():
    assert budget.figures(output(margins=(0.12, 0.05, 0.2)), KEYS)["shaper_margin_mv"] == pytest.approx(50)
    assert budget.figures(output(margins=(0.05, 0.12, 0.2)), KEYS)["shaper_margin_mv"] == pytest.approx(50)


def test_missing_peak_fails():
    peaks = dict(PEAKS)
    del peaks["stage3"]
    with pytest.raises(BenchFailure, match="peak_stage3"):
        budget.figures(output(peaks), KEYS)


def test_dead_node_fails():
    with pytest.raises(BenchFailure, match="no signal"):
        budget.figures(output({**PEAKS, "stage2": 0.0}), KEYS)


def test_garbled_value_fails():
    with pytest.raises(BenchFailure, match="vsat_1"):
        budget.figures(output().replace("vsat_1 = 5.000000e-02", "vsat_1 = nan-ish"), KEYS)
