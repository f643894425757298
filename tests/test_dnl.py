# ----------------------------------------------------------------------------
# test_dnl.py : known answers for the quantizer histogram and DNL
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from measure.dnl import dnl, histogram, read_table, thermometer_codes, threshold_dnl, worst_dnl

CASES  = Path(__file__).parent / "cases"
PERIOD = 31.25e-9
AFTER  = 16.5 * PERIOD


def counts_of(name):
    names, rows = read_table(CASES / name)
    return histogram(thermometer_codes(names, rows, after=AFTER))


# histogram of a ramp record

def test_settling_rows_are_left_out():
    counts = counts_of("dnl_wide_then_narrow.txt")
    assert sum(counts) == 256
    assert counts[0] == 16


def test_wide_code_then_narrow_code():
    counts = counts_of("dnl_wide_then_narrow.txt")
    assert counts[5] == 24 and counts[6] == 8
    values = dnl(counts)
    assert values[4] == pytest.approx(0.5)
    assert values[5] == pytest.approx(-0.5)
    assert worst_dnl(counts) == pytest.approx(0.5)


def test_narrow_code_then_wide_code():
    counts = counts_of("dnl_narrow_then_wide.txt")
    assert counts[5] == 8 and counts[6] == 24
    assert worst_dnl(counts) == pytest.approx(0.5)


# worst of unequal errors

def test_worst_is_a_large_positive_error():
    counts = [16] * 16
    counts[3], counts[9], counts[10] = 28, 12, 8
    assert worst_dnl(counts) == pytest.approx(0.75)


def test_worst_is_a_large_negative_error():
    counts = [16] * 16
    counts[3], counts[9], counts[10] = 4, 24, 20
    assert worst_dnl(counts) == pytest.approx(0.75)


def test_end_codes_do_not_count():
    counts = [16] * 16
    counts[0], counts[15] = 40, 3
    assert worst_dnl(counts) == 0


# bad input

def test_unresolved_bit_fails():
    names, rows = read_table(CASES / "dnl_unresolved_bit.txt")
    with pytest.raises(ValueError, match="t3"):
        thermometer_codes(names, rows, after=AFTER)


def test_garbled_number_fails():
    with pytest.raises(ValueError, match="not a number"):
        read_table(CASES / "dnl_garbled.txt")


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        read_table(CASES / "dnl_absent.txt")


def test_missing_bit_column_fails():
    with pytest.raises(ValueError, match="t14"):
        thermometer_codes(["time", "vddd", *(f"t{j}" for j in range(14))], [], after=0)


def test_code_out_of_range_fails():
    with pytest.raises(ValueError):
        histogram([3, 16])


def test_threshold_dnl_of_even_thresholds_is_zero():
    values = threshold_dnl([-0.3 + 0.04 * k for k in range(15)])
    assert len(values) == 14
    assert max(abs(v) for v in values) < 1e-12


def test_threshold_dnl_of_one_moved_threshold():
    # threshold 5 moved up by half an LSB: code 5 wider, code 6 narrower
    levels = [0.04 * k for k in range(15)]
    levels[5] += 0.02
    values = threshold_dnl(levels)
    assert values[4] == pytest.approx(0.5)
    assert values[5] == pytest.approx(-0.5)
    assert all(abs(v) < 1e-12 for k, v in enumerate(values) if k not in (4, 5))


def test_threshold_dnl_reversed_fails():
    with pytest.raises(ValueError):
        threshold_dnl([0.04 * k for k in range(15)][::-1])
