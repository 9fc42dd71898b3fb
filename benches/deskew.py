#!/usr/bin/env python3
"""Deskew bench"""
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from lane import measure, ngspice  # noqa: E402
from lane.mismatch import with_mismatch  # noqa: E402
from model.pi_code import SLICES, decode  # noqa: E402

PERIOD = 250e-12
CODES = 32
GROUP_B = SLICES
SEEDS = (1, 2, 3, 4, 5)
# Hold each code three periods and judge it by the first output edge 450 ps after the change. An earlier
# edge can carry a mixer crossing from before the code settled, which showed as false steps of 3 to 5 ps.
SETTLE = 2.5e-9
WINDOW = 3 * PERIOD
SKIP = 450e-12
CODE_EDGE = 20e-12
INPUT_EDGE = 17e-12
SOURCE_OHMS = 100
SAMPLERS_PER_BUFFER = 4
PINS = ("cka", "ckab", "ckb", "ckbb")
LOADS = {"rx_samp": "i(vsamp)", "clk_div2": "i(vdiv)", "clk_window": "i(vwin)"}
WINDOW_CELL = """vwin ck ck_win 0
xwin ck_win ck_other 0 track_a track_b vdd 0 clk_window
xother drive ck_other vdd 0 clk_buf"""
INPUT = "ckin"

LOAD_DECK = """* Clock pin charge of the sampler, divider and window
.include {header}
.include {netlist}
vsup vdd 0 pwl(0 0 100p {{vdd}})
vsrc src 0 pulse(0 {{vdd}} 300p {edge:.3e} {edge:.3e} {high:.4e} {period:.4e})
rsrc src drive {ohms}
xbuf drive ck vdd 0 clk_buf
vsamp ck ck_samp 0
vdiv ck ck_div 0
vdata data 0 pulse(0 {{vdd}} 420p 20p 20p 230p 500p)
xsamp data ck_samp q_samp vdd 0 rx_samp
xdiv ck_div q_div qb_div vdd 0 clk_div2
{window}
.tran 0.5p 1.6n 0 1p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata {waves} v(ck) {currents}
.endc
.end
"""

DECK = """* Forwarded-clock deskew, codes c and c + {group_b}
.include {header}
.include {netlist}

* supplies of the three blocks
vquad vdd_quad 0 pwl(0 0 100p {{vdd}})
vpi vdd_pi 0 pwl(0 0 100p {{vdd}})
vbuf vdd_buf 0 pwl(0 0 100p {{vdd}})
vsup vdd 0 pwl(0 0 100p {{vdd}})

* clock comparator output inverter, driven through its source resistance
vsrc src 0 pulse(0 {{vdd}} 0 {edge:.3e} {edge:.3e} {high:.4e} {period:.4e})
rsrc src drive {ohms}
Nstage_n ckin drive 0 0 nmos_slvt l=20n nfin=6
Nstage_p ckin drive vdd vdd pmos_slvt l=20n nfin=6

xquad ckin i q ib qb vdd_quad 0 clk_quad

* code schedule
{codes}

xpia i q ib qb sa0 sa1 sa2 sa3 {wa} pia piab vdd_pi 0 clk_pi
xpib i q ib qb sb0 sb1 sb2 sb3 {wb} pib pibb vdd_pi 0 clk_pi

xbufa pia cka vdd_buf 0 clk_buf
xbufab piab ckab vdd_buf 0 clk_buf
xbufb pib ckb vdd_buf 0 clk_buf
xbufbb pibb ckbb vdd_buf 0 clk_buf

* sampler, divider and window pins on the buffers
{loads}

* wire load of the nets between cells
{wires}

.tran 1p {stop:.4e} 0 2p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata {waves} v(ckin) {pins} i(vquad) i(vpi) i(vbuf)
.endc
.end
"""


class DeskewError(Exception):
    """A run or waveform that gives no deskew figure."""


def environment():
    """The sign-off variables, with the header's own supply and wire scale checked."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise DeskewError(f"{', '.join(missing)} not set")
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise DeskewError(f"no file {path}")
    text = header.read_text()
    found = re.search(r"\bvdd\s*=\s*([0-9.]+)", text)
    if not found:
        raise DeskewError(f"{header} sets no vdd")
    vdd = float(found.group(1))
    wire = re.search(r"\bwire_scale\s*=\s*([0-9.]+)", text)
    wire_scale = float(wire.group(1)) if wire else None
    asked = os.environ.get("SIGNOFF_WIRE_SCALE")
    if asked and (wire_scale is None or abs(float(asked) - wire_scale) > 1e-9):
        raise DeskewError(f"{header} sets wire_scale {wire_scale}, the point asks {asked}")
    if os.environ.get("SIGNOFF_VDD") and abs(float(os.environ["SIGNOFF_VDD"]) - vdd) > 1e-6:
        raise DeskewError(f"{header} sets vdd {vdd}, the point asks {os.environ['SIGNOFF_VDD']}")
    return header, netlist, folder, vdd


def own_header(header, folder):
    """A copy of the corner header without its simulator seed, so that each mismatch seed draws anew.

    ngspice keeps the first seed option it meets, and the header comes ahead of the seed lines.
    """
    lines = []
    for line in header.read_text().split("\n"):
        if re.match(r"(?i)^\s*\.options?\b", line) and re.search(r"(?i)\bseed\s*=", line):
            line = re.sub(r"(?i)\bseed\s*=\s*\S+", "", line)
            if not line.split()[1:]:
                continue
        lines.append(line)
    path = folder / "deskew_header.spice"
    path.write_text("\n".join(lines))
    return path


def spice_init(header, folder):
    """Point ngspice at a start-up file that loads the FinFET models."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return
    for place in (header.parent, folder, ROOT / "build" / "corners"):
        if (place / ".spiceinit").is_file():
            os.environ["SPICE_USERINIT_DIR"] = str(place)
            return


def code_sources(codes, vdd):
    """PWL code lines of both interpolators, one window per code."""
    lines = []
    for group, offset in (("a", 0), ("b", GROUP_B)):
        words = [decode(code + offset) for code in codes]
        nets = [(f"s{group}{k}", lambda word, k=k: word[0][k]) for k in range(4)]
        nets += [(f"w{group}{k}", lambda word, k=k: word[1][k]) for k in range(SLICES)]
        for net, pick in nets:
            points = [(0.0, pick(words[0]))]
            for index in range(1, len(codes)):
                start = SETTLE + index * WINDOW
                points.append((start, pick(words[index - 1])))
                points.append((start + CODE_EDGE, pick(words[index])))
            pwl = " ".join(f"{moment * 1e12:.1f}p {level * vdd:.4g}" for moment, level in points)
            lines.append(f"v{net} {net} 0 pwl({pwl})")
    return "\n".join(lines)


def load_lines(pins):
    """Four samplers on every buffer, the divider and the window on the true clocks."""
    lines = []
    for net in PINS:
        farads = SAMPLERS_PER_BUFFER * pins["rx_samp"]
        if net in ("cka", "ckb"):
            farads += pins["clk_div2"] + pins["clk_window"]
        lines.append(f"cload_{net} {net} 0 {farads:.4e}")
    return "\n".join(lines)


def wire_lines():
    nets = ["ckin", "i", "q", "ib", "qb", "pia", "piab", "pib", "pibb"] + list(PINS)
    return "\n".join(f"cwire_{net} {net} 0 {{0.15f*wire_scale}}" for net in nets)


def pin_capacitance(table, vdd):
    """Charge into each pin over the rising edges after 600 ps, over the voltage swing."""
    time, clock = table["time"], table["v(ck)"]
    rises = measure.crossings(time, clock, vdd / 2, rising=True)
    rises = rises[rises > 600e-12]
    if len(rises) < 2:
        raise DeskewError(f"{len(rises)} rising clock edges in the load run, fewer than 2")
    values = {}
    for name, column in LOADS.items():
        if column not in table:
            raise DeskewError(f"the load run wrote no {column}")
        current = table[column]
        charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
        estimates = []
        for rise in rises[:2]:
            start, stop = rise - PERIOD / 4, rise + PERIOD / 4
            swing = np.interp(stop, time, clock) - np.interp(start, time, clock)
            if swing < 0.8 * vdd:
                raise DeskewError(f"clock swing {swing:.3f} V around {rise * 1e12:.0f} ps, below 80% of vdd")
            estimates.append((np.interp(stop, time, charge) - np.interp(start, time, charge)) / swing)
        farads = float(np.mean(estimates))
        if not 0.05e-15 < farads < 50e-15:
            raise DeskewError(f"{name} clock pin measures {farads * 1e15:.3f} fF, outside 0.05 to 50 fF")
        values[name] = farads
    return values


def code_delays(time, reference, output, level, windows):
    """Delay of each window's first output edge after SKIP from the input edge before it, in seconds."""
    inputs = measure.crossings(time, reference, level, rising=True)
    edges = measure.crossings(time, output, level, rising=True)
    delays = []
    for start in windows:
        after = edges[(edges > start + SKIP) & (edges < start + WINDOW)]
        if not len(after):
            raise DeskewError(f"no output edge between {(start + SKIP) * 1e12:.0f} and "
                              f"{(start + WINDOW) * 1e12:.0f} ps")
        before = inputs[inputs < after[0]]
        if not len(before) or after[0] - before[-1] > 1.1 * PERIOD:
            raise DeskewError(f"no input edge within a period before the output edge at {after[0] * 1e12:.0f} ps")
        delays.append(after[0] - before[-1])

    # Refuse a clock that drops or adds a pulse anywhere in the sweep
    span = edges[(edges > windows[0]) & (edges < windows[-1] + WINDOW)]
    gaps = np.diff(span)
    odd = np.nonzero((gaps > 1.25 * PERIOD) | (gaps < 0.75 * PERIOD))[0]
    if len(odd):
        raise DeskewError(f"{len(odd)} clock periods out of 0.75 to 1.25 periods, the first after "
                          f"{span[odd[0]] * 1e12:.0f} ps")
    return unwrap(delays)


def unwrap(delays):
    """Whole periods removed so that adjacent codes differ by less than half a period."""
    if not len(delays):
        raise DeskewError("no delays to unwrap")
    out = [delays[0]]
    for value in delays[1:]:
        out.append(out[-1] + (value - out[-1] + PERIOD / 2) % PERIOD - PERIOD / 2)
    return out


def figures(runs):
    """Largest step and smallest range over every run and pin; runs maps a name to {pin: delays}."""
    if not runs:
        raise DeskewError("no runs to judge")
    step, span = None, None
    for name, pins in runs.items():
        for pin, delays in pins.items():
            if len(delays) < 2:
                raise DeskewError(f"{name} {pin}: fewer than two codes")
            largest = float(np.max(np.abs(np.diff(delays))))
            reach = float(delays[-1] - delays[0])
            if step is None or largest > step[0]:
                step = (largest, name, pin)
            if span is None or reach < span[0]:
                span = (reach, name, pin)
    return step, span


def windows():
    return [SETTLE + index * WINDOW for index in range(CODES)]


def run_loads(header, netlist, folder, vdd):
    """Clock pin capacitance of each load cell, which the netlist must all define."""
    text = netlist.read_text()
    missing = [name for name in list(LOADS) + ["clk_buf"]
               if not re.search(rf"(?im)^\.subckt\s+{name}\s", text)]
    if missing:
        raise DeskewError(f"{netlist} defines no {', '.join(missing)}, whose clock pins load the buffers")
    currents = list(LOADS.values())
    waves = folder / "loads.txt"
    deck = LOAD_DECK.format(header=header, netlist=netlist, edge=INPUT_EDGE, high=PERIOD / 2 - INPUT_EDGE,
                            period=PERIOD, ohms=SOURCE_OHMS, waves=waves.name, currents=" ".join(currents),
                            window=WINDOW_CELL)
    ngspice.run(deck, folder, "loads")
    table = measure.read_table(waves, ["v(ck)"] + currents)
    pins = pin_capacitance(table, vdd)
    missing = [name for name in LOADS if name not in pins]
    if missing:
        raise DeskewError(f"no clock pin capacitance of {', '.join(missing)}")
    return pins


def run_seed(seed, header, netlist_text, pins, folder, vdd):
    """One transient over every code; seed 0 is the nominal device."""
    name = f"seed{seed}" if seed else "nominal"
    cells = netlist_text if not seed else with_mismatch(netlist_text, seed)[0]
    (folder / f"{name}_cells.spice").write_text(cells)
    waves = folder / f"{name}.txt"
    deck = DECK.format(group_b=GROUP_B, header=header, netlist=f"{name}_cells.spice", edge=INPUT_EDGE,
                       high=PERIOD / 2 - INPUT_EDGE, period=PERIOD, ohms=SOURCE_OHMS,
                       codes=code_sources(range(CODES), vdd),
                       wa=" ".join(f"wa{k}" for k in range(SLICES)), wb=" ".join(f"wb{k}" for k in range(SLICES)),
                       loads=load_lines(pins), wires=wire_lines(), stop=SETTLE + CODES * WINDOW,
                       waves=waves.name, pins=" ".join(f"v({pin})" for pin in PINS))
    started = time.time()
    ngspice.run(deck, folder, name)
    print(f"deskew: {name} simulated in {time.time() - started:.0f} s", flush=True)
    columns = [f"v({INPUT})"] + [f"v({pin})" for pin in PINS] + ["i(vquad)", "i(vpi)", "i(vbuf)"]
    table = measure.read_table(waves, columns)
    if table["time"][-1] < SETTLE + CODES * WINDOW - 1e-12:
        raise DeskewError(f"{name}: the run stopped at {table['time'][-1] * 1e9:.3f} ns")
    delays = {pin: code_delays(table["time"], table[f"v({INPUT})"], table[f"v({pin})"], vdd / 2, windows())
              for pin in PINS}
    span = (table["time"] >= SETTLE) & (table["time"] < SETTLE + CODES * WINDOW)
    power = {block: -float(np.mean(table[f"i(v{block})"][span])) * vdd for block in ("quad", "pi", "buf")}
    return name, delays, power


def main():
    started = time.time()
    header, netlist, folder, vdd = environment()
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(header, folder)
    corner = os.environ.get("SIGNOFF_CORNER", header.stem)
    header = own_header(header, folder)
    netlist_text = netlist.read_text()
    print(f"deskew: corner {corner}, vdd {vdd:g} V, {CODES} codes", flush=True)

    # Measure the clock pins that hang on the buffers
    pins = run_loads(header, netlist, folder, vdd)
    for name, farads in pins.items():
        print(f"deskew: {name} clock pin {farads * 1e15:.3f} fF", flush=True)

    # Run nominal devices and every seed one after another, on the one core the bench is given (an argument N
    # keeps the first N seeds)
    seeds = SEEDS[:int(sys.argv[1])] if len(sys.argv) > 1 else SEEDS
    results = [run_seed(seed, header, netlist_text, pins, folder, vdd) for seed in (0,) + seeds]
    runs = {name: delays for name, delays, _ in results}
    nominal = runs["nominal"]
    power = results[0][2]

    # Print the nominal table
    print(f"{'code':>4} " + " ".join(f"{pin + ' ps':>9}" for pin in PINS))
    for code in range(CODES):
        print(f"{code:4d} " + " ".join(f"{nominal[pin][code] * 1e12:9.2f}" for pin in PINS))

    # Judge every run
    for name, delays in runs.items():
        step, span = figures({name: delays})
        print(f"deskew: {name} step {step[0] * 1e12:.2f} ps ({step[2]}), range {span[0] * 1e12:.2f} ps ({span[2]})")
    step, span = figures(runs)
    nominal_step, nominal_span = figures({"nominal": nominal})
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"step_ps = {step[0] * 1e12:.2f}")
    print(f"range_ps = {span[0] * 1e12:.2f}")
    print(f"step_nominal_ps = {nominal_step[0] * 1e12:.2f}")
    print(f"range_nominal_ps = {nominal_span[0] * 1e12:.2f}")
    print(f"delay_code0_ps = {nominal['cka'][0] * 1e12:.2f}")
    for code in (7, 14, 21, 28):
        print(f"delay_code{code}_ps = {nominal['cka'][code] * 1e12:.2f}")
    for pin in ("cka", "ckb"):
        print(f"delay_{pin}_code0_ps = {nominal[pin][0] * 1e12:.2f}")
    for block, watts in power.items():
        print(f"power_{block}_uw = {watts * 1e6:.1f}")
    print(f"power_uw = {sum(power.values()) * 1e6:.1f}")
    for name, farads in pins.items():
        print(f"pin_{name}_ff = {farads * 1e15:.3f}")
    print(f"seeds = {len(seeds)}")
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")
    print(f"deskew: done in {time.time() - started:.0f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (DeskewError, measure.MeasureError, ngspice.SimulationError) as error:
        sys.exit(f"deskew: {error}")
