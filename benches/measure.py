"""Edge, settling, offset, period, frequency and power figures of a loop run."""

import numpy as np


class MeasurementError(Exception):
    pass


def read_table(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two data rows")

    names = lines[0]
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")

    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable value ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasurementError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: value that is not finite")
    if np.any(np.diff(data[:, names.index(columns[0])]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")

    return {name: data[:, names.index(name)] for name in columns}


def rising_edges(time, value, threshold):
    """Times at which value rises through threshold, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal vectors of two or more points")
    below = value[:-1] < threshold
    above = value[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def logic_events(time, signals, threshold):
    """Logic levels of several analog signals and the times at which any of them crosses threshold.

    signals is a list of value vectors on the common time base. Returns the levels at the
    first point (a list of 0 and 1) and a list of (time, levels) after each crossing, in time
    order, each crossing linearly interpolated between the points around it.
    """
    time = np.asarray(time, dtype=float)
    if time.size < 2 or not signals:
        raise MeasurementError("two or more points and at least one signal are needed")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    crossings = []
    initial = []
    for index, value in enumerate(signals):
        value = np.asarray(value, dtype=float)
        if value.shape != time.shape:
            raise MeasurementError("every signal must have a value at each time")
        if not np.all(np.isfinite(value)):
            raise MeasurementError("a signal value is not finite")
        level = value >= threshold
        initial.append(int(level[0]))
        changes = np.nonzero(level[1:] != level[:-1])[0]
        fraction = (threshold - value[changes]) / (value[changes + 1] - value[changes])
        for when, new in zip(time[changes] + fraction * (time[changes + 1] - time[changes]),
                             level[changes + 1]):
            crossings.append((float(when), index, int(new)))
    crossings.sort()
    levels = list(initial)
    events = []
    for when, index, new in crossings:
        levels[index] = new
        if events and events[-1][0] == when:
            events[-1] = (when, list(levels))
        else:
            events.append((when, list(levels)))
    return initial, events


def nearest(edges, when):
    """Index of the edge nearest to each time in when."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise MeasurementError("no edges")
    position = np.clip(np.searchsorted(edges, when), 1, max(edges.size - 1, 1))
    earlier = np.clip(position - 1, 0, edges.size - 1)
    later = np.clip(position, 0, edges.size - 1)
    pick_later = np.abs(edges[later] - when) < np.abs(edges[earlier] - when)
    return np.where(pick_later, later, earlier)


def phase_errors(ref_edges, fb_edges):
    """t(fb) - t(ref) for every reference edge, positive when fb lags."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    return fb_edges[nearest(fb_edges, ref_edges)] - ref_edges


def peak_phase_error(ref_edges, fb_edges):
    """Largest |t(fb) - t(ref)| over the given reference edges."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size == 0 or np.asarray(fb_edges).size == 0:
        raise MeasurementError("no reference or fb edges for the peak phase error")
    return float(np.max(np.abs(phase_errors(ref_edges, fb_edges))))


def settled_cycles(ref_edges, fb_edges, ref_period, frequency_tolerance=0.005, phase_tolerance=100e-12):
    """Whether each reference cycle meets both the frequency and the phase criterion.

    Cycle k begins at reference edge k. Its divided period is the fb period
    that ends on the fb edge nearest that reference edge.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size < 2 or fb_edges.size < 2:
        raise MeasurementError("too few edges to judge settling")
    index = nearest(fb_edges, ref_edges)
    phase = fb_edges[index] - ref_edges
    settled = np.zeros(ref_edges.size, dtype=bool)
    has_period = index >= 1
    period = fb_edges[index[has_period]] - fb_edges[index[has_period] - 1]
    frequency_ok = np.abs(ref_period / period - 1) <= frequency_tolerance
    settled[has_period] = frequency_ok & (np.abs(phase[has_period]) <= phase_tolerance)
    return settled


def settle_cycles(ref_edges, fb_edges, ref_period, **tolerances):
    """First cycle from which every cycle to the end is settled, or None."""
    settled = settled_cycles(ref_edges, fb_edges, ref_period, **tolerances)
    if not settled[-1]:
        return None
    unsettled = np.nonzero(~settled)[0]
    return 0 if unsettled.size == 0 else int(unsettled[-1] + 1)


def phase_offset(ref_edges, fb_edges, last=30):
    """Mean t(fb) - t(ref) over the last reference edges."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < last:
        raise MeasurementError(f"fewer than {last} reference edges")
    return float(np.mean(phase_errors(ref_edges[-last:], fb_edges)))


def mean_phase_error(ref_edges, fb_edges):
    """Mean t(fb) - t(ref) over the given reference edges."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size == 0:
        raise MeasurementError("no reference edges in the window")
    return float(np.mean(phase_errors(ref_edges, fb_edges)))


def window_periods(edges, start, stop):
    """Periods between consecutive edges that lie inside start..stop."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise MeasurementError("fewer than three edges in the window")
    return np.diff(inside)


def period_deviation(edges, start, stop):
    """Largest |T - mean T| / mean T of the periods in the window, in percent."""
    periods = window_periods(edges, start, stop)
    mean = np.mean(periods)
    return float(np.max(np.abs(periods - mean)) / mean * 100)


def frequency_error(edges, start, stop, target):
    """Mean frequency of the edges in the window against target, in percent."""
    periods = window_periods(edges, start, stop)
    return float((1 / np.mean(periods) / target - 1) * 100)


def mean_power(time, current, supply, start, stop):
    """Mean of supply x current over start..stop, in watts; current flows out of the supply."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("power window lies outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    charge = np.sum((values[1:] + values[:-1]) / 2 * np.diff(points))
    return float(supply * charge / (stop - start))


def lock_rise_edge(ref_edges, time, lock, threshold):
    """Number of reference edges up to the first rise of lock, or None."""
    rises = rising_edges(time, lock, threshold)
    if rises.size == 0:
        return None
    return int(np.searchsorted(np.asarray(ref_edges, dtype=float), rises[0], side="right"))


def interpolate_root(points, target):
    """vctrl at which a monotonic frequency curve, given as (vctrl, frequency) pairs, meets target."""
    ordered = sorted(points)
    volts = np.array([point[0] for point in ordered])
    frequencies = np.array([point[1] for point in ordered])
    if np.any(np.diff(frequencies) <= 0):
        raise MeasurementError("frequency does not rise with vctrl")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise MeasurementError(
            f"target {target / 1e9:.4f} GHz lies outside {frequencies[0] / 1e9:.4f} to {frequencies[-1] / 1e9:.4f} GHz")
    return float(np.interp(target, frequencies, volts))


def falling_edges(time, value, threshold):
    """Times at which value falls through threshold, linearly interpolated."""
    return rising_edges(time, -np.asarray(value, dtype=float), -threshold)


def edge_frequency(edges, start, stop):
    """Mean frequency of the edges inside start..stop, or 0 when fewer than two lie there."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 2:
        return 0.0
    return float((inside.size - 1) / (inside[-1] - inside[0]))


def divided_ratio(clock_edges, divided_edges, start, stop, divide):
    """divide x the divided signal's frequency over the clock's, both inside start..stop.

    The ratio is 0 when the divided signal has fewer than two edges there, as from a divider
    that has stopped; a clock with fewer than two edges fails.
    """
    clock = edge_frequency(clock_edges, start, stop)
    if clock == 0:
        raise MeasurementError("fewer than two clock edges in the window")
    return divide * edge_frequency(divided_edges, start, stop) / clock


def duty_cycle(time, value, threshold, start, stop):
    """Mean high time over mean period of the whole periods inside start..stop, in percent."""
    rises = rising_edges(time, value, threshold)
    falls = falling_edges(time, value, threshold)
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise MeasurementError("fewer than two rising edges in the window")
    high = 0.0
    for first, second in zip(rises[:-1], rises[1:]):
        between = falls[(falls > first) & (falls < second)]
        if between.size != 1:
            raise MeasurementError(f"{between.size} falling edges in the period from {first:.6e} s")
        high += between[0] - first
    return float(100 * high / (rises[-1] - rises[0]))
