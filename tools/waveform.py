# ==============================================================================
# waveform.py  figures of mux8 taken from transient waveforms
# ==============================================================================
import numpy as np


class WaveformError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as {name: array}, with "time" first.

    wrdata writes a time column before every vector, so a file of n vectors has
    2 n columns. Every time column must be the same.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"{path}: {error}") from None
    if data.shape[1] != 2 * len(names):
        raise WaveformError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    if data.shape[0] < 3:
        raise WaveformError(f"{path}: too few points")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    columns = {"time": time}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    if not all(np.all(np.isfinite(column)) for column in columns.values()):
        raise WaveformError(f"{path}: a value is not finite")
    return columns


def column_count(path):
    """Number of vectors in an ngspice wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2, max_rows=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"{path}: {error}") from None
    if data.shape[1] % 2:
        raise WaveformError(f"{path}: an odd number of columns")
    return data.shape[1] // 2


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------
def crossings(time, value, level, rising=True):
    """Interpolated times at which value crosses level in one direction."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    above = value >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_full_swing(time, value, supply, after=0.0):
    """Time of the first rise from under 10 % to over 90 % of the supply, after a time."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    low, high = 0.1 * supply, 0.9 * supply
    armed = False
    for index in np.flatnonzero(time >= after):
        if value[index] <= low:
            armed = True
        elif armed and value[index] >= high:
            return float(crossings(time[index - 1:index + 1], value[index - 1:index + 1], high)[0])
    raise WaveformError("no full-swing rising edge")


# ------------------------------------------------------------------------------
# Limit cycles
# ------------------------------------------------------------------------------
SHORTEST_PULSE = 2e-6


def short_pulses(time, flag, supply, start, stop, shortest=SHORTEST_PULSE):
    """Start times of the pulses of a logic flag, either level, shorter than shortest in a window."""
    level = supply / 2
    edges = np.sort(np.concatenate((crossings(time, flag, level), crossings(time, flag, level, rising=False))))
    edges = edges[(edges >= start) & (edges <= stop)]
    return edges[:-1][np.diff(edges) < shortest]


def whole_cycles(time, flag, supply, start, stop):
    """Rising edges of a logic flag between start and stop; each pair bounds one limit cycle.

    A flag that bounces has no cycle count, so a pulse shorter than SHORTEST_PULSE is refused.
    """
    bounces = short_pulses(time, flag, supply, start, stop)
    if len(bounces):
        raise WaveformError(f"{len(bounces)} pulses of the flag shorter than {SHORTEST_PULSE * 1e6:g} us "
                            f"between {start:g} s and {stop:g} s, the first at {bounces[0]:.6g} s")
    edges = crossings(time, flag, supply / 2)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 2:
        raise WaveformError(f"fewer than one whole limit cycle between {start:g} s and {stop:g} s")
    return edges


def window_grid(time, start, stop):
    """The simulator's own steps inside [start, stop], with both ends added."""
    time = np.asarray(time, float)
    if stop <= start:
        raise WaveformError("an empty window has no average")
    return np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))


def time_average(time, value, start, stop):
    """Mean of a sampled waveform over [start, stop], trapezoidal, on the simulator's own steps."""
    grid = window_grid(time, start, stop)
    samples = np.interp(grid, np.asarray(time, float), np.asarray(value, float))
    return float(np.trapezoid(samples, grid) / (stop - start))


def cycle_means(time, value, flag, supply, start, stop):
    """Mean of value over each whole limit cycle in a window."""
    edges = whole_cycles(time, flag, supply, start, stop)
    return [time_average(time, value, first, last) for first, last in zip(edges[:-1], edges[1:])]


def split_by_flag(time, value, flag, supply, start, stop):
    """Means of value while a logic flag is high and while it is low, and the share of time it is low."""
    time, value, flag = (np.asarray(column, float) for column in (time, value, flag))
    grid = window_grid(time, start, stop)
    samples = np.interp(grid, time, value)
    high = np.interp(grid, time, flag) > supply / 2
    widths = np.diff(grid)
    middle = (samples[:-1] + samples[1:]) / 2
    state = high[:-1] & high[1:]
    low = ~high[:-1] & ~high[1:]
    if widths[state].sum() <= 0 or widths[low].sum() <= 0:
        raise WaveformError("the flag does not take both levels in the window")
    high_mean = float(np.sum(middle[state] * widths[state]) / widths[state].sum())
    low_mean = float(np.sum(middle[low] * widths[low]) / widths[low].sum())
    return high_mean, low_mean, float(widths[low].sum() / widths.sum())


def cycle_figures(time, value, flag, supply, start, stop):
    """Mean and peak-to-peak of value over the whole limit cycles in a window, and their count."""
    edges = whole_cycles(time, flag, supply, start, stop)
    first, last = edges[0], edges[-1]
    window = (time >= first) & (time <= last)
    mean = time_average(time, value, first, last)
    ripple = float(np.max(value[window]) - np.min(value[window]))
    return mean, ripple, len(edges) - 1


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
def settle_time(time, value, final, tolerance, start):
    """Time after start at which value last enters the band final +- tolerance and stays."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if tolerance <= 0:
        raise WaveformError("the band needs a positive width")
    after = time >= start
    outside = np.flatnonzero(after & (np.abs(value - final) > tolerance))
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise WaveformError("the waveform never settles inside the band")
    t0, t1 = time[last], time[last + 1]
    v0, v1 = value[last] - final, value[last + 1] - final
    edge = tolerance if v0 > 0 else -tolerance
    return float(t0 + (edge - v0) * (t1 - t0) / (v1 - v0) - start)


def worst(values):
    """The largest magnitude of a list of figures."""
    values = list(values)
    if not values:
        raise WaveformError("no figures to pick a worst from")
    return max(abs(value) for value in values)
