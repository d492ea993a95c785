# ==============================================================================
# test_runlog.py  Tests of the run-log reader
# ==============================================================================
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
from measure import runlog  # noqa: E402

LOG = """offset_mv = 0.5
vtap_mv    = 970.1
offset_mv = -1.25e-1
pm_stopped_deg = 52.5 deg
"""


def test_last_value_wins():
    assert runlog.value(LOG, "offset_mv") == pytest.approx(-0.125)


def test_aligned_value():
    assert runlog.value(LOG, "vtap_mv") == pytest.approx(970.1)


def test_missing_name_fails():
    with pytest.raises(ValueError):
        runlog.value(LOG, "step_overshoot_pct")


def test_trailing_text_is_not_a_value():
    with pytest.raises(ValueError):
        runlog.value(LOG, "pm_stopped_deg")
