#!/usr/bin/env python3
"""Block characterisation for the model"""
import argparse
import json
import os
import re
import resource
import shlex
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import rx_cmp_bench  # noqa: E402
import tx_drv_bench  # noqa: E402
from lane import aperture, clock_path, loads, measure, ngspice  # noqa: E402
from model import coil, levels  # noqa: E402
from model.pi_code import SLICES  # noqa: E402

SCALES = ("res_scale", "cap_scale", "coupling_scale", "wire_scale")
MAIN_DISTANCE = 43.0
# Every level is run at 43 and 15 um. At 28 and 59 um only the anchor levels are run, and the other levels take
# each distance's ratio to 43 um interpolated between them, which kept every figure of the full tables within
# 0.75 % and the second-lobe ratio within 2.8 % at tt, ss and ff. At 15 um the receiver's load moves the
# second-lobe ratio by up to 9 % between anchors, so that distance is run whole.
FULL_DISTANCES = (43.0, 15.0)
ANCHOR_LEVELS = (1, 15)
TABLES = ("tx_drv", "rx_cmp", "aperture", "clock_path")

# Received doublet of each edge, sampled about its first lobe's peak for the hold rules' residues. The short run
# leaves each edge 250 ps, whose first lobe peaks 55 to 65 ps after the data edge, so 185 ps after the peak is
# the latest time that every edge's window holds.
SHAPE_START_PS = -40.0
SHAPE_STOP_PS = 185.0
SHAPE_STEP_PS = 1.0

# The comparator is run on the driver's own doublet of every level and distance whose first lobe reaches
# DOUBLET_REACH of the sensitivity at its width and whose second lobe is at least DOUBLET_RATIO of its first, or
# reaches the sensitivity at the curve's widest width, first at DOUBLET_LOW of its own induced voltage
DOUBLET_RATIO = 0.3
DOUBLET_REACH = 1.0
DOUBLET_LOW = 0.85
DOUBLET_SPAN_PS = (-40.0, 150.0)


COMPARATOR_NOTES = (
    "trip points by 0.04 mV/ps ramps with the window held open; sensitivity is the smallest doublet that trips and "
    "holds in the clocked window with doublets of alternating sign one UI apart; lobe_delay rows are overdrive (mV "
    "over lobe_delay_sensitivity_mv, the curve read log-log at lobe_delay_width_ps, the width of the top level at "
    f"{MAIN_DISTANCE:g} um), then the time (ps) from the lobe's peak at the pins to the latch's regeneration to "
    f"{measure.REGENERATED:g} of its settled swing on a rising and a falling lobe, and to the output's half-supply "
    "crossing on each, with the window clocked as for the sensitivity and the samplers on the output; decision_ps "
    "is the later regenerated decision at decision_overdrive_mv; handover_ps is how long before the regenerated "
    "decision of a lobe at handover_overdrive_mv the window may fall and the trip still hold, the window falling "
    "linearly over handover_fall_ps, which gives the tail of track_a's own fall from half to a tenth; doublet rows "
    "are level, distance (um), hold_share, rings, locks, pin_mv, then the output's last crossing on a rising and a "
    "falling lobe and the latch's last regeneration to the lobe's side on each (ps after the peak at the pins), "
    "from the driver's own induced voltage of that level and distance in the clocked window without the samplers; "
    "hold_share is the share of that voltage from which it held at every larger share run, rings says that the "
    "latch turned back on a later lobe, locks that a later lobe tripped it from rest when its first lobe asked for "
    "nothing, and a row that held at no share has its times at 0")


class CharacteriseError(Exception):
    """A characterisation that can't give its tables."""


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def header_parameters(header):
    """vdd and the passive scales that a corner header sets."""
    text = Path(header).read_text()
    values = {}
    for name in ("vdd",) + SCALES:
        found = re.findall(rf"(?m)^\.param .*?\b{name}\s*=\s*([0-9.eE+-]+)", text)
        if not found:
            raise CharacteriseError(f"{header} sets no {name}")
        values[name] = float(found[-1])
    return values


def environment():
    """The run's conditions from signoff's variables, checked against the header that every deck includes."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CharacteriseError(f"{', '.join(missing)} not set")
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise CharacteriseError(f"no file {path}")
    values = header_parameters(header)
    for name in ("vdd",) + SCALES:
        asked = os.environ.get(f"SIGNOFF_{name.upper()}")
        if asked is not None and abs(float(asked) - values[name]) > 1e-9:
            raise CharacteriseError(f"{header} sets {name} {values[name]:g}, the run asks {asked}")
    return header, netlist, Path(os.environ["SIGNOFF_DIR"]).resolve(), os.environ["SIGNOFF_CORNER"]


def spice_init(header, folder):
    """Point ngspice at a start-up file that loads the FinFET models, where the environment names none."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return
    for place in (Path(header).parent, Path(folder), ROOT / "build" / "corners"):
        if (place / ".spiceinit").is_file():
            os.environ["SPICE_USERINIT_DIR"] = str(place)
            return
    raise CharacteriseError("no .spiceinit beside the header, in the run folder or in build/corners")


def distance_factors(anchors, main):
    """Ratio of each figure at a distance to its value at the main distance, per anchor level.

    anchors maps (level, distance) to figures; main maps level to the figures at the main distance."""
    factors = {}
    for (level, distance), figures in anchors.items():
        base = main[level]
        factors.setdefault(distance, {})[level] = {key: figures[key] / base[key] for key in
                                                   ("first_mv", "width_ps", "second_ratio", "rise_first_mv",
                                                    "fall_first_mv")}
    return factors


def scaled(figures, factors, level):
    """Figures of one level at another distance, from its main-distance figures and the anchors' ratios."""
    known = sorted(factors)
    result = {}
    for key, value in figures.items():
        if key not in factors[known[0]]:
            continue
        ratio = float(np.interp(level, known, [factors[anchor][key] for anchor in known]))
        result[key] = value * ratio
    return result


def scaled_shapes(main, first_mv):
    """Both edges' doublets at another distance: the main distance's, scaled by the first lobe."""
    if "shapes" not in main:
        return None
    ratio = first_mv / main["first_mv"]
    return {edge: np.asarray(values) * ratio for edge, values in main["shapes"].items()}


def driver_table(runs, factors, distances, vdd, coupling_scale):
    """Rows of the driver table: every level at every distance, each lobe saying whether it was simulated."""
    ltx = coil.self_inductance(coil.TX_COIL)
    ratio = {d: coil.mutual_inductance(coil.TX_COIL, coil.RX_COIL, d) / ltx for d in distances}
    rows = []
    for level in range(1, levels.LEVELS + 1):
        word = levels.drive_word(level)
        lobes = {}
        for distance in distances:
            if (level, distance) in runs:
                figures, simulated = runs[level, distance], True
            else:
                figures, simulated = scaled(runs[level, MAIN_DISTANCE], factors[distance], level), False
                figures["shapes"] = scaled_shapes(runs[level, MAIN_DISTANCE], figures["first_mv"])
            lobes[f"{distance:g}"] = {
                "first_mv": round(figures["first_mv"], 3), "width_ps": round(figures["width_ps"], 2),
                "second_ratio": round(figures["second_ratio"], 3),
                "f": round(tx_drv_bench.normalised(figures["first_mv"], vdd, distance, coupling_scale, ratio), 4),
                "rise_first_mv": round(figures["rise_first_mv"], 3),
                "fall_first_mv": round(figures["fall_first_mv"], 3), "simulated": simulated}
            if figures.get("shapes") is not None:
                for edge in ("rise", "fall"):
                    lobes[f"{distance:g}"][f"{edge}_shape_mv"] = [round(float(x), 3) for x in figures["shapes"][edge]]
        main = runs[level, MAIN_DISTANCE]
        rows.append({"level": level, "word": word, "current_ma": round(main["current_ma"], 2),
                     "current_width_ps": round(main["current_width_ps"], 2),
                     "energy_pj_per_bit": round(main["energy_pj_per_bit"], 4), "lobes": lobes})
    return rows, ratio


def shape_times():
    count = int(round((SHAPE_STOP_PS - SHAPE_START_PS) / SHAPE_STEP_PS)) + 1
    return SHAPE_START_PS + SHAPE_STEP_PS * np.arange(count)


def edge_shapes(table, timing):
    """Received voltage (mV) of the rising and the falling edge, each with its first lobe positive, sampled at
    shape_times() from that lobe's peak."""
    time, value = table["time"], table["vrx"]
    offsets = shape_times() * 1e-12
    shapes = {}
    for name, start, sign in (("rise", timing.rise_at, 1), ("fall", timing.fall_at, -1)):
        try:
            lobe = tx_drv_bench.first_lobe(time, value, start, start + timing.window, sign)
        except tx_drv_bench.BenchError as error:
            raise CharacteriseError(f"{name} edge: {error}") from None
        first, last = lobe["peak_at"] + offsets[0], lobe["peak_at"] + offsets[-1]
        if first < start or last > start + timing.window or last > time[-1]:
            raise CharacteriseError(f"{name} edge peaks at {lobe['peak_at'] * 1e12:.1f} ps, so its doublet from "
                                    f"{SHAPE_START_PS:g} to {SHAPE_STOP_PS:g} ps about the peak leaves the edge's "
                                    "window")
        shapes[name] = 1e3 * sign * np.interp(lobe["peak_at"] + offsets, time, value)
    return shapes


def read_shapes(point, timing):
    """Both edges' doublets from the wave that one driver run left in its folder."""
    return edge_shapes(driver_wave(point), timing)


def driver_wave(point):
    try:
        return measure.read_table(Path(point) / "tx_drv_wave.txt", tx_drv_bench.COLUMNS)
    except measure.MeasureError as error:
        raise CharacteriseError(f"driver wave: {error}") from None


def edge_emfs(table, timing, mutual_h):
    """Voltage induced in the receive coil by each edge's coil current through mutual_h, as times (s) about that
    edge's first lobe peak at the pins and values (V), keyed +1 for the rising edge and -1 for the falling one."""
    time, value, current = table["time"], table["vrx"], table["icoil"]
    offsets = np.arange(DOUBLET_SPAN_PS[0], DOUBLET_SPAN_PS[1] + SHAPE_STEP_PS / 2, SHAPE_STEP_PS) * 1e-12
    induced = mutual_h * np.gradient(current, time)
    emfs = {}
    for name, start, sign in (("rise", timing.rise_at, 1), ("fall", timing.fall_at, -1)):
        try:
            lobe = tx_drv_bench.first_lobe(time, value, start, start + timing.window, sign)
        except tx_drv_bench.BenchError as error:
            raise CharacteriseError(f"{name} edge: {error}") from None
        first, last = lobe["peak_at"] + offsets[0], lobe["peak_at"] + offsets[-1]
        if first < start or last > start + timing.window or last > time[-1]:
            raise CharacteriseError(f"{name} edge peaks at {lobe['peak_at'] * 1e12:.1f} ps, so its induced voltage "
                                    f"from {DOUBLET_SPAN_PS[0]:g} to {DOUBLET_SPAN_PS[1]:g} ps about the peak leaves "
                                    "the edge's window")
        emfs[sign] = (offsets, np.interp(lobe["peak_at"] + offsets, time, induced))
    return emfs


def doublet_cases(driver, emfs, sensitivity, widest_ps):
    """Levels and distances whose own doublet the comparator is run on, each as ((level, distance), emf).

    sensitivity gives the smallest first lobe (mV) that trips at a width (ps), and widest_ps is the curve's widest
    width. A distance that was not simulated takes the induced voltage at the main distance scaled by its first
    lobe, as its shape is."""
    cases = []
    for row in driver["levels"]:
        level = row["level"]
        for name, lobe in row["lobes"].items():
            distance = float(name)
            reach = sensitivity(lobe["width_ps"])
            second_mv = lobe["second_ratio"] * lobe["first_mv"]
            if lobe["first_mv"] < DOUBLET_REACH * reach:
                continue
            if lobe["second_ratio"] < DOUBLET_RATIO and second_mv < sensitivity(widest_ps):
                continue
            if (level, distance) in emfs:
                emf = emfs[level, distance]
            else:
                main = emfs.get((level, MAIN_DISTANCE))
                if main is None:
                    raise CharacteriseError(f"no induced voltage of level {level} at {MAIN_DISTANCE:g} um to scale")
                ratio = lobe["first_mv"] / row["lobes"][f"{MAIN_DISTANCE:g}"]["first_mv"]
                emf = {sign: (times, values * ratio) for sign, (times, values) in main.items()}
            cases.append(((level, distance), emf))
    return cases


def doublet_rows(summary):
    """Rows of the comparator table from rx_cmp_bench.doublet_summary, by level and distance."""
    rows = []
    for (level, distance), found in sorted(summary.items()):
        times = (found["output_ps"] or [0.0, 0.0]) + (found["decision_ps"] or [0.0, 0.0])
        if any(value is None for value in times):
            raise CharacteriseError(f"level {level} at {distance:g} um held with no output crossing or decision")
        rows.append([level, distance, round(found["hold_share"], 4), int(found["rings"]), int(found["locks"]),
                     round(found["pin_mv"], 2)] + [round(value, 3) for value in times])
    return rows


def point_folder(folder, word, distance):
    """Folder where tx_drv_bench.one_point runs the equivalent driver at one word and distance."""
    return Path(folder) / f"word{word}_{distance:g}um_equivalent"


def characterise_driver(header, netlist, spice, folder, parameters):
    """Driver table: every level at 43 um, the anchor levels at every distance, the rest scaled; and the voltage
    that each simulated edge induces in the receive coil, by level and distance."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    distances = [float(d) for d in coil.DISTANCES]
    rows = {d: tx_drv_bench.coil_row(d, folder) for d in distances}
    points = [(level, d) for d in FULL_DISTANCES for level in range(1, levels.LEVELS + 1)]
    points += [(level, d) for level in ANCHOR_LEVELS for d in distances if d not in FULL_DISTANCES]
    runs, emfs = {}, {}
    for level, distance in points:
        word = levels.drive_word(level)
        try:
            figures = tx_drv_bench.one_point(header, folder, rows[distance], distance, word, netlist, spice,
                                             timing=tx_drv_bench.SHORT, equivalent=True)
        except tx_drv_bench.BenchError as error:
            raise CharacteriseError(f"driver word {word} at {distance:g} um: {error}") from None
        wave = driver_wave(point_folder(folder, word, distance))
        figures["shapes"] = edge_shapes(wave, tx_drv_bench.SHORT)
        mutual = coil.mutual_inductance(coil.TX_COIL, coil.RX_COIL, distance) * parameters["coupling_scale"]
        emfs[level, distance] = edge_emfs(wave, tx_drv_bench.SHORT, mutual)
        runs[level, distance] = figures
        print(f"characterise: driver level {level:2d} (word {word:2d}) at {distance:g} um: first lobe "
              f"{figures['first_mv']:.1f} mV, {figures['width_ps']:.1f} ps, second {figures['second_ratio']:.2f}",
              flush=True)
    main = {level: runs[level, MAIN_DISTANCE] for level in range(1, levels.LEVELS + 1)}
    anchors = {(level, d): runs[level, d] for level in ANCHOR_LEVELS for d in distances if d not in FULL_DISTANCES}
    factors = distance_factors(anchors, main)
    entries, ratio = driver_table(runs, factors, distances, parameters["vdd"], parameters["coupling_scale"])
    timing = tx_drv_bench.SHORT
    return emfs, {
        "m_over_ltx": {f"{d:g}": round(ratio[d], 5) for d in distances},
        "base_fraction": tx_drv_bench.BASE_FRACTION,
        "simulated": [[levels.drive_word(level), distance] for level, distance in points],
        "shape_start_ps": SHAPE_START_PS, "shape_step_ps": SHAPE_STEP_PS,
        "notes": (f"Every level is simulated at {' and '.join(f'{d:g}' for d in FULL_DISTANCES)} um and levels "
                  f"{', '.join(map(str, ANCHOR_LEVELS))} at every distance; the other lobes take the simulated levels' "
                  f"ratio to {MAIN_DISTANCE:g} um, interpolated over the level. The driver is the predriver of "
                  "tx_drv with one enabled unit of weight word and one disabled unit of weight 63 - word. Data edges at "
                  f"{timing.rise_at * 1e12:g} and {timing.fall_at * 1e12:g} ps, {timing.step * 1e12:g} ps step. "
                  "first_mv and width_ps are the weaker edge; width is the base width at 0.1 of the peak. rise_shape_mv "
                  "and fall_shape_mv are each edge's received voltage with its first lobe positive, every "
                  "shape_step_ps from shape_start_ps about that lobe's peak; a lobe that was not simulated takes "
                  f"the shape at {MAIN_DISTANCE:g} um scaled by its first lobe."),
        "levels": entries,
    }


def characterise_clock(header, netlist, spice, folder, vdd, cap_scale):
    """Clock path of both groups at every code, with the off-path pins measured at the corner."""
    pins = loads.measure_pins(header, netlist, Path(folder) / "pins")
    pins["clk_div2"] = clock_path.divider_pin(header, netlist, Path(folder) / "divider")
    pins["cap_scale"] = cap_scale
    codes = list(range(clock_path.CODES[-1] + 1))
    found = clock_path.sweep_codes(header, netlist, Path(folder) / "clock", vdd, pins, codes, spice)
    table = {"codes": codes, "ui_ps": clock_path.UI * 1e12,
             "pins_ff": {name: round(pins[name] * 1e15, 4) for name in ("rx_samp", "clk_buf", "rx_cmp", "clk_div2")},
             "track_a_fall_tail_ps": round(found["track_a_fall_tail"] * 1e12, 3),
             "track_a_rise_tail_ps": round(found["track_a_rise_tail"] * 1e12, 3),
             "notes": "delays from the clock comparator's output edges, modulo one UI and unwrapped over the codes; "
                      "group_b_ps is group B's sampler clock at code + 14 when group A is at code, counted in the same "
                      "UI as group A's at code + 14; track edges are modulo one UI; track_a_fall_tail_ps is "
                      "the mean time from a fall of track_a at half supply to a tenth, and track_a_rise_tail_ps "
                      "from a rise at half supply to nine tenths; every sampler "
                      "and divider is its clock pin's capacitance at the corner"}
    # Count group B's delays in the same UI as group A's at code + 14, which drives the same interpolator
    ui = clock_path.UI
    shift = ui * round((found["a"][SLICES] - found["b"][0]) / ui)
    found["b"] = [value + shift for value in found["b"]]
    for key, values in (("group_a_ps", found["a"]), ("group_b_ps", found["b"])):
        table[key] = [round(v * 1e12, 3) for v in values]
    for track in ("track_a", "track_b"):
        for edge in ("rise", "fall"):
            table[f"{track}_{edge}_ps"] = [round(v * 1e12, 3) for v in found[f"{track}_{edge}"]]
    return table


def write_table(folder, name, table, stamp):
    path = Path(folder) / f"{name}.json"
    text = json.dumps({**stamp, **table}, indent=1)

    # Keep each list of numbers on one line
    text = re.sub(r"\[\s*([-0-9.eE+,\s]+?)\s*\]",
                  lambda match: "[" + ", ".join(x.strip() for x in match.group(1).split(",")) + "]", text)
    path.write_text(text + "\n")
    return path


def characterise(header, netlist, folder, corner, spice=None, command="python3 -m model.characterise"):
    """Characterise every block the model takes at the header's corner, and write the tables.

    Works in folder/characterise and writes folder/tables/{tx_drv,rx_cmp,aperture,clock_path}.json, each stamped
    with command and corner. Returns the four table paths by name, the CPU minutes spent under cpu_minutes, and
    the main figures as printed under figures."""
    started = cpu_seconds()
    header, netlist, folder = Path(header).resolve(), Path(netlist).resolve(), Path(folder).resolve()
    spice = Path(spice).resolve() if spice else ROOT / "build" / "spice"
    work = folder / "characterise"
    tables = folder / "tables"
    work.mkdir(parents=True, exist_ok=True)
    tables.mkdir(parents=True, exist_ok=True)
    for name in TABLES:
        (tables / f"{name}.json").unlink(missing_ok=True)
    spice_init(header, folder)
    parameters = header_parameters(header)
    stamp = {"generator": command, "corner": corner, "header": str(header), "netlist": str(netlist),
             "vdd": parameters["vdd"], **{name: parameters[name] for name in SCALES}}
    print(f"characterise: corner {corner}, vdd {parameters['vdd']:g} V, "
          + ", ".join(f"{name} {parameters[name]:g}" for name in SCALES), flush=True)
    spent = {}

    # Driver
    mark = cpu_seconds()
    emfs, driver = characterise_driver(header, netlist, spice, work / "driver", parameters)
    paths = {"tx_drv": write_table(tables, "tx_drv", driver, stamp)}
    spent["driver"] = cpu_seconds() - mark

    # Clock path
    mark = cpu_seconds()
    clock = characterise_clock(header, netlist, spice, work, parameters["vdd"], parameters["cap_scale"])
    paths["clock_path"] = write_table(tables, "clock_path", clock, stamp)
    spent["clock"] = cpu_seconds() - mark

    # Comparator
    mark = cpu_seconds()
    bench = rx_cmp_bench.Bench(corner, work / "comparator", netlist, header=header)
    bench.workdir.mkdir(parents=True, exist_ok=True)
    # Take the decision on the top level's lobe at 43 um, and the hand-over under the window's own fall, whose
    # tail from half to a tenth is 0.4 of a linear edge
    width = driver["levels"][-1]["lobes"][f"{MAIN_DISTANCE:g}"]["width_ps"]
    fall = clock["track_a_fall_tail_ps"] * 1e-12 / 0.4
    try:
        comparator = rx_cmp_bench.characterise_comparator(bench, width, fall)
    except (rx_cmp_bench.BenchError, measure.MeasureError) as error:
        raise CharacteriseError(f"comparator: {error}") from None

    # Run the comparator on the driver's own doublets where a large second lobe follows a first lobe within reach
    curve = [(float(width), comparator[f"sensitivity_{width}ps_mv"]) for width in rx_cmp_bench.SENSITIVITY_WIDTHS_PS]
    cases = doublet_cases(driver, emfs, lambda width_ps: rx_cmp_bench.curve_sensitivity(curve, width_ps),
                          curve[-1][0])
    print(f"rx_cmp: {corner}, the driver's own doublets at {len(cases)} levels and distances", flush=True)
    try:
        found = rx_cmp_bench.doublet_run(bench, cases, DOUBLET_LOW)
    except (rx_cmp_bench.BenchError, measure.MeasureError) as error:
        raise CharacteriseError(f"comparator doublets: {error}") from None
    comparator["doublet"] = doublet_rows(found)
    for level, distance, hold, rings, locks, pin, *times in comparator["doublet"]:
        verdict = f"holds from {hold:.2f} of its own" if hold <= 1 else "holds at no share run"
        settled = f", settles {max(times[:2]):.1f} ps after the peak" if hold <= 1 else ""
        print(f"characterise: level {level:2d} at {distance:g} um, {pin:.1f} mV at the pins, {verdict}"
              f"{', rings' if rings else ''}{', locks from rest' if locks else ''}{settled}", flush=True)
    comparator["notes"] = COMPARATOR_NOTES
    paths["rx_cmp"] = write_table(tables, "rx_cmp", comparator, stamp)
    spent["comparator"] = cpu_seconds() - mark

    # Sampler aperture
    mark = cpu_seconds()
    try:
        setup, hold = aperture.measure_aperture(header, [netlist], work / "aperture")
    except aperture.ApertureError as error:
        raise CharacteriseError(f"aperture: {error}") from None
    paths["aperture"] = write_table(tables, "aperture", {"setup_ps": round(setup, 3), "hold_ps": round(hold, 3)},
                                    stamp)
    spent["aperture"] = cpu_seconds() - mark

    minutes = (cpu_seconds() - started) / 60
    print("characterise: CPU minutes by part: " + ", ".join(f"{part} {seconds / 60:.2f}"
                                                            for part, seconds in spent.items()), flush=True)
    return {**paths, "cpu_minutes": minutes, "figures": summary(driver, comparator, setup, hold, clock)}


def summary(driver, comparator, setup, hold, clock):
    """The main figures of a characterisation, as printed."""
    level15 = driver["levels"][-1]["lobes"][f"{MAIN_DISTANCE:g}"]
    return {
        "first_lobe_43um_level15_mv": level15["first_mv"], "lobe_width_43um_level15_ps": level15["width_ps"],
        "second_ratio_43um_level15": level15["second_ratio"],
        "hysteresis_mv": comparator["hysteresis_mv"], "trim_step_mv": comparator["trim_step_mv"],
        "noise_sigma_mv": comparator["noise_sigma_mv"], "blanking_ps": comparator["blanking_ps"],
        "sensitivity_15ps_mv": comparator["sensitivity_15ps_mv"], "delay_5mv_ps": comparator["delay"][0][1],
        "decision_ps": comparator["decision_ps"], "handover_ps": comparator["handover_ps"],
        "lobe_output_5mv_ps": rx_cmp_bench.later_after_peak(comparator["lobe_delay"], 5.0, (3, 4)),
        "setup_ps": setup, "hold_ps": hold,
        "clock_path_code0_ps": clock["group_a_ps"][0], "clock_path_code28_ps": clock["group_a_ps"][-1],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the blocks of the model at signoff's corner")
    parser.add_argument("--spice", default=str(ROOT / "build" / "spice"), help="folder of the SPICE levels")
    args = parser.parse_args(argv)
    command = " ".join(["python3 -m model.characterise"] + [shlex.quote(a) for a in (argv or sys.argv[1:])])
    started = cpu_seconds()
    try:
        header, netlist, folder, corner = environment()
        done = characterise(header, netlist, folder, corner, args.spice, command)
    except (CharacteriseError, ngspice.SimulationError, measure.MeasureError, OSError) as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        print(f"cpu_minutes = {(cpu_seconds() - started) / 60:.2f}")
        return 1
    for name in TABLES:
        print(f"characterise: wrote {done[name]}")
    for name, value in done["figures"].items():
        print(f"{name} = {'none' if value is None else f'{value:.4g}'}")
    print(f"cpu_minutes = {done['cpu_minutes']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
