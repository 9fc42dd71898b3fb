"""Comparator offset over mismatch"""
import math
import os
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lane import mismatch, ngspice, trim  # noqa: E402
from model import coil  # noqa: E402

SEEDS = range(1, 31)
MIDDLE = 16
SCAN = [trim.CODES - 1, *range(trim.CODES - 2, -1, -1), *range(1, trim.CODES)]

# Trim scan timing (s)
START = 800e-12
FORCE_HIGH = (400e-12, 600e-12)
DWELL = 100e-12
EDGE = 10e-12
SAMPLE_BEFORE = 2e-12

# Mission-mode ramps
TRACK_PERIOD = 125e-12
TRACK_EDGE = 15e-12
SAMPLER_PERIOD = 250e-12
SAMPLER_EDGE = 17e-12
SOURCE_OHMS = 100
TRIM_OHMS = 1000
MISSION_START = 800e-12
CLOCK_START = 700e-12
RESIDUAL_RATE = 30e-3 / 1e-9
BEFORE_RATE = 80e-3 / 1e-9
MOVE = 50e-12
PARK = 60e-12
PARK_MARGIN = 0.03
CODE_SETTLE = 100e-12
STEP_GUESS = 4e-3
RETRIES = 2
WIDEN = 2.5

# Transient steps of the scan and the ramps, the finer ones for a run whose time step collapses on the
# kit's devices
STEPS = {"trim": ("8p", "4p", "3p", "2p"), "ramps": ("4p", "2p", "1.5p")}


class OffsetError(Exception):
    """A waveform or scan that is missing, garbled or cut short."""


class TripError(Exception):
    """A comparator whose trip points can't be found, or that does not hold its state between them."""


# Waveform tables

def read_wave(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise OffsetError(f"no waveform file {path}")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    header = lines[0].split()
    if not header or header[0] != "time":
        raise OffsetError(f"{path}: the first line names no time column")
    missing = [name for name in names if name not in header]
    if missing:
        raise OffsetError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise OffsetError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != len(header):
            raise OffsetError(f"{path}:{number}: {len(row)} columns, the header has {len(header)}")
        rows.append(row)
    if len(rows) < 2:
        raise OffsetError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise OffsetError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise OffsetError(f"{path}: time does not run forwards")
    return {"time": data[:, 0], **{name: data[:, header.index(name)] for name in names}}


def crossings(time, value, level, rising):
    """Times where value crosses level in one direction, by linear interpolation."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(wave, name, when):
    time = wave["time"]
    if when < time[0] or when > time[-1]:
        raise OffsetError(f"{name} asked at {when:g} s, outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(when, time, wave[name]))


# Trim search

def scan_times():
    """Sampling instant at the end of each dwell of the scan."""
    return [START + (index + 1) * DWELL - SAMPLE_BEFORE for index in range(len(SCAN))]


def trip_codes(forced, states):
    """Up-trip and down-trip codes from the output states along SCAN.

    The output is forced high at the top code first, so it must have tripped down there. On the way
    down the first high state gives the up-trip code, and on the way back up the first low state gives
    the down-trip code.
    """
    states = [bool(state) for state in states]
    if not forced:
        raise trim.TrimError("the output did not follow the forcing pulse high")
    if len(states) != len(SCAN):
        raise OffsetError(f"{len(states)} scan states, the scan has {len(SCAN)} codes")
    top = trim.CODES - 1
    if states[0]:
        raise trim.TrimError(f"no trip down at code {top}: down-trip code outside the trim range")
    falling = states[1:trim.CODES]
    if not any(falling):
        raise trim.TrimError("no trip up at code 0: up-trip code outside the trim range")
    code_up = SCAN[1 + falling.index(True)]
    if not states[trim.CODES - 1]:
        raise trim.TrimError("trips down at code 0: down-trip code outside the trim range")
    rising = states[trim.CODES:]
    if all(rising):
        raise trim.TrimError(f"no trip down at code {top}: down-trip code outside the trim range")
    code_down = SCAN[trim.CODES + rising.index(False)]
    return code_up, code_down


def trim_code(code_up, code_down):
    return (code_up + code_down) // 2


# Ramp plans and trip points

@dataclass
class Window:
    """A slow ramp from start to stop (V), and where it lies in time once placed."""

    start: float
    stop: float
    rate: float
    begin: float = 0.0
    end: float = 0.0

    @property
    def rising(self):
        return self.stop > self.start

    def place(self, begin):
        self.begin = begin
        self.end = begin + abs(self.stop - self.start) / self.rate
        return self.end


@dataclass
class Section:
    """Trip points at one trim code: a slow ramp up through one window, then down through another."""

    code: int
    up: Window
    down: Window
    begin: float = 0.0
    end: float = 0.0
    parks: list = field(default_factory=list)


def window_around(centre, half, rate, rising):
    low, high = centre - half, centre + half
    return Window(low, high, rate) if rising else Window(high, low, rate)


def plan(sections):
    """PWL points of the differential input and of the trim code for a list of sections.

    The input parks well below the section's windows while the code changes, sweeps up through the up
    window, parks above it so the output holds high, and sweeps down through the down window.
    """
    low_parks = [min(s.up.start, s.down.stop) - PARK_MARGIN for s in sections]
    points = [(0.0, low_parks[0]), (MISSION_START, low_parks[0])]
    codes = [(0.0, sections[0].code)]
    now = MISSION_START
    for index, section in enumerate(sections):
        section.begin = now

        # Change the code while parked low
        if index > 0:
            park = min(low_parks[index - 1], low_parks[index])
            points += [(now + MOVE, park)]
            codes.append((now + MOVE, section.code))
            now += MOVE + CODE_SETTLE
            points += [(now, park)]

        # Sweep up through the up window
        now += MOVE
        points.append((now, section.up.start))
        now = section.up.place(now)
        points.append((now, section.up.stop))

        # Park high, sweep down through the down window and park low
        high_park = max(section.up.stop, section.down.start) + PARK_MARGIN
        now += MOVE
        points.append((now, high_park))
        section.parks = [(now, now + PARK, high_park, True)]
        now += PARK
        points.append((now, high_park))
        now += MOVE
        points.append((now, section.down.start))
        now = section.down.place(now)
        points.append((now, section.down.stop))
        now += MOVE
        points.append((now, low_parks[index]))
        section.parks.append((now, now + PARK, low_parks[index], False))
        now += PARK
        points.append((now, low_parks[index]))
        section.end = now
    return points, codes, now


def trip_point(wave, window, level):
    """Input at the output's last crossing of level inside the window's slow ramp, and the count of crossings.

    The output must be on its starting side when the ramp begins and on the far side when it ends, or
    else the trip lay outside the window and None is returned. Taking the last crossing skips any pulse
    that the output gives before it holds, and an output that pulses more than once and never holds
    fails.
    """
    rising = window.rising
    if (value_at(wave, "out", window.begin) > level) == rising:
        return None
    time = wave["time"]
    first = max(int(np.searchsorted(time, window.begin)) - 1, 0)
    last = int(np.searchsorted(time, window.end, side="right"))
    if last - first < 3:
        raise OffsetError(f"fewer than three time points between {window.begin:g} and {window.end:g} s")
    edges = []
    for direction in (rising, not rising):
        found = crossings(time[first:last], wave["out"][first:last], level, direction)
        edges.append(found[(found >= window.begin) & (found <= window.end)])
    if (value_at(wave, "out", window.end) > level) != rising:
        if len(edges[0]) > 1:
            raise TripError(f"output left its state {len(edges[0])} times between {window.start * 1e3:+.1f} and "
                            f"{window.stop * 1e3:+.1f} mV and fell back every time")
        return None
    if len(edges[0]) == 0:
        return None
    return value_at(wave, "vin", float(edges[0][-1])), len(edges[0]) + len(edges[1])


def unheld(wave, section, level):
    """Input of the first park of a section in which the output moved away from the park's side, or None.

    The input stands still beyond both windows during a park, so a comparator that holds its state
    never leaves the park's side there. A late trip that reaches the park's side inside it, or an output
    that stays on the far side, only means that a trip lay outside its window.
    """
    time = wave["time"]
    for begin, end, value, high in section.parks:
        first = max(int(np.searchsorted(time, begin)) - 1, 0)
        last = int(np.searchsorted(time, end, side="right"))
        if last - first < 3:
            raise OffsetError(f"fewer than three time points between {begin:g} and {end:g} s")
        away = crossings(time[first:last], wave["out"][first:last], level, not high)
        if np.any((away >= begin) & (away <= end)):
            return value
    return None


def midpoint(up, down):
    if not (math.isfinite(up) and math.isfinite(down)):
        raise OffsetError(f"trip points {up!r} and {down!r} are not both numbers")
    if up <= down:
        raise TripError(f"up-trip {up * 1e3:.2f} mV is not above down-trip {down * 1e3:.2f} mV")
    return (up + down) / 2


def worst(values):
    """Largest magnitude among the values; an empty or non-numeric list has none."""
    values = list(values)
    if not values or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise OffsetError(f"no worst of {values!r}")
    return max(abs(value) for value in values)


# Decks

def coil_stand_in():
    """Receive coil at rest from the coil model, two sections with the induced voltage between them."""
    halves = coil.half_inductances(coil.RX_COIL)
    resistance = coil.resistance(coil.RX_COIL)
    caps = coil.capacitance(coil.RX_COIL)
    substrate = caps["substrate"] * 1e-15
    winding = caps["winding"] * 1e-15
    side = (caps["neighbours"]["E"] + caps["neighbours"]["W"]) * 1e-15
    coupling = halves[0, 1] / math.sqrt(halves[0, 0] * halves[1, 1])
    lines = [f"Rcoil_p inp coil_p {{{resistance / 2:.6g}*res_scale}}",
             f"Lcoil_p coil_p emf_p {halves[0, 0]:.6g}",
             f"Lcoil_n emf_n coil_n {halves[1, 1]:.6g}",
             f"Rcoil_n coil_n inn {{{resistance / 2:.6g}*res_scale}}",
             f"Kcoil Lcoil_p Lcoil_n {coupling:.6g}"]

    # Put a quarter of the substrate and idle-neighbour capacitance on each node, the middle split in two
    for node in ("inp", "emf_p", "emf_n", "inn"):
        lines.append(f"Csub_{node} {node} 0 {{{(substrate + side) / 4:.6g}*cap_scale}}")
    lines.append(f"Cwinding inp inn {{{winding:.6g}*cap_scale}}")
    return "\n".join(lines)


def pwl(points):
    return "pwl(" + " ".join(f"{time * 1e12:.3f}p {value:.6g}" for time, value in points) + ")"


def trim_sources(codes):
    """Trim pins driven from the code steps, every bit through a resistor with real edges."""
    lines = []
    for bit in range(5):
        points = [(0.0, (codes[0][1] >> bit) & 1)]
        for when, code in codes[1:]:
            level = (code >> bit) & 1
            if level != points[-1][1]:
                points += [(when, points[-1][1]), (when + EDGE, level)]
        text = " ".join(f"{time * 1e12:.3f}p {{vdd*{level}}}" for time, level in points)
        lines.append(f"Vtrim{bit} trim{bit}_src 0 pwl({text})")
        lines.append(f"Rtrim{bit} trim{bit}_src trim{bit} {{{TRIM_OHMS}*res_scale}}")
    return "\n".join(lines)


COMMON = """.include {cells}
.include {header}
.options rshunt=1e9
Vsupply vdd 0 pwl(0 0 100p {{vdd}})
Xbias vcm nbias vdd 0 rx_bias
{coil}
Vemf emf_p emf_n {emf}
{trims}
Vtrack track_src 0 {track}
Rtrack track_src track {{{ohms}*res_scale}}
Xcmp inp inn trim0 trim1 trim2 trim3 trim4 track vcm nbias out vdd 0 rx_cmp
Croute out 0 {{1f*cap_scale}}
Vck ck_src 0 {ck}
Vckb ckb_src 0 {ckb}
Rck ck_src ck {{{ohms}*res_scale}}
Rckb ckb_src ckb {{{ohms}*res_scale}}
Xeven out ck q_even vdd 0 rx_samp
Xodd out ckb q_odd vdd 0 rx_samp
Cq_even q_even 0 {{1f*cap_scale}}
Cq_odd q_odd 0 {{1f*cap_scale}}
.control
set wr_singlescale
set wr_vecnames
tran STEP {stop} uic
let vin = v(inp) - v(inn)
wrdata {wave} vin v(out) v(vdd)
quit
.endc
.end
"""


def trim_deck(title, cells, header, stop):
    """Track held high and the samplers' clocks stopped, input at rest after one forcing pulse."""
    # Force the output high once at the top code, so that the scan starts from a known state
    high = [(0.0, 0.0), (FORCE_HIGH[0], 0.0), (FORCE_HIGH[0] + 20e-12, trim.FORCE_V),
            (FORCE_HIGH[1], trim.FORCE_V), (FORCE_HIGH[1] + 20e-12, 0.0)]
    codes = [(0.0, SCAN[0])] + [(START + index * DWELL, code) for index, code in enumerate(SCAN) if index > 0]
    body = COMMON.format(cells=cells, header=header, coil=coil_stand_in(), emf=pwl(high), trims=trim_sources(codes),
                         track="pwl(0 0 100p {vdd})", ck="0", ckb="pwl(0 0 100p {vdd})", ohms=SOURCE_OHMS,
                         stop=f"{stop * 1e12:.0f}p", wave="scan.txt")
    return f"{title}\n{body}"


def mission_deck(title, cells, header, points, codes, stop):
    """Track clocked as in mission mode and the samplers clocked at half rate.

    Track is held high until the bias has settled, because track edges during bias start-up stall the
    time step at the fast corner.
    """
    low = TRACK_PERIOD / 2 - TRACK_EDGE
    track = (f"pulse({{vdd}} 0 {CLOCK_START * 1e12:g}p {TRACK_EDGE * 1e12:g}p {TRACK_EDGE * 1e12:g}p "
             f"{low * 1e12:g}p {TRACK_PERIOD * 1e12:g}p)")
    width = SAMPLER_PERIOD / 2 - SAMPLER_EDGE
    delay = CLOCK_START + TRACK_PERIOD / 2 - SAMPLER_EDGE / 2
    timing = f"{delay * 1e12:g}p {SAMPLER_EDGE * 1e12:g}p {SAMPLER_EDGE * 1e12:g}p {width * 1e12:g}p {SAMPLER_PERIOD * 1e12:g}p"
    body = COMMON.format(cells=cells, header=header, coil=coil_stand_in(), emf=pwl(points), trims=trim_sources(codes),
                         track=track, ck=f"pulse(0 {{vdd}} {timing})", ckb=f"pulse({{vdd}} 0 {timing})", ohms=SOURCE_OHMS,
                         stop=f"{stop * 1e12:.0f}p", wave="ramps.txt")
    return f"{title}\n{body}"


# One seed

@dataclass
class Estimate:
    """Trim step and hysteresis learnt from the seeds so far, to place the next seed's windows.

    The hysteresis is kept per code of the trim scan's span between trip codes, since it follows that
    span from seed to seed more closely than it stays constant.
    """

    steps: list = field(default_factory=list)
    hysteresis: list = field(default_factory=list)

    @property
    def step(self):
        return float(np.median(self.steps)) if self.steps else STEP_GUESS

    def half(self, code_up, code_down):
        span = max(code_down - code_up, 1)
        if self.hysteresis:
            return float(np.median(self.hysteresis)) * span
        return span * self.step / 2

    def learn(self, code_up, code_down, trips):
        span = max(code_down - code_up, 1)
        for up, down in trips.values():
            self.hysteresis.append((up - down) / 2 / span)

        # Take the step only from midpoints a few codes apart, since the hysteresis in mission mode is
        # not the hysteresis of the trim scan
        low, high = min(trips), max(trips)
        if high - low >= 3:
            self.steps.append((sum(trips[high]) - sum(trips[low])) / 2 / (high - low))


def predicted_trips(code, code_up, code_down, estimate):
    """Expected up and down trip points (V) at a code, from the trip codes."""
    centre = (code - (code_up + code_down) / 2) * estimate.step
    half = estimate.half(code_up, code_down)
    return centre + half, centre - half


def section_for(code, code_up, code_down, estimate, rate, widen):
    up, down = predicted_trips(code, code_up, code_down, estimate)
    if estimate.hysteresis:
        spread = 6e-3 + 0.25 * max(abs(up), abs(down))
    else:
        spread = 15e-3 + 0.5 * max(abs(up), abs(down))
    half = spread * widen
    return Section(code, window_around(up, half, rate, True), window_around(down, half, rate, False))


class Bench:
    def __init__(self, header, netlist, folder):
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.folder = Path(folder).resolve()
        self.text = self.netlist.read_text()
        self.estimate = Estimate()
        self.cpu = {"trim": 0.0, "ramps": 0.0}
        self.finer = {"trim": 0, "ramps": 0}

    def simulate(self, part, deck, folder, name):
        """Run a deck, again with a finer step if the time step collapses.

        A step that collapsed once is not tried again for the later seeds, since the same corner
        tends to collapse it again.
        """
        before = cpu_minutes()
        try:
            steps = STEPS[part][self.finer[part]:]
            for step in steps:
                try:
                    ngspice.run(deck.replace("tran STEP ", f"tran {step} "), folder, name)
                    return
                except ngspice.SimulationError as problem:
                    if "timestep too small" not in str(problem).lower() or step == steps[-1]:
                        raise
                    self.finer[part] += 1
                    print(f"{folder.name}: {name} stalled at a {step} step, rerun finer", flush=True)
        finally:
            self.cpu[part] += cpu_minutes() - before

    def seed_folder(self, seed):
        folder = self.folder / f"seed{seed:02d}"
        folder.mkdir(parents=True, exist_ok=True)
        return folder

    def cells(self, seed):
        """Cells with this seed's mismatch, written ahead of the header so that its seed option is the first."""
        text, _ = mismatch.with_mismatch(self.text, seed)
        path = self.seed_folder(seed) / "cells.spice"
        path.write_text(text + "\n")
        return path

    def trim(self, seed, cells):
        folder = self.seed_folder(seed)
        times = scan_times()
        stop = times[-1] + SAMPLE_BEFORE
        self.simulate("trim", trim_deck(f"Comparator trim scan, seed {seed}", cells, self.header, stop), folder, "scan")
        wave = read_wave(folder / "scan.txt", ["v(out)", "v(vdd)"])
        wave["out"] = wave["v(out)"]
        half = value_at(wave, "v(vdd)", times[0]) / 2
        forced = value_at(wave, "out", FORCE_HIGH[1]) > half
        states = [value_at(wave, "out", when) > half for when in times]
        return trip_codes(forced, states)

    def ramps(self, seed, cells, sections, attempt):
        folder = self.seed_folder(seed)
        points, codes, stop = plan(sections)
        name = f"ramps{attempt}"
        deck = mission_deck(f"Comparator trip points in mission mode, seed {seed}", cells, self.header, points, codes, stop)
        self.simulate("ramps", deck.replace("ramps.txt", f"{name}.txt"), folder, name)
        wave = read_wave(folder / f"{name}.txt", ["vin", "v(out)", "v(vdd)"])
        wave["out"] = wave["v(out)"]
        level = value_at(wave, "v(vdd)", MISSION_START) / 2
        found = {}
        for section in sections:
            lost = unheld(wave, section, level)
            if lost is not None:
                raise TripError(f"code {section.code}: output changed state with the input held at {lost * 1e3:+.0f} mV")
            found[section.code] = (trip_point(wave, section.up, level), trip_point(wave, section.down, level))
        return found

    def trips(self, seed, cells, code_up, code_down, codes):
        """Up and down trip points at each code, widening a window that missed its trip."""
        rates = {code: RESIDUAL_RATE if index == 0 else BEFORE_RATE for index, code in enumerate(codes)}
        widen = {code: 1.0 for code in codes}
        result = {}
        for attempt in range(RETRIES + 1):
            todo = [code for code in codes if code not in result]
            sections = [section_for(code, code_up, code_down, self.estimate, rates[code], widen[code]) for code in todo]
            for code, (up, down) in self.ramps(seed, cells, sections, attempt).items():
                if up is None or down is None:
                    print(f"seed {seed}: code {code} trip outside its window, widened", flush=True)
                    widen[code] *= WIDEN
                    continue
                result[code] = (up[0], down[0])
                if up[1] + down[1] > 2:
                    print(f"seed {seed}: code {code} output gave {up[1] + down[1] - 2} extra edges "
                          f"before holding", flush=True)
            if len(result) == len(codes):
                return result
        missed = [code for code in codes if code not in result]
        raise TripError(f"no trip at codes {missed} within {WIDEN ** RETRIES:g} times the predicted window")


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def main():
    def need(name):
        if name not in os.environ:
            raise SystemExit(f"offset: {name} is not set")
        return os.environ[name]

    bench = Bench(need("SIGNOFF_HEADER"), need("SIGNOFF_NETLIST"), need("SIGNOFF_DIR"))
    print(f"offset: corner {need('SIGNOFF_CORNER')}, vdd {need('SIGNOFF_VDD')} V, "
          f"wire scale {os.environ.get('SIGNOFF_WIRE_SCALE', '1.0')}, {len(SEEDS)} seeds", flush=True)
    residuals, befores, hysteresis, failed = [], [], [], []
    for seed in SEEDS:
        cells = bench.cells(seed)

        # Trim with track held high
        try:
            code_up, code_down = bench.trim(seed, cells)
        except trim.TrimError as problem:
            print(f"seed {seed}: trim failed, {problem}", flush=True)
            failed.append(seed)
            continue

        # Take trip points at the trimmed code and at the middle code
        code = trim_code(code_up, code_down)
        codes = [code] if code == MIDDLE else [code, MIDDLE]
        try:
            trips = bench.trips(seed, cells, code_up, code_down, codes)
            residual = midpoint(*trips[code])
            before = midpoint(*trips[MIDDLE])
        except TripError as problem:
            print(f"seed {seed}: trip codes {code_up} and {code_down}, trim {code}, failed: {problem}", flush=True)
            failed.append(seed)
            continue
        bench.estimate.learn(code_up, code_down, trips)
        half = (trips[code][0] - trips[code][1]) / 2
        residuals.append(residual)
        befores.append(before)
        hysteresis.append(half)
        print(f"seed {seed}: trip codes {code_up} and {code_down}, trim {code}, "
              f"residual {residual * 1e3:+.2f} mV (trips {trips[code][0] * 1e3:+.2f}/{trips[code][1] * 1e3:+.2f}), "
              f"before {before * 1e3:+.2f} mV, hysteresis {half * 1e3:.2f} mV, "
              f"{cpu_minutes():.2f} CPU min so far", flush=True)

    print(f"failed_seeds = {len(failed)}")
    print(f"seeds = {len(residuals)}")
    if failed:
        print(f"offset: seeds {failed} failed, so the residual has no value")
        print("residual_mv = untrimmed")
        if residuals:
            print(f"residual_measured_mv = {worst(residuals) * 1e3:.3f}")
    else:
        print(f"residual_mv = {worst(residuals) * 1e3:.3f}")
    if befores:
        print(f"before_mv = {worst(befores) * 1e3:.3f}")
        print(f"hysteresis_min_mv = {min(hysteresis) * 1e3:.3f}")
        print(f"mission_step_mv = {bench.estimate.step * 1e3:.3f}")
    print(f"cpu_trim_minutes = {bench.cpu['trim']:.2f}")
    print(f"cpu_ramps_minutes = {bench.cpu['ramps']:.2f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")


if __name__ == "__main__":
    main()
