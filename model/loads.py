#------------------------------------------------------------------
# loads.py  antenna loads as lumped R-L-C networks at 915 MHz
#------------------------------------------------------------------
"""Antenna loads for the whole-core benches.

Gamma is referred to 50 ohm at the antenna side of the output filter,
so the Q 25 loss of L0 always lies between that plane and sw.

    python3 -m model.loads point --gamma 0.82 --phase 135 --corner ss_hot -o FILE [--blocks FILE]
    python3 -m model.loads vswr10 -o loads/vswr10.spice --blocks FILE ...
    python3 -m model.loads nominal -o loads/nominal.spice
"""
import argparse
import math
import re
import sys
from dataclasses import dataclass

import numpy as np
import skrf

from . import corners as corner_table
from .network import F_RF, OMEGA, simulate, worst_phase

Z0 = 50.0
VSWR10_GAMMA = 9.0 / 11.0
PHASES = np.arange(0, 360, 10)

# Every network is a series R-L-C, so one file can hold any corner's load.
# The element a load does not need is kept small in reactance and the other
# one absorbs it, which keeps the reactance exact at 915 MHz.
C_SPARE = 100e-12
L_SPARE = 1e-9


class LoadError(ValueError):
    pass


@dataclass
class Network:
    resistance: float
    inductance: float
    capacitance: float

    @property
    def reactance(self):
        return OMEGA * self.inductance - 1.0 / (OMEGA * self.capacitance)

    @property
    def kind(self):
        if abs(self.reactance) < 1e-6:
            return "R"
        return "R-L" if self.reactance > 0 else "R-C"


def parse_gamma(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise LoadError(f"|Gamma| must be a number, not {text!r}")
    if not math.isfinite(value) or value < 0:
        raise LoadError(f"|Gamma| must be a finite number from 0, not {text!r}")
    if value >= 1:
        raise LoadError(f"|Gamma| of {value} is not a passive load; it must be below 1")
    return value


def parse_phase(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise LoadError(f"phase must be a number of degrees, not {text!r}")
    if not math.isfinite(value):
        raise LoadError(f"phase must be finite, not {text!r}")
    return value


def network(gamma_mag, phase_deg):
    """Series R-L-C that shows Gamma at 915 MHz."""
    gamma = gamma_mag * np.exp(1j * np.radians(phase_deg))
    z_load = complex(skrf.tlineFunctions.Gamma0_2_zl(Z0, gamma)[0])
    result = network_of_impedance(z_load)
    check = reflection(result)
    if abs(check - gamma) > 1e-6:
        raise LoadError(f"network check failed: {check:.6f} against {gamma:.6f}")
    return result


def network_of_impedance(z_load):
    """Series R-L-C with the impedance z_load at 915 MHz."""
    if not z_load.real > 0:
        raise LoadError(f"load resistance must be positive, not {z_load.real:g} ohm")
    reactance = z_load.imag
    if reactance >= 0:
        capacitance = C_SPARE
        inductance = (reactance + 1.0 / (OMEGA * capacitance)) / OMEGA
    else:
        inductance = L_SPARE
        capacitance = 1.0 / (OMEGA * (OMEGA * inductance - reactance))
    return Network(z_load.real, inductance, capacitance)


def reflection(net):
    """Gamma of a network, solved by scikit-rf."""
    frequency = skrf.Frequency(F_RF, F_RF, 1, unit="Hz")
    media = skrf.media.DefinedGammaZ0(frequency=frequency, z0=Z0)
    chain = media.resistor(net.resistance) ** media.inductor(net.inductance)
    chain = chain ** media.capacitor(net.capacitance) ** media.short()
    return complex(chain.s[0, 0, 0])


def elements(nets):
    return [(net.resistance, net.inductance, net.capacitance) for net in nets]


def worst_phases(models, gamma_mag=VSWR10_GAMMA, phases=PHASES):
    """Model's worst phase of each corner, from power-on with the loop on.

    models maps each corner to its (Stage, Loop).
    """
    loads = elements(network(gamma_mag, phase) for phase in phases)
    table = {}
    for name, (stage, loop) in models.items():
        run = simulate(loads, stage, loop)
        # worst_phase takes the first of equal peaks, as argmax does
        table[name] = (worst_phase(phases, run.peak), run.peak, prediction(run, int(np.argmax(run.peak))))
    return table


def prediction(run, index):
    """Model's settled code and peak of one load, for a whole-core bench to hold its own against."""
    return {"code": int(run.final_code[index]), "settled_peak_v": float(run.settled_peak[index])}


def point_prediction(gamma_mag, phase_deg, blocks_file):
    blocks = corner_table.read_blocks(blocks_file)
    stage, loop = corner_table.model(blocks)
    run = simulate(elements([network(gamma_mag, phase_deg)]), stage, loop)
    return blocks["corner"], prediction(run, 0)


def _prediction_lines(result, indent=""):
    return (f"{indent}let load_model_code = {result['code']}\n"
            f"{indent}let load_model_peak_v = {result['settled_peak_v']:.4f}\n")


def committed_phase(path, corner_name):
    """Phase that a load table written by write_corner_table gives a corner."""
    try:
        text = open(path).read()
    except OSError as error:
        raise LoadError(f"cannot read {path}: {error}")
    found = re.findall(rf'echo "load of corner {re.escape(corner_name)}: phase (\S+) deg', text)
    if len(found) != 1:
        raise LoadError(f"{path} holds {len(found)} loads for corner {corner_name!r}, not one")
    return parse_phase(found[0])


def _elements(net):
    return (f"Rload  ant   load1  r={net.resistance:.6g}\n"
            f"Lload  load1 load2  l={net.inductance:.6g}\n"
            f"Cload  load2 0      c={net.capacitance:.6g}\n")


def write_point(path, gamma_mag, phase_deg, corner_name, result=None):
    """One load; with the model's settled code and peak there when result is given."""
    corner_table.corner(corner_name)
    net = network(gamma_mag, phase_deg)
    with open(path, "w") as handle:
        handle.write(f"* antenna load, |Gamma| {gamma_mag:g} at {phase_deg:g} deg ({net.kind}),"
                     f" corner {corner_name}\n* generated by model/loads.py; do not edit\n")
        if result:
            handle.write(f"* model from power-on: code {result['code']}, settled peak"
                         f" {result['settled_peak_v']:.3f} V\n")
        handle.write(_elements(net))
        if result:
            handle.write(".control\n" + _prediction_lines(result) + ".endc\n")
    return net


def write_corner_table(path, gamma_mag, table, limits=None):
    """Each corner's own worst-phase load, chosen inside ngspice.

    A netlist can select lines only by parameters, and corners that share a
    supply differ only in temperature, so the netlist holds the phase with
    the highest model peak over all corners and a control block moves the
    load to the run's own corner, found by supply and temperature, before
    any analysis. A run at no listed corner keeps the highest phase.
    """
    known = corner_table.corners(limits) if limits else corner_table.corners()
    unknown = sorted(set(table) - set(known))
    if unknown:
        raise corner_table.CornerError(f"unknown corner {unknown[0]!r}")
    table = {name: tuple(entry) + (None,) * (3 - len(entry)) for name, entry in table.items()}
    ranked = sorted(((float(np.max(peaks)), phase, name) for name, (phase, peaks, _) in table.items()),
                    reverse=True)
    overall = network(gamma_mag, ranked[0][1])

    lines = [f"* antenna loads at |Gamma| {gamma_mag:.4f}, the model's worst phase of each corner\n",
             "* generated by model/loads.py; do not edit\n"]
    for name, (phase, peaks, result) in table.items():
        settled = (f"  settles at code {result['code']}, {result['settled_peak_v']:.3f} V"
                   if result else "")
        lines.append(f"* {name:8s} model worst phase {phase:5.0f} deg  peak {float(np.max(peaks)):.3f} V{settled}\n")
    lines.append(f"* netlist: phase {ranked[0][1]:g} deg ({ranked[0][2]}), the highest over all corners\n")
    lines.append(".csparam load_vdd = {vdd}\n")
    lines.append(_elements(overall))
    lines.append(".control\nlet load_temp = $temp\n")
    lines.append("let load_model_code = -1\nlet load_model_peak_v = -1\n")
    chosen = []
    for name, (phase, peaks, result) in table.items():
        entry = known[name]
        net = network(gamma_mag, phase)
        lines.append(f"if abs(load_vdd - {entry['vdd']}) < 0.001 and abs(load_temp - ({entry['temp']})) < 0.5\n"
                     f"  echo \"load of corner {name}: phase {phase:g} deg, {net.kind}\"\n"
                     f"  alter rload resistance={net.resistance:.6g}\n"
                     f"  alter lload inductance={net.inductance:.6g}\n"
                     f"  alter cload capacitance={net.capacitance:.6g}\n"
                     + (_prediction_lines(result, "  ") if result else "")
                     + "end\n")
        chosen.append((name, phase, float(np.max(peaks))))
    lines.append(".endc\n")
    with open(path, "w") as handle:
        handle.writelines(lines)
    return chosen


def corner_models(block_files=None):
    """(Stage, Loop) of every corner, from the block figures of the model bench."""
    names = list(corner_table.corners())
    if not block_files:
        raise LoadError("no block figures: give the model bench's blocks.json of every corner")
    by_corner = {}
    for path in block_files:
        blocks = corner_table.read_blocks(path)
        if blocks["corner"] in by_corner:
            raise LoadError(f"two block files for corner {blocks['corner']}")
        corner_table.check_corner(blocks, blocks["corner"])
        by_corner[blocks["corner"]] = blocks
    missing = [name for name in names if name not in by_corner]
    if missing:
        raise LoadError(f"no block figures for corner {', '.join(missing)}")
    return {name: corner_table.model(by_corner[name]) for name in names}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.loads", description="antenna load networks")
    sub = parser.add_subparsers(dest="command", required=True)
    point = sub.add_parser("point")
    point.add_argument("--gamma", required=True)
    point.add_argument("--phase", required=True)
    point.add_argument("--corner", required=True)
    point.add_argument("-o", "--output", required=True)
    point.add_argument("--blocks", metavar="FILE",
                       help="block figures of the corner; the file then carries the model's settled code and peak")
    vswr = sub.add_parser("vswr10")
    vswr.add_argument("-o", "--output", required=True)
    vswr.add_argument("--blocks", nargs="+", metavar="FILE",
                      help="block figures (blocks.json of the model bench), one for every corner")
    nominal = sub.add_parser("nominal")
    nominal.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "point":
            gamma_mag, phase_deg = parse_gamma(args.gamma), parse_phase(args.phase)
            result = None
            if args.blocks:
                blocks_corner, result = point_prediction(gamma_mag, phase_deg, args.blocks)
                if blocks_corner != args.corner:
                    raise LoadError(f"{args.blocks} holds corner {blocks_corner}, not {args.corner}")
                print(f"model from power-on: code {result['code']}, settled peak {result['settled_peak_v']:.3f} V")
            net = write_point(args.output, gamma_mag, phase_deg, args.corner, result)
            print(f"load = {net.kind} R {net.resistance:.3f} ohm L {net.inductance:.4g} H"
                  f" C {net.capacitance:.4g} F")
        elif args.command == "nominal":
            write_point(args.output, 0.0, 0.0, "tt")
        else:
            table = worst_phases(corner_models(args.blocks))
            for name, phase, peak in write_corner_table(args.output, VSWR10_GAMMA, table):
                print(f"{name:8s} load phase {phase:5.0f} deg  (corner's worst model peak {peak:.3f} V)")
    except (LoadError, corner_table.CornerError, corner_table.BlocksError) as error:
        sys.exit(f"loads: {error}")


if __name__ == "__main__":
    main()
