#!/usr/bin/env python3
"""Device stress measures

Expands the project's SPICE cells below a top instance and writes the ngspice
.save cards and the control script for two figures of a transient run:

- stress_ratio: the largest voltage between any two terminals of any MOS
  device of the chosen blocks, over the corner's supply;
- forward_bias_max: the largest forward bias of any well or drain junction
  of those blocks (MOS drain and source against the body, isolated p-well
  against its isolation, substrate against the isolation, Schottky
  substrate against its cathode).
"""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

MOS = {
    "sg13_lv_nmos": "n",
    "sg13_hv_nmos": "n",
    "sg13_lv_pmos": "p",
    "sg13_hv_pmos": "p",
}
ISOLATION = "isolbox"
SCHOTTKY = "schottky_nbl1"
PRIMITIVE_PINS = {"isolbox": 3, "schottky_nbl1": 3, "cap_cmim": 2, "cap_rfcmim": 3,
                  "rhigh": 3, "rppd": 3, "rsil": 3, "ptap1": 2, "ntap1": 2}
GROUND = {"0", "vss!", "gnd!"}


class NetlistError(Exception):
    pass


@dataclass
class Subcircuit:
    name: str
    pins: list
    instances: list = field(default_factory=list)


def logical_lines(text):
    """Join continuation lines and drop comments."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse(text):
    """Read subcircuits and their X instances from SPICE text. A subcircuit
    defined inside another one is read as a cell of its own."""
    cells = {}
    stack = []
    for line in logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            pins = [word for word in words[2:] if "=" not in word]
            stack.append(Subcircuit(words[1], pins))
        elif key == ".ends":
            if not stack:
                raise NetlistError(".ends without .subckt")
            cell = stack.pop()
            if cell.name in cells:
                raise NetlistError(f"subcircuit {cell.name} is defined twice")
            cells[cell.name] = cell
        elif stack and key.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise NetlistError(f"instance with no subcircuit: {line!r}")
            stack[-1].instances.append((words[0], nodes[:-1], nodes[-1]))
    if stack:
        raise NetlistError(f".subckt {stack[-1].name} is never closed")
    return cells


def qualify(path, node):
    """Hierarchical node name as ngspice prints it."""
    if node.lower() in GROUND:
        return "0"
    return f"{path}.{node}".lower() if path else node.lower()


def expand(cells, top, path, blocks, nets=None):
    """Walk down from instance path of cell top, whose pins connect to the
    bench nets given; collect primitive devices inside the named blocks,
    with their nets as bench node names."""
    devices = []

    def walk(cell_name, inst_path, netmap, inside):
        cell = cells[cell_name]
        for name, nodes, kind in cell.instances:
            mapped = [netmap.get(node.lower(), qualify(inst_path, node)) for node in nodes]
            child_path = f"{inst_path}.{name}".lower()
            if kind in cells:
                child = cells[kind]
                if len(child.pins) != len(nodes):
                    raise NetlistError(f"{child_path}: {len(nodes)} nodes for "
                                       f"{len(child.pins)} pins of {kind}")
                walk(kind, child_path, dict(zip([p.lower() for p in child.pins], mapped)),
                     inside or kind in blocks)
            elif kind in MOS:
                if len(nodes) != 4:
                    raise NetlistError(f"{child_path}: MOS with {len(nodes)} nodes")
                if inside:
                    devices.append((child_path, kind, mapped))
            elif kind in PRIMITIVE_PINS:
                if len(nodes) != PRIMITIVE_PINS[kind]:
                    raise NetlistError(f"{child_path}: {kind} with {len(nodes)} nodes")
                if inside and kind in (ISOLATION, SCHOTTKY):
                    devices.append((child_path, kind, mapped))
            elif kind.startswith("sg13g2_"):
                continue
            else:
                raise NetlistError(f"{child_path}: unknown subcircuit {kind}")

    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")
    top_cell = cells[top]
    nets = nets if nets is not None else top_cell.pins
    if len(nets) != len(top_cell.pins):
        raise NetlistError(f"{len(nets)} bench nets for {len(top_cell.pins)} pins of {top}")
    netmap = {pin.lower(): qualify("", net) for pin, net in zip(top_cell.pins, nets)}
    walk(top, path, netmap, top in blocks)
    return devices


def junction_pairs(devices):
    """(anode, cathode) pairs whose forward bias counts."""
    pairs = set()
    for _, kind, nodes in devices:
        if kind in MOS:
            drain, _, source, body = nodes
            for terminal in (drain, source):
                if terminal == body:
                    continue
                pairs.add((body, terminal) if MOS[kind] == "n" else (terminal, body))
        elif kind == ISOLATION:
            pwell, isolation, substrate = nodes
            pairs.add((pwell, isolation))
            pairs.add((substrate, isolation))
        elif kind == SCHOTTKY:
            _, cathode, substrate = nodes
            pairs.add((substrate, cathode))
    return sorted(pairs)


def stress_pairs(devices):
    """Unordered terminal pairs of every MOS device."""
    pairs = set()
    for _, kind, nodes in devices:
        if kind not in MOS:
            continue
        unique = sorted(set(nodes))
        for index, first in enumerate(unique):
            for second in unique[index + 1:]:
                pairs.add((first, second))
    return sorted(pairs)


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def running_max(lines, result, expressions):
    """Control lines that keep the largest of several windowed maxima."""
    lines.append(f"let {result} = -1e9")
    for expression in expressions:
        lines.append(f"let candidate = vecmax(({expression}) * window - 1e9 * (1 - window))")
        lines.append(f"let {result} = {result} + (candidate - {result}) * (candidate gt {result})")


def scripts(devices):
    """The .save cards and the control script, as two texts."""
    stress = stress_pairs(devices)
    junctions = junction_pairs(devices)
    if not stress:
        raise NetlistError("no MOS device found in the chosen blocks")
    nodes = sorted({node for pair in stress + junctions for node in pair} - {"0"})
    count = sum(kind in MOS for _, kind, _ in devices)
    summary = f"{count} MOS devices, {len(stress)} terminal pairs, {len(junctions)} junctions"

    saves = ["* stress probes, written by meas/stress.py", f"* {summary}"]
    saves += [f".save {voltage(node)}" for node in nodes]

    # The deck sets stress_from and vdd_nominal before it sources this script.
    control = ["* stress measures, written by meas/stress.py", f"* {summary}", ".control",
               "let window = time ge stress_from"]
    running_max(control, "stress_volts",
                [f"abs({voltage(first)} - {voltage(second)})" for first, second in stress])
    control.append("let stress_ratio = stress_volts / vdd_nominal")
    control.append('echo "stress_ratio = $&stress_ratio"')

    # Name the pairs within 1 % of the worst, so a miss points at its device
    for first, second in stress:
        control.append(f"let candidate = vecmax((abs({voltage(first)} - {voltage(second)})) * window"
                       " - 1e9 * (1 - window))")
        control.append("if candidate ge 0.99 * stress_volts")
        control.append(f'  echo "stress: {first} to {second} reaches $&candidate V"')
        control.append("end")
    if junctions:
        running_max(control, "forward_bias_max",
                    [f"{voltage(anode)} - {voltage(cathode)}" for anode, cathode in junctions])
        control.append('echo "forward_bias_max = $&forward_bias_max"')
    control.append(".endc")
    return "\n".join(saves) + "\n", "\n".join(control) + "\n", summary


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="+", help="SPICE files with the subcircuits")
    parser.add_argument("--top", required=True, help="subcircuit of the top instance")
    parser.add_argument("--path", required=True, help="instance name of the top in the bench")
    parser.add_argument("--nets", required=True, help="bench nets on the top's pins, in order")
    parser.add_argument("--blocks", required=True, help="comma-separated blocks to measure")
    parser.add_argument("--output", required=True, help="stem of the .save and .ctl files")
    args = parser.parse_args()

    try:
        cells = {}
        for name in args.cells:
            print(f"stress: reading {name}")
            cells.update(parse(Path(name).read_text()))
        blocks = set(args.blocks.split(","))
        missing = blocks - set(cells)
        if missing:
            raise NetlistError(f"blocks not found: {', '.join(sorted(missing))}")
        devices = expand(cells, args.top, args.path.lower(), blocks, args.nets.split())
        saves, control, summary = scripts(devices)
    except (OSError, NetlistError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    Path(args.output + ".save").write_text(saves)
    Path(args.output + ".ctl").write_text(control)
    print(f"stress: wrote {args.output}.save and .ctl, {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
