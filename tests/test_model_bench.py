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
    assert max(abs(x) for x in first) == pytest.approx(bench.OFFSET_WORST_MV)
    assert min(abs(x) for x in first) < 0.8 * bench.OFFSET_WORST_MV
    assert max(abs(x) for x in bench.offsets(worst_mv=25.0)) == pytest.approx(25.0)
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


CASES = Path(__file__).resolve().parent / "cases"
LINK_FILES = {"link_tx_drv": "tx_drv", "link_rx_cmp": "rx_cmp", "link_clock_path": "clock_path",
              "link_aperture": "aperture"}


def link_tables(folder):
    for case, name in LINK_FILES.items():
        (folder / f"{name}.json").write_text((CASES / f"{case}.json").read_text())
    return folder


def test_error_rate_prints_both_residuals_and_the_one_it_takes(tmp_path, capsys):
    print("trims at code 16 leave the offsets themselves: 1 mV is raised to the 4 mV target, 6 mV is kept")
    folder = link_tables(tmp_path)
    trained = dict(training(level=10, clock_level=10, pi_code=4), passed=True)
    small = bench.error_rate(folder, "ss", trained, [1.0, -0.5] + [0.0] * 7)
    printed = capsys.readouterr().out
    assert "trimmed residual 1.00 mV in the model against the comparator's residual target of 4.00 mV, so the " \
           "estimate takes 4.00 mV (the target)" in printed
    large = bench.error_rate(folder, "ss", trained, [6.0] + [0.0] * 8)
    printed = capsys.readouterr().out
    assert "trimmed residual 6.00 mV in the model" in printed and "takes 6.00 mV (the model's own)" in printed
    tables = bench.link.load_tables(folder, "ss")
    assert small == bench.link.estimate(tables, 43, 10, 10, 4, 4.0, 2.0)["worst"]["ber"]
    assert large == bench.link.estimate(tables, 43, 10, 10, 4, 6.0, 2.0)["worst"]["ber"]


def test_error_rate_of_an_untrained_link_is_1_with_the_estimate_for_information(tmp_path, capsys):
    folder = link_tables(tmp_path)
    stopped = dict(training(level=10, clock_level=10, pi_code=4, done=0, fail=1), passed=False)
    assert bench.error_rate(folder, "ss", stopped, [0.0] * 9) == 1.0
    printed = capsys.readouterr().out
    assert "for information" in printed and "rest states flipped by noise" in printed
    assert bench.error_rate(folder, "ss", dict(stopped, level=0), [0.0] * 9) == 1.0


def test_error_rate_without_tables_fails(tmp_path):
    with pytest.raises(bench.link.LinkError):
        bench.error_rate(tmp_path, "ss", dict(training(), passed=True), [0.0] * 9)
