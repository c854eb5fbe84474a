import math
import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import gmid  # noqa: E402

VSG = np.round(np.arange(0.0, 1.3 + 1e-9, 0.005), 6)
VSD = np.round(np.arange(0.24, 0.56 + 1e-9, 0.01), 6)


def square_law(k, threshold, slope, vsg=VSG, vsd=VSD):
    """I_D[V_sd, V_sg] = k (V_sg - V_th)^2 (1 + slope V_sd), A per um."""
    overdrive = np.clip(vsg - threshold, 0, None)
    return np.outer(1 + slope * vsd, k * overdrive ** 2)


def with_leakage(table, leakage):
    table = table.copy()
    table[:, 0] = leakage
    return table


# JUNCTIONS

def test_junction_geometry_even_fingers():
    geometry = gmid.junction_geometry(8.0, 2)
    assert geometry["ad"] == pytest.approx(4 * 0.29)
    assert geometry["as"] == pytest.approx(2 * 4 * 0.29)
    assert geometry["pd"] == pytest.approx(2 * (4 + 0.29))
    assert geometry["ps"] == pytest.approx(4 * (4 + 0.29))


def test_junction_geometry_single_finger_is_symmetric():
    geometry = gmid.junction_geometry(5.0, 1)
    assert geometry["ad"] == pytest.approx(geometry["as"]) == pytest.approx(5 * 0.29)
    assert geometry["pd"] == pytest.approx(2 * 5.29)


def test_round_fingers_is_even_and_covers_width():
    assert gmid.round_fingers(2429.0, 4.0) == 608
    assert gmid.round_fingers(2424.0, 4.0) == 606
    assert gmid.round_fingers(2417.0, 4.0) == 606
    assert gmid.round_fingers(9.0, 4.0) == 4


# MEASUREMENT

def test_gm_over_id_of_exponential():
    slope = 1 / (1.3 * 0.0257)
    current = 1e-12 * np.exp(slope * VSG)
    gm_id = gmid.transconductance(VSG, current) / current
    assert np.allclose(gm_id, slope, rtol=0.01)


def test_gm_over_id_of_square_law():
    table = square_law(1e-4, 0.5, 0.0)
    line = gmid.curve(VSG, VSD, table, 0.35)
    for point in (0.7, 0.9, 1.2):
        assert gmid.value_at(VSG, line.gm_id, point) == pytest.approx(2 / (point - 0.5), rel=0.01)


def test_output_conductance_sign_and_size():
    table = square_law(1e-4, 0.5, 0.4)
    line = gmid.curve(VSG, VSD, table, 0.35)
    point = gmid.value_at(VSG, line.gds_id, 1.0)
    assert point == pytest.approx(0.4 / (1 + 0.4 * 0.35), rel=1e-3)
    gm_id = 2 / 0.5
    assert gmid.value_at(VSG, line.gds_gm, 1.0) == pytest.approx(point / gm_id, rel=0.01)


def test_output_conductance_needs_neighbours():
    table = square_law(1e-4, 0.5, 0.4)
    with pytest.raises(ValueError):
        gmid.output_conductance(VSD, table, 0.24)
    with pytest.raises(ValueError):
        gmid.output_conductance(VSD, table, 0.30001)


def test_vsg_at_current_of_exponential():
    slope = 25.0
    current = 1e-9 * np.exp(slope * VSG)
    target = 1e-9 * math.exp(slope * 0.8123)
    assert gmid.vsg_at_current(VSG, current, target) == pytest.approx(0.8123, abs=1e-6)


def test_vsg_at_current_outside_sweep_raises():
    current = 1e-9 * np.exp(10 * VSG)
    with pytest.raises(ValueError):
        gmid.vsg_at_current(VSG, current, 1.0)
    with pytest.raises(ValueError):
        gmid.vsg_at_current(VSG, current, 1e-12)


def test_threshold_of_square_law():
    for threshold in (0.45, 0.7123, 0.9):
        current = square_law(2e-5, threshold, 0.0)[0]
        assert gmid.threshold_voltage(VSG, current) == pytest.approx(threshold, abs=2e-3)


# CHOICE

def test_width_for_drive():
    current = square_law(1e-4, 0.5, 0.0)[0]
    width = gmid.width_for_drive(VSG, current, 1.1, 20e-3)
    assert width == pytest.approx(20e-3 / (1e-4 * 0.6 ** 2), rel=1e-3)


def test_width_for_saturation():
    current = square_law(1e-4, 0.5, 0.0)[0]
    width = gmid.width_for_saturation(VSG, current, 0.5, 0.35, 20e-3)
    assert width == pytest.approx(20e-3 / (1e-4 * 0.35 ** 2), rel=1e-3)


def test_largest_and_smallest_in_both_orders():
    items = [("tt", 1.0), ("ss_cold", 3.0)]
    assert gmid.largest(items) == ("ss_cold", 3.0)
    assert gmid.largest(items[::-1]) == ("ss_cold", 3.0)
    assert gmid.smallest(items) == ("tt", 1.0)
    assert gmid.smallest(items[::-1]) == ("tt", 1.0)
    with pytest.raises(ValueError):
        gmid.largest([])


def test_leakage_per_um():
    table = with_leakage(square_law(1e-4, 0.5, 0.0), 2e-15)
    assert gmid.leakage_per_um(VSG, VSD, table) == pytest.approx(2e-15)
    with pytest.raises(ValueError):
        gmid.leakage_per_um(VSG[1:], VSD, table[:, 1:])


def corners(slow, fast):
    return {
        "tt": (VSG, VSD, with_leakage(square_law(1e-5, 0.65, 0.2), 1e-15)),
        "ss_cold": (VSG, VSD, slow),
        "ff_hot": (VSG, VSD, fast),
    }


def test_choose_width_drive_bound():
    slow = with_leakage(square_law(1e-5, 0.9, 0.2), 1e-18)
    fast = with_leakage(square_law(1e-5, 0.45, 0.2), 1e-12)
    choice = gmid.choose_width(corners(slow, fast), vsg_max=1.15, load=20e-3)
    expected = 20e-3 / (1e-5 * 0.25 ** 2 * (1 + 0.2 * 0.25))
    assert choice.binding[0] == "drive, ss_cold"
    assert choice.binding[1] == pytest.approx(expected, rel=1e-3)
    assert choice.fingers % 2 == 0
    assert expected <= choice.width < expected + 2 * gmid.FINGER_WIDTH
    assert choice.leakage_limit == pytest.approx(20e-6 / (4 * 1e-12))


def test_choose_width_picks_worst_saturation_in_both_orders():
    slow = with_leakage(square_law(1e-3, 0.9, 0.2), 1e-18)
    weak = with_leakage(square_law(2e-6, 0.45, 0.2), 1e-13)
    expected = 20e-3 / (2e-6 * 0.35 ** 2 * (1 + 0.2 * 0.35))
    for order in (("tt", "ss_cold", "ff_hot"), ("ff_hot", "ss_cold", "tt")):
        tables = corners(slow, weak)
        tables = {name: tables[name] for name in order}
        choice = gmid.choose_width(tables, vsg_max=1.15, load=20e-3)
        assert choice.binding[0] == "saturation, ff_hot"
        assert choice.binding[1] == pytest.approx(expected, rel=0.02)


def test_choose_width_worst_leakage_in_both_orders():
    slow = with_leakage(square_law(1e-5, 0.9, 0.2), 1e-18)
    fast = with_leakage(square_law(1e-5, 0.45, 0.2), 1e-12)
    tables = corners(slow, fast)
    tables["tt"] = (VSG, VSD, with_leakage(tables["tt"][2], 3e-12))
    for order in (("tt", "ss_cold", "ff_hot"), ("ff_hot", "ss_cold", "tt")):
        choice = gmid.choose_width({name: tables[name] for name in order}, 1.15, 20e-3)
        assert choice.leakage_limit == pytest.approx(20e-6 / (4 * 3e-12))


def test_choose_width_fails_when_leakage_forbids():
    slow = with_leakage(square_law(1e-5, 0.9, 0.2), 1e-18)
    fast = with_leakage(square_law(1e-5, 0.45, 0.2), 1e-8)
    with pytest.raises(ValueError, match="no width fits"):
        gmid.choose_width(corners(slow, fast), vsg_max=1.15, load=20e-3)


def test_operating_point_of_square_law():
    table = square_law(1e-4, 0.6, 0.2)
    point = gmid.operating_point("tt", VSG, VSD, table, 2000.0, 20e-3, 0.35)
    overdrive = math.sqrt(20e-3 / 2000 / (1e-4 * (1 + 0.2 * 0.35)))
    assert point.vsg == pytest.approx(0.6 + overdrive, abs=1e-3)
    assert point.overdrive == pytest.approx(overdrive, abs=3e-3)
    assert point.gm_id == pytest.approx(2 / overdrive, rel=0.01)


# PARSING

def test_parse_square_law_case():
    vsg, vsd, table = gmid.parse_sweep((CASES / "gmid_square_law.txt").read_text())
    assert table.shape == (3, 11)
    assert vsg[0] == pytest.approx(0.0) and vsg[-1] == pytest.approx(1.0)
    assert list(vsd) == pytest.approx([0.24, 0.25, 0.26])
    assert table[1, 8] == pytest.approx(2e-4 * 0.4 ** 2 * (1 + 0.5 * 0.25))
    gds = gmid.output_conductance(vsd, table, 0.25)
    assert gds[8] == pytest.approx(2e-4 * 0.4 ** 2 * 0.5, rel=1e-6)


@pytest.mark.parametrize("name", ["gmid_empty.txt", "gmid_truncated.txt", "gmid_cut_line.txt",
                                  "gmid_non_numeric.txt"])
def test_parse_garbled_cases_raise(name):
    with pytest.raises(gmid.SweepError):
        gmid.parse_sweep((CASES / name).read_text())


def test_parse_header_only_and_wrong_header_raise():
    text = (CASES / "gmid_square_law.txt").read_text()
    with pytest.raises(gmid.SweepError):
        gmid.parse_sweep(text.splitlines()[0])
    with pytest.raises(gmid.SweepError):
        gmid.parse_sweep(text.replace("i(vdrain)", "i(vgate)"))
    with pytest.raises(gmid.SweepError):
        gmid.parse_sweep(text.replace("5.65000000e-05", "nan"))


# SCRIPT

def fake_ngspice(folder, body):
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IEXEC)


@pytest.mark.parametrize("body", [
    "exit 1\n",
    "exit 0\n",
    "printf 'v-sweep v(gate) v(drain) i(vdrain)\\n0 0 -0.24 1e-12\\n' > sweep.txt\n",
])
def test_main_fails_on_bad_simulation(tmp_path, monkeypatch, body):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake_ngspice(bin_folder, body)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert gmid.main(["--tables", str(tmp_path / "tables")]) == 1
