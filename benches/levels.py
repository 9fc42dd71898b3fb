#!/usr/bin/env python3
"""Level deck"""
import argparse
import json
import os
import re
import resource
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import tx_drv_bench  # noqa: E402
from lane.measure import MeasureError, crossings, read_table  # noqa: E402
from lane.ngspice import SimulationError, run  # noqa: E402
from model import levels  # noqa: E402

DECK = ROOT / "benches" / "tb_levels.sp"
CELLS = ("tx_drv_unit", "rx_bias", "rx_cmp", "clk_window")
WAVE = "levels_wave.txt"
COLUMNS = ["v(out_d)", "v(clock)", "v(track_d)", "v(track_clock)", "vrx", "vck"]
DISTANCE_UM = 43
UI = 125e-12
HALF = UI / 2

# Receive window of the lane's own group against the first lobe's peak. The decision comes within 9 ps
# of the peak and track falls 19.9 ps after it, so the own half ends at the peak plus 29 ps, and the other
# group listens from then on for half a UI.
TRACK_FALL_AFTER_PEAK = 29e-12
NEXT_RISE_AFTER_PEAK = TRACK_FALL_AFTER_PEAK + HALF

# The window moves with the sampling phase, and the residues are taken over the codes within two of the
# centre (4.46 ps a code), so each listening half is widened by this much on the side nearer the lobe
CODE_SHIFT = 2 * 4.46e-12

# A comparator output crossing belongs to a lobe if it lies within these bounds of the lobe's peak. The
# upper bound lets a slow decision at low overdrive count, and ends before the next listening half.
CROSS_BEFORE_PEAK = 25e-12
CROSS_AFTER_PEAK = 85e-12

# Stimulus: each power-up state gets a trim preset, a stretch of clock alone, then data on D2 and the
# other group's D1 and D3 while the clock runs on. D1 and D3 switch together, the worst case for D2.
RAMP = 100e-12
EDGE = 18e-12
TRIM_EDGE = 20e-12
FIRST_PRESET = 600e-12
PRESET = 150e-12
SETTLE = 150e-12
TAIL = 200e-12
CLOCK_UI = 4
DATA_BITS = (1, 1, 0, 1, 0, 0, 1, 0)
NEIGHBOUR_BITS = (1, 0, 0, 1, 1, 0, 1, 0)
TRIM = 15
PRESET_CODE = {1: 0, 0: 31}
STEP = 1e-12


class LevelError(Exception):
    """A level run or measurement that can't give a verdict."""


@dataclass(frozen=True)
class Block:
    """One power-up state: the trim preset, the clock's first edge and the data segment's first edge."""

    state: int
    preset_at: float
    nominal_at: float
    start: float

    @property
    def data_start(self):
        return self.start + CLOCK_UI * UI

    @property
    def end(self):
        return self.start + (CLOCK_UI + len(DATA_BITS)) * UI + TAIL


def schedule():
    """Both power-up states, high first, back to back."""
    first = Block(1, 0.0, FIRST_PRESET, FIRST_PRESET + SETTLE)
    preset = first.end
    second = Block(0, preset, preset + PRESET, preset + PRESET + SETTLE)
    return [first, second]


def edges(bits, start, idle=0):
    """(time, new bit) of every change of a bit sequence sent one UI apart from start."""
    out, before = [], idle
    for index, bit in enumerate(bits):
        if bit != before:
            out.append((start + index * UI, bit))
        before = bit
    return out


def clock_edges(block):
    bits = [(index + 1) % 2 for index in range(CLOCK_UI + len(DATA_BITS))]
    return edges(bits, block.start)


def pwl(points, name, node, resistor=True):
    """A PWL source, behind 100 ohm when it stands for a driving gate."""
    text = " ".join(f"{time * 1e12:.3f}p {value:.4g}" for time, value in points)
    source = f"src_{node}" if resistor else node
    lines = [f"v{name} {source} 0 pwl({text})"]
    if resistor:
        lines.append(f"r{name} {source} {node} {{100*res_scale}}")
    return lines


def data_points(changes, vdd, idle=0, edge=EDGE):
    points = [(0.0, 0.0), (RAMP, idle * vdd)]
    level = idle
    for time, bit in changes:
        points += [(time, level * vdd), (time + edge, bit * vdd)]
        level = bit
    return points


def trim_points(blocks, bit, vdd):
    """One trim bit: the preset code from each block's preset to its nominal time, the nominal code after."""
    points = [(0.0, 0.0)]
    level = None
    for block in blocks:
        preset = (PRESET_CODE[block.state] >> bit) & 1
        nominal = (TRIM >> bit) & 1
        if level is None:
            points.append((RAMP, preset * vdd))
        else:
            points += [(block.preset_at, level * vdd), (block.preset_at + TRIM_EDGE, preset * vdd)]
        points += [(block.nominal_at, preset * vdd), (block.nominal_at + TRIM_EDGE, nominal * vdd)]
        level = nominal
    return points


def track_points(blocks, delay, vdd):
    """Data comparator's window: held high through each preset and clock stretch, then high in the own
    half UI around every expected peak of the data segment."""
    points = [(0.0, 0.0), (RAMP, vdd)]
    for block in blocks:
        if block.preset_at > RAMP:
            points.append((block.preset_at + TRIM_EDGE, vdd))
        for slot in range(len(DATA_BITS) + 1):
            peak = block.data_start + slot * UI + delay
            fall = peak + TRACK_FALL_AFTER_PEAK
            rise = fall + HALF
            points += [(fall, vdd), (fall + 10e-12, 0.0), (rise, 0.0), (rise + 10e-12, vdd)]
    return points


def clock_window(text):
    """clock_window: the clock comparator's own window as rx_clock builds it, from its ramp to its clk_window."""
    match = re.search(r"(?ms)^(Rramp .*?^xwinck [^\n]*)$", text)
    if not match:
        raise LevelError("rx_clock.sp holds no window from Rramp to xwinck")
    lines = [line for line in match.group(1).split("\n") if line.strip() and not line.startswith("*")]
    return "\n".join([".subckt clock_window clock hold_clock track_clock vdd vss"] + lines + [".ends clock_window"])


def deck(header, cells, spice, row, word, delay, vdd):
    """The level deck with its includes, drive word, neighbour driver, window and sources filled in."""
    text = DECK.read_text()
    spice = Path(spice)
    blocks = schedule()
    swaps = [
        (r"(?m)^\.include build/corners/\S+$", f".include {header}"),
        (r"(?m)^\.include build/spice/tx_drv\.sp$", f".include {spice / 'tx_drv.sp'}"),
        (r"(?m)^\.include build/coil/row_\S+$", f".include {row}"),
        (r"(?m)^\.tran .*$", f".tran {STEP * 1e12:g}p {blocks[-1].end * 1e12:.1f}p 0 {STEP * 1e12:g}p uic"),
    ]
    for cell in CELLS:
        swaps.append((rf"(?m)^\.include build/netlist/{cell}\.spice$", f".include {cells[cell]}"))
    for pattern, line in swaps:
        text, count = re.subn(pattern, line.replace("\\", "\\\\"), text)
        if count != 1:
            raise LevelError(f"{DECK.name}: expected one line matching {pattern}, found {count}")

    # Driver at the drive word and the clock comparator's window
    drivers = tx_drv_bench.equivalent_driver((spice / "tx_drv.sp").read_text(), word)
    drivers += clock_window((spice / "rx_clock.sp").read_text()) + "\n"

    # Sources of every block
    victim, neighbour, clock = [], [], []
    for block in blocks:
        victim += edges(DATA_BITS, block.data_start)
        neighbour += edges(NEIGHBOUR_BITS, block.data_start + HALF)
        clock += clock_edges(block)
    sources = pwl(data_points(victim, vdd), "data_d2", "d_d2")
    sources += pwl(data_points(clock, vdd), "data_ck", "d_ck")
    sources += pwl(data_points(neighbour, vdd), "data_d1", "d_d1")
    sources += pwl(data_points(neighbour, vdd), "data_d3", "d_d3")
    sources += pwl(track_points(blocks, delay, vdd), "track_d", "track_d")
    for bit in range(5):
        for side in ("d", "ck"):
            sources += pwl(trim_points(blocks, bit, vdd), f"trim_{side}{bit}", f"trim_{side}{bit}", resistor=False)
    for marker, body in (("* @drivers", drivers), ("* @sources", "\n".join(sources) + "\n")):
        if text.count(marker) != 1:
            raise LevelError(f"{DECK.name}: expected one {marker}")
        text = text.replace(marker, body)
    return text


def residues(table, timing=tx_drv_bench.SHORT):
    """Worst of both edges: the own second lobe against the new state from the next rise of track on, and
    the second lobe that both neighbours, switching together, get in their own listening half. Both halves
    start CODE_SHIFT early."""
    time = table["time"]
    worst = {"own_mv": 0.0, "other_mv": 0.0, "rise_delay_ps": None, "fall_delay_ps": None}
    for name, edge, sign in (("rise", timing.rise_at, 1), ("fall", timing.fall_at, -1)):
        try:
            lobe = tx_drv_bench.first_lobe(time, table["vrx"], edge, edge + timing.window, sign)
        except tx_drv_bench.BenchError as error:
            raise LevelError(f"{name}: {error}") from None
        peak = lobe["peak_at"]
        own = (time >= peak + NEXT_RISE_AFTER_PEAK - CODE_SHIFT) & (time <= peak + NEXT_RISE_AFTER_PEAK + HALF)
        other = (time >= peak + TRACK_FALL_AFTER_PEAK - CODE_SHIFT) & (time <= peak + NEXT_RISE_AFTER_PEAK)
        if own.sum() < 8 or other.sum() < 8 or time[-1] < peak + NEXT_RISE_AFTER_PEAK + HALF:
            raise LevelError(f"{name}: the run ends before the next listening half")
        worst["own_mv"] = max(worst["own_mv"], 1e3 * max(0.0, float(-(sign * table["vrx"][own]).min())))
        worst["other_mv"] = max(worst["other_mv"], 1e3 * float(np.abs(table["vnb"][other]).max()))
        worst[f"{name}_delay_ps"] = 1e12 * (peak - edge)
    return worst


def judge(time, out, vdd, changes, delay, start, stop, initial, strict=False):
    """Verdict of one comparator over [start, stop] against the transitions it must follow.

    changes holds (edge time, new bit) and delay maps a new bit to the time from edge to lobe peak. A
    transition is judged if its crossing bounds end by stop. Each output crossing must fall within the bounds
    of a transition towards its new value, one to a transition. Only the first transition may pass without
    one, and only when the comparator already rests in its new state. Returns holds, misses (a lobe passed
    with no trip and nothing else moved) or flips. A comparator that is not in its preset state at start
    flips, or with strict fails the run.
    """
    level = vdd / 2
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 8:
        raise LevelError(f"fewer than 8 points between {start:.3g} and {stop:.3g} s")
    t, v = time[inside], out[inside]
    windows = [(edge + delay[bit] - CROSS_BEFORE_PEAK, edge + delay[bit] + CROSS_AFTER_PEAK, bit)
               for edge, bit in changes if start <= edge + delay[bit] - CROSS_BEFORE_PEAK
               and edge + delay[bit] + CROSS_AFTER_PEAK <= stop]
    if not windows:
        raise LevelError("no transition to follow in the judged span")
    state = int(v[0] > level)
    if state != initial:
        if strict:
            raise LevelError(f"comparator starts at {state}, not in its preset state {initial}")
        return {"verdict": "flips", "missed": 0, "extra": 1, "first_extra_ps": round(1e12 * t[0], 1)}
    rises, falls = crossings(t, v, level, rising=True), crossings(t, v, level, rising=False)
    events = sorted([(x, 1) for x in rises] + [(x, 0) for x in falls])
    missed, extra = [], []
    used = [0] * len(windows)
    for when, value in events:
        slot = next((index for index, (low, high, _) in enumerate(windows) if low <= when <= high), None)
        if slot is None or windows[slot][2] != value or used[slot]:
            extra.append(when)
        else:
            used[slot] = 1
    for index, (low, _, bit) in enumerate(windows):
        if not used[index] and not (index == 0 and initial == bit):
            missed.append(low + CROSS_BEFORE_PEAK)
    if not extra and not missed and int(v[-1] > level) != windows[-1][2]:
        extra.append(t[-1])
    verdict = "flips" if extra else "misses" if missed else "holds"
    return {"verdict": verdict, "missed": len(missed), "extra": len(extra),
            "first_extra_ps": round(1e12 * extra[0], 1) if extra else None}


def combine(verdicts):
    """Worst verdict of several runs: flips over misses over holds."""
    for verdict in ("flips", "misses", "holds"):
        if verdict in verdicts:
            return verdict
    raise LevelError(f"no verdict among {verdicts}")


def summarise(rows):
    """Clock pass level, the clock judged up to it plus two, and the highest level holding from the lowest."""
    for row in rows:
        if row["data"] not in ("holds", "misses", "flips") or row["clock"] not in ("holds", "misses", "flips"):
            raise LevelError(f"level {row.get('level')}: verdict {row['data']!r} / {row['clock']!r}")
    clock_pass = next((row["level"] for row in rows if row["clock"] == "holds"), 0)
    limit = clock_pass + 2 if clock_pass else max(row["level"] for row in rows)
    for row in rows:
        row["clock_judged"] = row["level"] <= limit
        row["holds"] = row["data"] == "holds" and not (row["clock_judged"] and row["clock"] == "flips")
    lowest = next((row["level"] for row in rows if row["holds"]), 0)
    highest = 0
    if lowest:
        for row in rows:
            if row["level"] < lowest:
                continue
            if not row["holds"]:
                break
            highest = row["level"]
    return {"clock_pass_level": clock_pass, "lowest_level_holding": lowest, "highest_level_holding": highest}


def verdicts(wave, delay, vdd):
    """Both comparators' verdicts in every power-up state: the clock alone, up to its last lobe before the
    data segment, then the data comparator through the data segment."""
    time = wave["time"]
    data, clock = [], []
    for block in schedule():
        clock_stop = block.data_start - UI + max(delay.values()) + CROSS_AFTER_PEAK + 5e-12
        clock.append(judge(time, wave["v(clock)"], vdd, clock_edges(block), delay, block.start - SETTLE / 2,
                           clock_stop, block.state, strict=True))
        data.append(judge(time, wave["v(out_d)"], vdd, edges(DATA_BITS, block.data_start), delay,
                          block.data_start - UI / 2, block.end, block.state))
    return data, clock


def level_point(header, cells, spice, rows, folder, level, vdd):
    """Driver figures and both comparators' verdicts from both power-up states at one level."""
    word = levels.drive_word(level)
    point = Path(folder) / f"level{level:02d}"
    (point / "tx_drv_wave.txt").unlink(missing_ok=True)
    (point / WAVE).unlink(missing_ok=True)

    # Driver alone: first lobe, residues and the delay from data edge to lobe peak
    run(tx_drv_bench.deck(header, rows[DISTANCE_UM], word, cells["tx_drv_unit"], spice, tx_drv_bench.SHORT,
                          equivalent=True),
        point, "tb_tx_drv", part="driver")
    try:
        table = read_table(point / "tx_drv_wave.txt", tx_drv_bench.COLUMNS + ["vnb"])
        figures = tx_drv_bench.measure(table, tx_drv_bench.SHORT)
    except (MeasureError, tx_drv_bench.BenchError) as error:
        raise LevelError(str(error)) from None
    figures.update(residues(table))
    delay = {1: figures["rise_delay_ps"] * 1e-12, 0: figures["fall_delay_ps"] * 1e-12}

    # Comparators from both power-up states
    run(deck(header, cells, spice, rows[DISTANCE_UM], word, float(np.mean(list(delay.values()))), vdd),
        point, "tb_levels", part="levels")
    try:
        wave = read_table(point / WAVE, COLUMNS)
    except MeasureError as error:
        raise LevelError(str(error)) from None
    data, clock = verdicts(wave, delay, vdd)
    return {"level": level, "word": word, "figures": figures, "data_runs": data, "clock_runs": clock,
            "data": combine([item["verdict"] for item in data]), "clock": combine([item["verdict"] for item in clock])}


def progress(corner, row):
    """One level's progress line, with the verdicts from the high and the low power-up state."""
    f = row["figures"]
    data = "/".join(item["verdict"] for item in row["data_runs"])
    clock = "/".join(item["verdict"] for item in row["clock_runs"])
    return (f"levels: {corner} level {row['level']:2d} word {row['word']:2d}: first lobe {f['first_mv']:.1f} mV "
            f"{f['width_ps']:.1f} ps, residue own {f['own_mv']:.2f} mV, other {f['other_mv']:.2f} mV, "
            f"{f['energy_pj_per_bit']:.3f} pJ/bit; data {row['data']} ({data}), clock {row['clock']} ({clock})")


def cells_from(netlist, folder):
    """Path of each leaf cell: one netlist file holding them all, or a folder of cell netlists."""
    netlist = Path(netlist)
    if netlist.is_dir():
        cells = {cell: netlist / f"{cell}.spice" for cell in CELLS}
    else:
        cells = {cell: netlist for cell in CELLS}
    missing = [str(path) for path in cells.values() if not path.is_file()]
    if missing:
        raise LevelError(f"no leaf netlist {', '.join(sorted(set(missing)))}")
    if not netlist.is_dir():
        # One file holds every cell: include it once, and give the other lines an empty file
        empty = Path(folder) / "empty.spice"
        empty.write_text("* cells are in the first include\n")
        cells = {cell: (netlist if index == 0 else empty) for index, cell in enumerate(CELLS)}
    return {cell: path.resolve() for cell, path in cells.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Every level at 43 um from both power-up states of the comparators")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST", str(ROOT / "build" / "netlist")),
                        help="file holding the leaf cells, or a folder of cell netlists")
    parser.add_argument("--spice", default=str(ROOT / "build" / "spice"), help="folder of the SPICE levels")
    parser.add_argument("--levels", default=f"1-{levels.LEVELS}")
    parser.add_argument("--run-dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "work" / "levels")))
    parser.add_argument("-o", "--output", help="JSON table to write")
    args = parser.parse_args(argv)
    if not args.corner:
        print("levels: error: no corner (--corner or SIGNOFF_CORNER)", file=sys.stderr)
        return 1
    header = Path(args.header or ROOT / "build" / "corners" / f"{args.corner}.spice").resolve()
    folder = Path(args.run_dir).resolve() / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if not header.is_file():
            raise LevelError(f"no corner header {header}")
        low, _, high = args.levels.partition("-")
        chosen = list(range(int(low), int(high or low) + 1))
        if not chosen or chosen[0] < 1 or chosen[-1] > levels.LEVELS:
            raise LevelError(f"levels {args.levels} are not within 1 to {levels.LEVELS}")
        for name in ("tx_drv.sp", "rx_clock.sp"):
            if not (Path(args.spice) / name).is_file():
                raise LevelError(f"no {name} in {args.spice}")
        cells = cells_from(args.netlist, folder)
        vdd = tx_drv_bench.header_values(header)["vdd"]
        rows = {DISTANCE_UM: tx_drv_bench.coil_row(DISTANCE_UM, folder)}
    except (LevelError, tx_drv_bench.BenchError, ValueError) as error:
        print(f"levels: error: {error}", file=sys.stderr)
        return 1
    os.environ.setdefault("SPICE_USERINIT_DIR", str(ROOT / "build" / "corners"))

    # Run the levels one at a time
    print(f"levels: {len(chosen)} levels at {args.corner}, {DISTANCE_UM} um ({header})", flush=True)
    results, failed = [], []
    for level in chosen:
        try:
            row = level_point(header, cells, Path(args.spice).resolve(), rows, folder, level, vdd)
        except (LevelError, SimulationError, tx_drv_bench.BenchError) as error:
            failed.append(f"level {level}: {error}")
            print(f"levels: {args.corner} level {level:2d}: error: {error}", flush=True)
            continue
        results.append(row)
        print(progress(args.corner, row), flush=True)
    if failed:
        for line in failed:
            print(f"levels: error: {line}", file=sys.stderr)
        return 1

    try:
        summary = summarise(results)
    except LevelError as error:
        print(f"levels: error: {error}", file=sys.stderr)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    minutes = (cpu.ru_utime + cpu.ru_stime) / 60
    for row in results:
        judged = "" if row["clock_judged"] else " (clock not judged)"
        print(f"levels: {args.corner} level {row['level']:2d}: {'holds' if row['holds'] else 'fails'}{judged}")
    for name, value in summary.items():
        print(f"{name} = {value}")
    print(f"own_residue_max_mv = {max(row['figures']['own_mv'] for row in results):.2f}")
    print(f"other_residue_max_mv = {max(row['figures']['other_mv'] for row in results):.2f}")
    print(f"cpu_minutes = {minutes:.2f}")

    if args.output:
        command = " ".join(["python3 benches/levels.py"] + [shlex.quote(a) for a in (argv or sys.argv[1:])])
        Path(args.output).parent.mkdir(parents=True, exist_ok=True)
        Path(args.output).write_text(json.dumps({"generator": command, "corner": args.corner,
                                                 "distance_um": DISTANCE_UM, **summary, "levels": results},
                                                indent=1) + "\n")
        print(f"levels: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
