"""Coil driver bench measurement tests"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import tx_drv_bench as bench  # noqa: E402
from tx_drv_bench import BenchError  # noqa: E402

STEP = 0.25e-12


def doublet(time, start, first, width, second_ratio, sign=1):
    """A triangular first lobe of the given base, then an opposite lobe of twice the base."""
    value = np.zeros_like(time)
    half = width / 2
    up = np.clip(1 - np.abs(time - (start + half)) / half, 0, None) * first
    down = np.clip(1 - np.abs(time - (start + 2 * width)) / width, 0, None) * first * second_ratio
    value += up - down
    return sign * value


def table(rise_first=60e-3, fall_first=50e-3, width=20e-12, stop=bench.STOP):
    time = np.arange(0, stop + STEP / 2, STEP)
    vrx = (doublet(time, 240e-12, rise_first, width, 0.25)
           + doublet(time, 640e-12, fall_first, width, 0.25, sign=-1))
    icoil = (np.clip(1 - np.abs(time - 260e-12) / 20e-12, 0, None) * 0.1
             - np.clip(1 - np.abs(time - 660e-12) / 20e-12, 0, None) * 0.1)
    return {"time": time, "vrx": vrx, "icoil": icoil, "isupply": np.full_like(time, 1e-3),
            "vsupply": np.full_like(time, 0.7)}


def test_first_lobe_known_answer():
    data = table()
    lobe = bench.first_lobe(data["time"], data["vrx"], 200e-12, 500e-12, 1)
    print("first lobe", lobe)
    assert lobe["amplitude"] == pytest.approx(60e-3, rel=1e-3)
    assert lobe["width"] == pytest.approx(0.9 * 20e-12, rel=0.02)
    assert lobe["second_ratio"] == pytest.approx(0.25, rel=0.02)
    fall = bench.first_lobe(data["time"], data["vrx"], 600e-12, 900e-12, -1)
    assert fall["amplitude"] == pytest.approx(50e-3, rel=1e-3)


def test_first_lobe_of_the_wrong_sign_fails():
    data = table()
    with pytest.raises(BenchError):
        bench.first_lobe(data["time"], -data["vrx"], 200e-12, 500e-12, 1)


def test_flat_window_has_no_lobe():
    time = np.arange(0, 1e-9, STEP)
    with pytest.raises(BenchError):
        bench.first_lobe(time, np.zeros_like(time), 200e-12, 500e-12, 1)


def test_current_pulse_known_answer():
    data = table()
    pulse = bench.current_pulse(data["time"], data["icoil"], 200e-12, 500e-12, 1)
    assert pulse["peak"] == pytest.approx(0.1)
    assert pulse["width"] == pytest.approx(20e-12, rel=0.02)


def test_energy_known_answer_and_window():
    data = table()
    energy = bench.supply_energy(data["time"], data["isupply"], data["vsupply"], 100e-12, 200e-12)
    assert energy == pytest.approx(70e-15, rel=1e-3)
    with pytest.raises(BenchError):
        bench.supply_energy(data["time"], data["isupply"], data["vsupply"], 100e-12, 2e-9)


@pytest.mark.parametrize("rise, fall", [(60e-3, 50e-3), (50e-3, 60e-3)])
def test_measure_keeps_the_weaker_edge(rise, fall):
    figures = bench.measure(table(rise, fall))
    assert figures["first_mv"] == pytest.approx(50.0, rel=1e-3)
    assert figures["rise_first_mv"] == pytest.approx(rise * 1e3, rel=1e-3)
    assert figures["energy_pj_per_bit"] == pytest.approx(1e-3 * 0.7 * 850e-12 / 4 * 1e12, rel=1e-3)


def test_measure_of_a_short_run_fails():
    with pytest.raises(BenchError):
        bench.measure(table(stop=800e-12))


def test_deck_swaps_corner_row_and_word(tmp_path):
    text = bench.deck(tmp_path / "ss.spice", tmp_path / "row.sp", 17)
    assert f".include {tmp_path / 'ss.spice'}" in text
    assert f".include {tmp_path / 'row.sp'}" in text
    assert ".param word=17" in text and ".param word=63" not in text


def test_deck_without_its_lines_fails(tmp_path, monkeypatch):
    broken = tmp_path / "tb.sp"
    broken.write_text("title\n.param word=63\n.end\n")
    monkeypatch.setattr(bench, "DECK", broken)
    with pytest.raises(BenchError):
        bench.deck(tmp_path / "tt.spice", tmp_path / "row.sp", 5)


def test_deck_writes_both_neighbours_of_the_victim(tmp_path):
    text = bench.deck(tmp_path / "tt.spice", tmp_path / "row.sp", 22)
    print([line for line in text.split("\n") if "vnb" in line])
    assert "let vnb = v(rxp_d1) - v(rxn_d1) + v(rxp_d3) - v(rxn_d3)" in text
    assert "wrdata tx_drv_wave.txt icoil vrx isupply vsupply vnb" in text
