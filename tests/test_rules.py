# ==============================================================================
# test_rules.py  Tests of the own latch-up and wide-metal rules
# ==============================================================================
import importlib.util
import json
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT   = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
CASES  = sorted((ROOT / "tests" / "cases").glob("rules_*.json"))

spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)


def run(*paths, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                          capture_output=True, text=True, env=env, timeout=120)


def build(case, folder):
    table = rules.layer_table()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for name, x1, y1, x2, y2 in case["shapes"]:
        top.shapes(layout.layer(*table[name])).insert(db.DBox(x1, y1, x2, y2))
    path = folder / "case.gds"
    layout.write(str(path))
    return path


# ------------------------------------------------------------------------------
# Shape cases
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("path", CASES, ids=[path.stem for path in CASES])
def test_case(path, tmp_path):
    case = json.loads(path.read_text())
    result = run(build(case, tmp_path))
    assert case["prints"] in result.stdout, result.stdout + result.stderr
    assert (result.returncode == 0) == case["passes"], result.stdout


def test_cases_cover_both_verdicts():
    verdicts = [json.loads(path.read_text())["passes"] for path in CASES]
    assert True in verdicts and False in verdicts


# ------------------------------------------------------------------------------
# Files that can't be read
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "FAIL" in result.stdout


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x07 not a stream at all")
    result = run(path)
    assert result.returncode != 0
    assert "FAIL" in result.stdout


def test_one_bad_file_fails_the_run(tmp_path):
    good = build({"shapes": [["Metal1", 0, 0, 1, 1]]}, tmp_path)
    result = run(good, tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "PASS" in result.stdout


def test_no_file():
    assert run().returncode != 0


def test_missing_layer_table(tmp_path):
    good = build({"shapes": [["Metal1", 0, 0, 1, 1]]}, tmp_path)
    result = run(good, env={"PDK_ROOT": str(tmp_path / "nokit"), "PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "layer table" in result.stdout
