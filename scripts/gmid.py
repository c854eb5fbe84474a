#!/usr/bin/env python3

import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

LENGTH = 0.15  # um
FINGER_WIDTH = 4.0  # um, inside one model bin (3 to 5 um)
TEST_FINGERS = 25
DIFFUSION = 0.29  # um, contacted source or drain strip

VSG_STOP = 1.3
VSG_STEP = 0.005
VSD_START = 0.24
VSD_STOP = 0.56
VSD_STEP = 0.01
VSD_POINTS = (0.25, 0.35, 0.55)

# name, process, temperature in C
CORNERS = (
    ("tt", "tt", 25.0),
    ("ss_cold", "ss", -40.0),
    ("ff_hot", "ff", 85.0),
)

LOAD = 20e-3  # A
DIVIDER_CURRENT = 20e-6  # A
LEAKAGE_FACTOR = 4.0
VSG_MAX = 1.15  # V, at ss_cold, 1.65 V in


class SweepError(ValueError):
    """A simulation output that is missing, truncated or garbled."""


# JUNCTIONS

def junction_geometry(width, fingers):
    """ad, as, pd, ps in um2 and um for a device of total width `width` in `fingers` fingers.

    Drain strips sit between pairs of fingers, so an even finger count puts source strips at both
    ends and leaves the drain the smaller side.
    """
    if fingers < 1 or width <= 0:
        raise ValueError("width and finger count must be positive")
    finger = width / fingers
    drains = (fingers + 1) // 2
    sources = (fingers + 2) // 2
    return {
        "ad": drains * finger * DIFFUSION,
        "as": sources * finger * DIFFUSION,
        "pd": 2 * drains * (finger + DIFFUSION),
        "ps": 2 * sources * (finger + DIFFUSION),
    }


def instance_parameters(width, fingers):
    geometry = junction_geometry(width, fingers)
    return (f"w={width:g} l={LENGTH:g} nf={fingers} ad={geometry['ad']:.6g} "
            f"as={geometry['as']:.6g} pd={geometry['pd']:.6g} ps={geometry['ps']:.6g}")


# SIMULATION

def sweep_deck(process, temperature, pdk_root, output):
    width = FINGER_WIDTH * TEST_FINGERS
    return f"""pfet_01v8 sweep, {process} {temperature:g} C
.lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice {process}
.temp {temperature:g}
vgate gate 0 0
vdrain drain 0 0
xdut drain gate 0 0 sky130_fd_pr__pfet_01v8 {instance_parameters(width, TEST_FINGERS)}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
dc vgate 0 {-VSG_STOP:g} {-VSG_STEP:g} vdrain {-VSD_START:g} {-VSD_STOP:g} {-VSD_STEP:g}
wrdata {output} v(gate) v(drain) i(vdrain)
.endc
.end
"""


def run_corner(process, temperature, pdk_root, workdir):
    """One ngspice process: returns (vsg, vsd, current per um) from its sweep."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    output = workdir / "sweep.txt"
    if output.exists():
        output.unlink()
    deck = workdir / "sweep.sp"
    deck.write_text(sweep_deck(process, temperature, pdk_root, output.name))
    log = workdir / "ngspice.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SweepError(f"ngspice exited with {result.returncode} at {process}, see {log}")
    if not output.exists():
        raise SweepError(f"ngspice wrote no sweep at {process}, see {log}")
    vsg, vsd, current = parse_sweep(output.read_text())
    if abs(vsg[0]) > 1e-6 or vsg[-1] < VSG_STOP - 1e-6:
        raise SweepError(f"gate sweep at {process} stops short, see {log}")
    for value in VSD_POINTS:
        output_conductance(vsd, current, value)
    return vsg, vsd, current / (FINGER_WIDTH * TEST_FINGERS)


# PARSING

def parse_sweep(text):
    """Reads ngspice wrdata output of the nested sweep into V_sg, V_sd and I_D[V_sd, V_sg] in A."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise SweepError("sweep output is empty")
    header = lines[0]
    try:
        gate = header.index("v(gate)")
        drain = header.index("v(drain)")
        source = header.index("i(vdrain)")
    except ValueError:
        raise SweepError(f"unexpected sweep header: {' '.join(header)}") from None
    width = len(header)
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != width:
            raise SweepError(f"line {number} has {len(fields)} fields, expected {width}")
        try:
            rows.append([float(value) for value in fields])
        except ValueError:
            raise SweepError(f"non-numeric field on line {number}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SweepError("sweep output holds a non-finite value")

    vsg_all = -data[:, gate]
    vsd_all = -data[:, drain]
    current_all = data[:, source]

    # The outer sweep is V_sd: each block of rows shares one drain voltage.
    starts = np.flatnonzero(np.r_[True, np.abs(np.diff(vsd_all)) > 1e-9])
    counts = np.diff(np.r_[starts, len(vsd_all)])
    if len(starts) < 3 or np.any(counts != counts[0]):
        raise SweepError("sweep is truncated: drain steps have unequal lengths")
    blocks = len(starts)
    points = counts[0]
    if points < 5:
        raise SweepError("sweep has too few gate points")
    vsg = vsg_all[:points]
    if not np.allclose(vsg_all.reshape(blocks, points), vsg, atol=1e-9):
        raise SweepError("gate sweep differs between drain steps")
    if np.any(np.diff(vsg) <= 0):
        raise SweepError("gate sweep is not monotonic")
    vsd = vsd_all[starts]
    if np.any(np.diff(vsd) <= 0):
        raise SweepError("drain sweep is not monotonic")
    return vsg, vsd, current_all.reshape(blocks, points)


# MEASUREMENT

def drain_index(vsd, value):
    matches = np.flatnonzero(np.isclose(vsd, value, atol=1e-6))
    if len(matches) != 1:
        raise SweepError(f"V_sd = {value:g} V is not in the sweep")
    return int(matches[0])


def transconductance(vsg, current):
    """g_m = dI_D/dV_sg by second-order differences."""
    return np.gradient(current, vsg, edge_order=2)


def output_conductance(vsd, table, value):
    """g_ds = dI_D/dV_sd at V_sd = value, from the two neighbouring drain steps."""
    index = drain_index(vsd, value)
    if index == 0 or index == len(vsd) - 1:
        raise SweepError(f"V_sd = {value:g} V needs a drain step on each side")
    return (table[index + 1] - table[index - 1]) / (vsd[index + 1] - vsd[index - 1])


def ratio(numerator, denominator):
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(denominator > 0, numerator / denominator, np.nan)


@dataclass
class Curve:
    """I_D/W, g_m/I_D, g_ds/I_D and g_ds/g_m against V_sg at one V_sd."""
    vsd: float
    vsg: np.ndarray
    current: np.ndarray  # A per um
    gm_id: np.ndarray
    gds_id: np.ndarray
    gds_gm: np.ndarray = field(init=False)

    def __post_init__(self):
        self.gds_gm = self.gds_id / self.gm_id


def curve(vsg, vsd, table, value):
    current = table[drain_index(vsd, value)]
    gm = transconductance(vsg, current)
    gds = output_conductance(vsd, table, value)
    return Curve(value, vsg, current, ratio(gm, current), ratio(gds, current))


def vsg_at_current(vsg, current, target):
    """V_sg at which the drain current reaches `target`, by interpolation in log I_D."""
    if target <= 0:
        raise ValueError("target current must be positive")
    above = np.flatnonzero(current >= target)
    if len(above) == 0:
        raise ValueError(f"{target:.3g} A is beyond the sweep")
    index = int(above[0])
    if index == 0:
        raise ValueError(f"{target:.3g} A is below the first sweep point")
    low, high = current[index - 1], current[index]
    if low <= 0:
        fraction = (target - low) / (high - low)
    else:
        fraction = math.log(target / low) / math.log(high / low)
    return float(vsg[index - 1] + fraction * (vsg[index] - vsg[index - 1]))


def value_at(vsg, values, point):
    if not vsg[0] <= point <= vsg[-1]:
        raise ValueError(f"V_sg = {point:g} V is outside the sweep")
    return float(np.interp(point, vsg, values))


def threshold_voltage(vsg, current):
    """|V_th| by extrapolating sqrt(I_D) from its steepest point to zero (saturation curve)."""
    root = np.sqrt(np.clip(current, 0, None))
    slope = np.gradient(root, vsg, edge_order=2)
    index = int(np.argmax(slope))
    if slope[index] <= 0:
        raise ValueError("sqrt(I_D) never rises")
    return float(vsg[index] - root[index] / slope[index])


# CHOICE

def width_for_drive(vsg, current, vsg_max, load):
    """Width in um that carries `load` at V_sg = vsg_max."""
    density = value_at(vsg, current, vsg_max)
    if density <= 0:
        raise ValueError(f"no current at V_sg = {vsg_max:g} V")
    return load / density


def width_for_saturation(vsg, current, threshold, vsd, load):
    """Smallest width in um whose overdrive at `load` stays at or below V_sd."""
    density = value_at(vsg, current, threshold + vsd)
    if density <= 0:
        raise ValueError("no current at the edge of saturation")
    return load / density


def largest(requirements):
    """The binding requirement: (name, width) with the largest width."""
    if not requirements:
        raise ValueError("no requirement to pick from")
    return max(requirements, key=lambda item: item[1])


def smallest(margins):
    """The worst margin: (name, value) with the smallest value."""
    if not margins:
        raise ValueError("no margin to pick from")
    return min(margins, key=lambda item: item[1])


def round_fingers(width, finger_width=FINGER_WIDTH):
    """Even finger count that reaches at least `width`."""
    fingers = math.ceil(width / finger_width - 1e-9)
    fingers += fingers % 2
    return fingers


@dataclass
class Choice:
    vsg_max: float
    width: float
    fingers: int
    drive: list  # (corner, width) at V_sd = 0.25 V
    saturation: list  # (corner, width) at V_sd = 0.35 V
    leakage_limit: float  # um
    binding: tuple


def choose_width(tables, vsg_max=VSG_MAX, load=LOAD, drive_corners=("ss_cold",),
                 finger_width=FINGER_WIDTH):
    """Smallest even-finger width that meets drive, saturation and leakage.

    `tables` maps a corner name to (vsg, vsd, current per um).
    """
    drive = []
    for name in drive_corners:
        vsg, vsd, table = tables[name]
        drive.append((name, width_for_drive(vsg, table[drain_index(vsd, 0.25)], vsg_max, load)))

    saturation = []
    for name, (vsg, vsd, table) in tables.items():
        threshold = threshold_voltage(vsg, table[drain_index(vsd, 0.55)])
        saturation.append((name, width_for_saturation(
            vsg, table[drain_index(vsd, 0.35)], threshold, 0.35, load)))

    leakage = max(leakage_per_um(vsg, vsd, table) for vsg, vsd, table in tables.values())
    limit = DIVIDER_CURRENT / (LEAKAGE_FACTOR * leakage) if leakage > 0 else math.inf

    binding = largest([(f"drive, {name}", width) for name, width in drive]
                      + [(f"saturation, {name}", width) for name, width in saturation])
    fingers = round_fingers(binding[1], finger_width)
    width = fingers * finger_width
    if width >= limit:
        raise ValueError(f"no width fits: {binding[0]} needs {binding[1]:.0f} um, "
                         f"leakage allows {limit:.0f} um")
    return Choice(vsg_max, width, fingers, drive, saturation, limit, binding)


def leakage_per_um(vsg, vsd, table, value=0.55):
    """Off-state drain current per um at V_sg = 0 and V_sd = value."""
    index = int(np.argmin(np.abs(vsg)))
    if abs(vsg[index]) > 1e-6:
        raise SweepError("the sweep does not start at V_sg = 0")
    return float(table[drain_index(vsd, value)][index])


@dataclass
class OperatingPoint:
    corner: str
    vsd: float
    vsg: float
    current: float  # A per um
    gm_id: float
    gds_id: float
    gds_gm: float
    threshold: float
    overdrive: float


def operating_point(name, vsg, vsd, table, width, load, drain):
    line = curve(vsg, vsd, table, drain)
    point = vsg_at_current(vsg, line.current, load / width)
    threshold = threshold_voltage(vsg, table[drain_index(vsd, 0.55)])
    gm_id = value_at(vsg, line.gm_id, point)
    gds_id = value_at(vsg, line.gds_id, point)
    return OperatingPoint(name, drain, point, load / width, gm_id, gds_id, gds_id / gm_id,
                          threshold, point - threshold)


# REPORT

def write_tables(tables, directory, step=0.05):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    for name, (vsg, vsd, table) in tables.items():
        curves = [curve(vsg, vsd, table, value) for value in VSD_POINTS]
        columns = ["vsg"]
        for line in curves:
            tag = f"{line.vsd:.2f}"
            columns += [f"id_per_um_{tag}", f"gm_id_{tag}", f"gds_id_{tag}", f"gds_gm_{tag}"]
        keep = np.flatnonzero(np.isclose(np.round(vsg / step) * step, vsg, atol=1e-6))
        with open(directory / f"{name}.csv", "w") as handle:
            handle.write(",".join(columns) + "\n")
            for index in keep:
                row = [abs(vsg[index]) if abs(vsg[index]) < 1e-12 else vsg[index]]
                for line in curves:
                    row += [line.current[index], line.gm_id[index], line.gds_id[index],
                            line.gds_gm[index]]
                handle.write(",".join(f"{value:.5g}" for value in row) + "\n")


def print_tables(tables, points=(0.6, 0.8, 0.9, 1.0, 1.05, 1.1, 1.15, 1.2, 1.3)):
    for name, (vsg, vsd, table) in tables.items():
        print(f"\n{name}: I_D/W (uA/um), g_m/I_D (1/V), g_ds/g_m against V_sg")
        print("  V_sg   " + "".join(f"| V_sd = {value:.2f} V           " for value in VSD_POINTS))
        curves = [curve(vsg, vsd, table, value) for value in VSD_POINTS]
        for point in points:
            cells = []
            for line in curves:
                cells.append(f"| {value_at(vsg, line.current, point) * 1e6:8.3g} "
                             f"{value_at(vsg, line.gm_id, point):5.1f} "
                             f"{value_at(vsg, line.gds_gm, point):6.3f}  ")
            print(f"  {point:5.2f}  " + "".join(cells))


def print_choice(choice, tables, load):
    print("\nWidth needed (um):")
    for name, width in choice.drive:
        label = f"drive at V_sg = {choice.vsg_max:.2f} V, V_sd = 0.25 V, {name}"
        print(f"  {label:50s} {width:6.0f}")
    for name, width in choice.saturation:
        label = f"saturation at V_sd = 0.35 V, {name}"
        print(f"  {label:50s} {width:6.0f}")
    label = f"leakage, 4 I_off below {DIVIDER_CURRENT * 1e6:g} uA, at most"
    print(f"  {label:50s} {choice.leakage_limit:6.0f}")
    print(f"  binding: {choice.binding[0]}")

    print("\nDrive width (um) against the V_sg limit, V_sd = 0.25 V:")
    for name, _ in choice.drive:
        vsg, vsd, table = tables[name]
        current = table[drain_index(vsd, 0.25)]
        widths = [f"{limit:.2f} V: {width_for_drive(vsg, current, limit, load):5.0f}"
                  for limit in (1.05, 1.10, 1.15, 1.20, 1.25, 1.30)]
        print(f"  {name:8s} " + "  ".join(widths))
    print(f"\nChosen: W = {choice.width:g} um, L = {LENGTH:g} um, nf = {choice.fingers} "
          f"({choice.width / choice.fingers:g} um fingers)")
    print("  " + instance_parameters(choice.width, choice.fingers))

    print(f"\nOperating points at {load * 1e3:g} mA:")
    print("  corner   V_sd  V_sg   I_D/W(uA/um) g_m/I_D g_ds/I_D g_ds/g_m |V_th|  V_ov")
    margins = []
    for drain in VSD_POINTS:
        for name, (vsg, vsd, table) in tables.items():
            point = operating_point(name, vsg, vsd, table, choice.width, load, drain)
            print(f"  {name:8s} {drain:.2f}  {point.vsg:.3f}  {point.current * 1e6:10.2f}   "
                  f"{point.gm_id:6.2f}  {point.gds_id:6.3f}   {point.gds_gm:6.3f}  "
                  f"{point.threshold:.3f}  {point.overdrive:.3f}")
            if drain == 0.35:
                margins.append((name, drain - point.overdrive))
    name, margin = smallest(margins)
    print(f"  smallest V_sd - V_ov at 0.35 V: {margin * 1e3:.0f} mV ({name})")

    print("\nOff-state leakage, V_sg = 0, V_sd = 0.55 V:")
    for name, (vsg, vsd, table) in tables.items():
        per_um = leakage_per_um(vsg, vsd, table)
        print(f"  {name:8s} {per_um * 1e9:9.4g} nA/um  {per_um * choice.width * 1e6:9.4g} uA "
              f"for the device")


def plot(tables, choice, load, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(10, 3.2), dpi=80)
    colors = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
    density = load / choice.width * 1e6
    for name, (vsg, vsd, table) in tables.items():
        low = curve(vsg, vsd, table, 0.25)
        mid = curve(vsg, vsd, table, 0.35)
        color = colors.get(name)
        axes[0].semilogy(vsg, np.clip(low.current * 1e6, 1e-6, None), color=color, label=name)
        conducting = mid.current * 1e6 > 1e-4
        axes[1].plot(vsg[conducting], mid.gm_id[conducting], color=color, label=name)
        on = mid.current * 1e6 > 0.1
        axes[2].loglog(mid.current[on] * 1e6, mid.gds_gm[on], color=color, label=name)
    axes[0].axhline(density, color="k", linestyle=":", linewidth=1)
    axes[0].set(xlabel="V_sg (V)", ylabel="I_D/W (uA/um)", title="V_sd = 0.25 V", ylim=(1e-4, 100))
    axes[1].set(xlabel="V_sg (V)", ylabel="g_m/I_D (1/V)", title="V_sd = 0.35 V")
    axes[2].axvline(density, color="k", linestyle=":", linewidth=1)
    axes[2].set(xlabel="I_D/W (uA/um)", ylabel="g_ds/g_m", title="V_sd = 0.35 V")
    for axis in axes:
        axis.grid(True, which="major", linewidth=0.4)
    axes[0].legend(fontsize=8)
    figure.suptitle(f"pfet_01v8, L = {LENGTH:g} um, W = {choice.width:g} um at {load * 1e3:g} mA "
                    "(dotted)", fontsize=9)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


# MAIN

def simulate(pdk_root, workdir, jobs):
    def one(corner):
        name, process, temperature = corner
        return name, run_corner(process, temperature, pdk_root, Path(workdir) / name)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, CORNERS))


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="gm/ID tables of pfet_01v8 at L = 0.15 um and the pass device's width")
    parser.add_argument("--vsg-max", type=float, default=VSG_MAX,
                        help="largest V_sg for the load at ss_cold, 1.65 V in (default %(default)s)")
    parser.add_argument("--load", type=float, default=LOAD, help="load current in A")
    parser.add_argument("--tables", default="build/gmid", help="folder for the CSV tables")
    parser.add_argument("--figure", help="write the PNG of the curves here")
    parser.add_argument("--jobs", type=int, default=1, choices=(1, 2),
                        help="ngspice processes at once")
    arguments = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("gmid: PDK_ROOT is not set", file=sys.stderr)
        return 2

    try:
        tables = simulate(pdk_root, Path(arguments.tables) / "runs", arguments.jobs)
        write_tables(tables, arguments.tables)
        print(f"tables in {arguments.tables}")
        print_tables(tables)
        choice = choose_width(tables, arguments.vsg_max, arguments.load)
        print_choice(choice, tables, arguments.load)
        if arguments.figure:
            plot(tables, choice, arguments.load, arguments.figure)
            print(f"\nwrote {arguments.figure}")
    except (ValueError, OSError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
