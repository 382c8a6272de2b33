"""Result table generator tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import tables  # noqa: E402


def test_worst_sample_is_the_largest_in_both_orders():
    entries = [("tt sample 1", 0.1), ("tt sample 2", 0.3)]
    assert tables.sampled_text(entries, 2) == "0.30 (worst of 2 samples)"
    assert tables.sampled_text(entries[::-1], 2) == "0.30 (worst of 2 samples)"


def test_three_sigma_row_gives_its_range():
    entries = [("tt, 3sigma of 20 samples", 3.3), ("tt, 3sigma of 20 samples", -3.2)]
    assert tables.sampled_text(entries, 1) == "-3.2 to 3.3 (3sigma of 20 samples)"


def test_corner_rows_land_in_their_columns():
    values = {"gain": [("ff_hot", 1.86), ("tt", 1.95), ("ss_hot", 1.75), ("ff_cold", 2.26), ("ss_cold", 2.01)]}
    line = next(line for line in tables.readme_table(values) if line.startswith("| charge gain"))
    assert line == "| charge gain, 100 fC in 1 ns on the wire (mV/fC) | 1.7 to 2.3 | 1.95 | 2.01 | 1.75 | 2.26 | 1.86 |"


def test_datasheet_row_spans_the_corners():
    values = {"enc": [("tt", 2580.0), ("ss_cold", 2433.0), ("ff_hot", 2829.0)]}
    line = next(line for line in tables.datasheet_table(values, {"enc": "e rms"})
                if line.startswith("| Equivalent noise"))
    assert "| 2433 | 2580 | 2829 | e |" in line


def test_missing_run_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        tables.read_values(tmp_path)


def test_garbled_value_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ngain,tt,high,mV/fC,schematic\n")
    with pytest.raises(SystemExit, match="unreadable"):
        tables.read_values(tmp_path)


def test_figure_missing_at_a_corner_fails(tmp_path):
    for corner in tables.CORNERS:
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("gain_mv_fc = 1.97\n" if corner != "ff_hot" else "\n")
    with pytest.raises(SystemExit, match="ff_hot"):
        tables.printed_table(tmp_path, "model", "command.log", [("gain_mv_fc", "gain", 2)])


def test_crossing_rows_give_their_worst():
    entries = [("tt temp=-20.0 vdd=1.08", 69.6), ("ss_cold temp=85.0 vdd=1.32", 71.9), ("ff_cold temp=85.0 vdd=1.32", 68.3)]
    line = next(line for line in tables.readme_table({"limiter_reference_pm_crossings": entries})
                if "1.08 and 1.32 V" in line and "deg" in line)
    assert "| 68.3 (worst of 3 crossings) |" in line
    entries = [("tt temp=-20.0 vdd=1.32", 0.0006), ("ss_cold temp=85.0 vdd=1.32", 0.0022)]
    line = next(line for line in tables.readme_table({"wake_threshold_high": entries}) if "tt and ss" in line)
    assert "| 0.002 (worst of 2 crossings) |" in line
