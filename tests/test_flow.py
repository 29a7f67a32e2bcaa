import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "run.py"
spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)

GOOD = """\
setup_slack_ns = 0.4851
hold_slack_ns = 0.2091
max_slew_violations = 0
max_capacitance_violations = 0
max_fanout_violations = 1
antenna_violations = 0
cells = 726
"""

DRC = """\
violation type: Short
\tsrcs: net:_035_ net:net31
\tbbox = (39.2600, 24.9200) - (39.4000, 25.0600) on Layer met1
violation type: Metal Spacing
\tsrcs: net:_136_ net:count\\[10\\]
\tbbox = (47.0800, 20.1300) - (47.2200, 20.2700) on Layer met2
"""

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 79.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_good_report_is_read(tmp_path):
    figures = run.read_figures(write(tmp_path, "figures.txt", GOOD), run.CORNER_FIGURES)
    assert figures["setup_slack_ns"] == pytest.approx(0.4851)
    assert figures["max_fanout_violations"] == 1
    assert figures["cells"] == 726


def test_missing_report_fails(tmp_path):
    with pytest.raises(run.FlowError, match="missing"):
        run.read_figures(tmp_path / "figures.txt", run.CORNER_FIGURES)


@pytest.mark.parametrize("line", [
    "hold_slack_ns = 0.2.1",
    "hold_slack_ns = nan",
    "hold_slack_ns = inf",
    "hold_slack_ns = ",
    "hold slack 0.2",
])
def test_garbled_figure_fails(tmp_path, line):
    text = GOOD.replace("hold_slack_ns = 0.2091", line)
    with pytest.raises(run.FlowError):
        run.read_figures(write(tmp_path, "figures.txt", text), run.CORNER_FIGURES)


def test_absent_figure_fails(tmp_path):
    text = GOOD.replace("antenna_violations = 0\n", "")
    with pytest.raises(run.FlowError, match="antenna_violations"):
        run.read_figures(write(tmp_path, "figures.txt", text), run.CORNER_FIGURES)


def test_repeated_figure_fails(tmp_path):
    with pytest.raises(run.FlowError, match="twice"):
        run.read_figures(write(tmp_path, "figures.txt", GOOD + "cells = 3\n"), run.CORNER_FIGURES)


def test_route_violations_are_counted(tmp_path):
    report = write(tmp_path, "5_route_drc.rpt", DRC)
    log = write(tmp_path, "5_2_route.log", ROUTE_LOG.format(last=2))
    assert run.count_route_drc(report, log) == 2


def test_clean_route_has_an_empty_report(tmp_path):
    report = write(tmp_path, "5_route_drc.rpt", "")
    log = write(tmp_path, "5_2_route.log", ROUTE_LOG.format(last=0))
    assert run.count_route_drc(report, log) == 0


def test_route_report_must_agree_with_the_log(tmp_path):
    report = write(tmp_path, "5_route_drc.rpt", DRC)
    log = write(tmp_path, "5_2_route.log", ROUTE_LOG.format(last=0))
    with pytest.raises(run.FlowError, match="2 violations listed"):
        run.count_route_drc(report, log)


@pytest.mark.parametrize("report, log", [
    (None, ROUTE_LOG.format(last=0)),
    ("", None),
    ("", "[INFO DRT-0198] Complete detail routing.\n"),
    ("", ROUTE_LOG.format(last="zero")),
    ("Short at met1\n", ROUTE_LOG.format(last=1)),
])
def test_unreadable_route_reports_fail(tmp_path, report, log):
    report_path = tmp_path / "5_route_drc.rpt"
    log_path = tmp_path / "5_2_route.log"
    if report is not None:
        report_path.write_text(report)
    if log is not None:
        log_path.write_text(log)
    with pytest.raises(run.FlowError):
        run.count_route_drc(report_path, log_path)


def corner(setup, hold, slew=0, antennas=0):
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "max_slew_violations": slew,
            "max_capacitance_violations": 0, "max_fanout_violations": 0,
            "antenna_violations": antennas, "cells": 700}


def test_worst_corner_and_all_violations_are_taken():
    figures = {"slow": corner(0.48, 0.46, slew=2, antennas=1), "fast": corner(3.6, 0.21, slew=1, antennas=1)}
    assert run.judge(figures, drc=3) == {"violations": 7, "setup_slack_ns": 0.48, "hold_slack_ns": 0.21}


def test_antenna_counts_must_agree():
    figures = {"slow": corner(0.48, 0.46, antennas=0), "fast": corner(3.6, 0.21, antennas=2)}
    with pytest.raises(run.FlowError, match="antenna"):
        run.judge(figures, drc=0)


def test_unconstrained_slack_fails():
    figures = {"slow": corner(1e30, 0.46), "fast": corner(3.6, 0.21)}
    with pytest.raises(run.FlowError, match="no constrained path"):
        run.judge(figures, drc=0)
