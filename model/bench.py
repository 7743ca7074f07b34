#------------------------------------------------------------------
# bench.py  model bench: block figures, sweeps and agreement
#------------------------------------------------------------------
"""Model bench of one corner, run by signoff from the project root.

    python3 -m model.bench                                   block runs at $SIGNOFF_CORNER
    python3 -m model.bench --blocks FILE --workdir DIR       block figures from a file
"""
import argparse
import json
import math
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from . import corners as corner_table
from . import loads, sweep
from .network import RangeError

VSWR10_LOADS = Path(__file__).resolve().parent.parent / "loads" / "vswr10.spice"
SWEEP_FILE = "model_sweep.npz"


class BenchError(RuntimeError):
    pass


def _block_runs():
    # imported here so that a bench given --blocks needs no ngspice
    try:
        from . import blocks
    except ImportError as error:
        raise BenchError(f"the block runs (model/blocks.py) cannot be loaded: {error}")
    return blocks


def _held_peak(block_runs, code, workdir, committed_phase):
    result = block_runs.held_peak(code, str(workdir))
    try:
        peak = float(result["peak_v"])
        phase = float(result["phase_deg"])
        held_code = int(result["code"])
    except (KeyError, TypeError, ValueError):
        raise BenchError(f"held_peak returned {result!r}, without peak_v, code and phase_deg")
    if not math.isfinite(peak) or peak <= 0:
        raise BenchError(f"held_peak gave a peak of {peak!r} V")
    if held_code != code:
        raise BenchError(f"held_peak ran code {held_code}, not {code}")
    if abs((phase - committed_phase + 180) % 360 - 180) > 0.5:
        raise BenchError(f"held_peak ran the load at {phase:g} deg, the model at {committed_phase:g} deg")
    return peak


def _cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def _print(figures):
    for name, value in figures.items():
        text = str(value) if isinstance(value, (int, np.integer)) else f"{value:.6g}"
        print(f"{name} = {text}")


def run(args):
    corner_name = args.corner or os.environ.get("SIGNOFF_CORNER")
    workdir = args.workdir or os.environ.get("SIGNOFF_DIR")
    if not workdir:
        raise BenchError("no work folder: set SIGNOFF_DIR or give --workdir")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    # block figures
    block_runs = None if args.no_held_peak else _block_runs()
    if args.blocks:
        blocks = corner_table.read_blocks(args.blocks)
    else:
        if block_runs is None:
            block_runs = _block_runs()
        blocks = corner_table.check_blocks(block_runs.measure(str(workdir)))
    corner_name = corner_name or blocks["corner"]
    corner_table.check_corner(blocks, corner_name)
    with open(workdir / "blocks.json", "w") as handle:
        json.dump(blocks, handle, indent=1)
    stage, loop = corner_table.model(blocks)

    # sweeps
    committed_phase = loads.committed_phase(args.loads, corner_name)
    start = time.process_time()
    figures, arrays = sweep.run(stage, loop, committed_phase, steps_per_period=args.steps_per_period)
    model_cpu = time.process_time() - start
    figures = {
        "r_on_ohm": stage.r_on,
        "q_code0": stage.q_factor(0),
        "q_code15": stage.q_factor(stage.codes - 1),
        "trip_hi_v": loop.trip_hi,
        "trip_lo_v": loop.trip_lo,
        "droop_at_sw_v_per_us": loop.droop * 1e-6,
        "noise_at_sw_v_estimate": loop.noise,
        **figures,
    }

    # model against transistors at the settled code
    if not args.no_held_peak:
        code = figures["vswr10_settled_code"]
        transistors = _held_peak(block_runs, code, workdir, committed_phase)
        figures["held_peak_v"] = transistors
        figures["peak_error_pct"] = 100 * abs(figures["model_held_peak_v"] - transistors) / transistors
    figures["model_cpu_s"] = model_cpu
    figures["bench_cpu_s"] = _cpu_seconds()

    np.savez(workdir / SWEEP_FILE, corner=corner_name, figure_names=list(figures),
             figure_values=np.array([float(value) for value in figures.values()]), **arrays)
    _print(figures)
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise BenchError(f"figures that are not finite: {', '.join(bad)}")
    if figures["worst_phase_differs"]:
        print(f"model bench: the model's worst phase at |Gamma| {loads.VSWR10_GAMMA:.3f} is"
              f" {figures['worst_phase_deg']:g} deg, loads/vswr10.spice holds {committed_phase:g} deg"
              f" for {corner_name}", file=sys.stderr)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.bench", description="model bench of one corner")
    parser.add_argument("--blocks", metavar="FILE", help="block figures from a file, not from the block runs")
    parser.add_argument("--corner", help="corner (default: SIGNOFF_CORNER, else the corner of --blocks)")
    parser.add_argument("--workdir", help="work folder (default: SIGNOFF_DIR)")
    parser.add_argument("--loads", default=str(VSWR10_LOADS), help="VSWR 10:1 load table")
    parser.add_argument("--no-held-peak", action="store_true",
                        help="skip the held transistor run; model_agreement then has no figure")
    parser.add_argument("--steps-per-period", type=int, default=100)
    args = parser.parse_args(argv)
    try:
        run(args)
    except (BenchError, RangeError, loads.LoadError, corner_table.BlocksError, corner_table.CornerError) as error:
        sys.exit(f"model bench: {error}")
    except Exception as error:
        if type(error).__name__ == "BlockRunError":
            sys.exit(f"model bench: block run failed: {error}")
        raise


if __name__ == "__main__":
    main()
