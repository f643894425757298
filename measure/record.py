# ----------------------------------------------------------------------------
# record.py : output codes of a whole-circuit transient record
# ----------------------------------------------------------------------------

import re

import numpy as np

from measure.codes import read_wrdata, sample_codes

FCLK = 32e6
DOUT = ["v(dout3)", "v(dout2)", "v(dout1)", "v(dout0)"]
RESET = "v(xdut.int_reset)"
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def deck_params(path):
    """Plain numeric .param lines of a deck."""
    params = {}
    for line in open(path):
        match = PARAM.match(line.strip())
        if match:
            params[match.group(1)] = float(match.group(2))
    return params


def reset_release(time, reset, vddd):
    """Time at which int_reset last falls through vddd/2."""
    high = np.asarray(reset) > 0.5 * vddd
    if not high.any():
        raise ValueError("int_reset never asserted")
    if high[-1]:
        raise ValueError("int_reset still asserted at the end of the record")
    last = np.flatnonzero(high)[-1]
    return float(time[last + 1])


def record_codes(path, count, settle, vddd, fclk=FCLK):
    """`count` codes after int_reset and `settle` more clocks.

    DOUT changes on the falling CLK edge, so each code is sampled 1 ns before
    the next rising edge. Every sample after int_reset must be a known code.
    """
    time, columns = read_wrdata(path, [RESET] + DOUT)
    period = 1.0 / fclk
    release = reset_release(time, columns[0], vddd)
    first = int(np.ceil(release / period - 0.5)) + 1
    last = int(np.floor((time[-1] + 1e-9) / period - 0.5))
    instants = (np.arange(first, last + 1) + 0.5) * period - 1e-9
    codes = sample_codes(time, columns[1:], vddd, instants)
    if len(codes) < settle + count:
        raise ValueError(f"record holds {len(codes)} codes after int_reset, "
                         f"needs {settle + count}")
    return codes[settle:settle + count]


def per_clock(time, values, clocks, fclk=FCLK):
    """The value held at the middle of each of the first `clocks` periods.

    For a source that steps once a clock (the injected noise's trrandom), this
    is the draw of each clock, in order from t = 0.
    """
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if len(time) == 0 or len(time) != len(values):
        raise ValueError("per_clock: empty or unequal vectors")
    if np.any(np.diff(time) < 0):
        raise ValueError("per_clock: time runs backwards")
    period = 1.0 / fclk
    instants = (np.arange(clocks) + 0.5) * period
    if instants[-1] > time[-1]:
        raise ValueError(f"per_clock: record ends at {time[-1]:.4g} s, before clock {clocks - 1}")
    index = np.searchsorted(time, instants, side="right") - 1
    return values[np.maximum(index, 0)]
