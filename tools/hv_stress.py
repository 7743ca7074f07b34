#!/usr/bin/env python3
#------------------------------------------------------------------
# hv_stress.py  sg13_hv stress measures for the whole-core benches
#------------------------------------------------------------------
"""Write ngspice control lines that print every sg13_hv device's stress.

The core's subcircuits are read from spice/, every sg13_hv instance under
the bench's Xcore line is found with the nets it sees in the bench, and
two files are written: a save list, and the measures that print each
device's worst gate voltage (|VGS| or |VGD|) and |VDS| over the run. They
also print how far the worst gate voltage still rose between the last two
windows of the run, which the bench sets as hv_prev_from, hv_last_from and
hv_last_to before it includes the measures, so that a run too short for the
stress to settle shows it.

    python3 tools/hv_stress.py --flat benches/core_board.inc spice build/hv

With --flat the nets are named as in a flat netlist of the core, where the
net n of instance x1 of instance x2 of Xcore is xcore.x2_x1_n.
"""
import argparse
import re
import sys
from pathlib import Path

HV_DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
GROUND = {"0", "gnd"}


class NetlistError(ValueError):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def instance(line):
    """Name, nodes and cell of an X line; parameters are dropped."""
    fields = [field for field in line.split() if "=" not in field]
    if len(fields) < 3:
        raise NetlistError(f"instance with no nodes: {line!r}")
    return fields[0], fields[1:-1], fields[-1]


def read_subcircuits(folder):
    cells = {}
    for path in sorted(Path(folder).glob("*.spice")):
        current = None
        for line in logical_lines(path.read_text()):
            word = line.split()[0].lower()
            if word == ".subckt":
                fields = line.split()
                current = {"ports": fields[2:], "instances": []}
                cells[fields[1]] = current
            elif word == ".ends":
                current = None
            elif current is not None and word.startswith("x"):
                current["instances"].append(instance(line))
    return cells


def top_instance(bench_include, cell):
    for line in logical_lines(Path(bench_include).read_text()):
        if line.lower().startswith("x"):
            name, nodes, cell_name = instance(line)
            if cell_name == cell:
                return name, nodes
    raise NetlistError(f"no instance of {cell} in {bench_include}")


def hv_devices(cells, cell, path, nets):
    """Every sg13_hv device under one instance, with its bench nets (d g s b)."""
    if cell not in cells:
        raise NetlistError(f"unknown subcircuit {cell}")
    ports = cells[cell]["ports"]
    if len(ports) != len(nets):
        raise NetlistError(f"{path}: {len(nets)} nodes for the {len(ports)} ports of {cell}")
    outside = dict(zip(ports, nets))

    def bench_net(node):
        if node in GROUND or outside.get(node) in GROUND:
            return "0"
        return outside.get(node, f"{path}.{node}")

    found = []
    for name, nodes, child in cells[cell]["instances"]:
        child_path = f"{path}.{name}".lower()
        mapped = [bench_net(node) for node in nodes]
        if child in HV_DEVICES:
            if len(mapped) != 4:
                raise NetlistError(f"{child_path}: {child} needs four nodes")
            found.append((child_path, mapped))
        elif child in cells:
            found.extend(hv_devices(cells, child, child_path, mapped))
    return found


def voltage(net):
    return "0" if net == "0" else f"v({net})"


def flat(net):
    """xcore.x1.x2.n as the net x1_x2_n of a flat core netlist: xcore.x1_x2_n."""
    top, dot, inner = net.partition(".")
    return top + dot + inner.replace(".", "_")


def tag(path):
    return re.sub(r"[^a-z0-9]+", "_", path.split(".", 1)[-1])


def control_lines(devices):
    nodes = sorted({net for _, nets in devices for net in nets if net != "0"})
    save = ["save " + " ".join(f"v({net})" for net in nodes[i:i + 8]) + "\n"
            for i in range(0, len(nodes), 8)]
    measures = ["let hv_gate_worst = 0\n", "let hv_vds_worst = 0\n", "let hv_gate_rise_worst = -1\n"]
    for path, (drain, gate, source, _) in devices:
        name = tag(path)
        measures += [
            f"* {path}\n",
            f"let hv_a = abs({voltage(gate)} - {voltage(source)})\n",
            f"let hv_b = abs({voltage(gate)} - {voltage(drain)})\n",
            f"let hv_c = abs({voltage(drain)} - {voltage(source)})\n",
            "let hv_gs = -1\nlet hv_gd = -1\nlet hv_ds = -1\n",
            "meas tran hv_gs max hv_a\nmeas tran hv_gd max hv_b\nmeas tran hv_ds max hv_c\n",
            "if hv_gs < 0 or hv_gd < 0 or hv_ds < 0\n"
            f"  echo \"stress measure failed for {path}\"\n  quit 1\nend\n",
            "let hv_gate = hv_gs\nif hv_gd > hv_gate\n  let hv_gate = hv_gd\nend\n",
            "if hv_gate > hv_gate_worst\n  let hv_gate_worst = hv_gate\nend\n",
            "if hv_ds > hv_vds_worst\n  let hv_vds_worst = hv_ds\nend\n",
            "let hv_a = hv_a * (hv_a ge hv_b) + hv_b * (hv_a lt hv_b)\n",
            "let hv_prev = -1\nlet hv_last = -1\n",
            "meas tran hv_prev max hv_a from=$&hv_prev_from to=$&hv_last_from\n",
            "meas tran hv_last max hv_a from=$&hv_last_from to=$&hv_last_to\n",
            "if hv_prev < 0 or hv_last < 0\n"
            f"  echo \"stress window measure failed for {path}\"\n  quit 1\nend\n",
            "if hv_last - hv_prev > hv_gate_rise_worst\n  let hv_gate_rise_worst = hv_last - hv_prev\nend\n",
            f"echo \"hv_gate_{name}_v = $&hv_gate\"\n",
            f"echo \"hv_vds_{name}_v = $&hv_ds\"\n",
        ]
    measures += ["let hv_gate_rise_mv = 1000 * hv_gate_rise_worst\n",
                 "echo \"hv_gate_worst_v = $&hv_gate_worst\"\n",
                 "echo \"hv_gate_rise_mv = $&hv_gate_rise_mv\"\n",
                 "echo \"hv_vds_worst_v = $&hv_vds_worst\"\n"]
    return save, measures


def main(argv=None):
    parser = argparse.ArgumentParser(description="sg13_hv stress measures for a whole-core bench")
    parser.add_argument("bench_include")
    parser.add_argument("spice_folder")
    parser.add_argument("output_folder")
    parser.add_argument("--top", default="clesta_core")
    parser.add_argument("--flat", action="store_true",
                        help="name the nets as in a flat netlist of the top cell (xcore.x1_x2_n)")
    args = parser.parse_args(argv)
    try:
        cells = read_subcircuits(args.spice_folder)
        name, nets = top_instance(args.bench_include, args.top)
        devices = hv_devices(cells, args.top, name.lower(), nets)
        if args.flat:
            devices = [(path, [flat(net) for net in nets]) for path, nets in devices]
    except (NetlistError, OSError) as error:
        sys.exit(f"hv_stress: {error}")
    if not devices:
        sys.exit("hv_stress: no sg13_hv device found")
    save, measures = control_lines(devices)
    out = Path(args.output_folder)
    out.mkdir(parents=True, exist_ok=True)
    banner = "* written by tools/hv_stress.py from the core's netlists; do not edit\n"
    (out / "hv_save.ctl").write_text(banner + "".join(save))
    (out / "hv_stress.ctl").write_text(banner + "".join(measures))
    print(f"hv_stress: {len(devices)} sg13_hv devices")


if __name__ == "__main__":
    main()
