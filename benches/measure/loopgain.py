# ==============================================================================
# loopgain.py  Loop gain and phase margin from Middlebrook tones
# ==============================================================================
"""Loop gain from transient voltage and current injection (Middlebrook).

The voltage source sits in series in the loop. ``v_x`` is the node on the
side that drives the rest of the loop, ``v_y`` the node that the loop returns
to, so ``v_x = v_y + v_inj`` and the voltage loop gain is
``T_v = -V_y / V_x`` at each tone. The current source injects into the return
node, and ``i_x`` is the current through the voltage source towards it. The
side that drives the loop then takes ``-I_x`` and the return side
``I_inj + I_x``, so ``T_i = -(I_inj + I_x) / I_x``. Neither is the loop gain
where the injection point is not ideal, and the return ratio is
``T = (T_v T_i - 1) / (T_v + T_i + 2)``. With these signs T is positive at DC
for negative feedback, and the phase margin is 180 deg plus the phase of T
where |T| crosses 1.
"""
from __future__ import annotations

import itertools
import math
from dataclasses import dataclass

import numpy as np

# periods of a tone that the window may miss, as a fraction of one period
PERIOD_TOLERANCE = 1e-3
# smallest injected tone on v_x that counts, in volts
MINIMUM_TONE = 1e-6
# smallest injected current tone that counts, in amperes
MINIMUM_CURRENT = 1e-9
# highest order of a harmonic or two-tone product that must miss every tone
PRODUCT_ORDER = 3


@dataclass(frozen=True)
class Tone:
    frequency: float
    magnitude: float
    phase_deg: float

    @property
    def gain(self) -> complex:
        return self.magnitude * np.exp(1j * math.radians(self.phase_deg))


def _as_signal(name: str, values) -> np.ndarray:
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise ValueError(f"{name} must be a 1-D sequence of two or more samples")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a NaN or an infinity")
    return array


def _as_frequencies(frequencies) -> np.ndarray:
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if (frequencies.ndim != 1 or frequencies.size == 0
            or np.any(~np.isfinite(frequencies)) or np.any(frequencies <= 0)):
        raise ValueError("tone frequencies must be positive")
    return frequencies


def _check_window(time: np.ndarray, window: tuple[float, float],
                  frequencies: np.ndarray) -> tuple[float, float]:
    start, stop = (float(edge) for edge in window)
    if not stop > start:
        raise ValueError(f"analysis window {window} is empty")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise ValueError(f"analysis window {window} lies outside the samples "
                         f"({time[0]:g} to {time[-1]:g} s)")
    for frequency in frequencies:
        periods = (stop - start) * frequency
        if abs(periods - round(periods)) > PERIOD_TOLERANCE or round(periods) < 1:
            raise ValueError(f"window of {stop - start:g} s holds {periods:.4f} "
                             f"periods of {frequency:g} Hz, not a whole number")
    return start, stop


# ------------------------------------------------------------------------------
# Tone plan
# ------------------------------------------------------------------------------

def product_hits(frequencies, order: int = PRODUCT_ORDER) -> list[str]:
    """Harmonics and two-tone products up to ``order`` that land on a tone.

    The ring's current is far from linear in VREG, so a product that falls on
    a third tone would be read as loop gain there.
    """
    frequencies = _as_frequencies(frequencies)
    if np.unique(frequencies).size != frequencies.size:
        raise ValueError("tone frequencies must differ")
    tolerance = 1e-6 * float(np.min(frequencies))
    hits = []

    def check(value: float, label: str, sources: tuple[int, ...]) -> None:
        for index, frequency in enumerate(frequencies):
            if index not in sources and abs(abs(value) - frequency) < tolerance:
                hits.append(f"{label} lands on {frequency:g} Hz")

    for index, frequency in enumerate(frequencies):
        for multiple in range(2, order + 1):
            check(multiple * frequency, f"{multiple} x {frequency:g} Hz", (index,))
    for (first, low), (second, high) in itertools.combinations(enumerate(frequencies), 2):
        for m in range(1, order):
            for n in range(1, order + 1 - m):
                for sign in (1, -1):
                    check(m * low + sign * n * high,
                          f"{m} x {low:g} {'+-'[sign < 0]} {n} x {high:g} Hz",
                          (first, second))
    return hits


def check_tone_plan(frequencies, window) -> None:
    """Raise unless the tones are whole in the window and free of products."""
    frequencies = _as_frequencies(frequencies)
    start, stop = (float(edge) for edge in window)
    if not stop > start:
        raise ValueError(f"analysis window {window} is empty")
    _check_window(np.array([start, stop]), (start, stop), frequencies)
    hits = product_hits(frequencies)
    if hits:
        raise ValueError("tone plan is not clean: " + "; ".join(hits))


# ------------------------------------------------------------------------------
# Fourier read-out
# ------------------------------------------------------------------------------

def tone_phasors(time, signal, frequencies, window) -> np.ndarray:
    """Complex amplitude of each tone, by one DFT bin over the window."""
    time = _as_signal("time", time)
    signal = _as_signal("signal", signal)
    if time.size != signal.size:
        raise ValueError(f"time has {time.size} samples and the signal {signal.size}")
    steps = np.diff(time)
    if np.any(steps < 0):
        raise ValueError("time runs backwards")
    # the simulator repeats a time point at some breakpoints
    keep = np.concatenate([steps > 0, [True]])
    time, signal = time[keep], signal[keep]
    frequencies = _as_frequencies(frequencies)
    start, stop = _check_window(time, window, frequencies)

    # Integrate on the simulator's own time points, cut to the window. A
    # uniform resampling would alias the ring's ripple onto the tones.
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(grid, time, signal)

    phasors = []
    for frequency in frequencies:
        kernel = np.exp(-2j * np.pi * frequency * (grid - start))
        phasors.append(2.0 * np.trapezoid(samples * kernel, grid) / (stop - start))
    return np.asarray(phasors)


def _tones(frequencies, gains) -> list[Tone]:
    return [Tone(float(f), float(abs(g)), float(np.degrees(np.angle(g))))
            for f, g in zip(np.atleast_1d(frequencies), gains)]


def loop_gain(time, v_x, v_y, frequencies, window) -> list[Tone]:
    """Voltage loop gain T_v = -V_y / V_x at each tone."""
    x = tone_phasors(time, v_x, frequencies, window)
    y = tone_phasors(time, v_y, frequencies, window)
    if np.any(np.abs(x) < MINIMUM_TONE):
        raise ValueError("no injected tone on v_x")
    return _tones(frequencies, -y / x)


def current_loop_gain(time, i_x, i_injected, frequencies, window) -> list[Tone]:
    """Current loop gain T_i = -(I_inj + I_x) / I_x at each tone, with I_x
    flowing through the injection point towards the return node."""
    injected = tone_phasors(time, i_injected, frequencies, window)
    x = tone_phasors(time, i_x, frequencies, window)
    if np.any(np.abs(injected) < MINIMUM_CURRENT):
        raise ValueError("no injected current tone")
    if np.any(np.abs(x) < 1e-6 * np.abs(injected)):
        raise ValueError("no tone in the current through the injection point")
    return _tones(frequencies, -(injected + x) / x)


def combine(voltage: list[Tone], current: list[Tone]) -> list[Tone]:
    """Return ratio from the voltage and current loop gains at the same tones."""
    if [tone.frequency for tone in voltage] != [tone.frequency for tone in current]:
        raise ValueError("voltage and current loop gains are read at different tones")
    gains = [(v.gain * i.gain - 1) / (v.gain + i.gain + 2) for v, i in zip(voltage, current)]
    return _tones([tone.frequency for tone in voltage], gains)


def spur_ratio_db(time, v_y, frequencies, window, base: float, highest: int) -> float:
    """Smallest tone on v_y over the largest other line, in dB.

    Every multiple of ``base`` up to ``highest`` that is not a tone is read:
    ripple, what is left of the start-up transient, and the products of the
    tones all show there.
    """
    frequencies = _as_frequencies(frequencies)
    harmonics = np.rint(frequencies / base).astype(int)
    if np.any(np.abs(harmonics * base - frequencies) > 1e-6 * base):
        raise ValueError(f"tones are not multiples of {base:g} Hz")
    others = [k * base for k in range(1, highest + 1) if k not in set(harmonics)]
    if not others:
        raise ValueError("no line between the tones to read the spurs on")
    tones = np.abs(tone_phasors(time, v_y, frequencies, window))
    spurs = np.abs(tone_phasors(time, v_y, others, window))
    return float(20 * np.log10(np.min(tones) / max(np.max(spurs), 1e-15)))


# ------------------------------------------------------------------------------
# Crossover
# ------------------------------------------------------------------------------

def phase_margin(tones: list[Tone]) -> tuple[float, float]:
    """Unity-gain frequency and phase margin in degrees.

    Magnitude is interpolated in log-log and phase linearly in log f between
    the two tones that bracket |T| = 1. Tones that do not bracket it raise,
    since an extrapolated margin is not a measurement.
    """
    if len(tones) < 2:
        raise ValueError("two or more tones are needed to find the crossover")
    ordered = sorted(tones, key=lambda tone: tone.frequency)
    frequency = np.log10([tone.frequency for tone in ordered])
    magnitude = np.log10([tone.magnitude for tone in ordered])
    phase = np.unwrap(np.radians([tone.phase_deg for tone in ordered]))
    # Place the lowest tone's phase in (-270, 90] deg. A loop with a negative
    # margin then reads as one, not as a margin near 360 deg.
    phase -= 2 * np.pi * np.ceil((phase[0] - np.pi / 2) / (2 * np.pi))

    for index in range(len(ordered) - 1):
        low, high = magnitude[index], magnitude[index + 1]
        if low >= 0.0 > high:
            weight = low / (low - high)
            crossing = frequency[index] + weight * (frequency[index + 1] - frequency[index])
            angle = phase[index] + weight * (phase[index + 1] - phase[index])
            return float(10 ** crossing), float(180.0 + np.degrees(angle))
    raise ValueError("|T| does not cross 1 between the tones "
                     f"({ordered[0].frequency:g} to {ordered[-1].frequency:g} Hz)")
