# ==============================================================================
# test_wire_caps.py  Tests of the extracted wire-capacitance check
# ==============================================================================
import pathlib
import re
import subprocess
import sys

import pytest

ROOT   = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "wire_caps.py"
CASES  = ROOT / "tests" / "cases"
THREE  = ["--nets", "n0,n1,n2"]


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def figure(output, net):
    match = re.search(rf"^{net}\s+([0-9.]+)", output, re.MULTILINE)
    assert match, output
    return float(match.group(1))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_sums():
    result = run(CASES / "wire_caps_known.spice", *THREE)
    assert result.returncode == 0, result.stdout + result.stderr
    for net in ("n0", "n1", "n2"):
        assert figure(result.stdout, net) == pytest.approx(1.5, abs=5e-4)
    assert "spread (largest over smallest) 0.0%" in result.stdout
    assert "PASS" in result.stdout


@pytest.mark.parametrize("case", ["wire_caps_heavy_first", "wire_caps_heavy_last"])
def test_unequal_nets_fail(case):
    result = run(CASES / f"{case}.spice", *THREE)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "spread (largest over smallest) 20.0%" in result.stdout
    assert "FAIL" in result.stdout


def test_tolerance_from_the_command_line():
    case = CASES / "wire_caps_heavy_first.spice"
    assert run(case, *THREE, "--tolerance", "20.5").returncode == 0
    assert run(case, *THREE, "--tolerance", "19.5").returncode == 1


def test_latch_nodes():
    case = CASES / "wire_caps_latch.spice"
    result = run(case, "--nets", "na,nb", "--tolerance", "5")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "na") == pytest.approx(6.58, abs=5e-4)
    assert figure(result.stdout, "nb") == pytest.approx(6.40, abs=5e-4)
    assert run(case, "--nets", "na,nb", "--tolerance", "2").returncode == 1


# ------------------------------------------------------------------------------
# Netlists and options that can't be judged
# ------------------------------------------------------------------------------

def test_missing_net():
    result = run(CASES / "wire_caps_missing_net.spice", *THREE)
    assert result.returncode == 2
    assert "no capacitor on n2" in result.stdout


def test_ring_nets_by_default():
    result = run(CASES / "wire_caps_known.spice")
    assert result.returncode == 2
    assert "n3" in result.stdout and "n20" in result.stdout


def test_garbled_line():
    result = run(CASES / "wire_caps_garbled.spice", *THREE)
    assert result.returncode == 2
    assert "line 6" in result.stdout


def test_line_that_is_no_element(tmp_path):
    path = tmp_path / "junk.spice"
    path.write_text("Cw0 n0 vss 1f\nCw1 n1 vss 1f\n%% 1f\n")
    result = run(path, "--nets", "n0,n1")
    assert result.returncode == 2
    assert "not a netlist line" in result.stdout


def test_capacitor_without_value(tmp_path):
    path = tmp_path / "short.spice"
    path.write_text("Cw0 n0 vss 1f\nCw1 n1 vss\n")
    assert run(path, "--nets", "n0,n1").returncode == 2


def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.spice", *THREE)
    assert result.returncode == 2
    assert "FAIL" in result.stdout


def test_empty_file(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n")
    assert run(path, *THREE).returncode == 2


@pytest.mark.parametrize("options", [["--nets", "n0"], ["--nets", "n0,,n1"], ["--tolerance", "-1"], []])
def test_bad_options(options):
    assert run(*options).returncode != 0
