"""Flow bench report parsing"""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402

SLOW_FIGURES = {"cells": 30696, "flip_flops": 4004, "setup": 38.248, "hold": 49.25}
FAST_FIGURES = {"cells": 30696, "flip_flops": 4004, "setup": 287.483, "hold": 21.743}


def read(name):
    return (CASES / name).read_text()


# Detailed routing logs

def test_clean_route_has_no_violations():
    assert flow.route_violations(read("flow_route_clean.log")) == 0


def test_congested_route_gives_its_last_count():
    assert flow.route_violations(read("flow_route_congested.log")) == 312


def test_last_count_is_taken_whether_it_rises_or_falls():
    lines = ["[INFO DRT-0199]   Number of violations = {}.".format(count) for count in (40, 7)]
    falling = "\n".join(lines + [flow.ROUTE_END])
    rising = "\n".join(reversed(lines)) + "\n" + flow.ROUTE_END
    assert flow.route_violations(falling) == 7
    assert flow.route_violations(rising) == 40


def test_route_log_without_its_end_fails():
    text = read("flow_route_clean.log").replace(flow.ROUTE_END, "")
    with pytest.raises(flow.FlowError, match="no end of routing"):
        flow.route_violations(text)


def test_garbled_violation_count_fails():
    with pytest.raises(flow.FlowError, match="can't read the violation count"):
        flow.route_violations(read("flow_route_garbled.log"))


# Timing reports

def test_slow_report_figures():
    assert flow.timing_figures(read("flow_timing_slow.rpt")) == SLOW_FIGURES


def test_fast_report_figures():
    assert flow.timing_figures(read("flow_timing_fast.rpt")) == FAST_FIGURES


def test_negative_slack_keeps_its_sign():
    text = read("flow_timing_slow.rpt").replace(
        f"worst slack max {SLOW_FIGURES['setup']:.3f}", "worst slack max -12.500")
    assert flow.timing_figures(text)["setup"] == -12.5


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="setup slack"):
        flow.timing_figures(read("flow_timing_garbled.rpt"))


def test_truncated_timing_report_fails():
    text = read("flow_timing_slow.rpt").split(flow.REPORT_END)[0]
    with pytest.raises(flow.FlowError, match="stops before its end"):
        flow.timing_figures(text)


def test_report_without_hold_slack_fails():
    text = "\n".join(line for line in read("flow_timing_slow.rpt").splitlines()
                     if not line.startswith("worst slack min"))
    with pytest.raises(flow.FlowError, match="no hold"):
        flow.timing_figures(text)


def test_report_without_flip_flops_fails():
    text = "\n".join(line for line in read("flow_timing_slow.rpt").splitlines() if not line.startswith("flip-flops"))
    with pytest.raises(flow.FlowError, match="no flip_flops"):
        flow.timing_figures(text)


def test_garbled_flip_flop_count_fails():
    text = read("flow_timing_slow.rpt").replace("flip-flops 4004", "flip-flops 4O04")
    with pytest.raises(flow.FlowError, match="can't read 'flip-flops 4O04'"):
        flow.timing_figures(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.read_report(tmp_path / "7_timing_slow.rpt")


# Derate held by the timer

def test_derate_of_the_timing_run():
    assert flow.derate_pct(read("flow_timing_slow.sdc")) == pytest.approx(5.0)


def test_smaller_derate_side_is_taken_in_either_order():
    early_small = "set_timing_derate -early 0.9700\nset_timing_derate -late 1.0500\n"
    late_small = "set_timing_derate -late 1.0250\nset_timing_derate -early 0.9000\n"
    assert flow.derate_pct(early_small) == pytest.approx(3.0)
    assert flow.derate_pct(late_small) == pytest.approx(2.5)


def test_one_sided_derate_fails():
    with pytest.raises(flow.FlowError, match="no early and late derate"):
        flow.derate_pct("set_timing_derate -late 1.0500\n")


def test_garbled_derate_fails():
    with pytest.raises(flow.FlowError, match="derate"):
        flow.derate_pct("set_timing_derate -early 0.95x\nset_timing_derate -late 1.0500\n")


def test_worst_in_either_order():
    assert flow.worst([5.0, 2.5]) == 2.5
    assert flow.worst([2.5, 5.0]) == 2.5


# Whole script

def test_missing_flow_fails_with_its_reason(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), FLOW_HOME=str(tmp_path / "nokit"))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py")], cwd=ROOT, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(result.stdout)
    assert result.returncode != 0
    assert "no OpenROAD flow Makefile" in result.stdout
    assert "route_violations =" not in result.stdout


@pytest.mark.parametrize("name, utilization, density", [("floorplan_small", "85", "0.99"),
                                                        ("floorplan_unplaceable", "93", "0.97")])
def test_fault_patch_applies_to_a_copy(tmp_path, name, utilization, density):
    (tmp_path / "flow").mkdir()
    (tmp_path / "flow" / "config.mk").write_text((ROOT / "flow" / "config.mk").read_text())
    patch = ROOT / "tests" / "faults" / f"{name}.patch"
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    print(result.stdout)
    assert result.returncode == 0
    assert patch.read_text().startswith("Deliberate test bug")
    patched = (tmp_path / "flow" / "config.mk").read_text()
    assert f"CORE_UTILIZATION  = {utilization}\n" in patched
    assert f"PLACE_DENSITY     = {density}\n" in patched


def test_detailed_router_stops_after_a_count_of_passes():
    text = (ROOT / "flow" / "config.mk").read_text()
    match = re.search(r"^export DETAILED_ROUTE_ARGS = (.*)$", text, re.MULTILINE)
    assert match
    arguments = match.group(1).split()
    assert 3 <= int(arguments[arguments.index("-droute_end_iter") + 1]) <= 8
    # The bench reads the violation count that the router prints after each pass
    assert arguments[arguments.index("-verbose") + 1] == "1"
    assert "DETAILED_ROUTE_END_ITERATION" not in text
