"""Track window margin tests"""
import numpy as np
import pytest

from lane.measure import (MeasureError, code_span, lobe_end, lobe_peaks, near_lobes, own_lobes, regenerated, rise_margin,
                          track_margin,
                          window_placement)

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
