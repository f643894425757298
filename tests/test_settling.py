# ----------------------------------------------------------------------------
# test_settling.py : known answers for the settling tail fits
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from measure.settling import fit_exponential, high_windows, record_time_constants, tail_time_constant

CASES  = Path(__file__).parent / "cases"
PERIOD = 31.25e-9
MARGIN = 1e-9


def step(tau, start=2e-9, end=17e-9, before=-0.2, after=0.03, fast=0.0):
    """A step at start that settles with tau, plus a share settling 10 times faster."""
    time = np.arange(0, end, 50e-12)
    since = np.clip(time - start, 0, None)
    decay = (1 - fast) * np.exp(-since / tau) + fast * np.exp(-since * 10 / tau)
    return time, after + (before - after) * decay


# exponential fit

def test_fit_reads_time_constant_final_and_amplitude():
    time = np.linspace(0, 5e-9, 400)
    tau, final, amplitude, rms = fit_exponential(time, 0.4 - 0.1 * np.exp(-time / 1e-9))
    assert tau == pytest.approx(1e-9, rel=1e-4)
    assert final == pytest.approx(0.4, abs=1e-6)
    assert amplitude == pytest.approx(-0.1, rel=1e-4)
    assert rms < 1e-9


# tail of one phase

def test_one_nanosecond_tail_reads_one_nanosecond():
    time, value = step(1e-9)
    assert tail_time_constant(time, value, 2e-9, 16e-9) == pytest.approx(1e-9, rel=0.03)


def test_twice_the_time_constant_reads_twice():
    time, value = step(2e-9)
    tau = tail_time_constant(time, value, 2e-9, 16e-9)
    assert tau == pytest.approx(2e-9, rel=0.03)
    assert tau > 1.7e-9


def test_falling_and_rising_steps_read_alike():
    time, rising = step(1e-9, before=-0.2, after=0.03)
    _, falling = step(1e-9, before=0.2, after=-0.03)
    assert tail_time_constant(time, rising, 2e-9, 16e-9) == pytest.approx(
        tail_time_constant(time, falling, 2e-9, 16e-9), rel=1e-3)


def test_fast_charge_sharing_stays_out_of_the_tail():
    time, value = step(1e-9, fast=0.7)
    assert tail_time_constant(time, value, 2e-9, 16e-9) == pytest.approx(1e-9, rel=0.03)


def test_slewing_ramp_is_not_an_exponential():
    time = np.arange(0, 17e-9, 50e-12)
    value = np.clip((time - 2e-9) * 0.05e9, 0, 0.5)
    with pytest.raises(ValueError):
        tail_time_constant(time, value, 2e-9, 16e-9)


def test_tail_without_a_step_fails():
    time = np.arange(0, 17e-9, 50e-12)
    with pytest.raises(ValueError, match="no step"):
        tail_time_constant(time, np.full_like(time, 0.1), 2e-9, 16e-9)


# phase windows

def test_windows_open_on_rising_edges():
    time = np.arange(0, 40e-9, 50e-12)
    phase = np.where((time > 5e-9) & (time < 12e-9) | (time > 25e-9) & (time < 32e-9), 1.2, 0.0)
    windows = high_windows(time, phase, np.full_like(time, 1.2))
    assert len(windows) == 2
    assert windows[0][0] == pytest.approx(5e-9, abs=50e-12)
    assert windows[0][1] == pytest.approx(12e-9, abs=50e-12)


def test_inverted_phase_gives_the_other_intervals():
    time = np.arange(0, 40e-9, 50e-12)
    phase = np.where((time > 5e-9) & (time < 12e-9) | (time > 25e-9) & (time < 32e-9), 0.0, 1.2)
    windows = high_windows(time, phase, np.full_like(time, 1.2))
    assert len(windows) == 1
    assert windows[0][0] == pytest.approx(12e-9, abs=50e-12)


def test_phase_cut_by_the_record_end_is_left_out():
    time = np.arange(0, 30e-9, 50e-12)
    phase = np.where((time > 5e-9) & (time < 12e-9) | (time > 25e-9), 1.2, 0.0)
    assert len(high_windows(time, phase, np.full_like(time, 1.2))) == 1


# whole record

def test_record_reads_one_nanosecond_in_both_phases():
    results = record_time_constants(CASES / "settling_tau1.txt", after=0.75 * PERIOD,
                                    phases=2, margin=MARGIN)
    assert len(results) == 2
    for start, dac, ota in results:
        assert dac == pytest.approx(1e-9, rel=0.03)
        assert ota == pytest.approx(1e-9, rel=0.03)
    assert results[0][0] == pytest.approx(PERIOD + 0.75e-9, abs=0.1e-9)


def test_record_with_other_phase_count_fails():
    with pytest.raises(ValueError, match="complete p2d phases"):
        record_time_constants(CASES / "settling_tau1.txt", after=0.75 * PERIOD,
                              phases=6, margin=MARGIN)


def test_record_missing_column_fails():
    with pytest.raises(ValueError, match="missing column x1n"):
        record_time_constants(CASES / "settling_missing.txt", after=0.75 * PERIOD,
                              phases=2, margin=MARGIN)


def test_record_garbled_line_fails():
    with pytest.raises(ValueError, match="not a number"):
        record_time_constants(CASES / "settling_garbled.txt", after=0.75 * PERIOD,
                              phases=2, margin=MARGIN)


def test_record_missing_file_fails():
    with pytest.raises(OSError):
        record_time_constants(CASES / "settling_absent.txt", after=0.75 * PERIOD,
                              phases=2, margin=MARGIN)
