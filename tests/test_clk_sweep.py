"""Clock path sweep measurement tests"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import clk_sweep  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 0.7
PERIOD = clk_sweep.PERIOD


def square(time, delay, duty=0.5, ramp=10e-12):
    """A clock with linear edges, rising through vdd/2 at delay and falling duty periods later."""
    phase = np.mod(time - delay + PERIOD / 4, PERIOD) - PERIOD / 4
    level = np.minimum(0.5 + phase / ramp, 0.5 + (duty * PERIOD - phase) / ramp)
    return VDD * np.clip(level, 0.0, 1.0)


def write_waves(path, delays_a, delays_b, pin_extra=12e-12, duty=0.5, step=0.5e-12):
    """A wrdata file of the sweep deck: the clock, both groups' outputs and pins, one delay per code window."""
    stop = clk_sweep.SETTLE + len(delays_a) * clk_sweep.WINDOW + PERIOD
    time = np.arange(0, stop, step)
    columns = {name: np.zeros_like(time) for name in clk_sweep.SIGNALS}
    columns["ckin"] = square(time, 30e-12)
    for index, (delay_a, delay_b) in enumerate(zip(delays_a, delays_b)):
        start = clk_sweep.SETTLE + index * clk_sweep.WINDOW if index else 0.0
        inside = time >= start
        columns["cka"][inside] = square(time[inside], 30e-12 + delay_a, duty)
        columns["ckb"][inside] = square(time[inside], 30e-12 + delay_b)
        columns["ya"][inside] = square(time[inside], 30e-12 + delay_a + pin_extra)
        columns["yb"][inside] = square(time[inside], 30e-12 + delay_b + pin_extra)
    columns["iquad"][:] = -400e-6
    columns["ipi"][:] = -150e-6
    columns["ibuf"][:] = -20e-6
    table = np.column_stack([value for name in clk_sweep.SIGNALS for value in (time, columns[name])])
    np.savetxt(path, table, fmt="%.6e")
    return path


def test_known_delays(tmp_path):
    delays_a, delays_b = [20e-12, 24.5e-12, 29.5e-12], [82e-12, 86e-12, 91e-12]
    waves = write_waves(tmp_path / "sweep.txt", delays_a, delays_b, duty=0.45)
    result, currents = clk_sweep.measure(waves, [0, 1, 2], VDD)
    print({name: [f"{value * 1e12:.2f}" for value in values] for name, values in result.items() if name != "duty"})
    assert result["cka"] == pytest.approx(delays_a, abs=0.3e-12)
    assert result["ckb"] == pytest.approx(delays_b, abs=0.3e-12)
    assert result["ya"] == pytest.approx([value + 12e-12 for value in delays_a], abs=0.3e-12)
    assert result["duty"] == pytest.approx([0.45] * 3, abs=0.005)
    assert currents == pytest.approx({"iquad": 400e-6, "ipi": 150e-6, "ibuf": 20e-6})


def test_delays_past_a_period_unwrap(tmp_path):
    delays_a = [230e-12, 245e-12, 260e-12 - PERIOD]
    waves = write_waves(tmp_path / "sweep.txt", delays_a, delays_a)
    result, _ = clk_sweep.measure(waves, [0, 1, 2], VDD)
    unwrapped = clk_sweep.unwrap(result["cka"])
    print([f"{value * 1e12:.2f}" for value in unwrapped])
    assert unwrapped == pytest.approx([230e-12, 245e-12, 260e-12], abs=0.3e-12)


@pytest.mark.parametrize("order", ["a", "b"])
def test_worst_step_in_either_group(order):
    even = [0.0, 4e-12, 8e-12, 12e-12]
    uneven = [0.0, 4e-12, 11e-12, 13e-12]
    delay_a, delay_b = (uneven, even) if order == "a" else (even, uneven)
    found = clk_sweep.figures(delay_a, delay_b, [0.5, 0.5])
    print(order, found)
    assert found["step_ps"] == pytest.approx(7.0)
    assert found["step_min_ps"] == pytest.approx(2.0)


def test_ranges_of_both_groups():
    found = clk_sweep.figures([10e-12, 70e-12], [5e-12, 140e-12], [0.5])
    assert found["range_ps"] == pytest.approx(60.0)
    assert found["range_b_ps"] == pytest.approx(135.0)
    assert found["delay_code0_ps"] == pytest.approx(10.0)


@pytest.mark.parametrize("duty", [[0.42, 0.55], [0.55, 0.42]])
def test_duty_extremes_in_either_order(duty):
    found = clk_sweep.figures([0.0, 1e-12], [0.0, 1e-12], duty)
    assert found["duty_min_pct"] == pytest.approx(42.0)
    assert found["duty_max_pct"] == pytest.approx(55.0)


def test_one_code_is_refused():
    with pytest.raises(clk_sweep.SweepError):
        clk_sweep.figures([1e-12], [1e-12], [0.5])


def test_missing_file_fails(tmp_path):
    with pytest.raises(clk_sweep.SweepError):
        clk_sweep.measure(tmp_path / "absent.txt", [0, 1], VDD)


@pytest.mark.parametrize("case", ["clk_sweep_garbled.txt", "clk_sweep_short_row.txt", "clk_sweep_empty.txt"])
def test_garbled_waves_fail(case):
    with pytest.raises(clk_sweep.SweepError) as error:
        clk_sweep.measure(CASES / case, [0, 1], VDD)
    print(error.value)


def test_truncated_run_fails(tmp_path):
    waves = write_waves(tmp_path / "sweep.txt", [20e-12, 25e-12], [80e-12, 85e-12])
    lines = waves.read_text().splitlines()
    waves.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(clk_sweep.SweepError):
        clk_sweep.measure(waves, [0, 1], VDD)


def test_dead_output_fails(tmp_path):
    waves = write_waves(tmp_path / "sweep.txt", [20e-12, 25e-12], [80e-12, 85e-12])
    table = np.loadtxt(waves)
    table[:, 2 * clk_sweep.SIGNALS.index("cka") + 1] = 0.0
    np.savetxt(waves, table, fmt="%.6e")
    with pytest.raises(clk_sweep.SweepError):
        clk_sweep.measure(waves, [0, 1], VDD)


def test_output_stopping_in_a_window_fails(tmp_path):
    waves = write_waves(tmp_path / "sweep.txt", [20e-12, 25e-12], [80e-12, 85e-12])
    table = np.loadtxt(waves)
    late = table[:, 0] >= clk_sweep.SETTLE + clk_sweep.WINDOW
    table[late, 2 * clk_sweep.SIGNALS.index("ckb") + 1] = 0.0
    np.savetxt(waves, table, fmt="%.6e")
    with pytest.raises(clk_sweep.SweepError):
        clk_sweep.measure(waves, [0, 1], VDD)
