# ==============================================================================
# shares.py  Split of a mismatch sample's frequency deviation
# ==============================================================================
import math

import numpy as np


def supply_sensitivity(rails, frequencies, least_span=5e-3):
    """S = dln f / dln V, fitted to pairs of rail voltage and frequency.

    The pairs must spread over least_span of ln V, so that a record without a
    real change of the rail can't give a slope.
    """
    rails = np.asarray(rails, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if rails.ndim != 1 or rails.shape != frequencies.shape or rails.size < 10:
        raise ValueError("need ten or more pairs of rail voltage and frequency")
    if not (np.all(np.isfinite(rails)) and np.all(np.isfinite(frequencies))):
        raise ValueError("rail voltages and frequencies must be finite")
    if np.any(rails <= 0) or np.any(frequencies <= 0):
        raise ValueError("rail voltages and frequencies must be positive")
    x, y = np.log(rails), np.log(frequencies)
    if np.ptp(x) < least_span:
        raise ValueError(f"the rail spans {100 * np.ptp(x):.3f}%, too little for a sensitivity")
    return float(np.polyfit(x, y, 1)[0])


def referred_frequency(frequency, rail, reference, sensitivity):
    """Frequency moved from its own rail voltage to the reference voltage."""
    if not (frequency > 0 and rail > 0 and reference > 0 and math.isfinite(sensitivity)):
        raise ValueError("frequency and voltages must be positive, S finite")
    return frequency * (reference / rail) ** sensitivity


def share_pct(deviation, level, sensitivity):
    """Frequency share in percent of a rail deviation at a given level."""
    if not (level > 0 and math.isfinite(deviation) and math.isfinite(sensitivity)):
        raise ValueError("level must be positive, deviation and S finite")
    return 100.0 * sensitivity * deviation / level
