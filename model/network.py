#------------------------------------------------------------------
# network.py  class-E network and search loop, time domain
#------------------------------------------------------------------
"""Class-E switch network with the bank search in the loop.

States of each load, with q the charge on sw:

    i_feed   feed coil current, vdd to sw
    u        q / c_ref, the sw voltage the charge would give on c_ref
    i_out    output branch current through L0 and the load reactance
    v_series voltage on C0 in series with any load capacitance

    L_feed  d(i_feed)/dt   = vdd - r_feed i_feed - v
    c_ref   du/dt          = i_feed - i_out - g v
    L_out   d(i_out)/dt    = v - r_out i_out - v_series
    C_s     d(v_series)/dt = i_out

    g = 1 / r_on while rf_in is high or v < 0, else 0

The sw capacitance depends on voltage, so v = V(q) comes from the charge
curve Q(v), the integral of the incremental capacitance, and is written
v = u + e(u).  The network is linear in (x, vdd, e), so each step is an
exact matrix update with e held at its value extrapolated to the middle
of the step.  A linear capacitance gives e = 0 and an exact solution.

The capacitance also depends on the direction of the edge.  mid charges
through the cascode while sw rises and keeps that charge while sw falls,
until sw is below about 1 V.  There is one curve Q(v) for each direction,
and whenever v turns, u is mapped onto the other curve at the same v.

At each strobe the detector holds, with all figures referred to sw,

    W = max over the acquisition window of  v(t) - droop (t_strobe - t)

and each comparator decides W + n > trip, with n a fresh draw of its
noise.  The detector reads a narrow crest lower than a broad one, so when
the loop carries trip points against the crest's width, each RF period's
crest is held against the trip at its own width w (taken at width_level
of that period's peak):

    M = max over the periods of the window of  W_period - trip(w)

and each comparator decides M + n > 0.  The search steps on the falling
clock edge as in clesta_search.
"""
from dataclasses import dataclass, field

import numpy as np
from scipy.linalg import expm

F_RF = 915e6
OMEGA = 2 * np.pi * F_RF
COIL_Q = 25.0
CODES = 16


#------------------------------------------------------------------
# board, stage and loop
#------------------------------------------------------------------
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

    def q(self, c_sw):
        """Relative resonance of the feed coil with a sw capacitance."""
        return 1.0 / (OMEGA * np.sqrt(self.l_feed * c_sw))

    def c_for_q(self, q):
        return 1.0 / (OMEGA ** 2 * self.l_feed * q ** 2)


@dataclass
class Stage:
    """Switch and sw capacitance of one corner.

    c_table holds the incremental sw capacitance at every code (rows) and
    voltage of v_table, switch off, on a rising edge, and c_fall the same
    on a falling edge (c_table when not given).  Both are held at their end
    values outside the table.
    """
    vdd: float
    r_on: float
    v_table: np.ndarray
    c_table: np.ndarray
    c_fall: np.ndarray = None

    def __post_init__(self):
        self.v_table = np.asarray(self.v_table, dtype=float)
        self.c_table = np.atleast_2d(np.asarray(self.c_table, dtype=float))
        if self.c_fall is None:
            self.c_fall = self.c_table.copy()
        self.c_fall = np.atleast_2d(np.asarray(self.c_fall, dtype=float))
        if self.c_table.shape[1] != self.v_table.size:
            raise ValueError("c_table needs one column for each voltage of v_table")
        if self.c_fall.shape != self.c_table.shape:
            raise ValueError("c_fall needs the shape of c_table")

    @classmethod
    def linear(cls, vdd=1.2, r_on=3.3, c_code0=2.4e-12, c_step=78e-15, codes=CODES):
        capacitance = c_code0 + c_step * np.arange(codes)
        return cls(vdd, r_on, np.array([0.0, 5.5]), np.repeat(capacitance[:, None], 2, axis=1))

    @property
    def codes(self):
        return self.c_table.shape[0]

    def table(self, falling=False):
        return self.c_fall if falling else self.c_table

    def capacitance(self, code, v, falling=False):
        return np.interp(v, self.v_table, self.table(falling)[code])

    def charge(self, code, v, falling=False):
        """Q(v) from 0 V, exact for a capacitance linear between table points."""
        return self._charge_from_first(code, v, falling) - self._charge_from_first(code, 0.0, falling)

    def _charge_from_first(self, code, v, falling):
        knots = self.v_table
        c = self.table(falling)[code]
        v = np.asarray(v, dtype=float)
        q_knots = np.concatenate([[0.0], np.cumsum(np.diff(knots) * (c[1:] + c[:-1]) / 2)])
        slope = np.diff(c) / np.diff(knots)
        inside = np.clip(v, knots[0], knots[-1])
        index = np.clip(np.searchsorted(knots, inside, side="right") - 1, 0, knots.size - 2)
        dv = inside - knots[index]
        charge = q_knots[index] + c[index] * dv + slope[index] * dv ** 2 / 2
        return charge + c[0] * np.minimum(v - knots[0], 0.0) + c[-1] * np.maximum(v - knots[-1], 0.0)

    def c_secant(self, code, v_top=5.0):
        return float(self.charge(code, v_top)) / v_top

    def q_factor(self, code, board=None):
        return (board or Board()).q(self.c_secant(code))


@dataclass
class Loop:
    """Control timing from the start of the ramp, and the decision figures referred to sw."""
    t_rf: float = 500e-9
    t_enable: float = 600e-9
    period: float = 100e-9
    acquire: float = 40e-9
    update: float = 50e-9
    trip_lo: float = 4.4
    trip_hi: float = 4.7
    droop: float = 0.0            # V/s at sw while the detector holds
    noise: float = 0.0            # V rms at sw for each decision, an estimate
    seed: int = 20261221
    alarm_cycles: int = 4
    width_level: float = 0.5      # fraction of a period's peak at which its crest width is taken
    width_grid: tuple = ()        # crest widths (s), rising; empty for trips that ignore the width
    trip_hi_at: tuple = ()        # trip points referred to sw at those widths, held at the ends
    trip_lo_at: tuple = ()

    def __post_init__(self):
        sizes = {len(self.width_grid), len(self.trip_hi_at), len(self.trip_lo_at)}
        if len(sizes) != 1:
            raise ValueError("width_grid, trip_hi_at and trip_lo_at must be of one length")
        if self.width_grid and (len(self.width_grid) < 2 or np.any(np.diff(self.width_grid) <= 0)):
            raise ValueError("width_grid must hold at least two rising widths")

    @property
    def follows_width(self):
        return len(self.width_grid) > 0

    def trips(self, width):
        """Trip points (hi, lo) referred to sw for crests of the given widths."""
        if not self.follows_width:
            width = np.asarray(width, dtype=float)
            return np.full(width.shape, self.trip_hi), np.full(width.shape, self.trip_lo)
        return (np.interp(width, self.width_grid, self.trip_hi_at),
                np.interp(width, self.width_grid, self.trip_lo_at))


@dataclass
class Run:
    peak: np.ndarray
    first_crest: np.ndarray
    settled_peak: np.ndarray
    final_code: np.ndarray
    settle: np.ndarray
    pout: np.ndarray
    efficiency: np.ndarray
    alarm: np.ndarray
    turn_on_v: np.ndarray
    turn_on_slope: np.ndarray
    width: np.ndarray = field(default_factory=lambda: np.zeros(0))   # last period's crest width, when followed
    code_history: np.ndarray = field(default_factory=lambda: np.zeros((0, 0), dtype=int))
    update_times: np.ndarray = field(default_factory=lambda: np.zeros(0))
    trace_times: np.ndarray = field(default_factory=lambda: np.zeros(0))
    trace_v: np.ndarray = field(default_factory=lambda: np.zeros((0, 0)))


#------------------------------------------------------------------
# charge tables
#------------------------------------------------------------------
U_LOW, U_HIGH, U_STEP = -3.0, 14.0, 2e-3
V_LOW, V_HIGH, V_STEP = -4.0, 16.0, 2.5e-3


class RangeError(ValueError):
    pass


@dataclass
class _Charge:
    """e(u) on one uniform u grid for every code and edge, and u(v) to keep v across a change.

    Rows run over the codes of the rising edge, then those of the falling edge.
    """
    c_ref: np.ndarray
    e_flat: np.ndarray
    de_flat: np.ndarray
    count: int
    u_of_v: np.ndarray
    linear: bool

    @property
    def codes(self):
        return self.c_ref.size

    def row(self, code, falling):
        return code + self.codes * np.asarray(falling, dtype=np.intp)

    def offset(self, code, falling):
        return self.row(code, falling) * self.count - U_LOW / U_STEP

    def residual(self, u, offset, out):
        position = u * (1.0 / U_STEP)
        position += offset
        index = position.astype(np.intp)
        position -= index
        np.multiply(self.de_flat[index], position, out=out)
        out += self.e_flat[index]
        return out

    def u_at(self, v, code, falling):
        position = np.clip((v - V_LOW) / V_STEP, 0.0, self.u_of_v.shape[1] - 1.000001)
        index = position.astype(np.intp)
        fraction = position - index
        row = self.row(code, falling)
        u_below = self.u_of_v[row, index]
        return u_below + fraction * (self.u_of_v[row, index + 1] - u_below)


def _charge_tables(stage):
    u_grid = np.arange(U_LOW, U_HIGH + U_STEP / 2, U_STEP)
    v_grid = np.arange(V_LOW, V_HIGH + V_STEP / 2, V_STEP)
    c_ref = np.array([stage.c_secant(code) for code in range(stage.codes)])
    e_rows, u_rows = [], []
    for falling, code in [(falling, code) for falling in (False, True) for code in range(stage.codes)]:
        charge = stage.charge(code, v_grid, falling)
        if np.any(np.diff(charge) <= 0):
            edge = "falling" if falling else "rising"
            raise ValueError(f"sw charge of code {code}, {edge} edge, does not rise with voltage")
        u_of_v = charge / c_ref[code]
        v_of_u = np.interp(u_grid, u_of_v, v_grid)
        e_rows.append(v_of_u - u_grid)
        u_rows.append(u_of_v)
    e_flat = np.concatenate(e_rows)
    de_flat = np.append(np.diff(e_flat), 0.0)
    return _Charge(c_ref, e_flat, de_flat, u_grid.size, np.array(u_rows), bool(np.all(np.abs(e_flat) < 1e-9)))


#------------------------------------------------------------------
# step matrices
#------------------------------------------------------------------
def _step_matrices(loads, lane_codes, c_ref, r_on, board, step):
    """[Phi | Gamma_vdd | Gamma_e] of every (lane, code) pair, switch off and on."""
    lanes = np.array([lane for lane, _ in lane_codes], dtype=int)
    codes = np.array([code for _, code in lane_codes], dtype=int)
    r_load, l_load, c_load = np.asarray(loads, dtype=float)[lanes].T
    l_out = board.l_filter + l_load
    r_out = board.r_filter + r_load
    c_series = board.c_filter * c_load / (board.c_filter + c_load)
    c = c_ref[codes]
    a = np.zeros((lanes.size, 2, 6, 6))
    for state, g in enumerate((0.0, 1.0 / r_on)):
        a[:, state, 0, 0] = -board.r_feed / board.l_feed
        a[:, state, 0, 1] = -1 / board.l_feed
        a[:, state, 0, 4] = 1 / board.l_feed
        a[:, state, 0, 5] = -1 / board.l_feed
        a[:, state, 1, 0] = 1 / c
        a[:, state, 1, 1] = -g / c
        a[:, state, 1, 2] = -1 / c
        a[:, state, 1, 5] = -g / c
        a[:, state, 2, 1] = 1 / l_out
        a[:, state, 2, 2] = -r_out / l_out
        a[:, state, 2, 3] = -1 / l_out
        a[:, state, 2, 5] = 1 / l_out
        a[:, state, 3, 2] = 1 / c_series
    return expm(a * step)[:, :, :4, :]


#------------------------------------------------------------------
# time-domain run
#------------------------------------------------------------------
def crest_width(samples, level, step):
    """Time above level times each column's peak, for one period sampled in rows.

    The crossings are interpolated, and the span runs from the first rise
    through the level to the last fall, so a dip below it inside the crest
    counts as crest.
    """
    samples = np.asarray(samples, dtype=float)
    points, count = samples.shape
    columns = np.arange(count)
    threshold = level * samples.max(axis=0)
    above = samples > threshold
    first = np.argmax(above, axis=0)
    last = points - 1 - np.argmax(above[::-1], axis=0)
    at_first = samples[first, columns]
    before = samples[np.maximum(first - 1, 0), columns]
    at_last = samples[last, columns]
    after = samples[np.minimum(last + 1, points - 1), columns]
    with np.errstate(divide="ignore", invalid="ignore"):
        lead = np.where(first > 0, (at_first - threshold) / (at_first - before), 0.0)
        trail = np.where(last < points - 1, (at_last - threshold) / (at_last - after), 0.0)
    return (last - first + lead + trail) * step


def simulate(loads, stage, loop=None, board=None, t_end=3.3e-6, steps_per_period=100,
             fixed_code=None, settled_span=None, average_span=200e-9, trace_after=None):
    """Run every load from power-on with the loop on, or at a fixed code.

    Each load is a series (resistance, inductance, capacitance).  fixed_code
    is None (loop on everywhere), one code, or one entry per load with -1
    where the loop runs.  trace_after keeps v of every load from that time.
    """
    loop = loop or Loop()
    board = board or Board()
    loads = [tuple(float(value) for value in load) for load in loads]
    count = len(loads)
    if steps_per_period % 2:
        raise ValueError("steps_per_period must be even")
    step = 1.0 / F_RF / steps_per_period
    settled_span = loop.period if settled_span is None else settled_span
    top = stage.codes - 1

    # lanes held at a code and lanes under the loop
    if fixed_code is None:
        held = np.full(count, -1)
    else:
        held = np.broadcast_to(np.asarray(fixed_code, dtype=int), (count,)).copy()
    if np.any(held > top):
        raise ValueError(f"fixed code above {top}")
    looped = held < 0
    code = np.where(looped, top, held)

    # matrices of the codes each lane can reach, lanes last
    charge = _charge_tables(stage)
    pairs = [(lane, c) for lane in range(count) for c in (range(stage.codes) if looped[lane] else [held[lane]])]
    matrices = _step_matrices(loads, pairs, charge.c_ref, stage.r_on, board, step)
    table = np.zeros((count, stage.codes, 2, 4, 6))
    for (lane, c), matrix in zip(pairs, matrices):
        table[lane, c] = matrix
    rows = np.arange(count)

    def select(code):
        chosen = table[rows, code].transpose(1, 2, 3, 0)
        return np.ascontiguousarray(chosen[0]), np.ascontiguousarray(chosen[1])

    # idle state: switch off, no coil current, C0 charged to vdd
    vdd = stage.vdd
    w = np.zeros((6, count))
    falling = np.zeros(count, dtype=bool)
    w[1] = charge.u_at(np.full(count, vdd), code, falling)
    w[3] = vdd
    w[4] = vdd
    offset = charge.offset(code, falling)
    e_now = charge.residual(w[1], offset, np.empty(count))
    e_last = e_now.copy()
    v = w[1] + e_now
    v_last = v.copy()
    v_before = v.copy()
    turned = np.empty(count, dtype=bool)
    matrix_off, matrix_on = select(code)
    x_next = np.empty((4, count))

    # measures
    r_load = np.array([load[0] for load in loads])
    peak = v.copy()
    low = v.copy()
    first_crest = np.zeros(count)
    settled_peak = np.full(count, -np.inf)
    window = np.full(count, -np.inf)
    energy_out = np.zeros(count)
    charge_in = np.zeros(count)
    turn_on_v = np.zeros(count)
    turn_on_slope = np.zeros(count)
    settle = np.full(count, loop.t_enable)
    hi_run = np.zeros(count, dtype=int)
    alarm = np.zeros(count, dtype=bool)
    above_hi = np.zeros(count, dtype=bool)
    above_lo = np.ones(count, dtype=bool)
    rng = np.random.default_rng(loop.seed)
    history, update_times = [], []

    # crest widths, when the trips follow them
    follows = loop.follows_width
    width = np.full(count, np.nan)
    if follows:
        period_v = np.zeros((steps_per_period, count))
        period_window = np.full(count, -np.inf)
        margin_hi = np.full(count, -np.inf)
        margin_lo = np.full(count, -np.inf)
        width[:] = loop.width_grid[0]

    def fold_period(width):
        # the period's held crest against the trips at its width
        trip_hi, trip_lo = loop.trips(width)
        np.maximum(margin_hi, period_window - trip_hi, out=margin_hi)
        np.maximum(margin_lo, period_window - trip_lo, out=margin_lo)
        period_window[:] = -np.inf
    trace_times, trace_v = [], []

    # events, all timed from the start of the ramp
    steps = int(round((t_end - loop.t_rf) / step))
    half = steps_per_period // 2
    t_first = loop.t_rf + 1.0 / F_RF
    t_settled = t_end - settled_span
    t_average = t_end - average_span
    next_strobe = np.ceil(loop.t_rf / loop.period) * loop.period
    next_update = next_strobe - loop.period + loop.update
    if next_update <= loop.t_rf:
        next_update += loop.period

    for n in range(steps):
        t_next = loop.t_rf + (n + 1) * step
        phase = n % steps_per_period
        drive_on = phase < half

        # switch turns on: sw voltage and slope just before
        if phase == 0 and n > 0:
            turn_on_v[:] = v
            turn_on_slope[:] = (v - v_last) / step
            np.minimum(low, v, out=low)
            if peak.max() > V_HIGH - 1.0 or low.min() < U_LOW + 1.0:
                raise RangeError("sw left the range of the charge tables")
        if phase == steps_per_period - 1:
            v_last[:] = v

        # one exact step, with e at the middle of the step
        if not charge.linear:
            np.subtract(e_now, e_last, out=w[5])
            w[5] *= 0.5
            w[5] += e_now
        if drive_on:
            np.einsum("ijl,jl->il", matrix_on, w, out=x_next)
        else:
            np.einsum("ijl,jl->il", matrix_off, w, out=x_next)
            # sw below ground turns the switch on in reverse
            if v.min() < 0:
                reverse = np.flatnonzero(v < 0)
                x_next[:, reverse] = np.einsum("ijl,jl->il", matrix_on[:, :, reverse], w[:, reverse])
        w[:4] = x_next
        if charge.linear:
            v[:] = w[1]
        else:
            v_before[:] = v
            e_last, e_now = e_now, e_last
            charge.residual(w[1], offset, out=e_now)
            np.add(w[1], e_now, out=v)

            # edge turned: same v on the other curve
            np.less(v, v_before, out=turned)
            np.not_equal(turned, falling, out=turned)
            if turned.any():
                lanes = np.flatnonzero(turned)
                falling[lanes] = ~falling[lanes]
                w[1, lanes] = charge.u_at(v[lanes], code[lanes], falling[lanes])
                offset = charge.offset(code, falling)
                charge.residual(w[1], offset, out=e_now)
                e_last[lanes] = e_now[lanes]
                np.add(w[1], e_now, out=v)

        # peaks and averages
        np.maximum(peak, v, out=peak)
        if t_next <= t_first:
            np.maximum(first_crest, v, out=first_crest)
        if follows:
            period_v[phase] = v
        if t_next > next_strobe - loop.acquire:
            acquired = period_window if follows else window
            if loop.droop:
                np.maximum(acquired, v - loop.droop * (next_strobe - t_next), out=acquired)
            else:
                np.maximum(acquired, v, out=acquired)
        if follows and phase == steps_per_period - 1:
            width = crest_width(period_v, loop.width_level, step)
            if np.isfinite(period_window).any():
                fold_period(width)
        if t_next > t_settled:
            np.maximum(settled_peak, v, out=settled_peak)
        if t_next > t_average:
            energy_out += w[2] ** 2 * r_load * step
            charge_in += w[0] * step
        if trace_after is not None and t_next >= trace_after:
            trace_times.append(t_next)
            trace_v.append(v.copy())

        # comparators latch on the rising clock edge
        if t_next >= next_strobe:
            noise = rng.standard_normal((2, count)) * loop.noise
            if follows:
                # the period the strobe falls in is held against the last whole period's width
                fold_period(width)
                above_hi = margin_hi + noise[0] > 0
                above_lo = margin_lo + noise[1] > 0
                margin_hi[:] = -np.inf
                margin_lo[:] = -np.inf
            else:
                above_hi = window + noise[0] > loop.trip_hi
                above_lo = window + noise[1] > loop.trip_lo
            window[:] = -np.inf
            next_strobe += loop.period

        # search steps on the falling edge, as rtl/clesta_search.sv
        if t_next >= next_update:
            if next_update > loop.t_enable and looped.any():
                full_hi = above_hi & (code == top)
                hi_run = np.where(full_hi, np.minimum(hi_run + 1, loop.alarm_cycles), 0)
                alarm = np.where(looped, hi_run >= loop.alarm_cycles, alarm)
                stepped = np.where(above_hi, np.minimum(code + 1, top),
                                   np.where(~above_lo, np.maximum(code - 1, 0), code))
                stepped = np.where(looped, stepped, code)
                changed = np.flatnonzero(stepped != code)
                if changed.size:
                    # the bank changes over a gate edge, so v carries across
                    code = stepped
                    w[1, changed] = charge.u_at(v[changed], code[changed], falling[changed])
                    offset = charge.offset(code, falling)
                    charge.residual(w[1], offset, out=e_now)
                    e_last[:] = e_now
                    matrix_off, matrix_on = select(code)
                    settle[changed] = next_update
                history.append(code.copy())
                update_times.append(next_update)
            next_update += loop.period

    span = min(average_span, t_end - loop.t_rf)
    pout = energy_out / span
    pdc = vdd * charge_in / span
    with np.errstate(divide="ignore", invalid="ignore"):
        efficiency = np.where(pdc > 0, pout / pdc, np.nan)
    return Run(peak=peak, first_crest=first_crest, settled_peak=settled_peak, final_code=code, width=width,
               settle=settle, pout=pout, efficiency=efficiency, alarm=alarm,
               turn_on_v=turn_on_v, turn_on_slope=turn_on_slope,
               code_history=np.array(history, dtype=int).reshape(len(history), count),
               update_times=np.array(update_times),
               trace_times=np.array(trace_times), trace_v=np.array(trace_v).reshape(len(trace_v), count))


def worst_phase(phases_deg, peaks):
    """Phase of the highest peak; the first one wins a tie."""
    phases_deg = np.asarray(phases_deg, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if phases_deg.shape != peaks.shape or phases_deg.size == 0:
        raise ValueError("phases and peaks must be equal, non-empty lists")
    if not np.all(np.isfinite(peaks)):
        raise ValueError("a peak is not a finite number")
    return float(phases_deg[int(np.argmax(peaks))])
