"""Model table writer tests"""
import json
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import coil, levels, link_budget, sv_tables
from model.sv_tables import TableError

ROOT = Path(__file__).resolve().parent.parent
DATASHEET_ROWS = """
Sampler setup / hold, tt                                   -5.0 / 11.0 ps                  ``lane/aperture.py``
Sampler aperture, ss / ff                                  8.0 / 4.0 ps                    ``lane/aperture.py``
Clock-path delay at codes 0 / 7 / 14 / 21 / 28, tt     60.0 / 85.0 / 110.0 / 135.0 / 185.0 ps     ``lane/clock_path.py``
"""
SCALE = {15.0: 1.0, 28.0: 0.5, 43.0: 0.25, 59.0: 0.125}


def driver_table():
    rows = []
    for level in range(1, levels.LEVELS + 1):
        lobes = {f"{d:g}": {"first_mv": 10.0 * level * SCALE[d], "width_ps": 20.0, "second_ratio": 0.5}
                 for d in coil.DISTANCES}
        rows.append({"level": level, "word": levels.drive_word(level), "energy_pj_per_bit": 0.1, "lobes": lobes})
    return {"corner": "tt", "levels": rows}


def comparator_table():
    return {
        "corner": "tt", "hysteresis_mv": 12.0, "codes": {"16": [14.0, -10.0, 2.0]},
        "trim_step_mv": 3.0, "trim_low_mv": -46.0, "trim_high_mv": 47.0,
        "delay": [[40.0, 20.0, 21.0], [5.0, 30.0, 32.0]], "blanking_ps": 50.0, "reject_other_mv": 600.0,
        "noise_sigma_mv": 1.5, "sensitivity_10ps_mv": 80.0, "sensitivity_20ps_mv": 40.0,
        "sensitivity_40ps_mv": 20.0, "generator": "test",
    }


def matrices():
    """A row where each coil couples only to its next neighbours, at a quarter and the opposite sign."""
    count = len(coil.ROW)
    ratio = np.eye(count) - 0.25 * (np.eye(count, k=1) + np.eye(count, k=-1))
    other = np.full(count, 0.5)
    other[[0, -1]] = 0.25
    return {d: {"ratio": ratio, "same": np.zeros(count), "other": other} for d in coil.DISTANCES}


@pytest.fixture
def tables(tmp_path):
    (tmp_path / "tx_drv_tt.json").write_text(json.dumps(driver_table()))
    (tmp_path / "rx_cmp_tt.json").write_text(json.dumps(comparator_table()))
    (tmp_path / "datasheet.rst").write_text(DATASHEET_ROWS)
    return tmp_path


def collect(folder, corner="tt"):
    return sv_tables.collect(corner, folder, folder / "datasheet.rst", matrices())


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


def test_aperture_at_the_slow_corner_keeps_the_typical_centre(tables):
    setup, hold, _ = sv_tables.sampler_aperture("ss", tables / "datasheet.rst")
    assert setup + hold == pytest.approx(8.0)
    assert (hold - setup) / 2 == pytest.approx(8.0)


def test_clock_path_table_of_the_corner_wins(tables):
    (tables / "clk_path_tt.json").write_text(json.dumps({"codes": [0, 28], "delay_ps": [10.0, 135.0]}))
    codes, delays, source = sv_tables.clock_path_delays("tt", tables, tables / "datasheet.rst")
    assert codes == [0, 28] and delays == [10.0, 135.0]
    assert "clk_path_tt.json" in source


def test_datasheet_row_used_at_another_corner_says_so(tables):
    _, _, source = sv_tables.clock_path_delays("ss", tables, tables / "datasheet.rst")
    assert "measured at tt and used at ss" in source


def test_include_file_text(tables):
    text = sv_tables.render(collect(tables), "model/sv_tables.py --corner tt")
    first = text.splitlines()[0]
    assert first.startswith("// Generated by model/sv_tables.py")
    assert "localparam real TRIM_STEP_MV = 3.0000;" in text
    assert "localparam real TRIM_LOW_MV = -48.0000;" in text
    assert "localparam int CENTRE_CODE = 27;" in text
    assert "    6: row = '{60.000, 30.000, 15.000, 7.500};" in text
    assert "    1: row = '{-0.25000, 1.00000, -0.25000, 0.00000" in text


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


@pytest.mark.parametrize("name", ["tx_drv_tt.json", "rx_cmp_tt.json"])
def test_missing_table_fails(tables, name):
    (tables / name).unlink()
    with pytest.raises(TableError):
        collect(tables)


@pytest.mark.parametrize("name", ["tx_drv_tt.json", "rx_cmp_tt.json"])
def test_garbled_table_fails(tables, name):
    (tables / name).write_text('{"levels": [1, 2')
    with pytest.raises(TableError):
        collect(tables)


@pytest.mark.parametrize("key", ["trim_step_mv", "codes", "delay", "noise_sigma_mv", "blanking_ps"])
def test_comparator_without_a_figure_fails(tables, key):
    table = comparator_table()
    del table[key]
    (tables / "rx_cmp_tt.json").write_text(json.dumps(table))
    with pytest.raises(TableError):
        collect(tables)


def test_trip_points_not_about_their_centre_fail(tables):
    table = comparator_table()
    table["codes"]["16"] = [-10.0, 14.0, 2.0]
    (tables / "rx_cmp_tt.json").write_text(json.dumps(table))
    with pytest.raises(TableError):
        collect(tables)


def test_driver_with_a_level_missing_fails(tables):
    table = driver_table()
    del table["levels"][4]
    (tables / "tx_drv_tt.json").write_text(json.dumps(table))
    with pytest.raises(TableError):
        collect(tables)


def test_datasheet_without_the_clock_path_fails(tables):
    (tables / "datasheet.rst").write_text(DATASHEET_ROWS.replace("Clock-path delay", "Clock delay"))
    with pytest.raises(TableError):
        collect(tables)


def test_command_line_reports_a_missing_table(tables, tmp_path, capsys):
    (tables / "rx_cmp_tt.json").unlink()
    code = sv_tables.main(["--corner", "tt", "--tables", str(tables), "--datasheet", str(tables / "datasheet.rst"),
                           "-o", str(tmp_path / "out.svh")])
    assert code == 1
    assert "rx_cmp_tt.json" in capsys.readouterr().err
    assert not (tmp_path / "out.svh").exists()


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus Verilog")
def test_include_file_compiles_with_the_model(tables, tmp_path):
    print("the written include file elaborates with slice_model in Icarus")
    (tmp_path / "tables_tt.svh").write_text(sv_tables.render(collect(tables), "test"))
    result = subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-s", "slice_model",
                             "-o", str(tmp_path / "model.vvp"), str(ROOT / "model" / "sv" / "slice_model.sv")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
