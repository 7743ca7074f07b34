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

usage: core_netlist.py SPICE_DIR STAGE_NETLIST KIT_CELLS OUT
"""
import re
import sys
from pathlib import Path

TOP = "clesta_core"
DRAWN = "pa_stage"
KIT_PREFIX = "sg13g2_"


class NetlistError(Exception):
    pass


def subcircuits(text, source):
    """{name: lines} of every .subckt in text, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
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


def instances(body):
    """Names of the subcircuits that the X lines of body instantiate."""
    used = []
    for line in body[1:-1]:
        words = re.split(r"\s+", line.split("$")[0].strip())
        if not words[0] or words[0][0].lower() != "x":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if plain:
            used.append(plain[-1].lower())
    return used


def element(line):
    """(name, nodes, the rest) of an X or C line of a subcircuit body."""
    words = re.split(r"\s+", line.split("$")[0].strip())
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


def flatten(name, bodies, kit, prefix, nets, out):
    """Lines of subcircuit name, its nets mapped by nets and its own named prefix_net."""
    body = bodies[name]
    ports = body[0].split()[2:]
    for line in body[1:-1]:
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        label, nodes, rest = element(line)
        mapped = [nets.get(node.lower(), node if node == "0" else prefix + node.lower()) for node in nodes]
        model = rest[0].lower()
        if label[0].lower() == "x" and model in bodies and not model.startswith(KIT_PREFIX):
            inner = bodies[model][0].split()[2:]
            if len(inner) != len(mapped):
                raise NetlistError(f"{label} of {name} has {len(mapped)} nodes, {model} has {len(inner)} ports")
            flatten(model, bodies, kit, f"{prefix}{label.lower()}_",
                    dict(zip((port.lower() for port in inner), mapped)), out)
        else:
            if label[0].lower() == "x" and model.startswith(KIT_PREFIX) and model not in kit:
                raise NetlistError(f"no kit cell {model} for {label} of {name}")
            out.append(" ".join([label[0] + prefix + label[1:].lower(), *mapped, *rest]))
    return ports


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
            elif name.startswith("sg13_") or name in ("rppd", "rhigh", "rsil", "cap_cmim"):
                continue
            else:
                raise NetlistError(f"no .subckt {name} in {spice_dir} or the kit's cells")
            order.append(name)
            todo += instances(body)
        if DRAWN not in order:
            raise NetlistError(f"{TOP} does not hold {DRAWN}")
    except (NetlistError, OSError) as error:
        sys.exit(f"core_netlist: {error}")
    bodies = {name: (drawn[DRAWN] if name == DRAWN else own.get(name) or kit[name]) for name in order}
    try:
        ports = bodies[TOP][0].split()[2:]
        lines = []
        flatten(TOP, bodies, kit, "", {port.lower(): port.lower() for port in ports}, lines)
    except NetlistError as error:
        sys.exit(f"core_netlist: {error}")
    parts = [f"* {TOP}: schematic blocks of {spice_dir}/, {DRAWN} from {stage_file}, flattened",
             f"* generated by tools/core_netlist.py; do not edit", "",
             f".subckt {TOP} " + " ".join(port.lower() for port in ports), *lines, f".ends {TOP}", ""]
    for name in order:
        if name.startswith(KIT_PREFIX):
            parts += kit[name] + [""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(parts))


if __name__ == "__main__":
    main(sys.argv)
