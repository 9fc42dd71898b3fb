"""Track window margin tests"""
import numpy as np
import pytest

from lane.measure import (MeasureError, code_span, eye_placement_codes, fall_margin, lobe_end, lobe_peaks, near_lobes,
                          own_lobes, regenerated, rise_margin, track_margin, window_placement)

VDD = 0.7
UI = 125e-12


def window(time, rise_phase=10e-12, width=62.5e-12):
    """track high for width from rise_phase in every UI."""
    return np.where(np.mod(time - rise_phase, UI) < width, VDD, 0.0)


def latch(time, decisions):
    """A latch difference that changes sign at each decision time."""
    value = np.full_like(time, 0.05)
    for moment in decisions:
        value = np.where(time >= moment, -value, value)
    return value


TIME = np.arange(0, 2e-9, 0.1e-12)


def test_known_margins():
    # windows close at 72.5 ps within each UI
    decisions = [UI * 2 + 40e-12, UI * 5 + 60e-12, UI * 9 + 30e-12]
    margin, moment = track_margin(TIME, latch(TIME, decisions), window(TIME), VDD / 2, 0.0)
    print(f"margin {margin * 1e12:.2f} ps at {moment * 1e12:.1f} ps")
    assert margin == pytest.approx(12.5e-12, abs=0.2e-12)
    assert moment == pytest.approx(decisions[1], abs=0.2e-12)


@pytest.mark.parametrize("first, second", [(70e-12, 20e-12), (20e-12, 70e-12)])
def test_latest_decision_in_either_order(first, second):
    decisions = [UI * 3 + first, UI * 7 + second]
    margin, moment = track_margin(TIME, latch(TIME, decisions), window(TIME), VDD / 2, 0.0)
    assert margin == pytest.approx(2.5e-12, abs=0.2e-12)
    assert moment == pytest.approx(decisions[0] if first > second else decisions[1], abs=0.2e-12)


def test_decision_after_the_window_is_negative():
    decisions = [UI * 4 + 80e-12]
    margin, _ = track_margin(TIME, latch(TIME, decisions), window(TIME), VDD / 2, 0.0)
    assert margin == pytest.approx(-7.5e-12, abs=0.2e-12)


def test_inverted_window_is_caught():
    decisions = [UI * 4 + 40e-12]
    margin, _ = track_margin(TIME, latch(TIME, decisions), VDD - window(TIME), VDD / 2, 0.0)
    assert margin == pytest.approx(-30e-12, abs=0.2e-12)


def test_no_decision_fails():
    with pytest.raises(MeasureError):
        track_margin(TIME, latch(TIME, []), window(TIME), VDD / 2, 0.0)


def test_held_track_fails():
    with pytest.raises(MeasureError):
        track_margin(TIME, latch(TIME, [UI * 4]), np.full_like(TIME, VDD), VDD / 2, 0.0)


def doublets(time, peaks, width=13e-12, amplitude=0.04):
    """A first lobe at each peak time and a smaller opposite lobe after it."""
    value = np.zeros_like(time)
    for peak in peaks:
        value += amplitude * np.exp(-((time - peak) / (width / 2)) ** 2)
        value -= amplitude / 3 * np.exp(-((time - peak - width) / (width / 2)) ** 2)
    return value


def test_lobe_peaks_found():
    peaks = [UI * 3 + 30e-12, UI * 6 + 41e-12]
    found = lobe_peaks(TIME, doublets(TIME, peaks), 0.02, 0.0)
    print(found)
    assert found == pytest.approx(peaks, abs=0.2e-12)
    with pytest.raises(MeasureError):
        lobe_peaks(TIME, doublets(TIME, peaks) / 4, 0.02, 0.0)


def test_window_placement():
    # windows open at 10 ps and close at 72.5 ps in every UI
    peaks = [UI * 3 + 30e-12, UI * 6 + 50e-12, UI * 8 + 100e-12]
    lead, lag, missed = window_placement(TIME, np.array(peaks), window(TIME), VDD / 2)
    print(f"lead {lead * 1e12:.2f} ps, lag {lag * 1e12:.2f} ps, missed {missed}")
    assert lead == pytest.approx(20e-12, abs=0.2e-12)
    assert lag == pytest.approx(22.5e-12, abs=0.2e-12)
    assert missed == 1


def slow_latch(time, decisions, rise=20e-12, swing=0.1):
    """A latch difference that ramps through zero over rise at each decision, the crossing at the decision."""
    value = np.full_like(time, -swing / 2)
    sign = 1.0
    for moment in decisions:
        ramp = np.clip((time - moment) / rise + 0.5, 0, 1)
        value = np.where(time >= moment - rise / 2, sign * swing * (ramp - 0.5), value)
        sign = -sign
    return value


def test_decision_is_timed_where_the_latch_has_regenerated():
    # the crossing at 40 ps is 32.5 ps before the fall; half the swing comes 5 ps later
    decisions = [UI * 3 + 40e-12, UI * 6 + 20e-12]
    margin, moment = track_margin(TIME, slow_latch(TIME, decisions), window(TIME), VDD / 2, 0.0)
    print(f"margin {margin * 1e12:.2f} ps at {moment * 1e12:.2f} ps")
    assert margin == pytest.approx(27.5e-12, abs=0.2e-12)
    assert moment == pytest.approx(decisions[0] + 5e-12, abs=0.2e-12)
    found = regenerated(TIME, slow_latch(TIME, decisions), 0.9, 0.0)
    assert found == pytest.approx([decision + 9e-12 for decision in decisions], abs=0.2e-12)


def test_glitch_that_turns_back_is_no_decision():
    value = slow_latch(TIME, [UI * 3 + 40e-12])
    glitch = (TIME > UI * 6 + 10e-12) & (TIME < UI * 6 + 12e-12)
    value = np.where(glitch, -0.01, value)
    found = regenerated(TIME, value, 0.5, 0.0)
    print(found)
    assert len(found) == 1


def test_regeneration_share_outside_fails():
    with pytest.raises(MeasureError):
        regenerated(TIME, latch(TIME, [UI * 4]), 1.5, 0.0)
    with pytest.raises(MeasureError):
        regenerated(TIME, np.zeros_like(TIME), 0.5, 0.0)


def test_lobe_end_known():
    peak = UI * 4 + 30e-12
    value = doublets(TIME, [peak])
    end = lobe_end(TIME, value, peak, 0.1)
    print(f"lobe ends {(end - peak) * 1e12:.2f} ps after its peak")
    # a Gaussian of 6.5 ps half-width falls to 10% at 6.5 * sqrt(ln 10) = 9.86 ps, less the second lobe's pull
    assert 7e-12 < end - peak < 9.9e-12
    assert lobe_end(TIME, -value, peak, 0.1) == pytest.approx(end, abs=1e-15)


def test_own_lobes_leave_out_crosstalk_half_a_ui_away():
    own = [UI * 3 + 30e-12, UI * 5 + 31e-12, UI * 9 + 29e-12]
    crosstalk = [UI * 4 + 92e-12, UI * 7 + 93e-12]
    value = doublets(TIME, own) + 0.9 * doublets(TIME, crosstalk)
    found = own_lobes(TIME, value, 0.0, UI)
    print(found)
    assert found == pytest.approx(own, abs=0.2e-12)


@pytest.mark.parametrize("first, second", [(5e-12, 15e-12), (15e-12, 5e-12)])
def test_rise_margin_takes_the_latest_lobe_in_either_order(first, second):
    # windows rise at 10 ps in every UI and fall at 72.5 ps; lobes die at 10 - first and 10 - second ps
    lobes = [(UI * 3 + 80e-12, UI * 4 + 10e-12 - first), (UI * 6 + 85e-12, UI * 7 + 10e-12 - second)]
    margin, peak = rise_margin(TIME, lobes, window(TIME), VDD / 2)
    assert margin == pytest.approx(min(first, second), abs=0.2e-12)
    assert peak == pytest.approx(lobes[0][0] if first < second else lobes[1][0], abs=1e-15)


def test_rise_before_the_lobe_dies_is_negative():
    lobes = [(UI * 3 + 80e-12, UI * 4 + 18e-12)]
    margin, _ = rise_margin(TIME, lobes, window(TIME), VDD / 2)
    assert margin == pytest.approx(-8e-12, abs=0.2e-12)

    # a lobe inside an open window belongs to the next one, which it reaches after it has died
    margin, _ = rise_margin(TIME, [(UI * 3 + 40e-12, UI * 3 + 50e-12)], window(TIME), VDD / 2)
    assert margin == pytest.approx(-40e-12, abs=0.2e-12)


def test_rise_margin_without_lobes_fails():
    with pytest.raises(MeasureError):
        rise_margin(TIME, [], window(TIME), VDD / 2)


def test_code_span_moves_both_ways():
    # 4.5 ps a code, and the table wraps one UI after code 27
    edges = [50.0 + 4.5 * code for code in range(29)]
    moves = code_span(edges, 1)
    print(moves)
    assert moves[-2] == pytest.approx((50.0 + 27 * 4.5 - 125.0) - (50.0 + 4.5))
    assert moves[2] == pytest.approx(9.0)
    assert code_span(edges, 27)[1] == pytest.approx(125.0 - 27 * 4.5)
    with pytest.raises(MeasureError):
        code_span(edges[:10], 3)


def test_flip_at_rest_is_left_out_of_the_margin():
    # the decision at 40 ps follows its own lobe; the one at 80 ps, after the fall, has none
    decisions = [UI * 3 + 40e-12, UI * 6 + 80e-12]
    lobes = [UI * 3 + 30e-12]
    margin, moment = track_margin(TIME, latch(TIME, decisions), window(TIME), VDD / 2, 0.0, lobes=lobes)
    assert margin == pytest.approx(32.5e-12, abs=0.2e-12)
    assert moment == pytest.approx(decisions[0], abs=0.2e-12)
    margin, _ = track_margin(TIME, latch(TIME, decisions), window(TIME), VDD / 2, 0.0)
    assert margin == pytest.approx(-7.5e-12, abs=0.2e-12)
    near, rest = near_lobes(np.array(decisions), lobes, 20e-12, 62.5e-12)
    assert list(near) == [decisions[0]] and list(rest) == [decisions[1]]


def signed_latch(time, decisions, start_side=-1, rise=4e-12, swing=0.1):
    """A latch difference that ramps from one side to the other over rise at each decision, reaching half its
    swing at the decision time."""
    value = np.full_like(time, start_side * swing)
    side = start_side
    for moment in decisions:
        ramp = np.clip((time - moment) / rise + 0.75, 0, 1)
        value = np.where(time >= moment - 0.75 * rise, side * swing * (1 - 2 * ramp), value)
        side = -side
    return value


@pytest.mark.parametrize("first, second", [(55e-12, 30e-12), (30e-12, 55e-12)])
def test_fall_margin_takes_the_latest_decision_in_either_order(first, second):
    # windows close at 72.5 ps in every UI; lobes peak at 25 ps and alternate in sign
    lobes = [(UI * 3 + 25e-12, 1), (UI * 6 + 25e-12, -1)]
    decisions = [UI * 3 + first, UI * 6 + second]
    margin, moment, undecided, asked = fall_margin(TIME, signed_latch(TIME, decisions), window(TIME), VDD / 2, lobes,
                                                   0.0)
    print(f"margin {margin * 1e12:.2f} ps at {moment * 1e12:.1f} ps, {undecided} of {asked} undecided")
    assert margin == pytest.approx(72.5e-12 - 55e-12, abs=0.3e-12)
    assert moment == pytest.approx(decisions[0] if first > second else decisions[1], abs=0.3e-12)
    assert (undecided, asked) == (0, 2)


def test_fall_margin_counts_a_missing_decision_against_the_window():
    # the second lobe asks for a fall and the latch never moves: its window falls at 72.5 ps and track
    # rises again at 135 ps, so the margin is -62.5 ps; the third asks for nothing, the latch being high
    lobes = [(UI * 3 + 25e-12, 1), (UI * 6 + 25e-12, -1), (UI * 9 + 25e-12, 1)]
    decisions = [UI * 3 + 40e-12]
    margin, moment, undecided, asked = fall_margin(TIME, signed_latch(TIME, decisions), window(TIME), VDD / 2, lobes,
                                                   0.0)
    print(f"margin {margin * 1e12:.2f} ps, {undecided} of {asked} undecided")
    assert margin == pytest.approx(-62.5e-12, abs=0.3e-12)
    assert moment == pytest.approx(lobes[1][0])
    assert (undecided, asked) == (1, 2)


def test_fall_margin_of_a_decision_after_the_fall_is_negative():
    lobes = [(UI * 4 + 60e-12, 1)]
    margin, _, undecided, _ = fall_margin(TIME, signed_latch(TIME, [UI * 4 + 80e-12]), window(TIME), VDD / 2, lobes,
                                          0.0)
    assert margin == pytest.approx(-7.5e-12, abs=0.3e-12)
    assert undecided == 0


def test_fall_margin_takes_only_a_decision_to_the_lobes_side():
    # the latch sits high and flips the wrong way after a rising lobe, which asks for nothing and so counts as
    # a lobe of a latch locked to its later lobes
    lobes = [(UI * 4 + 25e-12, 1)]
    latch = signed_latch(TIME, [UI * 4 + 40e-12], start_side=1)
    margin, _, undecided, asked = fall_margin(TIME, latch, window(TIME), VDD / 2, lobes, 0.0)
    assert margin == pytest.approx(-62.5e-12, abs=0.3e-12)
    assert (undecided, asked) == (1, 1)
    with pytest.raises(MeasureError):
        fall_margin(TIME, latch, window(TIME), VDD / 2, [], 0.0)
    margin, _, undecided, asked = fall_margin(TIME, latch, window(TIME), VDD / 2, [(UI * 4 + 25e-12, -1)], 0.0)
    assert margin == pytest.approx(32.5e-12, abs=0.3e-12)
    assert (undecided, asked) == (0, 1)
    _, _, undecided, asked = fall_margin(TIME, signed_latch(TIME, [UI * 4 + 40e-12]), window(TIME), VDD / 2,
                                         [(UI * 4 + 25e-12, 1), (UI * 7 + 25e-12, 1)], 0.0)
    assert (undecided, asked) == (0, 1)


def test_fall_margin_times_a_ringing_doublet_at_its_settled_decision():
    # the latch decides at 24 ps, turns back on the second lobe at 34 ps and decides again at 46 ps; the
    # window falls at 72.5 ps
    lobes = [(UI * 4 + 25e-12, 1)]
    latch = signed_latch(TIME, [UI * 4 + 24e-12, UI * 4 + 34e-12, UI * 4 + 46e-12])
    margin, moment, undecided, asked = fall_margin(TIME, latch, window(TIME), VDD / 2, lobes, 0.0)
    print(f"settled decision at {moment * 1e12:.1f} ps, margin {margin * 1e12:.2f} ps")
    assert margin == pytest.approx(72.5e-12 - 46e-12, abs=0.3e-12)
    assert moment == pytest.approx(UI * 4 + 46e-12, abs=0.3e-12)
    assert (undecided, asked) == (0, 1)


def test_fall_margin_counts_a_doublet_that_turns_back_for_good():
    lobes = [(UI * 4 + 25e-12, 1), (UI * 7 + 25e-12, -1)]
    latch = signed_latch(TIME, [UI * 4 + 24e-12, UI * 4 + 34e-12])
    margin, moment, undecided, asked = fall_margin(TIME, latch, window(TIME), VDD / 2, lobes, 0.0)
    assert (undecided, asked) == (1, 1)
    assert margin == pytest.approx(-62.5e-12, abs=0.3e-12)
    assert moment == pytest.approx(lobes[0][0])


def test_fall_margin_of_a_latch_locked_to_the_later_lobes():
    # every lobe finds the latch on its side already, since the latch follows the later lobe of each doublet
    lobes = [(UI * 3 + 25e-12, 1), (UI * 5 + 25e-12, -1), (UI * 8 + 25e-12, 1)]
    latch = signed_latch(TIME, [UI * 3 + 40e-12, UI * 5 + 40e-12], start_side=1)
    margin, moment, undecided, asked = fall_margin(TIME, latch, window(TIME), VDD / 2, lobes, 0.0)
    print(f"locked latch: margin {margin * 1e12:.2f} ps, {undecided} of {asked} undecided")
    assert (undecided, asked) == (3, 3)
    assert margin == pytest.approx(-62.5e-12, abs=0.3e-12)


def test_fall_margin_refuses_garbled_lobes_and_a_held_track():
    latch = signed_latch(TIME, [UI * 4 + 40e-12])
    with pytest.raises(MeasureError):
        fall_margin(TIME, latch, window(TIME), VDD / 2, [(UI * 4 + 25e-12, 0)], 0.0)
    with pytest.raises(MeasureError):
        fall_margin(TIME, latch, window(TIME), VDD / 2, [], 0.0)
    with pytest.raises(MeasureError):
        fall_margin(TIME, latch, np.full_like(TIME, VDD), VDD / 2, [(UI * 4 + 25e-12, 1)], 0.0)


STEP = 125.0 / 28


def fall_table(base=50.0):
    """A track fall table of codes 0 to 28 modulo one UI, at 28 codes a UI."""
    return list(range(29)), [(base + STEP * code) % 125.0 for code in range(29)]


@pytest.mark.parametrize("code", [3, 16, 20])
def test_eye_placement_known_answer_and_sign(code):
    # two steps more fall margin on the model than on transistors put the model's lower end two codes lower
    codes, falls = fall_table()
    found = eye_placement_codes(codes, falls, code, 11.0 + 2 * STEP, 11.0, 125.0)
    print(f"code {code}: {found:+.3f} codes")
    assert found == pytest.approx(2.0, abs=1e-6)
    assert eye_placement_codes(codes, falls, code, 11.0, 11.0 + 2 * STEP, 125.0) == pytest.approx(-2.0, abs=1e-6)
    assert eye_placement_codes(codes, falls, code, 11.0 + 4 * STEP, 11.0, 125.0) == pytest.approx(4.0, abs=1e-6)
    assert eye_placement_codes(codes, falls, code, 11.0, 11.0, 125.0) == pytest.approx(0.0, abs=1e-9)


def test_eye_placement_reads_an_uneven_step_as_it_is():
    # 6.25 ps a code up to code 10 and 62.5 / 18 ps above it; from code 12 the transistors' lower end is code 10
    # and the model's code 8.5, where equal steps would read 2.1 codes
    codes = list(range(29))
    slow, fast = 6.25, 62.5 / 18
    falls = [(slow * min(code, 10) + fast * max(code - 10, 0)) % 125.0 for code in codes]
    found = eye_placement_codes(codes, falls, 12, 2 * fast + 1.5 * slow, 2 * fast, 125.0)
    assert found == pytest.approx(1.5, abs=1e-6)


@pytest.mark.parametrize("model, lane", [(None, 11.0), (20.0, float("nan")), ("x", 11.0), (20.0, None)])
def test_eye_placement_refuses_a_missing_margin(model, lane):
    codes, falls = fall_table()
    with pytest.raises(MeasureError):
        eye_placement_codes(codes, falls, 12, model, lane, 125.0)


def test_eye_placement_refuses_a_short_or_garbled_table():
    codes, falls = fall_table()
    with pytest.raises(MeasureError):
        eye_placement_codes(codes[:10], falls[:10], 5, 20.0, 11.0, 125.0)
    with pytest.raises(MeasureError):
        eye_placement_codes(codes, falls[:-1] + [float("inf")], 5, 20.0, 11.0, 125.0)
