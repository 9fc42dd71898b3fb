"""Link budget tests"""
import dataclasses
import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import coil, levels, link_budget
from model.link_budget import BudgetError, Comparator, Lobe

CASES = Path(__file__).parent / "cases"


def comparator(rejection=10e-3):
    return Comparator(hysteresis=18e-3, offset=8e-3, widths=(10e-12, 20e-12, 40e-12),
                      trips=(60e-3, 30e-3, 20e-3), rejection_volts=rejection)


def test_triangle_through_a_pole():
    print("a triangle much wider than the pole passes whole, a narrow one by its area")
    assert link_budget.triangle_response(1e-9, 1e-12) == pytest.approx(1.0, abs=0.01)
    narrow = link_budget.triangle_response(1e-12, 100e-12)
    assert narrow == pytest.approx(0.5e-12 / 100e-12, rel=0.02)


def test_placeholder_sensitivity_is_twice_the_hysteresis_at_13_ps():
    placeholder = link_budget.placeholder_comparator()
    assert placeholder.sensitivity(13e-12) == pytest.approx(36e-3, rel=1e-3)
    assert placeholder.sensitivity(26e-12) < 30e-3
    assert placeholder.sensitivity(8e-12) > 45e-3
    assert placeholder.placeholders == ["hysteresis", "X", "sensitivity", "rejection"]


def test_sensitivity_curve_interpolates_and_clamps():
    curve = comparator()
    assert curve.sensitivity(20e-12) == pytest.approx(30e-3)
    assert curve.sensitivity(math.sqrt(200) * 1e-12) == pytest.approx(math.sqrt(60e-3 * 30e-3))
    assert curve.sensitivity(5e-12) == pytest.approx(120e-3)
    assert curve.sensitivity(80e-12) == pytest.approx(20e-3)
    with pytest.raises(BudgetError):
        curve.sensitivity(0.0)


def test_width_that_never_tripped_needs_infinite_lobe():
    curve = Comparator(hysteresis=18e-3, offset=8e-3, widths=(10e-12, 20e-12), trips=(math.inf, 30e-3),
                       rejection_volts=0.0)
    assert math.isinf(curve.sensitivity(15e-12))
    assert curve.sensitivity(20e-12) == pytest.approx(30e-3)


def test_worst_pick_in_both_orders():
    assert link_budget.worst_position([0.1, 0.3]) == 1
    assert link_budget.worst_position([0.3, 0.1]) == 0
    assert link_budget.worst_position([5.0, 2.0], largest=False) == 1
    assert link_budget.worst_position([2.0, 5.0], largest=False) == 0
    with pytest.raises(ValueError):
        link_budget.worst_position([])
    with pytest.raises(ValueError):
        link_budget.worst_position([1.0, float("nan")])


def test_driver_table_reads_every_level_and_distance():
    lobes, energy = link_budget.load_driver(CASES / "budget_tx_drv_ok.json")
    assert sorted(lobes) == list(range(1, 16))
    assert lobes[3][43.0].first == pytest.approx(12e-3)
    assert lobes[3][15.0].first == pytest.approx(60e-3)
    assert lobes[3][43.0].width == pytest.approx(13e-12)
    assert energy[2] == pytest.approx(0.02)


@pytest.mark.parametrize("name", ["budget_tx_drv_garbled.json", "budget_tx_drv_missing_level.json",
                                  "budget_tx_drv_wrong_word.json", "budget_tx_drv_missing_distance.json",
                                  "absent.json"])
def test_driver_table_faults_fail(name):
    with pytest.raises(BudgetError):
        link_budget.load_driver(CASES / name)


def test_comparator_table_replaces_the_placeholders():
    figures = link_budget.load_comparator(CASES / "budget_rx_cmp_ok.json")
    assert figures.placeholders == []
    assert figures.hysteresis == pytest.approx(20e-3)
    assert figures.offset == pytest.approx(7e-3)
    assert figures.sensitivity(20e-12) == pytest.approx(30e-3)
    assert figures.rejection(1.0) == pytest.approx(25e-3)


def test_comparator_table_partial():
    figures = link_budget.load_comparator(CASES / "budget_rx_cmp_partial.json")
    assert figures.offset == pytest.approx(3e-3 + 3.5e-3)
    assert figures.placeholders == ["rejection"]
    assert math.isinf(figures.sensitivity(15e-12))
    assert figures.rejection(50e-3) == pytest.approx(30e-3)


def test_missing_comparator_table_gives_placeholders():
    figures = link_budget.load_comparator(CASES / "absent.json")
    assert figures.hysteresis == pytest.approx(18e-3)
    assert figures.offset == pytest.approx(8e-3)
    assert len(figures.placeholders) == 4


@pytest.mark.parametrize("name", ["budget_rx_cmp_garbled.json", "budget_rx_cmp_text_value.json"])
def test_comparator_table_faults_fail(name):
    with pytest.raises(BudgetError):
        link_budget.load_comparator(CASES / name)




# Hold rules

LINK_FILES = {"link_tx_drv": "tx_drv", "link_rx_cmp": "rx_cmp", "link_clock_path": "clock_path",
              "link_aperture": "aperture"}
OFFSET_RUN = CASES / "budget_offset_run"


def tables_folder(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for case, name in LINK_FILES.items():
        shutil.copy(CASES / f"{case}.json", folder / f"{name}.json")
    return folder


def test_driver_table_reads_both_doublets():
    print("each lobe's doublets from the link test table, a triangle peaking at its first lobe")
    lobes, _ = link_budget.load_driver(CASES / "link_tx_drv.json", shapes=True)
    shape = lobes[10][43.0].shape
    times = shape.times()
    assert times[0] == pytest.approx(-20.0) and times[1] - times[0] == pytest.approx(2.0)
    assert shape.rise_mv[times.tolist().index(0.0)] == pytest.approx(60.0)
    assert shape.fall_mv[times.tolist().index(6.0)] == pytest.approx(60.0 * 0.4)
    with pytest.raises(BudgetError, match="no doublet"):
        link_budget.load_driver(CASES / "budget_tx_drv_ok.json", shapes=True)


def driver_case(tmp_path, change):
    table = json.loads((CASES / "link_tx_drv.json").read_text())
    change(table)
    path = tmp_path / "tx_drv.json"
    path.write_text(json.dumps(table))
    return path


@pytest.mark.parametrize("fault, message", [
    (lambda t: t["levels"][4]["lobes"]["43"].pop("fall_shape_mv"), "rise_shape_mv alone"),
    (lambda t: t["levels"][4]["lobes"]["43"].update(rise_shape_mv=[-x for x in t["levels"][4]["lobes"]["43"]
                                                                   ["rise_shape_mv"]]), "peak at"),
    (lambda t: t["levels"][4]["lobes"]["43"]["rise_shape_mv"].__setitem__(3, "x"), "not a list of numbers"),
    (lambda t: t["levels"][4]["lobes"]["43"]["rise_shape_mv"].pop(), "differ in length"),
    (lambda t: t.pop("shape_step_ps"), "shape_step_ps"),
    (lambda t: t.update(shape_step_ps=-2.0), "positive"),
    (lambda t: t.update(shape_start_ps=10.0), "peak"),
])
def test_garbled_doublets_fail(tmp_path, fault, message):
    with pytest.raises(BudgetError, match=message):
        link_budget.load_driver(driver_case(tmp_path, fault), shapes=True)


def test_offset_residual_is_the_worst_point_of_the_corner():
    print("ss points give +6.79 and -7.12 mV, tt 4.46 mV, and the model bench's line is not the offset's")
    value, log = link_budget.offset_residual(OFFSET_RUN, "ss")
    assert value == pytest.approx(7.12)
    assert "wire_scale" in str(log)
    assert link_budget.offset_residual(OFFSET_RUN, "tt")[0] == pytest.approx(4.46)


def test_offset_residual_in_the_other_order(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(OFFSET_RUN, run)
    first = run / "spec" / "offset" / "ss_jitter_rms_ps_2" / "command.log"
    second = run / "spec" / "offset" / "ss_jitter_rms_ps_2_wire_scale_2.0" / "command.log"
    first.write_text(first.read_text().replace("residual_mv = 6.79", "residual_mv = -9.50"))
    value, log = link_budget.offset_residual(run, "ss")
    assert value == pytest.approx(9.50) and log == first
    second.write_text(second.read_text().replace("residual_mv = -7.12", "residual_mv = 12.00"))
    assert link_budget.offset_residual(run, "ss") == (pytest.approx(12.0), second)


def test_offset_residual_faults_fail(tmp_path):
    with pytest.raises(BudgetError, match="untrimmed"):
        link_budget.offset_residual(CASES / "budget_offset_untrimmed", "ss")
    with pytest.raises(BudgetError, match="no point"):
        link_budget.offset_residual(OFFSET_RUN, "ff")
    with pytest.raises(BudgetError, match="no offset run"):
        link_budget.offset_residual(tmp_path / "absent", "ss")
    run = tmp_path / "run"
    shutil.copytree(OFFSET_RUN, run)
    log = run / "spec" / "offset" / "tt_jitter_rms_ps_2" / "command.log"
    log.write_text(log.read_text().replace("residual_mv = 4.46\n", ""))
    with pytest.raises(BudgetError, match="0 lines"):
        link_budget.offset_residual(run, "tt")
    (run / "spec" / "offset" / "ss_jitter_rms_ps_2" / "header.spice").unlink()
    with pytest.raises(BudgetError, match="no header"):
        link_budget.offset_residual(run, "ss")


def test_rules_known_answer():
    print("Vhys 20, |Xres| 3, sigma 1, step 2.5; disturbances 1 + 2 + 4 mV")
    point = {"same_mv": 1.0, "own_mv": 2.0, "other_mv": 4.0, "trip_mv": 14.06}
    figures = link_budget.rules(point, 20.0, 1.0, 2.5, -3.0)
    assert figures["mission_mv"] == pytest.approx(3.0 + 7.03 + 7.0)
    assert figures["mission_margin_mv"] == pytest.approx(20.0 - 17.03)
    assert figures["training_mv"] == pytest.approx(5.0 + 3.0 + 4.5 + 7.0)
    assert figures["training_margin_mv"] == pytest.approx(20.0 - 19.5)
    assert figures["trip_sigma"] == pytest.approx(14.06)
    assert link_budget.rules(point, 20.0, 2.0, 2.5, 3.0)["trip_sigma"] == pytest.approx(7.03)


def test_largest_and_lowest_levels():
    points = [{"level": level, "margin": 5.0 - level, "trip_sigma": 2.0 * level} for level in range(1, 16)]
    assert link_budget.largest(points, "margin") == 5
    assert link_budget.largest(list(reversed(points)), "margin") == 5
    assert link_budget.largest(points[6:], "margin") is None
    assert link_budget.lowest_tripping(points) == 4
    assert link_budget.lowest_tripping(list(reversed(points))) == 4
    assert link_budget.lowest_tripping(points[:3]) is None
    assert link_budget.band({"trips": 4, "mission": 5}) == "4-5"
    assert link_budget.band({"trips": 6, "mission": 5}) == "none"
    assert link_budget.band({"trips": None, "mission": 5}) == "none"


def with_second_lobe(tables, ratio, start_ps=20.0, stop_ps=120.0):
    """Every lobe with a flat second lobe of ratio times its first, start_ps to stop_ps after its peak."""
    lobes = {}
    for level, row in tables.lobes.items():
        lobes[level] = {}
        for distance, lobe in row.items():
            shape = lobe.shape
            times = shape.times()
            flat = np.where((times >= start_ps) & (times <= stop_ps), -ratio * lobe.peak_mv, 0.0)
            lobes[level][distance] = dataclasses.replace(
                lobe, shape=dataclasses.replace(shape, rise_mv=shape.rise_mv + flat, fall_mv=shape.fall_mv + flat))
    return dataclasses.replace(tables, lobes=lobes)


def test_hold_point_takes_the_residues_of_the_second_lobe(tmp_path):
    print("a flat second lobe of 0.2 Vp from 20 to 120 ps after the peak: r_own 0.2 Vp at D2, r_other its share")
    from model import link
    tables = link.load_tables(tables_folder(tmp_path), "ss")
    d2 = coil.ROW.index("D2")
    plain = link_budget.hold_point(tables, 43.0, 10, 0.0, positions=(d2,), codes=[4])
    assert plain["own_mv"] == 0.0
    lobed = link_budget.hold_point(with_second_lobe(tables, 0.2), 43.0, 10, 0.0, positions=(d2,), codes=[4])
    assert lobed["own_mv"] == pytest.approx(0.2 * 60.0, rel=0.02)
    ratios, _ = link.coupling_ratios(43.0)
    other = sum(ratios[d2, q] for q in range(len(coil.ROW)) if q % 2 != d2 % 2)
    assert lobed["other_mv"] > plain["other_mv"]
    assert lobed["other_mv"] <= plain["other_mv"] + 0.2 * 60.0 * other * 2 + 1e-9


def test_hold_point_picks_the_worst_lane_in_either_order(tmp_path):
    from model import link
    tables = with_second_lobe(link.load_tables(tables_folder(tmp_path), "ss"), 0.2)
    d0, d2 = coil.ROW.index("D0"), coil.ROW.index("D2")
    forward = link_budget.hold_point(tables, 43.0, 10, 0.0, positions=(d0, d2), codes=[4])
    backward = link_budget.hold_point(tables, 43.0, 10, 0.0, positions=(d2, d0), codes=[4])
    alone = {p: link_budget.hold_point(tables, 43.0, 10, 0.0, positions=(p,), codes=[4]) for p in (d0, d2)}
    worst = max(alone.values(), key=lambda x: x["same_mv"] + x["own_mv"] + x["other_mv"])
    assert alone[d0]["same_mv"] != alone[d2]["same_mv"]
    assert forward["position"] == backward["position"] == worst["position"]
    assert forward["trip_mv"] == backward["trip_mv"] == min(x["trip_mv"] for x in alone.values())


def test_budget_prints_both_rules_and_writes_the_document(tmp_path, capsys):
    folder = tables_folder(tmp_path / "ss" / "tables")
    output = tmp_path / "budget.rst"
    assert link_budget.main(["--tables", str(tmp_path / "{corner}" / "tables"), "--corners", "ss",
                             "--offset", f"ss={OFFSET_RUN}", "-o", str(output)]) == 0
    printed = capsys.readouterr().out
    assert "|Xres| 7.12 mV (the offset bench's worst trimmed residual" in printed
    for distance in ("15", "28", "43", "59"):
        assert f"ss {distance} um: largest level meeting the mission rule" in printed
    assert printed.count("mission asks") == 60
    text = output.read_text()
    assert text.startswith(".. Generated by model/link_budget.py, run as: python3 model/link_budget.py")
    assert "Hold rules at 43 um, ss" in text and str(folder) in text
    assert link_budget.joined(["a", "b", "c"]) == "a, b and c"


def test_budget_without_an_offset_run_says_it_takes_8_mv(tmp_path, capsys):
    tables_folder(tmp_path / "tables")
    result = link_budget.evaluate(tmp_path / "tables", "ss", distances=(43.0,))
    assert result["residual_mv"] == pytest.approx(8.0)
    assert "|Xres| 8.00 mV (the plan's figure, since no offset run was given)" in capsys.readouterr().out


def test_budget_without_tables_fails(tmp_path):
    assert link_budget.main(["--tables", str(tmp_path), "--corners", "ss"]) == 1
    tables_folder(tmp_path / "tables")
    assert link_budget.main(["--tables", str(tmp_path / "tables"), "--corners", "tt"]) == 1
    assert link_budget.main(["--tables", str(tmp_path / "tables"), "--corners", "ss",
                             "--offset", f"ss={CASES / 'budget_offset_untrimmed'}"]) == 1
    for item in (str(OFFSET_RUN), f"tt={OFFSET_RUN}", "ss="):
        assert link_budget.main(["--tables", str(tmp_path / "tables"), "--corners", "ss", "--offset", item]) == 1


def test_longest_run_counts_round_the_end():
    assert link_budget.longest_run([True, True, False, True, True, True, False]) == (3, 3)
    assert link_budget.longest_run([True, False, False, True, True]) == (3, 3)
    assert link_budget.longest_run([True, True, False, True, True]) == (3, 4)
    assert link_budget.longest_run([False, True, True, True, False, True]) == (1, 3)
    assert link_budget.longest_run([True] * 4) == (0, 4)
    assert link_budget.longest_run([False] * 4) == (0, 0)


def test_centre_code_is_the_middle_of_the_passing_codes(tmp_path):
    print("the centre code passes on both groups' lanes, and so do the codes two either side of it")
    from model import link
    tables = link.load_tables(tables_folder(tmp_path), "ss")
    centre = link_budget.centre_code(tables, 43.0, 10)
    for code in (centre - 2, centre, centre + 2):
        for name in link_budget.CENTRE_LANES:
            lane = link.position_estimate(tables, 43.0, 10, 10, code % 28, 0.0, 2.0, coil.ROW.index(name))
            assert min(lane["early_margin_ps"], lane["late_margin_ps"], lane["track_margin_ps"]) > 0
