"""Sampling clock phase tests"""
from pathlib import Path

import numpy as np
import pytest

from lane.measure import MeasureError, phase_error
from lane.run import Point, sampling_phase

UI = 125e-12


def point():
    return Point(header=Path("h"), netlist=Path("n"), folder=Path("f"), corner="tt", vdd=0.7, distance=43,
                 neighbours=2, rate=8e9, wire_scale=1.0)


def clocks(phase, period=250e-12, count=20, step=0.5e-12):
    """Square clocks cka and ckab whose rising edges sit at phase within each UI."""
    time = np.arange(0, count * period, step)
    cka = np.where(np.mod(time - phase, period) < period / 2, 0.7, 0.0)
    ckab = np.where(np.mod(time - phase - period / 2, period) < period / 2, 0.7, 0.0)
    return {"time": time, "v(cka)": cka, "v(ckab)": ckab}


@pytest.mark.parametrize("phase", [20e-12, 62.5e-12, 110e-12])
def test_phase_of_known_clock(phase):
    assert sampling_phase(clocks(phase), point(), 0.3e-9) == pytest.approx(phase, abs=0.6e-12)


def test_phase_wraps_around_the_interval():
    found = sampling_phase(clocks(124e-12), point(), 0.3e-9)
    assert min(abs(found - 124e-12), abs(found + UI - 124e-12)) < 0.6e-12


def test_dead_clock_fails():
    table = clocks(20e-12)
    table["v(cka)"] = np.zeros_like(table["time"])
    table["v(ckab)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError):
        sampling_phase(table, point(), 0.3e-9)


@pytest.mark.parametrize("centre, sampling, expected", [(70e-12, 60e-12, 6e-12), (60e-12, 70e-12, -14e-12),
                                                         (2e-12, 120e-12, 3e-12)])
def test_phase_error_known(centre, sampling, expected):
    # aperture centre 4 ps after the sampling edge (setup 2 ps, hold 10 ps)
    found = phase_error(centre, sampling, 2e-12, 10e-12, UI)
    print(f"centre {centre * 1e12:.0f} ps, edge {sampling * 1e12:.0f} ps: error {found * 1e12:.2f} ps")
    assert found == pytest.approx(expected, abs=1e-15)


def test_phase_error_stays_within_half_a_ui():
    for centre in np.linspace(0, UI, 11):
        assert -UI / 2 <= phase_error(centre, 0.0, 0.0, 0.0, UI) < UI / 2
