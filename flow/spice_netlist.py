#!/usr/bin/env python3
"""Write a Yosys JSON netlist of kit standard cells as one SPICE subcircuit."""

import argparse
import json
import re
import shlex
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")


class NetlistError(Exception):
    pass


def read_cell_pins(spice_path):
    """Pin order of every .subckt in a SPICE library, keyed by cell name."""
    pins = {}
    lines = Path(spice_path).read_text().splitlines()

    # Join continuation lines
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    for line in joined:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise NetlistError(f"no .subckt found in {spice_path}")
    return pins


def clean(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_")


def spice_name(name):
    """A net name that ngspice reads as one plain token."""
    cleaned = clean(name)
    if not cleaned or cleaned[0].isdigit():
        cleaned = "n" + cleaned
    return cleaned


def bus_names(port, width):
    if width == 1:
        return [spice_name(port)]
    return [f"{spice_name(port)}{index}" for index in range(width)]


def build(design, top, cell_pins):
    """Return (ports, instances) for the top module.

    ports is the subcircuit's pin list without supplies, instances a list of
    (name, cell type, ordered nets).
    """
    modules = design.get("modules", {})
    if top not in modules:
        raise NetlistError(f"module {top} not in the netlist")
    module = modules[top]

    # Port nets
    net_of_bit = {}
    ports = []
    for port, info in module["ports"].items():
        bits = info["bits"]
        names = bus_names(port, len(bits))
        for bit, name in zip(bits, names):
            if isinstance(bit, str):
                raise NetlistError(f"port {port} is tied to constant {bit}")
            if bit in net_of_bit:
                raise NetlistError(f"ports {net_of_bit[bit]} and {name} share one net")
            net_of_bit[bit] = name
            ports.append(name)

    # Internal nets from their Verilog names
    taken = {name.lower() for name in ports} | {"vdd", "vss"}
    for netname, info in sorted(module["netnames"].items()):
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in net_of_bit:
                continue
            base = spice_name(netname if len(bits) == 1 else f"{netname}_{index}")
            name, suffix = base, 1
            while name.lower() in taken:
                name, suffix = f"{base}_{suffix}", suffix + 1
            taken.add(name.lower())
            net_of_bit[bit] = name

    # Instances
    instances = []
    instance_names = set()
    for cell_name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in cell_pins:
            raise NetlistError(f"cell {cell_name}: type {kind} is not in the cell library")
        connections = cell["connections"]
        nets = []
        for pin in cell_pins[kind]:
            if pin in SUPPLIES:
                nets.append(pin.lower())
                continue
            bits = connections.get(pin)
            if not bits:
                raise NetlistError(f"cell {cell_name} ({kind}): pin {pin} is not connected")
            if len(bits) != 1:
                raise NetlistError(f"cell {cell_name} ({kind}): pin {pin} is {len(bits)} bits wide")
            bit = bits[0]
            if isinstance(bit, str):
                raise NetlistError(f"cell {cell_name} ({kind}): pin {pin} is tied to constant {bit}")
            nets.append(net_of_bit[bit])
        unknown = set(connections) - set(cell_pins[kind])
        if unknown:
            raise NetlistError(f"cell {cell_name} ({kind}): pins {sorted(unknown)} not in the library")
        instance = "x" + clean(cell_name)
        if instance.lower() in instance_names:
            raise NetlistError(f"cell {cell_name}: instance name {instance} is taken")
        instance_names.add(instance.lower())
        instances.append((instance, kind, nets))

    return ports, instances


def render(top, ports, instances, header):
    lines = [header, ""]
    lines.append(f".subckt {top} vdd vss {' '.join(ports)}")
    for name, kind, nets in instances:
        lines.append(f"{name} {' '.join(nets)} {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="Yosys JSON netlist")
    parser.add_argument("--top", required=True)
    parser.add_argument("--cells", required=True, help="SPICE netlist of the cell library")
    parser.add_argument("--source", required=True, help="RTL source named in the header")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    command = shlex.join(["python3", "flow/spice_netlist.py"] + list(sys.argv[1:] if argv is None else argv))
    header = f"* Generated from {args.source} by make (yosys -c flow/synth.tcl, then {command}), do not edit"

    try:
        design = json.loads(Path(args.json).read_text())
        ports, instances = build(design, args.top, read_cell_pins(args.cells))
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"spice_netlist: {error}", file=sys.stderr)
        return 1

    Path(args.output).write_text(render(args.top, ports, instances, header))
    return 0


if __name__ == "__main__":
    sys.exit(main())
