# ==============================================================================
# test_return_ratio.py  Injected loop gain of a known loop in ngspice
# ==============================================================================
import math
import pathlib
import re
import subprocess

import numpy as np
import pytest

import pm_post
from measure import edges, runlog
from measure.loopgain import combine, current_loop_gain, loop_gain, phase_margin

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CIRCUIT = CASES / "known_loop.spice"
CIRCUIT_RHP = CASES / "known_loop_rhp.spice"
RETURN_RATIO = ROOT / "benches" / "return_ratio.spice"

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def parameters(path):
    values = {}
    for name, number, suffix in re.findall(r"^\.param\s+(\w+)\s*=\s*(-?[0-9.]+)([a-z]*)\s*$",
                                           path.read_text(), re.MULTILINE):
        values[name] = float(number) * SUFFIXES.get(suffix, 1.0)
    return values


def return_node(p, s):
    """Z / (rsource + Z), the return side's divider into the input load."""
    node = 1 / (1 / p["rinput"] + s * (p["cinput"] + p["creturn"]))
    return node / (p["rsource"] + node)


def return_ratio(frequency):
    p = parameters(CIRCUIT)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return p["gain"] / (1 + s * p["rpole"] * p["cpole"]) * return_node(p, s)


def return_ratio_rhp(frequency):
    p = parameters(CIRCUIT_RHP)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    section = (1 / p["rsection"]) / (1 / p["rsection"] + 1 / p["rnegative"] + s * p["csection"])
    return -p["gain"] * section ** 3 * return_node(p, s)


def true_margin(ratio=return_ratio):
    """Crossover and margin, with the phase at the crossover in (-270, 90] deg."""
    grid = np.logspace(4, 8, 400001)
    crossing = grid[np.argmin(np.abs(np.abs(ratio(grid)) - 1))]
    phase = math.degrees(np.angle(ratio(crossing)))
    phase -= 360 * math.ceil((phase - 90) / 360)
    return crossing, 180 + phase


def ngspice(folder, deck):
    path = folder / "deck.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                          text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    return log


# ------------------------------------------------------------------------------
# Stopped-ring arrangement, .ac
# ------------------------------------------------------------------------------

def test_ac_return_ratio_of_known_loop(tmp_path):
    log = ngspice(tmp_path, f"known loop, return ratio\n.include {CIRCUIT}\n"
                            f".include {RETURN_RATIO}\n.end\n")
    crossing, margin = true_margin()
    assert runlog.value(log, "ugf_stopped_mhz") == pytest.approx(crossing / 1e6, rel=0.005)
    assert runlog.value(log, "pm_stopped_deg") == pytest.approx(margin, abs=0.3)
    # phase falls monotonically to the crossover, so the in-band least is the margin
    assert runlog.value(log, "pm_stopped_inband_deg") == pytest.approx(margin, abs=0.3)
    # voltage injection alone reads another loop here
    assert abs(runlog.value(log, "pm_stopped_voltage_deg") - margin) > 5


def test_ac_return_ratio_with_right_half_plane_poles(tmp_path):
    log = ngspice(tmp_path, f"known loop, right-half-plane poles\n.include {CIRCUIT_RHP}\n"
                            f".include {RETURN_RATIO}\n.end\n")
    crossing, margin = true_margin(return_ratio_rhp)
    # the phase rises through +180 deg on its way to the crossover
    grid = np.logspace(1, math.log10(crossing), 2001)
    assert np.max(np.degrees(np.unwrap(np.angle(return_ratio_rhp(grid))))) > 200
    assert 40 < margin < 90
    assert runlog.value(log, "ugf_stopped_mhz") == pytest.approx(crossing / 1e6, rel=0.005)
    assert runlog.value(log, "pm_stopped_deg") == pytest.approx(margin, abs=0.3)
    assert runlog.value(log, "pm_stopped_inband_deg") <= margin + 0.3


# ------------------------------------------------------------------------------
# Running-ring arrangement, tones
# ------------------------------------------------------------------------------

BASE = 1.4e6
TONES = [multiple * BASE for multiple in pm_post.HARMONICS]
CURRENT = 1e-6


def tone_record(folder):
    """Voltage tones from 0 to 3 base periods, current tones after."""
    tones_off = 3 / BASE
    stop = 6 / BASE + 2e-9
    ngspice(folder, f"known loop, tones\n.include {CIRCUIT}\n"
                    ".control\n"
                    f"alter vbase dc = {BASE / 1e3:g}\n"
                    "alter von dc = 0\n"
                    f"alter voff dc = {tones_off * 1e9:.6f}\n"
                    "option reltol=1e-5\n"
                    f"tran 0.1n {stop:.6e} 0 0.1n\n"
                    "wrdata tones.dat v(vfb) v(vreg) i(vinj)\n"
                    ".endc\n.end\n")
    time, v_x, v_y, i_x = edges.read_wrdata(folder / "tones.dat", 3)
    injected = pm_post.injected_current(time, TONES, CURRENT, 0.0, tones_off)
    return time, v_x, v_y, i_x, injected


def test_tone_return_ratio_of_known_loop(tmp_path):
    time, v_x, v_y, i_x, injected = tone_record(tmp_path)
    voltage = loop_gain(time, v_x, v_y, TONES, (2 / BASE, 3 / BASE))
    current = current_loop_gain(time, i_x, injected, TONES, (5 / BASE, 6 / BASE))
    for tone in combine(voltage, current):
        expected = return_ratio(tone.frequency)
        assert tone.magnitude == pytest.approx(abs(expected), rel=0.005)
        assert tone.phase_deg == pytest.approx(math.degrees(np.angle(expected)), abs=0.3)
    for tone in voltage:
        assert abs(tone.gain - return_ratio(tone.frequency)) > 0.1 * abs(tone.gain)

    crossing, margin = phase_margin(combine(voltage, current))
    true_crossing, true_pm = true_margin()
    assert crossing == pytest.approx(true_crossing, rel=0.01)
    assert margin == pytest.approx(true_pm, abs=0.5)


def test_tone_current_with_its_sign_turned_over_misses(tmp_path):
    time, v_x, v_y, i_x, injected = tone_record(tmp_path)
    voltage = loop_gain(time, v_x, v_y, TONES, (2 / BASE, 3 / BASE))
    current = current_loop_gain(time, -i_x, injected, TONES, (5 / BASE, 6 / BASE))
    for tone in combine(voltage, current):
        assert abs(tone.gain - return_ratio(tone.frequency)) > 0.5 * abs(tone.gain)
