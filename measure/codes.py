# ----------------------------------------------------------------------------
# codes.py : output codes from DOUT waveforms
# ----------------------------------------------------------------------------

import numpy as np

LEVELS = 16


class UnknownBit(ValueError):
    """A DOUT bit sampled between the logic thresholds."""


def full_scale(vrefp, vrefn):
    return 30.0 / 31.0 * (vrefp - vrefn)


def level(code):
    """Feedback level of a code, in units of FS."""
    return 2.0 * np.asarray(code, dtype=float) / (LEVELS - 1) - 1.0


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns the time vector and one array per requested name, in order.
    """
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or not rows:
        raise ValueError(f"{path}: no data")
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: unparsed line ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise ValueError(f"{path}: ragged table")
    columns = [table[:, header.index(name)] for name in names]
    return table[:, 0], columns


def sample_codes(time, bits, vddd, instants):
    """Binary code at each instant from DOUT bit waveforms, MSB first.

    A bit between 20 % and 80 % of vddd is unknown and raises UnknownBit.
    """
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if len(instants) == 0:
        raise ValueError("no sampling instants")
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError("sampling instants outside the record")
    code = np.zeros(len(instants), dtype=int)
    for bit in bits:
        value = np.interp(instants, time, np.asarray(bit, dtype=float))
        unknown = (value > 0.2 * vddd) & (value < 0.8 * vddd)
        if unknown.any():
            first = instants[np.argmax(unknown)]
            raise UnknownBit(f"{int(unknown.sum())} unknown DOUT samples, first at {first:.4e} s")
        code = 2 * code + (value >= 0.5 * vddd)
    return code
