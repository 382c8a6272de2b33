# Reference loop bench

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import margins  # noqa: E402
import refloop  # noqa: E402
from ngspice_batch import BenchFailure  # noqa: E402

CELLS = "\n".join(path.read_text() for path in sorted((ROOT / "circuits").glob("olotail_*.spice")))


def three_poles(frequency, gain, poles):
    loop = gain * np.ones_like(frequency, dtype=complex)
    for pole in poles:
        loop /= 1 + 1j * frequency / pole
    return loop


def test_each_cell_opens_at_one_gate():
    print("refloop: opening the schematic cells")
    for _, cell, device, node in refloop.LOOPS.values():
        text = refloop.opened(margins.subcircuit(CELLS, cell), cell, device, node)
        head = text.splitlines()[0].split()
        assert head[1] == f"{cell}_opened" and head[-2:] == [node, f"{node}_gate"]
        gates = [line.split()[2] for line in text.splitlines()[1:] if line.split()[:1] == [device]]
        assert gates == [f"{node}_gate"]


def test_missing_or_shared_gate_fails():
    print("refloop: a renamed follower and a second gate on the node")
    _, cell, device, node = refloop.LOOPS["lim"]
    body = margins.subcircuit(CELLS, cell)
    with pytest.raises(BenchFailure):
        refloop.opened(body.replace(f"\n{device} ", "\nXOTHER "), cell, device, node)
    with pytest.raises(BenchFailure):
        refloop.opened(body.replace("\n.ends", f"\nXEXTRA vdd {node} vss vss sg13_lv_nmos w=1u l=1u\n.ends"),
                       cell, device, node)


def test_channel_brings_each_loop_out():
    print("refloop: the channel with its opened cells")
    body = margins.subcircuit((ROOT / "circuits" / "olotail_channel.spice").read_text(), "olotail_channel")
    text, ends = refloop.opened_channel(body)
    assert ends == ["lim_out", "lim_in", "dac_out", "dac_in"]
    assert text.splitlines()[0].split()[1] == "olotail_channel_opened"
    assert text.splitlines()[0].split()[-4:] == ends
    for name, (instance, cell, _, _) in refloop.LOOPS.items():
        line = next(line for line in text.splitlines() if line.split()[:1] == [instance])
        assert line.split()[-3:] == [f"{name}_out", f"{name}_in", f"{cell}_opened"]
    with pytest.raises(BenchFailure):
        refloop.opened_channel(body.replace("olotail_limiter", "olotail_other"))


def test_margins_of_a_known_loop():
    print("refloop: margins of a three-pole loop against its closed form")
    frequency = np.logspace(3, 9, 2401)
    gain, poles = 15.0, (1e5, 30e6, 60e6)
    found = refloop.margins(frequency, three_poles(frequency, gain, poles))

    crossover = frequency[np.argmin(np.abs(np.abs(three_poles(frequency, gain, poles)) - 1))]
    phase = -np.degrees(sum(np.arctan(crossover / pole) for pole in poles))
    assert found["loop_1k"] == pytest.approx(gain, rel=1e-3)
    assert found["crossover_mhz"] == pytest.approx(crossover / 1e6, rel=1e-2)
    assert found["pm_deg"] == pytest.approx(180 + phase, abs=0.5)

    turn = frequency[np.argmin(np.abs(sum(np.arctan(frequency / pole) for pole in poles) - np.pi))]
    margin = -20 * np.log10(np.abs(three_poles(np.array([turn]), gain, poles))[0])
    assert found["gm_db"] == pytest.approx(margin, abs=0.2)


def test_loop_without_gain_fails():
    print("refloop: a loop below unity at the first point")
    frequency = np.logspace(3, 9, 601)
    with pytest.raises(BenchFailure):
        refloop.margins(frequency, three_poles(frequency, 0.5, (1e6, 1e7, 1e8)))
