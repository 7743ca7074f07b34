#------------------------------------------------------------------
# sweep.py  load-pull sweeps of the model at one corner
#------------------------------------------------------------------
from pathlib import Path

import numpy as np

from . import loads
from .network import simulate, worst_phase

# |Gamma| rings of the loop sweeps, 36 phases each, beside the centre. The highest
# peaks are first crests at code 15, which grow towards the rim, and loop peaks,
# which stay within a bank step of the hi trip. A 0.025 grid found the same highest
# peaks at tt and ff_cold (python3 -m model.sweep rings).
RINGS = tuple(round(0.05 * k, 2) for k in range(1, 17)) + (0.82,)
RINGS_19 = (0.85, 0.9)
SWEEP_LIMIT = 0.82
SWEEP19_LIMIT = 0.9
VSWR3_GAMMA = 0.5
PHASES = loads.PHASES

TRUE_HI = 4.7

# fixed-code runs from RF start: settled efficiency, and the held run of the transistors
FIXED_RUN = 400e-9
HELD_RUN = 200e-9
HELD_SPAN = 20e-9


def _lanes(rings, committed_phase):
    gamma = [0.0]
    phase = [0.0]
    for ring in rings:
        gamma += [ring] * PHASES.size
        phase += list(PHASES)
    gamma += [loads.VSWR10_GAMMA] * PHASES.size + [loads.VSWR10_GAMMA]
    phase += list(PHASES) + [committed_phase]
    return np.array(gamma), np.array(phase, dtype=float)


def _elements(gamma, phase):
    return loads.elements(loads.network(g, p) for g, p in zip(gamma, phase))


def held_peaks(stage, loop, committed_phase, steps_per_period=100):
    """Settled peak at every fixed code into the VSWR 10:1 load, as the held transistor run."""
    load = _elements([loads.VSWR10_GAMMA], [committed_phase]) * stage.codes
    run = simulate(load, stage, loop, t_end=loop.t_rf + HELD_RUN, steps_per_period=steps_per_period,
                   fixed_code=np.arange(stage.codes), settled_span=HELD_SPAN)
    return run.settled_peak


def run(stage, loop, committed_phase, steps_per_period=100, rings=None):
    """Loop sweep, VSWR 3:1 efficiency and the VSWR 10:1 figures of one corner."""
    gamma, phase = _lanes(rings or RINGS + RINGS_19, committed_phase)
    sweep = simulate(_elements(gamma, phase), stage, loop, steps_per_period=steps_per_period)

    # fixed codes at VSWR 3:1
    codes = np.repeat(np.arange(stage.codes), PHASES.size)
    fixed_phase = np.tile(PHASES, stage.codes).astype(float)
    fixed = simulate(_elements(np.full(codes.size, VSWR3_GAMMA), fixed_phase), stage, loop,
                     t_end=loop.t_rf + FIXED_RUN, steps_per_period=steps_per_period, fixed_code=codes)
    fixed_efficiency = fixed.efficiency.reshape(stage.codes, PHASES.size)

    # held runs at the committed phase
    held = held_peaks(stage, loop, committed_phase, steps_per_period)

    # figures
    ring10 = slice(gamma.size - PHASES.size - 1, gamma.size - 1)
    committed = gamma.size - 1
    in_sweep = gamma <= SWEEP_LIMIT + 1e-9
    in_sweep19 = gamma <= SWEEP19_LIMIT + 1e-9
    vswr3 = np.flatnonzero(np.isclose(gamma, VSWR3_GAMMA))
    if vswr3.size != PHASES.size:
        raise ValueError(f"the sweep has no ring at |Gamma| {VSWR3_GAMMA}")
    # Where the loop settles on the best code both runs reach the same steady state,
    # so the loss is rounded to 1e-4 points to keep rounding noise out of the figure.
    loss = np.round(100 * (fixed_efficiency.max(axis=0) - sweep.efficiency[vswr3]), 4) + 0.0
    code10 = int(sweep.final_code[committed])
    # An alarm holds code 15, so the settled peak is the true code-15 peak; under
    # the hi trip of the specification the alarm came from a reading that errs high.
    false_alarm = sweep.alarm & (sweep.settled_peak < TRUE_HI)
    worst = worst_phase(PHASES, sweep.peak[ring10])
    figures = {
        "sweep_peak_v": float(sweep.peak[in_sweep].max()),
        "sweep19_peak_v": float(sweep.peak[in_sweep19].max()),
        "sweep_first_crest_v": float(sweep.first_crest[in_sweep].max()),
        "sweep_alarms": int(np.count_nonzero(sweep.alarm[in_sweep])),
        "sweep19_alarms": int(np.count_nonzero(sweep.alarm[in_sweep19])),
        "sweep_false_alarms": int(np.count_nonzero(false_alarm[in_sweep])),
        "sweep19_false_alarms": int(np.count_nonzero(false_alarm[in_sweep19])),
        "vswr3_eff_loss_pts": float(loss.max()),
        "vswr3_worst_phase_deg": float(PHASES[int(np.argmax(loss))]),
        "worst_phase_deg": worst,
        "worst_phase_peak_v": float(sweep.peak[ring10].max()),
        "committed_phase_deg": float(committed_phase),
        "committed_phase_peak_v": float(sweep.peak[committed]),
        "worst_phase_differs": int(worst != float(committed_phase) % 360),
        "vswr10_settled_code": code10,
        "vswr10_settle_us": float(sweep.settle[committed] * 1e6),
        "vswr10_settled_peak_v": float(sweep.settled_peak[committed]),
        "model_held_peak_v": float(held[code10]),
    }
    arrays = {
        "gamma": gamma, "phase_deg": phase,
        "peak_v": sweep.peak, "first_crest_v": sweep.first_crest, "settled_peak_v": sweep.settled_peak,
        "final_code": sweep.final_code, "efficiency": sweep.efficiency, "pout_w": sweep.pout,
        "alarm": sweep.alarm, "settle_s": sweep.settle,
        "code_history": sweep.code_history, "update_times_s": sweep.update_times,
        "vswr3_phase_deg": PHASES.astype(float), "vswr3_fixed_efficiency": fixed_efficiency,
        "vswr3_loss_pts": loss, "held_peak_by_code_v": held,
    }
    return figures, arrays


#------------------------------------------------------------------
# step and grid checks
#------------------------------------------------------------------
def converge(stage, loop, steps=(50, 100, 200, 400, 800), gamma=loads.VSWR10_GAMMA):
    """Peaks at codes 0 and 15 over 36 phases for each step count, against the finest."""
    nets = _elements(np.full(PHASES.size, gamma), PHASES) * 2
    codes = [0] * PHASES.size + [stage.codes - 1] * PHASES.size
    runs = {count: simulate(nets, stage, loop, t_end=loop.t_rf + HELD_RUN, steps_per_period=count,
                            fixed_code=codes, settled_span=HELD_SPAN) for count in steps}
    finest = runs[max(steps)]
    table = []
    for count in steps:
        run = runs[count]
        table.append((count, float(run.peak.max()), float(run.settled_peak.max()),
                      float(np.max(np.abs(run.peak / finest.peak - 1)) * 100),
                      float(np.max(np.abs(run.settled_peak / finest.settled_peak - 1)) * 100)))
    return table


def _width(times, v, level):
    """Mean time per crest above a level."""
    above = v > level
    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])
    falling = falling[falling > rising[0]] if rising.size else falling
    count = min(rising.size, falling.size)
    if count == 0:
        return float("nan")
    return float(np.mean(times[falling[:count]] - times[rising[:count]]))


def held_against_transistors(workdir, code):
    """Model's sw waveform over the held run's last 20 ns beside the transistors' own.

    workdir is a model bench folder, with blocks.json and the crest file
    that model/blocks.py writes for the held run.
    """
    from . import corners as corner_table

    workdir = Path(workdir)
    blocks = corner_table.read_blocks(workdir / "blocks.json")
    stage, loop = corner_table.model(blocks)
    crest_file = workdir / "blocks" / f"held_peak_{code}" / "crest.txt"
    if not crest_file.is_file():
        raise corner_table.BlocksError(f"no held run of code {code} at {crest_file}")
    transistors = np.loadtxt(crest_file)
    phase = loads.committed_phase(Path(__file__).resolve().parent.parent / "loads" / "vswr10.spice",
                                  blocks["corner"])
    run = simulate(_elements([loads.VSWR10_GAMMA], [phase]), stage, loop, t_end=loop.t_rf + HELD_RUN,
                   fixed_code=code, settled_span=HELD_SPAN, trace_after=loop.t_rf + HELD_RUN - HELD_SPAN)
    model_times = run.trace_times - loop.t_rf
    rows = []
    for name, times, v in (("model", model_times, run.trace_v[:, 0]),
                           ("transistors", transistors[:, 0], transistors[:, 1])):
        rows.append((name, float(v.max()), float(v.min()), _width(times, v, 1.0), _width(times, v, 3.0)))
    return rows, (model_times, run.trace_v[:, 0]), (transistors[:, 0], transistors[:, 1])


def main(argv=None):
    import argparse
    from . import corners as corner_table

    parser = argparse.ArgumentParser(prog="model.sweep", description="step, grid and held-run checks of the model")
    parser.add_argument("check", choices=["converge", "rings", "held"])
    parser.add_argument("--blocks", metavar="FILE", help="block figures (converge, rings)")
    parser.add_argument("--workdir", help="model bench folder (held)")
    parser.add_argument("--code", type=int, default=0, help="held code (held)")
    args = parser.parse_args(argv)
    try:
        if args.check == "held":
            if not args.workdir:
                raise SystemExit("sweep: held needs --workdir")
            rows, _, _ = held_against_transistors(args.workdir, args.code)
            print("             peak_v  min_v   ns_above_1v  ns_above_3v")
            for row in rows:
                print("%-11s  %.4f  %.4f  %.4f       %.4f" % (row[0], row[1], row[2], row[3] * 1e9, row[4] * 1e9))
            return
        if not args.blocks:
            raise SystemExit(f"sweep: {args.check} needs --blocks")
        stage, loop = corner_table.model(corner_table.read_blocks(args.blocks))
    except (corner_table.BlocksError, loads.LoadError) as error:
        raise SystemExit(f"sweep: {error}")
    if args.check == "converge":
        print("steps  peak_v    settled_v  peak_dev_pct  settled_dev_pct  (against the finest)")
        for row in converge(stage, loop):
            print("%5d  %.4f    %.4f     %.3f         %.3f" % row)
    else:
        fine = tuple(np.round(np.arange(0.025, 0.81, 0.025), 3)) + (0.82,) + RINGS_19 + (0.875,)
        for name, rings in (("chosen", RINGS + RINGS_19), ("0.025", fine)):
            figures, _ = run(stage, loop, 0.0, rings=rings)
            print(f"{name:7s} rings: sweep_peak_v {figures['sweep_peak_v']:.4f}"
                  f"  sweep19_peak_v {figures['sweep19_peak_v']:.4f}")


if __name__ == "__main__":
    main()
