# ==============================================================================
# test_ring_search.py  Tests of the ring search figures
# ==============================================================================
import math

import numpy as np
import pytest

from measure import ring_search


# ------------------------------------------------------------------------------
# Device ZTC point
# ------------------------------------------------------------------------------

def test_ztc_voltage_known_crossing():
    voltage = np.linspace(0.4, 1.2, 81)
    cold = 1e-5 * voltage
    hot = 2e-5 * voltage - 7e-6
    # hot equals cold where 1e-5 v = 7e-6, so at 0.7 V
    assert ring_search.ztc_voltage(voltage, cold, hot) == pytest.approx([0.7], abs=1e-9)


def test_ztc_voltage_swapped_temperatures_same_point():
    voltage = np.linspace(0.4, 1.2, 81)
    cold = 1e-5 * voltage
    hot = 2e-5 * voltage - 7e-6
    assert ring_search.ztc_voltage(voltage, hot, cold) == pytest.approx([0.7], abs=1e-9)


def test_ztc_voltage_none_when_curves_do_not_cross():
    voltage = np.linspace(0.3, 1.2, 10)
    assert ring_search.ztc_voltage(voltage, voltage, 2 * voltage) == []


@pytest.mark.parametrize("voltage, cold, hot", [
    ([0.3, 0.2, 0.4], [1, 2, 3], [3, 2, 1]),
    ([0.3, 0.4], [1, 2, 3], [3, 2, 1]),
    ([0.3, 0.4, 0.5], [1, float("nan"), 3], [3, 2, 1]),
    ([0.3], [1], [2]),
])
def test_ztc_voltage_rejects_garbled_input(voltage, cold, hot):
    with pytest.raises(ValueError):
        ring_search.ztc_voltage(voltage, cold, hot)


# ------------------------------------------------------------------------------
# Ring figures
# ------------------------------------------------------------------------------

def test_mean_over_square_wave_whole_periods():
    time = np.linspace(0, 10e-9, 10001)
    value = np.where((time % 1e-9) < 0.25e-9, 40e-6, 0.0)
    assert ring_search.mean_over(time, value, 2e-9, 6e-9) == pytest.approx(10e-6, rel=2e-3)


def test_mean_over_ramp_window_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 2.0, 3.0])
    assert ring_search.mean_over(time, value, 0.5, 2.5) == pytest.approx(1.5)


@pytest.mark.parametrize("start, stop", [(2.0, 1.0), (-1.0, 1.0), (1.0, 4.0)])
def test_mean_over_rejects_bad_window(start, stop):
    time = np.array([0.0, 1.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        ring_search.mean_over(time, time, start, stop)


def test_mean_over_rejects_backward_time():
    with pytest.raises(ValueError):
        ring_search.mean_over([0.0, 2.0, 1.0], [1.0, 1.0, 1.0], 0.0, 1.0)


def test_supply_sensitivity_power_law():
    # f = k V^4 gives S = 4 exactly
    f = lambda v: 3e8 * v ** 4
    assert ring_search.supply_sensitivity(0.64, f(0.64), 0.66, f(0.66)) == pytest.approx(4.0)


def test_supply_sensitivity_sign_and_order():
    assert ring_search.supply_sensitivity(0.6, 2e8, 0.7, 1e8) < 0
    with pytest.raises(ValueError):
        ring_search.supply_sensitivity(0.7, 1e8, 0.6, 2e8)
    with pytest.raises(ValueError):
        ring_search.supply_sensitivity(0.6, 0.0, 0.7, 1e8)


def test_discrimination_known_answer():
    assert ring_search.discrimination(220e6, 120e6, [4e6, 20e6, 10e6]) == pytest.approx(5.0)


def test_discrimination_takes_largest_span_in_any_order():
    spans = [4e6, 20e6, 10e6]
    for order in (spans, spans[::-1], [20e6, 4e6, 10e6]):
        assert ring_search.discrimination(220e6, 120e6, order) == pytest.approx(5.0)


def test_discrimination_swapped_corners_goes_negative():
    assert ring_search.discrimination(120e6, 220e6, [20e6]) == pytest.approx(-5.0)


@pytest.mark.parametrize("spans", [[], [0.0, 1e6], [float("nan")], [-1e6]])
def test_discrimination_rejects_bad_spans(spans):
    with pytest.raises(ValueError):
        ring_search.discrimination(220e6, 120e6, spans)


def test_stages_for_limit():
    # 5 stages at 1 GHz: 13 stages give 385 MHz, 11 give 455 MHz
    assert ring_search.stages_for(1e9, 5, 400e6) == 13
    assert ring_search.stages_for(100e6, 5, 400e6) == 3
    assert ring_search.stages_for(100e6, 5, 400e6, lowest=5) == 5
    assert ring_search.stages_for(3e9, 5, 400e6) is None


# ------------------------------------------------------------------------------
# Choice
# ------------------------------------------------------------------------------

def candidate(name, tc_tt, tc_ss, tc_ff, discrimination, current, usable=True):
    return {"name": name, "tc_tt": tc_tt, "tc_ss": tc_ss, "tc_ff": tc_ff,
            "discrimination": discrimination, "current": current, "usable": usable}


def test_choose_prefers_tc_then_discrimination_then_current():
    first = candidate("a", 100, 700, 600, 4.0, 10)
    second = candidate("b", 100, 750, 600, 4.5, 20)
    third = candidate("c", 100, 750, 600, 4.5, 5)
    fails = candidate("d", 100, 900, 600, 9.0, 1)
    for pool in ([first, second, third, fails], [fails, third, second, first]):
        best, met = ring_search.choose(pool)
        assert best["name"] == "c" and met


def test_choose_worst_corner_is_any_corner():
    slow = candidate("slow", 100, 900, 100, 5.0, 1)
    fast = candidate("fast", 100, 100, 850, 5.0, 1)
    best, met = ring_search.choose([slow, fast])
    assert best["name"] == "fast" and not met
    best, met = ring_search.choose([fast, slow])
    assert best["name"] == "fast" and not met


def test_choose_skips_unusable_and_fails_when_empty():
    good = candidate("good", 100, 500, 500, 3.0, 10)
    better = candidate("better", 100, 500, 500, 6.0, 10, usable=False)
    assert ring_search.choose([better, good])[0]["name"] == "good"
    with pytest.raises(ValueError):
        ring_search.choose([better])
