"""Model bench tests"""

import json
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import blocks  # noqa: E402
import gain_bench  # noqa: E402
import olotail_model as model  # noqa: E402

FREQUENCY = np.logspace(3, 9.5, 131)
S = 2j * np.pi * FREQUENCY


def write_table(path, frequency, columns):
    data = [frequency]
    for values in columns:
        data += [values.real, values.imag]
    header = "frequency " + " ".join(f"c{index}_re c{index}_im" for index in range(len(columns)))
    np.savetxt(path, np.column_stack(data), header=header, comments="")


# Fits against closed forms

def test_open_loop_fit_recovers_gain_doublet_and_poles():
    gain = 640 * (1 + S * 21e-9) / ((1 + S * 81e-9) * (1 + S * 11e-9) * (1 + S * 0.14e-9))
    fitted = blocks.fit_preamp({"frequency": FREQUENCY, "gain": gain, "admittance": S * 0.8e-12})
    print(f"open loop: {fitted}")
    assert fitted["a0"] == pytest.approx(640, rel=1e-3, abs=0)
    assert fitted["tau_a"] == pytest.approx(81e-9, rel=1e-2, abs=0)
    assert fitted["tau_z"] == pytest.approx(21e-9, rel=1e-2, abs=0)
    assert fitted["tau_p"] == pytest.approx(11e-9, rel=1e-2, abs=0)
    assert fitted["tau_h"] == pytest.approx(0.14e-9, rel=2e-2, abs=0)
    assert fitted["c_in"] == pytest.approx(0.8e-12, rel=1e-3, abs=0)


@pytest.mark.parametrize("gain, zeros, poles", [
    (0.18, [103e-9], [22e-9]),
    (0.13, [46e-9], [1.4e-9, 3.5e-9]),
    (1.73, [2.5e-9], [0.33e-9, 4.8e-9]),
    (1.64, [], [0.78e-9]),
    (2.5, [], [0.55e-9, 0.6e-9, 2.4e-9]),
])
def test_section_fit_recovers_its_closed_form(gain, zeros, poles):
    measured = np.full(len(S), gain, dtype=complex)
    for tau in zeros:
        measured *= 1 + S * tau
    for tau in poles:
        measured /= 1 + S * tau
    starts = [[tau * scale for tau in zeros + poles] for scale in (0.7, 1.4)]
    section, error = blocks.fit_section(FREQUENCY, measured, len(zeros), len(poles), starts)
    print(f"section: {section}, error {error:.2e}")
    assert section["gain"] == pytest.approx(gain, rel=1e-3, abs=0)
    assert section["zeros"] == pytest.approx(sorted(zeros), rel=2e-2, abs=0)
    assert section["poles"] == pytest.approx(sorted(poles), rel=2e-2, abs=0)


def test_shaper_fit_takes_each_section_between_its_nets():
    truths = {"network": (0.18, [103e-9], [22e-9]), "stage1": (0.13, [46e-9], [1.4e-9, 3.5e-9]),
              "stage2": (1.64, [], [0.78e-9]), "stage3": (1.73, [2.5e-9], [0.33e-9, 4.8e-9]),
              "output_rc": (0.99, [], [2.2e-9])}
    transfer = {"frequency": FREQUENCY, "pre": 1e5 / (1 + S * 100e-9)}
    level = transfer["pre"]
    for name, start, end, *_ in blocks.SECTIONS:
        gain, zeros, poles = truths[name]
        for tau in zeros:
            level = level * (1 + S * tau)
        for tau in poles:
            level = level / (1 + S * tau)
        transfer[end] = level * gain
        level = transfer[end]
    sections = blocks.fit_shaper(transfer)
    for section in sections:
        gain, zeros, poles = truths[section["name"]]
        assert section["gain"] == pytest.approx(gain, rel=1e-3, abs=0)
        assert section["zeros"] == pytest.approx(sorted(zeros), rel=2e-2, abs=0)
        assert section["poles"] == pytest.approx(sorted(poles), rel=2e-2, abs=0)


def test_comparator_fit_recovers_gain_and_couplings():
    shaper = np.full(len(S), 1.0 + 0j)
    comparator = (7.0 * (S * 108e-9 / (1 + S * 108e-9)) * (S * 40e-9 / (1 + S * 40e-9))
                  / ((1 + S * 0.25e-9) * (1 + S * 1.1e-9)))
    fitted = blocks.fit_comparator({"frequency": FREQUENCY, "shp": shaper, "comparator": comparator}, 73e3)
    assert fitted["g_limiter"] == pytest.approx(7.0, rel=1e-3, abs=0)
    assert fitted["tau_coupling"] == pytest.approx([40e-9, 108e-9], rel=1e-2, abs=0)
    assert fitted["tau_poles"] == pytest.approx([0.25e-9, 1.1e-9], rel=2e-2, abs=0)
    assert fitted["r_coupling"] == 73e3


# Static transfers

@pytest.mark.parametrize("offset", [0.0, 0.012])
def test_input_map_of_a_tanh_stage(offset):
    level = np.linspace(-0.6, 0.6, 481) + offset
    output = 0.3 + 2.5 * 0.4 * np.tanh((level - offset) / 0.4)
    mapping, slope = bench.input_map(level, output, offset=offset)
    assert slope == pytest.approx(2.5, rel=1e-3)
    assert mapping["at"] == "input"
    assert mapping["level_v"] == pytest.approx(level - offset)
    assert mapping["output_v"] == pytest.approx(0.4 * np.tanh((level - offset) / 0.4) * 2.5 / slope, abs=1e-9)


def test_folding_transfer_fails():
    level = np.linspace(-0.6, 0.6, 481)
    with pytest.raises(bench.BenchFailure, match="folds back"):
        bench.input_map(level, np.sin(4 * level))


def test_swing_map_of_a_clipped_preamplifier():
    current = np.linspace(-5e-6, 5e-6, 201)
    output = np.clip(-97.6e3 * current, -0.41, 0.49) + 0.43
    mapping, slope = bench.swing_map(current, output)
    assert slope == pytest.approx(-97.6e3, rel=1e-6)
    # the map ends where the output stops rising, so the clipped side ends at the clip
    assert mapping["level_v"][0] == pytest.approx(-0.41, abs=0.005)
    assert mapping["level_v"][-1] == pytest.approx(0.488, rel=1e-6)
    assert np.interp(0.3, mapping["level_v"], mapping["output_v"]) == pytest.approx(0.3, abs=1e-9)
    assert np.interp(-0.45, mapping["level_v"], mapping["output_v"]) == pytest.approx(-0.41, abs=1e-9)
    assert mapping["output_v"][-1] == pytest.approx(0.488, abs=1e-9)
    assert mapping["output_v"][0] == pytest.approx(-0.41, abs=1e-9)


def test_swing_map_cuts_a_wiggle_on_the_rail():
    current = np.linspace(-5e-6, 5e-6, 201)
    output = np.clip(-97.6e3 * current, -0.41, 0.45)
    # microvolts of fold once the output rests on its rail
    output[:10] -= 1e-5 * np.arange(10)[::-1] / 10
    mapping, _ = bench.swing_map(current, output + 0.43)
    assert max(mapping["output_v"]) == pytest.approx(0.45, abs=2e-5)
    assert np.all(np.diff(mapping["output_v"]) > 0)


def test_swing_map_folding_on_the_falling_side_fails():
    current = np.linspace(-5e-6, 5e-6, 201)
    level = -97.6e3 * current
    output = np.where(level < -0.25, -0.5 - level, level)
    with pytest.raises(bench.BenchFailure, match="folds back"):
        bench.swing_map(current, output)


def test_swing_map_folding_inside_the_range_fails():
    current = np.linspace(-5e-6, 5e-6, 201)
    level = -97.6e3 * current
    output = np.where(level > 0.2, 0.4 - level, level)
    with pytest.raises(bench.BenchFailure, match="folds back"):
        bench.swing_map(current, output)


def pulse_train(charges, ratio, squeeze, baseline=0.0):
    """Gate and output traces with one pulse per charge; each output peak is the ratio times the
    gate peak, less squeeze times its square."""
    time = np.arange(0, bench.PULSE_START + len(charges) * bench.PULSE_SPACING, 0.2e-9)
    starts = bench.PULSE_START + bench.PULSE_SPACING * np.arange(len(charges))
    gate, output = np.full(len(time), baseline), np.full(len(time), 2 * baseline)
    for start, charge in zip(starts, charges):
        shape = np.where(time >= start, (time - start) / 10e-9 * np.exp(1 - (time - start) / 10e-9), 0.0)
        peak = 1e-3 * charge
        gate += peak * shape
        output += (ratio * peak - squeeze * peak * abs(peak)) * shape
    return time, gate, output, starts


THROUGH = {"name": "stage", "gain": 1.0, "zeros": [], "poles": [1e-12]}


@pytest.mark.parametrize("baseline", [0.0, 0.05])
def test_pulse_map_recovers_the_peak_compression(baseline):
    charges = np.array([5.0, 100.0, 300.0, -100.0, -300.0])
    time, gate, output, starts = pulse_train(charges, 2.0, 1.0, baseline)
    mapping = bench.pulse_map(time, gate, output, starts, charges, model.section_chain(THROUGH), "stage")
    reference = 2.0 - 1.0 * 5e-3
    assert mapping["at"] == "output"
    expected_level = np.sort(np.concatenate([[0.0], reference * 1e-3 * charges]))
    assert mapping["level_v"] == pytest.approx(expected_level, rel=1e-3, abs=1e-9)
    expected_output = np.sort(np.concatenate([[0.0], 2.0 * 1e-3 * charges - 1e-6 * charges * np.abs(charges)]))
    assert mapping["output_v"] == pytest.approx(expected_output, rel=1e-3, abs=1e-9)


def test_pulse_map_drives_the_fitted_section_with_the_measured_input():
    # a section of gain 3 ahead of a linear stage: the map is the identity on the levels
    charges = np.array([5.0, 100.0, 300.0])
    time, gate, output, starts = pulse_train(charges, 3.0, 0.0)
    mapping = bench.pulse_map(time, gate, output, starts, charges, model.section_chain(dict(THROUGH, gain=3.0)),
                              "stage")
    assert mapping["output_v"] == pytest.approx(mapping["level_v"], rel=1e-3, abs=1e-9)
    assert mapping["level_v"][-1] == pytest.approx(0.9, rel=1e-3)


def test_joined_map_takes_the_pulses_inside_and_the_swing_beyond():
    pulses = {"at": "output", "level_v": [-0.2, 0.0, 0.3], "output_v": [-0.21, 0.0, 0.28]}
    level = np.linspace(-0.5, 0.5, 11)
    swing = {"level_v": level.tolist(), "output_v": np.clip(level, -0.45, 0.45).tolist()}
    joined = bench.joined_map(pulses, swing)
    assert joined["level_v"] == pytest.approx([-0.5, -0.4, -0.3, -0.2, 0.0, 0.3, 0.4, 0.5])
    assert joined["output_v"] == pytest.approx([-0.46, -0.41, -0.31, -0.21, 0.0, 0.28, 0.38, 0.43])
    model.check_map(joined, "joined", "swing")


def test_pulse_map_refuses_a_pulse_of_the_wrong_sign():
    charges = np.array([5.0, 100.0, 300.0])
    time, gate, output, starts = pulse_train(charges, 2.0, 0.0)
    with pytest.raises(bench.BenchFailure, match="wrong sign"):
        bench.pulse_map(time, gate, -output, starts, charges, model.section_chain(THROUGH), "stage")


def test_pulse_outside_the_transient_fails():
    time = np.arange(0, 200e-9, 0.2e-9)
    with pytest.raises(bench.BenchFailure, match="outside"):
        bench.pulse_peaks(time, np.zeros(len(time)), [400e-9], [1.0])


def test_pulse_train_carries_every_charge():
    preamp = json.loads((CASES / "params_design.json").read_text())["preamp"]
    times, levels, starts = bench.pulse_train(preamp)
    assert np.all(np.diff(times) > 0)
    assert starts == pytest.approx(bench.PULSE_START + bench.PULSE_SPACING * np.arange(len(bench.PULSE_CHARGES_FC)))

    # each charge alone through the preamplifier, added up
    chain = model.preamp_chain(blocks.DETECTOR, preamp)
    step = 0.05e-9
    time = np.arange(int(round(times[-1] / step)) + 1) * step
    total = np.zeros(len(time))
    for start, charge in zip(starts, bench.PULSE_CHARGES_FC):
        current = np.zeros(len(time))
        first = int(round(start / step))
        current[first:first + 20] = -charge * 1e-15 / 1e-9
        total += chain.response(current, step)
    assert levels == pytest.approx(np.interp(times, time, total), abs=1e-6)
    assert levels[np.searchsorted(times, starts[1] + 10e-9)] > 0.08


# Noise

def noise_case(tmp_path, parallel=3.5e-25, grid=FREQUENCY):
    params = json.loads((CASES / "params_design.json").read_text())
    detector, preamp = params["detector"], params["preamp"]
    own, common = np.full(len(FREQUENCY), 1e-18), np.full(len(FREQUENCY), 1e-16)
    bare = dict(detector, c_wire=1e-18)
    series_part, parallel_part = model.preamp_noise(bare, preamp, FREQUENCY, own, common,
                                                    np.full(len(FREQUENCY), parallel))
    spectra = {"series_pair": 2 * own, "series_side": own + common, "preamp_noise": series_part + parallel_part,
               "shaper_noise": np.full(len(FREQUENCY), 4e-16), "driver_noise": np.full(len(FREQUENCY), 2e-15)}
    for name, density in spectra.items():
        frequency = grid if name == "driver_noise" else FREQUENCY
        np.savetxt(tmp_path / f"{name}.txt", np.column_stack([frequency, np.sqrt(density)]), header="f n", comments="")
    return detector, preamp


def test_noise_parameters_recover_each_part(tmp_path):
    detector, preamp = noise_case(tmp_path)
    noise = bench.noise_parameters(tmp_path, detector, preamp)
    assert noise["series_v2_hz"] == pytest.approx(np.full(len(FREQUENCY), 1e-18), rel=1e-6, abs=0)
    assert noise["common_v2_hz"] == pytest.approx(np.full(len(FREQUENCY), 1e-16), rel=1e-6, abs=0)
    assert noise["parallel_a2_hz"] == pytest.approx(np.full(len(FREQUENCY), 3.5e-25), rel=1e-3, abs=0)
    assert noise["shaper_v2_hz"] == pytest.approx(np.full(len(FREQUENCY), 4e-16), rel=1e-6, abs=0)
    assert noise["driver_v2_hz"] == pytest.approx(np.full(len(FREQUENCY), 2e-15), rel=1e-6, abs=0)


def test_noise_grids_must_agree(tmp_path):
    detector, preamp = noise_case(tmp_path, grid=FREQUENCY * 1.1)
    with pytest.raises(bench.BenchFailure, match="frequency grid"):
        bench.noise_parameters(tmp_path, detector, preamp)


def test_missing_noise_spectrum_fails(tmp_path):
    detector, preamp = noise_case(tmp_path)
    (tmp_path / "shaper_noise.txt").unlink()
    with pytest.raises(bench.BenchFailure, match="shaper_noise.txt was not written"):
        bench.noise_parameters(tmp_path, detector, preamp)


def test_parallel_noise_hidden_by_series_noise_fails(tmp_path):
    detector, preamp = noise_case(tmp_path, parallel=1e-35)
    with pytest.raises(bench.BenchFailure, match="covers"):
        bench.noise_parameters(tmp_path, detector, preamp)


@pytest.mark.parametrize("share, expected", [
    ([0.9, 0.4, 0.1, 0.3, 0.7, 0.2], [False, True, True, True, False, False]),
    ([0.2, 0.7, 0.3, 0.1, 0.4, 0.9], [False, False, True, True, True, False]),
    ([0.6, 0.7], [False, False]),
])
def test_band_around_the_least_share(share, expected):
    assert bench.band_around_least(np.array(share), 0.5).tolist() == expected


# Wiring from the channel's schematic

def test_every_channel_block_is_read():
    text = (ROOT / "circuits" / "olotail_channel.spice").read_text()
    names = [line.split()[0].lower() for line in text.splitlines() if line[:1].lower() == "x"]
    lines = blocks.block_lines().splitlines()
    assert [line.split()[0] for line in lines] == names
    assert "xpre vdd 0 ib_pre en gate_a gate_b in in_b pre_a pre_b da db olotail_dualpre" in lines


def test_ports_are_rewired_by_name():
    lines = blocks.block_lines(("xbias", "xpre", "xdummy"), {("xpre", "fb_b"): "fb_b"}).splitlines()
    assert "xpre vdd 0 ib_pre en gate_a gate_b in fb_b pre_a pre_b da db olotail_dualpre" in lines
    # the input's wire load stays, the shaper's do not
    assert "xw5 in 0 cparasitic c=30f" in lines
    assert not any(line.startswith("xw1 ") for line in lines)
    with pytest.raises(blocks.BenchFailure, match="no port"):
        blocks.block_lines(("xpre",), {("xpre", "fb_c"): "x"})
    with pytest.raises(blocks.BenchFailure, match="no block"):
        blocks.block_lines(("xnone",))


def test_a_new_block_in_the_channel_reaches_every_full_deck(tmp_path, monkeypatch):
    channel = tmp_path / "olotail_channel.spice"
    text = (ROOT / "circuits" / "olotail_channel.spice").read_text()
    channel.write_text(text.replace(".ends olotail_channel", "xrange vdd vss ib_shp shp_p shp_n rng olotail_shaper\n"
                                    ".ends olotail_channel"))
    monkeypatch.setattr(blocks, "CHANNEL", channel)
    deck = bench.channel_deck(Path("header.spice"), Path("netlist.spice"))
    assert "xrange vdd 0 ib_shp shp_p shp_n rng olotail_shaper" in deck
    assert "xrange" not in blocks.block_lines(blocks.DRIVER_BLOCKS)


def test_a_line_the_model_cannot_read_fails(tmp_path, monkeypatch):
    channel = tmp_path / "olotail_channel.spice"
    text = (ROOT / "circuits" / "olotail_channel.spice").read_text()
    channel.write_text(text.replace(".ends olotail_channel", "r1 in 0 1k\n.ends olotail_channel"))
    monkeypatch.setattr(blocks, "CHANNEL", channel)
    with pytest.raises(blocks.BenchFailure, match="reads instances only"):
        blocks.block_lines()


def test_replica_sizes_come_from_the_schematics():
    assert blocks.device("olotail_dualpre", "XRfa") == ("rppd", "0.5u", "192u")
    with pytest.raises(blocks.BenchFailure, match="not found"):
        blocks.device("olotail_dualpre", "XRnone")


def test_threshold_deck_sets_each_code_bit():
    deck = blocks.threshold_deck(Path("header.spice"), Path("netlist.spice"), 1.2, 0.85)
    code_13 = deck.split("let threshold_12")[1].split("let threshold_13")[0]
    levels = [float(code_13.split(f"alter vcode{bit} dc = ")[1].split()[0]) for bit in range(5)]
    assert levels == [1.2, 0.0, 1.2, 1.2, 0.0]


@pytest.mark.parametrize("impedance, kinds", [(complex(840, 40), ("r", "l")), (complex(2000, -330), ("r", "c"))])
def test_source_impedance_passes_dc_and_matches_at_10_mhz(impedance, kinds):
    lines = blocks.source_impedance("x", impedance, "a", "b").splitlines()
    assert [line[0] for line in lines] == list(kinds)
    assert "noisy=0" in lines[0]
    value = {line[0]: float(line.split()[3]) for line in lines}
    omega = 2 * np.pi * blocks.IMPEDANCE_AT
    if kinds[1] == "l":
        built = value["r"] + 1j * omega * value["l"]
    else:
        built = 1 / (1 / value["r"] + 1j * omega * value["c"])
    assert built == pytest.approx(impedance, rel=1e-5)


@pytest.mark.parametrize("impedance, lines", [(complex(840, 40), ["alter rx = 1e-3", "alter lx = 1e-18"]),
                                              (complex(2000, -330), ["alter rx = 1e-3"])])
def test_shorted_source_network(impedance, lines):
    assert blocks.shorted("x", impedance).splitlines() == lines


# Readers

def test_table_reads_complex_columns(tmp_path):
    values = np.exp(1j * np.linspace(0, 1, len(FREQUENCY)))
    write_table(tmp_path / "transfer.txt", FREQUENCY, [values, 2 * values])
    result = blocks.table(tmp_path / "transfer.txt", ["pre", "shp"])
    assert result["shp"] == pytest.approx(2 * values)


def test_missing_table_fails(tmp_path):
    with pytest.raises(blocks.BenchFailure, match="was not written"):
        blocks.table(tmp_path / "transfer.txt", ["pre"])


def test_table_with_wrong_columns_fails(tmp_path):
    write_table(tmp_path / "transfer.txt", FREQUENCY, [np.ones(len(FREQUENCY), dtype=complex)])
    with pytest.raises(blocks.BenchFailure, match="finite columns"):
        blocks.table(tmp_path / "transfer.txt", ["pre", "shp"])


@pytest.mark.parametrize("text", ["frequency pre_re pre_im\n1e3 1.0 nan\n2e3 1.0 0.5\n",
                                  "frequency pre_re pre_im\n1e3 1.0 0.5\n2e3 1.0\n"])
def test_garbled_table_fails(tmp_path, text):
    (tmp_path / "transfer.txt").write_text(text)
    with pytest.raises(blocks.BenchFailure):
        blocks.table(tmp_path / "transfer.txt", ["pre"])


def test_sweep_must_rise(tmp_path):
    np.savetxt(tmp_path / "sweep.txt", np.column_stack([[0, 1, 2], [0.1, 0.0, 0.2], [1, 2, 3]]), header="a b c",
               comments="")
    with pytest.raises(blocks.BenchFailure, match="does not rise"):
        blocks.sweep(tmp_path / "sweep.txt")


def test_printed_values_with_plot_names_are_read(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "run_deck", lambda name, text, folder: "op1.op1.r_f = 9.7e+04\nc_f = 1.0e-12\n")
    assert blocks.simulate(tmp_path, "x", "", ["r_f", "c_f"]) == {"r_f": 9.7e4, "c_f": 1e-12}
    with pytest.raises(blocks.BenchFailure, match="left out c_dummy"):
        blocks.simulate(tmp_path, "x", "", ["c_dummy"])


# Whole bench on simulation results of a run at tt

RUN = CASES / "bench_tt"
DECK_FILES = {
    "open_loop": ["open.txt", "series_pair.txt", "series_side.txt"],
    "preamp": ["preamp_noise.txt", "preamp_swing.txt", "preamp_pulses.txt"],
    "shaper": ["shaper_transfer.txt", "shaper_noise.txt", "stage_pulses.txt"],
    "driver": ["driver_transfer.txt", "driver_noise.txt", "driver_sweep.txt"],
    "threshold": ["comparator_transfer.txt"], "channel": ["channel_transfer.txt"],
}


def fake_ngspice(source, changes=None):
    """An ngspice stand-in that leaves each deck's results from the stored run, with changes
    applied to the named files."""
    changes = changes or {}

    def run(name, text, folder):
        (folder / f"{name}.sp").write_text(text)
        for file in DECK_FILES[name]:
            if file not in text:
                continue
            shutil.copy(source / file, folder / file)
            if file in changes:
                changes[file](folder / file)
        log = (source / f"{name}.log").read_text()
        return changes[f"{name}.log"](log) if f"{name}.log" in changes else log
    return run


def run_bench(tmp_path, monkeypatch, capsys, label, changes=None, script=bench):
    folder = tmp_path / label
    monkeypatch.setattr(blocks, "run_deck", fake_ngspice(RUN, changes))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    script.main()
    printed = capsys.readouterr().out
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines() if " = " in line}
    params = (folder / "params.json").read_text() if (folder / "params.json").exists() else None
    return figures, params


def test_judged_figures_follow_the_blocks_and_not_the_channel_run(tmp_path, monkeypatch, capsys):
    base, params = run_bench(tmp_path, monkeypatch, capsys, "base")
    print(f"stored run: model {base['model_peak_mv']:.2f} mV against {base['transistor_peak_mv']:.2f} mV, "
          f"{base['peak_err_pct']:.3f} %; at 300 fC {base['peak_err_300_pct']:.3f} %; inl {base['inl_pct']:.3f} %")
    assert base["peak_err_pct"] < 3
    assert base["peak_err_300_pct"] < 3

    # A channel run 10% higher, with a transfer 20% lower, moves the comparison and nothing of the model
    moved, moved_params = run_bench(tmp_path, monkeypatch, capsys, "channel_higher",
                                    {"channel.log": scale_log("transistor_peak_100_mv", 1.1),
                                     "channel_transfer.txt": scale_columns(CHANNEL_NODES, "out", 0.8)})
    assert moved_params == params
    for name in ("model_peak_mv", "model_peak_300_mv", "inl_pct", "enc_e", "enc_40pf_e", "compression_pct"):
        assert moved[name] == base[name]
    assert moved["transistor_peak_mv"] == pytest.approx(1.1 * base["transistor_peak_mv"], abs=1e-3)
    assert moved["peak_err_pct"] != pytest.approx(base["peak_err_pct"], abs=1)
    assert moved["transfer_err_pct"] > base["transfer_err_pct"] + 10

    # Stage 2's transfer 10% higher in the shaper alone moves the model's peak with it
    stronger, _ = run_bench(tmp_path, monkeypatch, capsys, "stage2_higher",
                            {"shaper_transfer.txt": scale_columns(SHAPER_NODES, "y2", 1.1)})
    assert stronger["model_peak_mv"] == pytest.approx(1.1 * base["model_peak_mv"], rel=0.01)
    assert stronger["transistor_peak_mv"] == base["transistor_peak_mv"]

    # The driver 10% weaker in its own deck lowers the model's peak as much
    weaker, _ = run_bench(tmp_path, monkeypatch, capsys, "driver_weaker",
                          {"driver_transfer.txt": scale_columns(DRIVER_NODES, "out", 0.9)})
    assert weaker["model_peak_mv"] == pytest.approx(0.9 * base["model_peak_mv"], rel=0.01)

    # The driver compressing harder at dc raises the model's compression and INL
    softer, _ = run_bench(tmp_path, monkeypatch, capsys, "driver_softer", {"driver_sweep.txt": squeeze_sweep(1.5)})
    assert softer["compression_pct"] > base["compression_pct"] + 0.5
    assert softer["inl_pct"] > base["inl_pct"]
    assert softer["model_peak_300_mv"] < base["model_peak_300_mv"]


def test_stage_maps_set_the_300_fc_peak(tmp_path, monkeypatch, capsys):
    base, _ = run_bench(tmp_path, monkeypatch, capsys, "base")

    # Stage 3's output squeezed by 0.1/V of its level takes about 3% off the 300 fC peak
    squeezed, _ = run_bench(tmp_path, monkeypatch, capsys, "stage3_squeezed",
                            {"stage_pulses.txt": squeeze_column("y3", 0.1)})
    print(f"300 fC peak: {base['model_peak_300_mv']:.2f} mV, stage 3 squeezed {squeezed['model_peak_300_mv']:.2f} mV")
    assert squeezed["model_peak_300_mv"] < 0.985 * base["model_peak_300_mv"]
    assert squeezed["model_peak_mv"] > 0.985 * base["model_peak_mv"]
    assert squeezed["transistor_peak_300_mv"] == base["transistor_peak_300_mv"]
    assert squeezed["peak_err_300_pct"] == pytest.approx(
        100 * abs(squeezed["model_peak_300_mv"] / squeezed["transistor_peak_300_mv"] - 1), abs=2e-3)

    # The preamplifier's output squeezed the same way takes its share too
    preamp, _ = run_bench(tmp_path, monkeypatch, capsys, "preamp_squeezed",
                          {"preamp_pulses.txt": squeeze_column("pre", 0.1)})
    print(f"preamp squeezed: {preamp['model_peak_300_mv']:.2f} mV")
    assert preamp["model_peak_300_mv"] < 0.985 * base["model_peak_300_mv"]

    # Without the maps on pulses the model's 300 fC peak rises
    monkeypatch.setattr(bench, "MAPPED_STAGES", ())
    monkeypatch.setattr(bench, "PREAMP_MAPPED", False)
    unmapped, _ = run_bench(tmp_path, monkeypatch, capsys, "unmapped")
    print(f"without maps on pulses: {unmapped['model_peak_300_mv']:.2f} mV, inl {unmapped['inl_pct']:.3f} %")
    assert unmapped["model_peak_300_mv"] > 1.025 * base["model_peak_300_mv"]
    assert unmapped["inl_pct"] < base["inl_pct"] - 0.3


def scale_log(name, factor):
    def change(log):
        lines = []
        for line in log.splitlines():
            if line.strip().startswith(f"{name} = "):
                value = float(line.split(" = ")[1])
                line = f"{name} = {value * factor:.9e}"
            lines.append(line)
        return "\n".join(lines) + "\n"
    return change


SHAPER_NODES = [name for name, _ in blocks.SHAPER_NODES]
DRIVER_NODES = [name for name, _ in blocks.DRIVER_NODES]
CHANNEL_NODES = ["out"]


def scale_columns(names, node, factor):
    """Scale the complex columns of the node and of every node after it in a transfer table."""
    first = names.index(node)

    def change(path):
        data = np.loadtxt(path, skiprows=1)
        data[:, 1 + 2 * first:] *= factor
        header = path.read_text().splitlines()[0]
        np.savetxt(path, data, header=header, comments="")
    return change


def squeeze_column(node, bend):
    """Bend one trace of the stage pulses: its excursion x from the first sample becomes x (1 - bend |x|)."""
    def change(path):
        header = path.read_text().splitlines()[0]
        column = header.split().index(node)
        data = np.loadtxt(path, skiprows=1)
        excursion = data[:, column] - data[0, column]
        data[:, column] = data[0, column] + excursion * (1 - bend * np.abs(excursion))
        np.savetxt(path, data, header=header, comments="")
    return change


def squeeze_sweep(factor):
    """Make a dc transfer bend sooner: f(x0 + k (x - x0)) / k keeps its small-signal slope."""
    def change(path):
        data = np.loadtxt(path, skiprows=1)
        level, output = data[:, 1], data[:, 2]
        middle = level[len(level) // 2]
        zero = np.interp(middle, level, output)
        data[:, 2] = zero + (np.interp(middle + factor * (level - middle), level, output) - zero) / factor
        header = path.read_text().splitlines()[0]
        np.savetxt(path, data, header=header, comments="")
    return change


def test_gain_bench_prints_the_linear_gain_of_the_fits(tmp_path, monkeypatch, capsys):
    _, text = run_bench(tmp_path, monkeypatch, capsys, "model")
    figures, _ = run_bench(tmp_path, monkeypatch, capsys, "gain", script=gain_bench)
    params = model.Channel(json.loads(text)).params
    expected = model.linear_gain_mv_fc(params["detector"], params["preamp"], params["shaper"], params["driver"])
    assert figures["gain_mv_fc"] == pytest.approx(expected, abs=1e-4)

    # the gain bench runs the blocks alone, with no noise, pulses or channel run
    assert sorted(path.name for path in (tmp_path / "gain").glob("*.sp")) == ["driver.sp", "open_loop.sp",
                                                                               "preamp.sp", "shaper.sp"]
    assert not (tmp_path / "gain" / "stage_pulses.txt").exists()

    # halving stage 2's loads halves its gain, and the model's with it
    halved, _ = run_bench(tmp_path, monkeypatch, capsys, "gain_half",
                          {"shaper_transfer.txt": scale_columns(SHAPER_NODES, "y2", 0.5)}, script=gain_bench)
    assert halved["gain_mv_fc"] == pytest.approx(0.5 * figures["gain_mv_fc"], rel=1e-3)
    assert halved["gain_mv_fc"] < 1.7


def test_pulse_trains_go_together(tmp_path):
    with pytest.raises(blocks.BenchFailure, match="go together"):
        blocks.linear_blocks(tmp_path, Path("header.spice"), Path("netlist.spice"), detector_pulses=bench.detector_pwl())


def test_detector_pulses_carry_each_charge():
    times, levels = bench.detector_pwl()
    charges = [np.trapezoid(levels[index:index + 4], times[index:index + 4]) / 1e-15
               for index in range(1, len(times), 4)]
    # the source draws current out of the wire, so a negative charge is a positive level
    assert charges == pytest.approx(list(bench.PULSE_CHARGES_FC), rel=1e-9)
    assert np.all(np.diff(times) > 0)


def test_bench_fails_when_a_deck_leaves_out_a_figure(tmp_path, monkeypatch, capsys):
    with pytest.raises(blocks.BenchFailure, match="left out transistor_enc_40pf_e"):
        run_bench(tmp_path, monkeypatch, capsys, "short",
                  {"channel.log": lambda log: log.replace("transistor_enc_40pf_e", "nothing")})
