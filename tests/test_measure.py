"""Lane measurement tests"""
from pathlib import Path

import numpy as np
import pytest

from lane.measure import (MeasureError, compare_bits, crossings, energy_per_bit, eye_window,
                          read_table, sample_words)
from lane.prbs import prbs

CASES = Path(__file__).parent / "cases"
UI = 125e-12
VDD = 0.7


def nrz(bits, ui=UI, edge=20e-12, rise_shift=0.0, jitter=None, step=1e-12):
    """A piecewise-linear NRZ waveform with optional per-edge offsets."""
    time = np.arange(0, len(bits) * ui, step)
    value = np.full_like(time, bits[0] * VDD)
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        centre = index * ui + (rise_shift if bits[index] else 0.0)
        if jitter is not None:
            centre += jitter[index]
        ramp = np.clip((time - centre) / edge + 0.5, 0, 1)
        after = time >= centre - edge / 2
        level = ramp if bits[index] else 1 - ramp
        value = np.where(after, level * VDD, value)
    return time, value


def test_read_table_reads_columns():
    table = read_table(CASES / "wave_ok.txt", ["v(a)", "v(b)"])
    assert table["v(a)"][1] == pytest.approx(0.35)
    assert table["time"][2] == pytest.approx(20e-12)


@pytest.mark.parametrize("name", ["wave_garbled.txt", "wave_backwards.txt", "wave_short_row.txt", "absent.txt"])
def test_read_table_rejects_bad_files(name):
    with pytest.raises(MeasureError):
        read_table(CASES / name, ["v(a)", "v(b)"])


def test_read_table_rejects_missing_column():
    with pytest.raises(MeasureError):
        read_table(CASES / "wave_ok.txt", ["v(c)"])


def test_crossings_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(time, value, 0.5, rising=True) == pytest.approx([0.5, 2.5])
    assert crossings(time, value, 0.5, rising=False) == pytest.approx([1.5])


def test_eye_window_of_jittered_nrz():
    bits = prbs(7, 127, seed=5)
    rng = np.random.default_rng(3)
    jitter = rng.uniform(-5e-12, 5e-12, len(bits))
    jitter[[10, 20]] = [-5e-12, 5e-12]
    time, value = nrz(bits, jitter=jitter)
    width, centre = eye_window(time, value, VDD / 2, UI, 0, time[-1])
    spread = max(jitter[i] for i in range(1, 127) if bits[i] != bits[i - 1]) - min(
        jitter[i] for i in range(1, 127) if bits[i] != bits[i - 1])
    assert width == pytest.approx(UI - spread, abs=0.3e-12)
    assert centre == pytest.approx(UI / 2, abs=6e-12)


def test_eye_window_sees_both_edges():
    time, value = nrz(prbs(7, 127, seed=9), rise_shift=12e-12)
    width, _ = eye_window(time, value, VDD / 2, UI, 0, time[-1])
    assert width == pytest.approx(UI - 12e-12, abs=0.3e-12)


def test_eye_window_glitch_closes_eye():
    time, value = nrz([0, 1] * 40)
    clean, _ = eye_window(time, value, VDD / 2, UI, 0, time[-1])
    glitch = (time > 30.5 * UI) & (time < 30.5 * UI + 10e-12)
    value = np.where(glitch, VDD - value, value)
    width, _ = eye_window(time, value, VDD / 2, UI, 0, time[-1])
    assert clean == pytest.approx(UI, abs=0.3e-12)
    assert width < 0.6 * UI


def test_eye_window_rejects_flat_line():
    time = np.linspace(0, 10e-9, 1000)
    with pytest.raises(MeasureError):
        eye_window(time, np.zeros_like(time), VDD / 2, UI, 0, 10e-9)


def test_sample_words_earliest_first():
    time = np.linspace(0, 4e-9, 4001)
    clock = np.where(np.mod(time, 1e-9) < 0.5e-9, 0.0, VDD)
    outputs = [np.full_like(time, VDD * (index % 3 == 0)) for index in range(8)]
    bits = sample_words(time, clock, outputs, VDD / 2, 0.0)
    assert bits[:8] == [1, 0, 0, 1, 0, 0, 1, 0]
    assert len(bits) == 8 * 4


def test_sample_words_marks_mid_rail_unknown():
    time = np.linspace(0, 2e-9, 2001)
    clock = np.where(np.mod(time, 1e-9) < 0.5e-9, 0.0, VDD)
    outputs = [np.full_like(time, VDD / 2)] + [np.zeros_like(time)] * 7
    bits = sample_words(time, clock, outputs, VDD / 2, 0.0)
    assert bits[0] is None and bits[1] == 0


def test_compare_finds_latency_and_errors():
    sent = prbs(7, 300, seed=1)
    received = list(sent[37:37 + 136])
    assert compare_bits(received, sent, 127) == (0, 136, 37)
    received[5] ^= 1
    received[99] ^= 1
    received[100] = None
    assert compare_bits(received, sent, 127)[0] == 3


def test_compare_rejects_dead_lanes():
    sent = prbs(7, 300, seed=1)
    for stuck in (0, 1):
        errors, _, _ = compare_bits([stuck] * 136, sent, 127)
        assert errors > 50


def test_compare_rejects_inverted_data():
    sent = prbs(7, 300, seed=1)
    errors, _, _ = compare_bits([1 - bit for bit in sent[20:156]], sent, 127)
    assert errors > 40


def test_compare_rejects_too_few_bits():
    with pytest.raises(MeasureError):
        compare_bits([0] * 100, prbs(7, 300), 127)


def test_energy_per_bit_known_current():
    time = np.linspace(0, 10e-9, 101)
    current = np.full_like(time, 1e-3)
    half = np.where(time < 5e-9, 2e-3, 0.0)
    assert energy_per_bit(time, [current], 0.7, 1e-9, 9e-9, 8e9) == pytest.approx(0.7e-3 / 8e9)
    assert energy_per_bit(time, [current, current], 0.7, 1e-9, 9e-9, 8e9) == pytest.approx(1.4e-3 / 8e9)
    assert energy_per_bit(time, [half], 0.7, 0, 10e-9, 8e9) == pytest.approx(0.7e-3 / 8e9, rel=0.02)


def test_energy_per_bit_rejects_window_outside_run():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        energy_per_bit(time, [np.ones_like(time)], 0.7, 1e-9, 11e-9, 8e9)
