#!/usr/bin/env python3
"""Coil driver table"""
import argparse
import json
import os
import re
import shlex
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from lane.measure import MeasureError, read_table  # noqa: E402
from lane.ngspice import run  # noqa: E402
from model import coil, levels  # noqa: E402

DECK = ROOT / "benches" / "tb_tx_drv.sp"
COLUMNS = ["icoil", "vrx", "isupply", "vsupply"]
RISE_AT, FALL_AT, STOP = 200e-12, 600e-12, 1000e-12
EDGE_WINDOW = 300e-12
BASE_FRACTION = 0.1
SETTLE = 1e-12
DATA_EDGE = 18e-12


@dataclass(frozen=True)
class Timing:
    """Data edges, stop time, largest time step and the window after each edge that holds its doublet."""

    rise_at: float = RISE_AT
    fall_at: float = FALL_AT
    stop: float = STOP
    step: float = 0.25e-12
    window: float = EDGE_WINDOW


FULL = Timing()

# The characterisation's run: each edge keeps 250 ps and the step is 0.5 ps. The damped unit's second lobe
# of word 63 is still -2.5 mV at the falling edge, so against the full run at tt the first lobe of word 63 reads
# 1.1 % high, its coil current 1.9 % low and its energy 2.3 % low; word 1 moves by less than 1 %
SHORT = Timing(rise_at=100e-12, fall_at=350e-12, stop=600e-12, step=0.5e-12, window=250e-12)


class BenchError(Exception):
    """A driver run or measurement that can't give a figure."""


def first_lobe(time, value, start, stop, sign=1):
    """Amplitude, base width and second-lobe ratio of the doublet that starts in [start, stop].

    The base is taken at BASE_FRACTION of the peak on both sides. sign -1 reads a falling edge's
    doublet, whose first lobe is negative. Amplitudes are returned positive.
    """
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 8:
        raise BenchError(f"fewer than 8 points between {start:.3g} and {stop:.3g} s")
    t, v = time[inside], sign * value[inside]
    peak_at = int(np.argmax(v))
    peak = float(v[peak_at])
    if peak <= 0:
        raise BenchError("no first lobe of the expected sign")
    if peak_at == 0 or peak_at == len(v) - 1:
        raise BenchError("first lobe peaks at the edge of its window")
    if -v[:peak_at].min() > 0.5 * peak:
        raise BenchError("a lobe of the other sign comes first, so the edge has the wrong sign")
    level = BASE_FRACTION * peak

    # Find the base crossings on both sides of the peak
    before = np.nonzero(v[:peak_at] <= level)[0]
    after = np.nonzero(v[peak_at:] <= level)[0]
    if before.size == 0 or after.size == 0:
        raise BenchError("first lobe does not return to its base inside the window")
    i = before[-1]
    j = peak_at + after[0]
    rise = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    fall = t[j - 1] + (level - v[j - 1]) * (t[j] - t[j - 1]) / (v[j] - v[j - 1])

    # Take the second lobe as the largest excursion of the other sign after the first
    second = float(max(0.0, -v[j:].min()))
    return {"amplitude": peak, "width": float(fall - rise), "peak_at": float(t[peak_at]),
            "second": second, "second_ratio": second / peak}


def current_pulse(time, current, start, stop, sign=1):
    """Peak of the coil current pulse in [start, stop] and its width at half the peak."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 8:
        raise BenchError(f"fewer than 8 points between {start:.3g} and {stop:.3g} s")
    t, i = time[inside], sign * current[inside]
    at = int(np.argmax(i))
    peak = float(i[at])
    if peak <= 0 or at == 0 or at == len(i) - 1:
        raise BenchError("no coil current pulse of the expected sign inside the window")
    half = peak / 2
    before = np.nonzero(i[:at] <= half)[0]
    after = np.nonzero(i[at:] <= half)[0]
    if before.size == 0 or after.size == 0:
        raise BenchError("coil current pulse does not fall to half inside the window")
    a, b = before[-1], at + after[0]
    rise = t[a] + (half - i[a]) * (t[a + 1] - t[a]) / (i[a + 1] - i[a])
    fall = t[b - 1] + (half - i[b - 1]) * (t[b] - t[b - 1]) / (i[b] - i[b - 1])
    return {"peak": peak, "width": float(fall - rise)}


def supply_energy(time, current, voltage, start, stop):
    """Energy drawn from the supply between start and stop (J)."""
    if time[0] > start or time[-1] < stop - SETTLE:
        raise BenchError(f"waveform covers {time[0]:.3g} to {time[-1]:.3g} s, not {start:.3g} to {stop:.3g} s")
    inside = (time >= start) & (time <= stop)
    return float(np.trapezoid(current[inside] * voltage[inside], time[inside]))


def measure(table, timing=FULL):
    """Figures of one run: both edges' lobes and currents, and the energy of one rise and one fall."""
    time = table["time"]
    if time[-1] < timing.stop - SETTLE:
        raise BenchError(f"run stopped at {time[-1]:.4g} s, before {timing.stop:.4g} s")
    rise_end, fall_end = timing.rise_at + timing.window, timing.fall_at + timing.window
    rise = first_lobe(time, table["vrx"], timing.rise_at, rise_end, 1)
    fall = first_lobe(time, table["vrx"], timing.fall_at, fall_end, -1)
    rise_current = current_pulse(time, table["icoil"], timing.rise_at, rise_end, 1)
    fall_current = current_pulse(time, table["icoil"], timing.fall_at, fall_end, -1)
    cycle = supply_energy(time, table["isupply"], table["vsupply"], timing.rise_at - 50e-12, timing.stop)
    return {
        # The budget takes the weaker edge, so the worst of the two is kept with both
        "first_mv": 1e3 * min(rise["amplitude"], fall["amplitude"]),
        "width_ps": 1e12 * min(rise["width"], fall["width"]),
        "second_ratio": max(rise["second_ratio"], fall["second_ratio"]),
        "rise_first_mv": 1e3 * rise["amplitude"], "fall_first_mv": 1e3 * fall["amplitude"],
        "rise_width_ps": 1e12 * rise["width"], "fall_width_ps": 1e12 * fall["width"],
        "current_ma": 1e3 * min(rise_current["peak"], fall_current["peak"]),
        "current_width_ps": 1e12 * min(rise_current["width"], fall_current["width"]),
        # One rise and one fall cover two transitions, and random data has one every other bit
        "energy_pj_per_bit": 1e12 * cycle / 4,
    }


def equivalent_driver(text, word):
    """tx_drv_equivalent: the predriver of tx_drv behind one enabled unit of weight word and one disabled unit
    carrying the rest of the 63, so that the coil sees every unit's load at a third of the devices."""
    body = re.search(r"(?ms)^\.subckt tx_drv (.*?)^\.ends", text)
    if not body:
        raise BenchError("tx_drv.sp holds no tx_drv")
    lines = [f".subckt tx_drv_equivalent d coil vdd vss"]
    units = 0
    for line in body.group(1).split("\n")[1:]:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0][:1] in "xX":
            units += 1
            continue
        lines.append(line)
    if units != 6:
        raise BenchError(f"tx_drv has {units} units, not 6")
    data = "data"
    lines.append(f"xunit_on {data} vdd coil vdd vss tx_drv_unit weight={word}")
    if word < 63:
        lines.append(f"xunit_off {data} vss coil vdd vss tx_drv_unit weight={63 - word}")
    return "\n".join(lines + [".ends tx_drv_equivalent", ""])


def deck(header, row, word, netlist=None, spice=None, timing=FULL, equivalent=False):
    """The testbench with its corner header, leaf cells, SPICE levels, coil row, drive word and timing replaced."""
    text = DECK.read_text()
    netlist = Path(netlist) if netlist else ROOT / "build" / "netlist" / "tx_drv_unit.spice"
    spice = Path(spice) if spice else ROOT / "build" / "spice"
    rise, fall = timing.rise_at * 1e12, timing.fall_at * 1e12
    edge = DATA_EDGE * 1e12
    source = f"vdata data_src 0 pwl(0 0 {rise:g}p 0 {rise + edge:g}p {{vdd}} {fall:g}p {{vdd}} {fall + edge:g}p 0)"
    swaps = [
        (r"(?m)^\.include build/corners/\S+$", f".include {header}"),
        (r"(?m)^\.include build/netlist/tx_drv_unit\.spice$", f".include {netlist}"),
        (r"(?m)^\.include build/spice/tx_drv\.sp$", f".include {spice / 'tx_drv.sp'}"),
        (r"(?m)^\.include build/coil/row_\S+$", f".include {row}"),
        (r"(?m)^\.param word=\d+$", f".param word={word}"),
        (r"(?m)^vdata data_src 0 pwl\(.*\)$", source),
        (r"(?m)^\.tran .*$", f".tran {timing.step * 1e12:g}p {timing.stop * 1e12:g}p 0 {timing.step * 1e12:g}p"),
    ]
    if equivalent:
        driver = equivalent_driver((spice / "tx_drv.sp").read_text(), word)
        swaps.append((r"(?m)^xdrv d drive0 drive1 drive2 drive3 drive4 drive5 coil vdd vss tx_drv$",
                      driver + "xdrv d coil vdd vss tx_drv_equivalent"))
    for pattern, line in swaps:
        text, count = re.subn(pattern, line.replace("\\", "\\\\"), text)
        if count != 1:
            raise BenchError(f"{DECK.name}: expected one line matching {pattern}, found {count}")
    return text


def coil_row(distance, folder):
    """Coil row netlist of D1, D2, D3 and CK at one distance, written afresh by the coil model."""
    path = Path(folder) / f"row_{distance:g}um.sp"
    path.unlink(missing_ok=True)
    command = [sys.executable, str(ROOT / "model" / "coil.py"), "netlist", "--distance-um", f"{distance:g}",
               "--coils", "D1,D2,D3,CK", "-o", str(path)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not path.is_file():
        raise BenchError(f"coil netlist at {distance:g} um failed: {done.stderr.strip()[-300:]}")
    return path


def one_point(header, folder, row, distance, word, netlist=None, spice=None, timing=FULL, equivalent=False):
    """Run and measure one drive word at one distance."""
    point = Path(folder) / f"word{word}_{distance:g}um{'_equivalent' if equivalent else ''}"
    (point / "tx_drv_wave.txt").unlink(missing_ok=True)
    run(deck(header, row, word, netlist, spice, timing, equivalent), point, "tb_tx_drv", part="driver")
    try:
        table = read_table(point / "tx_drv_wave.txt", COLUMNS)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    return measure(table, timing)


def normalised(first_mv, vdd, distance, coupling_scale, ratio):
    """First lobe over VDD x M / Ltx at the corner (the factor f)."""
    return first_mv * 1e-3 / (vdd * ratio[distance] * coupling_scale)


def header_values(header):
    """vdd and coupling_scale of a corner header."""
    text = Path(header).read_text()
    values = {}
    for name in ("vdd", "coupling_scale"):
        match = re.search(rf"\b{name}\s*=\s*([0-9.eE+-]+)", text)
        if not match:
            raise BenchError(f"{header}: no {name}")
        values[name] = float(match.group(1))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Coil driver pulse and received first lobe per level")
    parser.add_argument("--corner", required=True, help="corner name, for the header and the table")
    parser.add_argument("--header", help="corner header (default build/corners/CORNER.spice)")
    parser.add_argument("--distances", default="15,28,43,59", help="stack distances in um")
    parser.add_argument("--words", help="drive words to run instead of the 15 levels")
    parser.add_argument("--netlist", help="leaf cells holding tx_drv_unit (default build/netlist/tx_drv_unit.spice)")
    parser.add_argument("--short", action="store_true", help="the characterisation's shorter run and coarser step")
    parser.add_argument("--equivalent", action="store_true", help="one enabled and one disabled unit for the six")
    parser.add_argument("--run-dir", default=str(ROOT / "build" / "work" / "drive"))
    parser.add_argument("-o", "--output", help="JSON table to write")
    args = parser.parse_args(argv)

    header = Path(args.header or ROOT / "build" / "corners" / f"{args.corner}.spice").resolve()
    if not header.is_file():
        print(f"tx_drv_bench: error: no corner header {header}", file=sys.stderr)
        return 1
    try:
        distances = [float(x) for x in args.distances.split(",")]
        if args.words:
            points = [(None, int(x)) for x in args.words.split(",")]
        else:
            points = [(level, levels.drive_word(level)) for level in range(1, levels.LEVELS + 1)]
    except ValueError as error:
        print(f"tx_drv_bench: error: {error}", file=sys.stderr)
        return 1
    if any(not 1 <= word <= 63 for _, word in points):
        print("tx_drv_bench: error: drive words must be 1 to 63", file=sys.stderr)
        return 1
    folder = Path(args.run_dir).resolve() / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    try:
        corner = header_values(header)
        rows = {d: coil_row(d, folder) for d in distances}
    except BenchError as error:
        print(f"tx_drv_bench: error: {error}", file=sys.stderr)
        return 1
    os.environ.setdefault("SPICE_USERINIT_DIR", str(ROOT / "build" / "corners"))
    ltx = coil.self_inductance(coil.TX_COIL)
    ratio = {d: coil.mutual_inductance(coil.TX_COIL, coil.RX_COIL, d) / ltx for d in distances}

    # Run every point, one at a time
    timing = SHORT if args.short else FULL
    jobs = [(level, word, distance) for level, word in points for distance in distances]
    print(f"tx_drv_bench: {len(jobs)} runs at {args.corner} ({header})", flush=True)
    results = {}
    failed = []
    for _, word, distance in jobs:
        try:
            results[word, distance] = one_point(header, folder, rows[distance], distance, word, args.netlist,
                                                timing=timing, equivalent=args.equivalent)
        except Exception as error:  # every failure is reported and fails the bench
            failed.append(f"word {word} at {distance:g} um: {error}")
            continue
        r = results[word, distance]
        print(f"tx_drv_bench: {args.corner} word {word:2d} {distance:g} um: first lobe {r['first_mv']:.1f} mV, "
              f"{r['width_ps']:.1f} ps, second {r['second_ratio']:.2f}, coil {r['current_ma']:.1f} mA, "
              f"{r['energy_pj_per_bit']:.3f} pJ/bit", flush=True)
    if failed:
        for line in failed:
            print(f"tx_drv_bench: error: {line}", file=sys.stderr)
        return 1

    # Print the table and collect it by level
    entries = []
    print(f"\n{'level':>5} {'word':>4} {'coil mA':>8} {'pJ/bit':>7}  " +
          "  ".join(f"{d:g} um: mV / ps / 2nd / f" for d in distances))
    for level, word in points:
        base = results[word, distances[0]]
        lobes = {}
        for distance in distances:
            r = results[word, distance]
            lobes[f"{distance:g}"] = {
                "first_mv": round(r["first_mv"], 3), "width_ps": round(r["width_ps"], 2),
                "second_ratio": round(r["second_ratio"], 3),
                "f": round(normalised(r["first_mv"], corner["vdd"], distance, corner["coupling_scale"], ratio), 4),
                "rise_first_mv": round(r["rise_first_mv"], 3), "fall_first_mv": round(r["fall_first_mv"], 3)}
        energy = float(np.mean([results[word, d]["energy_pj_per_bit"] for d in distances]))
        row = {"level": level, "word": word, "current_ma": round(base["current_ma"], 2),
               "current_width_ps": round(base["current_width_ps"], 2),
               "energy_pj_per_bit": round(energy, 4), "lobes": lobes}
        entries.append(row)
        print(f"{level if level else '-':>5} {word:>4} {row['current_ma']:>8.1f} {energy:>7.3f}  " +
              "  ".join(f"{lobes[f'{d:g}']['first_mv']:7.1f} {lobes[f'{d:g}']['width_ps']:5.1f} "
                        f"{lobes[f'{d:g}']['second_ratio']:4.2f} {lobes[f'{d:g}']['f']:4.2f}" for d in distances))

    if args.output:
        command = " ".join(["python3 benches/tx_drv_bench.py"] + [shlex.quote(a) for a in (argv or sys.argv[1:])])
        table = {
            "generator": command,
            "corner": args.corner, "header": header.name, "vdd": corner["vdd"],
            "coupling_scale": corner["coupling_scale"],
            "base_fraction": BASE_FRACTION,
            "m_over_ltx": {f"{d:g}": round(ratio[d], 5) for d in distances},
            "notes": "first_mv and width_ps are the weaker of the rising and falling edges; width is the base "
                     f"width at {BASE_FRACTION:g} of the peak; energy is per bit at a transition every other bit",
            "levels": entries,
        }
        Path(args.output).parent.mkdir(parents=True, exist_ok=True)
        Path(args.output).write_text(json.dumps(table, indent=1) + "\n")
        print(f"tx_drv_bench: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
