# ----------------------------------------------------------------------------
# settling.py : exponential tail fits of switched-capacitor settling
# ----------------------------------------------------------------------------

import math

import numpy as np

from measure.dnl import read_table

# tail window, as fractions of the largest error after the edge
TAIL_START = 0.05
TAIL_END   = 0.002

GRID_STEP  = 20e-12
MIN_POINTS = 50

# a fit worse than this (rms over amplitude) is not an exponential tail
MAX_RESIDUAL = 0.02


def high_windows(time, phase, supply, after=0.0):
    """Start and end times of each complete high interval of a clock phase."""
    time = np.asarray(time, dtype=float)
    level = np.asarray(phase, dtype=float) / np.asarray(supply, dtype=float) - 0.5
    above = level > 0

    crossings = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        fraction = level[index] / (level[index] - level[index + 1])
        instant = time[index] + fraction * (time[index + 1] - time[index])
        crossings.append((instant, bool(above[index + 1])))

    windows = []
    for (start, rising), (end, falling) in zip(crossings, crossings[1:]):
        if rising and not falling and start > after:
            windows.append((start, end))
    return windows


def _exponential_lsq(time, value, tau):
    basis = np.column_stack([np.ones_like(time), np.exp(-(time - time[0]) / tau)])
    coefficients, _, _, _ = np.linalg.lstsq(basis, value, rcond=None)
    residual = value - basis @ coefficients
    return float(residual @ residual), coefficients, residual


def fit_exponential(time, value):
    """Least-squares fit of final + amplitude * exp(-(t - t0) / tau).

    The time constant is searched on a log grid, then refined by golden
    section; final value and amplitude are linear and solved at each step.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    span = time[-1] - time[0]
    if len(time) < MIN_POINTS or not span > 0:
        raise ValueError("too few points for a tail fit")

    grid = np.geomspace(span / 200, span * 20, 161)
    costs = [_exponential_lsq(time, value, tau)[0] for tau in grid]
    best = int(np.argmin(costs))
    if best in (0, len(grid) - 1):
        raise ValueError("time constant outside the searched range")

    low, high = math.log(grid[best - 1]), math.log(grid[best + 1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if _exponential_lsq(time, value, math.exp(left))[0] < _exponential_lsq(time, value, math.exp(right))[0]:
            high = right
        else:
            low = left
    tau = math.exp((low + high) / 2)

    _, (final, amplitude), residual = _exponential_lsq(time, value, tau)
    rms = float(np.sqrt(np.mean(residual ** 2)))
    return tau, final, amplitude, rms


def tail_time_constant(time, value, start, end):
    """Time constant of the settling tail of value between start and end.

    The error is taken against the value at end. The tail runs from the last
    point at TAIL_START of the largest error to the first point after it at
    TAIL_END, so the edge, charge sharing and any slewing stay out of the fit.
    A trace that does not settle that far is fitted up to end, which reads a
    slow tail as slow rather than failing.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < MIN_POINTS:
        raise ValueError(f"too few points between {start:.4g} s and {end:.4g} s")

    grid = np.arange(start, end, GRID_STEP)
    trace = np.interp(grid, time, value)
    error = np.abs(trace - trace[-1])
    peak = error.max()
    if not peak > 0:
        raise ValueError(f"no step between {start:.4g} s and {end:.4g} s")

    first = int(np.flatnonzero(error >= TAIL_START * peak)[-1])
    later = np.flatnonzero(error[first:] <= TAIL_END * peak)
    last = first + int(later[0]) if len(later) else len(grid) - 1
    if last - first < MIN_POINTS:
        raise ValueError(f"tail after {grid[first]:.4g} s is too short to fit")

    tau, _, amplitude, rms = fit_exponential(grid[first:last + 1], trace[first:last + 1])
    if rms > MAX_RESIDUAL * abs(amplitude):
        raise ValueError(f"tail after {grid[first]:.4g} s is not exponential "
                         f"(rms {rms:.3g} against amplitude {abs(amplitude):.3g})")
    return tau


def column(names, rows, name):
    lookup = {word.lower(): index for index, word in enumerate(names)}
    if name.lower() not in lookup:
        raise ValueError(f"missing column {name}")
    index = lookup[name.lower()]
    return np.array([row[index] for row in rows])


def record_time_constants(path, after, phases, margin):
    """Tail time constants of the first integrator in each p2d phase of a record.

    Each complete p2d high interval that starts after `after` gives the time
    constant of the bottom plates of Cs1 and of X1, both differential, fitted
    up to `margin` before p2d falls. The record must hold exactly `phases`.
    """
    names, rows = read_table(path)
    time = column(names, rows, "time")
    supply = column(names, rows, "vddd")
    phase = column(names, rows, "p2d")
    bottom = column(names, rows, "v(xint1.botp)") - column(names, rows, "v(xint1.botn)")
    output = column(names, rows, "x1p") - column(names, rows, "x1n")

    windows = high_windows(time, phase, supply, after)
    if len(windows) != phases:
        raise ValueError(f"{len(windows)} complete p2d phases after {after:.4g} s, expected {phases}")

    return [(start,
             tail_time_constant(time, bottom, start, end - margin),
             tail_time_constant(time, output, start, end - margin))
            for start, end in windows]


# ----------------------------------------------------------------------------
# Settling record of the first integrator
# ----------------------------------------------------------------------------

PERIOD       = 31.25e-9
FIRST_CLOCK  = 3
P2_PHASES    = 6

# p2 falls 0.3 ns before p2d and kicks both plates, so the fit stops 1 ns early
FIT_MARGIN   = 1e-9


def p2_time_constants(path):
    """(start, DAC tau, OTA tau) of the six p2d phases of clocks 3 to 8.

    p2 of clock n starts at (n + 1) periods.
    """
    return record_time_constants(path, after=(FIRST_CLOCK + 0.75) * PERIOD,
                                 phases=P2_PHASES, margin=FIT_MARGIN)
