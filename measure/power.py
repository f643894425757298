# ----------------------------------------------------------------------------
# power.py : average source power and recorded activity
# ----------------------------------------------------------------------------

import numpy as np


def average(time, value, start, stop):
    """Time average of a waveform over [start, stop], trapezoidal."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:.3e}..{stop:.3e} s outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, value)], value[inside],
                        [np.interp(stop, time, value)]])
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


def source_power(volts, current):
    """Power that a source spends, counted as a magnitude.

    ngspice gives a source's current into its positive terminal, so a source
    that delivers power shows a negative current. A reference that sinks
    current (VREFN) spends power in its own regulator too, so its power is
    counted rather than subtracted.
    """
    return abs(volts * current)


def pwl_points(time, value, step):
    """Breakpoints of a waveform, kept wherever it has moved by `step`."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    kept = [0]
    for index in range(1, len(time)):
        if abs(value[index] - value[kept[-1]]) >= step:
            if kept[-1] != index - 1:
                kept.append(index - 1)
            kept.append(index)
    if kept[-1] != len(time) - 1:
        kept.append(len(time) - 1)
    return time[kept], value[kept]
