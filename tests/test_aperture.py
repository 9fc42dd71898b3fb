"""Sampler aperture search"""
import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from lane import aperture  # noqa: E402


def fake_sweep(new_below, old_above, stray=None):
    """A sampler that takes the new bit for data edges before new_below and the old one after old_above."""
    def sweep(header, netlists, workdir, leads, count):
        outcomes = []
        for lead in leads:
            if lead == stray:
                verdict = "late"
            elif lead < new_below:
                verdict = "new"
            elif lead > old_above:
                verdict = "old"
            else:
                verdict = "late"
            outcomes.append({polarity: (verdict, lead) for polarity in aperture.POLARITIES})
        print(f"  fake run {count}: {len(leads)} data edges")
        return outcomes
    return sweep


# Check that refinement stays on the 1 ps grid inside the interval
def test_refine_points():
    for low, high in [(0, 10), (-40, -20), (3, 5), (4, 5)]:
        points = aperture._refine(low, high)
        print(f"interval {low}..{high}: {points}")
        assert all(low < point < high and point == int(point) for point in points)
        assert len(points) <= aperture.POINTS_PER_SIDE
    assert aperture._refine(4, 5) == []


# Check one data edge per test cycle at the requested lead
def test_data_edges():
    leads = [-10.0, 5.0, 30.0]
    clocks, _ = aperture._edges(leads)
    points = aperture._data_points(leads, invert=False)
    middles = [(points[index][0] + points[index + 1][0]) / 2 for index in range(1, len(points), 2)]
    print(f"clock edges {clocks}, data edges {middles}")
    assert middles == pytest.approx([clock + lead for clock, lead in zip(clocks, leads)])


# Find the boundaries of a known sampler to 1 ps
def test_search_finds_boundaries(monkeypatch):
    monkeypatch.setattr(aperture, "_sweep", fake_sweep(new_below=-3.5, old_above=7.5))
    setup, hold = aperture.measure_aperture("header", [], "workdir")
    print(f"setup {setup} ps, hold {hold} ps")
    assert (setup, hold) == (4.0, 8.0)


# Keep the first pass above a stray failure, so the aperture only widens
def test_stray_failure_widens(monkeypatch):
    monkeypatch.setattr(aperture, "_sweep", fake_sweep(new_below=-3.5, old_above=5.5, stray=8.0))
    setup, hold = aperture.measure_aperture("header", [], "workdir")
    print(f"setup {setup} ps, hold {hold} ps")
    assert hold == 9.0


# Refuse a sampler that the bracket does not contain
def test_bracket_error(monkeypatch):
    monkeypatch.setattr(aperture, "_sweep", fake_sweep(new_below=100.0, old_above=200.0))
    with pytest.raises(aperture.ApertureError, match="does not bracket"):
        aperture.measure_aperture("header", [], "workdir")


# Measure the real sampler at the typical corner, about 25 s
def test_typical_corner(tmp_path):
    header = ROOT / "build" / "corners" / "tt.spice"
    netlists = [ROOT / "build" / "netlist" / "rx_samp.spice", ROOT / "build" / "netlist" / "rx_dff.spice"]
    missing = [str(path) for path in [header] + netlists if not path.is_file()]
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert not missing, f"build missing: {', '.join(missing)} (make all builds them)"
    os.environ.setdefault("SPICE_USERINIT_DIR", str(header.parent))
    setup, hold = aperture.measure_aperture(header, netlists, tmp_path)
    print(f"setup {setup:.2f} ps, hold {hold:.2f} ps, aperture {setup + hold:.2f} ps")
    assert -20 < setup < 20 and -20 < hold < 20
    assert 0 < setup + hold < 12
