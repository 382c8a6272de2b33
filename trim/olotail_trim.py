"""Olotail threshold trim"""

import math
from dataclasses import dataclass, field
from pathlib import Path

BITS = 5
TOP_CODE = 2**BITS - 1
TARGET_FC = 5.0

# Detector on the input pin
WIRE_PF = 20.0
BLOCKING_PF = 470.0

# Codes the routine may move from the searched one to find a bracketing pair
WALK = 3

# Distances to the target closer than this are a tie, because scans on one charge grid
# give thresholds that differ only by rounding.
TIE_FC = 1e-6

# Noise and margin behind the least pulse count on a channel with noise
NOISE_FC = 0.42
MARGIN_FC = 0.08


class RecordError(ValueError):
    """A record that cannot be used, with the file and line at fault."""

    def __init__(self, path, line, reason):
        super().__init__(f"{path}, line {line}: {reason}")
        self.path = Path(path)
        self.line = line
        self.reason = reason


class TruncatedRecord(RecordError):
    pass


class GarbledRecord(RecordError):
    pass


class ScanError(RuntimeError):
    pass


class TrimRefused(ScanError):
    """No pair of adjacent codes brackets the target, so the channel is not trimmed."""

    def __init__(self, reason, thresholds):
        super().__init__(reason)
        self.thresholds = dict(thresholds)


@dataclass(frozen=True)
class Point:
    charge: float
    pulses: int
    hits: int

    def below_half(self):
        return 2 * self.hits < self.pulses


@dataclass
class SCurve:
    code: int
    temperature: float
    points: list = field(default_factory=list)


@dataclass
class TrimResult:
    searched: int
    kept: int
    bracket: tuple
    thresholds: dict


def record_name(code, temperature):
    return f"code{code}_{temperature:g}C.scurve"


def collection(wire_pf=WIRE_PF, blocking_pf=BLOCKING_PF):
    """Share of the wire's charge that reaches the preamplifier, against charge injected at the input pin."""
    return blocking_pf / (blocking_pf + wire_pf)


def tp_step(charge, injector_ff, wire_pf=WIRE_PF, blocking_pf=BLOCKING_PF):
    """Fall of tp in V that gives the preamplifier the same charge as charge fC on the wire."""
    if not injector_ff > 0:
        raise ValueError(f"injector of {injector_ff} fF per V")
    return charge * collection(wire_pf, blocking_pf) / injector_ff


def pulses_for(margin_fc, noise_fc=NOISE_FC):
    """Pulses a point that keep three times the noise error of a kept code within margin_fc.

    Each 50% point carries 1.25 sigma/sqrt(N) of error, and a wrong choice between the two
    bracketing codes costs at most the sum of their errors, 1.77 sigma/sqrt(N) rms.
    """
    if not margin_fc > 0 or not noise_fc > 0:
        raise ValueError(f"margin {margin_fc} fC and noise {noise_fc} fC must be positive")
    return math.ceil((3 * 1.25 * math.sqrt(2) * noise_fc / margin_fc) ** 2)


MIN_PULSES = pulses_for(MARGIN_FC)


def noiseless(pulser):
    return getattr(pulser, "noiseless", False) is True


def check_pulses(pulses, pulser=None):
    if isinstance(pulses, bool) or not isinstance(pulses, int) or pulses < 1:
        raise ValueError(f"pulses must be a whole number of at least 1, not {pulses!r}")
    if pulses < MIN_PULSES and not noiseless(pulser):
        raise ValueError(f"{pulses} pulses a point on a channel with noise; give at least {MIN_PULSES}, "
                         f"or a pulser with noiseless = True")


def crossing(points):
    """Index of the last point below half, or None when no point after it is at or above half."""
    below = [index for index, point in enumerate(points) if point.below_half()]
    if not below or below[-1] == len(points) - 1:
        return None
    return below[-1]


def interpolate(points, index):
    lower, upper = points[index], points[index + 1]
    low_fraction = lower.hits / lower.pulses
    high_fraction = upper.hits / upper.pulses
    return lower.charge + (0.5 - low_fraction) * (upper.charge - lower.charge) / (high_fraction - low_fraction)


def half_point(curve):
    """The 50% point in fC, interpolated after the last point below half the pulses."""
    index = crossing(curve.points)
    if index is None:
        raise ScanError(f"code {curve.code} at {curve.temperature:g} C has no 50% crossing inside its scan")
    return interpolate(curve.points, index)


def nearer_code(thresholds, target=TARGET_FC):
    """The code whose 50% point is nearer the target. A tie keeps the lower code."""
    pairs = sorted(dict(thresholds).items())
    if not pairs:
        raise ValueError("no thresholds to choose from")
    best_code, best_threshold = pairs[0]
    for code, threshold in pairs[1:]:
        if abs(threshold - target) < abs(best_threshold - target) - TIE_FC:
            best_code, best_threshold = code, threshold
    return best_code


# Records

def write_record(path, curve, comment=None):
    lines = [f"# {comment}"] if comment else []
    lines.append(f"scurve code={curve.code} temperature={curve.temperature:g} points={len(curve.points)}")
    lines += [f"{point.charge:.4f} {point.pulses} {point.hits}" for point in curve.points]
    Path(path).write_text("\n".join(lines) + "\n")


def parse_header(path, number, text):
    fields = text.split()
    if not fields or fields[0] != "scurve":
        raise GarbledRecord(path, number, f"expected the header 'scurve code=N temperature=T points=N', found '{text}'")
    values = {}
    for item in fields[1:]:
        key, equals, value = item.partition("=")
        if not equals or key in values:
            raise GarbledRecord(path, number, f"header field '{item}' is not a single key=value")
        values[key] = value
    if sorted(values) != ["code", "points", "temperature"]:
        raise GarbledRecord(path, number, "header must give exactly code, temperature and points")
    try:
        code = int(values["code"])
        temperature = float(values["temperature"])
        count = int(values["points"])
    except ValueError:
        raise GarbledRecord(path, number, f"header field is not a number in '{text}'") from None
    if not 0 <= code <= TOP_CODE:
        raise GarbledRecord(path, number, f"code {code} is outside 0 to {TOP_CODE}")
    if not math.isfinite(temperature):
        raise GarbledRecord(path, number, "temperature is not finite")
    if count < 2:
        raise GarbledRecord(path, number, f"{count} points cannot hold a 50% crossing")
    return code, temperature, count


def parse_point(path, number, text, previous):
    fields = text.split()
    if len(fields) != 3:
        raise GarbledRecord(path, number, f"expected charge, pulses and hits, found '{text}'")
    try:
        charge = float(fields[0])
        pulses = int(fields[1])
        hits = int(fields[2])
    except ValueError:
        raise GarbledRecord(path, number, f"a field is not a number in '{text}'") from None
    if not math.isfinite(charge):
        raise GarbledRecord(path, number, f"charge {fields[0]} is not finite")
    if pulses <= 0 or hits < 0:
        raise GarbledRecord(path, number, f"counts must be positive pulses and non-negative hits, found '{text}'")
    if hits > pulses:
        raise GarbledRecord(path, number, f"{hits} hits from {pulses} pulses")
    if previous is not None and charge <= previous.charge:
        raise GarbledRecord(path, number, f"charge {charge:g} fC does not increase from {previous.charge:g} fC")
    return Point(charge, pulses, hits)


def read_record(path):
    """Read one S-curve record, refusing a truncated or garbled file."""
    path = Path(path)
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise GarbledRecord(path, 1, "not a text file") from None
    lines = text.split("\n")

    # A complete record ends with a newline, so the split leaves an empty last item
    if lines[-1] != "":
        raise TruncatedRecord(path, len(lines), "last line is cut (no newline at the end of the file)")
    lines.pop()

    header = None
    points = []
    rows = []
    number = 0
    for number, line in enumerate(lines, start=1):
        if line.startswith("#"):
            continue
        if not line.strip():
            raise GarbledRecord(path, number, "empty line")
        if header is None:
            header = parse_header(path, number, line)
            continue
        if len(points) == header[2]:
            raise GarbledRecord(path, number, f"more rows than the {header[2]} declared")
        points.append(parse_point(path, number, line, points[-1] if points else None))
        rows.append(number)

    if header is None:
        raise TruncatedRecord(path, number + 1, "no header")
    code, temperature, count = header
    if len(points) < count:
        raise TruncatedRecord(path, number + 1, f"{len(points)} rows of the {count} declared")

    # Name the row where the crossing should have been
    if crossing(points) is None:
        if not any(point.below_half() for point in points):
            raise GarbledRecord(path, rows[0], "no 50% crossing, the first point is already at or above half")
        raise GarbledRecord(path, rows[-1], "no 50% crossing, the last point is still below half")
    return SCurve(code, temperature, points)


# Search and scans

def fire(pulser, code, charges, pulses, temperature):
    hits = list(pulser.fire(code, list(charges), pulses, temperature))
    if len(hits) != len(charges) or any(not 0 <= hit <= pulses for hit in hits):
        raise ScanError(f"pulser returned {hits} for {len(charges)} charges of {pulses} pulses")
    return [Point(charge, pulses, hit) for charge, hit in zip(charges, hits)]


def search_code(pulser, temperature, target=TARGET_FC, *, pulses, log=None):
    """Highest code that fires at the target charge, bit by bit from the top."""
    check_pulses(pulses, pulser)
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        (point,) = fire(pulser, trial, [target], pulses, temperature)
        fired = not point.below_half()
        if fired:
            code = trial
        if log:
            log(f"code {trial} at {target:g} fC: {point.hits} of {pulses} hits, {'fires' if fired else 'quiet'}")
    return code


def grid(values, step):
    return sorted({round(round(value / step) * step, 4) for value in values})


def scan(pulser, code, temperature, folder, center, *, pulses, coarse=0.4, fine=0.05, span=2,
         windows=6, lowest=0.1, highest=20.0, comment=None, log=None):
    """50% point of one code: a coarse window moved until it holds the crossing, then finer passes inside it."""
    check_pulses(pulses, pulser)
    if coarse < fine or abs(coarse / fine - round(coarse / fine)) > 1e-9:
        raise ValueError("the coarse step must be a whole multiple of the fine step")
    points = {}

    def add(charges):
        charges = [charge for charge in charges if charge not in points]
        for point in fire(pulser, code, charges, pulses, temperature):
            points[point.charge] = point

    # Move the coarse window until it holds the crossing
    index = None
    width = (2 * span + 1) * coarse
    center = round(center / fine) * fine
    charges = grid([center + step * coarse for step in range(-span, span + 1)], fine)
    for _ in range(windows):
        charges = [charge for charge in charges if lowest <= charge <= highest]
        if not charges:
            break
        add(charges)
        ordered = [points[charge] for charge in sorted(points)]
        index = crossing(ordered)
        if index is not None:
            break
        if any(point.below_half() for point in ordered):
            start = ordered[-1].charge + coarse
        else:
            start = ordered[0].charge - width
        charges = grid([start + step * coarse for step in range(2 * span + 1)], fine)
        if log:
            log(f"code {code} at {temperature:g} C: no crossing yet, moving to {charges[0]:g} to {charges[-1]:g} fC")
    if index is None:
        raise ScanError(f"code {code} at {temperature:g} C: no 50% point between {lowest:g} and {highest:g} fC")

    # Split the bracket into quarters until it is one fine step wide
    for _ in range(4 * windows):
        lower, upper = ordered[index].charge, ordered[index + 1].charge
        steps = int(round((upper - lower) / fine))
        if steps <= 1:
            break
        stride = max(1, steps // 4)
        add(grid([lower + step * fine for step in range(stride, steps, stride)], fine))
        ordered = [points[charge] for charge in sorted(points)]
        index = crossing(ordered)

    # Write the record and read it back
    curve = SCurve(code, temperature, [points[charge] for charge in sorted(points)])
    path = Path(folder) / record_name(code, temperature)
    write_record(path, curve, comment)
    threshold = half_point(read_record(path))
    if log:
        log(f"code {code} at {temperature:g} C: 50% point {threshold:.3f} fC from {len(curve.points)} points")
    return threshold


def trim(pulser, folder, temperature, *, pulses, target=TARGET_FC, fine=0.05, walk=WALK, comment=None, log=None):
    """Search the code at the target charge, then keep the nearer of two adjacent codes that bracket it."""
    check_pulses(pulses, pulser)
    searched = search_code(pulser, temperature, target, pulses=pulses, log=log)
    if log:
        log(f"binary search at {target:g} fC gives code {searched}")
    thresholds = {}

    # Scan a code in a window of fine steps that ends at the target, below it or above it
    def measure(code, above):
        if code not in thresholds:
            center = target + (2 if above else -2) * fine
            thresholds[code] = scan(pulser, code, temperature, folder, center, pulses=pulses, coarse=fine,
                                    fine=fine, comment=comment, log=log)
        return thresholds[code]

    def refuse(reason):
        found = ", ".join(f"code {code} {value:.3f} fC" for code, value in sorted(thresholds.items()))
        raise TrimRefused(f"not trimmed at {temperature:g} C: {reason} ({found})", thresholds)

    # Move the pair towards the target until its 50% points straddle it
    # Noise can end the search one code off, so a pair whose points lie on one side is moved, never kept.
    lower = searched
    for _ in range(walk + 1):
        if measure(lower, above=False) > target:
            if lower == 0:
                refuse(f"code 0 is quiet below {target:g} fC, the threshold range ends above the target")
            lower -= 1
        elif lower == TOP_CODE:
            refuse(f"code {TOP_CODE} still fires below {target:g} fC, the threshold range ends below the target")
        elif measure(lower + 1, above=True) < target:
            lower += 1
        else:
            break
        if log:
            log(f"codes {lower} and {lower + 1} are the next pair to try")
    else:
        refuse(f"no adjacent codes bracket {target:g} fC within {walk} codes of code {searched}")

    bracket = (lower, lower + 1)
    kept = nearer_code({code: thresholds[code] for code in bracket}, target)
    if log:
        log(f"codes {lower} and {lower + 1} bracket {target:g} fC, kept code {kept}")
    return TrimResult(searched, kept, bracket, thresholds)
