# ==============================================================================
# shares.py  Split of a mismatch sample's frequency deviation
# ==============================================================================
import math


def supply_sensitivity(f_low, f_high, v_low, v_high):
    """S = dln f / dln V from two runs at two rail voltages."""
    values = [float(x) for x in (f_low, f_high, v_low, v_high)]
    if not all(math.isfinite(x) and x > 0 for x in values):
        raise ValueError("frequencies and voltages must be finite and positive")
    f_low, f_high, v_low, v_high = values
    if abs(v_high / v_low - 1) < 1e-4:
        raise ValueError("the two rail voltages are too close for a sensitivity")
    return math.log(f_high / f_low) / math.log(v_high / v_low)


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
