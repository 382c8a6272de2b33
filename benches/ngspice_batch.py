# Batch ngspice runs for command testbenches

import re
import subprocess

ERRORS = re.compile(r"(?im)^\s*(error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*|.*no such command.*"
                    r"|.*unable to open.*|.*undefined parameter.*|.*no such vector.*|.*not available or has zero length.*)$")


# Channel fixture of the command testbenches: supplies, static pins with code 14, and output loads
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

LOADS = """* pad, bond wire and receiver on each output, next gate on hit
cload_p outp 0 3p
cload_n outn 0 3p
cload_hit hit 0 50f
"""


class BenchFailure(Exception):
    pass


def simulate(name, text, folder):
    """Run one deck in batch; return its printed output, then its messages, and fail on any error.

    The messages go to a file of their own, because ngspice writes them unbuffered and they
    would otherwise split a printed line.
    """
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    messages = folder / f"{name}.err"
    path.write_text(text)
    with open(log, "w") as stream, open(messages, "w") as errors:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=errors,
                              stdin=subprocess.DEVNULL)
    output = log.read_text(errors="replace") + messages.read_text(errors="replace")
    bad = ERRORS.search(output)
    if done.returncode != 0 or bad:
        reason = bad.group(0).strip() if bad else f"exit code {done.returncode}"
        raise BenchFailure(f"ngspice run {name} failed ({reason}), see {log} and {messages}")
    return output
