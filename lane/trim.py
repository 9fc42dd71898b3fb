"""Comparator offset trim"""
import os
import re
from pathlib import Path

from lane.ngspice import run

CODES = 32
FORCE_V = 0.2

DECK = """Comparator trim point, code {code}
.include {header}
{includes}
.options rshunt=1e9
Vcmp vdd_cmp 0 {{vdd}}
Vbias vdd_bias 0 {{vdd}}
Xbias vcm nbias vdd_bias 0 rx_bias
Rcoil_p inp coil_p {{5.42*res_scale}}
Lcoil_p coil_p emf_p 0.32n
Vemf emf_p emf_n pwl(0 0 400p 0 420p {low} 600p {low} 620p 0 1000p 0 1020p {high} 1200p {high} 1220p 0)
Lcoil_n emf_n coil_n 0.32n
Rcoil_n coil_n inn {{5.42*res_scale}}
Csub_p inp 0 {{18.4f*cap_scale}}
Csub_n inn 0 {{18.4f*cap_scale}}
{trims}
Xcmp inp inn trim0 trim1 trim2 trim3 trim4 vdd_cmp vcm nbias out vdd_cmp 0 rx_cmp
Cload out 0 {{2f*cap_scale}}
.control
tran 2p 1.6n uic
meas tran supply find v(vdd_cmp) at=100p
meas tran after_low find v(out) at=1000p
meas tran after_high find v(out) at=1600p
print after_low after_high supply
.endc
.end
"""


def boundary(holds):
    """First code at which holds turns false, for a predicate true at code 0 and false at the last code."""
    low, high = 0, CODES - 1
    while high - low > 1:
        middle = (low + high) // 2
        if holds(middle):
            low = middle
        else:
            high = middle
    return high


class TrimError(Exception):
    """No trip point inside the trim range."""


def trim_levels(code):
    """Static trim sources for one code, trim4 the most significant bit."""
    return "\n".join(f"Vtrim{bit} trim{bit} 0 {{vdd*{(code >> bit) & 1}}}" for bit in range(5))


def probe(code, header, netlists, workdir):
    """Return (up, down): out rose after a pulse low, and fell after a pulse high, at rest."""
    includes = "\n".join(f".include {Path(name).resolve()}" for name in netlists)
    deck = DECK.format(code=code, header=Path(header).resolve(), includes=includes,
                       trims=trim_levels(code), low=-FORCE_V, high=FORCE_V)
    log = run(deck, workdir, f"trim_code{code}", part="trim")
    values = dict(re.findall(r"^(after_low|after_high|supply)\s*=\s*(\S+)", log, re.M))
    if len(values) != 3:
        raise TrimError(f"code {code}: measures missing from {workdir}/trim_code{code}.log")
    half = float(values["supply"]) / 2
    return float(values["after_low"]) > half, float(values["after_high"]) < half


def find_trim(header, netlists, workdir):
    """Trim code at the midpoint of the up-trip and down-trip codes, hysteresis on, inputs at rest."""
    header = Path(header)
    if not header.is_file():
        raise FileNotFoundError(header)
    for name in netlists:
        if not Path(name).is_file():
            raise FileNotFoundError(name)
    if (header.parent / ".spiceinit").is_file():
        os.environ.setdefault("SPICE_USERINIT_DIR", str(header.parent.resolve()))
    results = {}

    def at(code):
        if code not in results:
            results[code] = probe(code, header, netlists, workdir)
            up, down = results[code]
            print(f"trim: code {code:2d} trips up {int(up)} trips down {int(down)}", flush=True)
        return results[code]

    # Raising the code raises both trip points, so the up-trip holds below one code
    # and the down-trip above another; check both ends first
    if not at(0)[0] or at(CODES - 1)[0]:
        raise TrimError("up-trip code outside the trim range")
    if not at(CODES - 1)[1] or at(0)[1]:
        raise TrimError("down-trip code outside the trim range")

    # Bisect for the last code that trips up and the first that trips down
    code_up = boundary(lambda code: at(code)[0]) - 1
    code_down = boundary(lambda code: not at(code)[1])

    code = (code_up + code_down) // 2
    print(f"trim: up-trip code {code_up}, down-trip code {code_down}, trim {code}", flush=True)
    return code


if __name__ == "__main__":
    root = Path(__file__).resolve().parent.parent
    netlist = root / "build" / "netlist"
    print(find_trim(root / "build" / "corners" / "tt.spice",
                    [netlist / "rx_bias.spice", netlist / "rx_cmp.spice"], root / "build" / "trim"))
