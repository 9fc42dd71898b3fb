#!/usr/bin/env python3
"""Comparator bench at one corner"""
import argparse
import concurrent.futures
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from lane import ngspice  # noqa: E402
from lane.measure import REGENERATED, MeasureError, crossings, read_table, regenerated  # noqa: E402
from lane.mismatch import with_mismatch  # noqa: E402
from model.link import sensitivity as curve_sensitivity  # noqa: E402

STATIC_DECK = ROOT / "benches" / "tb_rx_cmp.sp"
WINDOW_DECK = ROOT / "benches" / "tb_rx_cmp_window.sp"
NOISE_DECK = ROOT / "benches" / "tb_rx_cmp_noise.sp"
FAILURE = re.compile(r"(?im)^\s*error\b|timestep too small|aborted|simulation interrupted")
FIGURE = re.compile(r"^\s*(\w+) = (\S*)\s*$", re.M)

UI = 125e-12
WINDOW = 62.5e-12
TRACK_EDGE = 15e-12
# Lobe peak 20.5 ps after the window opens: 14 ps of edge jitter ahead of a 6.5 ps half lobe
LOBE_AFTER_RISE = 20.5e-12
# Second lobe 0.20 of the first behind a 13 ps first lobe at 43 um, word 63
SECOND_BASE = 65e-12
WIDTHS_PS = (10, 15, 20, 27, 30, 40)
QUICK_WIDTHS_PS = (15, 27)
# First lobe at 43 um, on which the decision is timed
LOBE_PS = 27
OVERDRIVE = 5e-3
SEEDS = 30


class BenchError(Exception):
    """A simulation or a measurement that gave no valid figure."""


def replace_once(text, old, new):
    """text with old replaced by new, where old must occur."""
    if old not in text:
        raise BenchError(f"deck line not found: {old}")
    return text.replace(old, new)


def figures(log, names):
    """The figures `name = number` that a log prints, all of names required."""
    found = {}
    for name, value in FIGURE.findall(log):
        try:
            found[name] = float(value)
        except ValueError:
            if name in names:
                raise BenchError(f"figure {name} is not a number: {value!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"figures missing from the log: {', '.join(missing)}")
    if not all(np.isfinite(found[name]) for name in names):
        raise BenchError("a figure is not finite")
    return {name: found[name] for name in names}


def doublet(peak, amplitude, width, ratio=None, spread=None, points=8):
    """Breakpoints of one received doublet: a raised-cosine first lobe of the given base width, then an
    opposite second lobe spread times as wide and ratio times as high.

    By default the second lobe lasts SECOND_BASE, the decay of the coil current, and carries the first
    lobe's area back, so a wider first lobe brings a higher second lobe.
    """
    if width <= 0:
        raise BenchError(f"lobe width {width} must be positive")
    if spread is None:
        spread = SECOND_BASE / width
    if ratio is None:
        ratio = width / SECOND_BASE
    if spread <= 0 or ratio < 0:
        raise BenchError(f"second lobe spread {spread} and ratio {ratio} must be positive")
    start, end = peak - width / 2, peak + width / 2
    phase = np.arange(points + 1) / points
    shape = np.sin(np.pi * phase) ** 2
    first = [(start + width * p, amplitude * s) for p, s in zip(phase, shape)]
    second = [(end + spread * width * p, -ratio * amplitude * s) for p, s in zip(phase, shape)]
    return first + second[1:]


def pwl(pieces, stop):
    """PWL text of the sum of piecewise-linear pieces, each zero outside its own breakpoints."""
    times = {0.0, stop}
    for piece in pieces:
        stamps = [t for t, _ in piece]
        if any(b <= a for a, b in zip(stamps, stamps[1:])):
            raise BenchError("piece breakpoints must increase")
        times.update(stamps)
    grid = np.array(sorted(t for t in times if 0 <= t <= stop))
    total = np.zeros_like(grid)
    for piece in pieces:
        stamps = np.array([t for t, _ in piece])
        values = np.array([v for _, v in piece])
        total += np.interp(grid, stamps, values, left=0.0, right=0.0)
    return " ".join(f"{t * 1e12:.4g}p {v:.6g}" for t, v in zip(grid, total))


def track_pwl(vdd, stop, short=None, fall_edge=TRACK_EDGE):
    """Window source: high for the first half of each UI (50 % points at n UI and n UI + 62.5 ps).

    short maps a UI index to the time after that UI's start at which its window falls instead, over fall_edge
    from full to none.
    """
    short = short or {}
    points = [(0.0, 0.0)]
    for index in range(1, int(stop / UI) + 2):
        rise = index * UI
        fall = rise + short.get(index, WINDOW)
        edge = fall_edge if index in short else TRACK_EDGE
        if fall - edge / 2 < rise + TRACK_EDGE / 2 or fall + edge / 2 > rise + UI - TRACK_EDGE / 2:
            raise BenchError(f"window {index} leaves no room for its edges")
        points += [(rise - TRACK_EDGE / 2, 0.0), (rise + TRACK_EDGE / 2, vdd),
                   (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
    return " ".join(f"{t * 1e12:.4g}p {v:.6g}" for t, v in points if t <= stop + UI)


def trip_held(time, out, vdd, start, stop, rising):
    """True if out crosses half supply once, in the given direction, between start and stop and stays."""
    window = (time >= start) & (time <= stop)
    if window.sum() < 3:
        raise BenchError(f"no samples between {start} and {stop}")
    edges = crossings(time[window], out[window], vdd / 2)
    if len(edges) != 1:
        return False
    final = out[window][-1]
    settled = final > 0.9 * vdd if rising else final < 0.1 * vdd
    went = out[window][0] < vdd / 2 if rising else out[window][0] > vdd / 2
    return bool(settled and went)


def stayed(time, out, vdd, start, stop):
    """True if out keeps its side of half supply from start to stop."""
    window = (time >= start) & (time <= stop)
    if window.sum() < 3:
        raise BenchError(f"no samples between {start} and {stop}")
    return len(crossings(time[window], out[window], vdd / 2)) == 0


def peak_between(time, value, start, stop, sign):
    """Largest value (sign +1) or most negative value (sign -1) between start and stop."""
    window = (time >= start) & (time <= stop)
    if not window.any():
        raise BenchError(f"no samples between {start} and {stop}")
    index = np.argmax(sign * value[window])
    return float(value[window][index]), float(time[window][index])


def threshold(passes, low, high, steps):
    """Smallest value that passes by bisection, given that passes rises with the value.

    Returns None when high fails, and low when low already passes.
    """
    if not passes(high):
        return None
    if passes(low):
        return low
    return bisect(passes, low, high, steps)


def bisect(passes, low, high, steps):
    """Bisection between a failing low and a passing high value: the passing end after the steps."""
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def bracketed(passes, guess, ratio, tries, steps, floor=0.0, ceiling=math.inf):
    """Smallest value that passes, given that passes rises with the value: steps of ratio from guess, downwards
    until a value fails and upwards until one passes, then bisection between the two.

    Raises BenchError when no failing or no passing value is found within tries steps or the limits, because a
    threshold that is not bracketed from both sides is no figure.
    """
    if not (guess > 0 and ratio > 1 and tries >= 1 and floor < guess < ceiling):
        raise BenchError(f"search from {guess!r} by {ratio!r} within {floor!r} to {ceiling!r} is not valid")
    tried = {guess: passes(guess)}
    low = high = guess
    for _ in range(tries):
        if tried[low] and low / ratio > floor:
            low /= ratio
            tried[low] = passes(low)
        elif not tried[high] and high * ratio < ceiling:
            high *= ratio
            tried[high] = passes(high)
        else:
            break
    failing = [value for value, ok in tried.items() if not ok]
    passing = [value for value, ok in tried.items() if ok]
    if not failing or not passing:
        side = "fails" if passing else "passes"
        raise BenchError(f"no value {side} between {min(tried):.4g} and {max(tried):.4g}, so the threshold is not "
                         "bracketed")
    low, high = max(failing), min(v for v in passing if v > max(failing))
    return bisect(passes, low, high, steps)


def delay_table(log):
    """Rows (overdrive mV, rise ps, fall ps) from the static deck."""
    rows = re.findall(r"^overdrive (\S+) mV: delay_rise_ps = (\S+) delay_fall_ps = (\S+)\s*$", log, re.M)
    if not rows:
        raise BenchError("no delay rows in the log")
    try:
        table = [tuple(float(x) for x in row) for row in rows]
    except ValueError:
        raise BenchError("a delay row is not numeric") from None
    if any(not (rise > 0 and fall > 0) for _, rise, fall in table):
        raise BenchError("a delay is not positive, so an edge was not found where the step was")
    return table


def trip_codes(log):
    """Trip points (up, down, mid in mV) of each trim code the static deck ramped."""
    rows = re.findall(r"^code (\d+): up_mv = (\S+) down_mv = (\S+) mid_mv = (\S+)\s*$", log, re.M)
    try:
        return {int(code): tuple(float(x) for x in rest) for code, *rest in rows}
    except ValueError:
        raise BenchError("a trip row is not numeric") from None


def doublet_edges(log):
    """Output edges counted in each doublet slot of the static deck."""
    return [float(x) for x in re.findall(r"^doublet \d+: .* (\S+) output edges\s*$", log, re.M)]


class Bench:
    """Runs the decks of one corner in one folder."""

    def __init__(self, corner, workdir, netlist, jobs=1, header=None):
        self.corner = corner
        self.workdir = Path(workdir)
        self.netlist = netlist
        self.jobs = jobs
        self.header = Path(header) if header else ROOT / "build" / "corners" / f"{corner}.spice"
        if not self.header.is_file():
            raise BenchError(f"no corner header {self.header}; run make all or make crossed")
        match = re.search(r"\bvdd=([0-9.]+)", self.header.read_text())
        if not match:
            raise BenchError(f"{self.header}: no vdd parameter")
        self.vdd = float(match.group(1))
        self.count = 0
        self.part = "comparator"

    def deck(self, template, netlist=None):
        """Deck text pointed at this corner and netlist with absolute includes.

        A cell that the netlist already defines (signoff's netlist holds every leaf cell) loses its own include.
        """
        netlist = Path(netlist or self.netlist)
        defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", netlist.read_text()))
        text = replace_once(template.read_text(), "build/corners/tt.spice", str(self.header))
        text = replace_once(text, ".include build/netlist/rx_cmp.spice", f".include {netlist}")
        for cell in re.findall(r"(?m)^\.include build/netlist/(\w+)\.spice$", text):
            if cell in defined:
                text = text.replace(f".include build/netlist/{cell}.spice\n", "")
        return text.replace(".include build/", f".include {ROOT}/build/")

    def run(self, name, text):
        """Run one deck and return its log."""
        if not os.environ.get("SPICE_USERINIT_DIR"):
            os.environ["SPICE_USERINIT_DIR"] = str(ROOT / "build" / "corners")
        try:
            log = ngspice.run(text, self.workdir, name, part=self.part)
        except ngspice.SimulationError as error:
            raise BenchError(f"{name}: simulation failed: {error}") from None
        if FAILURE.search(log):
            raise BenchError(f"{name}: simulation failed, see {self.workdir / name}.log")
        return log

    def window_run(self, name, lobes, stop, short=None, netlist=None):
        """One transient of the window deck with the given doublets; returns the waveforms."""
        text = self.deck(WINDOW_DECK, netlist)
        text, found = re.subn(r"^Vemf emf_p emf_n pwl\(.*\)$", f"Vemf emf_p emf_n pwl({pwl(lobes, stop)})", text,
                              flags=re.M)
        text, found_track = re.subn(r"^Vtrack track_src 0 .*$",
                                    f"Vtrack track_src 0 pwl({track_pwl(self.vdd, stop, short)})", text, flags=re.M)
        text, found_tran = re.subn(r"^tran 0.5p \S+ uic$", f"tran 0.5p {stop * 1e12:.1f}p uic", text, flags=re.M)
        text = text.replace("wrdata window.txt", f"wrdata {name}.txt")
        if (found, found_track, found_tran) != (1, 1, 1):
            raise BenchError(f"{WINDOW_DECK}: source or transient line not found")
        self.run(name, text)
        try:
            return read_table(self.workdir / f"{name}.txt",
                              ["v(out)", "v(track)", "vin", "pre", "v(xcmp.late)", "v(xcmp.state)"])
        except MeasureError as error:
            raise BenchError(str(error)) from None

    def transient(self, name, lobes, stop, track="clocked", short=None, code=16, step=0.5e-12, samplers=True,
                  fall_edge=TRACK_EDGE):
        """One transient of the window deck at a trim code or a schedule of (time, code), the window clocked or
        held open ("open"), with or without the sampler load; a shortened window falls over fall_edge."""
        text = self.deck(WINDOW_DECK)
        if isinstance(code, int):
            text = with_code(text, code)
        else:
            for line in code_sources(code, self.vdd):
                text, count = re.subn(rf"(?m)^{line.split()[0]} .*$", line, text)
                if count != 1:
                    raise BenchError(f"trim source {line.split()[0]} not found")
        if not samplers:
            text, count = re.subn(r"(?m)^X(even|odd) .*\n", "", text)
            if count != 2:
                raise BenchError("sampler lines not found")
        text, found = re.subn(r"^Vemf emf_p emf_n pwl\(.*\)$", f"Vemf emf_p emf_n pwl({pwl(lobes, stop)})", text,
                              flags=re.M)
        source = "{vdd}" if track == "open" else f"pwl({track_pwl(self.vdd, stop, short, fall_edge)})"
        text, found_track = re.subn(r"^Vtrack track_src 0 .*$", f"Vtrack track_src 0 {source}", text, flags=re.M)
        text, found_tran = re.subn(r"^tran 0.5p \S+ uic$", f"tran {step * 1e12:g}p {stop * 1e12:.1f}p uic", text,
                                   flags=re.M)
        text = text.replace("wrdata window.txt", f"wrdata {name}.txt")
        if (found, found_track, found_tran) != (1, 1, 1):
            raise BenchError(f"{WINDOW_DECK}: source or transient line not found")
        (self.workdir / f"{name}.txt").unlink(missing_ok=True)
        self.run(name, text)
        try:
            table = read_table(self.workdir / f"{name}.txt",
                               ["v(out)", "v(track)", "vin", "pre", "v(xcmp.late)", "v(xcmp.state)"])
        except MeasureError as error:
            raise BenchError(str(error)) from None
        if table["time"][-1] < stop - 1e-12:
            raise BenchError(f"{name}: the run ended at {table['time'][-1]:.4g} s, before {stop:.4g} s")
        return table

    def name(self, stem):
        self.count += 1
        return f"{stem}_{self.count:03d}"


# Window scenarios: every run presets out low, then works in whole UIs
PRESET = [(100e-12, 0.0), (120e-12, -0.12), (280e-12, -0.12), (480e-12, 0.0)]
UP_UI, DOWN_UI = 6, 9
# Search of the smallest doublet (induced volts) that trips and holds, bracketed from both sides
SENSITIVITY_GUESS = 0.05
SENSITIVITY_RATIO = 1.5
SENSITIVITY_TRIES = 8
SENSITIVITY_FLOOR = 1e-3
SENSITIVITY_CEILING = 0.8
# Doublets of the driver at the nearest distance, each in a slot of quiet UIs, and its largest one scaled up
HELD_DISTANCE_UM = 15
HELD_FORCE_UI = 2
HELD_SETTLE_UI = 1
HELD_TEST_UI = 3
# Trim codes that force the state low (before a rising doublet) and high
HELD_FORCE_CODE = {1: 31, -1: 0}
HELD_SCALES = (1.25, 1.5)
FIRST_HELD_UI = 6


def sensitivity_case(bench, width, emf):
    """Trip and hold on a rising then a falling doublet of the given EMF peak; returns (passed, pin peak)."""
    up = UP_UI * UI + LOBE_AFTER_RISE
    down = DOWN_UI * UI + LOBE_AFTER_RISE
    stop = (DOWN_UI + 2) * UI
    wave = bench.window_run(bench.name(f"sens_{width * 1e12:.0f}ps"),
                            [PRESET, doublet(up, emf, width), doublet(down, -emf, width)], stop)
    time, out = wave["time"], wave["v(out)"]
    rose = trip_held(time, out, bench.vdd, up - UI / 2, down - UI / 2, True)
    fell = trip_held(time, out, bench.vdd, down - UI / 2, stop, False)
    pin, _ = peak_between(time, wave["vin"], up - width, up + width, 1)
    return rose and fell, pin


def sensitivity(bench, width, steps):
    """Smallest EMF and pin peak of a doublet that trips and holds both ways."""
    seen = {}

    def passes(emf):
        ok, pin = sensitivity_case(bench, width, emf)
        seen[emf] = pin
        return ok

    emf = bracketed(passes, SENSITIVITY_GUESS, SENSITIVITY_RATIO, SENSITIVITY_TRIES, steps, SENSITIVITY_FLOOR,
                    SENSITIVITY_CEILING)
    return emf, seen[emf]


def decision_case(bench, width, emf, after_peak):
    """Trip and hold with the window of the lobe's UI falling after_peak after the lobe's peak."""
    up = UP_UI * UI + LOBE_AFTER_RISE
    stop = (UP_UI + 3) * UI
    fall = LOBE_AFTER_RISE + after_peak
    wave = bench.window_run(bench.name("decision"), [PRESET, doublet(up, emf, width)], stop,
                            short={UP_UI: fall})
    time, out = wave["time"], wave["v(out)"]
    held = trip_held(time, out, bench.vdd, up - UI / 2, stop, True)
    _, peak_time = peak_between(time, wave["vin"], up - width, up + width, 1)
    falls = crossings(time, wave["v(track)"], bench.vdd / 2, rising=False)
    falls = falls[falls > peak_time - width]
    if not len(falls):
        raise BenchError("no falling window edge after the lobe")
    return held, float(falls[0] - peak_time)


def decision_time(bench, width, emf, steps):
    """Earliest fall of the window after the lobe's peak (ps) that still leaves a held trip."""
    measured = {}

    def passes(after):
        held, actual = decision_case(bench, width, emf, after)
        measured[after] = actual
        return held

    after = threshold(passes, 0.0, WINDOW - LOBE_AFTER_RISE, steps)
    return None if after is None else measured[after]


def rejection_case(bench, emf, strong, width=15e-12):
    """Other group's doublet in the closed window, against both states; True when neither flips."""
    own_up = UP_UI * UI + LOBE_AFTER_RISE
    other_up = own_up + WINDOW
    own_down = (UP_UI + 4) * UI + LOBE_AFTER_RISE
    other_down = own_down + WINDOW
    stop = (UP_UI + 7) * UI
    wave = bench.window_run(bench.name("reject"), [PRESET, doublet(own_up, strong, width),
                                                   doublet(other_up, -emf, width),
                                                   doublet(own_down, -strong, width),
                                                   doublet(other_down, emf, width)], stop)
    time, out = wave["time"], wave["v(out)"]
    vdd = bench.vdd
    if not trip_held(time, out, vdd, own_up - UI / 2, other_up - width, True):
        raise BenchError("the own lobe of the rejection run did not trip")
    pin, _ = peak_between(time, wave["vin"], other_up - width, other_up + width, -1)
    kept = stayed(time, out, vdd, other_up - width, own_down - width)
    if kept:
        if not trip_held(time, out, vdd, own_down - UI / 2, other_down - width, False):
            raise BenchError("the own falling lobe of the rejection run did not trip")
        kept = stayed(time, out, vdd, other_down - width, stop)
    return kept, -pin, wave


def rejection(bench, strong, steps):
    """Largest other-group EMF and pin peak that the closed window rejects."""
    seen, flips_seen = {}, {}

    def flips(emf):
        kept, pin, _ = rejection_case(bench, emf, strong)
        seen[emf], flips_seen[emf] = pin, not kept
        return not kept

    top = 0.6
    threshold(flips, 0.0, top, steps)
    kept = [emf for emf in seen if not flips_seen[emf]]
    if not kept:
        return 0.0, 0.0, False
    emf = max(kept)
    return emf, seen[emf], emf == top


def blanking_end(wave, vdd, start):
    """Margins (s) from each settling of late onto state to the next rise of the window, after start."""
    time = wave["time"]
    rises = crossings(time, wave["v(track)"], vdd / 2, rising=True)
    lates = crossings(time, wave["v(xcmp.late)"], vdd / 2)
    lates = lates[lates > start]
    if not len(lates):
        raise BenchError("late never followed a trip")
    margins = []
    for moment in lates:
        after = rises[rises > moment]
        if not len(after):
            raise BenchError("no window rise after the end of blanking")
        margins.append(float(after[0] - moment))
    return margins


def doublet_case(bench, netlist, tag):
    """R3 doublets in the window: second lobe above the hysteresis; returns (flipped back, missed)."""
    first, second, width = 0.08, 0.4, 15e-12
    pieces, slots = [PRESET], []
    for index in range(4):
        peak = (UP_UI + 2 * index) * UI + LOBE_AFTER_RISE
        sign = 1 if index % 2 == 0 else -1
        pieces.append(doublet(peak, sign * first, width, ratio=second, spread=2.0))
        slots.append((peak - width, peak + 2 * UI - width, sign))
    stop = slots[-1][1]
    wave = bench.window_run(bench.name(f"doublet_{tag}"), pieces, stop, netlist=netlist)
    time, out = wave["time"], wave["v(out)"]
    flipped = missed = 0
    for start, end, sign in slots:
        window = (time >= start) & (time <= end)
        edges = len(crossings(time[window], out[window], bench.vdd / 2))
        missed += edges == 0
        flipped += edges > 1
    second_pin, _ = peak_between(time, wave["vin"], slots[0][0] + width, slots[0][0] + 4 * width, -1)
    return flipped, missed, -second_pin


def drive_lobes(corner, distance_um=HELD_DISTANCE_UM, table=None):
    """(level, pin peak V, base width s, second-lobe ratio) of every level of the driver's table at a distance.

    A crossed corner takes the table of the corner it is crossed from (ss for ss_cold).
    """
    path = Path(table) if table else ROOT / "model" / "tables" / f"tx_drv_{corner.split('_')[0]}.json"
    try:
        levels = json.loads(path.read_text())["levels"]
        lobes = []
        for row in levels:
            lobe = row["lobes"][f"{distance_um:g}"]
            lobes.append((int(row["level"]), lobe["first_mv"] * 1e-3, lobe["width_ps"] * 1e-12,
                          float(lobe["second_ratio"])))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path}: no driver lobes at {distance_um:g} um ({error})") from None
    if not lobes or any(not (peak > 0 and width > 0 and ratio > 0) for _, peak, width, ratio in lobes):
        raise BenchError(f"{path}: a driver lobe at {distance_um:g} um is not positive")
    return lobes


def held_pieces(doublets, first_ui=FIRST_HELD_UI):
    """Induced-voltage pieces and trim schedule of doublets, each (EMF, width, ratio, sign) with its second lobe
    returning the first lobe's area. Each doublet has its own slot, in which the trim first forces the state
    against the doublet, then returns to the centre code before the doublet's UI. Returns the pieces, the trim
    schedule as (time, code), the slots as (start, stop, sign) from the doublet's UI, and the stop time."""
    pieces, schedule, slots = [PRESET], [(0.0, CENTRE_CODE)], []
    slot_ui = HELD_FORCE_UI + HELD_SETTLE_UI + HELD_TEST_UI
    for index, (emf, width, ratio, sign) in enumerate(doublets):
        begin = (first_ui + index * slot_ui) * UI
        start = begin + (HELD_FORCE_UI + HELD_SETTLE_UI) * UI
        schedule += [(begin, HELD_FORCE_CODE[sign]), (begin + HELD_FORCE_UI * UI, CENTRE_CODE)]
        pieces.append(doublet(start + LOBE_AFTER_RISE, sign * emf, width, ratio=ratio, spread=1 / ratio))
        slots.append((start, start + HELD_TEST_UI * UI, sign))
    return pieces, schedule, slots, slots[-1][1] + UI


def held_outcomes(wave, slots, vdd):
    """Each slot's verdict and pin peak: "held" for one output crossing that stays, "missed" for none and
    "flipped" for a trip that the rest of the doublet undid."""
    time, out, vin = wave["time"], wave["v(out)"], wave["vin"]
    results = []
    for start, stop, sign in slots:
        before = float(np.interp(start, time, out))
        if not (before < 0.1 * vdd if sign > 0 else before > 0.9 * vdd):
            raise BenchError(f"output at {before:.3f} V at {start * 1e12:.0f} ps, not forced against the doublet")
        peak = start + LOBE_AFTER_RISE
        pin, _ = peak_between(time, vin, peak - 30e-12, peak + 10e-12, sign)
        window = (time >= start) & (time <= stop)
        edges = len(crossings(time[window], out[window], vdd / 2))
        if edges == 0:
            results.append(("missed", abs(pin)))
        elif trip_held(time, out, vdd, start, stop, sign > 0):
            results.append(("held", abs(pin)))
        else:
            results.append(("flipped", abs(pin)))
    return results


def held_doublets(bench, lobes, scales=HELD_SCALES):
    """Verdicts on the driver's doublets of every level, and on its largest one scaled up, each of both signs, with
    the window clocked. A first run at PIN_GAIN measures each doublet's pin peak, and a second one is scaled to the
    driver's. Returns rows (name, sign, pin peak V, verdict)."""
    top = max(lobes, key=lambda lobe: lobe[1])
    shapes = [(f"level {level}", peak, width, ratio) for level, peak, width, ratio in lobes]
    shapes += [(f"level {top[0]} x{scale:g}", top[1] * scale, top[2], top[3]) for scale in scales]
    shapes = [(name, sign, peak, width, ratio) for name, peak, width, ratio in shapes for sign in (1, -1)]
    emfs = [peak / PIN_GAIN for _, _, peak, _, _ in shapes]
    for attempt in range(2):
        pieces, schedule, slots, stop = held_pieces([(emf, width, ratio, sign) for emf, (_, sign, _, width, ratio)
                                                     in zip(emfs, shapes)])
        wave = bench.transient(f"held_{attempt}", pieces, stop, track="clocked", code=schedule,
                               samplers=LOBE_SAMPLERS, step=LOBE_STEP)
        outcomes = held_outcomes(wave, slots, bench.vdd)
        emfs = [emf * peak / pin for emf, (_, _, peak, _, _), (_, pin) in zip(emfs, shapes, outcomes)]
    print(f"rx_cmp: {bench.corner}, doublets at {HELD_DISTANCE_UM} um: "
          + ", ".join(f"{name} {'+' if sign > 0 else '-'}{pin * 1e3:.0f} mV {verdict}"
                      for (name, sign, _, _, _), (verdict, pin) in zip(shapes, outcomes)), flush=True)
    return [(name, sign, pin, verdict) for (name, sign, _, _, _), (verdict, pin) in zip(shapes, outcomes)]


def held_figures(rows):
    """Largest pin peak held, the count of doublets flipped back and the smallest of them (None if none)."""
    held = [pin for _, _, pin, verdict in rows if verdict == "held"]
    flipped = [pin for _, _, pin, verdict in rows if verdict == "flipped"]
    if not held:
        raise BenchError("no doublet tripped and held")
    return {"largest_doublet_held_mv": max(held) * 1e3, "doublets_flipped": len(flipped),
            "smallest_doublet_flipped_mv": min(flipped) * 1e3 if flipped else None}


def without_blanking(text):
    """Netlist with the hold pairs enabled from state instead of late, so that only the pair armed for the next
    trip is ever enabled and no hold follows a trip."""
    pattern = re.compile(r"^(NMhold_(up|dn)_en \S+) (late_b|late_d|late) ", re.M)
    if len(pattern.findall(text)) != 2:
        raise BenchError("hold enable devices not found")
    return pattern.sub(lambda m: f"{m.group(1)} {'state_b' if m.group(3) == 'late_b' else 'state'} ", text)


def for_noise(text):
    """Netlist with the latch and hold tails off, so that the first stage is linear."""
    text, tails = re.subn(r"^(NM(?:latch|hold)_tail \S+) nbias ", r"\1 vss ", text, flags=re.M)
    if tails != 2:
        raise BenchError("latch or hold tail not found")
    return text


def hold_no_offset(hysteresis, sigma):
    """Hysteresis over the input-referred noise, the hold margin of a comparator with no offset."""
    for name, value in (("hysteresis", hysteresis), ("noise", sigma)):
        if not (isinstance(value, (int, float)) and np.isfinite(value) and value > 0):
            raise BenchError(f"{name} {value!r} is not a positive number")
    return hysteresis / sigma


def offset_margin(mids, low, high):
    """Smallest trim margin (mV) over the seeds' trip-point midpoints at one code.

    low and high are how far the lowest and highest codes move the midpoint from that code. A seed is
    trimmed when some code brings its midpoint through 0 mV.
    """
    if not mids:
        raise BenchError("no mismatch seeds")
    if not low < 0 < high:
        raise BenchError(f"trim range {low} to {high} mV does not straddle the code")
    return min(min(-(mid + low), mid + high) for mid in mids)


def trim_figures(codes):
    """Hysteresis, trip points and steps from the trip rows of codes 15, 16 and, when ramped, 0 and 31."""
    if 15 not in codes or 16 not in codes:
        raise BenchError("trip rows of codes 15 and 16 missing")
    up, down, _ = codes[15]
    result = {"trip_up_mv": up, "trip_down_mv": down, "hysteresis_mv": (up - down) / 2,
              "step_15_16_mv": codes[16][2] - codes[15][2]}
    if 0 in codes and 31 in codes:
        result["trim_step_mv"] = (codes[31][2] - codes[0][2]) / 31
        result["trim_low_mv"] = codes[0][2]
        result["trim_high_mv"] = codes[31][2]
    for name in ("hysteresis_mv", "step_15_16_mv", "trim_step_mv"):
        if name in result and result[name] <= 0:
            raise BenchError(f"{name} = {result[name]:.3g} is not positive")
    return result


def static_part(bench, quick):
    """Current, trip points, trim, delay table and static-deck doublets with the window held open."""
    text = bench.deck(STATIC_DECK)
    if quick:
        text = replace_once(text, 'set trim_codes = ( 15 0 16 31 )', 'set trim_codes = ( 15 16 )')
    log = bench.run("static", text)
    names = ["supply_ua", "bias_ua", "blanking_ps", "blanking_fall_ps", "rise_fall_skew_ps", "doublet_flipback",
             "doublet_missed"]
    result = figures(log, names)
    codes = trip_codes(log)
    result.update(trim_figures(codes))
    if not quick and "trim_step_mv" not in result:
        raise BenchError("trip rows of codes 0 and 31 missing")
    result["delay"] = delay_table(log)
    result["codes"] = codes
    if len(doublet_edges(log)) != 6:
        raise BenchError("static doublet slots missing")
    variant = bench.workdir / "rx_cmp_no_blanking.spice"
    variant.write_text(without_blanking(Path(bench.netlist).read_text()))
    text = replace_once(bench.deck(STATIC_DECK, variant), "set run_trim = 1", "set run_trim = 0")
    text = replace_once(text, "set run_delay = 1", "set run_delay = 0")
    plain = figures(bench.run("static_no_blanking", text), ["doublet_flipback", "doublet_missed"])
    result["doublet_flipback_no_blanking"] = plain["doublet_flipback"]
    result["doublet_missed_no_blanking"] = plain["doublet_missed"]
    return result


def headroom_part(bench):
    """Least Vds - Vdsat (mV) over the tail and bias devices of the nominal cells after a power-up, with track held
    high and then low, as the offset bench reads it; also the device that has it."""
    import offset

    netlist = Path(bench.netlist).read_text()
    if not re.search(r"(?im)^\.subckt\s+rx_bias\b", netlist):
        netlist = (ROOT / "build" / "netlist" / "rx_bias.spice").read_text() + "\n" + netlist
    cells = bench.workdir / "op_cells.spice"
    cells.write_text(netlist)
    try:
        vectors, reads = offset.op_vectors(netlist)
        bench.run("op", offset.op_deck(cells, bench.header, vectors))
        rows = offset.headroom(offset.read_wave(bench.workdir / "op.txt", vectors), reads)
    except offset.OffsetError as error:
        raise BenchError(f"operating point: {error}") from None
    (cell, device), (spare, state) = min(rows.items(), key=lambda item: item[1][0])
    return {"tail_headroom_mv": spare * 1e3, "tail_headroom_device": f"{cell} {device}, {state}"}


def noise_part(bench):
    variant = bench.workdir / "rx_cmp_noise.spice"
    variant.write_text(for_noise(Path(bench.netlist).read_text()))
    return figures(bench.run("noise", bench.deck(NOISE_DECK, variant)), ["noise_gain", "noise_sigma_mv"])


def mismatch_part(bench, seeds, pool):
    """Trip-point midpoints at code 16 over fixed seeds."""
    base = Path(bench.netlist).read_text()

    def one(seed):
        text, _ = with_mismatch(base, seed)
        variant = bench.workdir / f"rx_cmp_seed{seed}.spice"
        variant.write_text(text)
        deck = replace_once(bench.deck(STATIC_DECK, variant), "set trim_codes = ( 15 0 16 31 )",
                            "set trim_codes = ( 16 )")
        deck = replace_once(deck, "set run_delay = 1", "set run_delay = 0")
        deck = replace_once(deck, "set run_doublet = 1", "set run_doublet = 0")
        codes = trip_codes(bench.run(f"seed{seed}", deck))
        if 16 not in codes:
            raise BenchError(f"seed {seed}: no trip points")
        return codes[16][2]

    return list(pool.map(one, range(1, seeds + 1)))


# Characterisation for the model: lean runs that every model and lane point repeats
TRIM_CODES = (0, 8, 15, 16, 23, 31)
TRIM_ANCHORS = (0, 16, 31)
CENTRE_CODE = 16
# Trip points by ramps of the induced voltage with the window held open and no sampler load. The slow ramp
# is the comparator bench's 0.04 mV/ps. The fast one only finds the range, and its trips lie outside the slow
# ones because the decision lags the ramp.
COARSE_SPAN = 0.15
COARSE_RATE = 0.4e-3 / 1e-12
RAMP_RATE = 0.04e-3 / 1e-12
RAMP_MARGIN = 4e-3
RAMP_START = 600e-12
RAMP_MOVE = 50e-12
RAMP_SETTLE = 100e-12
RAMP_STEP = 2e-12
# Pins over induced voltage at low frequency: the 200 ohm bias resistors against the coil's 10.8 ohm, which
# scale together, as the static deck's gain
PIN_GAIN = 0.97362
DELAY_OVERDRIVES_MV = (5.0, 10.0, 15.0, 20.0, 40.0)
BLANKING_OVERDRIVE_MV = 15.0
STEP_AT = 600e-12
STEP_EDGE = 15e-12
STEP_HOLD = 150e-12
# Each step returns to rest slowly, because a fast return overshoots through the linear stage's peaking and can
# trip the comparator back before the next step
STEP_RETURN = 200e-12
STEP_SPACING = 400e-12
# 20 ps lies between 15 and 30 ps within 0.5 % on the log-log interpolation that the budget and model use
SENSITIVITY_WIDTHS_PS = (10, 15, 30)
# Prior of the smallest lobe that trips: hysteresis x (1 + 70 ps / width), within a factor of 1.3 at every
# width and corner of the comparator's first full bench
SENSITIVITY_PRIOR_PS = 70.0
GRID_RATIO = 1.3
GRID_SIDE = 2
RESOLUTION = 1.02
# Lobe tests leave the samplers out, which moved no threshold of the sensitivity search at ss
LOBE_SAMPLERS = False
LOBE_STEP = 1e-12
FINE_SPLITS = 4
FIRST_TEST_UI = 4
# Decision timing on lobes of the 43 um width, overdrive over the sensitivity that the model reads at that width.
# A row that does not trip is left out, because the curve's log-log reading can sit a few mV off at that width.
TIMING_OVERDRIVES_MV = (2.5, 5.0, 10.0, 20.0, 40.0, 80.0)
TIMING_LEAST_ROWS = 4
# Hand-over: lobes of the timing row at 10 mV, peaking late in a window that falls over the lane's own edge
# from HANDOVER_PS before their regenerated decision, so that the edge has room after the window opens
HANDOVER_ROW = 2
HANDOVER_AFTER_RISE = 62e-12
HANDOVER_PS = (0.0, 3.0, 6.0, 9.0, 12.0, 15.0, 18.0, 21.0, 24.0)
# The driver's own doublets, each at shares of the induced voltage that the driver gives it. A pair that fails at
# every share is taken to hold only from one share step above the largest. Each doublet keeps only the
# breakpoints of its 1 ps samples that hold it within DOUBLET_TOLERANCE of its peak, because a breakpoint every
# picosecond cost the run 2.5 times its simulation time. Runs are split so that every breakpoint, on whole
# picoseconds, stays exact in the source's four-digit picosecond print.
DOUBLET_STEP = 1e-12
DOUBLET_TOLERANCE = 0.005
DOUBLET_RUN_UI = 70


def code_bits(code):
    if not 0 <= code <= 31:
        raise BenchError(f"trim code {code} is outside 0 to 31")
    return [code >> bit & 1 for bit in range(5)]


def with_code(text, code, vdd_text="{vdd}"):
    """Deck text with the static trim sources set to a code."""
    for bit, value in enumerate(code_bits(code)):
        text, count = re.subn(rf"(?m)^Vtrim{bit} trim{bit} 0 .*$", f"Vtrim{bit} trim{bit} 0 {vdd_text if value else 0}",
                              text)
        if count != 1:
            raise BenchError(f"trim source {bit} not found")
    return text


def code_sources(schedule, vdd):
    """Trim source lines for a schedule of (time, code), each change a 10 ps edge."""
    lines = []
    for bit in range(5):
        points = [(0.0, code_bits(schedule[0][1])[bit])]
        for time, code in schedule[1:]:
            value = code_bits(code)[bit]
            if value != points[-1][1]:
                points += [(time, points[-1][1]), (time + 10e-12, value)]
        text = " ".join(f"{t * 1e12:.4g}p {v * vdd:g}" for t, v in points)
        lines.append(f"Vtrim{bit} trim{bit} 0 pwl({text})")
    return lines


def ramp_schedule(segments, rate, start=RAMP_START):
    """Induced-voltage pieces and trim schedule of a trip-point run.

    segments are (code, low, high) in volts of induced voltage. Each one sets its code while the input rests
    below, settles, ramps up to high and back down to low at the rate (V/s). Returns the pieces, the trim
    schedule, the (code, rise start, rise end, fall end) of each ramp and the stop time."""
    points = [(0.0, 0.0)] + [(t, v) for t, v in PRESET[1:]]
    schedule, ramps = [(0.0, segments[0][0])], []
    time = start
    for code, low, high in segments:
        schedule.append((time, code))
        points += [(time + RAMP_MOVE, low)]
        rise = time + RAMP_MOVE + RAMP_SETTLE
        top = rise + (high - low) / rate
        end = top + (high - low) / rate
        points += [(rise, low), (top, high), (end, low)]
        ramps.append((code, rise, top, end))
        time = end
    return [points], schedule, ramps, time + RAMP_MOVE


def ramp_trips(wave, ramps, vdd):
    """Trip points (V at the pins) of each ramp: the input where the output crosses half supply, once up and
    once down."""
    time, vin, out = wave["time"], wave["vin"], wave["v(out)"]
    trips = {}
    for code, rise, top, end in ramps:
        found = []
        for start, stop, rising in ((rise, top, True), (top, end, False)):
            window = (time >= start) & (time <= stop)
            if window.sum() < 3:
                raise BenchError(f"code {code}: no samples on the ramp")
            moments = crossings(time[window], out[window], vdd / 2)
            if len(moments) != 1 or (out[window][-1] > vdd / 2) != rising:
                raise BenchError(f"code {code}: {len(moments)} output crossings on the ramp "
                                 f"{'up' if rising else 'down'}, the trip point is outside it or the output chatters")
            found.append(float(np.interp(moments[0], time, vin)))
        trips[code] = tuple(found)
    return trips


def ramp_run(bench, segments, rate, name):
    pieces, schedule, ramps, stop = ramp_schedule(segments, rate)
    wave = bench.transient(name, pieces, stop, track="open", code=schedule, step=RAMP_STEP, samplers=False)
    return ramp_trips(wave, ramps, bench.vdd)


def trim_shape(trips):
    """Figures of the trim from the trip points (mV) of several codes: centres, hysteresis and step."""
    codes = sorted(trips)
    if CENTRE_CODE not in trips or codes[0] != 0 or codes[-1] != 31:
        raise BenchError(f"trip points of codes 0, {CENTRE_CODE} and 31 are needed, got {codes}")
    for code in codes:
        up, down = trips[code]
        if not up > down:
            raise BenchError(f"code {code}: trip up {up:.3g} mV is not above trip down {down:.3g} mV")
    centres = {code: (trips[code][0] + trips[code][1]) / 2 for code in codes}
    step = (centres[31] - centres[0]) / 31
    if not step > 0:
        raise BenchError(f"the trim moves the trip centre by {step:.3g} mV a code, not upwards")
    fit = np.polyfit(codes, [centres[code] for code in codes], 1)
    steps = [(centres[b] - centres[a]) / (b - a) for a, b in zip(codes, codes[1:])]
    up, down = trips[CENTRE_CODE]
    return {
        "trip_up_mv": up, "trip_down_mv": down, "hysteresis_mv": (up - down) / 2,
        "trim_step_mv": step, "trim_low_mv": centres[0], "trim_high_mv": centres[31],
        "trim_largest_step_mv": max(steps),
        "trim_nonlinearity_mv": float(max(abs(centres[c] - np.polyval(fit, c)) for c in codes)),
        "codes": {str(code): [round(trips[code][0], 4), round(trips[code][1], 4), round(centres[code], 4)]
                  for code in codes},
    }


def trip_points(bench):
    """Trip points at every code of TRIM_CODES at the slow rate: a fast ramp at three codes finds the range,
    a slow one across code 16's hysteresis gives its width, and the other codes are ramped across that width
    about the centre that the fast ramps predict. A code whose trip falls outside its ramp is ramped again
    across the fast ramp's range."""
    gain = PIN_GAIN
    coarse = ramp_run(bench, [(code, -COARSE_SPAN, COARSE_SPAN) for code in TRIM_ANCHORS], COARSE_RATE,
                      "trips_coarse")
    up, down = coarse[CENTRE_CODE]
    trips = ramp_run(bench, [(CENTRE_CODE, (down - RAMP_MARGIN) / gain, (up + RAMP_MARGIN) / gain)], RAMP_RATE,
                     "trips_centre")
    half = (trips[CENTRE_CODE][0] - trips[CENTRE_CODE][1]) / 2
    shift = sum(trips[CENTRE_CODE]) / 2 - sum(coarse[CENTRE_CODE]) / 2
    middles = {code: sum(pair) / 2 + shift for code, pair in coarse.items()}
    codes = [code for code in TRIM_CODES if code != CENTRE_CODE]
    segments = []
    for code in codes:
        middle = float(np.interp(code, sorted(middles), [middles[c] for c in sorted(middles)]))
        segments.append((code, (middle - half - RAMP_MARGIN) / gain, (middle + half + RAMP_MARGIN) / gain))
    try:
        trips.update(ramp_run(bench, segments, RAMP_RATE, "trips_codes"))
    except BenchError as error:
        print(f"rx_cmp: {error}; every code ramped again across the fast ramp's range", flush=True)
        wide = [(code, (coarse[0][1] - RAMP_MARGIN) / gain, (coarse[31][0] + RAMP_MARGIN) / gain) for code in codes]
        trips.update(ramp_run(bench, wide, RAMP_RATE, "trips_codes_wide"))
    return trim_shape({code: (up * 1e3, down * 1e3) for code, (up, down) in trips.items()})


def step_pieces(trip_up, trip_down, gain, overdrives):
    """Induced-voltage pieces of the delay run: a preset low, then for each overdrive a step from rest to the
    trip-up point plus the overdrive and a slow return, and a step to the trip-down point minus the overdrive and a
    slow return."""
    pieces = [PRESET]
    edges = []
    for index, overdrive in enumerate(overdrives):
        for side, level in ((0, trip_up + overdrive), (1, trip_down - overdrive)):
            start = STEP_AT + (2 * index + side) * STEP_SPACING
            emf = level / gain
            pieces.append([(start, 0.0), (start + STEP_EDGE, emf), (start + STEP_HOLD, emf),
                           (start + STEP_HOLD + STEP_RETURN, 0.0)])
            edges.append((overdrive, side == 0, start))
    return pieces, edges, STEP_AT + 2 * len(overdrives) * STEP_SPACING


def edge_delays(wave, edges, trip_up, trip_down, vdd):
    """Delay from the input's crossing of its trip point to the output's half-supply crossing, per edge, and the
    blanking (end of late after the output edge) of each edge."""
    time, vin, out, late = wave["time"], wave["vin"], wave["v(out)"], wave["v(xcmp.late)"]
    rows = {}
    for overdrive, rising, start in edges:
        window = (time >= start - 1e-12) & (time <= start + STEP_SPACING - 1e-12)
        level = trip_up if rising else trip_down
        inputs = crossings(time[window], vin[window], level, rising=rising)
        outputs = crossings(time[window], out[window], vdd / 2, rising=rising)
        lates = crossings(time[window], late[window], vdd / 2, rising=rising)
        if len(inputs) < 1 or len(outputs) != 1:
            raise BenchError(f"step of {overdrive:g} mV overdrive ({'rise' if rising else 'fall'}): "
                             f"{len(inputs)} input and {len(outputs)} output crossings")
        lates = lates[lates > outputs[0]]
        if not len(lates):
            raise BenchError(f"step of {overdrive:g} mV overdrive: late never followed the output")
        rows.setdefault(overdrive, {})[rising] = (float(outputs[0] - inputs[0]), float(lates[0] - outputs[0]))
    return rows


def delay_run(bench, trip_up, trip_down, gain):
    """Delay against overdrive and the self-timed blanking, window held open, from one transient."""
    pieces, edges, stop = step_pieces(trip_up, trip_down, gain, [x * 1e-3 for x in DELAY_OVERDRIVES_MV])
    wave = bench.transient("delay", pieces, stop, track="open")
    rows = edge_delays(wave, [(round(o * 1e3, 6), r, s) for o, r, s in edges], trip_up, trip_down, bench.vdd)
    delay = [(overdrive, rows[overdrive][True][0] * 1e12, rows[overdrive][False][0] * 1e12)
             for overdrive in sorted(rows)]
    blanking = rows[BLANKING_OVERDRIVE_MV]
    return {"delay": delay, "blanking_ps": blanking[True][1] * 1e12, "blanking_fall_ps": blanking[False][1] * 1e12,
            "rise_fall_skew_ps": abs(delay[[r[0] for r in delay].index(BLANKING_OVERDRIVE_MV)][1]
                                     - delay[[r[0] for r in delay].index(BLANKING_OVERDRIVE_MV)][2])}


def test_outcomes(wave, tests, vdd):
    """Verdict of each lobe test: None where the output already sat on the lobe's side, else whether it
    crossed once towards it and settled there within the UI. Also the pin peak of each lobe."""
    time, out, vin = wave["time"], wave["v(out)"], wave["vin"]
    results = []
    for index, width, emf, sign in tests:
        start, stop = index * UI, (index + 1) * UI
        before = float(np.interp(start, time, out))
        if 0.1 * vdd < before < 0.9 * vdd:
            raise BenchError(f"output at {before:.3f} V at the start of UI {index}, not settled")
        peak = index * UI + LOBE_AFTER_RISE
        pin, _ = peak_between(time, vin, peak - width, peak + width, sign)
        if (before > vdd / 2) == (sign > 0):
            results.append((None, abs(pin)))
            continue
        results.append((trip_held(time, out, vdd, start, stop, sign > 0), abs(pin)))
    return results


def lowest_passing(results):
    """Smallest amplitude from which every valid test passes, and the largest failing one below it.

    results are (amplitude, passed or None). Returns (None, largest failure) when the largest test fails.
    """
    valid = sorted((amplitude, passed) for amplitude, passed in results if passed is not None)
    if not valid:
        raise BenchError("no valid lobe test")
    failures = [amplitude for amplitude, passed in valid if not passed]
    if failures and failures[-1] == valid[-1][0]:
        return None, failures[-1]
    above = [amplitude for amplitude, passed in valid if passed and (not failures or amplitude > failures[-1])]
    return above[0], (failures[-1] if failures else None)


def lobe_tests(widths, amplitudes):
    """Tests of alternating sign, each amplitude rising then falling, one UI each, width after width."""
    tests, index = [], FIRST_TEST_UI
    for width in widths:
        for amplitude in amplitudes[width]:
            for sign in (1, -1):
                tests.append((index, width, amplitude, sign))
                index += 1
    return tests, (index + 1) * UI


def lobe_pieces(tests):
    return [PRESET] + [doublet(index * UI + LOBE_AFTER_RISE, sign * emf, width) for index, width, emf, sign in tests]


def sensitivity_curve(bench, hysteresis, widths=SENSITIVITY_WIDTHS_PS):
    """Smallest doublet (EMF and pin peak, V) that trips and holds both ways at each first-lobe width, from a
    geometric grid about a prior, widened where it does not bracket, then split between its bracketing points."""
    seen = {width: [] for width in widths}
    grids = {w: [hysteresis * (1 + SENSITIVITY_PRIOR_PS / w) * GRID_RATIO ** k
                 for k in range(-GRID_SIDE, GRID_SIDE + 1)] for w in widths}
    for attempt in range(5):
        tests, stop = lobe_tests([w * 1e-12 for w in grids], {w * 1e-12: grids[w] for w in grids})
        wave = bench.transient(f"sensitivity_{attempt}", lobe_pieces(tests), stop, track="clocked",
                               samplers=LOBE_SAMPLERS, step=LOBE_STEP)
        for (index, width, emf, sign), (passed, pin) in zip(tests, test_outcomes(wave, tests, bench.vdd)):
            seen[round(width * 1e12)].append((emf, sign, passed, pin))
        grids = {}
        for width in widths:
            found, below = lowest_passing([(emf, passed) for emf, _, passed, _ in seen[width]])
            tried = sorted({emf for emf, _, _, _ in seen[width]})
            if found is None:
                grids[width] = [tried[-1] * GRID_RATIO ** k for k in range(1, 2 * GRID_SIDE + 1)]
            elif below is None:
                grids[width] = [tried[0] / GRID_RATIO ** k for k in range(1, 2 * GRID_SIDE + 1)]
            elif found / below > RESOLUTION:
                grids[width] = [below * (found / below) ** (k / FINE_SPLITS) for k in range(1, FINE_SPLITS)]
        if not grids:
            break
    if grids:
        raise BenchError(f"the sensitivity search did not close at widths {sorted(grids)} ps")
    curve = {}
    for width in widths:
        found, below = lowest_passing([(emf, passed) for emf, _, passed, _ in seen[width]])
        pins = [pin for emf, _, passed, pin in seen[width] if emf == found and passed]
        curve[width] = {"emf": found, "pin": max(pins), "below": below,
                        "tests": len(seen[width])}
    return curve


def curve_reading(curve, width_ps):
    """Smallest pin peak (mV) that trips at a width, read from the curve as the model reads it, and the EMF
    over pin peak there, linear in width between the curve's widths and held beyond them."""
    widths = sorted(curve)
    trips = [(float(width), curve[width]["pin"] * 1e3) for width in widths]
    ratios = [curve[width]["emf"] / curve[width]["pin"] for width in widths]
    return curve_sensitivity(trips, width_ps), float(np.interp(width_ps, widths, ratios))


def timing_tests(width_ps, threshold_mv, ratio, overdrives=TIMING_OVERDRIVES_MV):
    """A rising then a falling lobe at each overdrive, one UI each, and the stop time."""
    tests, index = [], FIRST_TEST_UI
    for overdrive in overdrives:
        for sign in (1, -1):
            tests.append((index, width_ps * 1e-12, (threshold_mv + overdrive) * 1e-3 * ratio, sign))
            index += 1
    return tests, (index + 1) * UI


def lobe_timing(wave, tests, threshold_mv, vdd, share=REGENERATED):
    """Rows (overdrive mV, regenerated rise and fall ps, output rise and fall ps) of lobe tests, each time taken
    from the lobe's peak at the pins: to the moment the latch has regenerated to share of its settled swing, and
    to the output's half-supply crossing. The overdrive is the pin peak over threshold_mv, the mean of both
    lobes of a row. Lobes are paired in order, rising first, and a pair that does not trip both ways is left
    out. Also returns each row's induced voltage and the count of rows left out."""
    time, vin, pre, out = wave["time"], wave["vin"], wave["pre"], wave["v(out)"]
    if len(tests) % 2 or not tests:
        raise BenchError("timing tests must come in pairs of a rising and a falling lobe")
    outcomes = test_outcomes(wave, tests, vdd)
    moments = regenerated(time, pre, share, tests[0][0] * UI)
    rows, skipped = [], 0
    for first in range(0, len(tests), 2):
        pair = tests[first:first + 2]
        if [sign for _, _, _, sign in pair] != [1, -1]:
            raise BenchError("each pair of timing tests must rise, then fall")
        found = []
        for (index, width, _, sign), (passed, pin) in zip(pair, outcomes[first:first + 2]):
            if passed is None:
                raise BenchError(f"UI {index}: the output already sat on the lobe's side")
            if not passed:
                break
            start, stop = index * UI, (index + 1) * UI
            middle = index * UI + LOBE_AFTER_RISE
            _, peak = peak_between(time, vin, middle - width, middle + width, sign)
            latch = moments[(moments > start) & (moments < stop)]
            edges = crossings(time, out, vdd / 2, rising=sign > 0)
            edges = edges[(edges > start) & (edges < stop)]
            if len(latch) != 1 or len(edges) != 1:
                raise BenchError(f"UI {index}: {len(latch)} regenerated decisions and {len(edges)} output edges, "
                                 "not one of each")
            found.append((float(pin * 1e3 - threshold_mv), float((latch[0] - peak) * 1e12),
                          float((edges[0] - peak) * 1e12)))
        if len(found) < 2:
            skipped += 1
            continue
        (rise_over, rise_latch, rise_out), (fall_over, fall_latch, fall_out) = found
        rows.append(([(rise_over + fall_over) / 2, rise_latch, fall_latch, rise_out, fall_out], pair[0][2]))
    rows.sort()
    return [row for row, _ in rows], [emf for _, emf in rows], skipped


def timing_run(bench, curve, width_ps):
    """Lobe timing against overdrive in the clocked window that the sensitivity curve is measured in, with the
    samplers on the output. The window falls 42 ps after each lobe's peak, and the latch finishes a decision
    that it has started by then."""
    threshold, ratio = curve_reading(curve, width_ps)
    tests, stop = timing_tests(width_ps, threshold, ratio)
    wave = bench.transient("timing", lobe_pieces(tests), stop, track="clocked", step=LOBE_STEP)
    rows, emfs, skipped = lobe_timing(wave, tests, threshold, bench.vdd)
    if len(rows) < TIMING_LEAST_ROWS or rows[-1][0] < TIMING_OVERDRIVES_MV[-1] / 2:
        raise BenchError(f"{len(rows)} lobe timing rows tripped both ways, fewer than {TIMING_LEAST_ROWS} or short of "
                         "the largest overdrive")
    if skipped:
        print(f"rx_cmp: {bench.corner}, {skipped} lobe timing rows did not trip both ways and are left out", flush=True)
    return rows, emfs, threshold


def handover_tests(width_ps, emf, regenerated_ps, leads=HANDOVER_PS):
    """A rising then a falling lobe for each lead, each in a window that falls lead ps before the lobe's
    regenerated decision; returns the tests as (index, lead, sign), the induced-voltage pieces, the window falls
    and the stop time."""
    tests, pieces, short, index = [], [PRESET], {}, FIRST_TEST_UI
    for lead in leads:
        for sign in (1, -1):
            pieces.append(doublet(index * UI + HANDOVER_AFTER_RISE, sign * emf, width_ps * 1e-12))
            short[index] = HANDOVER_AFTER_RISE + (regenerated_ps - lead) * 1e-12
            tests.append((index, lead, sign))
            index += 1
    return tests, pieces, short, (index + 1) * UI


def handover(wave, tests, width_ps, regenerated_ps, vdd):
    """Time (ps) by which the fall of the window may come ahead of the regenerated decision and the decision still
    trip and hold: the regenerated decision less the earliest fall after the lobe's peak from which every pair of
    lobes, and every pair with a later fall, tripped and held. None when no pair held."""
    time, vin, track, out = wave["time"], wave["vin"], wave["v(track)"], wave["v(out)"]
    falls = crossings(time, track, vdd / 2, rising=False)
    width = width_ps * 1e-12
    results = []
    for index, lead, sign in tests:
        start = index * UI
        _, peak = peak_between(time, vin, start + HANDOVER_AFTER_RISE - width, start + HANDOVER_AFTER_RISE + width,
                               sign)
        fall = falls[(falls > start) & (falls < start + UI)]
        if len(fall) != 1:
            raise BenchError(f"UI {index}: {len(fall)} falls of the window, not one")
        results.append(((fall[0] - peak) * 1e12, trip_held(time, out, vdd, start, start + UI, sign > 0)))
    found, _ = lowest_passing(results)
    return None if found is None else regenerated_ps - found


def handover_run(bench, rows, emfs, width_ps, fall_edge):
    """The hand-over at the corner on the lobe of one timing row, with the window falling over the lane's own
    edge; returns it and the row's overdrive."""
    index = min(HANDOVER_ROW, len(rows) - 1)
    row = rows[index]
    regenerated_ps = max(row[1], row[2])
    tests, pieces, short, stop = handover_tests(width_ps, emfs[index], regenerated_ps)
    wave = bench.transient("handover", pieces, stop, track="clocked", short=short, step=LOBE_STEP,
                           samplers=LOBE_SAMPLERS, fall_edge=fall_edge)
    found = handover(wave, tests, width_ps, regenerated_ps, bench.vdd)
    if found is None:
        raise BenchError("no lobe of the hand-over run tripped and held, even with the window falling at its "
                         "regenerated decision")
    return found, row[0]


def doublet_tests(cases, first_ui=FIRST_TEST_UI):
    """One UI of the driver's own doublet for each step of each case's plan. cases are (key, plan, emf): plan is a
    list of (share, sign) steps, the induced voltage at share of the driver's own on its rising (+1) or falling (-1)
    edge, and emf maps +1 and -1 to the times (s, about the first lobe's peak at the pins) and values (V) of that
    edge's induced voltage. Returns the tests as (index, key, share, sign), the pieces, and the stop time."""
    tests, pieces, index = [], [PRESET], first_ui
    for key, plan, emf in cases:
        for share, sign in plan:
            times, values = (np.asarray(part, dtype=float) for part in emf[sign])
            if len(times) < 2 or np.any(np.diff(times) <= 0) or len(values) != len(times):
                raise BenchError(f"doublet {key}: the induced voltage of the {'rising' if sign > 0 else 'falling'} "
                                 "edge is not a rising time axis with one value a time")
            peak = index * UI + LOBE_AFTER_RISE
            first = math.ceil(round((peak + times[0]) / DOUBLET_STEP, 6))
            last = math.floor(round((peak + times[-1]) / DOUBLET_STEP, 6))
            grid = np.arange(first, last + 1) * DOUBLET_STEP
            shape = share * np.interp(grid - peak, times, values)
            kept = simplified(grid, shape, DOUBLET_TOLERANCE * float(np.max(np.abs(shape))))
            pieces.append(list(zip(grid[kept], shape[kept])))
            tests.append((index, key, share, sign))
            index += 1
    return tests, pieces, (index + 1) * UI


def simplified(times, values, tolerance):
    """Indices of the samples that keep a piecewise-linear curve through them within tolerance of every sample."""
    keep = np.zeros(len(times), dtype=bool)
    keep[[0, -1]] = True
    spans = [(0, len(times) - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        line = np.interp(times[first + 1:last], [times[first], times[last]], [values[first], values[last]])
        error = np.abs(values[first + 1:last] - line)
        worst = int(np.argmax(error))
        if error[worst] > tolerance:
            middle = first + 1 + worst
            keep[middle] = True
            spans += [(first, middle), (middle, last)]
    return np.nonzero(keep)[0]


def doublet_outcomes(wave, tests, vdd, share=REGENERATED):
    """Each test's verdict and timing. A test asks for a trip where the output sat on the other side of its first
    lobe at the start of its UI, and then held where the output stood on the lobe's side at the end. One that
    asks for nothing locks where the output ended on the other side, tripped from rest by a later lobe. Times are
    taken after the lobe's peak at the pins: the output's last half-supply crossing in the UI, and the latch's last
    regeneration to the lobe's side, where its differential voltage has reached share of its settled swing. A
    doublet rings where the latch regenerates more than once in the UI, turning back on a later lobe."""
    time, vin, pre, out = wave["time"], wave["vin"], wave["pre"], wave["v(out)"]
    moments = regenerated(time, pre, share, tests[0][0] * UI)
    sides = np.sign(np.interp(moments, time, pre)) if len(moments) else np.array([])
    edges = crossings(time, out, vdd / 2)
    results = []
    for index, key, level_share, sign in tests:
        start, stop = index * UI, (index + 1) * UI
        if stop > time[-1]:
            raise BenchError(f"UI {index} ends after the run")
        before, after = float(np.interp(start, time, out)), float(np.interp(stop, time, out))
        for moment, value in ((start, before), (stop, after)):
            if 0.1 * vdd < value < 0.9 * vdd:
                raise BenchError(f"output at {value:.3f} V at {moment * 1e12:.0f} ps, not settled")
        middle = start + LOBE_AFTER_RISE
        pin, peak = peak_between(time, vin, middle - 15e-12, middle + 15e-12, sign)
        inside = (moments > start) & (moments < stop)
        towards = moments[inside & (sides == sign)]
        crossed = edges[(edges > start) & (edges < stop)]
        asked = (before > vdd / 2) != (sign > 0)
        ended = (after > vdd / 2) == (sign > 0)
        results.append({"index": index, "key": key, "share": level_share, "sign": sign, "pin_mv": abs(pin) * 1e3,
                        "held": ended if asked else None, "locks": None if asked else not ended,
                        "rings": bool(np.count_nonzero(inside) > 1),
                        "output_ps": float((crossed[-1] - peak) * 1e12) if len(crossed) else None,
                        "decision_ps": float((towards[-1] - peak) * 1e12) if len(towards) else None})
    return results


def doublet_summary(results, shares_of):
    """Per case: the share of its own induced voltage from which it held at every larger share tried, whether it
    rang, whether a later lobe tripped it from rest, its pin peak at the largest share, and the output's and the
    latch's settled times at the smallest share from which it held, rising then falling. A share holds where no
    test that asked for a trip lost and one held at least, and a share where no test asked for a trip is passed
    over. A case that held down to a share and lost at the next one holds from their geometric mean, and one that
    held at no share gets the largest share times the ladder's step, and no times."""
    summary = {}
    for key, shares in shares_of.items():
        shares = sorted(set(shares), reverse=True)
        own = [result for result in results if result["key"] == key]
        held, lost = None, None
        for value in shares:
            tried = [result["held"] for result in own if result["share"] == value and result["held"] is not None]
            if not tried:
                continue
            if not all(tried):
                lost = value
                break
            held = value
        step = shares[0] / shares[1] if len(shares) > 1 else 1.0 / 0.85
        if held is None:
            hold = shares[0] * step
        else:
            hold = held if lost is None else math.sqrt(held * lost)
        times = {}
        if held is not None:
            for sign in (1, -1):
                found = [result for result in own if result["share"] == held and result["sign"] == sign
                         and result["held"]]
                times[sign] = found[0] if found else None
            for sign in (1, -1):
                if times[sign] is None:
                    times[sign] = times[-sign]
        top = [result["pin_mv"] for result in own if result["share"] == shares[0]]
        summary[key] = {"hold_share": hold, "rings": any(result["rings"] for result in own),
                        "locks": any(result["locks"] for result in own),
                        "pin_mv": max(top) if top else None,
                        "output_ps": [times[sign]["output_ps"] for sign in (1, -1)] if times else None,
                        "decision_ps": [times[sign]["decision_ps"] for sign in (1, -1)] if times else None}
    return summary


def doublet_batches(cases, run_ui):
    """Cases grouped so that each run holds at most run_ui UIs."""
    batches, batch, used = [], [], 0
    for case in cases:
        need = len(case[1])
        if batch and used + need > run_ui - FIRST_TEST_UI - 1:
            batches.append(batch)
            batch, used = [], 0
        batch.append(case)
        used += need
    return batches + ([batch] if batch else [])


def doublet_run(bench, cases, low=0.85, run_ui=DOUBLET_RUN_UI, samplers=LOBE_SAMPLERS):
    """The comparator on the driver's own doublets in the clocked window, in runs of at most run_ui UIs. cases are
    (key, emf) as doublet_tests takes them. Each case runs rising and falling at low of its own induced voltage,
    then falling again at its own, where its first lobe asks for nothing and a later lobe may trip it from rest;
    a case that did not hold at low runs once more at its own, rising and falling, and falling again where its
    first run left it nothing to trip from rest. Returns doublet_summary of every case."""
    keys = [key for key, _ in cases]
    if len(set(keys)) != len(keys):
        raise BenchError("a doublet case is given twice")
    emfs = dict(cases)
    results, number = [], 0

    def run(plans):
        nonlocal results, number
        for batch in doublet_batches([(key, plan, emfs[key]) for key, plan in plans], run_ui):
            tests, pieces, stop = doublet_tests(batch)
            wave = bench.transient(f"doublet_{number}", pieces, stop, track="clocked", step=LOBE_STEP,
                                   samplers=samplers)
            results += doublet_outcomes(wave, tests, bench.vdd)
            number += 1

    run([(key, [(low, 1), (low, -1), (1.0, -1)]) for key in keys])
    first = doublet_summary(results, {key: (low,) for key in keys})
    judged = {result["key"] for result in results if result["locks"] is not None}
    again = [key for key in keys if first[key]["hold_share"] > low]
    run([(key, [(1.0, 1), (1.0, -1)] + ([] if key in judged else [(1.0, -1)])) for key in again])
    return doublet_summary(results, {key: (1.0, low) for key in keys})


def later_after_peak(rows, overdrive_mv, columns=(1, 2)):
    """The later of a rising and a falling time (ps after the peak) of the lobe timing rows at an overdrive,
    linear between rows and held beyond them: the regenerated decisions by default, (3, 4) for the output."""
    overdrives = [row[0] for row in rows]
    return max(float(np.interp(overdrive_mv, overdrives, [row[column] for row in rows])) for column in columns)


def characterise_comparator(bench, width_ps=LOBE_PS, fall_ps=TRACK_EDGE):
    """Every comparator figure the model takes, at the bench's corner, with the decision timed on lobes of the
    given base width and the hand-over taken with the window falling from full to none over fall_ps."""
    print(f"rx_cmp: {bench.corner}, trip points at codes {', '.join(map(str, TRIM_CODES))} by ramps", flush=True)
    result = trip_points(bench)
    result["pin_gain"] = PIN_GAIN
    print(f"rx_cmp: {bench.corner}, hysteresis {result['hysteresis_mv']:.2f} mV, trim step "
          f"{result['trim_step_mv']:.3f} mV", flush=True)
    result.update(noise_part(bench))
    print(f"rx_cmp: {bench.corner}, delay against overdrive", flush=True)
    result.update(delay_run(bench, result["trip_up_mv"] * 1e-3, result["trip_down_mv"] * 1e-3, PIN_GAIN))
    print(f"rx_cmp: {bench.corner}, sensitivity curve", flush=True)
    curve = sensitivity_curve(bench, result["hysteresis_mv"] * 1e-3)
    for width, point in curve.items():
        result[f"sensitivity_{width}ps_mv"] = point["pin"] * 1e3
        result[f"sensitivity_{width}ps_emf_mv"] = point["emf"] * 1e3
    print(f"rx_cmp: {bench.corner}, decision timing on {width_ps:.1f} ps lobes", flush=True)
    rows, emfs, threshold = timing_run(bench, curve, width_ps)
    result["lobe_delay"] = [[round(value, 3) for value in row] for row in rows]
    result["lobe_delay_width_ps"] = round(width_ps, 3)
    result["lobe_delay_sensitivity_mv"] = round(threshold, 3)
    result["decision_ps"] = later_after_peak(rows, OVERDRIVE * 1e3)
    result["decision_overdrive_mv"] = OVERDRIVE * 1e3
    print(f"rx_cmp: {bench.corner}, hand-over with the window falling over {fall_ps * 1e12:.1f} ps", flush=True)
    found, overdrive = handover_run(bench, rows, emfs, width_ps, fall_ps)
    result["handover_ps"] = round(found, 3)
    result["handover_overdrive_mv"] = round(overdrive, 3)
    result["handover_fall_ps"] = round(fall_ps * 1e12, 3)
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="header in build/corners (tt, ss, ff, ss_cold, ...)")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "work" / "cmp"))
    parser.add_argument("--netlist", default=str(ROOT / "build" / "netlist" / "rx_cmp.spice"))
    parser.add_argument("--quick", action="store_true",
                        help="two trim codes, lobes of 15 and 20 ps, coarse search, no mismatch seeds")
    parser.add_argument("--seeds", type=int, default=SEEDS, help="mismatch seeds, 0 to skip")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    parser.add_argument("--table", help="figures file (default model/tables/rx_cmp_<corner>.json at tt/ss/ff)")
    args = parser.parse_args()
    workdir = Path(args.workdir) / args.corner
    workdir.mkdir(parents=True, exist_ok=True)
    bench = Bench(args.corner, workdir, args.netlist, args.jobs)
    steps = 4 if args.quick else 6
    widths = QUICK_WIDTHS_PS if args.quick else WIDTHS_PS
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs)

    # Static figures with the window held open; window runs that need no sensitivity go first
    print(f"rx_cmp bench: {args.corner}, window held open, rejection and doublets", flush=True)
    static = pool.submit(static_part, bench, args.quick)
    strong = 0.15
    reject = pool.submit(rejection, bench, strong, steps)
    variant = workdir / "rx_cmp_no_blanking.spice"
    variant.write_text(without_blanking(Path(args.netlist).read_text()))
    with_blank = pool.submit(doublet_case, bench, None, "blanking")
    without = pool.submit(doublet_case, bench, variant, "no_blanking")
    noise = pool.submit(noise_part, bench)
    headroom = pool.submit(headroom_part, bench)
    held_job = pool.submit(held_doublets, bench, drive_lobes(args.corner))

    # Sensitivity curve in the clocked window
    print(f"rx_cmp bench: {args.corner}, sensitivity curve", flush=True)
    curve = {width: pool.submit(sensitivity, bench, width * 1e-12, steps) for width in widths}
    result = {"corner": args.corner, "vdd": bench.vdd}
    emf, pin, saturated = reject.result()
    result["reject_other_emf_mv"] = emf * 1e3
    result["reject_other_mv"] = pin * 1e3
    result["reject_search_top_reached"] = saturated
    _, _, wave = rejection_case(bench, 0.02, strong)
    margins = blanking_end(wave, bench.vdd, UP_UI * UI)
    result["blanking_end_before_rise_ps"] = min(margins) * 1e12
    flipped, missed, second = with_blank.result()
    result.update(window_doublet_flipback=flipped, window_doublet_missed=missed, window_doublet_second_mv=second * 1e3)
    flipped, missed, _ = without.result()
    result.update(window_doublet_flipback_no_blanking=flipped, window_doublet_missed_no_blanking=missed)
    result.update(static.result())
    result.update(noise.result())
    result.update(headroom.result())
    held = held_job.result()
    result.update(held_figures(held))
    result["doublets"] = [[name, sign, round(pin * 1e3, 2), verdict] for name, sign, pin, verdict in held]
    for width, job in curve.items():
        emf, pin = job.result()
        result[f"sensitivity_{width}ps_mv"] = None if pin is None else pin * 1e3
        result[f"sensitivity_{width}ps_emf_mv"] = None if emf is None else emf * 1e3

    # Decision time at 5 mV overdrive on the 43 um lobe, and the hold at rest before any offset
    print(f"rx_cmp bench: {args.corner}, decision time", flush=True)
    base_emf = result[f"sensitivity_{LOBE_PS}ps_emf_mv"]
    base_pin = result[f"sensitivity_{LOBE_PS}ps_mv"]
    result["decision_ps"] = None
    result["decision_width_ps"] = LOBE_PS
    if base_emf is not None:
        emf = base_emf * 1e-3 * (base_pin + OVERDRIVE * 1e3) / base_pin
        after = decision_time(bench, LOBE_PS * 1e-12, emf, steps)
        result["decision_ps"] = None if after is None else after * 1e12
    result["hold_no_offset_sigma"] = hold_no_offset(result["hysteresis_mv"], result["noise_sigma_mv"])
    result["k_27ps"] = result[f"sensitivity_{LOBE_PS}ps_mv"] / result["hysteresis_mv"]
    result["k_sigma_mv"] = result["k_27ps"] * result["noise_sigma_mv"]

    # Offset over mismatch seeds against the trim range
    if not args.quick and args.seeds:
        print(f"rx_cmp bench: {args.corner}, {args.seeds} mismatch seeds", flush=True)
        mids = mismatch_part(bench, args.seeds, pool)
        nominal = result["codes"][16][2]
        margin = offset_margin(mids, result["trim_low_mv"] - nominal, result["trim_high_mv"] - nominal)
        worst = max(mids, key=abs)
        result.update(offset_worst_mv=worst, offset_sigma_mv=float(np.std(mids)), trim_margin_mv=margin,
                      seeds=len(mids))
    pool.shutdown()

    # Figures
    print(f"rx_cmp bench: {args.corner}, figures", flush=True)
    for key, value in result.items():
        if key in ("delay", "codes", "corner", "doublets"):
            continue
        print(f"{key} = {'none' if value is None else format(value, '.4g') if isinstance(value, float) else value}")
    print("delay against overdrive (mV, rise ps, fall ps)")
    for row in result["delay"]:
        print(f"  {row[0]:6.1f} {row[1]:7.2f} {row[2]:7.2f}")
    result["codes"] = {str(k): v for k, v in result["codes"].items()}
    result["generator"] = f"benches/rx_cmp_bench.py --corner {args.corner}{' --quick' if args.quick else ''}"
    table = args.table
    if table is None and args.corner in ("tt", "ss", "ff") and not args.quick:
        table = ROOT / "model" / "tables" / f"rx_cmp_{args.corner}.json"
    target = Path(table) if table else workdir / f"rx_cmp_{args.corner}.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(result, indent=1) + "\n")
    print(f"rx_cmp bench: figures written to {target}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"rx_cmp bench: {error}")
