# ------------------------------------------------------------------------------
# test_datasheet_table.py  tests of the datasheet table writer
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet_table  # noqa: E402

CONFIG = """
[[spec]]
name   = "gain"
figure = "ac.gain_db"
min    = 76
unit   = "dBohm"
about  = "gain"

[[spec]]
name   = "noise"
figure = "noise.in_rms_na"
max    = 80
unit   = "nA"
about  = "noise"
"""


def write(tmp_path, values, config=CONFIG):
    (tmp_path / "values.csv").write_text(values)
    (tmp_path / "config.toml").write_text(config)
    return tmp_path / "values.csv", tmp_path / "config.toml"


def run(tmp_path, values_path, config_path):
    out = tmp_path / "table.rst"
    code = datasheet_table.main(["--values", str(values_path), "--config", str(config_path),
                                 "--run", "test", "--out", str(out)])
    return code, out.read_text() if out.exists() else ""


def cells(text, about):
    lines = text.splitlines()
    start = lines.index("   * - " + about)
    return [line.strip()[2:] for line in lines[start + 1:start + 7]]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(70.0, 80.0), (80.0, 70.0)])
def test_minimum_row_takes_lowest_over_temperatures(tmp_path, order):
    first, second = order
    values = ("row,where,value,unit,netlist\n"
              "gain,tt temp=-40,%g,dBohm,schematic\n"
              "gain,tt temp=85,%g,dBohm,schematic\n"
              "noise,ff_hot,40,nA,schematic\n" % (first, second))
    code, text = run(tmp_path, *write(tmp_path, values))
    assert code == 0
    assert cells(text, "gain")[1] == "70"
    assert "``gain`` at tt, 70" in text


@pytest.mark.parametrize("order", [(20.0, 90.0), (90.0, 20.0)])
def test_maximum_row_takes_highest_over_samples(tmp_path, order):
    first, second = order
    values = ("row,where,value,unit,netlist\n"
              "gain,ss_cold,80,dBohm,schematic\n"
              "noise,\"ss_hot, sample 1\",%g,nA,schematic\n"
              "noise,\"ss_hot, sample 2\",%g,nA,schematic\n" % (first, second))
    code, text = run(tmp_path, *write(tmp_path, values))
    assert code == 0
    row = cells(text, "noise")
    assert row[0] == "<= 80 nA"
    assert row[3] == "90"
    assert "``noise`` at ss_hot, 90" in text
    assert "``gain``" not in text.split("missed in this run")[1]


def test_row_without_values_is_listed(tmp_path):
    values = "row,where,value,unit,netlist\ngain,tt,80,dBohm,schematic\n"
    code, text = run(tmp_path, *write(tmp_path, values))
    assert code == 0
    assert "``noise``, not measured" in text


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_values_file_fails(tmp_path):
    _, config = write(tmp_path, "")
    code, _ = run(tmp_path, tmp_path / "absent.csv", config)
    assert code == 1


@pytest.mark.parametrize("values", [
    "gain,tt,80,dBohm,schematic\n",
    "row,where,value,unit,netlist\ngain,tt,eighty,dBohm,schematic\n",
    "row,where,value,unit,netlist\ngain,nokit,80,dBohm,schematic\n",
    "row,where,value,unit,netlist\ngain,tt\n",
])
def test_garbled_values_fail(tmp_path, values):
    code, _ = run(tmp_path, *write(tmp_path, values))
    assert code == 1


def test_garbled_config_fails(tmp_path):
    values = "row,where,value,unit,netlist\ngain,tt,80,dBohm,schematic\n"
    code, _ = run(tmp_path, *write(tmp_path, values, "[[spec]\nname = 1"))
    assert code == 1
