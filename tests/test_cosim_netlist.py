import json
from pathlib import Path

import pytest

import cosim_netlist
import spice_netlist

CASES = Path(__file__).parent / "cases"


def boundary(**changes):
    arguments = {
        "netlist": json.loads((CASES / "gates.json").read_text()),
        "top": "toy",
        "liberty": cosim_netlist.liberty_pins((CASES / "cells_pins.lib").read_text()),
        "kit_pins": spice_netlist.cell_pins((CASES / "cells_pins.spice").read_text()),
        "vvp": "$ROOT/build/toy.vvp",
        "in_cell": "sg13g2_buf_1",
        "out_cell": "sg13g2_buf_1",
        "wire": (1.0, 2.0),
    }
    arguments.update(changes)
    return cosim_netlist.write_boundary(**arguments).splitlines()


def test_liberty_pins_read_direction_and_capacitance():
    pins = cosim_netlist.liberty_pins((CASES / "cells_pins.lib").read_text())
    assert pins["sg13g2_nand2_1"]["B"] == ("input", pytest.approx(4.0))
    assert pins["sg13g2_inv_1"]["Y"] == ("output", 0.0)


def test_input_load_is_the_rest_of_the_pin_and_wire_load():
    lines = boundary()
    # a loads the inverter's A (3 fF) and the NAND's A (2 fF), two pins of wire
    # (1 + 2 x 2 fF), less the input cell's own 1 fF
    assert "Xin_a a_cell a VDD VSS sg13g2_buf_1" in lines
    assert "Cpins_a a VSS 9f" in lines


def test_outputs_are_driven_by_kit_cells():
    lines = boundary()
    assert "Xout_q1 q1 q1_drive VDD VSS sg13g2_buf_1" in lines
    # q0 is one inverter output: no input pin, one pin of wire
    assert "Cpins_q0 q0 VSS 3f" in lines


def test_bridges_name_ports_in_order():
    lines = boundary()
    assert "a_in [a_cell] [a_digital] cosim_in" in lines
    assert "a_logic [a_digital] [q1_result q0_result] cosim_logic" in lines
    assert any('sim_args=["$ROOT/build/toy.vvp"]' in line for line in lines)


def test_unknown_cell_fails():
    liberty = cosim_netlist.liberty_pins((CASES / "cells_pins.lib").read_text())
    del liberty["sg13g2_nand2_1"]
    with pytest.raises(ValueError):
        boundary(liberty=liberty)


def test_missing_boundary_cell_fails():
    with pytest.raises(ValueError):
        boundary(in_cell="sg13g2_buf_8")


def test_pin_without_direction_fails():
    with pytest.raises(ValueError):
        cosim_netlist.liberty_pins("cell (sg13g2_inv_1) {\n pin (A) {\n capacitance : 0.003;\n }\n}\n")
