"""Margin plot tests"""
import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from lane import plot_eye
from lane.measure import MeasureError
from model import coil, link
from tools import plot_margins
from tools.plot_margins import PlotError

CASES = Path(__file__).parent / "cases"
UNIFORM_CODES = list(range(28))
UNIFORM_PS = [60.0 + code * 125.0 / 28 for code in UNIFORM_CODES]
D2, D3 = coil.ROW.index("D2"), coil.ROW.index("D3")


def link_tables(tmp_path):
    for case, name in (("link_tx_drv", "tx_drv"), ("link_rx_cmp", "rx_cmp"), ("link_clock_path", "clock_path"),
                       ("link_aperture", "aperture")):
        shutil.copy(CASES / f"{case}.json", tmp_path / f"{name}.json")
    return link.load_tables(tmp_path, "ss")


# Logs

def test_figures_of_a_lane_log():
    print("a lane log gives its window, its eye centre and its codes")
    figures = plot_margins.read_figures(CASES / "plots_lane_ok.log")
    assert figures["window_ps"] == 110.11
    assert figures["eye_centre_code"] == 25.74
    assert figures["pi_code"] == 24


def test_figures_fail_on_a_bad_log(tmp_path):
    print("a missing log, a figure that is not a number and one printed twice with two values all fail")
    with pytest.raises(PlotError):
        plot_margins.read_figures(tmp_path / "command.log")
    garbled = tmp_path / "garbled.log"
    garbled.write_text("window_ps = 110.1x\n")
    with pytest.raises(PlotError):
        plot_margins.read_figures(garbled)
    twice = tmp_path / "twice.log"
    twice.write_text("window_ps = 110.1\nwindow_ps = 90.0\n")
    with pytest.raises(PlotError):
        plot_margins.read_figures(twice)


def test_lane_result_gives_figures_or_the_reason(tmp_path):
    print("a lane that printed its window gives it, one that stopped gives its error, and a silent one fails")
    for case in ("ok", "error", "silent"):
        (tmp_path / case).mkdir()
        shutil.copy(CASES / f"plots_lane_{case}.log", tmp_path / case / "command.log")
    figures, reason = plot_margins.lane_result(tmp_path / "ok")
    assert reason is None and figures["window_ps"] == 110.11
    figures, reason = plot_margins.lane_result(tmp_path / "error")
    assert figures is None and reason == "8 clock edges after 3.5e-09, fewer than 16"
    with pytest.raises(PlotError):
        plot_margins.lane_result(tmp_path / "silent")
    with pytest.raises(PlotError):
        plot_margins.lane_result(tmp_path / "absent")


def test_trace_of_a_training():
    print("the trace gives every setting and every verdict with its trim shift")
    settings, verdicts = plot_margins.read_trace(CASES / "plots_trace_ok.log")
    assert len(settings) == 11 and len(verdicts) == 9
    assert settings[1] == {"clock": 220, "step": 2, "level": 0, "clock_level": 1, "code": 0}
    assert verdicts[3] == {"clock": 610, "step": 4, "level": 2, "code": 2, "trim": 2, "passed": True}
    assert verdicts[4]["trim"] == -2 and not verdicts[4]["passed"]
    assert plot_margins.read_training(CASES / "plots_trace_ok.log")["level"] == 3


def test_trace_fails_on_a_bad_log():
    print("a garbled trace line, a trace that goes back in time, an untraced log and a missing one all fail")
    for case in ("plots_trace_garbled.log", "plots_trace_backwards.log", "logic_mission_verilator.log",
                 "plots_trace_absent.log"):
        with pytest.raises(PlotError):
            plot_margins.read_trace(CASES / case)


def test_level_rows():
    print("the level deck's lines give each level's lobe and both residues")
    rows = plot_margins.level_rows(CASES / "plots_levels_ok.log", "tt")
    assert sorted(rows) == [1, 2, 15]
    assert rows[15] == {"first_mv": 95.0, "width_ps": 28.8, "own_mv": 10.3, "other_mv": 4.17}
    assert rows[2]["other_mv"] == 2.09 and rows[2]["own_mv"] == 0.39
    with pytest.raises(PlotError):
        plot_margins.level_rows(CASES / "plots_levels_wrong_corner.log", "tt")
    with pytest.raises(PlotError):
        plot_margins.level_rows(CASES / "plots_lane_ok.log", "tt")


# Measurements

def test_edge_codes_on_an_even_path():
    print("a window of ten codes' delay about code 10 spans codes 5 to 15, and one about code 25 runs into the next UI")
    window = 10 * 125.0 / 28
    assert plot_margins.edge_codes(UNIFORM_CODES, UNIFORM_PS, 10, window) == pytest.approx((5.0, 15.0), abs=1e-9)
    assert plot_margins.edge_codes(UNIFORM_CODES, UNIFORM_PS, 25, window) == pytest.approx((20.0, 30.0), abs=1e-9)
    assert plot_margins.edge_codes(UNIFORM_CODES, UNIFORM_PS, 2, window) == pytest.approx((-3.0, 7.0), abs=1e-9)


def test_edge_codes_on_an_uneven_path():
    print("steps of 4 ps below code 14 and 5 ps above it place the edges of an 18 ps window unevenly")
    delays = [60.0 + 4 * code if code < 14 else 116.0 + 5 * (code - 14) for code in UNIFORM_CODES]
    early, late = plot_margins.edge_codes(UNIFORM_CODES, delays, 14, 18.0)
    assert early == pytest.approx(11.75)
    assert late == pytest.approx(15.8)


def test_edge_codes_fail_on_bad_input():
    print("a closed or over-wide window, a short path, a falling path and a centre off the codes all fail")
    for codes, delays, centre, window in ((UNIFORM_CODES, UNIFORM_PS, 10, 0.0),
                                          (UNIFORM_CODES, UNIFORM_PS, 10, 130.0),
                                          (UNIFORM_CODES[:20], UNIFORM_PS[:20], 10, 40.0),
                                          (UNIFORM_CODES, UNIFORM_PS[::-1], 10, 40.0),
                                          (UNIFORM_CODES, UNIFORM_PS, 28.5, 40.0),
                                          (UNIFORM_CODES, UNIFORM_PS[:-1] + [math.nan], 10, 40.0)):
        with pytest.raises(PlotError):
            plot_margins.edge_codes(codes, delays, centre, window)


def test_unwrap_about_a_centre():
    print("codes move by whole UIs into the half UI either side of the centre")
    assert plot_margins.unwrap([0, 10, 11, 27], 25.0) == [28, 38, 11, 27]
    assert plot_margins.unwrap([0, 13, 14, 27], 0.0) == [0, 13, -14, -1]


def test_shmoo_keeps_a_failure_in_either_order():
    print("a level and code measured twice fails if either measurement failed, whichever came first")
    _, verdicts = plot_margins.read_trace(CASES / "plots_trace_ok.log")
    cells = plot_margins.shmoo(verdicts)
    assert cells == {(1, 0): False, (2, 0): True, (2, 2): True, (3, 0): False, (3, 1): True}
    twice = [{"level": 5, "code": 4, "trim": 0, "passed": passed} for passed in (True, False)]
    assert plot_margins.shmoo(twice) == {(5, 4): False}
    assert plot_margins.shmoo(twice[::-1]) == {(5, 4): False}


def test_trim_checks_need_both_shifts():
    print("a trim check passes only when both shifts pass, in either order, and a missing shift fails it")
    _, verdicts = plot_margins.read_trace(CASES / "plots_trace_ok.log")
    assert plot_margins.trim_checks(verdicts) == {(2, 2): False, (3, 2): True}
    shifts = [{"level": 7, "code": 6, "trim": trim, "passed": passed} for trim, passed in ((2, True), (-2, False))]
    assert plot_margins.trim_checks(shifts) == {(7, 6): False}
    assert plot_margins.trim_checks(shifts[::-1]) == {(7, 6): False}
    assert plot_margins.trim_checks(shifts[:1]) == {(7, 6): False}


def test_voltage_margin():
    print("the case passes a code from level 2, both trim shifts from level 3, and trains at level 3")
    _, verdicts = plot_margins.read_trace(CASES / "plots_trace_ok.log")
    training = plot_margins.read_training(CASES / "plots_trace_ok.log")
    assert plot_margins.voltage_margin(verdicts, training) == {
        "lowest_passing_level": 2, "lowest_checked_level": 3, "trained_level": 3, "levels_to_spare": 12}
    failed = dict(training, done=0, fail=1)
    margin = plot_margins.voltage_margin(verdicts, failed)
    assert margin["trained_level"] is None and margin["levels_to_spare"] is None
    assert plot_margins.voltage_margin([], training)["lowest_passing_level"] is None


def test_trim_tolerance():
    print("the smallest trip margin counts in either order: 5.7 mV over 2.9 mV steps tolerates 1 step, 10 mV 3")
    lanes = [{"trip_margin_mv": 10.0}, {"trip_margin_mv": 5.7}]
    assert plot_margins.trim_tolerance(lanes, 2.9) == 1
    assert plot_margins.trim_tolerance(lanes[::-1], 2.9) == 1
    assert plot_margins.trim_tolerance(lanes[:1], 2.9) == 3
    assert plot_margins.trim_tolerance([{"trip_margin_mv": -4.0}], 2.9) == 0
    with pytest.raises(PlotError):
        plot_margins.trim_tolerance(lanes, 0.0)
    with pytest.raises(PlotError):
        plot_margins.trim_tolerance([], 2.9)


def test_bathtub_matches_the_estimate(tmp_path):
    print("each code's bathtub row is the estimate's worst lane, and each timing share the largest lane's, "
          "in either order")
    tables = link_tables(tmp_path)
    codes = [0, 4, 14]
    rows = link.bathtub(tables, 43, 10, 10, 1.0, 2.0, codes=codes, positions=(D2, D3))
    swapped = link.bathtub(tables, 43, 10, 10, 1.0, 2.0, codes=codes, positions=(D3, D2))
    for row, other, code in zip(rows, swapped, codes):
        result = link.estimate(tables, 43, 10, 10, code, 1.0, 2.0, positions=(D2, D3))
        assert row["code"] == code
        assert row["ber"] == result["worst"]["ber"]
        for key, share in (("sampling_ber", "sampling"), ("track_ber", "decision_after_track")):
            assert row[key] == max(lane["shares"][share] for lane in result["lanes"])
            assert other[key] == row[key]
        assert other["ber"] == row["ber"]
    with pytest.raises(link.LinkError):
        link.bathtub(tables, 43, 10, 10, 1.0, 2.0, codes=[])
    with pytest.raises(link.LinkError):
        link.bathtub(tables, 43, 10, 10, 1.0, 2.0, codes=[40])


def test_bathtub_picks_the_worse_lane(monkeypatch):
    print("of two lanes with unequal shares the larger of each is kept, whichever lane comes first")
    small = {"position": "D2", "ber": 1e-9, "shares": {"sampling": 1e-20, "decision_after_track": 1e-5}}
    large = {"position": "D3", "ber": 1e-6, "shares": {"sampling": 1e-10, "decision_after_track": 1e-30}}
    for lanes in ((small, large), (large, small)):
        monkeypatch.setattr(link, "estimate", lambda *arguments: {"lanes": list(lanes), "worst": large})
        row = link.bathtub(None, 43, 10, 10, 1.0, codes=[3])[0]
        assert (row["sampling_position"], row["sampling_ber"]) == ("D3", 1e-10)
        assert (row["track_position"], row["track_ber"]) == ("D2", 1e-5)
        assert (row["position"], row["ber"]) == ("D3", 1e-6)


# Eye

def square_wave(time, period, delay):
    return np.where(np.mod(time - delay, period) < period / 2, 0.7, 0.0)


def eye_wave(path, data_delay_ps=30.0):
    time = np.arange(0, 2001) * 1e-12
    clock = square_wave(time, 250e-12, 0.0)
    data = square_wave(time, 250e-12, data_delay_ps * 1e-12)
    with open(path, "w") as handle:
        handle.write(" time v(xrx.data) v(cka)\n")
        for row in zip(time, data, clock):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    return time, data, clock


def test_fold_places_the_data_edge_after_the_clock(tmp_path):
    print("data 30 ps behind a clock that toggles every 125 ps crosses 30 ps after each edge in every trace")
    time, data, clock = eye_wave(tmp_path / "wave.txt")
    traces = plot_eye.fold(time, data, clock, 125e-12, 0.5e-9, 0.35)
    assert len(traces) == 10
    for offset, values in traces:
        crossing = offset[1:][(values[1:] > 0.35) != (values[:-1] > 0.35)]
        assert np.any(np.abs(crossing - 30e-12) < 1.5e-12)
        assert not np.any(np.abs(crossing + 30e-12) < 1.5e-12)


def test_fold_fails_without_a_clock(tmp_path):
    print("a clock that never crosses and a start after the wave's end both fail")
    time, data, clock = eye_wave(tmp_path / "wave.txt")
    with pytest.raises(MeasureError):
        plot_eye.fold(time, data, np.zeros_like(clock), 125e-12, 0.5e-9, 0.35)
    with pytest.raises(MeasureError):
        plot_eye.fold(time, data, clock, 125e-12, 3e-9, 0.35)


def test_eye_plot_is_small(tmp_path):
    print("the eye plot is a PNG of a few tens of kB, and a wave without the clock column fails")
    eye_wave(tmp_path / "wave.txt")
    output = tmp_path / "eye.png"
    assert plot_eye.plot(tmp_path / "wave.txt", output, "test eye", start_ns=0.5) == 10
    assert output.read_bytes()[:4] == b"\x89PNG" and output.stat().st_size < 100_000
    (tmp_path / "short.txt").write_text(" time v(xrx.data)\n0 0\n1e-12 0.7\n")
    with pytest.raises(MeasureError):
        plot_eye.plot(tmp_path / "short.txt", output, "test eye")


def test_main_fails_on_a_folder_that_is_no_run(tmp_path):
    print("a folder with no spec folder, and a run with no model points, both fail")
    assert plot_margins.main(["bathtub", str(tmp_path), "-o", str(tmp_path / "doc"), "--name", "test"]) == 1
    (tmp_path / "spec").mkdir()
    assert plot_margins.main(["bathtub", str(tmp_path), "-o", str(tmp_path / "doc"), "--name", "test"]) == 1
    assert not list((tmp_path).glob("doc/*.png"))


def fake_run(tmp_path):
    """A run folder with the link test tables at every corner, the level deck case and the trace case."""
    run = tmp_path / "run"
    for corner in plot_margins.CORNERS:
        point = plot_margins.model_point(run, corner)
        (point / "tables").mkdir(parents=True)
        for case, name in (("link_tx_drv", "tx_drv"), ("link_rx_cmp", "rx_cmp"), ("link_clock_path", "clock_path"),
                           ("link_aperture", "aperture")):
            table = json.loads((CASES / f"{case}.json").read_text())
            table["corner"] = corner
            (point / "tables" / f"{name}.json").write_text(json.dumps(table))
        for distance in plot_margins.DISTANCES:
            shutil.copy(CASES / "plots_trace_ok.log", point / f"train_{distance}um.log")
        levels = plot_margins.levels_point(run, corner)
        levels.mkdir(parents=True)
        text = (CASES / "plots_levels_ok.log").read_text().replace("levels: tt level", f"levels: {corner} level")
        (levels / "command.log").write_text(text)
    return run


def test_plots_of_a_small_run(tmp_path):
    print("the sensitivity, level, trace and shmoo plots of a small run are PNGs of 800 x 500 pixels")
    run = fake_run(tmp_path)
    output = tmp_path / "doc"
    for plots in ("sensitivity", "levels", "trace", "shmoo"):
        assert plot_margins.main([plots, str(run), "-o", str(output), "--name", "test run"]) == 0
    for name in ("sensitivity", "level_residue", "training_trace_tt", "shmoo_tt"):
        data = (output / f"{name}.png").read_bytes()
        assert data[:4] == b"\x89PNG" and len(data) < 100_000
        assert int.from_bytes(data[16:20], "big") == 800 and int.from_bytes(data[20:24], "big") == 500


def test_plots_fail_on_a_run_with_a_gap(tmp_path):
    print("a run without the level deck at ff, or with an untraced training, makes no plot of them")
    run = fake_run(tmp_path)
    output = tmp_path / "doc"
    (plot_margins.levels_point(run, "ff") / "command.log").unlink()
    assert plot_margins.main(["levels", str(run), "-o", str(output), "--name", "test run"]) == 1
    shutil.copy(CASES / "logic_mission_verilator.log", plot_margins.model_point(run, "tt") / "train_43um.log")
    assert plot_margins.main(["trace", str(run), "-o", str(output), "--name", "test run"]) == 1
    assert not list(output.glob("*.png"))


def test_run_name_needs_a_clone_or_a_name(tmp_path):
    print("a run folder outside any git clone has no name of its own, and --name gives it one")
    (tmp_path / "spec").mkdir()
    with pytest.raises(PlotError):
        plot_margins.run_name(tmp_path)
    assert plot_margins.main(["sensitivity", str(tmp_path), "-o", str(tmp_path / "doc")]) == 1
