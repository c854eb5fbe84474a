import dataclasses

import numpy as np

NODES = ["out", "fb", "err", "gate", "vcm", "vbn", "vbp", "vcasn", "vcasp"]
KEPT = ["out", "gate", "err"]


@dataclasses.dataclass
class Blocks:
    """Parameters of the regulator at one operating point, each an array over f."""

    f: np.ndarray

    # PASS DEVICE AND DIVIDER
    g_m: np.ndarray         # gate to out
    g_ds: np.ndarray        # vin to out with the gate following vin
    y_pass: np.ndarray      # what else loads out: divider, drain junction

    # SUMMING AMPLIFIER, LOADED BY THE PASS GATE
    t: np.ndarray           # gate per volt of vin through R_L and M1
    k: np.ndarray           # gate per volt of vin through the feed-forward divider
    k_ref: np.ndarray       # gate per volt of vin through vcm's and vbn's ripple
    a_s: np.ndarray         # gate per volt of err

    # ERROR AMPLIFIER, WITH ITS LOAD
    e: np.ndarray           # err per volt of vin, out and gate still
    a_ea_beta: np.ndarray   # err per volt of out, through the divider (A_EA beta)
    c_gate: np.ndarray      # err per volt of gate, through M1's gate-drain and the wire

    # OUTPUT NETWORK
    c_out: float
    esr: float
    g_load: float = 0.0


# OUTPUT NETWORK
def load_admittance(f, c_out, esr, g_load=0.0):
    s = 2j * np.pi * f
    return 1 / (esr + 1 / (s * c_out)) + g_load


def output_load(blocks):
    return load_admittance(blocks.f, blocks.c_out, blocks.esr, blocks.g_load)


# SUPPLY REJECTION
# v_out (Y_L + Y_pass + g_ds) = g_m (v_in - v_g) + g_ds (v_in - v_out)
# v_g = (t + k + k_ref) v_in - A_s v_err
# v_err = e v_in - A_EA beta v_out - c v_g
def gate_following(blocks):
    """Gate per volt of vin with out still: the open loop's cancelling term."""
    return (blocks.t + blocks.k + blocks.k_ref - blocks.a_s * blocks.e) / (1 - blocks.a_s * blocks.c_gate)


def residue(blocks):
    """Input ripple left across the pass device, per volt of vin, as a share of g_m."""
    return 1 + blocks.g_ds / blocks.g_m - gate_following(blocks)


def forward_gain(blocks):
    """Gate per volt of out through the divider, the error amplifier and the summing stage."""
    return blocks.a_s * blocks.a_ea_beta / (1 - blocks.a_s * blocks.c_gate)


def loop_gain(blocks):
    return blocks.g_m * forward_gain(blocks)


def output_impedance(blocks):
    return 1 / (output_load(blocks) + blocks.y_pass + blocks.g_ds + loop_gain(blocks))


def psr(blocks):
    """v_out / v_in."""
    return blocks.g_m * residue(blocks) * output_impedance(blocks)


# OUTPUT ERROR
def output_shift(blocks, dv_in, dv_sg):
    """DC move of the output when the input moves by dv_in and the pass device needs dv_sg more.

    The gate follows the input by the open loop's term at DC; the loop supplies the rest of
    dv_sg through err, so fb and the output give way by it over the forward gain.
    """
    following = gate_following(blocks)[0].real
    return (dv_in * (1 - following) - dv_sg) / forward_gain(blocks)[0].real


# NODE EQUATIONS FROM THE BLOCK BENCHES
def node_equations(currents, y_load):
    """KCL at every node between blocks, per volt of vin.

    currents[(node, source)] is the current that the blocks drive into node per volt on source,
    summed over the blocks, as measured with every port held.
    """
    size = len(NODES)
    f_count = len(y_load)
    matrix = np.zeros((f_count, size, size), dtype=complex)
    rhs = np.zeros((f_count, size), dtype=complex)
    for (node, source), value in currents.items():
        if node not in NODES:
            continue
        if source == "vin":
            rhs[:, NODES.index(node)] -= value
        elif source in NODES:
            matrix[:, NODES.index(node), NODES.index(source)] += value
        else:
            raise KeyError(f"unknown source {source}")
    out = NODES.index("out")
    matrix[:, out, out] -= y_load
    return matrix, rhs


def solve(matrix, rhs):
    return np.linalg.solve(matrix, rhs[..., None])[..., 0]


def reduce(matrix, rhs, keep):
    """Eliminate every node but keep (Schur complement): the kept nodes' equations."""
    kept = [NODES.index(name) for name in keep]
    other = [i for i in range(len(NODES)) if i not in kept]
    a = matrix[:, kept][:, :, kept]
    b = matrix[:, kept][:, :, other]
    c = matrix[:, other][:, :, kept]
    d = matrix[:, other][:, :, other]
    d_inverse_c = np.linalg.solve(d, c)
    d_inverse_r = np.linalg.solve(d, rhs[:, other][..., None])[..., 0]
    return a - b @ d_inverse_c, rhs[:, kept] - (b @ d_inverse_r[..., None])[..., 0]


def parameters(f, currents, direct, c_out, esr, g_load=0.0):
    """The equation's parameters from the node equations.

    direct holds the gate's drive from vin alone, split into the part through the divider
    (k_drive) and the rest (t_drive), on the right-hand side of the gate's equation.
    """
    y_load = load_admittance(f, c_out, esr, g_load)
    matrix, rhs = node_equations(currents, y_load)
    reduced, drive = reduce(matrix, rhs, KEPT)
    out, gate, err = 0, 1, 2

    g_m = -reduced[:, out, gate]
    g_ds = -drive[:, out] - g_m
    y_pass = -reduced[:, out, out] - y_load - g_ds

    # each kept row divided by its own coefficient gives the node's voltage
    own_gate = reduced[:, gate, gate]
    a_s = reduced[:, gate, err] / own_gate
    t = direct["t_drive"] / own_gate
    k = direct["k_drive"] / own_gate
    k_ref = drive[:, gate] / own_gate - t - k

    own_err = reduced[:, err, err]
    e = drive[:, err] / own_err
    a_ea_beta = reduced[:, err, out] / own_err
    c_gate = reduced[:, err, gate] / own_err

    return Blocks(f=f, g_m=g_m, g_ds=g_ds, y_pass=y_pass, t=t, k=k, k_ref=k_ref, a_s=a_s, e=e,
                  a_ea_beta=a_ea_beta, c_gate=c_gate, c_out=c_out, esr=esr, g_load=g_load)


# NOISE
BOLTZMANN = 1.380649e-23


def output_noise(f, currents, sources, c_out, esr, temperature):
    """Output noise density (V/rtHz) from the blocks' port noise currents through the closed loop.

    sources[(block, p, q)] is the cross-spectrum of a block's noise currents into nodes p and q
    (A^2/Hz, p == q for a port's own), one entry for each pair. The ESR's own noise is added.
    """
    y_load = load_admittance(f, c_out, esr)
    matrix, _ = node_equations(currents, y_load)
    out = NODES.index("out")
    per_ampere = np.linalg.inv(matrix)[:, out, :]

    power = {}
    for (block, first, second), spectrum in sources.items():
        pair = per_ampere[:, NODES.index(first)] * np.conj(per_ampere[:, NODES.index(second)])
        share = (1 if first == second else 2) * np.real(pair) * spectrum
        power[block] = power.get(block, 0) + share
    esr_voltage = np.sqrt(4 * BOLTZMANN * (temperature + 273.15) * esr)
    power["output capacitor ESR"] = (np.abs(per_ampere[:, out] * y_load) * esr_voltage) ** 2
    total = np.sqrt(np.clip(sum(power.values()), 0, None))
    return total, {block: np.sqrt(np.clip(value, 0, None)) for block, value in power.items()}


def rms(f, density, f_low, f_high):
    """Root of the integrated power of a density over f_low to f_high, trapezoids in f."""
    band = (f >= f_low * (1 - 1e-9)) & (f <= f_high * (1 + 1e-9))
    if band.sum() < 2 or f[band][0] > f_low * 1.001 or f[band][-1] < f_high * 0.999:
        raise ValueError(f"the sweep does not cover {f_low:g} to {f_high:g} Hz")
    return float(np.sqrt(np.trapezoid(density[band] ** 2, f[band])))


# READING A RESPONSE
def at_frequency(f, values, f0):
    """Value of a sampled response at f0, interpolated in log f on magnitude and phase."""
    f = np.asarray(f)
    if not (f[0] <= f0 <= f[-1]):
        raise ValueError(f"{f0:g} Hz is outside the sweep {f[0]:g} to {f[-1]:g} Hz")
    x = np.log(f)
    magnitude = np.interp(np.log(f0), x, np.log(np.abs(values)))
    phase = np.interp(np.log(f0), x, np.unwrap(np.angle(values)))
    return np.exp(magnitude + 1j * phase)


def db(x):
    return 20 * np.log10(np.abs(x))
