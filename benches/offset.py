"""Comparator offset over mismatch"""
import math
import os
import re
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lane import mismatch, ngspice, trim  # noqa: E402
from model import coil  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import rx_cmp_bench  # noqa: E402

SEEDS = range(1, 31)
FAILED_SEEDS_TO_STOP = 3
MIDDLE = 16
STRIDE = 4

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
APPROACH_RATE = 0.15e-3 / 1e-12
PARK = 60e-12
PARK_MARGIN = 0.03
CODE_SETTLE = 100e-12
STEP_GUESS = 4e-3
RETRIES = 1
OVERLAP = 2e-3
REACH = 15e-3
DECIDE = 2 * TRACK_PERIOD
# Mission-mode step from a code this far from the middle, for the first seeds
STEP_SPAN = 8
STEP_SAMPLES = 3

# Retrim scan with the window clocked: each code is held for two windows and read in the middle of a
# closed window, where the output holds the last decision
CLOCKED_DWELL = 2 * TRACK_PERIOD
CLOCKED_BEFORE = 50e-12

# Operating point: track held high, then low, each read after the bias and the state have settled
OP_HIGH = 1.45e-9
OP_FALL = 1.5e-9
OP_LOW = 2.45e-9
OP_STOP = 2.5e-9

# Tail and bias devices that must stay saturated, read with track high and with track low
HEADROOM_DEVICES = {
    "rx_bias": ("Mref", "Mcore_ref", "Mcore_wide", "Mload_d", "Mload_o", "Mcopy"),
    "rx_cmp": ("Mlin_tail_p", "Mlin_tail_n", "Mtail1", "Mtail2", "Mtail3", "Mlatch_tail", "Mhold_tail"),
}
TRACK_HIGH_ONLY = ()
INSTANCES = {"rx_bias": "Xbias", "rx_cmp": "Xcmp"}
NETS = {"rx_bias": "vcm nbias vdd 0",
        "rx_cmp": "inp inn trim0 trim1 trim2 trim3 trim4 track vcm nbias out vdd 0"}

# Transient steps of the scan and the ramps, the finer ones for a run whose time step collapses on the
# kit's devices
STEPS = {"trim": ("8p", "4p", "3p", "2p"), "ramps": ("4p", "3p", "2p", "1.5p")}

# Reruns of a stalled deck at the same step, each with a time point just past one more stall
STALLS = 3
BREAK_AFTER = 0.5e-12
STALL_REPORT = re.compile(r"timestep too small; time = ([-+0-9.eE]+)", re.IGNORECASE)

# Stalled decks after which the later decks start one step finer. An 8p scan collapses in about 40% of
# the decks at tt but never at ss, and at tt a 4p scan costs only 8% more than a clean 8p one.
DROP_AFTER = {"trim": 2, "ramps": 8}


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

def scan_codes(stride):
    """Top code, every stride-th code down to 0, then every stride-th code back up to the top."""
    top = trim.CODES - 1
    return [top, *range(top - stride, 0, -stride), 0, *range(stride, top, stride), top]


SCAN = scan_codes(1)
COARSE = scan_codes(STRIDE)


def scan_times(codes, clocked=False):
    """Sampling instant at the end of each dwell of a scan."""
    dwell, before = (CLOCKED_DWELL, CLOCKED_BEFORE) if clocked else (DWELL, SAMPLE_BEFORE)
    return [START + (index + 1) * dwell - before for index in range(len(codes))]


def trip_codes(forced, states, codes=SCAN):
    """Up-trip and down-trip codes from the output states along a scan from the top code to 0 and back.

    The output is forced high at the top code first, so it must have tripped down there. On the way
    down the first high state gives the up-trip code, and on the way back up the first low state gives
    the down-trip code. On a coarse scan these are the first coarse codes past each trip.
    """
    states = [bool(state) for state in states]
    if not forced:
        raise trim.TrimError("the output did not follow the forcing pulse high")
    if len(states) != len(codes):
        raise OffsetError(f"{len(states)} scan states, the scan has {len(codes)} codes")
    top = trim.CODES - 1
    turn = codes.index(0)
    if states[0]:
        raise trim.TrimError(f"no trip down at code {top}: down-trip code outside the trim range")
    falling = states[1:turn + 1]
    if not any(falling):
        raise trim.TrimError("no trip up at code 0: up-trip code outside the trim range")
    code_up = codes[1 + falling.index(True)]
    if not states[turn]:
        raise trim.TrimError("trips down at code 0: down-trip code outside the trim range")
    rising = states[turn + 1:]
    if all(rising):
        raise trim.TrimError(f"no trip down at code {top}: down-trip code outside the trim range")
    code_down = codes[turn + 1 + rising.index(False)]
    return code_up, code_down


def refine_codes(coarse_up, coarse_down, stride=STRIDE):
    """Codes of the refining scan and the index of its first code on the way up.

    Each part starts one code beyond the coarse code before the trip and steps one code at a time to one
    code past the coarse trip. Every code that can trip is then reached by a single step as in the full
    scan, since a trip near the end of a dwell depends on the size of the step into it.
    """
    top = trim.CODES - 1
    falling = list(range(min(coarse_up + stride + 1, top - 1), max(coarse_up - 2, -1), -1))
    rising = list(range(max(coarse_down - stride - 1, 0), min(coarse_down + 2, trim.CODES)))
    return [top, *falling, *rising], 1 + len(falling)


def refined_trips(forced, states, codes, turn):
    """Trip codes from a refining scan, or None if a trip lies outside the codes that it visits."""
    states = [bool(state) for state in states]
    if len(states) != len(codes):
        raise OffsetError(f"{len(states)} scan states, the scan has {len(codes)} codes")
    falling, rising = states[1:turn], states[turn:]
    if not forced or states[0] or falling[0] or True not in falling or not rising[0] or False not in rising:
        return None
    return codes[1 + falling.index(True)], codes[turn + rising.index(False)]


def trim_code(code_up, code_down):
    # Round a half code to the even one, as the logic's trim search does
    return round((code_up + code_down) / 2)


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
    """Trip points at one trim code: a slow ramp up through one window, then down through another.

    A section may leave out either window, and its parks also clear the levels in clear (V), which are
    trip points taken before.
    """

    code: int
    up: Window = None
    down: Window = None
    begin: float = 0.0
    end: float = 0.0
    parks: list = field(default_factory=list)
    clear: list = field(default_factory=list)

    def park_levels(self):
        levels = [*self.clear]
        for window in (self.up, self.down):
            if window is not None:
                levels += [window.start, window.stop]
        if not levels:
            raise OffsetError(f"code {self.code}: a section with no window and nothing to clear")
        return min(levels) - PARK_MARGIN, max(levels) + PARK_MARGIN


def window_around(centre, half, rate, rising):
    low, high = centre - half, centre + half
    return Window(low, high, rate) if rising else Window(high, low, rate)


def approach(start, stop):
    """Time (s) of a move from start to stop (V) towards a trip point: MOVE, or longer at APPROACH_RATE."""
    return max(MOVE, abs(stop - start) / APPROACH_RATE)


def plan(sections):
    """PWL points of the differential input and of the trim code for a list of sections.

    The input parks well below the section's windows while the code changes, sweeps up through the up
    window, parks above it so the output holds high, and sweeps down through the down window. Where a
    window is left out the input moves straight to the next park.
    """
    low_parks = [section.park_levels()[0] for section in sections]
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

        # Approach the up window slowly, since a fast step overshoots through the linear stage's peaking
        if section.up is not None:
            now += approach(points[-1][1], section.up.start)
            points.append((now, section.up.start))
            now = section.up.place(now)
            points.append((now, section.up.stop))

        # Park high, sweep down through the down window and park low
        high_park = section.park_levels()[1]
        now += MOVE
        points.append((now, high_park))

        # Wait two decisions on a park reached without a window, since the input crossed the trip faster
        # than the comparator decides
        if section.up is None:
            now += DECIDE
            points.append((now, high_park))
        section.parks = [(now, now + PARK, high_park, True)]
        now += PARK
        points.append((now, high_park))
        if section.down is not None:
            now += approach(high_park, section.down.start)
            points.append((now, section.down.start))
            now = section.down.place(now)
            points.append((now, section.down.stop))
        now += MOVE
        points.append((now, low_parks[index]))
        if section.down is None:
            now += DECIDE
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


def missed_side(wave, window, level):
    """Where a trip that the window missed lies: -1 before its start, +1 past its stop.

    0 means that the output was already on the far side at the end of the park before the window, so
    the opposite trip lay beyond that park and the window itself tells nothing.
    """
    rising = window.rising
    if (value_at(wave, "out", window.begin - MOVE) > level) == rising:
        return 0
    if (value_at(wave, "out", window.begin) > level) == rising:
        return -1
    return 1


def moved(window, side):
    """Window for a retry, reaching past the side on which the trip was missed and overlapping the old one."""
    sign = 1 if window.rising else -1
    reach = max(REACH, abs(window.stop - window.start) / 2)
    if side < 0:
        return Window(window.start - sign * reach, window.start + sign * OVERLAP, window.rate)
    if side > 0:
        return Window(window.stop - sign * OVERLAP, window.stop + sign * reach, window.rate)
    return Window(window.start, window.stop, window.rate)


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


def hold_margins(seeds, sigma, step):
    """Worst hold margins in units of the noise over the seeds, each seed with its own hysteresis and residual.

    seeds maps a seed to its (hysteresis, residual) in V. Returns ((margin, seed), (check margin, seed)): the
    margin at rest is (Vhys - |Xres|) / sigma, and the training's check moves every trim by two steps, which
    takes 2 step more.
    """
    if not seeds:
        raise OffsetError("no seed to take a hold margin from")
    for name, value in (("sigma", sigma), ("step", step)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise OffsetError(f"{name} {value!r} is not a positive number")
    rest, check = [], []
    for seed, pair in seeds.items():
        try:
            hysteresis, residual = pair
        except (TypeError, ValueError):
            raise OffsetError(f"seed {seed}: {pair!r} is not a hysteresis and a residual") from None
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in pair) or hysteresis <= 0:
            raise OffsetError(f"seed {seed}: hysteresis {hysteresis!r} and residual {residual!r} are not valid")
        rest.append(((hysteresis - abs(residual)) / sigma, seed))
        check.append(((hysteresis - 2 * step - abs(residual)) / sigma, seed))
    return min(rest), min(check)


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


def with_breaks(points, breaks):
    """PWL points with a corner added at each break time, on the line between its neighbours.

    The waveform does not change, but ngspice stops at every corner and starts again with a short step.
    """
    points = sorted(points)
    for when in sorted(breaks):
        if not (math.isfinite(when) and when > points[0][0]):
            raise OffsetError(f"break at {when!r} s is not inside the waveform")
        times = [time for time, _ in points]
        if any(abs(when - time) < 1e-15 for time in times):
            continue
        if when > times[-1]:
            points.append((when, points[-1][1]))
            continue
        value = float(np.interp(when, times, [value for _, value in points]))
        points.insert(int(np.searchsorted(times, when)), (when, value))
    return points


def stall_time(log):
    """Time (s) of the last point that ngspice accepted before its time step collapsed, from its log."""
    log = Path(log)
    if not log.is_file():
        raise OffsetError(f"no log {log}")
    found = STALL_REPORT.findall(log.read_text())
    if not found:
        raise OffsetError(f"{log}: no time at which the time step collapsed")
    try:
        when = float(found[-1].rstrip(",."))
    except ValueError:
        raise OffsetError(f"{log}: stall time {found[-1]!r} is not a number") from None
    if not (math.isfinite(when) and when >= 0):
        raise OffsetError(f"{log}: stall time {when!r} is not a time in the run")
    return when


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


def trim_deck(title, cells, header, stop, scan, breaks=(), clocked=False):
    """Input at rest after one forcing pulse, with track held high and the samplers' clocks stopped as in
    the Trim step, or with both clocked from CLOCK_START as in the Retrim step."""
    # Force the output high once at the top code, so that the scan starts from a known state
    high = [(0.0, 0.0), (FORCE_HIGH[0], 0.0), (FORCE_HIGH[0] + 20e-12, trim.FORCE_V),
            (FORCE_HIGH[1], trim.FORCE_V), (FORCE_HIGH[1] + 20e-12, 0.0)]
    dwell = CLOCKED_DWELL if clocked else DWELL
    codes = [(0.0, scan[0])] + [(START + index * dwell, code) for index, code in enumerate(scan) if index > 0]
    emf = pwl(with_breaks(high, breaks))
    if clocked:
        track, ck, ckb = clocks()
    else:
        track, ck, ckb = "pwl(0 0 100p {vdd})", "0", "pwl(0 0 100p {vdd})"
    body = COMMON.format(cells=cells, header=header, coil=coil_stand_in(), emf=emf, trims=trim_sources(codes),
                         track=track, ck=ck, ckb=ckb, ohms=SOURCE_OHMS, stop=f"{stop * 1e12:.0f}p", wave="scan.txt")
    return f"{title}\n{body}"


def clocks():
    """Track and sampler clock sources of mission mode, track held high until CLOCK_START."""
    low = TRACK_PERIOD / 2 - TRACK_EDGE
    track = (f"pulse({{vdd}} 0 {CLOCK_START * 1e12:g}p {TRACK_EDGE * 1e12:g}p {TRACK_EDGE * 1e12:g}p "
             f"{low * 1e12:g}p {TRACK_PERIOD * 1e12:g}p)")
    width = SAMPLER_PERIOD / 2 - SAMPLER_EDGE
    delay = CLOCK_START + TRACK_PERIOD / 2 - SAMPLER_EDGE / 2
    timing = f"{delay * 1e12:g}p {SAMPLER_EDGE * 1e12:g}p {SAMPLER_EDGE * 1e12:g}p {width * 1e12:g}p {SAMPLER_PERIOD * 1e12:g}p"
    return track, f"pulse(0 {{vdd}} {timing})", f"pulse({{vdd}} 0 {timing})"


def mission_deck(title, cells, header, points, codes, stop, breaks=()):
    """Track clocked as in mission mode and the samplers clocked at half rate.

    Track is held high until the bias has settled, because track edges during bias start-up stall the
    time step at the fast corner.
    """
    track, ck, ckb = clocks()
    emf = pwl(with_breaks(points, breaks))
    body = COMMON.format(cells=cells, header=header, coil=coil_stand_in(), emf=emf, trims=trim_sources(codes),
                         track=track, ck=ck, ckb=ckb, ohms=SOURCE_OHMS,
                         stop=f"{stop * 1e12:.0f}p", wave="ramps.txt")
    return f"{title}\n{body}"


# Operating point

def device_nodes(netlist, cell, device):
    """Drain, source and polarity (+1 nmos, -1 pmos) of a device of a cell, named as the top level sees them."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\.ends", netlist)
    if body is None:
        raise OffsetError(f"no subcircuit {cell} in the netlist")
    ports = body.group(1).split()
    nets = NETS[cell].split()
    if len(ports) != len(nets):
        raise OffsetError(f"{cell} has {len(ports)} ports, the operating-point deck connects {len(nets)}")
    line = re.search(rf"(?im)^N{device}\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+(\S+)", body.group(2))
    if line is None:
        raise OffsetError(f"no device {device} in {cell}")
    drain, source, model = line.groups()
    if not model.lower().startswith(("nmos", "pmos")):
        raise OffsetError(f"{cell} {device}: model {model} is neither nmos nor pmos")

    def net(name):
        if name in ports:
            outer = nets[ports.index(name)]
            return None if outer == "0" else f"v({outer})"
        return f"v({INSTANCES[cell].lower()}.{name.lower()})"

    return net(drain), net(source), (1 if model.lower().startswith("nmos") else -1)


def saturation_vector(cell, device):
    return f"@n.{INSTANCES[cell].lower()}.n{device.lower()}[vdssat]"


def op_deck(cells, header, vectors):
    """Comparator at rest at code 16, track held high and then low."""
    trims = "\n".join(f"Vtrim{bit} trim{bit} 0 {{vdd*{(trim.CODES // 2) >> bit & 1}}}" for bit in range(5))
    return f"""Comparator operating point of the tails and bias devices
.include {cells}
.include {header}
.options rshunt=1e9
Vsupply vdd 0 pwl(0 0 100p {{vdd}})
Xbias {NETS["rx_bias"]} rx_bias
{coil_stand_in()}
Vemf emf_p emf_n 0
{trims}
Vtrack track 0 pwl(0 0 100p {{vdd}} {OP_FALL * 1e12:g}p {{vdd}} {OP_FALL * 1e12 + 20:g}p 0)
Xcmp {NETS["rx_cmp"]} rx_cmp
Croute out 0 {{1f*cap_scale}}
.control
save {" ".join(vectors)}
tran 2p {OP_STOP * 1e12:g}p uic
set wr_singlescale
set wr_vecnames
wrdata op.txt {" ".join(vectors)}
quit
.endc
.end
"""


def op_vectors(netlist, devices=None):
    """Every vector that the headroom of the devices needs, and each device's (drain, source, sign, vdsat)."""
    devices = devices or HEADROOM_DEVICES
    reads, vectors = {}, []
    for cell, names in devices.items():
        for device in names:
            drain, source, sign = device_nodes(netlist, cell, device)
            reads[cell, device] = (drain, source, sign, saturation_vector(cell, device))
            vectors += [name for name in (drain, source, reads[cell, device][3]) if name and name not in vectors]
    return vectors, reads


def headroom(wave, reads, instants=((OP_HIGH, "track high"), (OP_LOW, "track low"))):
    """Smallest Vds - Vdsat (V) of each device over the instants, with the state where it was smallest."""
    rows = {}
    for key, (drain, source, sign, saturation) in reads.items():
        for when, state in instants:
            if key[1] in TRACK_HIGH_ONLY and state != "track high":
                continue
            drain_v = value_at(wave, drain, when) if drain else 0.0
            source_v = value_at(wave, source, when) if source else 0.0
            spare = sign * (drain_v - source_v) - abs(value_at(wave, saturation, when))
            if key not in rows or spare < rows[key][0]:
                rows[key] = (spare, state)
    if not rows:
        raise OffsetError("no device to read")
    return rows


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


def ramp_codes(code, steps_learnt):
    """Codes whose trip points a seed's ramps take: the retrimmed code and the middle code, and, until
    STEP_SAMPLES steps are learnt, a code STEP_SPAN from the middle on the far side of the retrimmed code, since
    seeds trimmed near the middle give no step."""
    codes = [code] if code == MIDDLE else [code, MIDDLE]
    if steps_learnt < STEP_SAMPLES:
        codes.append(MIDDLE - STEP_SPAN if code >= MIDDLE else MIDDLE + STEP_SPAN)
    return codes


def predicted_trips(code, code_up, code_down, estimate):
    """Expected up and down trip points (V) at a code, from the trip codes."""
    centre = (code - (code_up + code_down) / 2) * estimate.step
    half = estimate.half(code_up, code_down)
    return centre + half, centre - half


def section_for(code, code_up, code_down, estimate, rate):
    up, down = predicted_trips(code, code_up, code_down, estimate)
    if estimate.hysteresis:
        half = 6e-3 + 0.25 * max(abs(up), abs(down))
    else:
        half = 15e-3 + 0.5 * max(abs(up), abs(down))
    return Section(code, window_around(up, half, rate, True), window_around(down, half, rate, False))


class Bench:
    def __init__(self, header, netlist, folder, corner="tt"):
        self.corner = corner
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        self.folder = Path(folder).resolve()
        self.text = self.netlist.read_text()
        self.estimate = Estimate()
        self.cpu = {"trim": 0.0, "ramps": 0.0}
        self.first = {"trim": 0, "ramps": 0}
        self.stalled = {"trim": 0, "ramps": 0}

    def simulate(self, part, make, folder, name):
        """Run the deck that make(breaks) writes, again past each collapse of its time step.

        The step collapses where a full step runs into a fast edge of the comparator and its Newton
        iteration fails, because the failed iterate is not a number and every shorter retry starts from
        it. A corner in the input just past the last accepted point makes ngspice take a short step
        there instead, so the deck is run again with one, up to STALLS times. A step that the corners
        can't carry through, or that stalled in DROP_AFTER decks, is dropped for the later seeds too,
        since at ff the ramps at 4p collapse on nearly every edge of track.
        """
        before = cpu_minutes()
        try:
            for index, step in enumerate(STEPS[part][self.first[part]:], start=self.first[part]):
                breaks = []
                while True:
                    try:
                        ngspice.run(make(breaks).replace("tran STEP ", f"tran {step} "), folder, name)
                        return
                    except ngspice.SimulationError as problem:
                        if "timestep too small" not in str(problem).lower():
                            raise
                        stalled = problem
                    try:
                        when = stall_time(folder / f"{name}.log")
                    except OffsetError as problem:
                        print(f"{folder.name}: {name} stalled at a {step} step ({problem}), rerun finer", flush=True)
                        self.first[part] = min(index + 1, len(STEPS[part]) - 1)
                        self.stalled[part] = 0
                        break

                    # Go finer when a corner did not move the stall or the count is used up
                    if len(breaks) == STALLS or (breaks and when <= breaks[-1]):
                        print(f"{folder.name}: {name} stalled at {when * 1e12:.1f} ps with a {step} step "
                              f"after {len(breaks)} corner{'s' * (len(breaks) != 1)}, rerun finer", flush=True)
                        self.first[part] = min(index + 1, len(STEPS[part]) - 1)
                        self.stalled[part] = 0
                        break
                    breaks.append(when + BREAK_AFTER)
                    print(f"{folder.name}: {name} stalled at {when * 1e12:.1f} ps with a {step} step, "
                          f"rerun with a corner just past it", flush=True)

                    # Start the later decks finer once enough decks have stalled at this step
                    if len(breaks) == 1 and index == self.first[part]:
                        self.stalled[part] += 1
                        if self.stalled[part] == DROP_AFTER[part] and index + 1 < len(STEPS[part]):
                            self.first[part] = index + 1
                            self.stalled[part] = 0
                            print(f"{part}: {DROP_AFTER[part]} decks stalled at a {step} step, "
                                  f"the later ones start at {STEPS[part][index + 1]}", flush=True)
            raise stalled
        finally:
            self.cpu[part] += cpu_minutes() - before

    def operating_point(self):
        """Headroom of every tail and bias device in the nominal cells."""
        folder = self.folder / "op"
        vectors, reads = op_vectors(self.text)
        ngspice.run(op_deck(self.netlist, self.header, vectors), folder, "op")
        return headroom(read_wave(folder / "op.txt", vectors), reads)

    def noise(self):
        """Input-referred noise (V rms) of the nominal comparator from its .noise deck."""
        bench = rx_cmp_bench.Bench(self.corner, self.folder / "noise", self.netlist, header=self.header)
        bench.workdir.mkdir(parents=True, exist_ok=True)
        try:
            sigma = rx_cmp_bench.noise_part(bench)["noise_sigma_mv"] * 1e-3
        except rx_cmp_bench.BenchError as problem:
            raise OffsetError(f"noise: {problem}") from None
        if not sigma > 0:
            raise OffsetError(f"noise: sigma {sigma!r} V is not positive")
        return sigma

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

    def scan(self, seed, cells, codes, name, clocked=False):
        """Forced state and output states along one scan deck."""
        folder = self.seed_folder(seed)
        times = scan_times(codes, clocked)
        stop = times[-1] + (CLOCKED_BEFORE if clocked else SAMPLE_BEFORE)
        title = f"Comparator {'retrim' if clocked else 'trim'} scan, seed {seed}"

        def make(breaks):
            deck = trim_deck(title, cells, self.header, stop, codes, breaks, clocked)
            return deck.replace("scan.txt", f"{name}.txt")

        self.simulate("trim", make, folder, name)
        wave = read_wave(folder / f"{name}.txt", ["v(out)", "v(vdd)"])
        wave["out"] = wave["v(out)"]
        half = value_at(wave, "v(vdd)", times[0]) / 2
        forced = value_at(wave, "out", FORCE_HIGH[1]) > half
        return forced, [value_at(wave, "out", when) > half for when in times]

    def trim(self, seed, cells, clocked=False):
        """Trip codes from a coarse scan refined around its trips, or from the full scan if they disagree."""
        stem = "retrim_" if clocked else ""
        coarse = trip_codes(*self.scan(seed, cells, COARSE, f"{stem}coarse", clocked), COARSE)
        codes, turn = refine_codes(*coarse)
        found = refined_trips(*self.scan(seed, cells, codes, f"{stem}refine", clocked), codes, turn)
        if found is not None:
            return found

        # Fall back to every code when the refining scan does not bracket the coarse trips
        print(f"seed {seed}: refining scan does not bracket the coarse trip codes {coarse}, full scan", flush=True)
        return trip_codes(*self.scan(seed, cells, SCAN, f"{stem}scan", clocked))

    def ramps(self, seed, cells, sections, attempt):
        folder = self.seed_folder(seed)
        points, codes, stop = plan(sections)
        name = f"ramps{attempt}"
        title = f"Comparator trip points in mission mode, seed {seed}"

        def make(breaks):
            deck = mission_deck(title, cells, self.header, points, codes, stop, breaks)
            return deck.replace("ramps.txt", f"{name}.txt")

        self.simulate("ramps", make, folder, name)
        wave = read_wave(folder / f"{name}.txt", ["vin", "v(out)", "v(vdd)"])
        wave["out"] = wave["v(out)"]
        level = value_at(wave, "v(vdd)", MISSION_START) / 2
        found = {}
        for section in sections:
            lost = unheld(wave, section, level)
            if lost is not None:
                raise TripError(f"code {section.code}: output changed state with the input held at {lost * 1e3:+.0f} mV")
            for key in ("up", "down"):
                window = getattr(section, key)
                if window is not None:
                    found[section.code, key] = trip_point(wave, window, level) or missed_side(wave, window, level)
        return found

    def trips(self, seed, cells, code_up, code_down, codes):
        """Up and down trip points at each code.

        A window that missed its trip is run again once, moved past the side on which the trip lay, and
        only the windows still missing go into the next run.
        """
        windows = {}
        for index, code in enumerate(codes):
            section = section_for(code, code_up, code_down, self.estimate, RESIDUAL_RATE if index == 0 else BEFORE_RATE)
            windows[code] = {"up": section.up, "down": section.down}
        result = {code: {} for code in codes}
        for attempt in range(RETRIES + 1):
            sections = []
            for code in codes:
                todo = {key: window for key, window in windows[code].items() if key not in result[code]}
                if todo:
                    sections.append(Section(code, todo.get("up"), todo.get("down"), clear=list(result[code].values())))
            for (code, key), found in self.ramps(seed, cells, sections, attempt).items():
                if isinstance(found, tuple):
                    result[code][key] = found[0]
                    if found[1] > 1:
                        print(f"seed {seed}: code {code} {key}-trip after {found[1] - 1} extra edges", flush=True)
                    continue
                where = {-1: "before its start", 1: "past its stop", 0: "with the output not reset by the park"}[found]
                print(f"seed {seed}: code {code} {key}-trip {where}, window moved", flush=True)
                windows[code][key] = moved(windows[code][key], found)
            if all(len(result[code]) == 2 for code in codes):
                return {code: (result[code]["up"], result[code]["down"]) for code in codes}
        missed = [f"{code} {key}" for code in codes for key in ("up", "down") if key not in result[code]]
        raise TripError(f"no trip at {', '.join(missed)} after {RETRIES} moved window{'s' * (RETRIES > 1)}")


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def main():
    def need(name):
        if name not in os.environ:
            raise SystemExit(f"offset: {name} is not set")
        return os.environ[name]

    corner = need("SIGNOFF_CORNER")
    bench = Bench(need("SIGNOFF_HEADER"), need("SIGNOFF_NETLIST"), need("SIGNOFF_DIR"), corner)
    print(f"offset: corner {corner}, vdd {need('SIGNOFF_VDD')} V, "
          f"wire scale {os.environ.get('SIGNOFF_WIRE_SCALE', '1.0')}, {len(SEEDS)} seeds", flush=True)

    # Headroom of the tails and bias devices, nominal devices
    try:
        rows = bench.operating_point()
    except (OffsetError, ngspice.SimulationError) as problem:
        raise SystemExit(f"offset: operating point: {problem}")
    for (cell, device), (spare, state) in sorted(rows.items(), key=lambda item: item[1][0]):
        print(f"operating point: {cell} {device} {spare * 1e3:+.1f} mV above saturation ({state})", flush=True)
    (cell, device), (spare, state) = min(rows.items(), key=lambda item: item[1][0])
    print(f"operating point: least headroom in {cell} {device}, {state}", flush=True)
    headroom_mv = spare * 1e3

    # Input-referred noise, nominal devices
    try:
        sigma = bench.noise()
    except (OffsetError, ngspice.SimulationError) as problem:
        raise SystemExit(f"offset: {problem}")
    print(f"offset: sigma_n {sigma * 1e3:.3f} mV from the noise deck", flush=True)

    residuals, befores, hysteresis, failed, held = [], [], [], [], {}
    for seed in SEEDS:
        # Stop once a few seeds can't be trimmed, because the residual then has no value
        if len(failed) >= FAILED_SEEDS_TO_STOP:
            left = SEEDS[SEEDS.index(seed):]
            print(f"offset: {len(failed)} seeds failed to trim, so seeds {left[0]} to {left[-1]} were not run",
                  flush=True)
            break
        cells = bench.cells(seed)

        # Trim with track held high, then again with the window clocked
        try:
            first = trim_code(*bench.trim(seed, cells))
            code_up, code_down = bench.trim(seed, cells, clocked=True)
        except trim.TrimError as problem:
            print(f"seed {seed}: trim failed, {problem}", flush=True)
            failed.append(seed)
            continue

        # Take trip points at the retrimmed code and at the middle code
        code = trim_code(code_up, code_down)
        codes = ramp_codes(code, len(bench.estimate.steps))
        try:
            trips = bench.trips(seed, cells, code_up, code_down, codes)
            residual = midpoint(*trips[code])
            before = midpoint(*trips[MIDDLE])
        except TripError as problem:
            print(f"seed {seed}: trim {first}, retrim codes {code_up} and {code_down}, retrim {code}, "
                  f"failed: {problem}", flush=True)
            failed.append(seed)
            continue
        bench.estimate.learn(code_up, code_down, trips)
        half = (trips[code][0] - trips[code][1]) / 2
        residuals.append(residual)
        befores.append(before)
        hysteresis.append(half)
        held[seed] = (half, residual)
        print(f"seed {seed}: trim {first}, retrim codes {code_up} and {code_down}, retrim {code}, "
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
    print(f"tail_headroom_mv = {headroom_mv:.1f}")
    print(f"sigma_n_mv = {sigma * 1e3:.3f}")
    step = bench.estimate.step if bench.estimate.steps else None
    if befores:
        print(f"before_mv = {worst(befores) * 1e3:.3f}")
        print(f"hysteresis_mv = {min(hysteresis) * 1e3:.3f}")
        print(f"mission_step_mv = {'none' if step is None else format(step * 1e3, '.3f')}")

    # Hold margins only over every seed, since a seed that failed may be the worst, and only with a measured step
    if failed or not befores or step is None:
        print("hold_sigma = untrimmed")
        print("hold_check_sigma = untrimmed")
    else:
        (rest, rest_seed), (check, check_seed) = hold_margins(held, sigma, step)
        print(f"offset: least hold margin at seed {rest_seed}, and with the trims moved by two steps at seed "
              f"{check_seed}", flush=True)
        print(f"hold_sigma = {rest:.2f}")
        print(f"hold_check_sigma = {check:.2f}")
    print(f"cpu_trim_minutes = {bench.cpu['trim']:.2f}")
    print(f"cpu_ramps_minutes = {bench.cpu['ramps']:.2f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")


if __name__ == "__main__":
    main()
