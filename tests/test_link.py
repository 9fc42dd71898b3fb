"""Link model tests"""
import dataclasses
import itertools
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


def gaussian_tail(margin, sigma=1.0):
    return 0.5 * math.erfc(margin / (sigma * math.sqrt(2)))


def same_group(victim=D2):
    """Signed M over the victim's own of every same-group coil, the clock apart."""
    ratios, _ = link.signed_ratios(43)
    farther = [ratios[victim, q] for q in range(len(coil.ROW))
               if q != victim and q % 2 == victim % 2 and q != link.CLOCK_POSITION]
    return ratios[victim, link.CLOCK_POSITION], farther


def test_rest_flip_is_weighted_over_the_patterns(tables):
    print("D2 at rest: the clock switches every UI and D0, D5 and D7 with probability 1/2, all peaking with the "
          "lane's own lobe; the hysteresis leaves exactly 7.03 sigma_n above the worst of them")
    clock, farther = same_group()
    lane = d2(tables, residual_mv=4.0)
    worst = 60.0 * (abs(clock) + sum(abs(r) for r in farther))
    assert lane["own_residue_mv"] == 0.0 and lane["other_residue_mv"] == 0.0
    assert lane["same_peak_mv"] == pytest.approx(worst, rel=1e-6)
    assert lane["farther_mv"] == pytest.approx(worst - 60.0 * abs(clock), rel=1e-6)
    assert lane["rest_instant_ps"] == pytest.approx(10.0)

    # Sum the noise tail over the clock's sign and each farther lane's pattern, at the peak or where all are zero
    hysteresis = 4.0 + worst + 7.03 * tables.noise_mv
    margin = hysteresis - 4.0
    expected = 0.0
    for clock_sign in (1, -1):
        at_peak = 0.0
        for signs in itertools.product((0, 1, -1), repeat=len(farther)):
            weight = math.prod(0.5 if s == 0 else 0.25 for s in signs)
            value = 60.0 * (clock_sign * abs(clock) + sum(s * abs(r) for s, r in zip(signs, farther)))
            at_peak += weight * gaussian_tail(margin - value)
        expected += 0.5 * max(at_peak, gaussian_tail(margin))
    sized = dataclasses.replace(tables, hysteresis_mv=hysteresis)
    lane = d2(sized, residual_mv=4.0)
    assert lane["rest_margin_mv"] == pytest.approx(7.03)
    assert lane["shares"]["rest_flip"] == pytest.approx(expected, rel=0.03)
    assert lane["shares"]["rest_flip"] < 0.1 * gaussian_tail(7.03)
    noisy = d2(dataclasses.replace(sized, noise_mv=2.0), residual_mv=4.0)
    assert noisy["shares"]["rest_flip"] > 1e-5
    assert noisy["ber"] == pytest.approx(link.combined(noisy["shares"].values()))


def test_residual_bound_in_both_orders(tables):
    print("a model residual below 4 mV is raised to the target, one above it is kept, with either sign")
    assert link.residual_bound(2.0) == (4.0, "target")
    assert link.residual_bound(-6.67) == (pytest.approx(6.67), "model")
    assert link.residual_bound(4.0) == (4.0, "target")
    with pytest.raises(LinkError):
        link.residual_bound(math.nan)
    below = link.estimate(tables, 43, 10, 10, CODE, 2.0, positions=(D2,))
    above = link.estimate(tables, 43, 10, 10, CODE, -6.0, positions=(D2,))
    assert (below["residual_mv"], below["model_residual_mv"], below["residual_origin"]) == (4.0, 2.0, "target")
    assert (above["residual_mv"], above["model_residual_mv"], above["residual_origin"]) == (6.0, 6.0, "model")
    assert d2(tables, residual_mv=1.0)["rest_margin_mv"] == pytest.approx(d2(tables, residual_mv=4.0)["rest_margin_mv"])
    assert below["lanes"][0]["rest_margin_mv"] == pytest.approx(above["lanes"][0]["rest_margin_mv"] + 2.0)
    either = [d2(tables, residual_mv=value)["rest_margin_mv"] for value in (5.0, -5.0)]
    assert either[0] == pytest.approx(either[1])
    text = "\n".join(link.report(below))
    assert "trimmed residual 2.00 mV in the model against the comparator's residual target of 4.00 mV, so the " \
           "estimate takes 4.00 mV (the target)" in text
    assert "estimate takes 6.00 mV (the model's own)" in "\n".join(link.report(above))


def test_trip_margin_known_answer(tables):
    print("60 mV lobe of 20 ps against 30 mV sensitivity, 5 mV residual and the same group's lobes at the peak")
    lane = d2(tables, residual_mv=5.0)
    clock, farther = same_group()
    assert lane["own_peak_mv"] == pytest.approx(60.0, rel=1e-3)
    assert lane["threshold_mv"] == pytest.approx(30.0)
    assert lane["peak_disturbance_mv"] == pytest.approx(60.0 * (abs(clock) + sum(abs(r) for r in farther)), rel=1e-6)
    assert lane["trip_margin_mv"] == pytest.approx(60.0 - 30.0 - 5.0 - lane["peak_disturbance_mv"], abs=1e-9)


def test_own_earlier_edge_helps_the_trip(tables):
    print("the edge before the lobe has the opposite sign, so its 12 mV second lobe at the peak pushes with the lobe")
    plain = d2(tables, residual_mv=5.0)
    lobed = d2(long_second_lobe(tables, 0.2, stop_ps=200.0), residual_mv=5.0)
    assert lobed["peak_disturbance_mv"] == pytest.approx(plain["peak_disturbance_mv"], abs=1e-9)
    assert lobed["trip_margin_mv"] == pytest.approx(plain["trip_margin_mv"], abs=1e-9)
    assert lobed["own_residue_mv"] == pytest.approx(12.0, rel=1e-6)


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
    print("rise peaks at 40 mV with a -4 mV second lobe, fall at 30 mV with -6 mV: own 30 and -6, and a falling "
          "edge received negative")
    from model.link_budget import Shape
    times = np.arange(-20.0, 100.0, 1.0)
    rise = np.where(np.abs(times) <= 10, 40.0 * (1 - np.abs(times) / 10), np.where(times > 30, -4.0, 0.0))
    fall = np.where(np.abs(times) <= 10, 30.0 * (1 - np.abs(times) / 10), np.where(times > 30, -6.0, 0.0))
    lobe = Lobe(peak_mv=30.0, width_ps=20.0, second_ratio=0.2, shape=Shape(-20.0, 1.0, rise, fall))
    at = np.array([10.0, 15.0, 60.0, 200.0, -15.0])
    assert link.doublet(at, lobe) == pytest.approx([30.0, 15.0, -6.0, 0.0, 0.0])
    rising, falling = link.edge_waves(at, lobe)
    assert rising == pytest.approx([40.0, 20.0, -4.0, 0.0, 0.0])
    assert falling == pytest.approx([-30.0, -15.0, 6.0, 0.0, 0.0])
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


def test_other_groups_second_lobe_is_taken_at_one_instant(tables):
    print("the other group's flat second lobe ends 2.5 ps before the same group's lobes peak, so the worst instant "
          "holds all of it and three quarters of the same group's lobes")
    ratios, _ = link.coupling_ratios(43)
    other = sum(ratios[D2, q] for q in range(len(coil.ROW)) if q % 2 != D2 % 2)
    plain = d2(tables, residual_mv=0.0)
    lobed = d2(flat_second_lobe(tables, 0.2, start_ps=20.0, stop_ps=60.0), residual_mv=0.0)
    assert lobed["own_residue_mv"] == 0.0
    assert lobed["rest_instant_ps"] == pytest.approx(7.5)
    assert lobed["other_residue_mv"] == pytest.approx(0.2 * 60.0 * other, rel=1e-6)
    assert lobed["same_peak_mv"] == pytest.approx(0.75 * plain["same_peak_mv"], rel=1e-6)
    disturbance = lobed["same_peak_mv"] + lobed["other_residue_mv"]
    assert lobed["rest_margin_mv"] == pytest.approx(plain["rest_margin_mv"] + plain["same_peak_mv"] - disturbance)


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


# Patterns that can occur

def triangle_lobe(peak_mv=10.0, width_ps=20.0, fall_scale=1.0, second=0.0, stop_ps=400.0):
    """A lobe whose rising edge is a triangle and whose falling edge is the same scaled, with an optional flat
    second lobe of second times the peak from 20 ps after the peak to stop_ps."""
    from model.link_budget import Shape
    times = np.arange(-20.0, stop_ps + 10.0, 1.0)
    wave = peak_mv * np.clip(1 - np.abs(times) / (width_ps / 2), 0, None)
    wave = wave + np.where((times >= 20.0) & (times <= stop_ps), -second * peak_mv, 0.0)
    return Lobe(peak_mv, width_ps, second, Shape(-20.0, 1.0, wave, fall_scale * wave))


def long_second_lobe(tables, ratio, stop_ps=400.0):
    """Every lobe of the tables as a triangle with a flat second lobe longer than the driver table holds."""
    lobes = {level: {distance: triangle_lobe(lobe.peak_mv, lobe.width_ps, second=ratio, stop_ps=stop_ps)
                     for distance, lobe in row.items()} for level, row in tables.lobes.items()}
    return dataclasses.replace(tables, lobes=lobes)


def zero_own(count=1):
    empty = link.Source(D2, np.zeros((1, count)), np.ones(1))
    return {1: empty, -1: empty}


def brute_force(own, enumerated, farther, margin, sigma):
    """Pattern-weighted tail at each pattern's worst instant, every farther pattern summed at that instant."""
    total = 0.0
    for state, mine in own.items():
        for rows in itertools.product(*(range(len(item.weights)) for item in [mine] + enumerated)):
            items = [mine] + enumerated
            harm = -state * sum(item.values[row] for item, row in zip(items, rows))
            weight = math.prod(item.weights[row] for item, row in zip(items, rows))
            tails = np.zeros(harm.shape)
            for others in itertools.product(*(range(len(item.weights)) for item in farther)):
                extra = -state * sum((item.values[row] for item, row in zip(farther, others)), np.zeros(harm.shape))
                chance = math.prod(item.weights[row] for item, row in zip(farther, others))
                tails += chance * np.array([gaussian_tail(margin - x, sigma) for x in harm + extra])
            total += weight * tails.max() / len(own)
    return total


def test_source_enumerates_alternating_transitions():
    print("two launches of unequal rise and fall: every subset of transitions, the latest of either sign")
    lobe = triangle_lobe(10.0, 20.0, fall_scale=0.5)
    instants = np.array([8.0, 128.0])
    item = link.source(3, instants, lobe, 1.0, [0.0, 125.0])
    r0 = np.array([8.0, 0.0])
    r1 = np.array([0.0, 3.0])
    expected = [np.zeros(2), np.zeros(2), r1, -0.5 * r1, r0, -0.5 * r0, r1 - 0.5 * r0, -0.5 * r1 + r0]
    assert item.values.shape == (8, 2)
    assert sorted(map(tuple, np.round(item.values, 9))) == sorted(map(tuple, np.round(expected, 9)))
    assert item.weights == pytest.approx([0.125] * 8)

    # A state fixes the latest sign, and a launch held present always switches
    own = link.source(2, instants, lobe, 1.0, [0.0, 125.0], latest=-1, present={125.0})
    assert sorted(map(tuple, np.round(own.values, 9))) == sorted(map(tuple, np.round([-0.5 * r1, -0.5 * r1 + r0], 9)))
    assert own.weights == pytest.approx([0.5, 0.5])

    # A launch that reaches no instant drops out without changing the others' probabilities
    late = link.source(3, instants, lobe, 1.0, [0.0, 125.0, 400.0])
    assert late.values.shape == (8, 2) and late.weights.sum() == pytest.approx(1.0)


def test_opposite_aggressors_cancel_at_one_instant():
    print("two aggressors of 5 mV through couplings of opposite sign: 10 mV when both push one way, 0 when they "
          "cancel, each with its probability")
    lobe = triangle_lobe()
    instants = np.array([10.0])
    first = link.source(1, instants, lobe, 0.5, [0.0])
    second = link.source(3, instants, lobe, -0.5, [0.0])
    margin = 17.0
    expected = (gaussian_tail(margin - 10) / 16 + gaussian_tail(margin - 5) / 4 + 3 * gaussian_tail(margin) / 8
                + gaussian_tail(margin + 5) / 4 + gaussian_tail(margin + 10) / 16)
    assert link.flip_probability(zero_own(), [first, second], [], margin, 1.0) == pytest.approx(expected, rel=0.01)
    assert link.worst_instant(zero_own(), [first, second], D2)["worst_mv"] == pytest.approx(10.0)

    # Two instants at which the aggressors peak in turn: the worst is one instant's sum, not each one's worst
    second = link.source(3, np.array([10.0, 14.0]), lobe, 0.5, [4.0])
    first = link.source(1, np.array([10.0, 14.0]), lobe, 0.5, [0.0])
    worst = link.worst_instant(zero_own(2), [first, second], D2)
    assert worst["worst_mv"] == pytest.approx(8.0)
    probability = link.flip_probability(zero_own(2), [first, second], [], margin, 1.0)
    assert probability == pytest.approx(brute_force(zero_own(2), [first, second], [], margin, 1.0), rel=0.01)
    assert probability < 0.5 * gaussian_tail(margin - 8.0)


def test_own_edges_alternate_so_the_older_residue_helps():
    print("both earlier edges leave a flat 2 mV second lobe: the later pushes against the state and the older, of "
          "the opposite sign, with it, so the own residue is 2 mV, not 4 mV")
    lobes = [triangle_lobe() for _ in coil.ROW]
    lobes[D2] = triangle_lobe(second=0.2)
    instants = np.arange(-12.0, -2.0, 0.5)
    own = {state: link.own_source(instants, lobes[D2], 1.0, D2, state, False) for state in (1, -1)}
    for state, item in own.items():
        harm = sorted(np.round((-state * item.values).max(axis=1), 9))
        assert harm == pytest.approx([0.0, 0.0, 2.0, 2.0])
    rest = link.hold(instants, lobes, 43, D2, False, 12.0, 1.0)
    assert rest["own_mv"] == pytest.approx(2.0)
    assert rest["same_mv"] == 0.0 and rest["other_mv"] == 0.0
    assert rest["probability"] == pytest.approx(0.5 * gaussian_tail(10.0) + 0.5 * gaussian_tail(12.0), rel=0.01)


def test_own_earlier_edge_helps_the_trip():
    print("the edge before a lobe has the opposite sign, so its second lobe at the peak pushes with the lobe")
    plain = [triangle_lobe(60.0) for _ in coil.ROW]
    lobed = list(plain)
    lobed[D2] = triangle_lobe(60.0, second=0.2, stop_ps=200.0)
    before, after = link.trip_terms(10.0, plain, 43, D2), link.trip_terms(10.0, lobed, 43, D2)
    for state in (1, -1):
        assert after[state]["own_mv"] == pytest.approx(60.0)
        assert after[state]["against_mv"] == pytest.approx(before[state]["against_mv"])
        assert after[state]["with_mv"] == pytest.approx(before[state]["with_mv"] + 12.0)


def test_own_residue_at_rest_is_the_latest_edge_alone(tables):
    print("a flat second lobe of 0.2 x 60 mV lasting three UIs: the old magnitude sum gave 24 mV, the pattern 12 mV")
    lane = d2(long_second_lobe(tables, 0.2), residual_mv=4.0)
    assert lane["own_residue_mv"] == pytest.approx(12.0, rel=1e-6)


def test_farther_lanes_against_a_hand_sum():
    print("lanes of +-1 mV and +-0.52 mV, each switching with probability 1/2: 0.52 mV is shared 0.6 / 0.4 between "
          "0.50 and 0.55 mV")
    first = np.array([[0.0], [0.0], [1.0], [-1.0]])
    second = np.array([[0.0], [0.0], [0.52], [-0.52]])
    weights = np.full(4, 0.25)
    start, table = link.farther_distribution([first, second], [weights, weights], 1)
    values = start + link.FARTHER_STEP_MV * np.arange(table.shape[1])
    found = {round(v, 6): p for v, p in zip(values, table[0]) if p > 1e-15}
    lane = {-0.55: 0.1, -0.5: 0.15, 0.0: 0.5, 0.5: 0.15, 0.55: 0.1}
    expected = {}
    for a, p in {-1.0: 0.25, 0.0: 0.5, 1.0: 0.25}.items():
        for b, q in lane.items():
            expected[round(a + b, 6)] = expected.get(round(a + b, 6), 0.0) + p * q
    assert found.keys() == expected.keys()
    for key, chance in expected.items():
        assert found[key] == pytest.approx(chance, rel=1e-9)
    assert table[0].sum() == pytest.approx(1.0)
    assert np.dot(values, table[0]) == pytest.approx(0.0, abs=1e-12)

    # The tail at the worst instant with the farther lanes, against every pattern summed by hand, in either state
    rng = np.random.default_rng(3)
    count = 5

    def drawn(position, rows):
        return link.Source(position, rng.normal(0.0, 2.0, (rows, count)), np.full(rows, 1 / rows))

    own = {1: drawn(D2, 2), -1: drawn(D2, 2)}
    enumerated, farther = [drawn(1, 4), drawn(3, 3)], [drawn(0, 3), drawn(5, 4), drawn(6, 2)]
    for margin in (9.0, 20.0):
        assert link.flip_probability(own, enumerated, farther, margin, 1.3) == pytest.approx(
            brute_force(own, enumerated, farther, margin, 1.3), rel=0.02)



def test_ringing_doublet_timed_at_its_settled_output_and_decision(tmp_path):
    print("level 10 at 43 um rings and holds: the clock's edges and the data's settle 30 and 31 ps after the peak and "
          "the latch 21 ps after it, 20 ps later than the lobe table gives them")
    folder = table_folder(tmp_path)
    table = json.loads((folder / "rx_cmp.json").read_text())
    clean = link.load_tables(folder, "ss")
    table["doublet"] = [[10, 43.0, 0.85, 1, 0, 90.0, 30.0, 31.0, 20.0, 21.0],
                        [9, 43.0, 1.1765, 1, 0, 70.0, 0.0, 0.0, 0.0, 0.0], [11, 43.0, 0.85, 0, 1, 95.0, 9.0, 8.0, -2.0, -3.0]]
    (folder / "rx_cmp.json").write_text(json.dumps(table))
    ringing = link.load_tables(folder, "ss")
    assert sorted(ringing.settled) == [(10, 43.0)]
    assert link.lobe_output(ringing, 10.0, 10, 43) == (30.0, 31.0)
    assert link.decision_time(ringing, 10.0, 10, 43) == pytest.approx(21.0)
    assert link.lobe_output(ringing, 10.0, 11, 43) == link.lobe_output(clean, 10.0)
    assert link.decision_time(ringing, 10.0, 9, 43) == pytest.approx(link.decision_time(clean, 10.0))
    before, after = d2(clean, residual_mv=0.0), d2(ringing, residual_mv=0.0)
    assert after["decision_ps"] == pytest.approx(21.0)
    assert after["track_margin_ps"] < before["track_margin_ps"]


@pytest.mark.parametrize("rows", ["none", [[10, 43.0, 0.85, 1, 0, 90.0, 30.0, 31.0, 20.0]],
                                  [[10, 43.0, 0.85, 1, 0, 90.0, 30.0, 31.0, 20.0, "21"]]])
def test_garbled_doublet_rows_fail(tmp_path, rows):
    folder = table_folder(tmp_path)
    table = json.loads((folder / "rx_cmp.json").read_text())
    table["doublet"] = rows
    (folder / "rx_cmp.json").write_text(json.dumps(table))
    with pytest.raises(LinkError, match="doublet"):
        link.load_tables(folder, "ss")
