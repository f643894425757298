# ----------------------------------------------------------------------------
# test_characteristics.py : known answers for the datasheet's figure tables
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "doc"))

from characteristics import cell_text, read_values  # noqa: E402

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def values():
    return read_values(CASES / "values_corners.csv")


def test_each_corner_reads_its_own_figure(values):
    # unequal figures at each corner: a swapped column shows
    assert [cell_text(values["gain"], c) for c in ("tt", "ss_cold", "ff_hot")] == \
        ["66.2", "67.5", "65.6"]


def test_row_with_its_own_conditions_stands_for_its_corner(values):
    assert cell_text(values["gain_hot"], "tt") == "60.56"
    assert cell_text(values["gain_hot"], "ff_hot") == "58.21"
    assert cell_text(values["gain_hot"], "ss_cold") == ""


def test_samples_give_their_range_least_first(values):
    assert cell_text(values["fs"], "tt") == "-0.0891 to -0.0734 (3 samples)"
    assert cell_text(values["fs"], "ff_hot") == ""


def test_garbled_or_empty_file_fails(tmp_path):
    with pytest.raises(ValueError):
        read_values(CASES / "values_garbled.csv")
    empty = tmp_path / "values.csv"
    empty.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(ValueError):
        read_values(empty)
    with pytest.raises(FileNotFoundError):
        read_values(tmp_path / "none.csv")
