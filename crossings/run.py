#!/usr/bin/env python3
# ==============================================================================
# run.py  Corner crossings of the monitor, recorded
# ==============================================================================
import argparse
import csv
import datetime
import itertools
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
RESULTS = ROOT / "crossings" / "results.csv"
OUT = "build/crossings"

sys.path.insert(0, str(ROOT / "benches"))
from measure import runlog  # noqa: E402


def expected_points(config):
    """Every (row, where) that the configuration asks for, in signoff's wording."""
    corners = [corner["name"] for corner in config["corner"]]
    points = []
    for row in config["spec"]:
        sweeps = row.get("at", {})
        names = sorted(sweeps)
        values = [sweeps[name] if isinstance(sweeps[name], list) else [sweeps[name]]
                  for name in names]
        for corner in row.get("corners", corners):
            for combination in itertools.product(*values):
                where = " ".join([corner] + [f"{name}={value:g}"
                                             for name, value in zip(names, combination)])
                points.append((row["name"], where))
    return points


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def read_statuses(path, rows):
    """signoff's own status of each row, from its table (worst point of the row)."""
    if not path.exists():
        raise SystemExit(f"crossings: {path} was not written")
    by_about = {row.get("about", name): name for name, row in rows.items()}
    statuses = {}
    for line in path.read_text().splitlines()[2:]:
        # an escaped bar (\|) belongs to the text of a cell
        cells = [cell.strip().replace("\\|", "|")
                 for cell in re.split(r"(?<!\\)\|", line.strip().strip("|"))]
        if len(cells) != 8:
            raise SystemExit(f"crossings: unparsed table line {line!r}")
        if cells[0] not in by_about:
            raise SystemExit(f"crossings: table row {cells[0]!r} is no row of {CONFIG}")
        statuses[by_about[cells[0]]] = cells[7]
    return statuses


def read_values(path):
    if not path.exists():
        raise SystemExit(f"crossings: {path} was not written, the run failed before any figure")
    with open(path, newline="") as handle:
        return {(line["row"], line["where"]): line for line in csv.DictReader(handle)}


def run_folder(where, figure):
    folder = where.replace(" ", "_").replace("=", "_")
    return ROOT / OUT / "spec" / figure.split(".", 1)[0] / folder


def netlists(folder):
    """Which cells a run simulated extracted and which from their schematics,
    from the headers that signoff writes into the run's cells.spice."""
    path = folder / "cells.spice"
    if not path.exists():
        return "no cells.spice in the run folder"
    extracted, schematic = [], []
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\* (\S+?)(, extracted by Magic)?", line.strip())
        if match and not line.startswith("* The cells of"):
            (extracted if match.group(2) else schematic).append(match.group(1))
    if not extracted and not schematic:
        return "unread cells.spice"
    parts = []
    if extracted:
        parts.append("extracted " + " ".join(extracted))
    if schematic:
        parts.append("schematic " + " ".join(schematic))
    return "; ".join(parts)


def read_post(name, where, figure):
    """A figure from a run's own post log, for a row that signoff left out
    because another of its runs failed."""
    bench, key = figure.split(".", 1)
    post = run_folder(where, figure) / "post.log"
    if not post.exists():
        return None
    try:
        return runlog.value(post.read_text(), key)
    except ValueError:
        return None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--read-only", action="store_true",
                        help="record the last run in build/crossings again, simulate nothing")
    arguments = parser.parse_args()

    config = tomllib.loads((ROOT / CONFIG).read_text())
    benches = [bench["name"] for bench in config["bench"]]
    command = ["signoff", "sim", CONFIG, *benches, "-j", str(arguments.jobs), "--out", OUT]

    # simulate
    log = ROOT / "build" / "crossings.log"
    if not arguments.read_only:
        log.parent.mkdir(parents=True, exist_ok=True)
        with open(log, "w") as handle:
            subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)

    # record every point, missing ones too
    values = read_values(ROOT / OUT / "spec" / "values.csv")
    rows = {row["name"]: row for row in config["spec"]}
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           cwd=ROOT, capture_output=True, text=True).stdout.strip()
    statuses = read_statuses(ROOT / OUT / "spec" / "table.md", rows)
    missed = 0
    with open(RESULTS, "w", newline="") as handle:
        handle.write("# Generated by crossings/run.py (make crossings); edit nothing by hand.\n")
        handle.write(f"# command: {' '.join(command)}\n")
        handle.write(f"# commit: {commit}{' with uncommitted changes' if dirty else ''}, "
                     f"{datetime.date.today().isoformat()}\n")
        handle.write(f"# log: build/crossings.log, runs in {OUT}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["row", "where", "value", "unit", "limit", "netlist", "row status"])
        for name, where in expected_points(config):
            row = rows[name]
            status = statuses.get(name, "not in the table")
            found = values.get((name, where))
            simulated = netlists(run_folder(where, row["figure"]))
            if found is None:
                value = read_post(name, where, row["figure"])
                if value is not None:
                    writer.writerow([name, where, f"{float(value):.6g}", row.get("unit", ""),
                                     limit_text(row), f"{simulated}, from the run's post log",
                                     status])
                    continue
            if found is None or found["value"] in ("", "nan"):
                writer.writerow([name, where, "no figure", row.get("unit", ""),
                                 limit_text(row), simulated, status])
                missed += 1
                continue
            writer.writerow([name, where, f"{float(found['value']):.6g}", found["unit"],
                             limit_text(row), simulated, status])
        missed += sum(not status.startswith(("met", "measured"))
                      for status in statuses.values())

    print(f"crossings: {missed} rows missed or points without a figure, recorded in "
          f"{RESULTS.relative_to(ROOT)}")
    sys.exit(1 if missed else 0)


if __name__ == "__main__":
    main()
