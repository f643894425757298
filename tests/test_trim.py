# ----------------------------------------------------------------------------
# test_trim.py : known answers for the full-scale trim search
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from measure.trim import (best_code, errors_by_code, fs_error_pct, full_scale,
                          parse_readings, spare_codes)

CASES = Path(__file__).parent / "cases"


# full-scale error

def test_full_scale_of_bench_references():
    assert full_scale(0.85, 0.35) == pytest.approx(0.48387, abs=1e-5)


def test_error_sign_follows_the_span():
    fs = full_scale(0.85, 0.35)
    assert fs_error_pct(0.36 + fs * 1.01, 0.36, 0.85, 0.35) == pytest.approx(1.0)
    assert fs_error_pct(0.36 + fs * 0.98, 0.36, 0.85, 0.35) == pytest.approx(-2.0)


def test_swapped_channels_give_a_large_error():
    fs = full_scale(0.85, 0.35)
    assert fs_error_pct(0.36, 0.36 + fs, 0.85, 0.35) == pytest.approx(-200.0)


# search

def test_search_on_a_known_ladder():
    errors = errors_by_code(parse_readings((CASES / "trim_readings.txt").read_text()), 0.85, 0.35)
    assert errors[0] == pytest.approx(1.3, abs=1e-5)
    assert errors[8] == pytest.approx(-1.9, abs=1e-5)
    code = best_code(errors)
    assert code == 3
    assert errors[code] == pytest.approx(0.1, abs=1e-5)
    assert spare_codes(code) == 3


def test_best_code_either_side():
    assert best_code([0.9, 0.5, -0.2, -0.6]) == 2
    assert best_code([-0.9, -0.5, 0.2, 0.6]) == 2
    assert best_code([0.6, -0.2, 0.5]) == 1


def test_tie_goes_to_mid_code():
    errors = [5.0] * 16
    errors[6], errors[12] = 0.2, -0.2
    assert best_code(errors) == 6


def test_spare_codes_at_both_ends():
    assert spare_codes(0) == 0
    assert spare_codes(15) == 0
    assert spare_codes(13) == 2
    assert spare_codes(2) == 2


# bad input

def test_missing_reading_fails():
    with pytest.raises(ValueError, match="code 11 channel 5"):
        parse_readings((CASES / "trim_missing.txt").read_text())


def test_garbled_reading_fails():
    with pytest.raises(ValueError, match="garbled"):
        parse_readings((CASES / "trim_garbled.txt").read_text())


def test_empty_output_fails():
    with pytest.raises(ValueError):
        parse_readings("")
