#------------------------------------------------------------------
# plot_model_sweep.py  load-pull contours of the model on Smith charts
#------------------------------------------------------------------
"""python3 tools/plot_model_sweep.py SWEEP.npz OUT.png"""
import argparse
import sys
from pathlib import Path

import numpy as np


class PlotError(RuntimeError):
    pass


def read_sweep(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no model sweep at {path}")
    try:
        data = np.load(path)
        sweep = {key: data[key] for key in ("gamma", "phase_deg", "peak_v", "final_code", "efficiency")}
        corner = str(data["corner"])
        figures = dict(zip((str(name) for name in data["figure_names"]), data["figure_values"]))
    except (KeyError, ValueError, OSError) as error:
        raise PlotError(f"{path} is not a model sweep: {error}")
    for key, values in sweep.items():
        if values.shape != sweep["gamma"].shape:
            raise PlotError(f"{path}: {key} does not hold one value for each load")
    return corner, figures, sweep


def plot(corner, figures, sweep, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.tri as mtri
    from skrf.plotting import smith

    gamma = sweep["gamma"] * np.exp(1j * np.radians(sweep["phase_deg"]))

    # one point per load, duplicates (the committed phase) dropped
    _, unique = np.unique(np.round(np.c_[gamma.real, gamma.imag], 9), axis=0, return_index=True)
    unique = np.sort(unique)
    triangles = mtri.Triangulation(gamma.real[unique], gamma.imag[unique])

    panels = [
        ("peak_v", "sw peak from power-on (V)", np.arange(3.0, 5.81, 0.1), "viridis"),
        ("final_code", "settled code", np.arange(-0.5, 16.0, 1.0), "cividis"),
        ("efficiency", "settled drain efficiency (%)", np.arange(0, 81, 5), "magma"),
    ]
    figure, axes = plt.subplots(1, 3, figsize=(16, 5.6))
    for ax, (key, title, levels, colours) in zip(axes, panels):
        values = sweep[key].astype(float)[unique] * (100 if key == "efficiency" else 1)
        smith(ax=ax, draw_labels=False)
        filled = ax.tricontourf(triangles, values, levels=levels, cmap=colours, extend="both")
        figure.colorbar(filled, ax=ax, shrink=0.8)
        if key == "peak_v":
            lines = ax.tricontour(triangles, values, levels=[5.0], colors="red", linewidths=1.5)
            ax.clabel(lines, fmt="5.0 V")
        for radius, style in ((0.818, "--"), (0.9, ":")):
            circle = np.exp(1j * np.linspace(0, 2 * np.pi, 361)) * radius
            ax.plot(circle.real, circle.imag, "w" + style, linewidth=0.8)
        ax.set_title(title)
        ax.set_aspect("equal")
    worst = figures.get("worst_phase_deg", float("nan"))
    figure.suptitle(f"model, loop on from power-on, {corner}: worst phase at |Gamma| 0.818 is {worst:g} deg,"
                    f" sweep peak {figures.get('sweep_peak_v', float('nan')):.3f} V"
                    f" (dashed VSWR 10:1, dotted 19:1)")
    figure.tight_layout()
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="load-pull contours of a model sweep")
    parser.add_argument("sweep", help="model_sweep.npz written by the model bench")
    parser.add_argument("output", help="PNG to write")
    args = parser.parse_args(argv)
    try:
        corner, figures, sweep = read_sweep(args.sweep)
        plot(corner, figures, sweep, args.output)
    except PlotError as error:
        sys.exit(f"plot_model_sweep: {error}")
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
