# ==============================================================================
# ring_search.py  Ring search figures and candidate ranking
# ==============================================================================
import math

import numpy as np


def _finite_vector(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise ValueError(f"{name} must be a 1-D array of two or more values")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    return array


# ------------------------------------------------------------------------------
# Device ZTC point
# ------------------------------------------------------------------------------

def ztc_voltage(voltage, current_cold, current_hot):
    """Voltages at which the cold and hot drain currents are equal.

    Currents are magnitudes on a common, rising voltage grid. Every sign
    change of (hot - cold) gives one point, linearly interpolated.
    """
    voltage = _finite_vector(voltage, "voltage")
    cold = _finite_vector(current_cold, "cold current")
    hot = _finite_vector(current_hot, "hot current")
    if not (voltage.shape == cold.shape == hot.shape):
        raise ValueError("voltage and currents differ in length")
    if np.any(np.diff(voltage) <= 0):
        raise ValueError("voltage must rise")
    difference = np.abs(hot) - np.abs(cold)
    index = np.nonzero(np.sign(difference[:-1]) * np.sign(difference[1:]) < 0)[0]
    v0, v1 = voltage[index], voltage[index + 1]
    d0, d1 = difference[index], difference[index + 1]
    between = v0 - d0 * (v1 - v0) / (d1 - d0)
    on_grid = voltage[difference == 0]
    return sorted(float(v) for v in np.concatenate((between, on_grid)))


# ------------------------------------------------------------------------------
# Ring figures
# ------------------------------------------------------------------------------

def mean_over(time, value, start, stop):
    """Time average of value over [start, stop], trapezoidal."""
    time = _finite_vector(time, "time")
    value = _finite_vector(value, "value")
    if time.shape != value.shape:
        raise ValueError("time and value differ in length")
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards")
    if not (stop > start and start >= time[0] and stop <= time[-1]):
        raise ValueError("window lies outside the waveform or is empty")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid))
    return float(area / (stop - start))


def supply_sensitivity(voltage_low, frequency_low, voltage_high, frequency_high):
    """S = dln f / dln V from two points either side of the supply."""
    values = (voltage_low, frequency_low, voltage_high, frequency_high)
    if not all(math.isfinite(v) and v > 0 for v in values):
        raise ValueError("voltages and frequencies must be finite and positive")
    if not voltage_high > voltage_low:
        raise ValueError("voltage_high must exceed voltage_low")
    return math.log(frequency_high / frequency_low) / math.log(voltage_high / voltage_low)


def discrimination(f27_ff, f27_ss, spans):
    """SS-to-FF frequency span at 27 C over the largest temperature span."""
    spans = [float(s) for s in spans]
    if not spans or not all(math.isfinite(s) and s > 0 for s in spans):
        raise ValueError("spans must be finite and positive")
    if not (math.isfinite(f27_ff) and math.isfinite(f27_ss)):
        raise ValueError("frequencies must be finite")
    return (f27_ff - f27_ss) / max(spans)


def stages_for(frequency_at, stages_simulated, limit, lowest=3, highest=23):
    """Least odd stage count that keeps an inferred frequency at or below limit.

    Frequency is scaled as stages_simulated / N, so the result is an
    inference and is checked by simulation afterwards. None if no count fits.
    """
    if not (math.isfinite(frequency_at) and frequency_at > 0 and limit > 0):
        raise ValueError("frequency and limit must be finite and positive")
    for stages in range(lowest | 1, highest + 1, 2):
        if frequency_at * stages_simulated / stages <= limit:
            return stages
    return None


# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------

def rank_key(candidate, tc_limit):
    """Sort key: TC met at every corner, then discrimination, then current.

    Candidates that miss TC somewhere follow, ordered by their worst TC.
    """
    worst = max(candidate["tc_tt"], candidate["tc_ss"], candidate["tc_ff"])
    if worst <= tc_limit:
        return (0, -candidate["discrimination"], candidate["current"])
    return (1, worst, -candidate["discrimination"])


def choose(candidates, tc_limit=800.0):
    """Best candidate by rank_key and whether it meets TC at every corner."""
    usable = [c for c in candidates if c.get("usable")]
    if not usable:
        raise ValueError("no usable candidate")
    best = min(usable, key=lambda c: rank_key(c, tc_limit))
    met = max(best["tc_tt"], best["tc_ss"], best["tc_ff"]) <= tc_limit
    return best, met
