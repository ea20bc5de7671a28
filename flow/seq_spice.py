#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys
from pathlib import Path

TOP = "arbos_seq"
PORTS = ["CLK", "SLEEP", "RESET_N", "HDR_N0", "HDR_N1", "HDR_N2", "HDR_N3",
         "ISO", "PRE_HOLD", "READY", "VDDSEQ", "VSS"]
SUPPLIES = {"VDD": "VDDSEQ", "VSS": "VSS"}
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class MappingError(Exception):
    pass


def kit_spice_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MappingError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    path = Path(root) / KIT_SPICE
    if not path.is_file():
        raise MappingError(f"no standard-cell netlist at {path}; check PDK_ROOT")
    return path


def read_kit_ports(path):
    text = Path(path).read_text()
    # join continuation lines before reading the .subckt headers
    text = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if len(fields) < 3:
                raise MappingError(f"garbled .subckt line in {path}: {line}")
            ports[fields[1]] = fields[2:]
    if not ports:
        raise MappingError(f"no .subckt lines in {path}")
    return ports


def port_bit_names(module):
    names = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            name = port if len(bits) == 1 else f"{port}{index}"
            if not isinstance(bit, int):
                raise MappingError(f"port {name} is tied to constant {bit!r}")
            if bit in names:
                raise MappingError(f"ports {names[bit]} and {name} share one net")
            names[bit] = name
    expected = [port for port in PORTS if port not in SUPPLIES.values()]
    if sorted(names.values()) != sorted(expected):
        raise MappingError(f"module ports {sorted(names.values())} differ from {sorted(expected)}")
    return names


def net_namer(module):
    names = port_bit_names(module)
    used = set(names.values()) | set(SUPPLIES.values())

    # readable names of internal nets where Yosys kept one
    for netname, info in sorted(module["netnames"].items()):
        if info.get("hide_name", 1):
            continue
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            base = re.sub(r"[^A-Za-z0-9_]", "_", netname)
            name = base if len(bits) == 1 else f"{base}_{index}"
            if name in used:
                continue
            names[bit] = name
            used.add(name)

    def name_of(bit, where):
        if not isinstance(bit, int):
            raise MappingError(f"{where} is tied to constant {bit!r}; map constants to tie cells")
        if bit not in names:
            name = f"n{bit}"
            if name in used:
                raise MappingError(f"net name {name} already taken")
            names[bit] = name
            used.add(name)
        return names[bit]

    return name_of


def instance_lines(module, kit_ports):
    name_of = net_namer(module)
    lines = []
    counts = {}
    for number, (cell_name, cell) in enumerate(module["cells"].items(), start=1):
        cell_type = cell["type"]
        if not cell_type.startswith("sg13g2_") or cell_type not in kit_ports:
            raise MappingError(f"cell {cell_name} of type {cell_type} is not a kit cell")
        connections = cell["connections"]
        directions = cell.get("port_directions", {})
        signal_pins = [pin for pin in kit_ports[cell_type] if pin not in SUPPLIES]
        if set(kit_ports[cell_type]) - set(signal_pins) != set(SUPPLIES):
            raise MappingError(f"{cell_type} has ports {kit_ports[cell_type]}, expected to end in VDD VSS")
        extra = set(connections) - set(signal_pins)
        if extra:
            raise MappingError(f"{cell_name} ({cell_type}) has pins {sorted(extra)} that the kit subcircuit lacks")

        nodes = []
        for pin in kit_ports[cell_type]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            # an output pin left out of the netlist gets a net of its own
            if pin not in connections:
                if directions.get(pin) != "output":
                    raise MappingError(f"{cell_name} ({cell_type}) leaves input pin {pin} open")
                nodes.append(f"open_{number}_{pin}")
                continue
            bits = connections[pin]
            if len(bits) != 1:
                raise MappingError(f"{cell_name} ({cell_type}) pin {pin} has {len(bits)} bits")
            nodes.append(name_of(bits[0], f"{cell_name} pin {pin}"))

        counts[cell_type] = counts.get(cell_type, 0) + 1
        lines.append(f"x{number} {' '.join(nodes)} {cell_type}")
    if not lines:
        raise MappingError(f"module {TOP} has no cells")
    return lines, counts


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("json", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--kit-spice", type=Path)
    args = parser.parse_args()

    design = json.loads(args.json.read_text())
    if TOP not in design.get("modules", {}):
        raise MappingError(f"no module {TOP} in {args.json}")
    module = design["modules"][TOP]
    kit_ports = read_kit_ports(args.kit_spice or kit_spice_path())
    lines, counts = instance_lines(module, kit_ports)

    text = [f"* {TOP}: written by flow/seq_spice.py from {args.json}",
            f".subckt {TOP} {' '.join(PORTS)}"]
    text += lines
    text += [".ends", ""]
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text("\n".join(text))

    summary = ", ".join(f"{count} {cell_type}" for cell_type, count in sorted(counts.items()))
    print(f"{args.output}: {len(lines)} cells ({summary})")


if __name__ == "__main__":
    try:
        main()
    except (MappingError, OSError, KeyError, ValueError) as error:
        print(f"seq_spice: {error}", file=sys.stderr)
        sys.exit(1)
