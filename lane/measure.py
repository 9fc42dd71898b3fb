"""Lane measurements"""
import math
from pathlib import Path

import numpy as np


# A decision is timed where the latch has regenerated to this share of its settled swing
REGENERATED = 0.5


class MeasureError(Exception):
    """A waveform that is missing, garbled or too short to measure."""


def read_table(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: the first line names no time column")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} columns, the header has {len(header)}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {"time": data[:, 0], **{name: data[:, header.index(name)] for name in names}}


def crossings(time, value, level, rising=None):
    """Times where value crosses level, by linear interpolation; rising True or False keeps one direction."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if rising is not None:
        index = index[above[index + 1] == rising]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def eye_window(time, value, level, ui, start, stop, reference=0.0, least=8):
    """Width of the eye at one level, and the phase of its centre after the reference time.

    Every crossing inside [start, stop] is folded into one unit interval. The eye is the largest arc
    of that interval that no crossing falls in, so a glitch inside the eye narrows it.
    """
    times = crossings(time, value, level)
    times = times[(times >= start) & (times <= stop)]
    if len(times) < least:
        raise MeasureError(f"{len(times)} crossings of {level:g} between {start:g} and {stop:g}, fewer than {least}")
    phases = np.sort(np.mod(times - reference, ui))
    gaps = np.diff(np.append(phases, phases[0] + ui))
    widest = int(np.argmax(gaps))
    centre = math.fmod(phases[widest] + gaps[widest] / 2, ui)
    return float(gaps[widest]), float(centre)


def sample_words(time, clock, outputs, level, start, least=1):
    """The bits on the outputs at each rising crossing of clock after start, earliest output first.

    A bit within 30% of the swing around the level at that instant is unknown (None).
    """
    edges = crossings(time, clock, level, rising=True)
    edges = edges[edges >= start]
    if len(edges) < least:
        raise MeasureError(f"{len(edges)} clock edges after {start:g}, fewer than {least}")
    bits = []
    band = 0.3 * level
    for edge in edges:
        for output in outputs:
            value = float(np.interp(edge, time, output))
            bits.append(None if abs(value - level) < band else int(value > level))
    return bits


def compare_bits(received, sent, least):
    """Errors of the received bits against the sent ones at the best latency.

    The latency is searched over every shift that keeps the received bits inside the sent sequence.
    An unknown received bit is always an error. Returns errors, bits compared and the shift.
    """
    count = len(received)
    if count < least:
        raise MeasureError(f"{count} received bits, fewer than {least}")
    if len(sent) < count:
        raise MeasureError(f"{len(sent)} sent bits, fewer than the {count} received")
    sent = np.array(sent, dtype=int)
    known = np.array([bit is not None for bit in received])
    values = np.array([bit if bit is not None else 0 for bit in received], dtype=int)
    best = None
    for shift in range(len(sent) - count + 1):
        errors = int(np.sum((values != sent[shift:shift + count]) | ~known))
        if best is None or errors < best[0]:
            best = (errors, shift)
    return best[0], count, best[1]


def energy_per_bit(time, currents, vdd, start, stop, rate):
    """Energy per bit in joules from supply currents in amperes, drawn from the supply, over [start, stop]."""
    if stop <= start:
        raise MeasureError("the energy window is empty")
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the run covers {time[0]:g} to {time[-1]:g}, not the window {start:g} to {stop:g}")
    grid = np.linspace(start, stop, 20001)
    total = sum(np.interp(grid, time, current) for current in currents)
    return float(np.trapezoid(total, grid) / (stop - start) * vdd / rate)


def regenerated(time, decision, share, start):
    """Times after start at which a latch, having crossed zero, has regenerated to share of its settled swing.

    The settled swing is the median of |decision| at the samples after start, because a latch spends most of
    its time at rest. A crossing that turns back before it regenerates is no decision and is skipped, and so
    is the first arrival when the latch is not at rest at start.
    """
    if not 0 < share < 1:
        raise MeasureError(f"regeneration share {share!r} must lie between 0 and 1")
    inside = time >= start
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"the latch has fewer than two samples after {start:g}")
    swing = float(np.median(np.abs(decision[inside])))
    if not swing > 0:
        raise MeasureError("the latch shows no swing")
    level = share * swing
    arrivals = [(float(moment), 1) for moment in crossings(time, decision, level, rising=True)]
    arrivals += [(float(moment), -1) for moment in crossings(time, decision, -level, rising=False)]
    zeros = crossings(time, decision, 0.0)
    at_start = float(np.interp(start, time, decision))
    moments, state = [], (1 if at_start > 0 else -1) if abs(at_start) >= level else None
    for moment, sign in sorted(arrivals):
        # Count an arrival only where the state changes, after a zero crossing inside the window of interest
        if sign == state:
            continue
        before = zeros[zeros < moment]
        if state is not None and len(before) and before[-1] >= start:
            moments.append(moment)
        state = sign
    return np.array(moments)


def near_lobes(moments, peaks, before, after):
    """Split times into those that lie from before ahead of a lobe peak to after behind it, and the rest."""
    peaks = np.asarray(peaks)
    near = np.array([bool(np.any((peaks >= moment - after) & (peaks <= moment + before))) for moment in moments], dtype=bool)
    moments = np.asarray(moments)
    return moments[near] if len(moments) else moments, moments[~near] if len(moments) else moments


def track_margin(time, decision, track, level, start, share=0.5, lobes=None, before=20e-12, after=62.5e-12):
    """Smallest time from a comparator decision to the fall of the track window it was taken in, and its time.

    A decision is timed where the latch's differential voltage has regenerated to share of its settled swing
    after a zero crossing, not at the crossing itself. Its window opens at the last rise of track before it and
    closes at the first fall after that rise, so a decision that regenerates after the window closed gives a
    negative margin. With lobes (peak times of the comparator's own input), only decisions from before ahead of
    a peak to after behind it count, so that a flip at rest is left to the error count.
    """
    decisions = regenerated(time, decision, share, start)
    if lobes is not None:
        decisions, _ = near_lobes(decisions, lobes, before, after)
    if len(decisions) == 0:
        raise MeasureError(f"the comparator takes no decision after {start:g}")
    rises = crossings(time, track, level, rising=True)
    falls = crossings(time, track, level, rising=False)
    if len(rises) == 0 or len(falls) == 0:
        raise MeasureError("track does not toggle")
    worst = None
    for moment in decisions:
        opened = rises[rises < moment]
        if len(opened) == 0:
            continue
        closed = falls[falls > opened[-1]]
        if len(closed) == 0:
            continue
        margin = float(closed[0] - moment)
        if worst is None or margin < worst[0]:
            worst = (margin, float(moment))
    if worst is None:
        raise MeasureError("no decision falls inside a track window")
    return worst


def fall_margin(time, decision, track, level, lobes, start, share=REGENERATED, before=20e-12, after=62.5e-12):
    """Least time from an own lobe's regenerated decision to the fall of the track window that it falls in, the
    time of that decision, and the count of own lobes that took no decision.

    lobes pairs the peak time of each of the comparator's own first lobes with its sign, which is the side that
    its decision takes. A lobe asks for a decision when the latch sits on the other side at before ahead of its
    peak, and takes one when the latch regenerates to share of its settled swing on the lobe's side from then to
    after behind the peak; a decision after the fall gives a negative margin. A latch that turns back on a later
    lobe of a ringing doublet and decides again is timed at its last regeneration to the lobe's side, and one
    that turns back for good has taken no decision. A lobe that asks and takes none is counted, and gives the
    time from the first fall of track after its start to the next rise, as if it were decided only once track
    opens again, so the margin is then negative. A lobe that asks for nothing (the latch already there, after a
    flip at rest) is left to the error count. Where no lobe asks for anything, the latch follows the later lobes
    of each doublet, locked inverted, and every lobe counts as one that took no decision.
    """
    moments = regenerated(time, decision, share, start)
    sides = np.sign(np.interp(moments, time, decision)) if len(moments) else np.array([])
    rises = crossings(time, track, level, rising=True)
    falls = crossings(time, track, level, rising=False)
    if len(rises) == 0 or len(falls) == 0:
        raise MeasureError("track does not toggle")
    for _, sign in lobes:
        if sign not in (1, -1):
            raise MeasureError(f"lobe sign {sign!r} is neither +1 nor -1")
    inside = [(peak, sign) for peak, sign in lobes if peak - before >= start and peak + after <= time[-1]]
    locked = bool(inside) and all(np.sign(np.interp(peak - before, time, decision)) == sign for peak, sign in inside)
    worst, undecided, asked = None, 0, 0
    for peak, sign in inside:
        if not locked and np.sign(np.interp(peak - before, time, decision)) == sign:
            continue
        asked += 1
        span = (moments > peak - before) & (moments <= peak + after)
        taken = moments[span & (sides == sign)]
        turned = moments[span & (sides != sign)]
        if not locked and len(taken) and not (len(turned) and turned[-1] > taken[-1]):
            moment = float(taken[-1])
            opened = rises[rises < moment]
            closed = falls[falls > opened[-1]] if len(opened) else []
            if len(closed) == 0:
                raise MeasureError(f"the decision at {moment:g} has no track window around it")
            margin = float(closed[0] - moment)
        else:
            undecided += 1
            moment = float(peak)
            closed = falls[falls > peak - before]
            opened = rises[rises > closed[0]] if len(closed) else []
            if len(opened) == 0:
                raise MeasureError(f"the lobe at {peak:g} has no fall and rise of track after it")
            margin = float(closed[0] - opened[0])
        if worst is None or margin < worst[0]:
            worst = (margin, moment)
    if worst is None:
        raise MeasureError(f"no own lobe after {start:g} asks the comparator for a decision")
    return worst[0], worst[1], undecided, asked


def own_lobes(time, signal, start, ui, share=0.7):
    """Peaks of a coil's own first lobes: above share of its largest excursion after start, and within a
    quarter UI of their circular mean phase, so that a neighbour's crosstalk half a UI away is left out."""
    peaks = lobe_peaks(time, signal, share * float(np.max(np.abs(signal[time >= start]))), start)
    angles = 2 * np.pi * np.mod(peaks, ui) / ui
    mean = math.atan2(float(np.sum(np.sin(angles))), float(np.sum(np.cos(angles))))
    distance = np.abs((angles - mean + np.pi) % (2 * np.pi) - np.pi) * ui / (2 * np.pi)
    return peaks[distance <= ui / 4]


def lobe_end(time, signal, peak, share=0.1):
    """First time after a lobe's peak at which the lobe has fallen to share of its peak value."""
    index = int(np.searchsorted(time, peak))
    if index >= len(time):
        raise MeasureError(f"the lobe at {peak:g} is at the end of the run")
    height = float(np.interp(peak, time, signal))
    after = np.nonzero(signal[index:] * np.sign(height) <= share * abs(height))[0]
    if len(after) == 0:
        raise MeasureError(f"the lobe at {peak:g} does not die before the end of the run")
    stop = index + int(after[0])
    if stop == 0:
        return float(time[0])
    t0, t1, v0, v1 = time[stop - 1], time[stop], signal[stop - 1], signal[stop]
    target = share * height
    return float(t0 + (target - v0) * (t1 - t0) / (v1 - v0)) if v1 != v0 else float(t1)


def rise_margin(time, lobes, track, level):
    """Smallest time from the death of another group's lobe to the rise of track that follows it.

    lobes pairs each lobe's peak with the time it has died. The window that follows a lobe is the first rise of
    track after the last fall before the peak, so a window that opens while the lobe is still alive, or one that
    was open at the peak, gives a negative margin. Returns the margin and the peak it belongs to.
    """
    rises = crossings(time, track, level, rising=True)
    falls = crossings(time, track, level, rising=False)
    if len(rises) == 0 or len(falls) == 0:
        raise MeasureError("track does not toggle")
    worst = None
    for peak, dead in lobes:
        closed = falls[falls <= peak]
        if len(closed) == 0:
            continue
        opened = rises[rises > closed[-1]]
        if len(opened) == 0:
            continue
        margin = float(opened[0] - dead)
        if worst is None or margin < worst[0]:
            worst = (margin, float(peak))
    if worst is None:
        raise MeasureError("no lobe of the other group falls after a fall of track")
    return worst


def code_span(edges_ps, code, reach=2, codes_per_ui=28, ui_ps=125.0):
    """Move of a track edge (ps) at each code within reach of code, against its place at code, from a table of
    that edge's time at codes 0 to codes_per_ui - 1 (a code of the next UI is one UI later)."""
    table = [float(value) for value in edges_ps]
    if len(table) < codes_per_ui or not all(math.isfinite(value) for value in table):
        raise MeasureError(f"the edge table needs a finite time at each of {codes_per_ui} codes")

    def at(index):
        turns, inside = divmod(index, codes_per_ui)
        return table[inside] + turns * ui_ps

    moves = {}
    for step in range(-reach, reach + 1):
        move = at(code + step) - at(code)
        moves[step] = (move + ui_ps / 2) % ui_ps - ui_ps / 2
    return moves


def phase_error(centre, sampling, setup, hold, ui):
    """Eye centre against the sampling edge, both taken modulo ui, with the sampler's aperture centre
    (hold - setup) / 2 after its edge; the result lies in [-ui/2, ui/2)."""
    offset = (hold - setup) / 2
    return (centre - sampling - offset + ui / 2) % ui - ui / 2


def lobe_peaks(time, signal, threshold, start):
    """Times of the extreme of each excursion of |signal| above threshold after start."""
    above = np.abs(signal) > threshold
    above &= time >= start
    edges = np.diff(above.astype(int))
    starts = list(np.nonzero(edges == 1)[0] + 1)
    ends = list(np.nonzero(edges == -1)[0] + 1)
    if above[0]:
        starts.insert(0, 0)
    if len(ends) < len(starts):
        ends.append(len(time))
    if not starts:
        raise MeasureError(f"no lobe above {threshold:g} after {start:g}")
    return np.array([time[first + int(np.argmax(np.abs(signal[first:last])))] for first, last in zip(starts, ends)])


def window_placement(time, peaks, track, level):
    """For lobe peaks against a track window: the least time from a rise of track to the peak after it,
    the least time from a peak to the next fall, and the count of peaks that fall while track is low."""
    rises = crossings(time, track, level, rising=True)
    falls = crossings(time, track, level, rising=False)
    if len(rises) == 0 or len(falls) == 0:
        raise MeasureError("track does not toggle")
    leads, lags, missed = [], [], 0
    for peak in peaks:
        opened, closed = rises[rises <= peak], falls[falls <= peak]
        if len(opened) == 0 or (len(closed) and closed[-1] > opened[-1]):
            missed += 1
            continue
        after = falls[falls > peak]
        if len(after) == 0:
            continue
        leads.append(peak - opened[-1])
        lags.append(after[0] - peak)
    if not leads:
        raise MeasureError("no lobe falls inside a track window")
    return float(min(leads)), float(min(lags)), missed


def window_error_pct(model_ps, transistor_ps):
    """Model against transistors on the sampling window, in percent of the transistor window."""
    for name, value in (("model", model_ps), ("transistor", transistor_ps)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"the {name} window {value!r} is not a number")
    if transistor_ps <= 0:
        raise MeasureError(f"the transistor window {transistor_ps:g} ps is closed, so no error can be taken against it")
    return 100.0 * abs(model_ps - transistor_ps) / transistor_ps


def eye_placement_codes(path_codes, fall_ps, code, model_margin_ps, lane_margin_ps, ui_ps, codes_per_ui=28):
    """Codes by which the model places a code higher inside its window-limited eye than the transistors do.

    The lower end of that eye is where the fall of track meets the latest regenerated decision. The decision
    stays with the lobe while the fall moves with the code, so each side's fall margin at the code puts its
    lower end at the code whose fall comes that margin earlier, read through the corner's table of the fall
    (fall_ps at path_codes, modulo one UI). The result is the transistors' lower end less the model's, positive
    when the model's eye lies at lower codes than the transistors'.
    """
    try:
        falls = [float(value) for value in fall_ps]
        margins = [float(model_margin_ps), float(lane_margin_ps)]
    except (TypeError, ValueError):
        raise MeasureError("the fall table and both margins must be numbers") from None
    if not all(math.isfinite(value) for value in falls + margins):
        raise MeasureError("a fall time or a margin is not a finite number")
    unwrapped = falls[:1]
    for value in falls[1:]:
        unwrapped.append(unwrapped[-1] + (value - unwrapped[-1] + ui_ps / 2) % ui_ps - ui_ps / 2)
    ends = [centre_offset_codes(path_codes, unwrapped, code, -margin, ui_ps, codes_per_ui) for margin in margins]
    return ends[1] - ends[0]


def centre_offset_codes(path_codes, path_ps, code, error_ps, ui_ps, codes_per_ui=28):
    """Codes from a sampling code to the eye centre, which lies error_ps after the sampling window's centre.

    path_ps is the clock path's delay at each of path_codes (rising, from 0 to at least codes_per_ui - 1); a
    code of the next UI is one UI later than the same code less codes_per_ui. The error is taken into
    (-UI/2, UI/2] and turned into codes through the path itself, so that an uneven step counts as it is.
    """
    try:
        codes = [int(value) for value in path_codes]
        delays = [float(value) for value in path_ps]
        error, ui = float(error_ps), float(ui_ps)
    except (TypeError, ValueError):
        raise MeasureError("the clock path, the code and the error must be numbers") from None
    if isinstance(code, bool) or not isinstance(code, int) or code < 0:
        raise MeasureError(f"sampling code {code!r} is not a code")
    if len(codes) != len(delays) or len(codes) < 2 or codes[0] != 0 or codes[-1] < codes_per_ui - 1:
        raise MeasureError(f"the clock path must pair a delay with each code from 0 to {codes_per_ui - 1}")
    if not all(math.isfinite(value) for value in delays + [error, ui]) or ui <= 0:
        raise MeasureError("a delay, the error or the UI is not a finite number")
    if any(later <= earlier for earlier, later in zip(codes, codes[1:])):
        raise MeasureError(f"the clock path's codes {codes} do not rise")

    # Extend the path over the UIs before and after, then read it backwards
    inside = [(c, d) for c, d in zip(codes, delays) if c < codes_per_ui]
    extended = [(c + shift * codes_per_ui, d + shift * ui) for shift in (-1, 0, 1, 2) for c, d in inside]
    along, delay = [c for c, _ in extended], [d for _, d in extended]
    if np.any(np.diff(delay) <= 0):
        raise MeasureError("the clock path's delay does not rise with the code, so no code can be read from a delay")
    if code >= 2 * codes_per_ui:
        raise MeasureError(f"sampling code {code} lies beyond the next UI")
    sampling = float(np.interp(code, along, delay))
    error = error - ui * math.ceil((error - ui / 2) / ui)
    return float(np.interp(sampling + error, delay, along)) - code
