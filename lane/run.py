"""Transistor lane bench"""
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from lane import measure, ngspice
from lane.prbs import prbs
from model.levels import drive_word
from model.pi_code import decode

ROW = ["d0", "d1", "d2", "d3", "ck", "d4", "d5", "d6", "d7"]
GROUP_B = {"d1", "d3", "d4", "d6"}
VICTIM = "d2"
SEEDS = {"d0": 0x11, "d1": 0x2B, "d2": 0x01, "d3": 0x4D, "d4": 0x35, "d5": 0x5E, "d6": 0x62, "d7": 0x7A}
LEVELS = {15: 7, 28: 11, 43: 15, 59: 15}
SETTLE_S = 2e-9
READ_S = 3.5e-9
PROBE_S = 3e-9
WORDS = 17
PIN_FARADS = 0.6e-15
EDGE = 20e-12
SOURCE_OHMS = 100
SERIALISER_PS = 150
TERMINATION_OHMS = 200
RAMP = 100e-12
MAX_STEP = 2e-12
ROOT = Path(__file__).resolve().parent.parent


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
        ui, vdd = self.point.ui, self.point.vdd
        shift = SERIALISER_PS * 1e-12 + ui / 2
        points = [(0.0, bits[0])]
        for index in range(1, len(bits)):
            if bits[index] != bits[index - 1]:
                time = shift + index * ui - EDGE / 2
                points += [(time, bits[index - 1]), (time + EDGE, bits[index])]
        text = " ".join(f"{time:.4e} {value * vdd:g}" for time, value in points)
        source, node = f"src_{lane}", self.net(f"{lane}_serial")
        self.lines.append(f"v{source} {source} 0 pwl({text})")
        self.lines.append(f"rs_{lane} {source} {node} {SOURCE_OHMS}")
        word = drive_word(level)
        drive = [supply if word >> bit & 1 else "0" for bit in range(6)]
        self.lines.append(f"xdrv_{lane} {node} {' '.join(drive)} tx_{lane} {supply} 0 tx_drv")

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
            self.lines.append(f"rs_{lane}_d{index} {source} {node} {SOURCE_OHMS}")
            inputs.append(node)
        clocks = []
        for angle in (0, 90, 180, 270):
            node = self.net(f"{lane}_ck{angle}")
            self.lines.append(f"rs_{lane}_ck{angle} ph{group}{angle} {node} {SOURCE_OHMS}")
            clocks.append(node)
        word = drive_word(level)
        drive = [supply if word >> bit & 1 else "0" for bit in range(6)]
        self.lines.append(f"xtx_{lane} {' '.join(inputs + clocks + drive)} tx_{lane} {supply} 0 tx_lane")

    def write(self, bits, coils):
        point = self.point
        aggressors, present = active_coils(point.neighbours)
        level = LEVELS[point.distance]
        self.lines += [f"* Lane at {point.distance} um, {point.neighbours} neighbours, {point.rate / 1e9:g} Gb/s, corner {point.corner}",
                       f".include {point.header}", f".include {point.netlist}"]
        self.lines += [f".include {ROOT / 'build' / 'spice' / name}.sp" for name in ("tx_drv", "rx_demux", "tx_lane", "rx_lane", "rx_clock")]
        self.lines.append(f".include {coils}")

        # Supplies, one per share of the energy figure
        for name in ("vdd_tx", "vdd_agg", "vdd_cktx", "vdd_rx", "vdd_ckrx", "vdd_load"):
            self.lines.append(f"v{name} {name} 0 pwl(0 0 {RAMP:.1e} {{vdd}})")

        # Quarter-rate phases of both launch groups
        self.phases("a")
        self.phases("b")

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

        # Clock receiver with both interpolators, buffers and dividers
        clocks = [self.net(name) for name in ("cka", "ckab", "ckb", "ckbb", "ck2a", "ck1a", "ck2b", "ck1b")]
        self.lines.append(f"xrxck rxp_ck rxn_ck {' '.join(clock_trim + codes + clocks)} vdd_ckrx 0 rx_clock")

        # Victim receiver
        outputs = [self.net(f"q{index}") for index in range(8)]
        self.lines.append(f"xrx rxp_{VICTIM} rxn_{VICTIM} {' '.join(trim)} cka ckab ck2a ck1a {' '.join(outputs)} vdd_rx 0 rx_lane")

        # Loads of the other lanes on the clock buffers, and the aggressors' receivers
        # The other lanes' samplers on the victim's clock buffers. Group B's lanes are taken as the clock pin
        # capacitance of their samplers, from the sampler bench, to keep the lane's transistor count down.
        for index in range(3):
            self.lines.append(f"xloada{index}e 0 cka nc_a{index}e vdd_load 0 rx_samp")
            self.lines.append(f"xloada{index}o 0 ckab nc_a{index}o vdd_load 0 rx_samp")
        for net in ("ckb", "ckbb"):
            self.lines.append(f"cpins_{net} {net} 0 {{{4 * PIN_FARADS:.3e}*cap_scale}}")
        # End the neighbours' receive coils in resistors of their comparators' bias value
        for lane in aggressors:
            self.lines.append(f"rterm_{lane}p rxp_{lane} 0 {{{TERMINATION_OHMS}*res_scale}}")
            self.lines.append(f"rterm_{lane}n rxn_{lane} 0 {{{TERMINATION_OHMS}*res_scale}}")

        # Wire load on the bench's own nets
        for index, net in enumerate(self.nets):
            self.lines.append(f"cwire_top{index} {net} 0 {{0.15f*wire_scale}}")

        probes = ["v(xrx.data)", "v(cka)", "v(ckab)", "v(ck1a)"] + [f"v(q{index})" for index in range(8)]
        probes += [f"i(v{name})" for name in ("vdd_tx", "vdd_cktx", "vdd_rx", "vdd_ckrx")]
        self.lines += [f".tran 1p {self.stop:.4e} 0 {MAX_STEP:.1e} uic", ".control", "set wr_singlescale", "set wr_vecnames",
                       "run", f"wrdata wave.txt {' '.join(probes)}", ".endc", ".end"]
        return "\n".join(self.lines) + "\n"


def lane_bits(count):
    return {lane: prbs(7, count, seed=seed) for lane, seed in SEEDS.items()}


def coil_netlist(point):
    _, present = active_coils(point.neighbours)
    path = point.folder / "coils.sp"
    subprocess.run([sys.executable, str(ROOT / "model" / "coil.py"), "netlist", "--distance-um", str(point.distance),
                    "--coils", ",".join(name.upper() for name in present), "-o", str(path)], check=True)
    return path


def simulate(point, code, trim, stop, name, coils, bits):
    deck = Deck(point, code, trim, stop).write(bits, coils)
    folder = point.folder / name
    ngspice.run(deck, folder, "lane")
    names = ["v(xrx.data)", "v(cka)", "v(ckab)", "v(ck1a)"] + [f"v(q{index})" for index in range(8)]
    names += [f"i(v{name})" for name in ("vdd_tx", "vdd_cktx", "vdd_rx", "vdd_ckrx")]
    return measure.read_table(folder / "wave.txt", names)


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


def main():
    point = Point.from_environment()
    point.folder.mkdir(parents=True, exist_ok=True)

    # Check that the corner header carries the wire load asked for, since every deck takes it from there
    found = re.findall(r"(?m)^\.param .*\bwire_scale=(\S+)", point.header.read_text())
    if not found or float(found[-1]) != point.wire_scale:
        raise SystemExit(f"lane: the header sets wire_scale {found[-1:] or 'nowhere'}, not {point.wire_scale:g}")
    print(f"lane: {point.distance} um, {point.neighbours} neighbours, {point.rate / 1e9:g} Gb/s, corner {point.corner}", flush=True)
    from lane.aperture import measure_aperture
    from lane.trim import find_trim

    coils = coil_netlist(point)
    netlists = [point.netlist]
    trim = find_trim(point.header, netlists, point.folder / "trim")
    print(f"lane: trim code {trim} from the comparator's trip points", flush=True)
    setup, hold = measure_aperture(point.header, netlists, point.folder / "aperture")
    aperture = setup + hold
    print(f"lane: sampler setup {setup:.1f} ps, hold {hold:.1f} ps", flush=True)

    # Characterise both paths at code 0 and centre the sampling clock in the data eye
    count = int(math.ceil((READ_S + (WORDS + 3) * 8 * point.ui) / point.ui / 4)) * 4 + 64
    bits = lane_bits(count)
    step = point.ui / 28
    probe_stop = SETTLE_S + PROBE_S
    table = simulate(point, 0, trim, probe_stop, "phase", coils, bits)
    level = point.vdd / 2
    _, centre = measure.eye_window(table["time"], table["v(xrx.data)"], level, point.ui, SETTLE_S, probe_stop)
    sampling = sampling_phase(table, point, SETTLE_S)
    offset = (hold - setup) * 1e-12 / 2
    code = int(round(((centre - sampling - offset) % point.ui) / step)) % 28
    print(f"lane: eye centre {centre * 1e12:.1f} ps, clock at code 0 {sampling * 1e12:.1f} ps, code {code}", flush=True)

    # Run the lane and compare
    stop = READ_S + (WORDS + 0.5) * 8 * point.ui
    table = simulate(point, code, trim, stop, "run", coils, bits)
    time = table["time"]
    outputs = [table[f"v(q{index})"] for index in range(8)]
    received = measure.sample_words(time, table["v(ck1a)"], outputs, level, READ_S, least=WORDS)[:WORDS * 8]
    errors, compared, shift = measure.compare_bits(received, bits[VICTIM], 127)
    width, centre = measure.eye_window(time, table["v(xrx.data)"], level, point.ui, SETTLE_S, stop)
    sampling = sampling_phase(table, point, SETTLE_S)
    currents = [-table[f"i(v{name})"] for name in ("vdd_tx", "vdd_rx")]
    currents += [-table[f"i(v{name})"] / 8 for name in ("vdd_cktx", "vdd_ckrx")]
    if time[-1] < stop - 1e-12:
        raise measure.MeasureError(f"the run ended at {time[-1]:g} s, before {stop:g} s")
    energy = measure.energy_per_bit(time, currents, point.vdd, SETTLE_S, time[-1], point.rate)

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
    print(f"level = {LEVELS[point.distance]}")
    print(f"trim_code = {trim}")
    print(f"pi_code = {code}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, ngspice.SimulationError) as error:
        sys.exit(f"lane: {error}")
