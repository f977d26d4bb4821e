import json
from pathlib import Path

import pytest

import spice_netlist

CASES = Path(__file__).parent / "cases"


def netlist():
    return json.loads((CASES / "gates.json").read_text())


def pins():
    return spice_netlist.cell_pins((CASES / "cells_pins.spice").read_text())


def test_pins_follow_the_kit_order():
    text = spice_netlist.write_spice(netlist(), "toy", pins(), "VDD", "VSS")
    lines = text.splitlines()
    assert lines[1] == ".subckt toy VDD VSS a q1 q0"
    assert "Xabc_1 q0 a VDD VSS sg13g2_inv_1" in lines
    # a constant 1 input goes to the supply
    assert "Xabc_2 q1 a VDD VDD VSS sg13g2_nand2_1" in lines


def test_buses_are_written_msb_first():
    text = spice_netlist.write_spice(netlist(), "toy", pins(), "VDD", "VSS")
    assert text.splitlines()[1].endswith("q1 q0")


def test_wire_loads_count_the_pins_of_each_net():
    text = spice_netlist.write_spice(netlist(), "toy", pins(), "VDD", "VSS", wire=(1, 2))
    lines = text.splitlines()
    # a drives two cells, q0 and q1 are each one cell output
    assert "Cwire_a a VSS 5f" in lines
    assert "Cwire_q0 q0 VSS 3f" in lines
    assert "Cwire_q1 q1 VSS 3f" in lines
    # the supplies get none, and the loads sit inside the subcircuit
    assert not any(line.startswith("Cwire_VDD") for line in lines)
    assert lines.index("Cwire_a a VSS 5f") < lines.index(".ends toy")


def test_no_wire_loads_unless_asked():
    text = spice_netlist.write_spice(netlist(), "toy", pins(), "VDD", "VSS")
    assert "Cwire" not in text


def test_unknown_cell_fails():
    data = netlist()
    data["modules"]["toy"]["cells"]["$abc$1"]["type"] = "sg13g2_mystery_1"
    with pytest.raises(ValueError):
        spice_netlist.write_spice(data, "toy", pins(), "VDD", "VSS")


def test_unconnected_pin_fails():
    data = netlist()
    del data["modules"]["toy"]["cells"]["$abc$2"]["connections"]["B"]
    with pytest.raises(ValueError):
        spice_netlist.write_spice(data, "toy", pins(), "VDD", "VSS")


def test_undriven_constant_fails():
    data = netlist()
    data["modules"]["toy"]["cells"]["$abc$2"]["connections"]["B"] = ["x"]
    with pytest.raises(ValueError):
        spice_netlist.write_spice(data, "toy", pins(), "VDD", "VSS")


def test_garbled_json_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.json"
    broken.write_text("{\"modules\": ")
    monkeypatch.setattr("sys.argv", ["spice_netlist.py", str(broken),
                                     str(CASES / "cells_pins.spice"),
                                     str(tmp_path / "out.spice"), "--top", "toy"])
    with pytest.raises(json.JSONDecodeError):
        spice_netlist.main()
