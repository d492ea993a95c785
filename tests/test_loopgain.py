# ==============================================================================
# test_loopgain.py  Loop gain extraction on a known two-pole loop
# ==============================================================================
import math

import numpy as np
import pytest

from measure.loopgain import Tone, loop_gain, phase_margin, tone_phasors

# two-pole loop: DC gain 1000, poles at 1 kHz and 2 MHz
GAIN = 1000.0
POLE1 = 1e3
POLE2 = 2e6
BASE = 100e3
TONES = np.array([3, 6, 10, 15, 20]) * BASE
WINDOW = (20e-6, 30e-6)


def true_gain(frequency):
    s = 2j * np.pi * np.asarray(frequency)
    return GAIN / ((1 + s / (2 * np.pi * POLE1)) * (1 + s / (2 * np.pi * POLE2)))


def true_margin():
    # solve |T| = 1 on a fine grid, then read the phase there
    grid = np.logspace(5, 8, 200001)
    magnitude = np.abs(true_gain(grid))
    crossing = grid[np.argmin(np.abs(magnitude - 1))]
    return crossing, 180 + math.degrees(np.angle(true_gain(crossing)))


def waveforms(seed=1):
    """v_x carries the tones, v_y = -T v_x, on an uneven time grid with ripple."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.05e-9, 0.35e-9, 170000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= 32e-6]
    amplitudes = 1e-3 * (1 + np.arange(TONES.size))
    phases = rng.uniform(0, 2 * np.pi, TONES.size)
    v_x = np.full(time.shape, 1.0)
    v_y = np.full(time.shape, 1.0)
    for frequency, amplitude, phase in zip(TONES, amplitudes, phases):
        v_x = v_x + amplitude * np.cos(2 * np.pi * frequency * time + phase)
        response = -true_gain(frequency) * amplitude
        v_y = v_y + abs(response) * np.cos(2 * np.pi * frequency * time + phase + np.angle(response))
    # ring ripple near 250 MHz on both sides, no whole number of periods in the window
    ripple = 2e-3 * np.sin(2 * np.pi * 250.37e6 * time)
    return time, v_x + ripple, v_y + ripple


def test_gain_at_each_tone():
    time, v_x, v_y = waveforms()
    tones = loop_gain(time, v_x, v_y, TONES, WINDOW)
    for tone in tones:
        expected = true_gain(tone.frequency)
        assert tone.magnitude == pytest.approx(abs(expected), rel=0.01)
        assert tone.phase_deg == pytest.approx(math.degrees(np.angle(expected)), abs=0.5)


def test_phase_margin_of_two_pole_loop():
    time, v_x, v_y = waveforms()
    crossing, margin = phase_margin(loop_gain(time, v_x, v_y, TONES, WINDOW))
    true_crossing, true_pm = true_margin()
    assert crossing == pytest.approx(true_crossing, rel=0.03)
    assert margin == pytest.approx(true_pm, abs=1.0)
    assert 40 < margin < 70


def test_swapped_nodes_are_caught():
    time, v_x, v_y = waveforms()
    tones = loop_gain(time, v_y, v_x, TONES, WINDOW)
    # 1/T has its magnitude rising through 1, so no crossover is found
    with pytest.raises(ValueError):
        phase_margin(tones)


def test_sign_and_factor_of_two_move_the_result():
    time, v_x, v_y = waveforms()
    reference = phase_margin(loop_gain(time, v_x, v_y, TONES, WINDOW))
    inverted = loop_gain(time, v_x, 2.0 - v_y, TONES, WINDOW)
    assert inverted[0].phase_deg == pytest.approx(
        math.degrees(np.angle(-true_gain(TONES[0]))), abs=0.5)
    doubled = phase_margin(loop_gain(time, v_x, 2 * v_y, TONES, WINDOW))
    assert doubled[0] > 1.3 * reference[0]
    assert doubled[1] < reference[1] - 5


def test_single_tone_amplitude():
    time = np.linspace(0, 10e-6, 5001)
    signal = 0.3 + 2e-3 * np.cos(2 * np.pi * 1e6 * time - 0.4)
    phasor = tone_phasors(time, signal, [1e6], (0, 10e-6))[0]
    assert abs(phasor) == pytest.approx(2e-3, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(-0.4, abs=1e-3)


def test_margin_from_given_tones_in_either_order():
    tones = [Tone(1e6, 2.0, -100.0), Tone(2e6, 0.5, -140.0)]
    forward = phase_margin(tones)
    backward = phase_margin(tones[::-1])
    assert forward == backward
    assert forward[0] == pytest.approx(math.sqrt(2) * 1e6, rel=1e-6)
    assert forward[1] == pytest.approx(60.0, abs=1e-6)


@pytest.mark.parametrize("case", [
    "empty", "nan", "length", "window_not_whole", "window_outside",
    "time_backwards", "no_tone", "negative_frequency",
])
def test_bad_input_raises(case):
    time, v_x, v_y = waveforms()
    frequencies, window = TONES, WINDOW
    if case == "empty":
        v_x = np.array([])
    elif case == "nan":
        v_y = v_y.copy()
        v_y[100] = np.nan
    elif case == "length":
        v_y = v_y[:-5]
    elif case == "window_not_whole":
        window = (20e-6, 30.37e-6)
    elif case == "window_outside":
        window = (25e-6, 35e-6)
    elif case == "time_backwards":
        time = time.copy()
        time[50], time[51] = time[51], time[50]
    elif case == "no_tone":
        v_x = np.ones_like(v_x)
    elif case == "negative_frequency":
        frequencies = -TONES
    with pytest.raises(ValueError):
        loop_gain(time, v_x, v_y, frequencies, window)


def test_no_crossover_raises():
    with pytest.raises(ValueError):
        phase_margin([Tone(1e5, 10.0, -20.0), Tone(1e6, 3.0, -60.0)])
    with pytest.raises(ValueError):
        phase_margin([Tone(1e5, 10.0, -20.0)])
