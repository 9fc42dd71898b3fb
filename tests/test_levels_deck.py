"""Level deck tests"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import levels as deck  # noqa: E402
from levels import LevelError  # noqa: E402
from lane.measure import MeasureError, read_table  # noqa: E402

STEP = 0.5e-12
VDD = 0.7
DELAY = {1: 50e-12, 0: 52e-12}


def output(changes, start, stop, initial, extra=()):
    """Comparator output that switches 20 ps after each lobe peak, plus (time, value) switches of its own."""
    time = np.arange(start, stop, STEP)
    moves = [(edge + DELAY[bit] + 20e-12, bit) for edge, bit in changes] + list(extra)
    value = np.full_like(time, float(initial))
    for when, bit in sorted(moves):
        value[time >= when] = bit
    return time, VDD * value


CHANGES = [(1e-9, 1), (1.25e-9, 0), (1.375e-9, 1), (1.625e-9, 0)]


def judge(time, out, initial=0, strict=False, changes=CHANGES):
    return deck.judge(time, out, VDD, changes, DELAY, 0.9e-9, 1.9e-9, initial, strict)


def test_edges_known_answer():
    print("edges of 1 1 0 1")
    assert deck.edges((1, 1, 0, 1), 1e-9) == [(1e-9, 1), (1e-9 + 2 * deck.UI, 0), (1e-9 + 3 * deck.UI, 1)]
    assert deck.edges((0, 0), 0.0) == []


def test_schedule_presets_high_then_low_and_ends_idle():
    blocks = deck.schedule()
    print("blocks", blocks)
    assert [block.state for block in blocks] == [1, 0]
    assert blocks[1].preset_at == blocks[0].end
    assert blocks[0].nominal_at < blocks[0].start < blocks[0].data_start < blocks[0].end
    assert sum(1 for _ in deck.edges(deck.DATA_BITS, 0.0)) % 2 == 0
    assert sum(1 for _ in deck.edges(deck.NEIGHBOUR_BITS, 0.0)) % 2 == 0
    assert len(deck.clock_edges(blocks[0])) % 2 == 0


@pytest.mark.parametrize("delay", [45e-12, 70e-12])
def test_sources_run_forward_in_time(delay):
    blocks = deck.schedule()
    for points in [deck.track_points(blocks, delay, VDD)] + [deck.trim_points(blocks, bit, VDD) for bit in range(5)]:
        times = [time for time, _ in points]
        assert all(b > a for a, b in zip(times, times[1:])), times


def test_trim_presets_each_rail_then_the_nominal_code():
    blocks = deck.schedule()
    codes = []
    for when in (blocks[0].nominal_at - 1e-12, blocks[0].start, blocks[1].nominal_at - 1e-12, blocks[1].start):
        bits = [np.interp(when, *zip(*deck.trim_points(blocks, bit, VDD))) > VDD / 2 for bit in range(5)]
        codes.append(sum(int(bit) << index for index, bit in enumerate(bits)))
    print("trim codes", codes)
    assert codes == [deck.PRESET_CODE[1], deck.TRIM, deck.PRESET_CODE[0], deck.TRIM]


def test_track_is_low_in_the_other_half_only():
    blocks = deck.schedule()
    points = deck.track_points(blocks, 50e-12, VDD)
    track = lambda when: np.interp(when, *zip(*points))  # noqa: E731
    peak = blocks[0].data_start + 50e-12
    assert track(peak) == pytest.approx(VDD)
    assert track(peak + 60e-12) == pytest.approx(0.0)
    assert track(peak + deck.NEXT_RISE_AFTER_PEAK + 15e-12) == pytest.approx(VDD)
    assert track(blocks[0].start) == pytest.approx(VDD)


def test_clock_window_comes_from_the_clock_receiver():
    text = (ROOT / "spice" / "rx_clock.sp").read_text()
    window = deck.clock_window(text)
    print(window)
    assert window.startswith(".subckt clock_window clock hold_clock track_clock vdd vss")
    assert "xwinck clock ramp_bar hold_clock track_clock" in window
    with pytest.raises(LevelError):
        deck.clock_window(text.replace("xwinck", "xother"))


def test_deck_fills_every_line(tmp_path):
    cells = {cell: tmp_path / f"{cell}.spice" for cell in deck.CELLS}
    text = deck.deck(tmp_path / "ss.spice", cells, ROOT / "spice", tmp_path / "row.sp", 22, 50e-12, VDD)
    assert f".include {tmp_path / 'ss.spice'}" in text and f".include {tmp_path / 'row.sp'}" in text
    assert "weight=22" in text and "@sources" not in text and "@drivers" not in text
    assert "vtrim_ck4 trim_ck4 0 pwl(" in text and "vdata_d2 src_d_d2 0 pwl(" in text
    assert ".subckt clock_window" in text


def test_deck_without_its_markers_fails(tmp_path, monkeypatch):
    broken = tmp_path / "tb.sp"
    broken.write_text(deck.DECK.read_text().replace("* @sources", "* sources"))
    monkeypatch.setattr(deck, "DECK", broken)
    cells = {cell: tmp_path / f"{cell}.spice" for cell in deck.CELLS}
    with pytest.raises(LevelError):
        deck.deck(tmp_path / "tt.spice", cells, ROOT / "spice", tmp_path / "row.sp", 5, 50e-12, VDD)


def doublet_table(rise, fall):
    """A driver run whose rising and falling doublets leave known residues in the next listening halves."""
    timing = deck.tx_drv_bench.SHORT
    time = np.arange(0, timing.stop + STEP / 2, STEP)
    vrx, vnb = np.zeros_like(time), np.zeros_like(time)
    for edge, sign, own, other in ((timing.rise_at, 1, *rise), (timing.fall_at, -1, *fall)):
        peak = edge + 50e-12
        vrx += sign * 60e-3 * np.clip(1 - np.abs(time - peak) / 8e-12, 0, None)
        # Second lobe: a plateau against the new state through the next listening half
        tail = (time > peak + 20e-12) & (time < peak + deck.NEXT_RISE_AFTER_PEAK + 40e-12)
        vrx[tail] -= sign * own * 1e-3
        hit = (time > peak + 40e-12) & (time < peak + 60e-12)
        vnb[hit] -= sign * other * 1e-3
    return {"time": time, "vrx": vrx, "vnb": vnb}


@pytest.mark.parametrize("rise, fall", [((4.0, 1.0), (3.0, 0.5)), ((1.0, 0.5), (4.0, 3.0))])
def test_residues_known_answer_in_both_orders(rise, fall):
    figures = deck.residues(doublet_table(rise, fall))
    print("residues", figures)
    assert figures["own_mv"] == pytest.approx(max(rise[0], fall[0]), rel=1e-3)
    assert figures["other_mv"] == pytest.approx(max(rise[1], fall[1]), rel=1e-3)
    assert figures["rise_delay_ps"] == pytest.approx(50.0, abs=0.6)
    assert figures["fall_delay_ps"] == pytest.approx(50.0, abs=0.6)


def test_residue_helping_the_new_state_is_not_counted():
    table = doublet_table((3.0, 0.0), (3.0, 0.0))
    table["vrx"] = np.where(np.abs(table["vrx"]) < 10e-3, -table["vrx"], table["vrx"])
    assert deck.residues(table)["own_mv"] == pytest.approx(0.0)


def test_residues_of_a_short_run_fail():
    table = doublet_table((1.0, 1.0), (1.0, 1.0))
    keep = table["time"] < deck.tx_drv_bench.SHORT.fall_at + 150e-12
    with pytest.raises(LevelError):
        deck.residues({name: value[keep] for name, value in table.items()})


def test_judge_holds_when_every_lobe_is_followed():
    time, out = output(CHANGES, 0.9e-9, 1.9e-9, 0)
    assert judge(time, out)["verdict"] == "holds"


def test_judge_lets_the_first_lobe_pass_only_from_its_own_state():
    time, out = output(CHANGES[1:], 0.9e-9, 1.9e-9, 1)
    assert judge(time, out, initial=1)["verdict"] == "holds"
    time, out = output(CHANGES[:3], 0.9e-9, 1.9e-9, 0)
    result = judge(time, out)
    print("last lobe passed", result)
    assert result["verdict"] == "misses" and result["missed"] == 1


def test_judge_finds_a_flip_on_a_second_lobe():
    time, out = output(CHANGES, 0.9e-9, 1.9e-9, 0, extra=[(1.1e-9, 0), (1.2e-9, 1)])
    result = judge(time, out)
    print("flip", result)
    assert result["verdict"] == "flips" and result["extra"] == 2 and result["first_extra_ps"] == pytest.approx(1100, abs=1)


def test_judge_finds_a_lock_one_lobe_late():
    late = [(edge + 40e-12, 1 - bit) for edge, bit in CHANGES]
    time, out = output([], 0.9e-9, 1.9e-9, 1, extra=late)
    result = judge(time, out, initial=1)
    print("late lock", result)
    assert result["verdict"] == "flips"


def test_judge_of_a_comparator_out_of_its_preset():
    time, out = output(CHANGES, 0.9e-9, 1.9e-9, 0)
    assert judge(time, out, initial=1)["verdict"] == "flips"
    with pytest.raises(LevelError):
        judge(time, out, initial=1, strict=True)


def test_judge_without_points_or_lobes_fails():
    time, out = output(CHANGES, 0.9e-9, 1.9e-9, 0)
    with pytest.raises(LevelError):
        deck.judge(time, out, VDD, CHANGES, DELAY, 2e-9, 3e-9, 0)
    with pytest.raises(LevelError):
        judge(time, out, changes=[])


def rows(data, clock):
    return [{"level": index + 1, "data": d, "clock": c} for index, (d, c) in enumerate(zip(data, clock))]


def test_summary_known_answer():
    table = rows(["misses", "holds", "holds", "holds", "flips", "holds"],
                 ["misses", "misses", "holds", "holds", "holds", "flips"])
    summary = deck.summarise(table)
    print("summary", summary)
    assert summary == {"clock_pass_level": 3, "lowest_level_holding": 2, "highest_level_holding": 4}


def test_summary_judges_the_clock_up_to_its_pass_level_plus_two():
    table = rows(["holds"] * 6, ["misses", "holds", "holds", "holds", "flips", "flips"])
    assert deck.summarise(table)["highest_level_holding"] == 6
    table = rows(["holds"] * 6, ["misses", "holds", "flips", "holds", "holds", "holds"])
    assert deck.summarise(table)["highest_level_holding"] == 2


def test_summary_with_no_level_holding_is_zero():
    summary = deck.summarise(rows(["misses", "flips"], ["flips", "flips"]))
    assert summary == {"clock_pass_level": 0, "lowest_level_holding": 0, "highest_level_holding": 0}


def test_summary_of_a_garbled_verdict_fails():
    with pytest.raises(LevelError):
        deck.summarise(rows(["holds", "held"], ["holds", "holds"]))


@pytest.mark.parametrize("name", ["levels_wave_garbled.txt", "levels_wave_no_clock.txt"])
def test_garbled_wave_fails(name):
    with pytest.raises(MeasureError):
        read_table(CASES / name, deck.COLUMNS)


def test_wave_case_reads():
    table = read_table(CASES / "levels_wave_ok.txt", deck.COLUMNS)
    assert table["v(clock)"][-1] == pytest.approx(0.7)


def test_main_without_a_corner_header_fails(tmp_path, capsys):
    code = deck.main(["--corner", "nokit", "--header", str(tmp_path / "none.spice"), "--run-dir", str(tmp_path)])
    assert code == 1
    assert "no corner header" in capsys.readouterr().err


def test_main_with_levels_out_of_range_fails(tmp_path, capsys):
    header = tmp_path / "tt.spice"
    header.write_text(".param vdd=0.7 coupling_scale=1.0\n")
    code = deck.main(["--corner", "tt", "--header", str(header), "--levels", "0-16", "--run-dir", str(tmp_path)])
    assert code == 1
    assert "not within 1 to 15" in capsys.readouterr().err


def followed_wave(skip_clock=None, late_data=0.0):
    """Outputs of both comparators that follow every lobe of the deck's stimulus from each preset."""
    blocks = deck.schedule()
    time = np.arange(0, blocks[-1].end, STEP)
    clock, data = np.zeros_like(time), np.zeros_like(time)
    for block in blocks:
        for value, changes, start, shift in ((clock, deck.clock_edges(block), block.preset_at, 0.0),
                                             (data, deck.edges(deck.DATA_BITS, block.data_start), block.preset_at,
                                              late_data)):
            value[time >= start] = block.state
            for index, (edge, bit) in enumerate(changes):
                if value is clock and index == skip_clock:
                    continue
                value[time >= edge + DELAY[bit] + 20e-12 + shift] = bit
    return {"time": time, "v(clock)": VDD * clock, "v(out_d)": VDD * data}


def test_verdicts_hold_when_both_comparators_follow():
    data, clock = deck.verdicts(followed_wave(), DELAY, VDD)
    print("data", data, "clock", clock)
    assert [item["verdict"] for item in data + clock] == ["holds"] * 4


def test_verdicts_judge_the_last_clock_lobe_before_the_data():
    _, clock = deck.verdicts(followed_wave(skip_clock=deck.CLOCK_UI - 1), DELAY, VDD)
    assert [item["verdict"] for item in clock] == ["misses", "misses"]


def test_verdicts_find_data_one_lobe_late():
    data, _ = deck.verdicts(followed_wave(late_data=deck.UI), DELAY, VDD)
    assert [item["verdict"] for item in data] == ["flips", "flips"]


def test_progress_line_names_both_states():
    row = {"level": 12, "word": 22, "data": "holds", "clock": "flips",
           "figures": {"first_mv": 67.8, "width_ps": 13.8, "own_mv": 0.12, "other_mv": 4.04, "energy_pj_per_bit": 0.5},
           "data_runs": [{"verdict": "holds"}, {"verdict": "holds"}],
           "clock_runs": [{"verdict": "flips"}, {"verdict": "holds"}]}
    line = deck.progress("tt", row)
    print(line)
    assert "level 12 word 22" in line and "clock flips (flips/holds)" in line and "other 4.04 mV" in line


@pytest.mark.parametrize("after_peak, counted", [(86e-12, True), (78e-12, False)])
def test_own_residue_starts_two_codes_before_the_next_rise(after_peak, counted):
    table = doublet_table((0.0, 0.0), (0.0, 0.0))
    for edge, sign in ((deck.tx_drv_bench.SHORT.rise_at, 1), (deck.tx_drv_bench.SHORT.fall_at, -1)):
        peak = edge + 50e-12
        blip = (table["time"] > peak + after_peak - 1e-12) & (table["time"] < peak + after_peak + 1e-12)
        table["vrx"][blip] -= sign * 5e-3
    own = deck.residues(table)["own_mv"]
    print("own residue", own)
    assert own == pytest.approx(5.0 if counted else 0.0, abs=1e-6)
