"""Clock path characterisation tests"""
import numpy as np
import pytest

from lane import clock_path
from lane.measure import MeasureError
from lane.ngspice import SimulationError

UI = 125e-12
VDD = 0.7


def square(time, phase, period=250e-12):
    return np.where(np.mod(time - phase, period) < period / 2, VDD, 0.0)


def table(delays, step=0.25e-12, clock_phase=40e-12):
    """The clock node and sampler clocks of the characterisation deck, one delay per code window."""
    window = clock_path.HOLD_PERIODS * clock_path.PERIOD
    stop = clock_path.SETTLE + len(delays) * window
    time = np.arange(0, stop, step)
    clock = square(time, clock_phase)
    cka = np.zeros_like(time)
    for index, delay in enumerate(delays):
        start = clock_path.SETTLE + index * window if index else 0.0
        inside = (time >= start) & (time < clock_path.SETTLE + (index + 1) * window)
        cka[inside] = square(time[inside], clock_phase + delay)
    return {"time": time, "v(clock)": clock, "v(cka)": cka, "v(ckab)": VDD - cka}


def test_known_delays():
    wanted = [20e-12, 51e-12, 83e-12, 114e-12, 145e-12]
    found = clock_path.delays(table(wanted), list(clock_path.CODES), VDD)
    print([f"{value * 1e12:.2f}" for value in found])
    assert found == pytest.approx(wanted, abs=0.5e-12)


def test_delays_unwrap_past_one_ui():
    wanted = [100e-12, 120e-12, 140e-12, 160e-12, 180e-12]
    found = clock_path.delays(table(wanted), list(clock_path.CODES), VDD)
    assert found == pytest.approx(wanted, abs=0.5e-12)


def test_dead_sampler_clock_fails():
    data = table([20e-12] * 5)
    data["v(cka)"] = np.zeros_like(data["time"])
    data["v(ckab)"] = np.zeros_like(data["time"])
    with pytest.raises(MeasureError):
        clock_path.delays(data, list(clock_path.CODES), VDD)


def test_interpolation_between_codes():
    values = clock_path.interpolate([0, 7, 14], [10.0, 17.0, 31.0], [0, 3, 7, 10, 14])
    assert values == pytest.approx([10.0, 13.0, 17.0, 23.0, 31.0])
    with pytest.raises(MeasureError):
        clock_path.interpolate([0, 7, 14], [10.0, 17.0, 31.0], [15])


@pytest.mark.parametrize("target, code", [(62.5e-12, 10), (10e-12, 27), (120e-12, 23)])
def test_choose_code(target, code):
    delays = {index: 16e-12 + index * 4.46e-12 for index in range(28)}
    found, error = clock_path.choose_code(delays, target)
    print(f"target {target * 1e12:.1f} ps: code {found}, error {error * 1e12:+.2f} ps")
    assert found == code
    assert abs(error) <= 2.3e-12


def test_choose_code_wraps_the_interval():
    delays = {0: 100e-12, 1: 130e-12}
    code, error = clock_path.choose_code(delays, 2e-12)
    assert code == 1 and error == pytest.approx(3e-12)


def test_output_stage_copied():
    text = (".subckt rx_cmp inp inn out vdd vss\nNMoutp out conv vdd vdd pmos_slvt l=20n nfin=6\n"
            "NMoutn out conv vss vss nmos_slvt l=20n nfin=6\nNMx conv a vss vss nmos_slvt l=20n nfin=2\n.ends\n")
    lines = clock_path.output_stage(text)
    print(lines)
    assert lines == ["NMoutp_copy clock drive vdd vdd pmos_slvt l=20n nfin=6",
                     "NMoutn_copy clock drive 0 0 nmos_slvt l=20n nfin=6"]


def test_missing_comparator_fails():
    with pytest.raises(MeasureError):
        clock_path.output_stage(".subckt rx_samp d ck q vdd vss\n.ends\n")


def fake_runs(monkeypatch, outcomes):
    """Replace ngspice.run by one that raises or returns each outcome in turn, and record the decks it got."""
    decks = []

    def run(deck, folder, name, part="other"):
        decks.append(deck)
        outcome = outcomes[len(decks) - 1]
        if isinstance(outcome, Exception):
            raise outcome
        return outcome

    monkeypatch.setattr(clock_path.ngspice, "run", run)
    return decks


def test_retry_with_fine_step(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, [SimulationError("deck: exit 1, ['Timestep too small']"), "log"])
    log = clock_path.run_clock(lambda step: f"max step {step:g}", tmp_path)
    print(decks)
    assert log == "log"
    assert decks == ["max step 2e-12", "max step 1e-12"]


def test_no_retry_on_other_failures(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, [SimulationError("deck: exit 1, ['unknown subckt']"), "log"])
    with pytest.raises(SimulationError):
        clock_path.run_clock(lambda step: f"max step {step:g}", tmp_path)
    assert decks == ["max step 2e-12"]


def test_second_failure_is_raised(monkeypatch, tmp_path):
    failure = SimulationError("deck: exit 1, ['timestep too small']")
    decks = fake_runs(monkeypatch, [failure, failure])
    with pytest.raises(SimulationError):
        clock_path.run_clock(lambda step: f"max step {step:g}", tmp_path)
    assert decks == ["max step 2e-12", "max step 1e-12"]


def test_first_run_passes_once(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, ["log"])
    assert clock_path.run_clock(lambda step: f"max step {step:g}", tmp_path) == "log"
    assert decks == ["max step 2e-12"]


def ramps(time, falls, edge):
    """A signal that rises 30 ps before each fall and falls linearly over edge, half supply at each fall."""
    value = np.zeros_like(time)
    for fall in falls:
        up = np.clip((time - fall + 30e-12) / 5e-12, 0, 1)
        down = np.clip((time - fall) / edge + 0.5, 0, 1)
        value = np.maximum(value, VDD * np.minimum(up, 1 - down) * (time < fall + edge))
    return value


@pytest.mark.parametrize("edge", [20e-12, 50e-12])
def test_fall_tail_of_a_linear_edge(edge):
    print(f"a linear fall over {edge * 1e12:.0f} ps takes 0.4 of it from half supply to a tenth")
    time = np.arange(0, 1e-9, 0.25e-12)
    falls = [200e-12 + 125e-12 * index for index in range(6)]
    assert clock_path.fall_tail(time, ramps(time, falls, edge), VDD, 100e-12) == pytest.approx(0.4 * edge, abs=0.3e-12)
    assert clock_path.fall_tail(time, ramps(time, falls, edge), VDD, 100e-12, low=0.3) == pytest.approx(0.2 * edge,
                                                                                                           abs=0.3e-12)


@pytest.mark.parametrize("edge", [20e-12, 50e-12])
def test_rise_tail_of_a_linear_edge(edge):
    print(f"a linear rise over {edge * 1e12:.0f} ps takes 0.4 of it from half supply to nine tenths, and its fast fall "
          "takes almost none")
    time = np.arange(0, 1e-9, 0.25e-12)
    rises = [200e-12 + 125e-12 * index for index in range(6)]
    value = VDD - ramps(time, rises, edge)
    assert clock_path.rise_tail(time, value, VDD, 100e-12) == pytest.approx(0.4 * edge, abs=0.3e-12)
    assert clock_path.fall_tail(time, value, VDD, 100e-12) < 3e-12


def test_rise_tail_without_a_full_rise_fails():
    time = np.arange(0, 1e-9, 0.25e-12)
    half = 0.6 * (VDD - ramps(time, [300e-12], 20e-12))
    with pytest.raises(MeasureError):
        clock_path.rise_tail(time, half, VDD, 0.0)


def test_fall_tail_without_a_full_fall_fails():
    time = np.arange(0, 1e-9, 0.25e-12)
    with pytest.raises(MeasureError):
        clock_path.fall_tail(time, np.full_like(time, VDD), VDD, 0.0)
    half = 0.6 * ramps(time, [300e-12], 20e-12) + 0.3 * VDD
    with pytest.raises(MeasureError):
        clock_path.fall_tail(time, half, VDD, 0.0)
