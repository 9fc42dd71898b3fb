"""Logic bench and reset test log parsing"""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402
import reset  # noqa: E402


def read(name):
    return (CASES / name).read_text()


def test_range_case_figures():
    assert logic.parse_case_log(read("logic_case_range.log"), flagged=True) == {
        "failures": 0, "calibration_failure_flagged": 1}


def test_failed_case_counts_its_checks():
    assert logic.parse_case_log(read("logic_case_eye.log"), flagged=False) == {"failures": 2}


def test_cases_combine():
    results = {0: {"failures": 0, "calibration_failure_flagged": 1}, 1: {"failures": 2}, 2: {"failures": 3}}
    assert logic.combine(results) == {"failures": 5, "calibration_failure_flagged": 1}


def test_missing_range_case_fails():
    with pytest.raises(logic.BenchError):
        logic.combine({1: {"failures": 0}})


@pytest.mark.parametrize("name, flagged", [
    ("logic_case_garbled.log", True),
    ("logic_case_truncated.log", False),
    ("logic_case_unfinished.log", False),
    ("logic_case_eye.log", True),
    ("logic_case_range.log", False),
])
def test_bad_case_log_fails(name, flagged):
    with pytest.raises(logic.BenchError):
        logic.parse_case_log(read(name), flagged=flagged)


def test_figure_printed_twice_fails():
    text = read("logic_case_eye.log").replace("failures = 2", "failures = 2\nfailures = 0")
    with pytest.raises(logic.BenchError):
        logic.parse_case_log(text, flagged=False)


def test_flag_outside_zero_and_one_fails():
    text = read("logic_case_range.log").replace("calibration_failure_flagged = 1", "calibration_failure_flagged = 2")
    with pytest.raises(logic.BenchError):
        logic.parse_case_log(text, flagged=True)


def test_reset_figures():
    assert reset.parse(read("reset_ok.log")) == {"unknown_outputs": 1, "output_bits": 220}


def test_truncated_reset_log_fails():
    with pytest.raises(logic.BenchError):
        reset.parse(read("reset_truncated.log"))


def test_reset_without_output_bits_fails():
    text = read("reset_ok.log").replace("output_bits = 220", "output_bits = 0")
    with pytest.raises(logic.BenchError):
        reset.parse(text)


def test_eye_hook_in_tables():
    tables = logic.bench_tables(read("logic_tables.svh"))
    assert "return column[code] + tb_logic.eye_shift_ps;" in tables
    assert tables.count("tb_logic.eye_shift_ps") == 1


def test_tables_without_clock_path_fail():
    text = read("logic_tables.svh").replace("clock_path_ps", "clock_delay_ps")
    with pytest.raises(logic.BenchError):
        logic.bench_tables(text)
