# ==============================================================================
# edges.py  Edge times, counts, frequency, drift and box TC
# ==============================================================================
import math

import numpy as np


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def read_wrdata(path, columns, single_scale=False):
    """Read an ngspice wrdata file as (time, value, value, ...).

    wrdata writes a time column before every vector, so a file of k vectors
    has 2k columns, or k + 1 where the deck set wr_singlescale. Anything short,
    ragged or non-numeric raises ValueError.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: unreadable wrdata file ({error})") from None
    width = columns + 1 if single_scale else 2 * columns
    if data.shape[0] < 2 or data.shape[1] != width:
        raise ValueError(f"{path}: expected {width} columns, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite samples")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time runs backwards")
    if single_scale:
        return (time,) + tuple(data[:, k + 1] for k in range(columns))
    return (time,) + tuple(data[:, 2 * k + 1] for k in range(columns))


def check_record(time, value):
    """Time and value as float arrays, refused if unequal, non-finite or unordered."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be equal 1-D arrays of two or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("non-finite samples")
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards")
    return time, value


# ------------------------------------------------------------------------------
# Crossings and counts
# ------------------------------------------------------------------------------

def crossings(time, value, level, rising=True):
    """Times at which value crosses level, linearly interpolated."""
    time, value = check_record(time, value)
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def count_edges(time, value, level, start, stop, rising=True):
    """Edges in the half-open interval (start, stop]."""
    if not stop > start:
        raise ValueError("stop must follow start")
    edges = crossings(time, value, level, rising)
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def frequency(time, value, level, periods=64, stop=None):
    """Mean frequency over the last `periods` whole periods before stop."""
    edges = crossings(time, value, level, rising=True)
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < periods + 1:
        raise ValueError(f"{edges.size} rising edges, {periods + 1} needed")
    span = edges[-1] - edges[-1 - periods]
    return periods / span


# Largest change of frequency over the periods read, from the first period
# to the last, before a record counts as still settling.
DRIFT_LIMIT = 0.002


def frequency_drift(time, value, level, periods=32, stop=None):
    """Change of frequency across the last `periods` periods, relative to their mean.

    A straight line through each period's frequency gives the change from the
    first period to the last, so a record still drifting after a load step is
    seen even when its mean frequency looks settled.
    """
    edges = crossings(time, value, level, rising=True)
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < periods + 1:
        raise ValueError(f"{edges.size} rising edges, {periods + 1} needed")
    edges = edges[-1 - periods:]
    stamps = 0.5 * (edges[1:] + edges[:-1])
    frequencies = 1.0 / np.diff(edges)
    slope = np.polyfit(stamps - stamps[0], frequencies, 1)[0]
    return float(slope * (stamps[-1] - stamps[0]) / np.mean(frequencies))


def settled_drift(time, value, level, periods=32):
    """Drift of the last periods, refused beyond DRIFT_LIMIT."""
    drift = frequency_drift(time, value, level, periods)
    if abs(drift) > DRIFT_LIMIT:
        raise ValueError(f"frequency drifts {100 * drift:+.3f} % over the last {periods} "
                         f"periods, more than {100 * DRIFT_LIMIT:.1f} %")
    return drift


def settled_frequency(time, value, level, periods=32):
    """Mean frequency over the last periods, refused if it drifts by more than DRIFT_LIMIT."""
    drift = settled_drift(time, value, level, periods)
    return frequency(time, value, level, periods), drift


def period_means(time, value, edges):
    """Mean of value over each interval between consecutive edges."""
    time, value = check_record(time, value)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise ValueError("edges must be two or more strictly rising times")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise ValueError("edges lie outside the record")
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * 0.5 * (value[1:] + value[:-1]))])
    return np.diff(np.interp(edges, time, area)) / np.diff(edges)


# ------------------------------------------------------------------------------
# Temperature coefficient
# ------------------------------------------------------------------------------

def fitted_extremes(points, frequencies, degree, low, high, step):
    """Highest and lowest frequency over [low, high], from the points and a fit.

    A sweep with few points can miss an extremum that lies between them, so a
    least-squares polynomial through the points is evaluated on a fine grid,
    and the extremes are taken over both the points and the fitted curve.
    """
    points = np.asarray(points, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if points.ndim != 1 or points.shape != frequencies.shape or points.size < degree + 1:
        raise ValueError(f"need {degree + 1} or more points with one frequency each")
    if not (np.all(np.isfinite(frequencies)) and np.all(frequencies > 0)):
        raise ValueError("frequencies must be finite and positive")
    if points.min() > low or points.max() < high:
        raise ValueError("the points must reach both ends of the range")
    grid = np.arange(low, high + step / 2, step)
    fitted = np.polyval(np.polyfit(points, frequencies, degree), grid)
    return (float(max(frequencies.max(), fitted.max())),
            float(min(frequencies.min(), fitted.min())))


def box_tc_ppm(temperatures, frequencies, reference=27.0):
    """Box TC in ppm/C: (fmax - fmin) / (f at 27 C x temperature range)."""
    temperatures = [float(t) for t in temperatures]
    frequencies = [float(f) for f in frequencies]
    if len(temperatures) != len(frequencies) or len(temperatures) < 2:
        raise ValueError("need matching temperatures and frequencies, two or more")
    if not all(math.isfinite(f) and f > 0 for f in frequencies):
        raise ValueError("frequencies must be finite and positive")
    if reference not in temperatures:
        raise ValueError(f"{reference} C is not among the temperatures")
    f_reference = frequencies[temperatures.index(reference)]
    span = max(temperatures) - min(temperatures)
    if span <= 0:
        raise ValueError("temperatures span nothing")
    return (max(frequencies) - min(frequencies)) / (f_reference * span) * 1e6


def box_tc_fitted_ppm(temperatures, frequencies, degree=3, reference=27.0):
    """Box TC in ppm/C with the extremes from the points and a fitted curve."""
    temperatures = [float(t) for t in temperatures]
    if reference not in temperatures:
        raise ValueError(f"{reference} C is not among the temperatures")
    low, high = min(temperatures), max(temperatures)
    fmax, fmin = fitted_extremes(temperatures, frequencies, degree, low, high, 1.0)
    f_reference = float(frequencies[temperatures.index(reference)])
    return (fmax - fmin) / (f_reference * (high - low)) * 1e6, fmax, fmin
