#!/usr/bin/env python3
# Model parameter bench

import json
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import olotail_model  # noqa: E402
from ngspice_batch import BenchFailure, simulate as run_deck  # noqa: E402

DETECTOR = {"c_wire": 20e-12, "c_block": 470e-12, "r_bias": 1e6}
CHARGES_FC = (5, 20, 50, 100, 150, 200, 250, 300)
PULSE_SPACING = 400e-9
FIRST_PULSE = 300e-9
COMPARE_FC = (100, 300)
CODES = 32

# Fit bands: below the detector's high-pass corner the model is exact anyway, and above
# 300 MHz the shaped pulse carries no energy that moves its peak.
OPEN_LOOP_BAND = (1e3, 5e8)
BLOCK_BAND = (1e4, 3e8)
COMPARATOR_BAND = (1e5, 3e8)
INPUT_CAPACITANCE_AT = 10e6


def progress(text):
    print(f"model bench: {text}", file=sys.stderr, flush=True)


PINS = """* supplies and static pins
vdd vdd 0 {vdd}
vmid vmid 0 {vmid}
ven enable 0 {vdd}
ren enable en 1k
vtp tpin 0 0
rtp tpin tp 1k
rinj inj_en 0 1k
rthr4 thr4 0 1k
rthr3 thr3 vdd 1k
rthr2 thr2 vdd 1k
rthr1 thr1 vdd 1k
rthr0 thr0 0 1k
"""


def device(cell, name):
    """Width and length of one device line of a schematic, for a replica at this corner."""
    text = (ROOT / "circuits" / f"{cell}.spice").read_text()
    match = re.search(rf"(?im)^{name}\s.*?\b(rppd|cap_cmim)\s+w=(\S+)\s+l=(\S+)", text)
    if not match:
        raise BenchFailure(f"{name} not found in circuits/{cell}.spice")
    return match.group(1), match.group(2), match.group(3)


def replicas():
    """Replica instances of the feedback parts and the discriminator's coupling resistor."""
    lines = []
    for label, cell, name in (("rf", "olotail_dualpre", "XRfa"), ("cf", "olotail_dualpre", "XCfa"),
                              ("rc", "olotail_disc", "XR2")):
        kind, width, length = device(cell, name)
        if kind == "rppd":
            lines.append(f"v{label} {label}r 0 dc 0.1\nx{label} {label}r 0 0 rppd w={width} l={length}")
        else:
            lines.append(f"v{label} {label}r 0 dc 0 ac 0\nx{label} {label}r 0 cap_cmim w={width} l={length}")
    return "\n".join(lines)


def front_end(feedback_a, extra=""):
    """The channel's blocks, as in circuits/olotail_channel.spice, with side A's feedback end brought out."""
    return f"""{PINS}
* blocks
xbias vdd 0 en rdy ib_pre ib_shp ib_drv ib_lim ib_disc ib_dac olotail_bias
xhold vdd 0 en rdy in_a in_b pre_a pre_b olotail_hold
xinject vdd 0 inj_en tp in_a olotail_inject
xpre vdd 0 ib_pre en in_a in_b {feedback_a} in_b pre_a pre_b olotail_dualpre
xdummy in_b 0 olotail_cdummy
xshaper vdd 0 ib_shp en pre_a pre_b shp_p shp_n olotail_shaper
xdriver vdd 0 ib_drv en shp_p shp_n outp outn vmid olotail_driver
xlimiter vdd 0 ib_lim shp_p shp_n lim_p lim_n olotail_limiter
xdisc vdd 0 ib_disc en lim_p lim_n ithr hit olotail_disc
xdac vdd 0 ib_dac thr4 thr3 thr2 thr1 thr0 ithr olotail_dac
Xw1 shp_p 0 cparasitic c=20f
Xw2 shp_n 0 cparasitic c=20f
Xw3 lim_p 0 cparasitic c=10f
Xw4 lim_n 0 cparasitic c=10f
Xw5 in_a 0 cparasitic c=30f
cload_p outp 0 3p
cload_n outn 0 3p
cload_hit hit 0 50f
{extra}"""


def detector(node):
    return f"""* detector
cwire wire 0 20p
cblock wire {node} 470p
rbias wire 0 1meg
"""


def write_complex(name, file, expressions):
    """Control lines that write the real and imaginary parts of each expression."""
    lines, columns = [], []
    for label, expression in expressions:
        lines.append(f"let {label} = {expression}")
        lines.append(f"let {label}_re = real({label})\nlet {label}_im = imag({label})")
        columns += [f"{label}_re", f"{label}_im"]
    return "\n".join(lines) + f"\nwrdata {file} {' '.join(columns)}\n"


def blocks_deck(header, netlist):
    """Closed-loop transfers at each block's ports, noise, and the replicas, in one operating point."""
    control = f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
op
let r_f = 0.1 / abs(i(vrf))
let r_coupling = 0.1 / abs(i(vrc))
print r_f r_coupling

* transfers from the detector current
ac dec 20 1k 3g
{write_complex("transfer", "transfer.txt", [("pre", "v(pre_a) - v(pre_b)"), ("shp", "v(shp_p) - v(shp_n)"),
                                          ("out", "v(outp) - v(outn)"), ("comparator", "v(xdisc.cp) - v(ithr)")])}
* replica capacitor
alter idet ac = 0
alter vcf ac = 1
ac lin 1 1meg 1meg
let c_f = abs(imag(i(vcf))) / (2 * pi * 1meg)
print c_f
alter vcf ac = 0
alter idet ac = 1

* noise at the preamp output, referred to the detector current
noise v(pre_a, pre_b) idet dec 20 1k 3g
setplot previous
wrdata noise_pre.txt inoise_spectrum

* noise at the driver output
noise v(outp, outn) idet dec 20 1k 3g
setplot previous
wrdata noise_out.txt onoise_spectrum
.endc"""
    return f"""* olotail model blocks
.include "{header}"
.include "{netlist}"
.option num_threads=1

{detector("in_a")}idet wire 0 dc 0 ac 1

{front_end("in_a")}
* replicas
{replicas()}

{control}
.end
"""


def open_loop_deck(header, netlist):
    """Side A with its loop held only for DC, the feedback end on AC ground, driven at its input."""
    extra = """* dc loop through 1 GH, feedback end grounded for ac, input driven
lfb fb_a in_a 1g
cfb fb_a 0 1
vdrive drive 0 dc 0 ac 1
cdrive drive in_a 1
"""
    return f"""* olotail preamp open loop
.include "{header}"
.include "{netlist}"
.option num_threads=1

{front_end("fb_a", extra)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
ac dec 20 1k 3g
{write_complex("open", "open.txt", [("gain", "-(v(pre_a) - v(pre_b))"), ("admittance", "-i(vdrive)")])}.endc
.end
"""


def threshold_deck(header, netlist, vdd):
    """Threshold voltage at the comparator inputs for every code, with the timing path alone."""
    lines = []
    for code in range(CODES):
        for bit in range(5):
            lines.append(f"alter vcode{bit} dc = {vdd if code >> bit & 1 else 0}")
        lines.append("op")
        lines.append(f"let threshold_{code} = v(ithr) - v(xdisc.cp)")
        lines.append(f"print threshold_{code}")
    codes = "\n".join(lines)
    pins = "\n".join(f"vcode{bit} code{bit} 0 dc 0\nrthr{bit} code{bit} thr{bit} 1k" for bit in range(5))
    return f"""* olotail threshold codes
.include "{header}"
.include "{netlist}"
.option num_threads=1

* supplies
vdd vdd 0 {{vdd}}
ven enable 0 {{vdd}}
ren enable en 1k
{pins}

* timing path at the shaper's output level, through the shaper's 1 kohm output resistors
vshaper shaper 0 dc 0.75
rshaper_p shaper shp_p 1k
rshaper_n shaper shp_n 1k
xbias vdd 0 en rdy ib_pre ib_shp ib_drv ib_lim ib_disc ib_dac olotail_bias
xlimiter vdd 0 ib_lim shp_p shp_n lim_p lim_n olotail_limiter
xdisc vdd 0 ib_disc en lim_p lim_n ithr hit olotail_disc
xdac vdd 0 ib_dac thr4 thr3 thr2 thr1 thr0 ithr olotail_dac
xload_pre ib_pre ib_pre 0 0 sg13_lv_nmos w=4u l=2u ng=2
xload_shp ib_shp ib_shp 0 0 sg13_lv_nmos w=4u l=2u ng=2
xload_drv ib_drv ib_drv 0 0 sg13_lv_nmos w=4u l=2u ng=2
Xw3 lim_p 0 cparasitic c=10f
Xw4 lim_n 0 cparasitic c=10f
chit hit 0 50f

.control
set num_threads=1
{codes}
.endc
.end
"""


def sweep_deck(header, netlist):
    """The whole channel with charges of 5 to 300 fC in 1 ns, 400 ns apart."""
    points = ["0 0"]
    measures = []
    for index, charge in enumerate(CHARGES_FC):
        start = FIRST_PULSE + index * PULSE_SPACING
        amps = charge * 1e-15 / 1e-9
        points += [f"{start * 1e9:g}n 0", f"{start * 1e9 + 0.1:g}n {amps:g}", f"{start * 1e9 + 1:g}n {amps:g}",
                   f"{start * 1e9 + 1.1:g}n 0"]
        measures.append(f"meas tran base_{charge} avg out from={(start - 30e-9) * 1e9:g}n to={(start - 1e-9) * 1e9:g}n")
        measures.append(f"meas tran top_{charge} max out from={start * 1e9:g}n to={(start + 100e-9) * 1e9:g}n")
        measures.append(f"let peak_{charge} = top_{charge} - base_{charge}")
    stop = FIRST_PULSE + len(CHARGES_FC) * PULSE_SPACING
    wave = " ".join(points)
    prints = " ".join(f"peak_{charge}" for charge in CHARGES_FC)
    return f"""* olotail model charge sweep
.include "{header}"
.include "{netlist}"
.include "{ROOT}/circuits/olotail_channel.spice"
.option num_threads=1 method=gear

{detector("in")}idet wire 0 pwl({wave})

{PINS}
xchannel in tp inj_en thr4 thr3 thr2 thr1 thr0 en outp outn vmid hit vdd 0 olotail_channel
cload_p outp 0 3p
cload_n outn 0 3p
cload_hit hit 0 50f

.control
set num_threads=1
save v(outp) v(outn)
tran 0.2n {stop * 1e9:g}n 0 0.2n
let out = v(outp) - v(outn)
{chr(10).join(measures)}
print {prints}
.endc
.end
"""


def simulate(folder, name, text, expected=()):
    """Run one deck; return its printed values, and fail on a missing figure."""
    output = run_deck(name, text, folder)
    values = {}
    for match in re.finditer(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", output):
        values[match.group(1).lower()] = float(match.group(2))
    missing = [figure for figure in expected if figure not in values]
    if missing:
        raise BenchFailure(f"ngspice run {name} left out {', '.join(missing)}, see {folder / name}.log")
    return values


def table(path, columns):
    """Frequency and complex columns of a wrdata file written by write_complex."""
    if not path.exists():
        raise BenchFailure(f"{path.name} was not written")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 1 + 2 * len(columns) or not np.all(np.isfinite(data)):
        raise BenchFailure(f"{path.name} does not hold {len(columns)} complex columns")
    result = {"frequency": data[:, 0]}
    for index, column in enumerate(columns):
        result[column] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
    return result


def spectrum(path):
    if not path.exists():
        raise BenchFailure(f"{path.name} was not written")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)) or np.any(data[:, 1] < 0):
        raise BenchFailure(f"{path.name} is not one noise spectrum")
    return data[:, 0], data[:, 1]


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


# Fit vectors hold a gain, then the logarithms of the time constants
def open_loop_parameters(vector):
    a0, tau_a, tau_z, tau_p, tau_h = vector[0], *10.0 ** np.asarray(vector[1:])
    return {"a0": a0, "tau_a": tau_a, "tau_z": tau_z, "tau_p": tau_p, "tau_h": tau_h}


def shaper_parameters(vector):
    gain, *taus = vector[0], *10.0 ** np.asarray(vector[1:])
    return {"gain": gain, "tau_z1": taus[0], "tau_p1": taus[1], "tau_z2": taus[2], "tau_p2": taus[3],
            "tau_poles": sorted(taus[4:])}


def driver_parameters(vector):
    return {"gain": vector[0], "tau_poles": sorted(10.0 ** np.asarray(vector[1:]))}


def comparator_parameters(vector):
    gain, *taus = vector[0], *10.0 ** np.asarray(vector[1:])
    return {"g_limiter": gain, "tau_coupling": sorted(taus[:2]), "tau_poles": sorted(taus[2:])}


# Transfers of a fit vector, through the model's own block chains
def open_loop_gain(frequency, vector):
    return olotail_model.open_loop_chain(open_loop_parameters(vector)).at(frequency)


def shaper_transfer(frequency, vector):
    return olotail_model.shaper_chain(shaper_parameters(vector)).at(frequency)


def driver_transfer(frequency, vector):
    return olotail_model.driver_chain(driver_parameters(vector)).at(frequency)


def comparator_transfer(frequency, vector):
    return olotail_model.comparator_chain(comparator_parameters(vector)).at(frequency)


def fit_preamp(open_table):
    frequency, gain = open_table["frequency"], open_table["gain"]
    start = [abs(gain[0]), -7.0, -7.6, -7.9, -10.0]
    vector, error = log_fit(open_loop_gain, start, frequency, gain, OPEN_LOOP_BAND)
    index = int(np.argmin(abs(frequency - INPUT_CAPACITANCE_AT)))
    preamp = open_loop_parameters(vector)
    preamp["c_in"] = open_table["admittance"][index].imag / (2 * np.pi * frequency[index])
    progress(f"open loop: a0 {preamp['a0']:.0f}, tau_a {preamp['tau_a'] * 1e9:.1f} ns, booster zero "
             f"{preamp['tau_z'] * 1e9:.2f} ns and pole {preamp['tau_p'] * 1e9:.2f} ns, {preamp['tau_h'] * 1e12:.0f} ps, "
             f"input {preamp['c_in'] * 1e12:.2f} pF, rms log error {error:.4f}")
    return preamp


def fit_shaper(transfer):
    frequency = transfer["frequency"]
    measured = transfer["shp"] / transfer["pre"]
    best = None
    for tau_z2, tau_p2 in ((40e-9, 3e-9), (72e-9, 3e-9), (40e-9, 8e-9), (72e-9, 8e-9)):
        start = [abs(measured[20])] + list(np.log10([100e-9, 20e-9, tau_z2, tau_p2, 1e-9, 1.5e-9, 2e-9, 3e-9]))
        vector, error = log_fit(shaper_transfer, start, frequency, measured, BLOCK_BAND)
        if best is None or error < best[1]:
            best = (vector, error)
    shaper = shaper_parameters(best[0])
    progress(f"shaper: gain {shaper['gain']:.4f}, doublets {shaper['tau_z1'] * 1e9:.1f}/{shaper['tau_p1'] * 1e9:.1f} ns "
             f"and {shaper['tau_z2'] * 1e9:.1f}/{shaper['tau_p2'] * 1e9:.2f} ns, poles "
             + ", ".join(f"{tau * 1e9:.2f}" for tau in shaper["tau_poles"]) + f" ns, rms log error {best[1]:.4f}")
    return shaper


def fit_driver(transfer):
    frequency = transfer["frequency"]
    measured = transfer["out"] / transfer["shp"]
    vector, error = log_fit(driver_transfer, [abs(measured[20]), -9.0, -8.8], frequency, measured, BLOCK_BAND)
    driver = driver_parameters(vector)
    progress(f"driver: gain {driver['gain']:.3f}, poles "
             + " and ".join(f"{tau * 1e9:.2f}" for tau in driver["tau_poles"]) + f" ns, rms log error {error:.4f}")
    return driver


def fit_comparator(transfer, r_coupling):
    """Limiter and discriminator coupling, from the shaper output to the comparator inputs."""
    frequency = transfer["frequency"]
    measured = transfer["comparator"] / transfer["shp"]
    start = [float(np.max(abs(measured))), -7.0, -7.5, -9.0, -8.7]
    vector, error = log_fit(comparator_transfer, start, frequency, measured, COMPARATOR_BAND)
    comparator = comparator_parameters(vector)
    progress(f"limiter to comparator: gain {comparator['g_limiter']:.3f}, couplings "
             + " and ".join(f"{tau * 1e9:.1f}" for tau in comparator["tau_coupling"]) + " ns, poles "
             + " and ".join(f"{tau * 1e9:.2f}" for tau in comparator["tau_poles"]) + f" ns, rms log error {error:.4f}")
    return {"r_coupling": r_coupling, **comparator, "v_offset": 0.0}


def noise(folder, transfer):
    """Input current noise of the preamp, and what the later blocks add at the output."""
    frequency, input_density = spectrum(folder / "noise_pre.txt")
    frequency_out, output_density = spectrum(folder / "noise_out.txt")
    if len(frequency) != len(frequency_out) or np.any(abs(frequency / frequency_out - 1) > 1e-6):
        raise BenchFailure("the two noise runs have different frequency grids")
    log_f = np.log(transfer["frequency"])
    gain = np.exp(np.interp(np.log(frequency), log_f, np.log(abs(transfer["out"]))))
    # The difference dips below zero where the preamp's noise is all there is, so it is held
    # at a millionth of the output density there.
    added = output_density ** 2 - (input_density * gain) ** 2
    return {"frequency_hz": frequency.tolist(), "input_a2_hz": (input_density ** 2).tolist(),
            "output_v2_hz": np.maximum(added, 1e-6 * output_density ** 2).tolist()}


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as missing:
        raise BenchFailure(f"environment incomplete: {missing}")
    folder.mkdir(parents=True, exist_ok=True)
    progress(f"corner {corner}")

    # Simulate the blocks
    progress("closed-loop transfers, noise and replicas")
    values = simulate(folder, "blocks", blocks_deck(header, netlist), ["r_f", "r_coupling", "c_f"])
    progress("preamp open loop")
    simulate(folder, "open_loop", open_loop_deck(header, netlist))
    progress("threshold of every code")
    codes = simulate(folder, "threshold", threshold_deck(header, netlist, vdd),
                     [f"threshold_{code}" for code in range(CODES)])
    progress(f"charge sweep of {', '.join(str(charge) for charge in CHARGES_FC)} fC")
    peaks = simulate(folder, "sweep", sweep_deck(header, netlist), [f"peak_{charge}" for charge in CHARGES_FC])

    # Fit the blocks
    transfer = table(folder / "transfer.txt", ["pre", "shp", "out", "comparator"])
    open_table = table(folder / "open.txt", ["gain", "admittance"])
    preamp = fit_preamp(open_table)
    preamp.update({"r_f": values["r_f"], "c_f": values["c_f"]})
    thresholds = np.array([codes[f"threshold_{code}"] for code in range(CODES)])
    comparator = fit_comparator(transfer, values["r_coupling"])
    comparator["dac_a"] = (thresholds / values["r_coupling"]).tolist()
    parameters = {
        "corner": corner,
        "detector": DETECTOR,
        "preamp": preamp,
        "shaper": fit_shaper(transfer),
        "driver": fit_driver(transfer),
        "static": {"charge_fc": list(CHARGES_FC), "peak_v": [peaks[f"peak_{charge}"] for charge in CHARGES_FC]},
        "noise": noise(folder, transfer),
        "threshold": comparator,
    }
    path = folder / "params.json"
    path.write_text(json.dumps(parameters, indent=1) + "\n")
    progress(f"parameters written to {path}")

    # Compare the model with the transistors
    channel = olotail_model.load(path)
    for charge in COMPARE_FC:
        model_peak = channel.peak_v(charge)
        transistor_peak = peaks[f"peak_{charge}"]
        suffix = "" if charge == 100 else f"_{charge}"
        print(f"model_peak{suffix}_mv = {model_peak * 1e3:.3f}")
        print(f"transistor_peak{suffix}_mv = {transistor_peak * 1e3:.3f}")
        print(f"peak_err{suffix}_pct = {100 * abs(model_peak / transistor_peak - 1):.3f}")
    print(f"gain_mv_fc = {channel.gain_mv_fc():.4f}")
    print(f"tpeak_ns = {channel.peak_time_s() * 1e9:.3f}")
    print(f"residue_pct = {channel.residue_pct():.3f}")
    print(f"enc_e = {channel.enc_e():.1f}")
    print(f"lsb_fc = {channel.lsb_fc():.4f}")
    print(f"threshold_code14_fc = {channel.thresholds_fc()[14]:.3f}")
    print(f"inl_pct = {channel.inl_pct():.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchFailure, ValueError, KeyError) as failure:
        print(f"model bench: failed, {failure}", file=sys.stderr)
        sys.exit(1)
