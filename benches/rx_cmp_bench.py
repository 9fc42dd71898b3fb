#!/usr/bin/env python3
"""Comparator bench at one corner"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "tb_rx_cmp.sp"
FAILURE = re.compile(r"(?im)^\s*error\b|timestep too small|aborted")


def without_blanking(netlist):
    """Copy of the comparator with both blanking sources off, leaving the latch hysteresis."""
    text = netlist.read_text()
    pattern = re.compile(r"^(NM(?:hys|blank)_src \S+) pbias ", re.M)
    if len(pattern.findall(text)) != 2:
        raise SystemExit(f"{netlist}: blanking sources not found")
    return pattern.sub(r"\1 vdd ", text)


def run(name, deck, workdir):
    """Run one deck in workdir and return its figures."""
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / "build" / "corners"))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True, env=env)
    log = done.stdout + done.stderr
    (workdir / f"{name}.log").write_text(log)
    if done.returncode or FAILURE.search(log):
        raise SystemExit(f"{name}: simulation failed, see {workdir / name}.log")
    return log


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    parser.add_argument("--workdir", default="/tmp/run_cmp/bench")
    parser.add_argument("--skip-trim", action="store_true", help="leave out the four trim ramps")
    args = parser.parse_args()
    workdir = Path(args.workdir) / args.corner
    workdir.mkdir(parents=True, exist_ok=True)

    # Point the deck at this corner with absolute includes
    deck = DECK.read_text().replace("build/corners/tt.spice", f"build/corners/{args.corner}.spice")
    deck = deck.replace(".include build/", f".include {ROOT}/build/")
    if args.skip_trim:
        deck = deck.replace("set run_trim = 1", "set run_trim = 0")

    # Run the full deck
    print(f"rx_cmp bench: {args.corner}, full deck", flush=True)
    log = run("tb_rx_cmp", deck, workdir)
    for line in log.splitlines():
        if re.match(r"^(code|overdrive|doublet \d)", line) or re.match(r"^\w+ = \S+$", line.strip()):
            print(line.strip())

    # Repeat the doublets with the blanking off
    print(f"rx_cmp bench: {args.corner}, doublets without blanking", flush=True)
    variant = workdir / "rx_cmp_no_blanking.spice"
    variant.write_text(without_blanking(ROOT / "build" / "netlist" / "rx_cmp.spice"))
    deck = deck.replace(f"{ROOT}/build/netlist/rx_cmp.spice", str(variant))
    deck = deck.replace("set run_trim = 1", "set run_trim = 0").replace("set run_delay = 1", "set run_delay = 0")
    log = run("tb_rx_cmp_no_blanking", deck, workdir)
    figures = dict(re.findall(r"^(doublet_flipback|doublet_missed) = (\S+)", log, re.M))
    if len(figures) != 2:
        sys.exit("doublet figures missing without blanking")
    print(f"doublet_flipback_no_blanking = {figures['doublet_flipback']}")
    print(f"doublet_missed_no_blanking = {figures['doublet_missed']}")


if __name__ == "__main__":
    main()
