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
CHECK_TEMPS = (-20, 85)
PULSES = 1

# Injector: 50 fF nominal, so each fC is 20 mV of fall on tp
# Charges are converted with the nominal value, as the slow control does, so the injector's own
# capacitance error stays inside the trimmed threshold.
INJECTION_F = 50e-15
TP_REST = 0.6
TP_LOWEST = 0.1

# Pulse train timing
# A slot of 500 ns lets the limiter's 100 ns coupling and the 200 ns hold-off recover, and tp
# returns over 150 ns, so the return leaves only a slow undershoot of about 7% of the pulse.
FIRST_PULSE = 50e-9
SLOT = 500e-9
FALL = 1e-9
LOW_TIME = 40e-9
RETURN = 150e-9
LAST_WAIT = 100e-9
# The error control sets the step inside each pulse. Against a 1 ns or 0.2 ns limit the 50% point
# moves by 0.03 fC at most, under the scan's 0.05 fC step.
MAX_STEP = "10n"

# Temperature must move this node's level by at least this much between the check temperatures
TEMPERATURE_PROBE = "xchannel.lim_p"
TEMPERATURE_MOVE = 2e-3


def progress(text):
    print(f"trim: {text}", file=sys.stderr, flush=True)


def train(charges, pulses):
    """Pulse start times and the PWL points of tp for each charge repeated pulses times."""
    starts = []
    points = [(0.0, TP_REST)]
    for charge in charges:
        fall = charge * 1e-15 / INJECTION_F
        if not 0 < fall <= TP_REST - TP_LOWEST:
            raise BenchFailure(f"{charge:g} fC is outside the injector's range")
        for _ in range(pulses):
            start = FIRST_PULSE + len(starts) * SLOT
            starts.append(start)
            points += [(start, TP_REST), (start + FALL, TP_REST - fall),
                       (start + FALL + LOW_TIME, TP_REST - fall), (start + FALL + LOW_TIME + RETURN, TP_REST)]
    stop = starts[-1] + LAST_WAIT
    text = " ".join(f"{time * 1e9:.4f}n {level:.6f}" for time, level in points)
    return starts, stop, text


def deck(header, netlist, code, temperature, tp_points, stop, vdd, vmid):
    pins = "".join(f"vthr{bit} code{bit} 0 {vdd if code >> bit & 1 else 0}\nrthr{bit} code{bit} thr{bit} 1k\n"
                   for bit in range(routine.BITS))
    return f"""* olotail threshold trim, code {code} at {temperature:g} C
.include "{header}"
.include "{netlist}"
.include "{CHANNEL}"
.option method=gear

* supplies
vdd vdd 0 {vdd}
vmid vmid 0 {vmid}

* detector: 20 pF wire, 470 pF blocking capacitor, 1 Mohm bias
cwire wire 0 20p
cblock wire in 470p
rbias wire 0 1meg

* test pulses into tp, injector enabled, all through 1 kohm
vtp tpin 0 pwl({tp_points})
rtp tpin tp 1k
vinj injin 0 {vdd}
rinj injin inj_en 1k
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
save v(hit) v({TEMPERATURE_PROBE})
tran {MAX_STEP} {stop * 1e9:.4f}n 0 {MAX_STEP}
let probe_level = v({TEMPERATURE_PROBE})[0]
print probe_level
wrdata hit.txt v(hit)
.endc
.end
"""


def read_level(output, name, log):
    match = re.search(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)\s*$", output)
    if not match:
        raise BenchFailure(f"{log} does not give {name}")
    return float(match.group(1))


def read_temperatures(output):
    return sorted({float(value) for value in re.findall(r"Doing analysis at TEMP = ([-0-9.]+)", output)})


def count_hits(time, hit, starts, stop, level):
    """Rising edges of hit through level in each pulse's slot, one at most."""
    rising = time[1:][(hit[1:] > level) & (hit[:-1] <= level)]
    counts = []
    for index, start in enumerate(starts):
        end = starts[index + 1] if index + 1 < len(starts) else stop
        if np.interp(start, time, hit) > level:
            raise BenchFailure(f"hit is still high when pulse {index + 1} starts at {start * 1e9:.0f} ns")
        edges = int(np.count_nonzero((rising >= start) & (rising < end)))
        if edges > 1:
            raise BenchFailure(f"pulse {index + 1} at {start * 1e9:.0f} ns gave {edges} hits")
        counts.append(edges)
    return counts


class ChannelPulser:
    """Fires test pulses into the whole channel through its injector, one ngspice run per call."""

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
        self.probe = {}

    def fire(self, code, charges, pulses, temperature):
        self.runs += 1
        name = f"{self.runs:02d}_code{code}_{temperature:g}C"
        starts, stop, tp_points = train(charges, pulses)
        text = deck(self.header, self.netlist, code, temperature, tp_points, stop, self.vdd, self.vmid)
        output = simulate(name, text, self.folder)

        # Check the temperature and keep the probe level
        temps = read_temperatures(output)
        if temps != [float(temperature)]:
            raise BenchFailure(f"run {name} simulated at {temps} C instead of {temperature:g} C")
        self.probe[(code, temperature)] = read_level(output, "probe_level", name)

        # Count the hits of each pulse
        waveform = self.folder / "hit.txt"
        data = np.loadtxt(waveform, ndmin=2)
        waveform.rename(self.folder / f"{name}.hit")
        if data.shape[0] < 2 or data[-1, 0] < stop * (1 - 1e-6):
            raise BenchFailure(f"run {name} stopped before {stop * 1e9:.0f} ns")
        counts = count_hits(data[:, 0], data[:, 1], starts, stop, self.vdd / 2)
        hits = [sum(counts[index * pulses:(index + 1) * pulses]) for index in range(len(charges))]
        progress(f"run {name}: " + ", ".join(f"{charge:g} fC {hit}/{pulses}" for charge, hit in zip(charges, hits)))
        return hits


def main():
    pulser = ChannelPulser()
    note = f"olotail channel, tt sample {pulser.seed or 'none'}, {pulser.vdd:g} V"
    progress(f"{note}, trimming at {TRIM_TEMP} C")

    # Trim at 27 C
    result = routine.trim(pulser, pulser.folder, TRIM_TEMP, pulses=PULSES, comment=note, log=progress)
    kept = result.kept
    trimmed = result.thresholds[kept]

    # Untrimmed threshold of the design code
    if DESIGN_CODE in result.thresholds:
        untrimmed = result.thresholds[DESIGN_CODE]
    else:
        guess = routine.TARGET_FC + (DESIGN_CODE - result.searched - 0.5) * LSB_FC
        untrimmed = routine.scan(pulser, DESIGN_CODE, TRIM_TEMP, pulser.folder, guess, PULSES, fine=0.1,
                                 comment=note, log=progress)

    # Check the kept code at both temperature ends
    ends = {temp: routine.scan(pulser, kept, temp, pulser.folder, trimmed, PULSES, comment=note, log=progress)
            for temp in CHECK_TEMPS}
    levels = [pulser.probe[(kept, temp)] for temp in CHECK_TEMPS]
    progress("temperature probe " + ", ".join(f"{level:.4f} V at {temp} C" for level, temp in zip(levels, CHECK_TEMPS)))
    if abs(levels[-1] - levels[0]) < TEMPERATURE_MOVE:
        raise BenchFailure(f"{TEMPERATURE_PROBE} did not move with temperature, so the header's .temp still holds")

    error = max(abs(value - routine.TARGET_FC) for value in ends.values())
    progress(f"code {kept}: {trimmed:.3f} fC at {TRIM_TEMP} C, "
             + ", ".join(f"{ends[temp]:.3f} fC at {temp} C" for temp in CHECK_TEMPS) + f", {pulser.runs} ngspice runs")
    print(f"error_fc = {error:.4f}")
    print(f"untrimmed_fc = {untrimmed - routine.TARGET_FC:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchFailure, routine.RecordError, routine.ScanError) as failure:
        print(f"trim: failed, {failure}", file=sys.stderr)
        sys.exit(1)
