#!/usr/bin/env python3
# Gain budget of the signal path

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from margins import GROUPS, PREAMP, charged_channel, environment, probes  # noqa: E402
from ngspice_batch import BenchFailure, simulate  # noqa: E402

# A small charge, so that every block stays linear, and a window that holds each node's peak;
# a larger charge given on the command line shows where the path compresses
CHARGE_FC = 10
START = 20e-9
STOP = 170e-9

# Differential nodes along the path, each a pair of channel nodes
NODES = {
    "pre": ("pre_a", "pre_b"),
    "gate": ("xshaper.g1p", "xshaper.g1n"),
    "stage1": ("xshaper.y1p", "xshaper.y1n"),
    "stage2": ("xshaper.y2p", "xshaper.y2n"),
    "stage3": ("xshaper.y3p", "xshaper.y3n"),
    "shaper": ("shp_p", "shp_n"),
    "driver": ("outp", "outn"),
    "limiter": ("lim_p", "lim_n"),
}

# Each block's gain is the ratio of the peaks at its output and its input; the preamplifier's is per charge
BLOCKS = [
    ("pz_network", "pre", "gate"),
    ("stage1", "gate", "stage1"),
    ("stage2", "stage1", "stage2"),
    ("stage3", "stage2", "stage3"),
    ("output_rc", "stage3", "shaper"),
    ("driver", "shaper", "driver"),
    ("limiter", "shaper", "limiter"),
]

# Resistive loads hung from vdd, whose drop sets the next stage's input level
DROPS = {
    "stage1": "xshaper.y1p",
    "stage2": "xshaper.y2p",
    "stage3": "xshaper.y3p",
    "driver_master": "xdriver.da",
    "limiter_first": "xlimiter.d1n",
    "limiter_second": "lim_n",
}

# Devices whose Vds - Vdsat is reported, by group, in addition to the margins bench's groups
EXTRA_GROUPS = {
    "limiter": ("xlimiter", "olotail_limiter", ["XT1", "XM1", "XM2", "XT2", "XM3", "XM4"]),
}


def progress(text):
    print(f"budget: {text}", file=sys.stderr, flush=True)


def channel_node(name):
    return name if name in ("outp", "outn") else f"xchannel.{name}"


def deck(header, netlist, columns, charge_fc=CHARGE_FC):
    """The operating point with each margin and load drop, then one charge through the path."""
    drops = "\n".join(f"let drop_{label} = v(vdd) - v({channel_node(plus)})" for label, plus in DROPS.items())
    vsat = "\n".join(f"let vsat_{index} = {column}" for index, column in enumerate(columns))
    peaks = "\n".join(f"let swing_{label} = abs(v({channel_node(plus)}) - v({channel_node(minus)}) - "
                      f"v({channel_node(plus)})[0] + v({channel_node(minus)})[0])\n"
                      f"meas tran peak_{label} max swing_{label} from={START * 1e9:g}n to={STOP * 1e9:g}n"
                      for label, (plus, minus) in NODES.items())
    head = charged_channel("gain budget", header, netlist, charge_fc, START)
    return f"""{head}.control
set num_threads=1
option numdgt=7
op
{drops}
print {" ".join(f"drop_{label}" for label in DROPS)}
{vsat}
print {" ".join(f"vsat_{index}" for index in range(len(columns)))}
tran 0.1n {STOP * 1e9:g}n 0 0.1n
{peaks}
.endc
.end
"""


def read(output, name):
    for line in output.splitlines():
        left, equals, right = line.partition("=")
        if equals and left.strip() == name:
            try:
                return float(right.split()[0])
            except (ValueError, IndexError):
                break
    raise BenchFailure(f"the run does not print {name}")


def figures(output, keys, charge_fc=CHARGE_FC):
    """Every printed figure of the run: block gains, load drops and each group's worst margin."""
    peak = {label: read(output, f"peak_{label}") for label in NODES}
    if any(value <= 0 for value in peak.values()):
        raise BenchFailure("a node of the path carries no signal")

    result = {"preamp_mv_fc": peak["pre"] / charge_fc * 1e3}
    for name, source, load in BLOCKS:
        result[f"{name}_gain"] = peak[load] / peak[source]
    result["channel_mv_fc"] = peak["driver"] / charge_fc * 1e3

    for label in DROPS:
        result[f"{label}_drop_mv"] = read(output, f"drop_{label}") * 1e3
    margins = {}
    for index, (group, name) in enumerate(keys):
        value = read(output, f"vsat_{index}")
        if group not in margins or value < margins[group][1]:
            margins[group] = (name, value)
    for group, (name, value) in margins.items():
        progress(f"{group}: worst {name} at {value * 1e3:.1f} mV")
        result[f"{group}_margin_mv"] = value * 1e3
    return result


def main():
    header, netlist, folder = environment()
    charge = float(sys.argv[1]) if len(sys.argv) > 1 else CHARGE_FC

    # Find the devices of every group
    found, drawn = probes(netlist.read_text(errors="replace"), PREAMP.read_text(), {**GROUPS, **EXTRA_GROUPS})
    progress(f"{len(found)} devices, preamp {'extracted' if drawn else 'schematic'}")
    keys = list(found)

    # Operating point, then the charge
    output = simulate("budget", deck(header, netlist, [found[key] for key in keys], charge), folder)
    for name, value in figures(output, keys, charge).items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchFailure, ValueError, KeyError, OSError) as failure:
        print(f"budget bench: failed, {failure}", file=sys.stderr)
        sys.exit(1)
