"""Measurements on ngspice waveforms: edges, frequency, phase error, overlap, power."""

from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file.

    wrdata writes 'time v1 time v2 ...', or 'time v1 v2 ...' with
    wr_singlescale set; every vector shares the time column.
    """
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: no such waveform file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable waveform ({error})") from error
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    if data.shape[1] == 2 * len(names):
        picks = [2 * index + 1 for index in range(len(names))]
    elif data.shape[1] == len(names) + 1:
        picks = [index + 1 for index in range(len(names))]
    else:
        raise MeasureError(f"{path}: {data.shape[1]} columns do not fit {len(names)} vectors")
    time = data[:, 0]
    if not np.all(np.diff(time) >= 0):
        raise MeasureError(f"{path}: time is not monotonic")
    columns = {"time": time}
    for name, pick in zip(names, picks):
        columns[name] = data[:, pick]
    return columns


def crossings(time, value, level, direction="rise"):
    """Times at which value crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("crossings: time and value must be equal-length vectors")
    if not np.all(np.isfinite(value)):
        raise MeasureError("crossings: waveform holds non-finite values")
    before, after = value[:-1], value[1:]
    if direction == "rise":
        hits = np.nonzero((before < 0) & (after >= 0))[0]
    elif direction == "fall":
        hits = np.nonzero((before > 0) & (after <= 0))[0]
    else:
        raise MeasureError(f"crossings: direction must be rise or fall, not {direction}")
    fraction = before[hits] / (before[hits] - after[hits])
    return time[hits] + fraction * (time[hits + 1] - time[hits])


def differential_crossings(time, positive, negative, direction="rise"):
    """Zero crossings of positive minus negative."""
    return crossings(time, np.asarray(positive) - np.asarray(negative), 0.0, direction)


def rise_time(time, value, low, high):
    """Mean time from low to high over the rising edges that pass both levels."""
    if not low < high:
        raise MeasureError("rise_time: low must lie below high")
    lows = crossings(time, value, low, "rise")
    highs = crossings(time, value, high, "rise")
    spans = []
    previous = -np.inf
    for top in highs:
        starts = lows[(lows > previous) & (lows < top)]
        if starts.size:
            spans.append(top - starts[-1])
        previous = top
    if not spans:
        raise MeasureError("rise_time: no rising edge passes both levels")
    return float(np.mean(spans))


def frequency(edges, start=None, stop=None):
    """Mean frequency from rising edges between start and stop (whole cycles)."""
    edges = np.asarray(edges, dtype=float)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 3:
        raise MeasureError(f"frequency: {edges.size} edges in the window, need at least 3")
    return (edges.size - 1) / (edges[-1] - edges[0])


def pair_edges(reference, feedback):
    """Phase error of each reference edge: reference minus nearest feedback edge.

    Positive means the reference is late (the divider leads).
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise MeasureError("pair_edges: no edges")
    index = np.clip(np.searchsorted(feedback, reference), 1, feedback.size - 1)
    left, right = feedback[index - 1], feedback[index]
    nearest = np.where(np.abs(reference - left) <= np.abs(reference - right), left, right)
    if feedback.size == 1:
        nearest = np.full_like(reference, feedback[0])
    return reference - nearest


def settled_error(errors, last):
    """Largest deviation over the last cycles from the locked value.

    The locked value is the median of those same cycles, so a loop still
    moving at the end shows the drift, and ripple shows its peak.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size < last:
        raise MeasureError(f"settled_error: {errors.size} cycles, need {last}")
    tail = errors[-last:]
    return float(np.max(np.abs(tail - np.median(tail))))


def band_overlap(spans):
    """Least overlap of adjacent bands as a share of the narrower band's span.

    spans holds (f_min, f_max) per band, in band order; bands may run up or
    down in frequency. Two bands that do not touch give a negative share.
    """
    spans = [tuple(sorted(map(float, span))) for span in spans]
    if len(spans) < 2:
        raise MeasureError("band_overlap: need at least two bands")
    worst = None
    for (low_a, high_a), (low_b, high_b) in zip(spans, spans[1:]):
        narrower = min(high_a - low_a, high_b - low_b)
        if narrower <= 0:
            raise MeasureError("band_overlap: a band has no span")
        share = 100.0 * (min(high_a, high_b) - max(low_a, low_b)) / narrower
        worst = share if worst is None else min(worst, share)
    return worst


def mean_power(time, current, volts, start, stop):
    """Mean supply power in watts from a supply current over [start, stop].

    current is the current delivered by the supply (positive when the
    circuit draws power).
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError("mean_power: fewer than two samples in the window")
    segment_t, segment_i = time[keep], current[keep]
    return volts * np.trapezoid(segment_i, segment_t) / (segment_t[-1] - segment_t[0])


def read_raw(path):
    """Vectors of an ngspice binary raw file of a real analysis, by their lower-case names."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: no such raw file")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = blob[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    listing = False
    for line in header:
        if listing:
            parts = line.split()
            if len(parts) >= 2 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            listing = False
        key, _, value = line.partition(":")
        if key.strip() == "Variables":
            listing = True
        else:
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", "").lower():
        raise MeasureError(f"{path}: complex data")
    try:
        points = int(fields["No. Points"])
        count = int(fields["No. Variables"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: garbled raw header ({error})") from error
    if count != len(names):
        raise MeasureError(f"{path}: {len(names)} names for {count} variables")
    data = np.frombuffer(blob, dtype="<f8", offset=marker + len("Binary:\n"))
    if data.size < points * count:
        raise MeasureError(f"{path}: {data.size} values, expected {points * count}")
    data = data[:points * count].reshape(points, count)
    if points < 2 or not np.all(np.diff(data[:, 0]) >= 0):
        raise MeasureError(f"{path}: time is not monotonic")
    return {name: data[:, index] for index, name in enumerate(names)}


def cycle_means(time, value, edges, windows):
    """Mean of value over the whole cycles (between edges) inside each (start, stop) window."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if time.shape != value.shape or time.size < 2 or not np.all(np.isfinite(value)):
        raise MeasureError("cycle_means: garbled waveform")
    means = []
    for start, stop in windows:
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < 2:
            raise MeasureError(f"cycle_means: fewer than two edges in {start:.3e} to {stop:.3e}")
        begin, end = inside[0], inside[-1]
        if begin < time[0] or end > time[-1]:
            raise MeasureError("cycle_means: window runs past the waveform")
        keep = (time > begin) & (time < end)
        grid = np.concatenate(([begin], time[keep], [end]))
        means.append(np.trapezoid(np.interp(grid, time, value), grid) / (end - begin))
    return np.array(means)


def thinned(x, y, tolerance, keep=()):
    """Indices of the points that a straight-line path through them needs to stay within
    tolerance of every point (Ramer-Douglas-Peucker), with both ends and keep always in."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise MeasureError("thinned: x and y must be equal-length vectors")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))) or np.any(np.diff(x) <= 0):
        raise MeasureError("thinned: x must be finite and rising, y finite")
    if not tolerance > 0:
        raise MeasureError("thinned: the tolerance must be positive")
    chosen = np.zeros(x.size, dtype=bool)
    chosen[[0, -1]] = True
    chosen[list(keep)] = True
    anchors = np.nonzero(chosen)[0]
    spans = list(zip(anchors[:-1], anchors[1:]))
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inner = slice(first + 1, last)
        line = y[first] + (y[last] - y[first]) * (x[inner] - x[first]) / (x[last] - x[first])
        distance = np.abs(y[inner] - line)
        worst = int(np.argmax(distance))
        if distance[worst] > tolerance:
            split = first + 1 + worst
            chosen[split] = True
            spans += [(first, split), (split, last)]
    return np.nonzero(chosen)[0]
