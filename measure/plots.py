# ----------------------------------------------------------------------------
# plots.py : output spectrum of a tone record
# ----------------------------------------------------------------------------

from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure.record import FCLK


def spectrum_plot(levels, title, image, band_hz=1e6):
    """Hann-windowed spectrum in dBFS, so that a full-scale sine reads 0 dBFS."""
    levels = np.asarray(levels, dtype=float)
    count = len(levels)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    spectrum = np.abs(np.fft.rfft((levels - levels.mean()) * window)) / (window.sum() / 2)
    frequency = np.arange(len(spectrum)) * FCLK / count

    plt.figure(figsize=(7, 4))
    plt.semilogx(frequency[1:] / 1e6, 20 * np.log10(spectrum[1:] + 1e-12), lw=0.8)
    plt.axvline(band_hz / 1e6, color="grey", ls="--", lw=0.8)
    plt.xlabel("frequency (MHz)")
    plt.ylabel("output (dBFS)")
    plt.title(title, fontsize=10)
    plt.ylim(-140, 5)
    plt.grid(True, which="both", lw=0.3)
    plt.tight_layout()
    Path(image).parent.mkdir(parents=True, exist_ok=True)
    plt.savefig(image, dpi=100)
    plt.close()
