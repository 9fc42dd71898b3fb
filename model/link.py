#!/usr/bin/env python3
"""Link model of the slice"""
import argparse
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import coil, levels, link_budget  # noqa: E402

UI_PS = 125.0
HALF_UI_PS = UI_PS / 2
CODES_PER_UI = 28
GROUP_B_CODES = 14
TRIM_ZERO = 16
STEP_PS = 0.25
DRIVER_POSITION = link_budget.DRIVER_POSITION
DATA_POSITIONS = tuple(p for p, name in enumerate(coil.ROW) if name != "CK")
CLOCK_POSITION = coil.ROW.index("CK")

# Error rate of one trial at 7.03 sigma, the margin the hold rules are sized for
TARGET_SIGMA = 7.03


class LinkError(Exception):
    """A table that is missing, garbled or incomplete, or a figure that can't be made."""


@dataclass
class Lobe:
    """Received first lobe at the driver bench's position, with both edges' measured doublets where known."""

    peak_mv: float
    width_ps: float
    second_ratio: float
    shape: link_budget.Shape = None


@dataclass
class Tables:
    """Block figures of one corner, in mV and ps."""

    corner: str
    lobes: dict
    hysteresis_mv: float
    noise_mv: float
    trim_step_mv: float
    sensitivity: list
    blanking_ps: float
    delay: list
    lobe_delay: list
    handover_ps: float
    decision_ps: float
    decision_overdrive_mv: float
    trim_shift_mv: list
    clock: dict
    setup_ps: float
    hold_ps: float
    sources: dict = field(default_factory=dict)


# Table reading

def read_json(path, corner=None):
    """One table; with a corner, it must also name the command that made it and that corner."""
    path = Path(path)
    if not path.is_file():
        raise LinkError(f"no table {path}")
    try:
        table = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise LinkError(f"{path}: not JSON ({error})") from None
    if not isinstance(table, dict):
        raise LinkError(f"{path}: not a table of figures")
    if corner is not None:
        generator = table.get("generator")
        if not isinstance(generator, str) or not generator.strip():
            raise LinkError(f"{path}: the table names no command that made it")
        if table.get("corner") != corner:
            raise LinkError(f"{path}: made at corner {table.get('corner')!r}, not {corner}")
    return table


def number(table, key, path, positive=False):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LinkError(f"{path}: {key} is missing or not a number: {value!r}")
    if positive and value <= 0:
        raise LinkError(f"{path}: {key} must be positive, got {value}")
    return float(value)


def numbers(table, key, path, count):
    values = table.get(key)
    if not isinstance(values, list) or len(values) != count:
        raise LinkError(f"{path}: {key} is not a list of {count} numbers")
    if any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) for v in values):
        raise LinkError(f"{path}: {key} holds a value that is not a number")
    return [float(v) for v in values]


def read_driver(path, corner):
    """First lobe, width, second-lobe ratio and both edges' doublets of every level at every distance."""
    read_json(path, corner)
    try:
        lobes, _ = link_budget.load_driver(path, shapes=True)
    except link_budget.BudgetError as error:
        raise LinkError(str(error)) from None
    return {level: {distance: Lobe(lobe.first * 1e3, lobe.width * 1e12, lobe.second_ratio, lobe.shape)
                    for distance, lobe in row.items()} for level, row in lobes.items()}


def trim_shifts(table, path):
    """Shift of the trip centre (mV) at every code about code 16, linear between the codes measured."""
    try:
        measured = sorted((int(code), (float(row[0]) + float(row[1])) / 2) for code, row in table["codes"].items())
    except (KeyError, AttributeError, TypeError, ValueError, IndexError):
        raise LinkError(f"{path}: codes is not a table of trip points by code") from None
    codes = [code for code, _ in measured]
    if codes[0] != 0 or codes[-1] != 31 or TRIM_ZERO not in codes:
        raise LinkError(f"{path}: trip points must be measured at codes 0, {TRIM_ZERO} and 31")
    centres = [centre for _, centre in measured]
    zero = centres[codes.index(TRIM_ZERO)]
    return [float(np.interp(code, codes, centres)) - zero for code in range(32)]


def read_comparator(path, corner):
    """Hysteresis, noise, trim, sensitivity curve, blanking, delay and decision time."""
    table = read_json(path, corner)
    figures = {
        "hysteresis_mv": abs(number(table, "hysteresis_mv", path, positive=True)),
        "noise_mv": number(table, "noise_sigma_mv", path, positive=True),
        "trim_step_mv": number(table, "trim_step_mv", path, positive=True),
        "trim_shift_mv": trim_shifts(table, path),
        "blanking_ps": number(table, "blanking_ps", path, positive=True),
        "decision_ps": number(table, "decision_ps", path),
        "decision_overdrive_mv": number(table, "decision_overdrive_mv", path, positive=True)
        if "decision_overdrive_mv" in table else 5.0,
    }

    # Read the curve, where a width that never tripped is null
    curve = []
    for key, value in table.items():
        if key.startswith("sensitivity_") and key.endswith("ps_mv") and "_emf_" not in key:
            try:
                width = float(key[len("sensitivity_"):-len("ps_mv")])
            except ValueError:
                raise LinkError(f"{path}: can't read the width of {key}") from None
            curve.append((width, math.inf if value is None else number(table, key, path, positive=True)))
    curve.sort()
    if len(curve) < 2 or all(math.isinf(v) for _, v in curve):
        raise LinkError(f"{path}: the sensitivity curve needs two widths that tripped")
    figures["sensitivity"] = curve

    rows = table.get("delay")
    try:
        delay = sorted((float(a), float(b), float(c)) for a, b, c in rows)
    except (TypeError, ValueError):
        raise LinkError(f"{path}: delay is not a list of overdrive, rise and fall") from None
    if len(delay) < 2 or any(not all(math.isfinite(x) and x > 0 for x in row) for row in delay):
        raise LinkError(f"{path}: delay needs at least two rows of positive numbers")
    figures["delay"] = delay
    figures["lobe_delay"] = read_lobe_delay(table, path)
    figures["handover_ps"] = number(table, "handover_ps", path)
    return figures


def read_lobe_delay(table, path):
    """Rows of overdrive (mV), regenerated rise and fall and output rise and fall (ps after the lobe's peak)."""
    rows = table.get("lobe_delay")
    try:
        rows = sorted(tuple(float(value) for value in row) for row in rows)
    except (TypeError, ValueError):
        raise LinkError(f"{path}: lobe_delay is not a list of rows of numbers") from None
    if len(rows) < 2 or any(len(row) != 5 or not all(math.isfinite(x) for x in row) for row in rows):
        raise LinkError(f"{path}: lobe_delay needs at least two rows of overdrive and four times")
    overdrives = [row[0] for row in rows]
    if overdrives[0] <= 0 or len(set(overdrives)) != len(overdrives):
        raise LinkError(f"{path}: lobe_delay overdrives {overdrives} are not positive and distinct")
    return rows


CLOCK_KEYS = ("group_a_ps", "group_b_ps", "track_a_rise_ps", "track_a_fall_ps", "track_b_rise_ps", "track_b_fall_ps")


def read_clock(path, corner):
    """Sampler clocks and track edges of both groups after the clock comparator's edge, by group A's code."""
    table = read_json(path, corner)
    codes = table.get("codes")
    if not isinstance(codes, list) or not all(isinstance(c, int) and not isinstance(c, bool) for c in codes):
        raise LinkError(f"{path}: codes is not a list of integers")
    if codes != sorted(set(codes)) or codes[0] != 0 or codes[-1] < CODES_PER_UI - 1:
        raise LinkError(f"{path}: codes must rise from 0 to at least {CODES_PER_UI - 1}")
    clock = {"codes": codes}
    clock.update({key: numbers(table, key, path, len(codes)) for key in CLOCK_KEYS})
    return {"clock": clock}


def read_aperture(path, corner):
    table = read_json(path, corner)
    setup, hold = number(table, "setup_ps", path), number(table, "hold_ps", path)
    if setup + hold <= 0:
        raise LinkError(f"{path}: aperture {setup} + {hold} ps is not positive")
    return {"setup_ps": setup, "hold_ps": hold}


TABLE_NAMES = ("tx_drv", "rx_cmp", "aperture", "clock_path")


def load_tables(folder, corner):
    """Every table of one corner from one characterisation's folder; a missing or garbled one is an error."""
    folder = Path(folder)
    if not folder.is_dir():
        raise LinkError(f"no tables folder {folder}")
    paths = {name: folder / f"{name}.json" for name in TABLE_NAMES}
    figures = {"lobes": read_driver(paths["tx_drv"], corner)}
    figures.update(read_comparator(paths["rx_cmp"], corner))
    figures.update(read_clock(paths["clock_path"], corner))
    figures.update(read_aperture(paths["aperture"], corner))
    return Tables(corner=corner, sources={key: str(path) for key, path in paths.items()}, **figures)


# Transmitter

def driver_lobe(tables, level, distance):
    """First lobe of one level at one distance, at the driver bench's coil position."""
    levels.drive_word(level)
    try:
        return tables.lobes[level][float(distance)]
    except KeyError:
        raise LinkError(f"no driver lobe for level {level} at {distance:g} um") from None


def edges(time_ps, lobe):
    """Both edges' measured doublets with their first lobes positive, peaking at half the base width."""
    shape = lobe.shape
    times = shape.times() + lobe.width_ps / 2
    rise = np.interp(time_ps, times, shape.rise_mv, left=0.0, right=0.0)
    fall = np.interp(time_ps, times, shape.fall_mv, left=0.0, right=0.0)
    return rise, fall


def doublet(time_ps, lobe):
    """Received doublet of one edge starting at time 0, the first lobe peaking at half its base width.

    A measured lobe takes the weaker edge at every instant, the smaller first lobe and the deeper second.
    Otherwise the first lobe is a triangle of the table's base width and the second lobe decays
    exponentially from second_ratio of the peak, with the area of the first, because the coil current
    returns to zero.
    """
    time_ps = np.asarray(time_ps, dtype=float)
    if lobe.shape is not None:
        return np.minimum(*edges(time_ps, lobe))
    width = lobe.width_ps
    first = lobe.peak_mv * np.clip(1 - np.abs(time_ps - width / 2) / (width / 2), 0, None)
    if lobe.second_ratio <= 0:
        return first
    tau = width / (2 * lobe.second_ratio)
    after = np.clip(time_ps - width, 0, None)
    second = np.where(time_ps > width, -lobe.second_ratio * lobe.peak_mv * np.exp(-after / tau), 0.0)
    return first + second


def residue(time_ps, lobe):
    """Largest magnitude that either edge's doublet reaches at each instant, for a disturbance of either sign."""
    time_ps = np.asarray(time_ps, dtype=float)
    if lobe.shape is not None:
        rise, fall = edges(time_ps, lobe)
        return np.maximum(np.abs(rise), np.abs(fall))
    return np.abs(doublet(time_ps, lobe))


def doublet_span(lobe):
    """Time after the first lobe's peak up to which a measured doublet is known; None for the analytic one."""
    return float(lobe.shape.times()[-1]) if lobe.shape is not None else None


# Channel

_RATIOS = {}


def coupling_ratios(distance):
    """|M| from every TX coil to every RX coil over the victim's own M (rows victims, columns aggressors),
    and every position's own M over the driver bench position's."""
    distance = float(distance)
    if distance not in _RATIOS:
        if distance not in coil.DISTANCES:
            raise LinkError(f"no coil model at {distance:g} um")
        whole = coil.coil_matrix(coil.coupling_matrix(distance, coil.ROW))
        count = len(coil.ROW)
        mutual = np.abs(whole[:count, count:].T)
        main = np.diag(mutual).copy()
        if np.any(main <= 0):
            raise LinkError(f"main mutual inductance not positive at {distance:g} um")
        _RATIOS[distance] = (mutual / main[:, None], main / main[coil.ROW.index(DRIVER_POSITION)])
    return _RATIOS[distance]


def received(time_ps, lobes, ratios, scale, victim):
    """Own doublet, and the worst-polarity sum of each group's aggressors at the victim.

    lobes holds the lobe of every position (the clock coil at its own level). Time 0 is the start of
    the victim's own lobe; the other group launches half a UI later, and every edge of the last two UIs
    is counted.
    """
    count = len(coil.ROW)
    own = scale[victim] * doublet(time_ps, lobes[victim])
    same = np.zeros_like(own)
    other = np.zeros_like(own)
    previous = np.zeros_like(own)
    for shift in (1, 2):
        previous += scale[victim] * residue(time_ps + shift * UI_PS, lobes[victim])
    for aggressor in range(count):
        if aggressor == victim:
            continue
        share = ratios[victim, aggressor] * scale[victim]
        if aggressor % 2 == victim % 2:
            for shift in (0, 1, 2):
                same += share * residue(time_ps + shift * UI_PS, lobes[aggressor])
        else:
            for shift in (-1, 0, 1, 2):
                other += share * residue(time_ps - HALF_UI_PS + shift * UI_PS, lobes[aggressor])
    return own, same, other, previous


# Comparator

def sensitivity(curve, width_ps):
    """Smallest first lobe (mV) that trips at a base width, log-log between the curve's widths.

    Below the narrowest width the lobe needs more in proportion to its width (the one-pole limit), and
    above the widest it needs what the widest needs.
    """
    if not width_ps > 0:
        raise LinkError(f"lobe width {width_ps} ps is not positive")
    widths = [w for w, _ in curve]
    trips = [v for _, v in curve]
    if width_ps <= widths[0]:
        return trips[0] * widths[0] / width_ps
    if width_ps >= widths[-1]:
        return trips[-1]
    upper = int(np.searchsorted(widths, width_ps))
    lower = upper - 1
    if math.isinf(trips[lower]) or math.isinf(trips[upper]):
        return math.inf
    share = math.log(width_ps / widths[lower]) / math.log(widths[upper] / widths[lower])
    return math.exp(math.log(trips[lower]) + share * math.log(trips[upper] / trips[lower]))


def comparator_delay(delay, overdrive_mv, columns=(1, 2)):
    """Rise and fall delay (ps) at an overdrive from two columns of a table, linear between rows and held
    beyond them."""
    overdrive = [row[0] for row in delay]
    rise = float(np.interp(overdrive_mv, overdrive, [row[columns[0]] for row in delay]))
    fall = float(np.interp(overdrive_mv, overdrive, [row[columns[1]] for row in delay]))
    return rise, fall


def lobe_output(tables, overdrive_mv):
    """Rise and fall of the comparator's output (ps after a first lobe's peak) at an overdrive."""
    return comparator_delay(tables.lobe_delay, overdrive_mv, (3, 4))


def decision_time(tables, overdrive_mv):
    """Latest regenerated decision (ps after a first lobe's peak) at an overdrive: the comparator's decision time
    at its reference overdrive, moved along the lobe table."""
    reference = max(comparator_delay(tables.lobe_delay, tables.decision_overdrive_mv))
    return tables.decision_ps + max(comparator_delay(tables.lobe_delay, overdrive_mv)) - reference


# Clock path and window

def clock_delay(tables, key, code):
    """One clock-path figure (ps) at group A's code; codes past the table's last take the code a UI back."""
    codes = tables.clock["codes"]
    if not 0 <= code < CODES_PER_UI + 4:
        raise LinkError(f"phase code {code} out of range")
    wrap = 0
    if code > codes[-1]:
        code, wrap = code - CODES_PER_UI, 1
    return float(np.interp(code, codes, tables.clock[key])) + wrap * UI_PS


def fold(time_ps):
    """A time taken into (-UI/2, UI/2]."""
    return time_ps - UI_PS * math.ceil((time_ps - UI_PS / 2) / UI_PS)


def window(tables, code, group, clock_edges_ps, peak_ps):
    """Rise and fall of the group's track against the own lobe's peak, and its sampling instants against the
    own lobe's start, for each edge of the clock comparator (times from the clock lobe's start)."""
    name = "ab"[group]
    start = group * HALF_UI_PS
    rises, falls, samples = [], [], []
    for edge in clock_edges_ps:
        fall = fold(edge + clock_delay(tables, f"track_{name}_fall_ps", code) - start - peak_ps)
        rise = fold(edge + clock_delay(tables, f"track_{name}_rise_ps", code) - start - peak_ps)

        # Keep every edge's fall in the same UI as the first one's, which a fall near the fold would leave
        if falls:
            fall = falls[0] + fold(fall - falls[0])
        falls.append(fall)
        rises.append(fall - (fall - rise) % UI_PS)
        samples.append(edge + clock_delay(tables, f"group_{name}_ps", code) - start)
    return rises, falls, samples


# Estimate

def tail(margin, sigma):
    """Probability that Gaussian noise of sigma exceeds a margin in one direction."""
    if not sigma > 0:
        raise LinkError(f"sigma {sigma} is not positive")
    return 0.5 * math.erfc(margin / (sigma * math.sqrt(2)))


def combined(rates):
    """Rate of at least one of several independent errors a bit."""
    return 1.0 - math.prod(1.0 - min(rate, 1.0) for rate in rates)


def worst(values, key):
    """Entry with the largest key, the first one on a tie."""
    values = list(values)
    if not values:
        raise LinkError("nothing to take a worst from")
    keys = [key(v) for v in values]
    if any(math.isnan(k) for k in keys):
        raise LinkError("a figure to compare is not a number")
    return values[int(np.argmax(keys))]


def position_estimate(tables, distance, level, clock_level, code, residual_mv, jitter_ps, victim):
    """Margins and error shares of one data lane."""
    time_ps = np.arange(-2 * UI_PS, 2 * UI_PS, STEP_PS)
    ratios, scale = coupling_ratios(distance)
    data_lobe = driver_lobe(tables, level, distance)
    clock_lobe = driver_lobe(tables, clock_level, distance)
    lobes = [clock_lobe if p == CLOCK_POSITION else data_lobe for p in range(len(coil.ROW))]
    own, same, other, previous = received(time_ps, lobes, ratios, scale, victim)
    group = victim % 2
    hysteresis = tables.hysteresis_mv
    residual = abs(residual_mv)
    noise = tables.noise_mv
    edge_jitter = math.sqrt(2) * jitter_ps

    # Trip on the first lobe against the sensitivity at its width
    width = data_lobe.width_ps
    peak_time = width / 2
    at_peak = int(np.argmin(np.abs(time_ps - peak_time)))
    threshold = sensitivity(tables.sensitivity, width)
    own_peak = float(own[at_peak])
    disturbance_at_peak = float(same[at_peak] + other[at_peak] + previous[at_peak])
    trip_margin = own_peak - threshold - residual - disturbance_at_peak
    overdrive_low = max(trip_margin, 0.0)
    overdrive_high = own_peak + disturbance_at_peak + residual - threshold

    # Clock comparator edges and the window they place, every first lobe peaking at the same time
    clock_width = clock_lobe.width_ps
    clock_overdrive = max(scale[CLOCK_POSITION] * clock_lobe.peak_mv - sensitivity(tables.sensitivity, clock_width),
                          0.0)
    clock_edges = [peak_time + delay for delay in lobe_output(tables, clock_overdrive)]
    rises, falls, samples = window(tables, code, group, clock_edges, peak_time)

    # Decision against the fall of track, later at low overdrive
    decision = decision_time(tables, overdrive_low)
    track_margin = min(falls) - decision

    # Hold in the listening half: own second lobe once blanking ends, then at rest
    fall_time = peak_time + min(falls)
    rise_time = peak_time + max(rises)
    listening = (time_ps >= rise_time) & (time_ps <= fall_time)
    if not listening.any():
        raise LinkError(f"track of group {'AB'[group]} has no listening half about the lobe at code {code}")
    unblanked = (time_ps >= peak_time + tables.blanking_ps) & (time_ps <= fall_time)
    same_peak = float(same[listening].max())
    own_residue = float(previous[listening].max())
    other_residue = float(other[listening].max())
    rest_margin = hysteresis - residual - same_peak - own_residue - other_residue
    if unblanked.any():
        flip_back = -own + same + other + previous
        blanking_margin = hysteresis - residual - float(flip_back[unblanked].max())
    else:
        blanking_margin = math.inf

    # Sampling window at the sampler's data input
    high = tuple(peak_time + delay for delay in lobe_output(tables, overdrive_high))
    low = tuple(peak_time + delay for delay in lobe_output(tables, overdrive_low))
    earliest, latest = min(high + low), max(high + low)
    eye_ps = UI_PS - (latest - earliest) - (tables.setup_ps + tables.hold_ps)
    early_margins, late_margins = [], []
    for instant in samples:
        instant = latest + (instant - latest) % UI_PS
        early_margins.append(instant - tables.setup_ps - latest)
        late_margins.append(earliest + UI_PS - instant - tables.hold_ps)
    early, late = min(early_margins), min(late_margins)

    shares = {
        "missed_lobe": 0.5 * tail(trip_margin, noise),
        "rest_flip": tail(rest_margin, noise),
        "flip_after_blanking": 0.5 * tail(blanking_margin, noise) if math.isfinite(blanking_margin) else 0.0,
        "decision_after_track": 0.5 * tail(track_margin + tables.handover_ps, edge_jitter),
        "sampling": 0.5 * (tail(early, edge_jitter) + tail(late, edge_jitter)),
    }
    return {
        "position": coil.ROW[victim], "group": "AB"[group],
        "own_peak_mv": own_peak, "width_ps": width, "threshold_mv": threshold,
        "same_share": float(sum(ratios[victim, q] for q in range(len(coil.ROW)) if q != victim and q % 2 == group)),
        "other_share": float(sum(ratios[victim, q] for q in range(len(coil.ROW)) if q % 2 != group)),
        "same_peak_mv": same_peak, "own_residue_mv": own_residue, "other_residue_mv": other_residue,
        "trip_margin_mv": trip_margin, "rest_margin_mv": rest_margin, "blanking_margin_mv": blanking_margin,
        "fall_after_peak_ps": min(falls), "decision_ps": decision, "track_margin_ps": track_margin,
        "eye_ps": eye_ps, "early_margin_ps": early, "late_margin_ps": late,
        "shares": shares, "ber": combined(shares.values()),
    }


def estimate(tables, distance, level, clock_level, code, residual_mv, jitter_ps=2.0, positions=DATA_POSITIONS):
    """Estimated error rate of every data lane, and the worst lane."""
    if not jitter_ps > 0:
        raise LinkError(f"jitter {jitter_ps} ps is not positive")
    if not 0 <= code < CODES_PER_UI + 4:
        raise LinkError(f"phase code {code} is outside the interpolator's codes")
    lanes = [position_estimate(tables, distance, level, clock_level, code, residual_mv, jitter_ps, p)
             for p in positions]
    return {"corner": tables.corner, "distance_um": float(distance), "level": level, "clock_level": clock_level,
            "code": code, "residual_mv": abs(residual_mv), "jitter_ps": jitter_ps, "noise_mv": tables.noise_mv,
            "hysteresis_mv": tables.hysteresis_mv, "blanking_ps": tables.blanking_ps, "lanes": lanes,
            "doublet_span_ps": doublet_span(driver_lobe(tables, level, distance)),
            "worst": worst(lanes, key=lambda lane: lane["ber"])}




def bathtub(tables, distance, level, clock_level, residual_mv, jitter_ps=2.0, codes=None,
            positions=DATA_POSITIONS):
    """Worst lane's estimate at each phase code, beside the largest sampling share and the largest share of
    decisions after track over the lanes."""
    codes = list(range(CODES_PER_UI)) if codes is None else list(codes)
    if not codes:
        raise LinkError("no phase code to estimate at")
    rows = []
    for code in codes:
        result = estimate(tables, distance, level, clock_level, code, residual_mv, jitter_ps, positions)
        sampling = worst(result["lanes"], key=lambda lane: lane["shares"]["sampling"])
        track = worst(result["lanes"], key=lambda lane: lane["shares"]["decision_after_track"])
        rows.append({"code": code, "ber": result["worst"]["ber"], "position": result["worst"]["position"],
                     "sampling_ber": sampling["shares"]["sampling"], "sampling_position": sampling["position"],
                     "track_ber": track["shares"]["decision_after_track"], "track_position": track["position"]})
    return rows

def assumptions(result):
    return [
        f"random jitter {result['jitter_ps']:g} ps rms on every data and clock edge, "
        f"{math.sqrt(2) * result['jitter_ps']:.2f} ps rms between two edges",
        f"comparator input noise sigma_n {result['noise_mv']:.3f} mV, Gaussian, one independent trial a "
        "listening half UI and one a transition",
        "half the bits carry a transition (random data); the shares are independent",
        f"worst trimmed residual {result['residual_mv']:.2f} mV on every lane, with the sign that hurts",
        "every aggressor switches with the worst polarity at the same level, the clock coil at its own level",
        "each edge's doublet as measured by the driver run, up to "
        f"{result['doublet_span_ps']:g} ps after its first lobe's peak and zero after; the weaker edge for the "
        "lane's own lobe and the larger of the two for every residue" if result["doublet_span_ps"] else
        "first lobe a triangle of the table's base width; second lobe exponential with the first lobe's area",
        "residues of the lane's own last two edges and of every aggressor summed in magnitude, the worst polarity",
        "trip at the first lobe's peak; blanking from the trip for the table's time, ended by the fall of track",
        "listening from the latest rise to the earliest fall of track over both clock edges; the clock and data "
        "outputs and the regenerated decision timed from each first lobe's peak by the comparator's lobe table, "
        "the decision at the lowest overdrive and lost when it comes over the hand-over after the fall of track",
    ]


def report(result):
    """Lines that print each share and every assumption beside the figure."""
    lines = [f"link: {result['corner']}, {result['distance_um']:g} um, data level {result['level']}, clock level "
             f"{result['clock_level']}, code {result['code']}, Vhys {result['hysteresis_mv']:.2f} mV, "
             f"blanking {result['blanking_ps']:.1f} ps"]
    for lane in result["lanes"]:
        lines.append(
            f"link: {lane['position']} ({lane['group']}): lobe {lane['own_peak_mv']:.1f} mV over {lane['width_ps']:.1f} ps "
            f"against {lane['threshold_mv']:.1f} mV, shares same {lane['same_share']:.3f} other "
            f"{lane['other_share']:.3f}; margins trip {lane['trip_margin_mv']:.2f} mV, rest "
            f"{lane['rest_margin_mv']:.2f} mV (s.Vp {lane['same_peak_mv']:.2f}, r_own {lane['own_residue_mv']:.2f}, "
            f"r_other {lane['other_residue_mv']:.2f}), after blanking {lane['blanking_margin_mv']:.2f} mV, track "
            f"{lane['track_margin_ps']:.1f} ps, eye {lane['eye_ps']:.1f} ps ({lane['early_margin_ps']:.1f} / "
            f"{lane['late_margin_ps']:.1f}); BER {lane['ber']:.3g}")
    worst_lane = result["worst"]
    noise = result["noise_mv"]
    shares = worst_lane["shares"]
    lines.append(f"link: worst lane {worst_lane['position']}, estimate {worst_lane['ber']:.3g}, of which missed "
                 f"lobes {shares['missed_lobe']:.3g} and rest states flipped by noise {shares['rest_flip']:.3g}:")
    for name, value in shares.items():
        lines.append(f"link:   {name:22s} {value:.3g}")
    disturbance = worst_lane["same_peak_mv"] + worst_lane["own_residue_mv"] + worst_lane["other_residue_mv"]
    lines.append(f"link:   rest held by Vhys {result['hysteresis_mv']:.2f} mV against |Xres| "
                 f"{result['residual_mv']:.2f} + s.Vp {worst_lane['same_peak_mv']:.2f} + r_own "
                 f"{worst_lane['own_residue_mv']:.2f} + r_other {worst_lane['other_residue_mv']:.2f} mV; the "
                 f"mission rule asks {result['residual_mv'] + TARGET_SIGMA * noise + disturbance:.2f} mV")
    lines.append(f"link:   rest margin {worst_lane['rest_margin_mv'] / noise:.2f} sigma_n, trip margin "
                 f"{worst_lane['trip_margin_mv'] / noise:.2f} sigma_n, track margin "
                 f"{worst_lane['track_margin_ps'] / (math.sqrt(2) * result['jitter_ps']):.2f} sigma_t")
    lines += [f"link: assumes {text}" for text in assumptions(result)]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Estimated error rate of the slice from its block tables")
    parser.add_argument("--tables", required=True, help="tables folder of one characterisation")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--distance-um", type=float, default=43.0)
    parser.add_argument("--level", type=int, required=True)
    parser.add_argument("--clock-level", type=int, required=True)
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--residual-mv", type=float, required=True)
    parser.add_argument("--jitter-ps", type=float, default=2.0)
    args = parser.parse_args(argv)
    try:
        tables = load_tables(args.tables, args.corner)
        result = estimate(tables, args.distance_um, args.level, args.clock_level, args.code, args.residual_mv,
                          args.jitter_ps)
    except (LinkError, ValueError) as error:
        print(f"link: error: {error}", file=sys.stderr)
        return 1
    for line in report(result):
        print(line)
    print(f"ber_{args.distance_um:g}um = {result['worst']['ber']:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
