#!/usr/bin/env python3
"""Gate netlist to SPICE

Writes a Yosys JSON netlist of kit standard cells as a SPICE subcircuit with
supply pins, in the pin order of the kit's own cell netlists.
"""

import argparse
import json
import re
import sys
from pathlib import Path


def cell_pins(spice_text):
    """Map each .subckt name of the kit's cell netlist to its pin list."""
    pins = {}
    for line in spice_text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    return pins


def port_names(module):
    """Flatten the module's ports into (name, bit, direction), MSB first."""
    ports = []
    for name, port in module["ports"].items():
        bits = port["bits"]
        if len(bits) == 1:
            ports.append((name, bits[0], port["direction"]))
        else:
            for index in reversed(range(len(bits))):
                ports.append((f"{name}{index}", bits[index], port["direction"]))
    return ports


def net_names(module, ports):
    """Name every bit: ports first, then public nets, then numbered ones."""
    names = {bit: name for name, bit, _ in ports}
    for name, net in sorted(module["netnames"].items()):
        if net.get("hide_name"):
            continue
        clean = re.sub(r"[^A-Za-z0-9_]", "_", name)
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                names[bit] = clean if len(net["bits"]) == 1 else f"{clean}_{index}"
    return names


def wire_loads(nets, ground, base_ff, pin_ff):
    """Estimated wire capacitance of each net, from the count of cell pins on it."""
    lines = []
    for name in sorted(nets):
        farads = base_ff + pin_ff * nets[name]
        lines.append(f"Cwire_{name} {name} {ground} {farads:g}f")
    return lines


def write_spice(netlist, top, pins, supply, ground, include=None, wire=None):
    module = netlist["modules"][top]
    ports = port_names(module)
    names = net_names(module, ports)

    def net(bit):
        if bit == "0":
            return ground
        if bit == "1":
            return supply
        if bit == "x" or bit == "z":
            raise ValueError(f"undriven constant {bit!r} in {top}")
        return names.get(bit, f"n{bit}")

    # Check each port name is unique once flattened
    flat = [name for name, _, _ in ports]
    if len(set(flat)) != len(flat):
        raise ValueError("port names collide once buses are flattened")

    lines = [f"* {top} gate netlist, written by flow/spice_netlist.py from Yosys",
             f".subckt {top} {supply} {ground} " + " ".join(flat)]
    if include:
        # the kit's cells, so that a deck needs only this file
        lines.insert(1, f".include {include}")
    pin_count = {}
    for instance, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in pins:
            raise ValueError(f"cell {kind} is not in the kit's cell netlist")
        nodes = []
        for pin in pins[kind]:
            if pin == "VDD":
                nodes.append(supply)
            elif pin == "VSS":
                nodes.append(ground)
            elif pin in cell["connections"]:
                node = net(cell["connections"][pin][0])
                nodes.append(node)
                if node not in (supply, ground):
                    pin_count[node] = pin_count.get(node, 0) + 1
            else:
                raise ValueError(f"{instance}: pin {pin} of {kind} is unconnected")
        label = re.sub(r"[^A-Za-z0-9_]", "_", instance.lstrip("\\$"))
        lines.append(f"X{label} " + " ".join(nodes) + f" {kind}")

    # Join nets that Yosys merged onto an output port
    for name, bit, direction in ports:
        if direction == "output" and names.get(bit) != name:
            raise ValueError(f"output {name} shares its net with {names.get(bit)}")
    if wire:
        lines.append("* estimated wire loads")
        lines.extend(wire_loads(pin_count, ground, *wire))
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("json")
    parser.add_argument("cells", help="the kit's standard-cell SPICE netlist")
    parser.add_argument("output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--supply", default="VDD")
    parser.add_argument("--ground", default="VSS")
    parser.add_argument("--include", help="a file that the netlist .includes, the kit's cells")
    parser.add_argument("--wire", nargs=2, type=float, metavar=("BASE_FF", "PIN_FF"),
                        help="add a wire load to every net: BASE_FF plus PIN_FF for each cell pin on it")
    args = parser.parse_args()

    print(f"spice_netlist: reading {args.json}")
    netlist = json.loads(Path(args.json).read_text())
    pins = cell_pins(Path(args.cells).read_text())
    try:
        text = write_spice(netlist, args.top, pins, args.supply, args.ground, args.include,
                           args.wire)
    except (KeyError, ValueError) as error:
        print(f"spice_netlist: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(f"spice_netlist: wrote {args.output} ({len(netlist['modules'][args.top]['cells'])} cells)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
