"""Transistor lane bench"""
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lane import clock_path, measure, ngspice
from lane.deck_size import count_devices
from lane.prbs import prbs
from model.levels import drive_word
from model.pi_code import decode

ROW = ["d0", "d1", "d2", "d3", "ck", "d4", "d5", "d6", "d7"]
GROUP_B = {"d1", "d3", "d4", "d6"}
VICTIM = "d2"
SEEDS = {"d0": 0x11, "d1": 0x2B, "d2": 0x01, "d3": 0x4D, "d4": 0x35, "d5": 0x5E, "d6": 0x62, "d7": 0x7A}
LEVELS = {15: 4, 28: 13, 43: 12, 59: 15}

# Levels per corner at 43 um. The driver's second lobe grows with the level and from level 13 at tt
# (every level at ff) it can flip the comparator on its own. The clock comparator powers up in either
# state, and when its state already agrees with the first clock lobe it trips on the second lobe and
# then stays locked one lobe late. Each corner takes the highest level that recovers from both
# power-up states in a driver, coil and comparator deck. The clock uses the same level.
CORNER_LEVELS = {(43, "tt"): 12, (43, "ss"): 14, (43, "ff"): 11}


def level_at(point):
    return CORNER_LEVELS.get((point.distance, point.corner), LEVELS[point.distance])


HOLD_S = 2e-9
SETTLE_S = 2.5e-9
READ_S = 3.5e-9
TAIL_S = 0.1e-9
WORDS = 16
EDGE = 20e-12
SOURCE_OHMS = 100
SERIALISER_PS = 150
TERMINATION_OHMS = 200
RAMP = 100e-12
MAX_STEP = 2e-12

# ngspice's charge tolerance for the lane transient. At the default 1e-14 C a quarter of the time points
# were rejected and the step sat near 0.8 ps. At 1e-13 C a point costs about half as much, and the design
# notes give the study of every printed figure against the default.
CHARGE_TOLERANCE = 1e-13
ROOT = Path(__file__).resolve().parent.parent
PROBES = ["v(xrx.data)", "v(xrxck.clock)", "v(cka)", "v(ckab)", "v(ck1a)"] + [f"v(q{index})" for index in range(8)]
PROBES += [f"i(v{name})" for name in ("vdd_tx", "vdd_cktx", "vdd_rx", "vdd_ckrx")]
PROBES += ["v(track_a)", "v(xrxck.track_clock)", "v(xrxck.xtree.i)", "v(xrxck.xtree.q)", "v(hold_data)"]
PROBES += [f"v({side}_{lane})" for lane in (VICTIM, "ck") for side in ("rxp", "rxn")]

# Latch nodes of rx_cmp whose crossing is the comparator's decision
DECISION = ("pre_p", "pre_n")
PROBES += [f"v({receiver}.xcmp.{node})" for receiver in ("xrx", "xrxck") for node in DECISION]


@dataclass
class Point:
    """The conditions that signoff gives one run of the bench."""

    header: Path
    netlist: Path
    folder: Path
    corner: str
    vdd: float
    distance: int
    neighbours: int
    rate: float
    wire_scale: float

    @property
    def ui(self):
        return 1.0 / self.rate

    @classmethod
    def from_environment(cls):
        def need(name):
            if name not in os.environ:
                raise SystemExit(f"lane: {name} is not set")
            return os.environ[name]

        return cls(header=Path(need("SIGNOFF_HEADER")), netlist=Path(need("SIGNOFF_NETLIST")),
                   folder=Path(need("SIGNOFF_DIR")), corner=need("SIGNOFF_CORNER"), vdd=float(need("SIGNOFF_VDD")),
                   distance=int(float(need("SIGNOFF_DISTANCE_UM"))), neighbours=int(float(need("SIGNOFF_NEIGHBOURS"))),
                   rate=float(need("SIGNOFF_RATE_GBPS")) * 1e9, wire_scale=float(need("SIGNOFF_WIRE_SCALE")))


def active_coils(neighbours):
    """Coils driven with data, the victim first, and the coils in the netlist."""
    if neighbours == 2:
        aggressors = ["d1", "d3"]
    elif neighbours == 8:
        aggressors = [name for name in ROW if name not in (VICTIM, "ck")]
    else:
        raise SystemExit(f"lane: {neighbours} neighbours; the bench drives 2 or 8")
    present = [name for name in ROW if name in aggressors or name in (VICTIM, "ck")]
    return aggressors, present


@dataclass
class Deck:
    """One transient of the lane, written as an ngspice deck."""

    point: Point
    code: int
    trim: int
    stop: float
    pins: dict
    lines: list = field(default_factory=list)
    nets: list = field(default_factory=list)

    def net(self, name):
        if name not in self.nets:
            self.nets.append(name)
        return name

    def phases(self, group):
        """Quarter-rate phase sources of one launch group, ideal pulses behind the source resistors."""
        ui = self.point.ui
        period, shift = 4 * ui, ui / 2 if group == "b" else 0.0
        for index, angle in enumerate((0, 90, 180, 270)):
            delay = shift + index * ui
            self.lines.append(f"vph{group}{angle} ph{group}{angle} 0 pulse(0 {{vdd}} {delay:.4e} {EDGE:.1e} {EDGE:.1e} "
                              f"{period / 2 - EDGE:.4e} {period:.4e})")

    def data_source(self, name, index, bits, shift):
        """Quarter-rate data d_index of a lane, changing on the phase opposite its own."""
        ui, vdd = self.point.ui, self.point.vdd
        points = [(0.0, bits[index])]
        for word in range(1, len(bits) // 4):
            value, before = bits[4 * word + index], bits[4 * (word - 1) + index]
            if value != before:
                time = shift + index * ui + word * 4 * ui - 2 * ui
                points += [(time, before), (time + EDGE, value)]
        text = " ".join(f"{time:.4e} {value * vdd:g}" for time, value in points)
        self.lines.append(f"v{name} {name} 0 pwl({text})")

    def aggressor(self, lane, bits, level, supply):
        """A neighbour's driver fed straight from a full-rate bench source, half a UI after the victim's edges."""
        ui = self.point.ui
        shift = SERIALISER_PS * 1e-12 + ui / 2
        points = [(0.0, bits[0])]
        for index in range(1, len(bits)):
            if bits[index] != bits[index - 1]:
                time = shift + index * ui - EDGE / 2
                points += [(time, bits[index - 1]), (time + EDGE, bits[index])]
        text = " ".join(f"{time:.4e} {value * self.point.vdd:g}" for time, value in points)
        source, node = f"src_{lane}", self.net(f"{lane}_serial")
        self.lines.append(f"v{source} {source} 0 pwl({text})")
        self.lines.append(f"rs_{lane} {source} {node} {{{SOURCE_OHMS}*res_scale}}")
        self.lines.append(f"xdrv_{lane} {node} tx_{lane} {supply} 0 tx_neighbour")

    def transmitter(self, lane, bits, level, supply):
        group = "b" if lane in GROUP_B else "a"
        shift = self.point.ui / 2 if group == "b" else 0.0
        inputs = []
        for index in range(4):
            source = f"src_{lane}_d{index}"
            if bits is None:
                self.lines.append(f"v{source} {source} 0 {{vdd*{(index + 1) % 2}}}")
            else:
                self.data_source(source, index, bits, shift)
            node = self.net(f"{lane}_d{index}")
            self.lines.append(f"rs_{lane}_d{index} {source} {node} {{{SOURCE_OHMS}*res_scale}}")
            inputs.append(node)
        clocks = []
        for angle in (0, 90, 180, 270):
            node = self.net(f"{lane}_ck{angle}")
            self.lines.append(f"rs_{lane}_ck{angle} ph{group}{angle} {node} {{{SOURCE_OHMS}*res_scale}}")
            clocks.append(node)
        word = drive_word(level)
        drive = [supply if word >> bit & 1 else "0" for bit in range(6)]
        self.lines.append(f"xtx_{lane} {' '.join(inputs + clocks + drive)} tx_{lane} {supply} 0 tx_lane")

    def write(self, bits, coils, max_step=MAX_STEP):
        point = self.point
        aggressors, present = active_coils(point.neighbours)
        level = level_at(point)
        self.lines += [f"* Lane at {point.distance} um, {point.neighbours} neighbours, {point.rate / 1e9:g} Gb/s, corner {point.corner}",
                       f".include {point.header}", f".include {point.netlist}"]
        self.lines += [f".include {ROOT / 'build' / 'spice' / name}.sp" for name in ("tx_drv", "rx_demux", "tx_lane", "rx_lane", "rx_clock")]
        self.lines.append(f".include {coils}")
        self.lines += neighbour_driver((ROOT / "build" / "spice" / "tx_drv.sp").read_text(), drive_word(level))

        # Supplies, one per share of the energy figure
        for name in ("vdd_tx", "vdd_agg", "vdd_cktx", "vdd_rx", "vdd_ckrx"):
            self.lines.append(f"v{name} {name} 0 pwl(0 0 {RAMP:.1e} {{vdd}})")

        # Quarter-rate phases of group A, for the victim and the clock
        self.phases("a")

        # Transmitters: victim, clock and aggressors
        self.transmitter(VICTIM, bits[VICTIM], level, "vdd_tx")
        self.transmitter("ck", None, level, "vdd_cktx")
        for lane in aggressors:
            self.aggressor(lane, bits[lane], level, "vdd_agg")

        # Coupled coils of the row
        ports = " ".join(f"tx_{name} rxp_{name} rxn_{name}" for name in present)
        self.lines.append(f"xcoils {ports} 0 0 coil_row")

        # Trim and phase codes as static register levels
        trim = [("vdd_rx" if self.trim >> bit & 1 else "0") for bit in range(5)]
        clock_trim = [("vdd_ckrx" if self.trim >> bit & 1 else "0") for bit in range(5)]
        codes = []
        for code in (self.code, self.code + 14):
            select, weights = decode(code)
            codes += [("vdd_ckrx" if bit else "0") for bit in select + weights]

        # Window hold, released once the forwarded clock runs
        self.lines.append(f"vhold src_hold 0 pwl(0 0 {RAMP:.1e} {{vdd}} {HOLD_S:.4e} {{vdd}} {HOLD_S + EDGE:.4e} 0)")
        for name in ("hold_data", "hold_clock"):
            self.lines.append(f"r{name} src_hold {self.net(name)} {{{SOURCE_OHMS}*res_scale}}")

        # Clock receiver with both interpolators and windows, group A's buffers and dividers
        interpolated = [self.net(name) for name in ("pia", "piab", "pib", "pibb", "track_a", "track_b")]
        self.lines.append(f"xrxck rxp_ck rxn_ck {' '.join(clock_trim)} hold_data hold_clock {' '.join(codes + interpolated)} "
                          "vdd_ckrx 0 rx_clock")
        clocks = [self.net(name) for name in ("cka", "ckab", "ck2a", "ck1a")]
        self.lines.append(f"xgroupa pia piab {' '.join(clocks)} vdd_ckrx 0 clk_group")

        # Victim receiver
        outputs = [self.net(f"q{index}") for index in range(8)]
        self.lines.append(f"xrx rxp_{VICTIM} rxn_{VICTIM} {' '.join(trim)} track_a cka ckab ck2a ck1a {' '.join(outputs)} vdd_rx 0 rx_lane")

        # Loads on neither path as the capacitances measured at this corner: the other group A lanes' sampler
        # clock pins and track pins, group B's buffers, which carry its samplers and dividers, and its track pins
        self.lines += clock_path.load_lines(self.pins, tracks_a=3)

        # End the neighbours' receive coils in resistors of their comparators' bias value
        for lane in aggressors:
            self.lines.append(f"rterm_{lane}p rxp_{lane} 0 {{{TERMINATION_OHMS}*res_scale}}")
            self.lines.append(f"rterm_{lane}n rxn_{lane} 0 {{{TERMINATION_OHMS}*res_scale}}")

        # Wire load on the bench's own nets
        for index, net in enumerate(self.nets):
            self.lines.append(f"cwire_top{index} {net} 0 {{0.15f*wire_scale}}")

        self.lines += [f".option chgtol={CHARGE_TOLERANCE:.0e}", f".tran 1p {self.stop:.4e} 0 {max_step:.1e} uic", ".control", "set wr_singlescale", "set wr_vecnames",
                       "run", f"wrdata wave.txt {' '.join(PROBES)}", ".endc", ".end"]
        return "\n".join(self.lines) + "\n"


def neighbour_driver(text, word):
    """tx_neighbour: the predriver of tx_drv behind one unit that carries the whole drive word as its weight."""
    body = re.search(r"(?ms)^\.subckt tx_drv (.*?)^\.ends", text)
    if not body:
        raise SystemExit("lane: tx_drv.sp holds no tx_drv")
    lines = ["* Neighbour's driver, one unit at drive word {word}".format(word=word), ".subckt tx_neighbour d coil vdd vss"]
    units = 0
    for line in body.group(1).split("\n")[1:]:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0][:1] in "xX":
            units += 1
            if units == 1:
                lines.append(f"xunit {words[1]} vdd coil vdd vss tx_drv_unit weight={word}")
            continue
        lines.append(line)
    if units == 0:
        raise SystemExit("lane: tx_drv has no unit to copy")
    return lines + [".ends tx_neighbour"]


def lane_bits(count):
    return {lane: prbs(7, count, seed=seed) for lane, seed in SEEDS.items()}


def coil_netlist(point):
    _, present = active_coils(point.neighbours)
    path = point.folder / "coils.sp"
    subprocess.run([sys.executable, str(ROOT / "model" / "coil.py"), "netlist", "--distance-um", str(point.distance),
                    "--coils", ",".join(name.upper() for name in present), "-o", str(path)], check=True)
    return path


def simulate(point, code, trim, pins, stop, name, coils, bits):
    deck = Deck(point, code, trim, stop, pins).write(bits, coils)
    library = [point.netlist.read_text(), Path(coils).read_text()]
    library += [(ROOT / "build" / "spice" / f"{cell}.sp").read_text() for cell in ("tx_drv", "rx_demux", "tx_lane", "rx_lane", "rx_clock")]
    print(f"lane: {count_devices(*library, deck)} FinFETs in the lane deck, {stop * 1e9:.2f} ns", flush=True)
    folder = point.folder / name
    try:
        ngspice.run(deck, folder, "lane", part="lane")
    except ngspice.SimulationError as error:
        # Rerun once with a 1 ps step, which the kit's devices sometimes need at the fast corner
        if "timestep too small" not in str(error).lower():
            raise
        print("lane: time step too small, rerun with a 1 ps step", flush=True)
        deck = Deck(point, code, trim, stop, pins).write(bits, coils, max_step=1e-12)
        ngspice.run(deck, folder, "lane", part="lane")
    return measure.read_table(folder / "wave.txt", PROBES)


def sampling_phase(table, point, start):
    """Mean phase within a UI of the sampler clock's rising edges."""
    level = point.vdd / 2
    edges = [measure.crossings(table["time"], table[name], level, rising=True) for name in ("v(cka)", "v(ckab)")]
    edges = [edge for group in edges for edge in group if edge >= start]
    if len(edges) < 4:
        raise measure.MeasureError("the sampler clock does not toggle")
    angles = [2 * math.pi * (edge % point.ui) / point.ui for edge in edges]
    mean = math.atan2(sum(map(math.sin, angles)), sum(map(math.cos, angles)))
    return (mean / (2 * math.pi) % 1.0) * point.ui


def decision(table, receiver):
    """Differential voltage of a comparator's latch."""
    return table[f"v({receiver}.xcmp.{DECISION[0]})"] - table[f"v({receiver}.xcmp.{DECISION[1]})"]


def corner_scale(header, name):
    found = re.findall(rf"(?m)^\.param .*\b{name}=(\S+)", header.read_text())
    if not found:
        raise SystemExit(f"lane: the header sets no {name}")
    return float(found[-1])


def main():
    point = Point.from_environment()
    point.folder.mkdir(parents=True, exist_ok=True)

    # Check that the corner header carries the wire load asked for, since every deck takes it from there
    if corner_scale(point.header, "wire_scale") != point.wire_scale:
        raise SystemExit(f"lane: the header sets wire_scale {corner_scale(point.header, 'wire_scale'):g}, "
                         f"not {point.wire_scale:g}")
    print(f"lane: {point.distance} um, {point.neighbours} neighbours, {point.rate / 1e9:g} Gb/s, corner {point.corner}", flush=True)
    from lane.aperture import measure_aperture
    from lane.loads import measure_pins
    from lane.trim import find_trim

    # Characterise the comparator, the sampler and the off-path loads
    coils = coil_netlist(point)
    netlists = [point.netlist]
    trim = find_trim(point.header, netlists, point.folder / "trim")
    print(f"lane: trim code {trim} from the comparator's trip points", flush=True)
    setup, hold = measure_aperture(point.header, netlists, point.folder / "aperture")
    aperture = setup + hold
    print(f"lane: sampler setup {setup:.1f} ps, hold {hold:.1f} ps", flush=True)
    pins = measure_pins(point.header, point.netlist, point.folder / "pins")
    pins["cap_scale"] = corner_scale(point.header, "cap_scale")
    print(f"lane: pin capacitance {pins['rx_samp'] * 1e15:.3f} fF (rx_samp ck), {pins['clk_buf'] * 1e15:.3f} fF (clk_buf a), "
          f"{pins['rx_cmp'] * 1e15:.3f} fF (rx_cmp track)", flush=True)

    # Place the sampling edge from the clock path's delay at a few codes. Data and clock leave on the same
    # group A phases through the same driver, coil and comparator at the same level, so the data eye at the
    # sampler input is centred half a UI after the clock comparator's output edges.
    measured = clock_path.characterise(point.header, point.netlist, point.folder / "clock", point.vdd, pins)
    delay_by_code = dict(zip(range(28), clock_path.interpolate(list(clock_path.CODES), measured, range(28))))
    offset = (hold - setup) * 1e-12 / 2
    target = point.ui / 2 - offset
    code, predicted = clock_path.choose_code(delay_by_code, target, point.ui)
    print("lane: clock path delay " + ", ".join(f"code {c} {d * 1e12:.1f} ps" for c, d in zip(clock_path.CODES, measured)),
          flush=True)
    print(f"lane: code {code}, sampling edge {predicted * 1e12:+.1f} ps from the predicted eye centre", flush=True)

    # Run the lane and compare
    count = int(math.ceil((READ_S + (WORDS + 3) * 8 * point.ui) / point.ui / 4)) * 4 + 64
    bits = lane_bits(count)
    level = point.vdd / 2
    stop = READ_S + WORDS * 8 * point.ui + TAIL_S
    table = simulate(point, code, trim, pins, stop, "run", coils, bits)
    time = table["time"]
    if time[-1] < stop - 1e-12:
        raise measure.MeasureError(f"the run ended at {time[-1]:g} s, before {stop:g} s")
    outputs = [table[f"v(q{index})"] for index in range(8)]
    received = measure.sample_words(time, table["v(ck1a)"], outputs, level, READ_S, least=WORDS)[:WORDS * 8]
    errors, compared, shift = measure.compare_bits(received, bits[VICTIM], 127)
    width, centre = measure.eye_window(time, table["v(xrx.data)"], level, point.ui, SETTLE_S, stop)
    sampling = sampling_phase(table, point, SETTLE_S)
    currents = [-table[f"i(v{name})"] for name in ("vdd_tx", "vdd_rx")]
    currents += [-table[f"i(v{name})"] / 8 for name in ("vdd_cktx", "vdd_ckrx")]
    energy = measure.energy_per_bit(time, currents, point.vdd, SETTLE_S, time[-1], point.rate)

    # Check the prediction against the clock comparator's edges in the run
    clock_edges = measure.crossings(time, table["v(xrxck.clock)"], level)
    clock_edges = clock_edges[clock_edges >= SETTLE_S]
    clock_phase = clock_path.circular_phase(clock_edges, point.ui)
    print(f"lane: eye centre {(centre - clock_phase) % point.ui * 1e12:.1f} ps after the clock comparator's edges")

    print("lane: codes set by the bench (trim from the comparator, level from the link budget, phase from the paths), "
          "not yet by the logic")
    print(f"errors = {errors}")
    print(f"bits = {compared}")
    print(f"latency_bits = {shift}")
    print(f"eye_width_ps = {width * 1e12:.2f}")
    print(f"aperture_ps = {aperture:.2f}")
    print(f"window_ps = {width * 1e12 - aperture:.2f}")
    print(f"phase_error_ps = {((centre - sampling - offset + point.ui / 2) % point.ui - point.ui / 2) * 1e12:.2f}")
    print(f"energy_pj_per_bit = {energy * 1e12:.4f}")
    print(f"level = {level_at(point)}")
    print(f"trim_code = {trim}")
    print(f"pi_code = {code}", flush=True)

    # Check each window against its comparator's lobes and latest decision
    for name, receiver, lane, track in (("data", "xrx", VICTIM, "v(track_a)"), ("clock", "xrxck", "ck", "v(xrxck.track_clock)")):
        coil = table[f"v(rxp_{lane})"] - table[f"v(rxn_{lane})"]
        peaks = measure.lobe_peaks(time, coil, 0.5 * float(np.max(np.abs(coil[time >= SETTLE_S]))), SETTLE_S)
        lead, lag, missed = measure.window_placement(time, peaks, table[track], level)
        latest, _ = measure.track_margin(time, decision(table, receiver), table[track], level, SETTLE_S)
        print(f"lane: {name} window opens {lead * 1e12:.1f} ps before a lobe peak at least, closes {lag * 1e12:.1f} ps after, "
              f"{latest * 1e12:.1f} ps after the latest decision; {missed} of {len(peaks)} lobes outside it", flush=True)
    margin, _ = measure.track_margin(time, decision(table, "xrx"), table["v(track_a)"], level, SETTLE_S)
    print(f"track_margin_ps = {margin * 1e12:.2f}")

    print_cost()


def print_cost():
    parts = ", ".join(f"{part} {seconds / 60:.2f}" for part, seconds in ngspice.cpu_seconds.items())
    print(f"lane: CPU minutes by part: {parts}")
    print(f"cpu_minutes = {sum(ngspice.cpu_seconds.values()) / 60:.2f}")


if __name__ == "__main__":
    from lane.aperture import ApertureError
    from lane.trim import TrimError

    try:
        main()
    except (measure.MeasureError, ngspice.SimulationError, ApertureError, TrimError) as error:
        print_cost()
        sys.exit(f"lane: {error}")
