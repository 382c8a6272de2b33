"""Trim routine tests"""

import random
import subprocess
import sys
from math import erf, sqrt
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "trim"))
import olotail_trim as routine  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "scurves"


def progress(text):
    print(f"test_trim: {text}", flush=True)


class LadderPulser:
    """A noiseless channel whose code n fires above thresholds[n]."""

    noiseless = True

    def __init__(self, thresholds):
        self.thresholds = thresholds
        self.calls = []

    def fire(self, code, charges, pulses, temperature):
        self.calls.append((code, tuple(charges)))
        return [pulses if charge > self.thresholds[code] else 0 for charge in charges]


class NoisyPulser:
    """One code on an erf S-curve, with binomial hits from a fixed seed."""

    def __init__(self, center, sigma, seed):
        self.center = center
        self.sigma = sigma
        self.generator = np.random.default_rng(seed)

    def fire(self, code, charges, pulses, temperature):
        probabilities = [0.5 * (1 + erf((charge - self.center) / (self.sigma * sqrt(2)))) for charge in charges]
        return [int(self.generator.binomial(pulses, probability)) for probability in probabilities]


def ladder(answer, step=0.2):
    """Thresholds rising by step per code, with code answer the last one below 5 fC."""
    return [5.0 - step / 2 + (code - answer) * step for code in range(routine.TOP_CODE + 1)]


# S-curves with known answers

@pytest.mark.parametrize("name, expected", [
    ("step_code15.scurve", 4.95),
    ("step_coarse_fine.scurve", 4.65),
    ("noisy_code14.scurve", 5.02),
    ("tie_code14.scurve", 4.90),
    ("tie_code15.scurve", 5.10),
])
def test_half_point_of_known_records(name, expected):
    curve = routine.read_record(CASES / name)
    progress(f"{name}: 50% point {routine.half_point(curve):.4f} fC")
    assert routine.half_point(curve) == pytest.approx(expected, abs=1e-9)


def test_erf_record_gives_its_centre():
    curve = routine.read_record(CASES / "erf_code14.scurve")
    assert (curve.code, curve.temperature, len(curve.points)) == (14, 27, 19)
    assert routine.half_point(curve) == pytest.approx(4.87, abs=0.03)


def test_erf_record_matches_its_generator(tmp_path):
    subprocess.run([sys.executable, str(CASES / "generate.py"), str(tmp_path)], check=True)
    assert (tmp_path / "erf_code14.scurve").read_text() == (CASES / "erf_code14.scurve").read_text()


def test_record_round_trip(tmp_path):
    curve = routine.SCurve(9, -20, [routine.Point(4.25, 3, 0), routine.Point(4.3, 3, 2), routine.Point(4.35, 3, 3)])
    routine.write_record(tmp_path / "one.scurve", curve, "round trip")
    assert routine.read_record(tmp_path / "one.scurve") == curve


# Truncated and garbled records

@pytest.mark.parametrize("name, kind, line", [
    ("truncated_rows.scurve", routine.TruncatedRecord, 6),
    ("truncated_line.scurve", routine.TruncatedRecord, 5),
    ("truncated_empty.scurve", routine.TruncatedRecord, 1),
    ("garbled_text.scurve", routine.GarbledRecord, 3),
    ("garbled_hits.scurve", routine.GarbledRecord, 4),
    ("garbled_negative.scurve", routine.GarbledRecord, 3),
    ("garbled_order.scurve", routine.GarbledRecord, 4),
    ("garbled_no_crossing.scurve", routine.GarbledRecord, 5),
    ("garbled_all_above.scurve", routine.GarbledRecord, 2),
    ("garbled_header.scurve", routine.GarbledRecord, 1),
    ("garbled_extra_row.scurve", routine.GarbledRecord, 5),
])
def test_bad_record_fails_with_file_and_line(name, kind, line):
    with pytest.raises(kind) as failure:
        routine.read_record(CASES / name)
    progress(str(failure.value))
    assert failure.value.line == line
    assert f"{name}, line {line}:" in str(failure.value)


def test_missing_record_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        routine.read_record(tmp_path / "code14_27C.scurve")


# Nearer code

def tie_thresholds():
    return [(curve.code, routine.half_point(curve))
            for curve in (routine.read_record(CASES / name) for name in ("tie_code14.scurve", "tie_code15.scurve"))]


def test_tie_keeps_the_lower_code_in_both_orders():
    pairs = tie_thresholds()
    assert routine.nearer_code(pairs) == 14
    assert routine.nearer_code(list(reversed(pairs))) == 14
    assert routine.nearer_code({15: 5.1, 14: 4.9}) == 14


@pytest.mark.parametrize("pairs, expected", [
    ([(14, 4.94), (15, 5.13)], 14),
    ([(15, 5.13), (14, 4.94)], 14),
    ([(14, 4.84), (15, 5.07)], 15),
    ([(15, 5.07), (14, 4.84)], 15),
])
def test_unequal_thresholds_keep_the_nearer_code(pairs, expected):
    assert routine.nearer_code(pairs) == expected


# Binary search

@pytest.mark.parametrize("answer", [0, 1, 7, 13, 14, 15, 16, 17, 30, 31])
def test_search_finds_the_last_code_below_the_target(answer):
    pulser = LadderPulser(ladder(answer))
    assert routine.search_code(pulser, 27, pulses=1) == answer
    assert len(pulser.calls) == routine.BITS
    assert all(charges == (5.0,) for _, charges in pulser.calls)


def test_search_against_an_uneven_ladder():
    generator = random.Random(7)
    for trial in range(50):
        thresholds = list(np.cumsum([generator.uniform(0.05, 0.4) for _ in range(routine.TOP_CODE + 1)]))
        thresholds = [value + 5.0 - thresholds[trial % 32] - 0.01 for value in thresholds]
        expected = max(code for code, value in enumerate(thresholds) if value < 5.0)
        assert routine.search_code(LadderPulser(thresholds), 27, pulses=1) == expected


def test_search_at_the_ends_of_the_range():
    assert routine.search_code(LadderPulser([6.0] * 32), 27, pulses=1) == 0
    assert routine.search_code(LadderPulser([4.0] * 32), 27, pulses=1) == routine.TOP_CODE


# Scans

def test_scan_of_a_step_writes_its_record(tmp_path):
    thresholds = [0.0] * 32
    thresholds[14] = 4.93
    value = routine.scan(LadderPulser(thresholds), 14, 27, tmp_path, center=4.9, pulses=1)
    assert value == pytest.approx(4.925, abs=1e-9)
    assert routine.read_record(tmp_path / "code14_27C.scurve").code == 14


@pytest.mark.parametrize("threshold, center", [(8.33, 4.9), (1.07, 4.9), (4.93, 5.0)])
def test_scan_moves_its_window_to_the_crossing(tmp_path, threshold, center):
    thresholds = [threshold] * 32
    value = routine.scan(LadderPulser(thresholds), 3, 85, tmp_path, center, pulses=1)
    assert abs(value - threshold) <= 0.025 + 1e-9


def test_scan_of_a_noisy_curve(tmp_path):
    value = routine.scan(NoisyPulser(5.12, 0.3, seed=3), 15, 27, tmp_path, center=4.9, pulses=routine.MIN_PULSES)
    progress(f"noisy scan: {value:.4f} fC against 5.12 fC")
    assert value == pytest.approx(5.12, abs=0.04)


def test_scan_out_of_range_fails(tmp_path):
    with pytest.raises(routine.ScanError):
        routine.scan(LadderPulser([25.0] * 32), 14, 27, tmp_path, center=4.9, pulses=1)


def test_pulser_with_too_many_hits_fails(tmp_path):
    class Broken:
        noiseless = True

        def fire(self, code, charges, pulses, temperature):
            return [pulses + 1 for _ in charges]

    with pytest.raises(routine.ScanError):
        routine.scan(Broken(), 14, 27, tmp_path, center=4.9, pulses=1)


# Whole trim

@pytest.mark.parametrize("lower, upper, kept", [(4.75, 5.05, 14), (4.93, 5.13, 13), (4.88, 5.12, 13)])
def test_trim_keeps_the_nearer_bracketing_code(tmp_path, lower, upper, kept):
    thresholds = ladder(13)
    thresholds[13], thresholds[14] = lower, upper
    result = routine.trim(LadderPulser(thresholds), tmp_path, 27, pulses=1)
    progress(f"bracket {result.thresholds}, kept {result.kept}")
    assert (result.searched, result.bracket, result.kept) == (13, (13, 14), kept)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["code13_27C.scurve", "code14_27C.scurve"]


def test_pulses_is_required(tmp_path):
    pulser = LadderPulser(ladder(13))
    with pytest.raises(TypeError):
        routine.trim(pulser, tmp_path, 27)
    with pytest.raises(TypeError):
        routine.scan(pulser, 13, 27, tmp_path, 4.9)
    with pytest.raises(TypeError):
        routine.search_code(pulser, 27)
    for pulses in (0, -5, 2.5, True):
        with pytest.raises(ValueError):
            routine.trim(pulser, tmp_path, 27, pulses=pulses)


class NoisyLadderPulser:
    """Every code on an erf S-curve around its own threshold, with binomial hits from a fixed seed."""

    def __init__(self, thresholds, sigma, seed):
        self.thresholds = thresholds
        self.sigma = sigma
        self.generator = np.random.default_rng(seed)

    def fire(self, code, charges, pulses, temperature):
        centre = self.thresholds[code]
        probabilities = [0.5 * (1 + erf((charge - centre) / (self.sigma * sqrt(2)))) for charge in charges]
        return [int(self.generator.binomial(pulses, probability)) for probability in probabilities]


def test_noisy_ladder_is_trimmed_within_budget(tmp_path):
    # Twenty ladders with the target at evenly spread places inside a step
    sigma, pulses, step = 0.45, routine.MIN_PULSES, 0.2
    worst = 0.0
    for trial in range(20):
        thresholds = ladder(14, step)
        shift = (trial / 20 - 0.5) * step
        thresholds = [value + shift for value in thresholds]
        folder = tmp_path / f"trial{trial}"
        folder.mkdir()
        result = routine.trim(NoisyLadderPulser(thresholds, sigma, seed=trial), folder, 27, pulses=pulses)
        error = thresholds[result.kept] - routine.TARGET_FC
        lower, upper = result.bracket
        progress(f"noisy ladder {trial}: kept code {result.kept}, true error {error:+.3f} fC")
        assert result.thresholds[lower] <= routine.TARGET_FC <= result.thresholds[upper]
        for code in result.bracket:
            assert abs(result.thresholds[code] - thresholds[code]) < 0.25
        worst = max(worst, abs(error))

    # Half a step, and a wrong choice only between codes nearly equally far
    assert worst <= step / 2 + 0.1
    progress(f"noisy ladder: worst true error {worst:.3f} fC")


# Pulse count on a channel with noise

def test_pulses_for_a_margin():
    # 0.2 fC of margin at 0.42 fC of noise needs 125 pulses; half the margin, four times as many
    assert routine.pulses_for(0.2, 0.42) == 125
    assert routine.pulses_for(0.1, 0.42) == 497
    assert routine.pulses_for(0.42, 0.1) == 2
    assert routine.MIN_PULSES == routine.pulses_for(routine.MARGIN_FC, routine.NOISE_FC)
    for margin, noise in ((0.0, 0.42), (-0.1, 0.42), (0.1, 0.0)):
        with pytest.raises(ValueError):
            routine.pulses_for(margin, noise)


def test_one_pulse_a_point_on_a_noisy_channel_is_refused(tmp_path):
    # Each of these ladders was trimmed from one pulse a point before the count was asked for
    refused = 0
    for trial in range(50):
        pulser = NoisyLadderPulser(ladder(14), 0.45, seed=trial)
        with pytest.raises(ValueError) as refusal:
            routine.trim(pulser, tmp_path, 27, pulses=1)
        refused += "noiseless" in str(refusal.value)
    progress(f"one pulse a point: {refused} of 50 noisy ladders refused")
    assert refused == 50


@pytest.mark.parametrize("pulses", [1, 200, routine.MIN_PULSES - 1])
def test_too_few_pulses_are_refused_by_every_entry(tmp_path, pulses):
    pulser = NoisyLadderPulser(ladder(14), 0.45, seed=1)
    with pytest.raises(ValueError):
        routine.search_code(pulser, 27, pulses=pulses)
    with pytest.raises(ValueError):
        routine.scan(pulser, 14, 27, tmp_path, 4.9, pulses=pulses)
    with pytest.raises(ValueError):
        routine.trim(pulser, tmp_path, 27, pulses=pulses)


def test_the_least_pulse_count_is_accepted(tmp_path):
    pulser = NoisyLadderPulser(ladder(14), 0.45, seed=1)
    code = routine.search_code(pulser, 27, pulses=routine.MIN_PULSES)
    assert code in (13, 14, 15)


@pytest.mark.parametrize("declared", [False, "yes", 1, None])
def test_noiseless_must_be_declared_true(tmp_path, declared):
    class Pulser(LadderPulser):
        noiseless = declared

    with pytest.raises(ValueError):
        routine.trim(Pulser(ladder(14)), tmp_path, 27, pulses=1)


@pytest.mark.parametrize("pairs, expected", [
    ({14: 4.905, 15: 5.085}, 15),
    ({15: 5.085, 14: 4.905}, 15),
    ({14: 4.915, 15: 5.095}, 14),
    ({15: 5.095, 14: 4.915}, 14),
])
def test_near_ties_keep_the_nearer_code_in_both_orders(pairs, expected):
    assert routine.nearer_code(pairs) == expected
    assert routine.nearer_code(list(pairs.items())) == expected


def test_near_tie_records_in_both_orders():
    curves = [routine.read_record(CASES / name) for name in ("near_tie_code14.scurve", "near_tie_code15.scurve")]
    pairs = [(curve.code, routine.half_point(curve)) for curve in curves]
    progress(f"near tie: {pairs}")
    assert [value for _, value in pairs] == pytest.approx([4.905, 5.085], abs=1e-9)
    assert routine.nearer_code(pairs) == 15
    assert routine.nearer_code(list(reversed(pairs))) == 15


def test_non_monotonic_ladder(tmp_path):
    # The 15 to 16 carry steps back down, so code 16 sits below code 15
    thresholds = ladder(15)
    thresholds[15], thresholds[16], thresholds[17] = 4.96, 4.82, 5.07
    result = routine.trim(LadderPulser(thresholds), tmp_path, 27, pulses=1)
    progress(f"non-monotonic ladder: searched {result.searched}, bracket {result.bracket}, kept {result.kept}")
    assert result.bracket == (16, 17)
    assert result.kept == 17
    assert result.thresholds[17] == pytest.approx(5.075, abs=1e-9)


class MisledSearch(LadderPulser):
    """Gives the wrong answer for one code during the search, as noise can at a code close to the target."""

    def __init__(self, thresholds, code):
        super().__init__(thresholds)
        self.code = code

    def fire(self, code, charges, pulses, temperature):
        hits = super().fire(code, charges, pulses, temperature)
        if charges == [routine.TARGET_FC] and code == self.code:
            return [pulses - hit for hit in hits]
        return hits


@pytest.mark.parametrize("misled, searched", [(14, 13), (15, 15)])
def test_pair_moves_to_the_bracket_after_a_misled_search(tmp_path, misled, searched):
    thresholds = ladder(14)
    thresholds[14] = 4.98
    result = routine.trim(MisledSearch(thresholds, misled), tmp_path, 27, pulses=1)
    progress(f"misled at code {misled}: searched {result.searched}, bracket {result.bracket}, kept {result.kept}")
    assert result.searched == searched
    assert result.bracket == (14, 15)
    assert result.kept == 14


def test_no_bracket_within_the_walk_is_refused(tmp_path):
    # Codes 14 to 17 lie above the target out of order, and the search is misled up to code 17
    thresholds = ladder(13)
    thresholds[14:18] = [5.4, 5.3, 5.35, 5.2]

    class Misled(LadderPulser):
        def fire(self, code, charges, pulses, temperature):
            if charges == [routine.TARGET_FC] and code in (16, 17):
                return [pulses]
            return super().fire(code, charges, pulses, temperature)

    with pytest.raises(routine.TrimRefused) as refusal:
        routine.trim(Misled(thresholds), tmp_path, 27, pulses=1)
    progress(str(refusal.value))
    assert f"within {routine.WALK} codes of code 17" in str(refusal.value)
    assert sorted(refusal.value.thresholds) == [14, 15, 16, 17]


# Ends of the code range

@pytest.mark.parametrize("thresholds, words", [
    ([6.0 + 0.2 * code for code in range(32)], "code 0 is quiet"),
    ([30.0] * 32, "no 50% point"),
    ([4.0 - 0.1 * (31 - code) for code in range(32)], "code 31 still fires"),
    ([1.0 + 0.1 * code for code in range(32)], "code 31 still fires"),
])
def test_ladders_beyond_the_code_range_are_refused(tmp_path, thresholds, words):
    with pytest.raises(routine.ScanError) as refusal:
        routine.trim(LadderPulser(thresholds), tmp_path, 27, pulses=1)
    progress(str(refusal.value))
    assert words in str(refusal.value)


def test_refusal_carries_the_measured_thresholds(tmp_path):
    with pytest.raises(routine.TrimRefused) as refusal:
        routine.trim(LadderPulser([1.0 + 0.1 * code for code in range(32)]), tmp_path, 27, pulses=1)
    assert list(refusal.value.thresholds) == [routine.TOP_CODE]
    assert refusal.value.thresholds[routine.TOP_CODE] == pytest.approx(4.125, abs=1e-9)


def test_the_top_code_just_above_the_target_is_trimmed(tmp_path):
    thresholds = ladder(30)
    result = routine.trim(LadderPulser(thresholds), tmp_path, 27, pulses=1)
    assert result.bracket == (30, 31)


# Conversion from detector charge to the test-pulse step

def test_collection_of_the_wire_charge():
    assert routine.collection() == pytest.approx(470 / 490, rel=1e-12)
    assert routine.collection(wire_pf=40) == pytest.approx(470 / 510, rel=1e-12)


def test_step_for_a_detector_charge():
    # 5 fC on the wire brings 4.796 fC to the preamplifier, which 50.7 fF gives for 94.59 mV
    assert routine.tp_step(5.0, 50.7) == pytest.approx(0.094594, rel=1e-4)
    assert routine.tp_step(5.0, 101.4) == pytest.approx(0.094594 / 2, rel=1e-4)
    for injector in (0.0, -50.7, float("nan")):
        with pytest.raises(ValueError):
            routine.tp_step(5.0, injector)
