#!/usr/bin/env python3
"""Voltage budget of the coil row"""
import argparse
import math
import shlex
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import coil, levels  # noqa: E402

CORNERS = (("tt", 1.00, 0.700), ("ss", 0.90, 0.665), ("ff", 1.10, 0.735))
LEVELS = 15
FULL_WORD = 63
LEVEL_STEP = 1.25
TRIM_STEP_MV = 4.2


def drive_words():
    """Drive word of each level, level 1 first."""
    return [levels.drive_word(level) for level in range(1, LEVELS + 1)]


def crosstalk_shares(whole):
    """Same-group and other-group crosstalk shares of every RX position.

    whole is the coil matrix with the nine TX coils first and the nine RX coils after them.
    Aggressors are summed in magnitude, the worst polarity for random data.
    """
    count = len(coil.ROW)
    if whole.shape != (2 * count, 2 * count):
        raise ValueError(f"coupling matrix must be {2 * count} square, got {whole.shape}")
    main = np.array([whole[p, count + p] for p in range(count)])
    if np.any(main <= 0):
        raise ValueError("main mutual inductance is not positive at every position")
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


def bounds(same, other, vhys, offset):
    """Lower and upper bounds on the first lobe (V) for each position."""
    same = np.asarray(same, dtype=float)
    other = np.asarray(other, dtype=float)
    lower = np.where(same < 1, (vhys + offset) / np.maximum(1 - same, 1e-12), np.inf)

    # While the victim holds, either group can flip it, half a UI apart
    holding = np.maximum(other, same)
    upper = np.where(holding > 0, (vhys - offset) / np.maximum(holding, 1e-12), np.inf)
    if vhys <= offset:
        upper = np.zeros_like(upper)
    return lower, upper


def worst_position(values, largest=True):
    """Index of the worst entry (largest or smallest), first one on a tie."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or np.isnan(values).any():
        raise ValueError("no valid values to pick a worst from")
    return int(np.argmax(values) if largest else np.argmin(values))


def budget(distance, scale, vdd, f, vhys, offset, whole=None, ltx=None):
    """Budget of one distance and corner, worst over the row."""
    if whole is None:
        whole = coil.coil_matrix(coil.coupling_matrix(distance, coil.ROW))
    if ltx is None:
        ltx = coil.self_inductance(coil.TX_COIL)
    main, same, other = crosstalk_shares(whole)
    vp15 = f * vdd * scale * main / ltx
    lower, upper = bounds(same, other, vhys, offset)
    low_at = worst_position(lower)
    up_at = worst_position(upper, largest=False)
    words = drive_words()
    fitting = [level for level, word in enumerate(words, start=1)
               if np.all(vp15 * word / FULL_WORD >= lower) and np.all(vp15 * word / FULL_WORD <= upper)]
    window = upper[up_at] / lower[low_at]
    return {
        "distance": distance, "vp15": float(vp15.min()), "same": float(same.max()),
        "same_at": coil.ROW[worst_position(same)], "other": float(np.maximum(other, same).max()),
        "other_at": coil.ROW[worst_position(np.maximum(other, same))],
        "lower": float(lower[low_at]), "upper": float(upper[up_at]), "window": float(window),
        "levels": fitting,
    }


def level_text(fitting):
    if not fitting:
        return "none"
    if fitting == list(range(fitting[0], fitting[-1] + 1)):
        return f"{fitting[0]}" if len(fitting) == 1 else f"{fitting[0]} to {fitting[-1]}"
    return ", ".join(str(x) for x in fitting)


def verdict(row, step=LEVEL_STEP):
    if row["window"] <= 1:
        return "empty window"
    if not row["levels"]:
        return "level 15 below the window" if row["vp15"] < row["lower"] else "no level inside"
    if row["window"] <= step:
        return "fits, window below one step"
    return "fits"


def table(rows, headers):
    widths = [max(len(h), *(len(r[i]) for r in rows)) for i, h in enumerate(headers)]
    rule = "  ".join("=" * w for w in widths)
    lines = [rule, "  ".join(h.ljust(w) for h, w in zip(headers, widths)), rule]
    lines += ["  ".join(c.ljust(w) for c, w in zip(r, widths)) for r in rows]
    lines.append(rule)
    return lines


HEADERS = ["Distance (um)", "Corner", "Vp level 15 (mV)", "Same group", "Other group",
           "Lower (mV)", "Upper (mV)", "Window", "Levels", "Verdict"]


def row_cells(row, corner):
    return [f"{row['distance']:g}", corner, f"{row['vp15'] * 1e3:.1f}",
            f"{row['same']:.3f} ({row['same_at']})", f"{row['other']:.3f} ({row['other_at']})",
            f"{row['lower'] * 1e3:.1f}", f"{row['upper'] * 1e3:.1f}", f"{row['window']:.2f}",
            level_text(row["levels"]), verdict(row)]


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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Voltage budget of the coil row")
    parser.add_argument("--f", type=float, default=0.6, help="first-lobe factor (default %(default)s)")
    parser.add_argument("--vhys-mv", type=float, default=25.0)
    parser.add_argument("--offset-mv", type=float, default=8.0, help="X, trimmed offset plus noise")
    parser.add_argument("--worst-offset-mv", type=float, default=3 * TRIM_STEP_MV,
                        help="X of the worst-case table (default %(default).1f)")
    parser.add_argument("-o", "--output", help="reStructuredText table to write")
    parser.add_argument("--plot", help="PNG of the coupling against distance")
    args = parser.parse_args(argv)
    for name in ("f", "vhys_mv", "offset_mv", "worst_offset_mv"):
        value = getattr(args, name)
        if not math.isfinite(value) or value <= 0:
            print(f"link_budget: error: --{name.replace('_', '-')} must be positive, got {value}", file=sys.stderr)
            return 1

    vhys, offset, worst = args.vhys_mv * 1e-3, args.offset_mv * 1e-3, args.worst_offset_mv * 1e-3
    ltx = coil.self_inductance(coil.TX_COIL)
    matrices = {}
    rows = []
    for distance in coil.DISTANCES:
        print(f"link_budget: coupling matrix at {distance:g} um")
        matrices[distance] = coil.coil_matrix(coil.coupling_matrix(distance, coil.ROW))
        for corner, scale, vdd in CORNERS:
            row = budget(distance, scale, vdd, args.f, vhys, offset, matrices[distance], ltx)
            rows.append(row_cells(row, corner))
    positions = position_rows(matrices[43.0], vhys, offset)
    worst_rows = []
    for corner, scale, vdd in CORNERS:
        row = budget(43.0, scale, vdd, args.f, vhys, worst, matrices[43.0], ltx)
        worst_rows.append(row_cells(row, corner))

    main_table = table(rows, HEADERS)
    worst_table = table(worst_rows, HEADERS)
    print("\n".join(main_table))
    print(f"X = {args.worst_offset_mv:.1f} mV at 43 um")
    print("\n".join(worst_table))

    if args.output:
        command = " ".join(["python3 model/link_budget.py"] + [shlex.quote(a) for a in (argv or sys.argv[1:])])
        write_document(Path(args.output), command, args, main_table, rows, worst_table, worst_rows,
                       table(positions, POSITION_HEADERS))
        print(f"link_budget: wrote {args.output}")
    if args.plot:
        plot(args.plot)
        print(f"link_budget: wrote {args.plot}")
    return 0


CORNER_NAMES = {"tt": "typical", "ss": "slow", "ff": "fast"}


def describe(rows):
    """Distances and corners of the given table rows, grouped by distance."""
    grouped = {}
    for row in rows:
        grouped.setdefault(row[0], []).append(row[1])
    cases = []
    for distance, corners in grouped.items():
        if len(corners) == len(CORNERS):
            cases.append(f"{distance} um on every corner")
        else:
            names = " and ".join(CORNER_NAMES[c] for c in corners)
            cases.append(f"{distance} um on the {names} corner{'s' if len(corners) > 1 else ''}")
    return cases[0] if len(cases) == 1 else ", ".join(cases[:-1]) + " and " + cases[-1]


POSITION_HEADERS = ["Position", "Coil", "Group", "Same group", "Other group", "Lower (mV)", "Upper (mV)"]


def position_rows(whole, vhys, offset):
    """Shares and bounds of every position, which do not depend on the corner."""
    _, same, other = crosstalk_shares(whole)
    lower, upper = bounds(same, other, vhys, offset)
    return [[str(p), name, "A" if p % 2 == 0 else "B", f"{same[p]:.3f}", f"{other[p]:.3f}",
             f"{lower[p] * 1e3:.1f}", f"{upper[p] * 1e3:.1f}"] for p, name in enumerate(coil.ROW)]


def write_document(path, command, args, main_table, rows, worst_table, worst_rows, position_table):
    words = drive_words()
    tx, rx = coil.TX_COIL, coil.RX_COIL
    failing = [r for r in rows if not r[-1].startswith("fits")]
    worst_ss = next(r for r in worst_rows if r[1] == "ss")
    text = [
        f".. Written by model/link_budget.py, run as: {command}",
        "",
        "Link budget",
        "===========",
        "",
        "The budget compares the first lobe of the received doublet with the comparator's trip points "
        "for every RX position of the row, every distance and every corner. The first lobe at level 15 "
        f"is Vp = f x VDD x M / Ltx with f = {args.f:g}, where M already carries the corner's "
        f"coupling_scale. The coils are the ones of the coil datasheet (TX {tx.turns} turn, "
        f"RX {rx.turns} turns, {rx.outer:g} um at {coil.PITCH:g} um pitch).",
        "",
        "At the victim's own edge the coils of its launch group (same group) add to or subtract from "
        "its pulse, so Vp x (1 - same) must exceed Vhys + X. While the victim holds, a pulse from "
        "either group must stay below Vhys - X, and the two groups arrive half a UI apart. "
        "Each share is the sum of the magnitudes of M of the aggressors over the victim's own M, the worst "
        "polarity of random data. The ratio of the upper to the lower bound is the voltage window, and a "
        f"level step of {LEVEL_STEP} needs a window above {LEVEL_STEP}.",
        "",
        f"Vhys is {args.vhys_mv:g} mV and X is {args.offset_mv:g} mV. Each cell is the worst over the "
        "nine positions, and the position that sets it is given in parentheses. A level is listed only "
        "when it fits every position.",
        "",
        "Assumptions",
        "-----------",
        "",
        "- Vp scales with the drive word of the level decode (below), so level L gives Vp x word(L) / 63. This holds while the pulse "
        "shape stays the same at every level and is the first cut of the budget.",
        "- Every coil, the clock coil included, is driven at the same level.",
        f"- The first-lobe factor f = {args.f:g} is taken as given. It must be confirmed by the driver bench, "
        "and Vp moves in proportion to it.",
        "- Coils of dies between the two communicating dies and substrate eddy losses are not modelled.",
        "",
        "Drive words of the levels:",
        "",
    ]
    text += table([["Drive word"] + [str(w) for w in words]], ["Level"] + [str(k) for k in range(1, LEVELS + 1)])
    text += ["", "Budget", "------", ""] + main_table + [""]
    if failing:
        text.append("No level fits at " + describe(failing) + ".")
        if all(r[-1] == "empty window" for r in failing):
            text[-1] += (" There the upper bound lies below the lower one, so no drive level can help, "
                         "and the distance is out of reach with these coils.")
    else:
        text.append("A level fits at every distance and corner.")
    capped = [r for r in rows if r[-1].startswith("fits") and r[-2] != "none" and not r[-2].endswith("15")
              and float(r[2]) > float(r[6])]
    if capped:
        text += ["", "Level 15 lies above the upper bound at " + describe(capped)
                 + ", so the level must be trained at each corner and never fixed at full drive."]
    text += [
        "",
        "The shares and bounds of each position at 43 um are below. They are the same at every corner, "
        "because coupling_scale moves every mutual inductance together.",
        "",
    ] + position_table + [
        "",
        "Worst-case offset",
        "-----------------",
        "",
        f"The case below takes X = {args.worst_offset_mv:.1f} mV at 43 um, the worst trimmed offset plus "
        f"7 sigma of noise, counted as two trim steps of {TRIM_STEP_MV} mV plus one step of rounding.",
        "",
    ] + worst_table + [""]
    if worst_ss[-1].startswith("fits"):
        text.append(f"On the slow corner level {worst_ss[-2]} still fits at 43 um with this X.")
    else:
        text.append("On the slow corner no level fits at 43 um with this X.")
    text[-1] += f" The window there is {worst_ss[7]}, against a level step of {LEVEL_STEP}."
    path.write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    sys.exit(main())
