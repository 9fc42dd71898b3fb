"""Model table writer tests"""
import json
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import coil, levels, link_budget, sv_tables
from model.sv_tables import TableError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "char_tables_tt"
SCALE = {15.0: 1.0, 28.0: 0.5, 43.0: 0.25, 59.0: 0.125}
STAMP = {"generator": "python3 -m model.characterise", "corner": "tt"}


def driver_table():
    rows = []
    for level in range(1, levels.LEVELS + 1):
        lobes = {f"{d:g}": {"first_mv": 10.0 * level * SCALE[d], "width_ps": 20.0, "second_ratio": 0.5}
                 for d in coil.DISTANCES}
        rows.append({"level": level, "word": levels.drive_word(level), "energy_pj_per_bit": 0.1, "lobes": lobes})
    return {**STAMP, "levels": rows}


def comparator_table():
    return {
        **STAMP, "hysteresis_mv": 12.0,
        "codes": {"0": [-34.0, -58.0, -46.0], "16": [14.0, -10.0, 2.0], "31": [59.0, 35.0, 47.0]},
        "trim_step_mv": 3.0, "trim_low_mv": -46.0, "trim_high_mv": 47.0,
        "delay": [[40.0, 20.0, 21.0], [5.0, 30.0, 32.0]], "blanking_ps": 50.0, "decision_ps": 2.0,
        "lobe_delay": [[40.0, -3.0, -2.5, 18.0, 19.0], [5.0, 6.0, 7.0, 28.0, 30.0]], "lobe_delay_width_ps": 27.0,
        "handover_ps": 6.5,
        "doublet": [[4, 15.0, 0.85, 1, 0, 45.0, 31.0, 30.5, 21.0, 20.0], [5, 28.0, 1.1765, 1, 0, 30.0, 0.0, 0.0, 0.0, 0.0],
                    [9, 43.0, 1.0, 0, 0, 25.0, 11.0, 10.0, -1.0, -2.0], [8, 15.0, 0.85, 0, 1, 90.0, 9.0, 8.0, -2.0, -3.0]],
        "noise_sigma_mv": 1.5, "sensitivity_10ps_mv": 80.0, "sensitivity_20ps_mv": 40.0,
        "sensitivity_40ps_mv": 20.0,
    }


def clock_table():
    codes = [0, 7, 14, 21, 28]
    group_a = [60.0, 85.0, 110.0, 135.0, 185.0]
    return {**STAMP, "codes": codes, "group_a_ps": group_a, "group_b_ps": [a + 50.0 for a in group_a],
            "track_a_rise_ps": [a + 20.0 for a in group_a], "track_a_fall_ps": [a - 40.0 for a in group_a],
            "track_b_rise_ps": [a - 39.0 for a in group_a], "track_b_fall_ps": [a + 21.0 for a in group_a],
            "track_a_rise_tail_ps": 24.0}


def aperture_table():
    return {**STAMP, "setup_ps": -5.0, "hold_ps": 11.0}


def matrices():
    """A row where each coil couples only to its next neighbours, at a quarter and the opposite sign."""
    count = len(coil.ROW)
    ratio = np.eye(count) - 0.25 * (np.eye(count, k=1) + np.eye(count, k=-1))
    other = np.full(count, 0.5)
    other[[0, -1]] = 0.25
    return {d: {"ratio": ratio, "same": np.zeros(count), "other": other} for d in coil.DISTANCES}


def write(folder, name, table):
    (folder / f"{name}.json").write_text(json.dumps(table))


@pytest.fixture
def tables(tmp_path):
    folder = tmp_path / "tables"
    folder.mkdir()
    for name, table in (("tx_drv", driver_table()), ("rx_cmp", comparator_table()), ("clock_path", clock_table()),
                        ("aperture", aperture_table())):
        write(folder, name, table)
    return folder


def collect(folder, corner="tt"):
    return sv_tables.collect(corner, folder, matrices())


def test_comparator_figures_about_the_centre_of_code_16(tables):
    print("trip points, trim range and delay order from a known comparator table")
    figures = collect(tables)
    assert figures["hysteresis_mv"] == pytest.approx(12.0)
    assert figures["trip_up_mv"] == pytest.approx(12.0)
    assert figures["trip_down_mv"] == pytest.approx(-12.0)
    assert figures["trim_step_mv"] == pytest.approx(3.0)
    assert figures["trim_low_mv"] == pytest.approx(-48.0)
    assert figures["trim_high_mv"] == pytest.approx(45.0)
    assert figures["delay"] == [(5.0, 30.0, 32.0), (40.0, 20.0, 21.0)]
    assert figures["blanking_ps"] == pytest.approx(50.0)
    assert figures["noise_mv"] == pytest.approx(1.5)


def test_lobe_timing_by_rising_overdrive(tables):
    print("lobe timing rows come back sorted by overdrive, each with its two decisions and two output edges")
    figures = collect(tables)
    assert figures["lobe_delay"] == [[5.0, 6.0, 7.0, 28.0, 30.0], [40.0, -3.0, -2.5, 18.0, 19.0]]
    assert figures["lobe_delay_width_ps"] == pytest.approx(27.0)
    assert figures["curve"] == [pytest.approx((10.0, 80.0)), pytest.approx((20.0, 40.0)), pytest.approx((40.0, 20.0))]


@pytest.mark.parametrize("rows", [[[5.0, 6.0, 7.0, 28.0, 30.0]], [[5.0, 6.0, 7.0, 28.0], [40.0, -3.0, -2.5, 18.0]],
                                  [[5.0, 6.0, 7.0, 28.0, 30.0], [5.0, -3.0, -2.5, 18.0, 19.0]],
                                  [[0.0, 6.0, 7.0, 28.0, 30.0], [40.0, -3.0, -2.5, 18.0, 19.0]],
                                  [[5.0, 6.0, 7.0, 28.0, "30"], [40.0, -3.0, -2.5, 18.0, 19.0]], "none"])
def test_garbled_lobe_timing_fails(tables, rows):
    table = comparator_table()
    table["lobe_delay"] = rows
    write(tables, "rx_cmp", table)
    with pytest.raises(TableError, match="lobe_delay"):
        collect(tables)


def test_ringing_doublets_by_level_and_distance(tables):
    print("level 4 at 15 um rings and holds from 0.85 of its 40 mV, level 5 at 28 um holds at no share, level 8 at "
          "15 um locks from rest without ringing, and level 9 at 43 um neither rings nor locks, so it is left out")
    ringing = collect(tables)["doublet"]
    assert sorted(ringing) == [(4, 15.0), (5, 28.0), (8, 15.0)]
    assert ringing[8, 15.0]["locks"] and not ringing[8, 15.0]["rings"] and not ringing[4, 15.0]["locks"]
    assert ringing[8, 15.0]["hold_mv"] == pytest.approx(0.85 * 80.0)
    assert ringing[4, 15.0]["hold_mv"] == pytest.approx(34.0)
    assert ringing[4, 15.0]["output_ps"] == [31.0, 30.5]
    assert ringing[4, 15.0]["decision_ps"] == [21.0, 20.0]
    assert ringing[5, 28.0]["hold_mv"] == pytest.approx(1.1765 * 25.0)


@pytest.mark.parametrize("row", [[4, 15.0, 0.85, 1, 0, 45.0, 31.0, 30.5, 21.0],
                                 [4, 15.0, 0.85, 1, 0, 45.0, 31.0, 30.5, 21.0, "20"],
                                 [16, 15.0, 0.85, 1, 0, 45.0, 31.0, 30.5, 21.0, 20.0],
                                 [4, 20.0, 0.85, 1, 0, 45.0, 31.0, 30.5, 21.0, 20.0],
                                 [4, 15.0, 0.0, 1, 0, 45.0, 31.0, 30.5, 21.0, 20.0],
                                 [4, 15.0, 0.85, 2, 0, 45.0, 31.0, 30.5, 21.0, 20.0],
                                 [4, 15.0, 0.85, 1, 3, 45.0, 31.0, 30.5, 21.0, 20.0],
                                 [4, 15.0, 0.85, 1, 0, 45.0, 0.0, 30.5, 21.0, 20.0], "none"])
def test_garbled_doublet_rows_fail(tables, row):
    table = comparator_table()
    table["doublet"] = [table["doublet"][1], row] if row != "none" else "none"
    write(tables, "rx_cmp", table)
    with pytest.raises(TableError, match="doublet"):
        collect(tables)
    table["doublet"] = [comparator_table()["doublet"][0]] * 2
    write(tables, "rx_cmp", table)
    with pytest.raises(TableError, match="doublet"):
        collect(tables)


def test_trim_shift_between_measured_codes(tables):
    print("trim centre of codes 0, 8, 16, 24 and 31 about code 16, linear between codes 0, 16 and 31")
    shifts = collect(tables)["trim_shift_mv"]
    assert len(shifts) == 32
    assert shifts[0] == pytest.approx(-48.0)
    assert shifts[8] == pytest.approx(-24.0)
    assert shifts[16] == pytest.approx(0.0)
    assert shifts[31] == pytest.approx(45.0)
    assert shifts[24] == pytest.approx(45.0 * 8 / 15)


def test_lobes_and_sensitivity_in_millivolts(tables):
    print("first lobe of level 6 at 43 um and the sensitivity at its 20 ps width")
    figures = collect(tables)
    lobe = figures["lobes"][6][43.0]
    assert lobe.first * 1e3 == pytest.approx(15.0)
    assert lobe.width * 1e12 == pytest.approx(20.0)
    assert figures["sensitivity_mv"][6][43.0] == pytest.approx(40.0)


def test_eye_centre_code_from_the_clock_path(tables):
    print("code 27 lies 54.5 ps after the clock edge, where a swapped setup sign would give code 3")
    figures = collect(tables)
    assert (figures["setup_ps"], figures["hold_ps"]) == (-5.0, 11.0)
    assert figures["centre_target_ps"] == pytest.approx(54.5)
    assert figures["centre_code"] == 27
    path = figures["path_ps"]
    assert len(path) == 46
    assert path[7] == pytest.approx(85.0)
    assert path[10] == pytest.approx(85.0 + 3 * 25.0 / 7)
    assert path[28] == pytest.approx(path[0] + 125.0)
    assert path[45] == pytest.approx(path[17] + 125.0)


def test_group_b_and_window_edges_at_every_code(tables):
    print("group B 50 ps behind group A, track edges offset by known amounts, one UI on after code 27")
    figures = collect(tables)
    group_b = figures["group_b_path_ps"]
    assert len(group_b) == 32
    assert group_b[10] == pytest.approx(figures["path_ps"][10] + 50.0)
    assert group_b[30] == pytest.approx(group_b[2] + 125.0)
    assert figures["track_ps"]["a", "fall"][14] == pytest.approx(70.0)
    assert figures["track_ps"]["b", "rise"][14] == pytest.approx(71.0)
    assert figures["track_ps"]["a", "rise"][0] == pytest.approx(80.0)


def test_every_code_known_answer():
    delays = sv_tables.every_code([0, 14, 28], [10.0, 24.0, 66.0], count=32)
    assert delays[7] == pytest.approx(17.0)
    assert delays[21] == pytest.approx(45.0)
    assert delays[29] == pytest.approx(11.0 + 125.0)
    with pytest.raises(TableError):
        sv_tables.every_code([0, 14], [10.0, 24.0])


def test_include_file_text(tables):
    text = sv_tables.render(collect(tables), "model/sv_tables.py --corner tt")
    first = text.splitlines()[0]
    assert first.startswith("// Generated by model/sv_tables.py")
    assert "localparam real TRIM_STEP_MV = 3.0000;" in text
    assert "localparam real TRIM_LOW_MV = -48.0000;" in text
    assert "localparam int CENTRE_CODE = 27;" in text
    assert "DECISION_PS" not in text
    assert "localparam real HANDOVER_PS = 6.50;" in text
    assert "localparam real TRACK_RISE_TAIL_PS = 24.00;" in text
    assert "    4: row = '{34.000, 0.000, 0.000, 0.000};" in text
    assert "    8: row = '{68.000, 0.000, 0.000, 0.000};" in text
    assert "function automatic real doublet_locks(" in text
    assert "    5: row = '{0.0, 1.0, 0.0, 0.0};" in text
    assert "    4: row = '{31.00, 0.00, 0.00, 0.00};" in text
    assert "localparam int LOBE_ROWS = 2;" in text
    assert "  column = '{6.000, -3.000};" in text
    assert "  column = '{28.000, 18.000};" in text
    assert "localparam int CURVE_POINTS = 3;" in text
    assert "  column = '{10.000, 20.000, 40.000};" in text
    assert "    6: row = '{60.000, 30.000, 15.000, 7.500};" in text
    assert "    1: row = '{-0.25000, 1.00000, -0.25000, 0.00000" in text
    for name in ("function automatic real clock_path_ps(", "function automatic real group_b_path_ps(",
                 "function automatic real track_rise_ps(", "function automatic real track_fall_ps(",
                 "function automatic real trim_shift_mv(", "function automatic real lobe_regenerated_fall_ps(",
                 "function automatic real lobe_output_rise_ps(", "function automatic real curve_trip_mv("):
        assert name in text
    assert str(tables / "clock_path.json") in text


def test_coupling_of_the_real_row_matches_the_budget():
    print("coupling at 43 um from the coil model, against link_budget's shares")
    figures = sv_tables.couplings([43.0])[43.0]
    ratio = figures["ratio"]
    assert np.diag(ratio) == pytest.approx(np.ones(len(coil.ROW)), abs=1e-6)
    assert ratio[2, 1] == pytest.approx(0.135, abs=0.005)
    assert ratio[2, 0] == pytest.approx(-0.028, abs=0.003)
    whole = coil.coil_matrix(coil.coupling_matrix(43.0, coil.ROW))
    _, same, other = link_budget.crosstalk_shares(whole)
    assert figures["same"] == pytest.approx(same)
    assert figures["other"] == pytest.approx(other)
    victim = 2
    odd = [q for q in range(len(coil.ROW)) if q % 2 != victim % 2]
    assert np.abs(ratio[victim, odd]).sum() == pytest.approx(other[victim], rel=1e-3)


@pytest.mark.parametrize("name", sv_tables.TABLE_NAMES)
def test_missing_table_fails(tables, name):
    print(f"a tables folder without {name}.json")
    (tables / f"{name}.json").unlink()
    with pytest.raises(TableError, match=name):
        collect(tables)


@pytest.mark.parametrize("name", sv_tables.TABLE_NAMES)
def test_garbled_table_fails(tables, name):
    print(f"{name}.json cut short")
    (tables / f"{name}.json").write_text('{"levels": [1, 2')
    with pytest.raises(TableError, match=name):
        collect(tables)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(TableError, match="no tables folder"):
        collect(tmp_path / "absent")


@pytest.mark.parametrize("name", sv_tables.TABLE_NAMES)
def test_table_of_another_corner_fails(tables, name):
    print(f"{name}.json made at ss, read for tt")
    table = json.loads((tables / f"{name}.json").read_text())
    table["corner"] = "ss"
    write(tables, name, table)
    with pytest.raises(TableError, match="corner"):
        collect(tables)


@pytest.mark.parametrize("name", sv_tables.TABLE_NAMES)
def test_table_without_its_command_fails(tables, name):
    table = json.loads((tables / f"{name}.json").read_text())
    del table["generator"]
    write(tables, name, table)
    with pytest.raises(TableError, match="command"):
        collect(tables)


@pytest.mark.parametrize("key", ["trim_step_mv", "codes", "delay", "noise_sigma_mv", "blanking_ps", "lobe_delay",
                                 "lobe_delay_width_ps", "handover_ps", "doublet"])
def test_comparator_without_a_figure_fails(tables, key):
    table = comparator_table()
    del table[key]
    write(tables, "rx_cmp", table)
    with pytest.raises(TableError):
        collect(tables)


def test_trip_points_not_about_their_centre_fail(tables):
    table = comparator_table()
    table["codes"]["16"] = [-10.0, 14.0, 2.0]
    write(tables, "rx_cmp", table)
    with pytest.raises(TableError):
        collect(tables)


def test_trim_rows_without_the_end_codes_fail(tables):
    table = comparator_table()
    del table["codes"]["31"]
    write(tables, "rx_cmp", table)
    with pytest.raises(TableError, match="code 31"):
        collect(tables)


def test_driver_with_a_level_missing_fails(tables):
    table = driver_table()
    del table["levels"][4]
    write(tables, "tx_drv", table)
    with pytest.raises(TableError):
        collect(tables)


@pytest.mark.parametrize("key", ["group_a_ps", "group_b_ps", "track_a_fall_ps"])
def test_clock_path_with_a_short_or_text_column_fails(tables, key):
    table = clock_table()
    table[key] = table[key][:-1]
    write(tables, "clock_path", table)
    with pytest.raises(TableError, match=key):
        collect(tables)
    table[key] = clock_table()[key][:-1] + ["185"]
    write(tables, "clock_path", table)
    with pytest.raises(TableError, match=key):
        collect(tables)


def test_clock_path_without_the_rise_of_track_fails(tables):
    table = clock_table()
    del table["track_a_rise_tail_ps"]
    write(tables, "clock_path", table)
    with pytest.raises(TableError, match="track_a_rise_tail_ps"):
        collect(tables)
    table["track_a_rise_tail_ps"] = 0.0
    write(tables, "clock_path", table)
    with pytest.raises(TableError, match="nine tenths"):
        collect(tables)


def test_aperture_without_hold_fails(tables):
    table = aperture_table()
    del table["hold_ps"]
    write(tables, "aperture", table)
    with pytest.raises(TableError):
        collect(tables)


def test_command_line_needs_a_tables_folder(tmp_path):
    print("no default folder: the writer refuses to run without --tables")
    with pytest.raises(SystemExit):
        sv_tables.main(["--corner", "tt", "-o", str(tmp_path / "out.svh")])
    assert not (tmp_path / "out.svh").exists()


def test_command_line_reports_a_missing_table(tables, tmp_path, capsys):
    (tables / "rx_cmp.json").unlink()
    code = sv_tables.main(["--corner", "tt", "--tables", str(tables), "-o", str(tmp_path / "out.svh")])
    assert code == 1
    assert "rx_cmp.json" in capsys.readouterr().err
    assert not (tmp_path / "out.svh").exists()


def test_committed_test_tables_say_how_they_were_made():
    print("the test tables in tests/cases come from the characterisation at tt")
    for name in sv_tables.TABLE_NAMES:
        table = json.loads((CASES / f"{name}.json").read_text())
        assert table["corner"] == "tt"
        assert "model.characterise" in table["generator"]
    figures = sv_tables.collect("tt", CASES, matrices())
    assert 0 <= figures["centre_code"] < 28


def test_include_file_compiles_with_the_model(tables, tmp_path):
    print("the written include file elaborates with slice_model in Icarus")
    (tmp_path / "tables_tt.svh").write_text(sv_tables.render(collect(tables), "test"))
    result = subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-s", "slice_model",
                             "-o", str(tmp_path / "model.vvp"), str(ROOT / "model" / "sv" / "slice_model.sv")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
