#!/usr/bin/env python3
#------------------------------------------------------------------
# netlist_spice.py  Yosys JSON netlist to a kit-cell SPICE subcircuit
#------------------------------------------------------------------
"""Write a synthesised netlist as a SPICE subcircuit of sg13g2 cells.

Port order comes from the kit's own cell netlists, so each instance
connects as the transistor-level cell expects.
"""
import argparse
import json
import re
import sys


def kit_ports(spice_path):
    ports = {}
    with open(spice_path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 2 and fields[0].lower() == ".subckt":
                ports[fields[1]] = fields[2:]
    return ports


def net_names(module):
    names = {}
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, str):
                continue
            label = name if len(net["bits"]) == 1 else f"{name}_{index}"
            names.setdefault(bit, re.sub(r"[^A-Za-z0-9_]", "_", label))
    return names


def spice_net(bit, names):
    if bit == "0":
        return "VSS"
    if bit == "1":
        return "VDD"
    if isinstance(bit, str):
        raise ValueError(f"undriven or unknown constant bit {bit!r}")
    return names[bit]


def convert(netlist, top, cells):
    module = netlist["modules"][top]
    names = net_names(module)
    pins = []
    for name, port in module["ports"].items():
        bits = port["bits"]
        if len(bits) == 1:
            pins.append(name)
        else:
            pins.extend(f"{name}_{index}" for index in reversed(range(len(bits))))
    lines = [f"* {top}: synthesised by Yosys, written by tools/netlist_spice.py",
             f".subckt {top} {' '.join(pins)} VDD VSS"]
    for count, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in cells:
            raise ValueError(f"cell {kind} is not a kit cell")
        nodes = []
        for pin in cells[kind]:
            if pin in ("VDD", "VSS"):
                nodes.append(pin)
                continue
            if pin not in cell["connections"]:
                raise ValueError(f"{name}: pin {pin} of {kind} unconnected")
            nodes.append(spice_net(cell["connections"][pin][0], names))
        lines.append(f"X{count} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("json_netlist")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    parser.add_argument("--top", required=True)
    args = parser.parse_args(argv)
    with open(args.json_netlist) as handle:
        netlist = json.load(handle)
    try:
        text = convert(netlist, args.top, kit_ports(args.kit_spice))
    except (KeyError, ValueError) as error:
        sys.exit(f"netlist_spice: {error}")
    with open(args.output, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
