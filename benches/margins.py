#!/usr/bin/env python3
# Saturation margins at a large charge

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from ngspice_batch import LOADS, PINS, BenchFailure, simulate  # noqa: E402

CHANNEL = ROOT / "circuits" / "olotail_channel.spice"
PREAMP = ROOT / "circuits" / "olotail_dualpre.spice"
CHARGE_FC = 300
PULSE_START = 300e-9
# The window covers the rest level, the pulse, its undershoot and the discriminator's hit
WINDOW = (250e-9, 700e-9)

# Devices of the signal path, and the bias devices whose margin sets a block's current
GROUPS = {
    "preamp": ("xpre", "olotail_dualpre", ["XM1a", "XM2a", "XMxa", "XM3a", "XMba", "XMla",
                                           "XM1b", "XM2b", "XMxb", "XM3b", "XMbb", "XMlb"]),
    "shaper": ("xshaper", "olotail_shaper", ["XM1p", "XM1n", "XT1p", "XT1n", "XM2p", "XM2n", "XT2",
                                             "XM3p", "XM3n", "XT3"]),
    "driver": ("xdriver", "olotail_driver", ["XTa", "XTb", "XMa", "XMb2", "XPap", "XPbn", "XPat", "XPbt",
                                             "XNan", "XNbp"]),
    "bias": ("xbias", "olotail_bias", ["XMo1", "XMo2", "XMo3", "XMo4", "XMo5", "XMo6", "XMo7", "XMo8",
                                       "XMk1", "XMk3", "XMk4", "XMk5", "XMk6", "XMk7", "XMk9", "XMk10", "XMo9", "XMo10"]),
    "disc_bias": ("xdisc", "olotail_disc", ["XPT0", "XPT", "XNV", "XPV"]),
}
SIGNAL_PATH = ("preamp", "shaper", "driver")
DEVICE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\b", re.IGNORECASE)


def progress(text):
    print(f"margins: {text}", file=sys.stderr, flush=True)


def subcircuit(text, name):
    """The body of one .subckt in a netlist."""
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b", text)
    if not match:
        raise BenchFailure(f"no subcircuit {name} in the netlist")
    return match.group(0).replace("\n+", " ")


def devices(body):
    """Name, drain, gate, source and model of every MOS instance of a subcircuit body."""
    found = {}
    for line in body.splitlines():
        match = DEVICE.match(line.strip())
        if match:
            name, drain, gate, source, _, model = match.groups()
            found[name] = (drain.lower(), gate.lower(), source.lower(), model.lower())
    return found


def extracted_names(schematic, layout, wanted):
    """Map each wanted schematic device to one drawn finger with the same drain, gate and source.

    An extracted block is renumbered finger by finger, so a device is found by its nets. A finger
    drawn with drain and source swapped is a last resort, because the model orients it itself.
    """
    mapping = {}
    for name in wanted:
        if name not in schematic:
            raise BenchFailure(f"{name} is not in the preamp's schematic")
        drain, gate, source, model = schematic[name]
        same = [finger for finger, nets in layout.items() if nets == (drain, gate, source, model)]
        swapped = [finger for finger, nets in layout.items() if nets == (source, gate, drain, model)]
        choice = sorted(same) or sorted(swapped)
        if not choice:
            raise BenchFailure(f"no drawn finger matches {name} ({drain}, {gate}, {source})")
        mapping[name] = choice[0]
    return mapping


def probes(netlist_text, preamp_text, groups=GROUPS):
    """Vector of each device's Vds - Vdsat, by group and schematic name; and whether the preamp is drawn."""
    schematic_preamp = devices(subcircuit(preamp_text, "olotail_dualpre"))
    drawn = False
    result = {}
    for group, (instance, cell, names) in groups.items():
        present = devices(subcircuit(netlist_text, cell))
        mapping = {name: name for name in names}
        if cell == "olotail_dualpre" and set(present) != set(schematic_preamp):
            drawn = True
            mapping = extracted_names(schematic_preamp, present, names)
        lowered = {name.lower(): nets for name, nets in present.items()}
        for name, element in mapping.items():
            if element.lower() not in lowered:
                raise BenchFailure(f"{element} is not in {cell}")
            model = lowered[element.lower()][3]
            result[(group, name)] = f"@n.xchannel.{instance}.{element.lower()}.n{model}[vsat]"
    return result, drawn


def charged_channel(title, header, netlist, charge_fc, start):
    """A deck's head: the kit, the cells, the channel with its pins and loads, and one charge in 1 ns."""
    amps = charge_fc * 1e-15 / 1e-9
    start *= 1e9
    return f"""* olotail {title}
.include "{header}"
.include "{netlist}"
.include "{CHANNEL}"
.option num_threads=1 method=gear

* detector and a {charge_fc:g} fC charge in 1 ns
cwire wire 0 20p
cblock wire in 470p
rbias wire 0 1meg
idet wire 0 pwl(0 0 {start:g}n 0 {start + 0.1:g}n {amps:g} {start + 1:g}n {amps:g} {start + 1.1:g}n 0)

{PINS}xchannel in tp inj_en thr4 thr3 thr2 thr1 thr0 en outp outn vmid hit vdd 0 olotail_channel
{LOADS}"""


def deck(header, netlist, columns):
    saves = " ".join(columns)
    head = charged_channel(f"saturation margins at {CHARGE_FC} fC", header, netlist, CHARGE_FC, PULSE_START)
    return f"""{head}.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save {saves}
tran 0.2n {WINDOW[1] * 1e9:g}n 0 0.2n
wrdata margins.txt {saves}
.endc
.end
"""


def worst(table, names, window):
    """Lowest value of each column inside the window, and the lowest of them with its column."""
    time = table[:, 0]
    inside = (time >= window[0]) & (time <= window[1])
    if not np.any(inside):
        raise BenchFailure("the run does not reach the margin window")
    lows = {name: float(np.min(table[inside, index + 1])) for index, name in enumerate(names)}
    name = min(lows, key=lows.get)
    return lows, name, lows[name]


def read_table(path, count):
    if not path.exists():
        raise BenchFailure(f"{path.name} was not written")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != count + 1 or not np.all(np.isfinite(data)):
        raise BenchFailure(f"{path.name} does not hold {count} finite columns")
    return data


def environment():
    """The kit header, the cells and the run folder that signoff hands a command testbench."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError as missing:
        raise BenchFailure(f"environment incomplete: {missing}")
    folder.mkdir(parents=True, exist_ok=True)
    return header, netlist, folder


def main():
    header, netlist, folder = environment()

    # Find the devices
    found, drawn = probes(netlist.read_text(errors="replace"), PREAMP.read_text())
    progress(f"{len(found)} devices, preamp {'extracted' if drawn else 'schematic'}")
    keys = list(found)
    columns = [found[key] for key in keys]

    # Run the charge
    progress(f"{CHARGE_FC} fC in 1 ns")
    simulate("margins", deck(header, netlist, columns), folder)
    table = read_table(folder / "margins.txt", len(columns))

    # Report each group's worst device
    labels = [f"{group}.{name}" for group, name in keys]
    lows, _, _ = worst(table, labels, WINDOW)
    figures = {}
    for group in GROUPS:
        members = {label: lows[label] for label in labels if label.startswith(group + ".")}
        name = min(members, key=members.get)
        figures[group] = members[name]
        progress(f"{group}: worst {name} at {members[name] * 1e3:.1f} mV")
    for group, value in figures.items():
        print(f"{group}_margin_mv = {value * 1e3:.2f}")
    print(f"signal_margin_mv = {min(figures[group] for group in SIGNAL_PATH) * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchFailure, ValueError, KeyError, OSError) as failure:
        print(f"margins bench: failed, {failure}", file=sys.stderr)
        sys.exit(1)
