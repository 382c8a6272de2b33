"""Overload search and reset count tests"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
OVERLOAD = ROOT / "benches" / "overload.sp"
WAKE = ROOT / "benches" / "wake.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

# Share of the wire's charge that reaches the toy's 1 nF input behind the 470 pF blocking capacitor
SERIES = 470e-12 * 1e-9 / (470e-12 + 1e-9)
VOLTS_PER_FC = SERIES / (SERIES + 20e-12) / 1e-9 * 1e-15


def progress(text):
    print(f"test_overload_bench: {text}", flush=True)


def toy_channel(positive_fc, negative_fc):
    """A channel whose flag rises past a known charge of each sign, and whose preamp falls 1 mV/fC."""
    positive = positive_fc * VOLTS_PER_FC
    negative = negative_fc * VOLTS_PER_FC
    ports = "in tp inj_en thr4 thr3 thr2 thr1 thr0 en outp outn vmid hit vdd vss"
    loads = "\n".join(f"r{name} {name} vss 1meg" for name in ports.split() if name not in ("in", "vss", "vdd", "vmid"))
    return f"""* toy channel
.subckt olotail_channel {ports}
cin in vss 1n
bover over vss v = (v(in) > {positive}) || (v(in) < -{negative}) ? 1.2 : 0
bpre pre_a vss v = 0.5 - v(in) / {VOLTS_PER_FC} * 1e-3
{loads}
.ends olotail_channel
"""


def run(deck_text, tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    figures = {}
    for line in done.stdout.splitlines():
        match = re.match(r"^(\w+) = ([-+0-9.eE]+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def search(positive_fc, negative_fc, tmp_path):
    text = OVERLOAD.read_text()
    assert ".include circuits/olotail_channel.spice" in text
    text = text.replace(".include circuits/olotail_channel.spice",
                        ".param vdd=1.2 vmid=0.6\n" + toy_channel(positive_fc, negative_fc))
    progress(f"searching a toy channel that trips at +{positive_fc} and -{negative_fc} fC")
    return run(text, tmp_path)


def test_search_finds_each_sign_within_its_step(tmp_path):
    figures = search(500, 2000, tmp_path)
    assert 500 <= figures["trip_pos_fc"] <= 500 * 1.03
    assert 2000 <= figures["trip_neg_fc"] <= 2000 * 1.03
    # the largest positive charge that passed, at 1 mV/fC
    assert 500 / 1.03 <= figures["swing_pos_mv"] <= 500


def test_search_keeps_the_signs_apart(tmp_path):
    figures = search(1200, 800, tmp_path)
    assert 1200 <= figures["trip_pos_fc"] <= 1200 * 1.03
    assert 800 <= figures["trip_neg_fc"] <= 800 * 1.03


def test_trip_above_the_bound_prints_no_figure(tmp_path):
    figures = search(5000, 2000, tmp_path)
    assert "trip_pos_fc" not in figures
    assert "swing_pos_mv" not in figures
    assert 2000 <= figures["trip_neg_fc"] <= 2000 * 1.03


def test_trip_below_the_bound_prints_no_figure(tmp_path):
    figures = search(500, 100, tmp_path)
    assert 500 <= figures["trip_pos_fc"] <= 500 * 1.03
    assert "trip_neg_fc" not in figures


def reset_count(pulses, tmp_path):
    """Run the wake bench's reset count on a reset line driven with the given piecewise-linear points."""
    text = WAKE.read_text()
    start = text.index("* overload resets anywhere in the wake transient")
    stop = text.index("print resets", start) + len("print resets")
    count = text[start:stop]
    points = " ".join(f"{time}n {level}" for time, level in pulses)
    deck = f"""* reset count
.subckt hold
vrst rst 0 pwl({points})
rrst rst 0 1k
.ends hold
.subckt channel
xhold hold
.ends channel
vdd vdd 0 1.2
xchannel channel
.control
save v(vdd) v(xchannel.xhold.rst)
tran 0.5n 1u 0 0.5n
let half_supply = mean(v(vdd)) / 2
let points = length(time)
let last = points - 1
let before = last - 1
{count}
.endc
.end
"""
    progress(f"counting resets on {len(pulses)} points")
    return run(deck, tmp_path)["resets"]


def test_reset_count_counts_rising_edges(tmp_path):
    pulses = [(0, 0), (100, 0), (101, 1.2), (140, 1.2), (141, 0), (300, 0), (301, 1.2), (500, 1.2), (501, 0),
              (700, 0), (701, 1.2), (710, 1.2), (711, 0)]
    assert reset_count(pulses, tmp_path) == 3


def test_reset_count_ignores_a_reset_high_from_the_start_and_a_low_glitch(tmp_path):
    pulses = [(0, 1.2), (50, 1.2), (51, 0), (300, 0), (301, 0.5), (320, 0.5), (321, 0), (600, 0), (601, 1.2),
              (620, 1.2), (621, 0)]
    assert reset_count(pulses, tmp_path) == 1


def test_reset_count_of_a_quiet_line_is_zero(tmp_path):
    assert reset_count([(0, 0), (1000, 0)], tmp_path) == 0
