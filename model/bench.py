import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import atril  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = Path(__file__).resolve().parent / "decks"
SWEEP = "dec 20 10 100meg"
NOISE_SWEEP = "dec 20 10 100k"  # the same points as SWEEP up to 100 kHz
NOISE_SENSE = 1e-3
NOISE_BAND = (10.0, 100e3)
F_RIPPLE = 1e6
C_OUT = 1e-6
ILOAD = 0.02
ESR = 0.01

# REGULATION ROW: no load at the nominal input against full load at the lowest
V_NOMINAL = 1.8
V_LOW = 1.65
V_OUT = 1.4

REGULATOR_NODES = ["v(vin)", "v(vout)", "v(xdut.gate)", "v(xdut.err)", "v(xdut.vcm)", "v(xdut.fb)",
                   "v(xdut.vbn)", "v(xdut.vbp)", "v(xdut.vcasn)", "v(xdut.vcasp)", "v(xdut.xff.b)"]

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    pass


# READING NGSPICE OUTPUT
def read_print(path, names):
    """Values of `print a b > file`, one "name = value" line each; every name must be there."""
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(rf"\s*(\S+)\s*=\s*({NUMBER})\s*", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise BenchError(f"{path.name} lacks {', '.join(missing)}")
    return {name: values[name.lower()] for name in names}


def read_wrdata(path, names):
    """Complex columns of `wrdata` (single scale, with names): frequency, then re and im pairs."""
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if header[:1] != ["frequency"] or len(header) != 1 + 2 * len(names):
        raise BenchError(f"{path.name} has an unexpected header: {lines[0].strip()}")
    for i, name in enumerate(names):
        if header[1 + 2 * i].lower() != name.lower() or header[2 + 2 * i].lower() != name.lower():
            raise BenchError(f"{path.name} has {header[1 + 2 * i]} where {name} was expected")
    rows = []
    for line in lines[1:]:
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header) or not all(re.fullmatch(NUMBER, x) for x in fields):
            raise BenchError(f"{path.name} has a garbled line: {line.strip()}")
        rows.append([float(x) for x in fields])
    if len(rows) < 2:
        raise BenchError(f"{path.name} has no sweep")
    data = np.array(rows)
    columns = {"f": data[:, 0]}
    for i, name in enumerate(names):
        columns[name] = data[:, 1 + 2 * i] + 1j * data[:, 2 + 2 * i]
    return columns


# RUNNING A DECK
def run_deck(name, folder, values, header, netlist):
    text = (DECKS / f"{name}.sp").read_text()
    replacements = {"HEADER": header, "NETLIST": netlist, "ROOT": str(ROOT), "SWEEP": SWEEP,
                    "NOISE_SWEEP": NOISE_SWEEP}
    replacements.update({key: format_value(value) for key, value in values.items()})
    for key, value in replacements.items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"{name}.sp: no value for {', '.join(sorted(set(left)))}")
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    # the kit's models bin on fingers only in ngspice's HSPICE mode
    (work / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=12\n")
    (work / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True,
                            text=True, timeout=1800)
    (work / "run.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.match(r"\s*(Error|error:|.*simulation\(s\) aborted)", line)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}.sp failed (exit {result.returncode}): "
                         + "; ".join(errors[:3]) + f", see {work / 'run.log'}")
    return work


def format_value(value):
    return repr(value) if isinstance(value, float) else str(value)


def at_ripple(column, f):
    return atril.at_frequency(f, column, F_RIPPLE)


# THE BLOCK BENCHES
# Each block runs alone with every port held at the regulator's operating point, one port at a
# time carrying the AC source. A source's current is what the block drives into that node.
SOURCES = {"vvin": "vin", "vout": "out", "vfb": "fb", "verr": "err", "vgate": "gate",
           "vvcm": "vcm", "vvbn": "vbn", "vvbp": "vbp", "vvcasn": "vcasn", "vvcasp": "vcasp"}
BLOCK_PORTS = {
    "ea": ["vvin", "vfb", "verr", "vvbn", "vvbp", "vvcasn", "vvcasp"],
    "pass": ["vvin", "vgate", "vout", "vfb"],
    "ff": ["vvin", "verr", "vgate", "vvcm", "vvbn", "vfb"],
    "bias": ["vvin", "vvcm", "vvbn", "vvbp", "vvcasn", "vvcasp"],
}
BLOCK_COLUMNS = {
    "ea": ["i(vfb)", "i(verr)", "i(vvbn)", "i(vvbp)", "i(vvcasn)", "i(vvcasp)"],
    "pass": ["i(vout)", "i(vfb)", "i(vgate)"],
    "ff": ["i(vfb)", "i(verr)", "i(vgate)", "i(vvcm)", "i(vvbn)", "v(xff.b)"],
    "bias": ["i(vvcm)", "i(vvbn)", "i(vvbp)", "i(vvcasn)", "i(vvcasp)"],
}
# every held port but vin, whose source stays ideal
NOISE_PORTS = {block: [SOURCES[source] for source in sources if source != "vvin"]
               for block, sources in BLOCK_PORTS.items()}


def run_blocks(folder, header, netlist, ports):
    values = {**ports, "V_NOMINAL": V_NOMINAL, "V_LOW": V_LOW}
    for block in BLOCK_PORTS:
        run_deck(block, folder, {**values, "NOISE_RUNS": noise_runs(NOISE_PORTS[block])}, header,
                 netlist)
    return read_blocks(folder)


def read_table(folder, block, f=None, suffix=""):
    """Port currents of one block, table[(node, source)], and the summing node b."""
    table = {}
    for source in BLOCK_PORTS[block]:
        name = f"{block}_{source}{suffix}"
        columns = read_wrdata(folder / block / name, BLOCK_COLUMNS[block])
        if f is None:
            f = columns["f"]
        elif len(columns["f"]) != len(f) or not np.allclose(columns["f"], f, rtol=1e-9):
            raise BenchError(f"{name}: the sweep differs from the other benches'")
        for column, values in columns.items():
            if column == "f":
                continue
            node = "b" if column == "v(xff.b)" else SOURCES[column[2:-1]]
            table[(node, SOURCES[source])] = values
    return f, table


def read_blocks(folder):
    """Port currents of every block: tables[block][(node, source)]."""
    tables = {}
    f = None
    for block in BLOCK_PORTS:
        f, tables[block] = read_table(folder, block, f)
    return f, tables


def read_real(path, name):
    """Two real columns written by wrdata with names: the scale and the vector called name."""
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if not lines or len(lines[0].split()) != 2 or lines[0].split()[1] != name:
        raise BenchError(f"{path.name} has an unexpected header")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != 2 or not all(re.fullmatch(NUMBER, x) for x in fields):
            raise BenchError(f"{path.name} has a garbled line: {line.strip()}")
        rows.append([float(x) for x in fields])
    if len(rows) < 2:
        raise BenchError(f"{path.name} has no sweep")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def read_density(path):
    """A noise spectrum: frequency and onoise_spectrum, in V/rtHz."""
    f, density = read_real(path, "onoise_spectrum")
    if not np.all(np.diff(f) > 0):
        raise BenchError(f"{path.name} is not a frequency sweep")
    return f, density


def noise_runs(nodes):
    """ngspice lines for the noise at each port and between each pair of ports."""
    lines = [f"alter rs_{node} = {NOISE_SENSE}" for node in nodes]
    for i, first in enumerate(nodes):
        for second in nodes[i:]:
            probe = f"v({first})" if first == second else f"v({first},{second})"
            name = f"noise_{first}" if first == second else f"noise_{first}_{second}"
            lines += [f"noise {probe} vvin {NOISE_SWEEP}", "setplot noise1",
                      f"wrdata {name} onoise_spectrum", "destroy all"]
    return "\n".join(lines)


def read_noise(folder):
    """Cross-spectra of each block's noise currents into its ports, A^2/Hz: noise[block][(p, q)].

    The real part only: |i_p - i_q|^2 = S_pp + S_qq - 2 Re S_pq.
    """
    noise = {}
    f = None
    for block, nodes in NOISE_PORTS.items():
        power = {}
        for i, first in enumerate(nodes):
            for second in nodes[i:]:
                name = f"noise_{first}" if first == second else f"noise_{first}_{second}"
                frequencies, density = read_density(folder / block / name)
                if f is None:
                    f = frequencies
                elif len(frequencies) != len(f) or not np.allclose(frequencies, f, rtol=1e-9):
                    raise BenchError(f"{block} {name}: the sweep differs")
                power[(first, second)] = (density / NOISE_SENSE) ** 2
        spectra = {}
        for (first, second), value in power.items():
            if first == second:
                spectra[(first, first)] = value
            else:
                spectra[(first, second)] = (power[(first, first)] + power[(second, second)]
                                            - value) / 2
        noise[block] = spectra
    return f, noise


def gate_for(path, current):
    """Gate voltage at which the pass block drives this current into out."""
    gate, drive = read_real(path, "i(vout)")
    order = np.argsort(drive)
    if not drive.min() <= current <= drive.max():
        raise BenchError(f"{path.name} never reaches {current:g} A")
    return float(np.interp(current, drive[order], gate[order]))


def regulation(folder, blocks):
    """The model's output change over the regulation row, in % of the output."""
    v_sg_low = V_LOW - gate_for(folder / "pass" / "dc_low_line", ILOAD)
    v_sg_nominal = V_NOMINAL - gate_for(folder / "pass" / "dc_nominal", 0.0)
    shift = atril.output_shift(blocks, V_LOW - V_NOMINAL, v_sg_low - v_sg_nominal)
    return 100 * abs(shift) / V_OUT, v_sg_low - v_sg_nominal


def summed(tables):
    currents = {}
    for table in tables.values():
        for key, value in table.items():
            if key[0] != "b":
                currents[key] = currents.get(key, 0) + value
    return currents


def gate_per_volt_of_b(ff):
    """The pair's current into the gate per volt of b: its current per volt of vcm over b's
    share of vcm, since vcm reaches the pair only through b."""
    return ff[("gate", "vcm")] / ff[("b", "vcm")]


def gate_drive(tables):
    """Drive of the gate from vin, split at the feed-forward divider (alpha of vin on b)."""
    through_divider = gate_per_volt_of_b(tables["ff"]) * tables["ff"][("b", "vin")]
    total = sum(table.get(("gate", "vin"), 0) for table in tables.values())
    return {"t_drive": -(total - through_divider), "k_drive": -through_divider}


def feedforward_off(tables):
    """The summing amplifier with R_F1 opened: b sits at vcm and the divider draws nothing."""
    ff = dict(tables["ff"])
    per_volt_of_b = gate_per_volt_of_b(ff)
    ff[("gate", "vin")] = ff[("gate", "vin")] - per_volt_of_b * ff[("b", "vin")]
    ff[("gate", "vcm")] = per_volt_of_b
    ff[("vcm", "vin")] = np.zeros_like(ff[("vcm", "vin")])
    ff[("b", "vin")] = np.zeros_like(ff[("b", "vin")])
    ff[("b", "vcm")] = np.ones_like(ff[("b", "vcm")])
    return {**tables, "ff": ff}


def characterise(folder, header, netlist):
    """Runs the regulator and each block at its operating point."""
    work = run_deck("regulator", folder, {"ILOAD": ILOAD, "ESR": ESR}, header, netlist)
    op_names = ["v(vin)", "v(vout)", "v(xdut.fb)", "v(xdut.err)", "v(xdut.gate)",
                "v(xdut.vcm)", "v(xdut.vbn)", "v(xdut.vbp)", "v(xdut.vcasn)", "v(xdut.vcasp)"]
    op = read_print(work / "op.txt", op_names)
    regulator = read_wrdata(work / "ac.txt", REGULATOR_NODES)
    ports = {"V_VIN": op["v(vin)"], "V_OUT": op["v(vout)"], "V_FB": op["v(xdut.fb)"],
             "V_ERR": op["v(xdut.err)"], "V_GATE": op["v(xdut.gate)"], "V_VCM": op["v(xdut.vcm)"],
             "V_VBN": op["v(xdut.vbn)"], "V_VBP": op["v(xdut.vbp)"],
             "V_VCASN": op["v(xdut.vcasn)"], "V_VCASP": op["v(xdut.vcasp)"]}
    f, tables = run_blocks(folder, header, netlist, ports)
    if len(regulator["f"]) != len(f) or not np.allclose(regulator["f"], f, rtol=1e-9):
        raise BenchError("the regulator's sweep differs from the block benches'")
    regulator["noise_total"] = read_print(work / "noise.txt",
                                          ["onoise_total"])["onoise_total"]
    return f, tables, op, regulator


def model_noise(f, tables, folder, temperature):
    """The model's output noise density on the noise sweep, in total and by block."""
    f_noise, noise = read_noise(folder)
    index = np.searchsorted(f, f_noise)
    if np.any(index >= len(f)) or not np.allclose(f[index], f_noise, rtol=1e-9):
        raise BenchError("the noise sweep's points are not on the AC sweep")
    currents = {key: value[index] for key, value in summed(tables).items()}
    sources = {(block, first, second): spectrum for block, spectra in noise.items()
               for (first, second), spectrum in spectra.items()}
    total, parts = atril.output_noise(f_noise, currents, sources, C_OUT, ESR, temperature)
    return f_noise, total, parts


def model_blocks(f, tables, feedforward=True):
    if not feedforward:
        tables = feedforward_off(tables)
    return atril.parameters(f, summed(tables), gate_drive(tables), C_OUT, ESR)


# FEED-FORWARD TRIM
# The summing amplifier's bench repeats its ports at every ff_trim code; the other blocks stay at
# the operating point of the reset code, since the code moves b by a few tens of mV at most.
TRIM_CODES = range(8)
RESET_CODE = 4


def best_code(psr_by_code):
    """The code with the lowest PSR in dB; the lower code wins a tie."""
    if not psr_by_code:
        raise BenchError("no trim code was modelled")
    if any(not np.isfinite(value) for value in psr_by_code.values()):
        raise BenchError("a trim code has no finite PSR")
    return min(sorted(psr_by_code), key=lambda code: psr_by_code[code])


def trim_search(folder, f, tables):
    psr_by_code = {}
    for code in TRIM_CODES:
        if code == RESET_CODE:
            ff = tables["ff"]
        else:
            _, ff = read_table(folder, "ff", f, f"_code{code}")
        blocks = model_blocks(f, {**tables, "ff": ff})
        psr_by_code[code] = atril.db(at_ripple(atril.psr(blocks), f))
    return best_code(psr_by_code), psr_by_code


# PARAMETER REPORT
def pole(f, response):
    """Frequency where a response falls 3 dB below its value at the sweep's start."""
    level = 20 * np.log10(np.abs(response))
    target = level[0] - 3.0103
    below = np.nonzero(level < target)[0]
    if len(below) == 0 or below[0] == 0:
        raise BenchError("a response has no pole inside the sweep")
    i = below[0]
    x = np.log(f[i - 1]) + (target - level[i - 1]) / (level[i] - level[i - 1]) * np.log(f[i] / f[i - 1])
    return float(np.exp(x))


def describe(f, tables, blocks):
    one = {name: at_ripple(getattr(blocks, name), f)
           for name in ["g_m", "g_ds", "t", "k", "k_ref", "a_s", "e", "a_ea_beta", "c_gate"]}
    ff = tables["ff"]
    passing = tables["pass"]
    beta = -passing[("fb", "out")] / passing[("fb", "fb")]
    gate_capacitance = -at_ripple(passing[("gate", "gate")], f).imag / (2 * np.pi * F_RIPPLE)
    alpha = at_ripple(ff[("b", "vin")], f)
    lines = [
        f"pass device: g_m {abs(one['g_m']) * 1e3:.2f} mS, g_ds {abs(one['g_ds']) * 1e3:.3f} mS, "
        f"g_ds/g_m {abs(one['g_ds'] / one['g_m']):.4f}, gate {gate_capacitance * 1e12:.3f} pF "
        f"(all at 1 MHz), beta {abs(beta[0]):.4f}",
        f"summing amplifier: A_s {abs(blocks.a_s[0]):.3f}, pole "
        f"{pole(f, blocks.a_s) / 1e6:.2f} MHz, alpha {abs(alpha):.4f}, at 1 MHz t "
        f"{one['t'].real:.4f}{one['t'].imag:+.4f}j, k {one['k'].real:.4f}{one['k'].imag:+.4f}j",
        f"error amplifier: A_EA {abs(blocks.a_ea_beta[0] / beta[0]):.2f}, pole "
        f"{pole(f, blocks.a_ea_beta) / 1e6:.2f} MHz, e at 1 MHz {abs(one['e']) * 100:.3f}% "
        f"of vin, err per volt of gate {abs(one['c_gate']) * 100:.3f}%",
        f"references: vcm and vbn move the gate by {abs(one['k_ref']) * 100:.3f}% of vin at 1 MHz",
        f"residue at 1 MHz {abs(at_ripple(atril.residue(blocks), f)):.4f} of g_m",
    ]
    return lines


# COMMAND BENCH
def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"model: {missing} is not set", file=sys.stderr)
        return 1

    try:
        f, tables, op, regulator = characterise(folder, header, netlist)
        on = model_blocks(f, tables, True)
        off = model_blocks(f, tables, False)
        f_noise, noise_total, noise_parts = model_noise(f, tables, folder, temperature)
        noise_rms = atril.rms(f_noise, noise_total, *NOISE_BAND)
        regulation_pct, v_sg_change = regulation(folder, on)
        trim_code, psr_by_code = trim_search(folder, f, tables)
    except (BenchError, subprocess.TimeoutExpired, ValueError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    transistors = at_ripple(regulator["v(vout)"] / regulator["v(vin)"], f)
    model_on = at_ripple(atril.psr(on), f)
    model_off = at_ripple(atril.psr(off), f)

    print(f"Figures named model.* below come from the behavioural model, at {vdd:g} V input, "
          f"{ILOAD * 1e3:g} mA and {ESR * 1e3:g} mohm ESR, with its parameters from the block "
          "benches of this run; transistor_psr_1mhz_db and transistor_noise_uvrms are the whole "
          "regulator's .ac and .noise in the same run.")
    for line in describe(f, tables, on):
        print("  " + line)
    parts = ", ".join(f"{block} {atril.rms(f_noise, density, *NOISE_BAND) * 1e6:.1f} uV"
                      for block, density in noise_parts.items())
    print(f"  output noise, 10 Hz to 100 kHz, by block: {parts}")
    print(f"  output error: the pass device needs {v_sg_change * 1e3:.0f} mV more V_sg at 20 mA and "
          "1.65 V than at no load and 1.8 V; the forward gain and the gate's following at this "
          "operating point turn it into the regulation below")
    codes = ", ".join(f"{code}: {value:.1f}" for code, value in psr_by_code.items())
    print(f"  PSR at 1 MHz by ff_trim code, dB: {codes}")
    print(f"psr_1mhz_db = {atril.db(model_on):.3f}")
    print(f"transistor_psr_1mhz_db = {atril.db(transistors):.3f}")
    print(f"psr_err_db = {abs(atril.db(model_on) - atril.db(transistors)):.3f}")
    print(f"ffoff_delta_db = {atril.db(model_off) - atril.db(model_on):.3f}")
    print(f"noise_uvrms = {noise_rms * 1e6:.2f}")
    print(f"transistor_noise_uvrms = {regulator['noise_total'] * 1e6:.2f}")
    print(f"regulation_pct = {regulation_pct:.3f}")
    print(f"trim_code = {trim_code}")
    print(f"trim_psr_1mhz_db = {psr_by_code[trim_code]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
