#------------------------------------------------------------------
# network.py  class-E network and search loop, time domain
#------------------------------------------------------------------
"""Class-E switch network with the bank search in the loop.

The network is linear between switch events, so each RF sample step is
an exact matrix update (zero-order hold on the supply).  States:

    i_feed   feed coil current, vdd to sw
    v_sw     switch node
    i_out    output branch current through L0 and the load reactance
    v_series voltage on C0 in series with any load capacitance
"""
from dataclasses import dataclass, field

import numpy as np
from scipy.linalg import expm

F_RF = 915e6
OMEGA = 2 * np.pi * F_RF
COIL_Q = 25.0


@dataclass
class Board:
    l_feed: float = 6.4e-9
    l_filter: float = 43e-9
    c_filter: float = 0.70e-12

    @property
    def r_feed(self):
        return OMEGA * self.l_feed / COIL_Q

    @property
    def r_filter(self):
        return OMEGA * self.l_filter / COIL_Q


@dataclass
class Stage:
    """Switch and bank figures of one corner."""
    vdd: float = 1.2
    r_on: float = 3.3
    c_code0: float = 2.4e-12
    c_step: float = 78e-15
    codes: int = 16

    def c_sw(self, code):
        return self.c_code0 + code * self.c_step


@dataclass
class Loop:
    """Control timing and detector figures, times from the power-on ramp."""
    t_rf: float = 500e-9
    t_enable: float = 600e-9
    period: float = 100e-9
    acquire: float = 40e-9
    update: float = 50e-9
    v_lo: float = 4.4
    v_hi: float = 4.7
    gain: float = 1.0
    offset: float = 0.0
    alarm_cycles: int = 4


@dataclass
class Run:
    peak: np.ndarray
    settled_peak: np.ndarray
    final_code: np.ndarray
    settle: np.ndarray
    pout: np.ndarray
    efficiency: np.ndarray
    alarm: np.ndarray
    first_crest: np.ndarray
    codes_seen: list = field(default_factory=list)


def _system(load, c_sw, g_switch, board):
    """State matrix and input vector for one series R-L-C load, bank capacitance and switch state."""
    r_load, l_load, c_load = load
    l_out = board.l_filter + l_load
    c_series = board.c_filter * c_load / (board.c_filter + c_load)
    r_out = board.r_filter + r_load
    a = np.array([
        [-board.r_feed / board.l_feed, -1 / board.l_feed, 0, 0],
        [1 / c_sw, -g_switch / c_sw, -1 / c_sw, 0],
        [0, 1 / l_out, -r_out / l_out, -1 / l_out],
        [0, 0, 1 / c_series, 0],
    ])
    b = np.array([1 / board.l_feed, 0, 0, 0])
    return a, b


def _discrete(a, b, step):
    """Exact step of dx/dt = a x + b u for a constant u."""
    n = a.shape[0]
    block = np.zeros((n + 1, n + 1))
    block[:n, :n] = a
    block[:n, n] = b
    full = expm(block * step)
    return full[:n, :n], full[:n, n]


def simulate(loads, stage, loop=None, board=None, t_end=3.3e-6, steps_per_period=100,
             fixed_code=None):
    """Run every load from power-on with the loop on (or at a fixed code).

    Each load is a series (resistance, inductance, capacitance).
    """
    loop = loop or Loop()
    board = board or Board()
    loads = [tuple(load) for load in loads]
    count = len(loads)
    step = 1.0 / F_RF / steps_per_period

    # update matrices per load, code and switch state
    phi = np.zeros((count, stage.codes, 2, 4, 4))
    gam = np.zeros((count, stage.codes, 2, 4))
    for index, load in enumerate(loads):
        for code in range(stage.codes):
            for state, g_switch in enumerate((0.0, 1.0 / stage.r_on)):
                a, b = _system(load, stage.c_sw(code), g_switch, board)
                phi[index, code, state], gam[index, code, state] = _discrete(a, b, step)
    gam *= stage.vdd

    # idle state: switch off, no coil current, C0 charged to vdd
    x = np.tile([0.0, stage.vdd, 0.0, stage.vdd], (count, 1))
    code = np.full(count, stage.codes - 1 if fixed_code is None else fixed_code)
    rows = np.arange(count)
    r_load = np.array([load[0] for load in loads])

    steps = int(round((t_end - loop.t_rf) / step))
    peak = np.full(count, stage.vdd)
    window_peak = np.zeros(count)
    settled_peak = np.zeros(count)
    first_crest = np.zeros(count)
    settle = np.full(count, loop.t_enable)
    hi_run = np.zeros(count, dtype=int)
    alarm = np.zeros(count, dtype=bool)
    decision_hi = np.zeros(count, dtype=bool)
    decision_lo = np.ones(count, dtype=bool)
    energy_out = np.zeros(count)
    charge_in = np.zeros(count)
    t_average = t_end - 200e-9
    codes_seen = []
    next_strobe = np.ceil(loop.t_rf / loop.period) * loop.period
    next_update = next_strobe - loop.period + loop.update
    if next_update <= loop.t_rf:
        next_update += loop.period

    for n in range(steps):
        t = loop.t_rf + n * step
        on = ((n % steps_per_period) < steps_per_period // 2)
        state = np.where(on | (x[:, 1] < 0), 1, 0)
        x = np.einsum("pij,pj->pi", phi[rows, code, state], x) + gam[rows, code, state]
        t_next = t + step
        v_sw = x[:, 1]
        np.maximum(peak, v_sw, out=peak)
        if t_next < loop.t_rf + 1.0 / F_RF:
            np.maximum(first_crest, v_sw, out=first_crest)
        if t_next > next_strobe - loop.acquire:
            np.maximum(window_peak, v_sw, out=window_peak)
        if t_next > t_end - loop.period:
            np.maximum(settled_peak, v_sw, out=settled_peak)
        if t_next > t_average:
            energy_out += x[:, 2] ** 2 * r_load * step
            charge_in += x[:, 0] * step

        if t_next >= next_strobe:
            reading = loop.gain * window_peak + loop.offset
            decision_hi = reading > loop.v_hi
            decision_lo = reading > loop.v_lo
            window_peak[:] = 0.0
            next_strobe += loop.period
        if t_next >= next_update:
            if fixed_code is None and next_update > loop.t_enable:
                top = stage.codes - 1
                full_hi = decision_hi & (code == top)
                hi_run = np.where(full_hi, hi_run + 1, 0)
                alarm = hi_run >= loop.alarm_cycles
                new_code = np.where(decision_hi, np.minimum(code + 1, top),
                                    np.where(~decision_lo, np.maximum(code - 1, 0), code))
                settle = np.where(new_code != code, next_update, settle)
                code = new_code
                codes_seen.append(code.copy())
            next_update += loop.period

    span = t_end - t_average
    pout = energy_out / span
    pdc = stage.vdd * charge_in / span
    return Run(peak=peak, settled_peak=settled_peak, final_code=code, settle=settle,
               pout=pout, efficiency=pout / pdc, alarm=alarm, first_crest=first_crest,
               codes_seen=codes_seen)


def worst_phase(phases_deg, peaks):
    """Phase of the highest peak; the first one wins a tie."""
    phases_deg = np.asarray(phases_deg, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if phases_deg.shape != peaks.shape or phases_deg.size == 0:
        raise ValueError("phases and peaks must be equal, non-empty lists")
    if not np.all(np.isfinite(peaks)):
        raise ValueError("a peak is not a finite number")
    return float(phases_deg[int(np.argmax(peaks))])
