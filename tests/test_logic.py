# ==============================================================================
# test_logic.py  Tests of the counter bench runner
# ==============================================================================
import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT   = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "rtl" / "tb" / "logic.py"

spec  = importlib.util.spec_from_file_location("logic", SCRIPT)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

BENCH = """\
ratio_1_50mhz: PASS code 16384 model 16384 window 258 to 16642 valid after 5 cycles
ratio_2_50mhz: FAIL code 32766 model 32768 window 258 to 16641 valid after 3 cycles window misses 1
ring_stopped_low: PASS code 0 model 0 window 258 to 16642 valid 0
failures = 1 checks = 3
rtl/tb/acacia_counter_tb.sv:437: $finish called at 13774320000 (1ps)
"""

RESET = """\
rst_en_low_fout_stopped: PASS unknown outputs 0 of 6
rst_low_clk_ref_stopped: FAIL unknown outputs 2 of 6
en_low_after_measurement: PASS unknown outputs 0 of 15
reset_unknowns = 2 samples = 9
"""


# ------------------------------------------------------------------------------
# Bench output
# ------------------------------------------------------------------------------

def test_bench_output_known_answer():
    failures, lines = logic.parse_bench(BENCH)
    assert failures == 1
    assert [line.split(":")[0] for line in lines] == [
        "ratio_1_50mhz", "ratio_2_50mhz", "ring_stopped_low"]


def test_bench_summary_missing_fails():
    text = BENCH.replace("failures = 1 checks = 3\n", "")
    with pytest.raises(logic.LogicError, match="missing"):
        logic.parse_bench(text)


@pytest.mark.parametrize("line", [
    "failures = 1x checks = 3",
    "failures = checks = 3",
    "failures = 1",
    "failures: 1 checks: 3",
])
def test_bench_summary_garbled_fails(line):
    text = BENCH.replace("failures = 1 checks = 3", line)
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.parse_bench(text)


def test_bench_summary_twice_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_bench(BENCH + "failures = 0 checks = 3\n")


def test_bench_summary_disagreeing_with_lines_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_bench(BENCH.replace("failures = 1", "failures = 0"))
    with pytest.raises(logic.LogicError):
        logic.parse_bench(BENCH.replace("checks = 3", "checks = 4"))


def test_bench_without_checks_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_bench("failures = 0 checks = 0\n")


def test_bench_time_out_fails():
    text = "acacia_counter_tb: time-out after 1500000 CLK_REF cycles\n"
    with pytest.raises(logic.LogicError, match="cycle limit"):
        logic.parse_bench(text)


def test_check_line_that_reads_as_figure_fails():
    text = BENCH.replace("valid 0", "valid = 0")
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.parse_bench(text)


# ------------------------------------------------------------------------------
# Reset test output
# ------------------------------------------------------------------------------

def test_reset_output_known_answer():
    unknowns, lines = logic.parse_reset(RESET)
    assert unknowns == 2
    assert len(lines) == 3


def test_reset_summary_missing_fails():
    with pytest.raises(logic.LogicError, match="missing"):
        logic.parse_reset(RESET.replace("reset_unknowns = 2 samples = 9\n", ""))


def test_reset_summary_garbled_fails():
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.parse_reset(RESET.replace("reset_unknowns = 2", "reset_unknowns = two"))


def test_reset_total_disagreeing_with_scenarios_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_reset(RESET.replace("reset_unknowns = 2", "reset_unknowns = 0"))


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------

def test_failing_compile_raises(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken;\n  initial begin\nendmodule\n")
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.compile_bench("broken", [source], tmp_path / "broken")


def test_missing_source_raises(tmp_path):
    with pytest.raises(logic.LogicError, match="not found"):
        logic.compile_bench("absent", [tmp_path / "absent.sv"], tmp_path / "absent")


def test_run_without_finish_raises(tmp_path):
    source = tmp_path / "unfinished.sv"
    source.write_text('module unfinished;\n'
                      '  initial $display("failures = 0 checks = 1");\n'
                      'endmodule\n')
    image = tmp_path / "unfinished"
    logic.compile_bench("unfinished", [source], image)
    with pytest.raises(logic.LogicError, match="without"):
        logic.simulate(image)


def test_run_outside_project_root_exits_nonzero(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert "failures =" not in result.stdout
