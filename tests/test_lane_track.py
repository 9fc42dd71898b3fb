"""Track window margin tests"""
import numpy as np
import pytest

from lane.measure import MeasureError, lobe_peaks, track_margin, window_placement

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
