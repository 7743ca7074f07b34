#------------------------------------------------------------------
# corners.py  corner table and the model's block figures
#------------------------------------------------------------------
import json
import math
import tomllib
from pathlib import Path

import numpy as np

from .network import CODES, Loop, Stage

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "clesta.limits.toml"

# First-cut stage figures by corner. The capacitances are the sw totals at
# codes 0 and 15 from the power_bank block bench (schematic, 135 fF bank
# unit), the on-resistance is the stack's effective value in the power_stage
# bench at tt, scaled by the corner's drive. ff_hot takes ff_cold's
# capacitances and its resistance scaled by the slow corners' hot-to-cold
# ratio. loads/vswr10.spice was written from these, and the load generator
# still falls back on them when it is given no block figures.
STAGE_FIGURES = {
    "tt":      {"r_on": 3.9, "c_code0": 2.45e-12, "c_step": 77e-15},
    "ss_hot":  {"r_on": 5.0, "c_code0": 2.42e-12, "c_step": 85e-15},
    "ss_cold": {"r_on": 4.2, "c_code0": 2.37e-12, "c_step": 86e-15},
    "ff_cold": {"r_on": 3.2, "c_code0": 2.50e-12, "c_step": 69e-15},
    "ff_hot":  {"r_on": 3.8, "c_code0": 2.50e-12, "c_step": 69e-15},
}

# ideal detector of the plan: tap = sw / 5, taps at 0.88 and 0.94 of 1.0 V
IDEAL_DETECTOR = {"slope": 0.2, "intercept_v": 0.0, "droop_v_per_us": 0.0,
                  "v_th_hi": 0.94, "v_th_lo": 0.88}
IDEAL_COMPARATOR = {"offset_v": 0.0, "noise_v_rms": 0.0}

# plausible ranges, to catch a unit slip in the block figures
R_ON_RANGE = (0.1, 100.0)
C_RANGE = (1e-15, 1e-10)
TRIP_RANGE = (1.0, 10.0)


class CornerError(ValueError):
    pass


class BlocksError(ValueError):
    pass


#------------------------------------------------------------------
# corner table
#------------------------------------------------------------------
def corners(path=LIMITS):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table.get("corner", [])}


def corner(name, path=LIMITS):
    known = corners(path)
    if name not in known:
        raise CornerError(f"unknown corner {name!r}; known: {', '.join(sorted(known))}")
    return known[name]


def first_cut_blocks(name, path=LIMITS):
    """Block figures of a corner from the first-cut stage figures, linear sw capacitance."""
    entry = corner(name, path)
    if name not in STAGE_FIGURES:
        raise CornerError(f"no stage figures for corner {name!r}")
    figures = STAGE_FIGURES[name]
    capacitance = [figures["c_code0"] + code * figures["c_step"] for code in range(CODES)]
    return {
        "corner": name, "vdd": entry["vdd"], "temp": entry["temp"],
        "switch": {"r_on_ohm": figures["r_on"]},
        "sw_cap": {"v": [0.0, 5.5], "c_f": [[c, c] for c in capacitance]},
        "detector": dict(IDEAL_DETECTOR),
        "comparator": dict(IDEAL_COMPARATOR),
    }


def stage(name, path=LIMITS):
    return stage_from_blocks(first_cut_blocks(name, path))


#------------------------------------------------------------------
# block figures
#------------------------------------------------------------------
def _number(blocks, *keys, low=-math.inf, high=math.inf):
    value = blocks
    for depth, key in enumerate(keys):
        if not isinstance(value, dict) or key not in value:
            raise BlocksError(f"block figures have no {'.'.join(keys[:depth + 1])}")
        value = value[key]
    name = ".".join(keys)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BlocksError(f"block figure {name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise BlocksError(f"block figure {name} is not finite: {value!r}")
    if not low <= value <= high:
        raise BlocksError(f"block figure {name} = {value:g} is outside {low:g} to {high:g}")
    return float(value)


def _array(blocks, section, key):
    if not isinstance(blocks.get(section), dict) or key not in blocks[section]:
        raise BlocksError(f"block figures have no {section}.{key}")
    try:
        values = np.array(blocks[section][key], dtype=float)
    except (TypeError, ValueError):
        raise BlocksError(f"block figure {section}.{key} is not a table of numbers")
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BlocksError(f"block figure {section}.{key} is empty or holds a value that is not finite")
    return values


def check_blocks(blocks):
    """Refuse block figures that are incomplete, garbled or in the wrong units."""
    if not isinstance(blocks, dict):
        raise BlocksError("block figures are not a JSON object")
    if not isinstance(blocks.get("corner"), str):
        raise BlocksError("block figures have no corner name")
    _number(blocks, "vdd", low=0.5, high=2.0)
    _number(blocks, "temp", low=-60, high=150)
    _number(blocks, "switch", "r_on_ohm", low=R_ON_RANGE[0], high=R_ON_RANGE[1])

    # sw capacitance
    v = _array(blocks, "sw_cap", "v")
    c = _array(blocks, "sw_cap", "c_f")
    if v.ndim != 1 or v.size < 2 or np.any(np.diff(v) <= 0):
        raise BlocksError("sw_cap.v must be a rising list of at least two voltages")
    if v[0] > 0.0 or v[-1] < 5.0:
        raise BlocksError(f"sw_cap.v must cover 0 to 5.0 V, not {v[0]:g} to {v[-1]:g} V")
    if c.ndim != 2 or c.shape != (CODES, v.size):
        raise BlocksError(f"sw_cap.c_f must hold {CODES} rows (codes 0 to {CODES - 1}) of {v.size} values,"
                          f" not shape {c.shape}")
    if np.any(c < C_RANGE[0]) or np.any(c > C_RANGE[1]):
        raise BlocksError(f"sw_cap.c_f must be in farads, between {C_RANGE[0]:g} and {C_RANGE[1]:g}")

    # falling edge, the rising table when absent
    if "c_fall_f" in blocks["sw_cap"]:
        c_fall = _array(blocks, "sw_cap", "c_fall_f")
        if c_fall.shape != c.shape:
            raise BlocksError(f"sw_cap.c_fall_f must have the shape of sw_cap.c_f, not {c_fall.shape}")
        if np.any(c_fall < C_RANGE[0]) or np.any(c_fall > C_RANGE[1]):
            raise BlocksError(f"sw_cap.c_fall_f must be in farads, between {C_RANGE[0]:g} and {C_RANGE[1]:g}")

    # detector and comparators
    slope = _number(blocks, "detector", "slope", low=0.01, high=2.0)
    intercept = _number(blocks, "detector", "intercept_v", low=-3.0, high=3.0)
    _number(blocks, "detector", "droop_v_per_us", low=0.0, high=100.0)
    hi = _number(blocks, "detector", "v_th_hi", low=0.0, high=3.5)
    lo = _number(blocks, "detector", "v_th_lo", low=0.0, high=3.5)
    offset = _number(blocks, "comparator", "offset_v", low=-0.5, high=0.5)
    _number(blocks, "comparator", "noise_v_rms", low=0.0, high=0.5)
    if not hi > lo:
        raise BlocksError(f"detector.v_th_hi ({hi:g} V) must lie above v_th_lo ({lo:g} V)")
    for name, v_th in (("hi", hi), ("lo", lo)):
        trip = (v_th + offset - intercept) / slope
        if not TRIP_RANGE[0] <= trip <= TRIP_RANGE[1]:
            raise BlocksError(f"the {name} trip point refers to {trip:.3f} V at sw, outside"
                              f" {TRIP_RANGE[0]:g} to {TRIP_RANGE[1]:g} V")
    return blocks


def read_blocks(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BlocksError(f"no block figures at {path}")
    except OSError as error:
        raise BlocksError(f"cannot read block figures at {path}: {error}")
    try:
        blocks = json.loads(text)
    except json.JSONDecodeError as error:
        raise BlocksError(f"block figures at {path} are not JSON: {error}")
    try:
        return check_blocks(blocks)
    except BlocksError as error:
        raise BlocksError(f"{path}: {error}")


def check_corner(blocks, name, path=LIMITS):
    """The figures must come from the named corner, at its supply."""
    entry = corner(name, path)
    if blocks["corner"] != name:
        raise BlocksError(f"block figures are of corner {blocks['corner']!r}, not {name!r}")
    if abs(blocks["vdd"] - entry["vdd"]) > 1e-3:
        raise BlocksError(f"block figures have vdd {blocks['vdd']:g} V, corner {name} has {entry['vdd']:g} V")


#------------------------------------------------------------------
# model of a corner
#------------------------------------------------------------------
def stage_from_blocks(blocks):
    sw_cap = blocks["sw_cap"]
    c_fall = np.array(sw_cap["c_fall_f"], dtype=float) if "c_fall_f" in sw_cap else None
    return Stage(vdd=float(blocks["vdd"]), r_on=float(blocks["switch"]["r_on_ohm"]),
                 v_table=np.array(sw_cap["v"], dtype=float),
                 c_table=np.array(sw_cap["c_f"], dtype=float), c_fall=c_fall)


def loop_from_blocks(blocks, **timing):
    """Trip points, droop and noise of the detector and comparators, referred to sw.

    The comparator trips when a * crest + b > v_th + offset, so the trip at
    sw is (v_th + offset - b) / a. The noise is an estimate from .noise and
    is drawn once for each decision of each comparator.
    """
    detector = blocks["detector"]
    comparator = blocks["comparator"]
    slope = detector["slope"]
    intercept = detector["intercept_v"]
    offset = comparator["offset_v"]
    return Loop(trip_hi=(detector["v_th_hi"] + offset - intercept) / slope,
                trip_lo=(detector["v_th_lo"] + offset - intercept) / slope,
                droop=detector["droop_v_per_us"] * 1e6 / slope,
                noise=comparator["noise_v_rms"] / slope,
                **timing)


def model(blocks):
    check_blocks(blocks)
    return stage_from_blocks(blocks), loop_from_blocks(blocks)
