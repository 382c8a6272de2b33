# Batch ngspice runs for command testbenches

import re
import subprocess

ERRORS = re.compile(r"(?im)^\s*(error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*|.*no such command.*"
                    r"|.*unable to open.*|.*undefined parameter.*|.*no such vector.*|.*not available or has zero length.*)$")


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
