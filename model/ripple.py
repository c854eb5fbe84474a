import argparse
import sys
from pathlib import Path

import numpy as np
from scipy import interpolate, signal

sys.path.insert(0, str(Path(__file__).resolve().parent))
import atril  # noqa: E402
import bench  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
RECORD = 10e-3
STEP = 5e-9
F_BUCK = 1e6
V_IN = 1.8
RIPPLE_PP = 0.03
LOAD_LOW = 1e-3
LOAD_HIGH = 20e-3
LOAD_EDGE = 100e-9
STEP_ON = 4e-3
STEP_OFF = 7e-3


def worst(figures):
    """The corner with the highest figure (the least rejection)."""
    corner = max(figures, key=lambda name: figures[name])
    return corner, figures[corner]


def tone(record, step, frequency):
    """Amplitude of one frequency over a record of whole periods."""
    time = np.arange(len(record)) * step
    return 2 * abs(np.mean((record - np.mean(record)) * np.exp(-2j * np.pi * frequency * time)))


def response_at(f, values, frequencies):
    """A response known on a log grid, at any frequency; held flat below the grid."""
    magnitude = interpolate.PchipInterpolator(np.log(f), np.log(np.abs(values)))
    phase = interpolate.PchipInterpolator(np.log(f), np.unwrap(np.angle(values)))
    inside = np.clip(frequencies, f[0], f[-1])
    result = np.exp(magnitude(np.log(inside)) + 1j * phase(np.log(inside)))
    result[frequencies < f[0]] = values[0].real
    if np.any(frequencies > f[-1]):
        raise ValueError("the record reaches above the sweep")
    return result


def through(f, values, record, step):
    spectrum = np.fft.rfft(record)
    frequencies = np.fft.rfftfreq(len(record), step)
    return np.fft.irfft(spectrum * response_at(f, values, frequencies), len(record))


def buck_input(time):
    return V_IN + RIPPLE_PP / 2 * signal.sawtooth(2 * np.pi * F_BUCK * time, width=0.5)


def load_current(time):
    rise = np.clip((time - STEP_ON) / LOAD_EDGE, 0, 1)
    fall = np.clip((time - STEP_OFF) / LOAD_EDGE, 0, 1)
    return LOAD_LOW + (LOAD_HIGH - LOAD_LOW) * (rise - fall)


def run_folder(root, corner):
    folders = sorted((root / corner).glob("spec/model/*"))
    if len(folders) != 1:
        raise bench.BenchError(f"{root / corner} holds {len(folders)} model runs, expected one")
    return folders[0]


def corner_record(folder):
    f, tables = bench.read_blocks(folder)
    blocks = bench.model_blocks(f, tables, True)
    time = np.arange(int(round(RECORD / STEP))) * STEP
    supply = buck_input(time)
    load = load_current(time)
    out = through(f, atril.psr(blocks), supply - V_IN, STEP)
    out -= through(f, atril.output_impedance(blocks), load - load.mean(), STEP)
    return time, supply, out


def summarise(time, supply, out):
    steady = (time > 1e-3) & (time < STEP_ON - 10e-6)
    window = int(round(1e-3 / STEP))
    start = np.nonzero(steady)[0][0]
    chunk = slice(start, start + window)
    ripple_db = atril.db(tone(out[chunk], STEP, F_BUCK) / tone(supply[chunk], STEP, F_BUCK))
    ripple_pp = np.ptp(out[steady])
    settled = out[steady].mean()
    excursion = np.abs(out - settled)[time > STEP_ON - 1e-6].max()
    return {"ripple_db": ripple_db, "ripple_uv_pp": ripple_pp * 1e6, "step_mv": excursion * 1e3}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path, help="folder with one model run for each corner")
    parser.add_argument("--figure", type=Path)
    arguments = parser.parse_args()

    records = {}
    try:
        for corner in CORNERS:
            records[corner] = corner_record(run_folder(arguments.runs, corner))
    except (bench.BenchError, ValueError) as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 1

    print(f"Model figures: {RECORD * 1e3:g} ms at {V_IN} V with a {F_BUCK / 1e6:g} MHz triangle of "
          f"{RIPPLE_PP * 1e3:g} mV peak to peak and a {LOAD_LOW * 1e3:g} to {LOAD_HIGH * 1e3:g} mA "
          f"load step in {LOAD_EDGE * 1e9:g} ns; the model is linearised at 20 mA.")
    figures = {}
    for corner, (time, supply, out) in records.items():
        summary = summarise(time, supply, out)
        figures[corner] = summary["ripple_db"]
        print(f"{corner}: ripple at 1 MHz {summary['ripple_db']:.1f} dB, output ripple "
              f"{summary['ripple_uv_pp']:.1f} uV peak to peak, step {summary['step_mv']:.2f} mV")
    corner, value = worst(figures)
    print(f"worst ripple at 1 MHz: {value:.1f} dB at {corner}")

    if arguments.figure:
        plot(records, arguments.figure)
    return 0


def plot(records, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    harmonics = np.arange(1, 20, 2)
    for corner, (time, supply, out) in records.items():
        start = np.nonzero(time > 1e-3)[0][0]
        chunk = slice(start, start + int(round(1e-3 / STEP)))
        levels = [tone(out[chunk], STEP, n * F_BUCK) for n in harmonics]
        axes[0].semilogx(harmonics * F_BUCK, 20 * np.log10(levels), "o-", label=corner,
                         linewidth=0.8, markersize=3)
        near = (time > STEP_ON - 5e-6) & (time < STEP_ON + 40e-6)
        axes[1].plot((time[near] - STEP_ON) * 1e6, out[near] * 1e3, label=corner, linewidth=0.8)
    axes[0].set_xlabel("frequency (Hz)")
    axes[0].set_ylabel("output ripple (dBV, peak)")
    axes[0].set_title("Output at each harmonic of the 1 MHz triangle", fontsize=9)
    axes[1].set_xlabel("time from the step (us)")
    axes[1].set_ylabel("output change (mV)")
    axes[1].set_title("1 to 20 mA step", fontsize=9)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7)
    figure.suptitle("Behavioural model, 1.8 V input, linearised at 20 mA", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


if __name__ == "__main__":
    sys.exit(main())
