# ==============================================================================
# test_flow_report.py  Tests of the stock-flow figure reader
# ==============================================================================
import importlib.util
import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

specification = importlib.util.spec_from_file_location("flow_report", ROOT / "flow" / "report.py")
report = importlib.util.module_from_spec(specification)
specification.loader.exec_module(report)

FIGURES = (CASES / "flow_figures.rpt").read_text()
ROUTE = json.loads((CASES / "flow_route.json").read_text())
SDC = (CASES / "flow_final.sdc").read_text()


def write_case(folder, figures=FIGURES, route=None, sdc=SDC):
    paths = (folder / "figures.rpt", folder / "route.json", folder / "final.sdc")
    paths[0].write_text(figures)
    paths[1].write_text(json.dumps(ROUTE if route is None else route))
    paths[2].write_text(sdc)
    return paths


def figures_with(slow_setup, fast_setup, slow_hold, fast_hold, unrouted=0):
    return (
        "corner   check     value\n"
        f"slow     setup     {slow_setup}\n"
        f"slow     hold      {slow_hold}\n"
        f"fast     setup     {fast_setup}\n"
        f"fast     hold      {fast_hold}\n"
        f"all      unrouted  {unrouted}\n"
    )


# ------------------------------------------------------------------------------
# Known good run

def test_good_run(tmp_path):
    values, notes = report.figures(*write_case(tmp_path))

    assert values["setup_slack_ns"] == pytest.approx(0.2519)
    assert values["hold_slack_ns"] == pytest.approx(0.1144)
    assert values["route_violations"] == 0
    assert values["clock_mhz"] == pytest.approx(400.0)
    assert len(notes) == 3


def test_printed_figures(tmp_path, capsys):
    figures, route, sdc = write_case(tmp_path)

    assert report.main(["--figures", str(figures), "--route", str(route), "--sdc", str(sdc)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 0.2519",
        "hold_slack_ns = 0.1144",
        "route_violations = 0",
        "clock_mhz = 400.00",
    ]


# ------------------------------------------------------------------------------
# Worst corner, in both orders

@pytest.mark.parametrize("slow, fast, worst", [(-0.031, 0.420, -0.031), (0.420, -0.031, -0.031)])
def test_worst_setup_corner(tmp_path, slow, fast, worst):
    paths = write_case(tmp_path, figures=figures_with(slow, fast, 0.2, 0.3))
    assert report.figures(*paths)[0]["setup_slack_ns"] == pytest.approx(worst)


@pytest.mark.parametrize("slow, fast, worst", [(0.012, 0.350, 0.012), (0.350, 0.012, 0.012)])
def test_worst_hold_corner(tmp_path, slow, fast, worst):
    paths = write_case(tmp_path, figures=figures_with(1.0, 1.5, slow, fast))
    assert report.figures(*paths)[0]["hold_slack_ns"] == pytest.approx(worst)


def test_route_counts_add_up(tmp_path):
    route = dict(ROUTE)
    route["detailedroute__route__drc_errors"] = 3
    route["detailedroute__antenna__violating__nets"] = 2
    paths = write_case(tmp_path, figures=figures_with(0.2, 0.3, 0.1, 0.2, unrouted=1), route=route)
    assert report.figures(*paths)[0]["route_violations"] == 6


def test_clock_found_by_name(tmp_path):
    lines = SDC.splitlines()
    fout = next(line for line in lines if line.startswith("create_clock -name FOUT"))
    reordered = "\n".join([line for line in lines if line != fout] + [fout.replace("2.5000", "2.7000")])
    paths = write_case(tmp_path, sdc=reordered)
    assert report.figures(*paths)[0]["clock_mhz"] == pytest.approx(370.37, abs=0.01)


# ------------------------------------------------------------------------------
# Missing and garbled reports must fail

@pytest.mark.parametrize("which", [0, 1, 2])
def test_missing_file(tmp_path, which):
    paths = write_case(tmp_path)
    paths[which].unlink()
    with pytest.raises(report.ReportError, match="cannot read"):
        report.figures(*paths)


def test_missing_file_exits_nonzero(tmp_path, capsys):
    figures, route, sdc = write_case(tmp_path)
    route.unlink()

    assert report.main(["--figures", str(figures), "--route", str(route), "--sdc", str(sdc)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "cannot read" in captured.err


@pytest.mark.parametrize("value", ["0.25x", "nan", "inf", "--"])
def test_garbled_slack(tmp_path, value):
    paths = write_case(tmp_path, figures=FIGURES.replace("0.2519", value))
    with pytest.raises(report.ReportError):
        report.figures(*paths)


def test_unparsed_line(tmp_path):
    paths = write_case(tmp_path, figures=FIGURES + "fast hold 0.1 extra\n")
    with pytest.raises(report.ReportError, match="unparsed"):
        report.figures(*paths)


def test_missing_corner(tmp_path):
    text = "\n".join(line for line in FIGURES.splitlines() if not line.startswith("fast"))
    paths = write_case(tmp_path, figures=text)
    with pytest.raises(report.ReportError, match="fast corner"):
        report.figures(*paths)


def test_untimed_design(tmp_path):
    paths = write_case(tmp_path, figures=figures_with(1e30, 1e30, 1e30, 1e30))
    with pytest.raises(report.ReportError, match="no path was timed"):
        report.figures(*paths)


def test_missing_header(tmp_path):
    paths = write_case(tmp_path, figures="\n".join(FIGURES.splitlines()[1:]))
    with pytest.raises(report.ReportError, match="header"):
        report.figures(*paths)


@pytest.mark.parametrize("value", ["0", 1.5, -1, None, True])
def test_garbled_route_count(tmp_path, value):
    route = dict(ROUTE)
    route["detailedroute__route__drc_errors"] = value
    paths = write_case(tmp_path, route=route)
    with pytest.raises(report.ReportError, match="not a count"):
        report.figures(*paths)


def test_route_key_missing(tmp_path):
    route = {key: value for key, value in ROUTE.items() if "antenna__violating__nets" not in key}
    paths = write_case(tmp_path, route=route)
    with pytest.raises(report.ReportError, match="missing"):
        report.figures(*paths)


def test_route_not_json(tmp_path):
    paths = write_case(tmp_path)
    paths[1].write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(report.ReportError, match="not JSON"):
        report.figures(*paths)


def test_clock_missing(tmp_path):
    text = "\n".join(line for line in SDC.splitlines() if "-name FOUT" not in line)
    paths = write_case(tmp_path, sdc=text)
    with pytest.raises(report.ReportError, match="0 definitions"):
        report.figures(*paths)


def test_clock_period_garbled(tmp_path):
    paths = write_case(tmp_path, sdc=SDC.replace("-period 2.5000", "-period 2.5ns"))
    with pytest.raises(report.ReportError, match="not a number"):
        report.figures(*paths)
