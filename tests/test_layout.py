"""Layout script tests at other input finger counts"""

import os
import re
import subprocess
import tempfile
from pathlib import Path

import pytest

from test_finger_order import klayout_python, measured

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "olotail_dualpre.py"


def draw(fingers, folder):
    out = folder / f"dualpre_{fingers}.gds"
    environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1", TMPDIR=str(folder))
    done = subprocess.run([klayout_python(), str(SCRIPT), "--fingers", str(fingers), "--out", str(out)],
                          capture_output=True, text=True, cwd=ROOT, env=environment)
    return done, out


def test_thirty_fingers_a_side_draw_abba(tmp_path):
    done, out = draw(30, tmp_path)
    assert done.returncode == 0, done.stderr
    figures = measured(out)
    assert figures["fingers"] == 62
    assert figures["fingers_a"] == figures["fingers_b"] == 30
    assert figures["wrong_fingers"] == 0
    assert figures["direction_imbalance"] == 0
    # 15 pairs: the centroids sit a fifteenth of the 1.02 um pair pitch apart
    assert figures["centroid_distance_um"] == pytest.approx(1.02 / 15, abs=1e-3)


def test_finger_count_that_abba_cannot_turn_is_refused(tmp_path):
    done, out = draw(48, tmp_path)
    assert done.returncode != 0
    assert "2 mod 4" in done.stderr
    assert not out.exists()


def test_gate_resistance_falls_with_more_fingers(tmp_path):
    resistance = {}
    for fingers in (30, 50):
        done, _ = draw(fingers, tmp_path)
        assert done.returncode == 0, done.stderr
        line = next(line for line in done.stdout.splitlines() if "gate resistance =" in line)
        resistance[fingers] = float(line.split("=")[1].split()[0])
    assert 1.0 < resistance[50] < resistance[30] < 3.0


def line_resistance(one, two, line):
    code = ("import importlib.util, sys; spec = importlib.util.spec_from_file_location('dualpre', sys.argv[1]); "
            "module = importlib.util.module_from_spec(spec); spec.loader.exec_module(module); "
            f"print(module.line_resistance(float('{one}'), float('{two}'), float('{line}')))")
    with tempfile.TemporaryDirectory() as folder:
        done = subprocess.run([klayout_python(), "-c", code, str(SCRIPT)], capture_output=True, text=True, cwd=ROOT,
                              env=dict(os.environ, PYTHONDONTWRITEBYTECODE="1", TMPDIR=folder))
    assert done.returncode == 0, done.stderr
    return float(done.stdout.split()[-1])


def test_gate_line_contacted_at_both_ends_is_a_twelfth():
    assert line_resistance(0, 0, 12.0) == pytest.approx(1.0)


def test_gate_line_contacted_at_one_end_is_a_third():
    assert line_resistance(0, float("inf"), 3.0) == pytest.approx(1.0)
    assert line_resistance(0, 1e12, 3.0) == pytest.approx(1.0, rel=1e-6)


def test_gate_line_end_resistors_add_in_parallel():
    assert line_resistance(2.0, 2.0, 12.0) == pytest.approx(2.0)
    assert line_resistance(1.0, 3.0, 0.0) == pytest.approx(0.75)
    assert line_resistance(3.0, 1.0, 0.0) == pytest.approx(0.75)


def test_sizes_table_matches_the_schematic():
    sizes = {}
    text = SCRIPT.read_text()
    table = text[text.index("SIZES = {"):text.index("}\n", text.index("SIZES = {"))]
    for line in table.splitlines()[1:]:
        fields, _, names = line.partition("#")
        values = dict(re.findall(r"(\w+)=([\d.]+)", fields))
        for name in re.findall(r"\bX\w+", names):
            sizes[name] = {key: float(values[key]) for key in ("w", "l", "ng") if key in values}
    schematic = (ROOT / "circuits" / "olotail_dualpre.spice").read_text()
    checked = 0
    for line in schematic.splitlines():
        name = line.split()[0] if line.strip() else ""
        if name in sizes:
            drawn = dict(re.findall(r"\b(w|l|ng)=([\d.]+)", line))
            assert {key: float(value) for key, value in drawn.items()} == sizes[name], name
            checked += 1
    assert checked == len(sizes) >= 30
