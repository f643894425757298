# ----------------------------------------------------------------------------
# spectrum.py : in-band SNDR of a coherent tone record
# ----------------------------------------------------------------------------

import numpy as np


def sndr_db(samples, signal_bin, band_bins):
    """SNDR of a record holding a whole number of tone periods.

    A periodic Hann window keeps the shaped noise above the band from leaking
    into it. The tone is the three bins centred on `signal_bin`. Noise and
    distortion are taken from the other bins from 2 to `band_bins`, and the
    bins left out (DC leakage in bin 1 and the tone's own) are counted at the
    average density of the rest.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 4 * band_bins:
        raise ValueError("record too short for the band")
    if not np.all(np.isfinite(samples)):
        raise ValueError("samples are not all finite")
    if not 3 <= signal_bin <= band_bins - 1:
        raise ValueError(f"tone bin {signal_bin} outside 3..{band_bins - 1}")

    count = len(samples)
    window = 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(count) / count)
    power = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2

    tone = [signal_bin - 1, signal_bin, signal_bin + 1]
    noise_bins = [b for b in range(2, band_bins + 1) if b not in tone]
    signal = power[tone].sum()
    noise = power[noise_bins].mean() * band_bins
    if signal <= 0 or noise <= 0:
        raise ValueError("no tone or no noise in the band")
    if power[signal_bin] < power[1:band_bins + 1].max():
        raise ValueError(f"tone bin {signal_bin} is not the largest in the band")
    return float(10.0 * np.log10(signal / noise))
