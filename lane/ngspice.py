"""Batch ngspice runs"""
import resource
import re
import subprocess
from collections import defaultdict
from pathlib import Path

FAILURE = re.compile(r"(?im)^\s*(error\b(?!\s*=)|fatal\b)|timestep too small|simulation\(s\) aborted|"
                     r"no such command|unable to open|undefined parameter|too (few|many) parameters for subcircuit|"
                     r"can't find model|unknown subckt|could not find")

# CPU seconds of every ngspice run in this process, by part of the bench
cpu_seconds = defaultdict(float)


class SimulationError(Exception):
    """An ngspice run that did not finish cleanly."""


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(deck, folder, name, part="other"):
    """Write the deck into folder, run it in batch mode there, and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)

    # Charge the run's CPU time to its part, failed runs too
    before = children_seconds()
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    cpu_seconds[part] += children_seconds() - before

    text = done.stdout + done.stderr
    log.write_text(text)
    bad = [match.group(0).strip() for match in FAILURE.finditer(text)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{path}: exit {done.returncode}, {bad[:3]}; see {log}")
    return text
