"""Comparator characterisation tests"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import rx_cmp_bench as bench  # noqa: E402
from rx_cmp_bench import BenchError  # noqa: E402

VDD = 0.7
STEP = 0.5e-12


def hysteresis_output(time, vin, up, down, delay=0.0):
    """Output of an ideal comparator with trip points up and down, starting low, delayed by delay."""
    state, out = False, np.zeros_like(vin)
    for index, value in enumerate(vin):
        if not state and value > up:
            state = True
        elif state and value < down:
            state = False
        out[index] = VDD if state else 0.0
    if delay:
        out = np.interp(time - delay, time, out, left=0.0)
    return out


def ramp_wave(segments, rate, trips, gain=1.0):
    pieces, schedule, ramps, stop = bench.ramp_schedule(segments, rate)
    time = np.arange(0, stop, 2e-12)
    grid = sorted({t for t, _ in pieces[0]})
    emf = np.interp(time, [t for t, _ in pieces[0]], [v for _, v in pieces[0]])
    vin = gain * emf
    code_at = np.zeros_like(time, dtype=int)
    for moment, code in schedule:
        code_at[time >= moment] = code
    state, out = False, np.zeros_like(vin)
    for index, value in enumerate(vin):
        up, down = trips[code_at[index]]
        if not state and value > up:
            state = True
        elif state and value < down:
            state = False
        out[index] = VDD if state else 0.0
    return {"time": time, "vin": vin, "v(out)": out}, ramps, grid


def test_code_bits_and_schedule():
    print("trim code 19 is bits 1, 1, 0, 0, 1; the schedule switches each bit once")
    assert bench.code_bits(19) == [1, 1, 0, 0, 1]
    with pytest.raises(BenchError):
        bench.code_bits(32)
    lines = bench.code_sources([(0.0, 0), (1e-9, 31)], VDD)
    assert lines[0] == "Vtrim0 trim0 0 pwl(0p 0 1000p 0 1010p 0.7)"
    assert len(lines) == 5


def test_ramp_trips_known_answer():
    print("trip points +12 / -10 mV at code 16 and +40 / +18 mV at code 31 from ideal ramps")
    trips = {16: (12e-3, -10e-3), 31: (40e-3, 18e-3)}
    segments = [(16, -20e-3, 20e-3), (31, 10e-3, 50e-3)]
    wave, ramps, _ = ramp_wave(segments, bench.RAMP_RATE, trips)
    found = bench.ramp_trips(wave, ramps, VDD)
    assert found[16] == pytest.approx((12e-3, -10e-3), abs=0.2e-3)
    assert found[31] == pytest.approx((40e-3, 18e-3), abs=0.2e-3)


def test_ramp_that_misses_the_trip_fails():
    print("a ramp that stops below the trip point is refused")
    trips = {16: (12e-3, -10e-3)}
    wave, ramps, _ = ramp_wave([(16, -20e-3, 8e-3)], bench.RAMP_RATE, trips)
    with pytest.raises(BenchError, match="outside"):
        bench.ramp_trips(wave, ramps, VDD)


def test_chattering_output_fails():
    trips = {16: (12e-3, -10e-3)}
    wave, ramps, _ = ramp_wave([(16, -20e-3, 20e-3)], bench.RAMP_RATE, trips)
    _, rise, top, _ = ramps[0]
    middle = (rise + top) / 2
    wave["v(out)"] = np.where(np.abs(wave["time"] - middle) < 20e-12, VDD, wave["v(out)"])
    with pytest.raises(BenchError):
        bench.ramp_trips(wave, ramps, VDD)


def test_trim_shape_known_answer():
    print("a trim of 4 mV a code with a 1 mV bow at code 15 and 3 mV more hysteresis at code 0")
    trips = {code: (4.0 * (code - 16) + 12.0, 4.0 * (code - 16) - 10.0) for code in (0, 8, 15, 16, 23, 31)}
    trips[15] = (trips[15][0] + 1.0, trips[15][1] + 1.0)
    trips[0] = (trips[0][0] + 3.0, trips[0][1] - 3.0)
    shape = bench.trim_shape(trips)
    assert shape["hysteresis_mv"] == pytest.approx(11.0)
    assert shape["trip_up_mv"] == pytest.approx(12.0)
    assert shape["trim_step_mv"] == pytest.approx(4.0)
    assert shape["trim_low_mv"] == pytest.approx(-63.0)
    assert shape["trim_high_mv"] == pytest.approx(61.0)
    assert shape["trim_largest_step_mv"] == pytest.approx(29.0 / 7)
    assert shape["codes"]["15"][2] == pytest.approx(-2.0)


def test_trim_shape_refuses_a_backward_trim_and_swapped_trips():
    trips = {code: (-4.0 * (code - 16) + 12.0, -4.0 * (code - 16) - 10.0) for code in (0, 16, 31)}
    with pytest.raises(BenchError, match="not upwards"):
        bench.trim_shape(trips)
    trips = {code: (4.0 * (code - 16) - 10.0, 4.0 * (code - 16) + 12.0) for code in (0, 16, 31)}
    with pytest.raises(BenchError, match="not above"):
        bench.trim_shape(trips)
    with pytest.raises(BenchError, match="codes 0, 16 and 31"):
        bench.trim_shape({0: (1.0, -1.0), 16: (1.0, -1.0)})


def delayed(time, state, rise, fall):
    """A rail-to-rail output that follows a state, its rising edges rise late and its falling ones fall late."""
    moments = np.nonzero(np.diff(state.astype(int)))[0]
    out = np.zeros_like(time)
    level, last = float(state[0]), 0.0
    for index in moments:
        going_up = not state[index]
        edge = time[index + 1] + (rise if going_up else fall)
        out[(time >= last) & (time < edge)] = level
        level, last = (VDD if going_up else 0.0), edge
    out[time >= last] = level
    return out


def test_delay_of_known_steps():
    print("a comparator 30 ps late on a rise and 22 ps on a fall, blanking 60 ps after each edge")
    up, down = 12e-3, -10e-3
    pieces, edges, stop = bench.step_pieces(up, down, 1.0, [5e-3, 20e-3])
    time = np.arange(0, stop, STEP)
    vin = np.zeros_like(time)
    for piece in pieces:
        vin += np.interp(time, [t for t, _ in piece], [v for _, v in piece], left=0.0, right=0.0)
    state = hysteresis_output(time, vin, up, down) > VDD / 2
    out = delayed(time, state, 30e-12, 22e-12)
    late = delayed(time, state, 90e-12, 82e-12)
    wave = {"time": time, "vin": vin, "v(out)": out, "v(xcmp.late)": late}
    rows = bench.edge_delays(wave, [(round(o * 1e3, 6), r, s) for o, r, s in edges], up, down, VDD)
    for overdrive in (5.0, 20.0):
        assert rows[overdrive][True][0] == pytest.approx(30e-12, abs=1e-12)
        assert rows[overdrive][False][0] == pytest.approx(22e-12, abs=1e-12)
        assert rows[overdrive][True][1] == pytest.approx(60e-12, abs=1e-12)


def test_delay_of_an_output_that_never_moves_fails():
    up, down = 12e-3, -10e-3
    pieces, edges, stop = bench.step_pieces(up, down, 1.0, [5e-3])
    time = np.arange(0, stop, STEP)
    vin = np.zeros_like(time)
    for piece in pieces:
        vin += np.interp(time, [t for t, _ in piece], [v for _, v in piece], left=0.0, right=0.0)
    wave = {"time": time, "vin": vin, "v(out)": np.zeros_like(time), "v(xcmp.late)": np.zeros_like(time)}
    with pytest.raises(BenchError):
        bench.edge_delays(wave, [(5.0, r, s) for _, r, s in edges], up, down, VDD)


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_passing_known_answer(order):
    print("passes from 40 mV up, invalid tests ignored, in either order of the list")
    results = [(20.0, False), (30.0, False), (30.0, None), (40.0, True), (50.0, True), (50.0, None)][::order]
    assert bench.lowest_passing(results) == (40.0, 30.0)


def test_lowest_passing_above_a_stray_failure():
    results = [(20.0, False), (30.0, True), (40.0, False), (50.0, True), (60.0, True)]
    assert bench.lowest_passing(results) == (50.0, 40.0)


def test_lowest_passing_of_all_failures_and_of_nothing():
    assert bench.lowest_passing([(20.0, False), (30.0, False)]) == (None, 30.0)
    assert bench.lowest_passing([(20.0, True), (30.0, True)]) == (20.0, None)
    with pytest.raises(BenchError):
        bench.lowest_passing([(20.0, None)])


def test_lobe_tests_alternate_one_ui_apart():
    tests, stop = bench.lobe_tests([10e-12, 20e-12], {10e-12: [0.05, 0.06], 20e-12: [0.04]})
    assert [t[0] for t in tests] == list(range(bench.FIRST_TEST_UI, bench.FIRST_TEST_UI + 6))
    assert [t[3] for t in tests] == [1, -1, 1, -1, 1, -1]
    assert [t[2] for t in tests] == [0.05, 0.05, 0.06, 0.06, 0.04, 0.04]
    assert stop == pytest.approx((bench.FIRST_TEST_UI + 7) * bench.UI)


def test_outcomes_of_known_lobes():
    print("a comparator that takes lobes above 50 mV: the first lobe misses, the next two trip, one is invalid")
    tests = [(4, 15e-12, 0.03, 1), (5, 15e-12, 0.03, -1), (6, 15e-12, 0.06, 1), (7, 15e-12, 0.06, -1)]
    stop = 9 * bench.UI
    time = np.arange(0, stop, STEP)
    pieces = bench.lobe_pieces(tests)[1:]
    vin = np.zeros_like(time)
    for piece in pieces:
        vin += np.interp(time, [t for t, _ in piece], [v for _, v in piece], left=0.0, right=0.0)
    out = hysteresis_output(time, vin, 0.05, -0.05, 30e-12)
    outcomes = bench.test_outcomes({"time": time, "vin": vin, "v(out)": out}, tests, VDD)
    assert [passed for passed, _ in outcomes] == [False, None, True, True]
    assert outcomes[2][1] == pytest.approx(0.06, rel=0.01)


def test_outcome_of_an_unsettled_output_fails():
    tests = [(4, 15e-12, 0.06, 1)]
    time = np.arange(0, 6 * bench.UI, STEP)
    wave = {"time": time, "vin": np.zeros_like(time), "v(out)": np.full_like(time, VDD / 2)}
    with pytest.raises(BenchError, match="not settled"):
        bench.test_outcomes(wave, tests, VDD)


def test_hold_without_offset_known_answer():
    assert bench.hold_no_offset(11.43, 1.89) == pytest.approx(6.048, abs=1e-3)
    assert bench.hold_no_offset(1.89, 11.43) == pytest.approx(0.1654, abs=1e-4)


@pytest.mark.parametrize("hysteresis, sigma", [(0.0, 1.5), (12.0, 0.0), (-3.0, 1.5), (float("nan"), 1.5),
                                               (12.0, None), ("12", 1.5)])
def test_hold_without_offset_refuses_garbled_figures(hysteresis, sigma):
    with pytest.raises(BenchError):
        bench.hold_no_offset(hysteresis, sigma)


def pwl_wave(text, time):
    """Values at time of an ngspice PWL text in ps and volts."""
    words = text.split()
    stamps = [float(word[:-1]) * 1e-12 for word in words[0::2]]
    return np.interp(time, stamps, [float(word) for word in words[1::2]])


def lobe_wave(tests, stop, decisions, edges, swing=0.1):
    """Induced voltage of the tests as the pins' voltage, and a latch and an output that change at the given
    times after each lobe's peak (None where a lobe does not trip)."""
    time = np.arange(0, stop, STEP)
    vin = np.zeros_like(time)
    for piece in bench.lobe_pieces(tests):
        vin += np.interp(time, [t for t, _ in piece], [v for _, v in piece], left=0.0, right=0.0)
    pre = np.full_like(time, -swing)
    out = np.zeros_like(time)
    side = -1
    for (index, _, _, sign), latch, edge in zip(tests, decisions, edges):
        if latch is None:
            continue
        peak = index * bench.UI + bench.LOBE_AFTER_RISE
        ramp = np.clip((time - peak - latch * 1e-12) / 4e-12 + 0.75, 0, 1)
        pre = np.where(time >= peak + latch * 1e-12 - 3e-12, side * swing * (1 - 2 * ramp), pre)
        rail = np.clip((time - peak - edge * 1e-12) / 10e-12 + 0.5, 0, 1)
        out = np.where(time >= peak + edge * 1e-12 - 5e-12, VDD * (rail if sign > 0 else 1 - rail), out)
        side = -side
    return {"time": time, "vin": vin, "pre": pre, "v(out)": out}


def test_lobe_timing_known_answer():
    print("three rows: decisions and output edges set after each peak, rise and fall unequal both ways")
    tests, stop = bench.timing_tests(27, 50.0, 1.0, overdrives=(5.0, 20.0, 40.0))
    decisions = [4.0, 3.0, 1.0, 2.0, -1.0, -2.5]
    edges = [20.0, 19.0, 15.0, 16.0, 11.0, 10.0]
    wave = lobe_wave(tests, stop, decisions, edges)
    rows, emfs, skipped = bench.lobe_timing(wave, tests, 50.0, VDD)
    for row in rows:
        print([round(value, 2) for value in row])
    assert skipped == 0
    assert [row[0] for row in rows] == pytest.approx([5.0, 20.0, 40.0], abs=0.01)
    assert [row[1:] for row in rows] == [pytest.approx([4.0, 3.0, 20.0, 19.0], abs=0.3),
                                         pytest.approx([1.0, 2.0, 15.0, 16.0], abs=0.3),
                                         pytest.approx([-1.0, -2.5, 11.0, 10.0], abs=0.3)]
    assert emfs == pytest.approx([0.055, 0.070, 0.090])
    assert bench.later_after_peak(rows, 5.0) == pytest.approx(4.0, abs=0.3)
    assert bench.later_after_peak(rows, 20.0) == pytest.approx(2.0, abs=0.3)
    assert bench.later_after_peak(rows, 30.0) == pytest.approx(0.0, abs=0.3)
    assert bench.later_after_peak(rows, 20.0, (3, 4)) == pytest.approx(16.0, abs=0.3)
    assert bench.later_after_peak(rows, 1.0) == pytest.approx(4.0, abs=0.3)


def test_lobe_timing_leaves_out_a_row_that_does_not_trip():
    tests, stop = bench.timing_tests(27, 50.0, 1.0, overdrives=(5.0, 20.0))
    wave = lobe_wave(tests, stop, [None, None, 1.0, 2.0], [None, None, 15.0, 16.0])
    rows, _, skipped = bench.lobe_timing(wave, tests, 50.0, VDD)
    assert skipped == 1
    assert len(rows) == 1 and rows[0][0] == pytest.approx(20.0, abs=0.01)


def test_lobe_timing_refuses_an_output_that_chatters():
    tests, stop = bench.timing_tests(27, 50.0, 1.0, overdrives=(5.0,))
    wave = lobe_wave(tests, stop, [4.0, 3.0], [20.0, 19.0])
    glitch = (wave["time"] > tests[0][0] * bench.UI + 60e-12) & (wave["time"] < tests[0][0] * bench.UI + 62e-12)
    wave["pre"] = np.where(glitch, -0.1, wave["pre"])
    with pytest.raises(BenchError):
        bench.lobe_timing(wave, tests, 50.0, VDD)
    with pytest.raises(BenchError):
        bench.lobe_timing(wave, tests[:1], 50.0, VDD)


def handover_wave(tests, pieces, short, stop, kept, fall_edge):
    """Pins, window and output of hand-over tests, where a lobe trips only if its lead is at most kept."""
    time = np.arange(0, stop, STEP)
    vin = np.zeros_like(time)
    for piece in pieces:
        vin += np.interp(time, [t for t, _ in piece], [v for _, v in piece], left=0.0, right=0.0)
    track = pwl_wave(bench.track_pwl(VDD, stop, short, fall_edge), time)
    out = np.zeros_like(time)
    level = 0.0
    for index, lead, sign in tests:
        start = index * bench.UI
        if lead <= kept:
            level = VDD if sign > 0 else 0.0
        out = np.where(time >= start + 100e-12, level, out)
    return {"time": time, "vin": vin, "v(track)": track, "v(out)": out}


@pytest.mark.parametrize("kept, expected", [(4.0, 3.0), (10.0, 9.0), (0.0, 0.0)])
def test_handover_known_answer(kept, expected):
    print(f"decisions kept with the window falling up to {kept} ps ahead of them, leads 3 ps apart")
    regenerated = 2.0
    tests, pieces, short, stop = bench.handover_tests(27, 0.06, regenerated, leads=(0.0, 3.0, 6.0, 9.0, 12.0))
    wave = handover_wave(tests, pieces, short, stop, kept, 40e-12)
    assert bench.handover(wave, tests, 27, regenerated, VDD) == pytest.approx(expected, abs=0.2)


def test_handover_with_nothing_kept_is_none():
    tests, pieces, short, stop = bench.handover_tests(27, 0.06, 2.0, leads=(0.0, 3.0))
    wave = handover_wave(tests, pieces, short, stop, -1.0, 40e-12)
    assert bench.handover(wave, tests, 27, 2.0, VDD) is None


def test_short_window_falls_over_its_own_edge():
    print("a window shortened to 50 ps falls linearly over 40 ps, the others over the usual edge")
    time = np.arange(0, 3 * bench.UI, STEP)
    track = pwl_wave(bench.track_pwl(VDD, 3 * bench.UI, {1: 50e-12}, 40e-12), time)
    first = bench.UI
    assert np.interp(first + 50e-12, time, track) == pytest.approx(VDD / 2, abs=1e-3)
    assert np.interp(first + 60e-12, time, track) == pytest.approx(VDD / 4, abs=1e-3)
    assert np.interp(2 * first + 62.5e-12 + 3.75e-12, time, track) == pytest.approx(VDD / 4, abs=1e-3)
    with pytest.raises(BenchError):
        bench.track_pwl(VDD, 3 * bench.UI, {1: 20e-12}, 40e-12)


def triangle_emf(width=8e-12, height=0.1):
    times = np.arange(-40e-12, 150.5e-12, 1e-12)
    rise = height * np.clip(1 - np.abs(times) / width, 0, None)
    return {1: (times, rise), -1: (times, -rise)}


def doublet_wave(tests, stop, events):
    """A latch and an output that toggle at the given times after each test's peak, (latch, output) lists by test;
    the latch starts low, and vin carries a triangle of the test's sign and share at each peak."""
    time = np.arange(0, stop, 0.25e-12)
    vin = np.zeros_like(time)
    latch_times, output_times = [], []
    for (index, _, share, sign), (latch, output) in zip(tests, events):
        peak = index * bench.UI + bench.LOBE_AFTER_RISE
        vin += sign * share * 0.1 * np.clip(1 - np.abs(time - peak) / 8e-12, 0, None)
        latch_times += [peak + moment * 1e-12 for moment in latch]
        output_times += [peak + moment * 1e-12 for moment in output]
    pre, side = np.full_like(time, -0.1), -1
    for moment in latch_times:
        ramp = np.clip((time - moment) / 4e-12 + 0.75, 0, 1)
        pre = np.where(time >= moment - 3e-12, side * 0.1 * (1 - 2 * ramp), pre)
        side = -side
    out, high = np.zeros_like(time), False
    for moment in output_times:
        rail = np.clip((time - moment) / 4e-12 + 0.5, 0, 1)
        out = np.where(time >= moment - 2e-12, VDD * (1 - rail if high else rail), out)
        high = not high
    return {"time": time, "vin": vin, "pre": pre, "v(out)": out}


CLEAN = ([-1.0], [10.0])
RINGING = ([-1.0, 9.0, 20.0], [10.0, 20.0, 31.0])
TURNED_BACK = ([0.0, 9.0], [12.0, 18.0])
QUIET = ([], [])
FROM_REST = ([12.0], [22.0])


def test_doublet_tests_put_breakpoints_on_whole_picoseconds():
    print("a plan of three steps gives three tests, the falling ones on the falling edge's voltage")
    tests, pieces, stop = bench.doublet_tests([((4, 15.0), [(0.85, 1), (0.85, -1), (1.0, -1)], triangle_emf())])
    assert [(index, share, sign) for index, _, share, sign in tests] == [(4, 0.85, 1), (5, 0.85, -1), (6, 1.0, -1)]
    assert stop == pytest.approx(8 * bench.UI)
    peak = 4 * bench.UI + bench.LOBE_AFTER_RISE
    times = np.array([t for t, _ in pieces[1]])
    assert np.allclose(times * 1e12, np.round(times * 1e12))
    assert times[0] >= peak - 40e-12 and times[-1] <= peak + 150e-12
    assert len(times) < 20
    assert max(v for _, v in pieces[1]) == pytest.approx(0.085 * (1 - 0.5e-12 / 8e-12), rel=1e-6)
    assert min(v for _, v in pieces[3]) == pytest.approx(-0.1 * (1 - 0.5e-12 / 8e-12), rel=1e-6)
    garbled = triangle_emf()
    garbled[-1] = (garbled[-1][0][::-1], garbled[-1][1])
    with pytest.raises(BenchError, match="falling"):
        bench.doublet_tests([((4, 15.0), [(1.0, -1)], garbled)])


def test_simplified_curve_keeps_the_corners():
    times = np.arange(0, 101) * 1e-12
    values = np.interp(times, [0, 20e-12, 30e-12, 100e-12], [0.0, 1.0, -0.5, 0.0])
    kept = bench.simplified(times, values, 0.01)
    assert list(times[kept] * 1e12) == pytest.approx([0.0, 20.0, 30.0, 100.0])


def test_doublet_outcomes_known_answer():
    print("a clean lobe, a ringing doublet that decides again, one that turns back for good, and one that a later "
          "lobe trips from rest")
    plan = [(1.0, 1), (1.0, -1)]
    cases = [("clean", plan, triangle_emf()), ("ringing", plan, triangle_emf()), ("turned", plan, triangle_emf()),
             ("locking", plan + [(1.0, -1)], triangle_emf())]
    tests, _, stop = bench.doublet_tests(cases)
    events = [CLEAN, CLEAN, RINGING, RINGING, TURNED_BACK, QUIET, CLEAN, CLEAN, FROM_REST]
    results = bench.doublet_outcomes(doublet_wave(tests, stop, events), tests, VDD)
    found = {(result["key"], result["index"] - tests[0][0]): result for result in results}
    assert found["clean", 0]["held"] and not found["clean", 0]["rings"] and found["clean", 0]["locks"] is None
    assert found["clean", 1]["output_ps"] == pytest.approx(10.0, abs=0.3)
    assert found["clean", 1]["decision_ps"] == pytest.approx(-1.0, abs=0.3)
    assert found["ringing", 2]["held"] and found["ringing", 2]["rings"]
    assert found["ringing", 2]["output_ps"] == pytest.approx(31.0, abs=0.3)
    assert found["ringing", 3]["decision_ps"] == pytest.approx(20.0, abs=0.3)
    assert found["turned", 4]["held"] is False and found["turned", 4]["rings"]
    assert found["turned", 5]["held"] is None and found["turned", 5]["locks"] is False
    assert found["locking", 8]["held"] is None and found["locking", 8]["locks"] is True
    assert found["clean", 0]["pin_mv"] == pytest.approx(100.0, rel=1e-3)


def test_doublet_outcomes_refuse_an_output_left_between_the_rails():
    tests, _, stop = bench.doublet_tests([("clean", [(1.0, 1), (1.0, -1)], triangle_emf())])
    wave = doublet_wave(tests, stop, [CLEAN, CLEAN])
    wave["v(out)"] = np.where(wave["time"] > 5.5 * bench.UI, VDD / 2, wave["v(out)"])
    with pytest.raises(BenchError, match="not settled"):
        bench.doublet_outcomes(wave, tests, VDD)


def result(key, share, sign, held, output=30.0, decision=20.0, locks=None):
    return {"key": key, "share": share, "sign": sign, "held": held, "locks": locks, "rings": True,
            "pin_mv": 100.0 * share, "output_ps": output, "decision_ps": decision}


def test_doublet_summary_takes_the_share_that_holds_from_below():
    print("held at both shares, at the larger only, at neither, at the smaller with the larger unjudged, and with "
          "one sign left unjudged")
    results = [result("both", 1.0, 1, True, 31.0), result("both", 1.0, -1, True, 30.0),
               result("both", 0.85, 1, True, 29.0), result("both", 0.85, -1, True, 28.0),
               result("top", 1.0, 1, True), result("top", 1.0, -1, True), result("top", 0.85, 1, False),
               result("top", 0.85, -1, None, locks=False),
               result("none", 1.0, 1, False), result("none", 1.0, -1, None), result("none", 0.85, 1, True),
               result("none", 0.85, -1, True),
               result("low", 0.85, 1, True, 27.0), result("low", 0.85, -1, True), result("low", 1.0, -1, None, locks=True),
               result("half", 1.0, 1, None), result("half", 1.0, -1, True, 29.0, 19.0)]
    shares = {"both": (1.0, 0.85), "top": (0.85, 1.0), "none": (1.0, 0.85), "low": (1.0, 0.85), "half": (1.0,)}
    summary = bench.doublet_summary(results, shares)
    assert summary["both"]["hold_share"] == pytest.approx(0.85)
    assert summary["both"]["output_ps"] == [29.0, 28.0]
    assert summary["top"]["hold_share"] == pytest.approx(0.85 ** 0.5) and not summary["top"]["locks"]
    assert summary["none"]["hold_share"] == pytest.approx(1.0 / 0.85)
    assert summary["none"]["output_ps"] is None
    assert summary["low"]["hold_share"] == pytest.approx(0.85) and summary["low"]["locks"]
    assert summary["low"]["output_ps"] == [27.0, 30.0]
    assert summary["half"]["hold_share"] == pytest.approx(1.0)
    assert summary["half"]["output_ps"] == [29.0, 29.0] and summary["half"]["decision_ps"] == [19.0, 19.0]
    assert summary["both"]["pin_mv"] == pytest.approx(100.0)


class StandIn:
    """A stand-in bench whose comparator takes every doublet of the cases named in lost as turning back for good
    and every other as a clean lobe, and counts its runs' tests."""

    vdd = VDD

    def __init__(self, lost=()):
        self.runs = []
        self.lost = lost
        self.plans = []

    def transient(self, name, pieces, stop, **options):
        tests = self.plans.pop(0)
        self.runs.append(len(tests))
        events, high = [], False
        for _, key, _, sign in tests:
            asked = high != (sign > 0)
            if not asked:
                events.append(QUIET)
            elif key in self.lost:
                events.append(TURNED_BACK)
            else:
                events.append(CLEAN)
                high = sign > 0
        return doublet_wave(tests, stop, events)


def test_doublet_run_splits_its_tests_and_runs_again_at_full_share(monkeypatch):
    print("twenty-four cases of three tests need 72 UIs, so they run in two decks, and the two that turn back at "
          "0.85 run again at their own voltage, rising and falling")
    stand_in = StandIn(lost=((3, 15.0), (4, 15.0)))
    made = bench.doublet_tests

    def recorded(cases, first_ui=bench.FIRST_TEST_UI):
        found = made(cases, first_ui)
        stand_in.plans.append(found[0])
        return found

    monkeypatch.setattr(bench, "doublet_tests", recorded)
    cases = [((level, 15.0), triangle_emf()) for level in range(1, 25)]
    summary = bench.doublet_run(stand_in, cases, 0.85, run_ui=70)
    assert stand_in.runs == [63, 9, 4]
    assert summary[1, 15.0]["hold_share"] == pytest.approx(0.85) and not summary[1, 15.0]["locks"]
    assert summary[3, 15.0]["hold_share"] == pytest.approx(1.0 / 0.85)
    assert summary[2, 15.0]["output_ps"] == pytest.approx([10.0, 10.0], abs=0.3)
    assert sorted(summary) == [(level, 15.0) for level in range(1, 25)]
    with pytest.raises(BenchError, match="twice"):
        bench.doublet_run(stand_in, cases[:1] * 2)
