#!/usr/bin/env python3
"""Hold rules of the link budget"""
import argparse
import json
import math
import re
import shlex
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import coil, levels  # noqa: E402

CORNERS = ("tt", "ss", "ff")
CORNER_NAMES = {"tt": "typical", "ss": "slow", "ff": "fast"}
DRIVER_POSITION = "D2"

# Hold rules: margins in sigma_n for 1e-12 in mission mode and for the Data step's check two trim steps out
MISSION_SIGMA = 7.03
TRAINING_SIGMA = 4.5
TRAINING_STEPS = 2
PLAN_RESIDUAL_MV = 8.0
JITTER_PS = 2.0
CENTRE_SPAN = 2
CENTRE_LANES = ("D2", "D1")

# Comparator figures used until the comparator table gives them
PLACEHOLDER_HYSTERESIS_MV = 18.0
PLACEHOLDER_X_MV = 8.0
PLACEHOLDER_SENSITIVITY_WIDTH_PS = 13.0
PLACEHOLDER_SENSITIVITY_FACTOR = 2.0
PLACEHOLDER_REJECTION = 0.6


class BudgetError(Exception):
    """A table that can't be read or a budget that can't be computed."""


def triangle_response(width, tau):
    """Peak output of a one-pole low-pass (tau) driven by a unit triangle of the given base width."""
    if width <= 0 or tau <= 0:
        raise BudgetError(f"width {width} and tau {tau} must be positive")
    step = min(width, tau) / 50
    time = np.arange(0, width + 8 * tau, step)
    drive = np.clip(1 - np.abs(time - width / 2) / (width / 2), 0, None)
    output = np.zeros_like(time)
    decay = math.exp(-step / tau)
    for k in range(1, len(time)):
        output[k] = output[k - 1] * decay + drive[k] * (1 - decay)
    return float(output.max())


def fit_pole(width, gain):
    """Time constant of the one-pole front end whose peak response to a triangle of width is gain."""
    if not 0 < gain < 1:
        raise BudgetError(f"front-end gain {gain} must lie between 0 and 1")
    low, high = width * 1e-3, width * 1e3
    for _ in range(80):
        middle = math.sqrt(low * high)
        if triangle_response(width, middle) > gain:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


@dataclass
class Comparator:
    """Figures of the comparator at one corner, in volts and seconds."""

    hysteresis: float
    offset: float
    widths: tuple = ()
    trips: tuple = ()
    rejection_volts: float = None
    rejection_fraction: float = None
    placeholders: list = field(default_factory=list)
    tau: float = None

    def sensitivity(self, width):
        """Smallest first lobe (V) that trips at the given base width (s); inf where none trips."""
        if width <= 0 or not math.isfinite(width):
            raise BudgetError(f"lobe width {width} is not a positive number")
        if self.tau is not None:
            return self.hysteresis / triangle_response(width, self.tau)
        widths = np.asarray(self.widths, dtype=float)
        trips = np.asarray(self.trips, dtype=float)
        if width <= widths[0]:
            # Scale by area below the curve, the one-pole limit for short lobes
            return float(trips[0] * widths[0] / width)
        if width >= widths[-1]:
            return float(trips[-1])
        upper = int(np.searchsorted(widths, width))
        lower = upper - 1
        if math.isinf(trips[lower]) or math.isinf(trips[upper]):
            return math.inf
        share = (math.log(width) - math.log(widths[lower])) / (math.log(widths[upper]) - math.log(widths[lower]))
        return float(math.exp(math.log(trips[lower]) + share * (math.log(trips[upper]) - math.log(trips[lower]))))

    def rejection(self, own):
        """Largest other-group pulse (V) that the closed window rejects while the lane's own lobe is own."""
        if self.rejection_volts is not None:
            return self.rejection_volts
        return self.rejection_fraction * own


def placeholder_comparator():
    hysteresis = PLACEHOLDER_HYSTERESIS_MV * 1e-3
    width = PLACEHOLDER_SENSITIVITY_WIDTH_PS * 1e-12
    return Comparator(hysteresis=hysteresis, offset=PLACEHOLDER_X_MV * 1e-3,
                      rejection_fraction=PLACEHOLDER_REJECTION,
                      tau=fit_pole(width, 1 / PLACEHOLDER_SENSITIVITY_FACTOR),
                      placeholders=["hysteresis", "X", "sensitivity", "rejection"])


def _number(table, key, path):
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BudgetError(f"{path}: {key} is not a number: {value!r}")
    return float(value)


def load_comparator(path):
    """Comparator figures from its table, with placeholders for what the table does not give."""
    path = Path(path)
    result = placeholder_comparator()
    if not path.is_file():
        return result
    try:
        table = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise BudgetError(f"{path}: not JSON ({error})") from None
    if not isinstance(table, dict):
        raise BudgetError(f"{path}: not a table of figures")
    given = []

    # Read the static hysteresis and X
    if "hysteresis_mv" in table:
        result.hysteresis = abs(_number(table, "hysteresis_mv", path)) * 1e-3
        given.append("hysteresis")
    if "x_mv" in table:
        result.offset = _number(table, "x_mv", path) * 1e-3
        given.append("X")
    elif "residual_mv" in table and "noise_sigma_mv" in table:
        result.offset = (abs(_number(table, "residual_mv", path)) + 7 * _number(table, "noise_sigma_mv", path)) * 1e-3
        given.append("X")

    # Read the sensitivity curve, where a width that never tripped is null
    curve = []
    for key in table:
        if key.startswith("sensitivity_") and key.endswith("ps_mv") and "_emf_" not in key:
            try:
                width = float(key[len("sensitivity_"):-len("ps_mv")])
            except ValueError:
                raise BudgetError(f"{path}: can't read the width of {key}") from None
            value = table[key]
            curve.append((width, math.inf if value is None else _number(table, key, path)))
    if curve:
        curve.sort()
        if all(math.isinf(v) for _, v in curve):
            raise BudgetError(f"{path}: no width of the sensitivity curve tripped")
        result.widths = tuple(w * 1e-12 for w, _ in curve)
        result.trips = tuple(v * 1e-3 for _, v in curve)
        result.tau = None
        given.append("sensitivity")
    if "reject_other_mv" in table:
        result.rejection_volts = abs(_number(table, "reject_other_mv", path)) * 1e-3
        result.rejection_fraction = None
        given.append("rejection")
    result.placeholders = [name for name in result.placeholders if name not in given]
    if result.hysteresis <= 0 or result.offset < 0:
        raise BudgetError(f"{path}: hysteresis {result.hysteresis} and X {result.offset} are not usable")
    return result


@dataclass
class Shape:
    """Received voltage (mV) of each edge with its first lobe positive, every step_ps from start_ps about the
    first lobe's peak."""

    start_ps: float
    step_ps: float
    rise_mv: np.ndarray
    fall_mv: np.ndarray

    def times(self):
        return self.start_ps + self.step_ps * np.arange(len(self.rise_mv))


@dataclass
class Lobe:
    first: float
    width: float
    second_ratio: float
    shape: Shape = None


def read_shape(entry, start, step, where):
    """Both edges' doublets of one lobe entry; None where the entry has neither."""
    given = [key for key in ("rise_shape_mv", "fall_shape_mv") if key in entry]
    if not given:
        return None
    if len(given) == 1:
        raise BudgetError(f"{where} gives {given[0]} alone")
    if start is None or step is None:
        raise BudgetError(f"{where} has doublets but the table gives no shape_start_ps and shape_step_ps")
    edges = []
    for key in ("rise_shape_mv", "fall_shape_mv"):
        values = entry[key]
        if (not isinstance(values, list) or len(values) < 2
                or any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v)
                       for v in values)):
            raise BudgetError(f"{where}: {key} is not a list of numbers")
        edges.append(np.asarray(values, dtype=float))
    if len(edges[0]) != len(edges[1]):
        raise BudgetError(f"{where}: the rising and falling doublets differ in length")
    times = start + step * np.arange(len(edges[0]))
    if not times[0] < 0 < times[-1]:
        raise BudgetError(f"{where}: the doublets do not hold their first lobe's peak")
    return Shape(start, step, edges[0], edges[1])


def load_driver(path, distances=coil.DISTANCES, shapes=False):
    """Received first lobe of each level at each distance, from the driver table of one corner.

    With shapes, every lobe must also carry both edges' doublets."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"no driver table {path}; run model/characterise.py")
    try:
        table = json.loads(path.read_text())
        rows = table["levels"]
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError) as error:
        raise BudgetError(f"{path}: not a driver table ({error})") from None
    start, step = table.get("shape_start_ps"), table.get("shape_step_ps")
    for name, value in (("shape_start_ps", start), ("shape_step_ps", step)):
        if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))
                                  or not math.isfinite(value)):
            raise BudgetError(f"{path}: {name} is not a number")
    if step is not None and step <= 0:
        raise BudgetError(f"{path}: shape_step_ps must be positive")
    lobes, energy, words = {}, {}, {}
    for row in rows:
        try:
            level = row["level"]
            if level in lobes:
                raise BudgetError(f"{path}: level {level} appears twice")
            lobes[level] = {}
            for distance in distances:
                entry = row["lobes"][f"{distance:g}"]
                where = f"{path}: level {level} at {distance:g} um"
                lobe = Lobe(entry["first_mv"] * 1e-3, entry["width_ps"] * 1e-12, entry["second_ratio"],
                            read_shape(entry, start, step, where))
                if not (lobe.first > 0 and lobe.width > 0 and lobe.second_ratio >= 0):
                    raise BudgetError(f"{where} has no usable lobe")
                if shapes and lobe.shape is None:
                    raise BudgetError(f"{where} has no doublet (rise_shape_mv and fall_shape_mv)")
                if lobe.shape is not None:
                    peak = float(np.interp(0.0, lobe.shape.times(), np.minimum(lobe.shape.rise_mv,
                                                                                 lobe.shape.fall_mv)))
                    if abs(peak - entry["first_mv"]) > 0.01 * entry["first_mv"] + 0.01:
                        raise BudgetError(f"{where}: the doublets peak at {peak:.3f} mV, not at the first lobe's "
                                          f"{entry['first_mv']:.3f} mV")
                lobes[level][distance] = lobe
            energy[level] = float(row["energy_pj_per_bit"])
            words[level] = int(row["word"])
        except (KeyError, TypeError, ValueError) as error:
            raise BudgetError(f"{path}: a level row is incomplete ({error})") from None
    expected = list(range(1, levels.LEVELS + 1))
    if sorted(lobes) != expected:
        raise BudgetError(f"{path}: levels {sorted(lobes)} are not 1 to {levels.LEVELS}")
    for level in expected:
        if words[level] != levels.drive_word(level):
            raise BudgetError(f"{path}: level {level} was run at word {words[level]}, "
                              f"the decode gives {levels.drive_word(level)}")
    return lobes, energy


def crosstalk_shares(whole):
    """Main M and the same-group and other-group crosstalk shares of every RX position.

    whole is the coil matrix with the nine TX coils first and the nine RX coils after them.
    Aggressors are summed in magnitude, the worst polarity for random data.
    """
    count = len(coil.ROW)
    if whole.shape != (2 * count, 2 * count):
        raise BudgetError(f"coupling matrix must be {2 * count} square, got {whole.shape}")
    main = np.array([whole[p, count + p] for p in range(count)])
    if np.any(main <= 0):
        raise BudgetError("main mutual inductance is not positive at every position")
    same = np.zeros(count)
    other = np.zeros(count)
    for p in range(count):
        for q in range(count):
            if q == p:
                continue
            share = abs(whole[q, count + p]) / main[p]
            if q % 2 == p % 2:
                same[p] += share
            else:
                other[p] += share
    return main, same, other


def worst_position(values, largest=True):
    """Index of the worst entry (largest or smallest), first one on a tie."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or np.isnan(values).any():
        raise ValueError("no valid values to pick a worst from")
    return int(np.argmax(values) if largest else np.argmin(values))


def table(rows, headers):
    widths = [max(len(h), *(len(r[i]) for r in rows)) for i, h in enumerate(headers)]
    rule = "  ".join("=" * w for w in widths)
    lines = [rule, "  ".join(h.ljust(w) for h, w in zip(headers, widths)).rstrip(), rule]
    lines += ["  ".join(c.ljust(w) for c, w in zip(r, widths)).rstrip() for r in rows]
    lines.append(rule)
    return lines


def plot(path, tx=coil.TX_COIL, rx=coil.RX_COIL):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    distances = np.linspace(10, 65, 23)
    figures = [coil.link_figures(d, tx, rx) for d in distances]
    marked = [coil.link_figures(d, tx, rx) for d in coil.DISTANCES]
    figure, left = plt.subplots(figsize=(6, 4), dpi=100)
    left.semilogy(distances, [x["m_over_ltx"] for x in figures], color="tab:blue", label="M / Ltx")
    left.semilogy(coil.DISTANCES, [x["m_over_ltx"] for x in marked], "o", color="tab:blue")
    left.set_xlabel("Distance between coil planes (um)")
    left.set_ylabel("M / Ltx", color="tab:blue")
    right = left.twinx()
    right.plot(distances, [x["neighbour_share"] for x in figures], color="tab:red", label="adjacent share")
    right.plot(coil.DISTANCES, [x["neighbour_share"] for x in marked], "s", color="tab:red")
    right.set_ylabel("|M adjacent| / M", color="tab:red")
    right.set_ylim(0, 0.4)
    left.grid(True, which="both", alpha=0.3)
    left.set_title(f"TX {tx.turns} turn, RX {rx.turns} turns, {rx.outer:g} um at {coil.PITCH:g} um pitch",
                   fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)



# Hold rules

def link_model():
    """The link model, imported at call time because it imports this module."""
    from model import link
    return link


def offset_residual(folder, corner):
    """Worst trimmed residual (mV) of the offset bench's points at a corner in a signoff sim folder, and the
    log that gave it."""
    folder = Path(folder)
    if not folder.is_dir():
        raise BudgetError(f"no offset run folder {folder}")
    found = []
    for log in sorted(folder.rglob("command.log")):
        command = log.with_name("command.log.cmd")
        if not command.is_file() or "benches/offset.py" not in command.read_text():
            continue
        header = log.with_name("header.spice")
        words = header.read_text().split("\n", 1)[0].split() if header.is_file() else []
        if len(words) < 2 or words[0] != "*":
            raise BudgetError(f"{log.parent}: no header that names the point's corner")
        if words[1] != corner:
            continue
        values = re.findall(r"(?m)^residual_mv = (.*)$", log.read_text(errors="replace"))
        if len(values) != 1:
            raise BudgetError(f"{log}: {len(values)} lines of residual_mv, not one")
        try:
            value = float(values[0])
        except ValueError:
            raise BudgetError(f"{log}: residual_mv is {values[0].strip()!r}, not a number") from None
        if not math.isfinite(value):
            raise BudgetError(f"{log}: residual_mv is {value}")
        found.append((abs(value), log))
    if not found:
        raise BudgetError(f"{folder}: no point of the offset bench at corner {corner}")
    return found[worst_position([value for value, _ in found])]


def longest_run(passing):
    """Start and length of the longest run of true entries, counted round the end of the list."""
    count = len(passing)
    if all(passing):
        return 0, count
    best = (0, 0)
    for start in range(count):
        if passing[start] and not passing[start - 1]:
            length = 0
            while passing[(start + length) % count]:
                length += 1
            if length > best[1]:
                best = (start, length)
    return best


def centre_code(tables, distance, level, victims=None):
    """Middle of the longest run of codes at which a lane of each group keeps its sampling edge inside the eye
    and its decision inside the window, as training centres them; where no code passes, the code with the
    largest of the smallest margins."""
    link = link_model()
    victims = [coil.ROW.index(name) for name in CENTRE_LANES] if victims is None else victims
    spare = []
    for code in range(link.CODES_PER_UI):
        margins = []
        for victim in victims:
            try:
                lane = link.position_estimate(tables, distance, level, level, code, 0.0, JITTER_PS, victim)
            except link.LinkError:
                margins.append(-math.inf)
                continue
            margins += [lane["early_margin_ps"], lane["late_margin_ps"], lane["track_margin_ps"]]
        spare.append(min(margins))
    start, length = longest_run([value > 0 for value in spare])
    if length == 0:
        return worst_position(spare)
    return (start + (length - 1) // 2) % link.CODES_PER_UI


def disturbance(lane):
    return lane["same_peak_mv"] + lane["own_residue_mv"] + lane["other_residue_mv"]


def hold_point(tables, distance, level, residual_mv, positions=None, codes=None):
    """Hold terms of one level at one distance, as the link model takes them at one instant for a pattern that
    can occur: the data lane and code with the largest disturbance at rest, over the codes within CENTRE_SPAN of
    the eye's centre, and the smallest trip margin."""
    link = link_model()
    positions = link.DATA_POSITIONS if positions is None else positions
    if codes is None:
        centre = centre_code(tables, distance, level)
        codes = [(centre + step) % link.CODES_PER_UI for step in range(-CENTRE_SPAN, CENTRE_SPAN + 1)]
    lanes = []
    for victim in positions:
        for code in codes:
            lane = link.position_estimate(tables, distance, level, level, code, residual_mv, JITTER_PS, victim)
            lanes.append(dict(lane, code=code))
    held = lanes[worst_position([disturbance(lane) for lane in lanes])]
    tripping = lanes[worst_position([lane["trip_margin_mv"] for lane in lanes], largest=False)]
    return {"level": level, "word": levels.drive_word(level), "distance": float(distance),
            "codes": list(codes), "position": held["position"], "code": held["code"],
            "first_mv": link.driver_lobe(tables, level, distance).peak_mv, "same_mv": held["same_peak_mv"],
            "own_mv": held["own_residue_mv"],
            "other_mv": held["other_residue_mv"], "trip_mv": tripping["trip_margin_mv"],
            "trip_position": tripping["position"]}


def rules(point, hysteresis_mv, noise_mv, step_mv, residual_mv):
    """What each hold rule asks (mV) and the margin that Vhys leaves, and the trip margin in sigma_n."""
    residual = abs(residual_mv)
    rest = point["same_mv"] + point["own_mv"] + point["other_mv"]
    mission = residual + MISSION_SIGMA * noise_mv + rest
    training = TRAINING_STEPS * step_mv + residual + TRAINING_SIGMA * noise_mv + rest
    return {"mission_mv": mission, "mission_margin_mv": hysteresis_mv - mission,
            "training_mv": training, "training_margin_mv": hysteresis_mv - training,
            "trip_sigma": point["trip_mv"] / noise_mv}


def largest(points, key):
    """Largest level whose margin under key is not negative, or None."""
    passing = [point["level"] for point in points if point[key] >= 0]
    return max(passing) if passing else None


def lowest_tripping(points):
    """Lowest level whose first lobe trips with MISSION_SIGMA of margin, or None."""
    passing = [point["level"] for point in points if point["trip_sigma"] >= MISSION_SIGMA]
    return min(passing) if passing else None


def evaluate(tables_folder, corner, offset_folder=None, distances=coil.DISTANCES, say=print):
    """Both hold rules at every level and distance of one corner, from one characterisation's tables."""
    link = link_model()
    try:
        tables = link.load_tables(tables_folder, corner)
    except link.LinkError as error:
        raise BudgetError(str(error)) from None
    if offset_folder:
        residual, source = offset_residual(offset_folder, corner)
        origin = f"the offset bench's worst trimmed residual over its points at {corner}, in {source.parent}"
    else:
        residual, origin = PLAN_RESIDUAL_MV, "the plan's figure, since no offset run was given"
    say(f"link_budget: {corner}: Vhys {tables.hysteresis_mv:.2f} mV, sigma_n {tables.noise_mv:.3f} mV, trim step "
        f"{tables.trim_step_mv:.3f} mV, |Xres| {residual:.2f} mV ({origin})")
    result = {"corner": corner, "tables": tables, "residual_mv": residual, "residual_origin": origin,
              "points": {}, "summary": {}}
    for distance in distances:
        points = []
        for level in range(1, levels.LEVELS + 1):
            point = hold_point(tables, distance, level, residual)
            point.update(rules(point, tables.hysteresis_mv, tables.noise_mv, tables.trim_step_mv, residual))
            points.append(point)
            say(f"link_budget: {corner} {distance:g} um level {level:2d} (word {point['word']:2d}), "
                f"{point['position']} at code {point['code']}: Vhys {tables.hysteresis_mv:.2f}, |Xres| "
                f"{residual:.2f}, sigma_n {tables.noise_mv:.3f}, s.Vp {point['same_mv']:.2f}, r_own "
                f"{point['own_mv']:.2f}, r_other {point['other_mv']:.2f} mV; mission asks "
                f"{point['mission_mv']:.2f}, margin {point['mission_margin_mv']:+.2f} mV; training asks "
                f"{point['training_mv']:.2f}, margin {point['training_margin_mv']:+.2f} mV; trip margin "
                f"{point['trip_sigma']:.1f} sigma_n ({point['trip_position']})")
        summary = {"mission": largest(points, "mission_margin_mv"), "training": largest(points, "training_margin_mv"),
                   "trips": lowest_tripping(points)}
        say(f"link_budget: {corner} {distance:g} um: largest level meeting the mission rule "
            f"{summary['mission'] or 'none'}, the training rule {summary['training'] or 'none'}; lowest level "
            f"that trips with {MISSION_SIGMA:g} sigma_n {summary['trips'] or 'none'}")
        result["points"][float(distance)] = points
        result["summary"][float(distance)] = summary
    return result


# Document

def joined(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def corner_name(corner):
    return f"the {CORNER_NAMES[corner]} corner" if corner in CORNER_NAMES else f"corner {corner}"


def level_name(level):
    return "none" if level is None else str(level)


def band(summary):
    """Levels that trip and meet the mission rule, as text."""
    low, high = summary["trips"], summary["mission"]
    if low is None or high is None or low > high:
        return "none"
    return f"{low}" if low == high else f"{low}-{high}"


def write_document(path, command, results, sources):
    corners = [result["corner"] for result in results]
    text = [
        f".. Generated by model/link_budget.py, run as: {command}",
        "",
        "Link budget",
        "===========",
        "",
        "A data comparator holds its state by its static hysteresis Vhys (half the distance between its trip "
        "points) through every listening half UI in which its own coil sends no transition. Noise flips a rest "
        "state when it overcomes what is left of Vhys after the residual offset and the disturbances that reach "
        "the comparator while ``track`` is high. You can read the margin of every level, distance and corner "
        "from the tables below, against two hold rules:",
        "",
        f"- Mission: Vhys >= \\|Xres\\| + {MISSION_SIGMA:g} sigma_n + s.Vp + r_own + r_other, so that a rest "
        "state survives an error rate of 1e-12.",
        f"- Training: Vhys >= {TRAINING_STEPS} trim steps + \\|Xres\\| + {TRAINING_SIGMA:g} sigma_n + s.Vp + "
        "r_own + r_other, so that the Data step's check with every trim shifted by two steps is decided by the "
        "level and not by a rest flip.",
        "",
        "Xres is the worst trimmed residual offset, sigma_n the comparator's input-referred noise and s.Vp what "
        "the same group's pulses put on the victim in its listening half. r_own is what the lane's own last two "
        "edges leave in that half, which at the top levels is the second lobe still standing at the next rise of "
        "``track``. r_other is what the other group's doublets bring into the half through the coil matrix, mostly "
        "the second lobes that outlast the victim's deaf half. The three terms are taken together at one instant, "
        "for the data pattern that can occur with the largest sum there. The lane's own transitions alternate in "
        "sign, so the second lobe of the edge that set the state pushes against it and an older edge pushes with "
        "it. Every other coil sends its own alternating transitions through its signed mutual inductance, a data "
        "coil in any UI and the clock coil in every UI, and each takes its worst pattern at that instant.",
        "",
        "The doublets are the received voltage of both edges of the driver at each level, as the "
        "characterisation simulated them with the coil model's row, and each coil of the row scales them by its "
        "own mutual inductance to the victim. Every coil, the clock coil included, sends at the level of the "
        "row. The listening half is placed by the clock path table at the centre code, the middle of the longest "
        f"run of codes at which a lane of each group ({' and '.join(CENTRE_LANES)}) keeps its sampling edge inside "
        "the eye and its decision before the fall of ``track``, as the training centres them. Each term is the "
        f"worst over the codes within {CENTRE_SPAN} of the centre and over the eight data lanes, and the lane and "
        "code that give it are listed. A level trips when its first lobe, less the "
        "same disturbances at its peak and the residual, exceeds the comparator's sensitivity at the lobe's width "
        f"by {MISSION_SIGMA:g} sigma_n.",
        "",
        "Run",
        "---",
        "",
        f"This page is generated by ``{command}`` from the tables of one characterisation at each corner, made "
        "on the cells of the tree at the time of the run:",
        "",
    ]
    rows = [[result["corner"], sources[result["corner"]]["tables"], sources[result["corner"]]["generator"]]
            for result in results]
    text += table(rows, ["Corner", "Tables", "Made by"])
    text += ["", "To bring the page up to date after a cell changes, run the characterisation at each corner "
             "(``python3 -m model.characterise`` with the corner's signoff variables) and then the command above.",
             "",
             "Comparator", "----------", ""]
    rows = []
    for result in results:
        tables = result["tables"]
        rows.append([result["corner"], f"{tables.hysteresis_mv:.2f}", f"{tables.noise_mv:.3f}",
                     f"{tables.trim_step_mv:.3f}", f"{result['residual_mv']:.2f}", result["residual_origin"]])
    text += table(rows, ["Corner", "Vhys (mV)", "sigma_n (mV)", "Trim step (mV)", "\\|Xres\\| (mV)", "Xres from"])

    for result in results:
        corner = result["corner"]
        text += ["", f"Hold rules at 43 um, {corner}", "-" * len(f"Hold rules at 43 um, {corner}"), "",
                 f"Terms and margins in mV on {corner_name(corner)}. The lane is the one with the largest "
                 "disturbance at rest, and the trip margin is the smallest over the lanes.", ""]
        rows = []
        for point in result["points"][43.0]:
            rows.append([str(point["level"]), str(point["word"]), f"{point['first_mv']:.1f}",
                         f"{point['position']} / {point['code']}", f"{point['same_mv']:.2f}", f"{point['own_mv']:.2f}",
                         f"{point['other_mv']:.2f}", f"{point['mission_mv']:.2f}", f"{point['mission_margin_mv']:+.2f}",
                         f"{point['training_mv']:.2f}", f"{point['training_margin_mv']:+.2f}",
                         f"{point['trip_sigma']:.1f}"])
        text += table(rows, ["Level", "Word", "Vp", "Lane / code", "s.Vp", "r_own", "r_other", "Mission asks",
                             "Margin", "Training asks", "Margin", "Trip (sigma_n)"])

    text += ["", "Levels at every distance", "------------------------", "",
             "The lowest level that trips, the largest level that meets each hold rule, the levels that do both "
             "in mission mode, and the Vhys that each rule asks at the lowest level that trips:", ""]
    rows = []
    for distance in coil.DISTANCES:
        for result in results:
            summary = result["summary"][float(distance)]
            lowest = next((point for point in result["points"][float(distance)]
                           if point["level"] == summary["trips"]), None)
            asked = [f"{lowest[key]:.2f}" if lowest else "-" for key in ("mission_mv", "training_mv")]
            rows.append([f"{distance:g}", result["corner"], level_name(summary["trips"]),
                         level_name(summary["mission"]), level_name(summary["training"]), band(summary)] + asked)
    text += table(rows, ["Distance (um)", "Corner", "Lowest tripping", "Largest mission", "Largest training",
                         "Mission band", "Mission asks (mV)", "Training asks (mV)"])
    missing = [(d, result["corner"]) for d in coil.DISTANCES for result in results
               if band(result["summary"][float(d)]) == "none"]
    text.append("")
    if len(missing) == len(coil.DISTANCES) * len(results):
        text.append("No level both trips and meets the mission rule at any distance or corner.")
    elif missing:
        text.append("No level both trips and meets the mission rule at "
                    + joined(f"{d:g} um on {corner_name(c)}" for d, c in missing) + ".")
    else:
        text.append("A level both trips and meets the mission rule at every distance and corner.")

    main, same, other = crosstalk_shares(coil.coil_matrix(coil.coupling_matrix(43.0, coil.ROW)))
    text += ["", "Coupling at 43 um", "-----------------", "",
             "Each share is the sum of the magnitudes of the aggressors' mutual inductances over the victim's own. "
             "The shares are the same at every corner, because coupling_scale moves every mutual inductance "
             "together.", ""]
    rows = [[str(p), name, "A" if p % 2 == 0 else "B", f"{main[p] / main[coil.ROW.index(DRIVER_POSITION)]:.3f}",
             f"{same[p]:.3f}", f"{other[p]:.3f}"] for p, name in enumerate(coil.ROW)]
    text += table(rows, ["Position", "Coil", "Group", "M / M(D2)", "Same group", "Other group"])
    span = results[0]["tables"].lobes[1][43.0].shape.times()[-1]
    text += ["", "Assumptions", "-----------", "",
             "- Coils of dies between the two communicating dies and substrate eddy losses are not modelled.",
             "- The driver run loads the receive coils with 200 ohm to a fixed common mode, the comparator's "
             "input bias resistors.",
             f"- A doublet is known up to {span:g} ps after its first lobe's peak and is taken as zero after.",
             "- Distances that the characterisation did not simulate at a level take the 43 um doublet scaled by "
             "the first lobe."]
    Path(path).write_text("\n".join(text) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold rules of the comparator at every level and distance")
    parser.add_argument("--tables", required=True,
                        help="tables folder of a characterisation; {corner} stands for each corner's name")
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help="corners, with commas between them (default %(default)s)")
    parser.add_argument("--offset", action="append", default=[], metavar="CORNER=FOLDER",
                        help="signoff sim folder of the offset bench at a corner; a corner without one takes "
                             f"the plan's {PLAN_RESIDUAL_MV:g} mV")
    parser.add_argument("-o", "--output", help="reStructuredText budget to write")
    parser.add_argument("--plot", help="PNG of the coupling against distance")
    args = parser.parse_args(argv)
    corners = [c for c in args.corners.split(",") if c]
    results, sources = [], {}
    try:
        if not corners:
            raise BudgetError("no corner given")
        offsets = {}
        for item in args.offset:
            corner, _, folder = item.partition("=")
            if not folder or corner not in corners or corner in offsets:
                raise BudgetError(f"--offset {item} is not CORNER=FOLDER for one of {', '.join(corners)}, once")
            offsets[corner] = folder
        for corner in corners:
            folder = Path(args.tables.replace("{corner}", corner))
            results.append(evaluate(folder, corner, offsets.get(corner)))
            generator = json.loads((folder / "tx_drv.json").read_text())["generator"]
            sources[corner] = {"tables": str(folder), "generator": f"``{generator}``"}
    except BudgetError as error:
        print(f"link_budget: error: {error}", file=sys.stderr)
        return 1
    if args.output:
        command = " ".join(["python3 model/link_budget.py"] + [shlex.quote(a) for a in (argv or sys.argv[1:])])
        write_document(args.output, command, results, sources)
        print(f"link_budget: wrote {args.output}")
    if args.plot:
        plot(args.plot)
        print(f"link_budget: wrote {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
