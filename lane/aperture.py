"""Sampler aperture"""
import os
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from lane import ngspice

CLOCK_PERIOD_PS = 250.0
EDGE_PS = 20.0
SOURCE_OHMS = 100.0
FIRST_EDGE_PS = 100.0
TEST_EDGE_PS = FIRST_EDGE_PS + CLOCK_PERIOD_PS
STOP_PS = TEST_EDGE_PS + CLOCK_PERIOD_PS

# A sample counts as right only if q has settled by the time the demultiplexer reads it
# and still holds just before the next clock edge, so a slow metastable decision fails too.
SETTLED_PS = 80.0
HELD_PS = 240.0
LOGIC_HIGH = 0.8
LOGIC_LOW = 0.2

BRACKET_PS = (-40.0, 60.0)
RUNS_PER_SIDE = 12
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


def _pwl(points):
    return " ".join(f"{time:.3f}p {'{vdd}' if level else '0'}" for time, level in points)


def _data_points(side, polarity, offset_ps):
    """Levels at d for one sampler, with the critical edge at the offset from the test clock edge."""
    final = 1 if polarity == "rise" else 0
    if side == "setup":
        critical = TEST_EDGE_PS - offset_ps
        levels = [(0.0, 1 - final), (critical, final)]
    else:
        critical = TEST_EDGE_PS + offset_ps
        middle = FIRST_EDGE_PS + CLOCK_PERIOD_PS / 2
        levels = [(0.0, final), (middle, 1 - final), (critical, final)]
    points = [(0.0, levels[0][1])]
    for time, level in levels[1:]:
        points.append((time - EDGE_PS / 2, points[-1][1]))
        points.append((time + EDGE_PS / 2, level))
    # the source drives an inverter, so it carries the complement
    return [(time, 1 - level) for time, level in points]


def _expected(side, polarity):
    final = 1 if polarity == "rise" else 0
    return final if side == "setup" else 1 - final


def _deck(header, netlists, side, offset_ps):
    lines = [f"* Sampler aperture, {side} at {offset_ps:.3f} ps",
             f".include {Path(header).resolve()}"]
    lines += [f".include {Path(netlist).resolve()}" for netlist in netlists]
    period = CLOCK_PERIOD_PS
    lines += [
        "Vdd vdd 0 {vdd}",
        f"Vck ck_source 0 PULSE(0 {{vdd}} {FIRST_EDGE_PS - EDGE_PS / 2}p {EDGE_PS}p {EDGE_PS}p "
        f"{period / 2 - EDGE_PS}p {period}p)",
        f"Rck ck_source ck {{{SOURCE_OHMS}*res_scale}}",
    ]
    for polarity in POLARITIES:
        lines += [
            f"Vd_{polarity} source_{polarity} 0 PWL({_pwl(_data_points(side, polarity, offset_ps))})",
            f"Rd_{polarity} source_{polarity} gate_{polarity} {{{SOURCE_OHMS}*res_scale}}",
            f"Nd_{polarity}_n d_{polarity} gate_{polarity} 0 0 nmos_rvt l=20n nfin=3",
            f"Nd_{polarity}_p d_{polarity} gate_{polarity} vdd vdd pmos_rvt l=20n nfin=3",
            f"Xsamp_{polarity} d_{polarity} ck q_{polarity} vdd 0 rx_samp",
            f"Xload_{polarity}_a q_{polarity} 0 load_{polarity}_a vdd 0 rx_dff",
            f"Xload_{polarity}_b q_{polarity} 0 load_{polarity}_b vdd 0 rx_dff",
        ]
    lines += [f".tran 0.25p {STOP_PS}p", ".options maxstep=0.5p rshunt=1e9"]
    for polarity in POLARITIES:
        edge = f"{polarity}=1"
        start = FIRST_EDGE_PS + (period / 2 if side == "setup" else period / 2 + 40)
        lines += [
            f".meas tran td_{polarity} when v(d_{polarity})='vdd/2' {edge} from={start}p to={STOP_PS}p",
            f".meas tran qs_{polarity} find v(q_{polarity}) at={TEST_EDGE_PS + SETTLED_PS}p",
            f".meas tran qh_{polarity} find v(q_{polarity}) at={TEST_EDGE_PS + HELD_PS}p",
        ]
    lines += [f".meas tran tck when v(ck)='vdd/2' rise=1 from={TEST_EDGE_PS - period / 2}p to={STOP_PS}p",
              ".meas tran vsupply find v(vdd) at=1p", ".end", ""]
    return "\n".join(lines)


def _run(header, netlists, workdir, side, offset_ps, count):
    try:
        log = ngspice.run(_deck(header, netlists, side, offset_ps), workdir, f"aperture_{side}_{count:02d}", minutes=10)
    except ngspice.SimulationError as error:
        raise ApertureError(str(error)) from error
    values = {}
    for name, number in re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE):
        values[name.lower()] = float(number)
    wanted = ["tck", "vsupply"] + [f"{kind}_{polarity}" for kind in ("td", "qs", "qh") for polarity in POLARITIES]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise ApertureError(f"{side} run {count} in {workdir}: no result for {', '.join(missing)}")

    # judge each polarity against its expected level
    vdd = values["vsupply"]
    passed, timing = {}, {}
    for polarity in POLARITIES:
        high = _expected(side, polarity) == 1
        levels = (values[f"qs_{polarity}"], values[f"qh_{polarity}"])
        if high:
            passed[polarity] = all(level > LOGIC_HIGH * vdd for level in levels)
        else:
            passed[polarity] = all(level < LOGIC_LOW * vdd for level in levels)
        gap = (values["tck"] - values[f"td_{polarity}"]) * 1e12
        timing[polarity] = gap if side == "setup" else -gap
    return Trial(offset_ps, passed, timing)


def _search(header, netlists, workdir, side):
    """Bisect the programmed offset between a failing and a passing data edge."""
    count = 0

    def trial(offset_ps):
        nonlocal count
        count += 1
        result = _run(header, netlists, workdir, side, offset_ps, count)
        verdict = "right" if result.ok else "wrong"
        print(f"  {side} run {count:2d}: data edge offset {offset_ps:7.3f} ps, sampled {verdict}", flush=True)
        return result

    low, high = BRACKET_PS
    bad = trial(low)
    if bad.ok:
        raise ApertureError(f"{side}: sampled right even at {low} ps, the search does not bracket")
    good = trial(high)
    if not good.ok:
        raise ApertureError(f"{side}: sampled wrong even at {high} ps, the search does not bracket")
    while count < RUNS_PER_SIDE:
        middle = (low + high) / 2
        result = trial(middle)
        if result.ok:
            high, good = middle, result
        else:
            low, bad = middle, result

    # report the polarity that failed just beyond the boundary
    limiting = [polarity for polarity in POLARITIES if not bad.passed[polarity]]
    return max(good.data_to_clock_ps[polarity] for polarity in limiting)


def measure_aperture(header, netlists, workdir):
    """Setup and hold time of rx_samp in ps at the corner of the header, measured at the d and ck pins."""
    setup_ps = _search(header, netlists, workdir, "setup")
    hold_ps = _search(header, netlists, workdir, "hold")
    return setup_ps, hold_ps


def main():
    root = Path(__file__).resolve().parents[1]
    header = root / "build" / "corners" / "tt.spice"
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
