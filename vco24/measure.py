"""Waveform measurements of the VCO24 benches: crossings, frequency, envelope, start-up and tuning overlap."""

import math

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot be made from the data it was given."""


def read_table(path, names):
    """Read an ngspice wrdata file into a dict of arrays, one per name, plus 'time'.

    wrdata writes a time column before every vector, so a file of n vectors has 2n columns.
    """
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(names):
                raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {2 * len(names)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: no waveform data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    table = {"time": data[:, 0]}
    for index, name in enumerate(names):
        table[name] = data[:, 2 * index + 1]
    if np.any(np.diff(table["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return table


def crossings(time, signal, level=0.0, edge="rise"):
    """Times where signal crosses level, linearly interpolated; edge is 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    shifted = np.asarray(signal, dtype=float) - level
    before, after = shifted[:-1], shifted[1:]
    if edge == "rise":
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = before[index], after[index]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def frequency(time, signal, start, cycles, level=0.0):
    """Frequency over `cycles` whole periods from the first rising crossing after start.

    Returns (frequency in Hz, time of the last crossing used) so that a second window can follow.
    """
    edges = crossings(time, signal, level, "rise")
    edges = edges[edges >= start]
    if len(edges) < cycles + 1:
        raise MeasureError(f"{len(edges)} rising crossings after {start:g} s, need {cycles + 1}")
    return cycles / (edges[cycles] - edges[0]), edges[cycles]


def at_crossings(time, reference, signal, start, stop, edge, level=0.0):
    """Values of signal at the crossings of reference between start and stop."""
    edges = crossings(time, reference, level, edge)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) == 0:
        raise MeasureError(f"no {edge} crossing between {start:g} and {stop:g} s")
    return np.interp(edges, time, signal)


def window(time, signal, start, stop):
    """Samples of signal from start to stop, with values interpolated at both ends."""
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the data do not cover {start:g} to {stop:g} s")
    signal = np.asarray(signal)
    keep = (time > start) & (time < stop)
    t = np.concatenate([[start], time[keep], [stop]])
    values = np.concatenate([[np.interp(start, time, signal)], signal[keep], [np.interp(stop, time, signal)]])
    return t, values


def peak_to_peak(time, signal, start, stop):
    _, values = window(time, signal, start, stop)
    return float(values.max() - values.min())


def farthest(time, signal, start, stop, level=0.0):
    """Largest distance of signal from level between start and stop, either side of it."""
    _, values = window(time, signal, start, stop)
    return float(np.max(np.abs(values - level)))


def mean(time, signal, start, stop):
    """Time average by the trapezoid rule, for data on an uneven time step."""
    t, values = window(time, signal, start, stop)
    return float(np.trapezoid(values, t) / (t[-1] - t[0]))


def envelope(time, signal, level=0.0):
    """Peak-to-peak amplitude of each cycle, between successive rising crossings.

    Returns (cycle mid times, amplitudes). With no cycle at all the envelope is empty.
    """
    edges = crossings(time, signal, level, "rise")
    mids, amplitudes = [], []
    for first, last in zip(edges[:-1], edges[1:]):
        keep = (time >= first) & (time <= last)
        if np.count_nonzero(keep) < 2:
            continue
        values = np.asarray(signal)[keep]
        mids.append(0.5 * (first + last))
        amplitudes.append(values.max() - values.min())
    return np.array(mids), np.array(amplitudes)


def cycle_means(time, signal, tank, start, stop, level=0.0):
    """Mean of signal over each whole tank cycle between start and stop, by the trapezoid rule.

    A cycle runs from one rising crossing of tank to the next. Returns the crossings and the mean
    of each cycle, one fewer.
    """
    edges = crossings(time, tank, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 2:
        raise MeasureError(f"no whole cycle between {start:g} and {stop:g} s")
    means = [mean(time, signal, first, last) for first, last in zip(edges[:-1], edges[1:])]
    return edges, np.array(means)


def first_crossing(time, signal, level, start, stop, edge="rise"):
    """Time of the first crossing of level between start and stop."""
    edges = crossings(time, signal, level, edge)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) == 0:
        raise MeasureError(f"no {edge} crossing of {level:g} between {start:g} and {stop:g} s")
    return float(edges[0])


def final_swing(mids, amplitudes, stop, span):
    """Mean envelope over the last `span` seconds before stop; zero where no cycle lies there."""
    keep = (mids >= stop - span) & (mids <= stop)
    if not np.any(keep):
        return 0.0
    return float(np.mean(amplitudes[keep]))


def ripple_pct(mids, amplitudes, stop, span):
    """Peak-to-peak change of the envelope over the last span, as a share of its mean."""
    keep = (mids >= stop - span) & (mids <= stop)
    if np.count_nonzero(keep) < 2:
        raise MeasureError("fewer than two cycles in the final window, no envelope to judge")
    values = amplitudes[keep]
    return float(100.0 * (values.max() - values.min()) / values.mean())


def t90(mids, amplitudes, enable, final):
    """Time from enable until the envelope first reaches 90 % of final and stays above it."""
    if final <= 0:
        raise MeasureError("no final amplitude")
    above = amplitudes >= 0.9 * final
    if not above[-1]:
        raise MeasureError("the envelope ends below 90 % of its final value")
    below = np.nonzero(~above)[0]
    first = 0 if len(below) == 0 else below[-1] + 1
    return float(mids[first] - enable)


def quadrature_lag(time, first, second, start, cycles, level=0.0):
    """Mean phase in degrees by which second lags first, from -180 to 180.

    Each of `cycles` whole periods of first, from its first rising crossing after start, is taken
    against its own period, and the next crossing of second in the same direction gives that
    cycle's lag. Rising and falling crossings are both used, and the lags are averaged as angles,
    so that a lag near 180 degrees does not average to zero.
    """
    lags = []
    for edge in ("rise", "fall"):
        own = crossings(time, first, level, edge)
        own = own[own >= start]
        if len(own) < cycles + 1:
            raise MeasureError(f"{len(own)} {edge} crossings of the first signal after {start:g} s, need {cycles + 1}")
        other = crossings(time, second, level, edge)
        for begin, end in zip(own[:cycles], own[1:cycles + 1]):
            later = other[other >= begin]
            if len(later) == 0:
                raise MeasureError(f"no {edge} crossing of the second signal after {begin:g} s")
            lags.append(2 * math.pi * (later[0] - begin) / (end - begin))
    mean_vector = np.mean(np.exp(1j * np.array(lags)))
    return float(math.degrees(np.angle(mean_vector)))


def cycle_lags(time, first, second, start, stop, level=0.0):
    """Lag in degrees of second behind first in each period of first from start to stop, as
    (middle of the period, lag) from the rising crossings, folded to -180 to 180."""
    own = crossings(time, first, level, "rise")
    own = own[(own >= start) & (own <= stop)]
    if len(own) < 3:
        raise MeasureError(f"{len(own)} rising crossings of the first signal from {start:g} to {stop:g} s, need 3")
    other = crossings(time, second, level, "rise")
    mids, lags = [], []
    for begin, end in zip(own[:-1], own[1:]):
        later = other[other >= begin]
        if len(later) == 0:
            raise MeasureError(f"no rising crossing of the second signal after {begin:g} s")
        lag = 360 * (later[0] - begin) / (end - begin)
        mids.append(0.5 * (begin + end))
        lags.append((lag + 180) % 360 - 180)
    return np.array(mids), np.array(lags)


def tuning_span(ranges):
    """Lowest and highest frequency and least overlap of adjacent codes.

    ranges maps a code to its (low, high) frequency. Codes are ordered by the centre of their range,
    whatever their numbers, and the overlap of two neighbours is the top of the lower range less the
    bottom of the upper one, so a gap is negative.
    """
    if len(ranges) < 2:
        raise MeasureError("at least two codes are needed for an overlap")
    spans = []
    for code, (low, high) in ranges.items():
        if not (math.isfinite(low) and math.isfinite(high)) or high <= low:
            raise MeasureError(f"code {code}: range {low:g} to {high:g} does not tune upwards")
        spans.append((0.5 * (low + high), low, high))
    spans.sort()
    overlaps = [lower[2] - upper[1] for lower, upper in zip(spans[:-1], spans[1:])]
    return min(s[1] for s in spans), max(s[2] for s in spans), min(overlaps)


def range_in_steps(ranges):
    """Least tuning range of a code in units of the bank step to its upper neighbour.

    The step is the distance between the centres of two adjacent codes, ordered by centre as in
    tuning_span, so that a range of 1.0 step just closes the gap with no overlap.
    """
    tuning_span(ranges)
    spans = sorted((0.5 * (low + high), high - low) for low, high in ranges.values())
    return min(lower[1] / (upper[0] - lower[0]) for lower, upper in zip(spans[:-1], spans[1:]))


def read_noise_raw(path):
    """Vectors of an ngspice ASCII raw file of one real plot, by name; names may hold spaces."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split("\t")[2] for index in range(count)]
        values = lines.index("Values:") + 1
        numbers = [line.split("\t")[-1] for line in lines[values:] if line.strip()]
        data = np.array([float(number) for number in numbers])
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasureError(f"{path}: not an ASCII raw file ({error})") from None
    if data.size != count * points or points < 1:
        raise MeasureError(f"{path}: {data.size} values for {count} vectors of {points} points")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    table = data.reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}
