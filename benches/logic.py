#!/usr/bin/env python3
"""Logic bench"""
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic" / "tb_logic.sv"
MODEL = ROOT / "model" / "sv" / "slice_model.sv"
TABLE_WRITER = ROOT / "model" / "sv_tables.py"
RTL = ROOT / "rtl"
CORNER = "tt"
JOBS = int(os.environ.get("LOGIC_JOBS", os.cpu_count() or 1))
FIGURE = re.compile(r"^([a-z_]+) = (.*)$")
CLOCK_PATH = re.compile(r"(function automatic real clock_path_ps\b.*?)return column\[code\];", re.S)
# The bench moves the eye through this variable, added to the model's clock path
EYE_HOOK = r"\1return column[code] + tb_logic.eye_shift_ps;"

print_lock = threading.Lock()
running = set()


class BenchError(Exception):
    """A check that could not run."""


def say(text):
    with print_lock:
        print(text, flush=True)


def need_tools(*tools):
    for tool in tools:
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")


def need_files(*paths):
    for path in paths:
        if not Path(path).is_file():
            raise BenchError(f"missing file {path}")


def rtl_sources():
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise BenchError(f"no SystemVerilog sources in {RTL}")
    need_files(RTL / "slice_logic.sv")
    return sources


def work_dir(name):
    path = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / name
    path.mkdir(parents=True, exist_ok=True)
    return path


def run(command, prefix, log=None):
    """Run a command, streaming its lines with a prefix; return its output, or raise on failure."""
    process = subprocess.Popen([str(part) for part in command], cwd=ROOT, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True, errors="replace")
    running.add(process)
    lines = []
    for line in process.stdout:
        line = line.rstrip("\n")
        lines.append(line)
        # Echo a child's figures without '=', so that only this script's own figures are read as results
        match = FIGURE.match(line.strip())
        say(f"{prefix}: {match.group(1)}: {match.group(2)}" if match else f"{prefix}: {line}")
    process.wait()
    running.discard(process)
    text = "\n".join(lines) + "\n"
    if log:
        Path(log).write_text(text)
    if process.returncode != 0:
        raise BenchError(f"{prefix}: exited with code {process.returncode}")
    return text


def stop_children(signum, frame):
    """Stop every simulation still running when this script is stopped."""
    for process in list(running):
        process.kill()
    say(f"stopped by signal {signum}")
    os._exit(1)


def parse_figures(text, names):
    """Integer figures printed once each as 'name = value', after which the simulator must have finished."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in figures:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value.strip()):
            raise BenchError(f"{name} = {value!r} is not a count")
        figures[name] = int(value)
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the log")
    if not re.search(r"\$finish called", text):
        raise BenchError("the simulation did not reach $finish")
    return figures


def parse_case_log(text, flagged):
    """Figures of one case's log; the range case also prints calibration_failure_flagged."""
    names = ["failures", "calibration_failure_flagged"] if flagged else ["failures"]
    figures = parse_figures(text, names)
    if flagged and figures["calibration_failure_flagged"] not in (0, 1):
        raise BenchError("calibration_failure_flagged is neither 0 nor 1")
    if not flagged and "calibration_failure_flagged" in text:
        raise BenchError("calibration_failure_flagged printed by a case that does not own it")
    return figures


def combine(figures_by_case, range_case=0):
    """Failures summed over the cases, and the flag of the range case."""
    if range_case not in figures_by_case:
        raise BenchError("the range case has no result")
    return {
        "failures": sum(figures["failures"] for figures in figures_by_case.values()),
        "calibration_failure_flagged": figures_by_case[range_case]["calibration_failure_flagged"],
    }


def bench_tables(text):
    """The model's tables with the bench's eye shift added to the clock path."""
    tables, count = CLOCK_PATH.subn(EYE_HOOK, text)
    if count != 1:
        raise BenchError(f"found {count} clock-path returns in the model's tables, expected one")
    return tables


def build(work):
    need_tools("iverilog", "vvp")
    need_files(BENCH, MODEL, TABLE_WRITER)
    sources = rtl_sources()

    # Write the model's tables and the bench's copy
    tables = work / f"tables_{CORNER}.svh"
    run([sys.executable, TABLE_WRITER, "--corner", CORNER, "-o", tables], "tables")
    need_files(tables)
    (work / "tables_bench.svh").write_text(bench_tables(tables.read_text()))

    # Compile bench, logic and model
    image = work / "tb_logic.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-I", work, '-DSLICE_TABLES="tables_bench.svh"', "-s", "tb_logic", "-o", image,
         BENCH, *sources, MODEL], "compile")
    need_files(image)
    return image


def case_count(image):
    text = run(["vvp", "-n", image, "+list"], "list")
    match = re.search(r"^cases = (\d+)$", text, re.M)
    if not match:
        raise BenchError("the bench did not list its cases")
    return int(match.group(1))


def run_case(image, work, number):
    text = run(["vvp", "-n", image, f"+case={number}", f"+model_seed={number + 1}"], f"case {number:2d}",
               log=work / f"case_{number:02d}.log")
    try:
        return parse_case_log(text, flagged=(number == 0))
    except BenchError as error:
        raise BenchError(f"case {number}: {error}") from None


def main():
    started = time.time()
    signal.signal(signal.SIGTERM, stop_children)
    signal.signal(signal.SIGINT, stop_children)
    try:
        work = work_dir("logic_bench")
        image = build(work)
        cases = case_count(image)
        say(f"logic: {cases} cases on {JOBS} jobs")
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            results = dict(zip(range(cases), pool.map(lambda number: run_case(image, work, number), range(cases))))
        figures = combine(results)
    except BenchError as error:
        say(f"logic: error: {error}")
        return 1
    for number, result in results.items():
        if result["failures"]:
            say(f"logic: case {number} has {result['failures']} failed checks (log {work}/case_{number:02d}.log)")
    say(f"logic: {time.time() - started:.0f} s")
    for name, value in figures.items():
        say(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
