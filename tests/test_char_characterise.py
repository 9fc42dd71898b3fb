"""Characterisation for the model: driver scaling, doublets, clock path and environment tests"""
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import tx_drv_bench  # noqa: E402
from lane import clock_path  # noqa: E402
from model import characterise, levels  # noqa: E402
from model.characterise import CharacteriseError  # noqa: E402

VDD = 0.7
DRIVER = """* Binary-weighted coil driver
.subckt tx_drv d drive0 drive1 drive2 drive3 drive4 drive5 coil vdd vss
Nbuf1_p data d vdd vdd pmos_slvt l=20n nfin=6
Nbuf1_n data d vss vss nmos_slvt l=20n nfin=6
xunit0 data drive0 coil vdd vss tx_drv_unit weight=1
xunit1 data drive1 coil vdd vss tx_drv_unit weight=2
xunit2 data drive2 coil vdd vss tx_drv_unit weight=4
xunit3 data drive3 coil vdd vss tx_drv_unit weight=8
xunit4 data drive4 coil vdd vss tx_drv_unit weight=16
xunit5 data drive5 coil vdd vss tx_drv_unit weight=32
.ends tx_drv
"""


def figures(first, width=20.0, second=0.5):
    return {"first_mv": first, "width_ps": width, "second_ratio": second, "rise_first_mv": first * 1.1,
            "fall_first_mv": first, "current_ma": 10.0, "current_width_ps": 12.0, "energy_pj_per_bit": 0.1}


def test_distance_ratio_of_anchor_levels_between_them():
    print("15 um takes 5.0 times 43 um at level 1 and 4.8 times at level 15; level 8 takes 4.9 times")
    main = {level: figures(10.0 * level) for level in range(1, 16)}
    anchors = {(1, 15.0): figures(50.0, 21.0, 0.45), (15, 15.0): figures(720.0, 20.0, 0.5)}
    factors = characterise.distance_factors(anchors, main)
    assert factors[15.0][1]["first_mv"] == pytest.approx(5.0)
    assert factors[15.0][15]["first_mv"] == pytest.approx(4.8)
    level8 = characterise.scaled(main[8], factors[15.0], 8)
    assert level8["first_mv"] == pytest.approx(80.0 * 4.9)
    assert level8["width_ps"] == pytest.approx(20.0 * (1.05 + 1.0) / 2)
    assert level8["second_ratio"] == pytest.approx(0.5 * (0.9 + 1.0) / 2)
    assert "current_ma" not in level8


def test_driver_rows_say_which_lobes_were_simulated():
    main = {level: figures(10.0 * level) for level in range(1, 16)}
    runs = {(level, 43.0): main[level] for level in range(1, 16)}
    anchors = {}
    for level in (1, 11, 15):
        for distance, ratio in ((15.0, 5.0), (28.0, 2.0), (59.0, 0.5)):
            runs[level, distance] = figures(10.0 * level * ratio)
            anchors[level, distance] = runs[level, distance]
    factors = characterise.distance_factors(anchors, main)
    rows, _ = characterise.driver_table(runs, factors, [15.0, 28.0, 43.0, 59.0], VDD, 1.0)
    assert [row["word"] for row in rows] == [levels.drive_word(level) for level in range(1, 16)]
    assert rows[0]["lobes"]["15"]["simulated"] and rows[0]["lobes"]["43"]["simulated"]
    assert not rows[4]["lobes"]["15"]["simulated"] and rows[4]["lobes"]["43"]["simulated"]
    assert rows[4]["lobes"]["15"]["first_mv"] == pytest.approx(250.0)
    assert rows[4]["lobes"]["59"]["first_mv"] == pytest.approx(25.0)


def test_equivalent_driver_keeps_the_weights():
    print("word 22 as one enabled unit of 22 and one disabled unit of 41 behind the same predriver")
    text = tx_drv_bench.equivalent_driver(DRIVER, 22)
    assert "xunit_on data vdd coil vdd vss tx_drv_unit weight=22" in text
    assert "xunit_off data vss coil vdd vss tx_drv_unit weight=41" in text
    assert "Nbuf1_p data d vdd vdd pmos_slvt l=20n nfin=6" in text
    assert "xunit0" not in text
    assert "xunit_off" not in tx_drv_bench.equivalent_driver(DRIVER, 63)
    with pytest.raises(tx_drv_bench.BenchError):
        tx_drv_bench.equivalent_driver(DRIVER.replace("xunit5", "* xunit5"), 22)


def test_short_deck_moves_the_edges_and_the_step(tmp_path):
    spice = tmp_path / "spice"
    spice.mkdir()
    (spice / "tx_drv.sp").write_text(DRIVER)
    text = tx_drv_bench.deck(tmp_path / "h.spice", tmp_path / "row.sp", 30, tmp_path / "cells.spice", spice,
                             tx_drv_bench.SHORT, equivalent=True)
    assert "vdata data_src 0 pwl(0 0 100p 0 118p {vdd} 350p {vdd} 368p 0)" in text
    assert ".tran 0.5p 600p 0 0.5p" in text
    assert "xdrv d coil vdd vss tx_drv_equivalent" in text
    assert f".include {tmp_path / 'cells.spice'}" in text


def test_short_run_measures_edges_where_they_are():
    print("lobes at 100 and 350 ps are found in the short run's windows, and missed in the full run's")
    timing = tx_drv_bench.SHORT
    time = np.arange(0, timing.stop + 1e-13, 0.5e-12)

    def lobe(at, sign):
        up = np.clip(1 - np.abs(time - (at + 30e-12)) / 10e-12, 0, None) * 0.05
        down = np.clip(1 - np.abs(time - (at + 60e-12)) / 20e-12, 0, None) * 0.01
        return sign * (up - down)

    table = {"time": time, "vrx": lobe(timing.rise_at, 1) + lobe(timing.fall_at, -1),
             "icoil": lobe(timing.rise_at, 1) + lobe(timing.fall_at, -1), "isupply": np.full_like(time, 1e-3),
             "vsupply": np.full_like(time, VDD)}
    result = tx_drv_bench.measure(table, timing)
    assert result["first_mv"] == pytest.approx(50.0, rel=1e-3)
    assert result["second_ratio"] == pytest.approx(0.2, rel=0.02)
    with pytest.raises(tx_drv_bench.BenchError):
        tx_drv_bench.measure(table)


def square(time, phase, period=250e-12):
    return np.where(np.mod(time - phase, period) < period / 2, VDD, 0.0)


def test_group_and_window_delays_of_known_edges():
    print("group B 20 ps after group A, track falling 5 ps after group B's edges, at two codes")
    codes = [0, 1]
    window = clock_path.SWEEP_PERIODS * clock_path.PERIOD
    stop = clock_path.SETTLE + len(codes) * window
    time = np.arange(0, stop, 0.25e-12)
    clock = square(time, 40e-12)
    columns = {name: np.zeros_like(time) for name in ("v(cka)", "v(ckab)", "v(ckb)", "v(ckbb)", "v(track_a)")}
    for index, delay in enumerate((60e-12, 64e-12)):
        start = clock_path.SETTLE + index * window if index else 0.0
        inside = (time >= start) & (time < clock_path.SETTLE + (index + 1) * window)
        for name, shift in (("v(cka)", 0.0), ("v(ckab)", 125e-12), ("v(ckb)", 20e-12), ("v(ckbb)", 145e-12)):
            columns[name][inside] = square(time, 40e-12 + delay + shift)[inside]
        track = square(time, 40e-12 + delay + 25e-12 - 62.5e-12, 125e-12)
        columns["v(track_a)"][inside] = track[inside]
    table = {"time": time, "v(clock)": clock, **columns}

    def delays(pins, rising=True):
        values = clock_path.delays(table, codes, VDD, pins=pins, rising=rising, hold_periods=clock_path.SWEEP_PERIODS)
        return np.array(values) * 1e12

    assert delays(("v(cka)", "v(ckab)")) == pytest.approx([60.0, 64.0], abs=0.2)
    assert delays(("v(ckb)", "v(ckbb)")) == pytest.approx([80.0, 84.0], abs=0.2)
    assert delays(("v(track_a)",), rising=False) == pytest.approx([85.0 - 125.0 + 125.0, 89.0], abs=0.2)
    assert delays(("v(track_a)",), rising=True) == pytest.approx([22.5, 26.5], abs=0.2)


def test_sweep_deck_has_both_groups_and_their_pins(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt rx_cmp inp inn trim0 trim1 trim2 trim3 trim4 track vcm nbias out vdd vss\n"
                       "Noutp out conv vdd vdd pmos_slvt l=20n nfin=6\nNoutn out conv vss vss nmos_slvt l=20n nfin=6\n"
                       ".ends\n")
    pins = {"rx_samp": 0.6e-15, "clk_buf": 0.3e-15, "rx_cmp": 3.9e-15, "clk_div2": 0.27e-15, "cap_scale": 1.1}
    text, stop = clock_path.sweep_deck(tmp_path / "h.spice", netlist, list(range(29)), pins, tmp_path)
    for pin in ("cka", "ckab", "ckb", "ckbb"):
        assert f" {pin} vdd 0 clk_buf" in text
    assert "cpins_cka cka 0 {2.6700e-15*cap_scale/1.1}" in text
    assert "cpins_ckab ckab 0 {2.4000e-15*cap_scale/1.1}" in text
    assert "rx_samp" not in text and "clk_div2" not in text
    assert stop == pytest.approx(clock_path.SETTLE + 29 * clock_path.SWEEP_PERIODS * clock_path.PERIOD)


def test_header_parameters_and_environment(tmp_path, monkeypatch):
    header = tmp_path / "ss.spice"
    header.write_text(".param vdd=0.665 res_scale=1.15 cap_scale=1.1 coupling_scale=0.9 wire_scale=1.0\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    values = characterise.header_parameters(header)
    assert values == {"vdd": 0.665, "res_scale": 1.15, "cap_scale": 1.1, "coupling_scale": 0.9, "wire_scale": 1.0}
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", tmp_path),
                        ("SIGNOFF_CORNER", "ss"), ("SIGNOFF_WIRE_SCALE", "1.0"), ("SIGNOFF_RES_SCALE", "1.15")):
        monkeypatch.setenv(name, str(value))
    assert characterise.environment()[3] == "ss"
    monkeypatch.setenv("SIGNOFF_WIRE_SCALE", "2.0")
    with pytest.raises(CharacteriseError, match="wire_scale"):
        characterise.environment()
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(CharacteriseError, match="SIGNOFF_NETLIST"):
        characterise.environment()


def test_header_without_a_scale_fails(tmp_path):
    header = tmp_path / "tt.spice"
    header.write_text(".param vdd=0.7 res_scale=1.0 cap_scale=1.0 wire_scale=1.0\n")
    with pytest.raises(CharacteriseError, match="coupling_scale"):
        characterise.header_parameters(header)


def doublet_wave(timing, rise_second=0.2, fall_second=0.3, fall_first=40.0):
    """Driver wave with a 50 mV rising and a fall_first mV falling first lobe, each 20 ps wide at its base and
    peaking 60 ps after its edge, and a flat second lobe of the given share from 40 to 140 ps after the peak."""
    time = np.arange(0, timing.stop + 1e-13, 0.5e-12)

    def edge(at, first, second):
        peak = at + 60e-12
        lobe = np.clip(1 - np.abs(time - peak) / 10e-12, 0, None) * first
        tail = np.where((time >= peak + 40e-12) & (time <= peak + 140e-12), -second * first, 0.0)
        return 1e-3 * (lobe + tail)

    vrx = edge(timing.rise_at, 50.0, rise_second) - edge(timing.fall_at, fall_first, fall_second)
    return {"time": time, "vrx": vrx, "icoil": vrx, "isupply": np.full_like(time, 1e-3),
            "vsupply": np.full_like(time, VDD)}


def test_edge_shapes_known_answer():
    print("rising lobe 50 mV with a -10 mV second lobe, falling lobe 40 mV with -12 mV, both sampled about the peak")
    shapes = characterise.edge_shapes(doublet_wave(tx_drv_bench.SHORT), tx_drv_bench.SHORT)
    times = list(characterise.shape_times())
    assert times[0] == characterise.SHAPE_START_PS and times[-1] == characterise.SHAPE_STOP_PS
    assert shapes["rise"][times.index(0.0)] == pytest.approx(50.0, rel=1e-3)
    assert shapes["fall"][times.index(0.0)] == pytest.approx(40.0, rel=1e-3)
    assert shapes["rise"][times.index(5.0)] == pytest.approx(25.0, rel=1e-3)
    assert shapes["rise"][times.index(80.0)] == pytest.approx(-10.0, rel=1e-3)
    assert shapes["fall"][times.index(80.0)] == pytest.approx(-12.0, rel=1e-3)
    assert shapes["fall"][times.index(-20.0)] == pytest.approx(0.0, abs=1e-9)
    assert shapes["rise"][times.index(160.0)] == pytest.approx(0.0, abs=1e-9)


def test_edge_shapes_of_a_reversed_or_short_wave_fail():
    timing = tx_drv_bench.SHORT
    wave = doublet_wave(timing)
    with pytest.raises(CharacteriseError, match="rise edge"):
        characterise.edge_shapes(dict(wave, vrx=-wave["vrx"]), timing)
    late = tx_drv_bench.Timing(rise_at=timing.rise_at, fall_at=timing.fall_at, stop=timing.stop, step=timing.step,
                               window=200e-12)
    with pytest.raises(CharacteriseError, match="window"):
        characterise.edge_shapes(wave, late)


def test_shapes_read_from_a_run_folder(tmp_path):
    wave = doublet_wave(tx_drv_bench.SHORT)
    point = characterise.point_folder(tmp_path, 22, 43.0)
    assert point.name == "word22_43um_equivalent"
    point.mkdir()
    rows = ["time icoil vrx isupply vsupply"]
    rows += [" ".join(f"{wave[name][k]:.9e}" for name in ("time", "icoil", "vrx", "isupply", "vsupply"))
             for k in range(len(wave["time"]))]
    (point / "tx_drv_wave.txt").write_text("\n".join(rows) + "\n")
    shapes = characterise.read_shapes(point, tx_drv_bench.SHORT)
    assert max(shapes["rise"]) == pytest.approx(50.0, rel=1e-3)
    (point / "tx_drv_wave.txt").write_text("time icoil vrx\n1 2 x\n")
    with pytest.raises(CharacteriseError, match="driver wave"):
        characterise.read_shapes(point, tx_drv_bench.SHORT)
    with pytest.raises(CharacteriseError):
        characterise.read_shapes(tmp_path / "absent", tx_drv_bench.SHORT)


def test_driver_rows_carry_the_doublets(tmp_path):
    print("a lobe not simulated takes the 43 um doublet scaled by its first lobe, and the table reads back")
    count = len(characterise.shape_times())
    main = {}
    for level in range(1, 16):
        main[level] = figures(10.0 * level)
        main[level]["shapes"] = {"rise": np.full(count, 1.0) * 10.0 * level, "fall": np.full(count, 2.0) * 10.0 * level}
    runs = {(level, 43.0): main[level] for level in range(1, 16)}
    anchors = {}
    for level in (1, 15):
        for distance, ratio in ((15.0, 5.0), (28.0, 2.0), (59.0, 0.5)):
            shapes = {edge: values * ratio for edge, values in main[level]["shapes"].items()}
            runs[level, distance] = dict(figures(10.0 * level * ratio), shapes=shapes)
            anchors[level, distance] = runs[level, distance]
    factors = characterise.distance_factors(anchors, main)
    rows, _ = characterise.driver_table(runs, factors, [15.0, 28.0, 43.0, 59.0], VDD, 1.0)
    assert rows[4]["lobes"]["28"]["rise_shape_mv"][0] == pytest.approx(100.0)
    assert rows[4]["lobes"]["28"]["fall_shape_mv"][-1] == pytest.approx(200.0)
    assert rows[0]["lobes"]["59"]["fall_shape_mv"][0] == pytest.approx(10.0)
    stamp = {"generator": "test", "corner": "tt"}
    path = characterise.write_table(tmp_path, "tx_drv", {"levels": rows, "shape_start_ps": -40.0}, stamp)
    assert json.loads(path.read_text())["levels"][4]["lobes"]["28"]["rise_shape_mv"][0] == pytest.approx(100.0)
    assert len(path.read_text().splitlines()) < 15 * 4 * 20


def test_induced_voltage_of_each_edge_known_answer():
    print("a coil current ramping 1 mA in 10 ps through 0.1 nH induces 10 mV, rising and then falling")
    timing = tx_drv_bench.SHORT
    wave = doublet_wave(timing)
    time = wave["time"]
    current = np.zeros_like(time)
    for at, sign in ((timing.rise_at, 1), (timing.fall_at, -1)):
        current += sign * 1e-3 * np.clip((time - at - 55e-12) / 10e-12, 0, 1)
    wave["icoil"] = current
    emfs = characterise.edge_emfs(wave, timing, 0.1e-9)
    for sign in (1, -1):
        times, values = emfs[sign]
        assert times[0] == pytest.approx(characterise.DOUBLET_SPAN_PS[0] * 1e-12)
        assert times[-1] == pytest.approx(characterise.DOUBLET_SPAN_PS[1] * 1e-12)
        assert float(np.interp(0.0, times, values)) == pytest.approx(sign * 10e-3, rel=0.02)
        assert float(np.interp(-30e-12, times, values)) == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(CharacteriseError, match="rise edge"):
        characterise.edge_emfs(dict(wave, vrx=-wave["vrx"]), timing, 0.1e-9)


def driver_levels(second=0.5):
    rows = []
    for level in range(1, 16):
        lobes = {name: {"first_mv": 10.0 * level * scale, "width_ps": 10.0, "second_ratio": second if level < 12 else 0.1}
                 for name, scale in (("15", 4.0), ("28", 2.0), ("43", 1.0), ("59", 0.5))}
        rows.append({"level": level, "lobes": lobes})
    return {"levels": rows}


def test_doublet_cases_take_ringing_lobes_within_reach():
    print("a 100 mV sensitivity: lobes of 100 mV and more with a second lobe of 0.3 or more are run, and 28 um takes "
          "the 43 um voltage scaled by its first lobe")
    emf = {1: (np.array([-1e-12, 0.0, 1e-12]), np.array([0.0, 1.0, 0.0])),
           -1: (np.array([-1e-12, 0.0, 1e-12]), np.array([0.0, -1.0, 0.0]))}
    emfs = {(level, distance): emf for level in range(1, 16) for distance in (15.0, 43.0)}
    cases = characterise.doublet_cases(driver_levels(), emfs, lambda width: 100.0, 30.0)
    found = dict(cases)
    assert sorted(k for k in found if k[1] == 15.0) == [(level, 15.0) for level in range(3, 12)]
    assert sorted(k for k in found if k[1] == 28.0) == [(level, 28.0) for level in range(5, 12)]
    assert sorted(k for k in found if k[1] == 43.0) == [(level, 43.0) for level in range(10, 12)]
    assert not [k for k in found if k[1] == 59.0]
    scaled = found[5, 28.0]
    assert scaled[1][1][1] == pytest.approx(2.0) and scaled[-1][1][1] == pytest.approx(-2.0)
    assert characterise.doublet_cases(driver_levels(0.2), emfs, lambda width: 100.0, 30.0) == []
    print("a second lobe of 0.1 that reaches the 30 ps sensitivity of 40 mV is run too")
    tails = dict(characterise.doublet_cases(driver_levels(), emfs, lambda width: 100.0 if width < 20 else 40.0, 30.0))
    assert (12, 15.0) in tails and (15, 15.0) in tails and (12, 28.0) not in tails
    with pytest.raises(CharacteriseError, match="level 5"):
        characterise.doublet_cases(driver_levels(), {key: emf for key in emfs if key != (5, 43.0)}, lambda width: 100.0,
                                   30.0)


def test_doublet_rows_by_level_and_distance():
    summary = {(4, 15.0): {"hold_share": 0.85, "rings": True, "locks": False, "pin_mv": 130.12345,
                           "output_ps": [31.0, 30.5], "decision_ps": [21.0, 20.0]},
               (3, 15.0): {"hold_share": 1.0 / 0.85, "rings": True, "locks": True, "pin_mv": 101.0, "output_ps": None,
                           "decision_ps": None}}
    rows = characterise.doublet_rows(summary)
    assert rows == [[3, 15.0, 1.1765, 1, 1, 101.0, 0.0, 0.0, 0.0, 0.0],
                    [4, 15.0, 0.85, 1, 0, 130.12, 31.0, 30.5, 21.0, 20.0]]
    summary[4, 15.0]["decision_ps"] = [21.0, None]
    with pytest.raises(CharacteriseError, match="level 4"):
        characterise.doublet_rows(summary)
