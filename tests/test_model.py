#------------------------------------------------------------------
# test_model.py  class-E behaviour the model must show
#------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from model import corners, loads
from model.network import OMEGA, Board, Stage, simulate, worst_phase

CASES = Path(__file__).parent / "cases" / "model"
MATCHED = loads.elements([loads.network(0.0, 0.0)])

# Zero-voltage switching: sw at switch turn-on within a quarter of vdd.
# Zero-slope switching: |dv/dt| at turn-on within half of omega * vdd.
# An ideal class-E stage has both at zero. The Q 25 coils and the switch
# resistance leave 0.13 V and 0.06 omega vdd at q = 1.4, and q = 1.15 or
# twice the capacitance gives about 1.1 to 1.9 V.
ZVS_BOUND = 0.25
ZSS_BOUND = 0.5


def _design(q_code0=1.4, q_code15=1.15, vdd=1.2, r_on=3.3):
    board = Board()
    c_code0 = board.c_for_q(q_code0)
    return Stage.linear(vdd=vdd, r_on=r_on, c_code0=c_code0, c_step=(board.c_for_q(q_code15) - c_code0) / 15)


def _switching(stage, code):
    run = simulate(MATCHED, stage, fixed_code=code, t_end=0.8e-6)
    return run.turn_on_v[0] / stage.vdd, run.turn_on_slope[0] / (OMEGA * stage.vdd)


#------------------------------------------------------------------
# zero-voltage and zero-slope switching
#------------------------------------------------------------------
@pytest.mark.parametrize("stage", [_design(), corners.stage_from_blocks(corners.read_blocks(CASES / "blocks_stub_tt.json"))],
                         ids=["q_1.4", "stub_tt"])
def test_matched_nominal_design_has_no_zvs_or_zss_violation(stage):
    assert stage.q_factor(0) == pytest.approx(1.4, abs=0.015)
    voltage, slope = _switching(stage, 0)
    assert abs(voltage) <= ZVS_BOUND
    assert abs(slope) <= ZSS_BOUND


def test_detuned_design_violates_zvs():
    voltage, _ = _switching(_design(), 15)
    assert voltage > 2 * ZVS_BOUND


#------------------------------------------------------------------
# safe area against q
#------------------------------------------------------------------
def test_lower_q_enlarges_the_safe_area():
    # settled peak at a fixed code over a square grid of the |Gamma| <= 0.82 disc,
    # each point an equal share of area, at the highest supply
    axis = np.arange(-0.8, 0.81, 0.05)
    points = [complex(x, y) for x in axis for y in axis if abs(complex(x, y)) <= 0.82 + 1e-9]
    nets = loads.elements(loads.network(abs(g), np.degrees(np.angle(g))) for g in points)
    stage = _design(vdd=1.26, r_on=3.2)
    assert stage.q_factor(15) == pytest.approx(1.15, abs=0.01)
    run = simulate(nets * 2, stage, fixed_code=[0] * len(nets) + [15] * len(nets), t_end=700e-9)
    safe_high_q = np.mean(run.settled_peak[:len(nets)] <= 5.0)
    safe_low_q = np.mean(run.settled_peak[len(nets):] <= 5.0)
    assert safe_high_q < 0.99
    assert safe_low_q > safe_high_q + 0.03


#------------------------------------------------------------------
# reactance sign
#------------------------------------------------------------------
def _flipped(net):
    return loads.network_of_impedance(complex(net.resistance, -net.reactance))


@pytest.mark.parametrize("code", [0, 15])
def test_flipping_the_reactance_moves_the_worst_peak_to_the_other_half(code):
    phases = loads.PHASES
    nets = [loads.network(loads.VSWR10_GAMMA, phase) for phase in phases]
    flipped = [_flipped(net) for net in nets]
    run = simulate(loads.elements(nets + flipped), _design(), fixed_code=code, t_end=700e-9)
    peaks, flipped_peaks = run.settled_peak[:phases.size], run.settled_peak[phases.size:]

    # the worst load is inductive, and its flipped twin, read back by scikit-rf, lies below the axis
    worst = worst_phase(phases, peaks)
    assert 30 <= worst <= 150
    twin = flipped[int(np.argmax(peaks))]
    assert np.angle(loads.reflection(twin)) < 0
    assert worst_phase(phases, flipped_peaks) == pytest.approx(360 - worst)

    # and the halves differ by far more than the step between phases
    upper = peaks[(phases > 0) & (phases < 180)]
    lower = peaks[phases > 180]
    assert upper.max() > lower.max() + 0.3
