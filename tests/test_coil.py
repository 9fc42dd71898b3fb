"""Coil model and link budget tests"""
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import ellipe, ellipk

from model import coil

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
MU0 = 4e-7 * math.pi


def filaments(start, end, radius=0.1):
    start = np.asarray(start, dtype=float)
    end = np.asarray(end, dtype=float)
    count = len(start)
    return coil.Filaments(start, end, np.full(count, radius), np.zeros(count, dtype=int), np.ones(count))


def polygon_loop(radius, sides, height):
    angles = np.linspace(0, 2 * math.pi, sides + 1)
    points = np.column_stack([radius * np.cos(angles), radius * np.sin(angles), np.full(sides + 1, height)])
    return filaments(points[:-1], points[1:])


def test_parallel_filaments_match_closed_form():
    print("two parallel filaments, 100 um long, 10 um apart")
    length, gap = 100.0, 10.0
    a = filaments([[0, 0, 0]], [[length, 0, 0]])
    b = filaments([[0, gap, 0]], [[length, gap, 0]])
    exact = MU0 / (2 * math.pi) * (length * math.asinh(length / gap) - math.hypot(length, gap) + gap) * 1e-6
    value = coil.group_matrix(a, b)[0, 0]
    assert value == pytest.approx(exact, rel=1e-9)

    # Reverse one filament and shift it along the axis
    reverse = filaments([[length, gap, 0]], [[0, gap, 0]])
    assert coil.group_matrix(a, reverse)[0, 0] == pytest.approx(-exact, rel=1e-9)
    shifted = filaments([[30, 0, gap]], [[130, 0, gap]])
    direct = MU0 / (4 * math.pi) * 1e-6 * _numeric_parallel(0, length, 30, 130, gap)
    assert coil.group_matrix(a, shifted)[0, 0] == pytest.approx(direct, rel=1e-6)


def _numeric_parallel(a0, a1, b0, b1, gap):
    from scipy.integrate import dblquad
    value, _ = dblquad(lambda t, s: 1 / math.hypot(s - t, gap), a0, a1, b0, b1, epsabs=1e-10)
    return value


def test_coaxial_loops_match_elliptic_formula():
    print("coaxial 20 um loops as 96-sided polygons at 15, 43 and 59 um")
    radius = 20.0
    ring = polygon_loop(radius, 96, 0.0)
    for height in (15.0, 43.0, 59.0):
        k2 = 4 * radius * radius / ((2 * radius) ** 2 + height ** 2)
        k = math.sqrt(k2)
        exact = MU0 * radius * 1e-6 * ((2 / k - k) * ellipk(k2) - 2 / k * ellipe(k2))
        value = coil.group_matrix(ring, polygon_loop(radius, 96, height))[0, 0]
        print(f"  {height:g} um: model {value * 1e12:.3f} pH, exact {exact * 1e12:.3f} pH")
        assert value == pytest.approx(exact, rel=0.02)


def test_square_loop_self_inductance():
    print("single square loop against the textbook formula")
    loop = coil.Coil(outer=46.0, width=2.0, spacing=2.0, turns=1)
    side = loop.outer - loop.width
    gmd = 0.2235 * (loop.width + coil.PAD_THICKNESS)
    textbook = 2 * MU0 * side * 1e-6 / math.pi * (math.log(side / gmd) - 0.774)
    value = coil.self_inductance(loop)
    print(f"  model {value * 1e12:.1f} pH, textbook {textbook * 1e12:.1f} pH")
    assert value == pytest.approx(textbook, rel=0.10)


def test_face_down_reverses_mutual_inductance():
    print("face-down die mirrors its coils")
    for lateral in ((0.0, 0.0), (coil.PITCH, 0.0)):
        up = coil.mutual_inductance(coil.TX_COIL, coil.RX_COIL, 43.0, lateral=lateral)
        down = coil.mutual_inductance(coil.TX_COIL, coil.RX_COIL, 43.0, lateral=lateral, mirrored=True)
        assert down == pytest.approx(-up, rel=1e-9)
    assert coil.mutual_inductance(coil.TX_COIL, coil.RX_COIL, 43.0) > 0


def test_row_matrix_is_reciprocal_and_decays():
    whole = coil.coil_matrix(coil.coupling_matrix(43.0))
    assert np.allclose(whole, whole.T, rtol=1e-9, atol=1e-20)
    n = len(coil.ROW)
    main = whole[2, n + 2]
    assert abs(whole[1, n + 2]) < main and abs(whole[0, n + 2]) < abs(whole[1, n + 2])


def _garbled_cases():
    for line in (CASES / "coil_garbled_geometries.txt").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            geometry, word = line.split("\t")
            yield geometry, word


@pytest.mark.parametrize("geometry,word", list(_garbled_cases()))
def test_garbled_geometry_fails(geometry, word):
    with pytest.raises(ValueError, match=re.escape(word)):
        coil.parse_geometry(geometry)


def test_garbled_geometry_fails_on_command_line(tmp_path):
    print("command line with a coil that does not fit")
    result = subprocess.run([sys.executable, str(ROOT / "model" / "coil.py"), "--rx", "46,2,2,9", "netlist",
                             "--distance-um", "43", "--coils", "D2", "-o", str(tmp_path / "row.sp")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "do not fit" in result.stderr
    assert not (tmp_path / "row.sp").exists()
    for bad in (["--distance-um", "nan", "--coils", "D2"], ["--distance-um", "43", "--coils", "D2,D9"]):
        result = subprocess.run([sys.executable, str(ROOT / "model" / "coil.py"), "netlist", *bad,
                                 "-o", str(tmp_path / "row.sp")], capture_output=True, text=True)
        assert result.returncode != 0 and "error" in result.stderr


def _read_netlist(path, coupling_scale):
    inductors, couplings, ports = {}, [], None
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if line.startswith(".subckt"):
            ports = fields[2:]
        elif line.startswith("L"):
            inductors[fields[0]] = float(fields[3])
        elif line.startswith("K"):
            text = fields[3]
            scaled = text.startswith("{")
            value = float(text.strip("{}").split("*")[0])
            couplings.append((fields[1], fields[2], value * (coupling_scale if scaled else 1.0), scaled))
    return ports, inductors, couplings


@pytest.mark.parametrize("distance", coil.DISTANCES)
def test_netlist_couplings_stay_physical(tmp_path, distance):
    print(f"netlist at {distance:g} um, coupling_scale 1.1")
    path = tmp_path / "row.sp"
    coil.write_netlist(path, distance, ["D1", "D2", "D3", "CK"])
    ports, inductors, couplings = _read_netlist(path, 1.1)
    assert ports == ["tx_d1", "rxp_d1", "rxn_d1", "tx_d2", "rxp_d2", "rxn_d2", "tx_d3", "rxp_d3", "rxn_d3",
                     "tx_ck", "rxp_ck", "rxn_ck", "vss_tx", "vss_rx"]
    names = sorted(inductors)
    assert len(couplings) == len(names) * (len(names) - 1) // 2
    matrix = np.diag([inductors[n] for n in names])
    for first, second, k, _ in couplings:
        assert abs(k) < 1
        i, j = names.index(first), names.index(second)
        matrix[i, j] = matrix[j, i] = k * math.sqrt(inductors[first] * inductors[second])
    assert np.linalg.eigvalsh(matrix).min() > 0

    # Only die-to-die couplings carry coupling_scale
    for first, second, _, scaled in couplings:
        assert scaled == (first[:3] != second[:3])


def test_netlist_sign_follows_die_orientation(tmp_path):
    for face_down, sign in ((False, 1), (True, -1)):
        path = tmp_path / "row.sp"
        coil.write_netlist(path, 43.0, ["D2"], face_down=face_down)
        elements = [line.split()[0] for line in path.read_text().splitlines() if line[:1] in "RLCK"]
        assert len(elements) == len(set(elements))
        _, inductors, couplings = _read_netlist(path, 1.0)
        total = sum(k * math.sqrt(inductors[a] * inductors[b]) for a, b, k, scaled in couplings if scaled)
        assert np.sign(total) == sign


def test_tables_cover_every_distance(tmp_path):
    coil.write_tables(tmp_path)
    for distance in coil.DISTANCES:
        rows = (tmp_path / f"coil_coupling_{distance:g}um.csv").read_text().splitlines()
        assert len(rows) == 1 + (2 * len(coil.ROW)) ** 2
    assert "rx," in (tmp_path / "coil_elements.csv").read_text()
