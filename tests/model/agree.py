#!/usr/bin/env python3
"""Same training in Icarus and Verilator"""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

# Figures that must agree: the verdict and every trained code
COMPARED = ["done", "fail", "step", "cause", "index", "level", "clock_level", "pi_code", "trim_clk"] + [
    f"trim_data{lane}" for lane in range(8)]


def icarus_train(tables, work, distance_um, seed):
    """The mission-mode training of benches/logic.py, compiled and run in Icarus."""
    logic.need_tools("iverilog", "vvp")
    tables = Path(tables).resolve()
    image = work / "tb_logic.vvp"
    image.unlink(missing_ok=True)
    logic.run(["iverilog", "-g2012", "-I", tables.parent, f'-DSLICE_TABLES="{tables.name}"', "-s", "tb_logic",
               "-o", image, *logic.rtl_sources(), logic.MODEL, logic.BENCH], "icarus compile", echo=False)
    logic.need_files(image)
    text = logic.run(["vvp", "-n", image, "+mission", f"+distance_um={distance_um:g}", f"+model_seed={seed}"],
                     "icarus", log=work / "icarus.log", echo=False)
    return logic.parse_mission_log(text)


def differences(first, second):
    return [f"{name}: {first[name]} against {second[name]}" for name in COMPARED if first[name] != second[name]]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Train once in both simulators and compare the results")
    parser.add_argument("--tables", required=True, help="include file of the model's tables")
    parser.add_argument("--work", required=True, help="folder for both builds")
    parser.add_argument("--distance-um", type=float, default=43.0)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    try:
        print(f"agree: Verilator build and training at {args.distance_um:g} um, seed {args.seed}", flush=True)
        binary = logic.build_binary(args.tables, work)
        verilator = logic.train(binary, args.distance_um, seed=args.seed, log=work / "verilator.log")
        print(f"agree: Icarus build and training at {args.distance_um:g} um, seed {args.seed}", flush=True)
        icarus = icarus_train(args.tables, work, args.distance_um, args.seed)
    except logic.BenchError as error:
        print(f"agree: error: {error}")
        return 1
    for name in COMPARED:
        print(f"agree: {name}: Verilator {verilator[name]}, Icarus {icarus[name]}")
    wrong = differences(verilator, icarus)
    if wrong:
        print(f"agree: FAIL: the simulators disagree on {'; '.join(wrong)}")
        return 1
    verdict = "done" if verilator["done"] else f"failed in step {verilator['step']} with cause {verilator['cause']}"
    print(f"agree: both simulators {verdict}, with the same codes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
