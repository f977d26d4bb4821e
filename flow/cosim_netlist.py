#!/usr/bin/env python3
"""Co-simulation boundary of a gate netlist

Writes a SPICE subcircuit with the ports of a Yosys gate netlist whose logic
runs in Icarus through d_cosim. Each input port loads one kit input cell,
whose output the bridge reads, plus a capacitor for the rest of the gate
netlist's pin load and wire estimate on that net. Each output port is driven
by one kit output cell, whose input the bridge drives, and carries the pin
load and wire estimate that the gate netlist puts on it. No bridge therefore
touches a net of the analog blocks.
"""

import argparse
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice_netlist import cell_pins, port_names  # noqa: E402


def liberty_pins(text):
    """Map each cell of a Liberty file to {pin: (direction, capacitance in fF)}."""
    cells = {}
    starts = [(match.start(), match.group(1))
              for match in re.finditer(r"\n\s*cell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", text)]
    for position, (start, name) in enumerate(starts):
        end = starts[position + 1][0] if position + 1 < len(starts) else len(text)
        body = text[start:end]
        pins = {}
        pin_starts = list(re.finditer(r"\n\s*pin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", body))
        for index, pin in enumerate(pin_starts):
            pin_end = pin_starts[index + 1].start() if index + 1 < len(pin_starts) else len(body)
            block = body[pin.end():pin_end]
            direction = re.search(r"\n\s*direction\s*:\s*\"?(\w+)\"?\s*;", block)
            capacitance = re.search(r"\n\s*capacitance\s*:\s*([0-9.eE+-]+)\s*;", block)
            if direction is None:
                raise ValueError(f"Liberty cell {name}: pin {pin.group(1)} has no direction")
            farads = float(capacitance.group(1)) * 1e3 if capacitance else 0.0
            pins[pin.group(1)] = (direction.group(1), farads)
        cells[name] = pins
    if not cells:
        raise ValueError("no cell in the Liberty file")
    return cells


def port_loads(module, ports, liberty, wire):
    """Input pin capacitance plus wire estimate on each port's net, in fF."""
    loads = {}
    for name, bit, _ in ports:
        pins = 0
        farads = 0.0
        for instance, cell in module["cells"].items():
            kind = cell["type"]
            if kind not in liberty:
                raise ValueError(f"cell {kind} of {instance} is not in the Liberty file")
            for pin, bits in cell["connections"].items():
                if bit not in bits:
                    continue
                if pin not in liberty[kind]:
                    raise ValueError(f"{instance}: pin {pin} is not in the Liberty cell {kind}")
                direction, capacitance = liberty[kind][pin]
                pins += 1
                if direction == "input":
                    farads += capacitance
        loads[name] = farads + wire[0] + wire[1] * pins
    return loads


def write_boundary(netlist, top, liberty, kit_pins, vvp, in_cell, out_cell, wire,
                   supply="VDD", ground="VSS"):
    module = netlist["modules"][top]
    ports = port_names(module)
    flat = [name for name, _, _ in ports]
    loads = port_loads(module, ports, liberty, wire)
    for cell in (in_cell, out_cell):
        if cell not in liberty or cell not in kit_pins:
            raise ValueError(f"kit cell {cell} is missing")
    input_cap = liberty[in_cell]["A"][1]
    inputs = [name for name, _, direction in ports if direction == "input"]
    outputs = [name for name, _, direction in ports if direction == "output"]

    def cell_line(label, node_in, node_out, kind):
        nodes = []
        for pin in kit_pins[kind]:
            nodes.append({"VDD": supply, "VSS": ground, "A": node_in}.get(pin, node_out))
        return f"X{label} " + " ".join(nodes) + f" {kind}"

    lines = [f"* {top} in co-simulation, written by flow/cosim_netlist.py from Yosys",
             f".subckt {top} {supply} {ground} " + " ".join(flat),
             "* input cells, and the rest of each input's pin and wire load"]
    for name in inputs:
        lines.append(cell_line(f"in_{name}", name, f"{name}_cell", in_cell))
        rest = max(0.0, loads[name] - input_cap)
        lines.append(f"Cpins_{name} {name} {ground} {rest:.3g}f")
    lines.append("* output cells, and each output's pin and wire load inside the logic")
    for name in outputs:
        lines.append(cell_line(f"out_{name}", f"{name}_drive", name, out_cell))
        lines.append(f"Cpins_{name} {name} {ground} {loads[name]:.3g}f")

    # Bridges at half the corner's supply, on the kit cells' own nodes
    lines += [
        "* logic in Icarus, bridged at half the supply",
        "a_in [" + " ".join(f"{name}_cell" for name in inputs) + "] ["
        + " ".join(f"{name}_digital" for name in inputs) + "] cosim_in",
        ".model cosim_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=0.1n fall_delay=0.1n)",
        "a_logic [" + " ".join(f"{name}_digital" for name in inputs) + "] ["
        + " ".join(f"{name}_result" for name in outputs) + "] cosim_logic",
        f".model cosim_logic d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"]",
        "a_out [" + " ".join(f"{name}_result" for name in outputs) + "] ["
        + " ".join(f"{name}_drive" for name in outputs) + "] cosim_out",
        ".model cosim_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)",
        f".ends {top}",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("json")
    parser.add_argument("liberty", help="the kit's Liberty file, for pin directions and capacitance")
    parser.add_argument("cells", help="the kit's standard-cell SPICE netlist, for pin order")
    parser.add_argument("output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--vvp", required=True, help="the compiled logic, as the deck should name it")
    parser.add_argument("--in-cell", default="sg13g2_buf_1")
    parser.add_argument("--out-cell", default="sg13g2_buf_1")
    parser.add_argument("--wire", nargs=2, type=float, default=(1.0, 1.0), metavar=("BASE_FF", "PIN_FF"),
                        help="wire load of a net: BASE_FF plus PIN_FF for each cell pin on it")
    args = parser.parse_args()

    print(f"cosim_netlist: reading {args.json}")
    try:
        netlist = json.loads(Path(args.json).read_text())
        liberty = liberty_pins(Path(args.liberty).read_text())
        kit_pins = cell_pins(Path(args.cells).read_text())
        text = write_boundary(netlist, args.top, liberty, kit_pins, args.vvp, args.in_cell,
                              args.out_cell, args.wire)
    except (OSError, KeyError, ValueError) as error:
        print(f"cosim_netlist: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(f"cosim_netlist: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
