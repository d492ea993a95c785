# ==============================================================================
# test_model.py  Tests of the model's equations and block readers
# ==============================================================================
import math

import numpy as np
import pytest

from model import acacia_model as model
from model import blocks, fit


# ------------------------------------------------------------------------------
# Ring and regulator
# ------------------------------------------------------------------------------

def test_ring_fit_recovers_power_law():
    rails = np.array([0.955, 0.970, 0.985])
    frequencies = 270e6 * (rails / model.VZTC) ** 2.6
    currents = 28e-6 + 100e-6 * (rails - model.VZTC)
    ring = model.fit_ring(rails, frequencies, currents)
    assert ring["sensitivity"] == pytest.approx(2.6, rel=1e-9)
    assert ring["f_ztc_hz"] == pytest.approx(270e6, rel=1e-9)
    assert ring["i_ztc_a"] == pytest.approx(28e-6, rel=1e-9)
    assert ring["conductance_s"] == pytest.approx(100e-6, rel=1e-9)
    # the order of the points does not matter
    again = model.fit_ring(rails[::-1], frequencies[::-1], currents[::-1])
    assert again["sensitivity"] == pytest.approx(2.6, rel=1e-9)


def test_ring_fit_refuses_one_rail():
    with pytest.raises(ValueError):
        model.fit_ring([0.970, 0.971], [270e6, 271e6], [28e-6, 28e-6])


def test_operating_rail_solves_load_line():
    regulator = {"no_load_v": 0.9700, "output_resistance_ohm": 10.0}
    ring = {"i_ztc_a": 30e-6, "conductance_s": 100e-6, "f_ztc_hz": 270e6, "sensitivity": 2.6}
    rail = model.operating_rail(regulator, ring)
    assert rail == pytest.approx(0.9700 - 10.0 * model.ring_current(ring, rail), abs=1e-12)
    assert rail == pytest.approx(0.96970, abs=2e-6)
    # a lower rail runs the ring slower, by S times the relative drop
    frequency = model.chain_frequency(regulator, ring)
    assert frequency / 270e6 - 1 == pytest.approx(2.6 * (rail / model.VZTC - 1), rel=1e-3)


def test_supply_change_from_slope():
    regulator = {"no_load_v": 0.970, "output_resistance_ohm": 0.0, "supply_slope": -10e-6}
    ring = {"i_ztc_a": 30e-6, "conductance_s": 0.0, "f_ztc_hz": 270e6, "sensitivity": 2.5}
    # 10 uV/V over 0.9 V is 9 uV, 2.5 x 9 uV / 0.97 V
    assert model.supply_change_pct(regulator, ring) == pytest.approx(100 * 2.5 * 9e-6 / 0.970)


# ------------------------------------------------------------------------------
# Temperature and process
# ------------------------------------------------------------------------------

def test_temperature_fit_recovers_terms():
    temperatures = [-40.0, 27.0, 125.0]
    frequencies = [300e6 * (1 + 20e-6 * (t - 27) - 1e-7 * (t - 27) ** 2) for t in temperatures]
    terms = model.fit_temperature(temperatures, frequencies)
    assert terms["f27_hz"] == pytest.approx(300e6)
    assert terms["a1_per_c"] == pytest.approx(20e-6, rel=1e-6)
    assert terms["a2_per_c2"] == pytest.approx(-1e-7, rel=1e-6)
    assert model.temperature_frequency(terms, 125.0) == pytest.approx(frequencies[2])


def test_temperature_fit_needs_27c():
    with pytest.raises(ValueError):
        model.fit_temperature([-40.0, 0.0, 125.0], [1.0, 1.0, 1.0])


def test_process_position_from_gain_and_offset():
    process = model.fit_process([-1.0, 0.0, 1.0], [205e6, 269e6, 353e6])
    assert process["gain_hz"] == pytest.approx(74e6)
    assert model.process_position(process, 205e6) < -0.9
    assert model.process_position(process, 353e6) > 0.9
    assert model.process_position(process, process["offset_hz"]) == pytest.approx(0.0)


# ------------------------------------------------------------------------------
# Mismatch, counter and noise
# ------------------------------------------------------------------------------

def test_mismatch_shares_add_in_power():
    sigma = model.mismatch_sigma(2.5, 1e-3, 1.0, 0.0, 0.0)
    assert sigma == pytest.approx(2.5e-3)
    assert model.mismatch_sigma(2.5, 1e-3, 1.0, 0.0, 2.5e-3) == pytest.approx(math.sqrt(2) * 2.5e-3)


def test_code_and_saturation():
    assert model.code(270e6, 14, 50e6) == pytest.approx(270 / 50 * 16384)
    assert model.code(5e9, 14, 50e6) == (1 << 20) - 1
    assert model.code_frequency(model.code(270e6, 14, 50e6), 14, 50e6) == pytest.approx(270e6)


def test_period_jitter_and_random_walk():
    jitter = model.period_jitter_s(1e-24, 250e6, 25e-6)
    assert jitter == pytest.approx(math.sqrt(1e-24 / (2 * 250e6 * 625e-12)))
    # M periods add as a random walk: f sqrt(M) sigma_T
    assert model.ring_code_noise_lsb(1e-12, 250e6, 400e-6) == pytest.approx(250e6 * math.sqrt(1e5) * 1e-12)


def test_rail_noise_through_window():
    window = 327.68e-6
    frequency = np.logspace(1, 9, 2001)
    density = np.full_like(frequency, 100e-9)
    lsb = model.rail_code_noise_lsb(frequency, density, 2.5, 0.97, 88000.0, window)
    # white noise through the window's sinc: power d^2 / (2 T_w)
    expected = 88000.0 * 2.5 / 0.97 * 100e-9 / math.sqrt(2 * window)
    assert lsb == pytest.approx(expected, rel=0.05)


def test_white_level_needs_points():
    frequency = np.logspace(6, 10, 41)
    density = np.where(frequency < 1e7, 5e-12, 1e-12)
    assert model.white_level(frequency, density, 1e8, 1e9) == pytest.approx(1e-12)
    with pytest.raises(ValueError):
        model.white_level(frequency, density, 2e8, 2.1e8)


# ------------------------------------------------------------------------------
# Block readers
# ------------------------------------------------------------------------------

RING = """* ring, extracted
.subckt ring vreg en out vss
X0 n2 n1 vreg vreg sg13_lv_pmos ad=0.1p w=0.25u l=0.18u
X1 vss n1 n2 vss sg13_lv_nmos ad=0.2p w=0.5u l=0.18u
X2 n3 n2 vss vss sg13_lv_nmos w=0.5u l=0.18u
.ends
"""


def test_stage_taken_from_ring(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(RING)
    stage = blocks.stage_netlist(netlist)
    assert "XP y a vdd vdd sg13_lv_pmos ad=0.1p w=0.25u l=0.18u" in stage
    assert "XN y a vss vss sg13_lv_nmos ad=0.2p w=0.5u l=0.18u" in stage
    with pytest.raises(ValueError):
        blocks.stage_netlist(netlist, gate="n7", output="n8")


def test_noise_sources_skip_silent_generators():
    log = "\n".join([
        "onoise_total = 1.0e-05",
        "onoise_total_n.xdivider.xr0.nr1_body thermal noise = 3.0e-06",
        "onoise_total_n.xota.xmp1.nsg13_hv_pmos_flicker = 2.0e-06",
        "onoise_total_n.xldo.xmpg1.nsg13_hv_pmos_igs = 0.0",
    ])
    sources = blocks.noise_sources(log, "onoise_total")
    assert sources == ["xdivider/resistor", "xota/mos"]
    with pytest.raises(ValueError):
        blocks.require_sources(sources, ["xdivider/resistor", "xldo/mos"], "regulator.sp")


def test_noise_sources_read_extracted_names():
    log = "\n".join([
        "onoise_total_n.xdivider.x0.nr1_body thermal noise = 1.5e-06",
        "onoise_total_n.xota.x12.nsg13_hv_nmos = 2.0e-06",
        "onoise_total_n.xota.x0.nr1 = 2.2e-05",
    ])
    assert blocks.noise_sources(log, "onoise_total") == ["xdivider/resistor", "xota/mos", "xota/resistor"]


def test_table_refuses_garbled_rows(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("0 1 2\n1 2 nan\n")
    with pytest.raises(ValueError):
        blocks.read_table(path, 2)
    path.write_text("0 1\n1 2\n")
    with pytest.raises(ValueError):
        blocks.read_table(path, 2)


def test_fit_reads_worst_measured_figures(tmp_path):
    (tmp_path / "spec").mkdir()
    values = tmp_path / "spec" / "values.csv"
    rows = ["row,where,value,unit,netlist", "mismatch,tt,0.0068,,x", "offset_sigma,tt,1.2,mV,x",
            "mismatch_divider,tt,0.07,%,x", "mismatch_ring,tt,0.0063,,x",
            "supply,tt temp=-40,0.02,%,x", "supply,ss_cold temp=-40,0.08,%,x", "supply,tt temp=125,0.04,%,x"]
    values.write_text("\n".join(rows) + "\n")
    assert fit.read_measured(tmp_path)["supply"] == pytest.approx(0.08)
    values.write_text("\n".join(rows[:2]) + "\n")
    with pytest.raises(SystemExit):
        fit.read_measured(tmp_path)
