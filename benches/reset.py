#!/usr/bin/env python3
"""Reset test"""
import signal
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import logic as bench  # noqa: E402
from tools import child  # noqa: E402

TEST = bench.ROOT / "benches" / "logic" / "tb_reset.sv"
NAMES = ["unknown_outputs", "output_bits"]


def parse(text):
    if "tb_reset: end of run" not in text:
        raise bench.BenchError("the reset test did not reach its end")
    figures = bench.parse_figures(text, NAMES)
    if figures["output_bits"] == 0:
        raise bench.BenchError("no output bits were checked")
    return figures


def main():
    started = time.time()
    signal.signal(signal.SIGTERM, child.stop_children)
    try:
        bench.need_tools("iverilog", "vvp")
        bench.need_files(TEST)
        sources = bench.rtl_sources()
        work = bench.work_dir("reset_test")

        # Compile and run
        image = work / "tb_reset.vvp"
        image.unlink(missing_ok=True)
        bench.run(["iverilog", "-g2012", "-s", "tb_reset", "-o", image, TEST, *sources], "compile")
        bench.need_files(image)
        text = bench.run(["vvp", "-n", image], "reset", log=work / "reset.log")
        figures = parse(text)
    except bench.BenchError as error:
        bench.say(f"reset: error: {error}")
        return 1
    bench.say(f"reset: {time.time() - started:.0f} s")
    for name, value in figures.items():
        bench.say(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
