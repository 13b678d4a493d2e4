# ------------------------------------------------------------------------------
# test_flow_report.py  known answers for the flow report parser
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "flow")
TOOL = os.path.join(HERE, "..", "flow", "flow_report.py")


def run(route_log="route.log", route_drc="route_drc.rpt", slow="checks_slow.txt",
        fast="checks_fast.txt", layout_drc="drc.lyrdb", folder=CASES):
    command = [sys.executable, TOOL,
               "--route-log", os.path.join(folder, route_log),
               "--route-drc", os.path.join(folder, route_drc),
               "--slow", os.path.join(folder, slow),
               "--fast", os.path.join(folder, fast),
               "--layout-drc", os.path.join(folder, layout_drc)]
    result = subprocess.run(command, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


def edited(tmp_path, name, old, new):
    """Copy of every case with one file changed."""
    folder = tmp_path / "cases"
    shutil.copytree(CASES, folder)
    path = folder / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return str(folder)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_counts_every_kind():
    result, figures = run()
    assert result.returncode == 0, result.stderr
    assert figures["violations_route_drc"] == 2
    assert figures["violations_max_slew"] == 1
    assert figures["violations_max_capacitance"] == 2
    assert figures["violations_layout_drc"] == 3
    assert figures["violations"] == 8
    assert "M1.b 2, V1.a 1" in result.stdout
    assert "Metal Spacing 1, Short 1" in result.stdout


def test_slack_from_its_own_corner():
    result, figures = run()
    assert result.returncode == 0
    assert figures["setup_slack_ns"] == pytest.approx(40.141)
    assert figures["hold_slack_ns"] == pytest.approx(0.1283)


def test_clean_design():
    result, figures = run(route_log="route_clean.log", route_drc="route_clean.rpt",
                          layout_drc="drc_clean.lyrdb", slow="checks_fast.txt",
                          fast="checks_fast.txt")
    assert result.returncode != 0

    result, figures = run(route_log="route_clean.log", route_drc="route_clean.rpt",
                          layout_drc="drc_clean.lyrdb")
    assert result.returncode == 0, result.stderr
    assert figures["violations_route_drc"] == 0
    assert figures["violations_layout_drc"] == 0
    assert figures["violations"] == 3


def test_negative_slack_passes_through(tmp_path):
    folder = edited(tmp_path, "checks_slow.txt", "setup_slack_ns 40.1410", "setup_slack_ns -0.0420")
    result, figures = run(folder=folder)
    assert result.returncode == 0
    assert figures["setup_slack_ns"] == pytest.approx(-0.042)


# ------------------------------------------------------------------------------
# Worst of two
# ------------------------------------------------------------------------------

def test_log_larger_than_report(tmp_path):
    folder = edited(tmp_path, "route.log", "violations = 2.", "violations = 5.")
    result, figures = run(folder=folder)
    assert result.returncode == 0
    assert figures["violations_route_drc"] == 5
    assert "unlisted in the report 3" in result.stdout


def test_report_larger_than_log(tmp_path):
    folder = edited(tmp_path, "route.log", "violations = 2.", "violations = 1.")
    result, figures = run(folder=folder)
    assert result.returncode == 0
    assert figures["violations_route_drc"] == 2


def test_worst_corner_either_way(tmp_path):
    _, figures = run()
    assert figures["violations_max_slew"] == 1
    assert figures["violations_max_capacitance"] == 2

    folder = edited(tmp_path, "checks_slow.txt", "max_capacitance 0", "max_capacitance 4")
    _, figures = run(folder=folder)
    assert figures["violations_max_capacitance"] == 4


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("argument", ["route_log", "route_drc", "slow", "fast", "layout_drc"])
def test_missing_file_fails(argument):
    result, figures = run(**{argument: "absent.txt"})
    assert result.returncode != 0
    assert "violations" not in figures


def test_log_without_count_fails(tmp_path):
    folder = edited(tmp_path, "route.log", "DRT-0199", "DRT-0000")
    result, _ = run(folder=folder)
    assert result.returncode != 0


def test_garbled_route_report_fails(tmp_path):
    folder = edited(tmp_path, "route_drc.rpt", "violation type:", "violation kind:")
    result, _ = run(folder=folder)
    assert result.returncode != 0


@pytest.mark.parametrize("old, new", [
    ("hold_slack_ns 0.1283\n", ""),
    ("end\n", ""),
    ("max_slew 0", "max_slew zero"),
    ("max_slew 0", "max_slew 0.5"),
    ("antenna_nets 0", "antenna_nets 0\nantenna_nets 0"),
    ("hold_slack_ns 0.1283", "hold_slack_ns 1e+30"),
    ("registers 9\n", "registers 0\n"),
    ("max_fanout 0", "max_fanout 0\nwarning something"),
])
def test_garbled_checks_fail(tmp_path, old, new):
    folder = edited(tmp_path, "checks_fast.txt", old, new)
    result, figures = run(folder=folder)
    assert result.returncode != 0
    assert "violations" not in figures


@pytest.mark.parametrize("old, new", [
    (" <items>\n </items>\n", ""),
    ("</report-database>", ""),
    ("report-database>", "other-database>"),
])
def test_garbled_layout_report_fails(tmp_path, old, new):
    folder = edited(tmp_path, "drc_clean.lyrdb", old, new)
    result, _ = run(folder=folder, layout_drc="drc_clean.lyrdb")
    assert result.returncode != 0
