import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_table  # noqa: E402


def test_worst_under_a_maximum_in_both_orders():
    assert datasheet_table.worst([-62.8, -55.1], {"max": -40}) == -55.1
    assert datasheet_table.worst([-55.1, -62.8], {"max": -40}) == -55.1


def test_worst_over_a_minimum_in_both_orders():
    assert datasheet_table.worst([14.3, 15.9], {"min": 12}) == 14.3
    assert datasheet_table.worst([15.9, 14.3], {"min": 12}) == 14.3


def test_values_by_corner_with_mismatch_apart():
    values = datasheet_table.read_values(CASES / "datasheet_values.csv")
    assert values["psr_1mhz"]["tt"] == [-62.8, -85.5]
    assert values["psr_1mhz"]["ff_hot"] == [-55.1]
    assert values["ffoff_mismatch"]["tt mismatch"] == [14.3, 15.9]


def test_table_row():
    values = datasheet_table.read_values(CASES / "datasheet_values.csv")
    spec = {"name": "psr_1mhz", "about": "PSR at 1 MHz", "max": -40, "unit": "dB"}
    text = datasheet_table.table([spec], values, "run x")
    assert "     - -62.8\n     - \n     - -55.1\n     - met\n" in text
    assert "at most -40 dB" in text


def test_missed_row():
    assert datasheet_table.status({"max": -60}, [-62.8, None, -55.1]) == "missed"
    assert datasheet_table.status({"max": -60}, [None, None, None]) == "not run"


@pytest.mark.parametrize("case", ["datasheet_values_garbled.csv", "datasheet_values_columns.csv",
                                  "datasheet_values_absent.csv"])
def test_bad_values_fail(case):
    with pytest.raises((ValueError, OSError)):
        datasheet_table.read_values(CASES / case)
