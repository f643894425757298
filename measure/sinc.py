# ----------------------------------------------------------------------------
# sinc.py : sinc-squared mean and DC code error
# ----------------------------------------------------------------------------

import numpy as np

from measure.codes import level


def sinc2_mean(samples, length=32):
    """Last full output of two cascaded moving averages of `length` samples.

    This is a triangular window over 2 * length - 1 samples, which ends on the
    last sample of the record.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 2 * length - 1:
        raise ValueError(f"need at least {2 * length - 1} samples, got {samples.size}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("samples are not all finite")
    box = np.ones(length) / length
    window = np.convolve(box, box)
    return float(np.dot(window[::-1], samples[-len(window):]))


def dc_error_pct(codes, input_fs, length=32):
    """Mean-code error in % FS for a DC input given in units of FS."""
    return 100.0 * (sinc2_mean(level(codes), length) - input_fs)
