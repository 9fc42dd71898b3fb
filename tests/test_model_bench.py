"""Model bench tests"""
import importlib.util
import sys
from pathlib import Path

import pytest

# Load the bench under another name, because its own name hides the model package
SPEC = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parent.parent / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def training(**changes):
    result = {"train_clocks": 2900, "level": 9, "clock_level": 11, "pi_code": 19, "done": 1, "fail": 0, "step": 6,
              "cause": 0, "index": 0, "bits_compared": 4096, "bits_matched": 4096, "decisions_lost": 0,
              "rest_flips": 0, "trim_clk": 16}
    result.update({f"trim_data{lane}": 16 for lane in range(8)})
    result.update(changes)
    return result


def test_offsets_are_fixed_and_scaled_to_the_worst():
    first, again = bench.offsets(), bench.offsets()
    assert first == again
    assert len(first) == 9
    assert max(abs(x) for x in first) == pytest.approx(25.0)
    assert min(abs(x) for x in first) < 20.0
    assert bench.offsets(seed=7) != first


def test_training_passes_only_done_clear_and_matching():
    assert bench.passed(training())
    assert not bench.passed(training(done=0))
    assert not bench.passed(training(fail=1))
    assert not bench.passed(training(bits_matched=4095))
    assert not bench.passed(training(bits_compared=0, bits_matched=0))


def test_failed_training_reports_level_0_past_the_limit():
    results = {15: dict(training(), passed=True),
               43: dict(training(done=0, fail=1, step=3, cause=2, train_clocks=1800), passed=False),
               59: dict(training(done=0, fail=1, train_clocks=5200), passed=False)}
    figures = bench.training_figures(results)
    assert figures["train_clocks_15um"] == 2900 and figures["level_15um"] == 9
    assert figures["train_clocks_43um"] == 4001 and figures["level_43um"] == 0
    assert figures["train_clocks_59um"] == 5200 and figures["level_59um"] == 0


SHIFTS = [3.0 * (code - 16) for code in range(32)]


def test_residual_is_the_worst_lane_either_sign():
    offsets = [10.0, -7.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 30.0]
    codes = {"trim_data0": 13, "trim_data1": 18}
    print("lane 0: 10 - 3 x 3 = 1 mV; lane 1: -7 + 2 x 3 = -1 mV; lane 2 untrimmed 0; the clock is not a data lane")
    assert bench.residual_mv(training(**codes), offsets, SHIFTS) == pytest.approx(1.0)
    codes = {"trim_data0": 12, "trim_data1": 18}
    assert bench.residual_mv(training(**codes), offsets, SHIFTS) == pytest.approx(2.0)
    codes = {"trim_data0": 13, "trim_data1": 20}
    assert bench.residual_mv(training(**codes), offsets, SHIFTS) == pytest.approx(5.0)
    with pytest.raises(bench.BenchError):
        bench.residual_mv(training(trim_data3=32), offsets, SHIFTS)


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError, match="missing environment"):
        bench.environment()
