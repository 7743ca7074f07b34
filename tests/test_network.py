#------------------------------------------------------------------
# test_network.py  class-E network solve and worst-phase pick
#------------------------------------------------------------------
import numpy as np
import pytest

from model.loads import network
from model.network import Stage, simulate, worst_phase

MATCHED = [network(0.0, 0.0)]
MATCHED = [(net.resistance, net.inductance, net.capacitance) for net in MATCHED]


def test_worst_phase_picks_the_highest_peak_in_both_orders():
    assert worst_phase([0, 90, 180], [4.1, 4.9, 4.3]) == 90
    assert worst_phase([180, 90, 0], [4.3, 4.9, 4.1]) == 90
    assert worst_phase([10, 20], [5.2, 4.0]) == 10
    assert worst_phase([10, 20], [4.0, 5.2]) == 20


@pytest.mark.parametrize("phases, peaks", [([], []), ([0, 10], [4.0]), ([0, 10], [4.0, float("nan")])])
def test_worst_phase_refuses_garbled_input(phases, peaks):
    with pytest.raises(ValueError):
        worst_phase(phases, peaks)


def test_nominal_design_near_plan_figures():
    run = simulate(MATCHED, Stage(vdd=1.2), fixed_code=0, t_end=1.2e-6)
    pout_dbm = 10 * np.log10(run.pout[0] / 1e-3)
    assert 12.0 < pout_dbm < 13.5
    assert 0.55 < run.efficiency[0] < 0.70


def test_more_bank_capacitance_lowers_the_settled_peak():
    low_q = simulate(MATCHED, Stage(vdd=1.2), fixed_code=15, t_end=1.2e-6)
    high_q = simulate(MATCHED, Stage(vdd=1.2), fixed_code=0, t_end=1.2e-6)
    assert low_q.settled_peak[0] < high_q.settled_peak[0] - 0.3


def test_peak_scales_with_supply():
    low = simulate(MATCHED, Stage(vdd=1.0), fixed_code=0, t_end=1.0e-6)
    high = simulate(MATCHED, Stage(vdd=2.0), fixed_code=0, t_end=1.0e-6)
    assert high.settled_peak[0] / low.settled_peak[0] == pytest.approx(2.0, rel=0.02)
