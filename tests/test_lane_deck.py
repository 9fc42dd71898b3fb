"""Lane deck construction tests"""
import re
from pathlib import Path

import numpy as np
import pytest

from lane import run

DRIVER = """* Binary-weighted coil driver
.subckt tx_drv d drive0 drive1 coil vdd vss
* Shared predriver
Nbuf1_p data d vdd vdd pmos_slvt l=20n nfin=6
Nbuf1_n data d vss vss nmos_slvt l=20n nfin=6
xunit0 data drive0 coil vdd vss tx_drv_unit weight=1
xunit1 data drive1 coil vdd vss tx_drv_unit weight=2
Cwire0 data vss {0.15f*wire_scale}
.ends tx_drv
"""


def test_neighbour_is_predriver_and_one_unit():
    lines = run.neighbour_driver(DRIVER, 40)
    print("\n".join(lines))
    units = [line for line in lines if line.startswith("xunit")]
    assert units == ["xunit data vdd coil vdd vss tx_drv_unit weight=40"]
    assert sum(line.startswith("N") for line in lines) == 2
    assert lines[1].startswith(".subckt tx_neighbour d coil vdd vss") and lines[-1].startswith(".ends")


def test_driver_without_units_fails():
    with pytest.raises(SystemExit):
        run.neighbour_driver(DRIVER.replace("xunit", "* xunit"), 40)


def test_deck_loads_and_hold():
    point = run.Point(header=Path("h.spice"), netlist=Path("n.spice"), folder=Path("f"), corner="ss", vdd=0.665,
                      distance=43, neighbours=2, rate=8e9, wire_scale=1.0)
    pins = {"rx_samp": 0.5e-15, "clk_buf": 0.3e-15, "rx_cmp": 2e-15, "cap_scale": 1.1}
    bits = run.lane_bits(64)
    codes = run.Codes(trim=16, clock_trim=9, level=12, clock_level=14, pi=5)
    text = run.Deck(point, codes, 3e-9, pins).write(bits, Path("coils.sp"))
    lines = text.split("\n")
    print("\n".join(line for line in lines if line[:1] in "cvrx" and "wire" not in line)[:3000])

    # the victim listens on track_a, three more group A lanes and four group B lanes hang on the windows
    assert any(line.startswith("xrx ") and " track_a cka ckab " in line for line in lines)
    assert "ctracks_a track_a 0 {6.0000e-15*cap_scale/1.1}" in lines
    assert "ctracks_b track_b 0 {8.0000e-15*cap_scale/1.1}" in lines
    assert "cpins_cka cka 0 {1.5000e-15*cap_scale/1.1}" in lines

    # hold starts high with the supply and falls once, through a resistor, on both windows
    hold = [line for line in lines if line.startswith("vhold")][0]
    assert "2.0000e-09 {vdd} 2.0200e-09 0)" in hold
    assert sum(line.startswith("rhold_") and "res_scale" in line for line in lines) == 2

    # every resistor carries the corner's scale
    assert all("res_scale" in line for line in lines if line[:1] == "r" and line != "run")


def test_deck_takes_each_code_to_its_own_block():
    print("victim trim 16, clock trim 9, data level 12 (word 22), clock level 14 (word 42), code 5 and 19")
    point = run.Point(header=Path("h.spice"), netlist=Path("n.spice"), folder=Path("f"), corner="tt", vdd=0.7,
                      distance=43, neighbours=2, rate=8e9, wire_scale=1.0)
    pins = {"rx_samp": 0.5e-15, "clk_buf": 0.3e-15, "rx_cmp": 2e-15, "cap_scale": 1.0}
    codes = run.Codes(trim=16, clock_trim=9, level=12, clock_level=14, pi=5)
    lines = run.Deck(point, codes, 3e-9, pins).write(run.lane_bits(64), Path("coils.sp")).split("\n")
    line = {words[0]: words for words in (line.split() for line in lines) if words}

    # drive words, least significant bit first, behind the data and clock pins of tx_lane
    assert line["xtx_d2"][9:15] == ["0", "vdd_tx", "vdd_tx", "0", "vdd_tx", "0"]
    assert line["xtx_ck"][9:15] == ["0", "vdd_cktx", "0", "vdd_cktx", "0", "vdd_cktx"]
    assert "xunit data vdd coil vdd vss tx_drv_unit weight=22" in lines

    # trims, trim0 first
    assert line["xrx"][3:8] == ["0", "0", "0", "0", "vdd_rx"]
    assert line["xrxck"][3:8] == ["vdd_ckrx", "0", "0", "vdd_ckrx", "0"]

    # phase codes 5 and 19: quadrants 0 and 1, five slices on each
    select = line["xrxck"][10:28], line["xrxck"][28:46]
    assert select[0][:4] == ["vdd_ckrx", "0", "0", "0"] and select[0][4:].count("vdd_ckrx") == 5
    assert select[1][:4] == ["0", "vdd_ckrx", "0", "0"] and select[1][4:].count("vdd_ckrx") == 5


def deck_lines(neighbours, skew, corner="tt"):
    point = run.Point(header=Path("h.spice"), netlist=Path("n.spice"), folder=Path("f"), corner=corner, vdd=0.7,
                      distance=43, neighbours=neighbours, rate=8e9, wire_scale=1.0)
    pins = {"rx_samp": 0.5e-15, "clk_buf": 0.3e-15, "rx_cmp": 2e-15, "cap_scale": 1.0}
    codes = run.Codes(trim=16, clock_trim=9, level=12, clock_level=14, pi=5)
    bits = run.lane_bits(96)
    text = run.Deck(point, codes, 3e-9, pins, skew=skew).write(bits, Path("coils.sp"))
    return text.split("\n"), bits


def pwl_edges(line):
    """Mid-swing times and new levels of a PWL source's transitions."""
    values = line.split("pwl(")[1].rstrip(")").split()
    points = [(float(values[index]), float(values[index + 1])) for index in range(0, len(values), 2)]
    return [((first[0] + second[0]) / 2, second[1]) for first, second in zip(points, points[1:]) if first[1] != second[1]]


def test_groups_by_position():
    found = {lane: run.group(lane) for lane in run.ROW}
    print(found)
    assert found == {"d0": "a", "d1": "b", "d2": "a", "d3": "b", "ck": "a", "d4": "b", "d5": "a", "d6": "b", "d7": "a"}


def test_two_neighbours_drive_the_clock_coil_neighbours():
    aggressors, present = run.active_coils(2)
    assert aggressors == ["d1", "d3", "d4"]
    assert present == ["d1", "d2", "d3", "ck", "d4"]
    lines, _ = deck_lines(2, {"rise": 150e-12, "fall": 140e-12})
    assert sum(line.startswith("xdrv_d4 ") for line in lines) == 1
    assert sum(line.startswith("rterm_d4") for line in lines) == 2


@pytest.mark.parametrize("skew", [{"rise": 150e-12, "fall": 140e-12}, {"rise": 140e-12, "fall": 150e-12}])
def test_aggressor_edges_against_the_victim(skew):
    ui, edge = 125e-12, 20e-12
    lines, bits = deck_lines(8, skew)
    line = {words[0]: " ".join(words) for words in (line.split() for line in lines) if words}

    # the victim's bit k starts at its phase edge, k UI after the first one's middle
    phase = [float(word) for word in line["vpha0"].split("(")[1].split()[2:3]][0]
    assert phase == 0.0
    start = phase + edge / 2
    for lane in run.ROW:
        if lane in (run.VICTIM, "ck"):
            continue
        shift = ui / 2 if run.group(lane) == "b" else 0.0
        edges = pwl_edges(line[f"vsrc_{lane}"])
        assert len(edges) > 20
        for time, value in edges:
            lead = skew["rise" if value > 0 else "fall"]
            index = (time - start - shift - lead) / ui
            assert index == pytest.approx(round(index), abs=1e-3), f"{lane} edge at {time:.4e}"
            assert bits[lane][round(index)] == int(value > 0) != bits[lane][round(index) - 1]
        print(f"{lane}: group {run.group(lane)}, first edge {edges[0][0] * 1e12:.1f} ps")


def test_group_a_neighbours_launch_with_the_victim():
    skew = {"rise": 150e-12, "fall": 150e-12}
    lines, bits = deck_lines(8, skew)
    line = {words[0]: " ".join(words) for words in (line.split() for line in lines) if words}
    phases = {lane: (pwl_edges(line[f"vsrc_{lane}"])[0][0] - 10e-12 - 150e-12 + 1e-13) % 125e-12 - 1e-13
              for lane in ("d0", "d1", "d5", "d7")}
    print({lane: f"{value * 1e12:.2f} ps" for lane, value in phases.items()})
    assert phases["d0"] == pytest.approx(0.0, abs=1e-15)
    assert phases["d5"] == pytest.approx(0.0, abs=1e-15)
    assert phases["d7"] == pytest.approx(0.0, abs=1e-15)
    assert phases["d1"] == pytest.approx(62.5e-12, abs=1e-15)


def test_clock_idles_before_it_starts():
    bits = run.clock_bits(64, 125e-12)
    idle = bits.index(1)
    print(f"clock idles for {idle} bits")
    assert idle * 125e-12 >= run.CLOCK_START_S > run.PRESET_S
    assert idle % 4 == 0
    assert bits[idle:idle + 6] == [1, 0, 1, 0, 1, 0]


def serial_table(rise_ps, fall_ps, bench_ps=20.0, ui=125e-12):
    """Predriver outputs that cross at given times after the bits' phase edges."""
    time = np.arange(0, run.SERIAL_STOP, 0.5e-12)
    rise, fall = 16 * ui + 10e-12, 24 * ui + 10e-12

    def wave(delay_rise, delay_fall):
        return np.clip((time - rise - delay_rise * 1e-12) / 10e-12 + 0.5, 0, 1) * 0.7 \
            - np.clip((time - fall - delay_fall * 1e-12) / 10e-12 + 0.5, 0, 1) * 0.7

    return {"time": time, "v(xdrv.data)": wave(rise_ps, fall_ps), "v(xnb.data)": wave(bench_ps, bench_ps)}


@pytest.mark.parametrize("rise_ps, fall_ps", [(170.0, 160.0), (160.0, 170.0)])
def test_serial_skew_known(rise_ps, fall_ps):
    skew = run.serial_skew(serial_table(rise_ps, fall_ps), 125e-12, 0.7)
    print({key: f"{value * 1e12:.2f} ps" for key, value in skew.items()})
    assert skew["rise"] == pytest.approx((rise_ps - 20) * 1e-12, abs=0.2e-12)
    assert skew["fall"] == pytest.approx((fall_ps - 20) * 1e-12, abs=0.2e-12)


def test_serial_skew_without_an_edge_fails():
    table = serial_table(170.0, 160.0)
    table["v(xdrv.data)"] = np.zeros_like(table["time"])
    with pytest.raises(run.measure.MeasureError):
        run.serial_skew(table, 125e-12, 0.7)


CELLS = """.subckt rx_bias vcm nbias vdd vss
Nmref nbias nbias vss vss nmos_lvt l=20n nfin=4
.ends
.subckt rx_cmp inp inn trim0 trim1 trim2 trim3 trim4 track vcm nbias out vdd vss
Nmin_p pre_n inp tail vss nmos_slvt l=20n nfin=38
Nmin_n pre_p inn tail vss nmos_slvt l=20n nfin=38
Nmout out pre_p vss vss nmos_slvt l=20n nfin=2
.ends
.subckt rx_samp d ck q vdd vss
Nmtail q ck vss vss nmos_rvt l=20n nfin=6
.ends
"""
LANE = """* Receive lane
.subckt rx_lane inp inn trim0 trim1 trim2 trim3 trim4 track ck ckb ck2 ck1 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss
xbias vcm nbias vdd vss rx_bias
xcmp inp inn trim0 trim1 trim2 trim3 trim4 track vcm nbias data vdd vss rx_cmp
xeven data ck de vdd vss rx_samp
xodd data ckb do vdd vss rx_samp
xdemux de do ck2 ck1 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss rx_demux
.ends rx_lane
"""
CLOCK = """.subckt rx_clock inp inn trim0 trim1 trim2 trim3 trim4 hold_data hold_clock
+ pia piab vdd vss
xbias vcm nbias vdd vss rx_bias
xcmp inp inn trim0 trim1 trim2 trim3 trim4 track_clock vcm nbias clock vdd vss rx_cmp
xtree clock hold_data hold_clock pia piab track_clock vdd vss clk_tree
.ends rx_clock
.subckt clk_tree clock hold_data hold_clock pia piab track_clock vdd vss
.ends clk_tree
"""


def test_seeded_receiver():
    text, count = run.seeded_cells(CELLS, LANE)
    print(text)
    assert count == 5
    assert ".options seed" not in text
    devices = [line for line in text.split("\n") if line.startswith("N")]
    assert len(devices) == 5 and all("delvtrand={agauss(0,1,1)*0.025/sqrt(" in line for line in devices)
    instances = [line.split()[-1] for line in text.split("\n") if line.startswith("x")]
    assert instances == ["rx_bias_seeded", "rx_cmp_seeded", "rx_samp_seeded", "rx_samp_seeded", "rx_demux"]
    assert ".subckt rx_lane_seeded inp inn " in text


def test_seeded_receiver_without_a_comparator_fails():
    with pytest.raises(run.StepError):
        run.seeded_cells(CELLS.replace("rx_cmp", "rx_other"), LANE)


def test_preset_pulls_pre_n_of_the_clock_comparator():
    lines = run.preset_cells(CELLS, CLOCK)
    text = "\n".join(lines)
    print(text)
    assert ".subckt rx_cmp_preset inp inn trim0 trim1 trim2 trim3 trim4 track vcm nbias out vdd vss preset" in text
    assert "Npreset pre_n preset vss vss nmos_slvt l=20n nfin=4" in text
    assert "clock vdd vss preset rx_cmp_preset" in text
    assert ".subckt rx_clock_preset preset inp inn " in text
    assert "clk_tree\n.ends" not in text.split(".ends rx_clock")[1] if ".ends rx_clock" in text else True
    with pytest.raises(run.StepError):
        run.preset_cells(CELLS.replace("pre_n", "other"), CLOCK)


def test_transmitters_take_their_own_group_phases():
    lines, _ = deck_lines(2, {"rise": 150e-12, "fall": 140e-12})
    resistors = [line.split() for line in lines if re.match(r"rs_\w+_ck\d+ ", line)]
    phases = {words[2]: words[1] for words in resistors}
    print(phases)
    assert phases == {f"{lane}_ck{angle}": f"pha{angle}" for lane in ("d2", "ck") for angle in (0, 90, 180, 270)}


def test_serial_deck_sets_its_source_on_the_phase_edges():
    point = run.Point(header=Path("h.spice"), netlist=Path("n.spice"), folder=Path("f"), corner="tt", vdd=0.7,
                      distance=43, neighbours=2, rate=8e9, wire_scale=1.0)
    lines = run.serial_deck(point, 12).split("\n")
    line = {words[0]: " ".join(words) for words in (line.split() for line in lines) if words}
    assert line["xser"].endswith("serial vdd 0 tx_ser4") and line["xdrv"].startswith("xdrv serial ")
    assert line["xnb"] == "xnb bench coil_nb vdd 0 tx_neighbour"
    edges = pwl_edges(line["vsrc"])
    print(edges)
    assert [round(time / 125e-12 - 0.08, 6) for time, _ in edges] == [16, 24]
    assert [value for _, value in edges] == [0.7, 0.0]
    assert "wrdata serial.txt v(xdrv.data) v(xnb.data)" in lines
