import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import noise_parts  # noqa: E402


def test_groups_add_in_power():
    # 30 and 40 uV add to 50 uV; the pair's flicker is 24 uV of its 30 (64% of its power)
    total, devices = noise_parts.read_parts(CASES / "noise_parts_small.txt")
    powers = noise_parts.group(devices)
    assert total == pytest.approx(50e-6)
    assert powers["error amplifier input pair"] == pytest.approx(9e-10)
    assert powers["bias and vcm"] == pytest.approx(16e-10)
    assert sum(powers.values()) == pytest.approx(total ** 2)
    assert noise_parts.pair_flicker_share(CASES / "noise_parts_small.txt") == pytest.approx(0.64)


@pytest.mark.parametrize("case", ["noise_parts_no_total.txt", "noise_parts_garbled.txt",
                                  "noise_parts_absent.txt"])
def test_bad_input_fails(case):
    with pytest.raises((ValueError, OSError)):
        noise_parts.read_parts(CASES / case)


def test_unknown_device_fails():
    total, devices = noise_parts.read_parts(CASES / "noise_parts_unknown.txt")
    with pytest.raises(ValueError):
        noise_parts.group(devices)
