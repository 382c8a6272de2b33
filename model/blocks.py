# Block simulations for the channel model

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from ngspice_batch import LOADS, PINS, BenchFailure, simulate as run_deck  # noqa: E402

CIRCUITS = ROOT / "circuits"
CHANNEL = CIRCUITS / "olotail_channel.spice"

DETECTOR = {"c_wire": 20e-12, "c_block": 470e-12, "r_bias": 1e6, "charge_sign": -1}
SECOND_WIRE = 40e-12
SWEEP = "dec 20 1k 3g"
IMPEDANCE_AT = 10e6
CODES = 32

# Blocks of each deck, by their instance names in the channel
PREAMP_BLOCKS = ("xbias", "xhold", "xinject", "xpre", "xdummy", "xshaper")
SHAPER_BLOCKS = ("xbias", "xshaper", "xdriver", "xlimiter")
DRIVER_BLOCKS = ("xbias", "xdriver")
TIMING_BLOCKS = ("xbias", "xlimiter", "xdisc", "xdac")

# Fit bands: below the detector's high-pass corner the model is exact anyway, and above
# 300 MHz the shaped pulse carries no energy that moves its peak.
OPEN_LOOP_BAND = (1e3, 5e8)
BLOCK_BAND = (1e4, 3e8)
COMPARATOR_BAND = (1e5, 3e8)

# Shaper sections: probed nets, then the numbers of zeros and poles fitted between them
SHAPER_NODES = (("pre", "v(pre_a) - v(pre_b)"), ("g1", "v(xshaper.g1p) - v(xshaper.g1n)"),
                ("y1", "v(xshaper.y1p) - v(xshaper.y1n)"), ("y2", "v(xshaper.y2p) - v(xshaper.y2n)"),
                ("y3", "v(xshaper.y3p) - v(xshaper.y3n)"), ("shp", "v(shp_p) - v(shp_n)"))
SECTIONS = (
    # name, input, output, zeros, poles, starting time constants
    ("network", "pre", "g1", 1, 1, (100e-9, 20e-9)),
    ("stage1", "g1", "y1", 1, 2, (60e-9, 4e-9, 1e-9)),
    ("stage2", "y1", "y2", 0, 1, (1e-9,)),
    ("stage3", "y2", "y3", 1, 2, (3e-9, 6e-9, 0.5e-9)),
    ("output_rc", "y3", "shp", 0, 1, (2e-9,)),
)
DRIVER_START = (0.5e-9, 1.5e-9, 1.6e-9)
DRIVER_NODES = (("shp", "v(shp_p) - v(shp_n)"), ("out", "v(outp) - v(outn)"))
COMPARATOR_NODES = (("shp", "v(shp_p) - v(shp_n)"), ("comparator", "v(xdisc.cp) - v(ithr)"))

# The preamplifier's noise is taken with the wire's capacitance all but gone
BARE_WIRE = 1e-18

# The pulse transients run on past the last pulse by one pulse spacing. The preamplifier's own
# transient takes steps of up to 0.5 ns, which moves its peaks by 0.03% against 0.2 ns in half the time.
PULSE_TAIL_NS = 300

# The threshold deck takes the comparator's transfer at the code the channel's pins set
NOMINAL_CODE = 14



CONTROL = """set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8"""


def progress(text):
    print(f"model bench: {text}", file=sys.stderr, flush=True)


# Channel wiring

@dataclass
class Element:
    name: str
    nodes: list
    cell: str
    parameters: list


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def read_subckt(path, name):
    """Ports and element lines of one subcircuit, continuation lines joined and comments dropped."""
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split("$")[0].strip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text and not text.startswith("*"):
            lines.append(text)
    ports, body = None, []
    for line in lines:
        tokens = line.split()
        if ports is None:
            if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1] == name:
                ports = tokens[2:]
            continue
        if tokens[0].lower() == ".ends":
            return ports, body
        body.append(line)
    raise BenchFailure(f"subcircuit {name} not found whole in {shown(path)}")


def channel_elements():
    """The channel's instances, read from its schematic."""
    _, body = read_subckt(CHANNEL, "olotail_channel")
    elements = []
    for line in body:
        tokens = line.split()
        if not tokens[0].lower().startswith("x"):
            raise BenchFailure(f"{shown(CHANNEL)}: the model reads instances only, found {line!r}")
        split = next((index for index in range(len(tokens) - 1, 0, -1) if "=" not in tokens[index]), None)
        if split is None or split < 2:
            raise BenchFailure(f"{shown(CHANNEL)}: cannot read {line!r}")
        elements.append(Element(tokens[0].lower(), tokens[1:split], tokens[split], tokens[split + 1:]))
    return elements


def block_lines(names=None, ports=None):
    """Instance lines of the named channel blocks (every block when None), with every kit device
    whose nets all belong to them; ports maps (instance, port) to another net."""
    ports = ports or {}
    elements = channel_elements()
    blocks = [element for element in elements if (CIRCUITS / f"{element.cell}.spice").is_file()]
    chosen = blocks if names is None else [element for element in blocks if element.name in names]
    missing = set(names or ()) - {element.name for element in chosen}
    if missing:
        raise BenchFailure(f"{shown(CHANNEL)} has no block {', '.join(sorted(missing))}")

    # Rewire the requested ports
    wired = {}
    for element in chosen:
        nodes = list(element.nodes)
        for (instance, port), net in ports.items():
            if instance == element.name:
                cell_ports, _ = read_subckt(CIRCUITS / f"{element.cell}.spice", element.cell)
                if port not in cell_ports or len(cell_ports) != len(nodes):
                    raise BenchFailure(f"{element.name}: no port {port} on {element.cell}")
                nodes[cell_ports.index(port)] = net
        wired[element.name] = nodes
    unused = {instance for instance, _ in ports} - set(wired)
    if unused:
        raise BenchFailure(f"ports given for blocks not chosen: {', '.join(sorted(unused))}")
    nets = {node for nodes in wired.values() for node in nodes} | {"vss"}

    # Keep kit devices between chosen nets
    lines = []
    for element in elements:
        if element.name in wired:
            nodes = wired[element.name]
        elif element not in blocks and set(element.nodes) <= nets:
            nodes = element.nodes
        else:
            continue
        nodes = ["0" if node == "vss" else node for node in nodes]
        lines.append(" ".join([element.name, *nodes, element.cell, *element.parameters]))
    return "\n".join(lines) + "\n"


def device(cell, name):
    """Kind, width and length of one resistor or capacitor line of a schematic."""
    text = (CIRCUITS / f"{cell}.spice").read_text()
    match = re.search(rf"(?im)^{name}\s.*?\b(rppd|cap_cmim)\s+w=(\S+)\s+l=(\S+)", text)
    if not match:
        raise BenchFailure(f"{name} not found in circuits/{cell}.spice")
    return match.group(1), match.group(2), match.group(3)


def replicas():
    """Replicas of the feedback parts, the discriminator's coupling resistor and the dummy load."""
    lines = []
    for label, cell, name in (("rf", "olotail_dualpre", "XRfa"), ("cf", "olotail_dualpre", "XCfa"),
                              ("rc", "olotail_disc", "XR2")):
        kind, width, length = device(cell, name)
        if kind == "rppd":
            lines.append(f"v{label} {label}r 0 dc 0.1\nx{label} {label}r 0 0 rppd w={width} l={length}")
        else:
            lines.append(f"v{label} {label}r 0 dc 0 ac 0\nx{label} {label}r 0 cap_cmim w={width} l={length}")
    lines.append("vcd cdr 0 dc 0 ac 0\nxcd cdr 0 olotail_cdummy")
    return "\n".join(lines) + "\n"


def detector(c_wire=DETECTOR["c_wire"], source="dc 0 ac 1"):
    wire = f"cwire wire 0 {c_wire:g}\n" if c_wire else ""
    return f"""* detector
{wire}cblock wire in 470p
rbias wire 0 1meg
idet wire 0 {source}
"""


def deck(title, header, netlist, body, control):
    return f"""* {title}
.include "{header}"
.include "{netlist}"
.option num_threads=1

{body}
.control
{CONTROL}
{control}
.endc
.end
"""


def write_complex(file, expressions):
    """Control lines that write the real and imaginary parts of each expression."""
    lines, columns = [], []
    for label, expression in expressions:
        lines.append(f"let {label} = {expression}")
        lines.append(f"let {label}_re = real({label})\nlet {label}_im = imag({label})")
        columns += [f"{label}_re", f"{label}_im"]
    return "\n".join(lines) + f"\nwrdata {file} {' '.join(columns)}\n"


def impedance(label, source, node, other=()):
    """Control lines that print a node's impedance at IMPEDANCE_AT, from an ac current source."""
    off = "\n".join(f"alter {name} ac = 0" for name in other)
    return f"""{off}
alter {source} ac = 1
ac lin 1 {IMPEDANCE_AT:g} {IMPEDANCE_AT:g}
let {label}_re = real(v({node}))
let {label}_im = imag(v({node}))
print {label}_re {label}_im
alter {source} ac = 0
"""


def shorted(label, impedance_v_a):
    """Control lines that short a network made by source_impedance."""
    lines = [f"alter r{label} = 1e-3"]
    if impedance_v_a.imag >= 0:
        lines.append(f"alter l{label} = 1e-18")
    return "\n".join(lines)


def source_impedance(label, impedance_v_a, node_from, node_to):
    """A noiseless network with the given impedance at IMPEDANCE_AT that passes dc: R in series
    with L when the impedance is inductive, R parallel C when it is capacitive."""
    omega = 2 * np.pi * IMPEDANCE_AT
    if impedance_v_a.imag >= 0:
        middle = f"{node_to}_{label}"
        return (f"r{label} {node_from} {middle} {max(impedance_v_a.real, 1.0):.6g} noisy=0\n"
                f"l{label} {middle} {node_to} {max(impedance_v_a.imag, 1e-3) / omega:.6g}\n")
    admittance = 1 / impedance_v_a
    return (f"r{label} {node_from} {node_to} {1 / max(admittance.real, 1e-9):.6g} noisy=0\n"
            f"c{label} {node_from} {node_to} {admittance.imag / omega:.6g}\n")


# Decks

def open_loop_deck(header, netlist, full=True):
    """Side A with its loop held only for DC and its feedback end on AC ground, driven at its input.
    The gain and input admittance are taken with side B's loop closed, as in the channel. The noise
    is taken with side B opened the same way and its input on AC ground: the differential noise
    referred to the drive then holds both sides' own series noise, and side A's output alone adds
    the noise that both sides share through their bias lines."""
    body = f"""{PINS}
* blocks, both feedback ends brought out
{block_lines(ports={("xpre", "fb_a"): "fb_a", ("xpre", "fb_b"): "fb_b"})}{LOADS}
* side A: dc loop through 1 GH, feedback end grounded for ac, input driven
lfa fb_a in 1g
cfa fb_a 0 1
vdrive drive 0 dc 0 ac 1
cdrive drive in 1

* side B: its loop closed until the noise runs
lfb fb_b in_b 1g
rfb fb_b in_b 1e-3
cfb fb_b 0 1e-30
cground in_b 0 1e-30
"""
    control = f"""ac {SWEEP}
{write_complex("open.txt", [("gain", "-(v(pre_a) - v(pre_b))"), ("admittance", "-i(vdrive)")])}"""
    if full:
        control += f"""
* open side B
alter rfb = 1e12
alter cfb = 1
alter cground = 1
noise v(pre_a, pre_b) vdrive {SWEEP}
setplot previous
wrdata series_pair.txt inoise_spectrum
noise v(pre_a) vdrive {SWEEP}
setplot previous
wrdata series_side.txt inoise_spectrum"""
    return deck("olotail preamp open loop", header, netlist, body, control)


def preamp_deck(header, netlist, pulses=None):
    """The preamplifier with the detector and its shaper load: operating levels, output impedance and
    the replicas. With pulses, PWL times and levels of the detector source, also its noise with no
    wire capacitance, its dc swing and its output on the pulses."""
    source = "dc 0 ac 1" if pulses is None else f"dc 0 ac 1 pwl({pwl(*pulses)})"
    body = f"""{detector(source=source)}iswing 0 in dc 0
izpa 0 pre_a dc 0 ac 0
izpb 0 pre_b dc 0 ac 0

{PINS}
* blocks
{block_lines(PREAMP_BLOCKS)}
* replicas
{replicas()}"""
    control = f"""op
let r_f = 0.1 / abs(i(vrf))
let r_coupling = 0.1 / abs(i(vrc))
let pre_a_v = v(pre_a)
let pre_b_v = v(pre_b)
print r_f r_coupling pre_a_v pre_b_v

* replica capacitors
alter idet ac = 0
alter vcf ac = 1
ac lin 1 1meg 1meg
let c_f = abs(imag(i(vcf))) / (2 * pi * 1meg)
print c_f
alter vcf ac = 0
alter vcd ac = 1
ac lin 1 1meg 1meg
let c_dummy = abs(imag(i(vcd))) / (2 * pi * 1meg)
print c_dummy
alter vcd ac = 0

* output impedance with the detector on the input and the shaper on the output
{impedance("z_pre_a", "izpa", "pre_a")}
{impedance("z_pre_b", "izpb", "pre_b")}"""
    if pulses is not None:
        control += f"""
* noise with no wire capacitance
alter cwire = {BARE_WIRE:g}
alter idet ac = 1
noise v(pre_a, pre_b) idet {SWEEP}
setplot previous
wrdata preamp_noise.txt onoise_spectrum

* output against a dc input current, which Rf carries
dc iswing -5u 5u 0.05u
let swing = v(pre_a) - v(pre_b)
wrdata preamp_swing.txt swing

* output on the pulses, with the wire back
alter cwire = {DETECTOR["c_wire"]:g}
save v(pre_a) v(pre_b)
tran 0.5n {pulses[0][-1] * 1e9 + PULSE_TAIL_NS:.1f}n 0 0.5n
let pre = v(pre_a) - v(pre_b)
wrdata preamp_pulses.txt pre"""
    return deck("olotail preamp alone", header, netlist, body, control)


@dataclass
class ShaperDrive:
    pre_a: float
    pre_b: float
    impedance_a: complex
    impedance_b: complex
    times: np.ndarray = None
    pulse: np.ndarray = None


def pwl(times, levels):
    points = [f"{time * 1e9:.4f}n {level:.7g}" for time, level in zip(times, levels)]
    return "\n+ ".join(" ".join(points[index:index + 8]) for index in range(0, len(points), 8))


DRIVER_SPAN = 0.6
DRIVER_STEP = 2.5e-3
PULSE_NETS = SHAPER_NODES[1:] + (("out", "v(outp) - v(outn)"),)


def shaper_deck(header, netlist, drive):
    """The shaper with the driver and limiter as its load, driven from the preamplifier's output
    impedance: its transfer at every stage, output levels and output impedance. With a pulse train
    in the drive, also its noise and every stage on the train. The pulses are the preamplifier's
    output with the shaper on it, so they drive the inputs straight."""
    full = drive.times is not None
    pulse = f" pwl({pwl(drive.times, drive.pre_a + drive.pulse)})" if full else ""
    body = f"""{PINS}
* blocks
{block_lines(SHAPER_BLOCKS)}{LOADS}
* preamplifier outputs at their operating levels, the pulse train on side A
vpa pa 0 dc {drive.pre_a:.7g} ac 1{pulse}
vpb pb 0 dc {drive.pre_b:.7g}
{source_impedance("pa", drive.impedance_a, "pa", "pre_a")}{source_impedance("pb", drive.impedance_b, "pb", "pre_b")}
izsp 0 shp_p dc 0 ac 0
izsn 0 shp_n dc 0 ac 0
"""
    control = f"""op
let shp_p_v = v(shp_p)
let shp_n_v = v(shp_n)
print shp_p_v shp_n_v

* transfer at every stage
ac {SWEEP}
{write_complex("shaper_transfer.txt", SHAPER_NODES)}"""
    if full:
        control += f"""
noise v(shp_p, shp_n) vpa {SWEEP}
setplot previous
wrdata shaper_noise.txt onoise_spectrum"""
    control += f"""
{impedance("z_shp_p", "izsp", "shp_p", ["vpa"])}
{impedance("z_shp_n", "izsn", "shp_n")}"""
    if full:
        lets = "\n".join(f"let {name} = {expression}" for name, expression in PULSE_NETS)
        control += f"""
* every stage on the pulse train
{shorted("pa", drive.impedance_a)}
{shorted("pb", drive.impedance_b)}
tran 0.2n {drive.times[-1] * 1e9:.1f}n 0 0.2n
{lets}
wrdata stage_pulses.txt {" ".join(name for name, _ in PULSE_NETS)}"""
    return deck("olotail shaper alone", header, netlist, body, control)


def driver_deck(header, netlist, levels, impedance_p, impedance_n, full=True):
    """The driver alone with its pads, driven from the shaper's output impedance: its transfer; with
    full, also its noise and dc transfer."""
    body = f"""{PINS}
* blocks
{block_lines(DRIVER_BLOCKS)}{LOADS}
* shaper outputs at their operating levels
vcmd cmd 0 dc {(levels[0] + levels[1]) / 2:.7g}
vdiff dd 0 dc {levels[0] - levels[1]:.7g} ac 1
bsp sp 0 v = v(cmd) + 0.5 * v(dd)
bsn sn 0 v = v(cmd) - 0.5 * v(dd)
{source_impedance("sp", impedance_p, "sp", "shp_p")}{source_impedance("sn", impedance_n, "sn", "shp_n")}"""
    offset = levels[0] - levels[1]
    control = f"""op
ac {SWEEP}
{write_complex("driver_transfer.txt", DRIVER_NODES)}"""
    if full:
        control += f"""
noise v(outp, outn) vdiff {SWEEP}
setplot previous
wrdata driver_noise.txt onoise_spectrum
dc vdiff {offset - DRIVER_SPAN:.6g} {offset + DRIVER_SPAN:.6g} {DRIVER_STEP:g}
let input = v(shp_p) - v(shp_n)
let output = v(outp) - v(outn)
wrdata driver_sweep.txt input output"""
    return deck("olotail driver alone", header, netlist, body, control)


def threshold_deck(header, netlist, vdd, shaper_level):
    """The timing path alone, driven through the shaper's 1 kohm output resistors: the threshold
    voltage at the comparator inputs for every code, and the transfer from the shaper output to
    the comparator inputs at the nominal code."""
    lines = []
    for code in range(CODES):
        for bit in range(5):
            lines.append(f"alter vcode{bit} dc = {vdd if code >> bit & 1 else 0}")
        lines.append("op")
        lines.append(f"let threshold_{code} = v(ithr) - v(xdisc.cp)")
        lines.append(f"print threshold_{code}")
        if code == NOMINAL_CODE:
            lines.append(f"ac {SWEEP}")
            lines.append(write_complex("comparator_transfer.txt", COMPARATOR_NODES).rstrip())
    pins = "\n".join(f"vcode{bit} code{bit} 0 dc 0\nrthr{bit} code{bit} thr{bit} 1k" for bit in range(5))
    body = f"""* supplies
vdd vdd 0 {{vdd}}
ven enable 0 {{vdd}}
ren enable en 1k
{pins}

* timing path at the shaper's output level, through the shaper's 1 kohm output resistors
vshaper_p shaper_p 0 dc {shaper_level:.6g} ac 0.5
vshaper_n shaper_n 0 dc {shaper_level:.6g} ac 0.5 180
rshaper_p shaper_p shp_p 1k
rshaper_n shaper_n shp_n 1k
{block_lines(TIMING_BLOCKS)}xload_pre ib_pre ib_pre 0 0 sg13_lv_nmos w=4u l=2u ng=2
xload_shp ib_shp ib_shp 0 0 sg13_lv_nmos w=4u l=2u ng=2
xload_drv ib_drv ib_drv 0 0 sg13_lv_nmos w=4u l=2u ng=2
xload_sh3 ib_sh3 ib_sh3 0 0 sg13_lv_nmos w=4u l=2u ng=2
* no overload of the front end
rover over 0 1k
chit hit 0 50f
"""
    return deck("olotail threshold codes", header, netlist, body, "\n".join(lines))


# Readers

def simulate(folder, name, text, expected=()):
    """Run one deck; return its printed values, and fail on a missing figure."""
    output = run_deck(name, text, folder)
    values = {}
    for match in re.finditer(r"(?m)^(?:\w+\.)*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", output):
        values[match.group(1).lower()] = float(match.group(2))
    missing = [figure for figure in expected if figure not in values]
    if missing:
        raise BenchFailure(f"ngspice run {name} left out {', '.join(missing)}, see {folder / name}.log")
    return values


def columns(path, count):
    """The numeric columns of a wrdata file with its header line."""
    if not path.exists():
        raise BenchFailure(f"{path.name} was not written")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchFailure(f"{path.name} is garbled ({error})") from None
    if data.shape[1] != count or len(data) < 2 or not np.all(np.isfinite(data)):
        raise BenchFailure(f"{path.name} does not hold {count} finite columns")
    return data


def table(path, names):
    """Frequency and complex columns of a wrdata file written by write_complex."""
    data = columns(path, 1 + 2 * len(names))
    result = {"frequency": data[:, 0]}
    for index, name in enumerate(names):
        result[name] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
    return result


def spectrum(path):
    data = columns(path, 2)
    if np.any(data[:, 1] < 0) or np.any(np.diff(data[:, 0]) <= 0):
        raise BenchFailure(f"{path.name} is not one noise spectrum")
    return data[:, 0], data[:, 1] ** 2


def sweep(path):
    """Input and output columns of a dc sweep, the input rising."""
    data = columns(path, 3)
    if np.any(np.diff(data[:, 1]) <= 0):
        raise BenchFailure(f"{path.name}: the swept input does not rise")
    return data[:, 1], data[:, 2]


def sweep_pair(path):
    """The swept source and one output column of a dc sweep."""
    data = columns(path, 2)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchFailure(f"{path.name}: the swept source does not rise")
    return data[:, 0], data[:, 1]


# Fits

def section_transfer(frequency, gain, zeros, poles):
    """gain times (1 + s tau) for each zero over (1 + s tau) for each pole."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    value = np.full(s.shape, gain, dtype=complex)
    for tau in zeros:
        value = value * (1 + s * tau)
    for tau in poles:
        value = value / (1 + s * tau)
    return value


def log_fit(transfer, start, frequency, measured, band):
    """Least squares on the complex logarithm of a transfer, inside a band."""
    inside = (frequency >= band[0]) & (frequency <= band[1])

    def residual(vector):
        error = np.log(transfer(frequency[inside], vector) / measured[inside])
        return np.concatenate([error.real, error.imag])

    solution = optimize.least_squares(residual, start)
    if not solution.success:
        raise BenchFailure(f"fit failed: {solution.message}")
    return solution.x, float(np.sqrt(np.mean(solution.fun ** 2)))


def fit_section(frequency, measured, zeros, poles, starts, band=BLOCK_BAND):
    """Gain, zeros and poles of one section; each start is a list of zero then pole time constants."""
    def transfer(points, vector):
        taus = 10.0 ** np.asarray(vector[1:])
        return section_transfer(points, vector[0], taus[:zeros], taus[zeros:])

    inside = (frequency >= band[0]) & (frequency <= band[1])
    low = measured[inside][0]
    best = None
    for start in starts:
        vector, error = log_fit(transfer, [low.real, *np.log10(start)], frequency, measured, band)
        if best is None or error < best[1]:
            best = (vector, error)
    vector, error = best
    taus = 10.0 ** np.asarray(vector[1:])
    section = {"gain": float(vector[0]), "zeros": sorted(taus[:zeros].tolist()),
               "poles": sorted(taus[zeros:].tolist())}
    return section, error


def describe(section):
    parts = [f"gain {section['gain']:.4g}"]
    if section["zeros"]:
        parts.append("zeros " + ", ".join(f"{tau * 1e9:.2f}" for tau in section["zeros"]) + " ns")
    parts.append("poles " + ", ".join(f"{tau * 1e9:.2f}" for tau in section["poles"]) + " ns")
    return ", ".join(parts)


def open_loop_transfer(frequency, vector):
    """a0 (1 + s tau_z) / ((1 + s tau_a)(1 + s tau_p)(1 + s tau_h)), time constants as logarithms."""
    tau_a, tau_z, tau_p, tau_h = 10.0 ** np.asarray(vector[1:])
    return section_transfer(frequency, vector[0], [tau_z], [tau_a, tau_p, tau_h])


def fit_preamp(open_table):
    frequency, gain = open_table["frequency"], open_table["gain"]
    start = [abs(gain[0]), -7.0, -7.6, -7.9, -10.0]
    vector, error = log_fit(open_loop_transfer, start, frequency, gain, OPEN_LOOP_BAND)
    tau_a, tau_z, tau_p, tau_h = (float(tau) for tau in 10.0 ** np.asarray(vector[1:]))
    index = int(np.argmin(abs(frequency - IMPEDANCE_AT)))
    preamp = {"a0": float(vector[0]), "tau_a": tau_a, "tau_z": tau_z, "tau_p": tau_p, "tau_h": tau_h,
              "c_in": float(open_table["admittance"][index].imag / (2 * np.pi * frequency[index]))}
    progress(f"open loop: a0 {preamp['a0']:.0f}, tau_a {tau_a * 1e9:.1f} ns, booster zero {tau_z * 1e9:.2f} ns "
             f"and pole {tau_p * 1e9:.2f} ns, {tau_h * 1e12:.0f} ps, input {preamp['c_in'] * 1e12:.2f} pF, "
             f"rms log error {error:.4f}")
    return preamp


def fit_shaper(transfer):
    """Each shaper section from the ratio of the transfers at its two ends."""
    sections = []
    for name, start, end, zeros, poles, taus in SECTIONS:
        measured = transfer[end] / transfer[start]
        starts = [list(taus)] + [[tau * scale for tau in taus] for scale in (0.5, 2.0)]
        section, error = fit_section(transfer["frequency"], measured, zeros, poles, starts)
        section["name"] = name
        progress(f"{name}: {describe(section)}, rms log error {error:.4f}")
        sections.append(section)
    return sections


def fit_driver(transfer):
    measured = transfer["out"] / transfer["shp"]
    starts = [list(DRIVER_START)] + [[tau * scale for tau in DRIVER_START] for scale in (0.5, 2.0)]
    section, error = fit_section(transfer["frequency"], measured, 0, len(DRIVER_START), starts)
    section["name"] = "driver"
    progress(f"driver: {describe(section)}, rms log error {error:.4f}")
    return section


def comparator_transfer(frequency, vector):
    """Mid-band gain, two CR couplings and two poles, time constants as logarithms."""
    gain, *taus = vector[0], *10.0 ** np.asarray(vector[1:])
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return gain * (s * taus[0] / (1 + s * taus[0])) * (s * taus[1] / (1 + s * taus[1])) / (
        (1 + s * taus[2]) * (1 + s * taus[3]))


def fit_comparator(transfer, r_coupling):
    """Limiter and discriminator coupling, from the shaper output to the comparator inputs."""
    frequency = transfer["frequency"]
    measured = transfer["comparator"] / transfer["shp"]
    start = [float(np.max(abs(measured))), -7.0, -7.5, -9.0, -8.7]
    vector, error = log_fit(comparator_transfer, start, frequency, measured, COMPARATOR_BAND)
    taus = 10.0 ** np.asarray(vector[1:])
    comparator = {"g_limiter": float(vector[0]), "tau_coupling": sorted(taus[:2].tolist()),
                  "tau_poles": sorted(taus[2:].tolist())}
    progress(f"limiter to comparator: gain {comparator['g_limiter']:.3f}, couplings "
             + " and ".join(f"{tau * 1e9:.1f}" for tau in comparator["tau_coupling"]) + " ns, poles "
             + " and ".join(f"{tau * 1e9:.2f}" for tau in comparator["tau_poles"]) + f" ns, rms log error {error:.4f}")
    return {"r_coupling": r_coupling, **comparator, "v_offset": 0.0}


# Linear channel from the block decks

PREAMP_VALUES = ("r_f", "r_coupling", "c_f", "c_dummy", "pre_a_v", "pre_b_v",
                 "z_pre_a_re", "z_pre_a_im", "z_pre_b_re", "z_pre_b_im")
SHAPER_VALUES = ("shp_p_v", "shp_n_v", "z_shp_p_re", "z_shp_p_im", "z_shp_n_re", "z_shp_n_im")


def linear_blocks(folder, header, netlist, detector_pulses=None, pulse_train=None):
    """Run the block decks in the channel's order, each driven at the levels and from the impedance
    that the block before it gives, and fit every linear block. With detector_pulses, the PWL times
    and levels of a pulse train at the detector, and pulse_train, which takes the fitted
    preamplifier and returns the times and levels of the same train at its output, the decks also
    take every block's noise, the preamplifier's swing, the preamplifier and the shaper's stages on
    the train, and the driver's dc transfer."""
    full = pulse_train is not None
    if full != (detector_pulses is not None):
        raise BenchFailure("the pulse trains at the detector and at the preamplifier output go together")
    progress("preamp open loop" + (" and series noise" if full else ""))
    simulate(folder, "open_loop", open_loop_deck(header, netlist, full))
    preamp = fit_preamp(table(folder / "open.txt", ["gain", "admittance"]))

    progress("preamp alone with the shaper as its load: levels, output impedance, replicas"
             + (", noise without wire capacitance, dc swing, pulses" if full else ""))
    values = simulate(folder, "preamp", preamp_deck(header, netlist, detector_pulses), PREAMP_VALUES)
    preamp.update({"r_f": values["r_f"], "c_f": values["c_f"], "c_dummy": values["c_dummy"]})

    # Shaper alone, driven from the preamplifier's output impedance
    drive = ShaperDrive(values["pre_a_v"], values["pre_b_v"],
                        complex(values["z_pre_a_re"], values["z_pre_a_im"]),
                        complex(values["z_pre_b_re"], values["z_pre_b_im"]))
    if full:
        drive.times, drive.pulse = pulse_train(preamp)
    progress("shaper alone with the driver and limiter as its load: transfers"
             + (", noise, every stage on the preamp pulses" if full else ""))
    values.update(simulate(folder, "shaper", shaper_deck(header, netlist, drive), SHAPER_VALUES))
    shaper = fit_shaper(table(folder / "shaper_transfer.txt", [name for name, _ in SHAPER_NODES]))

    # Driver alone, driven from the shaper's output impedance
    progress("driver alone: transfer" + (", noise and dc transfer" if full else ""))
    simulate(folder, "driver", driver_deck(header, netlist, (values["shp_p_v"], values["shp_n_v"]),
                                           complex(values["z_shp_p_re"], values["z_shp_p_im"]),
                                           complex(values["z_shp_n_re"], values["z_shp_n_im"]), full))
    driver = fit_driver(table(folder / "driver_transfer.txt", [name for name, _ in DRIVER_NODES]))
    return values, {"detector": dict(DETECTOR), "preamp": preamp, "shaper": shaper, "driver": driver}
