# ==============================================================================
# test_edges.py  Tests of the edge and TC measurements
# ==============================================================================
import numpy as np
import pytest

from measure import edges


def square(frequency, duration, step=1e-12, low=0.0, high=1.2, rise=20e-12):
    time = np.arange(0.0, duration, step)
    phase = (time * frequency) % 1.0
    ramp = np.clip(phase * (1 / frequency) / rise, 0, 1)
    fall = np.clip((phase - 0.5) * (1 / frequency) / rise, 0, 1)
    value = np.where(phase < 0.5, ramp, 1 - fall)
    return time, low + (high - low) * value


# ------------------------------------------------------------------------------
# Crossings and counts
# ------------------------------------------------------------------------------

def test_crossing_times_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert edges.crossings(time, value, 0.25) == pytest.approx([0.25, 2.25])
    assert edges.crossings(time, value, 0.25, rising=False) == pytest.approx([1.75])


def test_count_rising_edges_in_window():
    time, value = square(200e6, 200e-9)
    # rising edges sit at k x 5 ns, each 10 ps past its start
    assert edges.count_edges(time, value, 0.6, 10e-9, 110e-9) == 20
    assert edges.count_edges(time, value, 0.6, 0.0, 200e-9, rising=False) == 40


def test_frequency_of_square_wave():
    time, value = square(250e6, 400e-9)
    assert edges.frequency(time, value, 0.6, periods=64) == pytest.approx(250e6, rel=1e-6)


def test_frequency_needs_enough_periods():
    time, value = square(100e6, 100e-9)
    with pytest.raises(ValueError):
        edges.frequency(time, value, 0.6, periods=64)


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        edges.crossings([0.0, 1.0, 0.5], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(ValueError):
        edges.crossings([0.0, 1.0], [0.0, float("nan")], 0.5)
    with pytest.raises(ValueError):
        edges.count_edges([0.0, 1.0], [0.0, 1.0], 0.5, 1.0, 0.0)


def test_period_means_of_a_ramp():
    time = np.linspace(0.0, 10.0, 1001)
    means = edges.period_means(time, 2.0 * time, [1.0, 3.0, 4.0])
    assert means == pytest.approx([4.0, 7.0])


def test_period_means_refuse_bad_edges():
    time = np.linspace(0.0, 10.0, 101)
    with pytest.raises(ValueError):
        edges.period_means(time, time, [3.0, 3.0])
    with pytest.raises(ValueError):
        edges.period_means(time, time, [1.0, 11.0])
    with pytest.raises(ValueError):
        edges.period_means(time, time, [1.0])


# ------------------------------------------------------------------------------
# Box TC
# ------------------------------------------------------------------------------

def test_box_tc_known_answer():
    temperatures = [-40, 0, 27, 60, 125]
    frequencies = [101.0, 100.5, 100.0, 100.2, 100.33]
    # (101 - 100) / (100 x 165) = 60.6 ppm/C
    assert edges.box_tc_ppm(temperatures, frequencies) == pytest.approx(1e6 / 16500)


def test_box_tc_uses_f27_not_extremes():
    temperatures = [-40, 27, 125]
    assert edges.box_tc_ppm(temperatures, [90.0, 100.0, 110.0]) == pytest.approx(20 / 16500 * 1e6)
    assert edges.box_tc_ppm(temperatures, [110.0, 100.0, 90.0]) == pytest.approx(20 / 16500 * 1e6)


def test_box_tc_needs_27():
    with pytest.raises(ValueError):
        edges.box_tc_ppm([-40, 25, 125], [1.0, 1.0, 1.0])
    with pytest.raises(ValueError):
        edges.box_tc_ppm([-40, 27, 125], [1.0, 0.0, 1.0])


def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0.1 0 0.2\n1e-9 0.3 1e-9 0.4\n")
    time, first, second = edges.read_wrdata(path, 2)
    assert time == pytest.approx([0, 1e-9])
    assert second == pytest.approx([0.2, 0.4])
    with pytest.raises(ValueError):
        edges.read_wrdata(path, 3)
    single = tmp_path / "single.txt"
    single.write_text("0 0.1 0.2 0.3\n1e-9 0.4 0.5 0.6\n")
    time, first, second, third = edges.read_wrdata(single, 3, single_scale=True)
    assert third == pytest.approx([0.3, 0.6])
    with pytest.raises(ValueError):
        edges.read_wrdata(single, 2, single_scale=True)
    (tmp_path / "bad.txt").write_text("0 x\n")
    with pytest.raises(ValueError):
        edges.read_wrdata(tmp_path / "bad.txt", 1)
    with pytest.raises(ValueError):
        edges.read_wrdata(tmp_path / "missing.txt", 1)


# ------------------------------------------------------------------------------
# Drift and fitted extremes
# ------------------------------------------------------------------------------

def chirp(start, end, duration, step=1e-12, level=1.2):
    """Square wave whose frequency moves linearly from start to end."""
    time = np.arange(0.0, duration, step)
    phase = start * time + 0.5 * (end - start) / duration * time ** 2
    return time, np.where(phase % 1.0 < 0.5, level, 0.0)


def test_drift_of_a_steady_clock_is_zero():
    time, value = square(250e6, 200e-9)
    assert edges.frequency_drift(time, value, 0.6, periods=32) == pytest.approx(0.0, abs=1e-5)


def test_drift_follows_a_chirp():
    # 0.5% over the whole record, so about 0.32% over its last 32 of 50 periods
    time, value = chirp(250e6, 251.25e6, 200e-9)
    drift = edges.frequency_drift(time, value, 0.6, periods=32)
    assert drift == pytest.approx(0.005 * 128e-9 / 200e-9, rel=0.05)
    falling = chirp(251.25e6, 250e6, 200e-9)
    assert edges.frequency_drift(*falling, 0.6, periods=32) == pytest.approx(-drift, rel=0.05)


def test_settled_frequency_refuses_a_drifting_record():
    time, value = chirp(250e6, 251.25e6, 200e-9)
    with pytest.raises(ValueError):
        edges.settled_frequency(time, value, 0.6, periods=32)
    steady = square(250e6, 200e-9)
    frequency, drift = edges.settled_frequency(*steady, 0.6, periods=32)
    assert frequency == pytest.approx(250e6, rel=1e-6)


def test_settled_drift_passes_below_the_limit():
    # 0.25% over the whole record, about 0.16% over its last 32 periods
    time, value = chirp(250e6, 250.625e6, 200e-9)
    drift = edges.settled_drift(time, value, 0.6, periods=32)
    assert 0 < drift < edges.DRIFT_LIMIT


def test_fitted_extremes_find_a_peak_between_points():
    points = [-40.0, -5.0, 27.0, 60.0, 95.0, 125.0]
    curve = [100.0 - 1e-3 * (t - 40.0) ** 2 for t in points]
    fmax, fmin = edges.fitted_extremes(points, curve, 3, -40.0, 125.0, 1.0)
    assert fmax == pytest.approx(100.0, abs=1e-6)
    assert max(curve) < 100.0
    assert fmin == pytest.approx(min(curve))


def test_fitted_extremes_keep_the_points():
    # a point above the fitted curve still counts
    points = [0.0, 1.0, 2.0, 3.0]
    frequencies = [1.0, 1.0, 1.5, 1.0]
    fmax, fmin = edges.fitted_extremes(points, frequencies, 1, 0.0, 3.0, 0.1)
    assert fmax == 1.5
    assert fmin == 1.0


def test_fitted_extremes_refuse_a_short_range():
    with pytest.raises(ValueError):
        edges.fitted_extremes([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 2, -1.0, 2.0, 0.1)
    with pytest.raises(ValueError):
        edges.fitted_extremes([0.0, 1.0], [1.0, 1.0], 2, 0.0, 1.0, 0.1)


def test_fitted_box_tc_of_a_parabola():
    points = [-40.0, -5.0, 27.0, 60.0, 95.0, 125.0]
    curve = [100.0 - 1e-3 * (t - 40.0) ** 2 for t in points]
    tc, fmax, fmin = edges.box_tc_fitted_ppm(points, curve)
    assert fmin == pytest.approx(100.0 - 1e-3 * 85.0 ** 2)
    assert tc == pytest.approx((fmax - fmin) / (curve[2] * 165.0) * 1e6)
