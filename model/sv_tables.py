#!/usr/bin/env python3
"""Tables of the real-number model"""
import argparse
import json
import math
import shlex
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from lane import clock_path  # noqa: E402
from lane.measure import MeasureError  # noqa: E402
from model import coil, link_budget  # noqa: E402
from model.link_budget import BudgetError  # noqa: E402

# Tables that a characterisation writes into its run folder, one a block
TABLE_NAMES = ("tx_drv", "rx_cmp", "aperture", "clock_path")
UI_PS = 125.0
CODES_PER_UI = 28
GROUP_B_CODES = 14
CODES = 32
TRIM_ZERO = 16
NEVER_MV = 1e9


class TableError(Exception):
    """A table that is missing, garbled or incomplete."""


def _read_json(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no table {path}")
    try:
        table = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: not JSON ({error})") from None
    if not isinstance(table, dict):
        raise TableError(f"{path}: not a table of figures")
    return table


def read_table(folder, name, corner):
    """One block table of a run folder, which must say which command made it and at which corner."""
    path = Path(folder) / f"{name}.json"
    table = _read_json(path)
    generator = table.get("generator")
    if not isinstance(generator, str) or not generator.strip():
        raise TableError(f"{path}: the table names no command that made it")
    if table.get("corner") != corner:
        raise TableError(f"{path}: made at corner {table.get('corner')!r}, not {corner}")
    return path, table


def _numbers(table, key, path, count=None):
    values = table.get(key)
    if not isinstance(values, list) or (count is not None and len(values) != count):
        raise TableError(f"{path}: {key} is not a list of {count or 'some'} numbers")
    if any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) for v in values):
        raise TableError(f"{path}: {key} holds a value that is not a number")
    return [float(v) for v in values]


def _number(table, key, path):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TableError(f"{path}: {key} is missing or not a number: {value!r}")
    return float(value)


def couplings(distances=coil.DISTANCES):
    """Signed M from each TX coil to each RX coil over the driver bench's main M, and the group shares."""
    count = len(coil.ROW)
    reference = coil.ROW.index(link_budget.DRIVER_POSITION)
    result = {}
    for distance in distances:
        print(f"sv_tables: coupling matrix at {distance:g} um", flush=True)
        whole = coil.coil_matrix(coil.coupling_matrix(distance, coil.ROW))
        main, same, other = link_budget.crosstalk_shares(whole)
        ratio = whole[:count, count:].T / main[reference]
        result[distance] = {"ratio": ratio, "same": same, "other": other}
    return result


def driver_figures(path, distances=coil.DISTANCES):
    """First lobe (mV), base width (ps) and second-lobe ratio of every level at every distance."""
    try:
        lobes, _ = link_budget.load_driver(path, distances)
    except BudgetError as error:
        raise TableError(str(error)) from None
    return {level: {distance: lobes[level][distance] for distance in distances} for level in lobes}


def comparator_figures(path, lobes):
    """Trip points, trim, sensitivity at every lobe's width, blanking, delay and noise."""
    path = Path(path)
    table = _read_json(path)
    try:
        comparator = link_budget.load_comparator(path)
    except BudgetError as error:
        raise TableError(str(error)) from None
    if "sensitivity" in comparator.placeholders or "hysteresis" in comparator.placeholders:
        raise TableError(f"{path}: no sensitivity curve or hysteresis")

    # Take trip points of code 16 about their own centre
    try:
        up, down, centre = (float(x) for x in table["codes"][str(TRIM_ZERO)])
    except (KeyError, TypeError, ValueError):
        raise TableError(f"{path}: no trip points at code {TRIM_ZERO}") from None
    if not up > centre > down:
        raise TableError(f"{path}: trip points {up} and {down} at code {TRIM_ZERO} are not about {centre}")
    step = _number(table, "trim_step_mv", path)
    low = _number(table, "trim_low_mv", path) - centre
    high = _number(table, "trim_high_mv", path) - centre
    if not (step > 0 and low < 0 < high):
        raise TableError(f"{path}: trim step {step} and range {low} to {high} mV are not usable")

    # Read delay against overdrive
    rows = table.get("delay")
    try:
        delay = sorted((float(a), float(b), float(c)) for a, b, c in rows)
    except (TypeError, ValueError):
        raise TableError(f"{path}: delay is not a list of overdrive, rise and fall") from None
    if len(delay) < 2 or any(not all(math.isfinite(x) and x > 0 for x in row) for row in delay):
        raise TableError(f"{path}: delay needs at least two positive rows")

    # Measured trim centres about code 16, linear between the codes measured
    try:
        measured = sorted((int(code), (float(row[0]) + float(row[1])) / 2 - centre)
                          for code, row in table["codes"].items())
    except (TypeError, ValueError, IndexError):
        raise TableError(f"{path}: a trip row is not a pair of numbers") from None
    if measured[0][0] != 0 or measured[-1][0] != 31 or not all(math.isfinite(x) for _, x in measured):
        raise TableError(f"{path}: trip rows must run from code 0 to code 31")
    shifts = [float(np.interp(code, [c for c, _ in measured], [x for _, x in measured])) for code in range(32)]

    sensitivity = {level: {distance: comparator.sensitivity(lobe.width) * 1e3
                           for distance, lobe in row.items()} for level, row in lobes.items()}
    curve = [(width * 1e12, trip * 1e3) for width, trip in zip(comparator.widths, comparator.trips)]
    return {
        "trim_shift_mv": shifts,
        "trim_codes": [c for c, _ in measured],
        "lobe_delay": lobe_delay(table, path),
        "doublet": doublet_rows(table, path, lobes),
        "lobe_delay_width_ps": _number(table, "lobe_delay_width_ps", path),
        "handover_ps": _number(table, "handover_ps", path),
        "curve": curve,
        "hysteresis_mv": comparator.hysteresis * 1e3,
        "trip_up_mv": up - centre,
        "trip_down_mv": down - centre,
        "trim_step_mv": step,
        "trim_low_mv": low,
        "trim_high_mv": high,
        "sensitivity_mv": sensitivity,
        "blanking_ps": _number(table, "blanking_ps", path),
        "delay": delay,
        "noise_mv": _number(table, "noise_sigma_mv", path),
        "generator": table.get("generator", "unnamed"),
    }


def lobe_delay(table, path):
    """Rows of overdrive (mV), regenerated rise and fall and output rise and fall (ps after the lobe's peak), by
    rising overdrive."""
    rows = table.get("lobe_delay")
    if not isinstance(rows, list) or len(rows) < 2:
        raise TableError(f"{path}: lobe_delay is not a list of at least two rows")
    for row in rows:
        if (not isinstance(row, list) or len(row) != 5
                or any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) for v in row)):
            raise TableError(f"{path}: a lobe_delay row is not overdrive and four times")
    rows = sorted([float(v) for v in row] for row in rows)
    overdrives = [row[0] for row in rows]
    if overdrives[0] <= 0 or any(b <= a for a, b in zip(overdrives, overdrives[1:])):
        raise TableError(f"{path}: lobe_delay overdrives {overdrives} are not positive and distinct")
    return rows


def doublet_rows(table, path, lobes):
    """Doublets that ring or lock, by level and distance: whether the latch turns back on a later lobe, whether a
    later lobe trips it from rest, the first lobe (mV) from which the doublet holds, and the output's and the
    latch's settled times (ps after the peak) on a rising and a falling lobe. Levels and distances that the
    characterisation did not run, or whose latch neither turned back nor tripped from rest, are left out."""
    rows = table.get("doublet")
    if not isinstance(rows, list):
        raise TableError(f"{path}: no doublet rows")
    found = {}
    for row in rows:
        if (not isinstance(row, list) or len(row) != 10
                or any(isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) for v in row)):
            raise TableError(f"{path}: a doublet row is not level, distance, hold share, rings, locks, pin and four "
                             "times")
        level, distance, share, rings, locks = int(row[0]), float(row[1]), float(row[2]), int(row[3]), int(row[4])
        if level not in lobes or distance not in lobes[level]:
            raise TableError(f"{path}: a doublet row names level {level} at {distance:g} um, which the driver has not")
        if not share > 0 or rings not in (0, 1) or locks not in (0, 1) or (level, distance) in found:
            raise TableError(f"{path}: the doublet row of level {level} at {distance:g} um is not usable")
        times = [float(value) for value in row[6:]]
        if rings and share <= 1 and not all(value > 0 for value in times[:2]):
            raise TableError(f"{path}: the doublet of level {level} at {distance:g} um holds with no output time")
        found[level, distance] = {"rings": bool(rings), "locks": bool(locks),
                                  "hold_mv": share * lobes[level][distance].first * 1e3, "output_ps": times[:2],
                                  "decision_ps": times[2:]}
    return {key: value for key, value in found.items() if value["rings"] or value["locks"]}


def clock_path_figures(path, table):
    """Codes and delays (ps) of group A, group B and both windows' edges from a clock-path table."""
    codes = table.get("codes")
    if not isinstance(codes, list) or not all(isinstance(c, int) and not isinstance(c, bool) for c in codes):
        raise TableError(f"{path}: codes is not a list of integers")
    figures = {"codes": codes}
    for key in ("group_a_ps", "group_b_ps", "track_a_rise_ps", "track_a_fall_ps", "track_b_rise_ps",
                "track_b_fall_ps"):
        figures[key] = _numbers(table, key, path, len(codes))
    figures["track_rise_tail_ps"] = _number(table, "track_a_rise_tail_ps", path)
    if not figures["track_rise_tail_ps"] > 0:
        raise TableError(f"{path}: the rise of track takes no time from half supply to nine tenths")
    return figures


def sampler_aperture(path, table):
    """Setup and hold (ps) of the sampler from an aperture table."""
    setup, hold = _number(table, "setup_ps", path), _number(table, "hold_ps", path)
    if not setup + hold > 0:
        raise TableError(f"{path}: setup {setup} and hold {hold} ps leave no aperture")
    return setup, hold


def every_code(codes, delays, count=CODES):
    """Delay (ps) of codes 0 to count - 1, linear between the measured codes and one UI on after code 27."""
    if list(codes) != sorted(codes) or codes[0] != 0 or codes[-1] < CODES_PER_UI - 1:
        raise TableError(f"clock-path codes {codes} must rise from 0 to at least {CODES_PER_UI - 1}")
    try:
        within = clock_path.interpolate(codes, delays, range(CODES_PER_UI))
    except MeasureError as error:
        raise TableError(str(error)) from None
    return within + [within[c - CODES_PER_UI] + UI_PS for c in range(CODES_PER_UI, count)]


def phase_figures(codes, delays, setup, hold):
    """Delay of every code 0 to 45 and the code whose sampling edge meets the eye centre."""
    if list(codes) != sorted(codes) or codes[0] != 0 or codes[-1] < CODES_PER_UI - 1:
        raise TableError(f"clock-path codes {codes} must rise from 0 to at least {CODES_PER_UI - 1}")
    if any(not math.isfinite(x) for x in delays) or len(delays) != len(codes):
        raise TableError("clock-path delays are not one number for each code")
    try:
        within = clock_path.interpolate(codes, delays, range(CODES_PER_UI))
    except MeasureError as error:
        raise TableError(str(error)) from None
    path = within + [within[c - CODES_PER_UI] + UI_PS for c in range(CODES_PER_UI, CODES + GROUP_B_CODES)]

    # Centre the aperture half a UI after the clock comparator's edge
    target = UI_PS / 2 - (hold - setup) / 2
    centre, error = clock_path.choose_code(dict(enumerate(within)), target, UI_PS)
    return path, centre, error, target


def collect(corner, tables, matrices=None):
    """Every number of one corner's include file, with where it came from, from one run's tables folder."""
    tables = Path(tables)
    if not tables.is_dir():
        raise TableError(f"no tables folder {tables}")
    read = {name: read_table(tables, name, corner) for name in TABLE_NAMES}
    lobes = driver_figures(read["tx_drv"][0])
    figures = comparator_figures(read["rx_cmp"][0], lobes)
    setup, hold = sampler_aperture(*read["aperture"])
    clock = clock_path_figures(*read["clock_path"])
    path, centre, error, target = phase_figures(clock["codes"], clock["group_a_ps"], setup, hold)
    extra = {key: every_code(clock["codes"], clock[key]) for key in
             ("group_b_ps", "track_a_rise_ps", "track_a_fall_ps", "track_b_rise_ps", "track_b_fall_ps")}
    matrices = couplings() if matrices is None else matrices
    figures.update({
        "corner": corner, "lobes": lobes, "matrices": matrices,
        "setup_ps": setup, "hold_ps": hold, "path_ps": path, "centre_code": centre,
        "centre_error_ps": error, "centre_target_ps": target, "group_b_path_ps": extra["group_b_ps"],
        "track_ps": {("a", "rise"): extra["track_a_rise_ps"], ("a", "fall"): extra["track_a_fall_ps"],
                     ("b", "rise"): extra["track_b_rise_ps"], ("b", "fall"): extra["track_b_fall_ps"]},
        "clock_codes": clock["codes"], "track_rise_tail_ps": clock["track_rise_tail_ps"],
        "sources": {name: f"{tables / (name + '.json')} ({table['generator']})" for name, (_, table) in read.items()},
    })
    return figures


def _row(values, digits=4):
    return "'{" + ", ".join(f"{v:.{digits}f}" for v in values) + "}"


def _function(name, arguments, selector, rows, size, index):
    lines = [f"function automatic real {name}({arguments});"]
    lines += [f"  real row [{size}];", f"  case ({selector})"]
    lines += [f"    {key}: row = {values};" for key, values in rows]
    lines += [f"    default: row = {_row([0.0] * size, 1)};", "  endcase", f"  return row[{index}];",
              "endfunction", ""]
    return lines


def render(figures, command):
    corner = figures["corner"]
    distances = list(figures["matrices"])
    lobes = figures["lobes"]
    sources = figures["sources"]
    text = [
        f"// Generated by model/sv_tables.py ({command}), do not edit",
        f"// Corner {corner}, every table from the characterisation of one run at that corner",
        f"// First lobe, width and second lobe: {sources['tx_drv']} through link_budget.load_driver",
        "// Coupling: model/coil.py Neumann matrix of the whole row over the driver bench's main M",
        f"// Comparator: {sources['rx_cmp']}, keys hysteresis_mv, codes, trim_step_mv, "
        "trim_low_mv, trim_high_mv,",
        "// blanking_ps, noise_sigma_mv, delay, lobe_delay, lobe_delay_width_ps, handover_ps and doublet, and the "
        "sensitivity curve through link_budget.load_comparator",
        f"// Clock path: {sources['clock_path']}, measured at codes "
        f"{', '.join(map(str, figures['clock_codes']))}",
        f"// Sampler: {sources['aperture']}",
        "",
        f'localparam string TABLE_CORNER = "{corner}";',
        f"localparam real UI_PS = {UI_PS:.1f};",
        "",
        "// Comparator at code 16, about its own centre",
        f"localparam real HYSTERESIS_MV = {figures['hysteresis_mv']:.4f};",
        f"localparam real TRIP_UP_MV = {figures['trip_up_mv']:.4f};",
        f"localparam real TRIP_DOWN_MV = {figures['trip_down_mv']:.4f};",
        f"localparam real TRIM_STEP_MV = {figures['trim_step_mv']:.4f};",
        f"localparam real TRIM_LOW_MV = {figures['trim_low_mv']:.4f};",
        f"localparam real TRIM_HIGH_MV = {figures['trim_high_mv']:.4f};",
        f"localparam real BLANKING_PS = {figures['blanking_ps']:.3f};",
        f"localparam real NOISE_MV = {figures['noise_mv']:.4f};",
        "// Time by which a fall of track may come ahead of a regenerated decision that the latch still finishes",
        f"localparam real HANDOVER_PS = {figures['handover_ps']:.2f};",
        "",
        "// Time from a rise of track at half supply to nine tenths",
        f"localparam real TRACK_RISE_TAIL_PS = {figures['track_rise_tail_ps']:.2f};",
        "",
        "// Sampler and clock path",
        f"localparam real SETUP_PS = {figures['setup_ps']:.2f};",
        f"localparam real HOLD_PS = {figures['hold_ps']:.2f};",
        f"localparam int CENTRE_CODE = {figures['centre_code']};",
        f"// Code {figures['centre_code']} samples {figures['centre_error_ps']:+.1f} ps from the eye centre, "
        f"{figures['centre_target_ps']:.2f} ps after the clock comparator's edge",
        "",
        "function automatic int distance_index(input real distance_um);",
    ]
    for index, distance in enumerate(distances):
        text.append(f"  if (distance_um > {distance - 0.5:g} && distance_um < {distance + 0.5:g}) return {index};")
    text += ["  return -1;", "endfunction", ""]

    # Write the level tables, one row a level across the distances
    for name, key, digits in (("first_lobe_mv", "first", 3), ("lobe_width_ps", "width", 2),
                              ("second_ratio", "second_ratio", 3)):
        scale = {"first": 1e3, "width": 1e12, "second_ratio": 1.0}[key]
        rows = [(level, _row([getattr(lobes[level][d], key) * scale for d in distances], digits))
                for level in sorted(lobes)]
        text += _function(name, "input int level, input int distance", "level", rows, len(distances), "distance")
    rows = [(level, _row([figures["sensitivity_mv"][level][d] for d in distances], 3)) for level in sorted(lobes)]
    text += _function("sensitivity_mv", "input int level, input int distance", "level", rows, len(distances),
                      "distance")

    # Write the coupling, one row a victim across the aggressors
    count = len(coil.ROW)
    rows = []
    for index, distance in enumerate(distances):
        ratio = figures["matrices"][distance]["ratio"]
        rows += [(index * count + victim, _row(ratio[victim], 5)) for victim in range(count)]
    text += _function("coupling", "input int distance, input int victim, input int aggressor",
                      f"distance * {count} + victim", rows, count, "aggressor")
    for name in ("same", "other"):
        rows = [(index, _row(figures["matrices"][d][name], 4)) for index, d in enumerate(distances)]
        text += _function(f"{name}_share", "input int distance, input int victim", "distance", rows, count,
                          "victim")

    # Write delay against overdrive
    delay = figures["delay"]
    text += [f"localparam int DELAY_ROWS = {len(delay)};"]
    for column, name in ((0, "delay_overdrive_mv"), (1, "delay_rise_ps"), (2, "delay_fall_ps")):
        text += [f"function automatic real {name}(input int row);",
                 f"  real column [{len(delay)}];",
                 f"  column = {_row([r[column] for r in delay], 3)};",
                 "  return column[row];", "endfunction", ""]

    # Write the lobe timing after the lobe's peak
    rows = figures["lobe_delay"]
    text += [f"// Lobe timing after the peak of a {figures['lobe_delay_width_ps']:.2f} ps lobe, by overdrive over the "
             "sensitivity: the latch regenerated, then the output's crossing",
             f"localparam int LOBE_ROWS = {len(rows)};"]
    for column, name in enumerate(("lobe_overdrive_mv", "lobe_regenerated_rise_ps", "lobe_regenerated_fall_ps",
                                   "lobe_output_rise_ps", "lobe_output_fall_ps")):
        text += [f"function automatic real {name}(input int row);",
                 f"  real column [{len(rows)}];",
                 f"  column = {_row([r[column] for r in rows], 3)};",
                 "  return column[row];", "endfunction", ""]

    # Write the ringing doublets, zero where a level at a distance does not ring
    ringing = figures["doublet"]
    text += ["// Own doublets: 1 where the latch turns back on a later lobe, 1 where a later lobe trips it from rest, "
             "the first lobe from which",
             "// the doublet holds, and the output's and the latch's settled times after the peak on a rising and a "
             "falling lobe"]
    columns = (("doublet_rings", lambda found: float(found["rings"]), 1),
               ("doublet_locks", lambda found: float(found["locks"]), 1),
               ("doublet_hold_mv", lambda found: found["hold_mv"], 3),
               ("doublet_output_rise_ps", lambda found: found["output_ps"][0], 2),
               ("doublet_output_fall_ps", lambda found: found["output_ps"][1], 2),
               ("doublet_decision_rise_ps", lambda found: found["decision_ps"][0], 2),
               ("doublet_decision_fall_ps", lambda found: found["decision_ps"][1], 2))
    for name, value, digits in columns:
        rows = [(level, _row([value(ringing[level, d]) if (level, d) in ringing else 0.0 for d in distances], digits))
                for level in sorted(lobes)]
        text += _function(name, "input int level, input int distance", "level", rows, len(distances), "distance")

    # Write the sensitivity curve for lobes that a late rise of track clips
    curve = figures["curve"]
    trips = [trip if math.isfinite(trip) else NEVER_MV for _, trip in curve]
    text += [f"// Sensitivity curve, {NEVER_MV:.0e} mV where a width never tripped",
             f"localparam int CURVE_POINTS = {len(curve)};"]
    for name, values in (("curve_width_ps", [width for width, _ in curve]), ("curve_trip_mv", trips)):
        text += [f"function automatic real {name}(input int point);",
                 f"  real column [{len(curve)}];",
                 f"  column = {_row(values, 3)};",
                 "  return column[point];", "endfunction", ""]

    # Write the trim centre of every code about code 16, from the measured codes
    shifts = figures["trim_shift_mv"]
    text += [f"// Trim centre about code {TRIM_ZERO}, linear between codes {', '.join(map(str, figures['trim_codes']))}",
             "function automatic real trim_shift_mv(input int code);",
             f"  real column [{len(shifts)}];",
             f"  column = {_row(shifts, 4)};",
             "  return column[code];", "endfunction", ""]

    # Write the clock-path delay of every code, group B's included
    path = figures["path_ps"]
    text += ["function automatic real clock_path_ps(input int code);",
             f"  real column [{len(path)}];",
             f"  column = {_row(path, 2)};",
             "  return column[code];", "endfunction", ""]

    # Write group B's own path and both windows' edges at each code of group A
    group_b = figures["group_b_path_ps"]
    text += ["// Group B's sampler clock when group A is at code, through group B's own interpolator and buffers",
             "function automatic real group_b_path_ps(input int code);",
             f"  real column [{len(group_b)}];",
             f"  column = {_row(group_b, 2)};",
             "  return column[code];", "endfunction", ""]
    for edge in ("rise", "fall"):
        rows = [(index, _row(figures["track_ps"][group, edge], 2)) for index, group in enumerate(("a", "b"))]
        text += [f"// {edge.capitalize()} of each group's track after the clock comparator's edge, by code of group A"]
        text += _function(f"track_{edge}_ps", "input int group, input int code", "group", rows,
                          len(figures["track_ps"]["a", edge]), "code")
    return "\n".join(text).rstrip("\n") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the include file of the real-number model")
    parser.add_argument("--corner", required=True, help="corner whose tables are read (tt, ss, ff)")
    parser.add_argument("--tables", required=True, help="tables folder written by model/characterise.py")
    parser.add_argument("-o", "--output", required=True, help="include file to write")
    args = parser.parse_args(argv)
    command = " ".join(["model/sv_tables.py"] + [shlex.quote(a) for a in (argv or sys.argv[1:])])
    try:
        figures = collect(args.corner, args.tables)
    except (TableError, OSError) as error:
        print(f"sv_tables: error: {error}", file=sys.stderr)
        return 1
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(render(figures, command))
    print(f"sv_tables: {args.corner}: hysteresis {figures['hysteresis_mv']:.2f} mV, trim step "
          f"{figures['trim_step_mv']:.3f} mV, centre code {figures['centre_code']}")
    print(f"sv_tables: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
