# ==============================================================================
# test_settle.py  Tests of the settling measurement
# ==============================================================================
import numpy as np
import pytest

from measure import settle


def chirp(f_start, f_end, tau, duration, step=5e-12):
    """A clock whose frequency relaxes exponentially from f_start to f_end."""
    time = np.arange(0.0, duration, step)
    f = f_end + (f_start - f_end) * np.exp(-time / tau)
    phase = np.cumsum(f) * step
    return time, 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * phase))


def test_exponential_settling_known_answer():
    # 20% low relaxing with tau = 200 ns: 1% reached at tau ln 20 = 599 ns
    time, value = chirp(160e6, 200e6, 200e-9, 2e-6)
    stamps, frequencies = settle.period_frequency(time, value, 0.6)
    settled = settle.settling_time(stamps, frequencies, 0.0, 200e6)
    assert settled == pytest.approx(200e-9 * np.log(20), abs=15e-9)


def test_settling_from_above_and_below_agree():
    low = settle.period_frequency(*chirp(160e6, 200e6, 200e-9, 2e-6), 0.6)
    high = settle.period_frequency(*chirp(240e6, 200e6, 200e-9, 2e-6), 0.6)
    t_low = settle.settling_time(*low, 0.0, 200e6)
    t_high = settle.settling_time(*high, 0.0, 200e6)
    assert t_low == pytest.approx(t_high, abs=15e-9)


def test_late_excursion_counts():
    stamps = np.arange(1, 11) * 1e-7
    frequencies = np.full(10, 100e6)
    frequencies[6] = 103e6
    assert settle.settling_time(stamps, frequencies, 0.0, 100e6) == pytest.approx(8e-7)


def test_start_offset_subtracted():
    stamps = np.arange(1, 11) * 1e-7
    frequencies = np.full(10, 100e6)
    frequencies[:3] = 50e6
    assert settle.settling_time(stamps, frequencies, 1e-7, 100e6) == pytest.approx(3e-7)


def test_unsettled_or_garbled_fails():
    stamps = np.arange(1, 5) * 1e-7
    with pytest.raises(ValueError):
        settle.settling_time(stamps, [1.0, 1.0, 1.0, 2.0], 0.0, 1.0)
    with pytest.raises(ValueError):
        settle.settling_time(stamps, [1.0, np.nan, 1.0, 1.0], 0.0, 1.0)
    with pytest.raises(ValueError):
        settle.settling_time([], [], 0.0, 1.0)
    with pytest.raises(ValueError):
        settle.period_frequency([0.0, 1.0], [0.0, 1.0], 0.5)


def test_peak_frequency_known_answer_in_both_orders():
    slow = np.full(40, 2e-9)
    fast = np.full(8, 1.6e-9)
    early = np.concatenate([[0.0], np.cumsum(np.concatenate([fast, slow]))])
    late = np.concatenate([[0.0], np.cumsum(np.concatenate([slow, fast]))])
    assert settle.peak_frequency(early) == pytest.approx(625e6)
    assert settle.peak_frequency(late) == pytest.approx(625e6)
    assert settle.peak_frequency(late, periods=4) == pytest.approx(625e6)


def test_peak_frequency_garbled_fails():
    with pytest.raises(ValueError):
        settle.peak_frequency(np.arange(5) * 1e-9)
    with pytest.raises(ValueError):
        settle.peak_frequency([0.0, 2e-9, 1e-9] + [3e-9 + k * 1e-9 for k in range(10)])
    with pytest.raises(ValueError):
        settle.peak_frequency([])


def rail(overshoot, ripple=0.005, step=2e-12):
    """A rail that dips 20 mV after a 1 GHz clock starts at 10 ns, then overshoots."""
    time = np.arange(0.0, 200e-9, step)
    after = time - 10e-9
    supply = np.interp(after, [0.0, 20e-9, 40e-9, 60e-9], [1.0, 0.98, 1.0 + overshoot, 1.0])
    running = after > 0
    clock = np.where(running, 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * 1e9 * after)), 0.0)
    supply = supply + np.where(running, ripple * np.sin(2 * np.pi * 1e9 * after), 0.0)
    return time, supply, clock


def test_start_overshoot_known_answer_despite_ripple():
    assert settle.start_overshoot(*rail(0.004), 0.6, 10e-9) == pytest.approx(20.0, abs=0.5)
    assert settle.start_overshoot(*rail(0.001), 0.6, 10e-9) == pytest.approx(5.0, abs=0.5)


def test_start_overshoot_without_overshoot_reads_zero():
    time, supply, clock = rail(0.0)
    assert settle.start_overshoot(time, supply, clock, 0.6, 10e-9) == pytest.approx(0.0, abs=0.2)


def test_start_overshoot_rising_rail_or_garbled_fails():
    time, supply, clock = rail(0.004)
    with pytest.raises(ValueError):
        settle.start_overshoot(time, 2.0 - supply, clock, 0.6, 10e-9)
    with pytest.raises(ValueError):
        settle.start_overshoot(time, supply, clock, 0.6, 190e-9)
    with pytest.raises(ValueError):
        settle.start_overshoot(time[:-1], supply, clock, 0.6, 10e-9)
    with pytest.raises(ValueError):
        settle.start_overshoot(time, np.full_like(supply, np.nan), clock, 0.6, 10e-9)
