"""Transistor lane bench"""
import importlib.util
import json
import math
import os
import re
import subprocess
import sys
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lane import clock_path, measure, mismatch, ngspice, trim
from lane.deck_size import count_devices
from lane.prbs import prbs
from model import coil, link
from model.levels import drive_word
from model.pi_code import decode
from tools.child import characterise as run_characterise
from tools.child import cpu_seconds as child_cpu_seconds
from tools.child import run as run_child

ROW = ["d0", "d1", "d2", "d3", "ck", "d4", "d5", "d6", "d7"]
VICTIM = "d2"
SEEDS = {"d0": 0x11, "d1": 0x2B, "d2": 0x01, "d3": 0x4D, "d4": 0x35, "d5": 0x5E, "d6": 0x62, "d7": 0x7A}

HOLD_S = 2e-9
SETTLE_S = 2.5e-9
READ_S = 3.5e-9
TAIL_S = 0.1e-9
WORDS = 16
EDGE = 20e-12
SOURCE_OHMS = 100
TERMINATION_OHMS = 200
RAMP = 100e-12
MAX_STEP = 2e-12

# ngspice's charge tolerance for the lane transient. At the default 1e-14 C a quarter of the time points
# were rejected and the step sat near 0.8 ps. At 1e-13 C a point costs about half as much, and the design
# notes give the study of every printed figure against the default.
CHARGE_TOLERANCE = 1e-13
ROOT = Path(__file__).resolve().parent.parent
TABLE_WRITER = ROOT / "model" / "sv_tables.py"
LOGIC_BENCH = ROOT / "benches" / "logic.py"
PACKAGE = ROOT / "rtl" / "slice_pkg.sv"
CLOCK_TABLE = "clock_path.json"
PINS = ("rx_samp", "clk_buf", "rx_cmp")
TRAIN_SEED = 1
TRAIN_WORDS = 64
JITTER_PS = 2.0
COMPARATORS = 9
PROBES = ["v(xrx.data)", "v(xrxck.clock)", "v(cka)", "v(ckab)", "v(ck1a)"] + [f"v(q{index})" for index in range(8)]
PROBES += [f"i(v{name})" for name in ("vdd_tx", "vdd_cktx", "vdd_rx", "vdd_ckrx")]
PROBES += ["v(track_a)", "v(xrxck.track_clock)", "v(xrxck.xtree.i)", "v(xrxck.xtree.q)", "v(hold_data)"]
PROBES += [f"v({side}_{lane})" for lane in (VICTIM, "ck") for side in ("rxp", "rxn")]

# Latch nodes of rx_cmp whose difference is the comparator's decision, and its side for a positive lobe: the
# input device on inp drains pre_n
DECISION = ("pre_p", "pre_n")
POLARITY = 1
PROBES += [f"v({receiver}.xcmp.{node})" for receiver in ("xrx", "xrxck") for node in DECISION]

# An other group's lobe has died once it is below this share of its peak
LOBE_END = 0.1

# Bits of the serialiser's delay deck: a rise at bit 16 and a fall at bit 24
SERIAL_BITS = [0] * 16 + [1] * 8 + [0] * 8
SERIAL_STOP = 4.3e-9

# Worst offset seed on the victim at ss. Seed 14 of the offset bench at ss on this comparator (signoff sim of the
# offset bench, 30 seeds, two-pass trim) left the least distance from 0 V to its nearer trip point (trips +10.12
# and -14.81 mV after the retrim).
OFFSET_SEED = 14
SEEDED_CORNER = "ss"
SEEDED_CELLS = ("rx_bias", "rx_cmp", "rx_samp")

# Corner at which the clock comparator is preset to the state opposite the one it powers up in at the others
PRESET_CORNER = "tt"
PRESET_S = 0.35e-9
CLOCK_START_S = 0.5e-9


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


def group(lane):
    """Launch group of a coil by its position in the row: even positions launch on A, odd ones on B."""
    return "b" if ROW.index(lane) % 2 else "a"


def active_coils(neighbours):
    """Aggressors driven with data, and the coils in the netlist.

    With two neighbours the victim's and the clock's neighbours are driven, so that the clock coil
    has both of its own.
    """
    if neighbours == 2:
        aggressors = ["d1", "d3", "d4"]
    elif neighbours == 8:
        aggressors = [name for name in ROW if name not in (VICTIM, "ck")]
    else:
        raise SystemExit(f"lane: {neighbours} neighbours; the bench drives 2 or 8")
    present = [name for name in ROW if name in aggressors or name in (VICTIM, "ck")]
    return aggressors, present


@dataclass
class Codes:
    """Register settings of the lane: the victim's and the clock comparator's trims, both levels and the phase."""

    trim: int
    clock_trim: int
    level: int
    clock_level: int
    pi: int


@dataclass
class Deck:
    """One transient of the lane, written as an ngspice deck.

    skew is the time from a phase edge of the group to the edge of a bench source that puts a neighbour's
    predriver output where its own serialiser would, by direction ("rise", "fall").
    """

    point: Point
    codes: Codes
    stop: float
    pins: dict
    skew: dict = field(default_factory=lambda: {"rise": 0.0, "fall": 0.0})
    seeded: str = ""
    preset: bool = False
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
        """A neighbour's driver fed from a full-rate bench source timed as its own serialiser at the corner."""
        text = serial_source(bits, self.point.ui, self.point.vdd, self.skew, self.point.ui / 2 if group(lane) == "b" else 0.0)
        source, node = f"src_{lane}", self.net(f"{lane}_serial")
        self.lines.append(f"v{source} {source} 0 pwl({text})")
        self.lines.append(f"rs_{lane} {source} {node} {{{SOURCE_OHMS}*res_scale}}")
        self.lines.append(f"xdrv_{lane} {node} tx_{lane} {supply} 0 tx_neighbour")

    def transmitter(self, lane, bits, level, supply):
        shift = self.point.ui / 2 if group(lane) == "b" else 0.0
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
            self.lines.append(f"rs_{lane}_ck{angle} ph{group(lane)}{angle} {node} {{{SOURCE_OHMS}*res_scale}}")
            clocks.append(node)
        word = drive_word(level)
        drive = [supply if word >> bit & 1 else "0" for bit in range(6)]
        self.lines.append(f"xtx_{lane} {' '.join(inputs + clocks + drive)} tx_{lane} {supply} 0 tx_lane")

    def write(self, bits, coils, max_step=MAX_STEP):
        point = self.point
        aggressors, present = active_coils(point.neighbours)
        codes = self.codes
        level = codes.level
        self.lines.append(f"* Lane at {point.distance} um, {point.neighbours} neighbours, {point.rate / 1e9:g} Gb/s, corner {point.corner}")

        # Seed option ahead of the header, because ngspice keeps the first one that it reads
        if self.seeded:
            self.lines.append(f".options seed={OFFSET_SEED}")
        self.lines += [f".include {point.header}", f".include {point.netlist}"]
        self.lines += [f".include {ROOT / 'build' / 'spice' / name}.sp" for name in ("tx_drv", "rx_demux", "tx_lane", "rx_lane", "rx_clock")]
        self.lines.append(f".include {coils}")
        self.lines += neighbour_driver((ROOT / "build" / "spice" / "tx_drv.sp").read_text(), drive_word(level))
        if self.seeded:
            self.lines.append(self.seeded)
        if self.preset:
            self.lines += preset_cells(point.netlist.read_text(), (ROOT / "build" / "spice" / "rx_clock.sp").read_text())

        # Supplies, one per share of the energy figure
        for name in ("vdd_tx", "vdd_agg", "vdd_cktx", "vdd_rx", "vdd_ckrx"):
            self.lines.append(f"v{name} {name} 0 pwl(0 0 {RAMP:.1e} {{vdd}})")

        # Quarter-rate phases of group A, for the victim and the clock
        self.phases("a")

        # Transmitters: victim, clock and aggressors; the clock idles until its comparator is preset
        self.transmitter(VICTIM, bits[VICTIM], level, "vdd_tx")
        self.transmitter("ck", clock_bits(len(bits[VICTIM]), self.point.ui), codes.clock_level, "vdd_cktx")
        for lane in aggressors:
            self.aggressor(lane, bits[lane], level, "vdd_agg")

        # Coupled coils of the row
        ports = " ".join(f"tx_{name} rxp_{name} rxn_{name}" for name in present)
        self.lines.append(f"xcoils {ports} 0 0 coil_row")

        # Trim and phase codes as static register levels
        trim = [("vdd_rx" if codes.trim >> bit & 1 else "0") for bit in range(5)]
        clock_trim = [("vdd_ckrx" if codes.clock_trim >> bit & 1 else "0") for bit in range(5)]
        phase = []
        for code in (codes.pi, codes.pi + 14):
            select, weights = decode(code)
            phase += [("vdd_ckrx" if bit else "0") for bit in select + weights]

        # Window hold, released once the forwarded clock runs
        self.lines.append(f"vhold src_hold 0 pwl(0 0 {RAMP:.1e} {{vdd}} {HOLD_S:.4e} {{vdd}} {HOLD_S + EDGE:.4e} 0)")
        for name in ("hold_data", "hold_clock"):
            self.lines.append(f"r{name} src_hold {self.net(name)} {{{SOURCE_OHMS}*res_scale}}")

        # Clock receiver with both interpolators and windows, group A's buffers and dividers
        interpolated = [self.net(name) for name in ("pia", "piab", "pib", "pibb", "track_a", "track_b")]
        if self.preset:
            self.lines.append(f"vpreset src_preset 0 pwl(0 0 {RAMP:.1e} {{vdd}} {PRESET_S:.4e} {{vdd}} {PRESET_S + EDGE:.4e} 0)")
            self.lines.append(f"rpreset src_preset {self.net('preset')} {{{SOURCE_OHMS}*res_scale}}")
            self.lines.append(f"xrxck preset rxp_ck rxn_ck {' '.join(clock_trim)} hold_data hold_clock "
                              f"{' '.join(phase + interpolated)} vdd_ckrx 0 rx_clock_preset")
        else:
            self.lines.append(f"xrxck rxp_ck rxn_ck {' '.join(clock_trim)} hold_data hold_clock {' '.join(phase + interpolated)} "
                              "vdd_ckrx 0 rx_clock")
        clocks = [self.net(name) for name in ("cka", "ckab", "ck2a", "ck1a")]
        self.lines.append(f"xgroupa pia piab {' '.join(clocks)} vdd_ckrx 0 clk_group")

        # Victim receiver
        outputs = [self.net(f"q{index}") for index in range(8)]
        receiver = "rx_lane_seeded" if self.seeded else "rx_lane"
        self.lines.append(f"xrx rxp_{VICTIM} rxn_{VICTIM} {' '.join(trim)} track_a cka ckab ck2a ck1a {' '.join(outputs)} vdd_rx 0 {receiver}")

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
                       "run", f"wrdata wave.txt {' '.join(PROBES + coil_probes(aggressors))}", ".endc", ".end"]
        return "\n".join(self.lines) + "\n"


def coil_probes(lanes):
    return [f"v({side}_{lane})" for lane in lanes for side in ("rxp", "rxn")]


def serial_source(bits, ui, vdd, skew, shift):
    """PWL text of a full-rate source whose bit k changes skew[direction] after the phase edge that starts bit k,
    shift + k UI + EDGE / 2 (the middle of that phase edge), crossing mid-swing then."""
    points = [(0.0, bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            time = shift + index * ui + skew["rise" if bits[index] else "fall"]
            points += [(time, bits[index - 1]), (time + EDGE, bits[index])]
    return " ".join(f"{time:.7e} {value * vdd:g}" for time, value in points)


def clock_bits(count, ui):
    """The forwarded clock's 1010 pattern, idle at 0 until CLOCK_START_S so that a preset can settle first."""
    idle = int(math.ceil(CLOCK_START_S / ui / 4)) * 4
    return [0] * idle + [(index + 1) % 2 for index in range(max(count - idle, 0))]


def subcircuit(text, name):
    """One .subckt block of a netlist text, continuations joined."""
    found = re.search(rf"(?ms)^\.subckt {name}\s.*?^\.ends\b[^\n]*", text.replace("\n+", " "))
    if not found:
        raise StepError(f"the netlist holds no {name}")
    return found.group(0)


def seeded_cells(netlist_text, lane_text):
    """The victim's receiver with the offset seed's mismatch on its bias, comparator and samplers.

    The mismatched cells are drawn in the order of the offset bench's deck (bias, comparator, even and odd
    sampler), which rx_lane instantiates in the same order, so that the seed draws the same shifts.
    """
    cells = "\n".join(subcircuit(netlist_text, name) for name in SEEDED_CELLS)
    text, count = mismatch.with_mismatch(cells, OFFSET_SEED)
    text = text.split("\n", 1)[1]
    lane = subcircuit(lane_text, "rx_lane").replace(".subckt rx_lane ", ".subckt rx_lane_seeded ", 1)
    for name in SEEDED_CELLS:
        text = re.sub(rf"(?m)^(\.subckt) {name}\b", rf"\1 {name}_seeded", text)
        lane = re.sub(rf"(?m)^(x\S+ .*) {name}$", rf"\1 {name}_seeded", lane)
    return f"* Victim receiver with offset seed {OFFSET_SEED}\n{text}\n{lane}", count


def preset_cells(netlist_text, clock_text):
    """rx_clock_preset: the clock receiver whose comparator latch has one more device, which pulls pre_n low
    while the port preset is high, so that its output powers up high."""
    comparator = subcircuit(netlist_text, "rx_cmp")
    head, body = comparator.split("\n", 1)
    if f" {DECISION[1]} " not in body:
        raise StepError(f"rx_cmp has no node {DECISION[1]} to preset")
    comparator = head.replace(".subckt rx_cmp ", ".subckt rx_cmp_preset ", 1) + " preset\n"
    comparator += f"Npreset {DECISION[1]} preset vss vss nmos_slvt l=20n nfin=4\n" + body
    receiver = subcircuit(clock_text, "rx_clock").replace(".subckt rx_clock ", ".subckt rx_clock_preset preset ", 1)
    receiver, found = re.subn(r"(?m)^(xcmp .*) rx_cmp$", r"\1 preset rx_cmp_preset", receiver)
    if found != 1:
        raise StepError("rx_clock has no comparator instance to preset")
    return ["* Clock receiver with a preset on its comparator", comparator, receiver]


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


def serial_deck(point, level):
    """The victim's serialiser and driver beside a neighbour's driver fed from a bench source, both on SERIAL_BITS.

    The source's edges fall on the phase edges that start each bit, so the difference of the two predriver
    outputs' crossings is the skew that the lane's aggressors take.
    """
    deck = Deck(point, Codes(trim=0, clock_trim=0, level=level, clock_level=level, pi=0), SERIAL_STOP, {})
    skew = {"rise": 0.0, "fall": 0.0}
    word = drive_word(level)
    deck.lines += [f"* Serialiser and neighbour's driver at level {level}, corner {point.corner}", f".include {point.header}",
                   f".include {point.netlist}", f".include {ROOT / 'build' / 'spice' / 'tx_drv.sp'}"]
    deck.lines += neighbour_driver((ROOT / "build" / "spice" / "tx_drv.sp").read_text(), word)
    deck.lines.append(f"vvdd vdd 0 pwl(0 0 {RAMP:.1e} {{vdd}})")
    deck.phases("a")
    inputs = []
    for index in range(4):
        source = f"src_d{index}"
        deck.data_source(source, index, SERIAL_BITS, 0.0)
        inputs.append(deck.net(f"d{index}"))
        deck.lines.append(f"rs_d{index} {source} d{index} {{{SOURCE_OHMS}*res_scale}}")
    clocks = []
    for angle in (0, 90, 180, 270):
        clocks.append(deck.net(f"ck{angle}"))
        deck.lines.append(f"rs_ck{angle} pha{angle} ck{angle} {{{SOURCE_OHMS}*res_scale}}")
    drive = ["vdd" if word >> bit & 1 else "0" for bit in range(6)]
    deck.lines.append(f"xser {' '.join(inputs + clocks)} {deck.net('serial')} vdd 0 tx_ser4")
    deck.lines.append(f"xdrv serial {' '.join(drive)} {deck.net('coil')} vdd 0 tx_drv")
    deck.lines.append(f"vsrc src 0 pwl({serial_source(SERIAL_BITS, point.ui, point.vdd, skew, 0.0)})")
    deck.lines.append(f"rsrc src {deck.net('bench')} {{{SOURCE_OHMS}*res_scale}}")
    deck.lines.append(f"xnb bench {deck.net('coil_nb')} vdd 0 tx_neighbour")
    deck.lines += [f"rload coil 0 {{10*res_scale}}", f"rload_nb coil_nb 0 {{10*res_scale}}"]
    for index, net in enumerate(deck.nets):
        deck.lines.append(f"cwire_top{index} {net} 0 {{0.15f*wire_scale}}")
    deck.lines += [f".tran 1p {SERIAL_STOP:.4e} 0 {MAX_STEP:.1e} uic", ".control", "set wr_singlescale", "set wr_vecnames",
                   "run", "wrdata serial.txt v(xdrv.data) v(xnb.data)", ".endc", ".end"]
    return "\n".join(deck.lines) + "\n"


def serial_skew(table, ui, vdd):
    """Skew of the bench source by direction, from the serial deck's predriver outputs: the serialiser's
    crossing less the source's, each taken at the first crossing after the phase edge that starts the bit."""
    time = table["time"]
    rise, fall = SERIAL_BITS.index(1), len(SERIAL_BITS) - SERIAL_BITS[::-1].index(1)
    skew = {}
    for direction, bit, rising in (("rise", rise, True), ("fall", fall, False)):
        start = bit * ui + EDGE / 2
        found = []
        for name in ("v(xdrv.data)", "v(xnb.data)"):
            edges = measure.crossings(time, table[name], vdd / 2, rising=rising)
            edges = edges[edges > start]
            if len(edges) == 0:
                raise measure.MeasureError(f"{name} makes no {direction} after bit {bit}")
            found.append(float(edges[0]))
        skew[direction] = found[0] - found[1]
    if any(not 0 <= value < (len(SERIAL_BITS) - fall) * ui for value in skew.values()):
        raise measure.MeasureError(f"serialiser skew {skew} lies outside the deck's bits")
    return skew


def serialiser_skew(point, level):
    """The serialiser's delay against a bench source's at the corner, by direction."""
    folder = point.folder / "serial"
    ngspice.run(serial_deck(point, level), folder, "serial", part="serial")
    return serial_skew(measure.read_table(folder / "serial.txt", ["v(xdrv.data)", "v(xnb.data)"]), point.ui, point.vdd)


def simulate(point, codes, pins, stop, name, coils, bits, **options):
    deck = Deck(point, codes, stop, pins, **options).write(bits, coils)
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
        deck = Deck(point, codes, stop, pins, **options).write(bits, coils, max_step=1e-12)
        ngspice.run(deck, folder, "lane", part="lane")
    return measure.read_table(folder / "wave.txt", PROBES + coil_probes(active_coils(point.neighbours)[0]))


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


# CPU seconds of each part of the point, this process and every child that it has waited for
cost = {}


def cpu_seconds():
    return child_cpu_seconds()


@contextmanager
def charged(part):
    before = cpu_seconds()
    try:
        yield
    finally:
        cost[part] = cost.get(part, 0.0) + cpu_seconds() - before


class StepError(Exception):
    """A step ahead of the transient that could not run or did not end well."""


def child(command, prefix, log):
    return run_child(command, prefix, log, error=StepError)


def characterise(point):
    """Block tables of the corner, simulated through the point's header and netlist into the point's folder."""
    return run_characterise(point.folder, error=StepError)


def include_file(point, tables):
    """The real-number model's include file, written from this point's tables alone."""
    include = point.folder / f"tables_{point.corner}.svh"
    include.unlink(missing_ok=True)
    child([sys.executable, TABLE_WRITER, "--corner", point.corner, "--tables", tables, "-o", include], "tables",
          point.folder / "tables.log")
    if not include.is_file():
        raise StepError(f"the table writer wrote no {include}")
    return include


def table_pins(folder, header):
    """Clock pin capacitances of the off-path loads (farads) from the corner's clock path table."""
    path = Path(folder) / CLOCK_TABLE
    try:
        table = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise StepError(f"can't read the pin loads from {path}: {error}") from None
    found = table.get("pins_ff") if isinstance(table, dict) else None
    if not isinstance(found, dict):
        raise StepError(f"{path} carries no pins_ff")
    pins = {}
    for name in PINS:
        value = found.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise StepError(f"{path}: pin {name} is {value!r}, not a capacitance in fF")
        pins[name] = value * 1e-15
    pins["cap_scale"] = corner_scale(header, "cap_scale")
    return pins


def logic_bench():
    """The closed-loop logic bench, loaded by path because the module name logic is not on the path."""
    if not LOGIC_BENCH.is_file():
        raise StepError(f"no logic bench {LOGIC_BENCH}")
    spec = importlib.util.spec_from_file_location("logic_bench", LOGIC_BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    missing = [name for name in ("build_binary", "train", "BenchError") if not hasattr(module, name)]
    if missing:
        raise StepError(f"the logic bench has no {', '.join(missing)}")
    return module


def comparator_offsets():
    """Offsets of the nine comparators (data 0 to 7, then the clock) that the lane's transistors carry.

    Every device of the lane is nominal, so every offset is zero.
    """
    return [0.0] * COMPARATORS


def step_names(path=PACKAGE):
    """Names of the training's steps and causes by number, from the logic's package."""
    text = Path(path).read_text()
    names = {}
    for kind in ("Step", "Cause"):
        found = re.findall(rf"localparam\s+logic\s*\[\d+:0\]\s*{kind}([A-Za-z]+)\s*=\s*\d+'d(\d+)", text)
        if not found:
            raise StepError(f"{path} names no {kind.lower()}")
        names[kind.lower()] = {int(number): name.lower() for name, number in found}
    return names


def codes_from_training(training, distance, names):
    """The victim's and the clock's codes from the training.

    A training that ended done gives its codes. One whose data step ran out of levels (cause no level) gives
    the codes that it left in its registers, the retrimmed trims, the clock level and the last data level and
    phase code, and so does one that failed in its framing step, after its level and centre were set. The
    caller must report them as such. Any other ending raises with its step and cause.
    """
    need = ["done", "fail", "step", "cause", "index", "train_clocks", "level", "clock_level", "pi_code", "trim_clk",
            f"trim_data{VICTIM[1:]}"]
    missing = [name for name in need if not isinstance(training.get(name), int) or isinstance(training.get(name), bool)]
    if missing:
        raise StepError(f"the training at {distance} um gave no {', '.join(missing)}")
    if not training["done"] or training["fail"]:
        step, cause = training["step"], training["cause"]
        ending = (f"step {step} ({names['step'].get(step, 'unknown')}), cause {cause} "
                  f"({names['cause'].get(cause, 'unknown')}), index {training['index']}, after "
                  f"{training['train_clocks']} word clocks")
        out_of_levels = names["step"].get(step) == "data" and names["cause"].get(cause) == "nolevel"
        framing = names["step"].get(step) == "framing" and names["cause"].get(cause) == "framing"
        if not (training["fail"] and (out_of_levels or framing)):
            raise StepError(f"the training at {distance} um did not end done: {ending}")
        stage = "its data step ran out of levels" if out_of_levels else "its framing step failed"
        print(f"lane: the training at {distance} um did not end done ({ending}); the lane runs on the codes that "
              f"the logic left in its registers when {stage}", flush=True)
    codes = Codes(trim=training[f"trim_data{VICTIM[1:]}"], clock_trim=training["trim_clk"], level=training["level"],
                  clock_level=training["clock_level"], pi=training["pi_code"])
    for name, value, low, high in (("trim", codes.trim, 0, 31), ("clock trim", codes.clock_trim, 0, 31),
                                   ("level", codes.level, 1, 15), ("clock level", codes.clock_level, 1, 15),
                                   ("phase code", codes.pi, 0, 31)):
        if not low <= value <= high:
            raise StepError(f"the training at {distance} um ended done with {name} {value}, outside {low} to {high}")
    return codes


def train(point, include, offsets):
    """Build the logic, the model and its bench once, and train at the point's distance in mission mode."""
    logic = logic_bench()
    folder = point.folder / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        with charged("build"):
            binary = logic.build_binary(include, folder)
        with charged("training"):
            return logic.train(binary, point.distance, seed=TRAIN_SEED, offsets_mv=offsets, words=TRAIN_WORDS,
                               log=folder / "train.log")
    except logic.BenchError as error:
        raise StepError(f"logic bench: {error}") from None


def model_window(tables, point, codes, offsets):
    """The model's figures for the victim at the trained codes, and the residual offset that they assume (the
    victim's own trimmed residual, raised to the comparator's residual target where it is smaller)."""
    victim = coil.ROW.index(VICTIM.upper())
    residual = abs(offsets[int(VICTIM[1:])] + tables.trim_shift_mv[codes.trim])
    result = link.estimate(tables, point.distance, codes.level, codes.clock_level, codes.pi, residual, JITTER_PS,
                           positions=(victim,))
    return result["lanes"][0], result["residual_mv"]


def seeded_trim(point, netlist_text):
    """Trim code of the victim's seeded comparator, found on its transistors with track held high as the
    logic's first trim pass does, since the model that trains the logic carries no mismatch."""
    folder = point.folder / "seeded"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f".options seed={OFFSET_SEED}\n" + point.header.read_text())
    cells = "\n".join(subcircuit(netlist_text, name) for name in SEEDED_CELLS[:2])
    path = folder / "cells.spice"
    path.write_text(mismatch.with_mismatch(cells, OFFSET_SEED)[0] + "\n")
    try:
        return trim.find_trim(header, [path], folder)
    except trim.TrimError as error:
        raise StepError(f"the seeded comparator: {error}") from None


def lobe_lag(time, victim, other, start, ui):
    """Mean delay of a neighbour's own lobes after the victim's nearest earlier lobes, within one UI."""
    own = measure.own_lobes(time, victim, start, ui)
    theirs = measure.own_lobes(time, other, start, ui)
    angles = [2 * math.pi * ((peak - own[own <= peak][-1]) % ui) / ui for peak in theirs if np.any(own <= peak)]
    if not angles:
        raise measure.MeasureError("no neighbour's lobe follows a lobe of the victim")
    mean = math.atan2(sum(map(math.sin, angles)), sum(map(math.cos, angles)))
    return (mean / (2 * math.pi) % 1.0) * ui


def clock_table(folder):
    path = Path(folder) / CLOCK_TABLE
    try:
        table = json.loads(path.read_text())
        return [float(value) for value in table["track_a_fall_ps"]], [float(value) for value in table["track_a_rise_ps"]]
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise StepError(f"can't read the track edges from {path}: {error}") from None


def window_margins(table, point, aggressors):
    """Both margins of the victim's window at the trained code: the fall of track after the latest regenerated
    decision of an own lobe, where a lobe that took no decision counts against it, and the rise of track after the
    other group's lobe has died at the comparator's input. Returns both margins, the latest decision, the peak
    that sets the rise, and the own lobes that took no decision of those that asked for one.

    The input pair is steered off while track is low, so nothing of the other group's lobe enters the front end
    then; what it can still catch is the part of the lobe that is alive at the input when track rises.
    """
    time, track = table["time"], table["v(track_a)"]
    level = point.vdd / 2
    victim = table[f"v(rxp_{VICTIM})"] - table[f"v(rxn_{VICTIM})"]
    own = measure.own_lobes(time, victim, SETTLE_S, point.ui)
    signs = [POLARITY * int(np.sign(np.interp(peak, time, victim))) for peak in own]
    fall, decided, undecided, asked = measure.fall_margin(time, decision(table, "xrx"), track, level,
                                                          list(zip(own, signs)), SETTLE_S, measure.REGENERATED)
    lobes = []
    for lane in aggressors:
        if group(lane) == group(VICTIM):
            continue
        voltage = table[f"v(rxp_{lane})"] - table[f"v(rxn_{lane})"]
        for peak in measure.own_lobes(time, voltage, SETTLE_S, point.ui):
            if peak < time[-1] - point.ui:
                lobes.append((peak, measure.lobe_end(time, voltage, peak, LOBE_END)))
    rise, peak = measure.rise_margin(time, lobes, track, level)
    return fall, rise, decided, peak, undecided, asked


def rest_flips(table, point):
    """Regenerated decisions of the victim's latch that no own lobe explains: flips at rest."""
    time = table["time"]
    victim = table[f"v(rxp_{VICTIM})"] - table[f"v(rxn_{VICTIM})"]
    own = measure.own_lobes(time, victim, SETTLE_S, point.ui)
    moments = measure.regenerated(time, decision(table, "xrx"), measure.REGENERATED, SETTLE_S)
    return measure.near_lobes(moments, own, 20e-12, point.ui / 2)[1]


def main():
    point = Point.from_environment()
    point.folder.mkdir(parents=True, exist_ok=True)

    # Check that the corner header carries the wire load asked for, since every deck takes it from there
    if corner_scale(point.header, "wire_scale") != point.wire_scale:
        raise SystemExit(f"lane: the header sets wire_scale {corner_scale(point.header, 'wire_scale'):g}, "
                         f"not {point.wire_scale:g}")
    print(f"lane: {point.distance} um, {point.neighbours} neighbours, {point.rate / 1e9:g} Gb/s, corner {point.corner}", flush=True)

    # Characterise the blocks at the corner and write the model's include file from those tables
    print(f"lane: characterising the blocks at {point.corner}", flush=True)
    with charged("characterisation"):
        folder = characterise(point)
        tables = link.load_tables(folder, point.corner)
        include = include_file(point, folder)
    setup, hold = tables.setup_ps, tables.hold_ps
    aperture = setup + hold
    print(f"lane: sampler setup {setup:.1f} ps, hold {hold:.1f} ps from the corner's tables", flush=True)

    # Train the logic on the model at the point's distance, with the offsets of the lane's comparators
    offsets = comparator_offsets()
    print(f"lane: training the logic on the model at {point.distance} um, comparator offsets "
          + ", ".join(f"{offset:+.1f}" for offset in offsets) + " mV", flush=True)
    training = train(point, include, offsets)
    codes = codes_from_training(training, point.distance, step_names())
    print(f"training_done = {int(bool(training['done']) and not training['fail'])}", flush=True)
    print(f"lane: the logic ran on the model for {training['train_clocks']} word clocks, {training['bits_matched']} "
          f"of {training['bits_compared']} bits matched there; codes from the logic: trim {codes.trim} ({VICTIM.upper()}), "
          f"clock trim {codes.clock_trim}, level {codes.level}, clock level {codes.clock_level}, phase code {codes.pi}",
          flush=True)

    # Time the aggressors by the serialiser's own delay at the corner
    with charged("serialiser"):
        skew = serialiser_skew(point, codes.level)
    print(f"lane: aggressors' sources lead their phase edges by {skew['rise'] * 1e12:.1f} ps (rise) and "
          f"{skew['fall'] * 1e12:.1f} ps (fall), the serialiser's delay at {point.corner} against the bench source's", flush=True)

    # Put the offset bench's worst seed on the victim at its corner, trimmed on its own transistors
    seeded = ""
    if point.corner == SEEDED_CORNER:
        with charged("trim"):
            netlist_text = point.netlist.read_text()
            seeded, count = seeded_cells(netlist_text, (ROOT / "build" / "spice" / "rx_lane.sp").read_text())
            trained = codes.trim
            codes.trim = seeded_trim(point, netlist_text)
        print(f"lane: the victim's bias, comparator and samplers carry offset seed {OFFSET_SEED} ({count} FinFETs); "
              f"its trim {codes.trim} comes from a search on its transistors, where the logic on the model gave "
              f"{trained}", flush=True)
    preset = point.corner == PRESET_CORNER
    if preset:
        print("lane: the clock comparator is preset high while its transmitter idles", flush=True)

    # Take the off-path loads from the corner's clock path table
    coils = coil_netlist(point)
    pins = table_pins(folder, point.header)
    print(f"lane: pin capacitance {pins['rx_samp'] * 1e15:.3f} fF (rx_samp ck), {pins['clk_buf'] * 1e15:.3f} fF (clk_buf a), "
          f"{pins['rx_cmp'] * 1e15:.3f} fF (rx_cmp track) from the corner's tables", flush=True)

    # Run the lane on the logic's codes and compare
    with charged("transient"):
        count = int(math.ceil((READ_S + (WORDS + 3) * 8 * point.ui) / point.ui / 4)) * 4 + 64
        bits = lane_bits(count)
        level = point.vdd / 2
        stop = READ_S + WORDS * 8 * point.ui + TAIL_S
        table = simulate(point, codes, pins, stop, "run", coils, bits, skew=skew, seeded=seeded, preset=preset)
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
    phase_error = measure.phase_error(centre, sampling, setup * 1e-12, hold * 1e-12, point.ui)
    window = width * 1e12 - aperture

    # Check the sampling edge against the clock comparator's edges in the run
    clock_edges = measure.crossings(time, table["v(xrxck.clock)"], level)
    clock_edges = clock_edges[clock_edges >= SETTLE_S]
    clock_phase = clock_path.circular_phase(clock_edges, point.ui)
    print(f"lane: eye centre {(centre - clock_phase) % point.ui * 1e12:.1f} ps after the clock comparator's edges")

    if seeded:
        print("lane: every code but the victim's trim comes from the logic trained on the model at this corner and "
              "distance; the bench sets none")
    else:
        print("lane: every code comes from the logic trained on the model at this corner and distance; the bench sets none")
    print(f"errors = {errors}")
    print(f"bits = {compared}")
    print(f"latency_bits = {shift}")
    print(f"eye_width_ps = {width * 1e12:.2f}")
    print(f"aperture_ps = {aperture:.2f}")
    print(f"window_ps = {window:.2f}")
    print(f"phase_error_ps = {phase_error * 1e12:.2f}")
    print(f"energy_pj_per_bit = {energy * 1e12:.4f}")
    print(f"level = {codes.level}")
    print(f"clock_level = {codes.clock_level}")
    print(f"trim_code = {codes.trim}")
    print(f"clock_trim_code = {codes.clock_trim}")
    print(f"pi_code = {codes.pi}")
    print(f"train_clocks = {training['train_clocks']}", flush=True)

    # Time the victim's window against its own decisions and the other group's lobes
    aggressors = active_coils(point.neighbours)[0]
    fall, rise, decided, peak, undecided, asked = window_margins(table, point, aggressors)

    # Compare the model with the transistors on the window and on the code's place in the window-limited eye
    if abs(point.ui * 1e12 - link.UI_PS) > 1e-6:
        print(f"lane: the model runs at {1e3 / link.UI_PS:g} Gb/s alone, so at {point.rate / 1e9:g} Gb/s the lane "
              "prints no comparison with it", flush=True)
    else:
        figures, residual = model_window(tables, point, codes, offsets)
        print(f"lane: model at level {codes.level}, clock level {codes.clock_level}, code {codes.pi}, residual "
              f"{residual:.2f} mV (at least the comparator's residual target): window {figures['eye_ps']:.1f} ps (early margin {figures['early_margin_ps']:.1f} ps, "
              f"late {figures['late_margin_ps']:.1f} ps), track margin {figures['track_margin_ps']:.1f} ps; the model "
              "takes the adjacent lanes and the clock over their patterns and the farther lanes exactly", flush=True)
        shift_codes = measure.centre_offset_codes(tables.clock["codes"], tables.clock["group_a_ps"], codes.pi,
                                                  phase_error * 1e12, link.UI_PS, link.CODES_PER_UI)
        placement = measure.eye_placement_codes(tables.clock["codes"], tables.clock["track_a_fall_ps"], codes.pi,
                                                figures["track_margin_ps"], fall * 1e12, link.UI_PS,
                                                link.CODES_PER_UI)
        balance = measure.centre_offset_codes(tables.clock["codes"], tables.clock["group_a_ps"], codes.pi,
                                              (figures["late_margin_ps"] - figures["early_margin_ps"]) / 2,
                                              link.UI_PS, link.CODES_PER_UI)
        print(f"lane: the link model balances its early and late margins at code "
              f"{(codes.pi + balance) % link.CODES_PER_UI:.2f}; the logic centred the model's eye at code {codes.pi}",
              flush=True)
        print(f"lane: the fall of track "
              f"comes {figures['track_margin_ps']:.1f} ps after the model's latest decision and {fall * 1e12:.1f} ps "
              f"after the transistors', so the model places code {codes.pi} {placement:+.2f} codes higher in its "
              "window-limited eye than the transistors do", flush=True)
        print(f"model_window_ps = {figures['eye_ps']:.2f}")
        print(f"window_error_pct = {measure.window_error_pct(figures['eye_ps'], window):.2f}")
        print(f"model_centre_code = {codes.pi}")
        print(f"eye_centre_code = {(codes.pi + shift_codes) % link.CODES_PER_UI:.2f}")
        print(f"model_track_margin_ps = {figures['track_margin_ps']:.2f}")
        print(f"centre_offset_codes = {placement:.2f}", flush=True)

    # Check each window against its comparator's lobes and latest decision
    for name, receiver, lane, track in (("data", "xrx", VICTIM, "v(track_a)"), ("clock", "xrxck", "ck", "v(xrxck.track_clock)")):
        coil_voltage = table[f"v(rxp_{lane})"] - table[f"v(rxn_{lane})"]
        peaks = measure.lobe_peaks(time, coil_voltage, 0.5 * float(np.max(np.abs(coil_voltage[time >= SETTLE_S]))), SETTLE_S)
        lead, lag, missed = measure.window_placement(time, peaks, table[track], level)
        latest, _ = measure.track_margin(time, decision(table, receiver), table[track], level, SETTLE_S)
        print(f"lane: {name} window opens {lead * 1e12:.1f} ps before a lobe peak at least, closes {lag * 1e12:.1f} ps after, "
              f"{latest * 1e12:.1f} ps after the latest decision; {missed} of {len(peaks)} lobes outside it", flush=True)
    # Check where the aggressors' lobes fall against the victim's
    victim = table[f"v(rxp_{VICTIM})"] - table[f"v(rxn_{VICTIM})"]
    for lane in aggressors:
        lag = lobe_lag(time, victim, table[f"v(rxp_{lane})"] - table[f"v(rxn_{lane})"], SETTLE_S, point.ui)
        print(f"lane: {lane.upper()} (group {group(lane).upper()}) lobes peak {lag * 1e12:.1f} ps after the victim's", flush=True)
    state = float(np.interp(CLOCK_START_S, time, table["v(xrxck.clock)"])) > level
    print(f"lane: the clock comparator starts {'high' if state else 'low'}{' (preset)' if preset else ' (power-up)'}", flush=True)

    # Count the victim's flips at rest, which no lobe of its own explains
    flips = rest_flips(table, point)
    print("lane: the victim's latch flips at rest at " + (", ".join(f"{moment * 1e9:.3f}" for moment in flips[:12]) + " ns"
          + (" and more" if len(flips) > 12 else "") if len(flips) else "no time"), flush=True)
    print(f"rest_flips = {len(flips)}", flush=True)

    # Hold the fall of the window to its margin at the trained code, and estimate it over two codes either side
    falls, rises = clock_table(folder)
    moves = {step: (measure.code_span(falls, codes.pi)[step], measure.code_span(rises, codes.pi)[step]) for step in range(-2, 3)}
    span = min(fall * 1e12 + down for down, _ in moves.values())
    print(f"lane: track falls {fall * 1e12:.1f} ps after the latest regenerated decision ({decided * 1e9:.3f} ns), "
          f"{undecided} of {asked} own lobes took no decision, and track rises {rise * 1e12:.1f} ps after the other "
          f"group's lobe has died (peak {peak * 1e9:.3f} ns), at code {codes.pi}; the deck runs that code only, so the "
          "margins over two codes either side are estimated by moving both edges along the corner's clock path "
          "table: " + ", ".join(f"{codes.pi + step}: {fall * 1e12 + down:.1f}/{rise * 1e12 + up:.1f}"
                                for step, (down, up) in moves.items()), flush=True)
    print(f"lobes_undecided = {undecided}")
    print(f"track_rise_margin_ps = {rise * 1e12:.2f}")
    print(f"track_margin_ps = {fall * 1e12:.2f}")
    print(f"track_margin_codes_ps = {span:.2f}", flush=True)


def print_cost():
    total = cpu_seconds()
    parts = dict(cost)
    parts["bench"] = max(total - sum(cost.values()), 0.0)
    print("lane: CPU minutes by part: " + ", ".join(f"{part} {seconds / 60:.2f}" for part, seconds in parts.items()))
    for part, seconds in parts.items():
        print(f"cpu_minutes_{part} = {seconds / 60:.2f}")
    print(f"cpu_minutes = {total / 60:.2f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, ngspice.SimulationError, StepError, link.LinkError) as error:
        print(f"lane: error: {error}", flush=True)
        print_cost()
        sys.exit(f"lane: {error}")
    print_cost()
