"""Link model tests"""
import dataclasses
import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import coil, link, link_budget
from model.link import LinkError, Lobe

CASES = Path(__file__).parent / "cases"
FILES = {"link_tx_drv": "tx_drv", "link_rx_cmp": "rx_cmp", "link_clock_path": "clock_path",
         "link_aperture": "aperture"}
D2 = coil.ROW.index("D2")
CODE = 4


def table_folder(tmp_path, **replace):
    for case, name in FILES.items():
        shutil.copy(CASES / f"{replace.get(case, case)}.json", tmp_path / f"{name}.json")
    return tmp_path


@pytest.fixture
def tables(tmp_path):
    return link.load_tables(table_folder(tmp_path), "ss")


def d2(tables, **keywords):
    result = link.estimate(tables, 43, 10, 10, CODE, jitter_ps=2.0, positions=(D2,), **keywords)
    return result["lanes"][0]


def test_tail_at_7_03_sigma_is_1e_12():
    print("a margin of 7.03 sigma fails once in about 1e12 trials, and halving it does far worse")
    assert link.tail(7.03, 1.0) == pytest.approx(1.03e-12, rel=0.02)
    assert link.tail(14.06, 2.0) == pytest.approx(1.03e-12, rel=0.02)
    assert link.tail(7.03, 2.0) == pytest.approx(2.2e-4, rel=0.05)
    assert link.tail(-7.03, 1.0) == pytest.approx(1.0)
    with pytest.raises(LinkError):
        link.tail(1.0, 0.0)


def test_doublet_shape():
    print("first lobe peaks at half its width, second lobe opposes it and carries the same area")
    lobe = Lobe(peak_mv=40.0, width_ps=20.0, second_ratio=0.25)
    time = np.arange(-10, 600, 0.05)
    wave = link.doublet(time, lobe)
    assert wave.max() == pytest.approx(40.0, rel=1e-3)
    assert time[np.argmax(wave)] == pytest.approx(10.0, abs=0.1)
    assert wave.min() == pytest.approx(-10.0, rel=1e-2)
    assert time[np.argmin(wave)] > 20.0
    assert np.trapezoid(wave, time) == pytest.approx(0.0, abs=0.01 * 40.0 * 10.0)
    assert wave[time < 0].max() == 0.0


def test_shares_agree_with_the_budget():
    ratios, scale = link.coupling_ratios(43)
    _, same, other = link_budget.crosstalk_shares(coil.coil_matrix(coil.coupling_matrix(43.0, coil.ROW)))
    for victim in range(len(coil.ROW)):
        row = [ratios[victim, q] for q in range(len(coil.ROW)) if q != victim]
        groups = [q % 2 == victim % 2 for q in range(len(coil.ROW)) if q != victim]
        assert sum(r for r, g in zip(row, groups) if g) == pytest.approx(same[victim], rel=1e-9)
        assert sum(r for r, g in zip(row, groups) if not g) == pytest.approx(other[victim], rel=1e-9)
    assert scale[D2] == pytest.approx(1.0)
    with pytest.raises(LinkError):
        link.coupling_ratios(50)


def test_sensitivity_curve():
    curve = [(10.0, 60.0), (20.0, 30.0), (40.0, 20.0)]
    assert link.sensitivity(curve, 20.0) == pytest.approx(30.0)
    assert link.sensitivity(curve, math.sqrt(200)) == pytest.approx(math.sqrt(60 * 30))
    assert link.sensitivity(curve, 5.0) == pytest.approx(120.0)
    assert link.sensitivity(curve, 80.0) == pytest.approx(20.0)
    assert math.isinf(link.sensitivity([(10.0, math.inf), (20.0, 30.0)], 15.0))


def test_clock_path_wraps_one_ui_past_the_table(tables):
    assert link.clock_delay(tables, "group_a_ps", 7) == pytest.approx(60 + 7 * 125 / 28, abs=1e-3)
    assert link.clock_delay(tables, "group_a_ps", 30) == pytest.approx(60 + 2 * 125 / 28 + 125, abs=1e-3)
    with pytest.raises(LinkError):
        link.clock_delay(tables, "group_a_ps", 40)
    assert link.fold(130.0) == pytest.approx(5.0)
    assert link.fold(-70.0) == pytest.approx(55.0)


def test_rest_margin_of_7_03_sigma_gives_1e_12(tables):
    print("rest margin sized to exactly 7.03 sigma_n; doubling sigma_n must show")
    lane = d2(tables, residual_mv=2.0)
    assert lane["own_residue_mv"] == 0.0 and lane["other_residue_mv"] == 0.0
    hysteresis = 2.0 + lane["same_peak_mv"] + 7.03 * tables.noise_mv
    sized = dataclasses.replace(tables, hysteresis_mv=hysteresis)
    lane = d2(sized, residual_mv=2.0)
    assert lane["rest_margin_mv"] == pytest.approx(7.03)
    assert lane["shares"]["rest_flip"] == pytest.approx(1.03e-12, rel=0.03)
    noisy = d2(dataclasses.replace(sized, noise_mv=2.0), residual_mv=2.0)
    assert noisy["shares"]["rest_flip"] == pytest.approx(2.2e-4, rel=0.05)
    assert noisy["ber"] > 1e-4


def test_residual_offset_counts_with_either_sign(tables):
    assert d2(tables, residual_mv=3.0)["rest_margin_mv"] == pytest.approx(d2(tables, residual_mv=-3.0)["rest_margin_mv"])
    assert d2(tables, residual_mv=3.0)["rest_margin_mv"] == pytest.approx(d2(tables, residual_mv=0.0)["rest_margin_mv"] - 3.0)


def test_trip_margin_known_answer(tables):
    print("60 mV lobe of 20 ps against 30 mV sensitivity, 2 mV residual and the same group's share")
    lane = d2(tables, residual_mv=2.0)
    assert lane["own_peak_mv"] == pytest.approx(60.0, rel=1e-3)
    assert lane["threshold_mv"] == pytest.approx(30.0)
    assert lane["trip_margin_mv"] == pytest.approx(60.0 - 30.0 - 2.0 - lane["same_peak_mv"], abs=0.05)
    assert lane["same_peak_mv"] == pytest.approx(60.0 * lane["same_share"], rel=0.02)


def test_later_track_fall_gives_more_decision_margin(tables):
    early = d2(tables, residual_mv=0.0)
    clock = dict(tables.clock, track_a_fall_ps=[x + 5.0 for x in tables.clock["track_a_fall_ps"]])
    late = d2(dataclasses.replace(tables, clock=clock), residual_mv=0.0)
    assert late["track_margin_ps"] == pytest.approx(early["track_margin_ps"] + 5.0)
    assert late["shares"]["decision_after_track"] < early["shares"]["decision_after_track"]
    slow = d2(dataclasses.replace(tables, decision_ps=10.0), residual_mv=0.0)
    assert slow["track_margin_ps"] == pytest.approx(early["track_margin_ps"] - 10.0)


def test_track_margin_of_7_03_sigma_with_two_edges(tables):
    print("decision 19.9 ps before the fall of track with 2 ps per edge: 2.83 ps between them")
    lane = d2(tables, residual_mv=0.0)
    moved = dataclasses.replace(tables, decision_ps=tables.decision_ps + lane["track_margin_ps"] - 7.03 * 2 * math.sqrt(2))
    lane = d2(moved, residual_mv=0.0)
    assert lane["track_margin_ps"] == pytest.approx(19.88, abs=0.01)
    assert lane["shares"]["decision_after_track"] == pytest.approx(0.5 * 1.03e-12, rel=0.03)


def test_short_blanking_lets_the_second_lobe_flip(tables):
    print("a second lobe above the hysteresis is harmless while blanked, and flips once blanking is short")
    lobes = {level: {d: Lobe(lobe.peak_mv, lobe.width_ps, 0.6) for d, lobe in row.items()}
             for level, row in tables.lobes.items()}
    doubled = dataclasses.replace(tables, lobes=lobes)
    blanked = d2(doubled, residual_mv=0.0)
    assert blanked["shares"]["flip_after_blanking"] == 0.0
    short = d2(dataclasses.replace(doubled, blanking_ps=12.0), residual_mv=0.0)
    assert short["blanking_margin_mv"] < 0
    assert short["shares"]["flip_after_blanking"] > 0.1
    assert short["ber"] > 0.1


def test_worst_in_both_orders():
    low, high = {"ber": 1e-15, "name": "low"}, {"ber": 3e-9, "name": "high"}
    assert link.worst([low, high], key=lambda x: x["ber"])["name"] == "high"
    assert link.worst([high, low], key=lambda x: x["ber"])["name"] == "high"
    with pytest.raises(LinkError):
        link.worst([], key=lambda x: x)
    with pytest.raises(LinkError):
        link.worst([{"ber": math.nan}], key=lambda x: x["ber"])


def test_worst_lane_is_taken_whichever_comes_first(tables):
    print("D2 has twice the same-group share of D0, so it must come out worst in either order")
    noisy = dataclasses.replace(tables, noise_mv=2.0)
    forward = link.estimate(noisy, 43, 10, 10, CODE, 2.0, positions=(0, D2))
    backward = link.estimate(noisy, 43, 10, 10, CODE, 2.0, positions=(D2, 0))
    assert forward["lanes"][1]["ber"] > 2 * forward["lanes"][0]["ber"] > 0
    assert forward["worst"]["position"] == backward["worst"]["position"] == "D2"
    assert forward["worst"]["ber"] >= forward["lanes"][0]["ber"]


def test_combined_rate():
    assert link.combined([1e-12, 2e-12]) == pytest.approx(3e-12, rel=1e-6)
    assert link.combined([0.5, 0.5]) == pytest.approx(0.75)
    assert link.combined([2.0]) == 1.0


def test_missing_table_fails(tmp_path):
    folder = table_folder(tmp_path)
    (folder / "aperture.json").unlink()
    with pytest.raises(LinkError, match="no table"):
        link.load_tables(folder, "ss")
    with pytest.raises(LinkError):
        link.load_tables(tmp_path / "nowhere", "ss")


def test_garbled_table_fails(tmp_path):
    with pytest.raises(LinkError, match="not JSON"):
        link.load_tables(table_folder(tmp_path, link_rx_cmp="link_rx_cmp_garbled"), "ss")


def test_table_without_noise_fails(tmp_path):
    with pytest.raises(LinkError, match="noise_sigma_mv"):
        link.load_tables(table_folder(tmp_path, link_rx_cmp="link_rx_cmp_no_noise"), "ss")


def test_clock_table_without_track_fall_fails(tmp_path):
    folder = table_folder(tmp_path)
    table = json.loads((folder / "clock_path.json").read_text())
    del table["track_b_fall_ps"]
    (folder / "clock_path.json").write_text(json.dumps(table))
    with pytest.raises(LinkError, match="track_b_fall_ps"):
        link.load_tables(folder, "ss")


def test_table_of_another_corner_fails(tmp_path):
    folder = table_folder(tmp_path)
    table = json.loads((folder / "aperture.json").read_text())
    table["corner"] = "tt"
    (folder / "aperture.json").write_text(json.dumps(table))
    with pytest.raises(LinkError, match="not ss"):
        link.load_tables(folder, "ss")


def test_trim_shifts_about_code_16(tables):
    assert tables.trim_shift_mv[16] == 0.0
    assert tables.trim_shift_mv[0] == pytest.approx(-32.0)
    assert tables.trim_shift_mv[31] == pytest.approx(30.0)
    assert tables.trim_shift_mv[8] == pytest.approx(-16.0)


def test_report_prints_every_share_and_assumption(tables):
    result = link.estimate(tables, 43, 10, 10, CODE, 2.0)
    text = "\n".join(link.report(result))
    for name in ("missed_lobe", "rest_flip", "flip_after_blanking", "decision_after_track", "sampling"):
        assert name in text
    assert "2.83 ps rms between two edges" in text
    assert "sigma_n 1.000 mV" in text


def test_bad_inputs_fail(tables):
    with pytest.raises(ValueError):
        link.estimate(tables, 43, 16, 10, CODE, 2.0)
    with pytest.raises(LinkError):
        link.estimate(tables, 43, 10, 10, CODE, 2.0, jitter_ps=0.0)
    with pytest.raises(LinkError):
        link.estimate(tables, 50, 10, 10, CODE, 2.0)


def flat_second_lobe(tables, ratio, start_ps=20.0, stop_ps=120.0, edge="both"):
    """Every lobe with a flat second lobe of ratio times its first from start_ps to stop_ps after its peak,
    on one edge or on both."""
    lobes = {}
    for level, row in tables.lobes.items():
        lobes[level] = {}
        for distance, lobe in row.items():
            times = lobe.shape.times()
            flat = np.where((times >= start_ps) & (times <= stop_ps), -ratio * lobe.peak_mv, 0.0)
            rise = lobe.shape.rise_mv + (flat if edge in ("both", "rise") else 0.0)
            fall = lobe.shape.fall_mv + (flat if edge in ("both", "fall") else 0.0)
            lobes[level][distance] = dataclasses.replace(
                lobe, shape=dataclasses.replace(lobe.shape, rise_mv=rise, fall_mv=fall))
    return dataclasses.replace(tables, lobes=lobes)


def test_measured_doublet_takes_the_weaker_edge():
    print("rise peaks at 40 mV with a -4 mV second lobe, fall at 30 mV with -6 mV: own 30 and -6, residue 6")
    from model.link_budget import Shape
    times = np.arange(-20.0, 100.0, 1.0)
    rise = np.where(np.abs(times) <= 10, 40.0 * (1 - np.abs(times) / 10), np.where(times > 30, -4.0, 0.0))
    fall = np.where(np.abs(times) <= 10, 30.0 * (1 - np.abs(times) / 10), np.where(times > 30, -6.0, 0.0))
    lobe = Lobe(peak_mv=30.0, width_ps=20.0, second_ratio=0.2, shape=Shape(-20.0, 1.0, rise, fall))
    at = np.array([10.0, 15.0, 60.0, 200.0, -15.0])
    assert link.doublet(at, lobe) == pytest.approx([30.0, 15.0, -6.0, 0.0, 0.0])
    assert link.residue(at, lobe) == pytest.approx([40.0, 20.0, 6.0, 0.0, 0.0])
    swapped = dataclasses.replace(lobe, shape=Shape(-20.0, 1.0, fall, rise))
    assert link.doublet(at, swapped) == pytest.approx(link.doublet(at, lobe))
    assert link.doublet_span(lobe) == pytest.approx(99.0)


def test_own_second_lobe_enters_the_rest_margin(tables):
    print("a flat second lobe of 0.2 x 60 mV lasting past the next rise of track costs 12 mV of rest margin")
    plain = d2(tables, residual_mv=0.0)
    lobed = d2(flat_second_lobe(tables, 0.2), residual_mv=0.0)
    assert plain["own_residue_mv"] == 0.0
    assert lobed["own_residue_mv"] == pytest.approx(12.0, rel=0.02)
    assert lobed["rest_margin_mv"] < plain["rest_margin_mv"] - 12.0 * 0.98
    assert lobed["shares"]["rest_flip"] > plain["shares"]["rest_flip"]
    for edge in ("rise", "fall"):
        one = d2(flat_second_lobe(tables, 0.2, edge=edge), residual_mv=0.0)
        assert one["own_residue_mv"] == pytest.approx(lobed["own_residue_mv"])


def test_other_groups_second_lobe_enters_through_its_share(tables):
    print("a second lobe that ends before the next UI reaches the listening half only from the other group")
    ratios, _ = link.coupling_ratios(43)
    other = sum(ratios[D2, q] for q in range(len(coil.ROW)) if q % 2 != D2 % 2)
    plain = d2(tables, residual_mv=0.0)
    lobed = d2(flat_second_lobe(tables, 0.2, start_ps=20.0, stop_ps=60.0), residual_mv=0.0)
    assert lobed["own_residue_mv"] == 0.0
    added = lobed["other_residue_mv"] - plain["other_residue_mv"]
    assert added == pytest.approx(0.2 * 60.0 * other, rel=0.05)
    assert lobed["rest_margin_mv"] == pytest.approx(plain["rest_margin_mv"] - added, abs=0.2)


def test_report_prints_both_shares_beside_the_estimate(tables):
    result = link.estimate(flat_second_lobe(tables, 0.2), 43, 10, 10, CODE, 1.0, 2.0)
    lines = link.report(result)
    worst = result["worst"]
    line = next(x for x in lines if x.startswith("link: worst lane"))
    assert f"estimate {worst['ber']:.3g}" in line
    assert f"missed lobes {worst['shares']['missed_lobe']:.3g}" in line
    assert f"rest states flipped by noise {worst['shares']['rest_flip']:.3g}" in line
    held = next(x for x in lines if "rest held by Vhys" in x)
    assert f"r_own {worst['own_residue_mv']:.2f}" in held
    assert "the mission rule asks" in held
    assert any("as measured by the driver run" in x for x in lines)
    assert not any(" = " in x for x in lines)


def test_driver_table_without_doublets_fails(tmp_path):
    folder = table_folder(tmp_path)
    shutil.copy(CASES / "budget_tx_drv_ok.json", folder / "tx_drv.json")
    table = json.loads((folder / "tx_drv.json").read_text())
    table["corner"] = "ss"
    (folder / "tx_drv.json").write_text(json.dumps(table))
    with pytest.raises(LinkError, match="no doublet"):
        link.load_tables(folder, "ss")


def test_window_keeps_both_clock_edges_in_one_ui(tables):
    print("two clock edges 4 ps apart whose track falls straddle the fold stay 4 ps apart")
    lobe = link.driver_lobe(tables, 10, 43)
    code = 5
    base = link.clock_delay(tables, "track_a_fall_ps", code)
    first = link.UI_PS / 2 - 2.0 + lobe.width_ps / 2 - base
    rises, falls, _ = link.window(tables, code, 0, (first, first + 4.0), lobe.width_ps / 2)
    assert falls[1] - falls[0] == pytest.approx(4.0)
    assert rises[1] - rises[0] == pytest.approx(4.0)
    assert all(fall - link.UI_PS < rise < fall for rise, fall in zip(rises, falls))
