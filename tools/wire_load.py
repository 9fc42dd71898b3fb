#!/usr/bin/env python3
"""Wire load on local nets"""
import re
import sys

SUPPLIES = {"0", "gnd", "vdd", "vss"}
WIRE = "{0.15f*wire_scale}"


def device_nets(line):
    """Nodes of one device or instance line, or nothing for other lines."""
    words = re.sub(r"\b\w+\s*=\s*('[^']*'|\{[^}]*\}|\S+)", "", line).split()
    if not words:
        return []
    kind = words[0][0].lower()
    if kind in "rcl":
        return words[1:3]
    if kind == "n":
        return words[1:5]
    if kind == "x":
        return words[1:-1]
    if kind in "vi":
        return words[1:3]
    return []


def load(text):
    """Add one capacitor of 0.15 fF times wire_scale to each net that a subcircuit owns."""
    lines = text.replace("\n+", " ").split("\n")
    out, ports, nets = [], None, []
    for line in lines:
        head = line.strip().lower()
        if head.startswith(".subckt"):
            words = [word for word in line.split()[2:] if "=" not in word]
            ports, nets = {word.lower() for word in words}, []
        elif head.startswith(".ends") and ports is not None:
            ground = "vss" if "vss" in ports else "0"
            for index, net in enumerate(nets):
                out.append(f"Cwire{index} {net} {ground} {WIRE}")
            ports = None
        elif ports is not None and head and head[0] not in "*.":
            for net in device_nets(line):
                low = net.lower()
                if low not in ports and low not in SUPPLIES and net not in nets:
                    nets.append(net)
        out.append(line)
    return "\n".join(out)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: wire_load.py IN OUT")
    text = open(sys.argv[1]).read()
    if ".subckt" not in text.lower():
        sys.exit(f"wire_load.py: {sys.argv[1]} holds no subcircuit")
    with open(sys.argv[2], "w") as handle:
        handle.write(f"* Written by tools/wire_load.py from {sys.argv[1]}\n" + load(text))
    print(f"wire_load: {sys.argv[2]}")


if __name__ == "__main__":
    main()
