"""Running ngspice from the command benches, and reading the values that a run prints."""

import re
import subprocess

FAILURE = re.compile(r"^\s*(Error|error:)|Timestep too small|simulation\(s\) aborted|no such vector")


class BenchError(Exception):
    """A run that failed or printed no usable value."""


def ngspice(deck, name, folder):
    """Write the deck as NAME.sp in folder, run it in batch, keep NAME.log, and return the log text."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if FAILURE.search(line)]
    if done.returncode or bad:
        raise BenchError(f"run {name} failed: {(bad or ['exit code %d' % done.returncode])[0].strip()}")
    if "Transient op started" in log and "Transient op finished successfully" not in log:
        raise BenchError(f"run {name}: ngspice found no operating point")
    return log


def value(log, name):
    """The last value printed as 'name = number'."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", log)
    if not found:
        raise BenchError(f"no value {name} in the log")
    return float(found[-1])
