"""Clock pin capacitance of the lane's off-path loads"""
from pathlib import Path

import numpy as np

from lane import measure, ngspice

PERIOD = 500e-12
EDGE = 20e-12
FIRST = 600e-12
SOURCE_OHMS = 100
STOP = 1.4e-9

# Pins measured: the net a pin sits on, and the instance line that hangs it there
PINS = {
    "rx_samp": "xsamp 0 pin_rx_samp q_samp vdd 0 rx_samp",
    "clk_buf": "xbuf pin_clk_buf y_buf vdd 0 clk_buf",
    "rx_cmp": "xbias vcm nbias vdd 0 rx_bias\nxcmp vcm vcm 0 0 0 0 0 pin_rx_cmp vcm nbias out_cmp vdd 0 rx_cmp",
}

DECK = """* Clock pin charge of {names}
.include {header}
.include {netlist}
vdd vdd 0 pwl(0 0 100p {{vdd}})
{pins}
.tran 0.5p {stop:.4e} 0 1p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata pins.txt {probes}
.endc
.end
"""


def pin_capacitance(time, voltage, current, start, stop):
    """Charge drawn from the pin's source over [start, stop], over the voltage swing in that window.

    current is the ngspice branch current of the driving source, negative while it charges the pin.
    """
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError(f"the window {start:g} to {stop:g} is outside the run")
    grid = np.linspace(start, stop, 4001)
    swing = float(np.interp(stop, time, voltage) - np.interp(start, time, voltage))
    if abs(swing) < 0.1:
        raise measure.MeasureError(f"the pin swings {swing:.3f} V in the window, too little to measure")
    charge = -float(np.trapezoid(np.interp(grid, time, current), grid))
    farads = charge / swing
    if not farads > 0:
        raise measure.MeasureError(f"the pin takes {farads:g} F, not a load")
    return farads


def measure_pins(header, netlist, folder):
    """Capacitance of each clock pin in PINS at the corner: mean of its rising and falling charge."""
    pins, probes = [], []
    for name, line in PINS.items():
        pins += [f"v{name} src_{name} 0 pulse(0 {{vdd}} {FIRST:.4e} {EDGE:.1e} {EDGE:.1e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})",
                 f"r{name} src_{name} pin_{name} {{{SOURCE_OHMS}*res_scale}}", line]
        probes += [f"v(pin_{name})", f"i(v{name})"]
    deck = DECK.format(names=", ".join(PINS), header=Path(header).resolve(), netlist=Path(netlist).resolve(),
                       pins="\n".join(pins), stop=STOP, probes=" ".join(probes))
    ngspice.run(deck, folder, "pins", part="loads")
    table = measure.read_table(Path(folder) / "pins.txt", probes)
    time = table["time"]
    result = {}
    for name in PINS:
        voltage, current = table[f"v(pin_{name})"], table[f"i(v{name})"]
        rise = pin_capacitance(time, voltage, current, FIRST - EDGE, FIRST + PERIOD / 2 - EDGE)
        fall = pin_capacitance(time, voltage, current, FIRST + PERIOD / 2 - EDGE, FIRST + PERIOD - EDGE)
        result[name] = (rise + fall) / 2
    return result
