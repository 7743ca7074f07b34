#------------------------------------------------------------------
# test_model_inputs.py  block figures into the model
#------------------------------------------------------------------
import copy
import json
from pathlib import Path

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
def test_stub_gives_the_first_cut_model():
    stage, loop = corners.model(STUB)
    first_cut = corners.stage("tt")
    assert stage.vdd == 1.2 and stage.r_on == 3.9
    for code in (0, 7, 15):
        assert stage.c_secant(code) == pytest.approx(first_cut.c_secant(code), rel=1e-3)
    assert loop.trip_hi == pytest.approx(4.7) and loop.trip_lo == pytest.approx(4.4)
    assert loop.droop == 0 and loop.noise == 0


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
