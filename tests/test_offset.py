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


def scan_states(code_up, code_down):
    """Output states along the scan for a comparator with these trip codes."""
    states = []
    high = True
    for index, code in enumerate(offset.SCAN):
        if index == 0:
            high = code < code_down
        elif index < trim.CODES:
            high = high or code <= code_up
        else:
            high = high and code < code_down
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

@pytest.mark.parametrize("code_up, code_down, code", [(13, 19, 16), (3, 9, 6), (20, 30, 25), (0, 31, 15), (14, 19, 16)])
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
    sections = [offset.section_for(code, 13, 19, estimate, rate, 1.0)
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


# Step fallback

def test_collapsed_step_reruns_finer_and_stays_finer(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    bench = offset.Bench(tmp_path / "header.spice", netlist, tmp_path)
    tried = []

    def run(deck, folder, name):
        step = deck.split("tran ")[1].split()[0]
        tried.append(step)
        if step == offset.STEPS["trim"][0]:
            raise offset.ngspice.SimulationError("scan.sp: exit 0, ['Timestep too small']")
        return ""

    monkeypatch.setattr(offset.ngspice, "run", run)
    bench.simulate("trim", "title\ntran STEP 1n uic\n", tmp_path, "scan")
    bench.simulate("trim", "title\ntran STEP 1n uic\n", tmp_path, "scan")
    assert tried == [offset.STEPS["trim"][0], offset.STEPS["trim"][1], offset.STEPS["trim"][1]]


def test_other_simulation_failure_is_raised(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    bench = offset.Bench(tmp_path / "header.spice", netlist, tmp_path)

    def run(deck, folder, name):
        raise offset.ngspice.SimulationError("scan.sp: exit 1, ['unknown subckt']")

    monkeypatch.setattr(offset.ngspice, "run", run)
    with pytest.raises(offset.ngspice.SimulationError):
        bench.simulate("ramps", "title\ntran STEP 1n uic\n", tmp_path, "ramps0")
