# ==============================================================================
# test_shares.py  Tests of the mismatch share split
# ==============================================================================
import math

import numpy as np
import pytest

from measure import shares


def test_sensitivity_known_answer():
    rails = np.linspace(0.950, 0.970, 40)
    frequencies = 300e6 * (rails / 0.97) ** 2.6
    assert shares.supply_sensitivity(rails, frequencies) == pytest.approx(2.6)
    assert shares.supply_sensitivity(rails[::-1], frequencies[::-1]) == pytest.approx(2.6)


def test_sensitivity_averages_period_noise():
    rng = np.random.default_rng(1)
    rails = np.linspace(0.950, 0.970, 200)
    frequencies = 300e6 * (rails / 0.97) ** 2.6 * (1 + 1e-4 * rng.standard_normal(rails.size))
    assert shares.supply_sensitivity(rails, frequencies) == pytest.approx(2.6, rel=0.01)


def test_sensitivity_garbled_fails():
    rails = np.linspace(0.950, 0.970, 40)
    frequencies = 300e6 * (rails / 0.97) ** 2.6
    with pytest.raises(ValueError, match="too little"):
        shares.supply_sensitivity(np.full(40, 0.97), frequencies)
    with pytest.raises(ValueError):
        shares.supply_sensitivity(rails[:5], frequencies[:5])
    with pytest.raises(ValueError):
        shares.supply_sensitivity(rails, np.where(rails > 0.96, math.nan, frequencies))
    with pytest.raises(ValueError):
        shares.supply_sensitivity(rails, -frequencies)
    with pytest.raises(ValueError):
        shares.supply_sensitivity(rails, frequencies[:-1])


def test_referred_frequency_removes_the_rail():
    f = 300e6 * (0.975 / 0.97) ** 3.0
    assert shares.referred_frequency(f, 0.975, 0.97, 3.0) == pytest.approx(300e6)
    assert shares.referred_frequency(300e6, 0.97, 0.975, 3.0) > 300e6
    with pytest.raises(ValueError):
        shares.referred_frequency(300e6, 0.0, 0.97, 3.0)


def test_share_sign_and_scale():
    assert shares.share_pct(1.0, 970.0, 2.6) == pytest.approx(0.26804, rel=1e-4)
    assert shares.share_pct(-1.0, 970.0, 2.6) == pytest.approx(-0.26804, rel=1e-4)
    with pytest.raises(ValueError):
        shares.share_pct(1.0, 0.0, 2.6)
