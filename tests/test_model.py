import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import atril  # noqa: E402
import bench  # noqa: E402
import ripple  # noqa: E402


def single_pole(f, **values):
    fields = dict(g_m=0.1, g_ds=0.01, y_pass=0.0, t=1.0, k=0.0, k_ref=0.0, a_s=5.0, e=0.0,
                  a_ea_beta=10.0, c_gate=0.0, c_out=1e-6, esr=0.0)
    fields.update(values)
    f = np.asarray(f, dtype=float)
    arrays = {name: np.full(len(f), value, dtype=complex)
              for name, value in fields.items() if name not in ("c_out", "esr")}
    return atril.Blocks(f=f, c_out=fields["c_out"], esr=fields["esr"], **arrays)


# KNOWN ANSWERS

def test_first_order_output_network():
    # t = 1 leaves g_ds alone in the numerator: v_out/v_in = g_ds / (g_ds + g_m A_s A_EA beta + sC)
    blocks = single_pole([1e3, 1e6])
    expected = [0.01 / (5.01 + 0.0062831853j), 0.01 / (5.01 + 6.2831853j)]
    assert atril.psr(blocks) == pytest.approx(expected, rel=1e-6)


def test_output_network_with_esr():
    blocks = single_pole([1e6], esr=0.1)
    load = 1 / (0.1 - 0.15915494j)
    assert atril.output_load(blocks)[0] == pytest.approx(load, rel=1e-6)
    assert atril.psr(blocks)[0] == pytest.approx(0.01 / (5.01 + load), rel=1e-6)


def test_residue_of_the_feedforward_terms():
    # 1 + g_ds/g_m - t - k - k_ref + A_s e = 1 + 0.1 - 0.9 - 0.15 - 0.01 + 5 * 0.002 = 0.05
    blocks = single_pole([1e6], t=0.9, k=0.15, k_ref=0.01, e=0.002)
    assert atril.residue(blocks)[0] == pytest.approx(0.05, rel=1e-9)


def test_gate_coupling_into_err():
    # v_g = (t + k - A_s e) / (1 - A_s c): 1.0 / (1 + 5 * 0.01)
    blocks = single_pole([1e6], c_gate=-0.01)
    assert atril.gate_following(blocks)[0] == pytest.approx(1 / 1.05, rel=1e-9)
    assert atril.loop_gain(blocks)[0] == pytest.approx(0.1 * 50 / 1.05, rel=1e-9)


# NODE EQUATIONS

def hand_network(f, g_m=0.12, g_ds=0.015, r1=10e3, r2=60e3, g_l=1e-4, t=0.97, a_s=3.5,
                 g_e=1e-5, e=0.004, a_ea=17.0):
    ones = np.ones(len(f), dtype=complex)
    currents = {
        ("out", "vin"): (g_m + g_ds) * ones, ("out", "gate"): -g_m * ones,
        ("out", "out"): -(g_ds + 1 / r1) * ones, ("out", "fb"): ones / r1,
        ("fb", "out"): ones / r1, ("fb", "fb"): -(1 / r1 + 1 / r2) * ones,
        ("gate", "gate"): -g_l * ones, ("gate", "vin"): t * g_l * ones,
        ("gate", "err"): -a_s * g_l * ones,
        ("err", "err"): -g_e * ones, ("err", "vin"): e * g_e * ones,
        ("err", "fb"): -a_ea * g_e * ones,
    }
    for node in ["vcm", "vbn", "vbp", "vcasn", "vcasp"]:
        currents[(node, node)] = -ones
    direct = {"t_drive": -t * g_l * ones, "k_drive": 0 * ones}
    return currents, direct


def test_parameters_from_a_hand_network():
    f = np.array([1e4, 1e6])
    currents, direct = hand_network(f)
    blocks = atril.parameters(f, currents, direct, 1e-6, 0.01)
    assert blocks.g_m == pytest.approx([0.12, 0.12])
    assert blocks.g_ds == pytest.approx([0.015, 0.015])
    assert blocks.y_pass == pytest.approx([1 / 70e3, 1 / 70e3])
    assert blocks.t == pytest.approx([0.97, 0.97])
    assert blocks.a_s == pytest.approx([3.5, 3.5])
    assert blocks.e == pytest.approx([0.004, 0.004])
    assert blocks.a_ea_beta == pytest.approx([17 * 6 / 7, 17 * 6 / 7])
    assert np.abs(blocks.k_ref).max() < 1e-12

    matrix, rhs = atril.node_equations(currents, atril.output_load(blocks))
    out = atril.solve(matrix, rhs)[:, atril.NODES.index("out")]
    assert atril.psr(blocks) == pytest.approx(out, rel=1e-9)


def test_unknown_source_fails():
    f = np.array([1e6])
    currents, direct = hand_network(f)
    currents[("out", "nowhere")] = np.ones(1)
    with pytest.raises(KeyError):
        atril.parameters(f, currents, direct, 1e-6, 0.01)


def test_feedforward_off_leaves_b_at_vcm():
    f = np.array([1e6])
    ff = {("gate", "vin"): np.array([2e-4 + 0j]), ("gate", "vcm"): np.array([3e-4 + 0j]),
          ("b", "vin"): np.array([0.05 + 0j]), ("b", "vcm"): np.array([0.95 + 0j]),
          ("vcm", "vin"): np.array([-2e-6 + 0j])}
    off = bench.feedforward_off({"ff": ff})["ff"]
    per_volt_of_b = 3e-4 / 0.95
    assert off[("gate", "vin")][0] == pytest.approx(2e-4 - 0.05 * per_volt_of_b)
    assert off[("gate", "vcm")][0] == pytest.approx(per_volt_of_b)
    assert off[("vcm", "vin")][0] == 0
    assert ff[("gate", "vin")][0] == 2e-4


# READING A RESPONSE

def test_at_frequency_on_and_between_points():
    f = np.array([1e5, 1e6, 1e7])
    values = np.array([1.0, 0.1j, -0.01])
    assert atril.at_frequency(f, values, 1e6) == pytest.approx(0.1j)
    assert abs(atril.at_frequency(f, values, np.sqrt(1e11))) == pytest.approx(np.sqrt(0.1))


def test_at_frequency_outside_the_sweep_fails():
    with pytest.raises(ValueError):
        atril.at_frequency(np.array([1e5, 1e6]), np.array([1.0, 1.0]), 2e6)


def test_pole_of_a_first_order_response():
    f = np.logspace(3, 8, 501)
    assert bench.pole(f, 3 / (1 + 1j * f / 2e6)) == pytest.approx(2e6, rel=0.002)
    assert bench.pole(f[::25], 3 / (1 + 1j * f[::25] / 2e6)) == pytest.approx(2e6, rel=0.03)


# BENCH OUTPUT

def test_wrdata_good():
    columns = bench.read_wrdata(CASES / "model_ac_good.txt", ["i(vout)", "v(fb)"])
    assert columns["f"] == pytest.approx([1e5, 1e6])
    assert columns["i(vout)"][1] == pytest.approx(1e-3 + 2e-3j)
    assert columns["v(fb)"][1] == pytest.approx(0.85 - 0.01j)


@pytest.mark.parametrize("case", ["model_ac_garbled.txt", "model_ac_cut_line.txt",
                                  "model_ac_empty.txt", "model_ac_absent.txt"])
def test_wrdata_bad(case):
    with pytest.raises(bench.BenchError):
        bench.read_wrdata(CASES / case, ["i(vout)", "v(fb)"])


def test_wrdata_wrong_columns():
    with pytest.raises(bench.BenchError):
        bench.read_wrdata(CASES / "model_ac_good.txt", ["v(fb)", "i(vout)"])


def test_print_missing_name():
    with pytest.raises(bench.BenchError):
        bench.read_print(CASES / "model_op_missing.txt", ["i(vout)", "i(vgate)", "i(vfb)"])


# RIPPLE RECORD

def test_worst_in_both_orders():
    assert ripple.worst({"tt": -60.0, "ss_cold": -52.0}) == ("ss_cold", -52.0)
    assert ripple.worst({"ss_cold": -52.0, "tt": -60.0}) == ("ss_cold", -52.0)


def test_tone_of_a_known_sine():
    step = 1e-8
    time = np.arange(100000) * step
    signal = 0.003 * np.sin(2 * np.pi * 1e6 * time + 0.4) + 0.5
    assert ripple.tone(signal, step, 1e6) == pytest.approx(0.003, rel=1e-6)


# NOISE AND OUTPUT ERROR

def isolated(f, extra):
    ones = np.ones(len(f), dtype=complex)
    currents = {(node, node): -ones for node in atril.NODES}
    currents.update({key: value * ones for key, value in extra.items()})
    return currents


def test_noise_current_into_the_output():
    # 1 pA/rtHz into out, 1 S to ground and 1 uF: 1e-12 / |1 + j 2 pi f 1e-6|
    f = np.array([10.0, 1e5])
    total, parts = atril.output_noise(f, isolated(f, {}), {("x", "out", "out"): 1e-24 * np.ones(2)},
                                      1e-6, 0.0, 25.0)
    expected = 1e-12 / np.abs(1 + 2j * np.pi * f * 1e-6)
    assert total == pytest.approx(expected, rel=1e-9)
    assert parts["x"] == pytest.approx(expected, rel=1e-9)


def test_correlated_noise_currents_cancel():
    # out follows gate one for one, so opposite currents into out and gate cancel; a swapped
    # sign on the cross term would double them instead
    f = np.array([10.0])
    currents = isolated(f, {("out", "gate"): 1.0})
    sources = {("x", "out", "out"): np.ones(1), ("x", "gate", "gate"): np.ones(1),
               ("x", "out", "gate"): -np.ones(1)}
    total, _ = atril.output_noise(f, currents, sources, 1e-18, 0.0, 25.0)
    assert total[0] == pytest.approx(0, abs=1e-6)


def test_esr_noise():
    # 1 ohm of ESR on an output held by 1 S: 4kT R through a divider of 1 ohm against 1 ohm
    f = np.array([1e9])
    total, _ = atril.output_noise(f, isolated(f, {}), {}, 1.0, 1.0, 25.0)
    expected = np.sqrt(4 * atril.BOLTZMANN * 298.15 * 1.0) / 2
    assert total[0] == pytest.approx(expected, rel=1e-4)


def test_output_shift():
    # the gate follows the input fully: only dv_sg over A_s A_EA beta = 50 remains
    blocks = single_pole([10.0], t=0.9, k=0.1)
    assert atril.output_shift(blocks, -0.15, 0.5) == pytest.approx(-0.01)
    # following 0.8 leaves 20% of the input step for the loop as well
    blocks = single_pole([10.0], t=0.8)
    assert atril.output_shift(blocks, -0.15, 0.5) == pytest.approx((-0.15 * 0.2 - 0.5) / 50)


def test_noise_file():
    f, density = bench.read_density(CASES / "model_noise_good.txt")
    assert f == pytest.approx([10.0, 11.2201845])
    assert density == pytest.approx([2.5e-6, 2.4e-6])


@pytest.mark.parametrize("case", ["model_noise_garbled.txt", "model_noise_wrong_vector.txt",
                                  "model_noise_absent.txt"])
def test_noise_file_bad(case):
    with pytest.raises(bench.BenchError):
        bench.read_density(CASES / case)


def test_gate_for_a_current():
    # 20 mA lies halfway between 10 and 30 mA, at 1.1 V
    assert bench.gate_for(CASES / "model_sweep_good.txt", 20e-3) == pytest.approx(1.1)
    with pytest.raises(bench.BenchError):
        bench.gate_for(CASES / "model_sweep_good.txt", 50e-3)


# FEED-FORWARD TRIM

def test_best_code_in_both_orders():
    assert bench.best_code({3: -58.0, 5: -66.0, 7: -61.0}) == 5
    assert bench.best_code({7: -61.0, 5: -66.0, 3: -58.0}) == 5


def test_best_code_tie_takes_the_lower_code():
    assert bench.best_code({6: -60.0, 2: -60.0}) == 2


@pytest.mark.parametrize("case", [{}, {4: float("nan"), 5: -60.0}])
def test_best_code_without_a_figure_fails(case):
    with pytest.raises(bench.BenchError):
        bench.best_code(case)
