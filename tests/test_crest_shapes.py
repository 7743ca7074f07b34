#------------------------------------------------------------------
# test_crest_shapes.py  crest set figures, names and extremes
#------------------------------------------------------------------
import json
import pathlib
import re

import numpy as np
import pytest

from tools import crest_shapes

ROOT = pathlib.Path(__file__).resolve().parent.parent
STEP = 1 / crest_shapes.FREQ / crest_shapes.POINTS


def triangle(width_steps):
    """Periodic triangle of the given base width in steps, peak 1."""
    index = np.arange(crest_shapes.POINTS + 1)
    centre = crest_shapes.POINTS * 0.6
    shape = np.clip(1 - np.abs(index - centre) / (width_steps / 2), 0, None)
    shape[-1] = shape[0]
    return shape


# widths and rise
def test_triangle_widths_are_interpolated():
    shape = triangle(40)
    assert crest_shapes.width_above(shape, 0.5, STEP) == pytest.approx(20 * STEP, rel=1e-9)
    assert crest_shapes.width_above(shape, 0.8, STEP) == pytest.approx(8 * STEP, rel=1e-9)


def test_width_of_a_crest_across_the_period_end():
    shape = np.roll(triangle(40)[:-1], 50)
    shape = np.append(shape, shape[0])
    assert crest_shapes.width_above(shape, 0.5, STEP) == pytest.approx(20 * STEP, rel=1e-9)


def test_cosine_crest_width_between_samples():
    period = 1 / crest_shapes.FREQ
    time = np.arange(crest_shapes.POINTS + 1) * STEP
    shape = np.maximum(np.cos(2 * np.pi * (time - 0.3137 * period) / period), 0)
    # cos above 0.5 for a third of the period
    assert crest_shapes.width_above(shape, 0.5, STEP) == pytest.approx(period / 3, rel=2e-3)


def test_rise_of_a_triangle():
    shape = triangle(40)
    assert crest_shapes.rise(shape, STEP) == pytest.approx(1 / (20 * STEP), rel=1e-9)


def test_one_period_is_normalised_and_closed():
    time = np.linspace(0, 70e-9, 20001)
    vsw = 3.0 + 1.5 * np.sin(2 * np.pi * crest_shapes.FREQ * time)
    peak, shape = crest_shapes.one_period(time, vsw)
    assert peak == pytest.approx(4.5, abs=2e-3)
    assert shape.max() == pytest.approx(1.0)
    assert shape[-1] == shape[0]


# names and extremes
def test_shape_names():
    assert crest_shapes.shape_name(15, "nominal", "tt") == "crest_c15_nominal_tt"
    assert crest_shapes.shape_name(0, "vswr10", "ff_hot") == "crest_c0_vswr10_ff_hot"


def test_set_holds_every_code_load_and_corner():
    names = {crest_shapes.shape_name(code, load, corner)
             for code in crest_shapes.CODES
             for load in crest_shapes.LOAD_NAMES
             for corner in crest_shapes.CORNERS}
    assert len(names) == 18


def test_extremes_by_width_above_80_percent():
    rows = [{"name": "a", "width_half_ns": 0.30, "width_80_ns": 0.20},
            {"name": "b", "width_half_ns": 0.25, "width_80_ns": 0.15},
            {"name": "c", "width_half_ns": 0.40, "width_80_ns": 0.26},
            {"name": "d", "width_half_ns": 0.45, "width_80_ns": 0.25}]
    assert crest_shapes.extremes(rows) == ("b", "c")


def test_table_header_names_extremes():
    shape = triangle(40)
    rows = [{"name": "crest_c15_nominal_tt", "peak_v": 2.8, "rise_v_per_ns": 10.0,
             "width_half_ns": 0.44, "width_80_ns": 0.27},
            {"name": "crest_c0_vswr10_ff_cold", "peak_v": 5.4, "rise_v_per_ns": 38.0,
             "width_half_ns": 0.23, "width_80_ns": 0.14}]
    text = crest_shapes.table_text(rows, {row["name"]: shape for row in rows})
    assert "do not edit" in text
    assert "* narrowest above 80 %: crest_c0_vswr10_ff_cold" in text
    assert "* broadest above 80 %:  crest_c15_nominal_tt" in text
    assert "Bcrest_narrowest crest_narrowest 0 v = v(crest_c0_vswr10_ff_cold)" in text


# committed set against the detector testbench
def test_detector_bench_drives_every_shape_once():
    table = json.loads((ROOT / "benches" / "crest_shapes.json").read_text())
    deck = (ROOT / "benches" / "detector.sp").read_text()
    netlist = deck.split(".control")[0]
    driven = re.findall(r"v\(crest_(\w+)\)", netlist)
    names = [row["name"] for row in table["shapes"]]
    # the two extremes run eight heights, the others two
    for name in names:
        expected = 1 if name in (table["narrowest"], table["broadest"]) else 2
        assert driven.count(name[len("crest_"):]) == expected, name
    assert f"Xcmphi_{table['narrowest'][len('crest_'):]}" in netlist
    assert f"Xcmphi_{table['broadest'][len('crest_'):]}" in netlist
