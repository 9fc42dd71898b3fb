"""Logic bench, mission-mode training and reset test log parsing"""
import os
import re
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import logic  # noqa: E402
import reset  # noqa: E402
from tools import plot_margins  # noqa: E402


def read(name):
    return (CASES / name).read_text()


# Case logs from the Verilator build

def test_range_case_figures():
    assert logic.parse_case_log(read("logic_range_verilator.log"), flagged=True) == {
        "failures": 0, "calibration_failure_flagged": 1}


def test_failed_case_counts_its_checks_and_gives_reasons():
    text = read("logic_trim_margin_verilator.log")
    assert logic.parse_case_log(text, flagged=False) == {"failures": 6}
    reasons = logic.failure_lines(text)
    assert len(reasons) == 6
    assert all(reason.startswith("trim_margin: lane ") and "4.5 sigma" in reason for reason in reasons)


def test_cause_lines_are_kept_apart_from_failed_checks():
    text = ("tb_logic: FAIL distance_59um: training did not succeed (step 4 cause 5 index 3)\n"
            "tb_logic: CAUSE distance_59um: level 15 at 59 um: first lobe 45.7 mV against a sensitivity of 35.1 mV\n"
            "slice_model: a CAUSE in another line\n")
    assert logic.failure_lines(text) == ["distance_59um: training did not succeed (step 4 cause 5 index 3)"]
    assert logic.cause_lines(text) == ["distance_59um: level 15 at 59 um: first lobe 45.7 mV against a sensitivity "
                                       "of 35.1 mV"]
    assert logic.cause_lines(read("logic_trim_margin_verilator.log")) == []


def test_case_name_from_log():
    assert logic.case_name(read("logic_trim_margin_verilator.log"), 5) == "trim_margin"
    assert logic.case_name("", 5) == "case 5"


@pytest.mark.parametrize("name, flagged", [
    ("logic_garbled_verilator.log", True),
    ("logic_truncated_verilator.log", False),
    ("logic_unfinished_verilator.log", False),
    ("logic_no_end_verilator.log", False),
    ("logic_trim_margin_verilator.log", True),
    ("logic_range_verilator.log", False),
])
def test_bad_case_log_fails(name, flagged):
    with pytest.raises(logic.BenchError):
        logic.parse_case_log(read(name), flagged=flagged)


def test_figure_printed_twice_fails():
    text = read("logic_trim_margin_verilator.log").replace("failures = 6", "failures = 6\nfailures = 0")
    with pytest.raises(logic.BenchError):
        logic.parse_case_log(text, flagged=False)


def test_flag_outside_zero_and_one_fails():
    text = read("logic_range_verilator.log").replace("calibration_failure_flagged = 1",
                                                     "calibration_failure_flagged = 2")
    with pytest.raises(logic.BenchError):
        logic.parse_case_log(text, flagged=True)


def test_icarus_finish_line_is_accepted():
    text = read("logic_range_verilator.log").replace("- benches/logic/tb_logic.sv:848: Verilog $finish",
                                                     "benches/logic/tb_logic.sv:848: $finish called at 9 (1fs)")
    assert "$finish called" in text
    assert logic.parse_case_log(text, flagged=True)["failures"] == 0


# Seeds and cases together

def test_cases_combine_over_seeds():
    results = {(0, 1): {"failures": 0, "calibration_failure_flagged": 1},
               (0, 2): {"failures": 0, "calibration_failure_flagged": 1},
               (1, 1): {"failures": 2}, (1, 2): {"failures": 3}}
    assert logic.combine(results) == {"failures": 5, "calibration_failure_flagged": 1}


@pytest.mark.parametrize("order", [(1, 0), (0, 1)])
def test_range_flag_missed_on_one_seed_is_missed(order):
    flags = dict(zip((1, 2), order))
    results = {(0, seed): {"failures": 1 - flag, "calibration_failure_flagged": flag} for seed, flag in flags.items()}
    assert logic.combine(results)["calibration_failure_flagged"] == 0


def test_missing_range_case_fails():
    with pytest.raises(logic.BenchError):
        logic.combine({(1, 1): {"failures": 0}})


# A case that can't run fails

def test_case_without_binary_fails(tmp_path):
    figures, reasons, _ = logic.run_case(tmp_path / "Vtb_logic", tmp_path, 3, 1)
    assert figures is None
    assert reasons[0].startswith("could not run")


def script(tmp_path, body):
    path = tmp_path / "Vtb_logic"
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return path


def test_crashed_case_fails(tmp_path):
    binary = script(tmp_path, "echo 'tb_logic: case 3 clock_absent'\necho 'Segmentation fault'\nexit 139\n")
    figures, reasons, _ = logic.run_case(binary, tmp_path, 3, 1)
    assert figures is None
    assert "exited with code 139" in reasons[0]


def test_case_that_stops_early_fails(tmp_path):
    binary = script(tmp_path, "echo 'tb_logic: case 3 clock_absent'\necho 'failures = 0'\nexit 0\n")
    figures, reasons, _ = logic.run_case(binary, tmp_path, 3, 1)
    assert figures is None
    assert "could not run" in reasons[0]


def test_passing_case_from_a_binary(tmp_path):
    log = read("logic_trim_margin_verilator.log").replace("'", "")
    binary = script(tmp_path, f"cat <<'END'\n{log}END\n")
    figures, reasons, _ = logic.run_case(binary, tmp_path, 5, 2)
    assert figures == {"failures": 6}
    assert len(reasons) == 6
    assert (tmp_path / "case_05_seed_2.log").is_file()


def test_failed_case_from_a_binary_gives_its_cause(tmp_path):
    log = read("logic_trim_margin_verilator.log").replace("'", "")
    cause = "tb_logic: CAUSE trim_margin: shift 2: the training hold rule asks for 12.56 mV\n"
    binary = script(tmp_path, f"cat <<'END'\n{cause}{log}END\n")
    figures, reasons, _ = logic.run_case(binary, tmp_path, 5, 2)
    assert figures == {"failures": 6}
    assert len(reasons) == 7
    assert reasons[-1] == "cause: trim_margin: shift 2: the training hold rule asks for 12.56 mV"


# Judge of the eye cases on its known answers, compiled here in Icarus, and its log from the Verilator build of
# the bench (Vtb_logic +judge_test)

@pytest.fixture(scope="module")
def icarus_judge(tmp_path_factory):
    work = tmp_path_factory.mktemp("judge")
    tables = logic.write_tables(CASES / "char_tables_tt", work)
    image = work / "tb_logic.vvp"
    logic.run(["iverilog", "-g2012", "-I", tables.parent, f'-DSLICE_TABLES="{tables.name}"', "-s", "tb_logic",
               "-o", image, *logic.rtl_sources(), logic.MODEL, logic.BENCH], "icarus compile", echo=False)
    return logic.run(["vvp", "-n", image, "+judge_test"], "judge test", echo=False)


def test_judge_holds_its_known_answers_in_icarus(icarus_judge):
    print("the centre rule and the eye judge give their known answers in Icarus")
    assert logic.parse_case_log(icarus_judge, flagged=False) == {"failures": 0}
    assert "tb_logic: case judge: passed, 0 failures" in icarus_judge


@pytest.mark.parametrize("line", [
    "code 25 on ten codes from 20 holds",
    "code 27 on ten codes from 23 holds",
    "code 1 on ten codes from 23 holds",
    "code 2 on ten codes from 23: code 2, the centre rule gives 0 on the scanned codes",
    "code 4 on sixteen codes from 24: code 4, the centre rule gives 1 on the scanned codes",
    "code 29 on sixteen codes from 24: code 29 lies outside codes 0 to 27",
    "code 14 on no code: no code passes on every lane in the scan",
])
def test_judge_refuses_wrong_rules_in_both_simulators(icarus_judge, line):
    for text in (icarus_judge, read("logic_judge_verilator.log")):
        assert f"tb_logic: judge: {line}" in text


def test_judge_log_from_a_binary(tmp_path):
    log = read("logic_judge_verilator.log")
    binary = script(tmp_path, f"cat <<'END'\n{log}END\n")
    assert logic.run_judge_test(binary, tmp_path) == (0, [])
    assert (tmp_path / "judge_test.log").is_file()


def test_failed_judge_counts_its_checks(tmp_path):
    reason = "tb_logic: FAIL judge: centre rule on ten codes from 20 gives 24, expected 25\n"
    log = read("logic_judge_verilator.log").replace("failures = 0", "failures = 1")
    binary = script(tmp_path, f"cat <<'END'\n{reason}{log}END\n")
    assert logic.run_judge_test(binary, tmp_path) == (1, ["judge: centre rule on ten codes from 20 gives 24, "
                                                          "expected 25"])


@pytest.mark.parametrize("cut", ["failures = 0", "tb_logic: end of run", "Verilog $finish"])
def test_truncated_judge_log_fails(tmp_path, cut):
    log = read("logic_judge_verilator.log")
    binary = script(tmp_path, f"cat <<'END'\n{log[:log.index(cut)]}END\n")
    with pytest.raises(logic.BenchError):
        logic.run_judge_test(binary, tmp_path)


def test_judge_log_without_its_result_fails(tmp_path):
    log = read("logic_judge_verilator.log").replace("tb_logic: case judge: passed, 0 failures\n", "")
    binary = script(tmp_path, f"cat <<'END'\n{log}END\n")
    with pytest.raises(logic.BenchError):
        logic.run_judge_test(binary, tmp_path)


def test_judge_without_binary_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.run_judge_test(tmp_path / "Vtb_logic", tmp_path)


# Mission mode

def test_mission_figures():
    figures = logic.parse_mission_log(read("logic_mission_verilator.log"))
    assert set(figures) == set(logic.MISSION_FIGURES)
    assert (figures["done"], figures["fail"], figures["level"], figures["clock_level"]) == (1, 0, 13, 14)
    assert figures["bits_matched"] == figures["bits_compared"] == 11136
    assert (figures["trim_data1"], figures["trim_data5"]) == (15, 16)


# A mission-mode training of the bench as built on tests/cases/char_tables_tt, at 43 um with model seed 1
# (Vtb_logic +mission +distance_um=43 +model_seed=1), with its trace, the masked lanes and the shmoo rows
# read over the bus

TRACED = "logic_mission_traced_verilator.log"
ROW = re.compile(r"^tb_logic: shmoo: clock (\d+) row (\d+) level (\d+) centre ([01]) codes ([01]{28})$")


def shmoo_rows(text):
    rows = []
    for line in text.splitlines():
        if line.startswith("tb_logic: shmoo:"):
            match = ROW.match(line)
            assert match, line
            clock, number, level, centre, codes = match.groups()
            rows.append({"clock": int(clock), "row": int(number), "level": int(level), "centre": centre == "1",
                         "codes": {code for code in range(28) if codes[27 - code] == "1"}})
    return rows


def test_traced_mission_keeps_its_figures_and_trace():
    print("the traced mission log gives every mission figure, and the plot tool reads its trace")
    text = read(TRACED)
    figures = logic.parse_mission_log(text)
    assert set(figures) == set(logic.MISSION_FIGURES)
    assert (figures["done"], figures["fail"], figures["level"], figures["pi_code"]) == (1, 0, 13, 27)
    settings, verdicts = plot_margins.read_trace(CASES / TRACED)
    assert settings[-1]["step"] == 6 and settings[-1]["code"] == 27
    checks = [(verdict["code"], verdict["trim"], verdict["passed"]) for verdict in verdicts if verdict["trim"]]
    assert checks == [(1, 2, True), (1, -2, True)]


def test_traced_mission_rows_match_its_verdicts():
    print("every shmoo row read over the bus holds the codes that the trace passed at its level")
    text = read(TRACED)
    rows = shmoo_rows(text)
    assert [row["row"] for row in rows] == [1, 2, 3]
    assert [(row["level"], row["centre"]) for row in rows] == [(12, False), (13, False), (13, True)]
    _, verdicts = plot_margins.read_trace(CASES / TRACED)
    data = {verdict["code"] for verdict in verdicts if verdict["step"] == 4 and verdict["level"] == 13
            and verdict["trim"] == 0 and verdict["passed"]}
    centre = {verdict["code"] for verdict in verdicts if verdict["step"] == 5 and verdict["passed"]}
    assert rows[0]["codes"] == set()
    assert rows[1]["codes"] == data == {0, 2, 4, 26}
    assert rows[2]["codes"] == data | centre
    assert centre_code(rows[2]["codes"]) == logic.parse_mission_log(text)["pi_code"]


def centre_code(codes):
    # Five codes above the lower end of the longest circular run, or the middle of a shorter one
    runs = [low for low in codes if (low - 1) % 28 not in codes]
    low = max(runs, key=lambda start: next(n for n in range(1, 29) if (start + n) % 28 not in codes))
    length = next(n for n in range(1, 29) if (low + n) % 28 not in codes)
    return (low + (5 if length >= 10 else length // 2)) % 28


@pytest.mark.parametrize("cut", ["bits_matched = ", "tb_logic: end of run", "Verilog $finish"])
def test_truncated_mission_log_fails(cut):
    text = read("logic_mission_verilator.log")
    with pytest.raises(logic.BenchError):
        logic.parse_mission_log(text[:text.index(cut)])


def test_mission_with_wrong_offset_count_fails(tmp_path):
    binary = script(tmp_path, "exit 0\n")
    with pytest.raises(logic.BenchError):
        logic.train(binary, 43.0, offsets_mv=[0.0] * 8)


def test_mission_passes_its_settings(tmp_path):
    log = read("logic_mission_verilator.log")
    binary = script(tmp_path, f'echo "$@" > {tmp_path}/arguments\ncat <<\'END\'\n{log}END\n')
    figures = logic.train(binary, 59.0, seed=7, offsets_mv=[1.5] + [0.0] * 7 + [-2.0], clock_power_up=1)
    assert figures["level"] == 13
    arguments = (tmp_path / "arguments").read_text().split()
    assert {"+mission", "+distance_um=59", "+model_seed=7", "+clock_power_up=1", "+offset0_mv=1.5",
            "+offset8_mv=-2"} <= set(arguments)


# Reset test

def test_reset_figures():
    assert reset.parse(read("reset_every_edge.log")) == {"unknown_outputs": 0, "output_bits": 220}


def test_reset_planted_unknown_is_counted():
    assert reset.parse(read("reset_planted_unknown.log")) == {"unknown_outputs": 16, "output_bits": 220}


@pytest.mark.parametrize("cut", ["unknown_outputs = ", "output_bits = ", "tb_reset: end of run", "$finish called"])
def test_truncated_reset_log_fails(cut):
    text = read("reset_every_edge.log")
    with pytest.raises(logic.BenchError):
        reset.parse(text[:text.index(cut)])


def test_reset_without_output_bits_fails():
    text = read("reset_every_edge.log").replace("output_bits = 220", "output_bits = 0")
    with pytest.raises(logic.BenchError):
        reset.parse(text)


def test_garbled_reset_figure_fails():
    text = read("reset_every_edge.log").replace("unknown_outputs = 0", "unknown_outputs = none")
    with pytest.raises(logic.BenchError):
        reset.parse(text)


def test_package_comes_first():
    sources = logic.rtl_sources()
    assert sources[0].name == "slice_pkg.sv"
    assert len(sources) == len(set(sources)) == len(list(logic.RTL.glob("*.sv")))
    assert os.path.isfile(sources[-1])


def test_bench_without_block_tables_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(logic.BenchError):
        logic.characterise(tmp_path)
