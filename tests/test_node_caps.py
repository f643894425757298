# ----------------------------------------------------------------------------
# test_node_caps.py : known answers for extracted net capacitance
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "layout"))

from node_caps import farads, node_caps  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_units():
    assert farads("10f") == pytest.approx(1e-14)
    assert farads("0.5p") == pytest.approx(5e-13)
    assert farads("1.2e-14") == pytest.approx(1.2e-14)


def test_totals_and_coupling():
    total, coupling = node_caps(CASES / "node_caps_small.spice")
    assert total["outp"] == pytest.approx(512.5e-15)
    assert total["outn"] == pytest.approx(14.5e-15)
    assert coupling == {("outn", "outp"): pytest.approx(2.5e-15)}


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="not a capacitance"):
        node_caps(CASES / "node_caps_garbled.spice")


def test_no_capacitor_fails():
    with pytest.raises(ValueError, match="no capacitor"):
        node_caps(CASES / "node_caps_none.spice")


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        node_caps(CASES / "node_caps_absent.spice")
