#------------------------------------------------------------------
# blocks.py  block runs that feed the class-E model
#------------------------------------------------------------------
import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from tools.cpu_time import child_cpu_seconds
from tools.crest import CrestError, crest, read_columns

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
NGSPICE = "ngspice"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
CODES          = 16
GRID_STEP_V    = 0.25
GRID_POINTS    = 23                        # 0 to 5.5 V
SWEEP_STEP_A   = 5e-3                      # switch deck steps 5 mA, from 10 to 150 mA
SWEEP_FIRST    = 2
SWEEP_LAST     = 30
TEST_CURRENTS  = (0.05, 0.10)
PEAK_CURRENT_A = 0.10
CRESTS_V       = (2.5, 3.125, 3.75, 4.375, 5.0)
SHAPE_CRESTS_V = (4.2, 4.9)                # two heights of every shape, around the trips
WIDTH_LEVEL    = 0.5                       # crest width above half of its peak
WIDTH_KEY      = "width_half_ns"
CREST_TABLE    = ROOT / "benches" / "crest_shapes.json"
BISECTION_V    = 10e-3
HOLD_STOP_S    = 200e-9
PEAK_WINDOW_S  = 20e-9

CELLS = ("clesta_power", "pa_stage", "pa_driver", "casc_bias", "level_shift",
         "peak_detector", "threshold_ref", "comparator", "phase_gen")

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
TOKEN = re.compile(r"\$([A-Z][A-Z0-9_]+)")
FAILURE = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small|\bfailed!",
                     re.IGNORECASE)
LOAD_ECHO = re.compile(r"load of corner (\S+): phase (-?[0-9.]+) deg")


class BlockRunError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Environment and decks
# ----------------------------------------------------------------------------
def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_VAUX")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockRunError(f"not run by signoff: {', '.join(missing)} unset")
    setting = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(setting[name]).is_file():
            raise BlockRunError(f"{name} names no file: {setting[name]}")
    try:
        for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VAUX"):
            float(setting[name])
    except ValueError:
        raise BlockRunError(f"{name} is not a number: {setting[name]!r}")
    return setting


def check_cells(netlist):
    """Every subcircuit the decks use must come with the netlist."""
    text = Path(netlist).read_text()
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE))
    missing = [cell for cell in CELLS if cell not in defined]
    if missing:
        raise BlockRunError(f"$SIGNOFF_NETLIST lacks {', '.join(missing)}; list them in the bench's cell")


def stage_view(netlist):
    """Which pa_stage ngspice takes: the first definition wins."""
    lines = Path(netlist).read_text().splitlines()
    for index, line in enumerate(lines):
        if re.match(r"\s*\.subckt\s+pa_stage\b", line, re.IGNORECASE):
            above = index - 1
            while above >= 0 and lines[above].startswith("*"):
                if "extracted" in lines[above]:
                    return "extracted"
                above -= 1
            return "schematic"
    return "missing"


def write_deck(name, folder, values):
    """Deck template with its $TOKENs replaced, and a .spiceinit beside it."""
    text = (DECKS / f"{name}.sp").read_text()
    for key, value in values.items():
        text = re.sub(rf"\${key}\b", lambda _: str(value), text)
    left = sorted(set(TOKEN.findall(text)))
    if left:
        raise BlockRunError(f"{name}.sp: no value for {', '.join('$' + token for token in left)}")
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {kit / model}" for model in OSDI]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return deck


def parse_figures(text, expected, source="ngspice"):
    """The expected `name = value` figures of a run's output, each finite."""
    for line in text.splitlines():
        if FAILURE.search(line):
            raise BlockRunError(f"{source}: {line.strip()}")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in expected:
            name, value = match.groups()
            if name in found:
                raise BlockRunError(f"{source}: {name} printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise BlockRunError(f"{source}: {name} is not a number: {value!r}")
            if not math.isfinite(found[name]):
                raise BlockRunError(f"{source}: {name} is not finite: {value}")
    missing = [name for name in expected if name not in found]
    if missing:
        shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
        raise BlockRunError(f"{source}: no figure {shown}")
    return found


def run_deck(name, folder, values, expected, cpu=None):
    """Run one deck in batch mode; return its figures and its whole output."""
    deck = write_deck(name, Path(folder), values)
    before = child_cpu_seconds()
    try:
        result = subprocess.run([NGSPICE, "-b", deck.name], cwd=deck.parent,
                                capture_output=True, text=True)
    except OSError as error:
        raise BlockRunError(f"{name}: cannot start {NGSPICE}: {error}")
    if cpu is not None:
        cpu[name] = round(cpu.get(name, 0.0) + child_cpu_seconds() - before, 2)
    output = result.stdout + "\n" + result.stderr
    (deck.parent / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise BlockRunError(f"{name}: ngspice exit {result.returncode}, see {deck.parent / (name + '.log')}")
    return parse_figures(output, expected, source=name), output


def common_values(setting):
    return {"SIGNOFF_HEADER": setting["SIGNOFF_HEADER"],
            "SIGNOFF_NETLIST": setting["SIGNOFF_NETLIST"],
            "ROOT": ROOT}


# ----------------------------------------------------------------------------
# Figures from the runs
# ----------------------------------------------------------------------------
def class_e_resistance(currents, resistances, peak=PEAK_CURRENT_A):
    """Resistance weighted by the conduction loss of an ideal class-E switch current."""
    theta = np.linspace(0.0, math.pi, 721)
    shape = 1.0 - np.cos(theta) + 0.5 * math.pi * np.sin(theta)
    current = peak * shape / shape.max()
    resistance = np.interp(current, currents, resistances)
    weight = current ** 2
    return float(np.trapezoid(weight * resistance, theta) / np.trapezoid(weight, theta))


def bits(code):
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


def check_bank_gates(figures, code, suffix, vaux, source):
    """The level shifters must hold exactly the bits of the code."""
    for bit, on in zip((3, 2, 1, 0), bits(code)):
        level = figures[f"bank_g{bit}_v{suffix}"]
        if on and level < 0.6 * vaux or not on and level > 0.5:
            state = "on" if on else "off"
            raise BlockRunError(f"{source}: code {code} bit {bit} should be {state}, gate at {level:.3f} V")


def line_fit(x, y):
    slope, intercept = np.polyfit(x, y, 1)
    residual = np.asarray(y) - (slope * np.asarray(x) + intercept)
    return float(slope), float(intercept), float(np.max(np.abs(residual)))


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------
def run_switch(folder, values, cpu):
    steps = range(SWEEP_FIRST, SWEEP_LAST + 1)
    names = [f"r_{round(k * SWEEP_STEP_A * 1e3)}ma_ohm" for k in steps]
    figures, _ = run_deck("switch", folder, values, names + ["gate_v", "vcasc_v"], cpu)
    currents = [k * SWEEP_STEP_A for k in steps]
    resistances = [figures[name] for name in names]
    if min(resistances) <= 0:
        raise BlockRunError("switch: resistance not positive")

    # The resistance is weighted by the conduction loss over an ideal class-E
    # on-current with a 100 mA peak (2.86 times a 35 mA supply current). The
    # stack saturates from about 110 mA at tt and earlier at ss_hot, so a
    # single test current would misstate one end or the other.
    return {"r_on_ohm": class_e_resistance(currents, resistances),
            "i_test_a": list(TEST_CURRENTS),
            "r_at_i_ohm": [float(np.interp(current, currents, resistances)) for current in TEST_CURRENTS],
            "i_peak_a": PEAK_CURRENT_A,
            "gate_v": figures["gate_v"], "vcasc_v": figures["vcasc_v"]}


def run_sw_cap(folder, values, vaux, cpu):
    rising = [f"c_{code}_{k}_f" for code in range(CODES) for k in range(GRID_POINTS)]
    falling = [f"c_fall_{code}_{k}_f" for code in range(CODES) for k in range(GRID_POINTS)]
    gates = [f"bank_g{bit}_v_{code}" for code in range(CODES) for bit in (3, 2, 1, 0)]
    switch = [f"gate_v_{code}" for code in range(CODES)]
    figures, _ = run_deck("sw_cap", folder,
                          dict(values, GRID_STEP=GRID_STEP_V, GRID_LAST=GRID_POINTS - 1),
                          rising + falling + gates + switch + ["slew_v_per_s"], cpu)
    for code in range(CODES):
        check_bank_gates(figures, code, f"_{code}", vaux, "sw_cap")
        if figures[f"gate_v_{code}"] > 0.1:
            raise BlockRunError(f"sw_cap: switch gate rose to {figures[f'gate_v_{code}']:.3f} V at code {code}")

    # one table for each edge direction
    tables = {}
    for key, prefix in (("c_f", "c"), ("c_fall_f", "c_fall")):
        rows = [[figures[f"{prefix}_{code}_{k}_f"] for k in range(GRID_POINTS)] for code in range(CODES)]
        if min(min(row) for row in rows) <= 0:
            raise BlockRunError(f"sw_cap: {key} capacitance not positive")
        tables[key] = rows
    return {"v": [round(k * GRID_STEP_V, 6) for k in range(GRID_POINTS)], **tables,
            "slew_v_per_s": figures["slew_v_per_s"]}


def run_comparator(folder, values, cpu):
    names = ["offset_hi_v", "offset_lo_v", "vth_hi_v", "vth_lo_v"]
    figures, _ = run_deck("comparator", folder, dict(values, BISECTION=BISECTION_V), names, cpu)
    for name in ("offset_hi_v", "offset_lo_v"):
        if abs(figures[name]) > 0.99 * BISECTION_V:
            raise BlockRunError(f"comparator: {name} at the edge of the bisection, {figures[name]:g} V")
    return figures


def run_comparator_noise(folder, values, common_mode, cpu):
    names = ["noise_v_rms", "onoise_total_v", "onoise_min", "preamp_gain", "input_c_f"]
    figures, _ = run_deck("comparator_noise", folder, dict(values, COMMON_MODE=f"{common_mode:.6f}"),
                          names, cpu)
    if figures["onoise_min"] <= 0 or figures["noise_v_rms"] <= 0:
        raise BlockRunError("comparator_noise: noise density not positive")
    if figures["input_c_f"] <= 0:
        raise BlockRunError("comparator_noise: input capacitance not positive")
    return figures


def crest_table(path=CREST_TABLE):
    """Names and widths of the crest set (benches/crest_shapes.json, generated)."""
    try:
        table = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise BlockRunError(f"crest table {path}: {error}")
    shapes = table.get("shapes") if isinstance(table, dict) else None
    if not isinstance(shapes, list) or len(shapes) < 2:
        raise BlockRunError(f"crest table {path} lists no crest shapes")
    rows = []
    for shape in shapes:
        name, width = shape.get("name"), shape.get(WIDTH_KEY)
        if not isinstance(name, str) or not re.fullmatch(r"\w+", name):
            raise BlockRunError(f"crest table {path}: shape without a usable name: {shape!r}")
        if isinstance(width, bool) or not isinstance(width, (int, float)) or not 0.02 < width < 1.0:
            raise BlockRunError(f"crest table {path}: {name} has no {WIDTH_KEY} between 0.02 and 1 ns")
        rows.append((name, width * 1e-9))
    return rows


def shape_tokens(shapes):
    """Sources, loads, detectors and measures of the crest set for the detector deck."""
    sources, loads, detectors, saves, measures = [], [], [], [], []
    for index, (name, _) in enumerate(shapes):
        for height, crest_v in enumerate(SHAPE_CRESTS_V):
            node = f"s{index}_{height}"
            sources.append(f"Bsrc_{node} src_{node} 0 v = {crest_v} * v({name})\n"
                           f"Rsw_{node} src_{node} sw_{node} 3")
            loads.append(f"Cdet_{node} vdet_{node} 0 {{8f + 2*cmp_load}}")
            detectors.append(f"Xdet_{node} sw_{node} vdet_{node} det_reset vref_det vaux vdd 0 peak_detector")
            saves.append(f"v(vdet_{node})")
            measures.append(f"meas tran m_{node} find v(vdet_{node}) at=$&m_sample\n"
                            f"echo \"vdet_{node}_v = $&m_{node}\"")
    return {"SHAPE_SOURCES": "\n".join(sources), "SHAPE_LOADS": "\n".join(loads),
            "SHAPE_DETECTORS": "\n".join(detectors), "SHAPE_SAVES": "save " + " ".join(saves),
            "SHAPE_MEASURES": "\n".join(measures)}


def run_detector(folder, values, input_c, cpu, table=CREST_TABLE):
    shapes = crest_table(table)
    names = [f"vdet_{k}_v" for k in range(len(CRESTS_V))]
    names += ["vth_hi_v", "vth_lo_v", "droop_v_per_us", "sample_s"]
    names += [f"vdet_s{index}_{height}_v" for index in range(len(shapes)) for height in range(len(SHAPE_CRESTS_V))]
    crests = {f"CREST{k}": crest_v for k, crest_v in enumerate(CRESTS_V)}
    figures, _ = run_deck("detector", folder,
                          dict(values, COMPARATOR_INPUT_C=f"{input_c:.6e}", **crests,
                               **shape_tokens(shapes)), names, cpu)
    readings = [figures[f"vdet_{k}_v"] for k in range(len(CRESTS_V))]
    _, _, residual = line_fit(CRESTS_V, readings)
    if figures["droop_v_per_us"] <= 0:
        raise BlockRunError(f"detector: hold does not droop, {figures['droop_v_per_us']:g} V/us")

    # each shape's own line through its two heights
    rows = []
    for index, (name, width) in enumerate(shapes):
        vdet = [figures[f"vdet_s{index}_{height}_v"] for height in range(len(SHAPE_CRESTS_V))]
        slope, intercept, _ = line_fit(SHAPE_CRESTS_V, vdet)
        if slope <= 0:
            raise BlockRunError(f"detector: reading falls with the crest on {name}, slope {slope:g}")
        rows.append({"name": name, "width_s": width, "slope": slope, "intercept_v": intercept,
                     "vdet_v": vdet})
    slope = float(np.mean([row["slope"] for row in rows]))
    intercept = float(np.mean([row["intercept_v"] for row in rows]))
    return {"slope": slope, "intercept_v": intercept,
            "droop_v_per_us": figures["droop_v_per_us"],
            "v_th_hi": figures["vth_hi_v"], "v_th_lo": figures["vth_lo_v"],
            "crest_v": list(CRESTS_V), "vdet_v": readings, "fit_residual_v": residual,
            "sample_s": figures["sample_s"],
            "width_level": WIDTH_LEVEL, "shape_crest_v": list(SHAPE_CRESTS_V), "shapes": rows}


def measure(workdir):
    """Every block deck at the corner in the environment."""
    setting = environment()
    check_cells(setting["SIGNOFF_NETLIST"])
    base = Path(workdir) / "blocks"
    values = common_values(setting)
    vaux = float(setting["SIGNOFF_VAUX"])
    cpu = {}

    switch = run_switch(base / "switch", values, cpu)
    sw_cap = run_sw_cap(base / "sw_cap", values, vaux, cpu)
    comparator = run_comparator(base / "comparator", values, cpu)
    common_mode = 0.5 * (comparator["vth_hi_v"] + comparator["vth_lo_v"])
    noise = run_comparator_noise(base / "comparator_noise", values, common_mode, cpu)
    detector = run_detector(base / "detector", values, noise["input_c_f"], cpu)

    return {
        "corner": setting["SIGNOFF_CORNER"],
        "vdd": float(setting["SIGNOFF_VDD"]),
        "temp": float(setting["SIGNOFF_TEMP"]),
        "pa_stage": stage_view(setting["SIGNOFF_NETLIST"]),
        "switch": switch,
        "sw_cap": sw_cap,
        "detector": detector,
        "comparator": {"offset_v": 0.5 * (comparator["offset_hi_v"] + comparator["offset_lo_v"]),
                       "noise_v_rms": noise["noise_v_rms"],
                       "offset_hi_v": comparator["offset_hi_v"],
                       "offset_lo_v": comparator["offset_lo_v"],
                       "input_c_f": noise["input_c_f"],
                       "preamp_gain": noise["preamp_gain"]},
        "cpu_s": cpu,
    }


def held_peak(code, workdir):
    """Driver, switch and bank held at code into the corner's VSWR 10:1 load."""
    if not isinstance(code, int) or not 0 <= code < CODES:
        raise BlockRunError(f"held_peak: code {code!r} is not 0 to {CODES - 1}")
    setting = environment()
    check_cells(setting["SIGNOFF_NETLIST"])
    folder = Path(workdir) / "blocks" / f"held_peak_{code}"
    values = dict(common_values(setting), CODE=code, STOP=f"{HOLD_STOP_S:g}",
                  START=f"{HOLD_STOP_S - PEAK_WINDOW_S:g}")
    gates = [f"bank_g{bit}_v" for bit in (3, 2, 1, 0)]
    cpu = {}
    figures, output = run_deck("held_peak", folder, values, ["peak_sampled_v"] + gates, cpu)
    check_bank_gates(figures, code, "", float(setting["SIGNOFF_VAUX"]), "held_peak")

    loads = LOAD_ECHO.findall(output)
    if not loads:
        raise BlockRunError(f"held_peak: loads/vswr10.spice holds no load for vdd {setting['SIGNOFF_VDD']} V "
                            f"and {setting['SIGNOFF_TEMP']} C")
    if len(loads) > 1:
        raise BlockRunError(f"held_peak: loads/vswr10.spice chose {len(loads)} loads")
    load_corner, phase = loads[0]

    try:
        (times, volts), = read_columns(folder / "crest.txt", 1)
        peak = crest(times, volts)
    except (CrestError, OSError) as error:
        raise BlockRunError(f"held_peak: {error}")
    start = HOLD_STOP_S - PEAK_WINDOW_S
    if abs(times[0] - start) > 0.1e-9 or abs(times[-1] - HOLD_STOP_S) > 0.1e-9:
        raise BlockRunError(f"held_peak: crest file runs from {times[0]:g} to {times[-1]:g} s, "
                            f"not over the last {PEAK_WINDOW_S * 1e9:g} ns")
    if not 0 <= peak - figures["peak_sampled_v"] < 0.05:
        raise BlockRunError(f"held_peak: interpolated crest {peak:.4f} V against sampled "
                            f"{figures['peak_sampled_v']:.4f} V")
    return {"peak_v": peak, "code": code, "phase_deg": float(phase), "load_corner": load_corner,
            "peak_sampled_v": figures["peak_sampled_v"], "cpu_s": cpu["held_peak"]}


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def dump(record):
    """JSON with each list of numbers on one line."""
    text = json.dumps(record, indent=1)
    return re.sub(r"\[\s*([-+0-9.eE,\s]+?)\s*\]",
                  lambda match: "[" + ", ".join(item.strip() for item in match.group(1).split(",")) + "]", text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="block runs of the class-E model at the signoff corner")
    parser.add_argument("workdir", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--code", type=int, help="also hold the driver, switch and bank at this code")
    parser.add_argument("--out", help="write the figures of measure() to this JSON file")
    parser.add_argument("--generated-by", help="a note kept with the figures in --out")
    options = parser.parse_args(argv)
    if not options.workdir:
        parser.error("give a work folder or run under signoff (SIGNOFF_DIR)")
    try:
        blocks = measure(options.workdir)
        held = held_peak(options.code, options.workdir) if options.code is not None else None
    except BlockRunError as error:
        sys.exit(f"blocks: {error}")
    if options.out:
        record = ({"generated_by": options.generated_by} if options.generated_by else {}) | blocks
        Path(options.out).write_text(dump(record) + "\n")
    print(dump({"blocks": blocks, "held_peak": held}))


if __name__ == "__main__":
    main()
