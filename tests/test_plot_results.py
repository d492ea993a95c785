# ==============================================================================
# test_plot_results.py  Tests of the datasheet curve readers
# ==============================================================================
import importlib.util
import json
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("plot_results", ROOT / "doc" / "plot_results.py")
plot_results = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plot_results)


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Post logs, temperature and supply
# ------------------------------------------------------------------------------

TC_LOG = """f_m40c_mhz = 271.8334
f_m20c_mhz = 270.3715
f_0c_mhz = 269.4828
f_27c_mhz = 268.8277
f_50c_mhz = 268.8340
f_75c_mhz = 269.2993
f_100c_mhz = 270.2587
f_125c_mhz = 271.5681
tc_ppm = 67.76
"""


def test_post_log_known_values_and_text_lines(tmp_path):
    path = write(tmp_path / "post.log", "f_mhz = 267.5\nhv stress worst at xdut.xmpp, vds\nring_f_mhz = 266\n")
    assert plot_results.read_post_log(path) == {"f_mhz": 267.5, "ring_f_mhz": 266.0}


@pytest.mark.parametrize("value", ["26x.5", "nan", "inf", "--"])
def test_post_log_garbled_value_fails(tmp_path, value):
    path = write(tmp_path / "post.log", f"f_27c_mhz = {value}\n")
    with pytest.raises(ValueError):
        plot_results.read_post_log(path)


def test_temperature_known_order_and_sign(tmp_path):
    lines = TC_LOG.splitlines()
    write(tmp_path / "post.log", "\n".join(reversed(lines)) + "\n")
    points = plot_results.read_temperature(tmp_path)
    assert [t for t, _ in points] == [-40, -20, 0, 27, 50, 75, 100, 125]
    assert points[0][1] == pytest.approx(271.8334)
    assert points[-1][1] == pytest.approx(271.5681)


def test_temperature_missing_or_short_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        plot_results.read_temperature(tmp_path)
    write(tmp_path / "post.log", TC_LOG.replace("f_125c_mhz = 271.5681\n", ""))
    with pytest.raises(ValueError):
        plot_results.read_temperature(tmp_path)


def test_temperature_six_points_of_the_bench(tmp_path):
    write(tmp_path / "post.log", "f_m40c_mhz = 234.6\nf_m5c_mhz = 232.7\nf_27c_mhz = 231.9\n"
                                 "f_60c_mhz = 232.0\nf_95c_mhz = 232.9\nf_125c_mhz = 233.9\n")
    assert [t for t, _ in plot_results.read_temperature(tmp_path)] == [-40, -5, 27, 60, 95, 125]


def test_temperature_fewer_points_than_the_bench_fail(tmp_path):
    write(tmp_path / "post.log", "f_m40c_mhz = 234.6\nf_27c_mhz = 231.9\nf_60c_mhz = 232.0\n"
                                 "f_95c_mhz = 232.9\nf_125c_mhz = 233.9\n")
    with pytest.raises(ValueError):
        plot_results.read_temperature(tmp_path)


def test_supply_three_points_of_the_bench(tmp_path):
    write(tmp_path / "post.log", "f_2v7_mhz = 234.71\nf_3v3_mhz = 234.62\nf_3v6_mhz = 234.57\n")
    assert plot_results.read_supply(tmp_path) == [(2.7, 234.71), (3.3, 234.62), (3.6, 234.57)]


def test_supply_known_values(tmp_path):
    write(tmp_path / "post.log", "f_3v6_mhz = 358.85\nf_2v7_mhz = 358.92\nf_3v3_mhz = 358.87\n"
                                 "f_3v0_mhz = 359.09\nchange_pct = 0.0659\n")
    assert plot_results.read_supply(tmp_path) == [(2.7, 358.92), (3.0, 359.09), (3.3, 358.87), (3.6, 358.85)]


def test_supply_without_reference_fails(tmp_path):
    write(tmp_path / "post.log", "f_2v7_mhz = 1\nf_3v0_mhz = 1\nf_3v2_mhz = 1\nf_3v6_mhz = 1\n")
    with pytest.raises(ValueError):
        plot_results.read_supply(tmp_path)


# ------------------------------------------------------------------------------
# Settling from the system bench records
# ------------------------------------------------------------------------------

def system_run(folder, enable=0.2e-6, f_start=160e6, f_end=200e6, tau=200e-9, vddd=1.2):
    """A FOUT that starts at EN and relaxes exponentially to f_end."""
    step = 20e-12
    time = np.arange(0.0, 2.2e-6, step)
    since = np.clip(time - enable, 0.0, None)
    frequency = np.where(time > enable, f_end + (f_start - f_end) * np.exp(-since / tau), 0.0)
    phase = np.cumsum(frequency) * step
    fout = np.where(time > enable, vddd / 2 * (1 - np.cos(2 * np.pi * phase)), 0.0)
    zeros = np.zeros_like(time)
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "edges.txt", np.column_stack([time, fout, zeros, zeros]))
    write(folder / "counter.txt", f"code = 10\nvalid = 1\nenable = {enable:.6e}\n")
    write(folder / "run.sp", f"* run at tt\n.param vdd=3.3\n.param vddd={vddd}\n")
    return folder


def test_settling_known_answer(tmp_path):
    record = plot_results.read_settling(system_run(tmp_path / "tt"))
    # 20% low relaxing with tau = 200 ns: within 1% after tau ln 20 = 0.599 us
    assert record["settled_us"] == pytest.approx(0.2 * np.log(20), abs=0.015)
    assert record["final_mhz"] == pytest.approx(200.0, rel=1e-3)
    assert record["time_us"][0] > 0
    assert record["mhz"][-1] == pytest.approx(200.0, rel=1e-3)


def test_settling_from_above_reads_the_same(tmp_path):
    low = plot_results.read_settling(system_run(tmp_path / "low"))
    high = plot_results.read_settling(system_run(tmp_path / "high", f_start=240e6))
    assert low["settled_us"] == pytest.approx(high["settled_us"], abs=0.015)


def test_settling_missing_files_fail(tmp_path):
    folder = system_run(tmp_path / "tt")
    (folder / "edges.txt").unlink()
    with pytest.raises(ValueError):
        plot_results.read_settling(folder)
    folder = system_run(tmp_path / "ss")
    (folder / "counter.txt").unlink()
    with pytest.raises(ValueError, match="missing"):
        plot_results.read_settling(folder)
    folder = system_run(tmp_path / "ff")
    write(folder / "run.sp", "* run at ff\n.param vdd=3.6\n")
    with pytest.raises(ValueError, match="vddd"):
        plot_results.read_settling(folder)


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def test_loop_known_columns(tmp_path):
    frequency = np.logspace(1, 8, 29)
    gain_db = 90 - 20 * np.log10(frequency / 10)
    phase_deg = -np.linspace(0, 120, frequency.size)
    np.savetxt(tmp_path / "loop_gain.txt", np.column_stack([frequency, gain_db, frequency, phase_deg]))
    read = plot_results.read_loop(tmp_path)
    assert read[0] == pytest.approx(frequency)
    assert read[1] == pytest.approx(gain_db)
    assert read[2] == pytest.approx(phase_deg)


def test_loop_garbled_or_missing_fails(tmp_path):
    with pytest.raises(ValueError):
        plot_results.read_loop(tmp_path)
    write(tmp_path / "loop_gain.txt", "10 90 10\n20 89 20\n")
    with pytest.raises(ValueError):
        plot_results.read_loop(tmp_path)
    write(tmp_path / "loop_gain.txt", "10 90 10 -1\n20 x 20 -2\n")
    with pytest.raises(ValueError):
        plot_results.read_loop(tmp_path)


# ------------------------------------------------------------------------------
# Mismatch samples
# ------------------------------------------------------------------------------

def mc_run(folder, frequencies):
    for number, frequency in enumerate(frequencies, start=1):
        write(folder / f"tt_sample_{number}" / "post.log",
              f"f_mhz = {frequency}\nring_f_mhz = {frequency + 1000}\n")
    return folder


def test_mismatch_in_sample_order(tmp_path):
    frequencies = [268.0 + 0.1 * number for number in range(11)]
    read = plot_results.read_mismatch(mc_run(tmp_path, frequencies), samples=11)
    assert read == pytest.approx(frequencies)


def test_mismatch_missing_extra_or_garbled_sample_fails(tmp_path):
    folder = mc_run(tmp_path / "short", [1.0, 2.0])
    with pytest.raises(ValueError):
        plot_results.read_mismatch(folder, samples=3)
    folder = mc_run(tmp_path / "long", [1.0, 2.0, 3.0, 4.0])
    with pytest.raises(ValueError):
        plot_results.read_mismatch(folder, samples=3)
    folder = mc_run(tmp_path / "ring_only", [1.0, 2.0, 3.0])
    write(folder / "tt_sample_2" / "post.log", "ring_f_mhz = 267.4\n")
    with pytest.raises(ValueError, match="no f_mhz"):
        plot_results.read_mismatch(folder, samples=3)
    folder = mc_run(tmp_path / "garbled", [1.0, 2.0, 3.0])
    write(folder / "tt_sample_3" / "post.log", "f_mhz = 26.7.5\n")
    with pytest.raises(ValueError):
        plot_results.read_mismatch(folder, samples=3)


# ------------------------------------------------------------------------------
# Model records
# ------------------------------------------------------------------------------

def model_file(path, **changes):
    record = {"corner": "tt", "temp_c": 27, "f_model_mhz": 270.0, "f_spice_mhz": 268.8, "error_pct": 0.4464}
    record.update(changes)
    return write(path, json.dumps(record))


def test_model_known_record(tmp_path):
    spice, model, error = plot_results.read_model(model_file(tmp_path / "model.json"), "tt", 27)
    assert (spice, model) == (268.8, 270.0)
    assert error == pytest.approx(100 * (270.0 / 268.8 - 1))


def test_model_error_sign_follows_the_frequencies(tmp_path):
    path = model_file(tmp_path / "model.json", f_model_mhz=267.6, error_pct=0.4464)
    assert plot_results.read_model(path, "tt", 27)[2] < 0


@pytest.mark.parametrize("changes", [
    {"corner": "ss_cold"},
    {"temp_c": 125},
    {"f_model_mhz": "270"},
    {"f_spice_mhz": True},
    {"error_pct": None},
    {"error_pct": 4.464},
    {"f_spice_mhz": -268.8},
])
def test_model_garbled_record_fails(tmp_path, changes):
    with pytest.raises(ValueError):
        plot_results.read_model(model_file(tmp_path / "model.json", **changes), "tt", 27)


def test_model_missing_or_not_json_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        plot_results.read_model(tmp_path / "model.json", "tt", 27)
    with pytest.raises(ValueError):
        plot_results.read_model(write(tmp_path / "model.json", "{corner: tt"), "tt", 27)
    with pytest.raises(ValueError):
        plot_results.read_model(write(tmp_path / "model.json", "[1, 2]"), "tt", 27)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_missing_curve_fails_and_writes_nothing(tmp_path):
    run = tmp_path / "run"
    mc_run(run / "spec" / "mc", [268.0 + 0.1 * number for number in range(30)])
    out = tmp_path / "png"
    with pytest.raises(SystemExit, match="temperature"):
        plot_results.main(["--run", str(run), "--only", "mismatch,temperature", "--out-dir", str(out)])
    assert not out.exists() or not any(out.iterdir())


def test_only_draws_the_chosen_curve(tmp_path):
    run = tmp_path / "run"
    mc_run(run / "spec" / "mc", [268.0 + 0.1 * number for number in range(30)])
    out = tmp_path / "png"
    plot_results.main(["--run", str(run), "--only", "mismatch", "--out-dir", str(out)])
    assert [path.name for path in out.iterdir()] == ["frequency_mismatch.png"]


def test_unknown_curve_or_corner_fails(tmp_path):
    with pytest.raises(SystemExit):
        plot_results.main(["--run", str(tmp_path), "--only", "noise"])
    with pytest.raises(SystemExit):
        plot_results.main(["--run", str(tmp_path), "--only", "loop", "--corners", "sf"])
