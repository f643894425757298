# ----------------------------------------------------------------------------
# test_measure.py : known answers for codes, sinc mean and SNDR
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from measure.codes import UnknownBit, full_scale, level, read_wrdata, sample_codes
from measure.sinc import dc_error_pct, sinc2_mean
from measure.spectrum import sndr_db

CASES = Path(__file__).parent / "cases"
NAMES = ["v(dout3)", "v(dout2)", "v(dout1)", "v(dout0)"]


# full scale and levels

def test_full_scale_of_bench_references():
    assert full_scale(0.85, 0.35) == pytest.approx(0.48387, abs=1e-5)


def test_levels_span_plus_minus_one():
    assert level(0) == -1.0
    assert level(15) == 1.0
    assert level(8) == pytest.approx(1.0 / 15.0)


# wrdata reader

def test_read_wrdata_columns_in_requested_order():
    time, (bit3, bit0) = read_wrdata(CASES / "dout_small.txt", ["v(dout3)", "v(dout0)"])
    assert time[1] == pytest.approx(1e-8)
    assert list(bit3) == [0.0, 1.2, 1.2, 0.0, 0.0]
    assert list(bit0) == [0.0, 1.2, 1.2, 1.2, 1.2]


def test_read_wrdata_missing_column_fails():
    with pytest.raises(ValueError, match="no column"):
        read_wrdata(CASES / "dout_small.txt", ["v(dout4)"])


def test_read_wrdata_garbled_line_fails():
    with pytest.raises(ValueError, match="unparsed"):
        read_wrdata(CASES / "dout_garbled.txt", NAMES)


def test_read_wrdata_missing_file_fails():
    with pytest.raises(OSError):
        read_wrdata(CASES / "no_such_file.txt", NAMES)


# code sampling

def test_codes_msb_first():
    time, bits = read_wrdata(CASES / "dout_small.txt", NAMES)
    codes = sample_codes(time, bits, 1.2, [1.5e-8, 3.5e-8])
    assert list(codes) == [9, 7]


def test_unknown_bit_fails():
    time = [0.0, 1.0]
    bits = [[0.0, 0.0], [0.6, 0.6], [0.0, 0.0], [1.2, 1.2]]
    with pytest.raises(UnknownBit):
        sample_codes(time, bits, 1.2, [0.5])


def test_sampling_outside_record_fails():
    with pytest.raises(ValueError):
        sample_codes([0.0, 1.0], [[0.0, 0.0]] * 4, 1.2, [2.0])


# sinc-squared mean

def test_sinc2_constant():
    assert sinc2_mean(np.full(64, 3.0)) == pytest.approx(3.0)


def test_sinc2_triangular_weights():
    # one sample at the window's peak weighs 32/1024, one at its end 1/1024
    peak = np.zeros(64)
    peak[-32] = 1.0
    end = np.zeros(64)
    end[-1] = 1.0
    assert sinc2_mean(peak) == pytest.approx(32.0 / 1024.0)
    assert sinc2_mean(end) == pytest.approx(1.0 / 1024.0)


def test_sinc2_ignores_samples_before_window():
    record = np.ones(80)
    record[:17] = 100.0
    assert sinc2_mean(record) == pytest.approx(1.0)


def test_sinc2_too_short_fails():
    with pytest.raises(ValueError):
        sinc2_mean(np.ones(62))


def test_sinc2_nan_fails():
    record = np.ones(64)
    record[40] = np.nan
    with pytest.raises(ValueError):
        sinc2_mean(record)


def test_dc_error_sign_and_scale():
    codes = np.tile([11, 12], 40)            # mean level 8/15 FS
    assert dc_error_pct(codes, 0.5) == pytest.approx(100.0 * (8.0 / 15.0 - 0.5), abs=1e-9)
    assert dc_error_pct(codes, -0.5) == pytest.approx(100.0 * (8.0 / 15.0 + 0.5), abs=1e-9)
    low = 15 - codes                          # the mirror image, mean -8/15 FS
    assert dc_error_pct(low, -0.5) == pytest.approx(-100.0 * (8.0 / 15.0 - 0.5), abs=1e-9)


# SNDR

def noisy_tone(amplitude, sigma, count=8192, signal_bin=37, seed=3):
    rng = np.random.default_rng(seed)
    n = np.arange(count)
    return amplitude * np.sin(2 * np.pi * signal_bin * n / count) + sigma * rng.standard_normal(count)


def expected_sndr(amplitude, sigma, count, band_bins):
    return 10 * np.log10((amplitude ** 2 / 2) / (sigma ** 2 * band_bins / (count / 2)))


def test_sndr_of_tone_in_white_noise():
    measured = sndr_db(noisy_tone(0.5, 1e-3), 37, 256)
    assert measured == pytest.approx(expected_sndr(0.5, 1e-3, 8192, 256), abs=0.5)


def test_sndr_halved_amplitude_loses_6_db():
    full = sndr_db(noisy_tone(0.5, 1e-3), 37, 256)
    half = sndr_db(noisy_tone(0.25, 1e-3), 37, 256)
    assert full - half == pytest.approx(6.02, abs=0.1)


def test_sndr_counts_in_band_harmonic():
    clean = noisy_tone(0.5, 1e-4)
    n = np.arange(8192)
    distorted = clean + 0.005 * np.sin(2 * np.pi * 74 * n / 8192)
    assert sndr_db(distorted, 37, 256) == pytest.approx(40.0, abs=0.5)


def test_sndr_ignores_noise_above_band():
    n = np.arange(8192)
    record = noisy_tone(0.5, 1e-4) + 0.2 * np.sin(2 * np.pi * 2000 * n / 8192)
    assert sndr_db(record, 37, 256) == pytest.approx(expected_sndr(0.5, 1e-4, 8192, 256), abs=0.5)


def test_sndr_wrong_bin_fails():
    with pytest.raises(ValueError):
        sndr_db(noisy_tone(0.5, 1e-3), 41, 256)


def test_sndr_garbled_record_fails():
    record = noisy_tone(0.5, 1e-3)
    record[5] = np.nan
    with pytest.raises(ValueError):
        sndr_db(record, 37, 256)


# whole-circuit records

from measure.record import deck_params, record_codes

PERIOD = 1 / 32e6


def write_record(path, codes, reset_clocks, unknown_at=None, vddd=1.2):
    """DOUT bits that change on falling edges, one code a clock from clock 1."""
    lines = ["time v(xdut.int_reset) v(dout3) v(dout2) v(dout1) v(dout0)"]
    for m, code in enumerate(codes, start=1):
        for offset in (0.05, 0.95):
            t = (m + offset) * PERIOD
            reset = vddd if m + offset < reset_clocks else 0.0
            bits = [vddd * ((code >> b) & 1) for b in (3, 2, 1, 0)]
            if unknown_at == m:
                bits[1] = vddd / 2
            lines.append(" ".join(f"{v:.6e}" for v in [t, reset] + bits))
    path.write_text("\n".join(lines) + "\n")


def test_record_codes_after_reset_and_settling(tmp_path):
    codes = [15] * 12 + list(range(16)) * 3
    write_record(tmp_path / "dout.txt", codes, reset_clocks=10.5)
    got = record_codes(tmp_path / "dout.txt", count=16, settle=2, vddd=1.2)
    # release at 10.95 clocks: sampling starts at clock 12, then two settle
    assert list(got) == list(range(1, 16)) + [0]


def test_record_unknown_bit_after_reset_fails(tmp_path):
    write_record(tmp_path / "dout.txt", [3] * 60, reset_clocks=10.5, unknown_at=30)
    with pytest.raises(UnknownBit):
        record_codes(tmp_path / "dout.txt", count=16, settle=2, vddd=1.2)


def test_record_unknown_bit_during_reset_is_allowed(tmp_path):
    write_record(tmp_path / "dout.txt", [3] * 60, reset_clocks=10.5, unknown_at=5)
    assert list(record_codes(tmp_path / "dout.txt", 16, 2, 1.2)) == [3] * 16


def test_record_too_short_fails(tmp_path):
    write_record(tmp_path / "dout.txt", [3] * 30, reset_clocks=10.5)
    with pytest.raises(ValueError, match="needs"):
        record_codes(tmp_path / "dout.txt", count=64, settle=16, vddd=1.2)


def test_record_reset_never_released_fails(tmp_path):
    write_record(tmp_path / "dout.txt", [3] * 30, reset_clocks=100)
    with pytest.raises(ValueError, match="still asserted"):
        record_codes(tmp_path / "dout.txt", count=4, settle=0, vddd=1.2)


def test_deck_params_reads_plain_numbers(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* t\n.param vin_bin       = 5\n.param stop = {a+b}\n.param x=-1.5e-3\n")
    assert deck_params(deck) == {"vin_bin": 5.0, "x": -1.5e-3}


# simulation cost

from measure.cpu import transient_cost


def test_transient_cost_per_clock():
    log = "Transient timepoints = 1500\nTransient analysis time = 40.5\n"
    assert transient_cost(log, 10) == (pytest.approx(4.05), pytest.approx(150))


def test_transient_cost_without_report_fails():
    with pytest.raises(ValueError):
        transient_cost("Total iterations = 5\n", 10)


# power

from measure.power import average, pwl_points, source_power


def test_average_of_square_wave_window():
    time = np.array([0.0, 1.0, 1.0 + 1e-9, 2.0, 2.0 + 1e-9, 3.0])
    value = np.array([1.0, 1.0, 3.0, 3.0, 1.0, 1.0])
    assert average(time, value, 0.0, 2.0) == pytest.approx(2.0, rel=1e-6)
    assert average(time, value, 0.5, 1.5) == pytest.approx(2.0, rel=1e-6)
    assert average(time, value, 2.5, 3.0) == pytest.approx(1.0, rel=1e-6)


def test_average_window_outside_record_fails():
    with pytest.raises(ValueError):
        average([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)


def test_source_power_counts_sinking_reference():
    assert source_power(1.2, -1e-3) == pytest.approx(1.2e-3)
    assert source_power(0.35, 1.6e-4) == pytest.approx(0.56e-4)


def test_pwl_points_keep_edges():
    time = np.linspace(0, 10, 101)
    value = np.where(time < 5, 0.0, 1.2)
    t, v = pwl_points(time, value, 0.05)
    assert list(v) == [0.0, 0.0, 1.2, 1.2]
    assert t[1] == pytest.approx(4.9) and t[2] == pytest.approx(5.0)
    assert np.allclose(np.interp(time, t, v), value)


# ----------------------------------------------------------------------------
# Noise draws a clock
# ----------------------------------------------------------------------------


def test_per_clock_reads_each_draw():
    from measure.record import FCLK, per_clock
    period = 1.0 / FCLK
    # a staircase stepping at each period, with points near the steps
    draws = [0.3, -1.2, 2.0, 0.7]
    time, values = [], []
    for k, draw in enumerate(draws):
        for t in (k * period + 1e-12, (k + 0.3) * period, (k + 0.9) * period):
            time.append(t)
            values.append(draw)
    assert list(per_clock(time, values, 4)) == draws
    assert list(per_clock(time, values, 2)) == draws[:2]


def test_per_clock_rejects_short_or_garbled():
    import pytest
    from measure.record import FCLK, per_clock
    period = 1.0 / FCLK
    with pytest.raises(ValueError):
        per_clock([0.0, period], [1.0, 2.0], 3)
    with pytest.raises(ValueError):
        per_clock([0.0, 2 * period, period], [1.0, 2.0, 3.0], 1)
    with pytest.raises(ValueError):
        per_clock([], [], 1)
