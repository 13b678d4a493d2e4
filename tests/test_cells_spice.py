# ------------------------------------------------------------------------------
# test_cells_spice.py  Yosys netlist to kit-cell subcircuit
# ------------------------------------------------------------------------------

import json
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "flow")
TOOL = os.path.join(HERE, "..", "flow", "cells_spice.py")


def convert(tmp_path, netlist=None):
    source = os.path.join(CASES, "cells_netlist.json")
    if netlist is not None:
        source = str(tmp_path / "netlist.json")
        with open(source, "w") as handle:
            json.dump(netlist, handle)
    out = tmp_path / "cells.spice"
    result = subprocess.run([sys.executable, TOOL, "--json", source,
                             "--kit", os.path.join(CASES, "kit_cells.spice"),
                             "--top", "toggle", "--name", "toggle_cells", "--out", str(out)],
                            capture_output=True, text=True)
    lines = out.read_text().splitlines() if out.exists() else []
    return result, [line for line in lines if line and not line.startswith("*")]


def netlist():
    with open(os.path.join(CASES, "cells_netlist.json")) as handle:
        return json.load(handle)


def test_pins_in_kit_order(tmp_path):
    result, lines = convert(tmp_path)
    assert result.returncode == 0, result.stderr
    assert lines == [
        ".subckt toggle_cells clk rst_n q vdd vss",
        "X1 n5 q vdd vss sg13g2_inv_1",
        "X2 q clk n5 rst_n vdd vss sg13g2_dfrbpq_1",
        ".ends toggle_cells",
    ]


def test_unknown_cell_fails(tmp_path):
    broken = netlist()
    broken["modules"]["toggle"]["cells"]["state_reg"]["type"] = "sg13g2_dfrbp_9"
    result, _ = convert(tmp_path, broken)
    assert result.returncode != 0


def test_constant_pin_fails(tmp_path):
    broken = netlist()
    broken["modules"]["toggle"]["cells"]["state_reg"]["connections"]["RESET_B"] = ["1"]
    result, _ = convert(tmp_path, broken)
    assert result.returncode != 0


def test_open_pin_fails(tmp_path):
    broken = netlist()
    del broken["modules"]["toggle"]["cells"]["state_reg"]["connections"]["D"]
    result, _ = convert(tmp_path, broken)
    assert result.returncode != 0


def test_missing_top_fails(tmp_path):
    broken = netlist()
    broken["modules"]["other"] = broken["modules"].pop("toggle")
    result, _ = convert(tmp_path, broken)
    assert result.returncode != 0
