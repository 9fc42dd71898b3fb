#!/usr/bin/env python3
"""Link model of the slice"""
import argparse
import itertools
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view
from scipy.special import erfc

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import coil, levels, link_budget  # noqa: E402

UI_PS = 125.0
HALF_UI_PS = UI_PS / 2
CODES_PER_UI = 28
GROUP_B_CODES = 14
TRIM_ZERO = 16
# Half a picosecond puts an instant on every sample of the driver table's 1 ps doublets for both groups
STEP_PS = 0.5
DRIVER_POSITION = link_budget.DRIVER_POSITION
DATA_POSITIONS = tuple(p for p, name in enumerate(coil.ROW) if name != "CK")
CLOCK_POSITION = coil.ROW.index("CK")

# Error rate of one trial at 7.03 sigma, the margin the hold rules are sized for
TARGET_SIGMA = 7.03

# Comparator's residual target, which the offset bench holds on its worst seed
RESIDUAL_TARGET_MV = 4.0

# Lattice of the farther lanes' summed disturbance, and how far below the largest disturbance a pattern's tail
# is still computed rather than bounded
FARTHER_STEP_MV = 0.05
FLOOR_SIGMA = 8.0

# The noise tail is tabulated every TAIL_STEPS lattice steps and read log-linear in between
TAIL_STEPS = 5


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
    settled: dict = field(default_factory=dict)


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
    figures["settled"] = read_settled(table, path)
    return figures


def read_settled(table, path):
    """Settled times of the ringing doublets that hold, by level and distance (um): the output's last crossing and
    the latch's last regeneration to the lobe's side, each rising then falling (ps after the lobe's peak)."""
    rows = table.get("doublet")
    if not isinstance(rows, list):
        raise LinkError(f"{path}: no doublet rows")
    settled = {}
    for row in rows:
        if not isinstance(row, list) or any(isinstance(value, bool) or not isinstance(value, (int, float))
                                            for value in row):
            raise LinkError(f"{path}: a doublet row is not a list of numbers")
        values = [float(value) for value in row]
        if len(values) != 10 or not all(math.isfinite(value) for value in values):
            raise LinkError(f"{path}: a doublet row is not level, distance, hold share, rings, locks, pin and four "
                            "times")
        if values[3] and values[2] <= 1:
            settled[int(values[0]), values[1]] = {"output_ps": tuple(values[6:8]), "decision_ps": tuple(values[8:10])}
    return settled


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


def edge_waves(time_ps, lobe):
    """Received voltage of a rising and of a falling edge launched at time 0, the falling one negative."""
    time_ps = np.asarray(time_ps, dtype=float)
    if lobe.shape is not None:
        rise, fall = edges(time_ps, lobe)
        return rise, -fall
    wave = doublet(time_ps, lobe)
    return wave, -wave


def doublet_span(lobe):
    """Time after the first lobe's peak up to which a measured doublet is known; None for the analytic one."""
    return float(lobe.shape.times()[-1]) if lobe.shape is not None else None


# Channel

_RATIOS = {}


def signed_ratios(distance):
    """M from every TX coil to every RX coil over the victim's own M, with its sign (rows victims, columns
    aggressors), and every position's own M over the driver bench position's."""
    distance = float(distance)
    if distance not in _RATIOS:
        if distance not in coil.DISTANCES:
            raise LinkError(f"no coil model at {distance:g} um")
        whole = coil.coil_matrix(coil.coupling_matrix(distance, coil.ROW))
        count = len(coil.ROW)
        mutual = whole[:count, count:].T
        main = np.diag(mutual).copy()
        if np.any(main <= 0):
            raise LinkError(f"main mutual inductance not positive at {distance:g} um")
        _RATIOS[distance] = (mutual / main[:, None], main / main[coil.ROW.index(DRIVER_POSITION)])
    return _RATIOS[distance]


def coupling_ratios(distance):
    """|M| from every TX coil to every RX coil over the victim's own M, and every position's own M over the
    driver bench position's."""
    ratios, scale = signed_ratios(distance)
    return np.abs(ratios), scale


# Patterns that can occur

@dataclass
class Source:
    """Voltage that one coil can put on the victim at each instant, a row for each of its patterns, with the
    probability of each pattern."""

    position: int
    values: np.ndarray
    weights: np.ndarray


def source(position, instants, lobe, gain, launches, latest=None, present=()):
    """Every pattern of one coil's alternating transitions at its launch times (ps), as its voltage at the victim
    over the instants, with the probability of each.

    A launch in present always holds a transition and any other holds one with probability 1/2. latest fixes
    the sign of the latest transition (+1 rising); without it either sign is equally likely.
    """
    launches = sorted(launches)
    present = set(present)
    waves = [tuple(gain * wave for wave in edge_waves(instants - launch, lobe)) for launch in launches]

    # Drop launches that reach no instant, the oldest always and the latest where its sign is free, since
    # neither changes the alternation of the others
    reaching = [j for j, (rise, fall) in enumerate(waves)
                if launches[j] in present or np.any(rise) or np.any(fall)]
    first = reaching[0] if reaching else len(waves)
    last = len(waves) - 1 if latest is not None else (reaching[-1] if reaching else -1)
    kept = list(range(first, last + 1))
    free = [j for j in kept if launches[j] not in present]
    signs = (1, -1) if latest is None else (latest,)

    # Enumerate which launches hold a transition, then the sign of the latest
    rows, weights = [], []
    for bits in itertools.product((False, True), repeat=len(free)):
        chosen = {j for j, bit in zip(free, bits) if bit}
        on = [j for j in kept if j in chosen or launches[j] in present]
        for sign in signs:
            value = np.zeros(len(instants))
            for count, j in enumerate(reversed(on)):
                value = value + waves[j][0 if sign * (-1) ** count > 0 else 1]
            rows.append(value)
            weights.append(0.5 ** len(free) / len(signs))
    return Source(position, np.array(rows), np.array(weights))


def own_source(instants, lobe, gain, victim, state, transition):
    """The lane's own edges of the last two UIs with its state set by the latest, and its own edge at time 0
    where the UI holds a transition."""
    launches = [-2 * UI_PS, -UI_PS] + ([0.0] if transition else [])
    return source(victim, instants, lobe, gain, launches, latest=state, present={0.0} if transition else ())


def enumerated_position(victim, position):
    """Whether an aggressor is enumerated pattern by pattern (the adjacent lanes and the clock)."""
    return abs(position - victim) == 1 or position == CLOCK_POSITION


def aggressor_sources(instants, lobes, distance, victim):
    """Patterns of every other coil at the victim over the instants, from two UIs back; the other group
    launches half a UI after the victim's and the clock sends a transition every UI."""
    ratios, scale = signed_ratios(distance)
    last = float(np.max(instants))
    sources = []
    for position in range(len(coil.ROW)):
        if position == victim:
            continue
        offset = 0.0 if position % 2 == victim % 2 else HALF_UI_PS
        launches = [offset + k * UI_PS for k in range(-3, 3) if -2 * UI_PS <= offset + k * UI_PS <= last + UI_PS]
        present = launches if position == CLOCK_POSITION else ()
        sources.append(source(position, instants, lobes[position], ratios[victim, position] * scale[victim],
                              launches, present=present))
    return sources


def worst_instant(own, aggressors, victim):
    """Largest disturbance against the state at one instant over the patterns that can occur, split into the
    lane's own edges, the same group's coils and the other group's (and the farther lanes' part of both), and
    the state and instant that give it.

    own maps each state (+1 after a rising edge) to the lane's own source.
    """
    best = None
    for state, mine in own.items():
        count = mine.values.shape[1]
        parts = {"own": (-state * mine.values).max(axis=0), "same": np.zeros(count), "other": np.zeros(count),
                 "farther": np.zeros(count)}
        for item in aggressors:
            worst_pattern = (-state * item.values).max(axis=0)
            group = "same" if item.position % 2 == victim % 2 else "other"
            parts[group] = parts[group] + worst_pattern
            if not enumerated_position(victim, item.position):
                parts["farther"] = parts["farther"] + worst_pattern
        total = parts["own"] + parts["same"] + parts["other"]
        index = int(np.argmax(total))
        if best is None or total[index] > best["worst_mv"]:
            best = {f"{name}_mv": float(part[index]) + 0.0 for name, part in parts.items()}
            best.update(worst_mv=float(total[index]) + 0.0, state=state, instant=index)
    return best


def convolve_rows(first, second):
    """Convolution of every row of one array with the same row of another."""
    if first.shape[1] < second.shape[1]:
        first, second = second, first
    result = np.zeros((first.shape[0], first.shape[1] + second.shape[1] - 1))
    for column in range(second.shape[1]):
        result[:, column:column + first.shape[1]] += second[:, column:column + 1] * first
    return result


def farther_distribution(harms, weights, count, step_mv=FARTHER_STEP_MV):
    """Distribution of the summed disturbance of independent lanes at each of count instants, as the value of
    its first lattice point (mV) and the probabilities on a lattice of step_mv (a row for each instant).

    Each lane's value is shared between its two nearest lattice points so that its mean is kept, and the lanes
    are then convolved exactly.
    """
    start, table = 0, np.ones((count, 1))
    rows = np.arange(count)
    for values, weight in zip(harms, weights):
        position = values / step_mv
        low = np.floor(position)
        share = position - low
        base = int(low.min())
        index = (low - base).astype(int)
        lane = np.zeros((count, int(index.max()) + 2))
        np.add.at(lane, (np.broadcast_to(rows, index.shape), index), weight[:, None] * (1 - share))
        np.add.at(lane, (np.broadcast_to(rows, index.shape), index + 1), weight[:, None] * share)
        table = convolve_rows(table, lane)
        start += base
    return start * step_mv, table


def worst_tails(harm, weights, start_mv, table, margin_mv, noise_mv, step_mv=FARTHER_STEP_MV):
    """Pattern-weighted noise tail at each pattern's worst instant, with the farther lanes' distribution at that
    instant added to the noise.

    harm holds each enumerated pattern's disturbance against the state (rows patterns, columns instants), and
    start_mv and table the farther lanes' distribution on a lattice of step_mv. A pattern more than the farther
    lanes' span and FLOOR_SIGMA sigma below the largest disturbance is raised to that floor, which bounds its tail
    from above.
    """
    if not noise_mv > 0:
        raise LinkError(f"sigma {noise_mv} is not positive")
    bins = table.shape[1]
    spacing = TAIL_STEPS * step_mv
    top = float(harm.max())
    floor = max(float(harm.min()), top - bins * step_mv - FLOOR_SIGMA * noise_mv)
    count = int(math.ceil((top - floor) / spacing)) + 2

    # Tail at every lattice point of enumerated plus farther disturbance, summed over the farther lanes' values
    lattice = np.arange(TAIL_STEPS * (count - 1) + bins)
    tails = 0.5 * erfc((margin_mv - floor - start_mv - lattice * step_mv) / (noise_mv * math.sqrt(2)))
    grid = np.einsum("tk,ik->ti", table, sliding_window_view(tails, bins)[::TAIL_STEPS])
    logs = np.log(np.maximum(grid, 1e-300))

    # Read each pattern's tail at each instant, log-linear between lattice points, and keep its worst instant
    position = np.clip((harm - floor) / spacing, 0.0, count - 1 - 1e-9)
    low = np.floor(position).astype(int)
    share = position - low
    columns = np.arange(harm.shape[1])
    worst = (logs[columns, low] * (1 - share) + logs[columns, low + 1] * share).max(axis=1)
    return float(np.dot(weights, np.exp(worst)))


def flip_probability(own, enumerated, farther, margin_mv, noise_mv):
    """Probability that noise flips the state in one listening half, weighted over the patterns of the own lane
    (either state), the enumerated aggressors and the farther lanes, each pattern at its worst instant."""
    count = next(iter(own.values())).values.shape[1]

    # Against a falling state the farther lanes' distribution is the mirror of the one against a rising state
    start, table = farther_distribution([-item.values for item in farther], [item.weights for item in farther], count)
    distributions = {1: (start, table), -1: (-(start + (table.shape[1] - 1) * FARTHER_STEP_MV), table[:, ::-1])}

    total = 0.0
    for state, mine in own.items():
        harm, weights = -state * mine.values, mine.weights
        for item in enumerated:
            harm = (harm[:, None, :] - state * item.values[None, :, :]).reshape(-1, count)
            weights = np.outer(weights, item.weights).ravel()
        total += worst_tails(harm, weights, *distributions[state], margin_mv, noise_mv) / len(own)
    return total


def hold(instants, lobes, distance, victim, transition, margin_mv, noise_mv):
    """Disturbance against the state over some instants: the worst at one instant for a pattern that can occur,
    and the pattern-weighted probability that noise overcomes margin_mv, in a UI that holds or, with
    transition, after the lane's own edge at time 0."""
    _, scale = signed_ratios(distance)
    own = {state: own_source(instants, lobes[victim], scale[victim], victim, state, transition)
           for state in (1, -1)}
    aggressors = aggressor_sources(instants, lobes, distance, victim)
    result = worst_instant(own, aggressors, victim)
    result["instant_ps"] = float(instants[result.pop("instant")])
    enumerated = [item for item in aggressors if enumerated_position(victim, item.position)]
    farther = [item for item in aggressors if not enumerated_position(victim, item.position)]
    result["probability"] = flip_probability(own, enumerated, farther, margin_mv, noise_mv)
    return result


def trip_terms(peak_ps, lobes, distance, victim):
    """Own first lobe of either sign at its peak, and the largest disturbances against it and with it there
    over the patterns that can occur, the lane's own earlier edges ending in the opposite state."""
    _, scale = signed_ratios(distance)
    instants = np.array([float(peak_ps)])
    aggressors = aggressor_sources(instants, lobes, distance, victim)
    rise, fall = edge_waves(instants, lobes[victim])
    terms = {}
    for state in (1, -1):
        earlier = own_source(instants, lobes[victim], scale[victim], victim, -state, False)
        against = sum(float((-state * item.values).max()) for item in [earlier] + aggressors)
        helping = sum(float((state * item.values).max()) for item in [earlier] + aggressors)
        terms[state] = {"own_mv": float(scale[victim] * (rise[0] if state > 0 else -fall[0])),
                        "against_mv": against, "with_mv": helping}
    return terms


def instants_between(start_ps, stop_ps, anchor_ps):
    """Instants every STEP_PS from start to stop, on the lattice through the anchor."""
    first = anchor_ps + STEP_PS * math.ceil((start_ps - anchor_ps) / STEP_PS - 1e-9)
    return np.arange(first, stop_ps + 1e-9, STEP_PS)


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


def ringing(tables, level, distance):
    """Settled times of the level's doublet at the distance where it rings and holds, else None."""
    if level is None:
        return None
    return tables.settled.get((level, float(distance)))


def lobe_output(tables, overdrive_mv, level=None, distance=None):
    """Rise and fall of the comparator's output (ps after a first lobe's peak) at an overdrive, or the settled
    output where the level's doublet rings at the distance."""
    found = ringing(tables, level, distance)
    if found:
        return found["output_ps"]
    return comparator_delay(tables.lobe_delay, overdrive_mv, (3, 4))


def decision_time(tables, overdrive_mv, level=None, distance=None):
    """Latest regenerated decision (ps after a first lobe's peak) at an overdrive: the comparator's decision time
    at its reference overdrive, moved along the lobe table, or the latch's settled decision where the level's
    doublet rings at the distance."""
    found = ringing(tables, level, distance)
    if found:
        return max(found["decision_ps"])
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
    ratios, scale = coupling_ratios(distance)
    data_lobe = driver_lobe(tables, level, distance)
    clock_lobe = driver_lobe(tables, clock_level, distance)
    lobes = [clock_lobe if p == CLOCK_POSITION else data_lobe for p in range(len(coil.ROW))]
    group = victim % 2
    hysteresis = tables.hysteresis_mv
    residual = abs(residual_mv)
    noise = tables.noise_mv
    edge_jitter = math.sqrt(2) * jitter_ps

    # Trip on the first lobe against the sensitivity at its width
    width = data_lobe.width_ps
    peak_time = width / 2
    threshold = sensitivity(tables.sensitivity, width)
    trip = trip_terms(peak_time, lobes, distance, victim).values()
    own_peak = min(terms["own_mv"] for terms in trip)
    disturbance_at_peak = own_peak - min(terms["own_mv"] - terms["against_mv"] for terms in trip)
    trip_margin = own_peak - threshold - residual - disturbance_at_peak
    overdrive_low = max(trip_margin, 0.0)
    overdrive_high = max(terms["own_mv"] + terms["with_mv"] for terms in trip) + residual - threshold

    # Clock comparator edges and the window they place, every first lobe peaking at the same time
    clock_width = clock_lobe.width_ps
    clock_overdrive = max(scale[CLOCK_POSITION] * clock_lobe.peak_mv - sensitivity(tables.sensitivity, clock_width),
                          0.0)
    clock_edges = [peak_time + delay for delay in lobe_output(tables, clock_overdrive, clock_level, distance)]
    rises, falls, samples = window(tables, code, group, clock_edges, peak_time)

    # Decision against the fall of track, later at low overdrive
    decision = decision_time(tables, overdrive_low, level, distance)
    track_margin = min(falls) - decision

    # Hold in the listening half: own second lobe once blanking ends, then at rest
    fall_time = peak_time + min(falls)
    rise_time = peak_time + max(rises)
    listening = instants_between(rise_time, fall_time, peak_time)
    if not listening.size:
        raise LinkError(f"track of group {'AB'[group]} has no listening half about the lobe at code {code}")
    rest = hold(listening, lobes, distance, victim, False, hysteresis - residual, noise)
    rest_margin = hysteresis - residual - rest["worst_mv"]
    unblanked = instants_between(peak_time + tables.blanking_ps, fall_time, peak_time)
    if unblanked.size:
        after = hold(unblanked, lobes, distance, victim, True, hysteresis - residual, noise)
        blanking_margin = hysteresis - residual - after["worst_mv"]
    else:
        after, blanking_margin = None, math.inf

    # Sampling window at the sampler's data input
    high = tuple(peak_time + delay for delay in lobe_output(tables, overdrive_high, level, distance))
    low = tuple(peak_time + delay for delay in lobe_output(tables, overdrive_low, level, distance))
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
        "rest_flip": rest["probability"],
        "flip_after_blanking": 0.5 * after["probability"] if after else 0.0,
        "decision_after_track": 0.5 * tail(track_margin + tables.handover_ps, edge_jitter),
        "sampling": 0.5 * (tail(early, edge_jitter) + tail(late, edge_jitter)),
    }
    return {
        "position": coil.ROW[victim], "group": "AB"[group],
        "own_peak_mv": own_peak, "width_ps": width, "threshold_mv": threshold,
        "same_share": float(sum(ratios[victim, q] for q in range(len(coil.ROW)) if q != victim and q % 2 == group)),
        "other_share": float(sum(ratios[victim, q] for q in range(len(coil.ROW)) if q % 2 != group)),
        "peak_disturbance_mv": disturbance_at_peak, "same_peak_mv": rest["same_mv"],
        "own_residue_mv": rest["own_mv"], "other_residue_mv": rest["other_mv"], "farther_mv": rest["farther_mv"],
        "rest_instant_ps": rest["instant_ps"],
        "trip_margin_mv": trip_margin, "rest_margin_mv": rest_margin, "blanking_margin_mv": blanking_margin,
        "fall_after_peak_ps": min(falls), "decision_ps": decision, "track_margin_ps": track_margin,
        "eye_ps": eye_ps, "early_margin_ps": early, "late_margin_ps": late,
        "shares": shares, "ber": combined(shares.values()),
    }


ORIGINS = {"model": "the model's own", "target": "the target"}


def residual_bound(model_mv, target_mv=RESIDUAL_TARGET_MV):
    """Residual (mV) that the estimate assumes, the larger of the model's own trimmed residual and the
    comparator's target, and which of the two it is."""
    model_mv = abs(model_mv)
    if not math.isfinite(model_mv):
        raise LinkError(f"trimmed residual {model_mv} mV is not a number")
    return (model_mv, "model") if model_mv > target_mv else (target_mv, "target")


def estimate(tables, distance, level, clock_level, code, residual_mv, jitter_ps=2.0, positions=DATA_POSITIONS):
    """Estimated error rate of every data lane, and the worst lane, with the model's trimmed residual raised to
    the comparator's residual target where it is smaller."""
    if not jitter_ps > 0:
        raise LinkError(f"jitter {jitter_ps} ps is not positive")
    if not 0 <= code < CODES_PER_UI + 4:
        raise LinkError(f"phase code {code} is outside the interpolator's codes")
    residual, origin = residual_bound(residual_mv)
    lanes = [position_estimate(tables, distance, level, clock_level, code, residual, jitter_ps, p)
             for p in positions]
    return {"corner": tables.corner, "distance_um": float(distance), "level": level, "clock_level": clock_level,
            "code": code, "residual_mv": residual, "model_residual_mv": abs(residual_mv),
            "residual_target_mv": RESIDUAL_TARGET_MV, "residual_origin": origin, "jitter_ps": jitter_ps,
            "noise_mv": tables.noise_mv, "hysteresis_mv": tables.hysteresis_mv, "blanking_ps": tables.blanking_ps,
            "lanes": lanes, "doublet_span_ps": doublet_span(driver_lobe(tables, level, distance)),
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
        f"trimmed residual {result['residual_mv']:.2f} mV on every lane, with the sign that hurts: the larger of "
        f"the model's own {result['model_residual_mv']:.2f} mV and the comparator's residual target of "
        f"{result['residual_target_mv']:g} mV",
        "every data coil at the same level, the clock coil at its own level, each through its own signed mutual "
        "inductance; a data coil holds a transition in a UI with probability 1/2, the clock in every UI, and "
        "every coil's transitions alternate in sign",
        "each edge's doublet as measured by the driver run, up to "
        f"{result['doublet_span_ps']:g} ps after its first lobe's peak and zero after; the weaker edge for the "
        "lane's own lobe against the sensitivity curve and each edge's own doublet in every disturbance"
        if result["doublet_span_ps"] else
        "first lobe a triangle of the table's base width; second lobe exponential with the first lobe's area",
        "every disturbance at one instant for a data pattern that can occur, from the edges of the last two UIs: "
        "the lane's own edges end in its present state, the adjacent lanes and the clock are enumerated, and the "
        f"farther lanes enter as the exact distribution of their sum on a {FARTHER_STEP_MV:g} mV lattice",
        "rest flips and flips after blanking as the noise tail at each pattern's worst instant, weighted over the "
        "patterns; the margins and the mission rule take the worst pattern",
        "trip at the first lobe's peak; blanking from the trip for the table's time, ended by the fall of track",
        "listening from the latest rise to the earliest fall of track over both clock edges; the clock and data "
        "outputs and the regenerated decision timed from each first lobe's peak by the comparator's lobe table, "
        "the decision at the lowest overdrive and lost when it comes over the hand-over after the fall of track",
    ]


def report(result):
    """Lines that print each share and every assumption beside the figure."""
    lines = [f"link: {result['corner']}, {result['distance_um']:g} um, data level {result['level']}, clock level "
             f"{result['clock_level']}, code {result['code']}, Vhys {result['hysteresis_mv']:.2f} mV, "
             f"blanking {result['blanking_ps']:.1f} ps",
             f"link: trimmed residual {result['model_residual_mv']:.2f} mV in the model against the comparator's "
             f"residual target of {result['residual_target_mv']:.2f} mV, so the estimate takes "
             f"{result['residual_mv']:.2f} mV ({ORIGINS[result['residual_origin']]})"]
    for lane in result["lanes"]:
        lines.append(
            f"link: {lane['position']} ({lane['group']}): lobe {lane['own_peak_mv']:.1f} mV over {lane['width_ps']:.1f} ps "
            f"against {lane['threshold_mv']:.1f} mV, shares same {lane['same_share']:.3f} other "
            f"{lane['other_share']:.3f}; margins trip {lane['trip_margin_mv']:.2f} mV (disturbance at the peak "
            f"{lane['peak_disturbance_mv']:.2f}), rest "
            f"{lane['rest_margin_mv']:.2f} mV (s.Vp {lane['same_peak_mv']:.2f}, r_own {lane['own_residue_mv']:.2f}, "
            f"r_other {lane['other_residue_mv']:.2f} at {lane['rest_instant_ps']:.1f} ps), after blanking "
            f"{lane['blanking_margin_mv']:.2f} mV, track "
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
                 f"{worst_lane['own_residue_mv']:.2f} + r_other {worst_lane['other_residue_mv']:.2f} mV at one "
                 f"instant ({worst_lane['farther_mv']:.2f} mV of it from the farther lanes); the mission rule asks "
                 f"{result['residual_mv'] + TARGET_SIGMA * noise + disturbance:.2f} mV")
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
