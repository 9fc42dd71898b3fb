"""Offset bench measurement tests"""
import importlib.util
import math
from pathlib import Path

import pytest

from lane import trim
from model import coil

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("offset", ROOT / "benches" / "offset.py")
offset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(offset)


def scan_states(code_up, code_down, codes=offset.SCAN):
    """Output states along a scan for a comparator with these trip codes, forced high before the first code."""
    states = []
    high = True
    for code in codes:
        if high and code >= code_down:
            high = False
        elif not high and code <= code_up:
            high = True
        states.append(high)
    return states


def ramp_windows():
    rate = 20e-3 / 1e-9
    up = offset.Window(-0.010, 0.010, rate)
    up.place(0.2e-9)
    down = offset.Window(0.010, -0.010, rate)
    down.place(1.3e-9)
    return up, down


def ramp_wave(name="offset_ramps_ok.txt"):
    wave = offset.read_wave(CASES / name, ["vin", "v(out)", "v(vdd)"])
    wave["out"] = wave["v(out)"]
    return wave


# Trip codes from the trim scan

@pytest.mark.parametrize("code_up, code_down, code", [(13, 19, 16), (3, 9, 6), (20, 30, 25), (0, 31, 16), (14, 19, 16), (15, 20, 18)])
def test_trip_codes_known_answer(code_up, code_down, code):
    print(f"scan with trip codes {code_up} and {code_down}")
    found = offset.trip_codes(True, scan_states(code_up, code_down))
    assert found == (code_up, code_down)
    assert offset.trim_code(*found) == code


def test_trip_codes_not_swapped():
    assert offset.trip_codes(True, scan_states(5, 25)) != (25, 5)


@pytest.mark.parametrize("code_up, code_down, why", [(-1, 19, "up-trip"), (31, 40, "down-trip"), (10, 32, "down-trip")])
def test_trip_code_outside_range_fails(code_up, code_down, why):
    with pytest.raises(trim.TrimError, match=why):
        offset.trip_codes(True, scan_states(code_up, code_down))


def test_output_low_at_code_zero_fails():
    states = scan_states(13, 19)
    states[trim.CODES - 1] = False
    with pytest.raises(trim.TrimError):
        offset.trip_codes(True, states)


def test_output_not_forced_high_fails():
    with pytest.raises(trim.TrimError, match="forcing"):
        offset.trip_codes(False, scan_states(13, 19))


def test_short_scan_fails():
    with pytest.raises(offset.OffsetError):
        offset.trip_codes(True, scan_states(13, 19)[:-1])


# Coarse scan and its refinement

def test_scan_codes():
    assert offset.scan_codes(1) == [31, *range(30, -1, -1), *range(1, 32)]
    assert offset.scan_codes(4) == [31, 27, 23, 19, 15, 11, 7, 3, 0, 4, 8, 12, 16, 20, 24, 28, 31]


def test_coarse_trip_codes_known_answer():
    found = offset.trip_codes(True, scan_states(13, 19, offset.COARSE), offset.COARSE)
    assert found == (11, 20)


@pytest.mark.parametrize("code_up", range(0, 30))
def test_refined_trips_match_full_scan(code_up):
    for code_down in range(code_up + 1, 32):
        coarse = offset.trip_codes(True, scan_states(code_up, code_down, offset.COARSE), offset.COARSE)
        codes, turn = offset.refine_codes(*coarse)
        found = offset.refined_trips(True, scan_states(code_up, code_down, codes), codes, turn)
        assert found == offset.trip_codes(True, scan_states(code_up, code_down)) == (code_up, code_down)
    print(f"up-trip code {code_up}: refined scan agrees with the full scan")


def test_refine_codes_known_answer():
    codes, turn = offset.refine_codes(11, 20)
    assert codes == [31, 16, 15, 14, 13, 12, 11, 10, 15, 16, 17, 18, 19, 20, 21]
    assert codes[turn] == 15


@pytest.mark.parametrize("code_up, code_down", [(24, 28), (3, 19), (13, 8 + 1), (13, 27)])
def test_refine_outside_coarse_block_gives_none(code_up, code_down):
    codes, turn = offset.refine_codes(11, 20)
    assert offset.refined_trips(True, scan_states(code_up, code_down, codes), codes, turn) is None


def test_refine_not_forced_or_short_fails():
    codes, turn = offset.refine_codes(11, 20)
    states = scan_states(13, 19, codes)
    assert offset.refined_trips(False, states, codes, turn) is None
    with pytest.raises(offset.OffsetError):
        offset.refined_trips(True, states[:-1], codes, turn)


# Trip points from the ramps

def test_trip_points_known_answer():
    up, down = ramp_windows()
    wave = ramp_wave()
    trip_up, edges_up = offset.trip_point(wave, up, 0.35)
    trip_down, edges_down = offset.trip_point(wave, down, 0.35)
    assert (edges_up, edges_down) == (1, 1)
    print(f"trips {trip_up * 1e3:.3f} and {trip_down * 1e3:.3f} mV")
    assert trip_up == pytest.approx(4.0e-3, abs=0.05e-3)
    assert trip_down == pytest.approx(-6.0e-3, abs=0.05e-3)
    assert offset.midpoint(trip_up, trip_down) == pytest.approx(-1.0e-3, abs=0.05e-3)


def test_trip_after_output_pulses_is_the_last_crossing():
    up, _ = ramp_windows()
    trip_up, edges = offset.trip_point(ramp_wave("offset_ramps_chatter.txt"), up, 0.35)
    assert trip_up == pytest.approx(4.0e-3, abs=0.05e-3)
    assert edges == 5


def test_output_that_never_holds_fails():
    up, _ = ramp_windows()
    with pytest.raises(offset.TripError):
        offset.trip_point(ramp_wave("offset_ramps_unheld.txt"), up, 0.35)


def test_trip_outside_window_gives_none():
    up, down = ramp_windows()
    wave = ramp_wave()

    # Start the up window after the output has already risen
    late = offset.Window(-0.010, 0.010, up.rate)
    late.place(1.0e-9)
    assert offset.trip_point(wave, late, 0.35) is None

    # End the down window before the output falls
    short = offset.Window(0.010, -0.010, down.rate)
    short.place(1.3e-9)
    short.end = 2.0e-9
    assert offset.trip_point(wave, short, 0.35) is None


def test_output_lost_in_park_is_found():
    wave = ramp_wave()
    up, down = ramp_windows()
    held = offset.Section(16, up, down, parks=[(1.22e-9, 1.28e-9, 0.02, True), (2.32e-9, 2.38e-9, -0.01, False)])
    assert offset.unheld(wave, held, 0.35) is None

    # Reach the park's side late inside the park, which is a trip outside the window
    late = offset.Section(16, up, down, parks=[(0.85e-9, 0.95e-9, 0.004, True)])
    assert offset.unheld(wave, late, 0.35) is None

    # Leave the park's side inside the park
    lost = offset.Section(16, up, down, parks=[(1.22e-9, 1.28e-9, 0.02, True), (0.85e-9, 0.95e-9, 0.004, False)])
    assert offset.unheld(wave, lost, 0.35) == pytest.approx(0.004)


def test_missed_side_known_answer():
    wave = ramp_wave()
    rate = 20e-3 / 1e-9

    # Output rose during the move onto the window
    late = offset.Window(-0.010, 0.010, rate)
    late.place(0.93e-9)
    assert offset.missed_side(wave, late, 0.35) == -1

    # Window ends before the output rises
    short = offset.Window(-0.010, 0.010, rate)
    short.place(0.2e-9)
    short.end = 0.6e-9
    assert offset.missed_side(wave, short, 0.35) == 1

    # Output already high in the park before the window
    unreset = offset.Window(-0.010, 0.010, rate)
    unreset.place(1.0e-9)
    assert offset.missed_side(wave, unreset, 0.35) == 0

    # Down window that ends before the output falls
    down = offset.Window(0.010, -0.010, rate)
    down.place(1.3e-9)
    down.end = 2.0e-9
    assert offset.missed_side(wave, down, 0.35) == 1


def test_missed_side_outside_run_fails():
    early = offset.Window(-0.010, 0.010, 20e-3 / 1e-9)
    early.place(0.01e-9)
    with pytest.raises(offset.OffsetError):
        offset.missed_side(ramp_wave(), early, 0.35)


@pytest.mark.parametrize("rising, side, start, stop", [
    (True, 1, 8e-3, 25e-3), (True, -1, -25e-3, -8e-3), (False, 1, -8e-3, -25e-3), (False, -1, 25e-3, 8e-3),
    (True, 0, -10e-3, 10e-3)])
def test_moved_window_known_answer(rising, side, start, stop):
    old = offset.Window(-0.010, 0.010, 30e-3 / 1e-9) if rising else offset.Window(0.010, -0.010, 30e-3 / 1e-9)
    new = offset.moved(old, side)
    assert (new.start, new.stop) == (pytest.approx(start), pytest.approx(stop))
    assert new.rate == old.rate and new.rising == rising


def test_moved_wide_window_reaches_half_its_width():
    new = offset.moved(offset.Window(-0.040, 0.040, 30e-3 / 1e-9), 1)
    assert (new.start, new.stop) == (pytest.approx(0.038), pytest.approx(0.080))


def test_window_outside_run_fails():
    wave = ramp_wave()
    beyond = offset.Window(-0.010, 0.010, 20e-3 / 1e-9)
    beyond.place(5e-9)
    with pytest.raises(offset.OffsetError):
        offset.trip_point(wave, beyond, 0.35)


@pytest.mark.parametrize("name", ["offset_ramps_garbled.txt", "offset_ramps_no_output.txt",
                                  "offset_ramps_backwards.txt", "absent.txt"])
def test_bad_waveform_fails(name):
    with pytest.raises(offset.OffsetError):
        ramp_wave(name)


def test_midpoint_rejects_crossed_or_missing_trips():
    with pytest.raises(offset.TripError):
        offset.midpoint(-2e-3, 3e-3)
    with pytest.raises(offset.OffsetError):
        offset.midpoint(math.nan, -3e-3)


# Worst over seeds

@pytest.mark.parametrize("values", [[1e-3, -5e-3, 3e-3], [-5e-3, 3e-3, 1e-3], [3e-3, 1e-3, -5e-3]])
def test_worst_by_magnitude_in_any_order(values):
    assert offset.worst(values) == pytest.approx(5e-3)


@pytest.mark.parametrize("values", [[5e-3, -1e-3], [-1e-3, 5e-3]])
def test_worst_positive_in_any_order(values):
    assert offset.worst(values) == pytest.approx(5e-3)


@pytest.mark.parametrize("values", [[], [1e-3, math.nan], [1e-3, None]])
def test_worst_of_nothing_fails(values):
    with pytest.raises(offset.OffsetError):
        offset.worst(values)


# Ramp plan and windows

def test_plan_places_windows_in_order():
    estimate = offset.Estimate(steps=[4e-3], hysteresis=[20e-3 / 6])
    sections = [offset.section_for(code, 13, 19, estimate, rate)
                for code, rate in ((16, offset.RESIDUAL_RATE), (20, offset.BEFORE_RATE))]
    points, codes, stop = offset.plan(sections)
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert times[-1] == pytest.approx(stop)
    assert codes[0] == (0.0, 16) and codes[1][1] == 20
    assert codes[1][0] < sections[1].up.begin
    for section in sections:
        for window in (section.up, section.down):
            assert window.end - window.begin == pytest.approx(abs(window.stop - window.start) / window.rate)
            assert (window.begin, window.start) in points and (window.end, window.stop) in points
        assert section.up.rising and not section.down.rising
        (high_begin, _, high, _), (low_begin, _, low, _) = section.parks
        assert section.up.end < high_begin < section.down.begin < section.down.end < low_begin
        assert high > section.up.stop and low < section.down.stop


def test_plan_approaches_each_window_slowly():
    estimate = offset.Estimate(steps=[4e-3], hysteresis=[20e-3 / 6])
    sections = [offset.section_for(16, 13, 19, estimate, offset.RESIDUAL_RATE)]
    points, _, _ = offset.plan(sections)
    for window in (sections[0].up, sections[0].down):
        index = points.index((window.begin, window.start))
        (before, level), (after, _) = points[index - 1], points[index]
        print(f"approach of {abs(window.start - level) * 1e3:.1f} mV over {(after - before) * 1e12:.0f} ps")
        assert abs(window.start - level) / (after - before) == pytest.approx(offset.APPROACH_RATE, rel=1e-6)
    assert offset.approach(0.0, 1e-3) == offset.MOVE
    assert offset.approach(0.03, -0.03) == pytest.approx(0.06 / offset.APPROACH_RATE)


def test_plan_with_one_window_clears_known_trips():
    rate = offset.RESIDUAL_RATE
    up_only = offset.Section(16, up=offset.Window(0.005, 0.025, rate), clear=[-0.020])
    down_only = offset.Section(20, down=offset.Window(0.030, 0.010, rate), clear=[0.040])
    assert up_only.park_levels() == (pytest.approx(-0.050), pytest.approx(0.055))
    assert down_only.park_levels() == (pytest.approx(-0.020), pytest.approx(0.070))
    points, codes, stop = offset.plan([up_only, down_only])
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert (up_only.up.begin, 0.005) in points and (down_only.down.end, 0.010) in points
    (high_begin, _, high, _), (low_begin, _, low, _) = up_only.parks
    assert up_only.up.end < high_begin < low_begin and (high, low) == (pytest.approx(0.055), pytest.approx(-0.050))
    assert codes[1][1] == 20 and times[-1] == pytest.approx(stop)

    # Hold two decisions on a park reached without a window
    arrival = down_only.parks[0][0] - offset.DECIDE
    assert any(time == pytest.approx(arrival) and value == pytest.approx(0.070) for time, value in points)
    arrival = up_only.parks[1][0] - offset.DECIDE
    assert any(time == pytest.approx(arrival) and value == pytest.approx(-0.050) for time, value in points)


def test_section_without_windows_fails():
    with pytest.raises(offset.OffsetError):
        offset.Section(16).park_levels()


def test_ramp_codes_add_a_step_code_until_enough_steps_are_learnt():
    assert offset.ramp_codes(14, 0) == [14, offset.MIDDLE, offset.MIDDLE + offset.STEP_SPAN]
    assert offset.ramp_codes(19, 1) == [19, offset.MIDDLE, offset.MIDDLE - offset.STEP_SPAN]
    assert offset.ramp_codes(offset.MIDDLE, 2) == [offset.MIDDLE, offset.MIDDLE - offset.STEP_SPAN]
    assert offset.ramp_codes(14, offset.STEP_SAMPLES) == [14, offset.MIDDLE]
    assert offset.ramp_codes(offset.MIDDLE, offset.STEP_SAMPLES) == [offset.MIDDLE]
    estimate = offset.Estimate()
    estimate.learn(11, 19, {15: (21e-3, -19e-3), 16: (24e-3, -16e-3), 24: (43.5e-3, 3.5e-3)})
    assert estimate.steps == [pytest.approx(2.5e-3)]


def test_predicted_trips_known_answer():
    estimate = offset.Estimate(steps=[4e-3], hysteresis=[20e-3 / 6])
    up, down = offset.predicted_trips(19, 13, 19, estimate)
    assert up == pytest.approx(32e-3)
    assert down == pytest.approx(-8e-3)


def test_estimate_learns_step_from_midpoints():
    estimate = offset.Estimate()
    estimate.learn(13, 19, {18: (21e-3, -19e-3), 14: (5e-3, -35e-3)})
    assert estimate.step == pytest.approx(4e-3)
    assert estimate.half(13, 19) == pytest.approx(20e-3)


# Coil stand-in from the coil model

def test_coil_stand_in_matches_model():
    text = offset.coil_stand_in()
    values = {}
    for line in text.split("\n"):
        name, *_, value = line.split()
        values[name] = float(value.strip("{}").split("*")[0])
    inductance = values["Lcoil_p"] + values["Lcoil_n"] + 2 * values["Kcoil"] * math.sqrt(values["Lcoil_p"] * values["Lcoil_n"])
    print(f"coil stand-in {inductance * 1e12:.1f} pH, {values['Rcoil_p'] + values['Rcoil_n']:.2f} ohm")
    assert inductance == pytest.approx(coil.self_inductance(coil.RX_COIL), rel=1e-4)
    assert values["Rcoil_p"] + values["Rcoil_n"] == pytest.approx(coil.resistance(coil.RX_COIL), rel=1e-4)
    substrate = sum(value for name, value in values.items() if name.startswith("Csub"))
    assert substrate * 1e15 == pytest.approx(coil.capacitance(coil.RX_COIL)["substrate"] + 2 * 0.8865, rel=1e-3)


# Stalled decks

STALL_LOG = 'doAnalyses: TRAN:  Timestep too small; time = {when:g}, timestep = 1e-23: trouble with node "nbias"\n'


def stalling_bench(monkeypatch, tmp_path, stalls):
    """Bench whose ngspice stalls at the given times (s) in turn, then finishes; returns the bench and its runs."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    bench = offset.Bench(tmp_path / "header.spice", netlist, tmp_path)
    runs = []
    stalls = list(stalls)

    def run(deck, folder, name):
        runs.append(deck)
        when = stalls.pop(0) if stalls else "ok"
        if when != "ok":
            (folder / f"{name}.log").write_text(STALL_LOG.format(when=when) if when is not None else "garbled\n")
            raise offset.ngspice.SimulationError(f"{name}.sp: exit 0, ['Timestep too small']")
        return ""

    monkeypatch.setattr(offset.ngspice, "run", run)
    return bench, runs


def make_deck(breaks):
    return "title\ntran STEP 3n uic\nVemf emf_p emf_n " + offset.pwl(offset.with_breaks([(0.0, 0.0), (3e-9, 0.03)], breaks))


def step_of(deck):
    return deck.split("tran ")[1].split()[0]


def test_stall_reruns_same_step_with_corner_past_it(monkeypatch, tmp_path):
    bench, runs = stalling_bench(monkeypatch, tmp_path, [1.1836e-9])
    bench.simulate("trim", make_deck, tmp_path, "coarse")
    print(f"decks run: {[step_of(deck) for deck in runs]}")
    first = offset.STEPS["trim"][0]
    assert [step_of(deck) for deck in runs] == [first, first]
    assert "1184.100p 0.0118" in runs[1] and "1184.100p" not in runs[0]


def test_stall_cleared_by_a_corner_does_not_stick(monkeypatch, tmp_path):
    bench, runs = stalling_bench(monkeypatch, tmp_path, [1.1836e-9])
    bench.simulate("trim", make_deck, tmp_path, "coarse")
    bench.simulate("trim", make_deck, tmp_path, "refine")
    first = offset.STEPS["trim"][0]
    assert [step_of(deck) for deck in runs] == [first, first, first]
    assert "1184.100p" not in runs[2]


def test_later_decks_start_finer_after_enough_stalled_decks(monkeypatch, tmp_path):
    count = offset.DROP_AFTER["trim"]
    bench, runs = stalling_bench(monkeypatch, tmp_path, [1.1836e-9, "ok"] * count)
    for _ in range(count + 1):
        bench.simulate("trim", make_deck, tmp_path, "coarse")
    first, finer = offset.STEPS["trim"][:2]
    print(f"steps of the decks: {[step_of(deck) for deck in runs]}")
    assert [step_of(deck) for deck in runs] == [first, first] * count + [finer]


def test_stall_that_does_not_move_goes_finer_for_later_decks_too(monkeypatch, tmp_path):
    bench, runs = stalling_bench(monkeypatch, tmp_path, [1.1836e-9, 1.1836e-9])
    bench.simulate("trim", make_deck, tmp_path, "coarse")
    bench.simulate("trim", make_deck, tmp_path, "refine")
    first, finer = offset.STEPS["trim"][:2]
    assert [step_of(deck) for deck in runs] == [first, first, finer, finer]
    assert "1184.100p" not in runs[2]


def test_stalls_are_limited_by_count(monkeypatch, tmp_path):
    times = [1e-9 + 0.1e-9 * index for index in range(offset.STALLS + 1)]
    bench, runs = stalling_bench(monkeypatch, tmp_path, times)
    bench.simulate("ramps", make_deck, tmp_path, "ramps0")
    first, finer = offset.STEPS["ramps"][:2]
    assert [step_of(deck) for deck in runs] == [first] * (offset.STALLS + 1) + [finer]
    assert runs[offset.STALLS].count("p 0.0") == offset.STALLS + 1


def test_stall_without_a_time_goes_finer(monkeypatch, tmp_path):
    bench, runs = stalling_bench(monkeypatch, tmp_path, [None])
    bench.simulate("trim", make_deck, tmp_path, "coarse")
    assert [step_of(deck) for deck in runs] == list(offset.STEPS["trim"][:2])


def test_stall_at_every_step_is_raised(monkeypatch, tmp_path):
    bench, runs = stalling_bench(monkeypatch, tmp_path, [1e-9, 1e-9] * (len(offset.STEPS["ramps"]) + 1))
    with pytest.raises(offset.ngspice.SimulationError):
        bench.simulate("ramps", make_deck, tmp_path, "ramps0")
    assert [step_of(deck) for deck in runs] == [step for step in offset.STEPS["ramps"] for _ in range(2)]

    # Try the finest step again on the next deck
    runs.clear()
    with pytest.raises(offset.ngspice.SimulationError):
        bench.simulate("ramps", make_deck, tmp_path, "ramps0")
    assert [step_of(deck) for deck in runs] == [offset.STEPS["ramps"][-1]] * 2


def test_other_simulation_failure_is_raised(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    bench = offset.Bench(tmp_path / "header.spice", netlist, tmp_path)

    def run(deck, folder, name):
        raise offset.ngspice.SimulationError("scan.sp: exit 1, ['unknown subckt']")

    monkeypatch.setattr(offset.ngspice, "run", run)
    with pytest.raises(offset.ngspice.SimulationError):
        bench.simulate("ramps", make_deck, tmp_path, "ramps0")


def test_stall_time_known_answer(tmp_path):
    log = tmp_path / "scan.log"
    log.write_text("Reference value :  2.8e-10" + STALL_LOG.format(when=3.0596e-9) + "tran simulation(s) aborted\n")
    assert offset.stall_time(log) == pytest.approx(3.0596e-9, rel=1e-9)


@pytest.mark.parametrize("text", ["tran simulation(s) aborted\n", STALL_LOG.replace("{when:g}", "x.5e-9"),
                                  STALL_LOG.replace("{when:g}", "-1e-9")])
def test_stall_time_garbled_fails(tmp_path, text):
    log = tmp_path / "scan.log"
    log.write_text(text)
    with pytest.raises(offset.OffsetError):
        offset.stall_time(log)


def test_stall_time_missing_log_fails(tmp_path):
    with pytest.raises(offset.OffsetError):
        offset.stall_time(tmp_path / "absent.log")


# Corners that leave the waveform unchanged

def test_with_breaks_known_answer():
    points = [(0.0, 0.0), (1e-9, 0.010), (2e-9, -0.010)]
    found = offset.with_breaks(points, [1.5e-9, 0.25e-9])
    assert found == [(0.0, 0.0), (0.25e-9, pytest.approx(0.0025)), (1e-9, 0.010), (1.5e-9, pytest.approx(0.0)),
                     (2e-9, -0.010)]
    assert offset.with_breaks(points, [3e-9])[-1] == (3e-9, -0.010)
    assert offset.with_breaks(points, [1e-9]) == points
    assert offset.with_breaks(points, []) == points


@pytest.mark.parametrize("when", [0.0, -1e-9, math.nan])
def test_with_breaks_outside_waveform_fails(when):
    with pytest.raises(offset.OffsetError):
        offset.with_breaks([(0.0, 0.0), (1e-9, 0.010)], [when])


def test_trim_deck_corner_keeps_the_input():
    plain = offset.trim_deck("t", "cells", "header", 2e-9, offset.COARSE)
    broken = offset.trim_deck("t", "cells", "header", 2e-9, offset.COARSE, [1.2345e-9])
    emf = [line for line in broken.split("\n") if line.startswith("Vemf")][0]
    assert "1234.500p 0 " in emf or emf.endswith("1234.500p 0)")
    assert [line for line in plain.split("\n") if not line.startswith("Vemf")] == \
           [line for line in broken.split("\n") if not line.startswith("Vemf")]
