import argparse
import math
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
STRETCH_UV = 35.0

# CONTRIBUTORS
# First match wins; names are the schematic's, as ngspice prints them after .noise.
GROUPS = [
    ("error amplifier input pair", r"xdut\.xea\.xin[pn]\."),
    ("error amplifier folding sources and mirror", r"xdut\.xea\.x(top|bot|bal)\d"),
    ("error amplifier cascodes and tail", r"xdut\.xea\.x(casp|casn)\d|xdut\.xea\.xtail\."),
    ("error amplifier gain and level-shift resistors", r"xdut\.xea\.xr"),
    ("bias and vcm", r"xdut\.xbias\."),
    ("summing stage and feed-forward divider", r"xdut\.xff\."),
    ("output divider", r"xdut\.xpass\.xr"),
    ("pass device and pass-off switch", r"xdut\.xpass\."),
    ("test buffer, off", r"xdut\.xtbuf\."),
    ("reference resistor", r"^rref$"),
    ("bench parts (ESR, supply and control resistors)", r"^r(esr|sup|ffoff|passoff|tben|sel\d|rstn|atb)$"),
]


def read_parts(path):
    """Integrated output noise of every device, in V rms, and the total."""
    devices = {}
    total = None
    for line in Path(path).read_text().splitlines():
        if not line.startswith("onoise_total"):
            continue
        match = re.fullmatch(rf"onoise_total([._](\S+))?\s*=\s*({NUMBER})", line.strip())
        if not match:
            raise ValueError(f"{path}: unreadable line: {line.strip()}")
        name, value = match.group(2), float(match.group(3))
        if name is None:
            total = value
        elif re.search(r"\.m\w*fet_01v8$|^m\..*fet_01v8$", name) or re.search(r"\.r(body|head)$", name):
            devices[name] = value
        elif re.fullmatch(r"r[a-z0-9]+", name):
            devices[name] = value
    if total is None or not devices:
        raise ValueError(f"{path}: no total or no devices")
    return total, devices


def group(devices):
    powers = {label: 0.0 for label, _ in GROUPS}
    for name, value in devices.items():
        for label, pattern in GROUPS:
            if re.search(pattern, name):
                powers[label] += value ** 2
                break
        else:
            raise ValueError(f"no contributor for {name}")
    return powers


def pair_flicker_share(path):
    """Share of the input pair's noise power that is flicker noise."""
    flicker = thermal = 0.0
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(rf"onoise_total\.(m\.xdut\.xea\.xin[pn]\.\S+)\.(1overf|id)\s*=\s*({NUMBER})",
                             line.strip())
        if match:
            if match.group(2) == "1overf":
                flicker += float(match.group(3)) ** 2
            else:
                thermal += float(match.group(3)) ** 2
    if flicker + thermal == 0:
        raise ValueError(f"{path}: the input pair's generators are missing")
    return flicker / (flicker + thermal)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("parts", type=Path, nargs="+", help="noise_parts.txt of a run of the noise bench")
    arguments = parser.parse_args()

    status = 0
    for path in arguments.parts:
        try:
            total, devices = read_parts(path)
            powers = group(devices)
            flicker = pair_flicker_share(path)
        except (OSError, ValueError) as error:
            print(f"noise_parts: {error}", file=sys.stderr)
            return 1
        summed = math.sqrt(sum(powers.values()))
        if abs(summed - total) > 0.01 * total:
            print(f"noise_parts: {path}: the parts add to {summed * 1e6:.2f} uV, the total is "
                  f"{total * 1e6:.2f} uV", file=sys.stderr)
            status = 1
        print(f"{path.parent.name}: {total * 1e6:.2f} uVrms, 10 Hz to 100 kHz at 10 mA")
        for label, power in sorted(powers.items(), key=lambda item: -item[1]):
            print(f"  {label:50s} {math.sqrt(power) * 1e6:7.2f} uVrms  {100 * power / total ** 2:5.1f}%")
        excess = total ** 2 - (STRETCH_UV * 1e-6) ** 2
        print(f"  input pair: {100 * flicker:.0f}% of its power is flicker noise")
        if excess <= 0:
            print(f"  the stretch row of {STRETCH_UV:g} uVrms is met")
            continue
        enough = [(label, power) for label, power in sorted(powers.items(), key=lambda item: -item[1])
                  if power > excess]
        print(f"  to reach {STRETCH_UV:g} uVrms, {math.sqrt(excess) * 1e6:.1f} uVrms must go", end="")
        if not enough:
            print("; no contributor alone holds that much")
            continue
        print("; alone, that is")
        for label, power in enough:
            print(f"    {label}: {100 * excess / power:.0f}% of its power")
    return status


if __name__ == "__main__":
    sys.exit(main())
