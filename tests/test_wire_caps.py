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
    for net in ("n0", "n1", "n2"):
        assert figure(result.stdout, net) == pytest.approx(1.5, abs=5e-4)
    assert "spread (largest over smallest) 0.0%" in result.stdout

    # equal totals on unlike partners: n1 has no ground, n0 no static
    assert result.returncode == 1, result.stdout + result.stderr
    assert "largest partner difference 83.3% of the mean" in result.stdout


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


# ------------------------------------------------------------------------------
# Partners: ground, static and switching nets
# ------------------------------------------------------------------------------

def columns(output, net):
    match = re.search(rf"^{net}\s+([0-9.]+)\s+[-+][0-9.]+%\s+([0-9.]+)\s+([0-9.]+)\s+([0-9.]+)$",
                      output, re.MULTILINE)
    assert match, output
    return [float(group) for group in match.groups()]


def test_partner_split():
    result = run(CASES / "wire_caps_partners.spice", "--nets", "na,nb", "--tolerance", "5")
    assert "spread (largest over smallest) 0.0%" in result.stdout
    assert columns(result.stdout, "na") == pytest.approx([2.0, 1.0, 0.5, 0.5], abs=5e-4)
    assert columns(result.stdout, "nb") == pytest.approx([2.0, 0.5, 0.5, 1.0], abs=5e-4)


@pytest.mark.parametrize("nets", ["na,nb", "nb,na"])
def test_equal_totals_unlike_partners_fail(nets):
    result = run(CASES / "wire_caps_partners.spice", "--nets", nets, "--tolerance", "5")
    assert result.returncode == 1, result.stdout + result.stderr
    assert re.search(r"^ground\s+1\.000\s+0\.500\s+0\.500\s+25\.0%$", result.stdout, re.MULTILINE)
    assert re.search(r"^switching\s+1\.000\s+0\.500\s+0\.500\s+25\.0%$", result.stdout, re.MULTILINE)
    assert "largest partner difference 25.0% of the mean" in result.stdout


def test_partner_difference_within_tolerance(tmp_path):
    path = tmp_path / "close.spice"
    path.write_text("Cw0 na vss 1.0f\nCw1 na inp 1.0f\nCw2 nb vss 1.0f\nCw3 nb inb 0.96f\n")
    assert run(path, "--nets", "na,nb", "--tolerance", "2.5").returncode == 0
    assert run(path, "--nets", "na,nb", "--tolerance", "1.5").returncode == 1


# ground differs by 0.3 fF and switching by 0.1 fF, or the other way round
@pytest.mark.parametrize("ground, switching, worst", [(0.3, 0.1, "ground"), (0.1, 0.3, "switching")])
def test_worst_partner_class(tmp_path, ground, switching, worst):
    path = tmp_path / "worst.spice"
    path.write_text(f"Cw0 na vss {1.0 + ground}f\nCw1 na inp 1.0f\n"
                    f"Cw2 nb vss 1.0f\nCw3 nb inb {1.0 + switching}f\n")
    result = run(path, "--nets", "na,nb", "--tolerance", "50")
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.search(rf"^{worst}\s+1\.300\s+1\.000\s+0\.300\s+13\.6%$", result.stdout, re.MULTILINE)
    assert "largest partner difference 13.6% of the mean" in result.stdout
    assert run(path, "--nets", "na,nb", "--tolerance", "13").returncode == 1


def test_partner_lists_from_the_command_line():
    case = CASES / "wire_caps_partners.spice"
    result = run(case, "--nets", "na,nb", "--static", "vddd,en,inp,inb", "--ground", "vss,out")
    assert columns(result.stdout, "na") == pytest.approx([2.0, 1.0, 1.0, 0.0], abs=5e-4)
    assert columns(result.stdout, "nb") == pytest.approx([2.0, 0.75, 1.25, 0.0], abs=5e-4)


def test_partner_detail():
    result = run(CASES / "wire_caps_partners.spice", "--nets", "na,nb", "--detail")
    assert "  na: vss 1.000, inp 0.500, vddd 0.250, en 0.250" in result.stdout
    assert "  nb: inb 0.750, vss 0.500, vddd 0.500, out 0.250" in result.stdout


# ------------------------------------------------------------------------------
# Floating nets: resistor bodies tied to ground through 1e15 ohm
# ------------------------------------------------------------------------------

def test_floating_nets_left_out_of_net_totals():
    result = run(CASES / "wire_caps_floating.spice", "--nets", "n0,vtap")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "n0") == pytest.approx(1.0, abs=5e-4)
    assert figure(result.stdout, "vtap") == pytest.approx(1.0, abs=5e-4)
    assert "floating nets left out of every total: 2 nets" in result.stdout
    assert "5.750 fF on them" in result.stdout


def test_wiring_total_with_and_without_floating_nets():
    result = run("--total", CASES / "wire_caps_floating.spice", CASES / "wire_caps_known.spice")
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.search(r"^divider\s+7\s+8\.2\s+2\s+5\.8\s+2\.5$", result.stdout, re.MULTILINE)
    assert re.search(r"^ring\s+6\s+4\.0\s+0\s+0\.0\s+4\.0$", result.stdout, re.MULTILINE)


def test_no_floating_nets_said_so():
    result = run(CASES / "wire_caps_known.spice", *THREE)
    assert "floating nets: none" in result.stdout


@pytest.mark.parametrize("tie, floats", [
    ("Rfloat0 body 0 1e15", True),
    ("Rfloat0 0 body 1e15", True),
    ("Rfloat0 body vss 1e15", True),
    ("Rbleed body 0 1meg", False),
    ("Rfloat0 body n1 1e15", False),
])
def test_tie_that_makes_a_net_float(tmp_path, tie, floats):
    path = tmp_path / "tie.spice"
    path.write_text(f"Cw0 n0 vss 1f\nCw1 n1 vss 1f\nCw2 n1 body 0.5f\n{tie}\n")
    result = run(path, "--nets", "n0,n1", "--tolerance", "60")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "n1") == pytest.approx(1.0 if floats else 1.5, abs=5e-4)


@pytest.mark.parametrize("other", ["X0 body n0 vss vss sg13_lv_nmos w=1u l=0.13u", ".subckt cell body n0 vss"])
def test_tied_net_on_a_pin_or_port_is_kept(tmp_path, other):
    path = tmp_path / "kept.spice"
    ends = "\n.ends cell" if other.startswith(".subckt") else ""
    path.write_text(f"{other}\nCw0 n0 vss 1f\nCw1 n1 vss 1f\nCw2 n1 body 0.5f\nRfloat0 body 0 1e15{ends}\n")
    result = run(path, "--nets", "n0,n1", "--tolerance", "60")
    assert figure(result.stdout, "n1") == pytest.approx(1.5, abs=5e-4)
    assert "floating nets: none" in result.stdout


def test_floating_net_is_not_matched():
    result = run(CASES / "wire_caps_floating.spice", "--nets", "n0,body0")
    assert result.returncode == 2
    assert "body0 float" in result.stdout


def test_net_on_floating_nets_only(tmp_path):
    path = tmp_path / "only.spice"
    path.write_text("Cw0 n0 vss 1f\nCw1 n1 body 1f\nRfloat0 body 0 1e15\n")
    result = run(path, "--nets", "n0,n1")
    assert result.returncode == 2
    assert "no capacitor on n1 once floating nets are left out" in result.stdout


def test_total_of_a_missing_netlist(tmp_path):
    result = run("--total", tmp_path / "absent.spice")
    assert result.returncode == 2
    assert "FAIL" in result.stdout


def test_two_netlists_without_total():
    case = CASES / "wire_caps_known.spice"
    assert run(case, case, *THREE).returncode == 2
