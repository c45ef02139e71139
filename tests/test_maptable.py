# ==============================================================================
# test_maptable.py  DC map table reader, interpolation and refusals
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from texalo.maptable import MapTable
from texalo.records import DataError, write_wrdata

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def tent(tmp_path):
    path = tmp_path / "tent.txt"
    write_wrdata(path, ["v-sweep", "v(out)"], [[0.0, 0.5, 1.0], [0.0, 1.0, 0.0]])
    return path


def write_text(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Good tables
# ------------------------------------------------------------------------------

def test_tent_value_and_slope(tent):
    table = MapTable.load(tent)
    assert table.value(0.25) == pytest.approx(0.5)
    assert table.value(0.9) == pytest.approx(0.2)
    assert table.slope(0.25) == 2.0
    assert table.slope(0.75) == -2.0
    assert table.slope(0.0) == 2.0
    assert table.slope(0.5) == -2.0
    assert table.slope(1.0) == -2.0
    assert np.array_equal(table.slope(np.array([0.1, 0.6])), [2.0, -2.0])


def test_column_by_name(tmp_path):
    path = tmp_path / "two.txt"
    write_wrdata(path, ["v-sweep", "v(a)", "v(b)"],
                 [[0.0, 0.5, 1.0], [0.0, 0.5, 1.0], [1.0, 0.0, 1.0]])
    assert MapTable.load(path).slope(0.2) == pytest.approx(1.0)
    assert MapTable.load(path, "v(b)").slope(0.2) == pytest.approx(-2.0)
    with pytest.raises(DataError, match="no column"):
        MapTable.load(path, "v(c)")


def test_ngspice_divider_case():
    table = MapTable.load(CASES / "divider_dc.txt")
    assert table.value(0.73) == pytest.approx(0.365)
    assert table.slope(1.2) == pytest.approx(0.5)


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

HEADER = " v-sweep         v(out)\n"
GOOD = " 0.0 0.0\n 0.5 1.0\n 1.0 0.0\n"

BAD_TABLES = {
    "empty": ("", "empty"),
    "header only": (HEADER, "no data rows"),
    "no header": (GOOD, "no column names"),
    "garbled": (HEADER + " 0.0 0.0\n 0.5 1.O\n 1.0 0.0\n", "garbled"),
    "short line": (HEADER + " 0.0 0.0\n 0.5\n 1.0 0.0\n", "1 fields"),
    "long line": (HEADER + " 0.0 0.0\n 0.5 1.0 2.0\n 1.0 0.0\n", "3 fields"),
    "nan": (HEADER + " 0.0 0.0\n 0.5 nan\n 1.0 0.0\n", "NaN"),
    "descending": (HEADER + " 0.0 0.0\n 1.0 1.0\n 0.5 0.0\n", "not ascending"),
    "repeated input": (HEADER + " 0.0 0.0\n 0.5 1.0\n 0.5 0.0\n", "not ascending"),
    "two rows": (HEADER + " 0.0 0.0\n 1.0 1.0\n", "at least 3"),
    "cut last line": (HEADER + " 0.0 0.0\n 0.5 1.0\n 1.0 0.0", "cut short"),
}


@pytest.mark.parametrize("case", BAD_TABLES)
def test_bad_table_refused(tmp_path, case):
    text, message = BAD_TABLES[case]
    with pytest.raises(DataError, match=message):
        MapTable.load(write_text(tmp_path, text))


def test_good_text_accepted(tmp_path):
    assert MapTable.load(write_text(tmp_path, HEADER + GOOD)).slope(0.7) == -2.0


def test_missing_file_refused(tmp_path):
    with pytest.raises(DataError, match="cannot read"):
        MapTable.load(tmp_path / "absent.txt")


@pytest.mark.parametrize("x", [-1e-9, 1.0 + 1e-9, np.nan])
def test_query_outside_range_refused(tent, x):
    table = MapTable.load(tent)
    with pytest.raises(DataError, match="outside the table"):
        table.value(x)
    with pytest.raises(DataError, match="outside the table"):
        table.slope(np.array([0.5, x]))
