#!/usr/bin/env python3
"""Margin plots of a sign-off run"""
import argparse
import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import logic  # noqa: E402
from lane import plot_eye  # noqa: E402
from lane.measure import MeasureError  # noqa: E402
from model import link  # noqa: E402

# The model bench shares its name with the model package, so load it under another
_SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(model_bench)

CORNERS = ("tt", "ss", "ff")
CORNER_NAMES = {"tt": "typical", "ss": "slow", "ff": "fast"}
DISTANCE_UM = model_bench.BER_DISTANCE
DISTANCES = model_bench.DISTANCES
TOP_LEVEL = 15
STEP_NAMES = {1: "trim", 2: "clock", 3: "retrim", 4: "data", 5: "centre", 6: "framing"}
CAUSE_NAMES = {1: "range", 2: "timeout", 3: "noclock", 4: "nowords", 5: "nolevel", 6: "framing", 7: "stuck"}
LOWEST_RATE = 1e-60
TARGET_RATE = 1e-12
SIZE = (8.0, 5.0)
DPI = 100

FIGURE = re.compile(r"^([a-z][a-z_0-9]*) = (.*)$")
TRACE = re.compile(r"^tb_logic: trace: clock (\d+) step (\d+) level (\d+) clock level (\d+) code (\d+)$")
VERDICT = re.compile(r"^tb_logic: verdict: clock (\d+) step (\d+) level (\d+) code (\d+) trim (0|\+2|-2) (pass|fail)$")
LEVEL_LINE = re.compile(r"^levels: (\w+) level +(\d+) word +(\d+): first lobe ([\d.]+) mV ([\d.]+) ps, residue own "
                        r"([\d.]+) mV, other ([\d.]+) mV")


class PlotError(Exception):
    """An input that is missing or garbled, or a figure that can't be made."""


def say(text):
    print(f"plot_margins: {text}", flush=True)


# Run folders

def model_point(run, corner):
    return Path(run) / "spec" / "model" / f"{corner}_jitter_rms_ps_2"


def lane_point(run, corner, distance=DISTANCE_UM):
    return Path(run) / "spec" / "lane" / f"{corner}_distance_um_{distance}_neighbours_2_rate_gbps_8"


def levels_point(run, corner):
    return Path(run) / "spec" / "levels" / corner


def run_name(run):
    """"CI run of" the commit checked out where the run folder lies."""
    try:
        commit = subprocess.run(["git", "-C", str(run), "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise PlotError(f"{run} is in no git clone, so give the run's name with --name") from None
    return f"CI run of {commit}"


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no file {path}")
    return path.read_text(errors="replace")


# Logs

def read_figures(path):
    """Figures printed as 'name = number'; a name printed twice must give the same number."""
    figures = {}
    for line in read_text(path).splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise PlotError(f"{path}: {name} = {text!r} is not a number") from None
        if name in figures and figures[name] != value:
            raise PlotError(f"{path}: {name} printed as {figures[name]:g} and {value:g}")
        figures[name] = value
    return figures


def read_training(path):
    """Figures of one mission-mode training log."""
    try:
        return logic.parse_mission_log(read_text(path))
    except logic.BenchError as error:
        raise PlotError(f"{path}: {error}") from None


def read_trace(path):
    """Settings after every change and every verdict of one traced training, in word clocks."""
    settings, verdicts = [], []
    for line in read_text(path).splitlines():
        if line.startswith("tb_logic: trace:"):
            match = TRACE.match(line)
            if not match:
                raise PlotError(f"{path}: can't read {line!r}")
            clock, step, level, clock_level, code = map(int, match.groups())
            settings.append({"clock": clock, "step": step, "level": level, "clock_level": clock_level, "code": code})
        elif line.startswith("tb_logic: verdict:"):
            match = VERDICT.match(line)
            if not match:
                raise PlotError(f"{path}: can't read {line!r}")
            clock, step, level, code = map(int, match.groups()[:4])
            verdicts.append({"clock": clock, "step": step, "level": level, "code": code,
                             "trim": int(match.group(5)), "passed": match.group(6) == "pass"})
    if not settings:
        raise PlotError(f"{path}: no trace lines, so the bench that wrote it does not trace its training")
    if any(later["clock"] < earlier["clock"] for earlier, later in zip(settings, settings[1:])):
        raise PlotError(f"{path}: the trace goes back in time")
    return settings, verdicts


def lane_result(folder):
    """The transistor lane's printed figures, or the reason it printed none."""
    path = Path(folder) / "command.log"
    figures = read_figures(path)
    names = ("window_ps", "eye_centre_code", "model_centre_code", "pi_code", "level", "errors")
    if all(name in figures for name in names):
        return figures, None
    errors = [line.split("error: ", 1)[1] for line in read_text(path).splitlines() if line.startswith("lane: error: ")]
    if not errors:
        raise PlotError(f"{path}: the lane printed neither its window nor an error")
    return None, errors[-1]


def level_rows(path, corner):
    """First lobe and both residues of every level of the level deck at one corner."""
    rows = {}
    for line in read_text(path).splitlines():
        match = LEVEL_LINE.match(line)
        if not match:
            continue
        if match.group(1) != corner:
            raise PlotError(f"{path}: a level of corner {match.group(1)} in the deck of {corner}")
        level = int(match.group(2))
        rows[level] = {"first_mv": float(match.group(4)), "width_ps": float(match.group(5)),
                       "own_mv": float(match.group(6)), "other_mv": float(match.group(7))}
    if not rows:
        raise PlotError(f"{path}: no level rows")
    return rows


# Measurements

def edge_codes(path_codes, path_ps, centre_code, window_ps, ui_ps=link.UI_PS, codes_per_ui=link.CODES_PER_UI):
    """Phase codes of both edges of a window of window_ps about centre_code, read through the clock path.

    A code of the next UI is one UI later than the same code less codes_per_ui, so the edges may lie
    below 0 or above codes_per_ui."""
    try:
        codes = [int(value) for value in path_codes]
        delays = [float(value) for value in path_ps]
        centre, window = float(centre_code), float(window_ps)
    except (TypeError, ValueError):
        raise PlotError("the clock path, the centre and the window must be numbers") from None
    if len(codes) != len(delays) or len(codes) < 2 or codes[0] != 0 or codes[-1] < codes_per_ui - 1:
        raise PlotError(f"the clock path must pair a delay with each code from 0 to {codes_per_ui - 1}")
    if not all(math.isfinite(value) for value in delays + [centre, window]):
        raise PlotError("a delay, the centre or the window is not a finite number")
    if not 0 < window < ui_ps:
        raise PlotError(f"a window of {window:g} ps is not open or wider than a UI")
    if not 0 <= centre < codes_per_ui:
        raise PlotError(f"centre code {centre:g} is outside 0 to {codes_per_ui}")

    # Extend the path over the UIs either side and read it backwards
    inside = [(c, d) for c, d in zip(codes, delays) if c < codes_per_ui]
    along = [c + shift * codes_per_ui for shift in (-1, 0, 1) for c, _ in inside]
    delay = [d + shift * ui_ps for shift in (-1, 0, 1) for _, d in inside]
    if np.any(np.diff(along) <= 0) or np.any(np.diff(delay) <= 0):
        raise PlotError("the clock path's delay does not rise with the code")
    middle = float(np.interp(centre, along, delay))
    return float(np.interp(middle - window / 2, delay, along)), float(np.interp(middle + window / 2, delay, along))


def unwrap(codes, centre, codes_per_ui=link.CODES_PER_UI):
    """Each code moved by whole UIs into [centre - half a UI, centre + half a UI)."""
    low = centre - codes_per_ui / 2
    return [code + codes_per_ui * math.ceil((low - code) / codes_per_ui) for code in codes]


def shmoo(verdicts):
    """Result at nominal trim of every level and code measured; a code measured twice keeps its failure."""
    cells = {}
    for verdict in verdicts:
        if verdict["trim"] != 0:
            continue
        key = (verdict["level"], verdict["code"])
        cells[key] = cells.get(key, True) and verdict["passed"]
    return cells


def trim_checks(verdicts):
    """Level and code of every trim check, with whether both shifts passed; a failed shift fails the check."""
    checks = {}
    for verdict in verdicts:
        if verdict["trim"] == 0:
            continue
        key = (verdict["level"], verdict["code"])
        results = checks.setdefault(key, {})
        results[verdict["trim"]] = results.get(verdict["trim"], True) and verdict["passed"]
    return {key: results.get(2, False) and results.get(-2, False) for key, results in checks.items()}


def voltage_margin(verdicts, training, top_level=TOP_LEVEL):
    """Lowest level that passed a code, lowest that also passed both trim shifts, and the levels to spare."""
    cells, checks = shmoo(verdicts), trim_checks(verdicts)
    passing = sorted(level for (level, _), passed in cells.items() if passed)
    checked = sorted(level for (level, _), passed in checks.items() if passed)
    trained = training["level"] if training["done"] and not training["fail"] else None
    return {"lowest_passing_level": passing[0] if passing else None,
            "lowest_checked_level": checked[0] if checked else None,
            "trained_level": trained,
            "levels_to_spare": top_level - trained if trained is not None else None}


def trim_tolerance(lanes, trim_step_mv):
    """Trim steps that the smallest trip margin over the lanes can lose before a lobe misses, rounded down."""
    if not trim_step_mv > 0:
        raise PlotError(f"trim step {trim_step_mv} mV is not positive")
    if not lanes:
        raise PlotError("no lane to take a trip margin from")
    return max(math.floor(min(lane["trip_margin_mv"] for lane in lanes) / trim_step_mv), 0)


def corner_estimate(run, corner):
    """Tables, training at 43 um and residual of one corner's model point, as the model bench takes them."""
    point = model_point(run, corner)
    try:
        tables = link.load_tables(point / "tables", corner)
    except link.LinkError as error:
        raise PlotError(str(error)) from None
    training = read_training(point / f"train_{DISTANCE_UM}um.log")
    training["passed"] = model_bench.passed(training)
    residual = model_bench.residual_mv(training, model_bench.offsets(), tables.trim_shift_mv)
    return tables, training, residual


def training_note(training):
    if training["passed"]:
        return f"trained in {training['train_clocks']} word clocks"
    return (f"stopped in {STEP_NAMES.get(training['step'], training['step'])} step, "
            f"{CAUSE_NAMES.get(training['cause'], training['cause'])}")


# Plots

def figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)


def save(plot, output, caption):
    plot.suptitle(caption, fontsize=10)
    plot.tight_layout()
    plot_eye.write_png(plot, output)
    say(f"wrote {output}")


def plot_bathtub(run, name, output, corners=CORNERS):
    plot, panels = figure(1, len(corners), sharey=True)
    panels = np.atleast_1d(panels)
    for panel, corner in zip(panels, corners):
        say(f"bathtub at {corner}")
        tables, training, residual = corner_estimate(run, corner)
        figures, reason = lane_result(lane_point(run, corner))
        level, clock_level, code = training["level"], training["clock_level"], training["pi_code"]
        panel.set_title(f"{corner}, level {level}, clock level {clock_level}\n{training_note(training)}", fontsize=8)
        panel.set_xlabel("phase code")
        panel.grid(alpha=0.3)
        if min(level, clock_level) < 1:
            panel.text(0.5, 0.5, "no level trained", transform=panel.transAxes, ha="center")
            continue

        # Sweep every code of one UI about the lane's eye, or about the trained code
        rows = link.bathtub(tables, DISTANCE_UM, level, clock_level, residual, model_bench.JITTER_PS)
        centre = figures["eye_centre_code"] if figures else code
        along = unwrap([row["code"] for row in rows], centre)
        order = np.argsort(along)
        x = np.array(along)[order]
        for key, style, label in (("ber", dict(color="black", marker="."), "estimate, worst lane"),
                                  ("sampling_ber", dict(color="tab:blue", linestyle="--"), "sampling share"),
                                  ("track_ber", dict(color="tab:orange", linestyle=":"), "decision after track")):
            panel.semilogy(x, np.maximum([rows[i][key] for i in order], LOWEST_RATE), label=label, **style)
        panel.axhline(TARGET_RATE, color="grey", linewidth=0.8, linestyle="-.", label=f"{TARGET_RATE:.0e}")
        panel.axvline(unwrap([code], centre)[0], color="tab:green", linewidth=1.0, label="trained code")

        # Mark the transistor lane's window edges through its own clock path table, or say why there are none
        if figures:
            try:
                clock = link.read_clock(lane_point(run, corner) / "tables" / "clock_path.json", corner)["clock"]
            except link.LinkError as error:
                raise PlotError(str(error)) from None
            early, late = edge_codes(clock["codes"], clock["group_a_ps"], figures["eye_centre_code"],
                                     figures["window_ps"])
            panel.axvspan(early, late, color="tab:red", alpha=0.1, label="lane window (schematic)")
            for edge in (early, late):
                panel.axvline(edge, color="tab:red", linewidth=1.0)
            say(f"{corner}: lane window {figures['window_ps']:.1f} ps, codes {early:.2f} to {late:.2f}, eye centre "
                f"{figures['eye_centre_code']:.2f}")
        else:
            panel.text(0.5, 0.45, "no lane figure in this run:\n" + reason.replace(", ", ",\n"),
                       transform=panel.transAxes, fontsize=7, ha="center", va="center",
                       bbox={"facecolor": "white", "edgecolor": "grey"})
            say(f"{corner}: no lane figure ({reason})")
        panel.set_ylim(LOWEST_RATE / 100, 100)
    panels[0].set_ylabel(f"estimated error rate (below {LOWEST_RATE:.0e} drawn at it)")
    handles, labels = panels[0].get_legend_handles_labels()
    plot.legend(handles, labels, loc="lower center", ncol=6, fontsize=7)
    plot.suptitle(f"Error rate against phase code at {DISTANCE_UM} um, model on its tables, {name}", fontsize=10)
    plot.tight_layout(rect=(0, 0.06, 1, 1))
    plot_eye.write_png(plot, output)
    say(f"wrote {output}")


def traced_logs(folder):
    logs = {}
    for distance in DISTANCES:
        path = Path(folder) / f"train_{distance}um.log"
        logs[distance] = (read_trace(path), read_training(path))
    return logs


def finish_grid(plot, panels, x_label, y_label, columns, title, output):
    """Label the outer panels of a grid, put one legend below it and write the PNG."""
    for panel in panels[-1]:
        panel.set_xlabel(x_label)
    for panel in panels[:, 0]:
        panel.set_ylabel(y_label)
    handles, labels = panels[0, 0].get_legend_handles_labels()
    plot.legend(handles, labels, loc="lower center", ncol=columns, fontsize=7)
    plot.suptitle(title, fontsize=10)
    plot.tight_layout(rect=(0, 0.05, 1, 1))
    plot_eye.write_png(plot, output)
    say(f"wrote {output}")


def plot_trace(folder, name, output):
    plot, panels = figure(2, 2, sharex=True)
    for panel, (distance, ((settings, _), training)) in zip(panels.flat, traced_logs(folder).items()):
        say(f"trace at {distance} um: {len(settings)} settings")
        clocks = [row["clock"] for row in settings] + [training["train_clocks"]]
        for key, colour, label in (("code", "tab:blue", "phase code"), ("level", "tab:red", "data level"),
                                   ("clock_level", "tab:orange", "clock level")):
            values = [row[key] for row in settings]
            panel.step(clocks, values + values[-1:], where="post", color=colour, linewidth=1.0, label=label)

        # Mark where each step starts
        previous = None
        for row in settings:
            if row["step"] != previous:
                panel.axvline(row["clock"], color="grey", linewidth=0.6, linestyle=":")
                panel.text(row["clock"], 29.5, STEP_NAMES.get(row["step"], str(row["step"])), fontsize=6,
                           rotation=90, va="top")
                previous = row["step"]
        panel.set_ylim(-1, 30)
        panel.set_title(f"{distance} um, {training_note(dict(training, passed=model_bench.passed(training)))}",
                        fontsize=8)
        panel.grid(alpha=0.3)
    finish_grid(plot, panels, "word clocks", "code or level", 3,
                f"Training of the logic on the model at tt, {name}", output)


def plot_shmoo(folder, name, output):
    plot, panels = figure(2, 2, sharex=True, sharey=True)
    for panel, (distance, ((_, verdicts), training)) in zip(panels.flat, traced_logs(folder).items()):
        cells, checks = shmoo(verdicts), trim_checks(verdicts)
        say(f"shmoo at {distance} um: {len(cells)} level and code pairs, {len(checks)} trim checks")
        for passed, marker, colour, label in ((True, "s", "tab:green", "pass"), (False, "x", "tab:red", "fail")):
            points = [key for key, value in cells.items() if value == passed]
            if points:
                panel.scatter([c for _, c in points], [lv for lv, _ in points], marker=marker, color=colour, s=14,
                              label=label)
        for passed, colour, label in ((True, "tab:green", "trim +2 and -2 pass"),
                                      (False, "tab:red", "trim check fails")):
            points = [key for key, value in checks.items() if value == passed]
            panel.scatter([c for _, c in points], [lv for lv, _ in points], marker="o", facecolors="none", s=60,
                          edgecolors=colour, linewidths=0.8, label=label)
        panel.scatter([training["pi_code"]] if model_bench.passed(training) else [], [training["level"]]
                      if model_bench.passed(training) else [], marker="*", color="black", s=60, label="trained")
        panel.set_title(f"{distance} um, {training_note(dict(training, passed=model_bench.passed(training)))}",
                        fontsize=8)
        panel.set_xlim(-1, link.CODES_PER_UI)
        panel.set_ylim(0, TOP_LEVEL + 1)
        panel.grid(alpha=0.3)
    finish_grid(plot, panels, "phase code", "data level", 5,
                f"Data level against phase code, logic on the model at tt, {name}", output)


def plot_eyes(run, name, folder):
    for corner in CORNERS:
        point = lane_point(run, corner)
        figures, reason = lane_result(point)
        if figures:
            note = (f"lane: {int(figures['errors'])} errors, window {figures['window_ps']:.1f} ps at level "
                    f"{int(figures['level'])}, code {int(figures['pi_code'])}")
        else:
            note = f"no lane figure in this run ({reason}); the plot shows what the wave holds"
        try:
            plot_eye.plot(point / "run" / "wave.txt", Path(folder) / f"eye_{CORNER_NAMES[corner]}.png",
                          f"Sampler data input at {DISTANCE_UM} um, {corner}, schematic, {name}", note=note)
        except MeasureError as error:
            raise PlotError(f"{corner}: {error}") from None


def plot_sensitivity(run, name, output):
    plot, panel = figure()
    colours = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
    for corner in CORNERS:
        path = model_point(run, corner) / "tables"
        try:
            tables = link.load_tables(path, corner)
        except link.LinkError as error:
            raise PlotError(str(error)) from None
        widths = [w for w, v in tables.sensitivity if math.isfinite(v)]
        trips = [v for _, v in tables.sensitivity if math.isfinite(v)]
        say(f"sensitivity at {corner}: " + ", ".join(f"{w:g} ps {v:.1f} mV" for w, v in zip(widths, trips)))
        panel.plot(widths, trips, color=colours[corner], marker="o", label=f"{corner} trips")
        lobe = link.driver_lobe(tables, TOP_LEVEL, DISTANCE_UM)
        panel.scatter([lobe.width_ps], [lobe.peak_mv], color=colours[corner], marker="*", s=80,
                      label=f"{corner} level {TOP_LEVEL} lobe at {DISTANCE_UM} um")
    panel.set_xlabel("first lobe base width (ps)")
    panel.set_ylabel("first lobe amplitude (mV)")
    panel.grid(alpha=0.3)
    panel.legend(fontsize=7)
    save(plot, output, f"Comparator sensitivity, schematic characterisation, {name}")


def plot_levels(run, name, output):
    plot, panels = figure(1, len(CORNERS), sharey=True)
    for panel, corner in zip(panels, CORNERS):
        rows = level_rows(levels_point(run, corner) / "command.log", corner)
        try:
            tables = link.load_tables(model_point(run, corner) / "tables", corner)
        except link.LinkError as error:
            raise PlotError(str(error)) from None
        levels = sorted(rows)
        say(f"levels at {corner}: {len(levels)} levels, other group's residue up to "
            f"{max(rows[lv]['other_mv'] for lv in levels):.2f} mV")
        panel.plot(levels, [rows[lv]["other_mv"] for lv in levels], marker="o", color="tab:red",
                   label="other group's residue")
        panel.plot(levels, [rows[lv]["own_mv"] for lv in levels], marker=".", color="tab:blue",
                   label="own residue")
        panel.axhline(tables.hysteresis_mv, color="black", linestyle="--", linewidth=0.8, label="hysteresis")
        holding = read_figures(levels_point(run, corner) / "command.log").get("lowest_level_holding")
        if holding is None:
            raise PlotError(f"the level deck at {corner} printed no lowest_level_holding")
        panel.set_title(f"{corner}, lowest level holding {holding:g}", fontsize=9)
        panel.set_xlabel("level of every coil")
        panel.grid(alpha=0.3)
    panels[0].set_ylabel("left in the window (mV)")
    panels[0].legend(fontsize=6)
    save(plot, output, f"Residue in the listening window at {DISTANCE_UM} um, level deck (schematic), {name}")


def margin_table(run, traced):
    """Voltage margin of the level trained at 43 um at each corner, as printed lines."""
    lines = ["| corner | trained level | lowest level passing | lowest passing trim +2 and -2 | levels to spare | "
             "trip margin (mV) | trim steps tolerated | rest margin (mV) |", "|" + "---|" * 8]
    for corner in CORNERS:
        tables, training, residual = corner_estimate(run, corner)
        path = traced(corner) / f"train_{DISTANCE_UM}um.log"
        margin = voltage_margin(read_trace(path)[1], training)
        level, clock_level, code = training["level"], training["clock_level"], training["pi_code"]

        def text(value):
            return "none" if value is None else str(value)

        if min(level, clock_level) < 1:
            lines.append(f"| {corner} | none (stopped at {level}) | {text(margin['lowest_passing_level'])} | "
                         f"{text(margin['lowest_checked_level'])} | none | no level | no level | no level |")
            continue
        lanes = link.estimate(tables, DISTANCE_UM, level, clock_level, code, residual, model_bench.JITTER_PS)["lanes"]
        lines.append(f"| {corner} | {text(margin['trained_level'])} (stopped at {level}) | "
                     f"{text(margin['lowest_passing_level'])} | {text(margin['lowest_checked_level'])} | "
                     f"{text(margin['levels_to_spare'])} | {min(lane['trip_margin_mv'] for lane in lanes):.2f} | "
                     f"{trim_tolerance(lanes, tables.trim_step_mv)} | "
                     f"{min(lane['rest_margin_mv'] for lane in lanes):.2f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Margin plots of a sign-off run")
    parser.add_argument("plots", choices=("all", "bathtub", "trace", "shmoo", "eyes", "sensitivity", "levels",
                                          "margin"))
    parser.add_argument("run", help="the run's signoff folder (build/signoff/slice)")
    parser.add_argument("-o", "--output", default=str(ROOT / "doc"), help="folder for the PNGs")
    parser.add_argument("--name", help="name of the run on every plot (by default the CI run of its commit)")
    parser.add_argument("--traced", help="folder with a folder of traced training logs for each corner (tt, ss, ff), "
                        "by default the run's own model points")
    args = parser.parse_args(argv)
    run, output = Path(args.run), Path(args.output)
    try:
        if not (run / "spec").is_dir():
            raise PlotError(f"{run} holds no spec folder of a sign-off run")
        name = args.name or run_name(run)

        def traced(corner):
            return Path(args.traced) / corner if args.traced else model_point(run, corner)

        trace_name = name
        if args.traced:
            trace_name = f"{name}\n(tables of that run, trained again on a bench that traces its training)"
        output.mkdir(parents=True, exist_ok=True)
        say(f"plots of the {name} in {run}")
        if args.plots in ("all", "bathtub"):
            plot_bathtub(run, name, output / "bathtub_43um.png")
        if args.plots in ("all", "eyes"):
            plot_eyes(run, name, output)
        if args.plots in ("all", "sensitivity"):
            plot_sensitivity(run, name, output / "sensitivity.png")
        if args.plots in ("all", "levels"):
            plot_levels(run, name, output / "level_residue.png")
        if args.plots in ("all", "trace"):
            plot_trace(traced("tt"), trace_name, output / "training_trace_tt.png")
        if args.plots in ("all", "shmoo"):
            plot_shmoo(traced("tt"), trace_name, output / "shmoo_tt.png")
        if args.plots in ("all", "margin"):
            say(f"voltage margin at {DISTANCE_UM} um")
            for line in margin_table(run, traced):
                print(line, flush=True)
    except (PlotError, link.LinkError, model_bench.BenchError, OSError) as error:
        say(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
