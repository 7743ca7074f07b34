#!/usr/bin/env python3
"""core_netlist.py  the whole core as simulated: schematic blocks, drawn stage

Writes one SPICE file with a flat .subckt clesta_core. The drawn leaf
pa_stage comes from its extraction (parallel fingers merged), every other
block from its schematic in spice/, and the logic buffers stay instances of
the kit's standard cell, whose netlist follows. The whole-core benches
simulate this file, so that their figures hold for the drawn switch and
bank. It is flat as an extraction is: the net n of instance x1 of instance
x2 is x2_x1_n, which is how signoff names the probes v(xcore.x2.x1.n) of a
cell that it simulates from a netlist.

usage: python3 -m tools.core_netlist SPICE_DIR STAGE_NETLIST KIT_CELLS OUT
"""
import sys
from pathlib import Path

from tools.hv_stress import NetlistError, logical_lines

TOP = "clesta_core"
DRAWN = "pa_stage"
KIT_PREFIX = "sg13g2_"
KIT_DEVICES = ("rppd", "rhigh", "rsil", "cap_cmim")


def subcircuits(text, source):
    """{name: lines} of every .subckt in text, comments dropped, continuations joined."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if current is not None:
                raise NetlistError(f"{source}: .subckt {words[1]} inside .subckt {current[0]}")
            current = (words[1].lower(), [line])
        elif current is not None:
            current[1].append(line)
            if key == ".ends":
                name, body = current
                if name in found:
                    raise NetlistError(f"{source}: .subckt {name} defined twice")
                found[name] = body
                current = None
    if current is not None:
        raise NetlistError(f"{source}: .subckt {current[0]} has no .ends")
    return found


def element(line):
    """(name, nodes, the rest) of an X, C, R or L line of a subcircuit body."""
    words = line.split()
    kind = words[0][0].lower()
    if kind == "x":
        plain = [index for index, word in enumerate(words) if index and "=" not in word]
        if len(plain) < 2:
            raise NetlistError(f"instance with no nodes: {line}")
        last = plain[-1]
        return words[0], words[1:last], words[last:]
    if kind in "crl":
        if len(words) < 4:
            raise NetlistError(f"element with no value: {line}")
        return words[0], words[1:3], words[3:]
    raise NetlistError(f"element of a kind this tool does not flatten: {line}")


def instances(body):
    """Names of the subcircuits that the X lines of body instantiate."""
    return [element(line)[2][0].lower() for line in body[1:-1] if line[0].lower() == "x"]


def flatten(name, bodies, prefix, nets, out):
    """Lines of subcircuit name, its nets mapped by nets and its own named prefix_net."""
    for line in bodies[name][1:-1]:
        label, nodes, rest = element(line)
        mapped = [nets.get(node.lower(), node if node == "0" else prefix + node.lower()) for node in nodes]
        model = rest[0].lower()
        if label[0].lower() == "x" and model in bodies and not model.startswith(KIT_PREFIX):
            inner = bodies[model][0].split()[2:]
            if len(inner) != len(mapped):
                raise NetlistError(f"{label} of {name} has {len(mapped)} nodes, {model} has {len(inner)} ports")
            flatten(model, bodies, f"{prefix}{label.lower()}_",
                    dict(zip((port.lower() for port in inner), mapped)), out)
        else:
            out.append(" ".join([label[0] + prefix + label[1:].lower(), *mapped, *rest]))


def main(argv):
    if len(argv) != 5:
        sys.exit(__doc__.strip().splitlines()[-1])
    spice_dir, stage_file, kit_cells, out = (Path(arg) for arg in argv[1:])
    try:
        own = {}
        for path in sorted(spice_dir.glob("*.spice")):
            for name, body in subcircuits(path.read_text(), path).items():
                if name in own:
                    raise NetlistError(f"{path}: .subckt {name} is also in another file of {spice_dir}")
                own[name] = body
        drawn = subcircuits(stage_file.read_text(), stage_file)
        if DRAWN not in drawn:
            raise NetlistError(f"{stage_file} has no .subckt {DRAWN}")
        if DRAWN not in own:
            raise NetlistError(f"{spice_dir} has no schematic .subckt {DRAWN}")
        if drawn[DRAWN][0].split()[2:] != own[DRAWN][0].split()[2:]:
            raise NetlistError(f"{stage_file}: the ports of {DRAWN} differ from its schematic")
        kit = subcircuits(kit_cells.read_text(), kit_cells)
        order, todo = [], [TOP]
        while todo:
            name = todo.pop(0)
            if name in order:
                continue
            if name == DRAWN:
                order.append(name)
                continue
            if name in own:
                body = own[name]
            elif name.startswith(KIT_PREFIX) and name in kit:
                body = kit[name]
            elif name.startswith("sg13_") or name in KIT_DEVICES:
                continue
            else:
                raise NetlistError(f"no .subckt {name} in {spice_dir} or the kit's cells")
            order.append(name)
            todo += instances(body)
        if DRAWN not in order:
            raise NetlistError(f"{TOP} does not hold {DRAWN}")
        bodies = {name: (drawn[DRAWN] if name == DRAWN else own.get(name) or kit[name]) for name in order}
        ports = [port.lower() for port in bodies[TOP][0].split()[2:]]
        lines = []
        flatten(TOP, bodies, "", {port: port for port in ports}, lines)
    except (NetlistError, OSError) as error:
        sys.exit(f"core_netlist: {error}")
    parts = [f"* {TOP}: schematic blocks of {spice_dir}/, {DRAWN} from {stage_file}, flattened",
             f"* generated by tools/core_netlist.py; do not edit", "",
             f".subckt {TOP} " + " ".join(ports), *lines, f".ends {TOP}", ""]
    for name in order:
        if name.startswith(KIT_PREFIX):
            parts += kit[name] + [""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(parts))


if __name__ == "__main__":
    main(sys.argv)
