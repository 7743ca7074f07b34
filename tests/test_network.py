#------------------------------------------------------------------
# test_network.py  class-E network solve, search loop and phase pick
#------------------------------------------------------------------
import numpy as np
import pytest

from model.loads import elements, network
from model.network import Loop, Stage, crest_width, simulate, worst_phase

MATCHED = elements([network(0.0, 0.0)])
VSWR10 = elements([network(0.818, 90.0)])


def _bent_stage(vdd=1.26):
    """sw capacitance with the steps the drawn stage shows: mid hangs on sw below 1.3 V."""
    v = np.arange(0.0, 5.51, 0.25)
    rows = [2.45e-12 + code * 77e-15 + 1.3e-12 / (1 + np.exp((v - 1.3) / 0.1))
            + 0.4e-12 / np.sqrt(1 + v / 0.7) - 0.15e-12 for code in range(16)]
    return Stage(vdd=vdd, r_on=3.2, v_table=v, c_table=np.array(rows))


#------------------------------------------------------------------
# worst phase
#------------------------------------------------------------------
def test_worst_phase_picks_the_highest_peak_in_both_orders():
    assert worst_phase([0, 90, 180], [4.1, 4.9, 4.3]) == 90
    assert worst_phase([180, 90, 0], [4.3, 4.9, 4.1]) == 90
    assert worst_phase([10, 20], [5.2, 4.0]) == 10
    assert worst_phase([10, 20], [4.0, 5.2]) == 20


@pytest.mark.parametrize("phases, peaks", [([], []), ([0, 10], [4.0]), ([0, 10], [4.0, float("nan")])])
def test_worst_phase_refuses_garbled_input(phases, peaks):
    with pytest.raises(ValueError):
        worst_phase(phases, peaks)


#------------------------------------------------------------------
# network
#------------------------------------------------------------------
def test_nominal_design_near_plan_figures():
    run = simulate(MATCHED, Stage.linear(vdd=1.2), fixed_code=0, t_end=0.8e-6)
    pout_dbm = 10 * np.log10(run.pout[0] / 1e-3)
    assert 12.0 < pout_dbm < 13.5
    assert 0.55 < run.efficiency[0] < 0.70


def test_more_bank_capacitance_lowers_the_settled_peak():
    run = simulate(MATCHED * 2, Stage.linear(vdd=1.2), fixed_code=[15, 0], t_end=0.8e-6)
    assert run.settled_peak[0] < run.settled_peak[1] - 0.3


def test_peak_scales_with_supply():
    low = simulate(MATCHED, Stage.linear(vdd=1.0), fixed_code=0, t_end=0.8e-6)
    high = simulate(MATCHED, Stage.linear(vdd=2.0), fixed_code=0, t_end=0.8e-6)
    assert high.settled_peak[0] / low.settled_peak[0] == pytest.approx(2.0, rel=0.02)


#------------------------------------------------------------------
# nonlinear sw capacitance
#------------------------------------------------------------------
def test_charge_integrates_the_capacitance_table():
    stage = _bent_stage()
    v = np.linspace(-0.5, 7.0, 3001)
    numeric = np.concatenate([[0.0], np.cumsum(np.diff(v) * (stage.capacitance(5, v[1:]) + stage.capacitance(5, v[:-1])) / 2)])
    numeric -= np.interp(0.0, v, numeric)
    assert np.allclose(stage.charge(5, v), numeric, rtol=0, atol=1e-17)


def test_flat_table_gives_the_linear_solution():
    linear = Stage.linear(vdd=1.2, c_code0=2.45e-12, c_step=77e-15)
    v = np.array([0.0, 1.0, 2.5, 5.5])
    tabled = Stage(vdd=1.2, r_on=3.3, v_table=v,
                   c_table=np.repeat((2.45e-12 + 77e-15 * np.arange(16))[:, None], v.size, axis=1))
    first = simulate(VSWR10, linear, fixed_code=6, t_end=700e-9)
    second = simulate(VSWR10, tabled, fixed_code=6, t_end=700e-9)
    assert second.peak[0] == pytest.approx(first.peak[0], rel=1e-9)
    assert second.efficiency[0] == pytest.approx(first.efficiency[0], rel=1e-9)


def test_peak_converges_at_the_chosen_step():
    # 100 steps per RF period, against 800, on the bent table at codes 0 and 15
    stage = _bent_stage()
    loads = VSWR10 + MATCHED
    runs = [simulate(loads * 2, stage, fixed_code=[0, 0, 15, 15], t_end=700e-9, steps_per_period=steps)
            for steps in (100, 800)]
    for measure in ("peak", "settled_peak", "first_crest"):
        coarse, fine = (getattr(run, measure) for run in runs)
        assert np.max(np.abs(coarse / fine - 1)) < 0.005


def test_bent_capacitance_changes_the_peak():
    bent = simulate(VSWR10, _bent_stage(), fixed_code=0, t_end=700e-9)
    stage = _bent_stage()
    flat = Stage.linear(vdd=1.26, r_on=3.2, c_code0=stage.c_secant(0), c_step=0.0)
    linear = simulate(VSWR10, flat, fixed_code=0, t_end=700e-9)
    assert abs(bent.settled_peak[0] - linear.settled_peak[0]) > 0.05


#------------------------------------------------------------------
# edge direction
#------------------------------------------------------------------
def _falling_without_mid(stage):
    """The bent stage with the falling edge at the flat top of its rising curve."""
    flat = stage.c_table[:, -1:]
    return Stage(vdd=stage.vdd, r_on=stage.r_on, v_table=stage.v_table, c_table=stage.c_table,
                 c_fall=np.repeat(flat, stage.v_table.size, axis=1))


def test_same_curve_both_ways_changes_nothing():
    stage = _bent_stage()
    both = Stage(vdd=stage.vdd, r_on=stage.r_on, v_table=stage.v_table, c_table=stage.c_table,
                 c_fall=stage.c_table.copy())
    first = simulate(VSWR10 + MATCHED, stage, fixed_code=[0, 9], t_end=700e-9)
    second = simulate(VSWR10 + MATCHED, both, fixed_code=[0, 9], t_end=700e-9)
    assert np.allclose(second.settled_peak, first.settled_peak, rtol=1e-9)
    assert np.allclose(second.turn_on_v, first.turn_on_v, rtol=0, atol=1e-9)


def test_falling_curve_sets_the_falling_edge_only():
    # The first crest is a rising edge and moves only through the fall from
    # vdd to ground during the first on half-period.
    stage = _bent_stage()
    one_way = simulate(VSWR10, stage, fixed_code=0, t_end=700e-9)
    two_way = simulate(VSWR10, _falling_without_mid(stage), fixed_code=0, t_end=700e-9)
    assert two_way.first_crest[0] == pytest.approx(one_way.first_crest[0], rel=0.005)
    assert two_way.settled_peak[0] > one_way.settled_peak[0] + 0.05



#------------------------------------------------------------------
# search loop
#------------------------------------------------------------------
# a loop five times faster than the core's, for the long walks
FAST = dict(t_enable=520e-9, period=20e-9, acquire=8e-9, update=10e-9)


def test_first_step_on_the_falling_edge_after_enable():
    run = simulate(MATCHED, Stage.linear(), Loop(trip_lo=20.0, trip_hi=21.0), t_end=0.9e-6)
    assert list(run.update_times) == pytest.approx([650e-9, 750e-9, 850e-9])
    assert list(run.code_history[:, 0]) == [14, 13, 12]


def test_loop_steps_down_once_a_cycle_below_the_lo_trip():
    run = simulate(MATCHED, Stage.linear(), Loop(trip_lo=20.0, trip_hi=21.0, **FAST), t_end=0.9e-6)
    assert list(run.code_history[:, 0]) == list(range(14, -1, -1)) + [0] * (run.code_history.shape[0] - 15)
    assert not run.alarm[0]


def test_loop_holds_in_the_dead_zone():
    run = simulate(MATCHED, Stage.linear(), Loop(trip_lo=1.0, trip_hi=20.0, **FAST), t_end=0.8e-6)
    assert run.code_history.shape[0] > 10 and np.all(run.code_history == 15)


def test_alarm_on_the_fourth_hi_cycle_at_full_bank():
    loop = Loop(trip_lo=0.5, trip_hi=1.0, **FAST)
    # updates at 530, 550, 570, 590 and 610 ns
    four = simulate(MATCHED, Stage.linear(), loop, t_end=0.595e-6)
    assert four.code_history.shape[0] == 4 and np.all(four.code_history == 15) and four.alarm[0]
    three = simulate(MATCHED, Stage.linear(), loop, t_end=0.575e-6)
    assert three.code_history.shape[0] == 3 and not three.alarm[0]


def test_noise_is_repeatable_and_moves_decisions():
    # the settled peak at code 15 is 3.11 V, between the trips, so each decision is a coin toss
    loop = Loop(trip_lo=3.0, trip_hi=3.2, noise=0.2)
    first = simulate(MATCHED * 4, Stage.linear(), loop, t_end=1.6e-6)
    second = simulate(MATCHED * 4, Stage.linear(), loop, t_end=1.6e-6)
    assert np.array_equal(first.code_history, second.code_history)
    assert len({tuple(lane) for lane in first.code_history.T}) > 1


def test_droop_lowers_the_reading():
    # the settled peak is 3.73 V at code 0 and 3.05 V at code 15, and 200 V/us at sw
    # takes up to 0.2 V off a crest one RF period before the strobe
    stage = Stage.linear(vdd=1.2, r_on=3.9, c_code0=2.45e-12, c_step=77e-15)
    held = simulate(MATCHED, stage, Loop(trip_lo=3.4, trip_hi=3.5), t_end=2.0e-6)
    drooped = simulate(MATCHED, stage, Loop(trip_lo=3.4, trip_hi=3.5, droop=2e8), t_end=2.0e-6)
    assert held.final_code[0] > drooped.final_code[0]


#------------------------------------------------------------------
# crest width and trips that follow it
#------------------------------------------------------------------
def test_crest_width_of_a_half_sine_is_a_third_of_its_period_above_half():
    phase = np.arange(400) / 400
    crest = np.maximum(0.0, np.sin(2 * np.pi * (phase - 0.5)))
    samples = np.column_stack([crest, 4.5 * crest, np.roll(crest, -37)])
    width = crest_width(samples, 0.5, 1.0 / 400)
    assert width == pytest.approx([1 / 3] * 3, abs=2e-5)
    # at 80 % of its peak a half sine is wide 2 arccos(0.8) / (2 pi) of the period
    assert crest_width(samples, 0.8, 1.0 / 400)[0] == pytest.approx(np.arccos(0.8) / np.pi, abs=2e-5)


def test_width_trips_equal_to_fixed_trips_give_the_same_run():
    fixed = simulate(MATCHED + VSWR10, Stage.linear(), Loop(trip_lo=3.4, trip_hi=3.7, **FAST), t_end=1.0e-6)
    flat = Loop(trip_lo=3.4, trip_hi=3.7, width_grid=(150e-12, 450e-12), trip_hi_at=(3.7, 3.7),
                trip_lo_at=(3.4, 3.4), **FAST)
    followed = simulate(MATCHED + VSWR10, Stage.linear(), flat, t_end=1.0e-6)
    assert np.array_equal(fixed.code_history, followed.code_history)
    assert np.all((followed.width > 150e-12) & (followed.width < 450e-12))


def test_a_detector_that_reads_narrow_crests_low_holds_a_higher_peak():
    # trips 0.3 V higher for the narrowest crests than for the broadest: the loop
    # steps down until the reading, not the true peak, reaches the lo trip
    stage = Stage.linear(vdd=1.2, r_on=3.9, c_code0=2.45e-12, c_step=77e-15)
    true = Loop(trip_lo=3.4, trip_hi=3.5, **FAST)
    low = Loop(trip_lo=3.4, trip_hi=3.5, width_grid=(250e-12, 400e-12), trip_hi_at=(3.8, 3.5),
               trip_lo_at=(3.7, 3.4), **FAST)
    reads_true = simulate(MATCHED, stage, true, t_end=1.2e-6)
    reads_low = simulate(MATCHED, stage, low, t_end=1.2e-6)
    assert reads_low.final_code[0] < reads_true.final_code[0]
    assert reads_low.settled_peak[0] > reads_true.settled_peak[0]


@pytest.mark.parametrize("grid, hi, lo", [((3e-10,), (4.7,), (4.4,)), ((3e-10, 2e-10), (4.7, 4.7), (4.4, 4.4)),
                                          ((2e-10, 3e-10), (4.7,), (4.4, 4.4))])
def test_loop_refuses_a_garbled_width_table(grid, hi, lo):
    with pytest.raises(ValueError):
        Loop(width_grid=grid, trip_hi_at=hi, trip_lo_at=lo)
