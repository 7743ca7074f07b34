#------------------------------------------------------------------
# corners.py  corner table and first-cut stage figures
#------------------------------------------------------------------
import tomllib
from pathlib import Path

from .network import Stage

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "clesta.limits.toml"

# First-cut stage figures by corner. The capacitances are the sw totals at
# codes 0 and 15 from the power_bank block bench (schematic); the on-resistance
# is the stack's effective value in the power_stage bench at tt, scaled by the
# corner's drive. ff_hot takes ff_cold's capacitances and its resistance
# scaled by the slow corners' hot-to-cold ratio. They are replaced by CI
# block runs once the model bench exists.
STAGE_FIGURES = {
    "tt":      {"r_on": 3.9, "c_code0": 2.45e-12, "c_step": 77e-15},
    "ss_hot":  {"r_on": 5.0, "c_code0": 2.42e-12, "c_step": 85e-15},
    "ss_cold": {"r_on": 4.2, "c_code0": 2.37e-12, "c_step": 86e-15},
    "ff_cold": {"r_on": 3.2, "c_code0": 2.50e-12, "c_step": 69e-15},
    "ff_hot":  {"r_on": 3.8, "c_code0": 2.50e-12, "c_step": 69e-15},
}


class CornerError(ValueError):
    pass


def corners(path=LIMITS):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table.get("corner", [])}


def corner(name, path=LIMITS):
    known = corners(path)
    if name not in known:
        raise CornerError(f"unknown corner {name!r}; known: {', '.join(sorted(known))}")
    return known[name]


def stage(name, path=LIMITS):
    entry = corner(name, path)
    if name not in STAGE_FIGURES:
        raise CornerError(f"no stage figures for corner {name!r}")
    return Stage(vdd=entry["vdd"], **STAGE_FIGURES[name])
