#!/usr/bin/env python3
# ==============================================================================
# logic.py  Counter bench and reset test in Icarus
# ==============================================================================
import pathlib
import re
import subprocess
import sys

RTL   = pathlib.Path("rtl/acacia_counter.sv")
BUILD = pathlib.Path("build/logic")

BENCH = ("acacia_counter_tb",       pathlib.Path("rtl/tb/acacia_counter_tb.sv"))
RESET = ("acacia_counter_reset_tb", pathlib.Path("rtl/tb/acacia_counter_reset_tb.sv"))

# a 12-bit count saturates on 4,095 edges, where 20 bits need 2^20
SATURATION = ("-P", "acacia_counter_tb.COUNT_BITS=12", "-P", "acacia_counter_tb.SATURATION=1")

CHECK_LINE    = re.compile(r"^(\w+): (PASS|FAIL)\b(.*)$")
BENCH_SUMMARY = re.compile(r"^failures = (\d+) checks = (\d+)$")
RESET_SUMMARY = re.compile(r"^reset_unknowns = (\d+) samples = (\d+)$")
UNKNOWN_COUNT = re.compile(r"\bunknown outputs (\d+) of (\d+)\b")
FINISHED      = re.compile(r"\$finish called at \d+")
FIGURE        = re.compile(r"=\s*[-+.\d]")


class LogicError(Exception):
    pass


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------

def compile_bench(top, sources, image, parameters=()):
    for source in sources:
        if not pathlib.Path(source).is_file():
            raise LogicError(f"{source} not found")
    pathlib.Path(image).parent.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", *parameters, "-s", top, "-o", str(image), *map(str, sources)]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"iverilog could not start: {error}") from error
    if result.returncode != 0:
        raise LogicError(f"iverilog failed on {top} (exit {result.returncode}):\n"
                         f"{result.stdout}{result.stderr}".rstrip())


def simulate(image):
    try:
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"vvp could not start: {error}") from error
    if result.returncode != 0:
        raise LogicError(f"vvp failed on {image} (exit {result.returncode}):\n"
                         f"{result.stdout}{result.stderr}".rstrip())
    if not FINISHED.search(result.stdout):
        raise LogicError(f"vvp ended {image} without $finish")
    return result.stdout


# ------------------------------------------------------------------------------
# Output of the two benches
# ------------------------------------------------------------------------------

def summary(text, name, pattern):
    lines = [line.strip() for line in text.splitlines()
             if re.match(rf"{name}\b", line.strip()) and not CHECK_LINE.match(line.strip())]
    if not lines:
        raise LogicError(f"summary line '{name}' missing")
    if len(lines) > 1:
        raise LogicError(f"{len(lines)} summary lines '{name}'")
    match = pattern.match(lines[0])
    if not match:
        raise LogicError(f"summary line garbled: {lines[0]!r}")
    return int(match.group(1)), int(match.group(2))


# A check line is echoed, so it must not read as a figure.
def check_lines(text):
    lines = [line.strip() for line in text.splitlines() if CHECK_LINE.match(line.strip())]
    for line in lines:
        if FIGURE.search(line):
            raise LogicError(f"check line garbled: {line!r}")
    return lines


def parse_bench(text):
    """Failure count and check lines of the self-checking bench."""
    if re.search(r"\btime-out\b", text):
        raise LogicError("bench hit its cycle limit: " +
                         next(line for line in text.splitlines() if "time-out" in line))
    failures, checks = summary(text, "failures", BENCH_SUMMARY)
    lines = check_lines(text)
    failed = sum(CHECK_LINE.match(line).group(2) == "FAIL" for line in lines)
    if checks == 0 or checks != len(lines):
        raise LogicError(f"summary gives {checks} checks, bench printed {len(lines)}")
    if failures != failed:
        raise LogicError(f"summary gives {failures} failures, bench printed {failed}")
    return failures, lines


def parse_reset(text):
    """Unknown output count and scenario lines of the reset test."""
    unknowns, samples = summary(text, "reset_unknowns", RESET_SUMMARY)
    lines = check_lines(text)
    if samples == 0 or not lines:
        raise LogicError("reset test took no samples")
    counted = 0
    for line in lines:
        match = UNKNOWN_COUNT.search(line)
        if not match:
            raise LogicError(f"scenario line garbled: {line!r}")
        counted += int(match.group(1))
    if counted != unknowns:
        raise LogicError(f"summary gives {unknowns} unknown outputs, scenarios {counted}")
    return unknowns, lines


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def run(top, bench, parameters=(), name=None):
    image = BUILD / (name or top)
    compile_bench(top, [RTL, bench], image, parameters)
    return simulate(image)


def main():
    if not RTL.is_file():
        raise LogicError(f"{RTL} not found, run from the project root")

    failures, bench_lines = parse_bench(run(*BENCH))
    saturated, saturation_lines = parse_bench(run(*BENCH, SATURATION, "acacia_counter_tb_count12"))
    failures += saturated
    bench_lines += saturation_lines
    unknowns, reset_lines = parse_reset(run(*RESET))

    for line in bench_lines + reset_lines:
        print(line)
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
