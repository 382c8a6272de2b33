# Saturation margins bench

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import margins  # noqa: E402
from ngspice_batch import BenchFailure  # noqa: E402

PREAMP = (ROOT / "circuits" / "olotail_dualpre.spice").read_text()
CELLS = "\n".join(path.read_text() for path in sorted((ROOT / "circuits").glob("olotail_*.spice")))


def drawn_preamp():
    """The schematic's devices split into two renumbered fingers, the first drawn with drain and source swapped."""
    body = margins.subcircuit(PREAMP, "olotail_dualpre")
    lines = [body.splitlines()[0]]
    for number, (drain, gate, source, model) in enumerate(margins.devices(body).values()):
        lines.append(f"X{2 * number} {source} {gate} {drain} vss {model} w=1u l=0.13u")
        lines.append(f"X{2 * number + 1} {drain} {gate} {source} vss {model} w=1u l=0.13u")
    return "\n".join(lines) + "\n.ends olotail_dualpre\n"


def test_schematic_names_and_models():
    print("margins: schematic cells")
    found, drawn = margins.probes(CELLS, PREAMP)
    assert not drawn
    assert found[("shaper", "XM1p")] == "@n.xchannel.xshaper.xm1p.nsg13_lv_nmos[vsat]"
    assert found[("driver", "XPap")] == "@n.xchannel.xdriver.xpap.nsg13_lv_pmos[vsat]"
    assert found[("preamp", "XM3a")] == "@n.xchannel.xpre.xm3a.nsg13_lv_pmos[vsat]"
    assert len(found) == sum(len(names) for _, _, names in margins.GROUPS.values())


def test_drawn_preamp_found_by_nets_in_its_own_orientation():
    print("margins: drawn preamp")
    cells = re.sub(r"(?ims)^\.subckt\s+olotail_dualpre\b.*?^\.ends\b[^\n]*", drawn_preamp(), CELLS)
    found, drawn = margins.probes(cells, PREAMP)
    assert drawn
    layout = margins.devices(margins.subcircuit(cells, "olotail_dualpre"))
    for group, name in [("preamp", "XM1a"), ("preamp", "XM2b"), ("preamp", "XM3a")]:
        finger = found[(group, name)].split(".")[3]
        drain, gate, source, _ = margins.devices(margins.subcircuit(PREAMP, "olotail_dualpre"))[name]
        assert layout[finger.upper()][:3] == (drain, gate, source)


def test_drawn_preamp_missing_device_fails():
    print("margins: a device with no finger")
    layout = {"X0": ("da", "in_a", "vss", "sg13_lv_nmos")}
    schematic = {"XM1a": ("da", "in_a", "vss", "sg13_lv_nmos"), "XM2a": ("pre_a", "vcna", "da", "sg13_lv_nmos")}
    assert margins.extracted_names(schematic, layout, ["XM1a"]) == {"XM1a": "X0"}
    with pytest.raises(BenchFailure):
        margins.extracted_names(schematic, layout, ["XM2a"])


def test_swapped_finger_is_a_last_resort():
    print("margins: swapped finger")
    schematic = {"XM1a": ("da", "in_a", "vss", "sg13_lv_nmos")}
    assert margins.extracted_names(schematic, {"X5": ("vss", "in_a", "da", "sg13_lv_nmos")}, ["XM1a"]) == {"XM1a": "X5"}
    both = {"X5": ("vss", "in_a", "da", "sg13_lv_nmos"), "X9": ("da", "in_a", "vss", "sg13_lv_nmos")}
    assert margins.extracted_names(schematic, both, ["XM1a"]) == {"XM1a": "X9"}


def test_missing_cell_fails():
    print("margins: missing cell")
    with pytest.raises(BenchFailure):
        margins.probes(CELLS.replace(".subckt olotail_driver", ".subckt other_driver"), PREAMP)


@pytest.mark.parametrize("order", [(0.12, -0.03), (-0.03, 0.12)])
def test_worst_picks_the_lowest_in_the_window(order):
    print(f"margins: worst of {order}")
    time = np.linspace(0, 1e-6, 101)
    first = np.full_like(time, 0.2)
    second = np.full_like(time, 0.2)
    first[50] = order[0]
    second[60] = order[1]
    # a lower value outside the window must not count
    first[5] = -0.5
    table = np.column_stack([time, first, second])
    lows, name, value = margins.worst(table, ["first", "second"], (0.25e-6, 0.8e-6))
    assert value == pytest.approx(-0.03)
    assert name == ("second" if order[1] < order[0] else "first")
    assert lows["first"] == pytest.approx(order[0])


def test_window_outside_the_run_fails():
    print("margins: empty window")
    table = np.column_stack([np.linspace(0, 1e-7, 11), np.zeros(11)])
    with pytest.raises(BenchFailure):
        margins.worst(table, ["only"], (2e-7, 3e-7))


def test_table_must_be_complete(tmp_path):
    print("margins: tables")
    with pytest.raises(BenchFailure):
        margins.read_table(tmp_path / "absent.txt", 2)
    path = tmp_path / "short.txt"
    path.write_text("time a b\n0 1 2\n1e-9 1 2\n")
    assert margins.read_table(path, 2).shape == (2, 3)
    with pytest.raises(BenchFailure):
        margins.read_table(path, 3)
    path.write_text("time a b\n0 1 nan\n1e-9 1 2\n")
    with pytest.raises(BenchFailure):
        margins.read_table(path, 2)
