# ----------------------------------------------------------------------------
# plot_tone.py : output spectrum of the tone record
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.codes import level
from measure.whole import WHOLE_DECK
from measure.record import FCLK, deck_params, record_codes
from measure.spectrum import sndr_db

record, image = Path(sys.argv[1]), Path(sys.argv[2])
params = deck_params(WHOLE_DECK)
count = int(params["record_clocks"])
vddd = float(sys.argv[3]) if len(sys.argv) > 3 else 1.2
levels = level(record_codes(record, count, int(params["settle_clocks"]), vddd))

# Hann window, scaled so that a full-scale sine reads 0 dBFS
window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
spectrum = np.abs(np.fft.rfft((levels - levels.mean()) * window)) / (window.sum() / 2)
frequency = np.arange(len(spectrum)) * FCLK / count
band_bins = round(1e6 * count / FCLK)
sndr = sndr_db(levels, int(params["vin_bin"]), band_bins)

plt.figure(figsize=(7, 4))
plt.semilogx(frequency[1:] / 1e6, 20 * np.log10(spectrum[1:] + 1e-12), lw=0.8)
plt.axvline(1.0, color="grey", ls="--", lw=0.8)
plt.xlabel("frequency (MHz)")
plt.ylabel("output (dBFS)")
plt.title(f"-6 dBFS tone, {count} clocks, tt, schematic: SNDR {sndr:.1f} dB in 1 MHz")
plt.ylim(-120, 5)
plt.grid(True, which="both", lw=0.3)
plt.tight_layout()
image.parent.mkdir(parents=True, exist_ok=True)
plt.savefig(image, dpi=100)
print(f"sndr_db = {sndr:.2f}")
