"""Deskew bench measurements"""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from lane.measure import MeasureError, read_table

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SPEC = importlib.util.spec_from_file_location("deskew", ROOT / "benches" / "deskew.py")
deskew = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(deskew)

VDD = 0.7
WINDOWS = [0.0, 750e-12, 1500e-12]


def delays_of(name):
    table = read_table(CASES / name, ["v(ckin)", "v(cka)"])
    return deskew.code_delays(table["time"], table["v(ckin)"], table["v(cka)"], VDD / 2, WINDOWS)


def test_delay_of_each_window():
    print("deskew: known delays 100, 104.5 and 110 ps")
    delays = delays_of("deskew_ok.txt")
    assert np.allclose(np.array(delays) * 1e12, [100.0, 104.5, 110.0], atol=0.05)


def test_step_and_range_of_known_delays():
    print("deskew: step and range")
    delays = delays_of("deskew_ok.txt")
    step, span = deskew.figures({"nominal": {"cka": delays}})
    assert step[0] * 1e12 == pytest.approx(5.5, abs=0.05)
    assert span[0] * 1e12 == pytest.approx(10.0, abs=0.05)


def test_falling_delays_give_a_negative_range():
    print("deskew: delay falling with the code")
    step, span = deskew.figures({"nominal": {"cka": [110e-12, 104.5e-12, 100e-12]}})
    assert step[0] * 1e12 == pytest.approx(5.5)
    assert span[0] < 0


@pytest.mark.parametrize("order", [0, 1])
def test_worst_seed_and_pin_in_either_order(order):
    print(f"deskew: worst of two runs, order {order}")
    even = {"cka": [0.0, 4e-12, 8e-12, 12e-12]}
    uneven = {"ckb": [0.0, 3e-12, 10e-12, 11e-12]}
    runs = [("seed1", even), ("seed2", uneven)]
    if order:
        runs.reverse()
    step, span = deskew.figures(dict(runs))
    assert step[0] == pytest.approx(7e-12) and step[1:] == ("seed2", "ckb")
    assert span[0] == pytest.approx(11e-12) and span[1:] == ("seed2", "ckb")


def test_unwrap_across_a_period():
    print("deskew: delays that wrap at one period")
    delays = deskew.unwrap([240e-12, 246e-12, 2e-12, 8e-12])
    assert np.allclose(np.array(delays) * 1e12, [240, 246, 252, 258])


def test_pin_capacitance_of_a_known_charge():
    print("deskew: pin capacitance from charge over swing")
    time = np.arange(0, 1.6e-9, 0.5e-12)
    phase = np.mod(time - 300e-12, 250e-12)
    clock = VDD * np.clip(np.minimum(phase / 20e-12, (145e-12 - phase) / 20e-12), 0, 1)
    slope = np.gradient(clock, time)
    table = {"time": time, "v(ck)": clock, "i(vsamp)": 0.5e-15 * slope, "i(vdiv)": 0.25e-15 * slope,
             "i(vwin)": 1.2e-15 * slope}
    pins = deskew.pin_capacitance(table, VDD)
    assert pins["rx_samp"] == pytest.approx(0.5e-15, rel=0.03)
    assert pins["clk_div2"] == pytest.approx(0.25e-15, rel=0.03)
    assert pins["clk_window"] == pytest.approx(1.2e-15, rel=0.03)


def test_dead_output_fails():
    print("deskew: output that never toggles")
    with pytest.raises(deskew.DeskewError):
        delays_of("deskew_dead.txt")


@pytest.mark.parametrize("name", ["deskew_garbled.txt", "deskew_absent.txt"])
def test_bad_waveform_fails(name):
    print(f"deskew: refused {name}")
    with pytest.raises(MeasureError):
        delays_of(name)


def test_empty_run_fails():
    print("deskew: nothing to judge")
    with pytest.raises(deskew.DeskewError):
        deskew.figures({})
    with pytest.raises(deskew.DeskewError):
        deskew.figures({"nominal": {"cka": [1e-12]}})


def test_missing_environment_fails(monkeypatch):
    print("deskew: sign-off variables missing")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(deskew.DeskewError):
        deskew.environment()


def test_header_seed_is_dropped(tmp_path):
    print("deskew: corner header without its seed")
    header = tmp_path / "corner.spice"
    header.write_text("* ss\n.include models.pm\n.option seed=1 \n.options seed=7 reltol=1e-4\n.temp 100\n")
    text = deskew.own_header(header, tmp_path).read_text()
    assert "seed" not in text
    assert ".options reltol=1e-4" in text.replace("  ", " ")
    assert ".include models.pm" in text and ".temp 100" in text


@pytest.mark.parametrize("missing", [True, False])
def test_dropped_or_extra_pulse_fails(missing):
    print(f"deskew: clock with a {'dropped' if missing else 'extra'} pulse")
    table = read_table(CASES / "deskew_ok.txt", ["v(ckin)", "v(cka)"])
    time, output = table["time"], table["v(cka)"].copy()
    if missing:
        output[(time > 1090e-12) & (time < 1230e-12)] = 0.0
    else:
        output[(time > 1300e-12) & (time < 1320e-12)] = VDD
    with pytest.raises(deskew.DeskewError):
        deskew.code_delays(time, table["v(ckin)"], output, VDD / 2, WINDOWS)


def test_netlist_without_the_window_fails(tmp_path, monkeypatch):
    print("deskew: a netlist without clk_window is refused before any run")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt clk_buf a y vdd vss\n.ends\n.subckt rx_samp d ck q vdd vss\n.ends\n"
                       ".subckt clk_div2 ck q qb vdd vss\n.ends\n")
    ran = []
    monkeypatch.setattr(deskew.ngspice, "run", lambda *args, **kwargs: ran.append(args))
    with pytest.raises(deskew.DeskewError, match="clk_window"):
        deskew.run_loads(tmp_path / "header.spice", netlist, tmp_path, VDD)
    assert not ran


def test_load_run_without_a_pin_current_fails():
    print("deskew: a load run that wrote no window current is refused")
    time = np.arange(0, 1.6e-9, 0.5e-12)
    phase = np.mod(time - 300e-12, 250e-12)
    clock = VDD * np.clip(np.minimum(phase / 20e-12, (145e-12 - phase) / 20e-12), 0, 1)
    slope = np.gradient(clock, time)
    table = {"time": time, "v(ck)": clock, "i(vsamp)": 0.5e-15 * slope, "i(vdiv)": 0.25e-15 * slope}
    with pytest.raises(deskew.DeskewError, match="i\\(vwin\\)"):
        deskew.pin_capacitance(table, VDD)
