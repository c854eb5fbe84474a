import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def least(*values):
    script = f'source "{ROOT / "flow" / "least.sh"}"; least "$@"'
    return subprocess.run(["bash", "-c", script, "least", *values], capture_output=True, text=True)


def test_least_in_both_orders():
    assert least("14.71", "-0.2").stdout.strip() == "-0.2"
    assert least("-0.2", "14.71").stdout.strip() == "-0.2"
    assert least("0.214", "0.229").stdout.strip() == "0.214"
    assert least("0.229", "0.214").stdout.strip() == "0.214"


@pytest.mark.parametrize("values", [(), ("0.2", "inf"), ("0.2", ""), ("1e-3",)])
def test_least_refuses(values):
    assert least(*values).returncode != 0
