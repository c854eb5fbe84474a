import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def one_run(root, bench, corner, pattern, name):
    """The data file of the single run that a pattern selects."""
    found = sorted((root / bench / corner / "spec" / bench).glob(f"{pattern}/{name}"))
    if len(found) != 1:
        raise FileNotFoundError(f"{bench} at {corner}: {len(found)} runs match {pattern}/{name}")
    return found[0]


def columns(path, count):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != count or len(data) < 2:
        raise ValueError(f"{path}: expected {count} columns of data")
    return data.T


def style(axis, xlabel, ylabel):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)


def psr_figure(root, run, path):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        for state, line in [("on", "-"), ("off", "--")]:
            f, psr = columns(one_run(root, "ffoff", corner, f"{corner}_esr_0.01*", f"psr_{state}.txt"), 2)
            axis.semilogx(f, psr, line, color=COLOURS[corner], linewidth=1,
                          label=f"{corner}, feed-forward {state}")
    axis.axvline(1e6, color="grey", linewidth=0.5)
    style(axis, "frequency (Hz)", "v(out)/v(in) (dB)")
    axis.set_title(f"PSR at 1.75 V, 20 mA, 10 mohm ESR; extracted regulator, {run}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def noise_figure(root, run, path):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        f, density = columns(one_run(root, "noise", corner, f"{corner}*", "noise_density.txt"), 2)
        axis.loglog(f, density * 1e9, color=COLOURS[corner], linewidth=1, label=corner)
    style(axis, "frequency (Hz)", "output noise (nV/rtHz)")
    axis.set_title(f"Output noise density at 10 mA; extracted regulator, {run}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def step_figure(root, run, path):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for corner in CORNERS:
        time, vout = columns(one_run(root, "step", corner, f"{corner}_esr_0.01*", "step.txt"), 2)
        for axis, start in zip(axes, [20e-6, 60e-6]):
            near = (time > start - 2e-6) & (time < start + 15e-6)
            axis.plot((time[near] - start) * 1e6, vout[near] * 1e3, color=COLOURS[corner],
                      linewidth=1, label=corner)
    axes[0].set_title("1 to 20 mA in 100 ns", fontsize=8)
    axes[1].set_title("20 to 1 mA in 100 ns", fontsize=8)
    style(axes[0], "time from the edge (us)", "output (mV)")
    style(axes[1], "time from the edge (us)", "")
    figure.suptitle(f"Load step, 10 mohm ESR; extracted regulator, {run}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def startup_figure(root, run, path):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        data = columns(one_run(root, "function", corner, f"{corner}*", "function.txt"), 5)
        time, vin, vout = data[0], data[1], data[2]
        axis.plot(time * 1e6, vout, color=COLOURS[corner], linewidth=1, label=f"out, {corner}")
        axis.plot(time * 1e6, vin, color=COLOURS[corner], linewidth=0.5, linestyle=":",
                  label=f"in, {corner}")
    style(axis, "time (us)", "V")
    axis.set_title(f"Start-up from a 10 us supply ramp at 10 mA, then modes set by the test register;"
                   f"\nextracted regulator, {run}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path)
    parser.add_argument("figures", type=Path)
    parser.add_argument("--run", required=True, help="the run's name, printed on every figure")
    arguments = parser.parse_args()
    try:
        psr_figure(arguments.runs, arguments.run, arguments.figures / "psr.png")
        noise_figure(arguments.runs, arguments.run, arguments.figures / "noise.png")
        step_figure(arguments.runs, arguments.run, arguments.figures / "step.png")
        startup_figure(arguments.runs, arguments.run, arguments.figures / "startup.png")
    except (OSError, ValueError) as error:
        print(f"datasheet_figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
