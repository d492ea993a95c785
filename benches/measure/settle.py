# ==============================================================================
# settle.py  Settling time of a clock's frequency
# ==============================================================================
import numpy as np

from measure.edges import crossings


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
