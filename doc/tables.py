#!/usr/bin/env python3
"""Result tables from a sign-off run"""

import argparse
import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
EXTRACTED = "transistors, extracted preamp"
MODEL = "model"

# Rows of the README table: row, words, limit, decimals
README_ROWS = [
    ("gain", "charge gain, 100 fC in 1 ns on the wire (mV/fC)", "1.7 to 2.3", 2),
    ("peaking_min", "peaking time (ns)", "10 to 16", 1),
    ("enc", "ENC at 20 pF, from .noise (e rms)", "at most 3000", 0),
    ("tail", "ion-tail residue, 40 to 300 ns (%)", "at most 4", 2),
    ("wake_baseline", "wake baseline at 2 us (mV)", "at most 3", 3),
    ("wake_peak", "wake 100 fC peak at 2 us (%)", "at most 5", 3),
    ("wake_fires", "firings before the test pulse", "none", 0),
    ("wake_hit", "hits from the 2 us test pulse", "exactly 1", 0),
    ("wake_hit_delay", "its delay against the settled delay (ns)", "at most 1", 3),
    ("trim", "threshold error after trim, on the wire (fC)", "at most 0.5", 2),
    ("trim_cold_low", "its signed error at -20 C and 1.08 V, 3 sigma (fC)", "reported", 2),
    ("trim_cold_high", "its signed error at -20 C and 1.32 V, 3 sigma (fC)", "reported", 2),
    ("trim_hot_low", "its signed error at 85 C and 1.08 V, 3 sigma (fC)", "reported", 2),
    ("trim_hot_high", "its signed error at 85 C and 1.32 V, 3 sigma (fC)", "reported", 2),
    ("trim_spread", "threshold spread before trim (fC)", "reported", 2),
    ("threshold_supply", "code 14 threshold movement, 1.08 to 1.32 V (fC)", "reported", 2),
    ("limiter_offset", "limiter offset at its input, 3 sigma (mV)", "at most 5", 1),
    ("output_offset", "driver output offset, 3 sigma (mV)", "reported", 0),
    ("power", "active power (mW)", "at most 11", 2),
    ("power_down", "powered-down current (uA)", "at most 40", 1),
    ("walk", "time walk, 10 to 300 fC (ns)", "at most 6, stretch", 2),
    ("linearity_100", "100 fC short of the 10 fC gain (%)", "at most 1", 2),
    ("linearity", "300 fC short of 3x the 100 fC peak (%)", "at most 1, stretch", 2),
    ("function", "channel function, errors", "none", 0),
    ("dead_time_300", "dead time after 300 fC (ns)", "reported", 0),
    ("dead_time_10p", "dead time after 10 pC (ns)", "reported", 0),
    ("wake_resets", "overload resets at wake", "none", 0),
    ("wake_threshold", "code 14 threshold 2 us after enable, from settled (fC)", "at most 0.5", 3),
    ("wake_threshold_high", "the same at tt and ss, 1.32 V, -20 and 85 C (fC)", "at most 0.5", 3),
    ("limiter_reference_pm", "limiter reference loop phase margin (deg)", "at least 45", 1),
    ("limiter_reference_pm_crossings", "the same at 1.08 and 1.32 V, -20 and 85 C (deg)", "at least 45", 1),
    ("dac_reference_pm", "DAC reference loop phase margin (deg)", "at least 45", 1),
    ("dac_reference_pm_crossings", "the same at 1.08 and 1.32 V, -20 and 85 C (deg)", "at least 45", 1),
    ("overload_positive", "smallest positive charge that trips the overload sense (fC)", "reported", 0),
    ("overload_negative", "smallest negative charge that trips the overload sense (fC)", "reported", 0),
    ("overload_room", "preamp swing just below the positive trip (mV)", "reported", 0),
    ("overload_wrong_sign", "wrong-sign output after two 20 pC charges (mV)", "reported", 0),
    ("overload_preamp_low", "lowest preamp output during that reset (mV)", "reported", 0),
    ("margin_signal", "worst Vds - Vdsat, signal path, 300 fC (mV)", "at least 50, aim", 0),
    ("margin_preamp", "worst Vds - Vdsat, preamp, 300 fC (mV)", "at least 50, aim", 0),
    ("margin_bias", "worst Vds - Vdsat, bias outputs (mV)", "at least 50, aim", 0),
    ("margin_disc_bias", "worst Vds - Vdsat, discriminator bias (mV)", "at least 50, aim", 0),
    ("stability", "preamp loop phase margin (deg)", "at least 45", 1),
    ("startup", "bias start-up (us)", "at most 1", 3),
    ("model", "model peak against transistors (%)", "at most 3", 2),
    ("model_gain", "model gain from the block fits (mV/fC)", "1.7 to 2.3", 3),
    ("model_300", "model peak at 300 fC against transistors (%)", "at most 3", 2),
    ("inl", "INL over 0 to 300 fC, model (%)", "at most 1, stretch", 2),
]

# Rows of the datasheet: row, parameter, conditions, decimals, source
DATASHEET_ROWS = [
    ("gain", "Charge gain", "100 fC in 1 ns on the wire, outp - outn", 2, EXTRACTED),
    ("peaking_min", "Peaking time", "100 fC in 1 ns", 1, EXTRACTED),
    ("enc", "Equivalent noise charge", "20 pF wire, from .noise", 0, EXTRACTED),
    ("tail", "Ion-tail residue", "40 to 300 ns after the peak", 2, EXTRACTED),
    ("linearity_100", "Gain loss at 100 fC", "against the 10 fC gain", 2, EXTRACTED),
    ("linearity", "Compression at 300 fC", "against 3 x the 100 fC peak", 2, EXTRACTED),
    ("inl", "Integral nonlinearity", "0 to 300 fC, of the 300 fC peak", 2, MODEL),
    ("walk", "Leading-edge time walk", "10 to 300 fC", 2, EXTRACTED),
    ("trim", "Threshold error after trim", "5 fC on the wire, worst of 27 C at 1.2 V and the four ends, 20 samples", 2, EXTRACTED),
    ("trim_cold_low", "Threshold error at -20 C, 1.08 V", "signed, 3 sigma of 20 samples", 2, EXTRACTED),
    ("trim_cold_high", "Threshold error at -20 C, 1.32 V", "signed, 3 sigma of 20 samples", 2, EXTRACTED),
    ("trim_hot_low", "Threshold error at 85 C, 1.08 V", "signed, 3 sigma of 20 samples", 2, EXTRACTED),
    ("trim_hot_high", "Threshold error at 85 C, 1.32 V", "signed, 3 sigma of 20 samples", 2, EXTRACTED),
    ("trim_spread", "Threshold spread before trim", "code 14, sigma of 20 samples", 2, EXTRACTED),
    ("threshold_supply", "Threshold movement over supply", "code 14, 1.08 to 1.32 V, 27 C", 2, EXTRACTED),
    ("limiter_offset", "Limiter input offset", "3 sigma of 20 samples", 1, EXTRACTED),
    ("output_offset", "Output offset", "3 sigma of 20 samples", 0, EXTRACTED),
    ("power", "Active power", "both supplies", 2, EXTRACTED),
    ("power_down", "Powered-down supply current", "en = 0", 1, EXTRACTED),
    ("wake_baseline", "Baseline 2 us after enable", "from settled", 3, EXTRACTED),
    ("wake_peak", "100 fC peak 2 us after enable", "from settled", 3, EXTRACTED),
    ("wake_threshold", "Code 14 threshold 2 us after enable", "from a channel started enabled", 3, EXTRACTED),
    ("startup", "Bias start-up", "to 1% of the final current", 3, EXTRACTED),
    ("stability", "Preamp loop phase margin", "detector and dummy sides", 1, EXTRACTED),
    ("limiter_reference_pm", "Limiter reference loop phase margin", "opened at the follower's gate", 1, EXTRACTED),
    ("dac_reference_pm", "DAC reference loop phase margin", "opened at the follower's gate", 1, EXTRACTED),
    ("dead_time_300", "Dead time", "after 300 fC in 1 ns", 0, EXTRACTED),
    ("dead_time_10p", "Dead time", "after 10 pC in 1 ns", 0, EXTRACTED),
    ("model", "Model peak against transistors", "100 fC, same corner", 2, MODEL),
    ("model_gain", "Model gain", "linear chain of the block fits", 3, MODEL),
    ("model_300", "Model peak against transistors", "300 fC, same corner", 2, MODEL),
]

MODEL_FIGURES = [
    ("gain_mv_fc", "gain at 100 fC (mV/fC)", 3),
    ("linear_gain_mv_fc", "small-signal gain (mV/fC)", 3),
    ("tpeak_ns", "peaking time (ns)", 2),
    ("residue_pct", "ion-tail residue (%)", 2),
    ("enc_e", "ENC at 20 pF (e rms)", 0),
    ("enc_series_e", "of it series noise (e rms)", 0),
    ("enc_parallel_e", "of it parallel noise (e rms)", 0),
    ("enc_shaper_e", "of it shaper noise (e rms)", 0),
    ("enc_driver_e", "of it driver noise (e rms)", 0),
    ("transistor_enc_e", "transistor ENC at 20 pF (e rms)", 0),
    ("enc_40pf_e", "ENC at 40 pF (e rms)", 0),
    ("transistor_enc_40pf_e", "transistor ENC at 40 pF (e rms)", 0),
    ("lsb_fc", "threshold step (fC)", 3),
    ("threshold_code14_fc", "static threshold of code 14 (fC)", 2),
    ("compression_pct", "300 fC short of 3x the 100 fC peak (%)", 2),
    ("inl_pct", "INL over 0 to 300 fC (%)", 2),
    ("transistor_peak_mv", "transistor 100 fC peak (mV)", 1),
    ("model_peak_mv", "model 100 fC peak (mV)", 1),
    ("peak_err_pct", "difference at 100 fC (%)", 2),
    ("transistor_peak_300_mv", "transistor 300 fC peak (mV)", 1),
    ("model_peak_300_mv", "model 300 fC peak (mV)", 1),
    ("peak_err_300_pct", "difference at 300 fC (%)", 2),
]

SETTLING_FIGURES = [
    ("open_loop_gain", "open-loop gain", 0),
    ("loop_10m_db", "loop gain at 10 MHz (dB)", 1),
    ("peak_share_pct", "share of Q/Cf at the preamplifier's peak, 2 fC (%)", 1),
    ("decay_ns", "decay time constant (ns)", 1),
    ("rfcf_ns", "Rf Cf of the replicas (ns)", 1),
]

UNITS = {"e rms": "e", "deg": "deg"}


def progress(text):
    print(f"tables: {text}", file=sys.stderr, flush=True)


def read_values(run):
    """Each row's values by where they were taken, and its unit."""
    path = run / "spec" / "values.csv"
    if not path.is_file():
        sys.exit(f"tables: {path} is missing, so there is no sign-off run to report")
    values, units = {}, {}
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            try:
                value = float(record["value"])
            except (KeyError, ValueError):
                sys.exit(f"tables: unreadable line in {path}: {record}")
            values.setdefault(record["row"], []).append((record["where"], value))
            units[record["row"]] = record["unit"]
    return values, units


def read_printed(log):
    """Figures printed as name = value in a command bench's log."""
    if not log.is_file():
        sys.exit(f"tables: {log} is missing")
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$", log.read_text(errors="replace"))}


def number(value, decimals):
    return f"{value:.{decimals}f}"


def per_corner(entries, corner):
    return [value for where, value in entries if where == corner]


def sampled_text(entries, decimals):
    """A mismatch row in words: the worst sample, a sigma, or a 3-sigma range."""
    numbers = [value for _, value in entries]
    where = entries[0][0]
    if "3sigma" in where:
        return f"{number(min(numbers), decimals)} to {number(max(numbers), decimals)} ({where.split(', ')[1]})"
    if "sigma" in where:
        return f"{number(numbers[0], decimals)} ({where.split(', ')[1]})"
    return f"{number(max(numbers), decimals)} (worst of {len(numbers)} samples)"


def crossings_text(entries, limit, decimals):
    """A row run at crossings of supply and temperature in words: the worst against its limit."""
    numbers = [value for _, value in entries]
    worst = min(numbers) if limit.startswith("at least") else max(numbers)
    return f"{number(worst, decimals)} (worst of {len(numbers)} crossings)"


def readme_table(values):
    lines = ["| row | limit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for row, words, limit, decimals in README_ROWS:
        entries = values.get(row)
        if not entries:
            lines.append(f"| {words} | {limit} | not run |" + " |" * (len(CORNERS) - 1))
            continue
        cells = [number(per_corner(entries, corner)[0], decimals) if per_corner(entries, corner) else ""
                 for corner in CORNERS]
        sampled = [where for where, _ in entries if where not in CORNERS]
        if any("=" in where for where in sampled):
            cells = [crossings_text(entries, limit, decimals)] + [""] * (len(CORNERS) - 1)
        elif sampled:
            cells = [sampled_text(entries, decimals)] + [""] * (len(CORNERS) - 1)
        lines.append(f"| {words} | {limit} | " + " | ".join(cells) + " |")
    return lines


def datasheet_table(values, units):
    limits = {row: limit for row, _, limit, _ in README_ROWS}
    lines = ["| parameter | conditions | min | typ | max | unit | limit | source |",
             "|---|---|---|---|---|---|---|---|"]
    for row, parameter, conditions, decimals, source in DATASHEET_ROWS:
        entries = values.get(row)
        unit = UNITS.get(units.get(row, ""), units.get(row, ""))
        if not entries:
            lines.append(f"| {parameter} | {conditions} | | not run | | {unit} | {limits[row]} | {source} |")
            continue
        numbers = [value for _, value in entries]
        low, typical, high = number(min(numbers), decimals), "", number(max(numbers), decimals)
        if len(numbers) == 1:
            # One figure, at the corner that the specification names: typ at tt, else the extreme
            where = entries[0][0]
            low, typical, high = ("", low, "") if where.startswith("tt") else ("", "", high)
        elif row == "trim":
            typical = number(sorted(numbers)[len(numbers) // 2], decimals)
        elif per_corner(entries, "tt"):
            typical = number(per_corner(entries, "tt")[0], decimals)
        lines.append(f"| {parameter} | {conditions} | {low} | {typical} | {high} | {unit} | {limits[row]} | {source} |")
    return lines


def printed_table(run, bench, log, figures):
    """Figures that a testbench prints at each corner, one row each."""
    printed = {corner: read_printed(run / "spec" / bench / corner / log) for corner in CORNERS}
    lines = ["| figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for name, words, decimals in figures:
        missing = [corner for corner in CORNERS if name not in printed[corner]]
        if missing:
            sys.exit(f"tables: the {bench} testbench printed no {name} at {', '.join(missing)}")
        cells = [number(printed[corner][name], decimals) for corner in CORNERS]
        lines.append(f"| {words} | " + " | ".join(cells) + " |")
    return lines


def replace_block(path, name, lines, origin):
    """Put the lines between the file's begin and end markers of this name."""
    text = path.read_text()
    begin = f"<!-- begin {name}: generated by doc/tables.py -->"
    end = f"<!-- end {name} -->"
    if begin not in text or end not in text:
        sys.exit(f"tables: {path} has no {name} markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    body = "\n".join([f"<!-- from {origin}; edit doc/tables.py, not this table -->", *lines])
    path.write_text(f"{head}{begin}\n{body}\n{end}{tail}")
    progress(f"wrote {name} into {path.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/olotail", help="sign-off run folder")
    parser.add_argument("--origin", required=True, help="the run's name, as the tables should cite it")
    arguments = parser.parse_args()
    run = ROOT / arguments.run

    values, units = read_values(run)
    replace_block(ROOT / "README.md", "results", readme_table(values), arguments.origin)
    replace_block(ROOT / "README.md", "settling", printed_table(run, "stability", "run.log", SETTLING_FIGURES),
                  arguments.origin)
    replace_block(ROOT / "doc" / "datasheet.md", "characteristics", datasheet_table(values, units), arguments.origin)
    replace_block(ROOT / "doc" / "datasheet.md", "model", printed_table(run, "model", "command.log", MODEL_FIGURES),
                  arguments.origin)


if __name__ == "__main__":
    main()
