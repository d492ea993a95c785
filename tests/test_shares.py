# ==============================================================================
# test_shares.py  Tests of the mismatch share split
# ==============================================================================
import math

import pytest

from measure import shares


def test_sensitivity_known_answer_in_both_orders():
    f = lambda v: 300e6 * (v / 0.97) ** 2.6
    assert shares.supply_sensitivity(f(0.97), f(0.98), 0.97, 0.98) == pytest.approx(2.6)
    assert shares.supply_sensitivity(f(0.98), f(0.97), 0.98, 0.97) == pytest.approx(2.6)


def test_sensitivity_garbled_fails():
    with pytest.raises(ValueError):
        shares.supply_sensitivity(1.0, 1.1, 0.97, 0.97)
    with pytest.raises(ValueError):
        shares.supply_sensitivity(1.0, math.nan, 0.97, 0.98)
    with pytest.raises(ValueError):
        shares.supply_sensitivity(-1.0, 1.0, 0.97, 0.98)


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
