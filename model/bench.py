#!/usr/bin/env python3
# ==============================================================================
# bench.py  Model against the whole chain at one corner and temperature
# ==============================================================================
import json
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model import acacia_model as model  # noqa: E402
from model import blocks  # noqa: E402

# shipped counter build and the highest reference clock
WIDTH = 14
CLOCK_HZ = 50e6


def parameters(folder, level):
    """Block simulations at this corner and temperature, and the fitted model."""
    regulator = blocks.regulator(folder)
    ring_points = blocks.ring(folder, level)
    ring = model.fit_ring(ring_points["rail_v"], ring_points["frequency_hz"], ring_points["current_a"])
    stage = blocks.stage(folder, os.environ["SIGNOFF_NETLIST"])
    return regulator, ring, stage


def noise(regulator, ring, stage, frequency, rail):
    window = model.window_s(WIDTH, CLOCK_HZ)
    current_psd = model.white_level(stage["noise_frequency_hz"], stage["noise_current_a"],
                                    frequency / 2, 10 * frequency) ** 2
    jitter = model.period_jitter_s(current_psd, frequency, model.ring_current(ring, rail))
    value = model.code(frequency, WIDTH, CLOCK_HZ)
    return {
        "period_jitter_ps": 1e12 * jitter,
        "ring_code_noise_lsb": model.ring_code_noise_lsb(jitter, frequency, window),
        "rail_code_noise_lsb": model.rail_code_noise_lsb(
            regulator["noise_frequency_hz"], regulator["noise_density_v"],
            ring["sensitivity"], rail, value, window),
    }


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    level = float(os.environ["SIGNOFF_VDDD"]) / 2
    regulator, ring, stage = parameters(folder, level)

    rail = model.operating_rail(regulator, ring)
    predicted = model.ring_frequency(ring, rail)
    measured = blocks.chain(folder, level)
    error = 100.0 * abs(predicted / measured["frequency_hz"] - 1.0)
    estimate = noise(regulator, ring, stage, predicted, rail)

    result = {
        "corner": os.environ["SIGNOFF_CORNER"],
        "temp_c": float(os.environ["SIGNOFF_TEMP"]),
        "vdda_v": float(os.environ["SIGNOFF_VDD"]),
        "f_model_mhz": predicted / 1e6,
        "f_spice_mhz": measured["frequency_hz"] / 1e6,
        "error_pct": error,
        "vreg_model_mv": 1e3 * rail,
        "vreg_spice_mv": 1e3 * measured["rail_v"],
        "vtap_mv": 1e3 * regulator["vtap_v"],
        "offset_mv": 1e3 * (regulator["no_load_v"] - regulator["vtap_v"]),
        "output_resistance_ohm": regulator["output_resistance_ohm"],
        "supply_slope_mv_per_v": 1e3 * regulator["supply_slope"],
        "supply_change_pct": model.supply_change_pct(regulator, ring),
        "f_ztc_mhz": ring["f_ztc_hz"] / 1e6,
        "sensitivity": ring["sensitivity"],
        "ring_current_ua": 1e6 * model.ring_current(ring, rail),
        "stage_switching_mv": 1e3 * stage["switching_v"],
        "noise_sources": sorted(set(regulator["noise_sources"] + stage["noise_sources"])),
        **estimate,
    }
    (folder / "model.json").write_text(json.dumps(result, indent=1) + "\n")

    print(f"error_pct = {error:.4f}")
    print(f"f_model_mhz = {predicted / 1e6:.4f}")
    print(f"f_spice_mhz = {measured['frequency_hz'] / 1e6:.4f}")
    print(f"vreg_model_mv = {1e3 * rail:.3f}")
    print(f"vreg_spice_mv = {1e3 * measured['rail_v']:.3f}")
    print(f"s_ring = {ring['sensitivity']:.4f}")
    print(f"chain_drift_pct = {100 * measured['drift']:.4f}")
    # estimates from .noise, not from a periodic noise analysis
    print(f"period_jitter_estimate_ps = {estimate['period_jitter_ps']:.4f}")
    print(f"ring_code_noise_estimate_lsb = {estimate['ring_code_noise_lsb']:.4f}")
    print(f"rail_code_noise_estimate_lsb = {estimate['rail_code_noise_lsb']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError, RuntimeError) as error:
        raise SystemExit(f"model bench: {error}")
