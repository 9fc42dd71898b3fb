#!/usr/bin/env python3
"""Voltage budget of the coil row"""
import argparse
import json
import math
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
TABLES = ROOT / "model" / "tables"
DRIVER_POSITION = "D2"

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
class Lobe:
    first: float
    width: float
    second_ratio: float


def load_driver(path, distances=coil.DISTANCES):
    """Received first lobe of each level at each distance, from the driver table of one corner."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"no driver table {path}; run benches/tx_drv_bench.py")
    try:
        table = json.loads(path.read_text())
        rows = table["levels"]
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError) as error:
        raise BudgetError(f"{path}: not a driver table ({error})") from None
    lobes, energy, words = {}, {}, {}
    for row in rows:
        try:
            level = row["level"]
            if level in lobes:
                raise BudgetError(f"{path}: level {level} appears twice")
            lobes[level] = {}
            for distance in distances:
                entry = row["lobes"][f"{distance:g}"]
                lobe = Lobe(entry["first_mv"] * 1e-3, entry["width_ps"] * 1e-12, entry["second_ratio"])
                if not (lobe.first > 0 and lobe.width > 0 and lobe.second_ratio >= 0):
                    raise BudgetError(f"{path}: level {level} at {distance:g} um has no usable lobe")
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


def check(lobe, scale, same, other, comparator):
    """Margins (V) of one level at one position; every margin must be positive for the level to fit.

    scale is the position's main M over the driver bench's. Aggressors send the larger of their two
    lobes while the victim holds, because at low words the second lobe outgrows the first.
    """
    own = lobe.first * scale
    aggressor = lobe.first * scale * max(1.0, lobe.second_ratio)
    hold = comparator.hysteresis - comparator.offset
    trip = comparator.sensitivity(lobe.width) + comparator.offset
    other_left = max(0.0, other * aggressor - comparator.rejection(own))
    return {"trip": own * (1 - same) - trip, "same": hold - same * aggressor, "other": hold - other_left}


def fits(margins):
    return all(value > 0 for value in margins.values())


def position_levels(lobes, distance, shares, comparator):
    """Levels that fit each position at one distance."""
    main, same, other = shares
    reference = main[coil.ROW.index(DRIVER_POSITION)]
    result = []
    for p in range(len(coil.ROW)):
        scale = main[p] / reference
        result.append([level for level in sorted(lobes)
                       if fits(check(lobes[level][distance], scale, same[p], other[p], comparator))])
    return result


def worst_position(values, largest=True):
    """Index of the worst entry (largest or smallest), first one on a tie."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or np.isnan(values).any():
        raise ValueError("no valid values to pick a worst from")
    return int(np.argmax(values) if largest else np.argmin(values))


def limiting(lobes, distance, shares, comparator, level):
    """Position, check and margin of the worst failing check of one level, or None if it fits."""
    main, same, other = shares
    reference = main[coil.ROW.index(DRIVER_POSITION)]
    failures = []
    for p in range(len(coil.ROW)):
        margins = check(lobes[level][distance], main[p] / reference, same[p], other[p], comparator)
        failures += [(coil.ROW[p], name, value) for name, value in margins.items() if value <= 0]
    if not failures:
        return None
    return failures[worst_position([value for _, _, value in failures], largest=False)]


def common(per_position):
    """Levels that fit every position."""
    sets = [set(x) for x in per_position]
    return sorted(set.intersection(*sets)) if sets else []


def level_text(fitting):
    if not fitting:
        return "none"
    runs, start = [], fitting[0]
    for previous, current in zip(fitting, fitting[1:] + [None]):
        if current != previous + 1:
            runs.append(f"{start}" if start == previous else f"{start}-{previous}")
            start = current
    return ", ".join(runs)


def verdict(fitting, lobes, distance, shares, comparator):
    if fitting:
        spare = levels.LEVELS - fitting[0]
        return "fits" if spare >= 1 else "fits at level 15 only"
    top = limiting(lobes, distance, shares, comparator, levels.LEVELS)
    bottom = limiting(lobes, distance, shares, comparator, 1)
    if top and top[1] == "trip":
        return f"level 15 below the trip bound ({top[0]})"
    if bottom and bottom[1] != "trip":
        return f"level 1 above the hold bound ({bottom[0]}, {bottom[1]} group)"
    return "no level inside"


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


def evaluate(tables, corners=CORNERS):
    """Budget of every distance and corner from the driver and comparator tables in a folder."""
    tables = Path(tables)
    matrices = {}
    for distance in coil.DISTANCES:
        print(f"link_budget: coupling matrix at {distance:g} um", flush=True)
        matrices[distance] = crosstalk_shares(coil.coil_matrix(coil.coupling_matrix(distance, coil.ROW)))
    results = {}
    for corner in corners:
        lobes, energy = load_driver(tables / f"tx_drv_{corner}.json")
        comparator = load_comparator(tables / f"rx_cmp_{corner}.json")
        print(f"link_budget: {corner}: driver table read, comparator "
              f"{'placeholders ' + ', '.join(comparator.placeholders) if comparator.placeholders else 'table'}",
              flush=True)
        for distance in coil.DISTANCES:
            shares = matrices[distance]
            per_position = position_levels(lobes, distance, shares, comparator)
            fitting = common(per_position)
            results[distance, corner] = {
                "per_position": per_position, "levels": fitting,
                "verdict": verdict(fitting, lobes, distance, shares, comparator),
                "lobes": lobes, "energy": energy, "comparator": comparator}
    return matrices, results


def joined(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def corner_name(corner):
    return f"the {CORNER_NAMES[corner]} corner" if corner in CORNER_NAMES else f"corner {corner}"


def write_document(path, command, matrices, results):
    corners = list(dict.fromkeys(c for _, c in results))
    tt = results[coil.DISTANCES[0], "tt"] if "tt" in corners else None
    placeholders = {corner: results[43.0, corner]["comparator"].placeholders for corner in corners}
    text = [
        f".. Written by model/link_budget.py, run as: {command}",
        "",
        "Link budget",
        "===========",
        "",
        "The budget compares the received first lobe of every power level with the comparator at every RX "
        "position of the row, every distance and every corner. The first lobe and its width come from the "
        "driver table (``model/tables/tx_drv_<corner>.json``, written by ``benches/tx_drv_bench.py``), which "
        f"drives the {DRIVER_POSITION} coil of the coil model's netlist with the transistor driver at each "
        "level. Other positions scale it by their own main M. Run ``make budget`` again whenever a driver "
        "or comparator table changes.",
        "",
        "A level fits a position when three conditions hold:",
        "",
        "- At the lane's own edge, Vp x (1 - same) exceeds Vt + X. Vt is the smallest first lobe that trips "
        "the comparator at the lobe's base width, read from the comparator's sensitivity curve.",
        "- While the lane holds, the same group's pulses stay below Vhys - X.",
        "- While the lane holds, the other group's pulses, less the largest pulse that the receive window "
        "rejects, stay below Vhys - X.",
        "",
        "Each share is the sum of the magnitudes of M of the aggressors over the victim's own M, the worst "
        "polarity of random data. An aggressor sends the larger of its two lobes, because at the low words "
        "the second lobe is as large as the first. Every coil, the clock coil included, is driven at the "
        "same level.",
        "",
        "Comparator figures",
        "------------------",
        "",
    ]
    rows = []
    for corner in corners:
        comparator = results[43.0, corner]["comparator"]
        curve = (f"one pole, tau {comparator.tau * 1e12:.1f} ps" if comparator.tau is not None else
                 ", ".join(f"{w * 1e12:g} ps {v * 1e3:.1f}" for w, v in zip(comparator.widths, comparator.trips)))
        rejection = (f"{comparator.rejection_fraction:g} x own lobe" if comparator.rejection_volts is None
                     else f"{comparator.rejection_volts * 1e3:.1f} mV")
        rows.append([corner, f"{comparator.hysteresis * 1e3:.1f}", f"{comparator.offset * 1e3:.1f}", curve,
                     rejection, ", ".join(comparator.placeholders) or "none"])
    text += table(rows, ["Corner", "Vhys (mV)", "X (mV)", "Sensitivity (mV at width)", "Window rejection",
                         "Placeholders"])
    if any(placeholders.values()):
        text += [
            "",
            "Where no comparator table gives a figure, the budget uses a placeholder: Vhys of "
            f"{PLACEHOLDER_HYSTERESIS_MV:g} mV, X of {PLACEHOLDER_X_MV:g} mV, a window that rejects other-group "
            f"pulses up to {PLACEHOLDER_REJECTION:g} of the lane's own first lobe, and a sensitivity of "
            f"{PLACEHOLDER_SENSITIVITY_FACTOR:g} x Vhys at {PLACEHOLDER_SENSITIVITY_WIDTH_PS:g} ps. The "
            "placeholder curve is that of a one-pole front end fitted to that point and tripping at Vhys. "
            "Verdicts that rest on placeholders must be rerun once ``benches/rx_cmp_bench.py`` has written "
            "``model/tables/rx_cmp_<corner>.json``.",
        ]
    text += ["", "Drive levels", "------------", "",
             "The first lobe at 43 um on the D2 position, its base width (at a tenth of its peak) and the "
             f"second lobe over the first, with the driver's energy per bit on {corner_name(corners[0])}:", ""]
    rows = []
    for level in range(1, levels.LEVELS + 1):
        cells = [str(level), str(levels.drive_word(level))]
        for corner in corners:
            lobe = results[43.0, corner]["lobes"][level][43.0]
            cells.append(f"{lobe.first * 1e3:.1f} / {lobe.width * 1e12:.1f} / {lobe.second_ratio:.2f}")
        cells.append(f"{results[43.0, corners[0]]['energy'][level]:.3f}")
        rows.append(cells)
    text += table(rows, ["Level", "Word"] + [f"{c} mV / ps / 2nd" for c in corners]
                  + [f"{corners[0]} pJ/bit"])
    text += ["", "Budget", "------", "",
             "The levels that fit each position, and those that fit the whole row:", ""]
    rows = []
    for distance in coil.DISTANCES:
        for corner in corners:
            result = results[distance, corner]
            rows.append([f"{distance:g}", corner] + [level_text(x) for x in result["per_position"]]
                        + [level_text(result["levels"]), result["verdict"]])
    text += table(rows, ["Distance (um)", "Corner"] + list(coil.ROW) + ["Row", "Verdict"])

    failing = [(d, c) for (d, c), r in results.items() if not r["levels"]]
    text.append("")
    if failing:
        text.append("No level fits the row at " + joined(f"{d:g} um on {corner_name(c)}" for d, c in failing) + ".")
    else:
        text.append("A level fits the row at every distance and corner.")
    tight = [(d, c) for (d, c), r in results.items() if r["levels"] and r["levels"][0] == levels.LEVELS]
    if tight:
        text.append("Only level 15 fits at " + joined(f"{d:g} um on {corner_name(c)}" for d, c in tight)
                    + ", with no level step to spare.")
    trained = tt["levels"] if tt else []
    if trained:
        level = trained[0]
        text += ["", f"At 15 um on the typical corner the lowest level that fits is {level} (word "
                 f"{levels.drive_word(level)}), where the driver and its shared buffer take "
                 f"{tt['energy'][level]:.3f} pJ/bit with a transition every other bit. Level 15 at 43 um takes "
                 f"{results[43.0, 'tt']['energy'][levels.LEVELS]:.3f} pJ/bit."]

    main, same, other = matrices[43.0]
    text += ["", "The shares of each position at 43 um are below. They are the same at every corner, because "
             "coupling_scale moves every mutual inductance together.", ""]
    rows = [[str(p), name, "A" if p % 2 == 0 else "B", f"{main[p] / main[coil.ROW.index(DRIVER_POSITION)]:.3f}",
             f"{same[p]:.3f}", f"{other[p]:.3f}"] for p, name in enumerate(coil.ROW)]
    text += table(rows, ["Position", "Coil", "Group", "M / M(D2)", "Same group", "Other group"])
    text += ["", "Assumptions", "-----------", "",
             "- Coils of dies between the two communicating dies and substrate eddy losses are not modelled.",
             "- The driver bench loads the receive coils with 200 ohm to a fixed common mode, the comparator's "
             "input bias resistors.",
             "- A lobe narrower than the narrowest width of the sensitivity curve needs more in proportion to "
             "its width, and one wider than the widest needs what the widest needs."]
    Path(path).write_text("\n".join(text) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Voltage budget of the coil row")
    parser.add_argument("--tables", default=str(TABLES), help="folder of the driver and comparator tables")
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help="corners whose tables are read (default %(default)s)")
    parser.add_argument("-o", "--output", help="reStructuredText budget to write")
    parser.add_argument("--plot", help="PNG of the coupling against distance")
    args = parser.parse_args(argv)
    try:
        matrices, results = evaluate(args.tables, [c for c in args.corners.split(",") if c])
    except BudgetError as error:
        print(f"link_budget: error: {error}", file=sys.stderr)
        return 1

    for (distance, corner), result in results.items():
        print(f"link_budget: {distance:g} um {corner}: levels {level_text(result['levels'])}, {result['verdict']}")
    if args.output:
        command = " ".join(["python3 model/link_budget.py"] + [shlex.quote(a) for a in (argv or sys.argv[1:])])
        write_document(args.output, command, matrices, results)
        print(f"link_budget: wrote {args.output}")
    if args.plot:
        plot(args.plot)
        print(f"link_budget: wrote {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
