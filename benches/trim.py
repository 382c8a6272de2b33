#!/usr/bin/env python3
# Threshold trim bench

import os
import re
import subprocess
import sys
from pathlib import Path

TARGET_FC = 5.0
DESIGN_CODE = 14
TRIM_TEMP = 27
CHECK_TEMPS = (-20, 85)
BITS = 5
TOP_CODE = 2**BITS - 1

# Bisection windows in fC, and the widest a retry may reach
BRACKET_WINDOW = (3.5, 6.5)
CHECK_WINDOW = (3.5, 6.5)
SPREAD_WINDOW = (1.0, 9.0)
WIDEST_WINDOW = (-2.0, 14.0)
STEPS = 9

# One pulse a transient, starting at PULSE_START, judged over the whole run
PULSE_START = 10e-9
RUN_TIME = 130e-9
TIME_STEP = 1e-9
SHAPER_TAU = 3.25e-9
SHAPER_CM = 0.75
SHAPER_MV_PER_FC = 1.0
SHAPER_SOURCE = "5k"

# Temperature must move this node's level by at least this much between the check temperatures
TEMPERATURE_PROBE = "lim_p"
TEMPERATURE_MOVE = 2e-3


class BenchFailure(Exception):
    pass


def progress(text):
    print(f"trim: {text}", file=sys.stderr, flush=True)


def stimulus():
    """Lines that drive the path's input with one pulse whose charge in fC is the value of source vq."""
    shape = (f"((time>{PULSE_START}) ? pwr((time-{PULSE_START})/{SHAPER_TAU},4)/24"
             f"*exp(-(time-{PULSE_START})/{SHAPER_TAU})/0.1954 : 0)")
    volts = f"{SHAPER_MV_PER_FC / 2}e-3*v(charge)*{shape}"
    return f"""* shaper pulse, {SHAPER_MV_PER_FC} mV/fC differential
vq charge 0 dc {TARGET_FC}
bshaper_p source_p 0 V = {SHAPER_CM} + {volts}
bshaper_n source_n 0 V = {SHAPER_CM} - {volts}
rshaper_p source_p lin_p {SHAPER_SOURCE}
rshaper_n source_n lin_n {SHAPER_SOURCE}
Xw1 lin_p 0 cparasitic c=20f
Xw2 lin_n 0 cparasitic c=20f
"""


def bias(netlist_text):
    """The three bias currents, from olotail_bias when the netlist has it."""
    if re.search(r"(?im)^\.subckt\s+olotail_bias\b", netlist_text):
        return """* bias generator, unused outputs into their consumers' masters
xbias vdd 0 en rdy ib_pre ib_shp ib_drv ib_lim ib_disc ib_dac olotail_bias
xload_pre ib_pre ib_pre 0 0 sg13_lv_nmos w=4u l=2u ng=2
xload_shp ib_shp ib_shp 0 0 sg13_lv_nmos w=4u l=2u ng=2
xload_drv ib_drv ib_drv 0 0 sg13_lv_nmos w=4u l=2u ng=2
crdy rdy 0 10f
"""
    # Stand-in for olotail_bias: a constant-gm cell on rppd in weak inversion, so the
    # currents keep the generator's temperature slope, sourced by pmos copies.
    return """* constant-gm stand-in with pmos current outputs
xcgm_p1 cgm_n cgm_g vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xcgm_p2 cgm_g cgm_g vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xcgm_n1 cgm_n cgm_n 0 0 sg13_lv_nmos w=4u l=1u
xcgm_n2 cgm_g cgm_n cgm_s 0 sg13_lv_nmos w=32u l=1u ng=8
xcgm_r cgm_s 0 0 rppd w=1u l=39u
xcgm_up cgm_up 0 vdd vdd sg13_lv_pmos w=0.3u l=10u
xcgm_sense cgm_up cgm_n 0 0 sg13_lv_nmos w=2u l=0.5u
xcgm_kick cgm_g cgm_up 0 0 sg13_lv_nmos w=0.5u l=1u
xcgm_lim ib_lim cgm_g vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xcgm_disc ib_disc cgm_g vdd vdd sg13_lv_pmos w=4u l=2u ng=2
xcgm_dac ib_dac cgm_g vdd vdd sg13_lv_pmos w=4u l=2u ng=2
"""


def path():
    """The discriminator path under test, from lin_p and lin_n to hit."""
    return """* discriminator path
xlimiter vdd 0 ib_lim lin_p lin_n lim_p lim_n olotail_limiter
xdisc vdd 0 ib_disc en lim_p lim_n ithr hit olotail_disc
xdac vdd 0 ib_dac thr4 thr3 thr2 thr1 thr0 ithr olotail_dac
Xw3 lim_p 0 cparasitic c=10f
Xw4 lim_n 0 cparasitic c=10f
chit hit 0 50f
"""


def deck(header, netlist, netlist_text, control):
    pins = "".join(f"vthr{bit} code{bit} 0 dc 0\nrthr{bit} code{bit} thr{bit} 1k\n" for bit in range(BITS))
    return f"""* olotail threshold trim
.include "{header}"
.include "{netlist}"

* supply
vdd vdd 0 {{vdd}}

{bias(netlist_text)}
{stimulus()}
* enable and code pins through 1 kohm
ven enable 0 {{vdd}}
ren enable en 1k
{pins}
{path()}
{control}
.end
"""


def set_code(expression, vdd):
    """Control lines that drive the code pins with the integer vector expression."""
    lines = [f"let code_now = {expression}"]
    for bit in range(BITS):
        lines.append(f"let level = floor(code_now/{2**bit}) - 2*floor(code_now/{2**(bit + 1)})")
        lines.append(f"alter vthr{bit} dc = level*{vdd}")
    return "\n".join(lines) + "\n"


def fires(charge, vdd, name):
    """Control lines: one pulse, leaving vector NAME at 1 when hit rose above vdd/2."""
    return f"""alter vq dc = {charge}
tran {TIME_STEP} {RUN_TIME}
meas tran hit_peak max v(hit)
let {name} = hit_peak gt {vdd / 2}
destroy all
"""


def bisection(name, window, vdd, probe=False):
    """Control lines that bisect the charge between the window's ends and print NAME_lo and NAME_hi."""
    lo, hi = window
    probe_lines = ""
    if probe:
        probe_lines = (f"let {name}_level = 0\ntran {TIME_STEP} {TIME_STEP * 2}\n"
                       f"let {name}_level = v({TEMPERATURE_PROBE})[0]\ndestroy all\nprint {name}_level\n")
    return f"""{probe_lines}let lo = {lo}
let hi = {hi}
let step = 0
while step lt {STEPS}
  let middle = (lo + hi)/2
{fires('middle', vdd, 'fired')}  if fired
    let hi = middle
  else
    let lo = middle
  end
  let step = step + 1
end
let {name}_lo = lo
let {name}_hi = hi
print {name}_lo
print {name}_hi
"""


def search(vdd):
    """Control lines: binary search of the code at the target charge, printing found_code."""
    return f"""let found_code = 0
let bit = {2**(BITS - 1)}
while bit ge 1
  let trial = found_code + bit
{set_code('trial', vdd)}{fires(TARGET_FC, vdd, 'fired')}  if fired
    let found_code = trial
  end
  let bit = floor(bit/2)
end
print found_code
"""


def control(body, temp):
    """Vectors made before the first run live in the constant plot and survive destroy all."""
    return f""".control
set num_threads=1
option temp={temp}
let fired = 0
{body}.endc"""


def simulate(name, text, folder, expected):
    """Run one deck in batch; return {figure: value}, and fail on any error or missing figure."""
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(text)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    output = log.read_text(errors="replace")
    bad = re.search(r"(?im)^\s*(error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*|.*no such command.*"
                    r"|.*unable to open.*|.*undefined parameter.*)$", output)
    if done.returncode != 0 or bad:
        reason = bad.group(0).strip() if bad else f"exit code {done.returncode}"
        raise BenchFailure(f"ngspice run {name} failed ({reason}), see {log}")
    values = {}
    for match in re.finditer(r"(?m)^(?:const\.)?(\w+)\s*=\s*([-+0-9.eE]+)\s*$", output):
        values[match.group(1).lower()] = float(match.group(2))
    missing = [figure for figure in expected if figure not in values]
    if missing:
        raise BenchFailure(f"ngspice run {name} left out {', '.join(missing)}, see {log}")
    temps = [float(t) for t in re.findall(r"Doing analysis at TEMP = ([-0-9.]+)", output)]
    return values, temps


def threshold(values, name, window):
    """The bisected threshold, or None when it sits against an end of the window."""
    lo, hi = values[f"{name}_lo"], values[f"{name}_hi"]
    if lo <= window[0] or hi >= window[1]:
        return None
    return (lo + hi) / 2


def wider(window):
    span = window[1] - window[0]
    return (max(WIDEST_WINDOW[0], window[0] - span), min(WIDEST_WINDOW[1], window[1] + span))


class Trim:
    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
            self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError) as missing:
            raise BenchFailure(f"environment incomplete: {missing}")
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.netlist_text = self.netlist.read_text()
        self.runs = 0

    def run(self, name, body, temp, expected):
        self.runs += 1
        text = deck(self.header, self.netlist, self.netlist_text, control(body, temp))
        return simulate(f"{self.runs:02d}_{name}", text, self.folder, expected)

    def measure(self, code, temp, window):
        """Threshold of one code at one temperature, widening the window until it is inside."""
        while True:
            body = set_code(str(code), self.vdd) + bisection("thr", window, self.vdd)
            values, _ = self.run(f"code{code}_{temp}C", body, temp, ["thr_lo", "thr_hi"])
            found = threshold(values, "thr", window)
            if found is not None:
                return found
            if window == WIDEST_WINDOW:
                raise BenchFailure(f"code {code} at {temp} C has its threshold outside {WIDEST_WINDOW} fC")
            window = wider(window)
            progress(f"code {code} at {temp} C outside the window, retrying over {window[0]:g} to {window[1]:g} fC")

    def search_and_bracket(self):
        """Binary search at the target charge, then the thresholds of both bracketing codes."""
        body = search(self.vdd)
        body += set_code("found_code", self.vdd) + bisection("lower", BRACKET_WINDOW, self.vdd)
        body += f"if found_code lt {TOP_CODE}\n" + set_code("found_code + 1", self.vdd)
        body += bisection("upper", BRACKET_WINDOW, self.vdd) + "end\n"
        values, _ = self.run("search", body, TRIM_TEMP, ["found_code", "lower_lo", "lower_hi"])
        code = int(round(values["found_code"]))
        progress(f"binary search at {TARGET_FC:g} fC gives code {code}")
        bracket = {code: threshold(values, "lower", BRACKET_WINDOW)}
        if code < TOP_CODE:
            if "upper_lo" not in values:
                raise BenchFailure("the upper bracketing code was not measured")
            bracket[code + 1] = threshold(values, "upper", BRACKET_WINDOW)
        for each in bracket:
            if bracket[each] is None:
                bracket[each] = self.measure(each, TRIM_TEMP, wider(BRACKET_WINDOW))
            progress(f"code {each} at {TRIM_TEMP} C: threshold {bracket[each]:.3f} fC")
        return bracket

    def check_temperatures(self, code):
        """Thresholds of the kept code at both temperature ends, in one run, with the temperature probe."""
        body = set_code(str(code), self.vdd)
        names = []
        for index, temp in enumerate(CHECK_TEMPS):
            name = f"check{index}"
            names.append(name)
            if index:
                body += f"option temp={temp}\n"
            body += bisection(name, CHECK_WINDOW, self.vdd, probe=True)
        expected = [f"{name}_{part}" for name in names for part in ("lo", "hi", "level")]
        values, temps = self.run(f"code{code}_ends", body, CHECK_TEMPS[0], expected)
        if sorted(set(temps)) != sorted(set(float(t) for t in CHECK_TEMPS)):
            raise BenchFailure(f"simulated at {sorted(set(temps))} C instead of {list(CHECK_TEMPS)} C")
        levels = [values[f"{name}_level"] for name in names]
        if abs(levels[-1] - levels[0]) < TEMPERATURE_MOVE:
            raise BenchFailure(f"{TEMPERATURE_PROBE} did not move with temperature ({levels}), so the header's .temp still holds")
        progress("temperature probe " + ", ".join(f"{v:.4f} V at {t} C" for v, t in zip(levels, CHECK_TEMPS)))
        results = {}
        for name, temp in zip(names, CHECK_TEMPS):
            found = threshold(values, name, CHECK_WINDOW)
            results[temp] = found if found is not None else self.measure(code, temp, wider(CHECK_WINDOW))
            progress(f"code {code} at {temp} C: threshold {results[temp]:.3f} fC")
        return results


def nearest(bracket):
    """The code whose threshold is nearest the target; a tie keeps the lower code."""
    return min(sorted(bracket), key=lambda code: abs(bracket[code] - TARGET_FC))


def main():
    trim = Trim()
    progress(f"seed {trim.seed or 'none'}, {trim.vdd:g} V, trimming at {TRIM_TEMP} C")

    # Search and keep the nearer bracketing code
    bracket = trim.search_and_bracket()
    kept = nearest(bracket)
    progress(f"kept code {kept}")

    # Measure the untrimmed threshold at the design code
    if DESIGN_CODE in bracket:
        untrimmed = bracket[DESIGN_CODE]
    else:
        untrimmed = trim.measure(DESIGN_CODE, TRIM_TEMP, SPREAD_WINDOW)
    progress(f"design code {DESIGN_CODE} at {TRIM_TEMP} C: threshold {untrimmed:.3f} fC")

    # Check the kept code at both temperature ends
    ends = trim.check_temperatures(kept)
    error = max(abs(value - TARGET_FC) for value in ends.values())
    progress(f"{trim.runs} ngspice runs")

    print(f"error_fc = {error:.4f}")
    print(f"untrimmed_fc = {untrimmed - TARGET_FC:.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchFailure as failure:
        print(f"trim: failed, {failure}", file=sys.stderr)
        sys.exit(1)
