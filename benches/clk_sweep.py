#!/usr/bin/env python3
"""Clock path delay over the phase codes"""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import pi_code  # noqa: E402

PERIOD = 250e-12
SETTLE = 1.5e-9
WINDOW = 3 * PERIOD
EDGE = 10e-12
SIGNALS = ("ckin", "cka", "ckb", "ya", "yb", "iquad", "ipi", "ibuf")


class SweepError(Exception):
    """A waveform that gives no clock path figure."""


def code_sources(codes, vdd):
    """PWL code inputs for both interpolators, one window per code."""
    lines = []
    for group, offset in (("a", 0), ("b", pi_code.SLICES)):
        words = [pi_code.decode(code + offset) for code in codes]
        for name, pick in ([(f"s{group}{k}", lambda w, k=k: w[0][k]) for k in range(4)]
                           + [(f"w{group}{j}", lambda w, j=j: w[1][j]) for j in range(14)]):
            points = [(0.0, pick(words[0]))]
            for index in range(1, len(codes)):
                start = SETTLE + index * WINDOW
                points.append((start, pick(words[index - 1])))
                points.append((start + EDGE, pick(words[index])))
            pwl = " ".join(f"{time * 1e12:.1f}p {level * vdd:.4g}" for time, level in points)
            lines.append(f"v{name} {name} 0 pwl({pwl})")
    return "\n".join(lines)


def build_deck(source, corner, codes, vdd, waves):
    """Bench deck with the static codes replaced by a code schedule."""
    text = Path(source).read_text()
    text = text.replace("build/corners/tt.spice", f"build/corners/{corner}.spice")
    text = re.sub(r"^\.include build/", f".include {ROOT}/build/", text, flags=re.M)
    text = re.sub(r"^\* static codes.*?\n\n", "* code schedule\n" + code_sources(codes, vdd) + "\n\n",
                  text, flags=re.S | re.M)
    stop = SETTLE + len(codes) * WINDOW + PERIOD
    text = re.sub(r"^\.tran .*$", f".tran 1p {stop * 1e9:.3f}n 0 2p uic", text, flags=re.M)
    control = (".control\nrun\n"
               f"wrdata {waves} v(ckin) v(cka) v(ckb) v(ya) v(yb) i(vquad) i(vpi) i(vbuf)\n"
               ".endc\n")
    return re.sub(r"^\.control.*?^\.endc\n", control, text, flags=re.S | re.M)


def crossings(times, values, level, rising=True):
    """Times where a waveform crosses a level in one direction."""
    found = []
    for index in range(1, len(times)):
        low, high = values[index - 1], values[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            fraction = (level - low) / (high - low)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def first_after(edges, time, limit=None):
    for edge in edges:
        if edge > time and (limit is None or edge < limit):
            return edge
        if limit is not None and edge >= limit:
            break
    raise SweepError(f"no edge after {time * 1e12:.1f} ps" + (f" and before {limit * 1e12:.1f} ps" if limit else ""))


def last_before(edges, time):
    earlier = [edge for edge in edges if edge < time]
    if not earlier:
        raise SweepError(f"no edge before {time * 1e12:.1f} ps")
    return earlier[-1]


def unwrap(delays):
    """Remove whole periods so that adjacent codes differ by less than half a period."""
    if not len(delays):
        raise SweepError("no delays to unwrap")
    out = [delays[0]]
    for value in delays[1:]:
        step = (value - out[-1] + PERIOD / 2) % PERIOD - PERIOD / 2
        out.append(out[-1] + step)
    return out


def read_waves(waves):
    """Times and the eight signals of a wrdata file, which repeats the time before every column."""
    path = Path(waves)
    if not path.is_file():
        raise SweepError(f"no waveform file {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        raise SweepError(f"{path} is empty")
    width = 2 * len(SIGNALS)
    try:
        values = [[float(word) for word in row] for row in rows]
    except ValueError as error:
        raise SweepError(f"{path}: {error}") from None
    short = [index for index, row in enumerate(values) if len(row) != width]
    if short:
        raise SweepError(f"{path}: line {short[0] + 1} has {len(values[short[0]])} values, not {width}")
    times = [row[0] for row in values]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SweepError(f"{path}: time does not rise")
    signals = {name: [row[2 * index + 1] for row in values] for index, name in enumerate(SIGNALS)}
    return times, signals


def measure(waves, codes, vdd):
    times, signals = read_waves(waves)
    if times[-1] < SETTLE + len(codes) * WINDOW:
        raise SweepError(f"{waves} ends at {times[-1] * 1e9:.3f} ns, before the last code's window")
    edges = {name: crossings(times, signals[name], vdd / 2) for name in ["ckin", "cka", "ckb", "ya", "yb"]}
    falls = crossings(times, signals["cka"], vdd / 2, rising=False)
    result = {name: [] for name in ["cka", "ckb", "ya", "yb", "duty"]}
    for index in range(len(codes)):
        start = SETTLE + index * WINDOW if index else SETTLE
        # Take edges late in the window, so that the mixer has seen the new code for a while
        end = SETTLE + (index + 1) * WINDOW
        for name in ["cka", "ckb", "ya", "yb"]:
            edge = first_after(edges[name], start + 1.8 * PERIOD, end)
            result[name].append(edge - last_before(edges["ckin"], edge))
        rise = first_after(edges["cka"], start + 1.8 * PERIOD, end)
        result["duty"].append((first_after(falls, rise) - rise) / PERIOD)
    span = [i for i, t in enumerate(times) if SETTLE <= t < SETTLE + 2 * PERIOD]
    currents = {name: -sum(signals[name][i] for i in span) / len(span) for name in ["iquad", "ipi", "ibuf"]}
    return result, currents


def figures(delay_a, delay_b, duty):
    """Largest and smallest step over both groups, the ranges, and the duty cycle extremes, in ps and %."""
    if len(delay_a) < 2 or len(delay_b) < 2 or not len(duty):
        raise SweepError("fewer than two codes to judge")
    steps = [abs(b - a) for delays in (delay_a, delay_b) for a, b in zip(delays, delays[1:])]
    return {"step_ps": max(steps) * 1e12, "step_min_ps": min(steps) * 1e12,
            "range_ps": (delay_a[-1] - delay_a[0]) * 1e12, "range_b_ps": (delay_b[-1] - delay_b[0]) * 1e12,
            "delay_code0_ps": delay_a[0] * 1e12,
            "duty_min_pct": min(duty) * 100, "duty_max_pct": max(duty) * 100}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    parser.add_argument("--codes", type=int, default=32, help="codes 0..N-1 of group A")
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--deck", default=str(ROOT / "benches" / "tb_clk_path.sp"))
    args = parser.parse_args()
    if not 2 <= args.codes <= 32:
        sys.exit("clk_sweep: --codes must be 2..32")

    # Read the supply of the corner
    header = (ROOT / "build" / "corners" / f"{args.corner}.spice").read_text()
    vdd = float(re.search(r"\bvdd=([0-9.]+)", header).group(1))
    workdir = Path(args.workdir or tempfile.mkdtemp(prefix="clk_sweep_")).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    codes = list(range(args.codes))

    # Run every code in one transient
    deck = workdir / f"clk_sweep_{args.corner}.sp"
    waves = workdir / f"clk_sweep_{args.corner}.txt"
    log = workdir / f"clk_sweep_{args.corner}.log"
    deck.write_text(build_deck(args.deck, args.corner, codes, vdd, waves))
    print(f"clk_sweep: {args.corner}, {len(codes)} codes, deck {deck}", flush=True)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / "build" / "corners"))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, env=env,
                         capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    if run.returncode or re.search(r"Timestep too small|aborted|^Error", log.read_text(), re.M):
        sys.exit(f"clk_sweep: ngspice failed, see {log}")

    # Measure and report
    try:
        result, currents = measure(waves, codes, vdd)
    except SweepError as error:
        sys.exit(f"clk_sweep: {error}")
    delay_a = unwrap(result["cka"])
    delay_b = unwrap(result["ckb"])
    pin_a = unwrap(result["ya"])
    print(f"{'code':>4} {'ck A ps':>8} {'ck B ps':>8} {'pin A ps':>9} {'duty %':>7}")
    for index, code in enumerate(codes):
        print(f"{code:4d} {delay_a[index] * 1e12:8.2f} {delay_b[index] * 1e12:8.2f} "
              f"{pin_a[index] * 1e12:9.2f} {result['duty'][index] * 100:7.1f}")
    for name, value in figures(delay_a, delay_b, result["duty"]).items():
        print(f"{name} = {value:.2f}")
    for name, value in currents.items():
        print(f"{name}_ua = {value * 1e6:.1f}")


if __name__ == "__main__":
    main()
