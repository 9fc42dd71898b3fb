"""Model against transistor tests of the lane"""
import math
from pathlib import Path

import pytest

from lane.measure import MeasureError, centre_offset_codes, window_error_pct
from model import link

CASES = Path(__file__).parent / "cases"
UI_PS = 125.0


@pytest.fixture
def path():
    clock = link.read_clock(CASES / "lane_clk_path.json", "ss")["clock"]
    return clock["codes"], clock["group_a_ps"]


def test_window_error_is_taken_against_the_transistor_window():
    print("model 90 ps against 108 ps is 16.7%, the same pair the other way round is 20%")
    assert window_error_pct(90.0, 108.0) == pytest.approx(16.667, abs=0.01)
    assert window_error_pct(108.0, 90.0) == pytest.approx(20.0, abs=0.01)
    assert window_error_pct(126.0, 108.0) == pytest.approx(16.667, abs=0.01)
    assert window_error_pct(50.0, 100.0) == pytest.approx(50.0)
    assert window_error_pct(-20.0, 100.0) == pytest.approx(120.0)
    assert window_error_pct(100.0, 100.0) == 0.0


@pytest.mark.parametrize("model, transistor", [(None, 100.0), (100.0, None), (math.nan, 100.0), (100.0, math.inf),
                                               ("90", 100.0), (100.0, 0.0), (100.0, -5.0), (True, 100.0)])
def test_window_error_refuses_a_missing_or_closed_window(model, transistor):
    with pytest.raises(MeasureError):
        window_error_pct(model, transistor)


@pytest.mark.parametrize("code, error_ps, codes", [
    (4, 7.0, 2.0), (4, -7.0, -2.0),
    (20, 10.857143, 2.0), (20, -10.857143, -2.0),
    (12, 12.428571, 3.0),
    (27, 8.928571, 2.0), (1, -8.928571, -2.0),
    (4, 118.0, -2.0), (4, -121.5, 1.0),
    (30, 7.0, 2.0),
    (4, 1.75, 0.5), (4, 0.0, 0.0),
])
def test_centre_offset_reads_codes_through_the_path(path, code, error_ps, codes):
    print(f"code {code}, eye centre {error_ps:+.2f} ps from the sampling window's centre, 3.5 ps a code "
          "below code 14 and 5.43 above")
    assert centre_offset_codes(*path, code, error_ps, UI_PS) == pytest.approx(codes, abs=1e-4)


def test_centre_offset_needs_the_whole_path(path):
    codes, delays = path
    with pytest.raises(MeasureError):
        centre_offset_codes(codes[:20], delays[:20], 4, 7.0, UI_PS)
    with pytest.raises(MeasureError):
        centre_offset_codes(codes, delays[:-1], 4, 7.0, UI_PS)
    with pytest.raises(MeasureError):
        centre_offset_codes(codes, delays[:5] + [math.nan] + delays[6:], 4, 7.0, UI_PS)
    with pytest.raises(MeasureError):
        centre_offset_codes(codes, delays, 4, None, UI_PS)
    with pytest.raises(MeasureError):
        centre_offset_codes(codes, delays, -1, 7.0, UI_PS)
    with pytest.raises(MeasureError):
        centre_offset_codes(codes, delays, 60, 7.0, UI_PS)


def test_centre_offset_refuses_a_path_that_falls():
    clock = link.read_clock(CASES / "lane_clk_path_swapped.json", "ss")["clock"]
    with pytest.raises(MeasureError):
        centre_offset_codes(clock["codes"], clock["group_a_ps"], 4, 7.0, UI_PS)


@pytest.mark.parametrize("name", ["lane_clk_path_garbled.json", "lane_clk_path_absent.json"])
def test_a_garbled_or_missing_path_table_fails(name):
    with pytest.raises(link.LinkError):
        link.read_clock(CASES / name, "ss")


def test_a_path_table_of_another_corner_fails():
    with pytest.raises(link.LinkError):
        link.read_clock(CASES / "lane_clk_path.json", "tt")
