#------------------------------------------------------------------
# test_model_inputs.py  block figures into the model
#------------------------------------------------------------------
import copy
import json
from pathlib import Path

import numpy as np
import pytest

from model import corners
from model.corners import BlocksError
from model.network import Stage, simulate

CASES = Path(__file__).parent / "cases" / "model"
STUB = json.loads((CASES / "blocks_stub_tt.json").read_text())


def _write(tmp_path, blocks):
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(blocks))
    return path


def _edited(change):
    blocks = copy.deepcopy(STUB)
    change(blocks)
    return blocks


#------------------------------------------------------------------
# referral to sw
#------------------------------------------------------------------
def test_stub_gives_its_linear_stage_and_the_plan_trips():
    stage, loop = corners.model(STUB)
    linear = Stage.linear(vdd=1.2, r_on=3.9, c_code0=2.45e-12, c_step=77e-15)
    assert stage.vdd == 1.2 and stage.r_on == 3.9
    for code in (0, 7, 15):
        assert stage.c_secant(code) == pytest.approx(linear.c_secant(code), rel=1e-3)
    assert loop.trip_hi == pytest.approx(4.7) and loop.trip_lo == pytest.approx(4.4)
    assert loop.droop == 0 and loop.noise == 0
    assert not loop.follows_width


def test_trip_points_droop_and_noise_are_referred_to_sw():
    def change(blocks):
        blocks["detector"].update(slope=0.19, intercept_v=0.05, droop_v_per_us=0.4, v_th_hi=0.95, v_th_lo=0.89)
        blocks["comparator"].update(offset_v=0.002, noise_v_rms=0.0005)
    _, loop = corners.model(_edited(change))
    assert loop.trip_hi == pytest.approx((0.95 + 0.002 - 0.05) / 0.19)
    assert loop.trip_lo == pytest.approx((0.89 + 0.002 - 0.05) / 0.19)
    assert loop.droop == pytest.approx(0.4e6 / 0.19)
    assert loop.noise == pytest.approx(0.0005 / 0.19)


def test_capacitance_rows_follow_the_code():
    def change(blocks):
        blocks["sw_cap"]["c_f"] = [[(2.4 + 0.1 * code) * 1e-12 * (1.5 - 0.05 * v) for v in blocks["sw_cap"]["v"]]
                                   for code in range(16)]
    stage, _ = corners.model(_edited(change))
    assert stage.capacitance(3, 1.0) == pytest.approx(2.7e-12 * 1.45)
    assert stage.charge(3, 2.0) == pytest.approx(2.7e-12 * (1.5 * 2.0 - 0.025 * 4.0))


def test_falling_rows_reach_the_stage():
    def change(blocks):
        blocks["sw_cap"]["c_fall_f"] = [[(2.3 + 0.1 * code) * 1e-12 for _ in blocks["sw_cap"]["v"]]
                                        for code in range(16)]
    stage, _ = corners.model(_edited(change))
    assert stage.capacitance(3, 1.0, falling=True) == pytest.approx(2.6e-12)
    assert stage.capacitance(3, 1.0) == pytest.approx(corners.model(STUB)[0].capacitance(3, 1.0))


def test_without_falling_rows_both_edges_take_the_rising_rows():
    stage, _ = corners.model(STUB)
    assert (stage.c_fall == stage.c_table).all()

#------------------------------------------------------------------
def test_missing_file(tmp_path):
    with pytest.raises(BlocksError, match="no block figures at"):
        corners.read_blocks(tmp_path / "blocks.json")


def test_file_that_is_not_json(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text('{"corner": "tt", "vdd": 1.2,')
    with pytest.raises(BlocksError, match="not JSON"):
        corners.read_blocks(path)


@pytest.mark.parametrize("change, message", [
    (lambda b: b.pop("switch"), "no switch"),
    (lambda b: b["detector"].pop("droop_v_per_us"), "no detector.droop_v_per_us"),
    (lambda b: b["comparator"].update(noise_v_rms="0.5 mV"), "not a number"),
    (lambda b: b["switch"].update(r_on_ohm=float("nan")), "not finite"),
    (lambda b: b["switch"].update(r_on_ohm=3.9e-3), "outside"),
    (lambda b: b["sw_cap"]["c_f"].pop(), "16 rows"),
    (lambda b: b["sw_cap"]["c_f"][4].pop(), "not a table of numbers|16 rows"),
    (lambda b: b["sw_cap"].update(c_f=[[c * 1e12 for c in row] for row in b["sw_cap"]["c_f"]]), "farads"),
    (lambda b: b["sw_cap"].update(v=b["sw_cap"]["v"][::-1]), "rising"),
    (lambda b: b["sw_cap"].update(v=b["sw_cap"]["v"][:10], c_f=[row[:10] for row in b["sw_cap"]["c_f"]]),
     "cover 0 to 5.0 V"),
    (lambda b: b["sw_cap"].update(c_fall_f=b["sw_cap"]["c_f"][:15]), "shape of sw_cap.c_f"),
    (lambda b: b["sw_cap"].update(c_fall_f=[[c * 1e12 for c in row] for row in b["sw_cap"]["c_f"]]),
     "c_fall_f must be in farads"),
    (lambda b: b["detector"].update(v_th_hi=0.85), "above v_th_lo"),
    (lambda b: b["detector"].update(slope=1.0), "trip point"),
    (lambda b: b.update(corner=None), "corner name"),
])
def test_garbled_figures_are_refused(tmp_path, change, message):
    with pytest.raises(BlocksError, match=message):
        corners.read_blocks(_write(tmp_path, _edited(change)))


def test_figures_of_another_corner_are_refused():
    with pytest.raises(BlocksError, match="corner 'tt', not 'ff_cold'"):
        corners.check_corner(STUB, "ff_cold")
    with pytest.raises(BlocksError, match="vdd"):
        corners.check_corner(_edited(lambda b: b.update(vdd=1.26)), "tt")


def test_charge_that_falls_with_voltage_is_refused():
    stage = Stage.linear()
    stage.c_table[2] = -1e-12
    with pytest.raises(ValueError, match="does not rise"):
        simulate([(50.0, 1e-9, 1e-10)], stage, t_end=0.6e-6)


#------------------------------------------------------------------
# trips against the crest's width
#------------------------------------------------------------------
def _shapes(blocks, widths_ps, drop_per_ln=0.01):
    # vdet = 0.2 crest - drop ln(w0 / w): a narrow crest reads low
    blocks["detector"]["width_level"] = 0.5
    blocks["detector"]["shapes"] = [
        {"name": f"crest_{width}", "width_s": width * 1e-12, "slope": 0.2,
         "intercept_v": -drop_per_ln * np.log(400 / width)} for width in widths_ps]


def test_trips_rise_for_narrow_crests_by_the_drop_referred_to_sw():
    blocks = _edited(lambda blocks: _shapes(blocks, (250, 300, 350, 400)))
    _, loop = corners.model(blocks)
    assert loop.follows_width and loop.width_level == 0.5
    hi_narrow, lo_narrow = loop.trips(np.array([250e-12]))
    hi_broad, lo_broad = loop.trips(np.array([400e-12]))
    assert hi_broad[0] == pytest.approx(4.7, abs=1e-9) and lo_broad[0] == pytest.approx(4.4, abs=1e-9)
    assert hi_narrow[0] - hi_broad[0] == pytest.approx(0.05 * np.log(400 / 250), rel=1e-6)
    # held at the ends of the shapes' range
    assert loop.trips(np.array([100e-12]))[0][0] == pytest.approx(hi_narrow[0])
    assert corners.trip_fit_residual(blocks["detector"], 0.0) < 1e-3


@pytest.mark.parametrize("change, message", [
    (lambda d: d["shapes"].pop(), None),
    (lambda d: d["shapes"][0].update(width_s=300), "width_s"),
    (lambda d: d["shapes"][1].update(slope=float("nan")), "slope"),
    (lambda d: d.update(width_level=1.5), "width_level"),
    (lambda d: [shape.update(width_s=300e-12) for shape in d["shapes"]], "range of widths"),
    (lambda d: d["shapes"][0].pop("name"), "no name"),
])
def test_garbled_crest_shapes_are_refused(change, message):
    def edit(blocks):
        _shapes(blocks, (250, 400) if message is None else (250, 300, 400))
        change(blocks["detector"])
    with pytest.raises(BlocksError, match=message or "at least two"):
        corners.check_blocks(_edited(edit))
