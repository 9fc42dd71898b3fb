"""Mismatch writer"""
import re

import pytest

from lane.mismatch import MismatchError, with_mismatch

NETLIST = """.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=4
Nn y a vss vss nmos_lvt l=20n nfin='2*weight'
Cwire0 y vss {0.15f*wire_scale}
.ends
"""


def test_every_device_gets_its_sigma():
    print("mismatch: sigma per device")
    text, count = with_mismatch(NETLIST, 3)
    assert count == 2
    assert text.startswith(".options seed=3\n")
    assert "nfin=4 delvtrand={agauss(0,1,1)*0.025/sqrt(4)}" in text
    assert "delvtrand={agauss(0,1,1)*0.025/sqrt(2*weight)}" in text
    assert "Cwire0 y vss {0.15f*wire_scale}" in text
    assert len(re.findall("delvtrand", text)) == 2


def test_continuation_lines_are_joined():
    print("mismatch: continuation line")
    text, count = with_mismatch("Nm1 d g s b nmos_slvt l=20n\n+ nfin=16\n", 1)
    assert count == 1
    assert "nfin=16 delvtrand={agauss(0,1,1)*0.025/sqrt(16)}" in text


@pytest.mark.parametrize("netlist, seed", [
    ("Nm1 d g s b nmos_slvt l=20n\n", 1),
    ("Nm1 d g s b nmos_slvt l=20n nfin=2 delvtrand=0.01\n", 1),
    ("R1 a b 100\n", 1),
    (NETLIST, 0),
    (NETLIST, "5"),
])
def test_bad_input_fails(netlist, seed):
    print("mismatch: refused input")
    with pytest.raises(MismatchError):
        with_mismatch(netlist, seed)
