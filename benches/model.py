#!/usr/bin/env python3
"""Model bench"""
import os
import signal
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# Put the project first, because this script's own name hides the model package
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from model import link  # noqa: E402
from tools import child  # noqa: E402

TABLE_WRITER = ROOT / "model" / "sv_tables.py"
DISTANCES = (15, 28, 43, 59)
BER_DISTANCE = 43
JITTER_PS = 2.0
TRAIN_LIMIT = 4000
FAILED_CLOCKS = TRAIN_LIMIT + 1
DATA_LANES = 8

# Comparator offsets before trim, worst of the nine scaled to the offset bench's worst over its seeds
OFFSET_SEED = 20261219
OFFSET_WORST_MV = 12.0
TRAIN_SEED = 1


class BenchError(Exception):
    """A step that could not run or a figure that can't be made."""


def say(text):
    print(text, flush=True)


def environment():
    """Bench settings from signoff, every one of them required."""
    names = ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"missing environment {', '.join(missing)}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names no file: {os.environ[name]}")
    if os.environ.get("SIGNOFF_JITTER_RMS_PS") and float(os.environ["SIGNOFF_JITTER_RMS_PS"]) != JITTER_PS:
        raise BenchError(f"jitter_rms_ps = {os.environ['SIGNOFF_JITTER_RMS_PS']} is not the model's {JITTER_PS:g}")
    work = Path(os.environ["SIGNOFF_DIR"])
    work.mkdir(parents=True, exist_ok=True)
    return work, os.environ["SIGNOFF_CORNER"]


# Block characterisation and the model's include file

def characterise(work, corner):
    return child.characterise(work, error=BenchError)


def include_file(folder, corner, work):
    include = work / f"tables_{corner}.svh"
    include.unlink(missing_ok=True)
    child.run([sys.executable, TABLE_WRITER, "--corner", corner, "--tables", folder, "-o", include], "tables",
              work / "tables.log", error=BenchError)
    if not include.is_file():
        raise BenchError(f"the table writer wrote no {include}")
    return include


# Training on the model

def offsets(count=9, seed=OFFSET_SEED, worst_mv=OFFSET_WORST_MV):
    """Fixed comparator offsets (mV), data lanes first and the clock last, scaled so the worst is worst_mv."""
    draw = np.random.default_rng(seed).standard_normal(count)
    return [float(x) for x in draw * worst_mv / np.max(np.abs(draw))]


def mission():
    """The closed-loop bench's Verilator build and mission-mode training."""
    try:
        import logic
    except ImportError as error:
        raise BenchError(f"can't import the logic bench: {error}") from None
    functions = [getattr(logic, name, None) for name in ("build_binary", "train")]
    if None in functions:
        raise BenchError("benches/logic.py has no mission mode (build_binary and train)")
    return logic, functions


def passed(training):
    """A training passes when it ended done, not failed, with every bit compared on every lane matching."""
    compared, matched = training["bits_compared"], training["bits_matched"]
    return bool(training["done"]) and not training["fail"] and compared > 0 and matched == compared


def trims(training):
    return [training[f"trim_data{lane}"] for lane in range(DATA_LANES)] + [training["trim_clk"]]


def residual_mv(training, trim_offsets, shifts_mv):
    """Worst trimmed residual over the data comparators: offset plus the trip centre's shift at the code."""
    codes = trims(training)
    if any(not 0 <= code < len(shifts_mv) for code in codes):
        raise BenchError(f"a trim code of {codes} is outside the comparator's table")
    return max(abs(trim_offsets[lane] + shifts_mv[codes[lane]]) for lane in range(DATA_LANES))


def trainings(binary, train, comparator_offsets, work):
    results = {}
    for index, distance in enumerate(DISTANCES):
        say(f"model: training at {distance} um")
        training = train(binary, distance, seed=TRAIN_SEED + index, offsets_mv=comparator_offsets,
                         log=work / f"train_{distance}um.log")
        training["passed"] = passed(training)
        say(f"model: {distance} um: done {training['done']} fail {training['fail']} step {training['step']} cause "
            f"{training['cause']} index {training['index']} after {training['train_clocks']} word clocks; data "
            f"level {training['level']}, clock level {training['clock_level']}, code {training['pi_code']}, trims "
            f"{trims(training)}; {training['bits_matched']} of {training['bits_compared']} bits matched, "
            f"{training['decisions_lost']} decisions lost and {training['rest_flips']} rest flips in the model")
        results[distance] = training
    return results


def training_figures(results):
    figures = {}
    for distance, training in results.items():
        if training["passed"]:
            figures[f"train_clocks_{distance}um"] = int(training["train_clocks"])
            figures[f"level_{distance}um"] = int(training["level"])
        else:
            say(f"model: {distance} um did not train (step {training['step']}, cause {training['cause']}, "
                f"index {training['index']}), so it counts as level 0 after {FAILED_CLOCKS} or more word clocks")
            figures[f"train_clocks_{distance}um"] = max(FAILED_CLOCKS, int(training["train_clocks"]))
            figures[f"level_{distance}um"] = 0
    return figures


# Error-rate estimate at the trained level and code

def error_rate(folder, corner, training, comparator_offsets):
    """Estimated error rate at the level and code that training found; 1 where it found none."""
    tables = link.load_tables(folder, corner)
    residual = residual_mv(training, comparator_offsets, tables.trim_shift_mv)
    where = (int(training["level"]), int(training["clock_level"]), int(training["pi_code"]))
    if not training["passed"]:
        say(f"model: no level or code was trained at {BER_DISTANCE} um, so the link carries no data there and "
            "its error rate counts as 1")
        if min(where[:2]) < 1:
            return 1.0
        say("model: for information, the estimate at the level and code where training stopped:")
    result = link.estimate(tables, BER_DISTANCE, *where, residual, JITTER_PS)
    for line in link.report(result):
        say(f"model: {line}")
    return result["worst"]["ber"] if training["passed"] else 1.0


def cpu_minutes():
    return child.cpu_seconds() / 60


def main():
    signal.signal(signal.SIGTERM, lambda signum, frame: sys.exit(1))
    spent = {}
    mark = cpu_minutes()

    def part(name):
        nonlocal mark
        now = cpu_minutes()
        spent[name] = now - mark
        mark = now

    try:
        work, corner = environment()
        say(f"model: {corner}, characterising the blocks")
        folder = characterise(work, corner)
        include = include_file(folder, corner, work)
        part("characterise")

        # Build once, then train at every distance
        _, (build, train) = mission()
        say("model: building the closed-loop bench in Verilator")
        binary = build(include, work)
        part("build")
        comparator_offsets = offsets()
        say("model: comparator offsets before trim " + ", ".join(f"{x:+.1f}" for x in comparator_offsets) + " mV")
        results = trainings(binary, train, comparator_offsets, work)
        figures = training_figures(results)
        part("training")

        say(f"model: estimating the error rate at {BER_DISTANCE} um")
        figures[f"ber_{BER_DISTANCE}um"] = error_rate(folder, corner, results[BER_DISTANCE], comparator_offsets)
        part("estimate")
    except (BenchError, link.LinkError, ValueError, OSError) as error:
        say(f"model: error: {error}")
        return 1
    except Exception as error:
        # The logic bench raises its own BenchError
        if type(error).__name__ != "BenchError":
            raise
        say(f"model: error: {error}")
        return 1

    for name, value in figures.items():
        say(f"{name} = {value:.3g}" if isinstance(value, float) else f"{name} = {value}")
    for name, value in spent.items():
        say(f"cpu_minutes_{name} = {value:.2f}")
    say(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
