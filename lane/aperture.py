"""Sampler aperture"""
import os
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lane import measure, ngspice

CLOCK_PERIOD_PS = 250.0
EDGE_PS = 20.0
SOURCE_OHMS = 100.0
FIRST_EDGE_PS = 100.0
TIME_STEP_PS = 1.0
WINDOW_PS = 100.0

# A sample counts as right only if q has settled by the time the demultiplexer reads it
# and still holds just before the next clock edge, so a slow metastable decision fails too.
SETTLED_PS = 80.0
HELD_PS = 240.0
LOGIC_HIGH = 0.8
LOGIC_LOW = 0.2

# The even sampler drives three flip-flop inputs in rx_demux, the odd one two.
LOADS = 3

BRACKET_PS = (-40.0, 60.0)
COARSE_PS = (-40.0, -20.0, -10.0, 0.0, 10.0, 20.0, 40.0, 60.0)
POINTS_PER_SIDE = 3
RESOLUTION_PS = 1.0
RUNS = 4
SIDES = ("setup", "hold")
POLARITIES = ("rise", "fall")


class ApertureError(RuntimeError):
    """A run failed or the search did not bracket the boundary."""


@dataclass
class Trial:
    offset_ps: float
    passed: dict
    data_to_clock_ps: dict

    @property
    def ok(self):
        return all(self.passed.values())


def _lead(side, offset_ps):
    """Time of the data edge after its clock edge for a test at this offset."""
    return -offset_ps if side == "setup" else offset_ps


def _pwl(points):
    return " ".join(f"{time:.3f}p {'{vdd}' if level else '0'}" for time, level in points)


def _edges(leads):
    """Clock edge times and the level on sampler a's d pin after each data edge."""
    clocks = [FIRST_EDGE_PS + (index + 1) * CLOCK_PERIOD_PS for index in range(len(leads))]
    levels = [(index + 1) % 2 for index in range(len(leads))]
    return clocks, levels


def _data_points(leads, invert):
    """PWL points of one data source, one edge in every test cycle."""
    clocks, levels = _edges(leads)
    points = [(0.0, 0)]
    for clock, lead, level in zip(clocks, leads, levels):
        points.append((clock + lead - EDGE_PS / 2, 1 - level))
        points.append((clock + lead + EDGE_PS / 2, level))
    # the source drives an inverter, so sampler a's source carries the complement
    return [(time, level if invert else 1 - level) for time, level in points]


def _deck(header, netlists, leads):
    lines = [f"* Sampler aperture, {len(leads)} test cycles", f".include {Path(header).resolve()}"]
    lines += [f".include {Path(netlist).resolve()}" for netlist in netlists]
    period = CLOCK_PERIOD_PS
    lines += [
        "Vdd vdd 0 {vdd}",
        f"Vck ck_source 0 PULSE(0 {{vdd}} {FIRST_EDGE_PS - EDGE_PS / 2}p {EDGE_PS}p {EDGE_PS}p "
        f"{period / 2 - EDGE_PS}p {period}p)",
        f"Rck ck_source ck {{{SOURCE_OHMS}*res_scale}}",
    ]
    for sampler, invert in (("a", False), ("b", True)):
        lines += [
            f"Vd_{sampler} source_{sampler} 0 PWL({_pwl(_data_points(leads, invert))})",
            f"Rd_{sampler} source_{sampler} gate_{sampler} {{{SOURCE_OHMS}*res_scale}}",
            f"Nd_{sampler}_n d_{sampler} gate_{sampler} 0 0 nmos_rvt l=20n nfin=3",
            f"Nd_{sampler}_p d_{sampler} gate_{sampler} vdd vdd pmos_rvt l=20n nfin=3",
            f"Xsamp_{sampler} d_{sampler} ck q_{sampler} vdd 0 rx_samp",
        ]
        lines += [f"Xload_{sampler}{index} q_{sampler} 0 load_{sampler}{index} vdd 0 rx_dff" for index in range(LOADS)]
    stop = FIRST_EDGE_PS + (len(leads) + 1) * period
    lines += [f".tran {TIME_STEP_PS}p {stop}p 0 {TIME_STEP_PS}p", ".options rshunt=1e9", ".control",
              "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata aperture.txt v(vdd) v(ck) v(d_a) v(d_b) v(q_a) v(q_b)", ".endc", ".end", ""]
    return "\n".join(lines)


def _sweep(header, netlists, workdir, leads, count):
    """One transient with a data edge at each lead; returns per lead the sampled outcome of both polarities."""
    folder = Path(workdir) / f"aperture_{count:02d}"
    try:
        ngspice.run(_deck(header, netlists, leads), folder, "aperture", part="aperture")
        names = ["v(vdd)", "v(ck)", "v(d_a)", "v(d_b)", "v(q_a)", "v(q_b)"]
        table = measure.read_table(folder / "aperture.txt", names)
    except (ngspice.SimulationError, measure.MeasureError) as error:
        raise ApertureError(str(error)) from error
    time = table["time"] * 1e12
    vdd = float(table["v(vdd)"][-1])
    clocks, levels = _edges(leads)
    clock_times = measure.crossings(time, table["v(ck)"], vdd / 2, rising=True)

    outcomes = []
    for clock, lead, level in zip(clocks, leads, levels):
        nearby = clock_times[np.abs(clock_times - clock) < WINDOW_PS]
        if len(nearby) != 1:
            raise ApertureError(f"run {count} in {folder}: no single ck edge near {clock:.0f} ps")
        outcome = {}
        for sampler, new in (("a", level), ("b", 1 - level)):
            polarity = "rise" if new else "fall"
            edges = measure.crossings(time, table[f"v(d_{sampler})"], vdd / 2)
            edges = edges[np.abs(edges - (clock + lead)) < WINDOW_PS]
            if len(edges) != 1:
                raise ApertureError(f"run {count} in {folder}: no single data edge near {clock + lead:.0f} ps")
            held = [float(np.interp(clock + delay, time, table[f"v(q_{sampler})"])) for delay in (SETTLED_PS, HELD_PS)]
            if all(value > LOGIC_HIGH * vdd for value in held):
                sampled = 1
            elif all(value < LOGIC_LOW * vdd for value in held):
                sampled = 0
            else:
                sampled = None
            outcome[polarity] = ("new" if sampled == new else "old" if sampled == 1 - new else "late",
                                 float(edges[0] - nearby[0]))
        outcomes.append(outcome)
    return outcomes


def _trial(side, offset_ps, outcome):
    """Judge one test cycle as a setup or hold trial at the offset."""
    wanted = "new" if side == "setup" else "old"
    passed = {polarity: outcome[polarity][0] == wanted for polarity in POLARITIES}
    timing = {polarity: -outcome[polarity][1] if side == "setup" else outcome[polarity][1] for polarity in POLARITIES}
    return Trial(offset_ps, passed, timing)


def _refine(low, high):
    """Offsets that split the interval between a failing and a passing offset on the 1 ps grid."""
    width = high - low
    steps = min(POINTS_PER_SIDE + 1, round(width / RESOLUTION_PS))
    return sorted({round(low + width * index / steps / RESOLUTION_PS) * RESOLUTION_PS for index in range(1, steps)})


def measure_aperture(header, netlists, workdir):
    """Setup and hold time of rx_samp in ps at the corner of the header, measured at the d and ck pins.

    Every run is one transient with one data edge per clock cycle, and it serves both sides, because a
    setup trial at offset t and a hold trial at offset -t are the same data edge. Each side keeps the
    interval between its largest failing and its smallest passing offset and narrows it to 1 ps.
    """
    low, high = BRACKET_PS
    bounds = {side: None for side in SIDES}
    wanted = {side: list(COARSE_PS) for side in SIDES}
    for count in range(1, RUNS + 1):
        # one test cycle per distinct data edge time
        leads = sorted({_lead(side, offset) for side in SIDES for offset in wanted[side]})
        outcomes = dict(zip(leads, _sweep(header, netlists, workdir, leads, count)))
        for side in SIDES:
            trials = [_trial(side, offset, outcomes[_lead(side, offset)]) for offset in wanted[side]]
            for trial in trials:
                verdict = "right" if trial.ok else "wrong"
                print(f"  {side} run {count}: data edge offset {trial.offset_ps:7.3f} ps, sampled {verdict}", flush=True)
            if bounds[side] is None:
                by_offset = {trial.offset_ps: trial for trial in trials}
                if by_offset[low].ok:
                    raise ApertureError(f"{side}: sampled right even at {low} ps, the search does not bracket")
                if not by_offset[high].ok:
                    raise ApertureError(f"{side}: sampled wrong even at {high} ps, the search does not bracket")
                bounds[side] = (by_offset[low], by_offset[high])
            # keep the last failure and the first pass above it, so a stray failure widens the aperture
            bad, good = bounds[side]
            inside = [trial for trial in trials if bad.offset_ps < trial.offset_ps < good.offset_ps]
            failures = [trial for trial in inside if not trial.ok]
            if failures:
                bad = max(failures, key=lambda trial: trial.offset_ps)
            passes = [trial for trial in inside if trial.ok and trial.offset_ps > bad.offset_ps]
            if passes:
                good = min(passes, key=lambda trial: trial.offset_ps)
            bounds[side] = (bad, good)
            wanted[side] = _refine(bad.offset_ps, good.offset_ps)
        if not any(wanted.values()):
            break
    if any(wanted.values()):
        raise ApertureError(f"the search did not reach {RESOLUTION_PS} ps in {RUNS} runs")

    # report the polarity that failed just beyond the boundary
    results = []
    for side in SIDES:
        bad, good = bounds[side]
        limiting = [polarity for polarity in POLARITIES if not bad.passed[polarity]]
        results.append(max(good.data_to_clock_ps[polarity] for polarity in limiting))
    return tuple(results)


def main():
    root = Path(__file__).resolve().parents[1]
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    header = root / "build" / "corners" / f"{corner}.spice"
    netlists = [root / "build" / "netlist" / "rx_samp.spice", root / "build" / "netlist" / "rx_dff.spice"]
    os.environ.setdefault("SPICE_USERINIT_DIR", str(header.parent))
    with tempfile.TemporaryDirectory(prefix="aperture_") as workdir:
        print(f"aperture of rx_samp at {header.name}")
        try:
            setup_ps, hold_ps = measure_aperture(header, netlists, workdir)
        except ApertureError as error:
            sys.exit(f"aperture: {error}")
    print(f"setup_ps = {setup_ps:.2f}")
    print(f"hold_ps = {hold_ps:.2f}")
    print(f"aperture_ps = {setup_ps + hold_ps:.2f}")


if __name__ == "__main__":
    main()
