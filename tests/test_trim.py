"""Trim search tests"""
import pytest

from lane import trim


def fake_comparator(monkeypatch, up_below, down_above):
    """A comparator whose output trips up at rest for codes up to up_below and down from down_above."""
    tried = []

    def probe(code, header, netlists, workdir):
        tried.append(code)
        return code <= up_below, code >= down_above

    monkeypatch.setattr(trim, "probe", probe)
    return tried


@pytest.fixture
def files(tmp_path):
    header = tmp_path / "corner.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* corner\n")
    netlist.write_text("* cells\n")
    return header, [netlist]


@pytest.mark.parametrize("up, down, code", [(10, 22, 16), (3, 9, 6), (20, 30, 25), (0, 31, 15)])
def test_midpoint_of_trip_codes(monkeypatch, files, up, down, code):
    tried = fake_comparator(monkeypatch, up, down)
    assert trim.find_trim(*files, files[0].parent) == code
    assert len(set(tried)) <= 14


def test_no_up_trip_in_range_fails(monkeypatch, files):
    fake_comparator(monkeypatch, -1, 22)
    with pytest.raises(trim.TrimError):
        trim.find_trim(*files, files[0].parent)


def test_no_down_trip_in_range_fails(monkeypatch, files):
    fake_comparator(monkeypatch, 10, 32)
    with pytest.raises(trim.TrimError):
        trim.find_trim(*files, files[0].parent)


def test_missing_netlist_fails(monkeypatch, files):
    fake_comparator(monkeypatch, 10, 22)
    with pytest.raises(FileNotFoundError):
        trim.find_trim(files[0], [files[0].parent / "absent.spice"], files[0].parent)
