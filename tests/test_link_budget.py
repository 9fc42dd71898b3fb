"""Link budget tests"""
import math
from pathlib import Path

import numpy as np
import pytest

from model import coil, levels, link_budget
from model.link_budget import BudgetError, Comparator, Lobe

CASES = Path(__file__).parent / "cases"


def comparator(rejection=10e-3):
    return Comparator(hysteresis=18e-3, offset=8e-3, widths=(10e-12, 20e-12, 40e-12),
                      trips=(60e-3, 30e-3, 20e-3), rejection_volts=rejection)


def test_triangle_through_a_pole():
    print("a triangle much wider than the pole passes whole, a narrow one by its area")
    assert link_budget.triangle_response(1e-9, 1e-12) == pytest.approx(1.0, abs=0.01)
    narrow = link_budget.triangle_response(1e-12, 100e-12)
    assert narrow == pytest.approx(0.5e-12 / 100e-12, rel=0.02)


def test_placeholder_sensitivity_is_twice_the_hysteresis_at_13_ps():
    placeholder = link_budget.placeholder_comparator()
    assert placeholder.sensitivity(13e-12) == pytest.approx(36e-3, rel=1e-3)
    assert placeholder.sensitivity(26e-12) < 30e-3
    assert placeholder.sensitivity(8e-12) > 45e-3
    assert placeholder.placeholders == ["hysteresis", "X", "sensitivity", "rejection"]


def test_sensitivity_curve_interpolates_and_clamps():
    curve = comparator()
    assert curve.sensitivity(20e-12) == pytest.approx(30e-3)
    assert curve.sensitivity(math.sqrt(200) * 1e-12) == pytest.approx(math.sqrt(60e-3 * 30e-3))
    assert curve.sensitivity(5e-12) == pytest.approx(120e-3)
    assert curve.sensitivity(80e-12) == pytest.approx(20e-3)
    with pytest.raises(BudgetError):
        curve.sensitivity(0.0)


def test_width_that_never_tripped_needs_infinite_lobe():
    curve = Comparator(hysteresis=18e-3, offset=8e-3, widths=(10e-12, 20e-12), trips=(math.inf, 30e-3),
                       rejection_volts=0.0)
    assert math.isinf(curve.sensitivity(15e-12))
    assert curve.sensitivity(20e-12) == pytest.approx(30e-3)


def test_margins_known_answer():
    margins = link_budget.check(Lobe(50e-3, 20e-12, 0.2), 1.0, 0.05, 0.3, comparator())
    assert margins["trip"] == pytest.approx(50e-3 * 0.95 - 38e-3)
    assert margins["same"] == pytest.approx(10e-3 - 2.5e-3)
    assert margins["other"] == pytest.approx(10e-3 - 5e-3)
    assert link_budget.fits(margins)


def test_large_second_lobe_counts_for_the_aggressor():
    margins = link_budget.check(Lobe(50e-3, 20e-12, 1.5), 1.0, 0.05, 0.3, comparator())
    assert margins["same"] == pytest.approx(10e-3 - 0.05 * 75e-3)
    assert margins["other"] == pytest.approx(10e-3 - (0.3 * 75e-3 - 10e-3))
    assert not link_budget.fits(margins)


def test_window_rejection_as_a_share_of_the_own_lobe():
    share = Comparator(hysteresis=18e-3, offset=8e-3, tau=5e-12, rejection_fraction=0.6)
    assert share.rejection(50e-3) == pytest.approx(30e-3)
    margins = link_budget.check(Lobe(50e-3, 20e-12, 0.2), 1.0, 0.05, 0.59, share)
    assert margins["other"] == pytest.approx(10e-3)
    margins = link_budget.check(Lobe(50e-3, 20e-12, 0.2), 1.0, 0.05, 0.9, share)
    assert margins["other"] == pytest.approx(10e-3 - 15e-3)


def _shares(victim, other_share):
    count = len(coil.ROW)
    main = np.full(count, 10e-12)
    same = np.full(count, 0.05)
    other = np.full(count, 0.1)
    other[victim] = other_share
    return main, same, other


def _lobes(step=4e-3):
    return {level: {43.0: Lobe(step * level, 20e-12, 0.2)} for level in range(1, levels.LEVELS + 1)}


def test_worst_position_is_found_at_either_end():
    print("one position with a large other-group share, at each end of the row in turn")
    lobes = _lobes()
    for victim in (0, len(coil.ROW) - 1):
        shares = _shares(victim, 0.8)
        per_position = link_budget.position_levels(lobes, 43.0, shares, comparator())
        others = [x for p, x in enumerate(per_position) if p != victim]
        assert all(x == others[0] for x in others)
        assert len(per_position[victim]) < len(others[0])
        worst = link_budget.limiting(lobes, 43.0, shares, comparator(), levels.LEVELS)
        assert worst[0] == coil.ROW[victim] and worst[1] == "other"


def test_fitting_levels_known_answer():
    # Trip: 4 mV x level x 0.95 > 38 mV from level 10; same group: 0.05 x 4 mV x level < 10 mV always;
    # other group: 0.1 x 4 mV x level - 10 mV < 10 mV always
    lobes = _lobes()
    per_position = link_budget.position_levels(lobes, 43.0, _shares(0, 0.1), comparator())
    assert link_budget.common(per_position) == list(range(10, 16))


def test_worst_pick_in_both_orders():
    assert link_budget.worst_position([0.1, 0.3]) == 1
    assert link_budget.worst_position([0.3, 0.1]) == 0
    assert link_budget.worst_position([5.0, 2.0], largest=False) == 1
    assert link_budget.worst_position([2.0, 5.0], largest=False) == 0
    with pytest.raises(ValueError):
        link_budget.worst_position([])
    with pytest.raises(ValueError):
        link_budget.worst_position([1.0, float("nan")])


def test_level_text():
    assert link_budget.level_text([1, 2, 3, 5, 7, 8]) == "1-3, 5, 7-8"
    assert link_budget.level_text([15]) == "15"
    assert link_budget.level_text([]) == "none"


def test_driver_table_reads_every_level_and_distance():
    lobes, energy = link_budget.load_driver(CASES / "budget_tx_drv_ok.json")
    assert sorted(lobes) == list(range(1, 16))
    assert lobes[3][43.0].first == pytest.approx(12e-3)
    assert lobes[3][15.0].first == pytest.approx(60e-3)
    assert lobes[3][43.0].width == pytest.approx(13e-12)
    assert energy[2] == pytest.approx(0.02)


@pytest.mark.parametrize("name", ["budget_tx_drv_garbled.json", "budget_tx_drv_missing_level.json",
                                  "budget_tx_drv_wrong_word.json", "budget_tx_drv_missing_distance.json",
                                  "absent.json"])
def test_driver_table_faults_fail(name):
    with pytest.raises(BudgetError):
        link_budget.load_driver(CASES / name)


def test_comparator_table_replaces_the_placeholders():
    figures = link_budget.load_comparator(CASES / "budget_rx_cmp_ok.json")
    assert figures.placeholders == []
    assert figures.hysteresis == pytest.approx(20e-3)
    assert figures.offset == pytest.approx(7e-3)
    assert figures.sensitivity(20e-12) == pytest.approx(30e-3)
    assert figures.rejection(1.0) == pytest.approx(25e-3)


def test_comparator_table_partial():
    figures = link_budget.load_comparator(CASES / "budget_rx_cmp_partial.json")
    assert figures.offset == pytest.approx(3e-3 + 3.5e-3)
    assert figures.placeholders == ["rejection"]
    assert math.isinf(figures.sensitivity(15e-12))
    assert figures.rejection(50e-3) == pytest.approx(30e-3)


def test_missing_comparator_table_gives_placeholders():
    figures = link_budget.load_comparator(CASES / "absent.json")
    assert figures.hysteresis == pytest.approx(18e-3)
    assert figures.offset == pytest.approx(8e-3)
    assert len(figures.placeholders) == 4


@pytest.mark.parametrize("name", ["budget_rx_cmp_garbled.json", "budget_rx_cmp_text_value.json"])
def test_comparator_table_faults_fail(name):
    with pytest.raises(BudgetError):
        link_budget.load_comparator(CASES / name)


def test_budget_without_tables_fails(tmp_path):
    assert link_budget.main(["--tables", str(tmp_path)]) == 1


def test_document_names_the_placeholders(tmp_path):
    for corner in ("tt", "ss"):
        (tmp_path / f"tx_drv_{corner}.json").write_text((CASES / "budget_tx_drv_ok.json").read_text())
    (tmp_path / "rx_cmp_tt.json").write_text((CASES / "budget_rx_cmp_ok.json").read_text())
    output = tmp_path / "budget.rst"
    assert link_budget.main(["--tables", str(tmp_path), "--corners", "tt,ss", "-o", str(output)]) == 0
    text = output.read_text()
    assert "hysteresis, X, sensitivity, rejection" in text
    assert "placeholder" in text
    assert link_budget.joined(["a", "b", "c"]) == "a, b and c"
