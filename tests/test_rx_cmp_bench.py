"""Comparator bench measurement tests"""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from lane.measure import read_table

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("rx_cmp_bench", ROOT / "benches" / "rx_cmp_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
VDD = 0.7
COLUMNS = ["v(out)", "v(track)", "vin", "pre", "v(xcmp.late)", "v(xcmp.state)"]


def values(text, stop):
    """Breakpoints of a PWL text as arrays in seconds and volts."""
    words = text.split()
    times = np.array([float(w[:-1]) * 1e-12 for w in words[0::2]])
    return times, np.array([float(w) for w in words[1::2]])


def test_doublet_shape():
    points = bench.doublet(100e-12, 0.05, 10e-12, ratio=0.2, spread=5.0)
    times = np.array([p[0] for p in points])
    volts = np.array([p[1] for p in points])
    assert np.all(np.diff(times) > 0)
    assert volts.max() == pytest.approx(0.05) and times[volts.argmax()] == pytest.approx(100e-12)
    assert volts.min() == pytest.approx(-0.01) and times[volts.argmin()] == pytest.approx(130e-12)
    assert times[0] == pytest.approx(95e-12) and times[-1] == pytest.approx(155e-12)
    assert volts[0] == 0.0 and volts[-1] == pytest.approx(0.0, abs=1e-15)
    # The base width of the first lobe sits between its zeros
    assert times[np.argmin(np.abs(times - 105e-12))] == pytest.approx(105e-12)
    assert abs(volts[np.argmin(np.abs(times - 105e-12))]) < 1e-15
    with pytest.raises(bench.BenchError):
        bench.doublet(100e-12, 0.05, 0.0)


@pytest.mark.parametrize("width", [13e-12, 40e-12])
def test_doublet_second_lobe_returns_the_area(width):
    points = bench.doublet(0.0, 0.05, width)
    times = np.array([p[0] for p in points])
    volts = np.array([p[1] for p in points])
    segments = 0.5 * (volts[1:] + volts[:-1]) * np.diff(times)
    assert segments[segments > 0].sum() == pytest.approx(-segments[segments < 0].sum(), rel=0.05)
    assert times[-1] - width / 2 == pytest.approx(bench.SECOND_BASE)
    assert -volts.min() / volts.max() == pytest.approx(width / bench.SECOND_BASE)


def test_pwl_sums_overlapping_doublets():
    first = bench.doublet(100e-12, 0.05, 10e-12, ratio=0.2, spread=5.0)
    second = bench.doublet(130e-12, -0.04, 10e-12, ratio=0.2, spread=5.0)
    times, volts = values(bench.pwl([first, second], 300e-12), 300e-12)
    assert np.all(np.diff(times) > 0)
    assert np.interp(100e-12, times, volts) == pytest.approx(0.05)
    # The second doublet's peak sits on the first one's second lobe, at its deepest
    assert np.interp(130e-12, times, volts) == pytest.approx(-0.04 - 0.01, abs=1e-6)
    assert volts[-1] == 0.0


def test_pwl_rejects_backward_piece():
    with pytest.raises(bench.BenchError):
        bench.pwl([[(2e-12, 0.0), (1e-12, 0.1)]], 10e-12)


def test_track_source_edges_and_short_window():
    times, volts = values(bench.track_pwl(VDD, 500e-12, short={2: 30e-12}), 500e-12)
    level = np.interp([125e-12, 187.5e-12, 250e-12, 280e-12], times, volts)
    assert level == pytest.approx([VDD / 2, VDD / 2, VDD / 2, VDD / 2])
    assert np.interp(160e-12, times, volts) == pytest.approx(VDD)
    assert np.interp(290e-12, times, volts) == pytest.approx(0.0)
    assert np.interp(300e-12, times, volts) == pytest.approx(0.0)
    with pytest.raises(bench.BenchError):
        bench.track_pwl(VDD, 500e-12, short={2: 10e-12})


def test_trip_held_and_fell_back_from_files():
    held = read_table(CASES / "cmp_wave_held.txt", COLUMNS)
    back = read_table(CASES / "cmp_wave_fell_back.txt", COLUMNS)
    assert bench.trip_held(held["time"], held["v(out)"], VDD, 100e-12, 500e-12, True)
    assert not bench.trip_held(held["time"], held["v(out)"], VDD, 100e-12, 500e-12, False)
    assert not bench.trip_held(back["time"], back["v(out)"], VDD, 100e-12, 500e-12, True)
    assert bench.stayed(held["time"], held["v(out)"], VDD, 300e-12, 500e-12)
    assert not bench.stayed(back["time"], back["v(out)"], VDD, 100e-12, 500e-12)
    with pytest.raises(bench.BenchError):
        bench.trip_held(held["time"], held["v(out)"], VDD, 800e-12, 900e-12, True)


def test_blanking_end_against_next_window():
    held = read_table(CASES / "cmp_wave_held.txt", COLUMNS)
    margins = bench.blanking_end(held, VDD, 100e-12)
    # late settles at 230 ps and the next window opens at 249.5 ps
    assert margins == pytest.approx([19.5e-12], abs=0.5e-12)
    with pytest.raises(bench.BenchError):
        bench.blanking_end(held, VDD, 400e-12)


def test_peak_between_signs():
    time = np.linspace(0, 100e-12, 101)
    value = np.sin(2 * np.pi * time / 100e-12)
    top, when = bench.peak_between(time, value, 0, 100e-12, 1)
    low, when_low = bench.peak_between(time, value, 0, 100e-12, -1)
    assert top == pytest.approx(1.0, abs=1e-3) and when == pytest.approx(25e-12)
    assert low == pytest.approx(-1.0, abs=1e-3) and when_low == pytest.approx(75e-12)


@pytest.mark.parametrize("limit", [0.037, 0.2, 0.0131])
def test_threshold_finds_known_limit(limit):
    found = bench.threshold(lambda x: x >= limit, 0.01, 0.25, 12)
    assert found == pytest.approx(limit, abs=0.25 / 2 ** 11)


def test_threshold_edges():
    assert bench.threshold(lambda x: x > 1.0, 0.0, 0.5, 5) is None
    assert bench.threshold(lambda x: True, 0.1, 0.5, 5) == 0.1


def test_figures_parse_and_fail():
    log = "noise_gain = 0.8\nnoise_sigma_mv = 1.5\nother text\n"
    assert bench.figures(log, ["noise_gain", "noise_sigma_mv"]) == {"noise_gain": 0.8, "noise_sigma_mv": 1.5}
    with pytest.raises(bench.BenchError):
        bench.figures(log, ["noise_gain", "supply_ua"])
    with pytest.raises(bench.BenchError):
        bench.figures("noise_gain = \n", ["noise_gain"])


def test_static_log_rows():
    log = (CASES / "cmp_static_log.txt").read_text()
    codes = bench.trip_codes(log)
    assert sorted(codes) == [0, 15, 16, 31]
    figures = bench.trim_figures(codes)
    up, down, _ = codes[15]
    assert figures["hysteresis_mv"] == pytest.approx((up - down) / 2)
    assert figures["trim_step_mv"] == pytest.approx((codes[31][2] - codes[0][2]) / 31)
    assert figures["step_15_16_mv"] > 0
    rows = bench.delay_table(log)
    assert [row[0] for row in rows] == [5, 10, 15, 20, 40]
    assert rows[0][1] > rows[-1][1]
    assert len(bench.doublet_edges(log)) == 6


def test_trim_figures_reject_swapped_codes():
    codes = {15: (10.0, -12.0, -1.0), 16: (6.0, -16.0, -5.0), 0: (-50.0, -70.0, -60.0), 31: (70.0, 50.0, 60.0)}
    with pytest.raises(bench.BenchError):
        bench.trim_figures(codes)
    with pytest.raises(bench.BenchError):
        bench.trim_figures({15: (1.0, 2.0, 1.5), 16: (5.0, 1.0, 3.0)})
    with pytest.raises(bench.BenchError):
        bench.trim_figures({16: (5.0, 1.0, 3.0)})


def test_garbled_static_log_fails():
    log = (CASES / "cmp_static_log_garbled.txt").read_text()
    with pytest.raises(bench.BenchError):
        bench.delay_table(log)
    with pytest.raises(bench.BenchError):
        bench.figures(log, ["supply_ua"])


def test_offset_margin_both_orders():
    assert bench.offset_margin([5.0, -20.0], -60.0, 70.0) == pytest.approx(50.0)
    assert bench.offset_margin([-20.0, 5.0], -60.0, 70.0) == pytest.approx(50.0)
    assert bench.offset_margin([30.0, -2.0], -60.0, 70.0) == pytest.approx(30.0)
    assert bench.offset_margin([80.0], -60.0, 70.0) < 0
    with pytest.raises(bench.BenchError):
        bench.offset_margin([], -60.0, 70.0)
    with pytest.raises(bench.BenchError):
        bench.offset_margin([1.0], 60.0, -70.0)


def test_netlist_variants():
    text = (CASES / "cmp_netlist.spice").read_text()
    plain = bench.without_blanking(text)
    assert "NMhold_up_en hold_up state_b hold_src" in plain
    assert "NMhold_dn_en hold_dn state hold_src" in plain
    assert "late" not in " ".join(line for line in plain.split("\n") if line.startswith("NMhold_"))
    quiet = bench.for_noise(text)
    assert "NMlatch_tail latch_tail vss vss" in quiet
    assert "NMhold_tail hold_src vss vss" in quiet
    assert quiet.count(" nbias ") == text.count(" nbias ") - 2
    with pytest.raises(bench.BenchError):
        bench.without_blanking(text.replace("NMhold_dn_en", "NMother"))
    with pytest.raises(bench.BenchError):
        bench.for_noise(text.replace("NMlatch_tail", "NMtail9"))
    with pytest.raises(bench.BenchError):
        bench.for_noise(text.replace("NMhold_tail", "NMtail9"))


# Two-sided threshold search

@pytest.mark.parametrize("limit", [0.004, 0.05, 0.41])
def test_bracketed_search_finds_known_limit_from_either_side(limit):
    tried = []

    def passes(value):
        tried.append(value)
        return value >= limit

    found = bench.bracketed(passes, 0.05, 1.5, 10, 12)
    print(f"limit {limit}: found {found:.5f} after {len(tried)} runs")
    assert found == pytest.approx(limit, rel=1e-3)
    assert found >= limit
    assert any(value < limit for value in tried) and any(value >= limit for value in tried)


def test_bracketed_search_fails_without_a_bracket():
    with pytest.raises(bench.BenchError, match="no value fails"):
        bench.bracketed(lambda value: True, 0.05, 1.5, 4, 4)
    with pytest.raises(bench.BenchError, match="no value passes"):
        bench.bracketed(lambda value: False, 0.05, 1.5, 4, 4)
    with pytest.raises(bench.BenchError, match="no value passes"):
        bench.bracketed(lambda value: value > 1.0, 0.05, 1.5, 20, 4, ceiling=0.8)
    with pytest.raises(bench.BenchError):
        bench.bracketed(lambda value: True, 0.05, 1.0, 4, 4)
    with pytest.raises(bench.BenchError):
        bench.bracketed(lambda value: True, 0.9, 1.5, 4, 4, ceiling=0.8)


# Doublets of the driver at 15 um

def test_drive_lobes_read_the_table():
    lobes = bench.drive_lobes("ss", 15, CASES / "cmp_drive_lobes.json")
    assert lobes[0] == (1, pytest.approx(0.040), pytest.approx(10e-12), pytest.approx(0.9))
    assert [level for level, *_ in lobes] == [1, 2, 3]
    assert bench.drive_lobes("ss", 43, CASES / "cmp_drive_lobes.json")[2][1] == pytest.approx(0.055)
    with pytest.raises(bench.BenchError):
        bench.drive_lobes("ss", 28, CASES / "cmp_drive_lobes.json")
    with pytest.raises(bench.BenchError):
        bench.drive_lobes("ss", 15, CASES / "cmp_drive_lobes_garbled.json")
    with pytest.raises(bench.BenchError):
        bench.drive_lobes("ss", 15, CASES / "missing.json")


def test_held_pieces_force_each_slot_against_its_doublet():
    pieces, schedule, slots, stop = bench.held_pieces([(0.1, 10e-12, 0.5, 1), (0.2, 20e-12, 0.25, -1)])
    slot_ui = bench.HELD_FORCE_UI + bench.HELD_SETTLE_UI + bench.HELD_TEST_UI
    begin = bench.FIRST_HELD_UI * bench.UI
    assert schedule[0] == (0.0, bench.CENTRE_CODE)
    assert schedule[1] == (pytest.approx(begin), 31) and schedule[3][1] == 0
    assert schedule[2] == (pytest.approx(begin + bench.HELD_FORCE_UI * bench.UI), bench.CENTRE_CODE)
    start = begin + (bench.HELD_FORCE_UI + bench.HELD_SETTLE_UI) * bench.UI
    assert slots[0] == (pytest.approx(start), pytest.approx(start + bench.HELD_TEST_UI * bench.UI), 1)
    assert slots[1][0] == pytest.approx(start + slot_ui * bench.UI) and slots[1][2] == -1
    assert stop == pytest.approx(slots[-1][1] + bench.UI)
    for piece, (emf, width, ratio, sign), (start, _, _) in zip(pieces[1:], [(0.1, 10e-12, 0.5, 1), (0.2, 20e-12, 0.25, -1)],
                                                              slots):
        times = np.array([t for t, _ in piece])
        volts = np.array([v for _, v in piece])
        peak = np.argmax(sign * volts)
        assert times[peak] == pytest.approx(start + bench.LOBE_AFTER_RISE)
        assert volts[peak] == pytest.approx(sign * emf)
        assert -min(sign * volts) == pytest.approx(ratio * emf)
        area = np.sum(0.5 * (volts[1:] + volts[:-1]) * np.diff(times))
        assert abs(area) < 0.03 * emf * width / 2


STEP = 0.5e-12


def held_wave(slots, edges, stop):
    """Output forced against each slot's doublet, then switched at the given edge times (s) of each slot."""
    time = np.arange(0, stop, STEP)
    out = np.zeros_like(time)
    for (start, end, sign), moments in zip(slots, edges):
        inside = (time >= start - 250e-12) & (time < end)
        level = 0.0 if sign > 0 else VDD
        out[inside] = level
        for moment in moments:
            level = VDD - level
            out[inside & (time >= moment)] = level
    vin = np.zeros_like(time)
    for start, _, sign in slots:
        vin += sign * 0.1 * np.exp(-((time - start - bench.LOBE_AFTER_RISE) / 5e-12) ** 2)
    return {"time": time, "v(out)": out, "vin": vin}


def test_held_outcomes_known_answers_of_both_signs():
    _, _, slots, stop = bench.held_pieces([(0.1, 10e-12, 0.5, sign) for sign in (1, -1, 1, -1, 1, -1)])
    edges = []
    for start, _, _ in slots:
        edges.append([start + 30e-12])
    edges[2] = []
    edges[3] = []
    edges[4] = [slots[4][0] + 30e-12, slots[4][0] + 60e-12]
    edges[5] = [slots[5][0] + 30e-12, slots[5][0] + 60e-12]
    outcomes = bench.held_outcomes(held_wave(slots, edges, stop), slots, VDD)
    assert [verdict for verdict, _ in outcomes] == ["held", "held", "missed", "missed", "flipped", "flipped"]
    assert all(pin == pytest.approx(0.1, rel=1e-3) for _, pin in outcomes)


def test_held_outcomes_refuse_an_unforced_slot():
    _, _, slots, stop = bench.held_pieces([(0.1, 10e-12, 0.5, 1), (0.1, 10e-12, 0.5, -1)])
    wave = held_wave(slots, [[slots[0][0] + 30e-12], [slots[1][0] + 30e-12]], stop)
    wave["v(out)"][(wave["time"] > slots[1][0] - 20e-12) & (wave["time"] <= slots[1][0])] = 0.0
    with pytest.raises(bench.BenchError, match="not forced"):
        bench.held_outcomes(wave, slots, VDD)


@pytest.mark.parametrize("order", [1, -1])
def test_held_figures_in_either_order(order):
    rows = [("level 1", 1, 0.04, "missed"), ("level 2", 1, 0.12, "held"), ("level 3", -1, 0.30, "flipped"),
            ("level 3", 1, 0.29, "held"), ("level 4", 1, 0.45, "flipped")][::order]
    figures = bench.held_figures(rows)
    assert figures == {"largest_doublet_held_mv": pytest.approx(290.0), "doublets_flipped": 2,
                       "smallest_doublet_flipped_mv": pytest.approx(300.0)}
    assert bench.held_figures([("level 2", 1, 0.12, "held")])["smallest_doublet_flipped_mv"] is None
    with pytest.raises(bench.BenchError):
        bench.held_figures([("level 1", 1, 0.04, "missed"), ("level 4", 1, 0.45, "flipped")])


def test_delay_steps_return_slowly_before_the_next():
    pieces, edges, stop = bench.step_pieces(20e-3, -20e-3, 1.0, [5e-3, 40e-3])
    for piece, (_, rising, start) in zip(pieces[1:], edges):
        times = [t for t, _ in piece]
        assert times[0] == pytest.approx(start)
        assert times[-1] - times[-2] == pytest.approx(bench.STEP_RETURN)
        assert times[-1] < start + bench.STEP_SPACING
        assert (piece[1][1] > 0) == rising
    assert stop == pytest.approx(bench.STEP_AT + 4 * bench.STEP_SPACING)
