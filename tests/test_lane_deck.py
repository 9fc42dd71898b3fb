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
    text = run.Deck(point, 5, 16, 3e-9, pins).write(bits, Path("coils.sp"))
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
