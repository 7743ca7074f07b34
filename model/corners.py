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
    if "shapes" in blocks["detector"]:
        _check_shapes(blocks["detector"])
    for name, v_th in (("hi", hi), ("lo", lo)):
        trip = (v_th + offset - intercept) / slope
        if not TRIP_RANGE[0] <= trip <= TRIP_RANGE[1]:
            raise BlocksError(f"the {name} trip point refers to {trip:.3f} V at sw, outside"
                              f" {TRIP_RANGE[0]:g} to {TRIP_RANGE[1]:g} V")
    return blocks


def _check_shapes(detector):
    shapes = detector["shapes"]
    if not isinstance(shapes, list) or len(shapes) < 2:
        raise BlocksError("detector.shapes must list at least two crest shapes")
    level = _number(detector, "width_level", low=0.05, high=0.95)
    for index, shape in enumerate(shapes):
        if not isinstance(shape, dict) or not isinstance(shape.get("name"), str):
            raise BlocksError(f"detector.shapes[{index}] has no name")
        name = f"detector shape {shape['name']}"
        for key, low, high in (("width_s", 20e-12, 1e-9), ("slope", 0.01, 2.0), ("intercept_v", -3.0, 3.0)):
            value = shape.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BlocksError(f"{name}: {key} is not a finite number: {value!r}")
            if not low <= value <= high:
                raise BlocksError(f"{name}: {key} = {value:g} is outside {low:g} to {high:g}")
    widths = [shape["width_s"] for shape in shapes]
    if max(widths) < 1.05 * min(widths):
        raise BlocksError("detector.shapes span too narrow a range of widths to fit the trips against it")
    return level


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
    figures = dict(trip_hi=(detector["v_th_hi"] + offset - intercept) / slope,
                   trip_lo=(detector["v_th_lo"] + offset - intercept) / slope,
                   droop=detector["droop_v_per_us"] * 1e6 / slope,
                   noise=comparator["noise_v_rms"] / slope)
    if "shapes" in detector:
        # the scalar trips are those of the middle width, for the tables
        figures.update(width_trips(detector, offset))
        middle = len(figures["width_grid"]) // 2
        figures["trip_hi"] = figures["trip_hi_at"][middle]
        figures["trip_lo"] = figures["trip_lo_at"][middle]
    return Loop(**figures, **timing)


def width_trips(detector, offset, points=9):
    """Trip points referred to sw against the crest's width, from the detector's crest shapes.

    Each shape gives its own trip (v_th + offset - b) / a, and a straight
    line in the logarithm of the width is fitted through them, because the
    follower's drop grows with the logarithm of the time it conducts. The
    line is tabulated over the shapes' range and held at its ends.
    """
    widths = np.array([shape["width_s"] for shape in detector["shapes"]])
    slopes = np.array([shape["slope"] for shape in detector["shapes"]])
    intercepts = np.array([shape["intercept_v"] for shape in detector["shapes"]])
    grid = np.geomspace(widths.min(), widths.max(), points)
    table = {}
    for name, v_th in (("hi", detector["v_th_hi"]), ("lo", detector["v_th_lo"])):
        trips = (v_th + offset - intercepts) / slopes
        gain, base = np.polyfit(np.log(widths), trips, 1)
        table[f"trip_{name}_at"] = tuple(float(value) for value in base + gain * np.log(grid))
    return {"width_level": float(detector["width_level"]), "width_grid": tuple(float(w) for w in grid),
            **table}


def trip_fit_residual(detector, offset):
    """Largest distance of a shape's own trip from the fitted line, hi or lo, in V at sw."""
    table = width_trips(detector, offset)
    worst = 0.0
    for shape in detector["shapes"]:
        for name in ("hi", "lo"):
            own = (detector[f"v_th_{name}"] + offset - shape["intercept_v"]) / shape["slope"]
            fitted = np.interp(shape["width_s"], table["width_grid"], table[f"trip_{name}_at"])
            worst = max(worst, abs(own - fitted))
    return float(worst)


def model(blocks):
    check_blocks(blocks)
    return stage_from_blocks(blocks), loop_from_blocks(blocks)
