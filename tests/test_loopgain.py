# ==============================================================================
# test_loopgain.py  Loop gain extraction on a known two-pole loop
# ==============================================================================
import math
import pathlib
import re
import shutil

import numpy as np
import pytest

import pm_post
from measure.loopgain import (Tone, check_tone_plan, combine, current_loop_gain, loop_gain,
                              phase_margin, product_hits, spur_ratio_db, tone_phasors)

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


def test_negative_margin_reads_negative():
    # phase passes -180 deg before |T| reaches 1
    tones = [Tone(1e6, 2.0, -175.0), Tone(2e6, 0.5, 145.0)]
    crossing, margin = phase_margin(tones)
    assert margin == pytest.approx(-15.0, abs=1e-6)


def test_repeated_time_points_are_accepted():
    time, v_x, v_y = waveforms()
    reference = loop_gain(time, v_x, v_y, TONES, WINDOW)
    index = time.size // 2
    time = np.insert(time, index, time[index])
    v_x = np.insert(v_x, index, v_x[index])
    v_y = np.insert(v_y, index, v_y[index])
    repeated = loop_gain(time, v_x, v_y, TONES, WINDOW)
    for first, second in zip(reference, repeated):
        assert second.magnitude == pytest.approx(first.magnitude, rel=1e-6)


# ------------------------------------------------------------------------------
# Tone plan
# ------------------------------------------------------------------------------

def test_plan_of_the_bench_is_clean():
    base = 2.771e6
    tones = [multiple * base for multiple in pm_post.HARMONICS]
    assert product_hits(tones) == []
    check_tone_plan(tones, (0.621441e-6, 0.621441e-6 + 1 / base))


@pytest.mark.parametrize("multiples", [
    (1, 3, 7),    # third harmonic of the lowest tone
    (2, 3, 5),    # sum of two tones
    (3, 5, 7),    # 2 x 5 - 3
    (4, 6, 8),    # second harmonic
])
def test_plan_with_a_product_on_a_tone_raises(multiples):
    tones = [k * 1e6 for k in multiples]
    assert product_hits(tones)
    with pytest.raises(ValueError):
        check_tone_plan(tones, (0, 1e-6))


def test_plan_with_a_broken_window_raises():
    with pytest.raises(ValueError):
        check_tone_plan([2e6, 5e6, 11e6], (0, 1.1e-6))
    with pytest.raises(ValueError):
        check_tone_plan([2e6, 5e6, 11e6], (1e-6, 1e-6))
    with pytest.raises(ValueError):
        check_tone_plan([2e6, 2e6], (0, 1e-6))


# ------------------------------------------------------------------------------
# Spurs
# ------------------------------------------------------------------------------

def test_spur_ratio_of_known_lines():
    base = 1e6
    time = np.sort(np.random.default_rng(3).uniform(0, 2e-6, 60000))
    time = np.concatenate([[0.0], time, [2e-6]])
    signal = (0.97 + 3e-3 * np.cos(2 * np.pi * 2 * base * time)
              + 1e-3 * np.cos(2 * np.pi * 5 * base * time + 1.0)
              + 0.1e-3 * np.sin(2 * np.pi * 3 * base * time))
    ratio = spur_ratio_db(time, signal, [2 * base, 5 * base], (0, 1e-6), base, 8)
    assert ratio == pytest.approx(20.0, abs=0.1)
    # a larger spur on another line, from the other side
    louder = signal + 0.5e-3 * np.cos(2 * np.pi * 7 * base * time)
    ratio = spur_ratio_db(time, louder, [2 * base, 5 * base], (0, 1e-6), base, 8)
    assert ratio == pytest.approx(6.02, abs=0.1)


def test_spur_ratio_needs_tones_on_the_base():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError):
        spur_ratio_db(time, np.ones_like(time), [2.5e6], (0, 1e-6), 1e6, 8)


# ------------------------------------------------------------------------------
# Voltage and current injection combined
# ------------------------------------------------------------------------------
# The loop seen at the injection point: the driving side x loads it with ZL to
# ground, and the return side y is -G v_x behind ZS, with G chosen so that the
# return ratio G ZL / (ZS + ZL) is the two-pole loop. Node voltages and the
# current through the series source come from the circuit's own equations.
LOAD = 10e3
RATIO = 0.4 * np.exp(1j * np.radians(35))


def injection(frequency, ratio=RATIO):
    """v_x and v_y per volt of voltage injection, and the current through the
    series source from x towards y per ampere injected into y."""
    source = ratio * LOAD
    forward = true_gain(frequency) * (source + LOAD) / LOAD

    # v_x = v_y + 1, and the current from y through the source into ZL is
    # v_x / ZL = (-G v_x - v_y) / ZS
    v_x = 1 / (1 + forward + source / LOAD)
    v_y = v_x - 1

    # series source shorted, 1 A into the joined node
    node = 1 / (1 / LOAD + (1 + forward) / source)
    return v_x, v_y, -node / LOAD


def tone_waveforms(frequencies, ratio=RATIO):
    """Voltage tones of 1 mV on x, then current tones of 2 uA into y."""
    time = np.linspace(0, 4e-6, 80001)
    v_x = np.zeros(time.shape)
    v_y = np.zeros(time.shape)
    i_x = np.zeros(time.shape)
    injected = np.zeros(time.shape)
    for frequency in frequencies:
        x, y, through = injection(frequency, ratio)
        carrier = np.exp(2j * np.pi * frequency * time)
        v_x += np.real(1e-3 * carrier)
        v_y += np.real(1e-3 * y / x * carrier)
        injected += np.real(-2e-6j * carrier)
        i_x += np.real(-2e-6j * through * carrier)
    return time, v_x, v_y, i_x, injected


def test_combined_gain_is_the_loop_gain():
    frequencies = np.array([0.5e6, 1.25e6, 3e6])
    time, v_x, v_y, i_x, injected = tone_waveforms(frequencies)
    voltage = loop_gain(time, v_x, v_y, frequencies, (0, 4e-6))
    current = current_loop_gain(time, i_x, injected, frequencies, (0, 4e-6))
    for tone, frequency in zip(combine(voltage, current), frequencies):
        assert tone.gain == pytest.approx(true_gain(frequency), rel=1e-6)
    # voltage injection alone reads a different loop
    assert abs(voltage[1].gain - true_gain(1.25e6)) > 0.2 * abs(true_gain(1.25e6))


def test_current_gain_is_the_split_of_the_injected_current():
    frequency = 1.5e6
    time, _, _, i_x, injected = tone_waveforms([frequency])
    tone = current_loop_gain(time, i_x, injected, [frequency], (0, 4e-6))[0]
    # of 1 A into y, the x side takes -i_x and the y side the rest
    _, _, through = injection(frequency)
    assert tone.gain == pytest.approx((1 + through) / -through, rel=1e-6)
    # the current through the injection point with its sign turned over
    flipped = current_loop_gain(time, -i_x, injected, [frequency], (0, 4e-6))[0]
    assert abs(flipped.gain - tone.gain) > 0.5 * abs(tone.gain)
    with pytest.raises(ValueError):
        current_loop_gain(time, i_x, 0 * injected, [frequency], (0, 4e-6))


def test_combined_gain_needs_the_same_tones():
    voltage = [Tone(1e6, 3.0, -60.0), Tone(2e6, 1.5, -80.0)]
    current = [Tone(1e6, 4.0, -50.0), Tone(2.5e6, 2.0, -70.0)]
    with pytest.raises(ValueError):
        combine(voltage, current)


# ------------------------------------------------------------------------------
# Bench script on a synthetic run folder
# ------------------------------------------------------------------------------

CASES = pathlib.Path(__file__).resolve().parent / "cases"
CURRENT = 2e-6


def run_folder(folder, stopped_deg, base, ring_hz=300.37e6, ratio=RATIO):
    """A run.log and pm_tones.dat as pm.sp writes them, for the two-pole loop
    seen through an injection point with source and load impedances."""
    tones_on = 1000e-9
    voltage_window = tones_on + 1 / base
    tones_off = tones_on + 2 / base
    current_window = math.ceil(tones_off * 1e9 + 100) * 1e-9
    (folder / "run.log").write_text(
        f"pm_stopped_deg = {stopped_deg}\n"
        f"tone_base_khz = {base / 1e3:g}\n"
        f"tone_on_ns = {tones_on * 1e9:g}\n"
        f"window_v_ns = {voltage_window * 1e9:.6f}\n"
        f"window_i_ns = {current_window * 1e9:g}\n"
        f"tone_off_ns = {tones_off * 1e9:.6f}\n"
        f"tone_current_ua = {CURRENT * 1e6:g}\n")
    time = np.arange(voltage_window - 2e-9, current_window + 1 / base + 2e-9, 40e-12)
    v_x = np.full(time.shape, 0.97)
    v_y = np.full(time.shape, 0.97)
    i_x = np.zeros(time.shape)
    voltage_on = time < tones_off
    for multiple in pm_post.HARMONICS:
        frequency = multiple * base
        x, y, through = injection(frequency, ratio)
        response = y / x * 1e-3
        v_x += np.where(voltage_on, 1e-3 * np.cos(2 * np.pi * frequency * time), 0)
        v_y += np.where(voltage_on, abs(response) * np.cos(2 * np.pi * frequency * time
                                                           + np.angle(response)), 0)
        # the injected current is CURRENT sin(2 pi f (t - tones_on)) from tones_off,
        # whose phasor is -j CURRENT e^(-j 2 pi f tones_on) against cos(2 pi f t)
        injected = -1j * CURRENT * np.exp(-2j * np.pi * frequency * tones_on)
        current = injected * through
        i_x += np.where(voltage_on, 0, abs(current) * np.cos(2 * np.pi * frequency * time
                                                             + np.angle(current)))
        v_y += np.where(voltage_on, 0, 0.5e-3 * np.cos(2 * np.pi * frequency * time))
    ring = 0.97 * (np.sin(2 * np.pi * ring_hz * time) > 0)
    columns = [time, v_x, time, v_y, time, i_x, time, ring]
    np.savetxt(folder / "pm_tones.dat", np.column_stack(columns), fmt="%.12e")

    # ring start: 20 mV dip, 2 mV overshoot
    time = np.arange(0.0, 0.5e-6, 10e-12)
    after = time - pm_post.RING_START
    vreg = np.interp(after, [0.0, 50e-9, 100e-9, 200e-9], [0.97, 0.95, 0.972, 0.97])
    ring = np.where(after > 0, 0.97 * (np.sin(2 * np.pi * ring_hz * after) > 0), 0.0)
    np.savetxt(folder / "pm_start.dat", np.column_stack([time, vreg, time, ring]), fmt="%.12e")


def figures(text):
    return dict((name.strip(), float(value)) for name, value in
                (line.split("=") for line in text.splitlines() if "=" in line))


def bench_base():
    crossing, _ = true_margin()
    return 1e3 * math.floor(crossing / math.sqrt(20) / 1e3)


@pytest.mark.parametrize("stopped_deg", [80.0, 30.0])
def test_bench_script_takes_the_worse_margin(tmp_path, monkeypatch, capsys, stopped_deg):
    run_folder(tmp_path, stopped_deg, bench_base())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    pm_post.main()
    printed = figures(capsys.readouterr().out)
    true_crossing, true_pm = true_margin()
    assert printed["ugf_ring_mhz"] == pytest.approx(true_crossing / 1e6, rel=0.01)
    assert printed["pm_ring_deg"] == pytest.approx(true_pm, abs=0.5)
    assert abs(printed["pm_ring_voltage_deg"] - true_pm) > 2.0
    assert printed["tone_spacing"] == pytest.approx(1.25)
    assert printed["pm_deg"] == pytest.approx(min(stopped_deg, printed["pm_ring_deg"]), abs=0.01)
    assert printed["ring_mhz"] == pytest.approx(300.37, rel=1e-3)
    assert printed["start_overshoot_pct"] == pytest.approx(10.0, abs=0.5)


def test_bench_script_fails_without_a_bracket(tmp_path, monkeypatch, capsys):
    # tones at 8 and 10 MHz, both above the crossover
    run_folder(tmp_path, 80.0, 2e6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as failure:
        pm_post.main()
    assert failure.value.code not in (0, None)
    assert "pm_deg" not in capsys.readouterr().out


@pytest.mark.parametrize("damage", ["no_data", "garbled_data", "no_figure", "ring_stalled",
                                    "tones_off_elsewhere", "current_window_early",
                                    "ring_stops_midway", "no_start_data"])
def test_bench_script_fails_on_bad_input(tmp_path, monkeypatch, capsys, damage):
    base = bench_base()
    run_folder(tmp_path, 80.0, base)
    log = (tmp_path / "run.log").read_text()
    if damage == "no_data":
        (tmp_path / "pm_tones.dat").unlink()
    elif damage == "garbled_data":
        shutil.copy(CASES / "pm_tones_garbled.dat", tmp_path / "pm_tones.dat")
    elif damage == "no_figure":
        (tmp_path / "run.log").write_text(log.replace("pm_stopped_deg", "pm_stopped"))
    elif damage == "tones_off_elsewhere":
        (tmp_path / "run.log").write_text(log.replace("tone_off_ns = ", "tone_off_ns = 1"))
    elif damage == "current_window_early":
        early = re.sub(r"window_i_ns = .*", "window_i_ns = 1100", log)
        (tmp_path / "run.log").write_text(early)
    elif damage == "ring_stops_midway":
        data = np.loadtxt(tmp_path / "pm_tones.dat")
        data[data[:, 0] > 1.1e-6, 7] = 0.0
        np.savetxt(tmp_path / "pm_tones.dat", data, fmt="%.12e")
    elif damage == "ring_stalled":
        run_folder(tmp_path, 80.0, base, ring_hz=5e6)
    elif damage == "no_start_data":
        (tmp_path / "pm_start.dat").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as failure:
        pm_post.main()
    assert failure.value.code not in (0, None)
    assert "pm_deg" not in capsys.readouterr().out
