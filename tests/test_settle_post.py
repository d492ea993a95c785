# ==============================================================================
# test_settle_post.py  Settle bench script on synthetic records
# ==============================================================================
import math

import numpy as np
import pytest

import settle_post

ENABLE = 20.05e-9
FINAL = 300e6
VDDD = 1.2


def record_folder(folder, end, settle_at, tau, drift=0.0):
    """FOUT whose frequency decays towards FINAL from above, 1% off at SETTLE_AT.

    DRIFT adds a linear change of frequency over the whole record, as a rail
    still moving would.
    """
    step = 1e-12
    time = np.arange(0.0, end, step)
    after = np.maximum(time - ENABLE, 0.0)
    excess = 0.01 * np.exp(-(after - settle_at) / tau)
    frequency = FINAL * (1 + np.minimum(excess, 0.5) + drift * time / end)
    phase = np.cumsum(frequency) * step

    # two points at every edge, 10 ps apart
    rising = np.searchsorted(phase, np.arange(1, math.floor(phase[-1])))
    falling = np.searchsorted(phase, np.arange(1, math.floor(phase[-1])) - 0.5)
    stamps = np.concatenate([time[rising] - 5e-12, time[rising] + 5e-12,
                             time[falling] - 5e-12, time[falling] + 5e-12])
    levels = np.concatenate([np.zeros(rising.size), np.full(rising.size, VDDD),
                             np.full(falling.size, VDDD), np.zeros(falling.size)])
    order = np.argsort(stamps, kind="stable")
    columns = np.column_stack([np.concatenate([[0.0], stamps[order], [time[-1]]]),
                               np.concatenate([[0.0], levels[order], [levels[order][-1]]])])
    np.savetxt(folder / "settle.txt", columns, fmt="%.15e")
    (folder / "enable.txt").write_text(f"enable = {ENABLE:.6e}\n")


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    settle_post.main()
    return dict((name.strip(), float(value)) for name, value in
                (line.split("=") for line in capsys.readouterr().out.splitlines()))


def test_short_record_settled_early(tmp_path, monkeypatch, capsys):
    record_folder(tmp_path, 4.02e-6, 3.0e-6, 0.35e-6)
    printed = run(tmp_path, monkeypatch, capsys)
    # the final frequency of a 4 us record still holds about 0.06% of the decay
    assert printed["settle_us"] == pytest.approx(3.0, abs=0.05)
    assert printed["f_final_mhz"] == pytest.approx(300.0, rel=1e-3)
    assert abs(printed["f_drift_pct"]) < 0.2


def test_short_record_settled_late_fails(tmp_path, monkeypatch, capsys):
    record_folder(tmp_path, 4.02e-6, 3.7e-6, 0.15e-6)
    with pytest.raises(SystemExit) as failure:
        run(tmp_path, monkeypatch, capsys)
    assert failure.value.code not in (0, None)
    assert "settle_us" not in capsys.readouterr().out


def test_full_record_decides_up_to_the_limit(tmp_path, monkeypatch, capsys):
    record_folder(tmp_path, 5.57e-6, 4.95e-6, 0.1e-6)
    printed = run(tmp_path, monkeypatch, capsys)
    assert printed["settle_us"] == pytest.approx(4.95, abs=0.05)


def test_full_record_settled_past_the_limit_fails(tmp_path, monkeypatch, capsys):
    record_folder(tmp_path, 5.57e-6, 5.2e-6, 0.05e-6)
    with pytest.raises(SystemExit) as failure:
        run(tmp_path, monkeypatch, capsys)
    assert "settle_us" not in capsys.readouterr().out


def test_drifting_record_fails(tmp_path, monkeypatch, capsys):
    record_folder(tmp_path, 4.02e-6, 3.0e-6, 0.35e-6, drift=0.1)
    with pytest.raises(SystemExit) as failure:
        run(tmp_path, monkeypatch, capsys)
    assert "drifts" in str(failure.value.code)


def test_record_ending_early_fails(tmp_path, monkeypatch, capsys):
    record_folder(tmp_path, 3.5e-6, 2.5e-6, 0.1e-6)
    with pytest.raises(SystemExit) as failure:
        run(tmp_path, monkeypatch, capsys)
    assert "ends" in str(failure.value.code)
