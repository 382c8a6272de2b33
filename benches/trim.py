#!/usr/bin/env python3
# Threshold trim bench

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "trim"))
sys.path.insert(0, str(ROOT / "benches"))
import olotail_trim as routine  # noqa: E402
from ngspice_batch import BenchFailure, simulate  # noqa: E402

CHANNEL = ROOT / "circuits" / "olotail_channel.spice"
DESIGN_CODE = 14
LSB_FC = 0.2
TRIM_TEMP = 27

# Check ends: temperature in C, supply in V, and the name of each figure
ENDS = ((-20, 1.08, "cold_low"), (-20, 1.32, "cold_high"), (85, 1.08, "hot_low"), (85, 1.32, "hot_high"))

# The transient carries no noise, so one pulse a point draws the whole S-curve
PULSES = 1

# Injector drive and its calibration
# The calibration falls 0.1 V, about 5 fC, as a 20 ns ramp. Its current is then nearly flat, so the
# integral of the simulator's points does not depend on its time steps (0.1% against 0.01 ns steps).
TP_REST = 0.6
TP_LOWEST = 0.1
INJECTOR_CURRENT = "@c.xchannel.xinject.xca.c1[i]"
INJECTOR_RANGE_FF = (35.0, 70.0)
CALIBRATION_STEP = 0.1
CALIBRATION_START = 2e-9
CALIBRATION_RAMP = 20e-9
CALIBRATION_END = 30e-9
CALIBRATION_MAX_STEP = "0.5n"

# Pulse train timing
# A slot of 320 ns outlasts the hold-off after a hit (about 200 ns at 27 C, 250 ns at -20 C), and
# tp returns over 150 ns, so the return leaves only a slow undershoot of about 7% of the pulse. Every
# run checks that the hold-off has ended before each pulse.
FIRST_PULSE = 50e-9
SLOT = 320e-9
FALL = 1e-9
LOW_TIME = 40e-9
RETURN = 150e-9
LAST_WAIT = 100e-9
# Wire charge: 1 ns of current with 0.1 ns edges, as in the gain bench
EDGE = 0.1e-9
# The error control sets the step inside each pulse. Against a 1 ns or 0.2 ns limit the 50% point
# moves by 0.03 fC at most, under the scan's 0.05 fC step.
MAX_STEP = "10n"

# Scans
# The design code's threshold is guessed from the bracket and the nominal step, and is wanted only for
# its spread over the samples. On the wire, the kept code's threshold at 27 C lies within a scan step of
# the injector's, so three charges hold its crossing. Each end starts from a guess made of the ends
# already found, with five charges 0.15 fC apart, and fills the bracket found in a second run.
DESIGN_STEP_FC = 0.1
FINE_FC = 0.05
TRIM_SPAN = 1
END_COARSE_FC = 0.15

# Checks on every run
# Temperature and supply must move this node's level between the points, and runs of one sample at
# one point must give it the same level, or the mismatch draw has changed between runs.
PROBE = "xchannel.lim_p"
TEMPERATURE_MOVE = 2e-3
SUPPLY_MOVE = 0.05
SAME_SAMPLE = 1e-5
SUPPLY_TOLERANCE = 1e-6
HOLD_OFF = "xchannel.xdisc.inh"

# The first run at each point keeps its operating point, and every later run there starts from it as a
# nodeset. An operating point from a nodeset of another temperature still takes gmin stepping, about
# 2.4 s, and one from its own point about 5 iterations.
OPERATING_POINT = "op_{tag}.txt"
NODESET = "nodeset_{tag}.inc"


def progress(text):
    print(f"trim: {text}", file=sys.stderr, flush=True)


def slot_starts(count):
    starts = [FIRST_PULSE + index * SLOT for index in range(count)]
    return starts, starts[-1] + LAST_WAIT


def tp_train(steps, pulses):
    """Pulse start times and the PWL points of tp for each fall in V, repeated pulses times."""
    for step in steps:
        if not 0 < step <= TP_REST - TP_LOWEST:
            raise BenchFailure(f"a fall of {step * 1e3:.1f} mV on tp is outside the injector's range")
    levels = [step for step in steps for _ in range(pulses)]
    starts, stop = slot_starts(len(levels))
    points = [(0.0, TP_REST)]
    for start, step in zip(starts, levels):
        points += [(start, TP_REST), (start + FALL, TP_REST - step),
                   (start + FALL + LOW_TIME, TP_REST - step), (start + FALL + LOW_TIME + RETURN, TP_REST)]
    return starts, stop, " ".join(f"{time * 1e9:.4f}n {level:.6f}" for time, level in points)


def wire_train(charges, pulses):
    """Pulse start times and the PWL points of the wire current for each charge in fC, repeated pulses times."""
    for charge in charges:
        if not 0 < charge <= 100:
            raise BenchFailure(f"{charge:g} fC is outside the wire bench's range")
    levels = [charge * 1e-15 / (FALL - EDGE) for charge in charges for _ in range(pulses)]
    starts, stop = slot_starts(len(levels))
    points = [(0.0, 0.0)]
    for start, current in zip(starts, levels):
        points += [(start, 0.0), (start + EDGE, current), (start + FALL - EDGE, current), (start + FALL, 0.0)]
    return starts, stop, " ".join(f"{time * 1e9:.4f}n {level:.6e}" for time, level in points)


def point_tag(temperature, vdd):
    return f"{temperature:g}C_{vdd:g}V"


def deck(header, netlist, code, temperature, stop, vdd, vmid, source, saves, title, max_step=MAX_STEP,
         nodeset=None, operating_point=None):
    pins = "".join(f"vthr{bit} code{bit} 0 {vdd if code >> bit & 1 else 0}\nrthr{bit} code{bit} thr{bit} 1k\n"
                   for bit in range(routine.BITS))
    start = f'.include "{nodeset}"' if nodeset else "* no operating point to start from yet"
    keep = f"op\nprint all > {operating_point}\n" if operating_point else ""
    return f"""* olotail threshold trim, {title}, code {code} at {temperature:g} C and {vdd:g} V
.include "{header}"
.include "{netlist}"
.include "{CHANNEL}"
.option method=gear
{start}

* supplies
vdd vdd 0 {vdd}
vmid vmid 0 {vmid}

* detector: 20 pF wire, 470 pF blocking capacitor, 1 Mohm bias
cwire wire 0 20p
cblock wire in 470p
rbias wire 0 1meg

{source}
* enable through 1 kohm
ven enable 0 {vdd}
ren enable en 1k

* threshold code through 1 kohm
{pins}
xchannel in tp inj_en thr4 thr3 thr2 thr1 thr0 en outp outn vmid hit vdd 0 olotail_channel

* pad, bond wire and receiver on each output, next gate on hit
cload_p outp 0 3p
cload_n outn 0 3p
cload_hit hit 0 50f

.control
set num_threads=1
option temp={temperature}
{keep}save {" ".join(saves)} v({PROBE}) v(vdd) v(vmid)
tran {max_step} {stop * 1e9:.4f}n 0 {max_step}
let probe_level = v({PROBE})[0]
let supply_level = v(vdd)[0]
let mid_level = v(vmid)[0]
print probe_level supply_level mid_level
wrdata wave.txt {" ".join(saves)}
.endc
.end
"""


def tp_source(tp_points, vdd):
    return f"""* test pulses into tp, injector enabled, all through 1 kohm
vtp tpin 0 pwl({tp_points})
rtp tpin tp 1k
vinj injin 0 {vdd}
rinj injin inj_en 1k
"""


def wire_source(current_points):
    return f"""* charge on the wire, injector disabled with tp at rest
idet wire 0 pwl({current_points})
vtp tpin 0 {TP_REST}
rtp tpin tp 1k
rinj inj_en 0 1k
"""


def read_level(output, name, log):
    match = re.search(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)\s*$", output)
    if not match:
        raise BenchFailure(f"{log} does not give {name}")
    return float(match.group(1))


def read_temperatures(output):
    return sorted({float(value) for value in re.findall(r"Doing analysis at TEMP = ([-0-9.]+)", output)})


def count_hits(time, hit, starts, stop, level, hold_off=None):
    """Rising edges of hit through level in each pulse's slot, one at most."""
    rising = time[1:][(hit[1:] > level) & (hit[:-1] <= level)]
    counts = []
    for index, start in enumerate(starts):
        end = starts[index + 1] if index + 1 < len(starts) else stop
        if np.interp(start, time, hit) > level:
            raise BenchFailure(f"hit is still high when pulse {index + 1} starts at {start * 1e9:.0f} ns")
        if hold_off is not None and np.interp(start, time, hold_off) > level:
            raise BenchFailure(f"the hold-off still runs when pulse {index + 1} starts at {start * 1e9:.0f} ns")
        edges = int(np.count_nonzero((rising >= start) & (rising < end)))
        if edges > 1:
            raise BenchFailure(f"pulse {index + 1} at {start * 1e9:.0f} ns gave {edges} hits")
        counts.append(edges)
    return counts


def write_nodeset(operating_point, path):
    """Nodeset lines for every node voltage of a printed operating point; device-internal nodes are left out."""
    try:
        text = operating_point.read_text()
    except OSError as missing:
        raise BenchFailure(f"no operating point to start from: {missing}")
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        name, equals, value = line.partition(" = ")
        try:
            level = float(value)
        except ValueError:
            level = None
        if not equals or level is None or not np.isfinite(level):
            raise BenchFailure(f"{operating_point}, line {number}: not a level, '{line}'")
        if "#" not in name:
            lines.append(f".nodeset v({name.strip()})={level:.10e}")
    if len(lines) < 10:
        raise BenchFailure(f"{operating_point} holds only {len(lines)} node levels")
    path.write_text("\n".join(lines) + "\n")
    return path


def charge_per_volt(time, current, start, end, step):
    """Charge in fF per V of fall that the injector current carries out of the input between start and end."""
    if step <= 0:
        raise BenchFailure(f"calibration step of {step} V is not a fall")
    if time[0] > start or time[-1] < end * (1 - 1e-6):
        raise BenchFailure(f"injector current covers {time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns, "
                           f"not {start * 1e9:.1f} to {end * 1e9:.1f} ns")
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    values = np.interp(grid, time, current)
    charge = float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2)
    farads = charge / step * 1e15
    low, high = INJECTOR_RANGE_FF
    if not low <= farads <= high:
        raise BenchFailure(f"the injector carries {farads:.2f} fF per V of fall out of the input, "
                           f"outside {low:g} to {high:g} fF")
    return farads


class SpiceChannel:
    """The whole channel in ngspice: one run for each call, at one code, temperature and supply."""

    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
            self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vmid = float(os.environ["SIGNOFF_VMID"])
        except (KeyError, ValueError) as missing:
            raise BenchFailure(f"environment incomplete: {missing}")
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.runs = 0
        self.pulses = 0
        self.levels = {}
        self.nodesets = {}

    def supplies(self, vdd):
        """Supply and mid-supply of a point: the corner's own at its supply, vdd/2 elsewhere."""
        if vdd is None or vdd == self.vdd:
            return self.vdd, self.vmid
        return vdd, vdd / 2

    def simulate(self, title, code, temperature, source, stop, saves, max_step=MAX_STEP, vdd=None):
        """Run one deck; check its temperature, supply, sample and length, and return its waveforms."""
        vdd, vmid = self.supplies(vdd)
        point = (float(temperature), vdd)
        tag = point_tag(temperature, vdd)
        self.runs += 1
        name = f"{self.runs:02d}_{title}_code{code}_{tag}"

        # Start from this point's operating point, or keep it in the first run here
        own = self.nodesets.get(point)
        start = own or next(iter(self.nodesets.values()), None)
        keep = None if own else OPERATING_POINT.format(tag=tag)
        text = deck(self.header, self.netlist, code, temperature, stop, vdd, vmid, source, saves, title,
                    max_step, start, keep)
        output = simulate(name, text, self.folder)
        if keep:
            self.nodesets[point] = write_nodeset(self.folder / keep, self.folder / NODESET.format(tag=tag))

        temps = read_temperatures(output)
        if temps != [float(temperature)]:
            raise BenchFailure(f"run {name} simulated at {temps} C instead of {temperature:g} C")
        for figure, wanted in (("supply_level", vdd), ("mid_level", vmid)):
            level = read_level(output, figure, name)
            if abs(level - wanted) > SUPPLY_TOLERANCE:
                raise BenchFailure(f"run {name} gives {figure} {level:.6f} V instead of {wanted:g} V")
        self.check_sample(name, point, read_level(output, "probe_level", name))

        waveform = self.folder / "wave.txt"
        data = np.loadtxt(waveform, ndmin=2)
        waveform.rename(self.folder / f"{name}.wave")
        if data.shape[0] < 2 or data[-1, 0] < stop * (1 - 1e-6):
            raise BenchFailure(f"run {name} stopped before {stop * 1e9:.0f} ns")
        return name, data

    def check_sample(self, name, point, level):
        first = self.levels.setdefault(point, level)
        if abs(level - first) > SAME_SAMPLE:
            raise BenchFailure(f"run {name} gives {PROBE} {level:.6f} V where the first run at "
                               f"{point_tag(*point)} gave {first:.6f} V, so its mismatch draw differs")

    def check_points(self):
        """Temperature and supply must each have moved the probe between the ends."""
        def level(temperature, vdd):
            point = (float(temperature), vdd)
            if point not in self.levels:
                raise BenchFailure(f"no run at {point_tag(*point)}")
            return self.levels[point]

        progress("probe " + ", ".join(f"{value:.4f} V at {point_tag(*point)}" for point, value in self.levels.items()))
        for vdd in sorted({end[1] for end in ENDS}):
            if abs(level(-20, vdd) - level(85, vdd)) < TEMPERATURE_MOVE:
                raise BenchFailure(f"{PROBE} did not move with temperature at {vdd:g} V, so the header's .temp still holds")
        for temperature in sorted({end[0] for end in ENDS}):
            supplies = sorted({end[1] for end in ENDS})
            if abs(level(temperature, supplies[-1]) - level(temperature, supplies[0])) < SUPPLY_MOVE:
                raise BenchFailure(f"{PROBE} did not move with the supply at {temperature:g} C")

    def check_supplies(self, temperature, supplies):
        """The supply must have moved the probe between the lowest and highest supply at one temperature."""
        levels = []
        for vdd in (min(supplies), max(supplies)):
            point = (float(temperature), vdd)
            if point not in self.levels:
                raise BenchFailure(f"no run at {point_tag(*point)}")
            levels.append(self.levels[point])
        if abs(levels[1] - levels[0]) < SUPPLY_MOVE:
            raise BenchFailure(f"{PROBE} did not move with the supply at {temperature:g} C")

    def injector_ff(self):
        """The injector's charge per volt of fall on tp, from its current into the input."""
        ramp_end = CALIBRATION_START + CALIBRATION_RAMP
        points = (f"0n {TP_REST} {CALIBRATION_START * 1e9:g}n {TP_REST} "
                  f"{ramp_end * 1e9:g}n {TP_REST - CALIBRATION_STEP:.6f}")
        name, data = self.simulate("injector", DESIGN_CODE, TRIM_TEMP, tp_source(points, self.vdd), CALIBRATION_END,
                                   [INJECTOR_CURRENT], CALIBRATION_MAX_STEP)
        return charge_per_volt(data[:, 0], data[:, 1], 0.0, CALIBRATION_END, CALIBRATION_STEP)

    def hits(self, name, data, starts, stop, count, pulses, vdd):
        self.pulses += len(starts)
        counts = count_hits(data[:, 0], data[:, 1], starts, stop, vdd / 2, data[:, 2])
        return [sum(counts[index * pulses:(index + 1) * pulses]) for index in range(count)]

    def fire_tp(self, code, steps, pulses, temperature):
        starts, stop, points = tp_train(steps, pulses)
        name, data = self.simulate("tp", code, temperature, tp_source(points, self.vdd), stop,
                                   ["v(hit)", f"v({HOLD_OFF})"])
        hits = self.hits(name, data, starts, stop, len(steps), pulses, self.vdd)
        progress(f"run {name}: " + ", ".join(f"{step * 1e3:.2f} mV {hit}/{pulses}" for step, hit in zip(steps, hits)))
        return hits

    def fire_wire(self, code, charges, pulses, temperature, vdd=None):
        vdd = self.supplies(vdd)[0]
        starts, stop, points = wire_train(charges, pulses)
        name, data = self.simulate("wire", code, temperature, wire_source(points), stop,
                                   ["v(hit)", f"v({HOLD_OFF})"], vdd=vdd)
        hits = self.hits(name, data, starts, stop, len(charges), pulses, vdd)
        progress(f"run {name}: " + ", ".join(f"{charge:g} fC {hit}/{pulses}" for charge, hit in zip(charges, hits)))
        return hits


class InjectorPulser:
    """Detector charges sent through the injector, converted as the slow control does."""

    # The transient carries no noise
    noiseless = True

    def __init__(self, channel, injector_ff):
        self.channel = channel
        self.injector_ff = injector_ff

    def fire(self, code, charges, pulses, temperature):
        steps = [routine.tp_step(charge, self.injector_ff) for charge in charges]
        return self.channel.fire_tp(code, steps, pulses, temperature)


class WirePulser:
    """Detector charges on the wire at one supply."""

    noiseless = True

    def __init__(self, channel, vdd=None):
        self.channel = channel
        self.vdd = vdd

    def fire(self, code, charges, pulses, temperature):
        return self.channel.fire_wire(code, charges, pulses, temperature, self.vdd)


def end_guess(found, trimmed, temperature, vdd):
    """Threshold expected at an end, taking drift as linear in temperature and the supply step as alike at both ends.

    found maps (temperature, vdd) to the thresholds already scanned at the ends, and trimmed is the one at the
    trim point. Until both supplies of another temperature are known, the guess is the trim point's threshold.
    """
    others = {point: value for point, value in found.items() if point[0] != temperature}
    if len(others) < 2:
        return trimmed
    (other, low), (_, high) = sorted(others)
    half_step = (others[(other, low)] - others[(other, high)]) / 2
    sign = 1 if vdd == low else -1
    for (seen_temperature, seen_vdd), value in found.items():
        if seen_temperature == temperature and seen_vdd != vdd:
            return value + sign * 2 * half_step
    drift = (others[(other, low)] + others[(other, high)]) / 2 - trimmed
    return trimmed + drift * (temperature - TRIM_TEMP) / (other - TRIM_TEMP) + sign * half_step


def run(channel, folder, note, log=progress):
    """Trim through the injector at 27 C, then scan the kept code on the wire there and at the four ends."""
    target = routine.TARGET_FC
    folder = Path(folder)

    # Measure the injector
    injector = channel.injector_ff()
    log(f"injector {injector:.3f} fF per V, {routine.tp_step(target, injector) * 1e3:.2f} mV of tp "
        f"for {target:g} fC on the wire (collection {routine.collection():.4f})")

    # Trim at 27 C
    injected = InjectorPulser(channel, injector)
    result = routine.trim(injected, folder, TRIM_TEMP, pulses=PULSES, comment=note, log=log)
    kept = result.kept

    # Untrimmed threshold of the design code
    if DESIGN_CODE in result.thresholds:
        untrimmed = result.thresholds[DESIGN_CODE]
    else:
        guess = target + (DESIGN_CODE - result.bracket[0] - 0.5) * LSB_FC
        untrimmed = routine.scan(injected, DESIGN_CODE, TRIM_TEMP, folder, guess, pulses=PULSES,
                                 coarse=DESIGN_STEP_FC, fine=DESIGN_STEP_FC, comment=note, log=log)

    # Scan the kept code on the wire at 27 C
    def wire_folder(vdd):
        path = folder / "wire" / f"{vdd:g}V"
        path.mkdir(parents=True, exist_ok=True)
        return path

    trimmed = routine.scan(WirePulser(channel), kept, TRIM_TEMP, wire_folder(channel.vdd), result.thresholds[kept],
                           pulses=PULSES, coarse=FINE_FC, fine=FINE_FC, span=TRIM_SPAN, comment=note, log=log)

    # Scan it at each end, starting from a guess made of the ends already found
    found = {}
    for temperature, vdd, name in ENDS:
        start = end_guess(found, trimmed, temperature, vdd)
        found[(temperature, vdd)] = routine.scan(WirePulser(channel, vdd), kept, temperature, wire_folder(vdd), start,
                                                 pulses=PULSES, coarse=END_COARSE_FC, fine=FINE_FC,
                                                 comment=f"{note}, checked at {vdd:g} V", log=log)
    ends = {name: found[(temperature, vdd)] for temperature, vdd, name in ENDS}
    channel.check_points()

    errors = {name: value - target for name, value in ends.items()}
    residual = trimmed - target
    log(f"code {kept}: {result.thresholds[kept]:.3f} fC through the injector at {TRIM_TEMP} C; on the wire "
        f"{trimmed:.3f} fC there, " + ", ".join(f"{ends[name]:.3f} fC at {temperature} C and {vdd:g} V"
                                               for temperature, vdd, name in ENDS)
        + f"; {channel.runs} ngspice runs, {getattr(channel, 'pulses', 0)} pulses")
    figures = {"error_fc": max(abs(error) for error in (residual, *errors.values()))}
    figures.update({f"error_{name}_fc": error for name, error in errors.items()})
    figures.update({"residual_fc": residual, "untrimmed_fc": untrimmed - target, "injector_ff": injector})
    return figures


def main():
    channel = SpiceChannel()
    note = f"olotail channel, tt sample {channel.seed or 'none'}, {channel.vdd:g} V"
    progress(f"{note}, trimming at {TRIM_TEMP} C")
    figures = run(channel, channel.folder, note)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchFailure, routine.RecordError, routine.ScanError) as failure:
        print(f"trim: failed, {failure}", file=sys.stderr)
        sys.exit(1)
