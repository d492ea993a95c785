# ==============================================================================
# settle.py  Settling time of a clock's frequency
# ==============================================================================
import numpy as np

from measure.edges import check_record, crossings, period_means


def period_frequency(time, value, level):
    """Frequency of every whole period, stamped at the period's closing edge."""
    edges = crossings(time, value, level, rising=True)
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising edges, too few for a frequency")
    return edges[1:], 1.0 / np.diff(edges)


def settling_time(stamps, frequencies, start, final, tolerance=0.01):
    """Time from start until the frequency stays within tolerance of final.

    The clock counts as settled only from the first period after the last one
    outside the band, so a late excursion is never hidden by an early pass.
    """
    stamps = np.asarray(stamps, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if stamps.ndim != 1 or stamps.shape != frequencies.shape or stamps.size == 0:
        raise ValueError("stamps and frequencies must be equal, non-empty 1-D arrays")
    if not (np.all(np.isfinite(frequencies)) and final > 0):
        raise ValueError("frequencies must be finite and final positive")
    outside = np.abs(frequencies / final - 1.0) > tolerance
    if outside[-1]:
        raise ValueError("the clock is still outside the band at the end of the record")
    if not outside.any():
        return max(stamps[0] - start, 0.0)
    last = np.nonzero(outside)[0][-1]
    return stamps[last + 1] - start if stamps[last + 1] > start else 0.0


def peak_frequency(edges, periods=8):
    """Highest frequency over any run of `periods` whole periods."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError("edges must be a finite 1-D array")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges must rise strictly")
    if edges.size < periods + 1:
        raise ValueError(f"{edges.size} rising edges, {periods + 1} needed")
    return float(np.max(periods / (edges[periods:] - edges[:-periods])))


def start_overshoot(time, supply, clock, level, start):
    """Overshoot of a rail after a clock starts, in percent of its dip.

    The rail is averaged over each clock period, so ripple at the clock's own
    frequency does not count. Its final value is the mean of the last fifth of
    the periods, the dip runs from there down to the lowest period, and the
    overshoot is the highest period after the lowest one, above the final
    value. A rail that never rises above its final value reads zero.
    """
    time, supply = check_record(time, supply)
    edges = crossings(time, clock, level)
    edges = edges[edges > start]
    if edges.size < 21:
        raise ValueError(f"{edges.size} rising edges after the start, 21 needed")
    means = period_means(time, supply, edges)

    final = float(np.mean(means[-(means.size // 5):]))
    lowest = int(np.argmin(means))
    dip = final - means[lowest]
    if not dip > 0 or np.max(means[:lowest + 1]) - final > dip:
        raise ValueError("the rail did not dip after the clock started")
    overshoot = max(float(np.max(means[lowest:])) - final, 0.0)
    return 100.0 * overshoot / dip

