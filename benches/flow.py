#!/usr/bin/env python3
"""Stock OpenROAD flow of the logic"""
import os
import re
import signal
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import child  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
TIMING_SCRIPT = ROOT / "flow" / "timing.tcl"
DESIGN_PATH = Path("asap7") / "slice_logic" / "base"
STEPS = ["synth", "floorplan", "place", "cts", "route"]
THREADS = 4
CORNERS = ["slow", "fast"]
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
ROUTE_END = "[INFO DRT-0198] Complete detail routing."
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")
DERATE = re.compile(r"^set_timing_derate\b(.*)$")
CELLS = re.compile(r"^cells (\S+)\s*$")
FLIP_FLOPS = re.compile(r"^flip-flops (\S+)\s*$")
REPORT_END = "end of timing report"


class FlowError(Exception):
    """A flow step that failed, or a report that is missing or can't be read."""


def say(text):
    print(text, flush=True)


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise FlowError(f"{what}: {text!r} is not a number")
    return float(text)


def route_violations(log_text):
    """Violations left by the detailed router, from the last count in its log."""
    if ROUTE_END not in log_text:
        raise FlowError("the detailed routing log has no end of routing")
    counts = []
    for line in log_text.splitlines():
        if "DRT-0199" not in line:
            continue
        match = VIOLATIONS.search(line)
        if not match or not re.fullmatch(r"\d+", match.group(1)):
            raise FlowError(f"can't read the violation count in {line.strip()!r}")
        counts.append(int(match.group(1)))
    if not counts:
        raise FlowError("the detailed routing log gives no violation count")
    return counts[-1]


def count(line, pattern):
    match = pattern.match(line)
    if not match or not re.fullmatch(r"\d+", match.group(1)):
        raise FlowError(f"can't read {line.strip()!r}")
    return int(match.group(1))


def timing_figures(report_text):
    """Worst setup and hold slack (ps), and the cell and flip-flop counts, of one corner's timing report."""
    if REPORT_END not in report_text:
        raise FlowError("the timing report stops before its end")
    figures = {}
    for line in report_text.splitlines():
        if line.startswith("worst slack"):
            match = WORST_SLACK.match(line)
            if not match:
                raise FlowError(f"can't read {line.strip()!r}")
            name = "setup" if match.group(1) == "max" else "hold"
            if name in figures:
                raise FlowError(f"{name} slack is given twice")
            figures[name] = number(match.group(2), f"{name} slack")
        elif line.startswith("cells"):
            figures["cells"] = count(line, CELLS)
        elif line.startswith("flip-flops"):
            figures["flip_flops"] = count(line, FLIP_FLOPS)
    missing = [name for name in ("setup", "hold", "cells", "flip_flops") if name not in figures]
    if missing:
        raise FlowError(f"the timing report gives no {', '.join(missing)}")
    return figures


def derate_pct(sdc_text):
    """Smallest early and late derate, in percent, of the constraints that the timer held."""
    early = []
    late = []
    for line in sdc_text.splitlines():
        match = DERATE.match(line.strip())
        if not match:
            continue
        words = match.group(1).split()
        sides = [word for word in words if word in ("-early", "-late")]
        values = [word for word in words if not word.startswith("-")]
        if len(sides) != 1 or len(values) != 1:
            raise FlowError(f"can't read {line.strip()!r}")
        value = number(values[0], "derate")
        if sides[0] == "-early":
            early.append(100 * (1 - value))
        else:
            late.append(100 * (value - 1))
    if not early or not late:
        raise FlowError("the timer holds no early and late derate")
    return min(early + late)


def worst(values):
    return min(values)


def flow_home():
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "Makefile").is_file():
        raise FlowError(f"no OpenROAD flow Makefile in {home}")
    return home


def make(home, work, target, log, extra=()):
    # Run the flow's own Makefile, writing only under the work folder
    environment = dict(os.environ, TMPDIR="/tmp", HOME=os.environ.get("HOME") or str(work))
    command = ["make", "-C", home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}", *extra,
               target]
    return child.run(command, target, log=log, echo=False, env=environment, error=FlowError)


def run_flow(work):
    home = flow_home()
    for path in (CONFIG, TIMING_SCRIPT):
        if not path.is_file():
            raise FlowError(f"missing file {path}")
    logs = work / "logs" / DESIGN_PATH
    reports = work / "reports" / DESIGN_PATH
    results = work / "results" / DESIGN_PATH

    # Run synthesis through detailed routing
    for step in STEPS:
        started = time.time()
        cpu = child.cpu_seconds()
        make(home, work, step, work / f"make_{step}.log")
        say(f"flow: {step} done in {time.time() - started:.0f} s, {(child.cpu_seconds() - cpu) / 60:.1f} CPU minutes")
    if not (results / "5_route.odb").is_file():
        raise FlowError("the flow wrote no routed design")
    violations = route_violations(read_report(logs / "5_2_route.log"))
    say(f"flow: detailed routing leaves {violations} violations")

    # Time each corner alone with the derate
    figures = {"route_violations": violations}
    derates = []
    for corner in CORNERS:
        report = reports / f"7_timing_{corner}.rpt"
        report.unlink(missing_ok=True)
        make(home, work, "run", work / f"make_timing_{corner}.log",
             [f"RUN_SCRIPT={TIMING_SCRIPT}", f"RUN_LOG_NAME_STEM=7_timing_{corner}", f"TIMING_CORNER={corner}"])
        timing = timing_figures(read_report(report))
        derates.append(derate_pct(read_report(reports / f"7_timing_{corner}.sdc")))
        figures[f"setup_slack_{corner}_ps"] = timing["setup"]
        figures[f"hold_slack_{corner}_ps"] = timing["hold"]
        figures["cell_count"] = timing["cells"]
        figures["flip_flop_count"] = timing["flip_flops"]
        say(f"flow: {corner} corner setup {timing['setup']:.1f} ps, hold {timing['hold']:.1f} ps")
    figures["derate_pct"] = worst(derates)
    return figures


def main():
    signal.signal(signal.SIGTERM, child.stop_children)
    started = time.time()
    work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        figures = run_flow(work)
    except FlowError as error:
        say(f"flow: error: {error}")
        return 1
    say(f"flow: {time.time() - started:.0f} s")
    for name in ["route_violations", "derate_pct", "setup_slack_slow_ps", "hold_slack_slow_ps",
                 "setup_slack_fast_ps", "hold_slack_fast_ps", "cell_count", "flip_flop_count"]:
        value = figures[name]
        say(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    say(f"cpu_minutes = {child.cpu_seconds() / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
