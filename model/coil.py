#!/usr/bin/env python3
"""Stacked coil model"""
import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Lengths in um, capacitance in fF, inductance in H
MU0_4PI = 1e-7
EPS0 = 8.854e-3
PITCH = 50.0
ROW = ("D0", "D1", "D2", "D3", "CK", "D4", "D5", "D6", "D7")
DISTANCES = (15.0, 28.0, 43.0, 59.0)

# Pad layer stack, assumed because the kit gives no thickness or sheet resistance for it
PAD_THICKNESS = 1.2
PAD_SHEET_OHM = 0.02
PAD_MIN_WIDTH = 2.0
PAD_MIN_SPACE = 2.0
HEIGHT_TO_SUBSTRATE = 1.5
EPS_R = 3.9

# M9 underpass, a bus of 40 nm lines at 80 nm pitch (0.36 ohm/sq per line)
UNDERPASS_SHEET_OHM = 0.72
UNDERPASS_GAP = 0.5

# Segment layers, the lead being the path through the driver or comparator under the coil
TOP, UNDERPASS, LEAD = 0, 1, 2
LOWER_HEIGHT = -1.2

FILAMENTS_ACROSS = 3
QUADRATURE_POINTS = 12


@dataclass(frozen=True)
class Coil:
    outer: float
    width: float
    spacing: float
    turns: int
    pitch: float = PITCH

    def check(self):
        values = (self.outer, self.width, self.spacing, self.pitch)
        if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
            raise ValueError(f"coil geometry has a non-finite value: {self}")
        if not isinstance(self.turns, (int, np.integer)) or self.turns < 1:
            raise ValueError(f"coil needs a whole number of turns >= 1, got {self.turns!r}")
        if self.outer <= 0 or self.width <= 0 or self.spacing <= 0:
            raise ValueError(f"coil sizes must be positive: {self}")
        if self.width < PAD_MIN_WIDTH or self.spacing < PAD_MIN_SPACE:
            raise ValueError(f"trace width and spacing must be at least {PAD_MIN_WIDTH} um: {self}")
        if self.outer > self.pitch - PAD_MIN_SPACE:
            raise ValueError(f"outer size {self.outer} um leaves less than {PAD_MIN_SPACE} um "
                             f"to the next coil at {self.pitch} um pitch")
        hole = self.outer - 2 * self.turns * self.width - 2 * (self.turns - 1) * self.spacing
        if hole < 2 * self.width:
            raise ValueError(f"{self.turns} turns of {self.width} um at {self.spacing} um spacing "
                             f"do not fit in {self.outer} um (inner hole {hole:.1f} um)")
        return self


# Transmit and receive coils of the slice
TX_COIL = Coil(outer=46.0, width=6.0, spacing=2.0, turns=1)
RX_COIL = Coil(outer=46.0, width=2.0, spacing=2.0, turns=4)


def centre_path(coil):
    """Square spiral centre line, counter-clockwise seen from the face, outer end first.

    Returns the vertices and the layer of each segment (TOP, UNDERPASS or LEAD).
    """
    coil.check()
    step = coil.width + coil.spacing
    half = [coil.outer / 2 - coil.width / 2 - k * step for k in range(coil.turns + 1)]
    points = [(half[0], -half[0])]
    for k in range(coil.turns):
        points += [(half[k], half[k]), (-half[k], half[k]), (-half[k], -half[k]), (half[k + 1], -half[k])]
    layers = [TOP] * (len(points) - 1)

    # Bring the inner end out under the turns on M9
    if coil.turns > 1:
        points.append((half[0], -half[coil.turns - 1]))
        layers.append(UNDERPASS)

    # Close the loop through the circuit placed under the terminals
    points.append(points[0])
    layers.append(LEAD)
    return np.array(points, dtype=float), np.array(layers)


def split_at_middle(points, layers):
    """Insert a vertex at half the wire length and label each piece with its half."""
    lengths = np.linalg.norm(np.diff(points, axis=0), axis=1)
    ends = np.cumsum(lengths)
    middle = ends[-1] / 2
    k = int(np.searchsorted(ends, middle))
    start = ends[k] - lengths[k]
    if middle - start < 1e-9 or ends[k] - middle < 1e-9:
        cut = k + 1 if middle - start >= 1e-9 else k
        halves = np.array([0] * cut + [1] * (len(lengths) - cut))
        return points, layers, halves
    t = (middle - start) / lengths[k]
    vertex = points[k] + t * (points[k + 1] - points[k])
    points = np.insert(points, k + 1, vertex, axis=0)
    layers = np.insert(layers, k, layers[k])
    halves = np.array([0] * (k + 1) + [1] * (len(layers) - k - 1))
    return points, layers, halves


def offset_path(points, distance):
    """Offset a polyline to its left by distance, keeping its corners mitred."""
    direction = np.diff(points, axis=0)
    direction /= np.linalg.norm(direction, axis=1)[:, None]
    normal = np.stack([-direction[:, 1], direction[:, 0]], axis=1)
    out = np.empty_like(points)
    out[0] = points[0] + distance * normal[0]
    out[-1] = points[-1] + distance * normal[-1]
    for k in range(1, len(points) - 1):
        out[k] = _mitre(points[k], normal[k - 1], normal[k], distance)

    # Mitre the joint of a closed path as well, unless it turns back on itself
    if np.allclose(points[0], points[-1]) and float(normal[-1] @ normal[0]) > -0.5:
        out[0] = out[-1] = _mitre(points[0], normal[-1], normal[0], distance)
    return out


def _mitre(point, normal_in, normal_out, distance):
    if float(normal_in @ normal_out) < -0.5:
        return point + distance * normal_out
    return point + distance * (normal_in + normal_out) / (1 + float(normal_in @ normal_out))


@dataclass
class Filaments:
    start: np.ndarray
    end: np.ndarray
    radius: np.ndarray
    group: np.ndarray
    weight: np.ndarray


def coil_filaments(coil, centre=(0.0, 0.0), height=0.0, mirrored=False, group=0, across=FILAMENTS_ACROSS):
    """Filaments of one coil, split into two halves (groups group and group + 1)."""
    points, layers, halves = split_at_middle(*centre_path(coil))
    lift = np.where(layers == TOP, 0.0, LOWER_HEIGHT)
    starts, ends, radii, groups, lifts = [], [], [], [], []
    sub_width = coil.width / across
    gmd = 0.2235 * (sub_width + PAD_THICKNESS)
    for j in range(across):
        shifted = offset_path(points, (j - (across - 1) / 2) * sub_width)
        starts.append(shifted[:-1])
        ends.append(shifted[1:])
        radii.append(np.full(len(halves), gmd))
        groups.append(group + halves)
        lifts.append(lift)
    start = np.concatenate(starts)
    end = np.concatenate(ends)
    lift = np.concatenate(lifts)

    # Mirror about the row axis for a die placed face-down
    if mirrored:
        start[:, 1] *= -1
        end[:, 1] *= -1
    start = np.column_stack([start + np.array(centre), height + lift])
    end = np.column_stack([end + np.array(centre), height + lift])
    count = len(start)
    return Filaments(start, end, np.concatenate(radii), np.concatenate(groups), np.full(count, 1.0 / across))


def merge(parts):
    return Filaments(*(np.concatenate([getattr(p, f) for p in parts])
                       for f in ("start", "end", "radius", "group", "weight")))


def _parallel_integral(u, d):
    return u * np.arcsinh(u / d) - np.sqrt(u * u + d * d)


def filament_matrix(fil_a, fil_b=None):
    """Partial mutual inductance (H) between straight filaments by the Neumann integral."""
    same = fil_b is None
    if same:
        fil_b = fil_a
    a0, a1 = fil_a.start[:, None, :], fil_a.end[:, None, :]
    b0, b1 = fil_b.start[None, :, :], fil_b.end[None, :, :]
    length_a = np.linalg.norm(a1 - a0, axis=2)
    length_b = np.linalg.norm(b1 - b0, axis=2)
    unit_a = (a1 - a0) / length_a[..., None]
    unit_b = (b1 - b0) / length_b[..., None]
    cosine = np.sum(unit_a * unit_b, axis=2)
    result = np.zeros(cosine.shape)

    # Use the closed form for parallel filaments
    parallel = np.abs(np.abs(cosine) - 1) < 1e-9
    offset = b0 - a0
    along = np.sum(offset * unit_a, axis=2)
    across = np.linalg.norm(offset - along[..., None] * unit_a, axis=2)
    if same:
        np.fill_diagonal(across, fil_a.radius)
    across = np.maximum(across, 1e-6)
    b_first = along
    b_last = along + cosine * length_b
    lo, hi = np.minimum(b_first, b_last), np.maximum(b_first, b_last)
    span = (_parallel_integral(length_a - lo, across) + _parallel_integral(0 - hi, across)
            - _parallel_integral(0 - lo, across) - _parallel_integral(length_a - hi, across))
    result[parallel] = (np.sign(cosine) * span)[parallel]

    # Use Gauss-Legendre for oblique filaments, none of which meet the other's line
    oblique = ~parallel & (np.abs(cosine) > 1e-9)
    if oblique.any():
        ia, ib = np.nonzero(oblique)
        nodes, weights = np.polynomial.legendre.leggauss(QUADRATURE_POINTS)
        t = (nodes + 1) / 2
        pa = fil_a.start[ia, None, :] + t[None, :, None] * (fil_a.end[ia] - fil_a.start[ia])[:, None, :]
        pb = fil_b.start[ib, None, :] + t[None, :, None] * (fil_b.end[ib] - fil_b.start[ib])[:, None, :]
        r = np.linalg.norm(pa[:, :, None, :] - pb[:, None, :, :], axis=3)
        r = np.maximum(r, fil_a.radius[ia, None, None])
        double = np.einsum("i,j,kij->k", weights / 2, weights / 2, 1 / r)
        result[ia, ib] = cosine[ia, ib] * length_a[ia, 0] * length_b[0, ib] * double

    return MU0_4PI * 1e-6 * result


def group_matrix(fil_a, fil_b=None):
    """Sum a filament matrix into groups with equal current per filament of a trace."""
    fil_b = fil_a if fil_b is None else fil_b
    raw = filament_matrix(fil_a, None if fil_b is fil_a else fil_b)
    groups_a = int(fil_a.group.max()) + 1
    groups_b = int(fil_b.group.max()) + 1
    pick_a = np.zeros((len(fil_a.group), groups_a))
    pick_a[np.arange(len(fil_a.group)), fil_a.group] = fil_a.weight
    pick_b = np.zeros((len(fil_b.group), groups_b))
    pick_b[np.arange(len(fil_b.group)), fil_b.group] = fil_b.weight
    return pick_a.T @ raw @ pick_b


def self_inductance(coil):
    """Self inductance (H) of a coil."""
    return float(group_matrix(coil_filaments(coil)).sum())


def half_inductances(coil):
    """2x2 partial inductance matrix (H) of the two halves of a coil."""
    return group_matrix(coil_filaments(coil))


def mutual_inductance(coil_a, coil_b, distance, lateral=(0.0, 0.0), mirrored=False):
    """Mutual inductance (H) of coil_b, lifted by distance and shifted by lateral, to coil_a."""
    fil_a = coil_filaments(coil_a)
    fil_b = coil_filaments(coil_b, centre=lateral, height=distance, mirrored=mirrored)
    return float(group_matrix(fil_a, fil_b).sum())


def path_lengths(coil):
    """Centre-line length on the top metal and on the underpass (um)."""
    points, layers = centre_path(coil)
    lengths = np.linalg.norm(np.diff(points, axis=0), axis=1)
    return float(lengths[layers == TOP].sum()), float(lengths[layers == UNDERPASS].sum())


def resistance(coil):
    """Series resistance (ohm) at res_scale 1, from the centre-line length in squares.

    The lead belongs to the driver or comparator and is left out.
    """
    top, under = path_lengths(coil)
    return (top * PAD_SHEET_OHM + under * UNDERPASS_SHEET_OHM) / coil.width


def _line_to_plane_per_um(width):
    """Capacitance per length (fF/um) of a line over a plane, Sakurai-Tamaru, both edges included."""
    h, t = HEIGHT_TO_SUBSTRATE, PAD_THICKNESS
    return EPS0 * EPS_R * (1.15 * width / h + 2.80 * (t / h) ** 0.222)


def _side_coupling_per_um(width, space):
    """Coupling capacitance per length (fF/um) between two coplanar lines."""
    return EPS0 * EPS_R * (PAD_THICKNESS / space + 2 / math.pi * math.log(1 + width / space))


def capacitance(coil):
    """Capacitances (fF) at cap_scale 1: substrate, winding, and each of the eight neighbours."""
    top, under = path_lengths(coil)
    substrate = top * _line_to_plane_per_um(coil.width)

    # Collect the winding capacitance weighted by the squared voltage step along the wire
    points, layers = centre_path(coil)
    lengths = np.linalg.norm(np.diff(points, axis=0), axis=1)
    total = lengths.sum()
    middle = (np.cumsum(lengths) - lengths / 2) / total
    winding = 0.0
    step = coil.width + coil.spacing
    lateral = _side_coupling_per_um(coil.width, coil.spacing)
    spiral = np.nonzero(layers == TOP)[0]
    for i in spiral:
        for j in spiral:
            if j <= i:
                continue
            di = points[i + 1] - points[i]
            dj = points[j + 1] - points[j]
            if abs(abs(di @ dj) - np.linalg.norm(di) * np.linalg.norm(dj)) > 1e-9:
                continue
            axis = di / np.linalg.norm(di)
            normal = np.array([-axis[1], axis[0]])
            if abs(abs((points[j] - points[i]) @ normal) - step) > 1e-6:
                continue
            s = sorted([(points[i] @ axis), (points[i + 1] @ axis)])
            r = sorted([(points[j] @ axis), (points[j + 1] @ axis)])
            overlap = max(0.0, min(s[1], r[1]) - max(s[0], r[0]))
            winding += lateral * overlap * (middle[i] - middle[j]) ** 2

    # Add the underpass crossing the inner turns on their right sides
    crossing = EPS0 * EPS_R * coil.width ** 2 / UNDERPASS_GAP
    for u in np.nonzero(layers == UNDERPASS)[0]:
        y = points[u, 1]
        x_lo, x_hi = sorted((points[u, 0], points[u + 1, 0]))
        for i in spiral:
            vertical = abs(points[i, 0] - points[i + 1, 0]) < 1e-9
            inside = x_lo + 1e-9 < points[i, 0] < x_hi - 1e-9
            if vertical and inside and min(points[i, 1], points[i + 1, 1]) < y < max(points[i, 1], points[i + 1, 1]):
                winding += crossing * (middle[u] - middle[i]) ** 2

    # Couple facing outer edges only, so the diagonal neighbours get none
    gap = coil.pitch - coil.outer
    side = _side_coupling_per_um(coil.width, gap) * coil.outer
    neighbours = {"E": side, "W": side, "N": side, "S": side, "NE": 0.0, "NW": 0.0, "SE": 0.0, "SW": 0.0}
    return {"substrate": substrate, "winding": winding, "neighbours": neighbours}


def self_resonance(coil, grounded=False):
    """Lowest self-resonant frequency (Hz) of the coil in its two-pi model, open or with one end grounded."""
    halves = half_inductances(coil)
    caps = capacitance(coil)
    c_sub = caps["substrate"] * 1e-15
    c_wind = caps["winding"] * 1e-15

    # Nodes a, m, b with the inductor branches a-m and m-b
    incidence = np.array([[1.0, -1.0, 0.0], [0.0, 1.0, -1.0]])
    gamma = incidence.T @ np.linalg.inv(halves) @ incidence
    cmat = np.diag([c_sub / 4, c_sub / 2, c_sub / 4])
    cmat += c_wind * np.array([[1, 0, -1], [0, 0, 0], [-1, 0, 1]])
    if grounded:
        gamma, cmat = gamma[:2, :2], cmat[:2, :2]
    omega2 = np.linalg.eigvals(np.linalg.solve(cmat, gamma)).real
    omega2 = np.sort(omega2[omega2 > 1e-6 * omega2.max()])
    return float(np.sqrt(omega2[0]) / (2 * math.pi))


def row_filaments(names, distance, face_down, tx=TX_COIL, rx=RX_COIL):
    """Filaments of the listed TX coils (height 0) and RX coils (height distance)."""
    parts = []
    for k, name in enumerate(names):
        x = ROW.index(name) * PITCH
        parts.append(coil_filaments(tx, centre=(x, 0.0), group=2 * k))
    offset = 2 * len(names)
    for k, name in enumerate(names):
        x = ROW.index(name) * PITCH
        parts.append(coil_filaments(rx, centre=(x, 0.0), height=distance, mirrored=face_down,
                                    group=offset + 2 * k))
    return merge(parts)


def coupling_matrix(distance, names=ROW, face_down=False, tx=TX_COIL, rx=RX_COIL):
    """Half-coil inductance matrix (H), TX halves of names first, then RX halves."""
    if not (isinstance(distance, (int, float)) and math.isfinite(distance) and distance > 0):
        raise ValueError(f"distance must be a positive number of um, got {distance!r}")
    for name in names:
        if name not in ROW:
            raise ValueError(f"unknown coil {name!r}, expected one of {', '.join(ROW)}")
    return group_matrix(row_filaments(names, distance, face_down, tx, rx))


def coil_matrix(halves):
    """Whole-coil matrix from a half-coil matrix."""
    count = halves.shape[0] // 2
    fold = np.kron(np.eye(count), np.ones((2, 1)))
    return fold.T @ halves @ fold


def scaled_coupling(halves, coupling_scale):
    """Scale every die-to-die entry of a half-coil matrix."""
    scaled = halves.copy()
    n = halves.shape[0] // 2
    scaled[:n, n:] *= coupling_scale
    scaled[n:, :n] *= coupling_scale
    return scaled


def coupling_factors(matrix):
    diag = np.sqrt(np.diag(matrix))
    return matrix / np.outer(diag, diag)


def check_matrix(halves, coupling_scale):
    """Raise if the scaled matrix has |k| >= 1 or is not positive definite."""
    scaled = scaled_coupling(halves, coupling_scale)
    factors = coupling_factors(scaled)
    off = factors[~np.eye(len(factors), dtype=bool)]
    if off.size and np.abs(off).max() >= 1:
        raise ValueError(f"coupling factor {np.abs(off).max():.4f} >= 1 at coupling_scale {coupling_scale}")
    lowest = np.linalg.eigvalsh(scaled).min()
    if lowest <= 0:
        raise ValueError(f"inductance matrix not positive definite at coupling_scale {coupling_scale}")
    return np.abs(off).max() if off.size else 0.0, lowest


def link_figures(distance, tx=TX_COIL, rx=RX_COIL):
    """M / Ltx of the coil pair and the share of an adjacent TX coil in the main M."""
    ltx = self_inductance(tx)
    main = mutual_inductance(tx, rx, distance)
    side = mutual_inductance(tx, rx, distance, lateral=(PITCH, 0.0))
    return {"m": main, "m_over_ltx": main / ltx, "neighbour_share": abs(side) / main, "neighbour_m": side}


def _spice_name(name):
    return name.lower()


def _value(x):
    return f"{x:.6g}"


def write_netlist(path, distance, names, face_down=False, tx=TX_COIL, rx=RX_COIL):
    """Coupled-inductor subcircuit of the listed coils."""
    names = [n.upper() for n in names]
    if len(set(names)) != len(names) or not names:
        raise ValueError("coil list must name each coil once")
    names = sorted(names, key=lambda n: ROW.index(n) if n in ROW else -1)
    halves = coupling_matrix(distance, names, face_down, tx, rx)
    for scale in (0.9, 1.0, 1.1):
        check_matrix(halves, scale)
    factors = coupling_factors(halves)
    n = len(names)

    r_tx, r_rx = resistance(tx), resistance(rx)
    c_tx, c_rx = capacitance(tx), capacitance(rx)
    ltx_halves = np.diag(halves)[:2 * n]
    lrx_halves = np.diag(halves)[2 * n:]
    ports = []
    for name in names:
        s = _spice_name(name)
        ports += [f"tx_{s}", f"rxp_{s}", f"rxn_{s}"]
    ports += ["vss_tx", "vss_rx"]

    side = "face-down" if face_down else "face-up"
    lines = [f"* Coil row {','.join(names)} at {distance:g} um, receiving die {side}, written by model/coil.py",
             f"* TX coil {tx.outer:g} um, {tx.turns} turn, {tx.width:g} um trace; "
             f"RX coil {rx.outer:g} um, {rx.turns} turns, {rx.width:g} um trace",
             f".subckt coil_row {' '.join(ports)}"]
    inductors = []

    # Write two pi sections per coil
    for die, coil, r_total, caps, l_halves in (("tx", tx, r_tx, c_tx, ltx_halves),
                                               ("rx", rx, r_rx, c_rx, lrx_halves)):
        ground = f"vss_{die}"
        for k, name in enumerate(names):
            s = _spice_name(name)
            if die == "tx":
                nodes = [f"tx_{s}", f"tx_{s}_m", ground]
            else:
                nodes = [f"rxp_{s}", f"rx_{s}_m", f"rxn_{s}"]
            lines.append(f"* {die.upper()} {name}")
            for half in range(2):
                inner = f"{die}_{s}_r{half + 1}"
                lname = f"L{die}_{s}_{half + 1}"
                lines.append(f"R{die}_{s}_{half + 1} {nodes[half]} {inner} {{{_value(r_total / 2)}*res_scale}}")
                lines.append(f"{lname} {inner} {nodes[half + 1]} {_value(l_halves[2 * k + half])}")
                inductors.append(lname)
            shares = (0.25, 0.5, 0.25)
            for index, (node, share) in enumerate(zip(nodes, shares)):
                if node != ground:
                    lines.append(f"C{die}_{s}_sub{index} {node} {ground} "
                                 f"{{{_value(share * caps['substrate'] * 1e-15)}*cap_scale}}")
            if caps["winding"] > 0:
                lines.append(f"C{die}_{s}_wind {nodes[0]} {nodes[2]} "
                             f"{{{_value(caps['winding'] * 1e-15)}*cap_scale}}")

            # Couple to the row neighbours, or to ground where a neighbour is not listed
            position = ROW.index(name)
            for step, label in ((-1, "W"), (1, "E")):
                other = position + step
                if other < 0 or other >= len(ROW):
                    continue
                c_side = caps["neighbours"][label] * 1e-15
                if ROW[other] in names:
                    if step < 0:
                        continue
                    t = _spice_name(ROW[other])
                    other_nodes = ([f"tx_{t}", f"tx_{t}_m", ground] if die == "tx"
                                   else [f"rxp_{t}", f"rx_{t}_m", f"rxn_{t}"])
                else:
                    other_nodes = [ground] * 3
                for index, (node, far, share) in enumerate(zip(nodes, other_nodes, shares)):
                    if node != far:
                        lines.append(f"C{die}_{s}_{label.lower()}{index} {node} {far} "
                                     f"{{{_value(share * c_side)}*cap_scale}}")

    # Couple every pair of inductor halves
    lines.append("* Couplings, die-to-die ones scaled by coupling_scale")
    for i in range(4 * n):
        for j in range(i + 1, 4 * n):
            k = factors[i, j]
            if (i < 2 * n) != (j < 2 * n):
                value = f"{{{_value(k)}*coupling_scale}}"
            else:
                value = _value(k)
            lines.append(f"K{i}_{j} {inductors[i]} {inductors[j]} {value}")
    lines.append(".ends coil_row")
    Path(path).write_text("\n".join(lines) + "\n")
    return halves


def write_tables(directory, face_down=False, tx=TX_COIL, rx=RX_COIL):
    """CSV tables of the coil elements and the row coupling at every distance."""
    out = Path(directory)
    out.mkdir(parents=True, exist_ok=True)
    with open(out / "coil_elements.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["coil", "outer_um", "width_um", "spacing_um", "turns", "l_ph", "r_ohm",
                         "c_substrate_ff", "c_winding_ff", "c_side_neighbour_ff", "c_diagonal_neighbour_ff",
                         "self_resonance_ghz", "self_resonance_grounded_ghz"])
        for label, coil in (("tx", tx), ("rx", rx)):
            caps = capacitance(coil)
            writer.writerow([label, coil.outer, coil.width, coil.spacing, coil.turns,
                             f"{self_inductance(coil) * 1e12:.3f}", f"{resistance(coil):.4f}",
                             f"{caps['substrate']:.3f}", f"{caps['winding']:.4f}",
                             f"{caps['neighbours']['E']:.4f}", f"{caps['neighbours']['NE']:.4f}",
                             f"{self_resonance(coil) / 1e9:.2f}",
                             f"{self_resonance(coil, grounded=True) / 1e9:.2f}"])
    print(f"coil: wrote {out / 'coil_elements.csv'}")

    labels = [f"tx_{n.lower()}" for n in ROW] + [f"rx_{n.lower()}" for n in ROW]
    for distance in DISTANCES:
        whole = coil_matrix(coupling_matrix(distance, ROW, face_down, tx, rx))
        factors = coupling_factors(whole)
        name = out / f"coil_coupling_{distance:g}um.csv"
        with open(name, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["coil_a", "coil_b", "m_ph", "k"])
            for i, a in enumerate(labels):
                for j, b in enumerate(labels):
                    writer.writerow([a, b, f"{whole[i, j] * 1e12:.5f}", f"{factors[i, j]:.6f}"])
        print(f"coil: wrote {name}")


def report(tx=TX_COIL, rx=RX_COIL):
    ltx, lrx = self_inductance(tx), self_inductance(rx)
    print(f"TX coil {tx}: L {ltx * 1e12:.1f} pH, R {resistance(tx):.2f} ohm, "
          f"C substrate {capacitance(tx)['substrate']:.1f} fF, "
          f"side neighbour {capacitance(tx)['neighbours']['E']:.2f} fF")
    caps = capacitance(rx)
    print(f"RX coil {rx}: L {lrx * 1e12:.1f} pH, R {resistance(rx):.2f} ohm, "
          f"C substrate {caps['substrate']:.1f} fF, winding {caps['winding']:.2f} fF, "
          f"side neighbour {caps['neighbours']['E']:.2f} fF, "
          f"self-resonance {self_resonance(rx) / 1e9:.1f} GHz floating, "
          f"{self_resonance(rx, grounded=True) / 1e9:.1f} GHz with rxn grounded")
    print("distance_um  M_pH   M/Ltx   k      neighbour_share")
    for distance in DISTANCES:
        figures = link_figures(distance, tx, rx)
        k = figures["m"] / math.sqrt(ltx * lrx)
        print(f"{distance:8.0f}  {figures['m'] * 1e12:7.2f}  {figures['m_over_ltx']:.4f}  {k:.4f}  "
              f"{figures['neighbour_share']:.3f}")


def parse_geometry(text):
    """Coil from OUTER,WIDTH,SPACING,TURNS (um, um, um, count)."""
    fields = text.split(",")
    if len(fields) != 4:
        raise ValueError(f"geometry {text!r} must be OUTER,WIDTH,SPACING,TURNS")
    try:
        outer, width, spacing = (float(f) for f in fields[:3])
        turns = float(fields[3])
    except ValueError:
        raise ValueError(f"geometry {text!r} is not numeric") from None
    if not math.isfinite(turns) or turns != int(turns):
        raise ValueError(f"geometry {text!r} needs a whole number of turns")
    return Coil(outer, width, spacing, int(turns)).check()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stacked coil model")
    parser.add_argument("--tx", help="TX coil as OUTER,WIDTH,SPACING,TURNS (default %(default)s)",
                        default=f"{TX_COIL.outer:g},{TX_COIL.width:g},{TX_COIL.spacing:g},{TX_COIL.turns}")
    parser.add_argument("--rx", help="RX coil as OUTER,WIDTH,SPACING,TURNS (default %(default)s)",
                        default=f"{RX_COIL.outer:g},{RX_COIL.width:g},{RX_COIL.spacing:g},{RX_COIL.turns}")
    commands = parser.add_subparsers(dest="command", required=True)
    netlist = commands.add_parser("netlist", help="coupled-inductor subcircuit")
    netlist.add_argument("--distance-um", type=float, required=True)
    netlist.add_argument("--coils", required=True, help="comma-separated coil names, e.g. D1,D2,D3,CK")
    netlist.add_argument("--face-down", action="store_true")
    netlist.add_argument("-o", "--output", required=True)
    tables = commands.add_parser("tables", help="CSV tables for every distance")
    tables.add_argument("--face-down", action="store_true")
    tables.add_argument("-o", "--output", required=True)
    commands.add_parser("report", help="print the chosen coils and their coupling")
    args = parser.parse_args(argv)

    try:
        tx, rx = parse_geometry(args.tx), parse_geometry(args.rx)
        if args.command == "netlist":
            names = [n.strip().upper() for n in args.coils.split(",") if n.strip()]
            write_netlist(args.output, args.distance_um, names, args.face_down, tx, rx)
            print(f"coil: wrote {args.output}")
        elif args.command == "tables":
            write_tables(args.output, args.face_down, tx, rx)
        else:
            report(tx, rx)
    except ValueError as error:
        print(f"coil: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
