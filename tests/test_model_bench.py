"""Model bench fit and reader tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402

FREQUENCY = np.logspace(3, 9.5, 131)
S = 2j * np.pi * FREQUENCY


def write_table(path, frequency, columns):
    data = [frequency]
    for values in columns:
        data += [values.real, values.imag]
    header = "frequency " + " ".join(f"c{index}_re c{index}_im" for index in range(len(columns)))
    np.savetxt(path, np.column_stack(data), header=header, comments="")


# Fits with known answers

def test_open_loop_fit_recovers_gain_doublet_and_poles():
    truth = [640.0, np.log10(81e-9), np.log10(21e-9), np.log10(11e-9), np.log10(0.14e-9)]
    gain = bench.open_loop_gain(FREQUENCY, truth)
    admittance = S * 0.8e-12
    fitted = bench.fit_preamp({"frequency": FREQUENCY, "gain": gain, "admittance": admittance})
    print(f"open loop: {fitted}")
    assert fitted["a0"] == pytest.approx(640, rel=1e-3)
    assert fitted["tau_a"] == pytest.approx(81e-9, rel=1e-2)
    assert fitted["tau_z"] == pytest.approx(21e-9, rel=1e-2)
    assert fitted["tau_p"] == pytest.approx(11e-9, rel=1e-2)
    assert fitted["c_in"] == pytest.approx(0.8e-12, rel=1e-3)


def test_driver_fit_recovers_gain_and_both_poles():
    shaper = np.full(len(S), 0.5 + 0.1j)
    output = shaper * 2.45 / ((1 + S * 0.9e-9) * (1 + S * 2.3e-9))
    fitted = bench.fit_driver({"frequency": FREQUENCY, "shp": shaper, "out": output})
    assert fitted["gain"] == pytest.approx(2.45, rel=1e-3)
    assert fitted["tau_poles"] == pytest.approx([0.9e-9, 2.3e-9], rel=1e-2)


def test_shaper_fit_reproduces_the_response_in_band():
    truth = [0.067, *np.log10([96e-9, 19e-9, 44e-9, 4.3e-9, 0.45e-9, 1.3e-9, 2.2e-9, 3.1e-9])]
    preamp = 1e5 / (1 + S * 100e-9)
    fitted = bench.fit_shaper({"frequency": FREQUENCY, "pre": preamp, "shp": preamp * bench.shaper_transfer(FREQUENCY, truth)})
    assert fitted["gain"] == pytest.approx(0.067, rel=1e-3)
    assert fitted["tau_z1"] == pytest.approx(96e-9, rel=2e-2)
    assert fitted["tau_z2"] == pytest.approx(44e-9, rel=2e-2)
    assert fitted["tau_poles"] == sorted(fitted["tau_poles"])


def test_comparator_fit_recovers_gain_and_couplings():
    truth = [7.0, *np.log10([108e-9, 40e-9, 0.25e-9, 1.1e-9])]
    shaper = np.full(len(S), 1.0 + 0j)
    fitted = bench.fit_comparator({"frequency": FREQUENCY, "shp": shaper,
                                   "comparator": bench.comparator_transfer(FREQUENCY, truth)}, 73e3)
    assert fitted["g_limiter"] == pytest.approx(7.0, rel=1e-3)
    assert fitted["tau_coupling"] == pytest.approx([40e-9, 108e-9], rel=1e-2)
    assert fitted["r_coupling"] == 73e3


# Noise split

def test_noise_split_returns_what_the_later_blocks_add(tmp_path):
    frequency = np.logspace(3, 9, 61)
    input_density = np.full(len(frequency), 2e-12)
    gain = 1e4 / (1 + 1j * frequency / 30e6)
    added = np.full(len(frequency), 30e-9)
    output_density = np.sqrt((input_density * abs(gain)) ** 2 + added ** 2)
    np.savetxt(tmp_path / "noise_pre.txt", np.column_stack([frequency, input_density]), header="f n", comments="")
    np.savetxt(tmp_path / "noise_out.txt", np.column_stack([frequency, output_density]), header="f n", comments="")
    result = bench.noise(tmp_path, {"frequency": frequency, "out": gain})
    assert result["input_a2_hz"] == pytest.approx(input_density ** 2, rel=1e-9)
    assert result["output_v2_hz"] == pytest.approx(added ** 2, rel=1e-6)


def test_noise_runs_on_different_grids_fail(tmp_path):
    frequency = np.logspace(3, 9, 61)
    density = np.full(len(frequency), 1e-12)
    np.savetxt(tmp_path / "noise_pre.txt", np.column_stack([frequency, density]), header="f n", comments="")
    np.savetxt(tmp_path / "noise_out.txt", np.column_stack([frequency * 1.1, density]), header="f n", comments="")
    with pytest.raises(bench.BenchFailure, match="frequency grids"):
        bench.noise(tmp_path, {"frequency": frequency, "out": np.ones(len(frequency))})


# Readers

def test_table_reads_complex_columns(tmp_path):
    values = np.exp(1j * np.linspace(0, 1, len(FREQUENCY)))
    write_table(tmp_path / "transfer.txt", FREQUENCY, [values, 2 * values])
    result = bench.table(tmp_path / "transfer.txt", ["pre", "shp"])
    assert result["shp"] == pytest.approx(2 * values)


def test_missing_table_fails(tmp_path):
    with pytest.raises(bench.BenchFailure, match="was not written"):
        bench.table(tmp_path / "transfer.txt", ["pre"])


def test_table_with_wrong_columns_fails(tmp_path):
    write_table(tmp_path / "transfer.txt", FREQUENCY, [np.ones(len(FREQUENCY), dtype=complex)])
    with pytest.raises(bench.BenchFailure, match="complex columns"):
        bench.table(tmp_path / "transfer.txt", ["pre", "shp"])


def test_garbled_table_fails(tmp_path):
    (tmp_path / "transfer.txt").write_text("frequency pre_re pre_im\n1e3 1.0 nan\n2e3 1.0 0.5\n")
    with pytest.raises(bench.BenchFailure):
        bench.table(tmp_path / "transfer.txt", ["pre"])


def test_replica_sizes_come_from_the_schematics():
    assert bench.device("olotail_dualpre", "XRfa") == ("rppd", "0.5u", "192u")
    with pytest.raises(bench.BenchFailure, match="not found"):
        bench.device("olotail_dualpre", "XRnone")


def test_threshold_deck_sets_each_code_bit():
    deck = bench.threshold_deck(Path("header.spice"), Path("netlist.spice"), 1.2)
    code_13 = deck.split("let threshold_12")[1].split("let threshold_13")[0]
    levels = [float(code_13.split(f"alter vcode{bit} dc = ")[1].split()[0]) for bit in range(5)]
    assert levels == [1.2, 0.0, 1.2, 1.2, 0.0]
