"""Deck device count tests"""
import pytest

from lane.deck_size import count_devices

CELLS = """* two cells
.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2
Nn y a vss vss nmos_lvt l=20n nfin=2
.ends
.subckt buf a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss
+ inv
Cwire m vss 0.15f
.ends buf
"""


def test_nested_instances():
    deck = "* top\nxb a b vdd 0 buf\nxi b c vdd 0 inv\nNextra c d 0 0 nmos_lvt l=20n nfin=1\n"
    print(count_devices(CELLS, deck))
    assert count_devices(CELLS, deck) == 7


def test_instance_parameters_are_not_cells():
    cells = ".subckt unit d y vdd vss weight=1\nN1 y d vss vss nmos_lvt l=20n nfin={2*weight}\n.ends\n"
    assert count_devices(cells, "xu a b vdd 0 unit weight=63\nxv a b vdd 0 unit weight = 2\n") == 2


def test_library_top_level_is_ignored():
    assert count_devices(CELLS + "Nstray a b 0 0 nmos_lvt l=20n nfin=1\n", "xi a b vdd 0 inv\n") == 2


def test_missing_cell_fails():
    with pytest.raises(ValueError):
        count_devices(CELLS, "xq a b vdd 0 nand\n")
