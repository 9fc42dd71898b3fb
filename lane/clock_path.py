"""Clock path delay over the phase codes"""
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from lane import measure, ngspice
from model.pi_code import SLICES, decode

PERIOD = 250e-12
UI = PERIOD / 2
EDGE = 20e-12
SOURCE_OHMS = 100
SETTLE = 2.0e-9
HOLD_PERIODS = 5
CODES = (0, 7, 14, 21, 28)
ROOT = Path(__file__).resolve().parent.parent


def output_stage(netlist_text):
    """Device lines of rx_cmp that drive its out pin, with their gate renamed to the bench node drive."""
    body = re.search(r"(?ms)^\.subckt rx_cmp .*?^\.ends", netlist_text)
    if not body:
        raise measure.MeasureError("the netlist holds no rx_cmp")
    lines = []
    for line in body.group(0).split("\n"):
        words = line.split()
        if words and words[0][:1] in "Nn" and len(words) > 5 and words[1] == "out":
            rails = {"vdd": "vdd", "vss": "0"}
            if words[3] not in rails or words[4] not in rails:
                raise measure.MeasureError(f"rx_cmp output device not on a rail: {line}")
            lines.append(" ".join([f"{words[0]}_copy", "clock", "drive", rails[words[3]], rails[words[4]]] + words[5:]))
    if len(lines) < 2:
        raise measure.MeasureError("rx_cmp has no output stage on out")
    return lines


def code_sources(codes, vdd_name="vdd", hold_periods=HOLD_PERIODS):
    """Code inputs of both interpolators as bench sources, code c on group A and c + 14 on group B."""
    lines, nets = [], {"a": [], "b": []}
    window = hold_periods * PERIOD
    for group, offset in (("a", 0), ("b", SLICES)):
        words = [decode(code + offset) for code in codes]
        for kind, count in (("sel", 4), ("w", SLICES)):
            for bit in range(count):
                name = f"{kind}{group}{bit}"
                nets[group].append(name)
                values = [word[0 if kind == "sel" else 1][bit] for word in words]
                if len(set(values)) == 1:
                    lines.append(f"v{name} {name} 0 {{{vdd_name}*{values[0]}}}")
                    continue
                points = [(0.0, values[0])]
                for index in range(1, len(codes)):
                    if values[index] != values[index - 1]:
                        start = SETTLE + index * window
                        points += [(start, values[index - 1]), (start + EDGE, values[index])]
                text = " ".join(f"{time:.4e} {{{vdd_name}*{value}}}" for time, value in points)
                lines.append(f"v{name} {name} 0 pwl({text})")
    return lines, nets["a"] + nets["b"]


def deck(header, netlist, codes, pins, max_step=2e-12, group_b=False, spice=None):
    """The clock path from a copy of the comparator's output stage to the sampler clock pins.

    With group_b, group B's buffers, dividers and samplers are cells as group A's are, not pin capacitances,
    and both windows are written out."""
    ui_half = PERIOD / 2
    text = Path(netlist).read_text()
    sources, code_nets = code_sources(codes)
    stop = SETTLE + len(codes) * HOLD_PERIODS * PERIOD
    spice = Path(spice) if spice else ROOT / "build" / "spice"
    lines = [f"* Clock path at codes {', '.join(map(str, codes))}", f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}", f".include {spice / 'rx_clock.sp'}",
             "vdd vdd 0 pwl(0 0 100p {vdd})",
             f"vsrc src 0 pulse(0 {{vdd}} {ui_half:.4e} {EDGE:.1e} {EDGE:.1e} {ui_half - EDGE:.4e} {PERIOD:.4e})",
             f"rsrc src drive {{{SOURCE_OHMS}*res_scale}}"]
    lines += output_stage(text)
    lines += sources
    lines.append(f"xtree clock 0 0 {' '.join(code_nets)} pia piab pib pibb track_a track_b track_clock vdd 0 clk_tree")
    lines.append("xgroupa pia piab cka ckab ck2a ck1a vdd 0 clk_group")
    lines.append("xeven 0 cka qeven vdd 0 rx_samp")
    lines.append("xodd 0 ckab qodd vdd 0 rx_samp")
    nets = ["clock", "drive", "cka", "ckab", "qeven", "qodd", "track_a", "track_b", "track_clock"]
    probes = "v(clock) v(cka) v(ckab) v(xtree.i) v(xtree.q)"
    if group_b:
        lines.append("xgroupb pib pibb ckb ckbb ck2b ck1b vdd 0 clk_group")
        lines.append("xevenb 0 ckb qevenb vdd 0 rx_samp")
        lines.append("xoddb 0 ckbb qoddb vdd 0 rx_samp")
        lines += load_lines(pins, tracks_a=4, buffers_b=False)
        nets += ["ckb", "ckbb", "qevenb", "qoddb"]
        probes += " v(ckb) v(ckbb) v(track_a) v(track_b)"
    else:
        lines += load_lines(pins, tracks_a=4)
    lines.append(f"cpin_track_clock track_clock 0 {{{pins['rx_cmp']:.4e}*cap_scale/{pins['cap_scale']:g}}}")
    for index, net in enumerate(nets):
        lines.append(f"cwire{index} {net} 0 {{0.15f*wire_scale}}")
    lines += [f".tran 1p {stop:.4e} 0 {max_step:.0e} uic", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata clock.txt {probes}", ".endc", ".end", ""]
    return "\n".join(lines), stop


def load_lines(pins, tracks_a, buffers_b=True):
    """Loads on neither path as capacitances: the other lanes' sampler clock pins on group A, group B's buffers
    (or, without buffers_b, the other lanes' sampler clock pins on group B's buffer outputs), and track pins,
    tracks_a of them on track_a and four on track_b.

    Each value is the one measured at this corner; it is written over cap_scale and times cap_scale, so that
    the capacitor carries the corner's scale without counting it twice.
    """
    scale = pins["cap_scale"]

    def capacitor(name, net, farads):
        return f"c{name} {net} 0 {{{farads:.4e}*cap_scale/{scale:g}}}"

    lines = [capacitor("pins_cka", "cka", 3 * pins["rx_samp"]), capacitor("pins_ckab", "ckab", 3 * pins["rx_samp"])]
    if buffers_b:
        lines += [capacitor("buf_pib", "pib", pins["clk_buf"]), capacitor("buf_pibb", "pibb", pins["clk_buf"])]
    else:
        lines += [capacitor("pins_ckb", "ckb", 3 * pins["rx_samp"]), capacitor("pins_ckbb", "ckbb", 3 * pins["rx_samp"])]
    lines.append(capacitor("tracks_b", "track_b", 4 * pins["rx_cmp"]))
    if tracks_a:
        lines.append(capacitor("tracks_a", "track_a", tracks_a * pins["rx_cmp"]))
    return lines


def circular_phase(times, ui):
    """Mean phase of a set of event times within one UI."""
    if len(times) == 0:
        raise measure.MeasureError("no edges to take a phase from")
    angles = 2 * np.pi * np.mod(times, ui) / ui
    mean = math.atan2(float(np.sum(np.sin(angles))), float(np.sum(np.cos(angles))))
    return (mean / (2 * math.pi) % 1.0) * ui


def delays(table, codes, vdd, ui=UI, pins=("v(cka)", "v(ckab)"), rising=True, hold_periods=HOLD_PERIODS):
    """Delay mod UI from the clock node's edges to the sampler clocks' rising edges (or to the given edges of
    other nodes), in the last period of each code."""
    time, level = table["time"], vdd / 2
    reference = measure.crossings(time, table["v(clock)"], level)
    sampling = np.concatenate([measure.crossings(time, table[name], level, rising=rising) for name in pins])
    found = []
    for index, code in enumerate(codes):
        end = SETTLE + (index + 1) * hold_periods * PERIOD
        start = end - PERIOD
        edges = reference[(reference >= start) & (reference < end)]
        clocks = sampling[(sampling >= start) & (sampling < end)]
        # An edge on the boundary can fall into the period at both ends, which the mean phase absorbs
        if not (2 <= len(edges) <= 3 and 2 <= len(clocks) <= 3):
            raise measure.MeasureError(f"code {code}: {len(edges)} clock and {len(clocks)} sampler clock edges "
                                       f"in the last period, not 2 of each")
        found.append((circular_phase(clocks, ui) - circular_phase(edges, ui)) % ui)
    return unwrap(found, ui)


def unwrap(values, ui):
    """Add whole UIs so that neighbouring codes differ by less than half a UI."""
    out = [values[0]]
    for value in values[1:]:
        out.append(out[-1] + (value - out[-1] + ui / 2) % ui - ui / 2)
    return out


def interpolate(codes, values, wanted):
    """Delay at every wanted code, linear between the measured ones."""
    if list(codes) != sorted(codes) or len(codes) < 2:
        raise measure.MeasureError("the measured codes must rise and be at least two")
    if min(wanted) < codes[0] or max(wanted) > codes[-1]:
        raise measure.MeasureError(f"codes {min(wanted)} to {max(wanted)} reach outside the measured {codes[0]} to {codes[-1]}")
    return [float(np.interp(code, codes, values)) for code in wanted]


def choose_code(delay_by_code, target, ui=UI):
    """The code whose sampling edge lies closest to the target phase, and its error."""
    errors = {code: (delay - target + ui / 2) % ui - ui / 2 for code, delay in delay_by_code.items()}
    code = min(errors, key=lambda code: (abs(errors[code]), code))
    return code, errors[code]


MAX_STEP = 2e-12
RETRY_STEP = 1e-12


def run_clock(make, folder):
    """Run the deck that make(max_step) writes, and once more with a 1 ps step if the time step got too small."""
    try:
        return ngspice.run(make(MAX_STEP), folder, "clock", part="clock")
    except ngspice.SimulationError as error:
        # Rerun once with a 1 ps step, which the kit's devices sometimes need at the fast corner
        if "timestep too small" not in str(error).lower():
            raise
        print("clock_path: time step too small, rerun with a 1 ps step", flush=True)
        return ngspice.run(make(RETRY_STEP), folder, "clock", part="clock")


def characterise(header, netlist, folder, vdd, pins, codes=CODES):
    """Measured delays at the given codes, from one transient of the clock path."""
    run_clock(lambda max_step: deck(header, netlist, codes, pins, max_step=max_step)[0], folder)
    table = measure.read_table(Path(folder) / "clock.txt", ["v(clock)", "v(cka)", "v(ckab)"])
    return delays(table, codes, vdd)


# Every-code sweep: samplers and dividers as their clock pins' capacitance, each code held three periods and
# judged in its last, which gave the same delays as five periods with the cells to within 0.3 ps at ss and tt
SWEEP_PERIODS = 3
SAMPLERS_PER_BUFFER = 4
DIVIDER_PIN = "xdiv pin_clk_div2 q_div qb_div vdd 0 clk_div2"


def divider_pin(header, netlist, folder):
    """Clock pin capacitance of clk_div2 at the corner on its rising edge, by the charge over swing of lane.loads.

    Only the rise is taken: on the fall the divider's dynamic stage hands charge back through the pin, and the
    sampling edges are the rising ones."""
    from lane import loads
    lines = [f"vclk_div2 src_clk_div2 0 pulse(0 {{vdd}} {loads.FIRST:.4e} {loads.EDGE:.1e} {loads.EDGE:.1e} "
             f"{loads.PERIOD / 2 - loads.EDGE:.4e} {loads.PERIOD:.4e})",
             f"rclk_div2 src_clk_div2 pin_clk_div2 {{{loads.SOURCE_OHMS}*res_scale}}", DIVIDER_PIN]
    probes = "v(pin_clk_div2) i(vclk_div2)"
    text = loads.DECK.format(names="clk_div2", header=Path(header).resolve(), netlist=Path(netlist).resolve(),
                             pins="\n".join(lines), stop=loads.STOP, probes=probes)
    ngspice.run(text, folder, "divider_pin", part="loads")
    table = measure.read_table(Path(folder) / "pins.txt", probes.split())
    time, voltage, current = table["time"], table["v(pin_clk_div2)"], table["i(vclk_div2)"]
    first = loads.FIRST - loads.EDGE
    return loads.pin_capacitance(time, voltage, current, first, first + loads.PERIOD / 2)


def sweep_deck(header, netlist, codes, pins, spice=None, max_step=2e-12):
    """The clock path of both groups from a copy of the comparator's output stage through the quadrature, both
    interpolators and windows to the four sampler clock buffers, every sampler and divider as its pin."""
    ui_half = PERIOD / 2
    spice = Path(spice) if spice else ROOT / "build" / "spice"
    sources, code_nets = code_sources(codes, hold_periods=SWEEP_PERIODS)
    stop = SETTLE + len(codes) * SWEEP_PERIODS * PERIOD
    scale = pins["cap_scale"]

    def capacitor(name, net, farads):
        return f"c{name} {net} 0 {{{farads:.4e}*cap_scale/{scale:g}}}"

    lines = [f"* Clock path of both groups at codes {codes[0]} to {codes[-1]}", f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}", f".include {spice / 'rx_clock.sp'}",
             "vdd vdd 0 pwl(0 0 100p {vdd})",
             f"vsrc src 0 pulse(0 {{vdd}} {ui_half:.4e} {EDGE:.1e} {EDGE:.1e} {ui_half - EDGE:.4e} {PERIOD:.4e})",
             f"rsrc src drive {{{SOURCE_OHMS}*res_scale}}"]
    lines += output_stage(Path(netlist).read_text())
    lines += sources
    lines.append(f"xtree clock 0 0 {' '.join(code_nets)} pia piab pib pibb track_a track_b track_clock vdd 0 clk_tree")
    for source, pin in (("pia", "cka"), ("piab", "ckab"), ("pib", "ckb"), ("pibb", "ckbb")):
        lines.append(f"xbuf_{pin} {source} {pin} vdd 0 clk_buf")
        farads = SAMPLERS_PER_BUFFER * pins["rx_samp"] + (pins["clk_div2"] if pin in ("cka", "ckb") else 0.0)
        lines.append(capacitor(f"pins_{pin}", pin, farads))
    lines += [capacitor("tracks_a", "track_a", 4 * pins["rx_cmp"]), capacitor("tracks_b", "track_b", 4 * pins["rx_cmp"]),
              capacitor("track_clock", "track_clock", pins["rx_cmp"])]
    nets = ["clock", "drive", "cka", "ckab", "ckb", "ckbb", "track_a", "track_b", "track_clock"]
    lines += [f"cwire{index} {net} 0 {{0.15f*wire_scale}}" for index, net in enumerate(nets)]
    lines += [f".tran 1p {stop:.4e} 0 {max_step:.0e} uic", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata clock.txt v(clock) v(cka) v(ckab) v(ckb) v(ckbb) v(track_a) v(track_b)", ".endc", ".end", ""]
    return "\n".join(lines), stop


def sweep_codes(header, netlist, folder, vdd, pins, codes=tuple(range(29)), spice=None):
    """Delays at every code to both groups' sampler clocks, and the rise and fall of both windows."""
    run_clock(lambda max_step: sweep_deck(header, netlist, list(codes), pins, spice, max_step)[0], folder)
    names = ["v(clock)", "v(cka)", "v(ckab)", "v(ckb)", "v(ckbb)", "v(track_a)", "v(track_b)"]
    table = measure.read_table(Path(folder) / "clock.txt", names)
    if table["time"][-1] < SETTLE + len(codes) * SWEEP_PERIODS * PERIOD - 1e-12:
        raise measure.MeasureError(f"the clock path run ended at {table['time'][-1]:g} s")

    def column(pins, rising=True):
        return delays(table, codes, vdd, pins=pins, rising=rising, hold_periods=SWEEP_PERIODS)

    result = {"a": column(("v(cka)", "v(ckab)")), "b": column(("v(ckb)", "v(ckbb)"))}
    for track in ("track_a", "track_b"):
        for edge, rising in (("rise", True), ("fall", False)):
            result[f"{track}_{edge}"] = column((f"v({track})",), rising)
    result["track_a_fall_tail"] = fall_tail(table["time"], table["v(track_a)"], vdd, SETTLE)
    result["track_a_rise_tail"] = rise_tail(table["time"], table["v(track_a)"], vdd, SETTLE)
    return result


def fall_tail(time, value, vdd, start, low=0.1):
    """Mean time from each fall's half-supply crossing after start to its crossing of low of the supply."""
    return edge_tail(time, value, vdd, start, low, rising=False)


def rise_tail(time, value, vdd, start, high=0.9):
    """Mean time from each rise's half-supply crossing after start to its crossing of high of the supply."""
    return edge_tail(time, value, vdd, start, high, rising=True)


def edge_tail(time, value, vdd, start, share, rising):
    halves = measure.crossings(time, value, vdd / 2, rising=rising)
    ends = measure.crossings(time, value, share * vdd, rising=rising)
    tails = []
    for half in halves[halves >= start]:
        after = ends[ends > half]
        if len(after):
            tails.append(float(after[0] - half))
    if not tails:
        raise measure.MeasureError(f"no {'rise' if rising else 'fall'} reaches {share:g} of the supply after {start:g} s")
    return float(np.mean(tails))


def characterise_groups(header, netlist, folder, vdd, pins, codes=CODES, spice=None):
    """Delays at the given codes to both groups' sampler clocks, and the rise and fall of both windows, from one
    transient of the clock path with both groups' buffers, dividers and samplers."""
    run_clock(lambda max_step: deck(header, netlist, codes, pins, max_step=max_step, group_b=True, spice=spice)[0],
              folder)
    names = ["v(clock)", "v(cka)", "v(ckab)", "v(ckb)", "v(ckbb)", "v(track_a)", "v(track_b)"]
    table = measure.read_table(Path(folder) / "clock.txt", names)
    result = {"a": delays(table, codes, vdd), "b": delays(table, codes, vdd, pins=("v(ckb)", "v(ckbb)"))}
    for track in ("track_a", "track_b"):
        for edge, rising in (("rise", True), ("fall", False)):
            result[f"{track}_{edge}"] = delays(table, codes, vdd, pins=(f"v({track})",), rising=rising)
    return result


def main():
    parser = argparse.ArgumentParser(description="Check the interpolated clock path delay against every code.")
    parser.add_argument("--corner", default="ss", choices=["tt", "ss", "ff"])
    parser.add_argument("--folder", default=str(ROOT / "build" / "work" / "lane" / "clock_sweep"))
    parser.add_argument("--netlist", help="leaf cells to use instead of the built netlists")
    args = parser.parse_args()
    from lane.loads import measure_pins
    header = ROOT / "build" / "corners" / f"{args.corner}.spice"
    folder = Path(args.folder) / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    names = ["tx_ser4", "tx_drv_unit", "rx_bias", "rx_cmp", "rx_samp", "rx_dff", "rx_dff_neg", "clk_div2",
             "clk_quad", "clk_pi", "clk_buf", "clk_window"]
    netlist = folder / "cells.spice"
    if args.netlist:
        netlist.write_text(Path(args.netlist).read_text())
    else:
        netlist.write_text("".join((ROOT / "build" / "netlist" / f"{name}.spice").read_text() for name in names))
    os.environ.setdefault("SPICE_USERINIT_DIR", str(header.parent))
    vdd = float(re.search(r"\bvdd=([0-9.]+)", header.read_text()).group(1))
    cap_scale = float(re.search(r"\bcap_scale=([0-9.]+)", header.read_text()).group(1))

    # Measure the loads, the few codes and every code
    pins = {**measure_pins(header, netlist, folder / "pins"), "cap_scale": cap_scale}
    few = characterise(header, netlist, folder / "few", vdd, pins)
    every = list(range(29))
    full = characterise(header, netlist, folder / "full", vdd, pins, codes=every)
    guess = interpolate(list(CODES), few, every)
    print(f"clock_path: {args.corner}, codes {CODES} interpolated against all {len(every)} codes")
    print(f"{'code':>4} {'every ps':>9} {'interp ps':>9} {'diff ps':>8}")
    for code in every:
        print(f"{code:4d} {full[code] * 1e12:9.2f} {guess[code] * 1e12:9.2f} {(guess[code] - full[code]) * 1e12:8.2f}")
    worst = max(abs(guess[code] - full[code]) for code in every)
    print(f"interpolation_error_ps = {worst * 1e12:.2f}")
    print(f"cpu_minutes = {sum(ngspice.cpu_seconds.values()) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, ngspice.SimulationError) as error:
        sys.exit(f"clock_path: {error}")
