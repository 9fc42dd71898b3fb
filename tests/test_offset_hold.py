"""Offset bench hold margins, operating point and retrim tests"""
import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("offset", ROOT / "benches" / "offset.py")
offset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(offset)

NETLIST = (CASES / "offset_op_netlist.spice").read_text()
DEVICES = {"rx_bias": ("Mload_o",), "rx_cmp": ("Mtail1", "Mhys_src")}


# Hold margins

@pytest.mark.parametrize("order", [(1, 2, 3), (3, 2, 1), (2, 3, 1)])
def test_hold_margins_known_answer_in_any_order(order):
    seeds = {1: (12e-3, 2e-3), 2: (8e-3, -1e-3), 3: (10e-3, 0.5e-3)}
    print(f"seeds in the order {order}")
    (rest, rest_seed), (check, check_seed) = offset.hold_margins({seed: seeds[seed] for seed in order}, 1e-3, 2e-3)
    assert rest == pytest.approx(7.0)
    assert check == pytest.approx(3.0)
    assert rest_seed == check_seed == 2


def test_hold_margin_takes_each_seed_with_its_own_hysteresis():
    # The least hysteresis and the largest residual sit on different seeds
    seeds = {4: (7e-3, 0.0), 5: (16e-3, 6e-3)}
    (rest, seed), _ = offset.hold_margins(seeds, 2e-3, 1e-3)
    assert (rest, seed) == (pytest.approx(3.5), 4)


def test_hold_margin_of_a_negative_residual_counts_its_size():
    (rest, _), (check, _) = offset.hold_margins({1: (10e-3, -4e-3)}, 1e-3, 1.5e-3)
    assert rest == pytest.approx(6.0)
    assert check == pytest.approx(3.0)


@pytest.mark.parametrize("seeds, sigma, step", [
    ({}, 1e-3, 2e-3),
    ({1: (10e-3, 1e-3)}, 0.0, 2e-3),
    ({1: (10e-3, 1e-3)}, math.nan, 2e-3),
    ({1: (10e-3, 1e-3)}, 1e-3, -2e-3),
    ({1: (10e-3, 1e-3)}, 1e-3, "2"),
    ({1: (math.nan, 1e-3)}, 1e-3, 2e-3),
    ({1: (-5e-3, 1e-3)}, 1e-3, 2e-3),
    ({1: (10e-3,)}, 1e-3, 2e-3),
    ({1: None}, 1e-3, 2e-3),
])
def test_hold_margins_refuse_garbled_input(seeds, sigma, step):
    print(f"seeds {seeds}, sigma {sigma}, step {step}")
    with pytest.raises(offset.OffsetError):
        offset.hold_margins(seeds, sigma, step)


# Operating point

def test_device_nodes_known_answer():
    assert offset.device_nodes(NETLIST, "rx_cmp", "Mtail1") == ("v(xcmp.tail_src)", None, 1)
    assert offset.device_nodes(NETLIST, "rx_cmp", "Mhys_src") == ("v(xcmp.hys_src)", "v(vdd)", -1)
    assert offset.device_nodes(NETLIST, "rx_bias", "Mload_o") == ("v(nbias)", "v(vdd)", -1)


@pytest.mark.parametrize("cell, device", [("rx_cmp", "Mtail9"), ("rx_cmp", "Mload_o"), ("rx_missing", "Mtail1")])
def test_device_that_is_not_there_fails(cell, device):
    with pytest.raises((offset.OffsetError, KeyError)):
        offset.device_nodes(NETLIST, cell, device)


def test_every_listed_device_is_in_the_cells():
    netlist = "\n".join((ROOT / "build" / "netlist" / f"{cell}.spice").read_text() for cell in ("rx_bias", "rx_cmp"))
    vectors, reads = offset.op_vectors(netlist)
    assert len(reads) == sum(len(names) for names in offset.HEADROOM_DEVICES.values())
    assert all(vector in vectors for read in reads.values() for vector in read if isinstance(vector, str))


def test_headroom_known_answer():
    vectors, reads = offset.op_vectors(NETLIST, DEVICES)
    rows = offset.headroom(offset.read_wave(CASES / "offset_op_ok.txt", vectors), reads)
    assert rows["rx_cmp", "Mtail1"] == (pytest.approx(0.030), "track low")
    assert rows["rx_cmp", "Mhys_src"] == (pytest.approx(0.050), "track high")
    assert rows["rx_bias", "Mload_o"][0] == pytest.approx(0.050)
    worst = min(rows.items(), key=lambda item: item[1][0])
    print(f"least headroom {worst}")
    assert worst[0] == ("rx_cmp", "Mtail1")


def test_headroom_in_either_order_of_the_instants():
    vectors, reads = offset.op_vectors(NETLIST, DEVICES)
    wave = offset.read_wave(CASES / "offset_op_ok.txt", vectors)
    forward = offset.headroom(wave, reads)
    backward = offset.headroom(wave, reads, instants=((offset.OP_LOW, "track low"), (offset.OP_HIGH, "track high")))
    assert {key: value[0] for key, value in forward.items()} == {key: value[0] for key, value in backward.items()}
    assert backward["rx_cmp", "Mtail1"][1] == "track low"


@pytest.mark.parametrize("name", ["offset_op_garbled.txt", "offset_op_no_saturation.txt", "offset_op_absent.txt"])
def test_unreadable_operating_point_fails(name):
    vectors, reads = offset.op_vectors(NETLIST, DEVICES)
    with pytest.raises(offset.OffsetError):
        offset.headroom(offset.read_wave(CASES / name, vectors), reads)


def test_operating_point_deck_reads_every_vector():
    vectors, _ = offset.op_vectors(NETLIST, DEVICES)
    deck = offset.op_deck("cells.spice", "header.spice", vectors)
    assert "@n.xcmp.nmtail1[vdssat]" in deck.split("wrdata op.txt")[1]
    assert f"{offset.OP_FALL * 1e12:g}p {{vdd}}" in deck
    assert "Xcmp inp inn trim0 trim1 trim2 trim3 trim4 track vcm nbias out vdd 0 rx_cmp" in deck


# Noise

def test_noise_that_is_not_positive_fails(monkeypatch, tmp_path):
    bench = offset.Bench(CASES / "offset_op_netlist.spice", CASES / "offset_op_netlist.spice", tmp_path, "ss")
    monkeypatch.setattr(offset.rx_cmp_bench, "Bench", lambda *args, **kwargs: type("B", (), {"workdir": tmp_path})())
    monkeypatch.setattr(offset.rx_cmp_bench, "noise_part", lambda bench: {"noise_sigma_mv": 0.0})
    with pytest.raises(offset.OffsetError):
        bench.noise()

    def broken(bench):
        raise offset.rx_cmp_bench.BenchError("figures missing from the log: noise_sigma_mv")

    monkeypatch.setattr(offset.rx_cmp_bench, "noise_part", broken)
    with pytest.raises(offset.OffsetError):
        bench.noise()
    monkeypatch.setattr(offset.rx_cmp_bench, "noise_part", lambda bench: {"noise_sigma_mv": 1.5})
    assert bench.noise() == pytest.approx(1.5e-3)


# Retrim with the window clocked

def track_low(when):
    """True where the clocked track source of the decks is low (past its falling edge, before its rise)."""
    phase = (when - offset.CLOCK_START) % offset.TRACK_PERIOD
    return offset.TRACK_EDGE <= phase <= offset.TRACK_PERIOD / 2


def test_clocked_scan_reads_in_closed_windows():
    times = offset.scan_times([31, 27, 23], clocked=True)
    assert times[0] == pytest.approx(1000e-12)
    assert times[1] - times[0] == pytest.approx(2 * offset.TRACK_PERIOD)
    assert all(track_low(when) for when in times)
    assert offset.scan_times([31, 27], clocked=False)[0] == pytest.approx(898e-12)


def test_clocked_trim_deck_runs_the_clocks():
    held = offset.trim_deck("t", "c", "h", 2e-9, [31, 27, 23])
    clocked = offset.trim_deck("t", "c", "h", 2e-9, [31, 27, 23], clocked=True)
    assert "Vtrack track_src 0 pwl(0 0 100p {vdd})" in held
    assert f"Vtrack track_src 0 pulse({{vdd}} 0 {offset.CLOCK_START * 1e12:g}p" in clocked
    assert "Vck ck_src 0 pulse(" in clocked

    # Codes change every clocked dwell, 250 ps apart: bit 2 at the second code, bit 3 at the third
    lines = {line.split()[0]: line for line in clocked.split("\n") if line.startswith("Vtrim")}
    assert f" {(offset.START + offset.CLOCKED_DWELL) * 1e12:.3f}p" in lines["Vtrim2"]
    assert f" {(offset.START + 2 * offset.CLOCKED_DWELL) * 1e12:.3f}p" in lines["Vtrim3"]
