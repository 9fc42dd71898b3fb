"""Clock pin capacitance tests"""
import numpy as np
import pytest

from lane.loads import pin_capacitance
from lane.measure import MeasureError

VDD = 0.7


def charged(farads, rising=True, step=0.1e-12):
    """A pin of known capacitance charged by a 20 ps ramp, with the source current that ngspice reports."""
    time = np.arange(0, 300e-12, step)
    ramp = np.clip((time - 50e-12) / 20e-12, 0, 1)
    voltage = VDD * (ramp if rising else 1 - ramp)
    current = -farads * np.gradient(voltage, time)
    return time, voltage, current


@pytest.mark.parametrize("farads", [0.3e-15, 0.6e-15, 2e-15])
@pytest.mark.parametrize("rising", [True, False])
def test_known_capacitance(farads, rising):
    time, voltage, current = charged(farads, rising)
    found = pin_capacitance(time, voltage, current, 20e-12, 250e-12)
    print(f"{farads * 1e15:.2f} fF {'rising' if rising else 'falling'}: found {found * 1e15:.3f} fF")
    assert found == pytest.approx(farads, rel=0.01)


def test_current_sign_matters():
    time, voltage, current = charged(0.6e-15)
    with pytest.raises(MeasureError):
        pin_capacitance(time, voltage, -current, 20e-12, 250e-12)


def test_window_without_edge_fails():
    time, voltage, current = charged(0.6e-15)
    with pytest.raises(MeasureError):
        pin_capacitance(time, voltage, current, 100e-12, 250e-12)


def test_window_outside_run_fails():
    time, voltage, current = charged(0.6e-15)
    with pytest.raises(MeasureError):
        pin_capacitance(time, voltage, current, 20e-12, 400e-12)
