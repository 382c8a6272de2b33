#!/usr/bin/env python3
# Model parameter bench

import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
from blocks import BenchFailure, progress, simulate  # noqa: E402
import olotail_model as model  # noqa: E402

# Stages whose transfer is taken on pulses
PREAMP_MAPPED = True
MAPPED_STAGES = ("stage1", "stage2", "stage3")

# Preamplifier pulses for them, smallest first: it is the reference
PULSE_CHARGES_FC = (5, 100, 200, 300, 400, 500, -100, -300)
PULSE_START = 100e-9
PULSE_SPACING = 300e-9
PULSE_WINDOW = 150e-9
BASELINE_WINDOW = 40e-9
PWL_FINE = (0.5e-9, 30e-9)
PWL_COARSE = 2e-9
PWL_EDGE = 0.05e-9
PULSE_STEP = 0.05e-9

# Swing points closer than this to the pulse map's ends are left out where the two join
JOIN_GAP_V = 1e-6

# Span around zero for small-signal slopes
SLOPE_SPAN = 0.02
# The preamplifier's own swing must reach past what 300 fC of the wire's charge gives on the
# smallest Cf. Its falling side only carries the train's -300 fC pulse, 0.29 V at the fast
# corners' 0.96 mV/fC, and the positive overload sense ends it near 0.3 V there.
SWING_NEEDED_V = 0.35
SWING_NEEDED_FALLING_V = 0.29

# The compared channel run
COMPARE_FC = (100, 300)
COMPARE_START = (60e-9, 360e-9)
COMPARE_STOP = 470e-9
COMPARE_STEP = "0.2n"
# The compared transfer's band: where it is at least this share of its largest
TRANSFER_BAND = 0.1
NOISE_FLOOR = 1e-3

# The parallel noise (Rf, the bias resistor, gate leakage) is white. It is taken where the series
# part is at most half the preamplifier's output noise, because above that the difference of two
# large numbers no longer fixes it.
PARALLEL_BAND = 0.5


def environment():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as missing:
        raise BenchFailure(f"environment incomplete: {missing}")
    folder.mkdir(parents=True, exist_ok=True)
    return header, netlist, folder, corner, vdd


# Static transfers

def slope_at_zero(level, output):
    """Slope of a transfer at zero level, from a straight line through the points within SLOPE_SPAN."""
    near = np.abs(level) <= SLOPE_SPAN
    if np.sum(near) < 3:
        raise BenchFailure("too few points near zero for the small-signal slope")
    return float(np.polyfit(level[near], output[near], 1)[0])


def input_map(level, output, offset=0.0):
    """A dc transfer as a static map on its input level: output over the small-signal slope."""
    level = np.asarray(level) - offset
    output = np.asarray(output) - np.interp(0.0, level, output)
    slope = slope_at_zero(level, output)
    mapped = output / slope
    if np.any(np.diff(mapped) < 0):
        raise BenchFailure("a dc transfer folds back")
    return {"at": "input", "level_v": level.tolist(), "output_v": mapped.tolist()}, slope


def swing_map(current, output):
    """The preamplifier's dc output against its linear level, the input current times the slope."""
    output = np.asarray(output) - np.interp(0.0, current, output)
    slope = slope_at_zero(np.asarray(current) / 1e-4, output) / 1e-4
    level = slope * np.asarray(current)
    order = np.argsort(level)
    level, output = level[order], output[order]

    # Keep the map out to where the output stops rising on each side; beyond that the output rests
    # on its rail within microvolts, and past the rail the range sense resets the preamplifier.
    zero = int(np.argmin(np.abs(level)))
    rising = np.diff(output) > 0
    low = zero
    while low > 0 and rising[low - 1]:
        low -= 1
    high = zero
    while high < len(output) - 1 and rising[high]:
        high += 1
    if output[high] < SWING_NEEDED_V or output[low] > -SWING_NEEDED_FALLING_V:
        raise BenchFailure(f"the preamplifier's dc output folds back inside -{SWING_NEEDED_FALLING_V} to "
                           f"+{SWING_NEEDED_V} V "
                           f"({output[low]:.3f} to {output[high]:.3f} V)")
    level, output = level[low:high + 1], output[low:high + 1]
    return {"level_v": level.tolist(), "output_v": output.tolist()}, slope


def pulse_peaks(time, trace, starts, sign):
    """Each pulse's extreme of its sign over the level just before it."""
    peaks = []
    for start, polarity in zip(starts, sign):
        before = (time >= start - BASELINE_WINDOW) & (time < start - 2e-9)
        during = (time >= start) & (time < start + PULSE_WINDOW)
        if not np.any(before) or not np.any(during):
            raise BenchFailure(f"the pulse at {start * 1e9:g} ns lies outside the transient")
        level = trace[during] - np.mean(trace[before])
        peaks.append(float(polarity * np.max(polarity * level)))
    return np.array(peaks)


def pulse_map(time, stage_input, stage_output, starts, charges, chain, name, step=PULSE_STEP):
    """A stage's static transfer on its output level, from the pulse train. Each output peak is set
    against the peak of the stage's fitted linear chain driven by the measured input, so that the
    model, which drives each section with its own input, meets the measured peaks; the levels are
    scaled so that the smallest pulse lies on the line."""
    sign = np.sign(charges)
    grid = np.arange(time[0], time[-1], step)
    linear = chain.response(np.interp(grid, time, stage_input) - stage_input[0], step)
    linear_peaks = pulse_peaks(grid, linear, starts, sign)
    output_peaks = pulse_peaks(time, stage_output, starts, sign)
    if np.any(linear_peaks * sign <= 0) or np.any(output_peaks * sign <= 0):
        raise BenchFailure(f"a pulse through the {name} has the wrong sign")
    ratio = output_peaks[0] / linear_peaks[0]
    level = np.concatenate([[0.0], ratio * linear_peaks])
    mapped = np.concatenate([[0.0], output_peaks])
    order = np.argsort(level)
    level, mapped = level[order], mapped[order]
    if np.any(np.diff(level) <= 0) or np.any(np.diff(mapped) < 0):
        raise BenchFailure(f"the pulse peaks of the {name} do not rise with the pulse")
    return {"at": "output", "level_v": level.tolist(), "output_v": mapped.tolist()}


def joined_map(pulses, swing):
    """The preamplifier's static transfer: its pulse peaks over their range, and beyond it its dc
    swing, moved to meet them at each end."""
    level, output = np.asarray(pulses["level_v"]), np.asarray(pulses["output_v"])
    swing_level, swing_output = np.asarray(swing["level_v"]), np.asarray(swing["output_v"])
    below, above = swing_level < level[0] - JOIN_GAP_V, swing_level > level[-1] + JOIN_GAP_V
    lower = swing_output[below] - np.interp(level[0], swing_level, swing_output) + output[0]
    upper = swing_output[above] - np.interp(level[-1], swing_level, swing_output) + output[-1]
    return {"level_v": np.concatenate([swing_level[below], level, swing_level[above]]).tolist(),
            "output_v": np.concatenate([lower, output, upper]).tolist()}


def describe_map(name, mapping):
    return f"{name} on pulses, peak against its linear part: " + ", ".join(
        f"{level * 1e3:+.1f} mV {100 * (output / level - 1):+.2f}%"
        for level, output in zip(mapping["level_v"], mapping["output_v"]) if level)


def describe_ratio(inputs, outputs):
    ratio = outputs / inputs / (outputs[0] / inputs[0])
    return ", ".join(f"{charge:g} fC {100 * (value - 1):+.2f}%" for charge, value in zip(PULSE_CHARGES_FC, ratio))


def pulse_starts():
    return PULSE_START + PULSE_SPACING * np.arange(len(PULSE_CHARGES_FC))


def detector_current(step=PULSE_STEP):
    """Times and the current into the wire of the pulse charges, each in 1 ns."""
    length = int(round((PULSE_START + len(PULSE_CHARGES_FC) * PULSE_SPACING) / step))
    current = np.zeros(length)
    unit = model.rectangle_current(model.FEMTO, model.PULSE_WIDTH, step, int(round(2 * model.PULSE_WIDTH / step)))
    for start, charge in zip(pulse_starts(), PULSE_CHARGES_FC):
        index = int(round(start / step))
        current[index:index + len(unit)] += blocks.DETECTOR["charge_sign"] * charge * unit
    return np.arange(length) * step, current


def detector_pwl():
    """The pulse charges as PWL times and levels of the deck's detector source, which draws its
    current out of the wire: each a 1 ns trapezoid with 50 ps edges, which carries the whole charge."""
    times, levels = [0.0], [0.0]
    for start, charge in zip(pulse_starts(), PULSE_CHARGES_FC):
        amps = -blocks.DETECTOR["charge_sign"] * charge * model.FEMTO / model.PULSE_WIDTH
        times += [start, start + PWL_EDGE, start + model.PULSE_WIDTH, start + model.PULSE_WIDTH + PWL_EDGE]
        levels += [0.0, amps, amps, 0.0]
    return np.array(times), np.array(levels)


def pulse_train(preamp, step=PULSE_STEP):
    """Linear preamplifier output for the pulse charges, as PWL times and levels, and the starts."""
    time, current = detector_current(step)
    level = model.preamp_chain(blocks.DETECTOR, preamp).response(current, step)
    starts = pulse_starts()
    fine = np.zeros(len(time), dtype=bool)
    for start in starts:
        fine |= (time >= start - PWL_FINE[0]) & (time < start + PWL_FINE[1])
    keep = np.zeros(len(time), dtype=bool)
    keep[::int(round(PWL_FINE[0] / step))] = fine[::int(round(PWL_FINE[0] / step))]
    keep[::int(round(PWL_COARSE / step))] = True
    keep[-1] = True
    return time[keep], level[keep], starts


# Noise

def band_around_least(share, limit):
    """The run of points around the least share in which the share stays at most the limit."""
    least = int(np.argmin(share))
    band = np.zeros(len(share), dtype=bool)
    if share[least] > limit:
        return band
    low, high = least, least
    while low > 0 and share[low - 1] <= limit:
        low -= 1
    while high < len(share) - 1 and share[high + 1] <= limit:
        high += 1
    band[low:high + 1] = True
    return band


def noise_parameters(folder, detector, preamp):
    """Series noise from the open loops, parallel noise from the preamplifier alone with no wire
    capacitance less its series part, and the shaper's and driver's output noise (V2/Hz)."""
    frequency, pair = blocks.spectrum(folder / "series_pair.txt")
    spectra = {}
    for name in ("series_side", "preamp_noise", "shaper_noise", "driver_noise"):
        grid, spectra[name] = blocks.spectrum(folder / f"{name}.txt")
        if len(grid) != len(frequency) or np.any(np.abs(grid / frequency - 1) > 1e-6):
            raise BenchFailure(f"{name}.txt has another frequency grid than series_pair.txt")

    # Split the shared series noise from each side's own
    series = pair / 2
    common = np.maximum(spectra["series_side"] - series, NOISE_FLOOR * series)

    # Take the series part off the preamplifier's output noise where it is the smaller part
    bare = dict(detector, c_wire=1e-18)
    series_part, _ = model.preamp_noise(bare, preamp, frequency, series, common, np.ones(len(frequency)))
    s = 2j * np.pi * frequency
    referred = np.abs(model.input_transfer(preamp, model.source_admittance(bare, s), s)) ** 2
    clean = band_around_least(series_part / spectra["preamp_noise"], PARALLEL_BAND)
    if np.sum(clean) < 3:
        raise BenchFailure("the series noise covers the preamplifier's parallel noise at every frequency")
    level = float(np.median((spectra["preamp_noise"] - series_part)[clean] / referred[clean]))
    if level <= 0:
        raise BenchFailure("the preamplifier's parallel noise comes out negative")
    parallel = np.full(len(frequency), level)
    near = int(np.argmin(np.abs(frequency - 1e6)))
    progress(f"noise: {np.sqrt(series[near]) * 1e9:.2f} nV/rtHz own series and {np.sqrt(common[near]) * 1e9:.2f} "
             f"nV/rtHz shared at 1 MHz; parallel {level * 1e24:.3f} pA2/Hz, from {np.sum(clean)} frequencies of "
             f"{frequency[clean][0]:.3g} to "
             f"{frequency[clean][-1]:.3g} Hz")
    return {"frequency_hz": frequency.tolist(), "series_v2_hz": series.tolist(), "common_v2_hz": common.tolist(),
            "parallel_a2_hz": parallel.tolist(),
            "shaper_v2_hz": spectra["shaper_noise"].tolist(), "driver_v2_hz": spectra["driver_noise"].tolist()}


# Compared channel run

def channel_deck(header, netlist):
    """The whole channel with 100 and 300 fC in 1 ns, its transfer from the detector, and its noise
    at 20 and 40 pF."""
    points = ["0 0"]
    for start, charge in zip(COMPARE_START, COMPARE_FC):
        amps = charge * 1e-15 / 1e-9
        points += [f"{start * 1e9:g}n 0", f"{start * 1e9 + 0.1:g}n {amps:g}", f"{start * 1e9 + 1:g}n {amps:g}",
                   f"{start * 1e9 + 1.1:g}n 0"]
    measures = []
    for start, charge in zip(COMPARE_START, COMPARE_FC):
        measures.append(f"meas tran base_{charge} avg out from={(start - 50e-9) * 1e9:g}n to={(start - 1e-9) * 1e9:g}n")
        measures.append(f"meas tran top_{charge} max out from={start * 1e9:g}n to={(start + 100e-9) * 1e9:g}n")
        measures.append(f"let transistor_peak_{charge}_mv = (top_{charge} - base_{charge}) * 1e3")
    first = COMPARE_START[0] * 1e9
    control = f"""* transfer and noise first, since the transients save only the outputs
ac {blocks.SWEEP}
{blocks.write_complex("channel_transfer.txt", [("out", "v(outp) - v(outn)")])}
noise v(outp, outn) idet {blocks.SWEEP}
alter cwire = {blocks.SECOND_WIRE:g}
noise v(outp, outn) idet {blocks.SWEEP}
alter cwire = {blocks.DETECTOR["c_wire"]:g}

save v(outp) v(outn)
tran {COMPARE_STEP} {COMPARE_STOP * 1e9:g}n 0 {COMPARE_STEP}
let out = v(outp) - v(outn)
{chr(10).join(measures)}
let gain_20 = (top_100 - base_100) / 100e-15
let transistor_enc_e = noise2.onoise_total / gain_20 / 1.602e-19
print {' '.join(f'transistor_peak_{charge}_mv' for charge in COMPARE_FC)} transistor_enc_e

* 100 fC again at 40 pF
alter cwire = {blocks.SECOND_WIRE:g}
tran {COMPARE_STEP} {first + 110:g}n 0 {COMPARE_STEP}
let out = v(outp) - v(outn)
meas tran base_40 avg out from={first - 50:g}n to={first - 1:g}n
meas tran top_40 max out from={first:g}n to={first + 100:g}n
let gain_40 = (top_40 - base_40) / 100e-15
let transistor_enc_40pf_e = noise4.onoise_total / gain_40 / 1.602e-19
print transistor_enc_40pf_e"""
    body = (blocks.detector(source=f"dc 0 ac 1 pwl({' '.join(points)})") + "\n" + blocks.PINS + "\n* blocks\n"
            + blocks.block_lines() + blocks.LOADS)
    return blocks.deck("olotail model comparison channel", header, netlist,
                       body, "option method=gear\n" + control)


def main():
    header, netlist, folder, corner, vdd = environment()
    progress(f"corner {corner}")

    # Blocks alone, in the channel's order
    values, linear = blocks.linear_blocks(folder, header, netlist, detector_pulses=detector_pwl(),
                                          pulse_train=lambda preamp: pulse_train(preamp)[:2])
    preamp = linear["preamp"]
    starts = pulse_starts()
    charges = np.array(PULSE_CHARGES_FC, dtype=float)

    # Preamplifier on the pulses, and its dc swing beyond them
    swing, slope = swing_map(*blocks.sweep_pair(folder / "preamp_swing.txt"))
    progress(f"preamp swing: {-slope / 1e3:.1f} kohm at dc, {swing['output_v'][0] * 1e3:.0f} to "
             f"{swing['output_v'][-1] * 1e3:.0f} mV over the sweep")
    if PREAMP_MAPPED:
        time, current = detector_current()
        measured = blocks.columns(folder / "preamp_pulses.txt", 2)
        peaks = pulse_map(time, current, np.interp(time, measured[:, 0], measured[:, 1]), starts, charges,
                          model.preamp_chain(linear["detector"], preamp), "preamp")
        progress(describe_map("preamp", peaks))
        swing = joined_map(peaks, swing)

    # Shaper stages on the pulses
    pulses = blocks.columns(folder / "stage_pulses.txt", 1 + len(blocks.PULSE_NETS))
    traces = {name: pulses[:, 1 + index] for index, (name, _) in enumerate(blocks.PULSE_NETS)}
    ends = {name: (start, end) for name, start, end, *_ in blocks.SECTIONS}
    for section in linear["shaper"]:
        if section["name"] in MAPPED_STAGES:
            start, end = ends[section["name"]]
            section["map"] = pulse_map(pulses[:, 0], traces[start], traces[end], starts, charges,
                                       model.section_chain(section), section["name"])
            progress(describe_map(section["name"], section["map"]))
    peaks = {name: pulse_peaks(pulses[:, 0], traces[name], starts, np.sign(charges)) for name in ("shp", "out")}

    # Driver at dc
    driver_map, slope = input_map(*blocks.sweep(folder / "driver_sweep.txt"),
                                  offset=values["shp_p_v"] - values["shp_n_v"])
    dc = np.interp(peaks["shp"], driver_map["level_v"], driver_map["output_v"]) / peaks["shp"]
    progress(f"driver at dc: gain {slope:.3f}; at the shaper's pulse peaks it would lose "
             + ", ".join(f"{charge:g} fC {100 * (value / dc[0] - 1):+.2f}%" for charge, value in zip(PULSE_CHARGES_FC, dc))
             + "; on the pulses it loses " + describe_ratio(peaks["shp"], peaks["out"]))

    # Timing path alone, at the shaper's output level
    progress("timing path alone: threshold of every code, transfer to the comparator")
    codes = simulate(folder, "threshold", blocks.threshold_deck(header, netlist, vdd,
                                                                (values["shp_p_v"] + values["shp_n_v"]) / 2),
                     [f"threshold_{code}" for code in range(blocks.CODES)])
    threshold = blocks.fit_comparator(blocks.table(folder / "comparator_transfer.txt",
                                                   [name for name, _ in blocks.COMPARATOR_NODES]),
                                      values["r_coupling"])
    threshold["dac_a"] = [codes[f"threshold_{code}"] / values["r_coupling"] for code in range(blocks.CODES)]

    # Assemble the parameters
    parameters = {
        "corner": corner,
        "mode": "anode",
        "detector": linear["detector"],
        "preamp": preamp,
        "swing": swing,
        "shaper": linear["shaper"],
        "driver": dict(linear["driver"], map=driver_map),
        "noise": noise_parameters(folder, linear["detector"], preamp),
        "threshold": threshold,
    }
    path = folder / "params.json"
    path.write_text(json.dumps(parameters, indent=1) + "\n")
    progress(f"parameters written to {path}")

    # Model figures
    channel = model.load(path)
    wide = channel.with_wire(blocks.SECOND_WIRE)
    figures = {"model_peak_mv": channel.peak_v(100.0) * 1e3, "model_peak_300_mv": channel.peak_v(300.0) * 1e3,
               "gain_mv_fc": channel.gain_mv_fc(), "linear_gain_mv_fc": channel.linear_gain_mv_fc(),
               "tpeak_ns": channel.peak_time_s() * 1e9, "residue_pct": channel.residue_pct(),
               "enc_e": channel.enc_e(), "enc_40pf_e": wide.enc_e(),
               **{f"enc_{name}_e": value for name, value in channel.enc_shares_e().items()},
               **{f"enc_40pf_{name}_e": value for name, value in wide.enc_shares_e().items()},
               "lsb_fc": channel.lsb_fc(), "threshold_code14_fc": channel.thresholds_fc()[14],
               "compression_pct": channel.compression_pct(), "inl_pct": channel.inl_pct()}

    # Compare with an independent run of the whole channel
    progress("whole channel: transfer, noise at 20 and 40 pF, 100 and 300 fC, for comparison only")
    transistor = simulate(folder, "channel", channel_deck(header, netlist),
                          ["transistor_peak_100_mv", "transistor_peak_300_mv", "transistor_enc_e",
                           "transistor_enc_40pf_e"])
    transistor["transfer_err_pct"] = transfer_error_pct(
        channel, blocks.table(folder / "channel_transfer.txt", ["out"]))
    for name, value in {**figures, **comparison(figures, transistor)}.items():
        print(f"{name} = {value:.4f}")


def transfer_error_pct(channel, measured):
    """Largest difference between the model's linear chain and the channel's transfer from the
    detector, in % of the channel's, where that transfer is at least a tenth of its largest. The
    deck's source draws its current out of the wire, the model's pushes it in."""
    frequency = measured["frequency"]
    band = np.abs(measured["out"]) >= TRANSFER_BAND * np.max(np.abs(measured["out"]))
    if np.sum(band) < 3:
        raise BenchFailure("the channel's transfer holds too few points in its band")
    error = np.abs(-channel.to_output.at(frequency[band]) / measured["out"][band] - 1)
    worst = int(np.argmax(error))
    progress(f"model's linear chain against the channel's transfer from {frequency[band][0]:.3g} to "
             f"{frequency[band][-1]:.3g} Hz: {100 * error[worst]:.2f}% at {frequency[band][worst] / 1e6:.3g} MHz, "
             f"{100 * np.sqrt(np.mean(error ** 2)):.2f}% rms")
    return float(100 * error[worst])


def comparison(figures, transistor):
    """The model's figures against the channel run's; nothing here feeds a parameter."""
    result = {}
    for charge, suffix in zip(COMPARE_FC, ("", "_300")):
        measured = transistor[f"transistor_peak_{charge}_mv"]
        result[f"transistor_peak{suffix}_mv"] = measured
        result[f"peak_err{suffix}_pct"] = 100 * abs(figures[f"model_peak{suffix}_mv"] / measured - 1)
    result["transfer_err_pct"] = transistor["transfer_err_pct"]
    for name in ("enc_e", "enc_40pf_e"):
        result[f"transistor_{name}"] = transistor[f"transistor_{name}"]
        result[f"{name.replace('_e', '')}_err_pct"] = 100 * (figures[name] / transistor[f"transistor_{name}"] - 1)
    return result


if __name__ == "__main__":
    try:
        main()
    except (BenchFailure, ValueError, KeyError) as failure:
        print(f"model bench: failed, {failure}", file=sys.stderr)
        sys.exit(1)
