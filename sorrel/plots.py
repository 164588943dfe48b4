"""Datasheet plots from bench run folders.

python3 -m sorrel.plots cal RUN_FOLDER PNG draws the trim code, s minus d and done against time from a run of
the cal bench, with the quadrature error of the output before and after calibration in the title.
"""

import argparse
import sys
from pathlib import Path

import numpy

from . import figures, waves
from .post import PostError, _cal_windows, cal_figures


def code_trace(data):
    logic = float(data["vdd_logic"].max())
    return sum((1 << bit) * (data[f"code{bit}"] > logic / 2) for bit in range(6))


def plot_cal(folder, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder = Path(folder)
    data = waves.read(folder / "waves.raw")
    found = cal_figures(data, folder / "run.sp", _cal_windows(data))
    time_ns = data.time * 1e9
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(7, 4.2), sharex=True)
    upper.plot(time_ns, code_trace(data), label="code")
    upper.set(ylabel="trim code", ylim=(-2, 66))
    upper.set_title(f"irr {found['irr_before_db']:.1f} dB before, {found['irr_after_db']:.1f} dB after, "
                    f"code {found['code_after']:.0f} in {found['cycles']:.0f} cycles", fontsize=9)
    lower.plot(time_ns, (data["xdut.s"] - data["xdut.d"]) * 1e3, label="s - d", linewidth=0.6)
    lower.plot(time_ns, numpy.where(data["done"] > float(data["vdd_logic"].max()) / 2, 20.0, 0.0), label="done")
    lower.set(xlabel="time (ns)", ylabel="mV")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=("cal",))
    parser.add_argument("folder")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    try:
        plot_cal(args.folder, args.png)
    except (PostError, waves.WaveError, figures.FigureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
