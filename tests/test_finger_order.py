"""Finger-order measurement tests"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
GENERATE = ROOT / "tests" / "cases" / "fingers" / "generate.py"
MEASURE = ROOT / "layout" / "finger_order.py"


def klayout_python():
    """A Python with the klayout module: $PYTHON_EXE, this one, or python3. A missing module fails the test."""
    for candidate in (os.environ.get("PYTHON_EXE"), sys.executable, "python3"):
        if candidate and subprocess.run([candidate, "-c", "import klayout.db"], capture_output=True).returncode == 0:
            return candidate
    pytest.fail("no Python with the klayout module: set PYTHON_EXE or install klayout")


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    """The test layouts and netlists, drawn afresh for this run."""
    folder = tmp_path_factory.mktemp("fingers")
    done = subprocess.run([klayout_python(), str(GENERATE), str(folder)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return folder


def run(gds):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_NETLIST"}
    done = subprocess.run([klayout_python(), str(MEASURE), "--gds", str(gds)], capture_output=True, text=True, cwd=ROOT,
                          env=environment)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return done, figures


def measured(gds):
    done, figures = run(gds)
    assert done.returncode == 0, done.stderr
    return figures


def test_abba_array_has_no_wrong_finger(cases):
    figures = measured(cases / "abba_6pairs.gds")
    assert figures["fingers"] == 14
    assert figures["fingers_a"] == figures["fingers_b"] == 6
    assert figures["wrong_fingers"] == 0


def test_abba_centroids_are_a_third_of_a_pair_pitch_apart_with_six_pairs(cases):
    # A fingers at 1, 2, 7, 8, 9, 10 um and B at 3, 4, 5, 6, 11, 12 um
    assert measured(cases / "abba_6pairs.gds")["centroid_distance_um"] == pytest.approx(2 / 3, abs=1e-3)


def test_abba_continues_past_four_pairs(cases):
    figures = measured(cases / "abba_10pairs.gds")
    assert figures["fingers"] == 22
    assert figures["wrong_fingers"] == 0
    assert figures["centroid_distance_um"] == pytest.approx(0.4, abs=1e-3)


def test_split_array_is_caught(cases):
    figures = measured(cases / "split_6pairs.gds")
    assert figures["wrong_fingers"] == 8
    assert figures["centroid_distance_um"] == pytest.approx(6.0, abs=1e-3)


def test_dummy_on_an_input_counts_as_wrong(cases):
    figures = measured(cases / "dummy_on_b_6pairs.gds")
    assert figures["wrong_fingers"] == 1
    assert figures["fingers_b"] == 7
    assert figures["centroid_distance_um"] == pytest.approx(37 / 6 - 41 / 7, abs=1e-3)


def draw_pairs(folder, name, order):
    """A pair array of the given side order, drawn with the case generator's own functions."""
    script = (f"import sys; from pathlib import Path; sys.path.insert(0, {str(GENERATE.parent)!r}); import generate; "
              f"generate.HERE = Path({str(folder)!r}); generate.draw({name!r}, *generate.pairs_array({order!r}))")
    done = subprocess.run([klayout_python(), "-c", script], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return folder / name


def test_swapped_middle_pairs_keep_the_centroids_and_are_counted(tmp_path):
    # ABBAABBAAB with pairs 5 and 6 swapped: A's centroid moves 0.4 um right and B's as far left,
    # so their distance stays 0.4 um
    gds = draw_pairs(tmp_path, "swapped_10pairs.gds", "ABBABABAAB")
    figures = measured(gds)
    print(f"swapped middle pairs: {figures}")
    assert figures["centroid_distance_um"] == pytest.approx(0.4, abs=1e-3)
    assert figures["wrong_fingers"] == 4


def test_shared_drains_balance_the_current_direction(cases):
    figures = measured(cases / "abba_6pairs.gds")
    assert figures["direction_a"] == figures["direction_b"] == figures["direction_imbalance"] == 0

    # any order of pairs around shared drains balances, however wrong the order
    assert measured(cases / "split_6pairs.gds")["direction_imbalance"] == 0


def test_current_direction_signs_and_worse_side_in_both_orders(cases):
    figures = measured(cases / "islands_a_left.gds")
    assert (figures["direction_a"], figures["direction_b"], figures["direction_imbalance"]) == (6, 2, 6)
    figures = measured(cases / "islands_b_right.gds")
    assert (figures["direction_a"], figures["direction_b"], figures["direction_imbalance"]) == (-2, -6, 6)


@pytest.mark.parametrize("name", ["missing.gds", "garbled.gds", "truncated.gds", "other_cell.gds", "no_b_gates.gds",
                                  "odd_array.gds"])
def test_unusable_layout_fails(cases, name):
    done, figures = run(cases / name)
    assert done.returncode != 0
    assert "wrong_fingers" not in figures
    assert done.stderr.strip()


def test_agreeing_netlist_passes(cases):
    done = subprocess.run([klayout_python(), str(MEASURE), "--gds", str(cases / "abba_6pairs.gds"),
                           "--netlist", str(cases / "abba_6pairs.spice")], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert "width_b_um = 12" in done.stdout


@pytest.mark.parametrize("name", ["short_b_6pairs.spice", "missing.spice", "garbled.gds"])
def test_netlist_that_disagrees_or_is_unusable_fails(cases, name):
    done = subprocess.run([klayout_python(), str(MEASURE), "--gds", str(cases / "abba_6pairs.gds"),
                           "--netlist", str(cases / name)], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0
    assert "wrong_fingers" not in done.stdout
