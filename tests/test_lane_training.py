"""Lane codes from the training tests"""
import sys
from pathlib import Path

import pytest

from lane import run

CASES = Path(__file__).parent / "cases"
NAMES = {"step": {1: "trim", 4: "data", 6: "framing"}, "cause": {2: "timeout", 5: "nolevel", 6: "framing"}}


def training(**changes):
    figures = {"done": 1, "fail": 0, "step": 6, "cause": 0, "index": 0, "train_clocks": 2810, "level": 12,
               "clock_level": 14, "pi_code": 19, "trim_clk": 13, "bits_compared": 8192, "bits_matched": 8192,
               **{f"trim_data{lane}": 10 + lane for lane in range(8)}}
    figures.update(changes)
    return {name: value for name, value in figures.items() if value is not None}


def test_codes_of_the_victim_and_the_clock():
    print("the victim is D2, so its trim is trim_data2; the clock comparator takes trim_clk")
    codes = run.codes_from_training(training(), 43, NAMES)
    assert codes == run.Codes(trim=12, clock_trim=13, level=12, clock_level=14, pi=19)


@pytest.mark.parametrize("changes, words", [
    ({"done": 0, "fail": 1, "step": 4, "cause": 2, "index": 3}, "step 4 (data), cause 2 (timeout), index 3"),
    ({"done": 0, "fail": 0, "step": 1, "cause": 0}, "step 1 (trim), cause 0 (unknown)"),
    ({"done": 0, "fail": 0, "step": 4, "cause": 5}, "step 4 (data), cause 5 (nolevel)"),
    ({"done": 0, "fail": 1, "step": 1, "cause": 5}, "step 1 (trim), cause 5 (nolevel)"),
    ({"done": 0, "fail": 1, "step": 6, "cause": 2}, "step 6 (framing), cause 2 (timeout)"),
    ({"done": 0, "fail": 1, "step": 4, "cause": 6}, "step 4 (data), cause 6 (framing)"),
])
def test_a_training_not_done_fails_with_its_step_and_cause(changes, words):
    with pytest.raises(run.StepError, match=r"did not end done") as error:
        run.codes_from_training(training(**changes), 43, NAMES)
    print(error.value)
    assert words in str(error.value)


@pytest.mark.parametrize("done", [0, 1])
def test_a_data_step_out_of_levels_leaves_its_codes(done, capsys):
    print("the logic's registers after its data step ran out of levels hold the retrimmed trims and the last level")
    codes = run.codes_from_training(training(done=done, fail=1, step=4, cause=5, level=15, pi_code=16), 43, NAMES)
    assert codes == run.Codes(trim=12, clock_trim=13, level=15, clock_level=14, pi=16)
    assert "did not end done" in capsys.readouterr().out


@pytest.mark.parametrize("changes", [{"trim_data2": None}, {"pi_code": None}, {"level": "12"}, {"done": True},
                                     {"level": 0}, {"clock_level": 16}, {"trim_clk": 32}, {"pi_code": -1}])
def test_a_missing_or_garbled_figure_fails(changes):
    with pytest.raises(run.StepError):
        run.codes_from_training(training(**changes), 43, NAMES)


def test_a_framing_failure_leaves_its_codes(capsys):
    codes = run.codes_from_training(training(done=0, fail=1, step=6, cause=6, index=1, level=4, pi_code=4), 15, NAMES)
    assert codes == run.Codes(trim=12, clock_trim=13, level=4, clock_level=14, pi=4)
    assert "its framing step failed" in capsys.readouterr().out


def test_step_names_come_from_the_package():
    names = run.step_names()
    assert names["step"][1] == "trim" and names["step"][4] == "data" and names["step"][6] == "framing"
    assert names["cause"][1] == "range" and names["cause"][2] == "timeout" and names["cause"][7] == "stuck"


def test_step_names_need_the_package(tmp_path):
    package = tmp_path / "slice_pkg.sv"
    package.write_text("package slice_pkg;\n  localparam logic [2:0] CauseRange = 3'd1;\nendpackage\n")
    with pytest.raises(run.StepError):
        run.step_names(package)
    with pytest.raises(FileNotFoundError):
        run.step_names(tmp_path / "absent.sv")


def corner_folder(tmp_path, case):
    header = tmp_path / "ss.spice"
    header.write_text(".param vdd=0.665 res_scale=1.15 cap_scale=1.1 coupling_scale=0.9 wire_scale=1.0\n")
    (tmp_path / run.CLOCK_TABLE).write_bytes((CASES / case).read_bytes())
    return tmp_path, header


def test_pins_come_from_the_clock_table_in_farads(tmp_path):
    print("0.5361 fF of sampler clock pin is 5.361e-16 F, with the corner's cap_scale of 1.1 beside it")
    pins = run.table_pins(*corner_folder(tmp_path, "lane_pins.json"))
    assert pins == pytest.approx({"rx_samp": 5.361e-16, "clk_buf": 2.903e-16, "rx_cmp": 3.4345e-15, "cap_scale": 1.1})


@pytest.mark.parametrize("case", ["lane_pins_text_value.json", "lane_pins_absent.json", "lane_clk_path_garbled.json"])
def test_pins_missing_or_garbled_fail(tmp_path, case):
    with pytest.raises(run.StepError):
        run.table_pins(*corner_folder(tmp_path, case))


def test_pins_need_the_table(tmp_path):
    header = tmp_path / "ss.spice"
    header.write_text(".param cap_scale=1.1\n")
    with pytest.raises(run.StepError):
        run.table_pins(tmp_path, header)


def test_a_child_figure_never_reads_as_a_lane_figure(tmp_path, capsys):
    script = "print('hysteresis_mv = 11.43'); print('tables: wrote x'); print('  setup_ps=-6.04')"
    run.child([sys.executable, "-c", script], "tables", tmp_path / "child.log")
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["tables: hysteresis_mv: 11.43", "tables: wrote x", "tables: setup_ps: -6.04"]
    assert "hysteresis_mv = 11.43" in (tmp_path / "child.log").read_text()


def test_a_child_that_fails_stops_the_point(tmp_path):
    with pytest.raises(run.StepError, match="exited with code 3"):
        run.child([sys.executable, "-c", "import sys; sys.exit(3)"], "characterise", tmp_path / "child.log")
