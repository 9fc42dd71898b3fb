"""Lane deck construction tests"""
from pathlib import Path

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
