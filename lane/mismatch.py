"""Threshold mismatch on the kit's FinFETs"""
import re

SIGMA_V = 0.025
DEVICE = re.compile(r"^(N\S+\s.*?\bnfin\s*=\s*)('[^']*'|\{[^}]*\}|[^\s]+)(.*)$", re.I)


class MismatchError(Exception):
    """A netlist that can't take the mismatch as asked."""


def fin_expression(value):
    """The fin count of a device line as an expression for the sigma."""
    text = value.strip("'{} ")
    if not text:
        raise MismatchError(f"empty fin count {value!r}")
    return f"({text})"


def with_mismatch(netlist, seed):
    """Netlist text with a threshold shift of 25 mV over root fin count drawn per device instance.

    Each device gets agauss(0, 1, 1) scaled by its own sigma, so every instance of a subcircuit draws
    anew, and `.options seed` makes the draw repeat. ngspice keeps the first seed option that it reads, so
    the text must come ahead of any header that sets its own seed.
    """
    if not isinstance(seed, int) or seed < 1:
        raise MismatchError(f"seed {seed!r} must be a positive integer")
    lines, count = [], 0
    for line in netlist.replace("\n+", " ").split("\n"):
        device = line[:1] in ("N", "n")
        if device and "delvtrand" in line.lower():
            raise MismatchError(f"device already carries delvtrand: {line.strip()}")
        match = DEVICE.match(line)
        if match:
            head, nfin, tail = match.groups()
            sigma = f"{SIGMA_V}/sqrt{fin_expression(nfin)}"
            line = f"{head}{nfin}{tail} delvtrand={{agauss(0,1,1)*{sigma}}}"
            count += 1
        elif device:
            raise MismatchError(f"device line without nfin: {line.strip()}")
        lines.append(line)
    if count == 0:
        raise MismatchError("the netlist holds no FinFET")
    return f".options seed={seed}\n" + "\n".join(lines), count
