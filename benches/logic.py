#!/usr/bin/env python3
"""Logic bench"""
import argparse
import os
import re
import shutil
import signal
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import cache, child  # noqa: E402

BENCH = ROOT / "benches" / "logic" / "tb_logic.sv"
MODEL = ROOT / "model" / "sv" / "slice_model.sv"
TABLE_WRITER = ROOT / "model" / "sv_tables.py"
RTL = ROOT / "rtl"
PACKAGE = RTL / "slice_pkg.sv"
CORNER = "tt"
SEEDS = (1, 2, 3)
REASONS = 6
FIGURE = re.compile(r"^([a-z_0-9]+) = (.*)$")
END_MARK = "tb_logic: end of run"
# Verilator prints "Verilog $finish" and Icarus "$finish called"
FINISH = re.compile(r"Verilog \$finish|\$finish called")
MISSION_FIGURES = (["train_clocks", "level", "clock_level", "pi_code"] + [f"trim_data{lane}" for lane in range(8)]
                   + ["trim_clk", "done", "fail", "step", "cause", "index", "bits_compared", "bits_matched",
                      "decisions_lost", "rest_flips"])
# Build on one job, because signoff gives every bench point one core
VERILATOR_FLAGS = ["--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-Wno-MODDUP",
                   "-O2", "-CFLAGS", "-O1"]



class BenchError(Exception):
    """A check that could not run."""


def say(text):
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
    """The logic's sources with the package first, as both simulators need it before its users."""
    need_files(PACKAGE, RTL / "slice_logic.sv")
    return [PACKAGE] + sorted(path for path in RTL.glob("*.sv") if path != PACKAGE)


def work_dir(name):
    path = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / name
    path.mkdir(parents=True, exist_ok=True)
    return path


def cpu_seconds():
    return child.cpu_seconds()


def run(command, prefix, log=None, echo=True):
    return child.run(command, prefix, log=log, echo=echo, error=BenchError)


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
        if not re.fullmatch(r"-?\d+", value.strip()):
            raise BenchError(f"{name} = {value!r} is not a count")
        figures[name] = int(value)
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the log")
    if not FINISH.search(text):
        raise BenchError("the simulation did not reach $finish")
    return figures


def parse_case_log(text, flagged):
    """Figures of one case's log; the range case also prints calibration_failure_flagged."""
    if END_MARK not in text:
        raise BenchError("the bench did not reach its end")
    names = ["failures", "calibration_failure_flagged"] if flagged else ["failures"]
    figures = parse_figures(text, names)
    if figures["failures"] < 0:
        raise BenchError("failures is negative")
    if flagged and figures["calibration_failure_flagged"] not in (0, 1):
        raise BenchError("calibration_failure_flagged is neither 0 nor 1")
    if not flagged and "calibration_failure_flagged" in text:
        raise BenchError("calibration_failure_flagged printed by a case that does not own it")
    return figures


def failure_lines(text):
    """The bench's own reasons for a failed case."""
    return [line.split("FAIL ", 1)[1] for line in text.splitlines() if line.startswith("tb_logic: FAIL ")]


def cause_lines(text):
    """What the block tables give as the cause of a failed check."""
    return [line.split("CAUSE ", 1)[1] for line in text.splitlines() if line.startswith("tb_logic: CAUSE ")]


def parse_mission_log(text):
    """Figures of one mission-mode training."""
    if END_MARK not in text:
        raise BenchError("the bench did not reach its end")
    return parse_figures(text, MISSION_FIGURES)


def combine(results, range_case=0):
    """Failures summed over every case and seed, and the range case's flag on every seed."""
    runs = [(number, seed) for number, seed in results if number == range_case]
    if not runs:
        raise BenchError("the range case has no result")
    flags = [results[run]["calibration_failure_flagged"] for run in runs]
    return {
        "failures": sum(figures["failures"] for figures in results.values()),
        "calibration_failure_flagged": min(flags),
    }


def characterise(work):
    """Block tables at the corner, from the characterisation run here on signoff's header and netlist."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"no block tables: give --tables, or run under signoff with {' and '.join(missing)} set")
    environment = dict(os.environ, SIGNOFF_DIR=str(work), SIGNOFF_CORNER=os.environ.get("SIGNOFF_CORNER", CORNER))
    return child.characterise(work, error=BenchError, env=environment)


def write_tables(folder, work, corner=CORNER):
    """The model's include file for a corner, written by the table writer from a folder of block tables."""
    need_files(TABLE_WRITER)
    tables = work / f"tables_{corner}.svh"
    tables.unlink(missing_ok=True)
    run([sys.executable, TABLE_WRITER, "--corner", corner, "--tables", folder, "-o", tables], "tables")
    need_files(tables)
    return tables


def build_binary(tables, work, prefix="verilator"):
    """Compile bench, logic and model with Verilator for one include file of tables; return the binary.

    Points whose tables differ only in their comments share one build through the cache."""
    need_tools("verilator")
    need_files(BENCH, MODEL, tables)
    sources = rtl_sources()
    tables = Path(tables).resolve()
    objects = Path(work).resolve() / "obj_tb_logic"
    binary = objects / "Vtb_logic"
    binary.unlink(missing_ok=True)
    version = run(["verilator", "--version"], prefix, echo=False).strip()
    key = cache.build_key([version, *VERILATOR_FLAGS, tables.name, cache.without_comments(tables.read_text())],
                          ("rtl", "model/sv", "benches/logic"))
    with cache.entry("verilator", key) as entry:
        if cache.complete(entry):
            # Take the binary of an earlier point with the same key
            objects.mkdir(parents=True, exist_ok=True)
            shutil.copy2(entry / binary.name, binary)
            say(f"{prefix}: binary of cache entry {key}, built in {cache.origin(entry)}")
            return binary

        run(["verilator", *VERILATOR_FLAGS, "--Mdir", objects, f"-I{tables.parent}",
             f'-DSLICE_TABLES="{tables.name}"', "--top-module", "tb_logic", *sources, MODEL, BENCH], prefix,
            echo=False)
        need_files(binary)
        cache.store(entry, {binary.name: binary}, objects)
    return binary


def train(binary, distance_um, seed=1, offsets_mv=None, clock_power_up=0, words=64, log=None):
    """One training at a distance in mission mode; returns the figures of MISSION_FIGURES as integers.

    offsets_mv gives the offset of each of the nine comparators (data 0 to 7, then the clock), 0 mV if
    left out."""
    need_files(binary)
    offsets_mv = list(offsets_mv or [0.0] * 9)
    if len(offsets_mv) != 9:
        raise BenchError(f"{len(offsets_mv)} offsets given, expected 9")
    command = [binary, "+mission", f"+distance_um={distance_um:g}", f"+model_seed={int(seed)}",
               f"+clock_power_up={int(clock_power_up)}", f"+words={int(words)}"]
    command += [f"+offset{index}_mv={offset:g}" for index, offset in enumerate(offsets_mv)]
    text = run(command, f"train {distance_um:g} um", log=log, echo=False)
    return parse_mission_log(text)


def case_count(binary):
    text = run([binary, "+list"], "list", echo=False)
    match = re.search(r"^cases = (\d+)$", text, re.M)
    if not match:
        raise BenchError("the bench did not list its cases")
    return int(match.group(1))


def run_case(binary, work, number, seed):
    """One case on one seed: its figures and reasons, or the reason it could not run."""
    log = work / f"case_{number:02d}_seed_{seed}.log"
    try:
        text = run([binary, f"+case={number}", f"+model_seed={100 * seed + number}"], f"case {number:2d}",
                   log=log, echo=False)
        figures = parse_case_log(text, flagged=(number == 0))
        return figures, failure_lines(text) + [f"cause: {line}" for line in cause_lines(text)], text
    except BenchError as error:
        return None, [f"could not run: {error} (log {log})"], ""


def run_judge_test(binary, work):
    """The bench's known answers for its centre rule and eye judge: failed checks and their reasons."""
    log = work / "judge_test.log"
    text = run([binary, "+judge_test"], "judge test", log=log, echo=False)
    figures = parse_case_log(text, flagged=False)
    if "tb_logic: case judge: " not in text:
        raise BenchError(f"the judge test did not report its result (log {log})")
    return figures["failures"], failure_lines(text)


def case_name(text, number):
    match = re.search(r"^tb_logic: case \d+ (\S+)$", text, re.M)
    return match.group(1) if match else f"case {number}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Closed-loop logic bench on the real-number model in Verilator")
    parser.add_argument("--tables", help="folder of block tables at tt from an earlier characterisation "
                        "(by default the bench characterises the blocks itself)")
    args = parser.parse_args(argv)
    started = time.time()
    signal.signal(signal.SIGTERM, child.stop_children)
    signal.signal(signal.SIGINT, child.stop_children)
    work = work_dir("logic_bench")
    try:
        folder = Path(args.tables).resolve() if args.tables else characterise(work)
        tables = write_tables(folder, work)
        build_started = cpu_seconds()
        binary = build_binary(tables, work)
        say(f"logic: Verilator build took {cpu_seconds() - build_started:.0f} CPU seconds")
        cases = case_count(binary)
    except BenchError as error:
        say(f"logic: error: {error}")
        return 1

    # Check the judge of the eye cases on its known answers
    results, broken = {}, []
    try:
        judge_failures, reasons = run_judge_test(binary, work)
        say(f"logic: judge test: {'passed' if judge_failures == 0 else f'{judge_failures} failed checks'}")
        for reason in reasons[:REASONS]:
            say(f"logic:   {reason}")
    except BenchError as error:
        judge_failures = 0
        broken.append(("judge", 0))
        say(f"logic: judge test could not run: {error}")

    # Run every case on every seed, one at a time
    say(f"logic: {cases} cases on seeds {', '.join(map(str, SEEDS))}")
    for number in range(cases):
        for seed in SEEDS:
            before = cpu_seconds()
            figures, reasons, text = run_case(binary, work, number, seed)
            name = case_name(text, number)
            spent = cpu_seconds() - before
            if figures is None:
                broken.append((number, seed))
                say(f"logic: case {number} {name} seed {seed}: {reasons[0]}")
                continue
            results[(number, seed)] = figures
            verdict = "passed" if figures["failures"] == 0 else f"{figures['failures']} failed checks"
            say(f"logic: case {number} {name} seed {seed}: {verdict}, {spent:.1f} CPU s")
            checks = [reason for reason in reasons if not reason.startswith("cause: ")]
            causes = [reason for reason in reasons if reason.startswith("cause: ")]
            for reason in checks[:REASONS] + causes[:REASONS]:
                say(f"logic:   {reason}")
            if len(checks) > REASONS or len(causes) > REASONS:
                say(f"logic:   and more in {work / f'case_{number:02d}_seed_{seed}.log'}")
    try:
        figures = combine(results)
    except BenchError as error:
        say(f"logic: error: {error}")
        return 1
    figures["failures"] += judge_failures + len(broken)
    figures["cpu_seconds"] = round(cpu_seconds())
    say(f"logic: {len(results)} runs finished, {len(broken)} could not run, {time.time() - started:.0f} s")
    for name, value in figures.items():
        say(f"{name} = {value}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
