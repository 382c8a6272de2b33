#!/usr/bin/env python3
# Reference loops of the timing path

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from margins import CHANNEL, environment, subcircuit  # noqa: E402
from ngspice_batch import LOADS, PINS, BenchFailure, simulate  # noqa: E402

# Each self-fed reference closes through a follower whose gate sits where the mirror's copy and
# the sink meet: the channel's instance, its cell, the follower, and the node on its gate
LOOPS = {
    "lim": ("xlimiter", "olotail_limiter", "XF0", "d0"),
    "dac": ("xdac", "olotail_dac", "XM2", "d1"),
}
START_HZ, STOP_HZ = 1e3, 1e9


def progress(text):
    print(f"refloop: {text}", file=sys.stderr, flush=True)


def opened(body, cell, device, node):
    """The cell as a new subcircuit with the follower's gate on a port of its own.

    The ports gain the loop's output (the node) and input (the follower's gate), so the probes
    sit outside the cell. The device must be there, with the node on its gate alone.
    """
    lines = body.splitlines()
    head = re.match(rf"(?i)^\.subckt\s+{cell}\s+(.*)$", lines[0])
    if not head:
        raise BenchFailure(f"{cell} has no .subckt line")
    gate = f"{node}_gate"
    found = 0
    for index, line in enumerate(lines[1:], start=1):
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x") or not fields[5].lower().endswith(("nmos", "pmos")):
            continue
        named = fields[0].lower() == device.lower()
        if named and fields[2].lower() != node.lower():
            raise BenchFailure(f"{device} of {cell} does not have {node} on its gate")
        if fields[2].lower() == node.lower() and not named:
            raise BenchFailure(f"{fields[0]} of {cell} also has {node} on its gate")
        if named:
            fields[2] = gate
            lines[index] = " ".join(fields)
            found += 1
    if found != 1:
        raise BenchFailure(f"{cell} holds {found} devices named {device}")
    lines[0] = f".subckt {cell}_opened {head.group(1)} {node} {gate}"
    lines[-1] = ".ends"
    return "\n".join(lines) + "\n"


def opened_channel(body):
    """The channel as a new subcircuit whose opened cells bring each loop's ends out as ports."""
    lines = body.splitlines()
    ends = []
    for name, (instance, cell, _, _) in LOOPS.items():
        places = [index for index, line in enumerate(lines) if line.split()[:1] == [instance]]
        if len(places) != 1 or lines[places[0]].split()[-1] != cell:
            raise BenchFailure(f"the channel holds no single {instance} of {cell}")
        fields = lines[places[0]].split()
        lines[places[0]] = " ".join(fields[:-1] + [f"{name}_out", f"{name}_in", f"{cell}_opened"])
        ends += [f"{name}_out", f"{name}_in"]
    lines[0] = lines[0].replace("olotail_channel", "olotail_channel_opened", 1) + " " + " ".join(ends)
    lines[-1] = ".ends"
    return "\n".join(lines) + "\n", ends


def deck(header, netlist, cells, ends):
    """The channel with its cells opened, and Tian's probes at each opened gate."""
    probes = []
    analyses = []
    for index, name in enumerate(LOOPS):
        first, second = 2 * index + 1, 2 * index + 2
        probes.append(f"vprobe_{name} {name}_out {name}_in dc 0 ac 0\niprobe_{name} 0 {name}_out dc 0 ac 0")
        analyses.append(f"""alter vprobe_{name} ac = 1
ac dec 40 {START_HZ:g} {STOP_HZ:g}
alter vprobe_{name} ac = 0
alter iprobe_{name} ac = 1
ac dec 40 {START_HZ:g} {STOP_HZ:g}
alter iprobe_{name} ac = 0
let a_{name} = ac{first}.i(vprobe_{name})
let b_{name} = ac{second}.v({name}_out)
let c_{name} = ac{first}.v({name}_out)
let d_{name} = ac{second}.i(vprobe_{name})
let loop_{name} = -1/(1-1/(2*(a_{name}*b_{name}-c_{name}*d_{name})+c_{name}+d_{name}))
let re_{name} = real(loop_{name})
let im_{name} = imag(loop_{name})
wrdata refloop_{name}.txt re_{name} im_{name}""")
    probes = "\n".join(probes)
    analyses = "\n".join(analyses)
    return f"""* olotail reference loops of the limiter and the DAC
.include "{header}"
.include "{netlist}"
{cells}
.option num_threads=1

* detector on the input
cwire wire 0 20p
cblock wire in 470p
rbias wire 0 1meg

{PINS}xchannel in tp inj_en thr4 thr3 thr2 thr1 thr0 en outp outn vmid hit vdd 0 {" ".join(ends)} olotail_channel_opened
{LOADS}
* loop probes, voltage and current injection at each follower's gate
{probes}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
op
print v(lim_out) v(dac_out) v(xchannel.xlimiter.g0) v(xchannel.xdac.g1)
{analyses}
.endc
.end
"""


def margins(frequency, loop):
    """Gain at the first point, crossover, phase margin and gain margin of one loop.

    The phase is unwrapped from the first point, where a stable negative loop sits near 0 deg.
    The gain margin is read where the phase first reaches -180 deg, or at the last point if it
    never does, which is the least that the sweep can show.
    """
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] <= 1:
        raise BenchFailure(f"loop gain {magnitude[0]:.3g} at {frequency[0]:g} Hz, no crossover to judge")
    below = np.nonzero(magnitude < 1)[0]
    if not len(below):
        raise BenchFailure(f"the loop gain stays above 1 to {frequency[-1]:g} Hz")
    k = below[0]
    share = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    crossover = np.exp(np.log(frequency[k - 1]) + share * (np.log(frequency[k]) - np.log(frequency[k - 1])))
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    turned = np.nonzero(phase <= -180)[0]
    if len(turned) and turned[0] > 0:
        j = turned[0]
        share = (phase[j - 1] + 180) / (phase[j - 1] - phase[j])
        gain_margin = -20 * (np.log10(magnitude[j - 1]) + share * np.log10(magnitude[j] / magnitude[j - 1]))
    elif len(turned):
        raise BenchFailure("the loop's phase starts at or below -180 deg")
    else:
        gain_margin = -20 * np.log10(magnitude[-1])
    return {
        "loop_1k": float(magnitude[0]),
        "phase_1k_deg": float(phase[0]),
        "crossover_mhz": float(crossover / 1e6),
        "pm_deg": float(180 + phase_at),
        "gm_db": float(gain_margin),
    }


def main():
    header, netlist, folder = environment()

    # Open each follower's gate
    text = netlist.read_text(errors="replace")
    cells = "".join(opened(subcircuit(text, cell), cell, device, node) for _, cell, device, node in LOOPS.values())
    channel, ends = opened_channel(subcircuit(CHANNEL.read_text(), "olotail_channel"))
    progress("opening " + ", ".join(f"{device} of {cell} at {node}" for _, cell, device, node in LOOPS.values()))

    # Run both loops and read their margins
    simulate("refloop", deck(header, netlist, cells + channel, ends), folder)
    for name in LOOPS:
        path = folder / f"refloop_{name}.txt"
        if not path.exists():
            raise BenchFailure(f"{path.name} was not written")
        table = np.loadtxt(path, skiprows=1, ndmin=2)
        if table.shape[1] != 3 or not np.all(np.isfinite(table)):
            raise BenchFailure(f"{path.name} does not hold the loop's columns")
        frequency, loop = table[:, 0], table[:, 1] + 1j * table[:, 2]
        for figure, value in margins(frequency, loop).items():
            print(f"{name}_{figure} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchFailure, ValueError, KeyError, OSError) as failure:
        print(f"refloop bench: failed, {failure}", file=sys.stderr)
        sys.exit(1)
