# ==============================================================================
# acacia_model.py  Frequency, code and error model of the monitor
# ==============================================================================
import math

import numpy as np

VZTC = 0.970
COUNT_BITS = 20


# ------------------------------------------------------------------------------
# Ring
# ------------------------------------------------------------------------------
# f = f_ztc (VREG / VZTC)^S, with S = dln f / dln VREG fitted at the corner and
# temperature. The ring's supply current is linear in VREG over a few tens of
# millivolts: I = I_ztc + G (VREG - VZTC).

def fit_ring(rails, frequencies, currents):
    rails, frequencies, currents = (np.asarray(x, float) for x in (rails, frequencies, currents))
    if rails.size < 2 or np.ptp(rails) < 5e-3:
        raise ValueError("ring fit needs two or more rails at least 5 mV apart")
    sensitivity, log_f = np.polyfit(np.log(rails / VZTC), np.log(frequencies), 1)
    conductance, current = np.polyfit(rails - VZTC, currents, 1)
    return {"f_ztc_hz": float(math.exp(log_f)), "sensitivity": float(sensitivity),
            "i_ztc_a": float(current), "conductance_s": float(conductance)}


def ring_frequency(ring, rail):
    return ring["f_ztc_hz"] * (rail / VZTC) ** ring["sensitivity"]


def ring_current(ring, rail):
    return ring["i_ztc_a"] + ring["conductance_s"] * (rail - VZTC)


# ------------------------------------------------------------------------------
# Regulator
# ------------------------------------------------------------------------------
# VREG = V0 - R_out I_load, with V0 the no-load rail (VTAP plus the loop's
# offset) and R_out the closed-loop output resistance. With the ring's own
# current as the load this is linear in VREG and solved directly.

def operating_rail(regulator, ring):
    resistance = regulator["output_resistance_ohm"]
    return ((regulator["no_load_v"] - resistance * (ring["i_ztc_a"] - ring["conductance_s"] * VZTC))
            / (1.0 + resistance * ring["conductance_s"]))


def chain_frequency(regulator, ring):
    return ring_frequency(ring, operating_rail(regulator, ring))


def supply_change_pct(regulator, ring, low=2.7, high=3.6):
    """Frequency change over VDDA from low to high, through VREG's slope."""
    rail = operating_rail(regulator, ring)
    return 100.0 * ring["sensitivity"] * abs(regulator["supply_slope"]) * (high - low) / rail


# ------------------------------------------------------------------------------
# Temperature and process
# ------------------------------------------------------------------------------
# f(T) = f27 (1 + a1 (T - 27) + a2 (T - 27)^2) at each corner, and
# f27 = offset + gain p across corners, with p = -1, 0, +1 at ss, tt and ff.

def fit_temperature(temperatures, frequencies):
    temperatures = np.asarray(temperatures, float) - 27.0
    frequencies = np.asarray(frequencies, float)
    if temperatures.size < 3 or not np.any(temperatures == 0):
        raise ValueError("temperature fit needs three or more temperatures with 27 C among them")
    a2, a1, f27 = np.polyfit(temperatures, frequencies, 2)
    return {"f27_hz": float(f27), "a1_per_c": float(a1 / f27), "a2_per_c2": float(a2 / f27)}


def temperature_frequency(terms, temperature):
    delta = temperature - 27.0
    return terms["f27_hz"] * (1.0 + terms["a1_per_c"] * delta + terms["a2_per_c2"] * delta**2)


def fit_process(positions, frequencies):
    gain, offset = np.polyfit(np.asarray(positions, float), np.asarray(frequencies, float), 1)
    return {"offset_hz": float(offset), "gain_hz": float(gain)}


def process_position(process, frequency):
    return (frequency - process["offset_hz"]) / process["gain_hz"]


# ------------------------------------------------------------------------------
# Local mismatch
# ------------------------------------------------------------------------------
# Each share is a relative frequency sigma: S sigma_os / VREG for the
# regulator offset, S sigma_ratio for the divider, and the ring's own.

def mismatch_sigma(sensitivity, offset_sigma_v, rail, divider_sigma, ring_sigma):
    return math.sqrt((sensitivity * offset_sigma_v / rail) ** 2
                     + (sensitivity * divider_sigma) ** 2 + ring_sigma**2)


# ------------------------------------------------------------------------------
# Counter
# ------------------------------------------------------------------------------
# CODE counts FOUT edges over 2^W CLK_REF cycles, saturating at 2^20 - 1.
# Quantization is one edge at the window's ends, and a relative CLK_REF
# error of e moves CODE by -e.

def window_s(width, clock_hz):
    return (1 << width) / clock_hz


def code(frequency, width, clock_hz):
    return min(frequency * window_s(width, clock_hz), (1 << COUNT_BITS) - 1)


def code_frequency(value, width, clock_hz):
    return value / window_s(width, clock_hz)



# ------------------------------------------------------------------------------
# Noise, an estimate
# ------------------------------------------------------------------------------
# ngspice has no periodic noise analysis. Two terms are estimated from .noise:
#
# Ring. One stage's noise current S_i at its switching point (white part)
# charges its load during each of the 2N transitions of a period, while about
# one stage switches at a time and carries the ring's mean current I. Each
# transition then moves by sigma_t^2 = S_i t_d / (2 I^2), with t_d = 1/(2 N f),
# so the period jitter is sigma_T^2 = S_i / (2 f I^2). Over a window of M = f T_w
# periods the white jitter adds up as a random walk, and the code moves by
# f sqrt(M) sigma_T. The switching point is the stage's noisiest bias, so
# this is an upper estimate. The stages' flicker noise is left out.
#
# Regulator. VREG noise S_v(f) moves the frequency by S v / VREG. The code
# averages it over the window, a sinc filter:
# sigma_code^2 = (CODE S / VREG)^2 integral S_v(f) sinc^2(pi f T_w) df.

def period_jitter_s(current_psd, frequency, ring_current_a):
    return math.sqrt(current_psd / (2.0 * frequency * ring_current_a**2))


def ring_code_noise_lsb(period_jitter, frequency, window):
    return frequency * math.sqrt(frequency * window) * period_jitter


def rail_code_noise_lsb(noise_frequency, noise_density, sensitivity, rail, code_value, window):
    noise_frequency = np.asarray(noise_frequency, float)
    density = np.asarray(noise_density, float)
    weight = np.sinc(noise_frequency * window) ** 2
    power = np.trapezoid(density**2 * weight, noise_frequency)
    return code_value * sensitivity / rail * math.sqrt(power)


def white_level(frequency, density, low, high):
    """Median of a noise density between two frequencies, its white part."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 3:
        raise ValueError(f"fewer than 3 noise points between {low:g} and {high:g} Hz")
    return float(np.median(density[band]))
